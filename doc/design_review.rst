Design review
=============

The first Diotile block is the N2/D5 section (form A) of the 9th-order LPF(N) of
*A Method to Minimize Total Capacitance in Cascade Realization of SC Filters*,
section 6, Table 3, laid out whole with its two op-amps and its own clock at
fs = 1 MHz. Its plan was reviewed once before any design work. Every finding was
folded into the plan, and no requirement or limit of the specification was eased.

Findings
--------

DR-9 to DR-12 were found after that review, before any part was built. DR-9
and DR-10 came from probes of the PDK's models, DR-11 and DR-12 from a reading
of the revised plan against the requirements. Each finding below names the
test or run that covers it. Where that test does not exist yet, the part of
the design that will add it is given.

.. list-table::
   :header-rows: 1
   :widths: 8 32 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1 supply current at ff_hot
     - A beta multiplier with res_high_po draws 1.6 to 1.75 times its typical
       current at ff_hot with low resistors. The first budget of 125 uA
       typical then reaches 205 to 209 uA against the 200 uA of the
       supply_current row.
     - high
     - The typical total is held to 110 uA, with each part budgeted at 1.75
       times (186 uA at ff_hot). Op-amp settling is sized at ss_cold, where
       the bias falls to 0.6 times typical. The supply bench runs the
       internal clock with its trim code.
     - Not built yet. The supply bench adds it, first at ff_hot on the
       schematic once the bias exists, then as the supply_current row at
       3.3 V at all three corners.
   * - DR-2 CI time
     - 40 Monte Carlo samples of a 250 us section bench at 0.3 s per
       simulated microsecond take 50 CPU minutes alone. With the same Monte
       Carlo on the schematic, a trim search of 5 runs at 9 conditions and
       the stretch benches, CI needs 62 to 110 minutes on 2 cores against
       its 60.
     - high
     - The section bench is cut to 100 us (80 us for each Monte Carlo
       sample), which the equation-error fit allows because it needs no
       steady state. The trim search takes at most 3 short runs, and psrr
       and noise run at tt only. The budget keeps 10 minutes to spare.
     - Not built yet. The CI timing in doc/ci.rst adds it, with the whole
       ``.ci/run`` timed on two pinned cores once the section is first
       extracted.
   * - DR-3 continuous input misleads the fit
     - C13 samples vin at the end of op-amp 1's phase, half a period before
       vout is valid. On an ideal model a continuous 8-tone input gave a fit
       residual of 3.4e-3 and a false 42.5 dB notch at 0.2330 fs, 5% high.
     - medium
     - The section bench holds its input once per period, as a preceding
       section holds its output, and fits against the held values. The
       ideal model then fits exactly, with the notch at 0.2214 fs.
     - Not built yet. The section bench adds a behavioural section in
       ``tests/`` (VCVS op-amps, ideal switches), which must fit with a
       residual below 1e-6 and the notch within 0.05% of design.
   * - DR-4 tone sweep tolerances
     - At 256 samples the tone spacing (0.0039 fs) is wider than the
       half-power bandwidth of the D5 pole (0.0035 fs). The nearest tone
       read the peak 0.48% and 0.37 dB off, and the notch at 76 dB where
       the fit gave 133 dB.
     - medium
     - Each tone uses 2048 clock samples. Tones are placed on the design
       peak, at half the bandwidth either side and on the notch, and the
       swept complex gain must match the fitted one within 0.2 dB and 2
       degrees at every tone.
     - Not built yet. The tone_sweep bench adds the comparison, first on
       the behavioural section and then on the extracted section at tt,
       outside CI.
   * - DR-5 trimmed units in a one-unit group 1
     - At one 53 fF unit, C10 = 1.123 units needs a 1.655 um trimmed unit.
       The MIM edge term moves at the cap corners, so its ratio moves by
       +0.75% at ss_cold and -0.75% at ff_hot against the +-0.5% of
       array_ratio. The 1.12 and 1.23 unit capacitors sit 0.78 and 0.62
       pitch off centre against 0.5. Coupling of 0.1 fF from vout into op-amp
       1's input costs 0.19 dB on both peaks, and a fraction of 0.04 is below
       the smallest drawable trimmed unit (0.05).
     - medium
     - Each charge group gets an integer multiplier, so that its smallest
       capacitor has at least 4 units and every capacitor with a trimmed
       unit has at least 3 whole units. The tiler's test array holds both
       quantised N2/D5 tables.
     - Not built yet. The tiler adds the array bench (array_ratio at all
       three corners) and the structure check on both tables. The section
       bench adds a run of the extracted section with 0.4 fF from vout to
       op-amp 1's input, which must stay within +-0.5 dB.
   * - DR-6 kT/C dynamic range
     - The gain at the D5 peak is 19 to vout and 31 to v1. With 53 fF units,
       C11 and C13 put 1.21 mV and 1.08 mV rms on vout, 1.63 mV in all,
       which is 46.7 dB below a 0.354 V rms full scale against the 60 dB of
       dynamic_range. A 250 us noise run also spans only 2.8 time
       constants of the pole.
     - medium
     - Group 1 is drawn at about 30 units per normalised unit (smallest
       capacitor near 1.6 pF). The noise bench runs at least 1 ms after
       settling at tt and prints the uncertainty of its estimate.
     - Not built yet. The noise bench adds it, and must agree within 1 dB
       with the kT/C sum in the section datasheet.
   * - DR-7 non-overlap at ff and -40 C
     - An 8-stage thick-oxide inverter chain took 0.373 ns a stage at ff,
       -40 C and 3.6 V against 0.464 ns at ff, 85 C and 3.6 V. A 10.0 ns
       gap sized at ff_hot becomes 8.0 ns there, a condition that no locked
       corner or planned crossing ran.
     - medium
     - The clock rows run at -40 C and 85 C at every process corner, at
       2.7 V and 3.6 V. The delay chain is sized at ff, -40 C and 3.6 V, and
       that case is added to the crossings.
     - Not built yet. The clock bench adds it as the clock_nonoverlap row
       at those conditions, and the crossings run outside CI.
   * - DR-8 one unfittable Monte Carlo sample
     - The sign-off fails a statistic row when any of its samples prints no
       value. A sample whose fit cannot be trusted would then fail
       monte_carlo outright instead of counting against its 2-in-40
       allowance.
     - medium
     - Such a sample prints mc_pass = 0 with its residual and no other
       figure.
     - Not built yet. The section bench adds a case in ``tests/cases/``
       with a large residual, on which its post-processing must print
       mc_pass = 0 and no peak_error_pct.
   * - DR-9 bias spread of a beta multiplier
     - A beta multiplier of res_high_po and g5v0d10v5 devices drew 0.58
       times its typical current at ss_cold and 1.94 times at ff_hot. The
       supply then reaches 213 uA at ff_hot against the 200 uA of
       supply_current, and op-amp 2 at 0.6 of its bias took 605 ns to
       settle after a 0.45 V downward step at ss_cold, against 450 ns.
     - high
     - The bias is threshold-referenced, a long nfet's Vgs across a
       res_high_po resistor. The typical budget is 132 uA.
     - The bias bench in ``signoff/biquad.toml`` gives 0.968 to 1.140 of
       the nominal output at the three corners on the extracted block, and
       ``make crossings`` 0.740 to 1.365 over the crossings (runs of
       2026-12-24, ``doc/bias.rst``). Not built yet for the rest: the
       op-amps add the settling bench of both op-amps at ss_cold, and the
       section adds the supply_current row.
   * - DR-10 feedback factor of op-amp 1
     - The built assignment has C10 : C11 : C13 = 1 : 1.756 : 1.756, not the
       1.123 : 1.234 : 1.0 of the assignment in the cascade paper, so op-amp
       1 works at a feedback factor of about 0.22 before parasitics. Its
       finite-gain loss, 4.5/A, is 7% of the D5 pole's damping at 75 dB,
       about 0.6 dB on both peaks.
     - medium
     - The op-amps must have at least 80 dB of open-loop gain at every
       corner over the 0.5 V output range. The loop and settling benches
       use the capacitors of the built assignment.
     - The sizing tool gives the ratio, and ``tests/sizing.test`` holds
       it. Not built yet for the op-amps. The op-amps add the loop bench
       with dc_gain_db, and the section adds its peak rows.
   * - DR-11 bias spread at the crossings
     - A Vgs/R core of 10/2 um nfets, 20/2 um pfets and a 300 kOhm
       res_high_po gave 1.01 of typical at ss_cold and 1.05 at ff_hot, but
       0.69 at sf, high R, 85 C, 2.7 V and 1.41 at fs, low R, -40 C, 3.3 V,
       because the resistor's positive temperature coefficient moves the
       current the same way as the threshold. Op-amp 1 then gets about
       25 uA.
     - high
     - The budget is planned at 0.69 and 1.41 of typical (182 uA at the
       highest crossing). Both op-amps are sized to settle at the lowest,
       and both cases join the crossings. A temperature-flattening current
       or a class-AB op-amp 2 is the fallback.
     - ``make crossings`` runs the bias bench at every crossing outside CI.
       The built bias gives 0.740 at sf, high R, 85 C, 2.7 V and 1.365 at
       ss, low R, -40 C, 3.3 V (run of 2026-12-24, ``doc/bias.rst``), inside
       the planned 0.69 and 1.41, so no flattening current was added. Not
       built yet for the op-amps, which add the settling bench of both
       op-amps at the lowest crossing.
   * - DR-12 clock budget at 85 C and 2.7 V
     - A 4-bit trim (residual up to 3.5%), the resistor's temperature
       coefficient (+3.2% of period at 85 C) and an uncascoded pfet charging
       mirror at L = 2 um (4.5% to 4.9% less current at 2.7 V than at the
       3.3 V of the trim) give 0.894 MHz against the 0.9 MHz of
       clock_frequency, before any comparator delay.
     - medium
     - The charging source is cascoded, the threshold is made by the same
       current in a matched resistor, and the trim has 5 bits (residual
       1.75%). The period budget is 7.65% against the row's 10%.
     - Not built yet. The clock generator adds the clock rows at -40 C and
       85 C and at 2.7 V and 3.6 V at every process corner, and the sweep
       of every trim code at each process corner
       (``diotile:cell:clock_gen:trim_steps``).

