package require json::write

namespace eval ::diotile::sizing {}

proc ::diotile::sizing::json_number {value} {
    if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
        error "not a finite number: '$value'"
    }
    return [expr {double($value)}]
}

proc ::diotile::sizing::json_numbers {values} {
    set pairs {}
    dict for {name value} $values {
        lappend pairs $name [json_number $value]
    }
    return [json::write object {*}$pairs]
}

proc ::diotile::sizing::json_strings {values} {
    return [json::write array {*}[lmap value $values {json::write string $value}]]
}

# every section of an assignment with its names, place and targets
proc ::diotile::sizing::describe {form assignment} {
    variable filter
    set zeros [dict get $filter biquad_zeros]
    set poles [dict get $filter biquad_poles]
    set described {}
    set position 0
    foreach item $assignment section [walk $form $assignment] {
        incr position
        set capacitors [dict get $section capacitors]
        if {$item eq "first"} {
            set first [dict get $filter first_order]
            set names [list [dict get $first zero name] [dict get $first pole name]]
            set kind first_order
            set targets [dict create vout [peak [ratio [first_polys $capacitors]]]]
        } else {
            lassign $item zero pole
            set names [list [dict get [lindex $zeros $zero] name] [dict get [lindex $poles $pole] name]]
            set kind biquad
            set targets [dict create v1 [peak [ratio [h1_polys $capacitors]]] vout [peak [ratio [h_polys $capacitors]]]]
        }
        lappend described [dict merge $section [dict create position $position kind $kind \
            zero [lindex $names 0] pole [lindex $names 1] targets $targets]]
    }
    return $described
}

# a response of one numerator and one denominator
proc ::diotile::sizing::ratio {polys} {
    lassign $polys numerator denominator
    return [list [list $numerator] [list $denominator]]
}

proc ::diotile::sizing::section_names {sections} {
    return [join [lmap section $sections {string cat [dict get $section zero] / [dict get $section pole]}]]
}

# the described sections of a search or listed assignment, with its total
proc ::diotile::sizing::json_assignment {search} {
    set items {}
    foreach section [dict get $search sections] {
        set totals {}
        dict for {group value} [dict get $section group_totals] {
            lappend totals $group [json_number $value]
        }
        lappend items [json::write object \
            position [dict get $section position] \
            kind [json::write string [dict get $section kind]] \
            zero [json::write string [dict get $section zero]] \
            pole [json::write string [dict get $section pole]] \
            scale [json_numbers [dict get $section scale]] \
            capacitors [json_numbers [dict get $section capacitors]] \
            group_totals [json::write object {*}$totals] \
            total [json_number [dict get $section total]] \
            targets [json_numbers [dict get $section targets]]]
    }
    return [json::write object total [json_number [dict get $search minimum]] \
        sections [json::write array {*}$items]]
}

