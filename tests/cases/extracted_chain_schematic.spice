* Schematic pieces for the strip-chain cases

* two pieces of 100 in a cell of their own
.subckt halves a b sub
XR1 a n1 sub sky130_fd_pr__res_high_po w=0.69 l=100
XR2 n1 b sub sky130_fd_pr__res_high_po w=0.69 l=100
.ends halves

.subckt pair a b g vss
Xh a b vss halves
Cwg g vss 10f
.ends pair

* 60 from a, then 140 to b, written from b
.subckt uneven a b vss
XR1 b n1 vss sky130_fd_pr__res_high_po w=0.69 l=140
XR2 n1 a vss sky130_fd_pr__res_high_po w=0.69 l=60
.ends uneven

* one piece of 100 from a to ground
.subckt drain a g vss
XR1 a vss vss sky130_fd_pr__res_high_po w=0.69 l=100
.ends drain

* a leg of two pieces ending on a transistor, inside an instance
.subckt leg a g vss
XR1 a m vss sky130_fd_pr__res_high_po w=0.69 l=100
XR2 m n vss sky130_fd_pr__res_high_po w=0.69 l=100
XM1 n g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends leg

.subckt legs a g vss
Xl a g vss leg
.ends legs
