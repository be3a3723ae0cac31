* Schematic of the units case: two pieces of 10, so its two strips stay as they are
.subckt core vdd vss a b g
XR4 a n1 vss sky130_fd_pr__res_high_po w=0.69 l=10
XR5 n1 b vss sky130_fd_pr__res_high_po w=0.69 l=10
.ends core
