pfet current mirror, output against its drawn ratio at the op-amp bias

vsup vdd 0 {vdd}
iref in 0 5u
vout far 0 {vdd/2}
vnudge out far 0

Xdut in out vdd vdd mirror_p

.control
set num_threads=1

* second point, 10 mV less source-drain voltage, gives the output conductance
dc vnudge 0 10m 10m
let iout = i(vnudge)

let ratio_error_pct = (iout[0] / 5u - 1) * 100
let vgs_v = v(vdd)[0] - v(in)[0]
let drain_step_v = v(in)[0] - v(out)[0]
let gds_per_id = (iout[0] - iout[1]) / 10m / iout[0]
print ratio_error_pct
print vgs_v
print drain_step_v
print gds_per_id
.endc

.end
