package require json
package require json::write

namespace eval ::diotile::sizing {
    variable peak_frequency_pct 2.0
}

# a sizing result read back, with the fields that quantisation needs checked
proc ::diotile::sizing::read_sizing {path} {
    variable groups
    if {![file isfile $path] || [catch {open $path} channel]} {
        error "$path: no such sizing result"
    }
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} result] || [catch {dict size $result}]} {
        error "$path: not a sizing result (the JSON cannot be read)"
    }
    foreach key {generator filter forms} {
        if {![dict exists $result $key]} {
            error "$path: not a sizing result (no $key)"
        }
    }
    if {[dict get $result generator] ne "sizing/size"} {
        error "$path: not a sizing result (written by '[dict get $result generator]')"
    }
    set filter [dict get $result filter]
    foreach key {name fs_hz poles} {
        if {[catch {dict get $filter $key} value] || $value eq ""} {
            error "$path: filter.$key is missing"
        }
    }
    foreach pole [dict get $filter poles] {
        if {[catch {dict get $pole radius} radius] || ![string is double -strict $radius] || $radius <= 0 || $radius >= 1} {
            error "$path: a pole of filter.poles has no radius between 0 and 1"
        }
    }
    foreach form {A B} {
        if {[catch {dict get $result forms $form best sections} sections] || [llength $sections] == 0} {
            error "$path: forms.$form.best.sections is missing"
        }
        set index 0
        foreach section $sections {
            set where "forms.$form.best.sections\[$index\]"
            foreach key {kind zero pole position capacitors targets} {
                if {[catch {dict get $section $key}]} {
                    error "$path: $where.$key is missing"
                }
            }
            if {[dict get $section position] != $index + 1} {
                error "$path: $where.position is [dict get $section position], not [expr {$index + 1}] in cascade order"
            }
            set kind [dict get $section kind]
            if {![dict exists $groups $kind]} {
                error "$path: $where.kind '$kind' is neither biquad nor first_order"
            }
            foreach {group names} [dict get $groups $kind] {
                foreach name $names {
                    if {[catch {dict get $section capacitors $name} value]
                        || ![string is double -strict $value] || $value != $value || $value < 0 || $value == Inf} {
                        error "$path: $where.capacitors.$name is missing or not a number of at least 0"
                    }
                }
            }
            incr index
        }
    }
    return $result
}

proc ::diotile::sizing::json_list {values} {
    return [json::write array {*}[lmap value $values {json::write string $value}]]
}

# a dict of numbers, or null for an empty one
proc ::diotile::sizing::json_or_null {values} {
    if {$values eq ""} {
        return null
    }
    set pairs {}
    dict for {name value} $values {
        if {[string is double -strict $value]} {
            lappend pairs $name [json_number $value]
        } else {
            lappend pairs $name [json::write string $value]
        }
    }
    return [json::write object {*}$pairs]
}

proc ::diotile::sizing::json_shift {figures} {
    set pairs {}
    dict for {name value} $figures {
        lappend pairs $name [expr {$value eq "null" ? "null" : [json_number $value]}]
    }
    return [json::write object {*}$pairs]
}

