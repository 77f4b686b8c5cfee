Bias generator
==============

The bias generator feeds every analog block of the section from one threshold-referenced current. The gate-source voltage of a long nfet (m1) is placed across a res_high_po resistor (r), so the resistor current is I_R = Vgs1 / R. The same current flows in m2 and in the pfet diodes on net p, which mirror it back into m1 and out to the consumers. A beta multiplier was not used because its current follows 1/(mu R^2), and the plan's probe of one drew 0.58 times its typical current at ss_cold and 1.94 times at ff_hot. The schematic is ``blocks/bias.spice``, the layout script ``blocks/bias.tcl``, and the parts are named instances of the leaf procedures in ``blocks/bias.library``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - nominal current (uA)
     - function
   * - vdd, vss
     - supply
     -
     - 2.7 V to 3.6 V
   * - iop1
     - current out
     - 3.0
     - reference of op-amp 1, sourced into its nfet diode
   * - iop2
     - current out
     - 3.0
     - reference of op-amp 2, sourced into its nfet diode
   * - ivcm
     - current out
     - 2.0
     - reference of the vcm buffer
   * - iosc
     - current out
     - 2.0
     - reference of the oscillator

Every output is the drain of a pfet mirror at vdd, so a consumer takes it into an nfet diode of its own and mirrors it to the current it needs. The op-amps need only nfet gate voltages (tail and second-stage sink), so a sourced reference serves all four consumers. The benches hold each output at 1.0 V, about the gate-source voltage of a consumer's diode.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - instance
     - device
     - w / l (um), fingers
     - drain, gate, source
     - function
   * - Xm1
     - nfet_g5v0d10v5
     - 2 / 8, 1
     - x, a, vss
     - its Vgs sets the voltage on r
   * - Xm2
     - nfet_g5v0d10v5
     - 4 / 2, 1
     - p, x, a
     - carries I_R from the pfet diodes into r
   * - Xr
     - res_high_po
     - 0.35 / 19.3, 18 segments
     - a, vss
     - R, 365.8 kOhm at tt and 27 C
   * - Xcore
     - pfet_g5v0d10v5 mirror
     - 1 / 4, 4 reference and 4 output fingers
     - x, p, vdd
     - feeds m1
   * - Xop1, Xop2
     - pfet_g5v0d10v5 mirror
     - 1 / 4, 2 reference and 12 output fingers
     - iop1 or iop2, p, vdd
     - op-amp references
   * - Xvcm, Xosc
     - pfet_g5v0d10v5 mirror
     - 1 / 4, 2 reference and 8 output fingers
     - ivcm or iosc, p, vdd
     - vcm buffer and oscillator references
   * - Xstart
     - nfet_g5v0d10v5 diode
     - 0.42 / 8, 1
     - p, p, x
     - static start-up path
   * - Xkick
     - nfet_g5v0d10v5
     - 0.42 / 1, 1
     - p, kick, a
     - start-up injection
   * - Xhold
     - nfet_g5v0d10v5
     - 0.42 / 1, 1
     - kick, a, vss
     - holds kick at vss once a has risen
   * - Xcap
     - cap_mim_m3_1 (mim_unit)
     - 5 / 5
     - kick to vdd
     - couples the supply ramp onto kick

Every pfet mirror is an instance of the mirror procedure and has its reference fingers as diodes on p, so the 12 reference fingers (4 in Xcore and 2 in each output mirror) share I_R and each carries I_R / 12. m1 therefore runs at I_R / 3, the op-amp outputs at I_R and the vcm and oscillator outputs at 2/3 I_R. Each consumer's output fingers are interdigitated with their own reference fingers, which keeps the outputs matched where the mirrors sit apart. The dummies of every part are held off with their gates on their sources.

Sizes
-----

The current is set by R. At the typical corner Vgs1 is 1.08 V, and 18 segments of 0.35 x 19.3 um give 365.8 kOhm in the simulation library (325 Ohm/sq body at tt, 27 C), so I_R is 2.95 uA and the op-amp outputs land at 3.0 uA. The segment length was chosen for that, on the 5 nm grid. The width of 0.35 um is the least that the PDK allows for res_high_po and gives the most resistance for the area.

m1 runs at about 1 uA with W / L = 0.25, with an overdrive of about 0.3 V. At that density the rise of the overdrive with temperature, as the mobility falls, offsets part of the fall of the threshold, so the current moves less over temperature than at a wide m1 near weak inversion. A narrower m1 raises Vgs1 and with it the voltage on x (Vgs1 + Vgs2), which at 2.7 V and -40 C leaves too little for Xcore's output. The operating points of schematic decks that were not kept in the repository gave, over the crossings below, 0.69 to 1.47 times the typical current for m1 at 10 / 4 um, 0.74 to 1.39 at 2 / 8 um, and a ratio of 0.81 at tt and 2.7 V for m1 at 1 / 16 um, where the headroom runs out.

