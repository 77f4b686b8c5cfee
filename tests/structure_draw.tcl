# run inside magic by tests/test_structure.py: draws one planted array of tests/cases/structure_*.map
#
# map tokens: . dummy, - empty site, x dummy cut off its vss track, 1 to 5 a whole unit of C1 to C5,
# a to e the trimmed unit of C1 to C5; the first map line is the top row

proc fail {message} {
    puts stderr "structure case: $message"
    exit 1
}

set root $env(CASE_ROOT)
foreach script {lib.tcl mim_unit.tcl guard_ring.tcl} {
    source [file join $root cells $script]
}
source [file join $root tiler array.tcl]
source [file join $root tiler paint.tcl]

set path $env(CASE_MAP)
set name $env(CASE_NAME)
if {[catch {open $path} channel]} {
    fail "no case $path"
}
set text [read $channel]
close $channel

# header and map
set unit {}
set trims {}
set ring whole
set lines {}
set in_map 0
foreach line [split $text \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {$in_map} {
        lappend lines $line
        continue
    }
    switch -- [lindex $line 0] {
        unit {
            set unit [lrange $line 1 2]
        }
        trim {
            dict set trims C[lindex $line 1] [lrange $line 2 3]
        }
        ring {
            set ring [lindex $line 1]
        }
        map {
            set in_map 1
        }
        default {
            fail "$path: unknown line '$line'"
        }
    }
}
if {[llength $unit] != 2 || ![llength $lines]} {
    fail "$path needs a unit line and a map"
}
lassign $unit unit_w unit_l

# sites, top line first
set total_rows [llength $lines]
set total_columns [llength [lindex $lines 0]]
set sites {}
set cut {}
set counts {}
set trimmed {}
for {set line 0} {$line < $total_rows} {incr line} {
    set tokens [lindex $lines $line]
    if {[llength $tokens] != $total_columns} {
        fail "$path: map line [expr {$line + 1}] has [llength $tokens] sites, not $total_columns"
    }
    set j [expr {$total_rows - 1 - $line}]
    for {set i 0} {$i < $total_columns} {incr i} {
        set token [lindex $tokens $i]
        switch -regexp -- $token {
            {^\.$} {
                dict set sites [list $i $j] [list "" dummy]
            }
            {^-$} {}
            {^x$} {
                dict set sites [list $i $j] [list "" dummy]
                lappend cut [list $i $j]
            }
            {^[1-5]$} {
                dict set sites [list $i $j] [list C$token whole]
                dict incr counts C$token
            }
            {^[a-e]$} {
                set capacitor C[expr {[scan $token %c] - [scan a %c] + 1}]
                if {[dict exists $trimmed $capacitor]} {
                    fail "$path: $capacitor has two trimmed units"
                }
                dict set sites [list $i $j] [list $capacitor trim]
                dict set trimmed $capacitor 1
                dict incr counts $capacitor 0
            }
            default {
                fail "$path: unknown site '$token'"
            }
        }
    }
}

set capacitors {}
foreach capacitor [lsort -dictionary [dict keys $counts]] {
    set trim {}
    if {[dict exists $trimmed $capacitor]} {
        if {![dict exists $trims $capacitor]} {
            fail "$path: $capacitor has a trimmed unit but no trim line"
        }
        lassign [dict get $trims $capacitor] trim_w trim_l
        set trim [dict create w $trim_w l $trim_l units [expr {$trim_w * $trim_l / ($unit_w * $unit_l)}]]
    }
    dict set capacitors $capacitor [dict create whole [dict get $counts $capacitor] trim $trim]
}
set group [dict create path $path group 1 unit_w $unit_w unit_l $unit_l capacitors $capacitors]
set geometry [tiler::geometry $unit_w $unit_l [dict size $capacitors]]
set placement [dict create group $group geometry $geometry \
    columns [expr {$total_columns - 2}] rows [expr {$total_rows - 2}] sites $sites]
set items [tiler::shapes $name $placement]

# a cut dummy loses every wire whose middle lies on its site, which takes its vss via
foreach site $cut {
    lassign $site i j
    lassign [tiler::site_rect $geometry $i $j -0.2 -0.6 [expr {$unit_w + 0.2}] [expr {$unit_l + 0.2}]] x0 y0 x1 y1
    set kept {}
    foreach item $items {
        if {[lindex $item 0] eq "rect"} {
            lassign [lrange $item 2 5] a0 b0 a1 b1
            set a [expr {($a0 + $a1) / 2.0}]
            set b [expr {($b0 + $b1) / 2.0}]
            if {$a > $x0 && $a < $x1 && $b > $y0 && $b < $y1} {
                continue
            }
        }
        lappend kept $item
    }
    set items $kept
}

switch -- $ring {
    whole {}
    none {
        set items [lsearch -all -inline -not -index 0 $items ring]
    }
    small {
        # one segment in from every side, across the outer dummies
        set items [lmap item $items {
            if {[lindex $item 0] ne "ring"} {
                set item
            } else {
                lassign $item kind x0 y0 x1 y1
                list ring [expr {$x0 + 3.3}] [expr {$y0 + 3.3}] [expr {$x1 - 3.3}] [expr {$y1 - 3.3}]
            }
        }]
    }
    gap {
        # the corners are placed first, then the bottom and top segments in turns, so the
        # seventh cell is the bottom side's second segment
        rename leaf::guard_ring_place leaf::guard_ring_place_every
        proc leaf::guard_ring_place {cell x y {orientation ""}} {
            if {[incr ::ring_cells] == 7} {
                return
            }
            leaf::guard_ring_place_every $cell $x $y $orientation
        }
    }
    default {
        fail "$path: unknown ring '$ring'"
    }
}

addpath $env(CASE_OUT)
cd $env(CASE_OUT)
if {[catch {tiler::check_library $group} message] || [catch {tiler::paint_trims $name $group} message]
        || [catch {tiler::paint_items $name $items} message]} {
    fail $message
}
gds write $name
exit 0
