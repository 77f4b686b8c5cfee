namespace eval ::diotile::sizing {
    variable filter {}
    variable zero_polys {}
    variable pole_polys {}
    variable first_polys {}
    variable memo
    array set memo {}
}

proc ::diotile::sizing::permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set result {}
    foreach item $items {
        set rest [lsearch -all -inline -exact -not $items $item]
        foreach tail [permutations $rest] {
            lappend result [list $item {*}$tail]
        }
    }
    return $result
}

# Q of a pole pair r exp(+-j t), through s = ln z
proc ::diotile::sizing::pole_q {radius angle} {
    set sigma [expr {log($radius)}]
    set omega [radians $angle]
    return [expr {sqrt($sigma * $sigma + $omega * $omega) / (-2.0 * $sigma)}]
}

# the two rules of section 4, from the poles and zeros; ties keep the order of listing
proc ::diotile::sizing::pairing_rule {description} {
    set zeros [dict get $description biquad_zeros]
    set poles [dict get $description biquad_poles]
    set count [llength $poles]

    set ranked {}
    set index 0
    foreach pole $poles {
        lappend ranked [list $index [pole_q [dict get $pole radius] [dict get $pole angle]]]
        incr index
    }
    set ranked [lmap item [lsort -decreasing -real -index 1 $ranked] {lindex $item 0}]
    set highest [lindex $ranked 0]
    set second [lindex $ranked 1]
    set early_poles [lsort -integer [lrange $ranked 2 end]]

    set target [dict get [lindex $poles $highest] angle]
    set distances {}
    set index 0
    foreach zero $zeros {
        lappend distances [list $index [expr {abs([dict get $zero angle] - $target)}]]
        incr index
    }
    set nearest [lmap item [lsort -increasing -real -index 1 $distances] {lindex $item 0}]
    set early_zeros [lrange $nearest 0 [expr {$count - 3}]]
    set late_zeros [lsort -integer [lrange $nearest [expr {$count - 2}] end]]

    return [dict create highest $highest second $second early_poles $early_poles \
        early_zeros $early_zeros late_zeros $late_zeros \
        q [lmap pole $poles {pole_q [dict get $pole radius] [dict get $pole angle]}]]
}

# every place of the first-order section among the biquads
proc ::diotile::sizing::with_first {biquads} {
    variable filter
    if {[dict get $filter first_order] eq ""} {
        return [list $biquads]
    }
    set result {}
    for {set place 0} {$place <= [llength $biquads]} {incr place} {
        lappend result [linsert $biquads $place first]
    }
    return $result
}

proc ::diotile::sizing::exhaustive_assignments {} {
    variable filter
    set indices {}
    for {set index 0} {$index < [llength [dict get $filter biquad_poles]]} {incr index} {
        lappend indices $index
    }
    set orders [permutations $indices]
    set result {}
    foreach pole_order $orders {
        foreach zero_order $orders {
            set biquads [lmap zero $zero_order pole $pole_order {list $zero $pole}]
            lappend result {*}[with_first $biquads]
        }
    }
    return $result
}

proc ::diotile::sizing::constrained_assignments {rule} {
    set result {}
    lassign [dict get $rule late_zeros] zero_a zero_b
    set highest [dict get $rule highest]
    set second [dict get $rule second]
    foreach pole_order [permutations [dict get $rule early_poles]] {
        foreach zero_order [permutations [dict get $rule early_zeros]] {
            set early [lmap zero $zero_order pole $pole_order {list $zero $pole}]
            foreach late [list [list [list $zero_a $highest] [list $zero_b $second]] \
                              [list [list $zero_b $highest] [list $zero_a $second]]] {
                lappend result {*}[with_first [concat $early $late]]
            }
        }
    }
    return $result
}

