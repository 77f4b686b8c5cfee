package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set tool [file join $root benches spread.tcl]

proc run_spread {args} {
    set status [catch {exec [info nameofexecutable] $::tool {*}$args 2>@1} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    list $code $output
}

proc logs {args} {
    lmap name $args {file join $::cases spread_$name.txt}
}

proc extremes {output} {
    set found {}
    foreach label {lowest highest} {
        if {[regexp -line "^$label: (.*)\$" $output -> text]} {
            lappend found $text
        }
    }
    return $found
}

# iop2 is lowest in the hot log and ivcm highest in the cold log, and each log holds
# its outputs in a different order of size
test spread-extremes {least and greatest with their corner and output} -body {
    lassign [run_spread {*}[logs cold hot typical]] code output
    list $code [extremes $output]
} -result {0 {{0.735, iop2_ratio at spread_hot} {1.400, ivcm_ratio at spread_cold}}}

test spread-order {the same extremes with the logs in the other order} -body {
    lassign [run_spread {*}[logs typical hot cold]] code output
    list $code [extremes $output]
} -result {0 {{0.735, iop2_ratio at spread_hot} {1.400, ivcm_ratio at spread_cold}}}

test spread-figures {the printed figures} -body {
    lassign [run_spread {*}[logs hot cold]] code output
    list [regexp -line {^ratio_low = 0.7350$} $output] [regexp -line {^ratio_high = 1.4000$} $output]
} -result {1 1}

test spread-one {one log gives its own extremes} -body {
    lassign [run_spread {*}[logs typical]] code output
    extremes $output
} -result {{0.998, iop2_ratio at spread_typical} {1.002, ivcm_ratio at spread_typical}}

test spread-chosen {a chosen figure list} -body {
    lassign [run_spread --figures {iop1_ratio ivcm_ratio} {*}[logs hot typical]] code output
    extremes $output
} -result {{0.740, iop1_ratio at spread_hot} {1.002, ivcm_ratio at spread_typical}}

foreach {name message} {
    garbled {*iop2_ratio = '9.98e-01x' is not a number*}
    nan {*iop2_ratio = 'nan' is not a number*}
    missing {*no iosc_ratio; the run failed*}
    twice {*iop1_ratio is printed twice*}
} {
    test spread-bad-$name "a $name log fails" -body {
        run_spread {*}[logs typical $name]
    } -match glob -result [list 1 $message]
}

test spread-absent {a missing log fails} -body {
    run_spread {*}[logs typical absent]
} -match glob -result {1 {*no log*spread_absent.txt*}}

test spread-same-corner {one corner given twice fails} -body {
    run_spread {*}[logs typical typical]
} -match glob -result {1 {*corner spread_typical is given twice*}}

test spread-no-logs {no log fails} -body {
    run_spread
} -match glob -result {1 {*usage*}}

cleanupTests
