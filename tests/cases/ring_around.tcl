# a guard ring around a box, with an optional li sliver too narrow for li.1

proc leaf::ring_around_defaults {} {
    return {x0 0 y0 0 x1 6.6 y1 6.6 flaw 0}
}

proc leaf::ring_around_check {parameters} {
    leaf::need_choice ring_around $parameters flaw {0 1}
}

proc leaf::ring_around_draw {parameters} {
    dict with parameters {}
    leaf::guard_ring_around $x0 $y0 $x1 $y1
    if {$flaw} {
        rect li [expr {$x0 + 1.0}] [expr {$y0 + 1.0}] [expr {$x0 + 1.1}] [expr {$y0 + 2.0}]
    }
}
