namespace eval ::diotile::sizing {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable name_pattern {^[A-Za-z][A-Za-z0-9_]*$}
    variable most_biquads 5
    # a finer grid than this is refused, not built
    variable most_intervals 1048576
}

proc ::diotile::sizing::names_of {items} {
    return [lmap item $items {dict get $item name}]
}

proc ::diotile::sizing::number {path line_number what text} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        error "$path:$line_number: $what '$text' is not a number"
    }
    return [expr {double($text)}]
}

# a filter description: fs, zeros, poles, the first-order pair and the paper's minima
proc ::diotile::sizing::read_description {path} {
    variable name_pattern
    variable most_biquads
    variable most_intervals
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    set fs ""
    set zeros {}
    set poles {}
    set first {}
    set reference {}
    set listed {}
    set names {}
    set line_number 0
    foreach line $lines {
        incr line_number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $text]
        set where "$path:$line_number"
        switch -- [lindex $fields 0] {
            fs {
                if {[llength $fields] != 2} {
                    error "$where: unreadable line '$text' (fs VALUE)"
                }
                if {$fs ne ""} {
                    error "$where: fs is given twice"
                }
                set fs [number $path $line_number fs [lindex $fields 1]]
                if {$fs <= 0} {
                    error "$where: fs [lindex $fields 1] must be positive"
                }
            }
            zero {
                if {[llength $fields] != 3} {
                    error "$where: unreadable line '$text' (zero NAME ANGLE)"
                }
                lassign $fields - name angle_text
                set angle [number $path $line_number "angle of $name" $angle_text]
                if {$angle < 0 || $angle > 180} {
                    error "$where: zero $name angle $angle_text lies outside 0 to 180 degrees"
                }
                lappend zeros [dict create name $name angle $angle line $line_number]
            }
            pole {
                if {[llength $fields] != 4} {
                    error "$where: unreadable line '$text' (pole NAME RADIUS ANGLE)"
                }
                lassign $fields - name radius_text angle_text
                set radius [number $path $line_number "radius of $name" $radius_text]
                set angle [number $path $line_number "angle of $name" $angle_text]
                if {$radius <= 0 || $radius >= 1} {
                    error "$where: pole $name radius $radius_text must lie between 0 and 1, both excluded"
                }
                if {[grid_intervals $radius] > $most_intervals} {
                    error "$where: pole $name radius $radius_text is too near 1, its peak needs more than $most_intervals grid intervals"
                }
                if {$angle < 0 || $angle > 180} {
                    error "$where: pole $name angle $angle_text lies outside 0 to 180 degrees"
                }
                lappend poles [dict create name $name radius $radius angle $angle line $line_number]
            }
            first {
                if {[llength $fields] != 3} {
                    error "$where: unreadable line '$text' (first ZERO POLE)"
                }
                if {$first ne ""} {
                    error "$where: a second first-order pair"
                }
                set first [list {*}[lrange $fields 1 2] $line_number]
            }
            reference {
                if {[llength $fields] != 3 || [lindex $fields 1] ni {A B}} {
                    error "$where: unreadable line '$text' (reference A|B TOTAL)"
                }
                set form [lindex $fields 1]
                if {[dict exists $reference $form]} {
                    error "$where: reference $form is given twice"
                }
                set total [number $path $line_number "reference $form" [lindex $fields 2]]
                if {$total <= 0} {
                    error "$where: reference $form must be positive"
                }
                dict set reference $form $total
            }
            assignment {
                if {[llength $fields] < 3 || [lindex $fields 1] ni {A B}} {
                    error "$where: unreadable line '$text' (assignment A|B ZERO/POLE ...)"
                }
                set form [lindex $fields 1]
                if {[dict exists $listed $form]} {
                    error "$where: an assignment for form $form is given twice"
                }
                dict set listed $form [list [lrange $fields 2 end] $line_number]
            }
            default {
                error "$where: unreadable line '$text'"
            }
        }
        if {[lindex $fields 0] in {zero pole}} {
            set name [lindex $fields 1]
            if {![regexp $name_pattern $name]} {
                error "$where: '$name' is no name (a letter, then letters, digits or _)"
            }
            if {[dict exists $names $name]} {
                error "$where: $name is already used on line [dict get $names $name]"
            }
            dict set names $name $line_number
        }
    }

    if {$fs eq ""} {
        error "$path: no fs line"
    }
    if {[llength $zeros] != [llength $poles]} {
        error "$path: [llength $zeros] zeros but [llength $poles] poles; each zero pair needs a pole pair"
    }

    # the first-order pair, and the biquads
    set first_order {}
    set biquad_zeros $zeros
    set biquad_poles $poles
    if {$first ne ""} {
        lassign $first zero_name pole_name line_number
        set where "$path:$line_number"
        set zero_index [lsearch -exact [names_of $zeros] $zero_name]
        set pole_index [lsearch -exact [names_of $poles] $pole_name]
        if {$zero_index < 0} {
            error "$where: first-order zero $zero_name is not listed"
        }
        if {$pole_index < 0} {
            error "$where: first-order pole $pole_name is not listed"
        }
        set zero [lindex $zeros $zero_index]
        set pole [lindex $poles $pole_index]
        if {[dict get $zero angle] != 0 && [dict get $zero angle] != 180} {
            error "$where: first-order zero $zero_name must lie at 0 or 180 degrees, not [dict get $zero angle]"
        }
        if {[dict get $pole angle] != 0 && [dict get $pole angle] != 180} {
            error "$where: first-order pole $pole_name must lie at 0 or 180 degrees, not [dict get $pole angle]"
        }
        set first_order [dict create zero $zero pole $pole]
        set biquad_zeros [lreplace $zeros $zero_index $zero_index]
        set biquad_poles [lreplace $poles $pole_index $pole_index]
    }
    set count [llength $biquad_zeros]
    if {$count < 2} {
        error "$path: $count biquads; the pairing rules need at least 2"
    }
    if {$count > $most_biquads} {
        error "$path: $count biquads; the exhaustive search is limited to $most_biquads"
    }

    set description [dict create path $path name [file rootname [file tail $path]] fs $fs \
        zeros $zeros poles $poles first_order $first_order \
        biquad_zeros $biquad_zeros biquad_poles $biquad_poles reference $reference listed {}]
    dict for {form item} $listed {
        lassign $item sections line_number
        dict set description listed $form [read_assignment $description "$path:$line_number" $sections]
    }
    return $description
}

