package require tcltest
namespace import ::tcltest::*

namespace eval tiler_test {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases]
    variable small [file join $cases tiler_small.json]
    variable out [file join $root build test tiler]
}
source [file join $tiler_test::root tiler array.tcl]
source [file join $tiler_test::root tests ports.tcl]
source [file join $tiler_test::root tests drc.tcl]
source [file join $tiler_test::root tests placement.tcl]
file delete -force $tiler_test::out
file mkdir $tiler_test::out

proc tiler_test::run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status} {
        regsub {\nchild process exited abnormally$} $output "" output
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    return [list 0 $output]
}

proc tiler_test::placement {group} {
    variable small
    return [tiler::place [tiler::read_group $small $group]]
}

# units placed of each capacitor, and every capacitor of two or more units off centre by more
# than half a pitch
proc tiler_test::judge {placement} {
    set counts {}
    set problems {}
    set columns [dict get $placement columns]
    set rows [dict get $placement rows]
    dict for {site unit} [dict get $placement sites] {
        lassign $site i j
        lassign $unit name kind
        if {$kind eq "dummy"} {
            continue
        }
        if {$i < 1 || $i > $columns || $j < 1 || $j > $rows} {
            lappend problems "$name on ring site $site"
        }
        dict incr counts $name
    }
    dict for {name entry} [dict get $placement group capacitors] {
        set wanted [expr {[dict get $entry whole] + ([dict get $entry trim] ne "" ? 1 : 0)}]
        set placed [expr {[dict exists $counts $name] ? [dict get $counts $name] : 0}]
        if {$placed != $wanted} {
            lappend problems "$name has $placed units placed, not $wanted"
        }
    }
    if {[dict size [dict get $placement sites]] != ($columns + 2) * ($rows + 2)} {
        lappend problems "[dict size [dict get $placement sites]] sites in a grid of [expr {$columns + 2}] x [expr {$rows + 2}]"
    }
    dict for {name figures} [tiler::figures $placement] {
        if {[dict get $figures units] >= 2 && (abs([dict get $figures dx]) > 0.5 || abs([dict get $figures dy]) > 0.5)} {
            lappend problems [format "%s off centre by %.3f %.3f" $name [dict get $figures dx] [dict get $figures dy]]
        }
    }
    return $problems
}

# placer on small tables

foreach {case_group case_counts} {
    1 "one capacitor of 7"
    2 "one capacitor of 4"
    3 "1 and 2"
    4 "3 and 7"
    5 "2, 3 with a trimmed unit, and 4"
    7 "1, 2, 3 and 7"
    8 "4 and 3 with trimmed units, 7 and 2"
} {
    test tiler-place-small-$case_group "placer keeps every capacitor at the centre: $case_counts" -body {
        tiler_test::judge [tiler_test::placement $case_group]
    } -result {}
}

test tiler-place-one-site-each "no two units of the drawing share a site" -body {
    set placement [tiler_test::placement 8]
    set corners {}
    foreach item [tiler::shapes test $placement] {
        if {[lindex $item 0] eq "use"} {
            lappend corners [format "%.3f %.3f" {*}[lrange $item 3 4]]
        }
    }
    list [llength $corners] [llength [lsort -unique $corners]] \
        [expr {([dict get $placement columns] + 2) * ([dict get $placement rows] + 2)}]
} -result {40 40 40}

# C82's trimmed unit and its odd whole unit share the nearest pair, and C80's trimmed unit the
# next, beside the odd unit of C81
test tiler-place-trim-central "trimmed units take the pairs of sites next to the centre" -body {
    set placement [tiler_test::placement 8]
    set pairs [tiler::site_pairs [dict get $placement geometry] [dict get $placement columns] [dict get $placement rows]]
    lmap pair [lrange $pairs 0 1] {lmap site $pair {dict get $placement sites $site}}
} -result {{{C82 trim} {C82 whole}} {{C80 trim} {C81 whole}}}

