* bias
.subckt bias vdd vss iop1 iop2 ivcm iosc
* vgs of m1 across r sets the current in m2
Xm1 x a vss vss bias_m1
Xm2 p x a vss bias_m2
Xr a vss vss poly_resistor_bias

* pfet mirrors, every reference diode on p
Xcore p x vdd vdd bias_mirror_core
Xop1 p iop1 vdd vdd bias_mirror_op
Xop2 p iop2 vdd vdd bias_mirror_op
Xvcm p ivcm vdd vdd bias_mirror_aux
Xosc p iosc vdd vdd bias_mirror_aux

* start-up: the supply ramp lifts kick through the capacitor, so xkick draws p down into the
* resistor until a turns xhold on and kick falls to vss; with the loop running nothing flows
* here, and the diode restarts a stalled loop where p sits a threshold above x
Xcap kick vdd mim_unit
Xkick p kick a vss bias_kick
Xhold kick a vss vss bias_kick
Xstart p p x vss bias_startup
.ends
