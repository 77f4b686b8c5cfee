Tile library
============

The tile library holds the leaf cells from which the capacitor arrays and the section are assembled. Each leaf cell is drawn by a Magic Tcl procedure in ``cells/`` (box, paint and label through the helpers in ``cells/lib.tcl``) and has one SPICE subcircuit for each library cell, written apart from the layout. No device generator of the PDK is used. The library's cells are named instances of the procedures, listed with their parameters in the table ``cells/library``. The op-amps, the clock generator and the tiler call the same procedures at their own sizes, so a new size is a new line in the table or a call, never a copied script.

``make`` draws every cell of the table into ``build/mag/`` with ``cells/draw CELL OUTDIR``, which runs Magic in batch mode and keeps the last good views when a drawing fails. ``cells/draw --table FILE`` draws from another table, and takes procedures from scripts beside it as well, which the tests use.

Every port is labelled on metal in the cell itself, and every cell is clean in the PDK's KLayout deck and in Magic's full rules on its own.

Procedures
----------

A procedure NAME is split as in the PDK's own generators. ``leaf::NAME_defaults`` gives every parameter with its default, ``leaf::NAME_check`` judges the parameters and ``leaf::NAME_draw`` paints. ``leaf::draw NAME {parameters}`` runs the three in turn. The check refuses a value out of range and stops the build with a message that names the parameter, where the PDK's generators clamp the value and go on. An unknown parameter name is refused in the same way. Every length must lie on the 5 nm grid.