# two single units facing each other across the bottom gap, 3.4 um from the centre, with a row
# pair of 2 x 5 + 5.3 + 1.8 = 17.1 um
test tiler-place-hand-pair "centroid and rms distance of two single units by hand" -body {
    set figures [tiler::figures [tiler_test::placement 6]]
    set pitch [expr {17.1 / 2}]
    list [format %.6f [dict get $figures C60 dy]] [format %.6f [dict get $figures C61 dy]] \
        [format %.6f [dict get $figures C61 rms]] [format %.6f [expr {3.4 / $pitch}]]
} -result {-0.397661 0.397661 3.400000 0.397661}

# a whole unit and its 0.5-unit trim on one pair: the centroid is a third of the way out,
# towards the whole unit
test tiler-place-hand-trim "centroid weighted by the trimmed unit's capacitance" -body {
    set figures [tiler::figures [tiler_test::placement 9]]
    set offset [expr {3.4 / (13.9 / 2)}]
    list [format %.6f [dict get $figures C90 dy]] [format %.6f [expr {$offset / 3}]]
} -result {0.163070 0.163070}

test tiler-place-rows "row-by-row placement fills from the lower left in table order" -body {
    set rows [tiler::place_rows [tiler_test::placement 4]]
    set first {}
    for {set i 1} {$i <= 5} {incr i} {
        lappend first [lindex [dict get $rows sites [list $i 1]] 0]
    }
    set figures [tiler::figures $rows]
    list $first [format %.3f [dict get $figures C40 dx]]
} -result {{C40 C40 C40 C41 C41} -1.000}

test tiler-place-map "the text map shows the ring, whole and trimmed units" -body {
    split [tiler::map_text [tiler_test::placement 9]] \n
} -result {{. . .} {. A .} {. a .} {. . .}}

# placement report: rms distance and ratio errors

proc tiler_test::table {group {title "common centroid"}} {
    return [placement_table [tiler::report small_g$group [tiler_test::placement $group]] $title]
}

proc tiler_test::section {group {title "common centroid"}} {
    variable root
    set table [file join $root blocks tables n2d5_form_a.json]
    return [placement_table [tiler::report array_g$group [tiler::place [tiler::read_group $table $group]]] $title]
}

