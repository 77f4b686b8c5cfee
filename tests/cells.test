package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests ports.tcl]
set cases [file join $root tests cases]
set draw [file join $root cells draw]
set scratch [file join $root build test cells]
file delete -force $scratch
file mkdir $scratch

proc run_draw {cell out {environment {}} {table {}}} {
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
    set command [list $::draw]
    if {$table ne ""} {
        lappend command --table $table
    }
    set status [catch {exec {*}$command $cell $out 2>@1} output options]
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

# every cell of the library table
source [file join $root cells lib.tcl]
set library [leaf::table [file join $root cells library]]
set cells [dict keys $library]

proc signoff_cells {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {\[library\][^\[]*?cells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        error "$path: no cells list under \[library\]"
    }
    return [regexp -all -inline {[a-z0-9_]+} $list]
}

test cells-0 {the sign-off judges exactly the cells of the library table and the two arrays} -body {
    set judged [signoff_cells [file join $root signoff tiles.toml]]
    list [lsort [lsearch -all -inline -not -glob $judged array_*]] [lsearch -all -inline -glob $judged array_*] [llength $cells]
} -result [list [lsort $cells] {array_g1 array_g2} 14]

foreach cell $cells {
    test cells-draw-$cell "$cell draws in batch magic" -body {
        lindex [run_draw $cell $scratch] 0
    } -result 0

    test cells-ports-$cell "$cell has exactly its ports labelled on metal" -body {
        port_problems [file join $scratch $cell.mag] [file join $root cells $cell.spice] $cell
    } -result {}
}

# unit orders: every side has its centroid at the middle of the row
foreach script {fingers mirror diff_pair} {
    source [file join $root cells $script.tcl]
}

proc centroids {order} {
    set middle [expr {([llength $order] - 1) / 2.0}]
    lmap letter {A B} {
        set places [lsearch -all $order $letter]
        expr {[tcl::mathop::+ {*}$places] / double([llength $places]) - $middle}
    }
}

foreach {fingers ratio order} {
    4 1 {A B B A}
    4 2 {B A B B A B}
    8 1 {A B A B B A B A}
    4 3 {B A B B B B A B}
} {
    test cells-order-mirror-$fingers-$ratio "mirror order for $fingers fingers at 1:$ratio" -body {
        set drawn [leaf::mirror_order $fingers $ratio]
        list $drawn [centroids $drawn] [llength [lsearch -all $drawn A]] [llength [lsearch -all $drawn B]]
    } -result [list $order {0.0 0.0} [expr {$fingers / 2}] [expr {$ratio * $fingers / 2}]]
}

foreach {fingers order} {
    8 {A B B A}
    16 {A B B A A B B A}
} {
    test cells-order-pair-$fingers "differential pair order for $fingers fingers a side" -body {
        set drawn [leaf::diff_pair_order $fingers]
        list $drawn [centroids $drawn]
    } -result [list $order {0.0 0.0}]
}

# set-up faults stop the build
set table [file join $cases cells.table]

test cells-env-1 {an unset PDK_ROOT stops the build} -body {
    lassign [run_draw mim_unit $scratch {PDK_ROOT {}}] code output
    list $code [string match "*PDK_ROOT is not set*" $output]
} -result {2 1}

test cells-env-2 {a PDK_ROOT without sky130A stops the build} -setup {
    file mkdir [file join $scratch nokit]
} -body {
    lassign [run_draw mim_unit $scratch [list PDK_ROOT [file join $scratch nokit]]] code output
    list $code [string match "*holds no sky130A*" $output]
} -result {2 1}

test cells-env-3 {a missing table stops the build} -body {
    lassign [run_draw mim_unit $scratch {} [file join $cases no_such.table]] code output
    list $code [string match "*no library table*" $output]
} -result {2 1}

test cells-env-4 {a cell that is not in the table stops the build} -body {
    lassign [run_draw no_such_cell $scratch] code output
    list $code [string match "*no_such_cell is not in*library*" $output]
} -result {1 1}

# the table itself
test cells-table-1 {a line of four fields stops the build and names its line} -body {
    lassign [run_draw mim_unit $scratch {} [file join $cases cells_garbled.table]] code output
    list $code [string match "*cells_garbled.table:2: unparsed line*" $output]
} -result {1 1}

test cells-table-2 {a cell listed twice stops the build} -body {
    lassign [run_draw mim_unit $scratch {} [file join $cases cells_twice.table]] code output
    list $code [string match "*cells_twice.table:2: cell mim_unit is listed twice*" $output]
} -result {1 1}

# a procedure that fails inside magic
test cells-fail-1 {an unknown layer stops the build and names it} -body {
    lassign [run_draw unknown_layer $scratch {} $table] code output
    list $code [string match "*unknown_layer: unknown layer 'metal9'*" $output] \
        [file exists [file join $scratch unknown_layer.mag]]
} -result {1 1 0}

test cells-fail-2 {a tcl error in the procedure stops the build} -body {
    lassign [run_draw script_error $scratch {} $table] code output
    list $code [string match "*script_error: wrong # args*" $output]
} -result {1 1}

test cells-fail-3 {a failed run keeps the last good views} -setup {
    set out [file join $scratch keep]
    file mkdir $out
    run_draw mim_unit $out
    set before [file mtime [file join $out mim_unit.mag]]
    after 1100
} -body {
    lassign [run_draw mim_unit $out {} [file join $cases cells_keep.table]] code output
    list $code [expr {[file mtime [file join $out mim_unit.mag]] == $before}] \
        [llength [glob -nocomplain -directory $out .draw.*]]
} -result {1 1 0}

# parameters out of range are refused with their name, never clamped
foreach {cell pattern} {
    no_procedure {*no leaf procedure 'missing_procedure'*}
    not_pairs {*mim_unit: parameters 'w' are not name and value pairs*}
    unknown_parameter {*mim_unit: unknown parameter 'width'*}
    mim_small {*mim_unit: w = '0.995' refused*}
    mim_large {*mim_unit: l = '30.005' refused*}
    mim_garbled {*mim_unit: w = 'five' refused*}
    mim_off_grid {*mim_unit: w = '5.002' refused, it is not on the 5 nm grid*}
    switch_short {*switch_pair: l = '0.495' refused*}
    switch_narrow {*switch_pair: wn = '0.595' refused*}
    mirror_nokit {*mirror: type = 'nokit' refused*}
    mirror_no_fingers {*mirror: fingers = '0' refused*}
    mirror_odd {*mirror: fingers = '3' refused*}
    mirror_short {*mirror: l = '0.495' refused*}
    mirror_no_ratio {*mirror: ratio = '0' refused*}
    pair_no_fingers {*diff_pair: fingers = '0' refused*}
    pair_six {*diff_pair: fingers = '6' refused*}
    pair_short {*diff_pair: l = '0.495' refused*}
    resistor_narrow {*poly_resistor: w = '0.345' refused, a res_high_po segment must be at least 0.35 um wide*}
    resistor_short {*poly_resistor: l = '0.345' refused*}
    resistor_no_length {*poly_resistor: l = '0' refused*}
    resistor_off_grid {*poly_resistor: w = '1.412' refused, it is not on the 5 nm grid*}
    resistor_no_segments {*poly_resistor: segments = '0' refused*}
    resistor_half_segment {*poly_resistor: segments = '2.5' refused, it must be a whole number*}
} {
    test cells-refuse-$cell "$cell is refused" -body {
        lassign [run_draw $cell $scratch {} $table] code output
        list $code [string match $pattern $output] [file exists [file join $scratch $cell.mag]]
    } -result {1 1 0}
}

# the same procedures just inside their limits
foreach cell {mim_least switch_least mirror_least pair_least resistor_least} {
    test cells-least-$cell "$cell draws at its least sizes" -body {
        lindex [run_draw $cell $scratch {} $table] 0
    } -result 0
}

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

# the mos procedure, from its own table
set mos_table [file join $cases cells_mos.table]
source [file join $root tests drc.tcl]

foreach {cell pattern} {
    mos_nokit {*mos: type = 'nokit' refused*}
    mos_no_fingers {*mos: fingers = '0' refused*}
    mos_half_finger {*mos: fingers = '1.5' refused, it must be a whole number*}
    mos_narrow {*mos: w = '0.415' refused, a finger must be at least 0.42 um wide*}
    mos_short {*mos: l = '0.495' refused*}
    mos_off_grid {*mos: l = '8.002' refused, it is not on the 5 nm grid*}
} {
    test cells-refuse-$cell "$cell is refused" -body {
        lassign [run_draw $cell $scratch {} $mos_table] code output
        list $code [string match $pattern $output] [file exists [file join $scratch $cell.mag]]
    } -result {1 1 0}
}

foreach cell {mos_least mos_least_p mos_least_even} {
    test cells-least-$cell "$cell draws at its least sizes with no error in magic's full rules" -body {
        set code [lindex [run_draw $cell $scratch {} $mos_table] 0]
        list $code [drc_magic_errors $scratch $cell]
    } -result {0 0}
}

# the parts of the bias generator, and the block drawn from them
set bias_table [file join $root blocks bias.library]
foreach cell [dict keys [leaf::table $bias_table]] {
    test cells-draw-$cell "$cell draws from the bias table" -body {
        lindex [run_draw $cell $scratch {} $bias_table] 0
    } -result 0

    test cells-ports-$cell "$cell has exactly its ports labelled on metal" -body {
        port_problems [file join $scratch $cell.mag] [file join $root blocks $cell.spice] $cell
    } -result {}
}

test cells-block-bias {the bias generator draws from its parts and has exactly its ports labelled on metal} -body {
    set status [catch {exec [file join $root blocks draw] bias $scratch 2>@1} output]
    list $status [port_problems [file join $scratch bias.mag] [file join $root blocks bias.spice] bias]
} -result {0 {}}

cleanupTests
