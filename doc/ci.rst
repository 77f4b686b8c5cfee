Continuous integration
======================

``.ci/run`` installs Debian's tcl and tcllib and, from PyPI, numpy 2.4.6 and pytest 9.0.2. It checks that magic, netgen, klayout, ngspice, signoff, tclsh, python3 and patch are on the PATH and that ``PDK_ROOT`` holds sky130A, and then runs ``make test``, ``make all`` (layouts, the two N2/D5 capacitor arrays with their netlists, the bias generator, sizing and quantisation), ``make check-arrays``, ``make check-sizing``, ``signoff run signoff/tiles.toml``, ``make pair-sigma`` and ``signoff run signoff/biquad.toml``, which holds the bias generator (drc, lvs, pex and its two benches at three corners). The tiles sign-off includes three planted faults, each in a copy of the project: linf_min_max rebuilds both sizing results and runs the checker on them, and dummy_row_removed and guard_ring_removed redraw both arrays and run the structure check on them. ``make pair-sigma`` reads the pair bench's samples from the tiles run. It prints ``signoff/pending`` at the end and fails when any step fails. A verdict of SIGNOFF OPEN passes, because every item that fails under it is listed in ``signoff/pending``.

CI must end within 60 minutes on 2 cores, with at least 10 minutes to spare.

Measured time
-------------

Each run was timed on a clean clone beside a copy of the shared folder, with an empty HOME and two cores pinned::

   git clone . /tmp/citest/main
   cd /tmp/citest/main
   HOME=$(mktemp -d) CI=true /usr/bin/time taskset -c 0,1 bash .ci/run

.. list-table::
   :header-rows: 1

   * - date
     - contents
     - wall time (s)
     - user time (s)
   * - 2026-12-23
     - tests (21), three leaf cells drawn, tiles sign-off with the switch bench at three corners
     - 13.9
     - 13.4
   * - 2026-12-24
     - tcltest (70) and pytest (52), three leaf cells drawn, both filters sized and checked, tiles sign-off with the switch bench at three corners and the linf_min_max fault
     - 122.7
     - 133.8
   * - 2026-12-24
     - tcltest (172) and pytest (52), eleven leaf cells drawn, both filters sized and checked, tiles sign-off with the switch and three mirror benches at three corners, 20 pair samples at each of three corners and the linf_min_max fault, pair sigma
     - 152.2
     - 165.8
   * - 2026-12-24
     - tcltest (207, with three ngspice runs of the MIM unit) and pytest (120), eleven leaf cells drawn, both filters sized, quantised and checked with the N2/D5 table, tiles sign-off as above with the N2/D5 table rebuilt, pair sigma
     - 188.9
     - 201.4
   * - 2026-12-24
     - commit 278ea2f: tcltest (213) and pytest (163), the checker on one BLAS thread, both filters sized, quantised and checked with the N2/D5 table at m = 22 and 4 and every op-amp network, tiles sign-off and pair sigma as above
     - 255.0
     - 242.5
   * - 2026-12-24
     - commit acba878: tcltest (219) and pytest (182), the checker's search for a smaller total in every quantised section and next section, tiles sign-off and pair sigma as above
     - 293.5
     - 273.8
   * - 2026-12-24
     - commit eec83d0: tcltest (261) and pytest (182), twelve leaf cells and the arrays array_g1 and array_g2 drawn, tiles sign-off with the arrays (drc, lvs, pex and the array bench at three corners) and pair sigma as above
     - 326.3
     - 310.1
   * - 2026-12-24
     - commit 47a2aea: tcltest (275, with the placer's ratio figures and a make -n of three targets in a copy of the sources) and pytest (182), the arrays placed in um, tiles sign-off and pair sigma as above
     - 257.3
     - 241.0
   * - 2026-12-24
     - commit b1787cb: tcltest (275) and pytest (202, 20 of them the structure deck's planted arrays), ``make check-arrays`` on both arrays, tiles sign-off with the faults dummy_row_removed and guard_ring_removed, pair sigma as above
     - 261.7
     - 249.6
   * - 2026-12-24
     - commit 52a95b7: tcltest (344, with the poly_resistor and mos refusals, the bias parts and block drawn, and the start-up and spread scripts) and pytest (203), the bias generator drawn, tiles sign-off with the two poly resistors, pair sigma, and the biquad sign-off (drc, lvs and pex of the bias generator and its parts, the bias and bias_startup benches at three corners)
     - 458.5
     - 456.4
   * - 2026-12-24
     - commit 3a1d043: as above, with nothing else running on the machine (the run of 52a95b7 shared it with a biquad sign-off run on the other cores)
     - 365.6
     - 367.6

The tiles sign-off alone, ``signoff run signoff/tiles.toml`` with both arrays, took 108.8 s wall and 120.2 s user on two pinned cores at commit eec83d0, 71 s of it the linf_min_max fault. At commit b1787cb the three faults took 60 s together.

tcl, tcllib, numpy and pytest were already installed on that machine, so the time holds no package download. On a new machine ``apt-get update`` and the install add to the first step.
