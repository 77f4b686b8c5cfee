# figures of a placement report (tiler/place), and the worst ratio between two capacitors

proc placement_table {text title} {
    set header {capacitor letter units trimmed dx dy rms_um x_ppm y_ppm bowl_ppm}
    set lines [split $text \n]
    set start [lsearch -exact $lines $title]
    if {$start < 0} {
        error "the report has no '$title' table"
    }
    if {[lrange [lindex $lines [expr {$start + 1}]] 0 end] ne $header} {
        error "the '$title' table has no header '$header'"
    }
    set table {}
    foreach line [lrange $lines [expr {$start + 2}] end] {
        if {[string trim $line] eq ""} {
            break
        }
        if {[catch {llength $line} count] || $count != [llength $header]} {
            error "unparsed line of the '$title' table: '$line'"
        }
        lassign $line name - units trimmed
        if {![regexp {^C[0-9A-Za-z]+$} $name] || ![string is entier -strict $units] || $trimmed ni {yes no}} {
            error "unparsed line of the '$title' table: '$line'"
        }
        if {[dict exists $table $name]} {
            error "$name is given twice in the '$title' table"
        }
        set entry [dict create units $units]
        foreach key {dx dy rms x y bowl} value [lrange $line 4 end] {
            if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
                error "$name has $key = '$value' in the '$title' table"
            }
            dict set entry $key $value
        }
        dict set table $name $entry
    }
    if {![dict size $table]} {
        error "the '$title' table gives no capacitor"
    }
    return $table
}

# the largest error in ppm of A/B over every two capacitors, where each figure is the error of
# the capacitor's ratio to one reference; the ratio is named in dictionary order
proc placement_worst {table kind} {
    set names [lsort -dictionary [dict keys $table]]
    set worst {}
    foreach a $names {
        foreach b [lrange $names [expr {[lsearch -exact $names $a] + 1}] end] {
            set value [expr {1e6 * ((1.0 + 1e-6 * [dict get $table $a $kind]) / (1.0 + 1e-6 * [dict get $table $b $kind]) - 1.0)}]
            if {$worst eq "" || abs($value) > abs([lindex $worst 1])} {
                set worst [list $a/$b $value]
            }
        }
    }
    return $worst
}

# every figure over its limit, as "RATIO KIND ERROR ppm over LIMIT ppm"
proc placement_over {table bowl_limit linear_limit} {
    set over {}
    foreach {kind limit} [list x $linear_limit y $linear_limit bowl $bowl_limit] {
        set worst [placement_worst $table $kind]
        if {[llength $worst] && abs([lindex $worst 1]) > $limit} {
            lappend over [format "%s %s %.3f ppm over %g ppm" [lindex $worst 0] $kind [lindex $worst 1] $limit]
        }
    }
    return $over
}