proc ::diotile::sizing::json_result {description result} {
    variable points
    set zeros [lmap zero [dict get $description zeros] {
        json::write object name [json::write string [dict get $zero name]] angle_deg [json_number [dict get $zero angle]]
    }]
    set poles [lmap pole [dict get $description poles] {
        json::write object name [json::write string [dict get $pole name]] \
            radius [json_number [dict get $pole radius]] angle_deg [json_number [dict get $pole angle]]
    }]
    set first [dict get $description first_order]
    if {$first eq ""} {
        set first null
    } else {
        set first [json::write object zero [json::write string [dict get $first zero name]] \
            pole [json::write string [dict get $first pole name]]]
    }
    set filter_json [json::write object \
        name [json::write string [dict get $description name]] \
        fs_hz [json_number [dict get $description fs]] \
        zeros [json::write array {*}$zeros] \
        poles [json::write array {*}$poles] \
        first_order $first \
        reference [json_numbers [dict get $description reference]]]

    set rule [dict get $result rule]
    set zero_names [names_of [dict get $description biquad_zeros]]
    set pole_names [names_of [dict get $description biquad_poles]]
    set rule_json [json::write object \
        highest_q [json::write string [lindex $pole_names [dict get $rule highest]]] \
        second_q [json::write string [lindex $pole_names [dict get $rule second]]] \
        early_zeros [json_strings [lmap index [dict get $rule early_zeros] {lindex $zero_names $index}]] \
        early_poles [json_strings [lmap index [dict get $rule early_poles] {lindex $pole_names $index}]] \
        late_zeros [json_strings [lmap index [dict get $rule late_zeros] {lindex $zero_names $index}]]]

    set forms {}
    foreach form {A B} {
        set exhaustive [dict get $result forms $form exhaustive]
        set constrained [dict get $result forms $form constrained]
        set pairs [list \
            exhaustive [json_search $exhaustive 1] \
            constrained [json_search $constrained 0] \
            best [json_assignment $exhaustive] \
            constrained_best [json_assignment $constrained]]
        set generic [dict get $result forms $form generic]
        lappend pairs generic [json::write object \
            assignment [json::write string [section_names [dict get $generic sections]]] \
            total [json_number [dict get $generic minimum]] \
            ratio_to_minimum [json_number [expr {[dict get $generic minimum] / [dict get $exhaustive minimum]}]]]
        if {[dict exists $result forms $form listed]} {
            lappend pairs listed [json_assignment [dict get $result forms $form listed]]
        }
        lappend forms $form [json::write object {*}$pairs]
    }
    return [json::write object \
        generator [json::write string "sizing/size"] \
        description [json::write string [dict get $description path]] \
        filter $filter_json \
        grid_points $points \
        rule $rule_json \
        forms [json::write object {*}$forms]]
}

proc ::diotile::sizing::json_search {search with_second} {
    set pairs [list assignments [dict get $search assignments] minimum [json_number [dict get $search minimum]]]
    if {$with_second} {
        lappend pairs second_best [json_number [dict get $search second_best]]
    }
    lappend pairs within_5pct [dict get $search within_5pct] \
        share_within_5pct [json_number [dict get $search share_within_5pct]]
    return [json::write object {*}$pairs]
}

