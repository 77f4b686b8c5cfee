namespace eval ::diotile::sizing {
    # cap corner: the kit's parameter file for it, as the sign-off's decks include them
    variable mim_corners {
        typical parameters_cap_nom
        high parameters_cap_high
        low parameters_cap_low
    }
    variable grid_um 0.005
    variable least_side_um 1.0
}

# the lines of sky130_fd_pr__cap_mim_m3_1 in the kit's continuous models that the
# formulas below follow, with blanks squeezed; a kit that computes it otherwise stops the
# tool. The mismatch term is zero without MC_MM_SWITCH, as in the sign-off's decks
proc ::diotile::sizing::mim_model_lines {} {
    return {
        {wc = {w+sw_cap_mim_dw*1e6}}
        {lc = {l+sw_cap_mim_dw*1e6}}
        {carea = {sw_cap_mim_ca*wc*lc*(1+mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)*sw_mm_cmim/sqrt(wc*lc*mult))}}
    }
}

proc ::diotile::sizing::read_lines {path} {
    if {![file isfile $path] || [catch {open $path} channel]} {
        error "the kit file $path cannot be read"
    }
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

# '.param name = {base+corner_factor*delta} + ...' at corner_factor = 1; the Monte Carlo
# terms after the braces are zero without MC_PR_SWITCH, as in the sign-off's decks
proc ::diotile::sizing::kit_parameter {path name} {
    set found {}
    foreach line [read_lines $path] {
        if {[regexp "^\\.param\\s+$name\\s*=\\s*\\{(\[^\}\]*)\\}" [string trim $line] -> text]} {
            lappend found $text
        }
    }
    if {[llength $found] != 1} {
        error "$path holds [llength $found] values of $name, not one"
    }
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    set text [string map {" " ""} [lindex $found 0]]
    if {![regexp "^($number)\\+corner_factor\\*($number)\$" $text -> base delta]} {
        error "$path: $name '[lindex $found 0]' is not of the form base+corner_factor*delta"
    }
    return [expr {$base + $delta}]
}

# Ca and dw of every cap corner, from the kit under pdk_root
proc ::diotile::sizing::read_mim_model {pdk_root} {
    variable mim_corners
    if {$pdk_root eq ""} {
        error "PDK_ROOT is not set, so the MIM model cannot be read"
    }
    set continuous [file join $pdk_root sky130A libs.tech combined continuous]
    set device [file join $continuous models_capacitors.spice]
    set text [join [lmap line [read_lines $device] {regsub -all {\s+} [string trim $line] " "}] \n]
    if {![regexp {\.subckt sky130_fd_pr__cap_mim_m3_1 .*?\.ends sky130_fd_pr__cap_mim_m3_1} $text text]} {
        error "$device holds no subcircuit sky130_fd_pr__cap_mim_m3_1"
    }
    foreach line [mim_model_lines] {
        if {[string first $line $text] < 0} {
            error "$device no longer holds \"$line\""
        }
    }
    set corners {}
    dict for {corner stem} $mim_corners {
        set path [file join $continuous $stem.spice]
        set area [kit_parameter $path sw_cap_mim_ca]
        set edge [expr {[kit_parameter $path sw_cap_mim_dw] * 1e6}]
        if {$area <= 0 || $edge <= -0.5} {
            error "$path: sw_cap_mim_ca $area or sw_cap_mim_dw $edge um is out of range"
        }
        dict set corners $corner [dict create ca_f_per_um2 $area dw_um $edge]
    }
    return [dict create device sky130_fd_pr__cap_mim_m3_1 corners $corners]
}

# capacitance in F of a w x l um plate at one cap corner: Ca (w + dw) (l + dw)
proc ::diotile::sizing::mim_capacitance {model corner w l} {
    set parameters [dict get $model corners $corner]
    set edge [dict get $parameters dw_um]
    return [expr {[dict get $parameters ca_f_per_um2] * ($w + $edge) * ($l + $edge)}]
}

proc ::diotile::sizing::mim_edge_term {model corner} {
    return [dict get $model corners $corner dw_um]
}

proc ::diotile::sizing::on_grid {value} {
    variable grid_um
    return [expr {round($value / $grid_um) * $grid_um}]
}

# the side of a square plate of capacitance target (F) at the typical corner
proc ::diotile::sizing::square_side {model target} {
    set parameters [dict get $model corners typical]
    return [expr {sqrt($target / [dict get $parameters ca_f_per_um2]) - [dict get $parameters dw_um]}]
}

# the length that gives a plate of width w the capacitance target at the typical corner
proc ::diotile::sizing::plate_length {model target w} {
    set parameters [dict get $model corners typical]
    set edge [dict get $parameters dw_um]
    return [expr {$target / ([dict get $parameters ca_f_per_um2] * ($w + $edge)) - $edge}]
}

# one capacitor of v units: whole units and at most one trimmed unit, with what rounding did
proc ::diotile::sizing::draw_capacitor {model unit_w unit_l v} {
    variable least_side_um
    set unit [mim_capacitance $model typical $unit_w $unit_l]
    set whole [expr {int(floor($v + 1e-9))}]
    set fraction [expr {max(0.0, $v - $whole)}]
    set smallest [expr {[mim_capacitance $model typical $least_side_um $least_side_um] / $unit}]
    set trim {}
    set rounding {}
    if {$fraction < 1e-9} {
        return [dict create whole $whole trim {} rounding {}]
    }
    if {$fraction < $smallest} {
        if {$fraction < $smallest / 2.0} {
            set rounding [dict create kind dropped fraction $fraction error_units [expr {-$fraction}]]
            return [dict create whole $whole trim {} rounding $rounding]
        }
        set w $least_side_um
        set l $least_side_um
        set rounding [dict create kind smallest fraction $fraction error_units [expr {$smallest - $fraction}]]
    } else {
        set target [expr {$fraction * $unit}]
        set narrow [expr {min($unit_w, $unit_l)}]
        set side [square_side $model $target]
        if {$side <= $narrow} {
            set w [expr {max($least_side_um, [on_grid $side])}]
            set whole_unit [expr {$w >= $narrow - 1e-9}]
        } else {
            set w $narrow
        }
        set l [expr {max($least_side_um, [on_grid [plate_length $model $target $w]])}]
        if {$side > $narrow} {
            set whole_unit [expr {$l >= max($unit_w, $unit_l) - 1e-9}]
        }
        if {$whole_unit} {
            set rounding [dict create kind whole fraction $fraction error_units [expr {1.0 - $fraction}]]
            return [dict create whole [expr {$whole + 1}] trim {} rounding $rounding]
        }
    }
    set drawn [expr {[mim_capacitance $model typical $w $l] / $unit}]
    set trim [dict create w_um [format %.3f $w] l_um [format %.3f $l] units $drawn]
    return [dict create whole $whole trim $trim rounding $rounding]
}

# capacitance in F of a drawn capacitor at one cap corner
proc ::diotile::sizing::drawn_capacitance {model unit_w unit_l drawn corner} {
    set value [expr {[dict get $drawn whole] * [mim_capacitance $model $corner $unit_w $unit_l]}]
    set trim [dict get $drawn trim]
    if {$trim ne ""} {
        set value [expr {$value + [mim_capacitance $model $corner [dict get $trim w_um] [dict get $trim l_um]]}]
    }
    return $value
}
