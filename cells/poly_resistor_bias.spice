* poly_resistor_bias
.subckt poly_resistor_bias a b vss
XR1 a n1 vss sky130_fd_pr__res_high_po w=0.35 l=19.46
XR2 n1 n2 vss sky130_fd_pr__res_high_po w=0.35 l=19.46
XR3 n2 n3 vss sky130_fd_pr__res_high_po w=0.35 l=19.46
XR4 n3 n4 vss sky130_fd_pr__res_high_po w=0.35 l=19.46
XR5 n4 n5 vss sky130_fd_pr__res_high_po w=0.35 l=19.46
XR6 n5 n6 vss sky130_fd_pr__res_high_po w=0.35 l=19.46
XR7 n6 n7 vss sky130_fd_pr__res_high_po w=0.35 l=19.46
XR8 n7 n8 vss sky130_fd_pr__res_high_po w=0.35 l=19.46
XR9 n8 n9 vss sky130_fd_pr__res_high_po w=0.35 l=19.46
XR10 n9 n10 vss sky130_fd_pr__res_high_po w=0.35 l=19.46
XR11 n10 n11 vss sky130_fd_pr__res_high_po w=0.35 l=19.46
XR12 n11 n12 vss sky130_fd_pr__res_high_po w=0.35 l=19.46
XR13 n12 n13 vss sky130_fd_pr__res_high_po w=0.35 l=19.46
XR14 n13 n14 vss sky130_fd_pr__res_high_po w=0.35 l=19.46
XR15 n14 n15 vss sky130_fd_pr__res_high_po w=0.35 l=19.46
XR16 n15 n16 vss sky130_fd_pr__res_high_po w=0.35 l=19.46
XR17 n16 n17 vss sky130_fd_pr__res_high_po w=0.35 l=19.46
XR18 n17 b vss sky130_fd_pr__res_high_po w=0.35 l=19.46
.ends
