* uneven with one strip of another width
.subckt uneven a b vss
X0 a net_2_515_3_105 vss sky130_fd_pr__res_high_po_0p69 l=29.43217
X1 net_2_515_3_105 net_3_685_3_105 vss sky130_fd_pr__res_high_po_1p41 l=29.43217
X2 net_3_685_3_105 net_4_855_3_105 vss sky130_fd_pr__res_high_po_0p69 l=69.43217
X3 net_4_855_3_105 b vss sky130_fd_pr__res_high_po_0p69 l=69.43217
Cw0 net_2_515_3_105 vss 4e-16
Cw1 net_4_855_3_105 vss 8e-16
.ends uneven
