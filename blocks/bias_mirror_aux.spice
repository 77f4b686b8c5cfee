* bias_mirror_aux
.subckt bias_mirror_aux in out rail bulk
XA1 in in rail bulk sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
XA2 in in rail bulk sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
XB1 out in rail bulk sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
XB2 out in rail bulk sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
XB3 out in rail bulk sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
XB4 out in rail bulk sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
XB5 out in rail bulk sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
XB6 out in rail bulk sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
XB7 out in rail bulk sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
XB8 out in rail bulk sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
XD1 rail rail rail bulk sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
XD2 rail rail rail bulk sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
.ends
