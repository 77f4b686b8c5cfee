# one transistor of parallel fingers in a row between two dummies

proc leaf::mos_defaults {} {
    return {type nfet w 2.0 l 4.0 fingers 1}
}

proc leaf::mos_check {parameters} {
    leaf::need_choice mos $parameters type {nfet pfet}
    leaf::finger_width_check mos $parameters
    leaf::gate_length_check mos $parameters
    leaf::need_count mos $parameters fingers 1
}

# Strips 1, 3, ... are sources and 2, 4, ... drains. With an odd number of fingers the
# right dummy has a drain on its inner side, so the schematic holds it as d s s b.
proc leaf::mos_draw {parameters} {
    dict with parameters {}
    set gates [expr {$fingers + 2}]
    set last [expr {$gates - 1}]
    set length [leaf::row_length $l $gates]

    leaf::finger_row $type $l $gates 0 $w

    # drain bus over the row, gate bus above it
    set drain_bus [expr {$w + 0.2}]
    set drain_top [expr {$drain_bus + 0.32}]
    set gate_bus [expr {$drain_top + 0.14}]
    set gate_top [expr {$gate_bus + 0.29}]
    set contact [expr {$gate_bus + 0.06}]

    # active gates up to one poly strap, a contact over each
    for {set gate 1} {$gate < $last} {incr gate} {
        set x [leaf::gate_left $l $gate]
        rect poly $x -0.13 [expr {$x + $l}] [expr {$contact + 0.25}]
        leaf::gate_contact [leaf::gate_contact_left $l $gate] $contact
    }
    rect poly [leaf::gate_left $l 1] [expr {$contact - 0.08}] \
        [expr {[leaf::gate_left $l [expr {$last - 1}]] + $l}] [expr {$contact + 0.25}]

    # drains up to their bus, sources and the row ends down to the rail
    for {set strip 0} {$strip <= $gates} {incr strip} {
        if {$strip % 2 == 0 && $strip > 0 && $strip < $gates} {
            leaf::strip_metal $l $strip 0 $drain_top
            leaf::strip_via $l $strip $drain_bus
        } else {
            leaf::strip_metal $l $strip -0.14 $w
        }
    }

    set tap [leaf::row_ends $type $l $w $gates]

    pin d m2 0.01 $drain_bus [expr {$length - 0.01}] $drain_top
    pin g m1 0.01 $gate_bus [expr {$length - 0.01}] $gate_top
    pin s m1 0.01 -0.5 [expr {$length - 0.01}] -0.14
    pin b m1 0.04 [expr {$tap - 0.06}] [expr {$length - 0.04}] [expr {$tap + 0.23}]
}