proc ::diotile::sizing::json_quantised_section {section} {
    variable cap_corners
    set groups {}
    dict for {group figures} [dict get $section groups] {
        set least [dict get $figures least_m]
        lassign [dict get $figures smallest] smallest_name smallest_units
        set trimmed [dict get $figures trimmed]
        if {$trimmed eq ""} {
            set trimmed_json null
        } else {
            set trimmed_json [json::write object capacitor [json::write string [lindex $trimmed 0]] \
                whole [lindex $trimmed 1]]
        }
        lappend groups $group [json::write object \
            capacitors [json_list [dict get $figures capacitors]] \
            m [dict get $figures m] \
            set_by [json_list [dict get $figures set_by]] \
            least_m [json::write object \
                smallest [dict get $least smallest] \
                trimmed [dict get $least trimmed] \
                noise [dict get $least noise]] \
            smallest [json::write object capacitor [json::write string $smallest_name] units [json_number $smallest_units]] \
            least_whole_with_trim $trimmed_json \
            units [dict get $figures units]]
    }
    set capacitors {}
    dict for {name item} [dict get $section capacitors] {
        set drawn {}
        foreach corner $cap_corners {
            lappend drawn $corner [json_numbers [dict get $item drawn $corner]]
        }
        lappend capacitors $name [json::write object \
            group [dict get $item group] \
            normalised [json_number [dict get $item normalised]] \
            units [json_number [dict get $item units]] \
            whole [dict get $item whole] \
            trim [json_or_null [dict get $item trim]] \
            rounding [json_or_null [dict get $item rounding]] \
            drawn [json::write object {*}$drawn]]
    }
    variable held_output
    set noise {}
    dict for {output figures} [dict get $section noise] {
        set shares {}
        dict for {name power} [dict get $figures shares] {
            lappend shares $name [json_number [expr {1e6 * sqrt($power)}]]
        }
        lappend noise $output [json::write object \
            rms_uv [json_number [dict get $figures rms_uv]] \
            dynamic_range_db [json_number [dict get $figures dynamic_range_db]] \
            shares_uv [json::write object {*}$shares] \
            sets_multiplier [expr {$output eq [dict get $held_output [dict get $section kind]] ? "true" : "false"}]]
    }
    set networks {}
    dict for {opamp network} [dict get $section networks] {
        set by_phase {}
        foreach phase {phi1 phi2} {
            set figures [dict get $network $phase]
            lappend by_phase $phase [json::write object \
                role [json::write string [dict get $figures role]] \
                feedback_factor [json_number [dict get $figures feedback_factor]] \
                load [json_numbers [dict get $figures load]] \
                load_ff [json_number [dict get $figures load_ff]]]
        }
        lappend networks $opamp [json::write object output [json::write string [dict get $network output]] {*}$by_phase]
    }
    set next [dict get $section next_section]
    if {$next eq ""} {
        set next_json null
    } else {
        set next_json [json::write object position [dict get $next position] \
            zero [json::write string [dict get $next zero]] pole [json::write string [dict get $next pole]] \
            kind [json::write string [dict get $next kind]] multipliers [json::write object {*}[dict get $next multipliers]] \
            input_ff [json_numbers [dict get $next input_ff]]]
    }
    set response [dict get $section response]
    set by_corner {}
    foreach kind {drawn rounded} {
        set corners {}
        foreach corner $cap_corners {
            set figures {}
            dict for {name shift} [dict get $response $kind $corner] {
                lappend figures $name [json_shift $shift]
            }
            lappend corners $corner [json::write object {*}$figures]
        }
        lappend by_corner $kind [json::write object {*}$corners]
    }
    return [json::write object \
        position [dict get $section position] \
        kind [json::write string [dict get $section kind]] \
        zero [json::write string [dict get $section zero]] \
        pole [json::write string [dict get $section pole]] \
        multipliers [json::write object {*}[dict get $section multipliers]] \
        groups [json::write object {*}$groups] \
        capacitors [json::write object {*}$capacitors] \
        noise [json::write object {*}$noise] \
        response [json::write object design [json_numbers [dict get $response design]] {*}$by_corner] \
        targets [json_numbers [dict get $section targets]] \
        design_targets [json_numbers [dict get $section design_targets]] \
        networks [json::write object {*}$networks] \
        next_section $next_json \
        area [json_numbers [dict get $section area]]]
}

# unit, kit model and rules, shared by the whole result and the table of one section
proc ::diotile::sizing::json_basis {model unit_w unit_l} {
    variable quantise_rules
    variable cap_corners
    variable grid_um
    variable least_side_um
    set unit {}
    foreach corner $cap_corners {
        lappend unit ${corner}_ff [json_number [expr {1e15 * [mim_capacitance $model $corner $unit_w $unit_l]}]]
    }
    set corners {}
    dict for {corner parameters} [dict get $model corners] {
        lappend corners $corner [json_numbers $parameters]
    }
    return [list \
        unit [json::write object cell [json::write string mim_unit] w_um [json_number $unit_w] l_um [json_number $unit_l] {*}$unit] \
        model [json::write object device [json::write string [dict get $model device]] \
            corners [json::write object {*}$corners]] \
        rules [json::write object {*}[concat {*}[lmap {name value} $quantise_rules {list $name [json_number $value]}]] \
            grid_um [json_number $grid_um] least_side_um [json_number $least_side_um]]]
}

# the text of one quantised section
proc ::diotile::sizing::report_section {form section} {
    variable cap_corners
    variable quantise_rules
    variable peak_frequency_pct
    variable held_output
    set lines {}
    set kind [dict get $section kind]
    lappend lines [format "Form %s, section %d, %s/%s (%s)" $form [dict get $section position] \
        [dict get $section zero] [dict get $section pole] [string map {_ -} $kind]]
    set multipliers [dict get $section multipliers]
    dict for {group figures} [dict get $section groups] {
        set least [dict get $figures least_m]
        set reasons [lmap reason [dict get $figures set_by] {
            dict get {smallest "the smallest capacitor" trimmed "the trimmed units" noise "kT/C"} $reason
        }]
        lappend lines [format "  group %s (%s): m = %d, set by %s" $group [join [dict get $figures capacitors]] \
            [dict get $figures m] [join $reasons " and "]]
        lassign [dict get $figures smallest] name units
        lappend lines [format "    smallest capacitor %s at %.3f units; at least %d units needs m >= %d" \
            $name $units [dict get $quantise_rules least_units] [dict get $least smallest]]
        set trimmed [dict get $figures trimmed]
        if {$trimmed eq ""} {
            lappend lines [format "    no capacitor carries a trimmed unit; at least %d whole units under a trimmed one needs m >= %d" \
                [dict get $quantise_rules least_whole_with_trim] [dict get $least trimmed]]
        } else {
            lappend lines [format "    fewest whole units under a trimmed unit: %d in %s; at least %d needs m >= %d" \
                [lindex $trimmed 1] [lindex $trimmed 0] [dict get $quantise_rules least_whole_with_trim] [dict get $least trimmed]]
        }
        set others [lmap {other m} $multipliers {
            if {$other eq $group} continue
            format "group %s at m = %d" $other $m
        }]
        lappend lines [format "    kT/C at %.0f dB at %s: m >= %d%s" [dict get $quantise_rules dynamic_range_db] \
            [dict get $held_output $kind] [dict get $least noise] [expr {$others eq "" ? "" : ", with [join $others {, }]"}]]
    }

    lappend lines [format "  %-4s %5s %10s %10s %7s %-15s %10s %10s  %s" capacitor group normalised units whole "trimmed unit" \
        "units typ" "fF typ" rounding]
    dict for {name item} [dict get $section capacitors] {
        set trim [dict get $item trim]
        set trim_text [expr {$trim eq "" ? "-" : [format "%s x %s" [dict get $trim w_um] [dict get $trim l_um]]}]
        set rounding [dict get $item rounding]
        if {$rounding eq ""} {
            set rounding_text ""
        } else {
            set rounding_text [format "fraction %.4f %s, error %+.4f units" [dict get $rounding fraction] \
                [dict get {dropped dropped smallest "drawn at the smallest trimmed unit" whole "drawn as a whole unit"} [dict get $rounding kind]] \
                [dict get $rounding error_units]]
        }
        lappend lines [format "  %-9s %5s %10.4f %10.4f %7d %-15s %10.4f %10.2f  %s" $name [dict get $item group] \
            [dict get $item normalised] [dict get $item units] [dict get $item whole] $trim_text \
            [dict get $item drawn typical units] [dict get $item drawn typical ff] $rounding_text]
    }

    set noise_text [lmap {output figures} [dict get $section noise] {
        format "%s %.1f uV rms, %.2f dB%s" $output [dict get $figures rms_uv] [dict get $figures dynamic_range_db] \
            [expr {$output eq [dict get $held_output $kind] ? "" : " (sets no multiplier)"}]
    }]
    lappend lines [format "  kT/C noise, drawn at typical: %s" [join $noise_text "; "]]

    set response [dict get $section response]
    lappend lines [format "  %-10s %11s   %-29s   %-29s" "" design "drawn: typical, high, low (%)" "plain rounding (%)"]
    foreach {name label} {pole_f "pole f/fs" pole_q "pole Q" zero_f "zero f/fs"} {
        if {![dict exists $response design $name]} {
            continue
        }
        set drawn [lmap corner $cap_corners {shift_text [dict get $response drawn $corner $name]}]
        lappend lines [format "  %-10s %11.6f   %-29s   %s" $label [dict get $response design $name] \
            [join $drawn ", "] [shift_text [dict get $response rounded typical $name]]]
    }
    set largest [largest_shift [lmap corner $cap_corners {list $corner [dict get $response drawn $corner pole_f shift_pct]}]]
    set rounded [dict get $response rounded typical pole_f shift_pct]
    lappend lines [format "  largest pole-frequency shift %+.4f%% (%s), %.0f times inside the %.0f%% of peak_frequency; plain rounding %+.4f%%" \
        [lindex $largest 1] [lindex $largest 0] [expr {$peak_frequency_pct / max(abs([lindex $largest 1]), 1e-12)}] \
        $peak_frequency_pct $rounded]
    set targets [lmap {output value} [dict get $section targets] {
        format "%s %.4f (normalised %.4f)" $output $value [dict get $section design_targets $output]
    }]
    lappend lines [format "  L-infinity targets from the section input, drawn at typical: %s" [join $targets ", "]]
    lappend lines {*}[report_networks $section]
    set area [dict get $section area]
    lappend lines [format "  %d units on %d sites with the dummy rings, about %.0f um2 at a pitch of %.1f um" \
        [dict get $area units] [dict get $area sites] [dict get $area estimate_um2] $::diotile::sizing::estimate_pitch_um]
    return $lines
}

