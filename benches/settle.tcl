# tclsh benches/settle.tcl [--band FRACTION] [--hold SECONDS] --least VALUE RECORD

namespace eval settle {}

proc settle::fail {message} {
    puts stderr "settle: $message"
    exit 1
}

proc settle::read_record {path} {
    if {![file readable $path]} {
        error "no record $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "$path holds [llength $lines] lines, not a header and at least two samples"
    }

    set names [lindex $lines 0]
    if {[catch {llength $names} columns] || $columns < 2} {
        error "$path: header '[lindex $lines 0]' names no time column and output"
    }
    foreach name $names {
        if {[string is double -strict $name]} {
            error "$path: the first line is not a header of names"
        }
    }

    set rows {}
    set number 1
    set previous ""
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != $columns} {
            error "$path:$number: unparsed line '$line', not $columns numbers"
        }
        foreach value $line {
            # tcl takes nan and inf as doubles
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$path:$number: '$value' is not a number"
            }
        }
        set time [lindex $line 0]
        if {$previous ne "" && $time <= $previous} {
            error "$path:$number: time $time does not follow $previous"
        }
        set previous $time
        lappend rows $line
    }
    return [list $names $rows]
}

# time from which a column stays within the band about its last value
proc settle::column {rows index band} {
    set final [lindex $rows end $index]
    set limit [expr {$band * abs($final)}]
    set since [lindex $rows 0 0]
    foreach row $rows {
        if {abs([lindex $row $index] - $final) > $limit} {
            set since ""
        } elseif {$since eq ""} {
            set since [lindex $row 0]
        }
    }
    return $since
}

proc settle::measure {names rows band least hold} {
    set start [lindex $rows 0 0]
    set end [lindex $rows end 0]
    set worst ""
    set last ""
    for {set index 1} {$index < [llength $names]} {incr index} {
        set name [lindex $names $index]
        set final [lindex $rows end $index]
        if {abs($final) < $least} {
            error "$name ends at $final, under the least value $least: the outputs did not start"
        }
        set since [settle::column $rows $index $band]
        if {$end - $since < $hold} {
            error "$name is within [expr {$band * 100}]% of its last value only from [format %.3f [expr {$since * 1e6}]] us,\
                less than [format %g [expr {$hold * 1e6}]] us before the end of the record"
        }
        if {$worst eq "" || $since > $worst} {
            set worst $since
            set last $name
        }
    }
    return [list [expr {($worst - $start) * 1e6}] $last]
}

proc settle::main {arguments} {
    set band 0.02
    set least ""
    set hold 10e-6
    while {[llength $arguments] > 1 && [string match --* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            --band - --least - --hold {
                if {![string is double -strict $value] || $value < 0} {
                    settle::fail "$option '$value' is not a non-negative number"
                }
                set [string range $option 2 end] $value
            }
            default {
                settle::fail "unknown option $option"
            }
        }
    }
    if {[llength $arguments] != 1} {
        settle::fail "usage: settle.tcl \[--band FRACTION\] \[--hold SECONDS\] --least VALUE RECORD"
    }
    # an output that never starts would settle at once about zero
    if {$least eq ""} {
        settle::fail "--least is missing; it sets the value under which an output has not started"
    }
    set path [lindex $arguments 0]
    if {[file pathtype $path] eq "relative" && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $path]
    }

    if {[catch {settle::read_record $path} record]} {
        settle::fail $record
    }
    lassign $record names rows
    if {[catch {settle::measure $names $rows $band $least $hold} result]} {
        settle::fail $result
    }
    lassign $result settle last
    puts "settled last: $last"
    puts [format "settle_us = %.4f" $settle]
}

if {[info script] eq $::argv0} {
    settle::main $::argv
}