At ss_cold x sits at 2.52 V of 2.7 V, so Xcore's output fingers have only 0.18 V across them and leave saturation. m1 then receives less than I_R / 3 and its Vgs falls, which costs about 1% of I_R there. The extracted ratio at ss_cold (0.968) includes it.

The pfet fingers of 1 / 4 um carry 0.25 uA each. A channel of 4 um keeps the output conductance low, so an output at 1.0 V delivers 2.2% more than I_R at tt, against the reference diodes at 1.2 V from vdd.

Start-up
--------

The loop also has a stable state with no current, in which p sits near vdd and x and a near vss. Two paths leave it.

- Kick: while vdd ramps up, Xcap carries kick up with it. Xkick then draws current from p into the resistor, which turns on the pfet mirrors and raises a. Once a reaches the threshold of Xhold, Xhold pulls kick to vss and Xkick turns off with its gate about 1.1 V below its source. In operation no current flows in this path, because the capacitor blocks DC and Xhold has no load but kick.
- Diode: Xstart conducts from p to x while p lies a threshold above x, which lifts x until m2 turns on. In operation the bias bench prints p - x (``p_minus_x_v``), which lies between -1.12 V (ss_cold) and +0.30 V (ff_hot) at the corners and crossings, well short of the diode's threshold with its source at x. The diode alone can lift x only to a threshold below p, which at 2.7 V and -40 C is short of m2's threshold, so there the loop leaves the zero state only by slow growth from leakage. An earlier layout without the kick parts started 8.5 us after the start of the ramp at tt but 17.3 us at ss_cold (sign-off run of 2026-12-24), close to the 20 us row, and the kick was added for that reason.

A current can only flow in Xkick while kick is above a by a threshold, so the start-up draws nothing once a has risen, and in the schematic's operating point at tt (``make bias-op``, run of 2026-12-24) the drain currents of Xstart, Xkick and Xhold are all below 1e-19 A, the floor of the simulator, with kick at 0 V and p 0.25 V below x.

Layout
------

The five pfet mirrors are stacked on one n-well at vdd, over a row of the nfets (m2, m1, the start-up diode, Xkick and Xhold). The resistor stands at the left and the MIM capacitor above Xkick and Xhold. A p+ guard ring of guard_ring_half and guard_ring_corner segments encloses the block around an inner box of 82.5 x 26.4 um and is tied to vss. The outputs leave on metal2 at the right side. The nets a, x, p and kick are labelled in the top cell for probes. ``make blocks`` draws the parts into ``build/mag`` and then the block, and ``blocks/bias.tcl`` refuses to place a part whose measured size differs from its floorplan.

Sign-off
--------

``signoff/biquad.toml`` lists the block and each of its parts, extracted with wire resistance (``parasitics = "rc"``) wherever they contain MOS devices. In the sign-off run of 2026-12-24 drc, lvs (bias: 100 devices and 6 ports) and pex (bias: 285.1 fF of wiring) passed for all ten cells, and the bounding box of the block is 2329 um2.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - bound
     - kind
   * - bias_op1_ratio, bias_op2_ratio, bias_vcm_ratio, bias_osc_ratio
     - bias.iop1_ratio and the others, each output over its nominal
     - 0.69 to 1.41
     - stretch, three corners
   * - bias_supply
     - bias.iop1_ratio at 2.7 V and 3.6 V
     - 0.95 to 1.05
     - stretch, tt
   * - bias_startup
     - bias_startup.settle_us
     - at most 20 us
     - binding, three corners

The ``bias`` bench (``benches/bias.sp``) takes the operating point with every output held at 1.0 V and prints each output current in uA, its ratio to the nominal, the supply current, the bias's own current and Vgs1. The ``bias_startup`` bench (``benches/bias_startup.sp``) ramps vdd from 0 V in 10 us, records the four output currents for 40 us, and ``benches/settle.tcl`` prints ``settle_us``, the time from the start of the ramp after which every output stays within 2% of its last value. The script refuses a record in which an output ends under 0.5 uA (the loop has not started), or is within the band for less than the last 10 us, so such a run prints no figure and the row fails.

Results
-------

The figures below come from the extracted netlist (``signoff run signoff/biquad.toml`` and ``make crossings``, runs of 2026-12-24).

.. list-table::
   :header-rows: 1

   * - corner
     - iop1, iop2 (uA)
     - ivcm, iosc (uA)
     - ratio
     - own current (uA)
     - Vgs1 (V)
     - start-up (us)
   * - tt
     - 3.010
     - 2.007
     - 1.003
     - 3.93
     - 1.080
     - 7.70
   * - ss_cold
     - 2.905
     - 1.937
     - 0.968
     - 3.76
     - 1.130
     - 9.60
   * - ff_hot
     - 3.421
     - 2.281
     - 1.140
     - 4.12
     - 1.030
     - 9.20
   * - tt, 2.7 V
     - 2.968
     - 1.979
     - 0.989
     - 3.89
     - 1.076
     -
   * - tt, 3.6 V
     - 3.027
     - 2.018
     - 1.009
     - 3.94
     - 1.082
     -

The four ratios agree within 0.001 at every corner, so the table gives one. The own current is the supply current less the four outputs, that is I_R in the diodes and I_R / 3 in m1. It lies well within the 8 uA of the current budget, and the 10 uA delivered at the outputs is counted in the consumers' budgets. From 2.7 V to 3.6 V the outputs move by 2.0% at tt.

Crossings
---------

``make crossings`` runs the ``bias`` and ``bias_startup`` benches once at each corner of ``signoff/crossings.toml`` with ``signoff sim``, which adds the crossings of the plan to the locked corners, and ``benches/spread.tcl`` prints the ratios with the lowest and the highest. Where the plan gives no supply the crossing runs at 3.3 V, and where it names no passives they are typical.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - passives
     - temp (C)
     - vdd (V)
     - iop1, iop2 ratio
     - ivcm, iosc ratio
     - start-up (us)
   * - ss_cold_low
     - ss
     - low
     - -40
     - 3.3
     - 1.365
     - 1.365
     - 8.35
   * - ff_hot_high
     - ff
     - high
     - 85
     - 3.3
     - 0.785
     - 0.785
     - 8.80
   * - ff_cold_low_3v6
     - ff
     - low
     - -40
     - 3.6
     - 1.314
     - 1.314
     - 9.30
   * - ff_hot_2v7
     - ff
     - typical
     - 85
     - 2.7
     - 0.868
     - 0.868
     - 8.75
   * - ss_hot_high_2v7
     - ss
     - high
     - 85
     - 2.7
     - 0.844
     - 0.844
     - 9.05
   * - sf_hot_high_2v7
     - sf
     - high
     - 85
     - 2.7
     - 0.740
     - 0.740
     - 8.25
   * - fs_cold_low
     - fs
     - low
     - -40
     - 3.3
     - 1.349
     - 1.350
     - 8.50
   * - sf_cold_2v7
     - sf
     - typical
     - -40
     - 2.7
     - 1.005
     - 1.005
     - 9.20
   * - fs_cold_2v7
     - fs
     - typical
     - -40
     - 2.7
     - 1.085
     - 1.085
     - 9.75

The lowest ratio is 0.740 at sf, high passives, 85 C and 2.7 V, and the highest 1.365 at ss, low passives, -40 C and 3.3 V. Both lie inside the 0.69 and 1.41 for which the current budget and the op-amps' settling are planned, so the spread costs nothing there and needs no flattening. The op-amps' settling case is the lowest crossing, where op-amp 2 receives 2.22 uA in place of 3.0 uA. At the highest crossing the budget table's 120 uA of bias-fed current becomes 164 uA, or 176 uA with the phase generator's 12 uA, against the 200 uA of the supply row. Every crossing starts within 9.75 us.

Second calculation
------------------

At tt the bench gives Vgs1 = 1.0805 V. The drawn resistor, from the simulation library's sheet resistance of 325 Ohm/sq, is 18 segments of a body 325 x (19.46 + 0.247) / 0.3262 = 19638 Ohm at 30 C, corrected by the temperature coefficient of +0.514e-3 per K to 19607 Ohm at 27 C, and a head of 345.83 / (0.3262 + 0.1558) = 718 Ohm, in all 365.8 kOhm. Here 19.46 um is the length that Magic extracts for a 19.3 um body and 0.3262 um the model's effective width of a 0.35 um segment. Vgs1 / R is then 2.953 uA. The bench's reference current, three quarters of the own current (I_R + I_R / 3), is 2.944 uA, 0.3% lower. The op-amp outputs read 3.010 uA, 2.2% above I_R because of their larger drain voltage.

Tests
-----

``tests/settle.test`` holds the start-up script to hand figures: outputs that settle at 12 us and 8 us in both column orders, an excursion of 1.9% and of 2.1% above and below the last value, a least value just under and just over the smallest output, a hold just shorter and just longer than the settled tail, and garbled, ragged, non-numeric, reversed, headerless, short and missing records. ``tests/spread.test`` gives ``benches/spread.tcl`` logs whose extremes lie in different corners and outputs, in both orders, and garbled, missing, repeated and non-numeric figures. ``tests/cells.test`` refuses a resistor under 0.35 um wide or of zero length, draws every part of the bias and the block, and checks their ports.
