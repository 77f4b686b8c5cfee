# run inside magic by cells/draw

set table $env(DRAW_TABLE)
set cell $env(DRAW_CELL)
set out $env(DRAW_OUT)

proc fail {message} {
    puts stderr "draw: $message"
    exit 1
}

# the library's procedures, then those beside another table
set here $env(DRAW_CELLS)
source [file join $here lib.tcl]
foreach script [lsort [glob -directory $here *.tcl]] {
    if {[file tail $script] ni {lib.tcl draw.tcl}} {
        if {[catch {source $script} message]} {
            fail "$script: $message"
        }
    }
}
if {[catch {leaf::table $table} cells]} {
    fail $cells
}
if {![dict exists $cells $cell]} {
    fail "$cell is not in $table"
}
lassign [dict get $cells $cell] procedure parameters
set local [file join [file dirname $table] $procedure.tcl]
if {[file dirname $table] ne $here && [file exists $local]} {
    if {[catch {source $local} message]} {
        fail "$local: $message"
    }
}

# cells drawn before are found in the output folder
addpath $env(DRAW_PATH)
cellname create $cell
load $cell
if {[catch {leaf::draw $procedure $parameters} message]} {
    fail "$cell: $message"
}

# the layout is saved beside the cells that it uses, so that its use lines carry no path
cd $out
gds write $cell
set layout [file join $env(DRAW_PATH) $cell.mag]
file delete $layout
save [file rootname $layout]
if {![file exists $layout]} {
    fail "$cell: magic did not save $layout"
}
close [open [file join $out done] w]
exit 0
