# run inside magic by cells/draw

set script $env(DRAW_SCRIPT)
set cell $env(DRAW_CELL)
set out $env(DRAW_OUT)

source [file join [file dirname [file normalize [info script]]] lib.tcl]
cellname create $cell
load $cell

if {[catch {source $script} message]} {
    puts stderr "draw: $cell: $message"
    exit 1
}

cd $out
save $cell
gds write $cell
exit 0
