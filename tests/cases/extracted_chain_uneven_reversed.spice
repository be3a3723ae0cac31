* uneven listed from b
.subckt uneven a b vss
X0 b net_4_855_3_105 vss sky130_fd_pr__res_high_po_0p69 l=69.43217
X1 net_4_855_3_105 net_3_685_3_105 vss sky130_fd_pr__res_high_po_0p69 l=69.43217
X2 net_3_685_3_105 net_2_515_3_105 vss sky130_fd_pr__res_high_po_0p69 l=29.43217
X3 net_2_515_3_105 a vss sky130_fd_pr__res_high_po_0p69 l=29.43217
Cw1 vss net_4_855_3_105 8e-16
Cw0 vss net_2_515_3_105 4e-16
.ends uneven
