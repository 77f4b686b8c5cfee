# bias generator: pfet mirrors on one n-well over the nfet row, the resistor at the left and
# the start-up kick at the right, inside a p+ guard ring at vss

namespace eval bias {
    # inner box of the guard ring, in whole 3.3 um segments
    variable width 82.5
    variable height 26.4

    # parts and the sizes that the floorplan assumes
    variable parts {
        bias_m1 25.12 3.9
        bias_m2 7.12 5.9
        bias_startup 25.12 2.32
        bias_kick 4.12 2.32
        bias_mirror_core 43.74 3.24
        bias_mirror_aux 52.3 3.24
        bias_mirror_op 69.42 3.24
        poly_resistor_bias 9.87 24.39
        mim_unit 5.4 5.4
    }

    # Magic writes HVI around the resistor's tap, the ring and m2 apart, so the resistor stands
    # 1.1 um inside the ring and m2 1.13 um right of it to keep every HVI gap at 0.7 um (hvi.2a)

    # resistor, flipped so that a faces the nfet row, placed by its right edge
    variable resistor_x 10.97
    variable resistor_y 0.4

    # nfet row, origins on the row's lower diffusion edge
    variable row_y 1.67
    variable m2_x 12.1
    variable m1_x 20.22
    variable startup_x 46.34
    variable kick_x 72.46
    variable hold_x 77.58

    # kick capacitor above mkick and mhold
    variable cap_x 76.2
    variable cap_y 7.6

    # mirrors from the bottom up, with the net on each out bus
    variable stack_x 12.0
    variable stack_y 9.16
    variable pitch 3.1
    variable mirrors {
        core bias_mirror_core 43.08 x
        osc bias_mirror_aux 51.64 iosc
        vcm bias_mirror_aux 51.64 ivcm
        op2 bias_mirror_op 68.76 iop2
        op1 bias_mirror_op 68.76 iop1
    }

    # channel between the row and the stack: x on metal3 below p on metal2
    variable x_track 6.8
    variable p_track 7.5
}

proc bias::place {cell x y {orientation ""}} {
    set x [format %.3fum $x]
    set y [format %.3fum $y]
    box $x $y $x $y
    getcell $cell child 0 0 parent $x $y {*}$orientation
}

# via1 and via2 side by side on an m1 bus from y0 to y1, metal3 from the bus to y3
proc bias::stack {x y0 y1 y3} {
    set middle [expr {($y0 + $y1) / 2.0}]
    rect via1 $x [expr {$middle - 0.13}] [expr {$x + 0.26}] [expr {$middle + 0.13}]
    rect m2 [expr {$x - 0.03}] $y0 [expr {$x + 0.76}] $y1
    bias::via2 [expr {$x + 0.4}] [expr {$middle - 0.14}]
    rect m3 [expr {$x + 0.37}] [expr {$middle - 0.2}] [expr {$x + 0.71}] $y3
}

proc bias::via2 {x y} {
    rect via2 $x $y [expr {$x + 0.28}] [expr {$y + 0.28}]
}

proc bias::check_parts {} {
    variable parts
    foreach {cell width height} $parts {
        if {[catch {leaf::guard_ring_measure $cell} size]} {
            error "$size; draw the parts first"
        }
        lassign $size measured_w measured_h
        if {abs($measured_w - $width) > 1e-6 || abs($measured_h - $height) > 1e-6} {
            error "$cell is $measured_w x $measured_h um, not the $width x $height um that the floorplan assumes"
        }
    }
}

