bias generator start-up from a 10 us supply ramp, outputs at their consumers' diode level

vsup vdd 0 pwl(0 0 10u {vdd})

vload load 0 1.0
vop1 iop1 load 0
vop2 iop2 load 0
vvcm ivcm load 0
vosc iosc load 0

Xdut vdd 0 iop1 iop2 ivcm iosc bias

.control
set num_threads=1
tran 20n 40u 0 50n

* the settling time is taken from this record by benches/settle.tcl
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata bias_startup.txt i(vop1) i(vop2) i(vvcm) i(vosc)
.endc

.end
