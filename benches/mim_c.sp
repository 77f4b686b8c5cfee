mim capacitance of a whole unit, a trimmed unit and the smallest plate at one cap corner

.include models.spice

vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
vtrim trim 0 dc 0 ac 1
xtrim trim 0 sky130_fd_pr__cap_mim_m3_1 w=2.305 l=2.305
vleast least 0 dc 0 ac 1
xleast least 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1

.control
set num_threads=1
ac lin 1 1k 1k
let unit_ff = abs(imag(i(vunit))) / (2 * pi * 1k) * 1e15
let trim_ff = abs(imag(i(vtrim))) / (2 * pi * 1k) * 1e15
let least_ff = abs(imag(i(vleast))) / (2 * pi * 1k) * 1e15
print unit_ff trim_ff least_ff
.endc
.end
