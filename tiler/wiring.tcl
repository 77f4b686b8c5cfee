# tclsh tiler/wiring.tcl NETLIST: wiring capacitance between the ports of an extracted array, in fF,
# summed over the netlist's capacitors between each pair of nets; nets that are not ports are
# listed by name

proc stop {message} {
    puts stderr "wiring: $message"
    exit 1
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tiler/wiring.tcl NETLIST"
    exit 2
}
set path [lindex $argv 0]
if {![file isfile $path]} {
    stop "no netlist $path"
}
set channel [open $path]
set lines [split [read $channel] \n]
close $channel

set cell ""
set ports {}
set sums {}
set number 0
foreach line $lines {
    incr number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "*"} {
        continue
    }
    set word [string tolower [lindex $line 0]]
    switch -glob -- $word {
        .subckt {
            if {$cell ne ""} {
                stop "$path:$number: a second subcircuit"
            }
            set ports [lrange $line 2 end]
            set cell [lindex $line 1]
        }
        .ends - .end {}
        x* {}
        c* {
            if {[llength $line] != 4 || ![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} [lindex $line 3]]} {
                stop "$path:$number: unparsed capacitor '$line'"
            }
            lassign $line - a b value
            if {$a eq $b} {
                continue
            }
            set key [lsort [list $a $b]]
            dict set sums $key [expr {[expr {[dict exists $sums $key] ? [dict get $sums $key] : 0.0}] + $value}]
        }
        default {
            stop "$path:$number: unparsed line '$line'"
        }
    }
}
if {$cell eq ""} {
    stop "$path holds no subcircuit"
}
if {[dict size $sums] == 0} {
    stop "$path holds no wiring capacitance"
}

set nets $ports
dict for {key value} $sums {
    foreach net $key {
        if {$net ni $nets} {
            lappend nets $net
        }
    }
}
puts "$cell: wiring capacitance between nets in fF, from $path"
puts [format "%-12s%s" "" [join [lmap net $nets {format %12s $net}] ""]]
foreach a $nets {
    set row {}
    foreach b $nets {
        set key [lsort [list $a $b]]
        if {$a eq $b} {
            lappend row [format %12s -]
        } elseif {[dict exists $sums $key]} {
            lappend row [format %12.3f [expr {[dict get $sums $key] * 1e15}]]
        } else {
            lappend row [format %12s 0]
        }
    }
    puts [format "%-12s%s" $a [join $row ""]]
}
