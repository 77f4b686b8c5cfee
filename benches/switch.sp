switch pair on-resistance over vdd/2 +- 0.6 V

vsup vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0
Bdrive a 0 V = {vdd}/2 + v(sweep)
vsweep sweep 0 0
Ebuf far 0 a 0 1
vstep b far 1m

Xdut a b on off vdd 0 switch_pair

.control
set num_threads=1
dc vsweep -0.6 0.6 0.01
let ron = 1m / abs(i(vstep))
let ron_kohm = vecmax(ron) / 1k
let ron_mid_kohm = ron[60] / 1k
print ron_kohm
print ron_mid_kohm
.endc

.end
