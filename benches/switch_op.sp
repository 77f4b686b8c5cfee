switch pair operating point at vdd/2, tt

.include models.spice
.include switch_pair.spice
.param vdd = 3.3
.temp 27

vsup vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0
va a 0 {vdd/2}
vstep b a 1m

Xdut a b on off vdd 0 switch_pair

.control
set num_threads=1
op
let ron_mid_kohm = 1m / abs(i(vstep)) / 1k
print ron_mid_kohm
print @m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vgs] @m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vth] @m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[gds]
print @m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[vgs] @m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[vth] @m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[gds]
print @m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[gds]
print @m.xdut.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.xdut.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xdut.xmp2.msky130_fd_pr__pfet_g5v0d10v5[gds]
.endc
.end