# the text report
proc ::diotile::sizing::report {description result seconds} {
    variable points
    set lines {}
    lappend lines "Cascade sizing of [dict get $description name] ([dict get $description path])"
    lappend lines "written by sizing/size; peaks on a grid of $points points over \[0, pi\], refined by golden-section search"
    lappend lines ""

    set first [dict get $description first_order]
    set rule [dict get $result rule]
    set zeros [dict get $description biquad_zeros]
    set poles [dict get $description biquad_poles]
    set count [llength $poles]
    if {$first eq ""} {
        lappend lines "$count biquads, no first-order section"
    } else {
        lappend lines "$count biquads and the first-order section [dict get $first zero name]/[dict get $first pole name]"
    }
    lappend lines ""
    lappend lines [format "%-6s %8s %10s %10s" pole radius "angle deg" Q]
    foreach pole $poles q [dict get $rule q] {
        lappend lines [format "%-6s %8.3f %10.1f %10.3f" [dict get $pole name] [dict get $pole radius] [dict get $pole angle] $q]
    }
    set name_of_pole [names_of $poles]
    set name_of_zero [names_of $zeros]
    lappend lines ""
    lappend lines "pairing rule (section 4 of the paper): [lindex $name_of_pole [dict get $rule highest]] at biquad position [expr {$count - 1}], [lindex $name_of_pole [dict get $rule second]] at $count"
    if {$count > 2} {
        lappend lines "  positions 1 to [expr {$count - 2}]: zeros [join [lmap i [dict get $rule early_zeros] {lindex $name_of_zero $i}]] (nearest in angle to [lindex $name_of_pole [dict get $rule highest]]) with poles [join [lmap i [dict get $rule early_poles] {lindex $name_of_pole $i}]]"
    }
    lappend lines "  last two biquads: zeros [join [lmap i [dict get $rule late_zeros] {lindex $name_of_zero $i}]] in either pairing"

    foreach form {A B} {
        set exhaustive [dict get $result forms $form exhaustive]
        set constrained [dict get $result forms $form constrained]
        set minimum [dict get $exhaustive minimum]
        lappend lines ""
        lappend lines "Form $form ([expr {$form eq "A" ? "C12 = C14 = 0" : "C21 = C14 = 0"}])"
        lappend lines [format "  exhaustive search   %6d assignments, minimum %.4f, second best %.4f (+%.3f%%), within 5%%: %d (%.2f%%)" \
            [dict get $exhaustive assignments] $minimum [dict get $exhaustive second_best] \
            [expr {100.0 * ([dict get $exhaustive second_best] / $minimum - 1.0)}] \
            [dict get $exhaustive within_5pct] [expr {100.0 * [dict get $exhaustive share_within_5pct]}]]
        lappend lines [format "  constrained search  %6d assignments, minimum %.4f (+%.3f%%), within 5%% of the exhaustive minimum: %d (%.2f%%)" \
            [dict get $constrained assignments] [dict get $constrained minimum] \
            [expr {100.0 * ([dict get $constrained minimum] / $minimum - 1.0)}] \
            [dict get $constrained within_5pct] [expr {100.0 * [dict get $constrained share_within_5pct]}]]
        if {[dict exists $description reference $form]} {
            lappend lines [format "  the paper's minimum, for comparison only: %.1f" [dict get $description reference $form]]
        }
        set generic [dict get $result forms $form generic]
        lappend lines [format "  generic script      %s, total %.4f, %.3f times the minimum" \
            [section_names [dict get $generic sections]] [dict get $generic minimum] \
            [expr {[dict get $generic minimum] / $minimum}]]
        lappend lines "                      (each pole pair, nearest the unit circle first, takes the nearest zero pair left; those poles come last)"
        set shown [list "least total" $exhaustive "least total under the rule" $constrained]
        if {[dict exists $result forms $form listed]} {
            lappend shown "assignment listed in the description" [dict get $result forms $form listed]
        }
        foreach {label search} $shown {
            set sections [dict get $search sections]
            lappend lines ""
            lappend lines [format "  %s: %s, total %.4f" $label [section_names $sections] [dict get $search minimum]]
            lappend lines [format "  %3s %-8s %10s %10s %10s %8s %8s %8s %10s %10s" \
                pos section k1 k2 k_in CT1 CT2 CT "v1 peak" "vout peak"]
            foreach section $sections {
                set scale [dict get $section scale]
                set totals [dict get $section group_totals]
                set targets [dict get $section targets]
                if {[dict get $section kind] eq "biquad"} {
                    lappend lines [format "  %3d %-8s %10.5f %10.5f %10.5f %8.3f %8.3f %8.3f %10.4f %10.4f" \
                        [dict get $section position] [dict get $section zero]/[dict get $section pole] \
                        [dict get $scale k1] [dict get $scale k2] [dict get $scale k_in] \
                        [dict get $totals 1] [dict get $totals 2] [dict get $section total] \
                        [dict get $targets v1] [dict get $targets vout]]
                } else {
                    lappend lines [format "  %3d %-8s %10s %10.5f %10.5f %8.3f %8s %8.3f %10s %10.4f" \
                        [dict get $section position] [dict get $section zero]/[dict get $section pole] \
                        - [dict get $scale k] [dict get $scale k_in] \
                        [dict get $totals 1] - [dict get $section total] - [dict get $targets vout]]
                }
            }
            lappend lines "  capacitors in units of each group's smallest"
            foreach section $sections {
                set values {}
                dict for {name value} [dict get $section capacitors] {
                    lappend values [format "%s %.4f" $name $value]
                }
                lappend lines [format "  %3d %-8s %s" [dict get $section position] \
                    [dict get $section zero]/[dict get $section pole] [join $values "  "]]
            }
        }
    }
    lappend lines ""
    lappend lines [format "run time %.1f s" $seconds]
    return [join $lines \n]
}
