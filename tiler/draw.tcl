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
source [file join $env(TILE_HERE) paint.tcl]

set name $env(TILE_NAME)
set out $env(TILE_OUT)
if {[catch {tiler::place [tiler::read_group $env(TILE_TABLE) $env(TILE_GROUP)]} placement]} {
    fail $placement
}
set group [dict get $placement group]
set items [tiler::shapes $name $placement]

addpath $env(TILE_PATH)
if {[catch {tiler::check_library $group} message]} {
    fail $message
}

cd $out
if {[catch {tiler::paint_trims $name $group} message] || [catch {tiler::paint_items $name $items} message]} {
    fail $message
}

gds write $name
save $name
close [open [file join $out done] w]
exit 0
