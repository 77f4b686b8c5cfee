# tclsh tiler/ratio.tcl TABLE [LOG]: the array bench's capacitances against the table's ratios.
# LOG defaults to run.log in $SIGNOFF_DIR; every capacitor of a group is held to the group's
# integrating capacitor CN0, in drawn units of the typical corner

package require json

proc stop {message} {
    puts stderr "ratio: $message"
    exit 1
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh tiler/ratio.tcl TABLE \[LOG\]"
    exit 2
}
lassign $argv path log
if {$log eq ""} {
    if {![info exists env(SIGNOFF_DIR)]} {
        stop "no log given and SIGNOFF_DIR is not set"
    }
    set log [file join $env(SIGNOFF_DIR) run.log]
}

if {![file isfile $path]} {
    stop "no table $path"
}
set channel [open $path]
set text [read $channel]
close $channel
if {[catch {json::json2dict $text} table] || [catch {dict get $table section groups} groups]} {
    stop "$path is not a quantised table with groups"
}

if {![file isfile $log]} {
    stop "no bench log $log"
}
set channel [open $log]
set lines [split [read $channel] \n]
close $channel
set measured {}
foreach line $lines {
    if {![regexp {^\s*(c[0-9a-z]+)_ff\s*=\s*(\S+)\s*$} $line -> name value]} {
        continue
    }
    if {![regexp {^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
        stop "$log: $name has capacitance '$value' fF"
    }
    if {[dict exists $measured $name]} {
        stop "$log: $name is printed twice"
    }
    dict set measured $name $value
}

proc units {path table capacitor} {
    if {[catch {dict get $table section capacitors $capacitor drawn typical units} units]
            || ![regexp {^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $units] || $units <= 0} {
        stop "$path gives no drawn units of $capacitor"
    }
    return $units
}

proc capacitance {log measured capacitor} {
    set name [string tolower $capacitor]
    if {![dict exists $measured $name]} {
        stop "$log holds no ${name}_ff"
    }
    return [dict get $measured $name]
}

dict for {group entry} $groups {
    set reference C${group}0
    set names [dict get $entry capacitors]
    if {$reference ni $names} {
        stop "$path: group $group has no integrating capacitor $reference"
    }
    set reference_ff [capacitance $log $measured $reference]
    set reference_units [units $path $table $reference]
    foreach capacitor $names {
        if {$capacitor eq $reference} {
            continue
        }
        set ratio [expr {[capacitance $log $measured $capacitor] / $reference_ff}]
        set wanted [expr {[units $path $table $capacitor] / $reference_units}]
        set error [expr {($ratio / $wanted - 1.0) * 100.0}]
        puts [format "%s_ratio_error_pct = %.4f" [string tolower $capacitor] $error]
        puts [format "ratio_error_pct = %.4f" $error]
    }
}