Apart from the group-1 ratio of DR-10, none of the tests in this table exists
yet. The tests in place cover the switch
pair, which the design review found sound, and the leaf cells. The switch bench
(``benches/switch.sp``) prints ron_kohm, the worst on-resistance of switch_pair
over vdd/2 +- 0.6 V with its gates at the rails, against the 10 kOhm of
switch_on_resistance (the review found 4.5 kOhm at worst).
``signoff run signoff/tiles.toml`` runs it on the extracted netlist at tt,
ss_cold and ff_hot, and holds mim_unit, mim_dummy and switch_pair DRC, LVS and PEX clean.
These are the cells from which the arrays and every switch of the section are
built.

The sizing tool (``doc/sizing.rst``) gives N2/D5 of the built form-A
assignment a group 1 of C10 : C11 : C13 = 1 : 1.756 : 1.756, as DR-10 of the
plan states, and ``tests/sizing.test`` holds that figure. It also gives the
section's gains from its own input as 61.23 to v1 and 23.38 to vout. DR-6
used 31 and 19, which the tool reproduces for the paper's own assignment
(31.05 and 18.94). For the same sampling capacitor the kT/C noise of C11 and
C13 at vout is therefore 1.8 dB above the DR-6 estimate, and the quantisation
sizes group 1 from the tool's gains.

