# res_high_po segments in series, side by side over their own substrate tap

# resistor spacing (poly.2), head length (licon.1c + li.5) and space to the tap (poly.9)
namespace eval leaf {
    variable poly_resistor_spacing 0.21
    variable poly_resistor_head 2.16
    variable poly_resistor_tap_spacing 0.48
}

proc leaf::poly_resistor_defaults {} {
    return {w 1.41 l 5.0 segments 2}
}

proc leaf::poly_resistor_check {parameters} {
    leaf::need_length poly_resistor $parameters w 0.35 \
        "a res_high_po segment must be at least 0.35 um wide, the least that the PDK allows (P+ poly.1a)"
    leaf::need_length poly_resistor $parameters l 0.35 \
        "the body must be at least 0.35 um long, because magic applies the xhrpoly width rule along it as well"
    leaf::need_count poly_resistor $parameters segments 1
}

# xpc head from y0 to y1 with li, a contact column and metal1 over it
proc leaf::poly_resistor_head {x0 x1 y0 y1} {
    rect xpc $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    rect mcon [expr {$x0 + 0.06}] [expr {$y0 + 0.06}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}]
    rect m1 $x0 $y0 $x1 $y1
}

proc leaf::poly_resistor_draw {parameters} {
    variable poly_resistor_spacing
    variable poly_resistor_head
    variable poly_resistor_tap_spacing
    dict with parameters {}
    set pitch [expr {$w + $poly_resistor_spacing}]
    set span [expr {$segments * $pitch - $poly_resistor_spacing}]

    # tap along the bottom, long enough for one contact
    set tap_length [expr {max($span, 0.41)}]
    leaf::finger_tap nfet 0 $tap_length 0.06

    # heads and bodies
    set bottom [expr {0.29 + $poly_resistor_tap_spacing}]
    set body [expr {$bottom + $poly_resistor_head}]
    set top [expr {$body + $l}]
    set end [expr {$top + $poly_resistor_head}]
    for {set segment 0} {$segment < $segments} {incr segment} {
        set x0 [expr {$segment * $pitch}]
        set x1 [expr {$x0 + $w}]
        rect xhrpoly $x0 $body $x1 $top
        leaf::poly_resistor_head $x0 $x1 $bottom $body
        leaf::poly_resistor_head $x0 $x1 $top $end
    }

    # serpentine joins
    for {set segment 0} {$segment < $segments - 1} {incr segment} {
        set x0 [expr {$segment * $pitch}]
        set x1 [expr {$x0 + $pitch + $w}]
        if {$segment % 2} {
            rect m1 $x0 $bottom $x1 $body
        } else {
            rect m1 $x0 $top $x1 $end
        }
    }

    # ports, b at the bottom after an even number of segments
    set last [expr {($segments - 1) * $pitch}]
    pin a m1 0 $bottom $w $body
    if {$segments % 2} {
        pin b m1 $last $top [expr {$last + $w}] $end
    } else {
        pin b m1 $last $bottom [expr {$last + $w}] $body
    }
    pin vss m1 0.04 0 [expr {$tap_length - 0.04}] 0.29
}
