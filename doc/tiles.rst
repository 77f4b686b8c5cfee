Tile library
============

The tile library holds the leaf cells from which the capacitor arrays and the section are assembled. Each cell is painted by one Magic Tcl script in ``cells/`` (box, paint and label through the helpers in ``cells/lib.tcl``) and has one SPICE subcircuit beside it, written apart from the layout. No device generator of the PDK is used. ``make`` draws every cell into ``build/mag/`` with ``cells/draw``, which runs Magic in batch mode and keeps the last good views when a script fails.

Every port is labelled on metal in the cell itself, and every cell is clean in the PDK's KLayout deck and in Magic's full rules on its own.

MIM unit
--------

``mim_unit`` is one sky130_fd_pr__cap_mim_m3_1 of 5 x 5 um. The bottom plate is metal3 and extends 0.2 um beyond the cap on every side. The top plate is contacted through the cap contact to metal4.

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

The table gives the figures of ``signoff sim signoff/tiles.toml switch --corner CORNER``, run on 2026-12-23 on the extracted netlist and, with ``--schematic``, on the schematic. Both views gave the same figures to the digits shown, because the schematic lists the fingers as drawn. The extracted ron_kohm values are the ones that ``signoff run signoff/tiles.toml`` judged in the same session.

.. list-table::
   :header-rows: 1

   * - corner
     - ron_kohm
     - ron_mid_kohm
   * - tt (3.3 V, 27 C)
     - 0.692
     - 0.478
   * - ss_cold (2.7 V, -40 C, high)
     - 4.368
     - 1.769
   * - ff_hot (3.6 V, 85 C, low)
     - 0.534
     - 0.390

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

Sign-off
--------

``signoff run signoff/tiles.toml`` passes drc, lvs and pex for all three cells. The drawn areas are 29.16 um2 (mim_unit), 32.94 um2 (mim_dummy) and 86.42 um2 (switch_pair). The array_ratio row stays open until the tiler and its test array exist, and the stretch rows mirror_ratio and pair_offset wait for the mirror and diff_pair cells.
