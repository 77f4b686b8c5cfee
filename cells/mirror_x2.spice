* mirror_x2
.subckt mirror_x2 in out rail bulk
XA1 in in rail bulk sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
XA2 in in rail bulk sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
XA3 in in rail bulk sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
XA4 in in rail bulk sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
XB1 out in rail bulk sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
XB2 out in rail bulk sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
XB3 out in rail bulk sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
XB4 out in rail bulk sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
XB5 out in rail bulk sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
XB6 out in rail bulk sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
XB7 out in rail bulk sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
XB8 out in rail bulk sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
XD1 rail rail rail bulk sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
XD2 rail rail rail bulk sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8
.ends
