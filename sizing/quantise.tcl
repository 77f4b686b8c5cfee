# the cell table's reader
source [file join [file dirname [file normalize [info script]]] .. cells lib.tcl]

namespace eval ::diotile::sizing {
    variable boltzmann 1.380649e-23
    variable quantise_rules {
        least_units 4
        least_whole_with_trim 3
        dynamic_range_db 61.0
        full_scale_peak_v 0.5
        temperature_k 300.15
        samples_per_period 2
        largest_multiplier 2000
    }
    # switched capacitors, each with the op-amp whose virtual ground takes its charge
    variable sampling {
        biquad {C11 1 C13 1 C21 2 C22 2}
        first_order {C2 1 C3 1 C4 1 C5 1}
    }
    variable outputs {biquad {v1 vout} first_order {vout}}
    # the noise rule holds the section's output, which the next section samples; v1's noise
    # reaches the filter only through its transfer to vout, so it is printed and sets nothing
    variable held_output {biquad vout first_order vout}
    variable cap_corners {typical high low}
    # for the area estimate only; the tiler sets the pitch of the arrays
    variable estimate_pitch_um 6.6
}

# the cell table's mim_unit row: {w l} in um
proc ::diotile::sizing::read_unit {library} {
    if {![file isfile $library]} {
        error "$library: no such cell table"
    }
    set cells [leaf::table $library]
    if {![dict exists $cells mim_unit]} {
        error "$library holds no mim_unit row"
    }
    set parameters [lindex [dict get $cells mim_unit] 1]
    if {[catch {dict size $parameters}]} {
        error "$library: the parameters of mim_unit are not name and value pairs"
    }
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "$library: mim_unit gives no $key"
        }
        set value [dict get $parameters $key]
        if {![string is double -strict $value] || $value != $value || $value <= 0} {
            error "$library: mim_unit $key '$value' must be a positive size in um"
        }
    }
    return [list [expr {double([dict get $parameters w])}] [expr {double([dict get $parameters l])}]]
}

# charge equations of a section as x(n) = A x(n-1) + B q(n), q being the charge
# put on each op-amp's virtual ground; x is {v1 vout} or {vout}
proc ::diotile::sizing::charge_system {kind c} {
    dict with c {}
    if {$kind eq "first_order"} {
        set g [expr {$C0 + $C4}]
        return [list [list [list [expr {($C0 - $C5) / $g}]]] [list [list [expr {1.0 / $g}]]]]
    }
    set g [expr {$C20 + $C21}]
    set k [expr {($C11 + $C12) / $C10}]
    set a [list \
        [list [expr {1.0 - $k * $C22 / $g}] [expr {-$k * $C20 / $g + $C12 / $C10}]] \
        [list [expr {$C22 / $g}] [expr {$C20 / $g}]]]
    set b [list \
        [list [expr {1.0 / $C10}] [expr {-$k / $g}]] \
        [list 0.0 [expr {1.0 / $g}]]]
    return [list $a $b]
}

