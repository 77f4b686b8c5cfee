* diff_pair_x2
.subckt diff_pair_x2 inp inn outp outn tail vss
XA1 outn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XA2 outn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XA3 outn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XA4 outn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XA5 outn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XA6 outn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XA7 outn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XA8 outn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XA9 outn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XA10 outn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XA11 outn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XA12 outn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XA13 outn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XA14 outn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XA15 outn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XA16 outn inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XB1 outp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XB2 outp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XB3 outp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XB4 outp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XB5 outp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XB6 outp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XB7 outp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XB8 outp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XB9 outp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XB10 outp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XB11 outp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XB12 outp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XB13 outp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XB14 outp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XB15 outp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XB16 outp inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XD1 tail vss tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XD2 tail vss tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XD3 tail vss tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XD4 tail vss tail vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
.ends
