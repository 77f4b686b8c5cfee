* bias_m1
.subckt bias_m1 d g s b
XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
XD1 s s s b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
XD2 d s s b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8
.ends
