* units as Magic extracts them: two flipped fingers, one other size, a dummy
.subckt core vdd vss a b g
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=2 l=1
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=5 pd=10 as=1 ps=4 w=2 l=1
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=4 l=1
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=1
X4 a n1 vss sky130_fd_pr__res_high_po_0p69 l=10
X5 n1 b vss sky130_fd_pr__res_high_po_0p69 l=10
X6 vss vss vss sky130_fd_pr__res_high_po_0p69 l=10
X7 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X8 a b sky130_fd_pr__cap_mim_m3_1 l=5 w=5
Cw0 a b 5e-16
Cw1 b g 5e-15
Cw2 a vss 2e-15
Cw3 vss a 3e-15
.ends core
