* pair as Magic extracts it: the first piece in strips of 40 and 60 - J, the second in three
.subckt pair a b g vss
X0 a net_4_175_12_035 vss sky130_fd_pr__res_high_po_0p69 l=40
X1 net_4_175_12_035 net_4_175_52_965 vss sky130_fd_pr__res_high_po_0p69 l=58.86433
X2 net_4_175_52_965 net_5_345_12_035 vss sky130_fd_pr__res_high_po_0p69 l=32.57622
X3 net_5_345_12_035 net_6_515_12_035 vss sky130_fd_pr__res_high_po_0p69 l=32.57622
X4 net_6_515_12_035 b vss sky130_fd_pr__res_high_po_0p69 l=32.57622
X5 net_5_345_12_035 net_5_345_12_035 net_5_345_12_035 sky130_fd_pr__res_high_po_0p69 l=32.57622
Cw0 net_4_175_12_035 vss 3e-16
Cw1 net_5_345_12_035 vss 6e-16
Cw2 vss net_6_515_12_035 9e-16
Cw3 net_5_345_12_035 g 1.2e-15
Cw4 g net_6_515_12_035 6e-15
Cw5 net_4_175_12_035 net_6_515_12_035 1.5e-15
Cw6 net_4_175_52_965 vss 1e-16
Cw7 a vss 2e-16
.ends pair
