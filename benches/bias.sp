bias generator, every output into the diode level that its consumer holds it at

vsup vdd 0 {vdd}

* the op-amps, the vcm buffer and the oscillator each take their reference into an nfet diode
vload load 0 1.0
vop1 iop1 load 0
vop2 iop2 load 0
vvcm ivcm load 0
vosc iosc load 0

Xdut vdd 0 iop1 iop2 ivcm iosc bias

.control
set num_threads=1
op

let iop1_ua = i(vop1) * 1e6
let iop2_ua = i(vop2) * 1e6
let ivcm_ua = i(vvcm) * 1e6
let iosc_ua = i(vosc) * 1e6

* ratios to the nominal outputs of the current budget, 3 uA for the op-amps and 2 uA for the others
let iop1_ratio = iop1_ua / 3
let iop2_ratio = iop2_ua / 3
let ivcm_ratio = ivcm_ua / 2
let iosc_ratio = iosc_ua / 2

* the core draws the resistor current through 12 diode fingers and a third of it in m1
let idd_ua = -i(vsup) * 1e6
let ibias_ua = idd_ua - iop1_ua - iop2_ua - ivcm_ua - iosc_ua
let iref_ua = ibias_ua * 0.75
let vgs_v = v(xdut.a)

* the start-up diode from p to x must stay a threshold short of conducting
let p_minus_x_v = v(xdut.p) - v(xdut.x)

print iop1_ua iop2_ua ivcm_ua iosc_ua
print iop1_ratio iop2_ratio ivcm_ratio iosc_ratio
print idd_ua ibias_ua iref_ua vgs_v p_minus_x_v
.endc

.end