# Gaussian elimination with partial pivoting
proc ::diotile::sizing::solve_linear {matrix vector} {
    set n [llength $vector]
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set column 0} {$column < $n} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "singular noise equations"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row [expr {$column + 1}]} {$row < $n} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            lset matrix $row [lmap x [lindex $matrix $row] y [lindex $matrix $column] {expr {$x - $factor * $y}}]
        }
    }
    set solution [lrepeat $n 0.0]
    for {set row [expr {$n - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $n]
        for {set column [expr {$row + 1}]} {$column < $n} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# sum over n of the squared response of every state to a unit charge at one op-amp:
# the diagonal of P = A P A' + b b', which is finite for a stable section
proc ::diotile::sizing::noise_gains {a b} {
    set n [llength $a]
    set gains {}
    for {set source 0} {$source < [llength [lindex $b 0]]} {incr source} {
        set column [lmap row $b {lindex $row $source}]
        set pairs {}
        for {set i 0} {$i < $n} {incr i} {
            for {set j $i} {$j < $n} {incr j} {
                lappend pairs [list $i $j]
            }
        }
        set matrix {}
        set vector {}
        foreach pair $pairs {
            lassign $pair i j
            set row {}
            foreach other $pairs {
                lassign $other k l
                # coefficient of P(k,l) in (A P A')(i,j), P symmetric
                set value [expr {[lindex $a $i $k] * [lindex $a $j $l]}]
                if {$k != $l} {
                    set value [expr {$value + [lindex $a $i $l] * [lindex $a $j $k]}]
                }
                lappend row [expr {($i == $k && $j == $l ? 1.0 : 0.0) - $value}]
            }
            lappend matrix $row
            lappend vector [expr {[lindex $column $i] * [lindex $column $j]}]
        }
        set solution [solve_linear $matrix $vector]
        set diagonal {}
        for {set i 0} {$i < $n} {incr i} {
            lappend diagonal [lindex $solution [lsearch -exact $pairs [list $i $i]]]
        }
        lappend gains $diagonal
    }
    return $gains
}

# kT/C noise of a section with capacitors in F: the power at every output, the share of
# every sampling capacitor and the dynamic range against a full-scale sine
proc ::diotile::sizing::section_noise {kind farads} {
    variable quantise_rules
    variable sampling
    variable outputs
    variable boltzmann
    set kt [expr {$boltzmann * [dict get $quantise_rules temperature_k]}]
    set samples [dict get $quantise_rules samples_per_period]
    set full [dict get $quantise_rules full_scale_peak_v]
    set signal [expr {$full * $full / 2.0}]
    lassign [charge_system $kind $farads] a b
    set gains [noise_gains $a $b]
    set result {}
    set index 0
    foreach output [dict get $outputs $kind] {
        set shares {}
        set total 0.0
        dict for {name opamp} [dict get $sampling $kind] {
            set value [dict get $farads $name]
            if {$value == 0} {
                continue
            }
            set power [expr {$samples * $kt * $value * [lindex $gains [expr {$opamp - 1}] $index]}]
            dict set shares $name $power
            set total [expr {$total + $power}]
        }
        dict set result $output [dict create power_v2 $total rms_uv [expr {1e6 * sqrt($total)}] \
            dynamic_range_db [expr {10.0 * log10($signal / $total)}] shares $shares]
        incr index
    }
    return $result
}

# the dynamic range at the output that the noise rule holds
proc ::diotile::sizing::held_dynamic_range {kind noise} {
    variable held_output
    return [dict get $noise [dict get $held_output $kind] dynamic_range_db]
}

# the capacitors of each group of a section that are not zero
proc ::diotile::sizing::present_groups {kind normalised} {
    variable groups
    set result {}
    foreach {group names} [dict get $groups $kind] {
        set present {}
        foreach name $names {
            if {[dict get $normalised $name] != 0} {
                lappend present $name
            }
        }
        dict set result $group $present
    }
    return $result
}

# every capacitor of a section drawn with the multipliers {group m}
proc ::diotile::sizing::draw_section {kind normalised multipliers model unit_w unit_l} {
    set drawn {}
    dict for {group names} [present_groups $kind $normalised] {
        set m [dict get $multipliers $group]
        foreach name $names {
            set v [expr {$m * [dict get $normalised $name]}]
            dict set drawn $name [dict merge [dict create group $group units $v] \
                [draw_capacitor $model $unit_w $unit_l $v]]
        }
    }
    return $drawn
}

# capacitors in F at one corner, absent ones at zero
proc ::diotile::sizing::section_farads {normalised drawn model unit_w unit_l corner} {
    set farads {}
    dict for {name value} $normalised {
        if {[dict exists $drawn $name]} {
            dict set farads $name [drawn_capacitance $model $unit_w $unit_l [dict get $drawn $name] $corner]
        } else {
            dict set farads $name 0.0
        }
    }
    return $farads
}

# rules 1 and 2 for one group at multiplier m: {ok figure}
proc ::diotile::sizing::smallest_rule {normalised names m} {
    variable quantise_rules
    set least ""
    foreach name $names {
        set v [expr {$m * [dict get $normalised $name]}]
        if {$least eq "" || $v < [lindex $least 1]} {
            set least [list $name $v]
        }
    }
    set ok [expr {[lindex $least 1] >= [dict get $quantise_rules least_units] - 1e-9}]
    return [list $ok $least]
}

proc ::diotile::sizing::trim_rule {normalised names m model unit_w unit_l} {
    variable quantise_rules
    set worst ""
    foreach name $names {
        set drawn [draw_capacitor $model $unit_w $unit_l [expr {$m * [dict get $normalised $name]}]]
        if {[dict get $drawn trim] eq ""} {
            continue
        }
        if {$worst eq "" || [dict get $drawn whole] < [lindex $worst 1]} {
            set worst [list $name [dict get $drawn whole]]
        }
    }
    if {$worst eq ""} {
        return [list 1 {}]
    }
    return [list [expr {[lindex $worst 1] >= [dict get $quantise_rules least_whole_with_trim]}] $worst]
}

proc ::diotile::sizing::least_alone {rule normalised names model unit_w unit_l} {
    variable quantise_rules
    for {set m 1} {$m <= [dict get $quantise_rules largest_multiplier]} {incr m} {
        if {$rule eq "smallest"} {
            set ok [lindex [smallest_rule $normalised $names $m] 0]
        } else {
            set ok [lindex [trim_rule $normalised $names $m $model $unit_w $unit_l] 0]
        }
        if {$ok} {
            return $m
        }
    }
    error "no multiplier up to [dict get $quantise_rules largest_multiplier] meets the $rule rule"
}

# the multipliers of a section: the pair of least total capacitance that meets the three
# rules, so that neither multiplier can be lowered alone
proc ::diotile::sizing::choose_multipliers {kind normalised model unit_w unit_l} {
    variable quantise_rules
    set largest [dict get $quantise_rules largest_multiplier]
    set wanted [dict get $quantise_rules dynamic_range_db]
    set present [present_groups $kind $normalised]
    set floors {}
    set alone {}
    set totals {}
    dict for {group names} $present {
        set smallest [least_alone smallest $normalised $names $model $unit_w $unit_l]
        set trimmed [least_alone trimmed $normalised $names $model $unit_w $unit_l]
        dict set alone $group [dict create smallest $smallest trimmed $trimmed]
        dict set floors $group [expr {max($smallest, $trimmed)}]
        set total 0.0
        foreach name $names {
            set total [expr {$total + [dict get $normalised $name]}]
        }
        dict set totals $group $total
    }

    # noise power at the held output at m = 1 from each group alone, which falls as 1/m
    variable held_output
    set unit [mim_capacitance $model typical $unit_w $unit_l]
    set farads [dict map {name value} $normalised {expr {$value * $unit}}]
    set shares [dict get [section_noise $kind $farads] [dict get $held_output $kind] shares]
    set per_group {}
    dict for {group names} $present {
        set power 0.0
        dict for {name share} $shares {
            if {$name in $names} {
                set power [expr {$power + $share}]
            }
        }
        dict set per_group $group $power
    }
    set full [dict get $quantise_rules full_scale_peak_v]
    set budget [expr {$full * $full / 2.0 / 10.0 ** ($wanted / 10.0)}]

    set group_list [dict keys $present]
    if {[llength $group_list] == 1} {
        set group [lindex $group_list 0]
        set m [least_meeting $kind $normalised {} $group [estimate $per_group $group $budget] \
            [dict get $floors $group] $model $unit_w $unit_l]
        if {$m eq ""} {
            error "no multiplier up to $largest meets the kT/C rule of $wanted dB"
        }
        set best [dict create $group $m]
    } else {
        # each m2 with its least m1, until no larger m2 can give a smaller total; m1 is
        # never below where least_meeting starts with group 2 noiseless
        lassign $group_list first second
        set best ""
        set best_total Inf
        set first_least [expr {max([dict get $floors $first], [estimate $per_group $first $budget] - 3)}]
        for {set m2 [dict get $floors $second]} {$m2 <= $largest} {incr m2} {
            if {$m2 * [dict get $totals $second] + $first_least * [dict get $totals $first] > $best_total} {
                break
            }
            if {[dict get $per_group $second] / $m2 >= $budget} {
                continue
            }
            set m1 [least_meeting $kind $normalised [dict create $second $m2] $first \
                [estimate $per_group $first $budget [dict get $per_group $second] $m2] \
                [dict get $floors $first] $model $unit_w $unit_l]
            if {$m1 eq ""} {
                continue
            }
            set total [expr {$m1 * [dict get $totals $first] + $m2 * [dict get $totals $second]}]
            if {$total < $best_total} {
                set best [dict create $first $m1 $second $m2]
                set best_total $total
            }
        }
        if {$best eq ""} {
            error "no multipliers up to $largest meet the kT/C rule of $wanted dB"
        }
    }
    set drawn [draw_section $kind $normalised $best $model $unit_w $unit_l]
    set noise [section_noise $kind [section_farads $normalised $drawn $model $unit_w $unit_l typical]]
    return [dict create multipliers $best alone $alone per_group $per_group budget $budget drawn $drawn noise $noise]
}

# the ideal least m of a group for the noise budget, the other group's power at m = 1
# given as other at m_other; the drawn section differs from the ideal one by a trimmed
# unit's rounding at most
proc ::diotile::sizing::estimate {per_group group budget {other 0.0} {m_other 1}} {
    set left [expr {$budget - $other / $m_other}]
    return [expr {max(1, int(ceil([dict get $per_group $group] / $left - 1e-9)))}]
}

# the least m of a group, from a little under the estimate, at which the drawn section
# meets all three rules with the other groups held; empty when none up to the largest
proc ::diotile::sizing::least_meeting {kind normalised held group estimate floor model unit_w unit_l} {
    variable quantise_rules
    set names [dict get [present_groups $kind $normalised] $group]
    for {set m [expr {max($floor, $estimate - 3)}]} {$m <= [dict get $quantise_rules largest_multiplier]} {incr m} {
        if {![lindex [smallest_rule $normalised $names $m] 0]
            || ![lindex [trim_rule $normalised $names $m $model $unit_w $unit_l] 0]} {
            continue
        }
        set multipliers [dict merge $held [dict create $group $m]]
        set drawn [draw_section $kind $normalised $multipliers $model $unit_w $unit_l]
        set noise [section_noise $kind [section_farads $normalised $drawn $model $unit_w $unit_l typical]]
        if {[held_dynamic_range $kind $noise] >= [dict get $quantise_rules dynamic_range_db]} {
            return $m
        }
    }
    return ""
}

# the least m of one group for the noise at the held output, the other groups held
proc ::diotile::sizing::least_for_noise {kind normalised multipliers group model unit_w unit_l} {
    variable quantise_rules
    set wanted [dict get $quantise_rules dynamic_range_db]
    set chosen [dict get $multipliers $group]
    for {set m 1} {$m <= $chosen} {incr m} {
        dict set multipliers $group $m
        set drawn [draw_section $kind $normalised $multipliers $model $unit_w $unit_l]
        set noise [section_noise $kind [section_farads $normalised $drawn $model $unit_w $unit_l typical]]
        if {[held_dynamic_range $kind $noise] >= $wanted} {
            return $m
        }
    }
    error "group $group meets the kT/C rule at no m up to $chosen"
}

# roots of a0 + a1 z^-1 + a2 z^-2 (or a0 + a1 z^-1): {re im} pairs, the upper one first
proc ::diotile::sizing::roots {poly} {
    lassign $poly a0 a1 a2
    if {$a2 eq "" || $a2 == 0} {
        return [list [list [expr {-$a1 / $a0}] 0.0]]
    }
    set discriminant [expr {$a1 * $a1 - 4.0 * $a0 * $a2}]
    if {$discriminant < 0} {
        set re [expr {-$a1 / (2.0 * $a0)}]
        set im [expr {sqrt(-$discriminant) / (2.0 * abs($a0))}]
        return [list [list $re $im] [list $re [expr {-$im}]]]
    }
    set root [expr {sqrt($discriminant)}]
    return [list [list [expr {(-$a1 + $root) / (2.0 * $a0)}] 0.0] [list [expr {(-$a1 - $root) / (2.0 * $a0)}] 0.0]]
}

# frequency |ln z| / 2 pi as a fraction of fs, and Q = |ln z| / (-2 ln |z|)
proc ::diotile::sizing::root_figures {root} {
    lassign $root re im
    set radius [expr {hypot($re, $im)}]
    set angle [expr {atan2($im, $re)}]
    set log_radius [expr {log($radius)}]
    set size [expr {hypot($log_radius, $angle)}]
    set q [expr {$log_radius < 0 ? $size / (-2.0 * $log_radius) : "Inf"}]
    return [dict create f [expr {$size / (2.0 * acos(-1.0))}] q $q]
}

# pole and zero of a section from its capacitors: the first of each root list
proc ::diotile::sizing::section_roots {kind c} {
    if {$kind eq "first_order"} {
        lassign [first_polys $c] numerator denominator
    } else {
        lassign [h_polys $c] numerator denominator
    }
    set pole [root_figures [lindex [roots $denominator] 0]]
    set zero [root_figures [lindex [roots $numerator] 0]]
    set figures [dict create pole_f [dict get $pole f] zero_f [dict get $zero f]]
    if {$kind eq "biquad"} {
        dict set figures pole_q [dict get $pole q]
    }
    return $figures
}

# shift of every figure against the design: relative where the design value is not zero
proc ::diotile::sizing::shifts {design drawn} {
    set result {}
    dict for {name value} $design {
        set now [dict get $drawn $name]
        if {$value == 0} {
            dict set result $name [dict create value $now shift_abs [expr {$now - $value}] shift_pct null]
        } else {
            dict set result $name [dict create value $now shift_abs [expr {$now - $value}] \
                shift_pct [expr {100.0 * ($now / $value - 1.0)}]]
        }
    }
    return $result
}

# the entry of largest |value| of a list of {label value}; the first of equal ones wins
proc ::diotile::sizing::largest_shift {items} {
    set best ""
    foreach item $items {
        lassign $item label value
        if {$value eq "null"} {
            continue
        }
        if {$best eq "" || abs($value) > abs([lindex $best 1])} {
            set best $item
        }
    }
    return $best
}

# plain rounding to whole units, at least one, with the same multipliers
proc ::diotile::sizing::rounded_section {kind normalised multipliers} {
    set rounded {}
    dict for {group names} [present_groups $kind $normalised] {
        foreach name $names {
            dict set rounded $name [expr {max(1, round([dict get $multipliers $group] * [dict get $normalised $name]))}]
        }
    }
    dict for {name value} $normalised {
        if {![dict exists $rounded $name]} {
            dict set rounded $name 0.0
        }
    }
    return $rounded
}

# the whole quantisation of one section of a sizing result
proc ::diotile::sizing::quantise_section {section model unit_w unit_l} {
    variable cap_corners
    variable quantise_rules
    set kind [dict get $section kind]
    set normalised [dict get $section capacitors]
    set chosen [choose_multipliers $kind $normalised $model $unit_w $unit_l]
    set multipliers [dict get $chosen multipliers]
    set drawn [dict get $chosen drawn]
    set present [present_groups $kind $normalised]

    set groups {}
    dict for {group names} $present {
        set m [dict get $multipliers $group]
        set alone [dict get $chosen alone $group]
        set noise_least [least_for_noise $kind $normalised $multipliers $group $model $unit_w $unit_l]
        set reasons {}
        if {$m == [dict get $alone smallest]} {
            lappend reasons smallest
        }
        if {$m == [dict get $alone trimmed]} {
            lappend reasons trimmed
        }
        if {$m == $noise_least} {
            lappend reasons noise
        }
        set units 0
        foreach name $names {
            set item [dict get $drawn $name]
            incr units [expr {[dict get $item whole] + ([dict get $item trim] ne "" ? 1 : 0)}]
        }
        dict set groups $group [dict create capacitors $names m $m set_by $reasons \
            least_m [dict create smallest [dict get $alone smallest] trimmed [dict get $alone trimmed] \
                noise $noise_least] \
            smallest [lindex [smallest_rule $normalised $names $m] 1] \
            trimmed [lindex [trim_rule $normalised $names $m $model $unit_w $unit_l] 1] \
            units $units]
    }

    set design [section_roots $kind $normalised]
    set response [dict create design $design drawn {} rounded {}]
    set rounded [section_roots $kind [rounded_section $kind $normalised $multipliers]]
    foreach corner $cap_corners {
        set farads [section_farads $normalised $drawn $model $unit_w $unit_l $corner]
        dict set response drawn $corner [shifts $design [section_roots $kind $farads]]
        dict set response rounded $corner [shifts $design $rounded]
    }

    set typical [section_farads $normalised $drawn $model $unit_w $unit_l typical]
    if {$kind eq "biquad"} {
        set targets [dict create v1 [peak [ratio [h1_polys $typical]]] vout [peak [ratio [h_polys $typical]]]]
    } else {
        set targets [dict create vout [peak [ratio [first_polys $typical]]]]
    }
    set capacitors {}
    set unit [dict create]
    foreach corner $cap_corners {
        dict set unit $corner [mim_capacitance $model $corner $unit_w $unit_l]
    }
    dict for {name item} $drawn {
        set values {}
        foreach corner $cap_corners {
            set farads [drawn_capacitance $model $unit_w $unit_l $item $corner]
            dict set values $corner [dict create ff [expr {1e15 * $farads}] units [expr {$farads / [dict get $unit $corner]}]]
        }
        dict set capacitors $name [dict merge $item [dict create normalised [dict get $normalised $name] drawn $values]]
    }
    set sites 0
    dict for {group figures} $groups {
        incr sites [array_sites [dict get $figures units]]
    }
    variable estimate_pitch_um
    set area [dict create units [tcl::mathfunc::int [::tcl::mathop::+ {*}[lmap {group figures} $groups {dict get $figures units}]]] \
        sites $sites estimate_um2 [expr {$sites * $estimate_pitch_um ** 2}]]
    return [dict create position [dict get $section position] kind $kind \
        zero [dict get $section zero] pole [dict get $section pole] \
        multipliers $multipliers groups $groups capacitors $capacitors \
        noise [dict get $chosen noise] response $response targets $targets \
        design_targets [dict get $section targets] area $area]
}

# sites of a near-square array of n units with one ring of dummies around it
proc ::diotile::sizing::array_sites {units} {
    set columns [expr {int(ceil(sqrt($units)))}]
    set rows [expr {int(ceil(double($units) / $columns))}]
    return [expr {($columns + 2) * ($rows + 2)}]
}

namespace eval ::diotile::sizing {
    # every op-amp's network in each phase: the capacitors on its virtual ground, those of
    # them that return to its own output, and the switched capacitors on its output; C12,
    # C14, C23 and C1 are unswitched, and a capacitor that is zero drops out
    variable phases {
        biquad {
            1 {output v1 feedback {C10}
                phi1 {role holds virtual_ground {C10 C12 C14} load {}}
                phi2 {role integrates virtual_ground {C10 C11 C12 C13 C14} load {C22}}}
            2 {output vout feedback {C20 C21}
                phi1 {role integrates virtual_ground {C20 C21 C22 C23} load {C21 C12}}
                phi2 {role holds virtual_ground {C20 C23} load {C11 C12}}}
        }
        first_order {
            1 {output vout feedback {C0 C4}
                phi1 {role integrates virtual_ground {C0 C1 C2 C4} load {C4 C5}}
                phi2 {role integrates virtual_ground {C0 C1 C3 C5} load {}}}
        }
    }
    # the capacitors of a section that hang on its input in each phase
    variable input_phases {
        biquad {phi1 {C14 C23} phi2 {C13 C14 C23}}
        first_order {phi1 {C1 C2} phi2 {C1 C3}}
    }
}

# drawn capacitance in fF at typical of the capacitors of a quantised section that exist
proc ::diotile::sizing::typical_ff {section names} {
    set result {}
    foreach name $names {
        if {[dict exists $section capacitors $name]} {
            dict set result $name [dict get $section capacitors $name drawn typical ff]
        }
    }
    return $result
}

# feedback factor and output load of every op-amp of a quantised section in each phase,
# at typical; next is the quantised section that samples vout, empty for the last one
proc ::diotile::sizing::section_networks {section next} {
    variable phases
    variable input_phases
    set kind [dict get $section kind]
    set networks {}
    dict for {opamp network} [dict get $phases $kind] {
        set result [dict create output [dict get $network output]]
        foreach phase {phi1 phi2} {
            set figures [dict get $network $phase]
            set around [typical_ff $section [dict get $figures virtual_ground]]
            set total 0.0
            set feedback 0.0
            dict for {name ff} $around {
                set total [expr {$total + $ff}]
                if {$name in [dict get $network feedback]} {
                    set feedback [expr {$feedback + $ff}]
                }
            }
            set load [typical_ff $section [dict get $figures load]]
            if {$next ne "" && [dict get $network output] eq "vout"} {
                set next_kind [dict get $next kind]
                dict for {name ff} [typical_ff $next [dict get $input_phases $next_kind $phase]] {
                    dict set load next.$name $ff
                }
            }
            set load_ff 0.0
            dict for {name ff} $load {
                set load_ff [expr {$load_ff + $ff}]
            }
            dict set result $phase [dict create role [dict get $figures role] \
                feedback_factor [expr {$feedback / $total}] load $load load_ff $load_ff]
        }
        dict set networks $opamp $result
    }
    if {$next eq ""} {
        set sampled {}
    } else {
        set next_kind [dict get $next kind]
        set names [lsort -unique [concat {*}[dict values [dict get $input_phases $next_kind]]]]
        set sampled [dict create position [dict get $next position] zero [dict get $next zero] \
            pole [dict get $next pole] kind $next_kind multipliers [dict get $next multipliers] \
            input_ff [typical_ff $next $names]]
    }
    return [dict merge $section [dict create networks $networks next_section $sampled]]
}