proc ::diotile::sizing::shift_text {shift} {
    if {[dict get $shift shift_pct] eq "null"} {
        return [format "%+.2e abs" [dict get $shift shift_abs]]
    }
    return [format "%+.4f" [dict get $shift shift_pct]]
}

# each op-amp's feedback factor and output load in both phases, and what samples vout
proc ::diotile::sizing::report_networks {section} {
    set lines {}
    dict for {opamp network} [dict get $section networks] {
        foreach phase {phi1 phi2} {
            set figures [dict get $network $phase]
            set load [lmap {name ff} [dict get $figures load] {format "%s %.1f" [string map {next. "next "} $name] $ff}]
            lappend lines [format "  op-amp %s (%s), %s, %s: feedback factor %.4f, switched load %s" $opamp \
                [dict get $network output] $phase [dict get $figures role] [dict get $figures feedback_factor] \
                [expr {$load eq "" ? "none" : "[join $load {, }] fF, [format %.3f [expr {1e-3 * [dict get $figures load_ff]}]] pF in all"}]]
        }
    }
    set next [dict get $section next_section]
    if {$next eq ""} {
        lappend lines "  last section: vout carries no next section's load"
    } else {
        set inputs [lmap {name ff} [dict get $next input_ff] {format "%s %.1f fF" $name $ff}]
        lappend lines [format "  vout is sampled by section %d, %s/%s, with %s" [dict get $next position] \
            [dict get $next zero] [dict get $next pole] [join $inputs ", "]]
    }
    return $lines
}
