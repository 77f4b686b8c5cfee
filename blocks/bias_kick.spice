* bias_kick
.subckt bias_kick d g s b
XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
XD1 s s s b sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
XD2 d s s b sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
.ends
