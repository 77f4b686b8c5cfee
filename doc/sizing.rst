Cascade sizing
==============

The sizing tool turns the zeros and poles of an elliptic SC filter into the capacitor tables of a cascade of Martin-Sedra biquads and, for an odd order, one first-order section, following *A Method to Minimize Total Capacitance in Cascade Realization of SC Filters*. It pairs every biquad zero with a biquad pole, orders the sections, scales every op-amp output to an L-infinity peak of 1 from the filter input and normalises each charge group to its smallest capacitor. It then searches every assignment for the least total capacitance, and also the smaller set that the pairing rules of section 4 of the paper allow. An independent numpy checker holds every result.

The tool is a Tcl package in ``sizing/`` with the command ``sizing/size DESCRIPTION OUTDIR``, which writes ``NAME.json`` and ``NAME.report`` into ``OUTDIR``. Both files are written under temporary names and renamed together at the end, so a run that fails leaves the last good result in place.

.. list-table::
   :header-rows: 1

   * - command
     - does
   * - ``make``
     - everything of ``make sizing``, with the layouts
   * - ``make sizing``
     - sizes the 9th-order LPF(N) and the 11th-order HPF(N), quantises every section of both and writes the N2/D5 form-A table
   * - ``make check-sizing``
     - runs ``checker/check_sizing.py`` on both results and their quantisation
   * - ``make test``
     - the tcltest suites (``tests/sizing.test`` among them) and the checker's pytest tests

Filter description
------------------

A description is a text file with one item per line. Blank lines and lines that start with ``#`` are skipped, and the filter's name is the file's root name.

.. list-table::
   :header-rows: 1

   * - line
     - meaning
   * - ``fs 1e6``
     - sampling frequency in Hz, exactly once
   * - ``zero N2 79.7``
     - the zero pair at exp(+-j 79.7 deg) on the unit circle, 0 to 180 deg
   * - ``pole D5 0.989 39.2``
     - the pole pair at 0.989 exp(+-j 39.2 deg), radius above 0 and below 1, 0 to 180 deg
   * - ``first N1 D1``
     - the first-order pair, at most once; its zero and pole lie at 0 or 180 deg
   * - ``reference A 142.2``
     - the paper's least total for a form, printed for comparison only
   * - ``assignment A N5/D2 N4/D3 N2/D5 N3/D4 N1/D1``
     - an assignment in cascade order that is sized and reported beside the searches

Names must be unique and zeros and poles equal in number. The zeros and poles outside the first-order pair make the M biquads, with 2 to 5 allowed because the pairing rules need two and the 11th order already has 86400 assignments. A line that cannot be read, a number that is not a plain decimal (``nan``, ``48,0``), a radius of 0 or of 1 or more, a radius so near 1 that its peak would need a grid of more than 2^20 intervals (above r = 0.99997), an angle outside 0 to 180 deg, unequal counts, a repeated name, a first-order pair off the real axis and an assignment that does not use every zero and pole exactly once all stop the tool with exit status 2. The message names the file and line, and no result is written.

``tests/fixtures/lpf9n.filter`` (Table 3 of the paper, with the minima of Table 6 and the assignments of Table 5) and ``tests/fixtures/hpf11n.filter`` (Table 4, with Table 6) are written by ``tclsh tests/fixtures/extract_tables.tcl PAPER tests/fixtures`` from the project's copy of the paper. The paper gives frequencies as fractions of fs, so fs is the project's 1 MHz clock.

Sections
--------

Biquads
~~~~~~~

Each biquad is the Martin-Sedra circuit of section 2.1 of the paper, with the unscaled capacitors of Table 1 and C10 = C20 = 1. Form A has C12 = C14 = 0 and form B has C21 = C14 = 0. The transfer from the section input to the first op-amp output (v1) is H1(z) of eq. (2a), and to the second (vout) H(z) of eq. (2b). With Table 1, H(z) = -(1 - 2 cos tz z^-1 + z^-2) / (1 - 2 r cos tp z^-1 + r^2 z^-2). Charge group 1 is C10 to C14 and group 2 is C20 to C23.

First-order section
~~~~~~~~~~~~~~~~~~~

The first-order pair is realised by one integrator with the integrating capacitor C0 from the virtual ground to vout. Samples n are taken at the end of phi1, and the section ahead holds the input from the end of phi1, so the input is vin(n-1) during phi2 of period n.

.. list-table::
   :header-rows: 1

   * - capacitor
     - connection
   * - C0
     - integrating, virtual ground to vout
   * - C1
     - unswitched, vin to the virtual ground
   * - C2
     - samples vin in phi1 and delivers it inverted in the same phase
   * - C3
     - samples vin in phi2 (vin(n-1)) and delivers it inverted
   * - C4
     - damping, vout to the virtual ground in phi1
   * - C5
     - samples vout at the end of phi1 and delivers it inverted in the next phi2

The charge balance at the virtual ground is::

   C0 [vo(n) - vo(n-1)] = -C1 [vi(n) - vi(n-1)] - C2 vi(n) - C3 vi(n-1) - C4 vo(n) - C5 vo(n-1)

   H(z) = -[(C1 + C2) - (C1 - C3) z^-1] / [(C0 + C4) - (C0 - C5) z^-1]

