package require tcltest
namespace import ::tcltest::*

# every test file shares one interpreter under all.tcl, so names stay in ring::
namespace eval ring {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable table [file join $root tests cases ring_library]
    variable out [file join $root build test ring]
    variable results {}
}
source [file join $ring::root tests ports.tcl]
file delete -force $ring::out
file mkdir $ring::out

proc ring::draw {cell {table ""}} {
    variable root
    variable out
    set arguments {}
    if {$table ne ""} {
        lappend arguments --table $table
    }
    set status [catch {exec [file join $root cells draw] {*}$arguments $cell $out 2>@1} output options]
    if {$status} {
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    return [list 0 $output]
}

proc ring::write {name text} {
    variable out
    set path [file join $out $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# sizes and full-rule DRC counts, from one batch magic run
proc ring::magic_results {} {
    variable out
    variable results
    if {[dict size $results]} {
        return $results
    }
    set script [ring::write check.tcl [string map [list @OUT@ $out] {
        addpath @OUT@
        drc off
        drc euclidean on
        drc style drc(full)
        # a cell that was not drawn would load empty, so it gets no line at all
        foreach cell {guard_ring guard_ring_half guard_ring_corner} {
            if {![file exists @OUT@/$cell.mag]} {
                continue
            }
            load $cell
            select top cell
            lassign [box values] x0 y0 x1 y1
            box 0 0 1um 1um
            set per_um [lindex [box values] 2]
            puts [format "size %s %.3f %.3f" $cell [expr {($x1 - $x0) / double($per_um)}] [expr {($y1 - $y0) / double($per_um)}]]
        }

        # subcells are flattened so that every error counts in one cell
        foreach cell {ring_three_by_four ring_flawed} {
            if {![file exists @OUT@/$cell.mag]} {
                continue
            }
            load $cell
            flatten ${cell}_flat
            load ${cell}_flat
            select top cell
            box grow c 10um
            drc check
            drc catchup
            set count 0
            foreach {why boxes} [drc listall why] {
                incr count [llength $boxes]
                puts "why $cell $why"
            }
            puts "errors $cell $count"
        }
        quit -noprompt
    }]]
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    catch {exec magic -dnull -noconsole -rcfile $rcfile $script </dev/null 2>@1} output
    ring::write check.log $output
    foreach line [split $output \n] {
        if {[regexp {^size (\S+) (\S+) (\S+)$} $line -> cell width height]} {
            dict set results size $cell [list $width $height]
        } elseif {[regexp {^errors (\S+) (\d+)$} $line -> cell count]} {
            dict set results errors $cell $count
        }
    }
    return $results
}

proc ring::errors {cell} {
    variable out
    set results [ring::magic_results]
    if {![dict exists $results errors $cell]} {
        error "no DRC count for $cell in [file join $out check.log]"
    }
    return [dict get $results errors $cell]
}

# merged tap, li and metal1: pieces, holes, outline and the extent of the holes in um
proc ring::shapes {gds} {
    variable out
    set script [ring::write shapes.py {
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
for name, layer, datatype in (("tap", 65, 44), ("li", 67, 20), ("met1", 68, 20)):
    region = pya.Region(top.begin_shapes_rec(layout.layer(layer, datatype))).merged()
    holes = region.holes()
    boxes = [region.bbox()]
    if holes.count():
        boxes.append(holes.bbox())
    places = " ".join("%.3f %.3f %.3f %.3f" % (box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu) for box in boxes)
    print("shapes", name, region.count(), holes.count(), places)
}]
    set output [exec klayout -b -r $script -rd gds=$gds 2>@1]
    set found {}
    foreach line [split $output \n] {
        if {[string match "shapes *" $line]} {
            dict set found [lindex $line 1] [lrange $line 2 end]
        }
    }
    if {[dict size $found] != 3} {
        error "no shape summary for $gds: $output"
    }
    return $found
}

proc ring::uses {mag} {
    set channel [open $mag]
    set text [read $channel]
    close $channel
    set counts {}
    foreach {- cell} [regexp -all -inline -line {^use (\S+) } $text] {
        dict incr counts $cell
    }
    return [lsort -stride 2 $counts]
}

# the library's cells
foreach cell {guard_ring guard_ring_half guard_ring_corner} {
    test ring-draw-$cell "$cell draws from the library table" -body {
        lindex [ring::draw $cell] 0
    } -result 0

    test ring-ports-$cell "$cell has its one port, ring, on metal1" -body {
        list [port_problems [file join $ring::out $cell.mag] [file join $ring::root cells $cell.spice] $cell] \
            [mag_ports [file join $ring::out $cell.mag]]
    } -result {{} {{ring metal1}}}
}

# a ring of 3 x 4 segments
test ring-draw-three-by-four {a ring of 3 x 4 segments draws} -body {
    lindex [ring::draw ring_three_by_four $ring::table] 0
} -result 0

test ring-draw-flawed {the ring with a planted li sliver draws} -body {
    lindex [ring::draw ring_flawed $ring::table] 0
} -result 0

foreach {cell size} {guard_ring {6.600 0.500} guard_ring_half {3.300 0.500} guard_ring_corner {0.500 0.500}} {
    test ring-size-$cell "the bounding box of $cell is $size um" -body {
        dict get [ring::magic_results] size $cell
    } -result $size
}

test ring-uses {the ring is 14 segments and 4 corners} -body {
    ring::uses [file join $ring::out ring_three_by_four.mag]
} -result {guard_ring 14 guard_ring_corner 4}

test ring-use-paths {the ring names its segments without a folder, so the views can move} -body {
    set channel [open [file join $ring::out ring_three_by_four.mag]]
    set text [read $channel]
    close $channel
    regexp -all -line {^use[ \t]+\S+[ \t]+\S+[ \t]+\S+} $text
} -result 0

test ring-port {the ring has one port label, ring, on metal1} -body {
    mag_ports [file join $ring::out ring_three_by_four.mag]
} -result {{ring metal1}}

test ring-drc {magic's full rules find no error in the ring and its segments} -body {
    ring::errors ring_three_by_four
} -result 0

test ring-drc-flawed {the same count finds the li sliver} -body {
    expr {[ring::errors ring_flawed] > 0}
} -result 1

test ring-klayout {the kit's KLayout deck finds nothing in the ring's GDS} -body {
    set report [file join $ring::out ring_three_by_four.lyrdb]
    file delete $report
    set deck [file join $::env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc]
    exec klayout -b -r $deck -rd input=[file join $ring::out ring_three_by_four.gds] -rd report=$report \
        -rd topcell=ring_three_by_four -rd top_cell=ring_three_by_four -rd thr=1 -rd threads=1 \
        -rd feol=1 -rd beol=1 -rd offgrid=1 >& [file join $ring::out ring_three_by_four.klayout.log]
    set channel [open $report]
    set text [read $channel]
    close $channel
    regexp -all {<item>} $text
} -result 0

test ring-closed {tap, li and metal1 each close around the box} -body {
    ring::shapes [file join $ring::out ring_three_by_four.gds]
} -result [join [lmap layer {tap li met1} {
    list $layer {1 1 -0.500 -0.500 20.300 26.900 0.000 0.000 19.800 26.400}
}]]

test ring-closed-segment {a lone segment is not a closed ring} -body {
    dict get [ring::shapes [file join $ring::out guard_ring.gds]] met1
} -result {1 0 0.000 0.000 6.600 0.500}

# signoff's lvs refuses a schematic without devices, so this stands in for it:
# magic's extraction of each guard-ring cell must give no device and one port, ring
proc ring::extracted {cell} {
    variable out
    set netlist [file join $out $cell.extracted.spice]
    file delete $netlist
    set script [ring::write extract_$cell.tcl [string map [list @OUT@ $out @CELL@ $cell @NETLIST@ $netlist] {
        addpath @OUT@
        load @CELL@
        cd @OUT@
        extract all
        ext2spice lvs
        ext2spice -o @NETLIST@
        quit -noprompt
    }]]
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    catch {exec magic -dnull -noconsole -rcfile $rcfile $script </dev/null 2>@1} output
    if {![file exists $netlist]} {
        error "no extracted netlist for $cell: $output"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text

    set ports ""
    set devices 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match -nocase ".subckt $cell *" $line]} {
            set ports [lrange $line 2 end]
        } elseif {[regexp {^[A-Za-z]} $line]} {
            incr devices
        }
    }
    return [list $ports $devices]
}

foreach cell {guard_ring guard_ring_half guard_ring_corner ring_three_by_four} {
    test ring-extracted-$cell "$cell extracts to one port, ring, and no device" -body {
        ring::extracted $cell
    } -result {ring 0}
}

test ring-extracted-flawed {the extraction count finds the four fingers of a switch pair} -setup {
    ring::draw switch_pair_extracted $ring::table
} -body {
    lindex [ring::extracted switch_pair_extracted] 1
} -result 4

# boxes that the ring refuses
foreach {cell message} {
    ring_long_x {*ring_long_x: guard_ring_around: the bottom and top sides are 19.805 um long, not a whole number of 6.6 um guard_ring pitches*}
    ring_long_y {*ring_long_y: guard_ring_around: the left and right sides are 26.405 um long, not a whole number of 6.6 um guard_ring pitches*}
    ring_inverted {*ring_inverted: guard_ring_around: box 19.8 0 0 26.4 is empty or inverted*}
} {
    test ring-refuse-$cell "$cell is refused with its reason" -body {
        lassign [ring::draw $cell $ring::table] code output
        list $code [string match $message $output] [file exists [file join $ring::out $cell.mag]]
    } -result {1 1 0}
}

# segment lengths
test ring-least {a segment of 0.41 um, one contact row, draws} -body {
    lindex [ring::draw ring_least $ring::table] 0
} -result 0

foreach {cell message} {
    ring_short {*guard_ring: length = '0.405' refused, the segment must hold a contact row, so it must be at least 0.41 um*}
    ring_off_grid {*guard_ring: length = '6.602' refused, it is not on the 5 nm grid*}
    ring_garbled {*guard_ring: length = '6.6um' refused, it must be a length in um*}
} {
    test ring-refuse-$cell "$cell is refused and names the length" -body {
        lassign [ring::draw $cell $ring::table] code output
        list $code [string match $message $output]
    } -result {1 1}
}

cleanupTests
