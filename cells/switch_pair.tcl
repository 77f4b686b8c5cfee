# transmission gate of two nfet and two pfet fingers, stacked in y as rows a, gate, b, gate, a

proc leaf::switch_pair_defaults {} {
    return {wn 5.0 wp 10.0 l 0.5}
}

proc leaf::switch_pair_check {parameters} {
    foreach key {wn wp} {
        leaf::need_length switch_pair $parameters $key 0.6 "the finger must hold a contact row of at least 0.2 um"
    }
    leaf::need_length switch_pair $parameters l 0.5 "a g5v0d10v5 device needs at least 0.5 um"
}

proc leaf::switch_pair_draw {parameters} {
    dict with parameters {}
    set xp [expr {$wn + 1.6}]
    set xpe [expr {$xp + $wp}]

    # rows in y: contact a, gate, contact b, gate, contact a
    set gate1 0.45
    set middle [expr {$gate1 + $l + 0.215}]
    set gate2 [expr {$middle + 0.385}]
    set top [expr {$gate2 + $l + 0.14}]
    set height [expr {$top + 0.31}]

    # diffusion rows and gates
    rect mvndiff 0 0 $wn $height
    rect mvpdiff $xp 0 $xpe $height
    foreach y0 [list $gate1 $gate2] {
        set y1 [expr {$y0 + $l}]
        rect poly -0.9 $y0 [expr {$wn + 0.13}] $y1
        rect mvnfet 0 $y0 $wn $y1
        rect poly [expr {$xp - 0.13}] $y0 [expr {$xpe + 0.9}] $y1
        rect mvpfet $xp $y0 $xpe $y1
    }

    # source and drain contact rows
    foreach y [list 0.14 $middle $top] {
        set y1 [expr {$y + 0.17}]
        rect mvndc 0.2 $y [expr {$wn - 0.2}] $y1
        rect mvpdc [expr {$xp + 0.2}] $y [expr {$xpe - 0.2}] $y1
        rect li 0.12 $y [expr {$wn - 0.12}] $y1
        rect li [expr {$xp + 0.12}] $y [expr {$xpe - 0.12}] $y1
        rect mcon 0.2 $y [expr {$wn - 0.2}] $y1
        rect mcon [expr {$xp + 0.2}] $y [expr {$xpe - 0.2}] $y1
        rect m1 0.12 [expr {$y - 0.065}] [expr {$xpe - 0.12}] [expr {$y1 + 0.065}]
    }

    # a rows joined on metal2 between the two devices
    set xv [expr {$wn + 0.67}]
    set m2top [expr {$top + 0.245}]
    rect via1 $xv 0.095 [expr {$xv + 0.26}] 0.355
    rect via1 $xv [expr {$top - 0.045}] [expr {$xv + 0.26}] [expr {$top + 0.215}]
    rect m2 [expr {$xv - 0.03}] 0.065 [expr {$xv + 0.29}] $m2top

    # gate straps and contacts
    set gate_top [expr {$gate2 + $l}]
    set pc1 [expr {$middle + 0.17}]
    rect poly -0.9 $gate1 -0.4 $gate_top
    rect pc -0.82 $middle -0.48 $pc1
    rect li -0.82 [expr {$middle - 0.085}] -0.48 [expr {$pc1 + 0.085}]
    rect mcon -0.74 $middle -0.56 $pc1
    rect poly [expr {$xpe + 0.4}] $gate1 [expr {$xpe + 0.9}] $gate_top
    rect pc [expr {$xpe + 0.48}] $middle [expr {$xpe + 0.82}] $pc1
    rect li [expr {$xpe + 0.48}] [expr {$middle - 0.085}] [expr {$xpe + 0.82}] [expr {$pc1 + 0.085}]
    rect mcon [expr {$xpe + 0.56}] $middle [expr {$xpe + 0.74}] $pc1

    # substrate tap under the nfet, n-well tap over the pfet
    rect mvpsd -0.9 -0.9 [expr {$wn + 0.1}] -0.5
    rect mvpsc -0.78 -0.785 [expr {$wn - 0.02}] -0.615
    rect li -0.88 -0.785 [expr {$wn + 0.08}] -0.615
    rect mcon -0.8 -0.785 $wn -0.615
    set tap [expr {$height + 0.4}]
    rect nwell [expr {$xp - 0.33}] -0.33 [expr {$xpe + 0.33}] [expr {$tap + 0.63}]
    rect mvnsd $xp $tap $xpe [expr {$tap + 0.3}]
    rect mvnsc [expr {$xp + 0.12}] [expr {$tap + 0.065}] [expr {$xpe - 0.12}] [expr {$tap + 0.235}]
    rect li [expr {$xp + 0.02}] [expr {$tap + 0.065}] [expr {$xpe - 0.02}] [expr {$tap + 0.235}]
    rect mcon [expr {$xp + 0.1}] [expr {$tap + 0.065}] [expr {$xpe - 0.1}] [expr {$tap + 0.235}]

    # ports
    set pin0 [expr {$middle - 0.065}]
    set pin1 [expr {$middle + 0.235}]
    pin a m2 [expr {$xv - 0.03}] 0.065 [expr {$xv + 0.29}] $m2top
    pin b m1 0.12 $pin0 [expr {$xpe - 0.12}] $pin1
    pin on m1 -0.8 $pin0 -0.5 $pin1
    pin off m1 [expr {$xpe + 0.5}] $pin0 [expr {$xpe + 0.8}] $pin1
    pin vss m1 -0.88 -0.85 [expr {$wn + 0.08}] -0.55
    pin vdd m1 [expr {$xp + 0.02}] $tap [expr {$xpe - 0.02}] [expr {$tap + 0.3}]
}
