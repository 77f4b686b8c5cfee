# the plates of mim_unit, with the top plate strapped down to the bottom plate

proc leaf::mim_dummy_defaults {} {
    return [dict merge [leaf::mim_unit_defaults] {strap right}]
}

proc leaf::mim_dummy_check {parameters} {
    leaf::mim_size_check mim_dummy $parameters
    leaf::need_choice mim_dummy $parameters strap {right top}
}

proc leaf::mim_dummy_draw {parameters} {
    dict with parameters {}
    leaf::mim_plates $w $l

    # strap outside the cap edge; the arrays take it on top, where the row gap has room for it
    if {$strap eq "right"} {
        set y0 [expr {$l / 2.0 - 0.4}]
        set y1 [expr {$l / 2.0 + 0.4}]
        rect m3 [expr {$w + 0.2}] $y0 [expr {$w + 0.9}] $y1
        rect m4 [expr {$w - 0.12}] $y0 [expr {$w + 0.9}] $y1
        rect via3 [expr {$w + 0.42}] [expr {$y0 + 0.24}] [expr {$w + 0.74}] [expr {$y1 - 0.24}]
    } else {
        set x0 [expr {$w / 2.0 - 0.4}]
        set x1 [expr {$w / 2.0 + 0.4}]
        rect m3 $x0 [expr {$l + 0.2}] $x1 [expr {$l + 0.9}]
        rect m4 $x0 [expr {$l - 0.12}] $x1 [expr {$l + 0.9}]
        rect via3 [expr {$x0 + 0.24}] [expr {$l + 0.42}] [expr {$x1 - 0.24}] [expr {$l + 0.74}]
    }

    pin vss m3 -0.2 -0.2 [expr {$w + 0.2}] 0.4
}