For a zero z0 of +1 (0 deg) or -1 (180 deg) and a real pole p (+r at 0 deg, -r at 180 deg), the unscaled values with C0 = 1 are:

.. list-table::
   :header-rows: 1

   * - case
     - values
   * - p > 0
     - C4 = (1 - p)/p, C5 = 0, D0 = 1/p
   * - p <= 0
     - C4 = 0, C5 = 1 - p, D0 = 1
   * - z0 = +1
     - C1 = D0, C2 = C3 = 0
   * - z0 = -1
     - C1 = 0, C2 = C3 = D0

which gives H(z) = -(1 - z0 z^-1)/(1 - p z^-1). The output scale k divides C0, C4 and C5, and the input's scale divides C1, C2 and C3. All six capacitors form one charge group.

C3 and C5 deliver their charge in phi2, so vout is valid only at the end of phi1, where the next section must sample it. C5 is needed only for a pole on the negative real axis (the 11th-order HPF(N) has p = -0.669). Its sampling plate is switched between vout and the virtual ground, so the parasitic capacitance of that plate adds to C5. That branch is therefore not insensitive to strays, and it must get the MIM top plate when the cascade is drawn. The first-order section is sized here and is not drawn in this release.

Scaling and normalisation
-------------------------

F_i is the transfer from the filter input to op-amp output i, and P is the unscaled product of the sections ahead. The scale factors of a section are k1 = 1/max|P H1| and k2 = 1/max|P H| (k = 1/max|P H| for the first-order section), over w in [0, pi]. k_in is the scale of the section's input, which is the k2 or k of the section ahead and 1 for the first. The capacitors are scaled by eqs. (10) to (13): C10 and C22 by 1/k1, C11, C12, C20 and C21 by 1/k2, and C13, C14 and C23 by 1/k_in. Each charge group is then divided by its smallest non-zero capacitor (eqs. (14) to (16)), and the section total is the sum of both groups.

Peaks are found on a uniform grid over [0, pi] of 8192 intervals, or of more when the sharpest pole needs it, because the grid is doubled until the half-power bandwidth 2 (1 - r) spans 16 intervals (32768 at r = 0.999). Every local maximum of the grid, the ends included, is refined by 48 golden-section steps on its two neighbouring intervals, which leaves a bracket of about 1e-13 rad, and the largest is taken. Every lobe is refined because the passband ripples of a partial product are of nearly equal height. The peak of a single resonator agrees with 1/((1 - r^2) sin t) to 1e-9 in the tests at r = 0.989 and r = 0.9995.

A section's scale factors depend only on the set of zeros and poles ahead of it and its own pair, not on the order of the sections ahead. The tool therefore keeps the log-magnitude of every partial product on the grid, keyed by that set and built from the set one pair smaller, and memoises every peak and section total by set and pair. For the 11th order this is 504 sets against 518400 section evaluations in the exhaustive search of one form.

Searches
--------

An assignment is a pairing of the M biquad zeros with the M biquad poles, an order of the biquads and a place for the first-order section among the M + 1 places. The exhaustive search evaluates all M! M! (M + 1) of them: 2880 for the 9th order and 86400 for the 11th.

The constrained search applies the two rules of section 4 of the paper, derived from the description. The poles are ranked by Q = sqrt(ln(r)^2 + tp^2)/(-2 ln r) with tp in radians, which is the Q of the s-plane pole s = ln z. The highest-Q pole takes biquad position M - 1 and the second highest position M. The M - 2 zeros nearest in angle to the highest-Q pole and the M - 2 other poles fill positions 1 to M - 2 in any pairing and order, and the two remaining zeros go with the two highest-Q poles in either pairing. Equal Q or equal distance keeps the order of listing. This gives ((M - 2)!)^2 x 2 x (M + 1) assignments, 40 for the 9th order and 432 for the 11th, as in section 6 (3) of the paper. ``tests/cases/sizing_shuffled.filter`` lists the 9th-order filter in another order and with other names, and gets the same rule, the same least totals and the same least-total assignments.

For each form the report gives the least total with its assignment and the second-least total, the share of assignments within 5% of the least total with and without the rules (the constrained share uses the exhaustive minimum), every section's scale factors, group totals and capacitors, and its L-infinity targets. The targets are the peak gains from the section's own input to v1 and vout with the normalised capacitors, which the section benches will read. The JSON result holds the same figures under ``forms.A`` and ``forms.B`` (``exhaustive``, ``constrained``, ``best``, ``constrained_best`` and, for a listed assignment, ``listed``).

Results
-------

The figures below come from ``make sizing check-sizing`` on 2026-12-24, with both results passing the checker.

.. list-table::
   :header-rows: 1

   * - filter
     - form
     - least total
     - second least
     - within 5%, all
     - least under the rules
     - within 5%, rules
     - Table 6
   * - 9th-order LPF(N)
     - A
     - 138.303
     - 138.644 (+0.246%)
     - 27 of 2880 (0.94%)
     - 138.303
     - 22 of 40 (55%)
     - 142.2
   * - 9th-order LPF(N)
     - B
     - 115.033
     - 115.385 (+0.306%)
     - 25 of 2880 (0.87%)
     - 115.033
     - 22 of 40 (55%)
     - 118.5
   * - 11th-order HPF(N)
     - A
     - 244.387
     - 244.840 (+0.185%)
     - 994 of 86400 (1.15%)
     - 246.935 (+1.04%)
     - 123 of 432 (28.5%)
     - 243.7
   * - 11th-order HPF(N)
     - B
     - 410.620
     - 411.150 (+0.129%)
     - 1911 of 86400 (2.21%)
     - 413.154 (+0.62%)
     - 383 of 432 (88.7%)
     - 405.4

