* a two-plate array with hand-set wiring
.subckt arr a_top a_bottom vss
XC1 a_top a_bottom sky130_fd_pr__cap_mim_m3_1 w=5 l=5
C0 a_top a_bottom 1e-15
C1 a_bottom a_top 2e-15
C2 a_top vss 0.5fF
C3 a_bottom inner 3e-15
C4 vss vss 7e-15
.ends arr
