* Schematic with a garbled length
.subckt uneven a b vss
XR1 b n1 vss sky130_fd_pr__res_high_po w=0.69 l=140
XR2 n1 a vss sky130_fd_pr__res_high_po w=0.69 l=6O
.ends uneven