# factors of the partial product of a set of zeros and poles
proc ::diotile::sizing::set_factors {key} {
    variable zero_polys
    variable pole_polys
    variable first_polys
    lassign [split $key ,] zero_mask pole_mask first
    set numerators {}
    set denominators {}
    for {set index 0} {$index < [llength $zero_polys]} {incr index} {
        if {$zero_mask & (1 << $index)} {
            lappend numerators [lindex $zero_polys $index]
        }
        if {$pole_mask & (1 << $index)} {
            lappend denominators [lindex $pole_polys $index]
        }
    }
    if {$first} {
        lappend numerators [lindex $first_polys 0]
        lappend denominators [lindex $first_polys 1]
    }
    return [list $numerators $denominators]
}

# log-magnitude of a partial product on the grid, memoised by its set
proc ::diotile::sizing::set_log {key} {
    variable memo
    variable zero_polys
    variable pole_polys
    variable first_polys
    variable points
    if {[info exists memo(log,$key)]} {
        binary scan $memo(log,$key) d* values
        return $values
    }
    lassign [split $key ,] zero_mask pole_mask first
    if {$key eq "0,0,0"} {
        set values [lrepeat $points 0.0]
    } elseif {$first} {
        set values [combine [set_log "$zero_mask,$pole_mask,0"] \
            [poly_log [lindex $first_polys 0]] [poly_log [lindex $first_polys 1]]]
    } else {
        set zero [highest_bit $zero_mask]
        set pole [highest_bit $pole_mask]
        set parent "[expr {$zero_mask & ~(1 << $zero)}],[expr {$pole_mask & ~(1 << $pole)}],0"
        set values [combine [set_log $parent] \
            [poly_log [lindex $zero_polys $zero]] [poly_log [lindex $pole_polys $pole]]]
    }
    set memo(log,$key) [binary format d* $values]
    return $values
}

proc ::diotile::sizing::highest_bit {mask} {
    set bit -1
    while {$mask} {
        set mask [expr {$mask >> 1}]
        incr bit
    }
    return $bit
}

proc ::diotile::sizing::set_peak {key} {
    variable memo
    if {![info exists memo(peak,$key)]} {
        if {$key eq "0,0,0"} {
            set memo(peak,$key) 1.0
        } else {
            set memo(peak,$key) [expr {exp([linf_log [lobes [set_log $key]] [set_factors $key]])}]
        }
    }
    return $memo(peak,$key)
}

proc ::diotile::sizing::with_pair {key zero pole} {
    lassign [split $key ,] zero_mask pole_mask first
    return "[expr {$zero_mask | (1 << $zero)}],[expr {$pole_mask | (1 << $pole)}],$first"
}

# H1 of a biquad with the poles of its pole pair made monic
proc ::diotile::sizing::h1_factor {form zero pole} {
    variable memo
    if {![info exists memo(h1,$form,$zero,$pole)]} {
        set capacitors [unscaled $form $zero $pole]
        lassign [h1_polys $capacitors] numerator denominator
        set lead [lindex $denominator 0]
        set memo(h1,$form,$zero,$pole) [lmap value $numerator {expr {$value / $lead}}]
    }
    return $memo(h1,$form,$zero,$pole)
}

proc ::diotile::sizing::unscaled {form zero pole} {
    variable filter
    set zero [lindex [dict get $filter biquad_zeros] $zero]
    set pole [lindex [dict get $filter biquad_poles] $pole]
    return [biquad_capacitors $form [dict get $zero angle] [dict get $pole radius] [dict get $pole angle]]
}

# peak of the first op-amp output of a biquad from the filter input
proc ::diotile::sizing::h1_peak {form key zero pole} {
    variable memo
    variable pole_polys
    set name "h1peak,$form,$key,$zero,$pole"
    if {![info exists memo($name)]} {
        set numerator [h1_factor $form $zero $pole]
        set denominator [lindex $pole_polys $pole]
        set lobes [lobes_of_sum [set_log $key] [poly_log $numerator] [poly_log $denominator]]
        lassign [set_factors $key] numerators denominators
        lappend numerators $numerator
        lappend denominators $denominator
        set memo($name) [expr {exp([linf_log $lobes [list $numerators $denominators]])}]
    }
    return $memo($name)
}

# one biquad of a given set ahead: scale factors, capacitors and totals
proc ::diotile::sizing::biquad_section {form key zero pole} {
    variable memo
    set name "biquad,$form,$key,$zero,$pole"
    if {![info exists memo($name)]} {
        set k_in [expr {1.0 / [set_peak $key]}]
        set k1 [expr {1.0 / [h1_peak $form $key $zero $pole]}]
        set k2 [expr {1.0 / [set_peak [with_pair $key $zero $pole]]}]
        lassign [scale_biquad [unscaled $form $zero $pole] $k1 $k2 $k_in] capacitors totals
        set total [expr {[dict get $totals 1] + [dict get $totals 2]}]
        set memo($name) [dict create total $total scale [dict create k1 $k1 k2 $k2 k_in $k_in] \
            capacitors $capacitors group_totals $totals]
    }
    return $memo($name)
}

proc ::diotile::sizing::first_section {key} {
    variable memo
    variable filter
    set name "first,$key"
    if {![info exists memo($name)]} {
        lassign [split $key ,] zero_mask pole_mask
        set k_in [expr {1.0 / [set_peak $key]}]
        set k [expr {1.0 / [set_peak "$zero_mask,$pole_mask,1"]}]
        lassign [first_real $filter] z0 p
        lassign [scale_first [first_capacitors $z0 $p] $k $k_in] capacitors totals
        set memo($name) [dict create total [dict get $totals 1] scale [dict create k $k k_in $k_in] \
            capacitors $capacitors group_totals $totals]
    }
    return $memo($name)
}

# the first-order zero and pole on the real axis
proc ::diotile::sizing::first_real {filter} {
    set first [dict get $filter first_order]
    set zero [dict get $first zero]
    set pole [dict get $first pole]
    set z0 [expr {[dict get $zero angle] == 0 ? 1.0 : -1.0}]
    set p [expr {[dict get $pole angle] == 0 ? [dict get $pole radius] : -[dict get $pole radius]}]
    return [list $z0 $p]
}

# sections of an assignment in cascade order, each with the set ahead of it
proc ::diotile::sizing::walk {form assignment} {
    set zero_mask 0
    set pole_mask 0
    set first 0
    set sections {}
    foreach item $assignment {
        set key "$zero_mask,$pole_mask,$first"
        if {$item eq "first"} {
            lappend sections [first_section $key]
            set first 1
        } else {
            lassign $item zero pole
            lappend sections [biquad_section $form $key $zero $pole]
            set zero_mask [expr {$zero_mask | (1 << $zero)}]
            set pole_mask [expr {$pole_mask | (1 << $pole)}]
        }
    }
    return $sections
}

proc ::diotile::sizing::assignment_total {form assignment} {
    set total 0.0
    foreach section [walk $form $assignment] {
        set total [expr {$total + [dict get $section total]}]
    }
    return $total
}

# least and second-least of a list of {total assignment}; the first of equal totals wins
proc ::diotile::sizing::best_two {scored} {
    if {[llength $scored] < 2} {
        error "a search needs at least two assignments"
    }
    set best ""
    set second ""
    foreach item $scored {
        set total [lindex $item 0]
        if {$best eq "" || $total < [lindex $best 0]} {
            set second $best
            set best $item
        } elseif {$second eq "" || $total < [lindex $second 0]} {
            set second $item
        }
    }
    return [list $best $second]
}

proc ::diotile::sizing::search {form assignments {minimum ""}} {
    set scored [lmap assignment $assignments {list [assignment_total $form $assignment] $assignment}]
    lassign [best_two $scored] best second
    if {$minimum eq ""} {
        set minimum [lindex $best 0]
    }
    set limit [expr {1.05 * $minimum}]
    set within 0
    foreach item $scored {
        if {[lindex $item 0] <= $limit} {
            incr within
        }
    }
    return [dict create assignments [llength $scored] minimum [lindex $best 0] \
        best [lindex $best 1] second_best [lindex $second 0] within_5pct $within \
        share_within_5pct [expr {double($within) / [llength $scored]}]]
}