.. list-table::
   :header-rows: 1

   * - procedure
     - parameters (um unless given)
     - refused
   * - mim_unit
     - w, l of the cap
     - under 1 (capm.1) or over 30 (the largest of the PDK's generator)
   * - mim_dummy
     - w, l of the cap, strap (right or top)
     - w or l as for mim_unit, any other strap
   * - switch_pair
     - wn, wp (finger widths), l
     - wn or wp under 0.6, which holds a contact row, l under 0.5
   * - mirror
     - type (nfet or pfet), w, l, fingers of the reference, ratio
     - any other type, l under 0.5, fingers zero or odd, ratio under 1
   * - diff_pair
     - w, l, fingers of each side
     - l under 0.5, fingers not a positive multiple of 4
   * - guard_ring
     - length
     - see the guard-ring section
   * - guard_ring_corner
     - none
     -
   * - poly_resistor
     - w, l of one segment, segments
     - w or l under 0.35, segments not a whole number of at least 1
   * - mos
     - type (nfet or pfet), w, l, fingers
     - any other type, w under 0.42, l under 0.5, fingers not a whole number of at least 1

The least length of 0.5 um is that of the g5v0d10v5 devices in the PDK. The mos procedure draws one device of parallel fingers between two dummies, with its own tap and the ports d, g, s and b. It has no cell in ``cells/library``, because the blocks call it from tables of their own, the bias generator from ``blocks/bias.library``.

Extraction
----------

Cells with MOS devices (switch_pair, mirror, mirror_p, mirror_x2, diff_pair and diff_pair_x2) are extracted with wire resistance, ``parasitics = "rc"`` in ``signoff/tiles.toml``. The MIM cells, the arrays, the guard-ring cells and the poly resistors contain no MOS device and keep capacitance alone (``"c"``), because Magic's resistance extraction can fail on cells with no MOS.

MIM unit
--------

``mim_unit`` is one sky130_fd_pr__cap_mim_m3_1 of 5 x 5 um. The bottom plate is metal3 and extends 0.2 um beyond the cap on every side. The top plate is contacted through the cap contact to metal4. The same procedure draws the trimmed units of the arrays at their own sizes. The PDK's generator stops at 2 um, but capm.1 allows 1 um, and a trimmed unit for a fraction under 0.17 of a unit needs a plate below 2 um. signoff's drc and lvs passed on mim_unit at 1 x 1, 1.5 x 1.005, 2 x 2 and 4.96 x 4.955 um and on mim_dummy at 1 x 1 um, in a scratch configuration run on 2026-12-24. Below 2 um the capacitance is the model's formula carried past the generator's range.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - top
     - metal4
     - top plate
   * - bottom
     - metal3
     - bottom plate

The PDK models the cap as C = Ca (w + dw)(l + dw). The values below are computed from that formula with the PDK's parameters.

.. list-table::
   :header-rows: 1

   * - corner
     - Ca (fF/um2)
     - dw (um)
     - C of one unit (fF)
     - against typical
   * - typical
     - 2.00
     - 0.150
     - 53.05
     -
   * - cap high
     - 2.23
     - 0.245
     - 61.35
     - +15.7%
   * - cap low
     - 1.78
     - 0.055
     - 45.48
     - -14.2%

The unit size of 5 x 5 um was chosen for these reasons.

Matching
   The PDK's mismatch term for the MIM cap is 0.47% divided by the square root of the area in um2 (with dw included), which gives 0.091% for one unit. A capacitor of n units matches to 0.091% / sqrt(n), well inside the +-0.5% of the array_ratio row.

kT/C
   One unit samples 0.28 mV rms at 27 C. The dynamic range of the section is set by the unit count of each charge group, not by the unit size, because group 1 is drawn at about 30 units per normalised unit.

Edge term
   The dw term is 5.7% of a unit's capacitance. Ratios of whole units do not depend on it, but a trimmed unit of another size does, because dw moves from 0.15 um to 0.245 um and 0.055 um over the cap corners. A capacitor that carries a trimmed unit therefore has at least 3 whole units beside it. A larger unit would shrink the edge term but would raise the smallest drawable capacitor of group 2 above its need.

Area and routing
   The plate is 5.4 x 5.4 um. Metal3 that belongs to another capacitor must stay 1.34 um from the cap (capm.11), so two units with separate bottom plates are placed at a pitch of at least 6.54 um. The tiler sets the pitch of the arrays, including room for its trunks.

MIM dummy
---------

``mim_dummy`` has the plates, contact and metal4 of ``mim_unit``. Its top plate is strapped down to the bottom plate by a via3 on a metal3 and metal4 tab 0.2 um outside the cap edge, so both plates are on vss. The tab lies beyond the 0.08 um that capm.5 keeps between the cap and via3. The parameter ``strap`` puts the tab on the right-hand side (``right``, the default) or centred above the cap (``top``). ``mim_dummy_top`` is the second, which the arrays use, because a tab on the side would bring metal3 within 1.34 um of the next column's cap at the array pitch.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - vss
     - metal3
     - both plates

Switch pair
-----------

``switch_pair`` is a transmission gate of a sky130_fd_pr__nfet_g5v0d10v5 of W = 10 um and a sky130_fd_pr__pfet_g5v0d10v5 of W = 20 um, both at L = 0.5 um. Each device is drawn as two fingers that share the middle diffusion row, so the rows read a, gate, b, gate, a. The nfet (2 x 5 um) and the pfet (2 x 10 um) sit side by side with their rows aligned, so each row's metal1 runs straight across both devices. The two a rows are joined on metal2 between the devices. The gates are strapped in poly at the outer sides and contacted to metal1 there. A substrate tap runs under the nfet and an n-well tap over the pfet, each contacted along its length.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - a
     - metal2
     - switch terminal on the outer diffusion rows
   * - b
     - metal1
     - switch terminal on the middle diffusion row
   * - on
     - metal1
     - nfet gate, high to close
   * - off
     - metal1
     - pfet gate, low to close
   * - vdd
     - metal1
     - n-well tie
   * - vss
     - metal1
     - substrate tie

The b terminal has two thirds of the junction area and half the junction perimeter of a, so b is the terminal to put on a virtual-ground node.

On-resistance
~~~~~~~~~~~~~

``benches/switch.sp`` holds on at vdd and off at 0 V, sweeps terminal a over vdd/2 +- 0.6 V in 10 mV steps and drives b 1 mV above a through a buffer. The on-resistance is 1 mV divided by the current, and the bench prints the worst value over the sweep (``ron_kohm``) and the value at vdd/2 (``ron_mid_kohm``). The row switch_on_resistance holds ``ron_kohm`` to at most 10 kOhm.

The schematic figures are those of ``signoff sim signoff/tiles.toml switch --corner CORNER --schematic`` (run of 2026-12-23). The extracted figures are those of ``signoff run signoff/tiles.toml`` (run of 2026-12-24), on the netlist extracted with wire resistance.

.. list-table::
   :header-rows: 1

   * - corner
     - ron_kohm, extracted
     - ron_mid_kohm, extracted
     - ron_kohm, schematic
     - ron_mid_kohm, schematic
   * - tt (3.3 V, 27 C)
     - 0.729
     - 0.499
     - 0.692
     - 0.478
   * - ss_cold (2.7 V, -40 C, high)
     - 4.391
     - 1.800
     - 4.368
     - 1.769
   * - ff_hot (3.6 V, 85 C, low)
     - 0.567
     - 0.410
     - 0.534
     - 0.390

Before wire resistance was extracted, the extracted netlist gave the schematic's figures to the digits shown, because the schematic lists the fingers as drawn. The wiring now adds 20 to 37 Ohm.

The worst case is ss_cold at the top of the sweep, where the nfet has the least overdrive. It leaves a margin of 2.3 times to the row.

The schematic must list each finger as its own device. The models are binned by width, and a single nfet of 10 um with a single pfet of 20 um read 0.473 kOhm at vdd/2 and tt against 0.478 kOhm for the fingers as drawn, and 4.719 kOhm against 4.368 kOhm for ron_kohm at ss_cold.

Hand check at vdd/2
~~~~~~~~~~~~~~~~~~~

``make switch-op`` runs the schematic at tt with both terminals at vdd/2 and prints each finger's operating point.

.. list-table::
   :header-rows: 1

   * - finger
     - vgs (V)
     - vth (V)
     - gds (mS)
   * - nfet, each of 2
     - 1.649
     - 1.140
     - 0.774
   * - pfet, each of 2
     - 1.651
     - 1.310
     - 0.289

The four fingers conduct in parallel, so the on-resistance is 1 / (2 x 0.774 mS + 2 x 0.289 mS) = 1 / 2.126 mS = 0.470 kOhm. The bench reads 0.478 kOhm at the same point, 1.6% above the hand figure. The cause of that small difference was not traced, and it is far below the factor of 2 that a wrong step, a wrong unit or a single finger would give. At vdd/2 the nfet fingers carry 73% of the conductance.

Mirror
------

``mirror`` is a matched pair of thick-oxide devices for a current mirror, drawn in one finger row. Fingers come in units of two that share a drain strip, with the sources on the rail strips between them. The reference units (A) and the output units (B) are placed in a symmetric order, so both have the same centroid, and a dummy finger at each end has its gate and its outer diffusion on the rail. The reference is diode-connected. Every active gate is on one poly strap, which is contacted over the inner sources and taken up to ``in``. The drain columns all have the same length. The A drains run to the ``in`` bus and the B drains to the ``out`` bus, both on metal2 over the row, and the sources go down to the ``rail`` bus on metal1. The cell has its own tap on ``bulk``, a p+ substrate tap for the nfet and an n+ tap in an n-well of its own for the pfet.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - in
     - metal2
     - reference drain and every gate
   * - out
     - metal2
     - output drain
   * - rail
     - metal1
     - sources and dummies (vss for the nfet, vdd for the pfet)
   * - bulk
     - metal1
     - substrate tap (nfet) or n-well tap (pfet)

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - finger w x l (um)
     - fingers, reference and output
     - unit order
     - area (um2)
   * - mirror
     - nfet_g5v0d10v5
     - 4 x 8
     - 4 and 4
     - A B B A
     - 508.63
   * - mirror_p
     - pfet_g5v0d10v5
     - 3 x 8
     - 4 and 4
     - A B B A
     - 438.80
   * - mirror_x2
     - nfet_g5v0d10v5
     - 4 x 8
     - 4 and 8
     - B A B B A B
     - 710.49

The procedure refuses an order that cannot be symmetric. With units of two fingers, a reference of fingers/2 units and an output of ratio x fingers/2 units have no common centroid when both counts are odd, for example fingers 2 or 6 with ratio 1 or 3.

The p substrate under mirror_p's n-well has no tie inside the cell, so the level above must tie it.

Length
~~~~~~

The reference sits at its own gate voltage and the output at vdd/2, so the output sees a different drain voltage, and its current differs by the output conductance integrated over that step. The step is largest at ff_hot, where the gate voltage is lowest and vdd/2 highest. The length was chosen from a sweep of l at ff_hot with four fingers a side (plain ngspice on the schematic, 5 uA per branch):

.. list-table::
   :header-rows: 1

   * - l (um)
     - nfet, w = 4 um, error (%)
     - pfet, w = 3 um, error (%)
   * - 4
     - 0.99
     - 1.08
   * - 6
     - 0.69
     - 0.68
   * - 8
     - 0.54
     - 0.49
   * - 10
     - 0.44
     - 0.37
   * - 12
     - 0.38
     - 0.29
   * - 16
     - 0.29
     - 0.16

At 4 um both devices sit at the 1% bound. Beyond 8 um the error falls slowly while the area, the gate voltage and the saturation voltage grow in proportion to l, so 8 um leaves about half the bound as margin at the worst corner. At 0.69 and 1.41 times the 5 uA bias, the spread of the bias generator, the error at ff_hot is 0.59% and 0.49% for the nfet and 0.69% and 0.32% for the pfet. The nfet's saturation voltage at ss_cold is 0.157 V at this current density, just above the 0.15 V that the op-amp's tail is allowed, so a tail drawn from this procedure needs more fingers or a shorter l.

Ratio bench
~~~~~~~~~~~

``benches/mirror.sp`` forces 5 uA, the op-amps' bias per branch, into ``in``, holds ``out`` at vdd/2 and prints ``ratio_error_pct``, the output current against the drawn ratio in percent. It also prints the reference's gate voltage (``vgs_v``), the drain step from the reference to the output (``drain_step_v``) and the output conductance per unit current at vdd/2 (``gds_per_id``), from a second point 10 mV higher. ``benches/mirror_p.sp`` and ``benches/mirror_x2.sp`` do the same for mirror_p, with source-gate voltages, and for mirror_x2 against a ratio of 2. The row mirror_ratio judges mirror, and the project's own stretch rows mirror_p_ratio and mirror_x2_ratio in ``signoff/tiles.toml`` hold the other two to the same +-1%.

The table gives the figures of ``signoff run signoff/tiles.toml`` on the extracted netlists (run of 2026-12-24).

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - vgs_v (V)
     - drain_step_v (V)
     - gds_per_id (1/V)
     - ratio_error_pct
   * - mirror
     - tt
     - 1.011
     - 0.639
     - 0.00494
     - 0.417
   * - mirror
     - ss_cold
     - 1.084
     - 0.266
     - 0.00644
     - 0.201
   * - mirror
     - ff_hot
     - 0.943
     - 0.857
     - 0.00434
     - 0.541
   * - mirror_p
     - tt
     - 1.452
     - 0.198
     - 0.01188
     - 0.219
   * - mirror_p
     - ss_cold
     - 1.552
     - -0.202
     - 0.01402
     - -0.301
   * - mirror_p
     - ff_hot
     - 1.353
     - 0.447
     - 0.01071
     - 0.472
   * - mirror_x2
     - tt
     - 1.011
     - 0.639
     - 0.00494
     - 0.431
   * - mirror_x2
     - ss_cold
     - 1.084
     - 0.266
     - 0.00645
     - 0.218
   * - mirror_x2
     - ff_hot
     - 0.943
     - 0.857
     - 0.00434
     - 0.553

All nine are within +-1%, the worst being mirror_x2 at ff_hot with 0.553%. At ss_cold the pfet's source-gate voltage exceeds vdd/2, so its output sees less voltage than the reference and the error changes sign. The schematic gives the same figures within 0.03%.

For the pfet, gds_per_id times the drain step predicts the error within 0.02% at every corner. For the nfet the same product gives 0.32% at tt against 0.42%, because the output conductance per unit current falls along the step. ``make mirror-step`` runs one nfet finger at tt with its gate at 1.0109 V and sweeps its drain from that voltage to vdd/2. Its current rises by 0.407%, against the bench's 0.412% on the schematic, while gds/Id falls from 0.0090 to 0.0050 per V along the sweep. The finger carries 1.255 uA, a quarter of the 5 uA reference.

Differential pair
-----------------

``diff_pair`` is an nfet_g5v0d10v5 input pair in two finger rows, common centroid. Units of two fingers share a drain strip, and all sources are on ``tail``. Row 1 repeats A B B A and row 2 holds the other side's unit in every place (B A A B), so both sides have the same centroid. Side A has its gates on ``inp`` and its drains on ``outn``, and side B its gates on ``inn`` and its drains on ``outp``. A dummy finger at both ends of each row has its gate on vss and its diffusion on tail. The gate buses and the tail bus run between the rows and the drain buses outside them. Each side has the nearer bus in one row and the farther in the other, and its two buses are joined by metal3 straps at the ends, A at the left and B at the right. The cell has its own p+ substrate tap on ``vss``. In the extracted netlist inp and inn both carry 22.69 fF and outn and outp both 15.91 fF of wiring.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - inp
     - metal2
     - gates of side A
   * - inn
     - metal2
     - gates of side B
   * - outn
     - metal2
     - drains of side A
   * - outp
     - metal2
     - drains of side B
   * - tail
     - metal2
     - every source, and the dummies' diffusion
   * - vss
     - metal1
     - substrate tap and the dummies' gates

.. list-table::
   :header-rows: 1

   * - cell
     - finger w x l (um)
     - fingers a side
     - gate area a side (um2)
     - row order
     - area (um2)
   * - diff_pair
     - 5 x 2
     - 8
     - 80
     - A B B A over B A A B
     - 373.56
   * - diff_pair_x2
     - 5 x 2
     - 16
     - 160
     - A B B A A B B A over B A A B B A A B
     - 664.12

Size
~~~~

In the PDK's model the threshold of an nfet_g5v0d10v5 instance moves by 8.2 mV um divided by the square root of its w l, drawn once for each instance, with w the instance's total width. The number of fingers nf does not enter, and mult shrinks the spread without multiplying the current, so the schematics list every finger as its own device and use neither. Each side then averages its fingers' draws, and one sigma of the pair's offset is expected to be

   sqrt(2) x 8.2 mV um / sqrt(A)

for a gate area A a side. The pair_offset row allows 2 mV, which needs A of 34 um2 or more. diff_pair has 80 um2 a side, for an expected 1.297 mV, and diff_pair_x2 160 um2, for 0.917 mV. The length of 2 um with 5 um fingers reaches 80 um2 in eight fingers a side and leaves the 2 mV row a margin of 1.5 times. Other lengths at the same area were not studied, and the op-amps may draw their pair at another size from the same procedure. At ss_cold with the gates at vdd/2 (1.35 V) the pair's gate-source voltage is 1.047 V, which leaves 0.303 V for the tail, and gm/Id is 22.4 per V at 5 uA a side. The gate capacitance is about 164 fF a side at tt, which adds to the parasitic capacitance at op-amp 1's input.

Offset bench
~~~~~~~~~~~~

``benches/pair.sp`` runs the pair from a 10 uA tail with both gates at vdd/2 and both drains held at vdd - 1.1 V. A servo drives the differential input from the difference of the two drain currents through a 1 GOhm transresistance, so the operating point is the input that balances them, and the bench prints it as ``offset_mv`` (v(inp) - v(inn)). Against one side's gm of 91 uS at tt the loop gain is about 9e4, so the residual is about 22 nV at the input for a 2 mV offset. With mismatch off the offset is below 4e-9 mV at all three corners, and with 1 mV in series with the inp gate it reads -0.99999 mV.

The row pair_offset takes 20 fixed-seed samples at tt. The project's own stretch row pair_offset_corners takes the same 20 samples at each of the three corners. ``make pair-sigma`` reads each sample's offset from the last sign-off run, computes the sigma at every corner and compares it with the figure above. It stops with an error when two samples give the same offset or the sigma is zero, since mismatch is then not reaching the devices, and it fails when the ratio of the two lies outside the 95% band of a sigma from that many samples (0.684 to 1.315 for 20).

.. list-table::
   :header-rows: 1

   * - corner
     - sigma of 20 samples (mV)
     - expected (mV)
     - ratio
   * - tt
     - 1.150
     - 1.297
     - 0.887
   * - ss_cold
     - 1.146
     - 1.297
     - 0.884
   * - ff_hot
     - 1.154
     - 1.297
     - 0.890

These are the figures of ``signoff run signoff/tiles.toml`` on the extracted netlist and of ``make pair-sigma`` after it (run of 2026-12-24). The three corners use the same seeds, so their sigmas differ by less than 1%. The same 20 seeds on the schematic (``signoff sim signoff/tiles.toml pair --schematic --samples 20``) gave 1.392 mV, and 2000 seeds of a plain ngspice run of the schematic gave 1.268 mV, 2.2% under the figure. diff_pair_x2 has no bench of its own.

Guard ring
----------

``guard_ring`` is a straight p+ substrate tap segment of thick-oxide tap (mvpsd) with li and metal1 over its whole area and one row of contacts along its length. The segment is 0.5 um wide, and its bounding box is exactly its length by 0.5 um, so segments abut edge to edge. The contact row stops 0.12 um short of each end, because the cut arrays of two abutted segments are generated apart and must keep their spacing. ``guard_ring_corner`` is the 0.5 x 0.5 um square with one contact that joins two sides.

.. list-table::
   :header-rows: 1

   * - cell
     - length (um)
     - port
   * - guard_ring
     - 6.6, the array pitch
     - ring, metal1
   * - guard_ring_half
     - 3.3
     - ring, metal1
   * - guard_ring_corner
     - 0.5 x 0.5
     - ring, metal1

The least length is 0.41 um, one contact with its two insets.

``leaf::guard_ring_around x0 y0 x1 y1 ?segment? ?corner? ?port?`` draws a closed ring around the box x0 y0 x1 y1, which is the inside of the ring. It places instances of the segment (default guard_ring) and the corner cell from Magic's search path by abutment, the left and right sides rotated by 90 degrees, labels one port (default ring) on metal1 over the lower-left corner, and returns the outer box, 0.5 um larger on every side. The pitch and width are measured on the segment cell itself. A side that is not a whole number of pitches stops the procedure with a message that names the side and its length, as does an empty or inverted box.

The thick-oxide marker and the p+ implant that Magic adds in the GDS reach 0.185 um beyond the bounding box of each piece, on both sides of the ring. The ring is a substrate tap, so in a block its net is the substrate and must be the block's vss.

``tests/ring.test`` draws a ring of 3 x 4 segments (a 19.8 x 26.4 um box) from the procedure. Magic's full rules find no error in the flattened ring, and the PDK's KLayout deck finds none in its GDS. The tap, li and metal1 each merge into one shape with one hole, and the hole is exactly the box. signoff's lvs refuses these three cells because their schematics hold no device, so they stay open in ``signoff/pending`` with a reason that starts with 'tool:'. In its place, the test extracts each cell and the 3 x 4 ring in Magic and requires one port, ring, and no device.

Poly resistor
-------------

``poly_resistor`` is a sky130_fd_pr__res_high_po resistor of straight segments in series. The segments are xhrpoly bodies w wide and l long, placed side by side along x at a pitch of w + 0.21 um (poly.2). Both ends of every body carry an xpc head 2.16 um long, the extension of xpc over xhrpoly that Magic's rules require. Every head is covered by li and metal1 of its own size, with a column of mcon 0.06 um inside its edges, and Magic generates the licon slots in the GDS. Neighbouring heads are joined on metal1, at the top and bottom in turn, so the current runs up and down the segments in a serpentine. A p+ substrate tap of thick-oxide tap (mvpsd) runs along the bottom, 0.48 um below the lower heads (poly.9), with a row of contacts, li and metal1. The tap is as long as the row of segments, and at least 0.41 um to hold one contact.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - a
     - metal1
     - lower head of the first segment
   * - b
     - metal1
     - free head of the last segment, the lower one for an even number of segments and the upper one for an odd number
   * - vss
     - metal1
     - substrate tap

The cell measures segments x (w + 0.21) - 0.21 um across (at least 0.41 um) and l + 5.09 um high. A width under 0.35 um, the least that the PDK allows for res_high_po (P+ poly.1a), is refused. A length under 0.35 um is refused as well, because Magic applies the xhrpoly width rule along the body too. Every width on the 5 nm grid from 0.35 um upwards is drawn, including widths between the PDK's fixed-width models (0.35, 0.69, 1.41, 2.85 and 5.73 um). At 0.35, 0.69, 1.41 and 2.85 um Magic extracts the fixed-width model (for example sky130_fd_pr__res_high_po_0p35, which carries no w), and at the widths tried between them (0.355, 0.36 and 0.5 um) the generic sky130_fd_pr__res_high_po with its w. In the simulation library each fixed-width model is the generic model at its width, and signoff's lvs reads the width from the model name, so the schematics use the generic model throughout. signoff's drc, lvs and pex passed at w x l of 0.35 x 0.35 um in one segment, 0.5 x 2 um in three, 1.41 x 1 um in five and 2.85 x 3 um in two, and lvs at widths of 0.355, 0.36 and 0.69 um, in a scratch configuration run on 2026-12-24.

Magic's extraction rule adds 0.16 um to the drawn body length, the 0.08 um by which the resistor marker (66/13) reaches into each head in the GDS. The schematics therefore give l = 5.16 um and l = 19.46 um for bodies drawn 5.0 um and 19.3 um long, and w as drawn.

The model in ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice`` gives each segment a body of 317.39 Ohm/sq over (l + 0.247) / weff squares and a head term of 345.83 Ohm um / (weff + 0.1558), with weff = w - 0.001 - 0.0672 max(0.69 - w, 0) and l the extracted length. The table gives the figures of that formula at the model's nominal temperature of 30 C.

.. list-table::
   :header-rows: 1

   * - cell
     - w x l drawn (um)
     - segments
     - l extracted (um)
     - body, each segment (kOhm)
     - heads, each segment (kOhm)
     - resistance (kOhm)
     - size (um)
   * - poly_resistor_small
     - 1.41 x 5.0
     - 2
     - 5.16
     - 1.218
     - 0.221
     - 2.878
     - 3.03 x 10.09
   * - poly_resistor_bias
     - 0.35 x 19.3
     - 18
     - 19.46
     - 19.178
     - 0.718
     - 358.1
     - 9.87 x 24.39

``poly_resistor_bias`` is the resistor of the bias generator. Its size may be changed in its line of ``cells/library`` alone, since the procedure places everything from the parameters, but ``cells/poly_resistor_bias.spice`` must then be written again with the new w, l as extracted and number of segments, and the bias layout (``blocks/bias.tcl``) refuses a resistor whose size differs from its floorplan. The simulation library in ``$PDK_ROOT/sky130A/libs.tech/combined`` sets the body to 325 Ohm/sq at the typical corner, so an ngspice operating point of the two schematics at tt and 27 C gave 2.933 kOhm and 365.8 kOhm (run of 2026-12-24). Its high and low resistor corners set the body to 370 and 277 Ohm/sq and scale the head term by 1.125 and 0.875.

``signoff extract signoff/tiles.toml poly_resistor_bias`` (run of 2026-12-24) wrote 18 instances of sky130_fd_pr__res_high_po_0p35 with l = 19.46 um in one series string from a to b. The pex check of the same day gave 14.83 fF of wiring capacitance for poly_resistor_bias and 2.97 fF for poly_resistor_small.

``tests/cells.test`` draws both cells and the least size (0.35 x 0.35 um in one segment), and requires a refusal for a width of 0.345 um, lengths of 0.345 um and 0, a width off the 5 nm grid, and 0 or 2.5 segments.

Capacitor arrays
----------------

The tiler draws the units of one charge group of a quantised table as a common-centroid array, with a ring of dummies and a closed guard ring, and writes the array's netlist by separate code. ``make arrays`` draws the two charge groups of the committed N2/D5 form-A table (``blocks/tables/n2d5_form_a.json``) as ``array_g1`` (C10, C11, C13) and ``array_g2`` (C20, C21, C22, C23), exactly as the section will draw them::

   tiler/tile TABLE GROUP NAME OUTDIR      # NAME.mag, NAME.gds and NAME.placement
   tclsh tiler/netlist TABLE GROUP NAME OUT.spice

``tiler/array.tcl`` holds the placement and the list of shapes in plain Tcl, so that the placer runs and is tested without Magic. ``tiler/paint.tcl`` paints that list in Magic, called by ``tiler/draw.tcl`` for the arrays and by the structure check's tests for their planted arrays. The whole units are instances of ``mim_unit`` and the dummies of ``mim_dummy_top``. Each trimmed unit is a cell of its own (``NAME_cNN_trim``), painted by the mim_unit procedure at the table's w and l. The guard ring is drawn by ``leaf::guard_ring_around`` from ``guard_ring_half`` segments and ``guard_ring_corner``. The tiler reads the table before Magic starts, and both the tiler and the netlist writer stop with a message that names the table, the group and the capacitor for a missing or garbled table, a missing group, a whole count that is negative, zero or not an integer, a trimmed unit larger than the unit, a group of more than 5 capacitors, and a group of more than 1024 units. The layout is written to a scratch folder and moved into place only after Magic has finished, so a failed run leaves the last good views alone.

Site grid
~~~~~~~~~

The active sites form a grid of columns by an even number of rows, inside one ring of dummy sites. Rows come in pairs that face each other across a top gap, which holds the top-plate tracks on metal5, and pairs are parted by a bottom gap, which holds the bottom-plate vias. The upper row of a pair is the lower row turned by 180 degrees, so the whole grid is point-symmetric about its centre. Of all grids that hold the group, the tiler takes the one with the least bounding area, then the squarer one.

.. list-table::
   :header-rows: 1

   * - dimension
     - value (um)
     - set by
   * - column pitch
     - 6.6
     - metal3 of another capacitor 1.34 um from the cap (capm.11), beyond the 0.2 um plate margin, which needs 6.54
   * - bottom gap
     - 1.8
     - via2 0.1 um from its own cap (capm.8) in a metal3 tab 0.45 um deep, and 1.34 um from the tab to the next cap
   * - top gap
     - 0.25 + 3.2 n - 1.6 + 0.25, 8.5 for three capacitors and 11.7 for four
     - one metal5 track of 1.6 um at 1.6 um spacing (met5.1, met5.2) for each capacitor, 0.25 um clear of the plates
   * - row pair
     - 2 x 5 + top gap + 1.8, 20.3 and 23.5
     -

The capm.2a spacing of 0.84 um and the 1.2 um that the PDK's KLayout deck keeps between bottom plates (capm.2b) are both met at this pitch.

Placement
~~~~~~~~~

Sites are paired with their mirror image through the centre, and the pairs are sorted by their distance from the centre in um, from the drawn row and column positions, then by angle. A row pair is 20.3 um or 23.5 um high and the column pitch is 6.6 um, so an order counted in pitches is not the order in um. Each capacitor's whole units fill pairs, so its centroid lies on the centre. Units without a partner of their own capacitor are placed first, on the pairs nearest the centre: a trimmed unit with the odd whole unit of the same capacitor, then trimmed units with each other or with an odd whole unit, then the remaining odd whole units, and a last single unit with a dummy. Because the row count is even, no site is its own mirror, so there is no centre site. Free sites go to the outermost pairs and hold dummies.

The remaining pairs are first dealt out from the centre outwards, each to the capacitor that is furthest behind its share of the pairs dealt so far. The placer then balances the mean square distance of each capacitor's units from the centre, weighted by drawn units, against the group's. The capacitors are taken in order of drawn units, fewest first (C10 in group 1, C21 in group 2), because each of their units moves their ratio most. For each in turn the placer trades one of its pairs for a pair of a capacitor later in the order, taking the trade that brings its mean square distance nearest the group's, until no trade brings it nearer. The capacitor with the most units keeps what is left. A trade moves whole pairs only, so no centroid moves and the trimmed units stay on the innermost sites. The search trades one pair at a time and can stop short of the best set of pairs. For C21 it stops 24 um2 from the group's mean square distance, 0.24 ppm of the bowl below.

``tiler/tile`` prints the placement report and writes it to ``NAME.placement``. For each capacitor it gives the centroid offset from the centre (dx, dy, in column pitches and in mean row pitches), the root-mean-square distance of its units from the centre in um (rms_um), and the error of its ratio to the group's smallest capacitor under three variations of the capacitance per unit area. Each unit is scaled at its own centre by 1 + g x for a gradient of 1% per mm in x (x_ppm), by 1 + g y for the same gradient in y (y_ppm), and by 1 + k r^2 for a bowl of 1% at 1 mm radius (bowl_ppm), with g = 1e-5 per um and k = 1e-8 per um2. Every figure is weighted by drawn units, so a trimmed unit counts by its fraction. The same figures are given for a plain row-by-row placement of the same counts from the lower left. The report only states these figures, and the tiler refuses no table for them.

The figures below are those of ``tiler/place`` on the committed table at this change, beside the placement before it, which ordered the pairs in pitches and did not trade. The ratio errors are against C10 in group 1 and C21 in group 2. The centroids and the gradient errors come from the trimmed and odd units only, which did not move, so they are the same before and after.

.. list-table::
   :header-rows: 1

   * - array
     - capacitor
     - units
     - dx, dy
     - rms before (um)
     - rms (um)
     - x (ppm)
     - y (ppm)
     - bowl before (ppm)
     - bowl (ppm)
   * - array_g1
     - C10
     - 22
     - 0.000, 0.000
     - 36.164
     - 34.698
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - array_g1
     - C11
     - 38 + trimmed
     - -0.008, -0.006
     - 33.496
     - 34.691
     - -0.545
     - -0.561
     - -1.859
     - -0.005
   * - array_g1
     - C13
     - 38 + trimmed
     - 0.008, 0.006
     - 35.015
     - 34.695
     - 0.545
     - 0.561
     - -0.818
     - -0.002
   * - array_g2
     - C20
     - 178 + trimmed
     - 0.002, -0.001
     - 60.642
     - 60.712
     - 0.152
     - -0.157
     - -3.406
     - 0.239
   * - array_g2
     - C21
     - 4
     - 0.000, 0.000
     - 63.388
     - 60.515
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - array_g2
     - C22
     - 46 + trimmed
     - -0.004, 0.002
     - 61.091
     - 60.706
     - -0.251
     - 0.259
     - -2.859
     - 0.232
   * - array_g2
     - C23
     - 49 + trimmed
     - 0.004, 0.003
     - 60.360
     - 60.708
     - 0.289
     - 0.297
     - -3.747
     - 0.235

The ratio of every two capacitors of a group stays within 0.01 ppm under the bowl in group 1 and within 0.24 ppm in group 2, where it reached 1.86 ppm (C11/C10) and 3.75 ppm (C23/C21) before. The largest gradient error between two capacitors is 1.09 ppm in x and 1.12 ppm in y (C11/C13). It comes from the two trimmed units of 0.638 unit, which share the innermost pair. The row-by-row placement gives up to 14 ppm (group 1) and 30 ppm (group 2) under the bowl, and up to 700 ppm and 960 ppm under the gradient in y.

The maps below show the arrays from the top row down. Capitals are whole units, small letters trimmed units and dots dummies. In array_g1 A is C10, B is C11 and C is C13, and in array_g2 A is C20, B is C21, C is C22 and D is C23.

array_g1, 10 x 10 active sites::

   . . . . . . . . . . . .
   . C A B C A B B A C B .
   . B C B B A C B A C C .
   . C B A B C A A C A B .
   . B C C B B A C B C C .
   . C B C A B c C B C B .
   . B C B C b B A C B C .
   . C C B C A B B C C B .
   . B A C A A C B A B C .
   . C C A B C A B B C B .
   . B C A B B A C B A C .
   . . . . . . . . . . . .

array_g2, 20 x 14 active sites::

   . . . . . . . . . . . . . . . . . . . . . .
   . A A A A A A A A C A D A A B C C A D C D .
   . A A A D C A A A A A C D C A A A A D C A .
   . A D A A D C A A A D A A A D A C A D A A .
   . D C D A A A A C D A C A C A A D A A A A .
   . A D A C A A A C C D A A A A C A A A A A .
   . A D A D A A A A D A A A A D D A A A A C .
   . A C A A A A C C D c D A A A A B D C A A .
   . A A C D B A A A A d a D C C A A A A C A .
   . C A A A A D D A A A A D A A A A D A D A .
   . A A A A A C A A A A D C C A A A C A D A .
   . A A A A D A A C A C A D C A A A A D C D .
   . A A D A C A D A A A D A A A C D A A D A .
   . A C D A A A A C D C A A A A A C D A A A .
   . D C D A C C B A A D A C A A A A A A A A .
   . . . . . . . . . . . . . . . . . . . . . .

.. image:: figures/array_g1.png

.. image:: figures/array_g2.png

Wiring
~~~~~~

Every site has the same bottom-plate connection. A metal3 tab below the cap (above it in an upper row) carries a via2 into the bottom gap, and a via1 beside it drops to a metal1 strap that runs under the site's own cap to the capacitor's metal2 track. Each row has one metal2 track for each capacitor in it and one for vss, all under the row's caps. The metal2 tracks therefore lie under the bottom plates, which shield them from every top plate, and the metal1 straps cross the other tracks without touching them. The tracks run out to the left, through the ring, to one metal3 collector for each capacitor outside the ring, and the vss track drops to the ring's metal1 through a via1.

Each top plate leaves its cap on a metal4 strap 1.2 um wide into the top gap of its pair, where a via4 meets the capacitor's metal5 track. The lower row takes the left part of the site and the upper row the right part, so the two rows' straps never meet. The top gap of a pair holds one metal5 track for each capacitor in either of its rows, and nothing else but the dummies' straps, so no bottom-plate wire lies under a top track. The tracks run out to the right, over the ring, to one metal4 collector for each capacitor. A trimmed unit sits at the centre of its site, and the tiler paints the whole unit's metal3 outline under it, so its vias and its neighbours' spacing are those of a whole unit, and a metal4 bridge joins its top plate to the site's strap.

Each collector is a port on the array's edge, labelled over its whole length.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - function
   * - cNN_top
     - metal4, at the right
     - top plate of capacitor CNN, the plate that faces the virtual ground
   * - cNN_bottom
     - metal3, at the left
     - bottom plate of capacitor CNN
   * - vss
     - metal1
     - guard ring and both plates of every dummy

The port order is that of the netlist: each capacitor's top and bottom in the table's order, then vss. ``tiler/netlist`` writes one sky130_fd_pr__cap_mim_m3_1 instance for each drawn unit, the trimmed units at their own w and l, and no m= or mult=. It leaves the dummies out, because both their plates are on vss and signoff's lvs drops shorted devices.

Ratio bench
~~~~~~~~~~~

``benches/array.sp`` holds one copy of each array for each capacitor. In a copy, every top plate sits at vcm (vdd/2) through one ammeter, as in the phase in which the group's op-amp integrates, one bottom plate is driven by 1 V at 1 kHz and the others sit at vcm. The charge that reaches the top plates gives the capacitor (``cNN_ff``), so it holds the wiring from the driven bottom plate to every top plate of the group. ``tiler/ratio.tcl``, the bench's post-processing, reads ``cNN_ff`` from the run's log and prints ``ratio_error_pct`` for every capacitor but C10 and C20: its ratio to the group's integrating capacitor (C10 or C20) against the ratio of drawn units at the typical corner in the table, in percent. It fails on a missing log, a missing or repeated capacitor, or a capacitance that is not a positive number.

The table gives the figures of ``signoff run signoff/tiles.toml`` on the extracted arrays, in the run of ``.ci/run`` on a clean clone of this change (2026-12-24). The row array_ratio (+-0.5%) is met at all three corners, the worst being C21 with 0.248% at ff_hot (0.230% with the placement before the balance in um).

.. list-table::
   :header-rows: 1

   * - capacitor
     - drawn units
     - tt (fF)
     - ss_cold (fF)
     - ff_hot (fF)
     - ratio error tt (%)
     - ratio error ss_cold (%)
     - ratio error ff_hot (%)
   * - C10
     - 22
     - 1224.5
     - 1407.1
     - 1058.1
     -
     -
     -
   * - C11
     - 38.6377
     - 2150.3
     - 2471.5
     - 1857.9
     - -0.008
     - 0.008
     - -0.024
   * - C13
     - 38.6377
     - 2150.1
     - 2471.3
     - 1857.7
     - -0.017
     - 0.000
     - -0.034
   * - C20
     - 178.8240
     - 9948.7
     - 11433.5
     - 8596.5
     -
     -
     -
   * - C21
     - 4
     - 223.01
     - 256.22
     - 192.77
     - 0.213
     - 0.184
     - 0.248
   * - C22
     - 46.3530
     - 2582.0
     - 2967.4
     - 2231.1
     - 0.124
     - 0.125
     - 0.127
   * - C23
     - 49.5669
     - 2760.4
     - 3172.3
     - 2385.3
     - 0.101
     - 0.100
     - 0.106

Every capacitor carries 2.4 to 2.5 fF of wiring between its own plates for each unit (54.6 fF for the 22 units of C10 and 449.5 fF for the 179 of C20), which the ratios of whole units cancel. Where on the unit this wiring lies was not broken down. C21 is 0.2% high because the wiring from its bottom plates to the other capacitors' top plates, 1.11 fF, is 0.5% of its 212 fF, against 13.5 fF or 0.14% for C20. The trimmed units move the drawn ratios by under 0.02% between the cap corners (the table gives C11 38.6377 units at typical and 38.6435 with high caps).

Second calculation
~~~~~~~~~~~~~~~~~~

At tt, one capacitor of each group from its unit count, the PDK's formula C = Ca (w + dw)(l + dw) with Ca = 2 fF/um2 and dw = 0.15 um (53.045 fF for a unit), and the wiring capacitance of the extraction from its bottom port to each top port of the group:

.. list-table::
   :header-rows: 1

   * - capacitor
     - units
     - devices (fF)
     - wiring to the top ports (fF)
     - sum (fF)
     - bench (fF)
   * - C11
     - 38 x 53.045 + 4.115 x 4.11 x 2
     - 2049.54
     - 95.24 + 2.22 + 3.34 = 100.80
     - 2150.34
     - 2150.34
   * - C20
     - 178 x 53.045 + 4.675 x 4.675 x 2
     - 9485.72
     - 449.46 + 0.48 + 3.07 + 9.95 = 462.96
     - 9948.68
     - 9948.68

Wiring capacitance
~~~~~~~~~~~~~~~~~~

``make array-wiring`` extracts both arrays with ``signoff extract`` and prints, with ``tiler/wiring.tcl``, the wiring capacitance between every pair of ports, summed over the extracted netlist's capacitors. The figures below are those of ``make array-wiring`` after the run of ``.ci/run`` on a clean clone of this change (2026-12-24), in fF.

array_g1::

                    c10_top  c10_bottom     c11_top  c11_bottom     c13_top  c13_bottom         vss
   c10_top                -      54.561      62.501       2.217      27.084       2.167      39.641
   c10_bottom        54.561           -       0.905      84.493       2.022      32.943      57.181
   c11_top           62.501       0.905           -      95.240      80.964       1.858      32.529
   c11_bottom         2.217      84.493      95.240           -       3.343     111.310      77.888
   c13_top           27.084       2.022      80.964       3.343           -      96.575      54.313
   c13_bottom         2.167      32.943       1.858     111.310      96.575           -     140.370
   vss               39.641      57.181      32.529      77.888      54.313     140.370           -

array_g2::

                    c20_top  c20_bottom     c21_top  c21_bottom     c22_top  c22_bottom     c23_top  c23_bottom         vss
   c20_top                -     449.460      57.394       0.644      98.209       5.699     106.320       6.053     173.580
   c20_bottom       449.460           -       0.482      54.130       3.069     162.430       9.947     120.850     323.990
   c21_top           57.394       0.482           -       9.725      48.126       0.152       8.091       0.182      12.293
   c21_bottom         0.644      54.130       9.725           -       0.169      47.987       0.292       6.257      15.008
   c22_top           98.209       3.069      48.126       0.169           -     113.890     127.610       1.471      52.131
   c22_bottom         5.699     162.430       0.152      47.987     113.890           -       3.459     184.280     113.210
   c23_top          106.320       9.947       8.091       0.292     127.610       3.459           -     123.410      88.095
   c23_bottom         6.053     120.850       0.182       6.257       1.471     184.280     123.410           -     253.280
   vss              173.580     323.990      12.293      15.008      52.131     113.210      88.095     253.280           -

The couplings between one capacitor's top plate and another's bottom plate are 0.9 to 3.4 fF in array_g1 and 0.1 to 9.9 fF in array_g2, at most 0.4% of the smaller capacitor of the pair. The largest, 9.9 fF from c20_bottom (vout) to c23_top, lies between two nodes that the section joins without a switch, and the bench counts it in C20. Top plates couple to each other through the metal5 tracks, and bottom plates through the metal2 tracks. Top plates sit at the virtual ground or at vcm in each phase, and bottom plates are always driven, so these couplings load their nodes without carrying signal charge onto a virtual ground.

Area
~~~~

.. list-table::
   :header-rows: 1

   * - array
     - sites, ring included
     - area (um2)
   * - array_g1
     - 12 x 12
     - 11791
   * - array_g2
     - 22 x 16
     - 31192

The areas are those of ``signoff run signoff/tiles.toml`` in the run of ``.ci/run`` on a clean clone of this change (2026-12-24), the GDS bounding box with the collectors. The balance in um moved units between sites only, so both areas are those of the placement before it.

Structure check
~~~~~~~~~~~~~~~

DRC and LVS both pass on an array whose dummy ring or guard ring is incomplete, so ``make check-arrays`` runs the KLayout rule deck ``tiler/structure.py`` with ``$PYTHON_EXE`` on the GDS of every array that ``make arrays`` built. The deck reads only layers and shapes, never cell names, so a renamed or flattened array is judged the same. It prints a summary and each capacitor's centroid for every array, then every violation with its rule, its capacitor or site and its place in um, and a last line of PASS or FAIL. The exit status is 0 when every array passes, 1 when any rule is broken, and 2 when an array cannot be judged: a file that is missing or cannot be read as GDS, a file with more than one top cell, an array with no shape on capm, or a layer of the list below that is missing or empty. Metal5 and via4 may be absent.

The deck flattens the array and joins the nets through tap, licon, li, mcon, metal1, via1, metal2, via2, metal3, via3 and metal4 (and via4 and metal5). A via3 cut inside capm joins the cap's top plate to metal4, and one outside capm joins metal3 to metal4. Each merged capm shape is one unit. Its top plate is the net of the capm shape, and its bottom plate is the net of metal3 at the centre of the shape. The vss net is the net of the p+ tap (tap under psdm). A unit with a plate on vss, or with both plates on one net, is a dummy, and every other unit is an active unit of the capacitor given by its two plate nets. The capacitor is named from the labels that lie on its plate nets and on no other net, so ``c10_top`` over ``c10_bottom`` is C10, and the leaf cells' own labels (top, bottom, vss), which lie on many nets, name nothing.

Sites are the centres of the units' bounding boxes. Centres within 0.05 um of each other in x form one column, and in y one row (a trimmed unit lies at the centre of its site to the 5 nm grid). The column pitch is the first gap between columns and the row pitch is the mean of the first two gaps between rows, which is half a row pair.

.. list-table::
   :header-rows: 1

   * - rule
     - printed as
     - requirement
   * - 1
     - dummy ring
     - Columns are evenly spaced, and the gaps between rows repeat in pairs, both within 0.05 um, so that no row or column of sites is missing inside the array. Every site next to an active unit, diagonals included, holds a unit or a dummy. Every site of the outermost columns and rows holds a dummy. Both plates of every dummy are on vss.
   * - 2
     - guard ring
     - The p+ tap under metal1 forms one closed loop, whose hole holds every capm shape. Where the tap has no loop, the deck closes gaps up to 20 um wide (sizing by 10 um out and back) and prints the place of each gap.
   * - 3
     - centroid
     - The area-weighted centroid of the capm shapes of every capacitor of two or more units lies within half a column pitch of the centre of the sites in x and within half a row pitch in y. The centre is the midpoint of the outermost columns and of the outermost rows.

The deck does not judge the spacing or the size of the shapes (DRC), whether the drawn units match the netlist (LVS), how the tracks are wired beyond the nets that it joins, or whether the placement balances gradients and the bowl (the placement report). A capacitor with one plate on vss is taken for a dummy, which no array of the tiler has, since its ports are the capacitors' two plates and vss. The centroid is weighted by drawn area. The placement report weights a trimmed unit by its fraction of a unit's capacitance from the table, so the two differ by up to 0.001 pitch on the N2/D5 arrays.

On the arrays of the committed N2/D5 table, ``make check-arrays`` printed the following in the run of ``.ci/run`` on a clean clone at commit b1787cb (2026-12-24):

.. list-table::
   :header-rows: 1

   * - array
     - sites, ring included
     - dummies
     - pitch x by y (um)
     - capacitor: units, dx, dy (um)
     - result
   * - array_g1
     - 12 x 12
     - 44
     - 6.600 x 10.150
     - C10: 22, 0.000, 0.000; C11: 39, -0.054, -0.055; C13: 39, +0.054, +0.055
     - PASS
   * - array_g2
     - 22 x 16
     - 72
     - 6.600 x 11.750
     - C20: 179, +0.015, -0.016; C21: 4, 0.000, 0.000; C22: 47, -0.024, +0.025; C23: 50, +0.030, +0.030
     - PASS

The largest offset is 0.008 pitch, against the limit of 0.5 pitch (3.300 um in x, 5.075 um and 5.875 um in y). Both guard rings are closed and every dummy has both plates on vss.

Two planted faults in ``tests/faults/`` are run by the sign-off on a copy of the project, with ``make arrays`` as the build and ``make check-arrays`` as the test. ``dummy_row_removed.patch`` makes the tiler draw nothing on the top row of the ring, and the deck reports every active unit of the new top row as on the outermost ring of sites, and every capacitor off centre by 0.66 to 0.67 pitch in y in array_g1 and 0.71 pitch in array_g2, because the centre of the sites moves down by half a row. These figures come from ``make arrays check-arrays`` run by hand on a clone of commit 9286016 with the patch applied. ``guard_ring_removed.patch`` makes ``leaf::guard_ring_around`` leave out the second segment of the bottom side, and the deck reports the tap ring open over the 3.3 x 0.5 um of that segment.

Tests
~~~~~

``tests/tiler.test`` places the groups of ``tests/cases/tiler_small.json`` (one to four capacitors with counts 1 to 14, odd and even totals, with and without trimmed units) and requires every capacitor with two or more units within half a pitch of the centre, every unit placed once and the ring all dummies. One group is checked against a hand calculation of the centroid and the rms distance, one against the centroid weighted by a trimmed unit, and a 4 x 2 array of two capacitors, one of them a whole unit with a half-unit trim, against a hand calculation of the rms distances and the three ratio errors. Both N2/D5 groups must keep the ratio of every two capacitors within 1 ppm under the bowl and 2 ppm under either gradient, and the test names the ratio that is over. The report is read by ``tests/placement.tcl``, which refuses a report with a garbled or missing figure or without its table, and whose choice of the worst ratio is tested with the same errors on different capacitors in both orders and with ratios just past and just inside both limits. The row-by-row placement must give a larger bowl error than the placer's on a small group and on both N2/D5 groups.

Two tests pin the grid. Groups of 13 and 14 units, on which a 7 x 2 and a 4 x 4 grid take the same area, must take the squarer 4 x 4. The column pitch must be at least the cap, the bottom plate's 0.2 um margin and the capm.11 spacing of metal3 to the cap, as read from the PDK's Magic tech file (6.54 um), and less than 0.1 um more, and the small table's group 1 must be 4 x 2. A further test copies the sources to an empty folder and runs ``make -n`` for ``arrays``, ``figures`` and ``signoff`` there, which must send both arrays to ``tiler/tile`` and none to ``cells/draw``.

The tests draw one group in Magic and hold its port labels to the netlist writer's subcircuit, run every refused table through ``tiler/tile`` and ``tiler/netlist`` and require a message and no layout, and check the ratio post-processing with errors of +-0.501% and +0.490% and -0.487% on a hand-made table, and the wiring report against hand sums.

``tests/test_structure.py`` (pytest, from ``make test``) draws planted arrays from the maps ``tests/cases/structure_*.map`` into ``build/test/structure`` and runs the deck on them. A map gives the unit, any trimmed unit's size and a site-by-site picture of the array with dummies, empty sites, whole and trimmed units and a dummy cut off its vss track, and ``tests/structure_draw.tcl`` draws it in Magic with the tiler's own shapes and paint procedures. The maps hold two capacitors on a grid of 9 x 6 sites, ring included, less the row that two of them leave out. The clean map must pass. A side dummy missing, a corner dummy missing, a dummy cut off vss, the top dummy row missing, an inner row of sites missing and an inner column missing must each give the dummy-ring violation at the site and place of a hand calculation. A ring with one segment left out must give one gap of 3.3 x 0.5 um below the sites. A ring drawn one segment in from every side, across the outer dummies, must report the MIM that lies outside it. C1 moved one column right must fail at +6.600 um and C1 moved up one row at +8.550 um. Two maps put C1 0.490 pitch right of the centre, which must pass at 3.234 um, and 0.510 pitch right, which must fail at 3.366 um, both from the hand sums in the maps. An array without a guard ring, a file that is not GDS, a missing file and a GDS with no capm shapes must each stop the deck with its message and status 2. Runs of a passing and a failing array, and of a failing array and a missing one, must give the worse status in either order and judge both arrays.

Sign-off
--------

``signoff run signoff/tiles.toml`` judges the fourteen cells of the table and the two arrays. On the run of 2026-12-24, before the poly resistors were added, every cell passed drc and pex, and every cell but the three guard-ring cells passed lvs. Those three stay open with a 'tool:' reason, as given in the guard-ring section. The array_ratio row was met at all three corners. The verdict was SIGNOFF OPEN. In the run of ``.ci/run`` at commit b1787cb the faults check caught all three planted faults: dummy_row_removed and guard_ring_removed with ``make check-arrays`` and linf_min_max with ``make check-sizing``. poly_resistor_small and poly_resistor_bias passed drc, lvs and pex in ``signoff run signoff/tiles.toml --only drc,lvs,pex`` (run of 2026-12-24), in which the other cells gave the same results as before.

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
   * - mim_unit
     - 29.16
   * - mim_dummy
     - 32.94
   * - mim_dummy_top
     - 32.94
   * - switch_pair
     - 86.42
   * - mirror
     - 508.63
   * - mirror_p
     - 438.80
   * - mirror_x2
     - 710.49
   * - diff_pair
     - 373.56
   * - diff_pair_x2
     - 664.12
   * - guard_ring
     - 6.06
   * - guard_ring_half
     - 3.19
   * - guard_ring_corner
     - 0.76
   * - poly_resistor_small
     - 36.24
   * - poly_resistor_bias
     - 262.55
   * - array_g1
     - 11791
   * - array_g2
     - 31192

The areas are those of the GDS bounding box, with the implants that Magic adds.

Pictures
--------

``doc/figures/`` holds a picture of both arrays and of every cell but the two poly resistors, named after it (for example ``doc/figures/diff_pair.png``). They were rendered from the GDS in ``build/mag/`` with the PDK's KLayout layer colours by ``doc/render_cells.py`` (``make figures``), run with ``$PYTHON_EXE``.
