# offset_sigma.tcl RUNS [CELL [TABLE]]: the pair bench's mismatch samples against the
# threshold-mismatch figure of the pair's gate area

source [file join [file dirname [file dirname [file normalize [info script]]]] cells lib.tcl]

namespace eval offset {
    # threshold mismatch of nfet_g5v0d10v5 in the PDK, mV um
    variable avt 8.2
    variable least_samples 10
    variable z95 1.959964
}

# one offset_mv from each sample's log, grouped by corner
proc offset::read_runs {folder} {
    if {![file isdirectory $folder]} {
        error "no bench runs in $folder"
    }
    set runs [dict create]
    foreach run [lsort -dictionary [glob -nocomplain -directory $folder -type d *]] {
        set name [file tail $run]
        if {![regexp {^(.+)_sample_(\d+)$} $name -> corner sample]} {
            error "$run: not a sample run (CORNER_sample_N)"
        }
        set log [file join $run run.log]
        if {![file exists $log]} {
            error "$run: no run.log"
        }
        set channel [open $log]
        set text [read $channel]
        close $channel

        set found [regexp -all -inline -line {^[ \t]*offset_mv[ \t]*=[ \t]*(\S*)[ \t]*$} $text]
        if {[llength $found] != 2} {
            error "$log: [expr {[llength $found] / 2}] lines of offset_mv, not one"
        }
        set value [lindex $found 1]
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {
            error "$log: offset_mv '$value' is not a number"
        }
        dict lappend runs $corner $value
    }
    if {[dict size $runs] == 0} {
        error "no sample runs in $folder"
    }
    return $runs
}

proc offset::sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# one sigma of the input offset of a pair of two sides of the given gate area
proc offset::expected {area} {
    variable avt
    return [expr {sqrt(2.0) * $avt / sqrt($area)}]
}

# Wilson-Hilferty quantile of chi-square with k degrees of freedom, within 0.1%
# of the table for k of 9 or more
proc offset::chi_square {k z} {
    set term [expr {2.0 / (9.0 * $k)}]
    return [expr {$k * (1.0 - $term + $z * sqrt($term)) ** 3}]
}

# 95% band of a sample sigma against the true sigma, for n samples
proc offset::band {count} {
    variable z95
    set k [expr {$count - 1}]
    return [list [expr {sqrt([chi_square $k -$z95] / $k)}] [expr {sqrt([chi_square $k $z95] / $k)}]]
}

# judge one corner's samples; returns a line of text, or stops with the reason
proc offset::judge {corner values expected} {
    variable least_samples
    set count [llength $values]
    if {$count < $least_samples} {
        error "$corner: $count samples, fewer than $least_samples"
    }
    if {[llength [lsort -unique -real $values]] != $count} {
        error "$corner: two samples give the same offset, so mismatch is not reaching the devices"
    }
    set sigma [sigma $values]
    if {$sigma == 0.0} {
        error "$corner: the offset does not move from sample to sample"
    }
    lassign [band $count] low high
    set ratio [expr {$sigma / $expected}]
    set verdict [expr {$ratio >= $low && $ratio <= $high ? "within" : "outside"}]
    set line [format "%s: sigma %.3f mV of %d samples, expected %.3f mV, ratio %.3f, %s the 95%% band %.3f to %.3f" \
        $corner $sigma $count $expected $ratio $verdict $low $high]
    return [list [expr {$verdict eq "within"}] $line]
}

proc offset::area {table cell} {
    set cells [leaf::table $table]
    if {![dict exists $cells $cell]} {
        error "$cell is not in $table"
    }
    set parameters [lindex [dict get $cells $cell] 1]
    foreach key {w l fingers} {
        if {![dict exists $parameters $key]} {
            error "$table: $cell has no $key"
        }
    }
    dict with parameters {}
    return [expr {$w * $l * $fingers}]
}

proc offset::main {argv} {
    if {[llength $argv] < 1 || [llength $argv] > 3} {
        error "usage: offset_sigma.tcl RUNS \[CELL \[TABLE\]\]"
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    lassign $argv folder cell table
    if {$cell eq ""} {
        set cell diff_pair
    }
    if {$table eq ""} {
        set table [file join $root cells library]
    }

    set area [area $table $cell]
    set expected [expected $area]
    puts [format "%s: %.2f um2 a side, expected sigma %.3f mV" $cell $area $expected]
    set passed 1
    dict for {corner values} [read_runs $folder] {
        lassign [judge $corner $values $expected] within line
        puts $line
        set passed [expr {$passed && $within}]
    }
    return $passed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {offset::main $argv} passed]} {
        puts stderr "offset_sigma: $passed"
        exit 2
    }
    exit [expr {!$passed}]
}
