# current mirror in one finger row: reference units A and output units B of two
# fingers each, in a symmetric order between two dummies

proc leaf::mirror_defaults {} {
    return {type nfet w 2.0 l 4.0 fingers 4 ratio 1}
}

proc leaf::mirror_check {parameters} {
    leaf::need_choice mirror $parameters type {nfet pfet}
    leaf::finger_width_check mirror $parameters
    leaf::gate_length_check mirror $parameters
    set fingers [leaf::need_count mirror $parameters fingers 2 2]
    set ratio [leaf::need_count mirror $parameters ratio 1]
    if {($fingers / 2) % 2 && $ratio % 2} {
        leaf::refuse mirror fingers $fingers \
            "with ratio $ratio only a multiple of 4 has a symmetric order of two-finger units"
    }
}

# unit order, a palindrome with the reference units spread over each half
proc leaf::mirror_order {fingers ratio} {
    set reference [expr {$fingers / 2}]
    set output [expr {$ratio * $fingers / 2}]
    set half [expr {($reference + $output) / 2}]
    set spread [expr {$reference / 2}]

    set left [lrepeat $half B]
    for {set i 0} {$i < $spread} {incr i} {
        # nearest slot to (i + 1/2) half / spread - 1/2, ties going left
        set top [expr {(2 * $i + 1) * $half - 2 * $spread}]
        lset left [expr {($top + 2 * $spread - 1) / (2 * $spread)}] A
    }
    set middle {}
    if {$reference % 2} {
        set middle A
    } elseif {$output % 2} {
        set middle B
    }
    return [concat $left $middle [lreverse $left]]
}

proc leaf::mirror_draw {parameters} {
    dict with parameters {}
    set order [leaf::mirror_order $fingers $ratio]
    set units [llength $order]
    set gates [expr {2 * $units + 2}]
    set last [expr {$gates - 1}]
    set length [leaf::row_length $l $gates]

    leaf::finger_row $type $l $gates 0 $w

    # buses over the row: out nearer, in above it
    set out_bus [expr {$w + 0.2}]
    set in_bus [expr {$w + 0.66}]
    set top [expr {$in_bus + 0.32}]

    # active gates joined by one poly strap above the row
    for {set gate 1} {$gate < $last} {incr gate} {
        set x [leaf::gate_left $l $gate]
        rect poly $x -0.13 [expr {$x + $l}] [expr {$w + 0.185}]
    }
    rect poly [leaf::gate_left $l 1] [expr {$w + 0.185}] \
        [expr {[leaf::gate_left $l [expr {$last - 1}]] + $l}] [expr {$w + 0.455}]

    # gate contacts over the inner sources, each a column up to in
    for {set strip 3} {$strip < 2 * $units + 1} {incr strip 2} {
        set x [leaf::strip_left $l $strip]
        leaf::gate_contact [expr {$x + 0.055}] [expr {$w + 0.235}]
        leaf::strip_metal $l $strip [expr {$w + 0.175}] $top
        leaf::strip_via $l $strip $in_bus
    }

    # drains, every column as long as the others
    foreach letter $order unit [lsearch -all $order *] {
        set strip [expr {2 * $unit + 2}]
        leaf::strip_metal $l $strip 0 $top
        leaf::strip_via $l $strip [expr {$letter eq "A" ? $in_bus : $out_bus}]
    }

    # sources and dummy diffusion down to the rail
    for {set strip 0} {$strip <= $gates} {incr strip} {
        if {$strip % 2 || $strip == 0 || $strip == $gates} {
            leaf::strip_metal $l $strip -0.14 $w
        }
    }

    set tap [leaf::row_ends $type $l $w $gates]

    # ports, the drain buses spanning the drain columns
    set first [expr {[leaf::strip_left $l 2] + 0.01}]
    set end [expr {[leaf::strip_left $l [expr {2 * $units}]] + 0.27}]
    pin in m2 $first $in_bus $end $top
    pin out m2 $first $out_bus $end [expr {$out_bus + 0.32}]
    pin rail m1 0.01 -0.5 [expr {$length - 0.01}] -0.14
    pin bulk m1 0.04 [expr {$tap - 0.06}] [expr {$length - 0.04}] [expr {$tap + 0.23}]
}
