package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests ports.tcl]
set cases [file join $root tests cases]
set draw [file join $root cells draw]
set scratch [file join $root build test cells]
file delete -force $scratch
file mkdir $scratch

proc run_draw {script out {environment {}}} {
    set saved {}
    foreach {name value} $environment {
        if {[info exists ::env($name)]} {
            lappend saved $name $::env($name)
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set status [catch {exec $::draw $script $out 2>@1} output options]
    foreach {name value} $environment {
        unset -nocomplain ::env($name)
    }
    foreach {name value} $saved {
        set ::env($name) $value
    }
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        return [list $code $output]
    }
    return [list 0 $output]
}

# every leaf cell
set cells {}
foreach script [lsort [glob [file join $root cells *.tcl]]] {
    set cell [file rootname [file tail $script]]
    if {$cell ni {lib draw}} {
        lappend cells $cell
    }
}

test cells-0 {the library has its three first cells} -body {
    expr {[llength [lsearch -all -inline -regexp $cells {^(mim_unit|mim_dummy|switch_pair)$}]] == 3}
} -result 1

foreach cell $cells {
    test cells-draw-$cell "$cell draws in batch magic" -body {
        lindex [run_draw [file join $root cells $cell.tcl] $scratch] 0
    } -result 0

    test cells-ports-$cell "$cell has exactly its ports labelled on metal" -body {
        port_problems [file join $scratch $cell.mag] [file join $root cells $cell.spice] $cell
    } -result {}
}

# set-up faults stop the build
test cells-env-1 {an unset PDK_ROOT stops the build} -body {
    lassign [run_draw [file join $root cells mim_unit.tcl] $scratch {PDK_ROOT {}}] code output
    list $code [string match "*PDK_ROOT is not set*" $output]
} -result {2 1}

test cells-env-2 {a PDK_ROOT without sky130A stops the build} -setup {
    file mkdir [file join $scratch nokit]
} -body {
    lassign [run_draw [file join $root cells mim_unit.tcl] $scratch [list PDK_ROOT [file join $scratch nokit]]] code output
    list $code [string match "*holds no sky130A*" $output]
} -result {2 1}

test cells-env-3 {a missing drawing script stops the build} -body {
    lassign [run_draw [file join $cases no_such_cell.tcl] $scratch] code output
    list $code [string match "*no drawing script*" $output]
} -result {2 1}

# a script that fails inside magic
test cells-fail-1 {an unknown layer stops the build and names it} -body {
    lassign [run_draw [file join $cases unknown_layer.tcl] $scratch] code output
    list $code [string match "*unknown_layer: unknown layer 'metal9'*" $output] \
        [file exists [file join $scratch unknown_layer.mag]]
} -result {1 1 0}

test cells-fail-2 {a tcl error in the script stops the build} -body {
    lassign [run_draw [file join $cases script_error.tcl] $scratch] code output
    list $code [string match "*script_error: wrong # args*" $output]
} -result {1 1}

test cells-fail-3 {a failed run keeps the last good views} -setup {
    set out [file join $scratch keep]
    file mkdir $out
    run_draw [file join $root cells mim_unit.tcl] $out
    file copy -force [file join $cases unknown_layer.tcl] [file join $scratch mim_unit.tcl]
    set before [file mtime [file join $out mim_unit.mag]]
    after 1100
} -body {
    lassign [run_draw [file join $scratch mim_unit.tcl] $out] code output
    list $code [expr {[file mtime [file join $out mim_unit.mag]] == $before}] \
        [llength [glob -nocomplain -directory $out .draw.*]]
} -result {1 1 0}

# the port check itself
foreach {name result} {
    clean {}
    on_poly {{b is labelled on poly, not on metal}}
    missing {{vss has no port label}}
    extra {{vdd is labelled but is no port of ports}}
    unmarked {{b has no port label}}
} {
    test ports-$name "port check on the $name case" -body {
        port_problems [file join $cases ports_$name.mag] [file join $cases ports.spice] ports
    } -result $result
}

test ports-garbled {a garbled label line fails the port check} -body {
    port_problems [file join $cases ports_garbled.mag] [file join $cases ports.spice] ports
} -returnCodes error -match glob -result {*unparsed label line*}

test ports-missing-file {a missing layout fails the port check} -body {
    port_problems [file join $cases ports_absent.mag] [file join $cases ports.spice] ports
} -returnCodes error -match glob -result {*no such file*}

test ports-no-subckt {a schematic without the cell fails the port check} -body {
    port_problems [file join $cases ports_clean.mag] [file join $cases ports.spice] other
} -returnCodes error -match glob -result {*no subcircuit other*}

cleanupTests