# the assignment of a generic filter script: each pole pair, nearest the unit circle
# first, takes the nearest zero pair left, and the sections are ordered with the poles
# nearest the unit circle last
proc ::diotile::sizing::generic_assignment {} {
    variable filter
    set zeros [dict get $filter biquad_zeros]
    set poles [dict get $filter biquad_poles]
    set ranked {}
    set index 0
    foreach pole $poles {
        lappend ranked [list $index [dict get $pole radius]]
        incr index
    }
    set ranked [lsort -decreasing -real -index 1 $ranked]
    set left {}
    for {set index 0} {$index < [llength $zeros]} {incr index} {
        lappend left $index
    }
    set sections {}
    foreach item $ranked {
        lassign $item pole radius
        set angle [radians [dict get [lindex $poles $pole] angle]]
        set nearest ""
        foreach zero $left {
            set zero_angle [radians [dict get [lindex $zeros $zero] angle]]
            set distance [expr {hypot($radius * cos($angle) - cos($zero_angle), $radius * sin($angle) - sin($zero_angle))}]
            if {$nearest eq "" || $distance < [lindex $nearest 1]} {
                set nearest [list $zero $distance]
            }
        }
        set zero [lindex $nearest 0]
        set left [lsearch -all -inline -exact -not $left $zero]
        lappend sections [list $radius [list $zero $pole]]
    }
    set first [dict get $filter first_order]
    if {$first ne ""} {
        lappend sections [list [dict get $first pole radius] first]
    }
    return [lmap item [lsort -increasing -real -index 0 [lreverse $sections]] {lindex $item 1}]
}

# the whole sizing of one filter description
proc ::diotile::sizing::size_filter {description} {
    variable filter
    variable zero_polys
    variable pole_polys
    variable first_polys
    variable memo
    set filter $description
    array unset memo
    array set memo {}
    set radii [lmap pole [dict get $filter poles] {dict get $pole radius}]
    make_grid [expr {[grid_intervals [tcl::mathfunc::max {*}$radii]] + 1}]

    set zero_polys [lmap zero [dict get $filter biquad_zeros] {
        list 1.0 [expr {-2.0 * cos([radians [dict get $zero angle]])}] 1.0
    }]
    set pole_polys [lmap pole [dict get $filter biquad_poles] {
        set radius [dict get $pole radius]
        list 1.0 [expr {-2.0 * $radius * cos([radians [dict get $pole angle]])}] [expr {$radius * $radius}]
    }]
    set first_polys {}
    if {[dict get $filter first_order] ne ""} {
        lassign [first_real $filter] z0 p
        set first_polys [list [list 1.0 [expr {-$z0}] 0.0] [list 1.0 [expr {-$p}] 0.0]]
    }

    set rule [pairing_rule $filter]
    set everything [exhaustive_assignments]
    set constrained [constrained_assignments $rule]
    set result [dict create rule $rule forms {}]
    foreach form {A B} {
        set exhaustive [search $form $everything]
        set ruled [search $form $constrained [dict get $exhaustive minimum]]
        dict set result forms $form [dict create exhaustive $exhaustive constrained $ruled]
        set generic [generic_assignment]
        dict set result forms $form generic [dict create best $generic minimum [assignment_total $form $generic]]
        if {[dict exists $filter listed $form]} {
            set assignment [dict get $filter listed $form]
            dict set result forms $form listed [dict create best $assignment \
                minimum [assignment_total $form $assignment]]
        }

        # each reported assignment is described once, for both the JSON and the report
        foreach kind [dict keys [dict get $result forms $form]] {
            dict set result forms $form $kind sections \
                [describe $form [dict get $result forms $form $kind best]]
        }
    }
    return $result
}
