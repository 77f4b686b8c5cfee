# nfet input pair in two finger rows, common centroid: row 1 repeats A B B A
# and row 2 holds the other side's unit in every place

proc leaf::diff_pair_defaults {} {
    return {w 2.5 l 2.0 fingers 8}
}

proc leaf::diff_pair_check {parameters} {
    leaf::finger_width_check diff_pair $parameters
    leaf::gate_length_check diff_pair $parameters
    leaf::need_count diff_pair $parameters fingers 4 4
}

proc leaf::diff_pair_order {fingers} {
    set row {}
    for {set unit 0} {$unit < $fingers / 2} {incr unit} {
        lappend row [lindex {A B B A} [expr {$unit % 4}]]
    }
    return $row
}

proc leaf::diff_pair_draw {parameters} {
    dict with parameters {}
    set order [leaf::diff_pair_order $fingers]
    set units [llength $order]
    set gates [expr {2 * $units + 2}]
    set last [expr {$gates - 1}]
    set length [leaf::row_length $l $gates]

    # rows in y: row 1, gate buses and tail between the rows, row 2 flipped
    set row2 [expr {$w + 2.56}]
    set top [expr {$row2 + $w}]
    set center [expr {$w + 1.28}]
    set tail_bus [expr {$center - 0.16}]
    leaf::finger_row nfet $l $gates 0 $w
    leaf::finger_row nfet $l $gates $row2 $top

    # bus bottoms by row, nearer bus first; each side has the nearer bus in one row
    set gate_bus(1) [list [expr {$w + 0.2}] [expr {$w + 0.66}]]
    set gate_bus(2) [list [expr {$row2 - 0.52}] [expr {$row2 - 0.98}]]
    set drain_bus(1) {-0.52 -0.98}
    set drain_bus(2) [list [expr {$top + 0.2}] [expr {$top + 0.66}]]
    set near(1) A
    set near(2) B

    foreach row {1 2} {
        if {$row == 1} {
            set edge $w
            set side 1
            set letters $order
        } else {
            set edge $row2
            set side -1
            set letters [lmap letter $order {expr {$letter eq "A" ? "B" : "A"}}]
        }

        foreach letter $letters unit [lsearch -all $letters *] {
            set drain [expr {2 * $unit + 2}]
            set pick [expr {$letter eq $near($row) ? 0 : 1}]

            # gate pair joined over its drain, contact on the strap
            set left [leaf::gate_left $l [expr {$drain - 1}]]
            set right [expr {[leaf::gate_left $l $drain] + $l}]
            lassign [leaf::diff_pair_span $edge $side 0 0.185] y0 y1
            foreach x [list $left [expr {$right - $l}]] {
                rect poly $x $y0 [expr {$x + $l}] $y1
            }
            lassign [leaf::diff_pair_span $edge $side 0.185 0.455] y0 y1
            rect poly $left $y0 $right $y1
            set x [leaf::strip_left $l $drain]
            lassign [leaf::diff_pair_span $edge $side 0.235 0.405] y0
            leaf::gate_contact [expr {$x + 0.055}] $y0
            leaf::strip_metal $l $drain {*}[leaf::diff_pair_span $edge $side 0.175 0.98]
            leaf::strip_via $l $drain [lindex $gate_bus($row) $pick]

            # drain column away from the middle
            if {$row == 1} {
                leaf::strip_metal $l $drain -0.98 0
            } else {
                leaf::strip_metal $l $drain $top [expr {$top + 0.98}]
            }
            leaf::strip_via $l $drain [lindex $drain_bus($row) $pick]

            # gate endcaps on the outer edge
            foreach x [list $left [expr {$right - $l}]] {
                if {$row == 1} {
                    rect poly $x -0.13 [expr {$x + $l}] 0
                } else {
                    rect poly $x $top [expr {$x + $l}] [expr {$top + 0.13}]
                }
            }
        }
    }

    # tail columns from row 1 to row 2 through the middle
    for {set strip 0} {$strip <= $gates} {incr strip} {
        if {$strip % 2 || $strip == 0 || $strip == $gates} {
            leaf::strip_metal $l $strip $w $row2
            leaf::strip_via $l $strip $tail_bus
        }
    }

    # taps below and above, dummy gates of both rows on one poly column between them
    set tap -1.35
    set tap_top [expr {$top + 1.18}]
    leaf::finger_tap nfet 0 $length $tap
    leaf::finger_tap nfet 0 $length $tap_top
    foreach gate [list 0 $last] {
        set x [leaf::gate_left $l $gate]
        rect poly $x -0.98 [expr {$x + $l}] [expr {$top + 0.98}]
        set contact [leaf::gate_contact_left $l $gate]
        leaf::gate_contact $contact -0.885 0
        leaf::gate_contact $contact [expr {$top + 0.715}] 0
        rect li [expr {$contact - 0.08}] $tap [expr {$contact + 0.25}] -0.885
        rect li [expr {$contact - 0.08}] [expr {$top + 0.885}] [expr {$contact + 0.25}] [expr {$tap_top + 0.17}]
    }

    # both taps joined on metal3 at the middle of the row
    set middle [expr {round($length / 0.01) * 0.005}]
    foreach y [list $tap $tap_top] {
        rect m2 [expr {$middle - 0.2}] [expr {$y - 0.06}] [expr {$middle + 0.2}] [expr {$y + 0.23}]
        rect via1 [expr {$middle - 0.13}] [expr {$y - 0.045}] [expr {$middle + 0.13}] [expr {$y + 0.215}]
        rect via2 [expr {$middle - 0.14}] [expr {$y - 0.055}] [expr {$middle + 0.14}] [expr {$y + 0.225}]
    }
    rect m3 [expr {$middle - 0.17}] [expr {$tap - 0.08}] [expr {$middle + 0.17}] [expr {$tap_top + 0.25}]

    # buses on metal2 along the whole row
    foreach bus [list $tail_bus {*}$gate_bus(1) {*}$gate_bus(2) {*}$drain_bus(1) {*}$drain_bus(2)] {
        rect m2 0.01 $bus [expr {$length - 0.01}] [expr {$bus + 0.32}]
    }

    # far buses joined to near ones on metal3, side A at the left end and side B at the right
    set inner [expr {$length - 1.04}]
    set outer [expr {$length - 0.4}]
    leaf::diff_pair_strap 0.7 [lindex $gate_bus(1) 0] [lindex $gate_bus(2) 1]
    leaf::diff_pair_strap $inner [lindex $gate_bus(1) 1] [lindex $gate_bus(2) 0]
    leaf::diff_pair_strap 0.06 [lindex $drain_bus(1) 0] [lindex $drain_bus(2) 1]
    leaf::diff_pair_strap $outer [lindex $drain_bus(1) 1] [lindex $drain_bus(2) 0]

    # ports on the buses of row 1
    lassign $gate_bus(1) inp inn
    lassign $drain_bus(1) outn outp
    foreach name {inp inn outp outn tail} bus [list $inp $inn $outp $outn $tail_bus] {
        pin $name m2 0.01 $bus [expr {$length - 0.01}] [expr {$bus + 0.32}]
    }
    pin vss m1 0.04 [expr {$tap - 0.06}] [expr {$length - 0.04}] [expr {$tap + 0.23}]
}

# y0 y1 of a band that starts d0 and ends d1 away from a row edge, toward the middle
proc leaf::diff_pair_span {edge side d0 d1} {
    if {$side > 0} {
        return [list [expr {$edge + $d0}] [expr {$edge + $d1}]]
    }
    return [list [expr {$edge - $d1}] [expr {$edge - $d0}]]
}

# metal3 strap between two metal2 buses 0.32 um high, 0.34 um wide from x
proc leaf::diff_pair_strap {x lower upper} {
    set x1 [expr {$x + 0.34}]
    foreach bus [list $lower $upper] {
        rect via2 [expr {$x + 0.03}] [expr {$bus + 0.02}] [expr {$x1 - 0.03}] [expr {$bus + 0.3}]
    }
    rect m3 $x [expr {$lower - 0.01}] $x1 [expr {$upper + 0.33}]
}
