namespace eval ::diotile::sizing {
    variable groups {
        biquad {1 {C10 C11 C12 C13 C14} 2 {C20 C21 C22 C23}}
        first_order {1 {C0 C1 C2 C3 C4 C5}}
    }
}

proc ::diotile::sizing::radians {degrees} {
    return [expr {$degrees * acos(-1.0) / 180.0}]
}

# Table 1, with C10 = C20 = 1
proc ::diotile::sizing::biquad_capacitors {form zero_angle radius pole_angle} {
    set cz [expr {cos([radians $zero_angle])}]
    set cp [expr {cos([radians $pole_angle])}]
    set r2 [expr {$radius * $radius}]
    set loop [expr {1.0 - 2.0 * $radius * $cp + $r2}]
    switch -- $form {
        A {
            return [dict create C10 1.0 C11 [expr {$loop / $r2}] C12 0.0 \
                C13 [expr {2.0 * (1.0 - $cz) / $r2}] C14 0.0 \
                C20 1.0 C21 [expr {(1.0 - $r2) / $r2}] C22 1.0 C23 [expr {1.0 / $r2}]]
        }
        B {
            return [dict create C10 1.0 C11 $loop C12 [expr {1.0 - $r2}] \
                C13 [expr {2.0 * (1.0 - $cz)}] C14 0.0 \
                C20 1.0 C21 0.0 C22 1.0 C23 1.0]
        }
        default {
            error "unknown form '$form'"
        }
    }
}

# eq. (2a), V1/Vin
proc ::diotile::sizing::h1_polys {capacitors} {
    dict with capacitors {}
    set numerator [list \
        [expr {$C23 * ($C11 + $C12) - ($C13 + $C14) * ($C20 + $C21)}] \
        [expr {$C14 * $C21 + $C20 * ($C13 + 2.0 * $C14) - $C23 * ($C11 + 2.0 * $C12)}] \
        [expr {$C12 * $C23 - $C14 * $C20}]]
    return [list $numerator [biquad_denominator $capacitors]]
}

# eq. (2b), Vout/Vin
proc ::diotile::sizing::h_polys {capacitors} {
    dict with capacitors {}
    set numerator [list \
        [expr {-$C10 * $C23}] \
        [expr {-($C13 * $C22 + $C14 * $C22 - 2.0 * $C10 * $C23)}] \
        [expr {-($C10 * $C23 - $C14 * $C22)}]]
    return [list $numerator [biquad_denominator $capacitors]]
}

proc ::diotile::sizing::biquad_denominator {capacitors} {
    dict with capacitors {}
    return [list \
        [expr {$C10 * $C20 + $C10 * $C21}] \
        [expr {$C12 * $C22 + $C11 * $C22 - $C10 * $C21 - 2.0 * $C10 * $C20}] \
        [expr {$C10 * $C20 - $C12 * $C22}]]
}

# the first-order section, unscaled, for a real zero z0 (+1 or -1) and a real pole p
proc ::diotile::sizing::first_capacitors {z0 p} {
    if {$p > 0} {
        set C4 [expr {(1.0 - $p) / $p}]
        set C5 0.0
        set lead [expr {1.0 / $p}]
    } else {
        set C4 0.0
        set C5 [expr {1.0 - $p}]
        set lead 1.0
    }
    if {$z0 > 0} {
        return [dict create C0 1.0 C1 $lead C2 0.0 C3 0.0 C4 $C4 C5 $C5]
    }
    return [dict create C0 1.0 C1 0.0 C2 $lead C3 $lead C4 $C4 C5 $C5]
}

# C0 (vo(n) - vo(n-1)) = -C1 (vi(n) - vi(n-1)) - C2 vi(n) - C3 vi(n-1) - C4 vo(n) - C5 vo(n-1)
proc ::diotile::sizing::first_polys {capacitors} {
    dict with capacitors {}
    set numerator [list [expr {-($C1 + $C2)}] [expr {$C1 - $C3}] 0.0]
    set denominator [list [expr {$C0 + $C4}] [expr {-($C0 - $C5)}] 0.0]
    return [list $numerator $denominator]
}

# eqs. (10) to (13): each capacitor is divided by the scale of the output that drives it
proc ::diotile::sizing::scale_biquad {capacitors k1 k2 k_in} {
    set scaled {}
    foreach {name scale} [list C10 $k1 C11 $k2 C12 $k2 C13 $k_in C14 $k_in \
                              C20 $k2 C21 $k2 C22 $k1 C23 $k_in] {
        dict set scaled $name [expr {[dict get $capacitors $name] / $scale}]
    }
    return [normalise biquad $scaled]
}

proc ::diotile::sizing::scale_first {capacitors k k_in} {
    set scaled {}
    foreach {name scale} [list C0 $k C1 $k_in C2 $k_in C3 $k_in C4 $k C5 $k] {
        dict set scaled $name [expr {[dict get $capacitors $name] / $scale}]
    }
    return [normalise first_order $scaled]
}

# eqs. (14) to (16): each charge group over its smallest non-zero capacitor
proc ::diotile::sizing::normalise {kind scaled} {
    variable groups
    set normalised {}
    set totals {}
    foreach {group names} [dict get $groups $kind] {
        set present [lmap name $names {
            set value [dict get $scaled $name]
            if {$value == 0} continue
            set value
        }]
        if {$present eq ""} {
            error "charge group $group holds no capacitor"
        }
        set smallest [tcl::mathfunc::min {*}$present]
        set total 0.0
        foreach name $names {
            set value [expr {[dict get $scaled $name] / $smallest}]
            dict set normalised $name $value
            set total [expr {$total + $value}]
        }
        dict set totals $group $total
    }
    return [list $normalised $totals]
}
