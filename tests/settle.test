package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set tool [file join $root benches settle.tcl]

proc run_settle {args} {
    set status [catch {exec [info nameofexecutable] $::tool {*}$args 2>@1} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    list $code $output
}

proc settle_us {output} {
    if {![regexp -line {^settle_us = (\S+)$} $output -> value]} {
        return "no figure"
    }
    return $value
}

# hand figures: i(vop1) enters 2% of 3 uA at 12 us and i(vop2) enters 2% of 2 uA at 8 us
test settle-clean {the later output sets the time} -body {
    lassign [run_settle --least 1e-6 [file join $cases settle_clean.txt]] code output
    list $code [settle_us $output] [string match "*settled last: i(vop1)*" $output]
} -result {0 12.0000 1}

test settle-swapped {the same outputs in the other column order} -body {
    lassign [run_settle --least 1e-6 [file join $cases settle_swapped.txt]] code output
    list $code [settle_us $output] [string match "*settled last: i(vop1)*" $output]
} -result {0 12.0000 1}

# a sample at 25 us 1.9% or 2.1% off the last value, above and below
foreach {name wanted} {high_inside 12.0000 high_past 28.0000 low_inside 12.0000 low_past 28.0000} {
    test settle-band-$name "an excursion just $name of the band" -body {
        lassign [run_settle --least 1e-6 [file join $cases settle_$name.txt]] code output
        list $code [settle_us $output]
    } -result [list 0 $wanted]
}

test settle-band-wider {a 3% band takes the 2.1% excursion} -body {
    lassign [run_settle --band 0.03 --least 1e-6 [file join $cases settle_high_past.txt]] code output
    settle_us $output
} -result 12.0000

# the smallest last value is 2 uA
test settle-least-inside {outputs just above the least value} -body {
    lassign [run_settle --least 1.99e-6 [file join $cases settle_clean.txt]] code output
    list $code [settle_us $output]
} -result {0 12.0000}

test settle-least-past {an output just under the least value has not started} -body {
    run_settle --least 2.01e-6 [file join $cases settle_clean.txt]
} -match glob -result {1 {*i(vop2) ends at 2.0e-6, under the least value*}}

test settle-stuck {outputs that stay near zero are refused} -body {
    run_settle --least 0.5e-6 [file join $cases settle_stuck.txt]
} -match glob -result {1 {*did not start*}}

test settle-least-missing {the least value must be given} -body {
    run_settle [file join $cases settle_clean.txt]
} -match glob -result {1 {*--least is missing*}}

# settled at 12 us in a record that ends at 40 us
test settle-hold-inside {a hold just shorter than the settled tail} -body {
    lassign [run_settle --least 1e-6 --hold 27.9e-6 [file join $cases settle_clean.txt]] code output
    list $code [settle_us $output]
} -result {0 12.0000}

test settle-hold-past {a hold just longer than the settled tail} -body {
    run_settle --least 1e-6 --hold 28.1e-6 [file join $cases settle_clean.txt]
} -match glob -result {1 {*only from 12.000 us, less than 28.1 us before the end*}}

foreach {name message} {
    garbled {*'timestep' is not a number*}
    ragged {*unparsed line*not 3 numbers*}
    nan {*'nan' is not a number*}
    backwards {*time 4e-6 does not follow 5e-6*}
    no_header {*is not a header of names*}
    short {*not a header and at least two samples*}
} {
    test settle-bad-$name "a $name record fails" -body {
        run_settle --least 1e-6 [file join $cases settle_$name.txt]
    } -match glob -result [list 1 $message]
}

test settle-missing {a missing record fails} -body {
    run_settle --least 1e-6 [file join $cases settle_absent.txt]
} -match glob -result {1 {*no record*settle_absent.txt*}}

test settle-option {an unknown option fails} -body {
    run_settle --window 1 --least 1e-6 [file join $cases settle_clean.txt]
} -match glob -result {1 {*unknown option --window*}}

test settle-run-folder {a relative record is read in the run folder} -body {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $cases
    set result [run_settle --least 1e-6 settle_clean.txt]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    list [lindex $result 0] [settle_us [lindex $result 1]]
} -result {0 12.0000}

cleanupTests