Quantisation
------------

``sizing/quantise`` (``doc/sizing.rst``) draws every charge group at an
integer multiplier by the rules of DR-5 and DR-6, and ``tests/quantise.test``
holds its noise sum to DR-6's own figures: 1.21 mV and 1.08 mV rms at vout from
C11 and C13 of the paper's N2/D5 at 53 fF a normalised unit. DR-13 came from
its first run, and DR-14 from a later reading of the plan with numpy models
of the section. The figures are those of ``make sizing`` at commit 32df440.

.. list-table::
   :header-rows: 1
   :widths: 8 32 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-13 kT/C at v1 sets group 1 of N2/D5
     - The noise rule held 61 dB at every op-amp output. Op-amp 1's
       virtual ground reaches v1 with 2.6 times the gain that it has to vout,
       so v1 is 8.4 dB noisier. Group 1 of N2/D5 needed m = 197 for v1
       where vout alone needs 22, and group 2 needed 6 where 4 would do
       (1309 units, about 70 pF, with C11 and C13 at 18.35 pF each). The
       op-amp budget (36 uA and 48 uA typical) was set for the smaller
       capacitors.
     - high
     - The rule holds the section's output (vout) only, where the
       dynamic_range row is measured and the next section samples. The
       noise at v1 is printed and written with ``sets_multiplier`` false
       and sets nothing. N2/D5 is now m = 22 and 4, 380 units, with
       61.02 dB at vout and 52.66 dB at v1, and the committed table is
       rebuilt from it.
     - The quantise-n2d5-vout case of ``tests/quantise.test`` (v1 is the
       noisier output and the multipliers follow vout), the checker, which
       holds the same rule with its own code and fails a table drawn at
       the multipliers that v1 would need, and the ``[[rebuilt]]`` entry
       of the tiles sign-off on the committed table.
   * - DR-14 the op-amps' networks lacked the section's switched loads
     - The op-amp plan gave each op-amp its integrating network alone. With
       each op-amp integrating in a phase of its own, op-amp 1 charges C22
       (2.46 pF at m = 22 and 4) at a feedback factor of 0.22 in phi2, and
       op-amp 2 drives C11 (2.05 pF) into op-amp 1's moving virtual ground
       in the phase where it holds, besides the next section's inputs.
     - high
     - ``doc/sizing.rst`` states the phases of both biquad forms, and every
       quantised table gives each op-amp's feedback factor and switched
       output load in phi1 and phi2, with the next section's C13 and C23
       on vout. For N2/D5 these are 0.2216 with 2.459 pF (op-amp 1, phi2)
       and 0.7830 with 3.936 pF, of which 1.887 pF is the next section's
       (op-amp 2, phi2). In phi1 op-amp 2 has 0.6559, because C21
       returns vout to its virtual ground, where the plan gave 0.64.
     - The quantise-networks cases of ``tests/quantise.test`` against hand
       calculations, and the checker's own phase table. The loop and
       settling benches that read these networks are not built yet. They
       come with the op-amps.

