* mim_unit
.subckt mim_unit top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
