# one cap_mim_m3_1, bottom plate on metal3 and top plate on metal4

proc leaf::mim_unit_defaults {} {
    return {w 5.0 l 5.0}
}

# 1 to 30 um: capm.1 allows the 1 um, under the 2 um of the PDK's generator, that a
# trimmed unit for a small fraction needs
proc leaf::mim_size_check {procedure parameters} {
    foreach key {w l} {
        set value [leaf::need_length $procedure $parameters $key 1.0]
        if {$value > 30.0} {
            leaf::refuse $procedure $key $value "the cap must be at most 30 um"
        }
    }
}

proc leaf::mim_unit_check {parameters} {
    leaf::mim_size_check mim_unit $parameters
}

proc leaf::mim_plates {w l} {
    rect m3 -0.2 -0.2 [expr {$w + 0.2}] [expr {$l + 0.2}]
    rect mimcap 0 0 $w $l
    rect mimcc 0.2 0.2 [expr {$w - 0.2}] [expr {$l - 0.2}]
    rect m4 0.12 0.12 [expr {$w - 0.12}] [expr {$l - 0.12}]
}

proc leaf::mim_unit_draw {parameters} {
    dict with parameters {}
    leaf::mim_plates $w $l
    pin bottom m3 -0.2 -0.2 [expr {$w + 0.2}] 0.4
    pin top m4 [expr {$w / 2.0 - 0.5}] [expr {$l / 2.0 - 0.5}] [expr {$w / 2.0 + 0.5}] [expr {$l / 2.0 + 0.5}]
}
