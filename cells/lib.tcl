# paint and label helpers, coordinates in microns

proc layer_known {layer} {
    # magic only prints a message for an unknown layer, so check it first
    if {[tech layers $layer] eq ""} {
        error "unknown layer '$layer'"
    }
}

proc rect {layer x0 y0 x1 y1} {
    layer_known $layer
    foreach value [list $x0 $y0 $x1 $y1] {
        if {![string is double -strict $value]} {
            error "bad coordinate '$value' for $layer"
        }
    }
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty rectangle $x0 $y0 $x1 $y1 on $layer"
    }
    # sums of lengths carry float error, which would move an edge off the grid
    lassign [lmap value [list $x0 $y0 $x1 $y1] {format %.3f $value}] x0 y0 x1 y1
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# leaf procedures
#
# A leaf procedure NAME is three commands in namespace leaf, after the PDK's own
# generators: NAME_defaults returns every parameter with its default value,
# NAME_check stops with an error that names a bad parameter, and NAME_draw paints
# the cell into the edit cell. leaf::draw runs the three in order.

namespace eval leaf {}

proc leaf::draw {procedure {given {}}} {
    if {[info commands ::leaf::${procedure}_draw] eq ""} {
        error "no leaf procedure '$procedure'"
    }
    if {[catch {dict size $given}]} {
        error "$procedure: parameters '$given' are not name and value pairs"
    }
    set defaults [::leaf::${procedure}_defaults]
    dict for {key value} $given {
        if {![dict exists $defaults $key]} {
            error "$procedure: unknown parameter '$key'; it takes [join [dict keys $defaults] {, }]"
        }
    }
    set parameters [dict merge $defaults $given]
    ::leaf::${procedure}_check $parameters
    ::leaf::${procedure}_draw $parameters
}

# parameter checks, which refuse and never clamp

proc leaf::refuse {procedure key value reason} {
    error "$procedure: $key = '$value' refused, $reason"
}

proc leaf::need_count {procedure parameters key least {step 1}} {
    set value [dict get $parameters $key]
    if {![string is entier -strict $value] || $value < $least} {
        leaf::refuse $procedure $key $value "it must be a whole number of at least $least"
    }
    if {$value % $step} {
        leaf::refuse $procedure $key $value "it must be a multiple of $step"
    }
    return $value
}

# lengths in um, on the 5 nm manufacturing grid
proc leaf::need_length {procedure parameters key least {why ""}} {
    set value [dict get $parameters $key]
    if {![string is double -strict $value]} {
        leaf::refuse $procedure $key $value "it must be a length in um"
    }
    if {$value < $least} {
        if {$why eq ""} {
            set why "it must be at least $least um"
        }
        leaf::refuse $procedure $key $value $why
    }
    set steps [expr {$value / 0.005}]
    if {abs($steps - round($steps)) > 1e-6} {
        leaf::refuse $procedure $key $value "it is not on the 5 nm grid"
    }
    return $value
}

proc leaf::need_choice {procedure parameters key choices} {
    set value [dict get $parameters $key]
    if {$value ni $choices} {
        leaf::refuse $procedure $key $value "it must be one of [join $choices {, }]"
    }
    return $value
}

# the library table: one line a cell, its procedure and its parameters
proc leaf::table {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set cells [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 3} {
            error "$path:$number: unparsed line '$line'; a line holds a cell, its procedure and its parameters"
        }
        lassign $line cell procedure parameters
        if {![regexp {^[a-z][a-z0-9_]*$} $cell]} {
            error "$path:$number: bad cell name '$cell'"
        }
        if {[dict exists $cells $cell]} {
            error "$path:$number: cell $cell is listed twice"
        }
        dict set cells $cell [list $procedure $parameters]
    }
    return $cells
}
