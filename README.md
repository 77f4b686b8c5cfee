# Diotile

Diotile designs switched-capacitor filters on SKY130 from their poles and zeros to signed-off layout. A cascade filter is sized by pairing and ordering its sections with L-infinity scaling, its capacitors are tiled from hand-drawn leaf cells into common-centroid MIM arrays with dummy rings, and each section is laid out whole with its op-amps and clock. The first section is the highest-Q biquad (N2/D5, form A) of the 9th-order LPF(N) of "A Method to Minimize Total Capacitance in Cascade Realization of SC Filters".

Devices are sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5 at 3.3 V, sky130_fd_pr__cap_mim_m3_1 and sky130_fd_pr__res_high_po. No kit cell is copied.

## Set-up

```
make          # every layout and netlist, the N2/D5 capacitor arrays and the sizing of the 9th-order LPF(N), under build/
make test     # every test
```

`make sizing` sizes both filters of `tests/fixtures/` (the 9th-order LPF(N) and the 11th-order HPF(N)) into `build/sizing/`, and `make check-sizing` holds both results to the independent checker. `make arrays` tiles the two charge groups of the committed N2/D5 table (`blocks/tables/n2d5_form_a.json`) into `build/mag/array_g1.mag` and `array_g2.mag` and writes their netlists into `build/tiler/`. `make check-arrays` holds both arrays to the structure rules of the dummy ring, the guard ring and the centroids, with the KLayout deck `tiler/structure.py` run by `$PYTHON_EXE`. `make blocks` draws the bias generator (`blocks/bias.tcl`) from its parts into `build/mag/bias.mag`. `make signoff` runs both sign-off configurations, `signoff/tiles.toml` (the leaf cells and the arrays) and `signoff/biquad.toml` (the section's blocks, so far the bias generator). `make crossings` runs the bias generator's benches at the crossing corners of `signoff/crossings.toml`, outside CI, and prints the spread of its outputs. `make bias-op` prints the operating point of the bias schematic at tt with the currents of its start-up devices.

## Tools

| tool | used for |
| --- | --- |
| Magic | drawing the cells, DRC and extraction |
| netgen | LVS |
| KLayout | the kit's DRC deck, array structure checks |
| ngspice | every bench |
| tclsh with tcllib and tcltest | the sizing tool, post-processing and tests |
| python3 with numpy and pytest | the independent sizing checker and its tests, and the tests of the structure deck |
| `$PYTHON_EXE`, a python with the klayout module | the array structure deck `tiler/structure.py` |
| patch | the planted faults of the sign-off |
| `signoff` | sign-off |

The PDK is found through `PDK_ROOT`, which must hold `sky130A`.

`signoff` is the project's sign-off and must be on the PATH. A design is signed off only when the last line of `signoff run signoff/NAME.toml` is SIGNOFF PASS. Items that are not met yet are listed in `signoff/pending`, and the locked specification is kept in `signoff/*.limits.toml`, which is never edited here.

## Layout of the repository

| path | contents |
| --- | --- |
| `sizing/` | the cascade sizing tool (Tcl package and the command `sizing/size`) |
| `checker/` | the numpy checker of the sizing results and its pytest tests |
| `cells/` | one Magic Tcl drawing script and one SPICE subcircuit per leaf cell |
| `tiler/` | the common-centroid MIM array tiler, its netlist writer, the array bench's post-processing and the KLayout structure deck |
| `blocks/` | the section's blocks (so far the bias generator): schematics, tables of their parts and layout scripts, and the committed N2/D5 capacitor table |
| `benches/` | ngspice testbenches and their Tcl post-processing |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `tests/` | tcltest suites with `cases/`, `fixtures/` and `faults/` |
| `doc/` | datasheets and reports |