Second review
-------------

A second review of the plan gave five more cases, found by reading the plan and
the specification without simulation. Nothing of the section, the op-amps, the
clock generator or the Monte Carlo bench is built yet. The rule for each case
that holds is therefore carried by a pending row until its part is built.

.. list-table::
   :header-rows: 1
   :widths: 22 30 30 18

   * - Case
     - Finding
     - Rule for the part
     - Pending row
   * - 1 No load on vout. The port table gives none, and the benches load
       vout only with the section's own capacitors (C11, about 1.6 pF). The
       next section's sampling capacitors can double that load, which would
       take a 45 degree loop to about 33 degrees with no row failing.
     - Not built yet. The case holds for the plan.
     - The port table must give a maximum load on vout and vcm of at least
       the next section's sampling capacitance, and every sc_biquad and loop
       bench must connect it.
     - ``diotile:cell:sc_biquad:vout_load``
   * - 2 No bench reaches full scale. The multitone and the tones have no
       amplitude, so a small input passes every response row while a 0.5 V
       peak tone at 0.15 fs steps vout by up to 0.45 V a clock, which can
       leave the op-amps slewing at ss_cold.
     - Not built yet. The case holds for the plan. The switch bench already
       sweeps switch_pair over vdd/2 +- 0.6 V, beyond the 0.5 V full scale.
     - The section bench's held input must take v1 and vout each to 0.5 V
       peak within the fitted samples at every corner, in two runs if
       needed, with the same residual limit.
     - ``diotile:cell:sc_biquad:full_scale``
   * - 3 The clock row sees three RC values only. With 16 linear codes from
       0.65 to 1.45 (steps of 0.053) a corner can trim to 0.1% while a part
       at RC = 1.277, midway between codes 2 and 3, is left 3.4% slow and
       fails with the same drift.
     - Not built yet. The case holds for the plan.
     - All 16 trim codes are swept at each process corner. The drift from
       the trimmed frequency, combined with half the largest adjacent step in
       the used range, must stay within 10%.
     - ``diotile:cell:clock_gen:trim_steps``
   * - 4 The CI budget counts 40 Monte Carlo samples, but monte_carlo has
       no corners key and was read as 40 samples at each of three corners
       (120 in all).
     - Wrong. A samples row without a corners key runs at the typical corner
       only (see below), so monte_carlo runs 40 samples at tt and 2.7 V.
     - The CI budget counts 40 Monte Carlo samples on the extraction and 40
       on the schematic, at tt.
     - none
   * - 5 The loop bench takes one phase by feedback factor alone. Op-amp 1
       runs near C10/(C10 + Cp), above 0.9, in the phase where C11 and C13
       are off, vout drives C11 in one phase only, and the two op-amps are
       biased at 30 uA and 38 uA, so one chosen case can miss the worst loop.
     - Not built yet. The case holds for the plan.
     - The loop bench runs both op-amps as biased in the section, in both
       clock phases with that phase's loads (including the vout load of case
       1), and must print the least phase margin.
     - ``diotile:bench:loop_gain:both_phases``

For case 4, a scratch analog configuration on the three locked corners was run
with one row of ``samples = 3``, ``statistic = "mean"`` and ``at = {vdd = 2.7}``
on a res_high_po divider. The sign-off ran exactly three samples, all at tt and
2.7 V, with a different divider ratio in each. The same row with
``corners = ["tt", "ss_cold", "ff_hot"]`` ran nine. The CI table therefore
stands. Monte Carlo on the extraction is 40 samples of 80 us, 3.2 ms of
simulated time or 8 minutes on 2 cores at 0.3 s per microsecond, and the
schematic line holds the same 40 samples (3.2 ms, about 5 of its 7 minutes at
0.2 s per microsecond). The total stays at 47 minutes. A corners key on
monte_carlo would make it 120 samples and 9.6 ms, or 24 minutes on the
extraction and 18 on the schematic, about 74 minutes in all against the limit
of 60.
