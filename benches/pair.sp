differential pair input offset, servoed to equal drain currents

vsup vdd 0 {vdd}
vcm cm 0 {vdd/2}
itail tail 0 10u

* drains held where a pfet mirror load would put them
vdrain drain 0 {vdd-1.1}
vsensep drain outp 0
vsensen drain outn 0

* servo from the current imbalance to the differential input
* The 1 GOhm transresistance against one side's gm (91 uS at tt) gives a loop
* gain near 1e5, so the residual is some tens of nV at the input.
Bservo diff 0 V = 1e9 * (i(vsensep) - i(vsensen))
Einp inp cm diff 0 0.5
Einn inn cm diff 0 -0.5

Xdut inp inn outp outn tail 0 diff_pair

.control
set num_threads=1
op

* offset_mv is v(inp) - v(inn) at balance, so 1 mV in series with the inp gate reads -1
let offset_mv = (v(inp) - v(inn)) * 1000
let imbalance_pa = (i(vsensen) - i(vsensep)) * 1e12
print offset_mv
print imbalance_pa
.endc

.end