.. list-table::
   :header-rows: 1

   * - filter
     - form
     - assignment with the least total
   * - 9th-order LPF(N)
     - A
     - N4/D3 N1/D1 N5/D2 N2/D5 N3/D4
   * - 9th-order LPF(N)
     - B
     - N5/D3 N1/D1 N4/D2 N2/D5 N3/D4
   * - 11th-order HPF(N)
     - A
     - N5/D3 N1/D1 N6/D2 N4/D6 N3/D5 N2/D4
   * - 11th-order HPF(N)
     - B
     - N6/D2 N5/D3 N2/D6 N4/D4 N3/D5 N1/D1

The least totals lie 2.7% and 2.9% below Table 6 for the 9th order and 0.3% and 1.3% above it for the 11th. The order of the two forms agrees with section 6 (6) of the paper: form B is smaller for the narrow-band LPF(N) and form A for the HPF(N). Without the rules about 1% to 2% of the assignments lie within 5% of the least total, near the paper's 2%. The paper's 11th-order figure came from 2000 random assignments, where every one of the 86400 is evaluated here. Under the rules the share is 55% for the 9th order, but 28.5% for the 11th order in form A, below the "40% or more" of section 6 (3). For the 11th order the rules also miss the least total, which puts D6 at biquad position 3 in both forms where the rules fix it at 4. Their least total lies 1.04% above it in form A and 0.62% in form B.

The section built in this release is N2/D5 of the 9th-order form-A assignment with the least total, at position 4. Its group 1 is C10 : C11 : C13 = 1 : 1.756 : 1.756 and its group 2 has C20 = 44.71, C21 = 1, C22 = 11.59 and C23 = 12.39, with targets of 61.23 (v1) and 23.38 (vout). The second-least form-A total lies 0.246% above the least, not 0.09% as the plan took from an earlier first-order section. Either gap is far above the checker's 1e-6.

Comparison with Table 5
~~~~~~~~~~~~~~~~~~~~~~~

The paper's own least-total assignments of Table 5 are listed in ``lpf9n.filter`` and sized beside the searches. Form B's is also the least total here, while form A's comes to 139.490, 0.86% above the form-A minimum found here.

.. list-table::
   :header-rows: 1

   * - form
     - section
     - CT1 here
     - CT2 here
     - CT here
     - CT1, Table 5
     - CT2, Table 5
     - CT, Table 5
   * - A
     - N5/D2
     - 5.160
     - 6.555
     - 11.715
     - 5.2
     - 6.6
     - 11.8
   * - A
     - N4/D3
     - 3.185
     - 9.393
     - 12.578
     - 3.2
     - 9.3
     - 12.5
   * - A
     - N2/D5
     - 3.357
     - 74.265
     - 77.623
     - 3.3
     - 75.9
     - 79.2
   * - A
     - N3/D4
     - 6.353
     - 24.391
     - 30.744
     - 6.5
     - 24.4
     - 30.9
   * - A
     - N1/D1
     - 6.830
     -
     - 6.830
     -
     -
     - 7.8
   * - B
     - N5/D3
     - 6.505
     - 4.880
     - 11.384
     - 6.5
     - 4.9
     - 11.4
   * - B
     - N1/D1
     - 7.959
     -
     - 7.959
     -
     -
     - 9.4
   * - B
     - N4/D2
     - 5.905
     - 6.540
     - 12.445
     - 6.0
     - 6.6
     - 12.6
   * - B
     - N2/D5
     - 53.422
     - 5.958
     - 59.380
     - 54.8
     - 6.0
     - 60.8
   * - B
     - N3/D4
     - 19.444
     - 4.421
     - 23.865
     - 19.9
     - 4.4
     - 24.3

The biquads agree within 2.6%. The largest differences are in N2/D5, whose dominant group is set by 1 - r^2 of D5, and the paper gives r = 0.989 to three digits only (0.9885 to 0.9895 moves 1 - r^2 by 4.5%). The first-order sections differ by 12% and 15% because the paper does not give its circuit, and their totals are never used as targets. In the paper's form-A assignment, N2/D5 has targets of 31.05 (v1) and 18.94 (vout), which are the gains that DR-6 of the design review used. The assignment built here has 61.23 and 23.38, so the kT/C sizing of group 1 must use these.

Generic script
~~~~~~~~~~~~~~

For comparison the tool also sizes the assignment that a generic filter script makes. Each pole pair, nearest the unit circle first, takes the nearest zero pair left in the z plane, and the sections are ordered with the poles nearest the unit circle last, as the documentation of ``scipy.signal.zpk2sos`` describes its pairing. The first-order section takes its place by the radius of its pole. The report and the JSON (``forms.A.generic``) give its total and its ratio to the least total.

