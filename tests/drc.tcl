# design-rule counts of a drawn layout: Magic's full rules on the flattened cell, and the kit's
# KLayout deck on its GDS

proc drc_magic_errors {folder cell} {
    set script [file join $folder $cell.drc.tcl]
    set channel [open $script w]
    puts $channel [string map [list @FOLDER@ $folder @CELL@ $cell] {
        addpath @FOLDER@
        drc off
        drc euclidean on
        drc style drc(full)
        load @CELL@
        flatten @CELL@_flat
        load @CELL@_flat
        select top cell
        box grow c 10um
        drc check
        drc catchup
        set count 0
        foreach {why boxes} [drc listall why] {
            incr count [llength $boxes]
            puts "why $why"
        }
        puts "errors $count"
        quit -noprompt
    }]
    close $channel
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    catch {exec magic -dnull -noconsole -rcfile $rcfile $script </dev/null 2>@1} output
    if {![regexp -line {^errors (\d+)$} $output -> count]} {
        error "no DRC count for $cell: $output"
    }
    return $count
}

proc drc_klayout_errors {folder cell} {
    set report [file join $folder $cell.lyrdb]
    file delete $report
    set deck [file join $::env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc]
    exec klayout -b -r $deck -rd input=[file join $folder $cell.gds] -rd report=$report \
        -rd topcell=$cell -rd top_cell=$cell -rd thr=1 -rd threads=1 \
        -rd feol=1 -rd beol=1 -rd offgrid=1 >& [file join $folder $cell.klayout.log]
    set channel [open $report]
    set text [read $channel]
    close $channel
    return [regexp -all {<item>} $text]
}
