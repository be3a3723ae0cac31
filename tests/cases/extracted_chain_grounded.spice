* drain in two equal strips, so half of its joint's capacitance lands on ground
.subckt drain a g vss
X0 a net_1_035_7_405 vss sky130_fd_pr__res_high_po_0p69 l=49.43217
X1 net_1_035_7_405 vss vss sky130_fd_pr__res_high_po_0p69 l=49.43217
Cw0 net_1_035_7_405 vss 6e-16
Cw1 g net_1_035_7_405 8e-16
.ends drain
