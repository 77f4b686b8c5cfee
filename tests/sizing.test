package require tcltest
namespace import ::tcltest::*
package require json

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root sizing]
package require diotile::sizing
set cases [file join $root tests cases]
set fixtures [file join $root tests fixtures]
set size [file join $root sizing size]
set scratch [file join $root build test sizing]
file delete -force $scratch
file mkdir $scratch

proc run_size {description out} {
    set status [catch {exec tclsh $::size $description $out 2>@1} output options]
    if {$status} {
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    return [list 0 $output]
}

proc read_json {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [json::json2dict $text]
}

proc relative {a b} {
    return [expr {abs($a - $b) / abs($b)}]
}

# refused descriptions
foreach {name message} {
    radius_one      {*sizing_radius_one.filter:8: pole D3 radius 1.0 must lie between 0 and 1*}
    radius_zero     {*sizing_radius_zero.filter:7: pole D2 radius 0 must lie between 0 and 1*}
    radius_sharp    {*sizing_radius_sharp.filter:8: pole D3 radius 0.99998 is too near 1, its peak needs more than 1048576 grid intervals*}
    zero_angle      {*sizing_zero_angle.filter:4: zero N2 angle 180.1 lies outside 0 to 180 degrees*}
    pole_angle      {*sizing_pole_angle.filter:7: pole D2 angle -0.1 lies outside 0 to 180 degrees*}
    unequal         {*sizing_unequal.filter: 4 zeros but 3 poles*}
    missing_field   {*sizing_missing_field.filter:7: unreadable line 'pole D2 0.850'*}
    comma           {*sizing_comma.filter:5: angle of N3 '48,0' is not a number*}
    nan             {*sizing_nan.filter:7: radius of D2 'nan' is not a number*}
    keyword         {*sizing_keyword.filter:10: unreadable line 'zeros N4 100.0'*}
    first_complex   {*sizing_first_complex.filter:9: first-order pole D2 must lie at 0 or 180 degrees*}
    duplicate       {*sizing_duplicate.filter:5: N2 is already used on line 4*}
    one_biquad      {*sizing_one_biquad.filter: 1 biquads; the pairing rules need at least 2*}
    no_fs           {*sizing_no_fs.filter: no fs line*}
    assignment_twice {*sizing_assignment_twice.filter:10: N2 is used twice*}
    assignment_short {*sizing_assignment_short.filter:10: 2 sections, but the filter has 3*}
    assignment_pair {*sizing_assignment_pair.filter:10: N2/N3 is not a pair of a biquad zero and a biquad pole*}
} {
    test sizing-refuse-$name "the description $name is refused with its line" -body {
        ::diotile::sizing::read_description [file join $cases sizing_$name.filter]
    } -returnCodes error -match glob -result $message
}

test sizing-radius-limit {r = 0.99997 still fits the finest grid, r = 0.99998 does not} -body {
    list [::diotile::sizing::grid_intervals 0.99997] [::diotile::sizing::grid_intervals 0.99998]
} -result {1048576 2097152}

test sizing-refuse-missing {a missing description is refused} -body {
    ::diotile::sizing::read_description [file join $cases sizing_absent.filter]
} -returnCodes error -match glob -result {*sizing_absent.filter: no such file}

test sizing-edges {the edges of every range are accepted} -body {
    set description [::diotile::sizing::read_description [file join $cases sizing_edges.filter]]
    list [llength [dict get $description biquad_zeros]] [::diotile::sizing::first_real $description]
} -result {2 {1.0 -0.9999}}

test sizing-cli-refuse {a refused description exits non-zero and keeps the last result} -setup {
    set out [file join $scratch keep]
    file mkdir $out
    set channel [open [file join $out sizing_radius_one.json] w]
    puts $channel {{"kept": true}}
    close $channel
} -body {
    lassign [run_size [file join $cases sizing_radius_one.filter] $out] code output
    list $code [string match "*:8: pole D3 radius 1.0*" $output] \
        [read_json [file join $out sizing_radius_one.json]] \
        [file exists [file join $out sizing_radius_one.report]] \
        [glob -nocomplain -directory $out *.new]
} -result {2 1 {kept true} 0 {}}

test sizing-cli-usage {a missing argument exits non-zero} -body {
    catch {exec tclsh $size [file join $cases lpf5.filter] 2>@1} output options
    list [lindex [dict get $options -errorcode] end] [lindex [split $output \n] 0]
} -result {2 {usage: sizing/size DESCRIPTION OUTDIR}}

test sizing-cli-folder {an empty output folder exits non-zero} -body {
    lassign [run_size [file join $cases lpf5.filter] {}] code output
    list $code [lindex [split $output \n] 0]
} -result {2 {size: cannot write to the folder ''}}

# Table 1 for N2/D5 (r = 0.989, 39.2 deg, zero at 79.7 deg), values worked out apart from the tool
test sizing-table1-a {form A capacitors of N2/D5 against values worked out apart from the tool} -body {
    set capacitors [::diotile::sizing::biquad_capacitors A 79.7 0.989 39.2]
    set hand {C10 1 C11 0.455241 C12 0 C13 1.679133 C14 0 C20 1 C21 0.0223684 C22 1 C23 1.0223684}
    set errors {}
    dict for {name value} $hand {
        if {abs([dict get $capacitors $name] - $value) > 1e-6} {
            lappend errors $name [dict get $capacitors $name]
        }
    }
    set errors
} -result {}

test sizing-table1-b {form B capacitors of N2/D5 against values worked out apart from the tool} -body {
    set capacitors [::diotile::sizing::biquad_capacitors B 79.7 0.989 39.2]
    set hand {C10 1 C11 0.445281 C12 0.021879 C13 1.642396 C14 0 C20 1 C21 0 C22 1 C23 1}
    set errors {}
    dict for {name value} $hand {
        if {abs([dict get $capacitors $name] - $value) > 1e-6} {
            lappend errors $name [dict get $capacitors $name]
        }
    }
    set errors
} -result {}

test sizing-eq6 {eq. (2b) with Table 1 gives the zeros and poles, for both forms} -body {
    set errors {}
    foreach form {A B} {
        lassign [::diotile::sizing::h_polys [::diotile::sizing::biquad_capacitors $form 79.7 0.989 39.2]] numerator denominator
        set lead [lindex $denominator 0]
        set expected [list -1.0 [expr {2 * cos([::diotile::sizing::radians 79.7])}] -1.0 \
            1.0 [expr {-2 * 0.989 * cos([::diotile::sizing::radians 39.2])}] [expr {0.989 * 0.989}]]
        foreach value [concat $numerator $denominator] want $expected {
            if {abs($value / $lead - $want) > 1e-12} {
                lappend errors $form $value $want
            }
        }
    }
    set errors
} -result {}

test sizing-first-order {the first-order section gives its zero and pole, either sign} -body {
    set result {}
    foreach {z0 p} {-1.0 0.76 1.0 -0.669 1.0 0.3 -1.0 -0.2} {
        lassign [::diotile::sizing::first_polys [::diotile::sizing::first_capacitors $z0 $p]] numerator denominator
        lappend result [format %.12g [expr {-[lindex $numerator 1] / [lindex $numerator 0]}]] \
            [format %.12g [expr {-[lindex $denominator 1] / [lindex $denominator 0]}]] \
            [format %.12g [expr {[lindex $numerator 0] / [lindex $denominator 0]}]]
    }
    set result
} -result {-1 0.76 -1 1 -0.669 -1 1 0.3 -1 -1 -0.2 -1}

# peaks
test sizing-peak-hand {the peak of a resonator against 1/((1 - r^2) sin t)} -setup {
    ::diotile::sizing::make_grid 8193
} -body {
    set r 0.989
    set t [::diotile::sizing::radians 39.2]
    set pole [list 1.0 [expr {-2 * $r * cos($t)}] [expr {$r * $r}]]
    set found [::diotile::sizing::peak [list {} [list $pole]]]
    expr {[relative $found [expr {1.0 / ((1 - $r * $r) * sin($t))}]] < 1e-9}
} -result 1

test sizing-peak-sharp {a pole at r = 0.9995 gets a finer grid and the same accuracy} -setup {
    ::diotile::sizing::make_grid [expr {[::diotile::sizing::grid_intervals 0.9995] + 1}]
} -body {
    set r 0.9995
    set t [::diotile::sizing::radians 12.0]
    set pole [list 1.0 [expr {-2 * $r * cos($t)}] [expr {$r * $r}]]
    set found [::diotile::sizing::peak [list {} [list $pole]]]
    list [llength $::diotile::sizing::grid_w] [expr {[relative $found [expr {1.0 / ((1 - $r * $r) * sin($t))}]] < 1e-9}]
} -result {65537 1}

proc two_lobes {first second} {
    set polys {}
    foreach {r degrees} [concat $first $second] {
        set t [::diotile::sizing::radians $degrees]
        lappend polys [list 1.0 [expr {-2 * $r * cos($t)}] [expr {$r * $r}]]
    }
    return [list {} $polys]
}

# the largest of a dense scan, for the two-lobe cases
proc scanned {response} {
    set expression [::diotile::sizing::log_expression $response]
    set best -Inf
    set count 200000
    for {set i 0} {$i <= $count} {incr i} {
        set value [::diotile::sizing::evaluate $expression [expr {acos(-1.0) * $i / $count}]]
        if {$value > $best} {
            set best $value
        }
    }
    return [expr {exp($best)}]
}

foreach {name first second} {
    high_first {0.97 30.0} {0.90 120.0}
    high_second {0.90 30.0} {0.97 120.0}
} {
    test sizing-peak-$name "two lobes of unequal height, the higher [string map {_ { }} $name]" -setup {
        ::diotile::sizing::make_grid 8193
    } -body {
        set response [two_lobes $first $second]
        expr {[relative [::diotile::sizing::peak $response] [scanned $response]] < 1e-6}
    } -result 1
}

test sizing-peak-zero-on-grid {a zero exactly at w = pi leaves the peak finite} -setup {
    ::diotile::sizing::make_grid 8193
} -body {
    set response [list [list {1.0 1.0 0.0}] [list {1.0 -0.76 0.0}]]
    format %.9f [::diotile::sizing::peak $response]
} -result [format %.9f [expr {2.0 / 0.24}]]

# least and second least, in every order
foreach {name scored} {
    ascending {{1.0 a} {2.0 b} {3.0 c}}
    descending {{3.0 c} {2.0 b} {1.0 a}}
    middle_first {{2.0 b} {1.0 a} {3.0 c}}
    least_last {{3.0 c} {2.0 b} {1.0 a}}
    second_last {{1.0 a} {3.0 c} {2.0 b}}
} {
    test sizing-best-$name "best and second best, $name" -body {
        lmap item [::diotile::sizing::best_two $scored] {lindex $item 1}
    } -result {a b}
}

test sizing-best-one {a search of one assignment is refused} -body {
    ::diotile::sizing::best_two {{1.0 a}}
} -returnCodes error -result {a search needs at least two assignments}

# counts and the rule, derived from the poles and zeros
proc set_filter {path} {
    set ::diotile::sizing::filter [::diotile::sizing::read_description $path]
    return $::diotile::sizing::filter
}

foreach {name exhaustive constrained} {lpf9n 2880 40 hpf11n 86400 432} {
    test sizing-count-$name "$name has $exhaustive and $constrained assignments" -body {
        set description [set_filter [file join $fixtures $name.filter]]
        set rule [::diotile::sizing::pairing_rule $description]
        list [llength [::diotile::sizing::exhaustive_assignments]] \
            [llength [::diotile::sizing::constrained_assignments $rule]]
    } -result [list $exhaustive $constrained]
}

proc rule_names {description} {
    set rule [::diotile::sizing::pairing_rule $description]
    set zeros [lmap zero [dict get $description biquad_zeros] {dict get $zero name}]
    set poles [lmap pole [dict get $description biquad_poles] {dict get $pole name}]
    return [list [lindex $poles [dict get $rule highest]] [lindex $poles [dict get $rule second]] \
        [lmap i [dict get $rule early_zeros] {lindex $zeros $i}] \
        [lmap i [dict get $rule early_poles] {lindex $poles $i}] \
        [lmap i [dict get $rule late_zeros] {lindex $zeros $i}]]
}

test sizing-rule-lpf9n {the rule of the 9th-order LPF(N)} -body {
    rule_names [set_filter [file join $fixtures lpf9n.filter]]
} -result {D5 D4 {N5 N4} {D2 D3} {N2 N3}}

test sizing-rule-hpf11n {the rule of the 11th-order HPF(N)} -body {
    rule_names [set_filter [file join $fixtures hpf11n.filter]]
} -result {D6 D5 {N6 N5 N4} {D2 D3 D4} {N2 N3}}

test sizing-rule-shuffled {the rule follows the values, not the order of listing} -body {
    rule_names [set_filter [file join $cases sizing_shuffled.filter]]
} -result {P5 P4 {Z5 Z4} {P3 P2} {Z2 Z3}}

test sizing-memo {a memoised partial product equals its factors summed} -setup {
    set_filter [file join $fixtures lpf9n.filter]
    ::diotile::sizing::size_filter $::diotile::sizing::filter
} -body {
    set key 5,9,1
    set values [::diotile::sizing::set_log $key]
    set expression [::diotile::sizing::log_expression [::diotile::sizing::set_factors $key]]
    set worst 0.0
    foreach index {1 1000 4096 7000 8191} {
        set w [lindex $::diotile::sizing::grid_w $index]
        set worst [expr {max($worst, abs([lindex $values $index] - [::diotile::sizing::evaluate $expression $w]))}]
    }
    expr {$worst < 1e-12}
} -result 1

# the grid's last point is w = pi, z = -1, where a0 + a1 z^-1 + a2 z^-2 is a0 - a1 + a2: 1.5
# for 1 - 0.5 z^-1 and 1 + 1.2 + 0.81 = 3.01 for 1 - 1.2 z^-1 + 0.81 z^-2, whose a0 and a2
# differ so that a sine of pi other than 0 shows
test sizing-grid-last-point {log-magnitudes at the grid's last point are those at z = -1} -setup {
    ::diotile::sizing::make_grid 8193
} -body {
    set result {}
    foreach {poly hand} {{1.0 -0.5} 1.5 {1.0 -1.2 0.81} 3.01} {
        lappend result [expr {abs([lindex [::diotile::sizing::poly_log $poly] end] - log($hand)) < 1e-12}]
    }
    lappend result [expr {[lindex $::diotile::sizing::grid_w end] == acos(-1.0)}] \
        [lindex $::diotile::sizing::grid_cos end]
} -result {1 1 1 -1.0}

# whole runs
test sizing-lpf9n {the 9th-order LPF(N): counts, and N2/D5 as the plan takes it (DR-10)} -body {
    lassign [run_size [file join $fixtures lpf9n.filter] $scratch] code output
    set result [read_json [file join $scratch lpf9n.json]]
    set form [dict get $result forms A]
    set sections [dict get $form best sections]
    set section [lindex $sections 3]
    set capacitors [dict get $section capacitors]
    list $code [dict get $form exhaustive assignments] [dict get $form constrained assignments] \
        [dict get $section zero]/[dict get $section pole] \
        [format %.3f [dict get $capacitors C11]] [format %.3f [dict get $capacitors C13]] \
        [format %.1f [dict get $capacitors C20]]
} -result {0 2880 40 N2/D5 1.756 1.756 44.7}

# the largest radius of lpf9n is 0.989: 8 pi / 0.011 = 2285 intervals, so the least 8192
# stand; r = 0.999 wants 8 pi / 0.001 = 25133, which doubling from 8192 takes to 32768
test sizing-grid-points {grid_points is the grid intervals of the largest radius plus one} -body {
    lassign [run_size [file join $cases sizing_grid_sharp.filter] $scratch] code output
    set sharp [read_json [file join $scratch sizing_grid_sharp.json]]
    set plain [read_json [file join $scratch lpf9n.json]]
    list $code [dict get $plain grid_points] [::diotile::sizing::grid_intervals 0.989] \
        [dict get $sharp grid_points] [::diotile::sizing::grid_intervals 0.999]
} -result {0 8193 8192 32769 32768}

test sizing-listed {the Table 5 assignments are sized; form B is the least total here too} -body {
    set result [read_json [file join $scratch lpf9n.json]]
    set names {}
    foreach form {A B} {
        lappend names [lmap section [dict get $result forms $form listed sections] {
            string cat [dict get $section zero] / [dict get $section pole]
        }]
    }
    lappend names [expr {[dict get $result forms B listed total] == [dict get $result forms B best total]}]
} -result {{N5/D2 N4/D3 N2/D5 N3/D4 N1/D1} {N5/D3 N1/D1 N4/D2 N2/D5 N3/D4} 1}

test sizing-scaled-peaks {every op-amp output of the best form-A cascade peaks at 1 within 1e-9} -body {
    set result [read_json [file join $scratch lpf9n.json]]
    set numerators {}
    set denominators {}
    set worst 0.0
    foreach section [dict get $result forms A best sections] {
        set capacitors [dict get $section capacitors]
        if {[dict get $section kind] eq "biquad"} {
            lassign [::diotile::sizing::h1_polys $capacitors] top bottom
            set v1 [::diotile::sizing::peak [list [concat $numerators [list $top]] [concat $denominators [list $bottom]]]]
            set worst [expr {max($worst, abs($v1 - 1))}]
            lassign [::diotile::sizing::h_polys $capacitors] top bottom
        } else {
            lassign [::diotile::sizing::first_polys $capacitors] top bottom
        }
        lappend numerators $top
        lappend denominators $bottom
        set vout [::diotile::sizing::peak [list $numerators $denominators]]
        set worst [expr {max($worst, abs($vout - 1))}]
    }
    expr {$worst < 1e-9}
} -result 1

test sizing-shuffled {the same filter listed otherwise gives the same minimum and assignment} -body {
    lassign [run_size [file join $cases sizing_shuffled.filter] $scratch] code output
    set shuffled [read_json [file join $scratch sizing_shuffled.json]]
    set plain [read_json [file join $scratch lpf9n.json]]
    set result $code
    foreach form {A B} {
        set a [dict get $shuffled forms $form best]
        set b [dict get $plain forms $form best]
        lappend result [expr {[relative [dict get $a total] [dict get $b total]] < 1e-9}] \
            [string map {Z N P D} [lmap section [dict get $a sections] {string cat [dict get $section zero] / [dict get $section pole]}]] \
            [lmap section [dict get $b sections] {string cat [dict get $section zero] / [dict get $section pole]}]
    }
    set result
} -result {0 1 {N4/D3 N1/D1 N5/D2 N2/D5 N3/D4} {N4/D3 N1/D1 N5/D2 N2/D5 N3/D4} 1 {N5/D3 N1/D1 N4/D2 N2/D5 N3/D4} {N5/D3 N1/D1 N4/D2 N2/D5 N3/D4}}

test sizing-fault-applies {the planted L-infinity fault still applies to the tool} -body {
    exec patch --dry-run -p1 -d $root -i [file join $root tests faults linf_min_max.patch]
} -match glob -result {*checking file sizing/response.tcl*}

cleanupTests
