# run inside magic by tiler/tile

proc fail {message} {
    puts stderr "tiler: $message"
    exit 1
}

set cells $env(TILE_CELLS)
foreach script {lib.tcl mim_unit.tcl guard_ring.tcl} {
    source [file join $cells $script]
}
source [file join $env(TILE_HERE) array.tcl]

set name $env(TILE_NAME)
set out $env(TILE_OUT)
if {[catch {tiler::place [tiler::read_group $env(TILE_TABLE) $env(TILE_GROUP)]} placement]} {
    fail $placement
}
set group [dict get $placement group]
set items [tiler::shapes $name $placement]

# the library's cells, measured against the sizes that the shapes assume
addpath $env(TILE_PATH)
set w [dict get $group unit_w]
set l [dict get $group unit_l]
foreach {cell width height} [list mim_unit [expr {$w + 0.4}] [expr {$l + 0.4}] \
        mim_dummy_top [expr {$w + 0.4}] [expr {$l + 1.1}]] {
    if {[catch {leaf::guard_ring_measure $cell} size]} {
        fail "$size; run make layouts first"
    }
    lassign $size measured_w measured_h
    if {abs($measured_w - $width) > 1e-6 || abs($measured_h - $height) > 1e-6} {
        fail "$cell is $measured_w x $measured_h um, not the $width x $height um that a $w x $l um unit of the table needs"
    }
}

# one cell for each trimmed unit, painted by the mim_unit procedure at its own size
cd $out
dict for {capacitor entry} [dict get $group capacitors] {
    set trim [dict get $entry trim]
    if {$trim eq ""} {
        continue
    }
    set cell ${name}_[string tolower $capacitor]_trim
    cellname create $cell
    load $cell
    if {[catch {leaf::draw mim_unit [list w [dict get $trim w] l [dict get $trim l]]} message]} {
        fail "$cell: $message"
    }
    save $cell
}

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
                fail "$name: placing $cell: $message"
            }
        }
        rect {
            if {[catch {rect {*}$arguments} message]} {
                fail "$name: $message"
            }
        }
        pin {
            if {[catch {pin {*}$arguments} message]} {
                fail "$name: $message"
            }
        }
        ring {
            if {[catch {leaf::guard_ring_around {*}$arguments guard_ring_half guard_ring_corner vss} message]} {
                fail "$name: $message"
            }
        }
    }
}
select clear

gds write $name
save $name
close [open [file join $out done] w]
exit 0
