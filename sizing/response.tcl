namespace eval ::diotile::sizing {
    # at least 8192 intervals over [0, pi]
    variable least_intervals 8192
    variable points 8193
    variable golden_steps 48
    variable grid_w {}
    variable grid_cos {}
    variable grid_sin {}
    variable poly_logs
    array set poly_logs {}
}

# intervals for the sharpest pole: its half-power bandwidth, about 2 (1 - r), spans 16 of them
proc ::diotile::sizing::grid_intervals {largest_radius} {
    variable least_intervals
    set wanted [expr {8.0 * acos(-1.0) / (1.0 - $largest_radius)}]
    set intervals $least_intervals
    while {$intervals < $wanted} {
        set intervals [expr {2 * $intervals}]
    }
    return $intervals
}

proc ::diotile::sizing::make_grid {{count ""}} {
    variable points
    variable grid_w
    variable grid_cos
    variable grid_sin
    variable poly_logs
    if {$count ne ""} {
        set points $count
    }
    if {$points < 3} {
        error "a grid needs at least 3 points"
    }
    set pi [expr {acos(-1.0)}]
    set last [expr {$points - 1}]
    set grid_w {}
    set grid_cos {}
    set grid_sin {}
    for {set i 0} {$i < $points} {incr i} {
        set w [expr {$i == $last ? $pi : $pi * $i / $last}]
        lappend grid_w $w
        lappend grid_cos [expr {cos($w)}]
        lappend grid_sin [expr {$i == $last ? 0.0 : sin($w)}]
    }
    array unset poly_logs
    array set poly_logs {}
}

# a factor is a polynomial a0 + a1 z^-1 + a2 z^-2 with real coefficients
# |a0 e^jw + a1 + a2 e^-jw|^2 = (a1 + (a0 + a2) cos w)^2 + ((a0 - a2) sin w)^2
proc ::diotile::sizing::square_term {poly} {
    lassign $poly a0 a1 a2
    if {$a2 eq ""} {
        set a2 0.0
    }
    set sum [expr {double($a0) + $a2}]
    set difference [expr {double($a0) - $a2}]
    return "((($a1) + ($sum)*\$c)**2 + (($difference)*\$s)**2)"
}

# log-magnitude of one factor over the grid, kept for reuse
proc ::diotile::sizing::poly_log {poly} {
    variable poly_logs
    variable grid_cos
    variable grid_sin
    if {![info exists poly_logs($poly)]} {
        set term [square_term $poly]
        set poly_logs($poly) [lmap c $grid_cos s $grid_sin [list expr "0.5*log($term)"]]
    }
    return $poly_logs($poly)
}

# base + plus - minus, element by element
proc ::diotile::sizing::combine {base plus minus} {
    return [lmap a $base b $plus c $minus {expr {$a + $b - $c}}]
}

# local maxima {index value} of a grid list, the ends included
proc ::diotile::sizing::lobes {values} {
    set none [lrepeat [llength $values] 0.0]
    return [lobes_of_sum $values $none $none]
}

# the same for base + plus - minus, without keeping the sum
proc ::diotile::sizing::lobes_of_sum {base plus minus} {
    set lobes {}
    set previous -Inf
    set index -1
    foreach a $base b $plus c $minus {
        set value [expr {$a + $b - $c}]
        if {$index >= 0 && $current >= $previous && $current > $value} {
            lappend lobes $index $current
        }
        if {$index >= 0} {
            set previous $current
        }
        set current $value
        incr index
    }
    if {$index >= 0 && $current >= $previous} {
        lappend lobes $index $current
    }
    return $lobes
}

# exact log|F(w)| of a response {numerators denominators}
proc ::diotile::sizing::log_expression {response} {
    lassign $response numerators denominators
    set top [lmap poly $numerators {square_term $poly}]
    set bottom [lmap poly $denominators {square_term $poly}]
    if {$top eq ""} {
        set top 1.0
    }
    if {$bottom eq ""} {
        set bottom 1.0
    }
    return "0.5*log(([join $top *])/([join $bottom *]))"
}

proc ::diotile::sizing::evaluate {expression w} {
    set c [expr {cos($w)}]
    set s [expr {sin($w)}]
    return [expr $expression]
}

# golden-section search for the largest value on [a, b]
proc ::diotile::sizing::golden {expression a b} {
    variable golden_steps
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [evaluate $expression $c]
    set fd [evaluate $expression $d]
    for {set step 0} {$step < $golden_steps} {incr step} {
        if {$fc > $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [evaluate $expression $c]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [evaluate $expression $d]
        }
    }
    return [expr {max($fc, $fd)}]
}

# L-infinity norm: log of the largest |F| over [0, pi], from the lobes of log|F| on the grid
proc ::diotile::sizing::linf_log {lobes response} {
    variable grid_w
    if {$lobes eq ""} {
        error "no maximum found on the grid"
    }
    set last [expr {[llength $grid_w] - 1}]
    set expression [log_expression $response]
    set refined {}
    foreach {index value} $lobes {
        set a [lindex $grid_w [expr {max($index - 1, 0)}]]
        set b [lindex $grid_w [expr {min($index + 1, $last)}]]
        lappend refined [expr {max([golden $expression $a $b], $value)}]
    }
    return [tcl::mathfunc::max {*}$refined]
}

# peak magnitude of a response, with its grid values built here
proc ::diotile::sizing::peak {response} {
    variable points
    lassign $response numerators denominators
    set values [lrepeat $points 0.0]
    set none [lrepeat $points 0.0]
    foreach poly $numerators {
        set values [combine $values [poly_log $poly] $none]
    }
    foreach poly $denominators {
        set values [combine $values $none [poly_log $poly]]
    }
    return [expr {exp([linf_log [lobes $values] $response])}]
}
