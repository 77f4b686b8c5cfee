* switch_pair
.subckt switch_pair a b on off vdd vss
XMN a on b vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
XMP a off b vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5
.ends
