* switch_pair
.subckt switch_pair a b on off vdd vss
XMN1 a on b vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
XMN2 b on a vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
XMP1 a off b vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XMP2 b off a vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
.ends
