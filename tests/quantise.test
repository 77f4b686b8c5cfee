package require tcltest
namespace import ::tcltest::*
package require json

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root sizing]
package require diotile::sizing
set cases [file join $root tests cases]
set size [file join $root sizing size]
set quantise [file join $root sizing quantise]
set scratch [file join $root build test quantise]
file delete -force $scratch
file mkdir $scratch

set model [::diotile::sizing::read_mim_model $env(PDK_ROOT)]
set unit [::diotile::sizing::mim_capacitance $model typical 5.0 5.0]
::diotile::sizing::make_grid 8193

proc run_quantise {args} {
    set status [catch {exec tclsh $::quantise {*}$args 2>@1} output options]
    if {$status} {
        regsub {\nchild process exited abnormally$} $output "" output
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    return [list 0 $output]
}

proc read_json {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [json::json2dict $text]
}

proc relative {a b} {
    return [expr {abs($a - $b) / abs($b)}]
}

# a copy of the kit's continuous capacitor models with one line replaced
proc broken_kit {name file pattern replacement} {
    set source [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set kit [file join $::scratch $name]
    set target [file join $kit sky130A libs.tech combined continuous]
    file mkdir $target
    foreach part {models_capacitors parameters_cap_nom parameters_cap_high parameters_cap_low} {
        file copy -force [file join $source $part.spice] $target
    }
    set channel [open [file join $target $file]]
    set text [read $channel]
    close $channel
    set channel [open [file join $target $file] w]
    puts -nonewline $channel [regsub -line $pattern $text $replacement]
    close $channel
    return $kit
}

# the kit's model: Ca (w + dw) (l + dw) with Ca 2e-15 F/um2 and dw 0.15 um at typical,
# 2.23e-15 and 0.245 um high, 1.78e-15 and 0.055 um low, so a 5 um unit is
# 2e-15 x 5.15^2 = 53.045 fF, 2.23e-15 x 5.245^2 = 61.3474 fF and 1.78e-15 x 5.055^2 = 45.4844 fF
test quantise-unit-hand {the unit's capacitance at each cap corner against the hand figures} -body {
    lmap {corner hand} {typical 53.045 high 61.34735575 low 45.4843845} {
        expr {[relative [expr {1e15 * [::diotile::sizing::mim_capacitance $model $corner 5.0 5.0]}] $hand] < 1e-9}
    }
} -result {1 1 1}

test quantise-unit-ngspice {ngspice with the kit's corner libraries gives the tool's capacitances} -body {
    set folder [file join $scratch mim_c]
    file mkdir $folder
    file copy -force [file join $root benches mim_c.sp] $folder
    set result {}
    foreach {corner library} {typical tt high hh low ll} {
        set channel [open [file join $folder models.spice] w]
        puts $channel ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $library"
        close $channel
        set simulated [exec sh -c "cd [list $folder] && ngspice -b mim_c.sp 2>&1"]
        foreach {name w} {unit_ff 5.0 trim_ff 2.305 least_ff 1.0} {
            if {![regexp -line "^$name = (\\S+)" $simulated -> value]} {
                error "no $name in the ngspice log at $library"
            }
            set tool [expr {1e15 * [::diotile::sizing::mim_capacitance $model $corner $w $w]}]
            lappend result [expr {[relative $value $tool] < 1e-5}]
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1 1}

test quantise-kit-formula {a kit whose MIM formula differs stops the tool with the file named} -body {
    set kit [broken_kit formula models_capacitors.spice {^\+ carea = \{sw_cap_mim_ca\*wc\*lc\*} "+ carea = \{2*sw_cap_mim_ca*wc*lc*"]
    ::diotile::sizing::read_mim_model $kit
} -returnCodes error -match glob -result {*models_capacitors.spice no longer holds "carea = *}

test quantise-kit-parameter {a cap corner without sw_cap_mim_dw stops the tool} -body {
    set kit [broken_kit parameter parameters_cap_high.spice {^\.param sw_cap_mim_dw.*$} {* removed}]
    ::diotile::sizing::read_mim_model $kit
} -returnCodes error -match glob -result {*parameters_cap_high.spice holds 0 values of sw_cap_mim_dw, not one}

test quantise-kit-garbled {a parameter that is not base+corner_factor*delta stops the tool} -body {
    set kit [broken_kit garbled parameters_cap_low.spice {^\.param sw_cap_mim_ca = \{[^\}]*\}} {.param sw_cap_mim_ca = {2e-15*corner_factor}}]
    ::diotile::sizing::read_mim_model $kit
} -returnCodes error -match glob -result {*parameters_cap_low.spice: sw_cap_mim_ca '2e-15*corner_factor' is not of the form*}

test quantise-kit-missing {no PDK_ROOT stops the tool} -body {
    ::diotile::sizing::read_mim_model ""
} -returnCodes error -result {PDK_ROOT is not set, so the MIM model cannot be read}

# the smallest trimmed unit is 1 x 1 um: 2e-15 x 1.15^2 = 2.645 fF, 0.049863 of a unit
set smallest [expr {2.645e-15 / $unit}]

test quantise-trim-under {a fraction just under the smallest trimmed unit is drawn at 1 um and reported} -body {
    set drawn [::diotile::sizing::draw_capacitor $model 5.0 5.0 [expr {7 + $smallest - 0.0005}]]
    list [dict get $drawn whole] [dict get $drawn trim w_um] [dict get $drawn trim l_um] \
        [dict get $drawn rounding kind] [format %.4f [dict get $drawn rounding error_units]]
} -result {7 1.000 1.000 smallest 0.0005}

test quantise-trim-over {a fraction just over the smallest trimmed unit is drawn without a report} -body {
    set drawn [::diotile::sizing::draw_capacitor $model 5.0 5.0 [expr {7 + $smallest + 0.0005}]]
    list [dict get $drawn whole] [dict get $drawn rounding] \
        [expr {abs([dict get $drawn trim units] - $smallest - 0.0005) < 0.0006}]
} -result {7 {} 1}

test quantise-trim-dropped {a fraction under half the smallest trimmed unit is dropped and reported} -body {
    set drawn [::diotile::sizing::draw_capacitor $model 5.0 5.0 7.02]
    list [dict get $drawn whole] [dict get $drawn trim] [dict get $drawn rounding kind] \
        [format %.4f [dict get $drawn rounding error_units]]
} -result {7 {} dropped -0.0200}

test quantise-trim-whole {a fraction whose plate rounds to a whole unit becomes one} -body {
    set drawn [::diotile::sizing::draw_capacitor $model 5.0 5.0 7.9995]
    list [dict get $drawn whole] [dict get $drawn trim] [dict get $drawn rounding kind]
} -result {8 {} whole}

test quantise-trim-square {a trimmed unit is square or one grid step from it, on the grid, at the wanted value} -body {
    set result {}
    foreach fraction {0.1 0.2276 0.5 0.75 0.98} {
        set drawn [::diotile::sizing::draw_capacitor $model 5.0 5.0 [expr {3 + $fraction}]]
        set w [dict get $drawn trim w_um]
        set l [dict get $drawn trim l_um]
        lappend result [expr {abs($l - $w) <= 0.0051 && abs(round($w / 0.005) * 0.005 - $w) < 1e-9
            && abs(round($l / 0.005) * 0.005 - $l) < 1e-9 && abs([dict get $drawn trim units] - $fraction) < 0.0005}]
    }
    set result
} -result {1 1 1 1 1}

test quantise-trim-exact {a whole number of units has no trimmed unit} -body {
    ::diotile::sizing::draw_capacitor $model 5.0 5.0 [expr {4 * 1.0}]
} -result {whole 4 trim {} rounding {}}

# a 5 x 10 um unit is 2e-15 x 5.15 x 10.15 = 104.545 fF; 0.8 of it is 83.636 fF, whose square
# side 6.317 um is wider than the unit's narrow 5 um, so the trimmed plate is 5 um wide and
# 83.636 / (2 x 5.15) - 0.15 = 7.970 um long, under the unit's long side of 10 um; with w the
# narrow side either way round
foreach {name w l} {tall 5.0 10.0 wide 10.0 5.0} {
    test quantise-trim-oblong-$name "a fraction of a $w x $l um unit is drawn as a trimmed unit under its long side" -body {
        set drawn [::diotile::sizing::draw_capacitor $model $w $l 3.8]
        list [dict get $drawn whole] [dict get $drawn trim w_um] [dict get $drawn trim l_um] \
            [format %.6f [dict get $drawn trim units]] [dict get $drawn rounding]
    } -result {3 5.000 7.970 0.800000 {}}

    # 0.9997 of the unit needs 9.997 um, which rounds to 9.995 on the grid; 0.9998 needs
    # 9.998 um, which rounds to the unit's own 10 um
    test quantise-trim-oblong-top-$name "on a $w x $l um unit, 3.9997 units keep a trimmed unit and 3.9998 become 4 whole" -body {
        set under [::diotile::sizing::draw_capacitor $model $w $l 3.9997]
        set over [::diotile::sizing::draw_capacitor $model $w $l 3.9998]
        list [dict get $under whole] [dict get $under trim l_um] [dict get $over whole] [dict get $over trim] \
            [dict get $over rounding kind]
    } -result {3 9.995 4 {} whole}
}

test quantise-rule-smallest {a group whose smallest capacitor would have 3.99 units at m = 4 takes m = 5} -body {
    list [::diotile::sizing::least_alone smallest {C0 1.3 C2 0.9975} {C0 C2} $model 5.0 5.0] \
        [::diotile::sizing::least_alone smallest {C0 1.3 C2 1.0} {C0 C2} $model 5.0 5.0]
} -result {5 4}

test quantise-rule-trimmed {a trimmed unit needs three whole units under it} -body {
    # 1.3 units: 1 + 0.3 at m = 1, 2 + 0.6 at m = 2, 3 + 0.9 at m = 3
    ::diotile::sizing::least_alone trimmed {C0 1.0 C2 1.3} {C0 C2} $model 5.0 5.0
} -result 3

test quantise-largest-shift {the largest shift by size is picked in either order, nulls skipped} -body {
    list [::diotile::sizing::largest_shift {{typical 0.1} {high -0.3} {low null}}] \
        [::diotile::sizing::largest_shift {{low null} {high -0.3} {typical 0.1}}] \
        [::diotile::sizing::largest_shift {{typical 0.3} {high -0.1}}] \
        [::diotile::sizing::largest_shift {{high -0.1} {typical 0.3}}]
} -result {{high -0.3} {high -0.3} {typical 0.3} {typical 0.3}}

test quantise-charge-poles {the charge equations have the poles of eq. (2b)} -body {
    set c {C10 1.0 C11 1.7563 C12 0.0 C13 1.7563 C14 0.0 C20 44.706 C21 1.0 C22 11.588 C23 12.392}
    lassign [::diotile::sizing::charge_system biquad $c] a
    lassign [::diotile::sizing::biquad_denominator $c] d0 d1 d2
    set trace [expr {[lindex $a 0 0] + [lindex $a 1 1]}]
    set determinant [expr {[lindex $a 0 0] * [lindex $a 1 1] - [lindex $a 0 1] * [lindex $a 1 0]}]
    list [expr {abs($trace + $d1 / $d0) < 1e-12}] [expr {abs($determinant - $d2 / $d0) < 1e-12}]
} -result {1 1}

# sum of the squared impulse response, the second way of finding the noise gains
proc impulse_sum {a b source steps} {
    set n [llength $a]
    set x [lmap row $b {lindex $row $source}]
    set sums [lrepeat $n 0.0]
    for {set step 0} {$step < $steps} {incr step} {
        set sums [lmap s $sums v $x {expr {$s + $v * $v}}]
        set next {}
        foreach row $a {
            set value 0.0
            foreach coefficient $row v $x {
                set value [expr {$value + $coefficient * $v}]
            }
            lappend next $value
        }
        set x $next
    }
    return $sums
}

test quantise-noise-gains {the Lyapunov solution equals the summed impulse response} -body {
    set c {C10 1e-12 C11 1.7563e-12 C12 0.0 C13 1.7563e-12 C14 0.0 C20 44.706e-12 C21 1e-12 C22 11.588e-12 C23 12.392e-12}
    lassign [::diotile::sizing::charge_system biquad $c] a b
    set gains [::diotile::sizing::noise_gains $a $b]
    set result {}
    foreach source {0 1} {
        foreach exact [lindex $gains $source] summed [impulse_sum $a $b $source 6000] {
            lappend result [expr {[relative $summed $exact] < 1e-9}]
        }
    }
    set result
} -result {1 1 1 1}

# C0 = C4 = C2 = 1 pF: vo(n) = vo(n-1)/2 + q/2pF, so the sum of g^2 is (1/2pF)^2 / (1 - 1/4);
# 2 kT (C2 + C4) times that is 2 x 1.380649e-23 x 300.15 x 2e-12 x 3.3333e23 = 5.5253e-9 V^2
test quantise-noise-hand {the kT/C noise of a first-order section against the hand figure} -body {
    set noise [::diotile::sizing::section_noise first_order {C0 1e-12 C1 0.0 C2 1e-12 C3 0.0 C4 1e-12 C5 0.0}]
    set hand [expr {2.0 * 1.380649e-23 * 300.15 * 2e-12 * (0.25e24 / 0.75)}]
    expr {[relative [dict get $noise vout power_v2] $hand] < 1e-12}
} -result 1

# the paper's assignment with one unit per normalised unit, as in the plan's first estimate:
# C11 and C13 put 1.21 mV and 1.08 mV rms on vout with 53 fF units
test quantise-noise-plan {the paper's N2/D5 section at one unit per normalised unit matches the plan's figures} -body {
    set normalised {C10 1.1230302 C11 1.2341821 C12 0.0 C13 1.0 C14 0.0 C20 44.705928 C21 1.0 C22 18.519050 C23 10.040365}
    set farads [dict map {name value} $normalised {expr {$value * 53e-15}}]
    set shares [dict get [::diotile::sizing::section_noise biquad $farads] vout shares]
    list [format %.2f [expr {1e3 * sqrt([dict get $shares C11])}]] [format %.2f [expr {1e3 * sqrt([dict get $shares C13])}]]
} -result {1.21 1.08}

# 889 units fill 30 x 30 sites and take a ring: 32 x 32 = 1024; 420 units fill 21 x 20: 23 x 22 = 506
test quantise-sites {sites of an array with its dummy ring against the hand count} -body {
    list [::diotile::sizing::array_sites 889] [::diotile::sizing::array_sites 420] [::diotile::sizing::array_sites 4]
} -result {1024 506 16}

# a small sizing result for the command-line tests
set lpf5 [file join $scratch lpf5]
file mkdir $lpf5
exec tclsh $size [file join $cases lpf5.filter] $lpf5

test quantise-cli-whole {every section of both forms is quantised and the rules hold} -body {
    lassign [run_quantise [file join $lpf5 lpf5.json] $lpf5] code output
    set result [read_json [file join $lpf5 lpf5.quantised.json]]
    set checks {}
    foreach form {A B} {
        foreach section [dict get $result forms $form sections] {
            dict for {group figures} [dict get $section groups] {
                lappend checks [expr {[dict get $figures smallest units] >= 4 - 1e-9}]
            }
            lappend checks [expr {[dict get $section noise vout dynamic_range_db] >= 61.0}] \
                [string is true -strict [dict get $section noise vout sets_multiplier]]
            if {[dict exists $section noise v1]} {
                lappend checks [string is false -strict [dict get $section noise v1 sets_multiplier]]
            }
        }
    }
    list $code [llength [dict get $result forms A sections]] [lsort -unique $checks] \
        [file exists [file join $lpf5 lpf5.quantised.report]]
} -result {0 3 1 1}

test quantise-cli-least {no multiplier of a section can be lowered alone} -body {
    set result [read_json [file join $lpf5 lpf5.quantised.json]]
    set sizing [read_json [file join $lpf5 lpf5.json]]
    set checks {}
    foreach form {A B} {
        foreach section [dict get $result forms $form sections] original [dict get $sizing forms $form best sections] {
            set kind [dict get $section kind]
            set normalised [dict get $original capacitors]
            dict for {group m} [dict get $section multipliers] {
                set lower [dict replace [dict get $section multipliers] $group [expr {$m - 1}]]
                set names [dict get $section groups $group capacitors]
                set drawn [::diotile::sizing::draw_section $kind $normalised $lower $model 5.0 5.0]
                set noise [::diotile::sizing::section_noise $kind \
                    [::diotile::sizing::section_farads $normalised $drawn $model 5.0 5.0 typical]]
                set meets [expr {$m > 1
                    && [lindex [::diotile::sizing::smallest_rule $normalised $names [expr {$m - 1}]] 0]
                    && [lindex [::diotile::sizing::trim_rule $normalised $names [expr {$m - 1}] $model 5.0 5.0] 0]
                    && [::diotile::sizing::held_dynamic_range $kind $noise] >= 61.0}]
                lappend checks [expr {!$meets}]
            }
        }
    }
    lsort -unique $checks
} -result 1

test quantise-cli-section {one section is written as a table with its generator} -body {
    set table [file join $lpf5 table.json]
    lassign [run_quantise --section A:N2/D3 [file join $lpf5 lpf5.json] $table] code output
    set result [read_json $table]
    list $code [dict get $result generator] [dict get $result section zero] [dict get $result section pole] \
        [string match "*Form A, section * N2/D3 (biquad)*" $output]
} -result {0 {sizing/quantise --section A:N2/D3, from the sizing of lpf5} N2 D3 1}

test quantise-cli-no-section {a section that the form lacks is refused with the ones it has} -body {
    set table [file join $lpf5 none.json]
    lassign [run_quantise --section A:N1/D3 [file join $lpf5 lpf5.json] $table] code output
    list $code $output [file exists $table]
} -match glob -result {2 {quantise: *lpf5.json: form A has no section N1/D3 (it has *)} 0}

foreach {name input message} {
    missing quantise_absent.json {*quantise_absent.json: no such sizing result}
    garbled quantise_garbled.json {*quantise_garbled.json: not a sizing result (the JSON cannot be read)}
    field quantise_missing_field.json {*quantise_missing_field.json: forms.A.best.sections\[0\].capacitors.C13 is missing or not a number of at least 0}
    writer quantise_writer.json {*quantise_writer.json: not a sizing result (written by 'someone/else')}
    position quantise_position.json {*quantise_position.json: forms.A.best.sections\[0\].position is 2, not 1 in cascade order}
} {
    test quantise-cli-refuse-$name "the sizing result $name stops the tool and writes nothing" -body {
        set out [file join $scratch refused_$name]
        lassign [run_quantise [file join $cases $input] $out] code output
        list $code $output [file exists $out]
    } -match glob -result [list 2 "quantise: $message" 0]
}

foreach {name table message} {
    zero quantise_unit_zero.table {*quantise_unit_zero.table: mim_unit w '0' must be a positive size in um}
    negative quantise_unit_negative.table {*quantise_unit_negative.table: mim_unit l '-5' must be a positive size in um}
    absent quantise_unit_absent.table {*quantise_unit_absent.table holds no mim_unit row}
} {
    test quantise-cli-unit-$name "a unit cell of $name size stops the tool and writes nothing" -body {
        set out [file join $scratch unit_$name]
        lassign [run_quantise --library [file join $cases $table] [file join $lpf5 lpf5.json] $out] code output
        list $code $output [file exists $out]
    } -match glob -result [list 2 "quantise: $message" 0]
}

test quantise-cli-no-kit {without PDK_ROOT the tool stops and writes nothing} -body {
    set out [file join $scratch no_kit]
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    lassign [run_quantise [file join $lpf5 lpf5.json] $out] code output
    set env(PDK_ROOT) $saved
    list $code $output [file exists $out]
} -result {2 {quantise: PDK_ROOT is not set, so the MIM model cannot be read} 0}

test quantise-cli-keep {a refused run keeps the last good table} -body {
    set table [file join $lpf5 table.json]
    set before [file size $table]
    lassign [run_quantise --library [file join $cases quantise_unit_zero.table] --section A:N2/D3 [file join $lpf5 lpf5.json] $table] code
    list $code [expr {[file size $table] == $before}] [file exists $table.new]
} -result {2 1 0}

# the generic script's assignment: D3 is nearest the circle and takes N3, D2 takes N2, and
# the first-order pole (0.5) lies between D2 (0.3) and D3 (0.9)
test quantise-generic {the generic pairing and order, whatever the order of listing} -body {
    set result {}
    foreach name {sizing_generic sizing_generic_shuffled} {
        set description [::diotile::sizing::read_description [file join $cases $name.filter]]
        set ::diotile::sizing::filter $description
        set names {}
        foreach item [::diotile::sizing::generic_assignment] {
            if {$item eq "first"} {
                lappend names first
            } else {
                lassign $item zero pole
                lappend names [dict get [lindex [dict get $description biquad_zeros] $zero] name]/[dict get [lindex [dict get $description biquad_poles] $pole] name]
            }
        }
        lappend result $names
    }
    set result
} -result {{N2/D2 first N3/D3} {N2/D2 first N3/D3}}

# a quantised section with the given typical capacitances in fF, enough for section_networks
proc drawn_section {kind position values} {
    set capacitors {}
    dict for {name ff} $values {
        dict set capacitors $name [dict create drawn [dict create typical [dict create ff $ff]]]
    }
    return [dict create kind $kind position $position zero N$position pole D$position \
        multipliers {1 4 2 4} capacitors $capacitors]
}

proc network_figures {section} {
    set result {}
    dict for {opamp network} [dict get $section networks] {
        foreach phase {phi1 phi2} {
            set figures [dict get $network $phase]
            lappend result [list $opamp $phase [dict get $figures role] \
                [format %.4f [dict get $figures feedback_factor]] [dict get $figures load] \
                [format %.1f [dict get $figures load_ff]]]
        }
    }
    return $result
}

# form A, in fF: op-amp 1 in phi2 sees C10 / (C10 + C11 + C13) = 1000 / 4000 and drives C22;
# op-amp 2 in phi1 sees (C20 + C21) / (C20 + C21 + C22 + C23) = 5000 / 8000 and drives C21 and
# the next C23, in phi2 C20 / (C20 + C23) = 4000 / 5000 and drives C11 with the next C13 and C23
test quantise-networks-form-a {feedback factors and loads of a form-A biquad against the hand figures} -body {
    set section [drawn_section biquad 1 {C10 1000 C11 2000 C13 1000 C20 4000 C21 1000 C22 2000 C23 1000}]
    set next [drawn_section biquad 2 {C10 1000 C11 1000 C13 500 C20 3000 C21 1000 C22 1000 C23 250}]
    set section [::diotile::sizing::section_networks $section $next]
    list {*}[network_figures $section] [dict get $section next_section input_ff]
} -result {{1 phi1 holds 1.0000 {} 0.0} {1 phi2 integrates 0.2500 {C22 2000} 2000.0}\
 {2 phi1 integrates 0.6250 {C21 1000 next.C23 250} 1250.0} {2 phi2 holds 0.8000 {C11 2000 next.C13 500 next.C23 250} 2750.0}\
 {C13 500 C23 250}}

# form B before a first-order section: C12 stays on op-amp 1's virtual ground, 1000 / 1500 in
# phi1 and 1000 / 4500 in phi2, and loads vout in both phases; C21 is absent, so op-amp 2 sees
# 4000 / 7000 in phi1. The first-order section takes C1 and C2 in phi1, C1 and C3 in phi2
test quantise-networks-form-b {feedback factors and loads of a form-B biquad against the hand figures} -body {
    set section [drawn_section biquad 1 {C10 1000 C11 2000 C12 500 C13 1000 C20 4000 C22 2000 C23 1000}]
    set next [drawn_section first_order 2 {C0 1000 C1 500 C2 250 C3 250 C4 200}]
    set section [::diotile::sizing::section_networks $section $next]
    list {*}[network_figures $section] [dict get $section next_section kind]
} -result {{1 phi1 holds 0.6667 {} 0.0} {1 phi2 integrates 0.2222 {C22 2000} 2000.0}\
 {2 phi1 integrates 0.5714 {C12 500 next.C1 500 next.C2 250} 1250.0}\
 {2 phi2 holds 0.8000 {C11 2000 C12 500 next.C1 500 next.C3 250} 3250.0} first_order}

# the first-order section integrates in both phases: (C0 + C4) / (C0 + C1 + C2 + C4) = 1200 / 1950
# in phi1 with C4 and C5 on vout, and C0 / (C0 + C1 + C3 + C5) = 1000 / 2050 in phi2
test quantise-networks-first-order {feedback factors and loads of a first-order section against the hand figures} -body {
    set section [drawn_section first_order 1 {C0 1000 C1 500 C2 250 C3 250 C4 200 C5 300}]
    set next [drawn_section biquad 2 {C10 1000 C11 1000 C13 500 C20 3000 C21 1000 C22 1000 C23 250}]
    network_figures [::diotile::sizing::section_networks $section $next]
} -result {{1 phi1 integrates 0.6154 {C4 200 C5 300 next.C23 250} 750.0} {1 phi2 integrates 0.4878 {next.C13 500 next.C23 250} 750.0}}

test quantise-networks-last {the last section carries no next load} -body {
    set section [drawn_section biquad 3 {C10 1000 C11 2000 C13 1000 C20 4000 C21 1000 C22 2000 C23 1000}]
    set section [::diotile::sizing::section_networks $section ""]
    list [lrange [network_figures $section] 2 3] [dict get $section next_section]
} -result {{{2 phi1 integrates 0.6250 {C21 1000} 1000.0} {2 phi2 holds 0.8000 {C11 2000} 2000.0}} {}}

# N2/D5 of the 9th-order LPF(N): op-amp 1's virtual ground reaches v1 with 2.6 times its gain
# to vout, so v1 would need m1 = 197; the rule follows vout, which needs 22 and 4 (380 units)
test quantise-n2d5-vout {the N2/D5 multipliers follow vout where v1 is the noisier output} -body {
    set folder [file join $scratch lpf9n]
    file mkdir $folder
    exec tclsh $size [file join $root tests fixtures lpf9n.filter] $folder
    set table [file join $folder n2d5.json]
    lassign [run_quantise --section A:N2/D5 [file join $folder lpf9n.json] $table] code output
    set section [dict get [read_json $table] section]
    set v1 [dict get $section noise v1]
    set vout [dict get $section noise vout]
    list $code [dict get $section multipliers] [expr {int([dict get $section area units])}] \
        [expr {[dict get $v1 dynamic_range_db] < [dict get $vout dynamic_range_db] - 8.0}] \
        [expr {[dict get $vout dynamic_range_db] >= 61.0 && [dict get $vout dynamic_range_db] < 61.1}] \
        [dict get $v1 sets_multiplier] [dict get $vout sets_multiplier] \
        [dict get $section groups 1 least_m noise] [dict get $section next_section pole] \
        [string match "*v1 * dB (sets no multiplier)*" $output]
} -result {0 {1 22 2 4} 380 1 1 false true 22 D4 1}

cleanupTests
