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
   * - mim_unit, mim_dummy
     - w, l of the cap
     - under 1 (capm.1) or over 30 (the largest of the PDK's generator)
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

The least length of 0.5 um is that of the g5v0d10v5 devices in the PDK.

Extraction
----------

Cells with MOS devices (switch_pair, mirror, mirror_p, mirror_x2, diff_pair and diff_pair_x2) are extracted with wire resistance, ``parasitics = "rc"`` in ``signoff/tiles.toml``. The MIM cells and the guard-ring cells contain no MOS device and keep capacitance alone (``"c"``), because Magic's resistance extraction can fail on cells with no MOS.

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

``mim_dummy`` has the plates, contact and metal4 of ``mim_unit``. Its top plate is strapped down to the bottom plate by a via3 on a metal3 and metal4 tab 0.2 um outside the cap edge on the right-hand side, so both plates are on vss. The tab lies beyond the 0.08 um that capm.5 keeps between the cap and via3.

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

Sign-off
--------

``signoff run signoff/tiles.toml`` judges the eleven cells of the table. On the run of 2026-12-24 every cell passed drc and pex, and every cell but the three guard-ring cells passed lvs. Those three stay open with a 'tool:' reason, as given in the guard-ring section. The array_ratio row stays open until the tiler and its test array exist. The verdict was SIGNOFF OPEN.

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
   * - mim_unit
     - 29.16
   * - mim_dummy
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

The areas are those of the GDS bounding box, with the implants that Magic adds.

Pictures
--------

``doc/figures/`` holds a picture of every cell, named after it (for example ``doc/figures/diff_pair.png``). They were rendered from the GDS in ``build/mag/`` with the PDK's KLayout layer colours by ``doc/render_cells.py`` (``make figures``), run with ``$PYTHON_EXE``.
