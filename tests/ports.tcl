# port labels of a magic layout against the subcircuit of its schematic

proc mag_ports {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set ports {}
    set label ""
    foreach line $lines {
        if {[string match "rlabel *" $line]} {
            if {[llength $line] != 8} {
                error "$path: unparsed label line '$line'"
            }
            set label [list [lindex $line 7] [lindex $line 1]]
        } elseif {[string match "port *" $line]} {
            if {$label eq ""} {
                error "$path: port line '$line' without a label"
            }
            lappend ports $label
            set label ""
        } else {
            set label ""
        }
    }
    return $ports
}

proc spice_ports {path cell} {
    set channel [open $path]
    set text [read $channel]
    close $channel

    # join continuation lines
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[string match -nocase ".subckt *" $line] && [lindex $line 1] eq $cell} {
            return [lrange $line 2 end]
        }
    }
    error "$path: no subcircuit $cell"
}

proc port_problems {mag spice cell} {
    set problems {}
    set labelled {}
    foreach port [mag_ports $mag] {
        lassign $port name layer
        if {![regexp {^metal[1-5]$} $layer]} {
            lappend problems "$name is labelled on $layer, not on metal"
        }
        lappend labelled $name
    }
    set wanted [spice_ports $spice $cell]
    foreach name $wanted {
        if {$name ni $labelled} {
            lappend problems "$name has no port label"
        }
    }
    foreach name [lsort -unique $labelled] {
        if {$name ni $wanted} {
            lappend problems "$name is labelled but is no port of $cell"
        }
    }
    return $problems
}
