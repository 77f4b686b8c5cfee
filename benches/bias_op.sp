bias generator operating point of the schematic at tt, with the start-up devices' currents

.include models.spice
.include bias.spice
.include bias_m1.spice
.include bias_m2.spice
.include bias_startup.spice
.include bias_kick.spice
.include bias_mirror_core.spice
.include bias_mirror_op.spice
.include bias_mirror_aux.spice
.include poly_resistor_bias.spice
.include mim_unit.spice
.param vdd = 3.3
.temp 27

vsup vdd 0 {vdd}
vload load 0 1.0
vop1 iop1 load 0
vop2 iop2 load 0
vvcm ivcm load 0
vosc iosc load 0

Xdut vdd 0 iop1 iop2 ivcm iosc bias

.control
set num_threads=1
op
let diode_a = @m.xdut.xstart.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
let kick_a = @m.xdut.xkick.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
let hold_a = @m.xdut.xhold.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
let iop1_ua = i(vop1) * 1e6
let kick_v = v(xdut.kick)
let p_minus_x_v = v(xdut.p) - v(xdut.x)
print diode_a kick_a hold_a iop1_ua kick_v p_minus_x_v
.endc

.end
