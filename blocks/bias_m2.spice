* bias_m2
.subckt bias_m2 d g s b
XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XD1 s s s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
XD2 d s s b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2
.ends
