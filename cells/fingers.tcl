# finger rows shared by the mirror and the differential pair
#
# A row runs along x: contact strips 0.28 um wide alternate with gates of
# length l, so strip i starts at i (l + 0.28) and gate i right after it.

proc leaf::strip_left {l index} {
    return [expr {$index * ($l + 0.28)}]
}

proc leaf::gate_left {l index} {
    return [expr {$index * ($l + 0.28) + 0.28}]
}

proc leaf::row_length {l gates} {
    return [expr {$gates * ($l + 0.28) + 0.28}]
}

# left edge of a poly contact centred on a gate, kept on the 5 nm grid
proc leaf::gate_contact_left {l index} {
    set inset [expr {round(($l - 0.17) / 0.01) * 0.005}]
    return [expr {[leaf::gate_left $l $index] + $inset}]
}

proc leaf::finger_layers {type} {
    if {$type eq "pfet"} {
        return {diff mvpdiff fet mvpfet contact mvpdc tap mvnsd tap_contact mvnsc}
    }
    return {diff mvndiff fet mvnfet contact mvndc tap mvpsd tap_contact mvpsc}
}

proc leaf::finger_width_check {procedure parameters} {
    leaf::need_length $procedure $parameters w 0.42 \
        "a finger must be at least 0.42 um wide, the narrowest model bin, which also holds a contact row"
}

proc leaf::gate_length_check {procedure parameters} {
    leaf::need_length $procedure $parameters l 0.5 "a g5v0d10v5 device needs at least 0.5 um"
}

# diffusion from y0 to y1, every gate, and a contact column on every strip
proc leaf::finger_row {type l gates y0 y1} {
    set layer [leaf::finger_layers $type]
    rect [dict get $layer diff] 0 $y0 [leaf::row_length $l $gates] $y1
    for {set gate 0} {$gate < $gates} {incr gate} {
        set x [leaf::gate_left $l $gate]
        rect poly $x $y0 [expr {$x + $l}] $y1
        rect [dict get $layer fet] $x $y0 [expr {$x + $l}] $y1
    }
    for {set strip 0} {$strip <= $gates} {incr strip} {
        set x [leaf::strip_left $l $strip]
        rect [dict get $layer contact] [expr {$x + 0.055}] [expr {$y0 + 0.06}] [expr {$x + 0.225}] [expr {$y1 - 0.06}]
        rect li [expr {$x + 0.055}] [expr {$y0 - 0.02}] [expr {$x + 0.225}] [expr {$y1 + 0.02}]
        rect mcon [expr {$x + 0.055}] [expr {$y0 + 0.06}] [expr {$x + 0.225}] [expr {$y1 - 0.06}]
        leaf::strip_metal $l $strip $y0 $y1
    }
}

# metal1 column 0.26 um wide over strip index
proc leaf::strip_metal {l index y0 y1} {
    set x [leaf::strip_left $l $index]
    rect m1 [expr {$x + 0.01}] $y0 [expr {$x + 0.27}] $y1
}

# via1 from a strip column to a metal2 bus 0.32 um high
proc leaf::strip_via {l index bus} {
    set x [leaf::strip_left $l $index]
    rect via1 [expr {$x + 0.01}] [expr {$bus + 0.03}] [expr {$x + 0.27}] [expr {$bus + 0.29}]
}

# poly contact with its lower left corner at x y, on li and optionally metal1
proc leaf::gate_contact {x y {metal 1}} {
    set x1 [expr {$x + 0.17}]
    set y1 [expr {$y + 0.17}]
    rect pc $x $y $x1 $y1
    rect li [expr {$x - 0.08}] [expr {$y - 0.03}] [expr {$x1 + 0.08}] [expr {$y1 + 0.03}]
    if {$metal} {
        rect mcon $x $y $x1 $y1
    }
}

# tap row from x0 to x1 with its contact row starting at y, 0.29 um high on tap and metal1
proc leaf::finger_tap {type x0 x1 y} {
    set layer [leaf::finger_layers $type]
    set y1 [expr {$y + 0.17}]
    rect [dict get $layer tap] $x0 [expr {$y - 0.06}] $x1 [expr {$y1 + 0.06}]
    rect [dict get $layer tap_contact] [expr {$x0 + 0.12}] $y [expr {$x1 - 0.12}] $y1
    rect li [expr {$x0 + 0.04}] $y [expr {$x1 - 0.04}] $y1
    rect mcon [expr {$x0 + 0.12}] $y [expr {$x1 - 0.12}] $y1
    rect m1 [expr {$x0 + 0.04}] [expr {$y - 0.06}] [expr {$x1 - 0.04}] [expr {$y1 + 0.06}]
}

# dummy gates at both row ends tied to the rail below the row, and the row's own tap
# (in an n-well of its own for the pfet); returns the tap's contact row
proc leaf::row_ends {type l w gates} {
    foreach gate [list 0 [expr {$gates - 1}]] {
        set x [leaf::gate_left $l $gate]
        rect poly $x -0.455 [expr {$x + $l}] [expr {$w + 0.13}]
        leaf::gate_contact [leaf::gate_contact_left $l $gate] -0.405
    }

    set tap -0.87
    set length [leaf::row_length $l $gates]
    leaf::finger_tap $type 0 $length $tap
    if {$type eq "pfet"} {
        rect nwell -0.33 [expr {$tap - 0.39}] [expr {$length + 0.33}] [expr {$w + 0.33}]
    }
    return $tap
}
