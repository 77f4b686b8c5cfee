* mim_dummy_top
.subckt mim_dummy_top vss
XC1 vss vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends
