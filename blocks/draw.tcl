# run inside magic by blocks/draw

proc fail {message} {
    puts stderr "blocks: $message"
    exit 1
}

set cells $env(BLOCK_CELLS)
foreach script {lib.tcl guard_ring.tcl} {
    source [file join $cells $script]
}
set name $env(BLOCK_NAME)
if {[catch {source [file join $env(BLOCK_HERE) $name.tcl]} message]} {
    fail "$name.tcl: $message"
}

addpath $env(BLOCK_PATH)
cellname create $name
load $name
if {[catch {${name}::draw} message]} {
    fail "$name: $message"
}

# the layout is saved beside its parts, so that its use lines carry no path
cd $env(BLOCK_OUT)
gds write $name
set layout [file join $env(BLOCK_PATH) $name.mag]
file delete $layout
save [file rootname $layout]
if {![file exists $layout]} {
    fail "$name: magic did not save $layout"
}
close [open [file join $env(BLOCK_OUT) done] w]
exit 0
