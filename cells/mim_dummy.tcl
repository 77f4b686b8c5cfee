# the plates of mim_unit, with the top plate strapped down to the bottom plate

proc leaf::mim_dummy_defaults {} {
    return [leaf::mim_unit_defaults]
}

proc leaf::mim_dummy_check {parameters} {
    leaf::mim_size_check mim_dummy $parameters
}

proc leaf::mim_dummy_draw {parameters} {
    dict with parameters {}
    leaf::mim_plates $w $l

    # strap outside the cap edge
    set y0 [expr {$l / 2.0 - 0.4}]
    set y1 [expr {$l / 2.0 + 0.4}]
    rect m3 [expr {$w + 0.2}] $y0 [expr {$w + 0.9}] $y1
    rect m4 [expr {$w - 0.12}] $y0 [expr {$w + 0.9}] $y1
    rect via3 [expr {$w + 0.42}] [expr {$y0 + 0.24}] [expr {$w + 0.74}] [expr {$y1 - 0.24}]

    pin vss m3 -0.2 -0.2 [expr {$w + 0.2}] 0.4
}
