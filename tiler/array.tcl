# common-centroid MIM arrays in plain Tcl, so that the placer runs and is tested without Magic

package require json

namespace eval tiler {
    # site grid
    variable column_space 1.6
    variable bottom_gap 1.8
    variable track_clearance 0.25

    # metal5 top tracks over the gap between the two rows of a pair
    variable top_width 1.6
    variable top_space 1.6

    # metal2 bottom tracks under each row
    variable bottom_first 0.5
    variable bottom_height 0.44
    variable bottom_pitch 0.74

    variable largest_sites 1024
    variable largest_capacitors 5
    variable ring_margin 1.0
    variable ring_segment 3.3
    variable ring_width 0.5

    # variations of the report: 1 % per mm in x or y, and 1 % at 1 mm radius
    variable gradient 1e-5
    variable bowl 1e-8

    variable largest_trades 10000
}

proc tiler::fail {message} {
    error $message {} {TILER INPUT}
}

# one charge group of a quantised table, as a dict: unit w and l, and the capacitors in table order
proc tiler::read_group {path group} {
    if {![file isfile $path]} {
        tiler::fail "no table $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} table]} {
        tiler::fail "$path is not a JSON table: $table"
    }
    foreach key {unit section} {
        if {[catch {dict get $table $key}]} {
            tiler::fail "$path holds no $key"
        }
    }
    set unit_w [tiler::table_length $path [dict get $table unit] w_um "the unit"]
    set unit_l [tiler::table_length $path [dict get $table unit] l_um "the unit"]
    set section [dict get $table section]
    if {[catch {dict get $section groups $group capacitors} names] || [llength $names] == 0} {
        tiler::fail "$path holds no group $group"
    }
    variable largest_capacitors
    if {[llength $names] > $largest_capacitors} {
        tiler::fail "$path: group $group has [llength $names] capacitors; the tiler wires at most $largest_capacitors"
    }

    set capacitors {}
    foreach name $names {
        if {![regexp {^C[0-9A-Za-z]+$} $name]} {
            tiler::fail "$path: group $group names a capacitor '$name'; names are C and a number"
        }
        if {[dict exists $capacitors $name]} {
            tiler::fail "$path: group $group lists $name twice"
        }
        if {[catch {dict get $section capacitors $name} entry]} {
            tiler::fail "$path: group $group lists $name, which the table does not give"
        }
        if {[catch {dict get $entry whole} whole]} {
            tiler::fail "$path: $name has no whole count"
        }
        if {![string is entier -strict $whole] || $whole < 1} {
            tiler::fail "$path: $name of group $group has whole = $whole; the count must be a whole number of at least 1"
        }
        set trim {}
        if {[dict exists $entry trim] && [dict get $entry trim] ne "null"} {
            set given [dict get $entry trim]
            set trim_w [tiler::table_length $path $given w_um "the trimmed unit of $name"]
            set trim_l [tiler::table_length $path $given l_um "the trimmed unit of $name"]
            if {$trim_w > $unit_w || $trim_l > $unit_l} {
                tiler::fail "$path: the trimmed unit of $name is $trim_w x $trim_l um, larger than the $unit_w x $unit_l um unit"
            }
            if {[catch {dict get $given units} trim_units]
                    || ![regexp {^[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $trim_units]
                    || $trim_units <= 0 || $trim_units >= 1} {
                tiler::fail "$path: the trimmed unit of $name needs units between 0 and 1"
            }
            set trim [dict create w $trim_w l $trim_l units $trim_units]
        }
        dict set capacitors $name [dict create whole $whole trim $trim]
    }
    return [dict create path $path group $group unit_w $unit_w unit_l $unit_l capacitors $capacitors]
}

# 1 to 30 um on the 5 nm grid, as mim_unit takes it
proc tiler::table_length {path entry key what} {
    if {[catch {dict get $entry $key} value] || ![string is double -strict $value]} {
        tiler::fail "$path: $what has no length $key"
    }
    set steps [expr {$value / 0.005}]
    if {$value < 1.0 || $value > 30.0 || abs($steps - round($steps)) > 1e-6} {
        tiler::fail "$path: $what has $key = $value; it must lie from 1 to 30 um on the 5 nm grid"
    }
    return $value
}

# pitches for a group of count capacitors; rows come in pairs that face each other across the
# gap that holds the top tracks, and pairs are parted by the gap that holds the bottom vias
proc tiler::geometry {unit_w unit_l count} {
    variable column_space
    variable bottom_gap
    variable track_clearance
    variable top_width
    variable top_space
    variable bottom_first
    variable bottom_height
    variable bottom_pitch

    if {$unit_w < 4.6 || $unit_l < 4.6} {
        tiler::fail "the unit is $unit_w x $unit_l um; the tiler's vias and tracks need at least 4.6 um a side"
    }
    set last_bottom [expr {$bottom_first + $count * $bottom_pitch + $bottom_height}]
    if {$last_bottom > $unit_l - 0.3} {
        tiler::fail "$count capacitors and vss need [format %.2f $last_bottom] um of bottom tracks under a $unit_l um unit"
    }
    set top_gap [expr {2 * $track_clearance + $count * $top_width + ($count - 1) * $top_space}]
    set pair [expr {2 * $unit_l + $top_gap + $bottom_gap}]
    return [dict create w $unit_w l $unit_l count $count \
        pitch_x [expr {$unit_w + $column_space}] top_gap $top_gap pair $pair pitch_y [expr {$pair / 2.0}]]
}

# lower-left corner of the cap of site i j of the whole grid (ring included); even rows are the
# lower row of a pair, with the top-track gap above them
proc tiler::site_x {geometry i} {
    return [expr {$i * [dict get $geometry pitch_x]}]
}

proc tiler::site_y {geometry j} {
    set y [expr {($j / 2) * [dict get $geometry pair]}]
    if {$j % 2} {
        set y [expr {$y + [dict get $geometry l] + [dict get $geometry top_gap]}]
    }
    return $y
}

proc tiler::centre {geometry columns rows} {
    set x [expr {([tiler::site_x $geometry 0] + [tiler::site_x $geometry [expr {$columns - 1}]] + [dict get $geometry w]) / 2.0}]
    set y [expr {([tiler::site_y $geometry 0] + [tiler::site_y $geometry [expr {$rows - 1}]] + [dict get $geometry l]) / 2.0}]
    return [list $x $y]
}

# active columns and rows, an even number of rows so that the rows pair up with the ring rows;
# the least bounding area wins, then the squarer one, then fewer rows
proc tiler::choose_grid {geometry units} {
    variable largest_sites
    if {$units > $largest_sites} {
        error "$units units, which do not fit the largest array of $largest_sites sites"
    }
    set best {}
    for {set rows 2} {$rows <= $units + 1} {incr rows 2} {
        set columns [expr {($units + $rows - 1) / $rows}]
        if {$columns * $rows > $largest_sites} {
            continue
        }
        set width [expr {($columns + 2) * [dict get $geometry pitch_x]}]
        set height [expr {($rows + 2) / 2 * [dict get $geometry pair]}]
        set key [list [format %.3f [expr {$width * $height}]] [format %.6f [expr {abs(log($width / $height))}]] $rows]
        if {$best eq "" || [tiler::key_less $key [lindex $best 0]]} {
            set best [list $key $columns $rows]
        }
    }
    if {$best eq ""} {
        error "$units units, which do not fit the largest array of $largest_sites sites"
    }
    return [lrange $best 1 2]
}

proc tiler::key_less {a b} {
    foreach x $a y $b {
        if {$x < $y} {
            return 1
        }
        if {$x > $y} {
            return 0
        }
    }
    return 0
}

# centre of site i j from the array centre, in um
proc tiler::position {geometry centre i j} {
    lassign $centre xc yc
    set x [expr {[tiler::site_x $geometry $i] + [dict get $geometry w] / 2.0}]
    set y [expr {[tiler::site_y $geometry $j] + [dict get $geometry l] / 2.0}]
    return [list [expr {$x - $xc}] [expr {$y - $yc}]]
}

# point-symmetric pairs of active sites, nearest the centre in um first, then by angle
proc tiler::site_pairs {geometry columns rows} {
    set total_columns [expr {$columns + 2}]
    set total_rows [expr {$rows + 2}]
    set centre [tiler::centre $geometry $total_columns $total_rows]
    set pairs {}
    for {set j 1} {$j <= $rows} {incr j} {
        for {set i 1} {$i <= $columns} {incr i} {
            set mi [expr {$total_columns - 1 - $i}]
            set mj [expr {$total_rows - 1 - $j}]
            if {$j > $mj || ($j == $mj && $i > $mi)} {
                continue
            }
            lassign [tiler::position $geometry $centre $i $j] u v
            set angle [expr {atan2($v, $u)}]
            if {$angle < 0} {
                set angle [expr {$angle + acos(-1)}]
            }
            lappend pairs [list [format %.9f [expr {hypot($u, $v)}]] [format %.9f $angle] [list $i $j] [list $mi $mj]]
        }
    }
    return [lmap pair [lsort -real -index 0 [lsort -real -index 1 $pairs]] {lrange $pair 2 3}]
}

# sites of one group: a dict from "i j" to {capacitor kind}, kind whole, trim or dummy;
# every site of the ring and every free site holds a dummy
proc tiler::place {group} {
    set capacitors [dict get $group capacitors]
    set names [dict keys $capacitors]
    set geometry [tiler::geometry [dict get $group unit_w] [dict get $group unit_l] [llength $names]]
    set units 0
    dict for {name entry} $capacitors {
        incr units [expr {[dict get $entry whole] + ([dict get $entry trim] ne "" ? 1 : 0)}]
    }
    if {[catch {tiler::choose_grid $geometry $units} grid]} {
        tiler::fail "[dict get $group path]: group [dict get $group group] has $grid"
    }
    lassign $grid columns rows
    set pairs [tiler::site_pairs $geometry $columns $rows]

    # the rows are even, so no site is its own mirror; units without a partner of their own
    # capacitor share a pair, trimmed units nearest the centre
    set singles {}
    set halves {}
    dict for {name entry} $capacitors {
        set whole [dict get $entry whole]
        set own {}
        if {[dict get $entry trim] ne ""} {
            lappend own [list $name trim]
        }
        if {$whole % 2} {
            lappend own [list $name whole]
        }
        if {[llength $own] == 2} {
            lappend halves [list 0 $own]
        } elseif {[llength $own] == 1} {
            lappend singles [lindex $own 0]
        }
        dict set pair_count $name [expr {$whole / 2}]
    }
    set singles [concat [lsearch -all -inline -index 1 $singles trim] [lsearch -all -inline -index 1 $singles whole]]
    while {[llength $singles] >= 2} {
        set singles [lassign $singles first second]
        lappend halves [list [expr {"trim" in [list [lindex $first 1] [lindex $second 1]] ? 1 : 2}] [list $first $second]]
    }
    if {[llength $singles]} {
        set single [lindex $singles 0]
        lappend halves [list [expr {[lindex $single 1] eq "trim" ? 1 : 2}] [list $single [list "" dummy]]]
    }
    set halves [lsort -integer -index 0 $halves]

    set sites {}
    foreach half $halves {
        set pairs [lassign $pairs pair]
        foreach site $pair unit [lindex $half 1] {
            dict set sites $site $unit
        }
    }

    # free sites go to the outermost pairs, whole pairs are dealt from the centre outwards so
    # that every capacitor has its share of each distance
    set dealt 0
    dict for {name count} $pair_count {
        incr dealt $count
    }
    set outer [lrange $pairs $dealt end]
    set pairs [lrange $pairs 0 [expr {$dealt - 1}]]
    set given [dict map {name count} $pair_count {expr 0}]
    set owners {}
    set step 0
    foreach pair $pairs {
        incr step
        set chosen ""
        set most -1e9
        foreach name $names {
            set count [dict get $pair_count $name]
            if {[dict get $given $name] >= $count} {
                continue
            }
            set behind [expr {double($count) * $step / $dealt - [dict get $given $name]}]
            if {$behind > $most + 1e-12} {
                set most $behind
                set chosen $name
            }
        }
        dict incr given $chosen
        lappend owners $chosen
    }

    set owners [tiler::balance $group $geometry $columns $rows $sites $pairs $owners]
    foreach pair $pairs owner $owners {
        foreach site $pair {
            dict set sites $site [list $owner whole]
        }
    }
    foreach pair $outer {
        foreach site $pair {
            dict set sites $site [list "" dummy]
        }
    }

    # the ring
    set total_columns [expr {$columns + 2}]
    set total_rows [expr {$rows + 2}]
    for {set j 0} {$j < $total_rows} {incr j} {
        for {set i 0} {$i < $total_columns} {incr i} {
            if {![dict exists $sites [list $i $j]]} {
                dict set sites [list $i $j] [list "" dummy]
            }
        }
    }
    return [dict create group $group geometry $geometry columns $columns rows $rows sites $sites]
}

# trades whole pairs between capacitors, fewest drawn units first, so that each capacitor's mean
# square distance from the centre comes as near the group's as one trade at a time allows; the
# capacitor with the most units takes what is left
proc tiler::balance {group geometry columns rows sites pairs owners} {
    variable largest_trades
    set centre [tiler::centre $geometry [expr {$columns + 2}] [expr {$rows + 2}]]
    set squares [lmap pair $pairs {
        lassign [tiler::position $geometry $centre {*}[lindex $pair 0]] u v
        expr {$u * $u + $v * $v}
    }]

    # drawn units and their square distances, singles from the sites and whole pairs from the owners
    set names [dict keys [dict get $group capacitors]]
    set moments [tiler::moments $group $geometry $centre $sites]
    set weight [dict map {name entry} $moments {lindex $entry 1}]
    set sum [dict map {name entry} $moments {lindex $entry 4}]
    foreach owner $owners square $squares {
        dict set weight $owner [expr {[dict get $weight $owner] + 2}]
        dict set sum $owner [expr {[dict get $sum $owner] + 2 * $square}]
    }
    set target [expr {[tcl::mathop::+ {*}[dict values $sum]] / [tcl::mathop::+ {*}[dict values $weight]]}]
    set excess [dict map {name total} $sum {expr {$total - $target * [dict get $weight $name]}}]

    set order [lmap entry [lsort -real -index 1 [lmap name $names {list $name [dict get $weight $name]}]] {lindex $entry 0}]
    set trades 0
    for {set k 0} {$k < [llength $order] - 1} {incr k} {
        set name [lindex $order $k]
        set later [lrange $order [expr {$k + 1}] end]
        while 1 {
            set off [dict get $excess $name]
            set best [expr {abs($off) - 1e-6}]
            set trade {}
            foreach p [lsearch -all -exact $owners $name] {
                foreach q [lsearch -all -exact -not $owners $name] {
                    if {[lindex $owners $q] ni $later} {
                        continue
                    }
                    set after [expr {abs($off + 2 * ([lindex $squares $q] - [lindex $squares $p]))}]
                    if {$after < $best} {
                        set best $after
                        set trade [list $p $q]
                    }
                }
            }
            if {![llength $trade]} {
                break
            }
            if {[incr trades] > $largest_trades} {
                tiler::fail "[dict get $group path]: group [dict get $group group] is not balanced after $largest_trades trades"
            }
            lassign $trade p q
            set other [lindex $owners $q]
            set delta [expr {2 * ([lindex $squares $q] - [lindex $squares $p])}]
            dict set excess $name [expr {$off + $delta}]
            dict set excess $other [expr {[dict get $excess $other] - $delta}]
            lset owners $p $other
            lset owners $q $name
        }
    }
    return $owners
}

# the same counts filled row by row from the lower left, for the report's comparison
proc tiler::place_rows {placement} {
    set group [dict get $placement group]
    set columns [dict get $placement columns]
    set rows [dict get $placement rows]
    set units {}
    dict for {name entry} [dict get $group capacitors] {
        for {set k 0} {$k < [dict get $entry whole]} {incr k} {
            lappend units [list $name whole]
        }
        if {[dict get $entry trim] ne ""} {
            lappend units [list $name trim]
        }
    }
    set sites {}
    for {set j 0} {$j < $rows + 2} {incr j} {
        for {set i 0} {$i < $columns + 2} {incr i} {
            set unit [list "" dummy]
            if {$i >= 1 && $i <= $columns && $j >= 1 && $j <= $rows && [llength $units]} {
                set units [lassign $units unit]
            }
            dict set sites [list $i $j] $unit
        }
    }
    return [dict replace $placement sites $sites]
}

# weight of a unit in drawn units of the typical corner
proc tiler::weight {group name kind} {
    if {$kind eq "trim"} {
        return [dict get $group capacitors $name trim units]
    }
    return 1.0
}

# centre of the cap drawn on a site, from the array centre in um; a trimmed cap sits on the
# 5 nm grid and can lie 2.5 nm off its site's centre
proc tiler::unit_centre {group geometry centre site unit} {
    lassign $site i j
    lassign $unit name kind
    if {$kind ne "trim"} {
        return [tiler::position $geometry $centre $i $j]
    }
    set trim [dict get $group capacitors $name trim]
    lassign [tiler::trim_corner $geometry $trim] a b
    lassign [tiler::site_rect $geometry $i $j $a $b [expr {$a + [dict get $trim w]}] [expr {$b + [dict get $trim l]}]] x0 y0 x1 y1
    lassign $centre xc yc
    return [list [expr {($x0 + $x1) / 2.0 - $xc}] [expr {($y0 + $y1) / 2.0 - $yc}]]
}

# for each capacitor of the group, over the units on the given sites: the count, the drawn units,
# and the sums of drawn units times x, y and x^2 + y^2 (um from the array centre)
proc tiler::moments {group geometry centre sites} {
    set sums [dict map {name entry} [dict get $group capacitors] {list 0 0.0 0.0 0.0 0.0}]
    dict for {site unit} $sites {
        lassign $unit name kind
        if {$kind eq "dummy"} {
            continue
        }
        lassign [tiler::unit_centre $group $geometry $centre $site $unit] u v
        set weight [tiler::weight $group $name $kind]
        lassign [dict get $sums $name] count total su sv square
        dict set sums $name [list [incr count] [expr {$total + $weight}] [expr {$su + $weight * $u}] \
            [expr {$sv + $weight * $v}] [expr {$square + $weight * ($u * $u + $v * $v)}]]
    }
    return $sums
}

# for each capacitor, weighted by drawn units: the centroid from the array centre (dx, dy in
# pitches, x, y in um), the mean square distance from the centre (um2) and its root (um)
proc tiler::figures {placement} {
    set geometry [dict get $placement geometry]
    set centre [tiler::centre $geometry [expr {[dict get $placement columns] + 2}] [expr {[dict get $placement rows] + 2}]]
    set figures {}
    dict for {name entry} [tiler::moments [dict get $placement group] $geometry $centre [dict get $placement sites]] {
        lassign $entry count total su sv square
        set x [expr {$su / $total}]
        set y [expr {$sv / $total}]
        dict set figures $name [dict create units $count drawn $total x $x y $y \
            dx [expr {$x / [dict get $geometry pitch_x]}] dy [expr {$y / [dict get $geometry pitch_y]}] \
            square [expr {$square / $total}] rms [expr {sqrt($square / $total)}]]
    }
    return $figures
}

# the capacitor of fewest drawn units, the first in table order on a tie
proc tiler::reference {figures} {
    set reference ""
    dict for {name entry} $figures {
        if {$reference eq "" || [dict get $entry drawn] < [dict get $figures $reference drawn] - 1e-12} {
            set reference $name
        }
    }
    return $reference
}

# error of every capacitor's ratio to the reference, in ppm, when each unit is scaled by
# 1 + g x, 1 + g y or 1 + k r^2 at its own centre
proc tiler::ratio_errors {figures reference} {
    variable gradient
    variable bowl
    set errors {}
    dict for {name entry} $figures {
        foreach {kind key scale} [list x x $gradient y y $gradient bowl square $bowl] {
            set ratio [expr {(1.0 + $scale * [dict get $entry $key]) / (1.0 + $scale * [dict get $figures $reference $key])}]
            dict set errors $name $kind [expr {1e6 * ($ratio - 1.0)}]
        }
    }
    return $errors
}

# one letter a capacitor in table order, capital for whole units and small for trimmed ones
proc tiler::letters {group} {
    set letters {}
    set index 0
    foreach name [dict keys [dict get $group capacitors]] {
        dict set letters $name [string index ABCDE $index]
        incr index
    }
    return $letters
}

proc tiler::map_text {placement} {
    set letters [tiler::letters [dict get $placement group]]
    set lines {}
    for {set j [expr {[dict get $placement rows] + 1}]} {$j >= 0} {incr j -1} {
        set line {}
        for {set i 0} {$i < [dict get $placement columns] + 2} {incr i} {
            lassign [dict get $placement sites [list $i $j]] name kind
            switch -- $kind {
                dummy {lappend line .}
                trim {lappend line [string tolower [dict get $letters $name]]}
                default {lappend line [dict get $letters $name]}
            }
        }
        lappend lines [join $line " "]
    }
    return [join $lines \n]
}

# three decimals, with no sign on a figure that rounds to zero
proc tiler::fixed {value} {
    set text [format %.3f $value]
    if {$text == 0} {
        return 0.000
    }
    return $text
}

proc tiler::report {name placement} {
    variable gradient
    variable bowl
    set group [dict get $placement group]
    set geometry [dict get $placement geometry]
    set letters [tiler::letters $group]
    set placed [tiler::figures $placement]
    set reference [tiler::reference $placed]
    set lines {}
    lappend lines "$name: group [dict get $group group] of [dict get $group path]"
    lappend lines [format "%d x %d active sites in a ring of dummies, pitch %.3f um across and %.3f um up (mean of a row pair)" \
        [dict get $placement columns] [dict get $placement rows] [dict get $geometry pitch_x] [dict get $geometry pitch_y]]
    foreach {title shown} [list "common centroid" $placement "row by row" [tiler::place_rows $placement]] {
        set figures [tiler::figures $shown]
        set errors [tiler::ratio_errors $figures $reference]
        lappend lines "" $title
        lappend lines [format "%-10s %-6s %5s %7s %8s %8s %9s %9s %9s %9s" capacitor letter units trimmed dx dy rms_um x_ppm y_ppm bowl_ppm]
        dict for {capacitor entry} [dict get $group capacitors] {
            set a [dict get $figures $capacitor]
            set e [dict get $errors $capacitor]
            set values [lmap value [list [dict get $a dx] [dict get $a dy] [dict get $a rms] [dict get $e x] [dict get $e y] [dict get $e bowl]] {
                tiler::fixed $value
            }]
            lappend lines [format "%-10s %-6s %5d %7s %8s %8s %9s %9s %9s %9s" $capacitor \
                [dict get $letters $capacitor] [dict get $a units] [expr {[dict get $entry trim] eq "" ? "no" : "yes"}] {*}$values]
        }
    }
    lappend lines ""
    lappend lines "dx, dy: centroid from the array centre in pitches; rms_um: root-mean-square distance of the units from the centre;"
    lappend lines "both weighted by drawn units, a trimmed unit by its fraction"
    lappend lines [format "x_ppm, y_ppm, bowl_ppm: error of the ratio to %s, the smallest capacitor, with each unit scaled by 1 + g x, 1 + g y or 1 + k r^2 at its centre, g = %g per um (%g %% per mm) and k = %g per um2 (%g %% at 1 mm)" \
        $reference $gradient [expr {$gradient * 1e5}] $bowl [expr {$bowl * 1e8}]]
    lappend lines ""
    lappend lines "map, top row first; capitals are whole units, small letters trimmed units, dots dummies"
    lappend lines [tiler::map_text $placement]
    return [join $lines \n]
}

# a rectangle given in the frame of a lower-row site, moved to site i j; upper rows are the
# lower row turned by 180 degrees about the cap's centre
proc tiler::site_rect {geometry i j a0 b0 a1 b1} {
    set x [tiler::site_x $geometry $i]
    set y [tiler::site_y $geometry $j]
    if {$j % 2 == 0} {
        return [list [expr {$x + $a0}] [expr {$y + $b0}] [expr {$x + $a1}] [expr {$y + $b1}]]
    }
    set w [dict get $geometry w]
    set l [dict get $geometry l]
    return [list [expr {$x + $w - $a1}] [expr {$y + $l - $b1}] [expr {$x + $w - $a0}] [expr {$y + $l - $b0}]]
}

# lower edge of a bottom track, in the lower-row frame
proc tiler::bottom_slot {slot} {
    variable bottom_first
    variable bottom_pitch
    return [expr {$bottom_first + $slot * $bottom_pitch}]
}

# lower edge of a top track in the gap of pair
proc tiler::top_slot {geometry pair slot} {
    variable track_clearance
    variable top_width
    variable top_space
    return [expr {$pair * [dict get $geometry pair] + [dict get $geometry l] + $track_clearance + $slot * ($top_width + $top_space)}]
}

proc tiler::snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# trimmed cap centred on its site, on the grid
proc tiler::trim_corner {geometry trim} {
    set a [tiler::snap [expr {([dict get $geometry w] - [dict get $trim w]) / 2.0}]]
    set b [tiler::snap [expr {([dict get $geometry l] - [dict get $trim l]) / 2.0}]]
    return [list $a $b]
}

proc tiler::port_name {capacitor plate} {
    return "[string tolower $capacitor]_$plate"
}

# everything that draws an array, as a list of
#   use CELL ORIENTATION X Y    a subcell, its bounding box's lower left corner at X Y
#   rect LAYER X0 Y0 X1 Y1
#   pin NAME LAYER X0 Y0 X1 Y1  a port, in the order of the netlist
#   ring X0 Y0 X1 Y1            the guard ring around the box, its port vss
# cells are mim_unit, mim_dummy_top and one NAME_cNN_trim for each trimmed capacitor
proc tiler::shapes {name placement} {
    variable ring_margin
    variable ring_segment
    variable ring_width
    variable bottom_height
    variable top_width
    set group [dict get $placement group]
    set geometry [dict get $placement geometry]
    set w [dict get $geometry w]
    set l [dict get $geometry l]
    set names [dict keys [dict get $group capacitors]]
    set count [llength $names]
    set total_columns [expr {[dict get $placement columns] + 2}]
    set total_rows [expr {[dict get $placement rows] + 2}]
    set items {}

    # bottom and top vias of every site, collected by track
    set bottom_vias {}
    set top_vias {}
    dict for {site unit} [dict get $placement sites] {
        lassign $site i j
        lassign $unit capacitor kind
        set x [tiler::site_x $geometry $i]
        set y [tiler::site_y $geometry $j]
        set lower [expr {$j % 2 == 0}]
        switch -- $kind {
            whole {
                lappend items [list use mim_unit 0 [expr {$x - 0.2}] [expr {$y - 0.2}]]
            }
            trim {
                set trim [dict get $group capacitors $capacitor trim]
                lassign [tiler::trim_corner $geometry $trim] a b
                lappend items [list use ${name}_[string tolower $capacitor]_trim 0 [expr {$x + $a - 0.2}] [expr {$y + $b - 0.2}]]
                # the bottom plate keeps the whole unit's outline, so the site's vias and its
                # neighbours' spacing are those of a whole unit
                lappend items [list rect m3 {*}[tiler::site_rect $geometry $i $j -0.2 -0.2 [expr {$w + 0.2}] [expr {$l + 0.2}]]]
            }
            dummy {
                if {$lower} {
                    lappend items [list use mim_dummy_top 0 [expr {$x - 0.2}] [expr {$y - 0.2}]]
                } else {
                    lappend items [list use mim_dummy_top v [expr {$x - 0.2}] [expr {$y - 0.9}]]
                }
            }
        }

        # bottom plate down to its track under the row
        set slot [expr {$kind eq "dummy" ? $count : [lsearch -exact $names $capacitor]}]
        set track [tiler::bottom_slot $slot]
        foreach {layer a0 b0 a1 b1} [list \
                m3 [expr {$w - 1.8}] -0.45 [expr {$w - 1.32}] 0.0 \
                via2 [expr {$w - 1.7}] -0.40 [expr {$w - 1.42}] -0.12 \
                m2 [expr {$w - 1.785}] -0.485 [expr {$w - 0.7}] -0.035 \
                via1 [expr {$w - 1.1}] -0.39 [expr {$w - 0.84}] -0.13 \
                m1 [expr {$w - 1.16}] -0.45 [expr {$w - 0.78}] [expr {$track + 0.41}] \
                via1 [expr {$w - 1.1}] [expr {$track + 0.09}] [expr {$w - 0.84}] [expr {$track + 0.35}]] {
            lappend items [list rect $layer {*}[tiler::site_rect $geometry $i $j $a0 $b0 $a1 $b1]]
        }
        lassign [tiler::site_rect $geometry $i $j 0 $track 0 [expr {$track + $bottom_height}]] - track_y0 - track_y1
        lassign [tiler::site_rect $geometry $i $j [expr {$w - 1.1}] 0 [expr {$w - 0.84}] 0] via_x0 - via_x1
        dict lappend bottom_vias [list $slot $track_y0 $track_y1] [list $via_x0 $via_x1]

        if {$kind eq "dummy"} {
            continue
        }

        # top plate out to its track in the gap of the pair
        set slot [lsearch -exact $names $capacitor]
        set top [tiler::top_slot $geometry [expr {$j / 2}] $slot]
        set via_y0 [expr {$top + 0.21}]
        set via_y1 [expr {$top + 1.39}]
        if {$kind eq "trim"} {
            set trim_w [dict get $trim w]
            set trim_l [dict get $trim l]
        }
        if {$lower} {
            set x0 [expr {$x + 0.5}]
            set x1 [expr {$x + 1.7}]
            if {$kind eq "trim"} {
                set start [expr {$y + $b + $trim_l - 0.6}]
                lappend items [list rect m4 $x0 $start [expr {$x + $a + $trim_w - 0.12}] [expr {$y + $b + $trim_l - 0.12}]]
            } else {
                set start [expr {$y + $l - 0.4}]
            }
            lappend items [list rect m4 $x0 $start $x1 $via_y1]
        } else {
            set x0 [expr {$x + $w - 1.7}]
            set x1 [expr {$x + $w - 0.5}]
            if {$kind eq "trim"} {
                set start [expr {$y + $b + 0.6}]
                lappend items [list rect m4 [expr {$x + $a + 0.12}] [expr {$y + $b + 0.12}] $x1 $start]
            } else {
                set start [expr {$y + 0.4}]
            }
            lappend items [list rect m4 $x0 $via_y0 $x1 $start]
        }
        lappend items [list rect via4 [expr {$x0 + 0.01}] $via_y0 [expr {$x1 - 0.01}] $via_y1]
        dict lappend top_vias [list $slot $top] [list [expr {$x0 + 0.01}] [expr {$x1 - 0.01}]]
    }

    # guard ring box, centred on the array and whole segments long
    set left -0.2
    set right [expr {[tiler::site_x $geometry [expr {$total_columns - 1}]] + $w + 0.2}]
    set bottom -0.485
    set top_edge [expr {[tiler::site_y $geometry [expr {$total_rows - 1}]] + $l + 0.485}]
    set box {}
    foreach {low high} [list $left $right $bottom $top_edge] {
        set needed [expr {$high - $low + 2 * $ring_margin}]
        set length [expr {ceil($needed / $ring_segment - 1e-9) * $ring_segment}]
        set low [tiler::snap [expr {$low - $ring_margin - ($length - $needed) / 2.0}]]
        lappend box $low [tiler::snap [expr {$low + $length}]]
    }
    lassign $box ring_x0 ring_x1 ring_y0 ring_y1

    # collectors outside the ring, bottoms on metal3 at the left and tops on metal4 at the right
    set collector_y0 [expr {$ring_y0 - $ring_width}]
    set collector_y1 [expr {$ring_y1 + $ring_width}]
    set pins {}
    set index 0
    foreach capacitor $names {
        set bottom_x0 [expr {$ring_x0 - $ring_width - 1.6 - $index * 1.2}]
        set top_x0 [expr {$ring_x1 + $ring_width + 1.0 + $index * 1.6}]
        dict set pins $capacitor [list \
            [list [tiler::port_name $capacitor top] m4 $top_x0 $collector_y0 [expr {$top_x0 + 1.2}] $collector_y1] \
            [list [tiler::port_name $capacitor bottom] m3 $bottom_x0 $collector_y0 [expr {$bottom_x0 + 0.6}] $collector_y1]]
        dict set collector_x $capacitor [list $bottom_x0 $top_x0]
        incr index
    }

    # bottom tracks run from their last via to their collector, or for vss to a via on the ring
    dict for {key vias} $bottom_vias {
        lassign $key slot y0 y1
        set far [tcl::mathfunc::max {*}[lmap via $vias {lindex $via 1}]]
        if {$slot == $count} {
            set near [expr {$ring_x0 - 0.44}]
            lappend items [list rect via1 [expr {$ring_x0 - 0.38}] [expr {$y0 + 0.09}] [expr {$ring_x0 - 0.12}] [expr {$y0 + 0.35}]]
        } else {
            set near [lindex [dict get $collector_x [lindex $names $slot]] 0]
            lappend items [list rect via2 [expr {$near + 0.16}] [expr {$y0 + 0.08}] [expr {$near + 0.44}] [expr {$y0 + 0.36}]]
        }
        lappend items [list rect m2 $near $y0 [expr {$far + 0.06}] $y1]
    }
    dict for {key vias} $top_vias {
        lassign $key slot y0
        set near [tcl::mathfunc::min {*}[lmap via $vias {lindex $via 0}]]
        set far [lindex [dict get $collector_x [lindex $names $slot]] 1]
        lappend items [list rect via4 [expr {$far + 0.01}] [expr {$y0 + 0.21}] [expr {$far + 1.19}] [expr {$y0 + 1.39}]]
        lappend items [list rect m5 [expr {$near - 0.21}] $y0 [expr {$far + 1.31}] [expr {$y0 + $top_width}]]
    }

    foreach capacitor $names {
        foreach pin [dict get $pins $capacitor] {
            lappend items [list pin {*}$pin]
        }
    }
    lappend items [list ring $ring_x0 $ring_y0 $ring_x1 $ring_y1]
    return $items
}
