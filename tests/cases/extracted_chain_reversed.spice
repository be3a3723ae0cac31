* pair listed from b, each strip and capacitor with its nets the other way round
.subckt pair a b g vss
X0 b net_6_515_12_035 vss sky130_fd_pr__res_high_po_0p69 l=32.57622
X1 net_6_515_12_035 net_5_345_12_035 vss sky130_fd_pr__res_high_po_0p69 l=32.57622
X2 net_5_345_12_035 net_4_175_52_965 vss sky130_fd_pr__res_high_po_0p69 l=32.57622
X3 net_4_175_52_965 net_4_175_12_035 vss sky130_fd_pr__res_high_po_0p69 l=58.86433
X4 net_4_175_12_035 a vss sky130_fd_pr__res_high_po_0p69 l=40
X5 net_5_345_12_035 net_5_345_12_035 net_5_345_12_035 sky130_fd_pr__res_high_po_0p69 l=32.57622
Cw7 vss a 2e-16
Cw6 vss net_4_175_52_965 1e-16
Cw5 net_6_515_12_035 net_4_175_12_035 1.5e-15
Cw4 net_6_515_12_035 g 6e-15
Cw3 g net_5_345_12_035 1.2e-15
Cw2 net_6_515_12_035 vss 9e-16
Cw1 vss net_5_345_12_035 6e-16
Cw0 vss net_4_175_12_035 3e-16
.ends pair
