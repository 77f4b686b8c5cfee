# transmission gate: nfet 2 x 5 um and pfet 2 x 10 um at l = 0.5 um,
# fingers stacked in y as rows a, gate, b, gate, a

set wn 5.0
set wp 10.0
set xp [expr {$wn + 1.6}]
set xpe [expr {$xp + $wp}]

# diffusion rows and gates
rect mvndiff 0 0 $wn 2.5
rect mvpdiff $xp 0 $xpe 2.5
foreach {y0 y1} {0.45 0.95 1.55 2.05} {
    rect poly -0.9 $y0 [expr {$wn + 0.13}] $y1
    rect mvnfet 0 $y0 $wn $y1
    rect poly [expr {$xp - 0.13}] $y0 [expr {$xpe + 0.9}] $y1
    rect mvpfet $xp $y0 $xpe $y1
}

# source and drain contact rows, a at both ends and b in the middle
foreach y {0.14 1.165 2.19} {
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
rect via1 $xv 0.095 [expr {$xv + 0.26}] 0.355
rect via1 $xv 2.145 [expr {$xv + 0.26}] 2.405
rect m2 [expr {$xv - 0.03}] 0.065 [expr {$xv + 0.29}] 2.435

# gate straps and contacts
rect poly -0.9 0.45 -0.4 2.05
rect pc -0.82 1.165 -0.48 1.335
rect li -0.82 1.08 -0.48 1.42
rect mcon -0.74 1.165 -0.56 1.335
rect poly [expr {$xpe + 0.4}] 0.45 [expr {$xpe + 0.9}] 2.05
rect pc [expr {$xpe + 0.48}] 1.165 [expr {$xpe + 0.82}] 1.335
rect li [expr {$xpe + 0.48}] 1.08 [expr {$xpe + 0.82}] 1.42
rect mcon [expr {$xpe + 0.56}] 1.165 [expr {$xpe + 0.74}] 1.335

# substrate tap under the nfet, n-well tap over the pfet
rect mvpsd -0.9 -0.9 [expr {$wn + 0.1}] -0.5
rect mvpsc -0.78 -0.785 [expr {$wn - 0.02}] -0.615
rect li -0.88 -0.785 [expr {$wn + 0.08}] -0.615
rect mcon -0.8 -0.785 [expr {$wn}] -0.615
rect nwell [expr {$xp - 0.33}] -0.33 [expr {$xpe + 0.33}] 3.53
rect mvnsd $xp 2.9 $xpe 3.2
rect mvnsc [expr {$xp + 0.12}] 2.965 [expr {$xpe - 0.12}] 3.135
rect li [expr {$xp + 0.02}] 2.965 [expr {$xpe - 0.02}] 3.135
rect mcon [expr {$xp + 0.1}] 2.965 [expr {$xpe - 0.1}] 3.135

# ports
pin a m2 [expr {$xv - 0.03}] 0.065 [expr {$xv + 0.29}] 2.435
pin b m1 0.12 1.1 [expr {$xpe - 0.12}] 1.4
pin on m1 -0.8 1.1 -0.5 1.4
pin off m1 [expr {$xpe + 0.5}] 1.1 [expr {$xpe + 0.8}] 1.4
pin vss m1 -0.88 -0.85 [expr {$wn + 0.08}] -0.55
pin vdd m1 [expr {$xp + 0.02}] 2.9 [expr {$xpe - 0.02}] 3.2
