* poly_resistor_small
.subckt poly_resistor_small a b vss
XR1 a n1 vss sky130_fd_pr__res_high_po w=1.41 l=5.16
XR2 n1 b vss sky130_fd_pr__res_high_po w=1.41 l=5.16
.ends
