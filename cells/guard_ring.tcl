# p+ substrate tap segments and corners that abut into a closed guard ring

namespace eval leaf {
    variable guard_ring_width 0.5

    # contact rows stop short of the segment ends, because the cut arrays of two
    # abutted segments are generated apart and must keep licon and mcon spacing
    variable guard_ring_inset 0.12
}

proc leaf::guard_ring_defaults {} {
    return {length 6.6}
}

proc leaf::guard_ring_check {parameters} {
    variable guard_ring_inset
    set least [expr {round((2 * $guard_ring_inset + 0.17) * 1000) / 1000.0}]
    leaf::need_length guard_ring $parameters length $least \
        "the segment must hold a contact row, so it must be at least $least um"
}

# tap, li and metal1 over the whole piece, contacts in the given box
proc leaf::guard_ring_piece {length width x0 y0 x1 y1} {
    rect mvpsd 0 0 $length $width
    rect li 0 0 $length $width
    rect mvpsc $x0 $y0 $x1 $y1
    rect mcon $x0 $y0 $x1 $y1
    pin ring m1 0 0 $length $width
}

proc leaf::guard_ring_draw {parameters} {
    variable guard_ring_width
    variable guard_ring_inset
    set length [dict get $parameters length]
    set y0 [expr {($guard_ring_width - 0.17) / 2.0}]
    leaf::guard_ring_piece $length $guard_ring_width \
        $guard_ring_inset $y0 [expr {$length - $guard_ring_inset}] [expr {$y0 + 0.17}]
}

proc leaf::guard_ring_corner_defaults {} {
    return {}
}

proc leaf::guard_ring_corner_check {parameters} {}

proc leaf::guard_ring_corner_draw {parameters} {
    variable guard_ring_width
    set x0 [expr {($guard_ring_width - 0.17) / 2.0}]
    set x1 [expr {$x0 + 0.17}]
    leaf::guard_ring_piece $guard_ring_width $guard_ring_width $x0 $x0 $x1 $x1
}

# closed rings

# size in um of a cell from the search path, measured on a placed instance
proc leaf::guard_ring_measure {cell} {
    select clear
    box 0 0 0 0
    if {[catch {getcell $cell} message] || [lindex [what -list] 2] eq ""} {
        error "no cell $cell on the search path"
    }
    lassign [box values] x0 y0 x1 y1
    delete
    box 0 0 1um 1um
    set per_um [lindex [box values] 2]
    return [list [expr {($x1 - $x0) / double($per_um)}] [expr {($y1 - $y0) / double($per_um)}]]
}

proc leaf::guard_ring_place {cell x y {orientation ""}} {
    set x [format %.3f $x]
    set y [format %.3f $y]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell {*}$orientation
}

# whole segments between the corners, so the box must be whole pitches on each side
proc leaf::guard_ring_around {x0 y0 x1 y1 {segment guard_ring} {corner guard_ring_corner} {port ring}} {
    foreach value [list $x0 $y0 $x1 $y1] {
        if {![string is double -strict $value]} {
            error "guard_ring_around: coordinate '$value' is not a number"
        }
        set steps [expr {$value / 0.005}]
        if {abs($steps - round($steps)) > 1e-6} {
            error "guard_ring_around: coordinate $value is not on the 5 nm grid"
        }
    }
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "guard_ring_around: box $x0 $y0 $x1 $y1 is empty or inverted"
    }

    lassign [leaf::guard_ring_measure $segment] pitch width
    lassign [leaf::guard_ring_measure $corner] corner_x corner_y
    if {abs($corner_x - $width) > 1e-6 || abs($corner_y - $width) > 1e-6} {
        error "guard_ring_around: $corner is $corner_x x $corner_y um, not the $width um square that $segment needs"
    }

    set counts {}
    foreach {sides low high} [list "bottom and top sides" $x0 $x1 "left and right sides" $y0 $y1] {
        set length [expr {$high - $low}]
        set count [expr {$length / $pitch}]
        if {abs($count - round($count)) > 1e-6} {
            error "guard_ring_around: the $sides are [format %.3f $length] um long, not a whole number of [format %g $pitch] um $segment pitches"
        }
        lappend counts [expr {round($count)}]
    }
    lassign $counts across up

    # corners
    set left [expr {$x0 - $width}]
    set bottom [expr {$y0 - $width}]
    foreach {x y} [list $left $bottom $x1 $bottom $left $y1 $x1 $y1] {
        leaf::guard_ring_place $corner $x $y
    }

    # sides
    for {set i 0} {$i < $across} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        leaf::guard_ring_place $segment $x $bottom
        leaf::guard_ring_place $segment $x $y1
    }
    for {set j 0} {$j < $up} {incr j} {
        set y [expr {$y0 + $j * $pitch}]
        leaf::guard_ring_place $segment $left $y 90
        leaf::guard_ring_place $segment $x1 $y 90
    }
    select clear

    pin $port m1 $left $bottom $x0 $y0
    return [list $left $bottom [expr {$x1 + $width}] [expr {$y1 + $width}]]
}