.. list-table::
   :header-rows: 1

   * - filter
     - form
     - generic assignment
     - total
     - times the least total
   * - 9th-order LPF(N)
     - A
     - N1/D1 N2/D2 N3/D3 N4/D4 N5/D5
     - 184.464
     - 1.334
   * - 9th-order LPF(N)
     - B
     - N1/D1 N2/D2 N3/D3 N4/D4 N5/D5
     - 137.064
     - 1.192
   * - 11th-order HPF(N)
     - A
     - N1/D1 N2/D2 N3/D3 N4/D4 N5/D5 N6/D6
     - 344.511
     - 1.410
   * - 11th-order HPF(N)
     - B
     - N1/D1 N2/D2 N3/D3 N4/D4 N5/D5 N6/D6
     - 584.896
     - 1.424

The pairing and ordering of the paper save 16% to 30% of the capacitance against it.

Quantisation
------------

``sizing/quantise SIZING_JSON OUTDIR`` turns every section of the least-total assignment of both forms into what the tiler draws, and writes ``NAME.quantised.json`` and ``NAME.quantised.report``. ``sizing/quantise --section A:N2/D5 SIZING_JSON TABLE`` writes the table of one section and prints its report. ``make sizing`` runs both for the two filters, and writes the N2/D5 form-A table to ``build/sizing/n2d5_form_a.json``. The committed copy, ``blocks/tables/n2d5_form_a.json``, is the table that the arrays and the section draw, and a ``[[rebuilt]]`` entry of ``signoff/tiles.toml`` holds it equal to a fresh build. Its generator field names the command that wrote it.

Unit capacitor
~~~~~~~~~~~~~~

The unit is the ``mim_unit`` row of ``cells/library`` (5 x 5 um). Its capacitance comes from the PDK's continuous model of sky130_fd_pr__cap_mim_m3_1, which the sign-off's decks include: C = Ca (w + dw)(l + dw), with Ca as ``sw_cap_mim_ca`` and dw as ``sw_cap_mim_dw`` of ``parameters_cap_nom.spice``, ``parameters_cap_high.spice`` and ``parameters_cap_low.spice``. The tool reads them from PDK_ROOT and stops if the model's formula lines in ``models_capacitors.spice`` differ from the ones it follows.

.. list-table::
   :header-rows: 1

   * - cap corner
     - Ca (fF/um2)
     - dw (um)
     - 5 x 5 um unit (fF)
   * - typical (tt)
     - 2.00
     - 0.150
     - 53.045
   * - high (ss_cold)
     - 2.23
     - 0.245
     - 61.347
   * - low (ff_hot)
     - 1.78
     - 0.055
     - 45.484

``benches/mim_c.sp`` simulates a 5 um unit, a 2.305 um trimmed unit and a 1 um plate with the PDK's tt, hh and ll libraries, and ``tests/quantise.test`` holds the tool's figures to the simulated ones within 1e-5.

Multipliers
~~~~~~~~~~~

Each charge group is drawn at m units per normalised unit. The multipliers of a section are the least integers that meet three rules:

1. the smallest capacitor of the group has at least 4 units (m times its normalised value);
2. every capacitor that carries a trimmed unit has at least 3 whole units;
3. the kT/C noise at the section's output (vout of a biquad or of a first-order section) leaves at least 61 dB between a 0.5 V peak sine and the noise integrated from 0 to fs/2, one dB above the dynamic_range row.

Rule 3 holds vout alone because the dynamic_range row is measured there and the next section samples it. The noise on v1 reaches the filter's output only through its transfer to vout, which the vout figure already holds, and the swing of v1 is held by the L-infinity scaling. The noise at v1 is still computed and written, in the report with "(sets no multiplier)" and in the JSON with ``sets_multiplier`` false.

The noise is computed from the charge equations of the section. Every switched capacitor puts a charge of variance kT C on the virtual ground of its op-amp twice a period, once when it samples and once when it is discharged, at 300.15 K. Those are C11 and C13 into op-amp 1 and C21 and C22 into op-amp 2 of a biquad, and C2 to C5 of the first-order section. The unswitched capacitors (C12, C14 and C23) and the integrating ones add none. The output variance is the sum over these capacitors of 2 kT C times the sum of the squared impulse response from that virtual ground to the output, which the tool takes from the steady-state covariance of the charge equations (a discrete Lyapunov equation), with the drawn capacitances at typical. For the paper's N2/D5 assignment at one 53 fF unit per normalised unit this gives 1.21 mV and 1.08 mV rms at vout from C11 and C13, as DR-6 of the design review found.

