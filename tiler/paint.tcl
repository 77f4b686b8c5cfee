# procedures that draw a placement in magic, for tiler/draw.tcl and the structure tests

# the library's cells, measured against the sizes that the shapes assume
proc tiler::check_library {group} {
    set w [dict get $group unit_w]
    set l [dict get $group unit_l]
    foreach {cell width height} [list mim_unit [expr {$w + 0.4}] [expr {$l + 0.4}] \
            mim_dummy_top [expr {$w + 0.4}] [expr {$l + 1.1}]] {
        if {[catch {leaf::guard_ring_measure $cell} size]} {
            error "$size; run make layouts first"
        }
        lassign $size measured_w measured_h
        if {abs($measured_w - $width) > 1e-6 || abs($measured_h - $height) > 1e-6} {
            error "$cell is $measured_w x $measured_h um, not the $width x $height um that a $w x $l um unit of the table needs"
        }
    }
}

# one cell for each trimmed unit, painted by the mim_unit procedure at its own size
proc tiler::paint_trims {name group} {
    dict for {capacitor entry} [dict get $group capacitors] {
        set trim [dict get $entry trim]
        if {$trim eq ""} {
            continue
        }
        set cell ${name}_[string tolower $capacitor]_trim
        cellname create $cell
        load $cell
        if {[catch {leaf::draw mim_unit [list w [dict get $trim w] l [dict get $trim l]]} message]} {
            error "$cell: $message"
        }
        save $cell
    }
}

proc tiler::paint_items {name items} {
    cellname create $name
    load $name
    foreach item $items {
        set arguments [lassign $item kind]
        switch -- $kind {
            use {
                lassign $arguments cell orientation x y
                set orientation [expr {$orientation eq "0" ? "" : $orientation}]
                box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
                if {[catch {getcell $cell {*}$orientation} message]} {
                    error "$name: placing $cell: $message"
                }
            }
            rect {
                if {[catch {rect {*}$arguments} message]} {
                    error "$name: $message"
                }
            }
            pin {
                if {[catch {pin {*}$arguments} message]} {
                    error "$name: $message"
                }
            }
            ring {
                if {[catch {leaf::guard_ring_around {*}$arguments guard_ring_half guard_ring_corner vss} message]} {
                    error "$name: $message"
                }
            }
            default {
                error "$name: unknown item '$kind'"
            }
        }
    }
    select clear
}