# an assignment written as ZERO/POLE names in cascade order
proc ::diotile::sizing::read_assignment {description where sections} {
    set zeros [names_of [dict get $description biquad_zeros]]
    set poles [names_of [dict get $description biquad_poles]]
    set first [dict get $description first_order]
    set first_name ""
    if {$first ne ""} {
        set first_name [dict get $first zero name]/[dict get $first pole name]
    }
    set assignment {}
    set used {}
    foreach section $sections {
        if {![regexp {^([^/]+)/([^/]+)$} $section -> zero pole]} {
            error "$where: '$section' is no ZERO/POLE pair"
        }
        foreach name [list $zero $pole] {
            if {$name in $used} {
                error "$where: $name is used twice"
            }
            lappend used $name
        }
        if {$section eq $first_name} {
            lappend assignment first
            continue
        }
        set zero_index [lsearch -exact $zeros $zero]
        set pole_index [lsearch -exact $poles $pole]
        if {$zero_index < 0 || $pole_index < 0} {
            error "$where: $section is not a pair of a biquad zero and a biquad pole"
        }
        lappend assignment [list $zero_index $pole_index]
    }
    set wanted [expr {[llength $zeros] + ($first ne "" ? 1 : 0)}]
    if {[llength $assignment] != $wanted} {
        error "$where: [llength $assignment] sections, but the filter has $wanted"
    }
    return $assignment
}
