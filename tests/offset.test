package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set tool [file join $root benches offset_sigma.tcl]
source $tool

proc near {value wanted tolerance} {
    expr {abs($value - $wanted) <= $tolerance * abs($wanted)}
}

proc run_tool {args} {
    set status [catch {exec [info nameofexecutable] $::tool {*}$args 2>@1} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    list $code $output
}

# hand figures: 1 to 10 have a mean of 5.5 and squared deviations of 82.5,
# so their sample sigma is sqrt(82.5 / 9) = 3.02765
test offset-sigma-1 {sample sigma of 1 to 10} -body {
    near [offset::sigma {1 2 3 4 5 6 7 8 9 10}] 3.02765 1e-5
} -result 1

test offset-expected-1 {a pair of 34 um2 a side gives 1.99 mV} -body {
    near [offset::expected 34.0] 1.98879 1e-5
} -result 1

# chi-square table, 19 degrees of freedom: 8.9065 and 32.8523
test offset-band-1 {95% band of a 20-sample sigma} -body {
    lassign [offset::band 20] low high
    list [near $low 0.68466 1e-3] [near $high 1.31494 1e-3]
} -result {1 1}

# the band's edges, just inside and just past
set values {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20}
set sigma [offset::sigma $values]
lassign [offset::band 20] low high
foreach {name ratio within} [list \
    high_inside [expr {$high * 0.999}] 1 \
    high_past [expr {$high * 1.001}] 0 \
    low_inside [expr {$low * 1.001}] 1 \
    low_past [expr {$low * 0.999}] 0] {
    test offset-judge-$name "a ratio at the band edge, $name" -body {
        lindex [offset::judge tt $values [expr {$sigma / $ratio}]] 0
    } -result $within
}

test offset-judge-order {the order of the samples does not matter} -body {
    set forward [offset::judge tt $values 5.0]
    set backward [offset::judge tt [lreverse $values] 5.0]
    expr {$forward eq $backward}
} -result 1

test offset-judge-constant {a figure that does not move stops the comparison} -body {
    offset::judge tt {1.5 1.5 1.5 1.5 1.5 1.5 1.5 1.5 1.5 1.5} 1.0
} -returnCodes error -match glob -result {*mismatch is not reaching the devices*}

test offset-judge-repeat {two equal samples stop the comparison} -body {
    offset::judge tt {1 2 3 4 5 6 7 8 9 9} 1.0
} -returnCodes error -match glob -result {*two samples give the same offset*}

test offset-judge-zero {a sigma of zero stops the comparison} -body {
    offset::judge tt {0 0 0 0 0 0 0 0 0 0} 1.0
} -returnCodes error -match glob -result {*not reaching the devices*}

test offset-judge-few {nine samples are too few} -body {
    offset::judge tt {1 2 3 4 5 6 7 8 9} 1.0
} -returnCodes error -match glob -result {*9 samples, fewer than 10*}

test offset-judge-ten {ten samples are enough} -body {
    lindex [offset::judge tt {1 2 3 4 5 6 7 8 9 10} 3.0] 0
} -result 1

# the bench's logs
test offset-read-1 {every corner's samples are read} -body {
    set runs [offset::read_runs [file join $cases offset_clean]]
    list [lsort [dict keys $runs]] [near [offset::sigma [dict get $runs tt]] 3.02765 1e-5] \
        [near [offset::sigma [dict get $runs ss_cold]] 3.02765 1e-5]
} -result {{ss_cold tt} 1 1}

foreach {name pattern} {
    garbled {*offset_mv '1.2.3' is not a number*}
    missing {*0 lines of offset_mv, not one*}
    twice {*2 lines of offset_mv, not one*}
    empty_value {*offset_mv '' is not a number*}
    nolog {*no run.log*}
    badname {*not a sample run*}
    absent {*no bench runs in*}
} {
    test offset-read-$name "a $name run stops the comparison" -body {
        offset::read_runs [file join $cases offset_$name]
    } -returnCodes error -match glob -result $pattern
}

test offset-read-empty {a folder without runs stops the comparison} -setup {
    set empty [file join $root build test offset_empty]
    file delete -force $empty
    file mkdir $empty
} -body {
    offset::read_runs $empty
} -returnCodes error -match glob -result {*no sample runs*}

# the whole tool
test offset-main-1 {a sigma far above the figure fails} -body {
    lassign [run_tool [file join $cases offset_clean] diff_pair [file join $cases offset.table]] code output
    list $code [string match "*40.00 um2 a side, expected sigma 1.834 mV*tt: sigma 3.028 mV of 10 samples*outside*" $output]
} -result {1 1}

test offset-main-2 {a sigma near the figure passes} -body {
    lassign [run_tool [file join $cases offset_clean] pair_small [file join $cases offset.table]] code output
    list $code [regexp -all {within the 95% band} $output]
} -result {0 2}

test offset-main-3 {a cell without an area is an error} -body {
    lindex [run_tool [file join $cases offset_clean] no_area [file join $cases offset.table]] 0
} -result 2

test offset-main-4 {a cell missing from the table is an error} -body {
    lassign [run_tool [file join $cases offset_clean] nokit_pair [file join $cases offset.table]] code output
    list $code [string match "*nokit_pair is not in*" $output]
} -result {2 1}

cleanupTests