The noise of each group falls as 1/m, so the rules fix a least m for one group only with the other held. The tool takes the pair with the least total capacitance, counted as the sum of m times each normalised capacitor (the wanted units before a trimmed unit's rounding, which the report gives per capacitor). Neither multiplier can then be lowered alone, and ``tests/quantise.test`` holds that for a small filter. The report prints every rule's figure and the least m that each rule alone would give.

Trimmed units
~~~~~~~~~~~~~

A capacitor of v units is drawn as floor(v) whole units and one trimmed unit for the fraction. The trimmed unit is sized with the model's formula at typical, square where it can be, and otherwise one 0.005 um grid step longer than wide, to come nearest to the fraction. It is at least 1 um wide (capm.1), which is 0.0499 of a unit. A smaller fraction is drawn at 1 x 1 um, or dropped below half of that, and a fraction whose square rounds to the unit's own side is drawn as a whole unit. Each of these roundings is reported with its error in units.

A trimmed unit is drawn square where it fits; on a unit that is not square its width is at most the unit's narrow side, and it becomes a whole unit only when its length rounds to the unit's long side. ``tests/quantise.test`` holds this on a 5 x 10 um unit and a 10 x 5 um one, where 3.8 units are 3 whole units and a 5 x 7.97 um trimmed one (hand figures in the test).

Switch phases and op-amp networks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each op-amp of a biquad integrates in a phase of its own, so neither waits for the other to settle. Op-amp 2 integrates in phi1 and op-amp 1 in phi2. vout changes in phi1 and is held through phi2, and every section of a cascade uses the same assignment, so a section's input changes only in phi1. C22 samples v1 in phi2 and delivers it to op-amp 2 in the next phi1, and C11 takes vout into op-amp 1 in phi2 without delay, which realises eqs. (2a) and (2b). Form A has no C12 and form B no C21, and C14 is zero in both.

.. list-table::
   :header-rows: 1

   * - capacitor
     - form
     - phi1
     - phi2
   * - C11
     - both
     - both plates to vcm
     - vout to op-amp 1's virtual ground (delay-free, inverting)
   * - C12
     - B
     - vout to op-amp 1's virtual ground, unswitched
     - the same
   * - C13
     - both
     - both plates to vcm
     - vin to op-amp 1's virtual ground (delay-free, inverting)
   * - C21
     - A
     - vout to op-amp 2's virtual ground (damping)
     - both plates to vcm
   * - C22
     - both
     - sampled plate to vcm, other plate to op-amp 2's virtual ground (delayed, non-inverting)
     - samples v1 against vcm
   * - C23
     - both
     - vin to op-amp 2's virtual ground, unswitched
     - the same
   * - C10, C20
     - both
     - integrating
     - integrating

Each op-amp therefore sees a network in each phase. Its feedback factor is the capacitance from its virtual ground back to its own output over all the capacitance on its virtual ground, without parasitics. Its switched load is every capacitor on its output other than its integrating one, and vout also carries the input capacitors of the next section of the cascade.

.. list-table::
   :header-rows: 1

   * - op-amp
     - phase
     - role
     - feedback factor
     - switched load on the output
   * - 1 (v1)
     - phi1
     - holds
     - C10 / (C10 + C12 + C14)
     - none
   * - 1 (v1)
     - phi2
     - integrates
     - C10 / (C10 + C11 + C12 + C13 + C14)
     - C22
   * - 2 (vout)
     - phi1
     - integrates
     - (C20 + C21) / (C20 + C21 + C22 + C23)
     - C21, C12 and the next section's phi1 inputs
   * - 2 (vout)
     - phi2
     - holds
     - C20 / (C20 + C23)
     - C11, C12 and the next section's phi2 inputs

.. list-table::
   :header-rows: 1

   * - next section
     - on its input in phi1
     - on its input in phi2
   * - biquad
     - C14, C23
     - C13, C14, C23
   * - first-order
     - C1, C2
     - C1, C3

The first-order section has one op-amp, which integrates in both phases: (C0 + C4) / (C0 + C1 + C2 + C4) with C4, C5 and the next section's phi1 inputs on vout in phi1, and C0 / (C0 + C1 + C3 + C5) with the next section's phi2 inputs in phi2. In form B op-amp 1 also follows the step of vout through C12 in phi1, where it has no switched charge of its own.

Every quantised section gives these figures from the drawn capacitors at typical, in ``networks`` of the JSON (op-amp, phase, role, ``feedback_factor``, ``load`` in fF with the next section's capacitors as ``next.C13`` and the like, and ``load_ff``) and in the report. ``next_section`` names the section that samples vout, with its multipliers and its input capacitors, and is null for the last section, whose vout load beyond its own capacitors is the filter's output. The op-amp and section benches, which are not built yet, will read their networks from the table. ``tests/quantise.test`` holds the figures of a form-A biquad, a form-B biquad before a first-order section, a first-order section and a last section against hand calculations with round capacitances.

N2/D5 of the 9th-order form-A assignment
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from ``make sizing`` at commit 32df440 on 2026-12-24, which wrote ``blocks/tables/n2d5_form_a.json``.

.. list-table::
   :header-rows: 1

   * - capacitor
     - group
     - normalised
     - wanted units
     - whole units
     - trimmed unit (um)
     - drawn units at typical
     - drawn at typical (pF)
   * - C10
     - 1
     - 1.0000
     - 22.000
     - 22
     - none
     - 22.0000
     - 1.1670
   * - C11
     - 1
     - 1.7563
     - 38.638
     - 38
     - 3.965 x 3.960
     - 38.6377
     - 2.0495
   * - C13
     - 1
     - 1.7563
     - 38.638
     - 38
     - 3.965 x 3.960
     - 38.6377
     - 2.0495
   * - C20
     - 2
     - 44.7059
     - 178.824
     - 178
     - 4.525 x 4.525
     - 178.8240
     - 9.4857
   * - C21
     - 2
     - 1.0000
     - 4.000
     - 4
     - none
     - 4.0000
     - 0.2122
   * - C22
     - 2
     - 11.5882
     - 46.353
     - 46
     - 2.910 x 2.910
     - 46.3530
     - 2.4588
   * - C23
     - 2
     - 12.3916
     - 49.567
     - 49
     - 3.725 x 3.730
     - 49.5669
     - 2.6293

Group 1 is drawn at m = 22, set by the noise rule, and group 2 at m = 4, which both its smallest capacitor (C21) and the noise rule set. Group 1 has 100 units (5.27 pF at typical) and group 2 280 units (14.79 pF), 380 in all. The section has 314.4 uV rms at vout (61.02 dB), of which C11 and C13 give 215 uV each and C22 75 uV. At v1 it has 823.4 uV rms (52.66 dB), which sets no multiplier. The section's gain from op-amp 1's virtual ground is 2.6 times larger to v1 than to vout, as are its signal gains from the section input (61.23 and 23.38), so holding 61 dB at v1 as well would take m = 197 and 6 (1309 units, about 70 pF). DR-13 of ``doc/design_review.rst`` records that rule and its fix.

The poles and zeros are recomputed from the drawn capacitances at each cap corner. Whole units follow the edge term dw while a trimmed unit of another size moves by a different fraction, so the ratios move with the corner. Plain rounding of every capacitor to whole units at the same multipliers is shown beside them. The shifts are in percent of the design figure, with frequencies as fractions of fs.

.. list-table::
   :header-rows: 1

   * - figure
     - design
     - typical (%)
     - high (%)
     - low (%)
     - plain rounding (%)
   * - pole frequency
     - 0.108903
     - -0.0001
     - +0.0168
     - -0.0174
     - +0.0372
   * - pole Q
     - 30.931278
     - +0.0001
     - +0.0186
     - -0.0190
     - +0.1347
   * - zero frequency
     - 0.221389
     - -0.0004
     - +0.0119
     - -0.0130
     - -0.4199

The largest shift of the pole frequency is 0.0174% (low cap corner), 115 times inside the +-2% of the peak_frequency row. Plain rounding would move it by 0.037%. The L-infinity targets from the drawn capacitances at typical are 61.2319 (v1) and 23.3795 (vout), and the table holds them for the section benches.

The networks of the section, with the next section (N3/D4, drawn at m = 11 and 4) sampling vout with C13 = 0.583 pF and C23 = 1.303 pF:

.. list-table::
   :header-rows: 1

   * - op-amp
     - phase
     - role
     - feedback factor
     - switched load (pF)
     - load in all (pF)
   * - 1 (v1)
     - phi1
     - holds
     - 1.0000
     - none
     - 0
   * - 1 (v1)
     - phi2
     - integrates
     - 0.2216
     - C22 2.459
     - 2.459
   * - 2 (vout)
     - phi1
     - integrates
     - 0.6559
     - C21 0.212, next C23 1.303
     - 1.516
   * - 2 (vout)
     - phi2
     - holds
     - 0.7830
     - C11 2.050, next C13 0.583, next C23 1.303
     - 3.936

Op-amp 1's feedback factor of 0.2216 and its 2.459 pF in phi2, and op-amp 2's 0.7830 and the 2.050 pF of C11 in phi2, are the figures that the plan expects. In phi1 op-amp 2 has 0.6559, where the plan's 0.64 leaves out C21, which returns vout to op-amp 2's virtual ground in that phase.

Every section
~~~~~~~~~~~~~

The figures come from the same ``make sizing`` run. The area is an estimate for planning only: each group as a near-square array with one ring of dummies, at a pitch of 6.6 um. The tiler sets the real pitch.

.. list-table::
   :header-rows: 1

   * - filter
     - form
     - section
     - m (groups 1, 2)
     - units
     - arrays (1000 um2)
   * - 9th-order LPF(N)
     - A
     - N4/D3
     - 4, 4
     - 65
     - 5.3
   * - 9th-order LPF(N)
     - A
     - N1/D1
     - 4
     - 31
     - 2.8
   * - 9th-order LPF(N)
     - A
     - N5/D2
     - 4, 4
     - 44
     - 4.3
   * - 9th-order LPF(N)
     - A
     - N2/D5
     - 22, 4
     - 380
     - 22.0
   * - 9th-order LPF(N)
     - A
     - N3/D4
     - 11, 4
     - 151
     - 9.9
   * - 9th-order LPF(N)
     - A
     - all
     -
     - 671
     - 44.3
   * - 9th-order LPF(N)
     - B
     - N5/D3
     - 4, 4
     - 49
     - 4.6
   * - 9th-order LPF(N)
     - B
     - N1/D1
     - 4
     - 33
     - 2.8
   * - 9th-order LPF(N)
     - B
     - N4/D2
     - 4, 4
     - 52
     - 4.6
   * - 9th-order LPF(N)
     - B
     - N2/D5
     - 4, 5
     - 246
     - 15.4
   * - 9th-order LPF(N)
     - B
     - N3/D4
     - 4, 7
     - 111
     - 8.1
   * - 9th-order LPF(N)
     - B
     - all
     -
     - 491
     - 35.4
   * - 11th-order HPF(N)
     - A
     - N5/D3
     - 28, 18
     - 346
     - 20.3
   * - 11th-order HPF(N)
     - A
     - N1/D1
     - 4
     - 49
     - 3.5
   * - 11th-order HPF(N)
     - A
     - N6/D2
     - 23, 17
     - 374
     - 22.3
   * - 11th-order HPF(N)
     - A
     - N4/D6
     - 171, 5
     - 2187
     - 108.1
   * - 11th-order HPF(N)
     - A
     - N3/D5
     - 79, 7
     - 654
     - 36.4
   * - 11th-order HPF(N)
     - A
     - N2/D4
     - 13, 12
     - 459
     - 26.7
   * - 11th-order HPF(N)
     - A
     - all
     -
     - 4069
     - 217.2
   * - 11th-order HPF(N)
     - B
     - N6/D2
     - 20, 17
     - 479
     - 27.4
   * - 11th-order HPF(N)
     - B
     - N5/D3
     - 10, 21
     - 319
     - 19.0
   * - 11th-order HPF(N)
     - B
     - N2/D6
     - 6, 120
     - 2318
     - 115.1
   * - 11th-order HPF(N)
     - B
     - N4/D4
     - 8, 30
     - 440
     - 25.4
   * - 11th-order HPF(N)
     - B
     - N3/D5
     - 6, 36
     - 892
     - 47.1
   * - 11th-order HPF(N)
     - B
     - N1/D1
     - 4
     - 25
     - 2.1
   * - 11th-order HPF(N)
     - B
     - all
     -
     - 4473
     - 236.2

Every drawn pole frequency of both filters lies within 0.13% of design at every cap corner. The noise rule sets group 1 of every section with a pole Q above about 3. The largest array of the 11th-order HPF(N) is N2/D6 of form B, 2318 units (about 115000 um2 with its rings), and in form A N4/D6 needs 2187. Under the rule that also held v1, N4/D6 of form A needed 20907 units.

Checker
-------

``checker/check_sizing.py DESCRIPTION RESULT`` reads the description with its own parser and the result JSON, and checks in this order, so that the first difference found is the one printed:

1. the result's copy of the zeros, poles and first-order pair, and its listed assignments, equal the description;
2. its own enumeration of both searches and its own derivation of the rules give the result's counts and rule;
3. for ``best``, ``constrained_best`` and ``listed`` of each form, every section's H(z) rebuilt from its capacitors by eq. (2b) (or the first-order equation above) has the description's poles as its monic denominator and a negative multiple of its zeros as its numerator, within 1e-6; the form's absent capacitors are 0, each group's smallest capacitor is 1 within 1e-9, and the group, section and assignment totals add up within 1e-9;
4. cascading the sections' own H1(z) and H(z) from the capacitors, every op-amp output peaks at 1 within 1e-6 from the filter input; scale factors, targets and capacitors equal its own within 1e-6;
5. its own brute force over every assignment gives the least total within 1e-6 (relative), the same assignment wherever the second least lies more than 1e-6 above it, the same second least, the counts within 5% and the constrained figures.

Its peaks come from a grid of 2^15 + 1 points and a zoom around every grid maximum to a bracket below 1e-10 rad. A pass prints one line that starts with ``check-sizing: NAME: pass`` and exits 0. A difference exits 1 with a line that names the form, the assignment, the section and the figure, for example ``form A, best, section 1 (N5/D2): peak of vout from the filter input is 3.554370921, not 1 within 1e-6``. A missing or garbled input exits 2 and an internal error 3.

``check_sizing.py DESCRIPTION RESULT --quantised QUANTISED --table TABLE`` also holds the quantisation, with its own code:

1. every quantised section matches its section of the sizing result, and m times each normalised capacitor gives its wanted units;
2. the unit's size is the ``mim_unit`` row of ``cells/library``, and the MIM model of the result equals the one that the checker evaluates from the PDK's own expressions for sky130_fd_pr__cap_mim_m3_1 in the tt, hh and ll libraries;
3. every drawn capacitance, rebuilt from its whole units and trimmed unit at the three cap corners, equals the result's within 1e-9, with the trimmed unit on the 0.005 um grid, at least 1 um wide and under a whole unit, and any rounding as recorded;
4. each group meets the three rules, with rule 3 judged at vout alone, and m - 1 fails one of them with the other group held, by the checker's own drawing of that section; ``least_m`` holds exactly the least m of each rule alone; and where no multiplier can be lowered alone, no other multipliers that meet the three rules give a smaller total (the sum of m times each normalised capacitor, more than 1e-9 units under the section's), by a search over every m from the group's rule-1 least up to the bound that the total sets, the first group scanned upward until its first m that meets the rules (the pairs that the search leaves out are given below);
5. the kT/C noise at every output, from transfers derived from the charge equations and |G|^2 integrated with the trapezoid rule on 2^20 intervals, agrees within 0.1 dB and meets 61 dB at vout, and ``sets_multiplier`` is true for vout and false for v1;
6. the pole and zero figures from the drawn capacitances at each cap corner and from plain rounding, with np.roots, agree within 1e-6;
7. the L-infinity targets from the drawn capacitances at typical agree within 1e-6;
8. every op-amp's output, role, feedback factor and switched load in each phase follow the checker's own phase table and drawing, with the load names exact and the figures within 1e-9 relative;
9. ``next_section`` is null exactly for the last section of the best assignment and otherwise names the next one, its multipliers meet the three rules, none can be lowered alone and none of smaller total meets them (and in a quantised result they equal that section's own), and its input capacitors are the checker's drawing of that section at those multipliers, within 1e-9 relative;
10. the generic script's assignment, paired and ordered with its own code, has the result's total and ratio.

Every difference in a quantised file is printed on its own line with the file, section, capacitor or group and figure, and the exit is 1. A missing field, or a ``sets_multiplier`` that is not true or false, exits 2. On the results of ``make sizing`` at commit 32df440 the kT/C figures of the tool and the checker differ by at most 3e-13 dB.

Of the checker's own cases, form A N2/D3 of ``tests/cases/lpf5.filter`` has v1 as the noisier output (60.05 dB at v1 and 61.13 dB at vout at m = 8 and 4). Its table redrawn at m = 11, which v1 would need, fails with "m = 11 is not the least, m = 10 meets rules 1, 2 and 3 with group 2 at m = 4".

In ``tests/cases/lpf5_sharp.filter`` D3 lies at r = 0.990, and the noise of both groups of its last biquad matters. In the pytest run at commit 58fe640, form A takes m = 7 and 4, and the table redrawn at m = 6 and 6, where neither multiplier can be lowered alone, fails with "group 1 at m = 6 and group 2 at m = 6 give a total of 574.6036 units, group 1 at m = 7 and group 2 at m = 4 meet rules 1, 2 and 3 with 416.3177". Form B takes m = 4 and 6, and its table at m = 6 and 5 fails with a total of 394.6502 units against 294.8302, so the smaller total is found at a larger m2 and at a smaller one.

The search for a smaller total draws no pair whose noise with unrounded capacitors leaves the dynamic range more than 0.5 dB under the limit. Scaling a group by m scales both terms of the charge equation that it appears in, so with unrounded capacitors each group's noise power is its power at m = 1 over m; ``checker/test_check_sizing.py`` holds that at m = 3 and 5 within 1e-9. Only the roundings of the drawn capacitors move the figure. Over m = 4 to 59 of every section of lpf9n, hpf11n and the lpf5 cases at r = 0.990, 0.999 and 0.99997, they moved the dynamic range by 0.047 dB at most (a probe run on 2026-12-24, not a test). Each pair that the search draws holds this: a drawn dynamic range more than 0.25 dB from the unrounded one stops the checker, as a check that cannot decide. Without the pruning the search drew 210000 pairs on hpf11n sized with the planted fault below, in 100 s.

The least m for rule 3 alone and the search for a smaller total take the noise on the coarsest grid on which every integral converges, from 2^12 intervals up by factors of 4 to 2^20, and the search decides a dynamic range within 0.001 dB under the limit or above it on 2^20 intervals. On a fixed grid of 2^12 intervals the checker stopped with an internal error on ``tests/cases/lpf5_sharper.filter``, whose D3 lies at r = 0.995; its quantised result now passes, and an integral that does not converge on 2^20 intervals still stops the checker.

The planted fault ``tests/faults/linf_min_max.patch`` makes the tool scale to the smallest refined lobe of each response instead of the largest. ``signoff/tiles.toml`` applies it to a copy of the project, rebuilds the two sizing results and expects ``make check-sizing`` to fail with a message that contains ``from the filter input is``. On a copy with the patch applied, the checker reports the message above for lpf9n and a vout peak of 3.027 at N6/D4 for hpf11n.

Four single-token changes to the tool once changed an output that no test held. Each was applied to a copy of the project at commit 58fe640 and run through ``make test`` and ``make sizing check-sizing`` on 2026-12-24; the copy without a change passed both. The first change was run again with the checker of commit acba878 and gave the same messages:

.. list-table::
   :header-rows: 1

   * - change
     - case that fails on it
   * - in the choice of multipliers, a group's total starts at 1.0, not 0.0
     - ``make check-sizing``: hpf11n form A N4/D6 at m = 159 and 6 (2183.1352 units) against 171 and 5 (2182.9712), and N3/D5 at 73 and 8 against 79 and 7
   * - the whole-unit test of a trimmed unit takes min(unit_w, unit_l), not max
     - the four quantise-trim-oblong cases of ``tests/quantise.test``
   * - the grid has grid_intervals + 2 points, not + 1
     - sizing-grid-points of ``tests/sizing.test`` (8194 and 32770, not 8193 and 32769)
   * - the sine of the grid's last point is 1.0, not 0.0
     - sizing-grid-last-point of ``tests/sizing.test``

The pytest cases of the least total (a table at another pair of lpf5_sharp) hold the checker's search itself, and pass on the first change because that change leaves lpf5_sharp's pairs as they are.

Run time
--------

The tool and the checker were each run three times on one pinned core, on 2026-12-24::

   OPENBLAS_NUM_THREADS=1 taskset -c 3 sizing/size tests/fixtures/lpf9n.filter /tmp/timing
   OPENBLAS_NUM_THREADS=1 taskset -c 3 python3 checker/check_sizing.py tests/fixtures/lpf9n.filter /tmp/timing/lpf9n.json

and the same for hpf11n. The table gives the median wall time of each. The checker's time holds all of its checks, of which the brute force is one part. The Tcl tool takes 2.7 to 2.8 times as long as the numpy checker.

.. list-table::
   :header-rows: 1

   * - filter
     - Tcl tool (s)
     - numpy checker (s)
     - ratio
   * - 9th-order LPF(N)
     - 5.26
     - 1.86
     - 2.8
   * - 11th-order HPF(N)
     - 24.32
     - 8.93
     - 2.7
