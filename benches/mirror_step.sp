one finger of the nfet mirror along its drain step at tt
.include models.spice

* gate at the reference's own vgs from the mirror bench at tt
vg g 0 1.0109
vd d 0 1.0109
X1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8

.control
set num_threads=1
dc vd 1.0109 1.65 0.01
let id = -i(vd)
let last = length(id) - 1
let step_pct = (id[last] / id[0] - 1) * 100
let gds_per_id = deriv(id) / id
let gds_per_id_low = gds_per_id[0]
let gds_per_id_high = gds_per_id[last]
let id_ua = id[0] * 1e6
print step_pct
print gds_per_id_low
print gds_per_id_high
print id_ua
.endc

.end