proc tiler_test::read_case {name} {
    variable cases
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# 4 x 2 sites at x = +-3.3 and +-9.9 um and y = +-3.4 um. C160's whole unit sits at (3.3, 3.4) and
# its 0.5-unit trim at (-3.3, -3.4), so its centroid is (1.65 / 1.5, 1.7 / 1.5) = (1.1, 1.1333) um
# and its mean square distance 22.45 um2. C161 has a single unit at (3.3, -3.4) and two pairs at
# 9.9 um across: centroid (0.66, -0.68) um, mean square (22.45 + 4 x 109.57) / 5 = 92.146 um2.
# C161/C160: x (1 + 6.6e-6) / (1 + 1.1e-5) - 1 = -4.400 ppm, y (1 - 6.8e-6) / (1 + 1.13333e-5) - 1
# = -18.133 ppm, bowl (1 + 9.2146e-7) / (1 + 2.245e-7) - 1 = 0.697 ppm
test tiler-report-hand "rms distance and the three ratio errors of a 4 x 2 array by hand" -body {
    set placement [tiler_test::placement 16]
    set table [tiler_test::table 16]
    list [dict get $placement columns] [dict get $placement rows] [tiler::map_text $placement] \
        [dict get $table C160 rms] [dict get $table C161 rms] \
        [dict get $table C160 x] [dict get $table C161 x] [dict get $table C161 y] [dict get $table C161 bowl]
} -result [list 4 2 ". . . . . .\n. B . A B .\n. B a B B .\n. . . . . ." 4.738 9.599 0.000 -4.400 -18.133 0.697]

test tiler-report-rows "the row-by-row placement has the larger bowl error" -body {
    set result {}
    foreach {kind group} {table 8 section 1 section 2} {
        set placed [lindex [placement_worst [tiler_test::$kind $group] bowl] 1]
        set rows [lindex [placement_worst [tiler_test::$kind $group "row by row"] bowl] 1]
        lappend result [expr {abs($rows) > abs($placed)}]
    }
    set result
} -result {1 1 1}

test tiler-report-one-unit "a capacitor of one unit is placed, reported and taken as the reference" -body {
    set placement [tiler_test::placement 7]
    set table [tiler_test::table 7]
    set count [llength [lsearch -all [split [tiler::map_text $placement] {}] A]]
    list [tiler_test::judge $placement] $count [dict get $table C70 units] [dict get $table C70 bowl] \
        [expr {[dict get $table C73 bowl] != 0}]
} -result {{} 1 1 0.000 1}

# every two capacitors of both N2/D5 charge groups, under 1 ppm for the bowl and 2 ppm for a gradient
foreach case_group {1 2} {
    test tiler-report-section-$case_group "array_g$case_group: every ratio within 1 ppm of the bowl and 2 ppm of a gradient" -body {
        placement_over [tiler_test::section $case_group] 1.0 2.0
    } -result {}
}

# C2/C3 is the worst x ratio, 2.001 ppm against 2.000996 for C1/C2
test tiler-report-past "ratios just past 2 ppm of a gradient and 1 ppm of the bowl are named" -body {
    placement_over [placement_table [tiler_test::read_case placement_past.txt] "common centroid"] 1.0 2.0
} -result {{C2/C3 x 2.001 ppm over 2 ppm} {C2/C3 y -2.002 ppm over 2 ppm} {C2/C3 bowl 1.002 ppm over 1 ppm}}

test tiler-report-inside "ratios just inside both limits pass" -body {
    placement_over [placement_table [tiler_test::read_case placement_inside.txt] "common centroid"] 1.0 2.0
} -result {}

# C1/C2 and C1/C3 are 0.3 and 1.5 ppm apart, given one way and the other, in two row orders
test tiler-report-worst-orders "the worst ratio is found whichever capacitor carries it" -body {
    set result {}
    foreach table [list \
            {C1 {bowl 0.0} C2 {bowl 0.3} C3 {bowl 1.5}} \
            {C1 {bowl 0.0} C2 {bowl 1.5} C3 {bowl 0.3}} \
            {C3 {bowl 1.5} C2 {bowl 0.3} C1 {bowl 0.0}} \
            {C3 {bowl 0.3} C2 {bowl 1.5} C1 {bowl 0.0}}] {
        lassign [placement_worst $table bowl] ratio value
        lappend result $ratio [format %.6f $value]
    }
    set result
} -result {C1/C3 -1.499998 C1/C2 -1.499998 C1/C3 -1.499998 C1/C2 -1.499998}

foreach {case_name case_file case_pattern} {
    garbled placement_garbled.txt {*C2 has bowl = 'nan'*}
    missing placement_missing.txt {*unparsed line of the 'common centroid' table: 'C2 *}
    no_table placement_no_table.txt {*no 'common centroid' table*}
} {
    test tiler-report-$case_name "the report reader refuses a $case_name report" -body {
        list [catch {placement_table [tiler_test::read_case $case_file] "common centroid"} message] \
            [string match $case_pattern $message]
    } -result {1 1}
}

# grid and pitch

# 14 and 13 units on one 5 um capacitor: 7 x 2 and 4 x 4 active sites take the same area (9 x 6.6 x
# 2 x 13.9 and 6 x 6.6 x 3 x 13.9 um2), and the squarer 4 x 4 wins
test tiler-grid-square "the squarer grid wins a tie of area" -body {
    lmap group {17 18} {
        set placement [tiler_test::placement $group]
        list [dict get $placement columns] [dict get $placement rows]
    }
} -result {{4 4} {4 4}}

# the bottom plate reaches 0.2 um past the cap, and metal3 of the next capacitor keeps the capm.11
# spacing from the cap; the tiler's column space is that margin rounded up to 0.1 um
test tiler-grid-pitch "the column pitch is the least that capm.11 allows, and group 1 of the small table is 4 x 2" -body {
    set tech [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    set channel [open $tech]
    set text [read $channel]
    close $channel
    if {![regexp {spacing \*metal3 \*mimcap ([0-9]+) [^\n]*\n[^\n]*capm\.11} $text -> spacing]} {
        error "$tech gives no capm.11 spacing of metal3 to the cap"
    }
    set least [expr {5.0 + 0.2 + $spacing / 1000.0}]
    set placement [tiler_test::placement 1]
    set pitch [dict get $placement geometry pitch_x]
    list [format %.2f $least] [expr {$pitch >= $least - 1e-9 && $pitch < $least + 0.1 - 1e-9}] \
        [dict get $placement columns] [dict get $placement rows]
} -result {6.54 1 4 2}

# make in a clean copy of the sources

test tiler-make-fresh "make -n arrays, figures and signoff in a clean copy send no array to cells/draw" -body {
    set copy [file join $tiler_test::out fresh]
    file delete -force $copy
    foreach path [split [exec git -C $tiler_test::root ls-files -co --exclude-standard] \n] {
        file mkdir [file join $copy [file dirname $path]]
        file copy [file join $tiler_test::root $path] [file join $copy $path]
    }
    set result {}
    foreach target {arrays figures signoff} {
        set lines [split [exec make --no-print-directory -n -C $copy $target 2>@1] \n]
        lappend result $target [llength [lsearch -all -regexp $lines {cells/draw array_}]] \
            [llength [lsearch -all -regexp $lines {^tiler/tile \S+ [12] array_g[12] build/mag$}]]
    }
    set result
} -result {arrays 0 2 figures 0 2 signoff 0 2}

# bad tables: a message naming the input, and nothing written

proc tiler_test::tile_fails {table group name} {
    variable out
    set folder [file join $out bad]
    file mkdir $folder
    lassign [tiler_test::run [file join $tiler_test::root tiler tile] $table $group $name $folder] status message
    set left [glob -nocomplain -directory $folder -tails $name.* ${name}_*]
    return [list $status $message $left]
}

foreach {case_name case_group case_pattern} {
    negative 10 {*tiler_small.json: C100 of group 10 has whole = -2*}
    zero 11 {*tiler_small.json: C110 of group 11 has whole = 0*}
    fraction 12 {*tiler_small.json: C120 of group 12 has whole = 2.5*}
    too_large 13 {*tiler_small.json: group 13 has 1100 units, which do not fit the largest array of 1024 sites*}
    trim_large 14 {*tiler_small.json: the trimmed unit of C140 is 5.5 x 3.0 um*}
    no_group 99 {*tiler_small.json holds no group 99*}
} {
    test tiler-bad-$case_name "tiler refuses the table ($case_name) and writes nothing" -body {
        lassign [tiler_test::tile_fails $tiler_test::small $case_group bad_$case_name] status message left
        list $status [string match $case_pattern $message] $left
    } -result {1 1 {}}
}

test tiler-bad-missing "tiler refuses a missing table" -body {
    lassign [tiler_test::tile_fails [file join $tiler_test::cases no_such_table.json] 1 bad_missing] status message left
    list $status [string match "*no table *no_such_table.json*" $message] $left
} -result {1 1 {}}

test tiler-bad-garbled "tiler refuses a garbled table" -body {
    lassign [tiler_test::tile_fails [file join $tiler_test::cases tiler_garbled.json] 1 bad_garbled] status message left
    list $status [string match "*tiler_garbled.json is not a JSON table*" $message] $left
} -result {1 1 {}}

# a drawn array against the netlist writer's subcircuit

proc tiler_test::library {} {
    variable out
    variable root
    foreach cell {mim_unit mim_dummy_top guard_ring_half guard_ring_corner} {
        if {![file exists [file join $out $cell.mag]]} {
            exec [file join $root cells draw] $cell $out 2>@1
        }
    }
}

test tiler-draw-ports "a drawn array labels the ports of its netlist, in order, on metal" -body {
    tiler_test::library
    set tile [tiler_test::run [file join $tiler_test::root tiler tile] $tiler_test::small 8 small_g8 $tiler_test::out]
    set netlist [tiler_test::run tclsh [file join $tiler_test::root tiler netlist] $tiler_test::small 8 small_g8 \
        [file join $tiler_test::out small_g8.spice]]
    set labelled [lmap port [mag_ports [file join $tiler_test::out small_g8.mag]] {lindex $port 0}]
    list [lindex $tile 0] [lindex $netlist 0] [port_problems [file join $tiler_test::out small_g8.mag] \
        [file join $tiler_test::out small_g8.spice] small_g8] \
        [expr {$labelled eq [spice_ports [file join $tiler_test::out small_g8.spice] small_g8]}] \
        [file exists [file join $tiler_test::out small_g8_c80_trim.mag]] [file exists [file join $tiler_test::out small_g8.placement]]
} -result {0 0 {} 1 1 1}

# the least trimmed unit the table allows and one just under a whole unit
test tiler-draw-drc "an array with trimmed units of 1 x 1 and 4.995 x 4.995 um is clean in both rule decks" -body {
    tiler_test::library
    set tile [tiler_test::run [file join $tiler_test::root tiler tile] $tiler_test::small 15 small_g15 $tiler_test::out]
    list [lindex $tile 0] [drc_magic_errors $tiler_test::out small_g15] [drc_klayout_errors $tiler_test::out small_g15]
} -result {0 0 0}

test tiler-draw-keeps "a refused table leaves the last good layout alone" -body {
    tiler_test::library
    set mag [file join $tiler_test::out small_g8.mag]
    if {![file exists $mag]} {
        exec [file join $tiler_test::root tiler tile] $tiler_test::small 8 small_g8 $tiler_test::out 2>@1
    }
    set before [file mtime $mag]
    after 1100
    set status [lindex [tiler_test::run [file join $tiler_test::root tiler tile] $tiler_test::small 10 small_g8 $tiler_test::out] 0]
    list $status [expr {[file mtime $mag] == $before}]
} -result {1 1}

test tiler-draw-no-library "a folder without the library's cells stops in magic and writes nothing" -body {
    set folder [file join $tiler_test::out empty]
    file mkdir $folder
    lassign [tiler_test::run [file join $tiler_test::root tiler tile] $tiler_test::small 2 lonely $folder] status message
    list $status [string match "*no cell mim_unit*" $message] [glob -nocomplain -directory $folder -tails lonely*]
} -result {1 1 lonely.tile.log}

# netlist writer

proc tiler_test::netlist {group name} {
    variable out
    set path [file join $out $name.spice]
    file delete $path
    set result [tiler_test::run tclsh [file join $tiler_test::root tiler netlist] $tiler_test::small $group $name $path]
    set lines {}
    if {[file exists $path]} {
        set channel [open $path]
        set lines [split [string trim [read $channel]] \n]
        close $channel
    }
    return [list {*}$result $lines]
}

test tiler-netlist-units "one MIM instance a drawn unit, trimmed units at their own size, no multiplier" -body {
    lassign [tiler_test::netlist 8 net_g8] status message lines
    set counts {}
    foreach line $lines {
        if {[string match X* $line]} {
            dict lappend counts [lrange $line 1 2] [lrange $line 4 end]
        }
    }
    list $status [lindex $lines 1] [llength [dict get $counts {c80_top c80_bottom}]] \
        [lsort -unique [dict get $counts {c80_top c80_bottom}]] [llength [dict get $counts {c81_top c81_bottom}]] \
        [llength [lsearch -all -regexp $lines {\m(m|mult)=}]]
} -result {0 {.subckt net_g8 c80_top c80_bottom c81_top c81_bottom c82_top c82_bottom c83_top c83_bottom vss} 5 {{w=2 l=2.5} {w=5 l=5}} 7 0}

foreach {case_name case_group case_pattern} {
    negative 10 {*C100 has whole = '-2'*}
    zero 11 {*C110 has whole = '0'*}
    fraction 12 {*C120 has whole = '2.5'*}
    no_group 99 {*holds no group 99*}
} {
    test tiler-netlist-bad-$case_name "netlist writer refuses the table ($case_name) and writes nothing" -body {
        lassign [tiler_test::netlist $case_group net_bad] status message lines
        list $status [string match $case_pattern $message] $lines
    } -result {1 1 {}}
}

# ratio post-processing: C11 is drawn 30/20 of C10 and C13 10/20; 1507.515 fF against 1000 fF
# is 1.00501 of the ratio

proc tiler_test::ratio {log} {
    variable root
    variable cases
    return [tiler_test::run tclsh [file join $root tiler ratio.tcl] [file join $cases ratio_table.json] [file join $cases $log]]
}

test tiler-ratio-past "ratio errors just past 0.5% in both senses" -body {
    tiler_test::ratio ratio_past.txt
} -result {0 {c11_ratio_error_pct = 0.5010
ratio_error_pct = 0.5010
c13_ratio_error_pct = -0.5010
ratio_error_pct = -0.5010
c21_ratio_error_pct = 0.0000
ratio_error_pct = 0.0000}}

test tiler-ratio-inside "ratio errors just inside 0.5%" -body {
    lrange [split [lindex [tiler_test::ratio ratio_inside.txt] 1] \n] 0 3
} -result {{c11_ratio_error_pct = 0.4900} {ratio_error_pct = 0.4900} {c13_ratio_error_pct = -0.4870} {ratio_error_pct = -0.4870}}

foreach {case_name case_log case_pattern} {
    garbled ratio_garbled.txt {*c11 has capacitance 'nan' fF*}
    missing ratio_missing.txt {*holds no c13_ff*}
    twice ratio_twice.txt {*c21 is printed twice*}
    no_log no_such.txt {*no bench log*}
} {
    test tiler-ratio-$case_name "ratio post-processing fails on a $case_name log" -body {
        lassign [tiler_test::ratio $case_log] status message
        list $status [string match $case_pattern $message]
    } -result {1 1}
}

# wiring report: 1 + 2 fF between the plates in both orders, a net that is no port, and a
# capacitor from vss to itself that is left out

proc tiler_test::wiring {netlist} {
    variable root
    variable cases
    return [tiler_test::run tclsh [file join $root tiler wiring.tcl] [file join $cases $netlist]]
}

test tiler-wiring-hand "wiring capacitance summed over both orders of a pair" -body {
    lassign [tiler_test::wiring wiring_small.spice] status text
    set rows {}
    foreach line [lrange [split $text \n] 2 end] {
        lappend rows [lrange $line 0 end]
    }
    list $status $rows
} -result {0 {{a_top - 3.000 0.500 0} {a_bottom 3.000 - 0 3.000} {vss 0.500 0 - 0} {inner 0 3.000 0 -}}}

foreach {case_name case_netlist case_pattern} {
    garbled wiring_garbled.spice {*unparsed capacitor 'C2 a_top vss 0.5fF'*}
    no_subckt wiring_no_subckt.spice {*holds no subcircuit*}
    missing no_such.spice {*no netlist*}
} {
    test tiler-wiring-$case_name "wiring report fails on a $case_name netlist" -body {
        lassign [tiler_test::wiring $case_netlist] status message
        list $status [string match $case_pattern $message]
    } -result {1 1}
}

cleanupTests
