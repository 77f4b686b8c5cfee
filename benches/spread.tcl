# tclsh benches/spread.tcl [--figures "NAME ..."] LOG ...

namespace eval spread {
    variable figures {iop1_ratio iop2_ratio ivcm_ratio iosc_ratio}
}

proc spread::fail {message} {
    puts stderr "spread: $message"
    exit 1
}

# every figure exactly once in one run's log, named after the log
proc spread::read_log {path figures} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $figures} {
            continue
        }
        # tcl takes nan and inf as doubles
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$path: $name = '$value' is not a number"
        }
        if {[dict exists $values $name]} {
            error "$path: $name is printed twice"
        }
        dict set values $name $value
    }
    foreach name $figures {
        if {![dict exists $values $name]} {
            error "$path: no $name; the run failed or printed something else"
        }
    }
    return $values
}

# least and greatest over every corner and figure, each with its place
proc spread::extremes {table figures} {
    set low ""
    set high ""
    dict for {corner values} $table {
        foreach name $figures {
            set value [dict get $values $name]
            if {$low eq "" || $value < [lindex $low 0]} {
                set low [list $value $corner $name]
            }
            if {$high eq "" || $value > [lindex $high 0]} {
                set high [list $value $corner $name]
            }
        }
    }
    return [list $low $high]
}

proc spread::main {arguments} {
    variable figures
    if {[lindex $arguments 0] eq "--figures"} {
        set arguments [lassign $arguments - figures]
        if {[llength $figures] == 0} {
            spread::fail "--figures names no figure"
        }
    }
    if {[llength $arguments] == 0} {
        spread::fail "usage: spread.tcl \[--figures \"NAME ...\"\] LOG ..."
    }

    set table [dict create]
    foreach path $arguments {
        set corner [file rootname [file tail $path]]
        if {[dict exists $table $corner]} {
            spread::fail "corner $corner is given twice"
        }
        if {[catch {spread::read_log $path $figures} values]} {
            spread::fail $values
        }
        dict set table $corner $values
    }

    puts [join [concat corner $figures] "  "]
    dict for {corner values} $table {
        puts [join [concat $corner [lmap name $figures {format %.3f [dict get $values $name]}]] "  "]
    }
    lassign [spread::extremes $table $figures] low high
    foreach label {lowest highest} extreme [list $low $high] {
        lassign $extreme value corner name
        puts [format "%s: %.3f, %s at %s" $label $value $name $corner]
    }
    puts [format "ratio_low = %.4f" [lindex $low 0]]
    puts [format "ratio_high = %.4f" [lindex $high 0]]
}

if {[info script] eq $::argv0} {
    spread::main $::argv
}
