array ratio bench, every top plate at a virtual ground and one bottom plate driven at a time

* one copy of an array for each driven capacitor; the other bottom plates sit at vcm, and all top
* plates of a copy meet in one ammeter at vcm, as in the phase in which its op-amp integrates

vcm vcm 0 {vdd/2}
vdrive drive vcm dc 0 ac 1

v10 top10 vcm 0
x10 top10 drive top10 vcm top10 vcm 0 array_g1
v11 top11 vcm 0
x11 top11 vcm top11 drive top11 vcm 0 array_g1
v13 top13 vcm 0
x13 top13 vcm top13 vcm top13 drive 0 array_g1

v20 top20 vcm 0
x20 top20 drive top20 vcm top20 vcm top20 vcm 0 array_g2
v21 top21 vcm 0
x21 top21 vcm top21 drive top21 vcm top21 vcm 0 array_g2
v22 top22 vcm 0
x22 top22 vcm top22 vcm top22 drive top22 vcm 0 array_g2
v23 top23 vcm 0
x23 top23 vcm top23 vcm top23 vcm top23 drive 0 array_g2

.control
set num_threads=1
ac lin 1 1k 1k
let c10_ff = abs(imag(i(v10))) / (2 * pi * 1k) * 1e15
let c11_ff = abs(imag(i(v11))) / (2 * pi * 1k) * 1e15
let c13_ff = abs(imag(i(v13))) / (2 * pi * 1k) * 1e15
let c20_ff = abs(imag(i(v20))) / (2 * pi * 1k) * 1e15
let c21_ff = abs(imag(i(v21))) / (2 * pi * 1k) * 1e15
let c22_ff = abs(imag(i(v22))) / (2 * pi * 1k) * 1e15
let c23_ff = abs(imag(i(v23))) / (2 * pi * 1k) * 1e15
print c10_ff c11_ff c13_ff c20_ff c21_ff c22_ff c23_ff
.endc
.end
