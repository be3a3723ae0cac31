* legs as signoff extracts it flat: the instance's inner nets named xl_m and xl_n
.subckt legs a g vss
X0 a net_4_175_12_035 vss sky130_fd_pr__res_high_po_0p69 l=40
X1 net_4_175_12_035 xl_m vss sky130_fd_pr__res_high_po_0p69 l=58.86433
X2 xl_m net_5_345_12_035 vss sky130_fd_pr__res_high_po_0p69 l=32.57622
X3 net_5_345_12_035 net_6_515_12_035 vss sky130_fd_pr__res_high_po_0p69 l=32.57622
X4 net_6_515_12_035 xl_n vss sky130_fd_pr__res_high_po_0p69 l=32.57622
X5 xl_n g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 net_4_175_12_035 vss 3e-16
Cw1 xl_n vss 6e-16
.ends legs