proc bias::draw {} {
    variable width
    variable height
    variable resistor_x
    variable resistor_y
    variable row_y
    variable m2_x
    variable m1_x
    variable startup_x
    variable kick_x
    variable hold_x
    variable cap_x
    variable cap_y
    variable stack_x
    variable stack_y
    variable pitch
    variable mirrors
    variable x_track
    variable p_track

    bias::check_parts

    # parts
    bias::place poly_resistor_bias $resistor_x $resistor_y h
    bias::place bias_m2 $m2_x $row_y
    bias::place bias_m1 $m1_x $row_y
    bias::place bias_startup $startup_x $row_y
    bias::place bias_kick $kick_x $row_y
    bias::place bias_kick $hold_x $row_y
    bias::place mim_unit $cap_x $cap_y
    set y $stack_y
    foreach {name cell length net} $mirrors {
        bias::place $cell $stack_x $y
        set mirror_y($name) $y
        set mirror_length($name) $length
        set y [expr {$y + $pitch}]
    }
    select clear

    # one n-well over the stack, each gap as wide as the narrower mirror below it
    set below ""
    foreach {name cell length net} $mirrors {
        if {$below ne ""} {
            lassign $below lower lower_length
            rect nwell [expr {$stack_x - 0.33}] [expr {$mirror_y($lower) + 1.33}] \
                [expr {$stack_x + $lower_length + 0.33}] [expr {$mirror_y($name) - 1.26}]
        }
        set below [list $name $length]
    }

    # vdd: rail and tap of each mirror joined, and a trunk along the left end
    foreach {name cell length net} $mirrors {
        set y $mirror_y($name)
        rect m1 [expr {$stack_x + 0.04}] [expr {$y - 0.93}] [expr {$stack_x + $length - 0.04}] [expr {$y - 0.14}]
    }
    set vdd_bottom [expr {$mirror_y(core) - 0.93}]
    set vdd_top [expr {$mirror_y(op1) + 1.0}]
    pin vdd m1 [expr {$stack_x - 0.7}] $vdd_bottom [expr {$stack_x + 0.27}] $vdd_top

    # p: trunk on metal3 over every in bus, down to the channel
    set trunk [expr {$stack_x + 10.0}]
    foreach {name cell length net} $mirrors {
        bias::via2 [expr {$trunk + 0.03}] [expr {$mirror_y($name) + 1.68}]
    }
    rect m3 $trunk [expr {$p_track - 0.01}] [expr {$trunk + 0.34}] [expr {$mirror_y(op1) + 1.99}]
    bias::via2 [expr {$trunk + 0.03}] [expr {$p_track + 0.02}]

    # p along the channel to the drain of m2, the drain and gate of the start-up device
    # and the drain of mkick
    set m2_drop [expr {$m2_x + 0.6}]
    set startup_drop [expr {$startup_x + 14.36}]
    set kick_drop [expr {$kick_x + 0.44}]
    rect m2 $m2_drop $p_track [expr {$kick_drop + 0.32}] [expr {$p_track + 0.32}]
    label p c m2
    rect m2 $m2_drop [expr {$row_y + 4.2}] [expr {$m2_drop + 0.32}] [expr {$p_track + 0.32}]
    rect m2 $startup_drop [expr {$row_y + 0.62}] [expr {$startup_drop + 0.32}] [expr {$p_track + 0.32}]
    rect via1 [expr {$startup_drop + 0.03}] [expr {$row_y + 1.095}] [expr {$startup_drop + 0.29}] [expr {$row_y + 1.355}]
    rect m2 $kick_drop [expr {$row_y + 0.62}] [expr {$kick_drop + 0.32}] [expr {$p_track + 0.32}]

    # x: core out bus down to the drain of m1, then along the channel to the gate of m2
    # and the source of the start-up device
    set x_drop [expr {$stack_x + 18.97}]
    bias::via2 [expr {$x_drop + 0.03}] [expr {$mirror_y(core) + 1.22}]
    bias::via2 [expr {$x_drop + 0.03}] [expr {$row_y + 2.22}]
    rect m3 $x_drop [expr {$row_y + 2.19}] [expr {$x_drop + 0.34}] [expr {$mirror_y(core) + 1.53}]
    set gate_stack [expr {$m2_x + 5.6}]
    set source_stack [expr {$startup_x + 1.36}]
    bias::stack $gate_stack [expr {$row_y + 4.66}] [expr {$row_y + 4.95}] [expr {$x_track + 0.34}]
    bias::stack $source_stack [expr {$row_y - 0.5}] [expr {$row_y - 0.14}] [expr {$x_track + 0.34}]
    rect m3 [expr {$gate_stack + 0.37}] $x_track [expr {$source_stack + 0.71}] [expr {$x_track + 0.34}]
    label x c m3

    # a: resistor head to the source of m2, and around the row end to the gate of m1
    set a_left [expr {$resistor_x - 0.35}]
    rect m1 $a_left [expr {$row_y - 0.5}] [expr {$m2_x + 0.3}] [expr {$row_y - 0.14}]
    set a_wire [expr {$m2_x + 7.3}]
    rect m1 [expr {$m2_x + 7.0}] [expr {$row_y - 0.5}] [expr {$a_wire + 0.6}] [expr {$row_y - 0.14}]
    rect m1 $a_wire [expr {$row_y - 0.5}] [expr {$a_wire + 0.6}] [expr {$row_y + 2.95}]
    label a c m1
    rect m1 $a_wire [expr {$row_y + 2.66}] [expr {$m1_x + 0.2}] [expr {$row_y + 2.95}]

    # a on from the gate of m1 over the start-up device to the gate of mhold, and down
    # the gap before mkick to its source
    set a_right [expr {$hold_x + 3.92}]
    set a_drop [expr {$kick_x - 0.81}]
    rect m1 [expr {$m1_x + 25.0}] [expr {$row_y + 2.66}] $a_right [expr {$row_y + 2.95}]
    rect m1 [expr {$a_right - 0.6}] [expr {$row_y + 1.08}] $a_right [expr {$row_y + 2.95}]
    rect m1 $a_drop [expr {$row_y - 0.5}] [expr {$a_drop + 0.6}] [expr {$row_y + 2.95}]
    rect m1 $a_drop [expr {$row_y - 0.5}] [expr {$kick_x + 0.3}] [expr {$row_y - 0.14}]

    # kick: gate of mkick and drain of mhold on metal2, up a via stack to the top plate
    set kick_via [expr {$kick_x + 3.74}]
    set kick_stack [expr {$hold_x + 0.32}]
    # the stack's metal3 ends 1.43 um below the cap, outside the 1.34 um that capm.11 keeps
    # clear of metal3 on other nets
    set kick_top [expr {$cap_y - 1.43}]
    rect via1 $kick_via [expr {$row_y + 1.095}] [expr {$kick_via + 0.26}] [expr {$row_y + 1.355}]
    rect m2 [expr {$kick_via - 0.03}] [expr {$row_y + 1.08}] [expr {$kick_stack + 0.32}] [expr {$row_y + 1.4}]
    label kick c m2
    rect m2 $kick_stack [expr {$row_y + 0.62}] [expr {$kick_stack + 0.32}] [expr {$kick_top - 0.85}]
    rect m2 [expr {$kick_stack - 0.1}] [expr {$kick_top - 1.26}] [expr {$kick_stack + 0.42}] [expr {$kick_top - 0.85}]
    bias::via2 [expr {$kick_stack + 0.02}] [expr {$kick_top - 1.2}]
    rect m3 [expr {$kick_stack - 0.1}] [expr {$kick_top - 1.26}] [expr {$kick_stack + 0.42}] $kick_top
    rect via3 $kick_stack [expr {$kick_top - 0.38}] [expr {$kick_stack + 0.32}] [expr {$kick_top - 0.06}]
    rect m4 [expr {$kick_stack - 0.15}] [expr {$kick_top - 0.44}] [expr {$kick_stack + 0.47}] [expr {$cap_y + 0.4}]

    # vdd: bottom plate on metal3 to the rail of the osc mirror
    set rail_y [expr {$mirror_y(osc) - 0.93}]
    set rail_middle [expr {$rail_y + 0.395}]
    set rail_stack [expr {$stack_x + $mirror_length(osc) - 1.2}]
    bias::stack $rail_stack $rail_y [expr {$rail_y + 0.79}] [expr {$rail_middle + 0.2}]
    rect m3 [expr {$rail_stack + 0.37}] [expr {$rail_middle - 0.2}] [expr {$cap_x - 0.1}] [expr {$rail_middle + 0.2}]

    # vss: nfet taps and the sources of m1 and mhold down to the ring, resistor tap and b likewise
    rect m1 [expr {$m2_x + 0.04}] -0.25 [expr {$hold_x + 4.08}] [expr {$row_y - 0.7}]
    rect m1 [expr {$m1_x + 0.04}] [expr {$row_y - 0.93}] [expr {$m1_x + 25.08}] [expr {$row_y - 0.14}]
    rect m1 [expr {$hold_x + 0.04}] [expr {$row_y - 0.93}] [expr {$hold_x + 4.08}] [expr {$row_y - 0.14}]
    set resistor_left [expr {$resistor_x - 9.87}]
    rect m1 [expr {$resistor_left + 0.04}] -0.25 [expr {$resistor_x - 0.04}] [expr {$resistor_y + 0.2}]
    rect m1 [expr {$resistor_left + 0.04}] [expr {$resistor_y + 0.2}] [expr {$resistor_left + 0.31}] [expr {$resistor_y + 0.9}]

    # output ports, each out bus carried from its end (8.57 um short of the row's) to the right side
    foreach {name cell length net} $mirrors {
        if {$net eq "x"} {
            continue
        }
        set y [expr {$mirror_y($name) + 1.2}]
        set start [expr {$stack_x + $length - 8.87}]
        pin $net m2 $start $y [expr {$width - 0.2}] [expr {$y + 0.32}]
    }

    leaf::guard_ring_around 0 0 $width $height guard_ring_half guard_ring_corner vss
    select clear
}
