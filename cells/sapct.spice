* SAPCT modulator
.subckt sapct vdd vss inp inn refp refn clk en fast bs

* bias, reference midpoint
Xbias vdd vss en fast ib1 ib2 ready bias
Xvcm vdd vss refp refn en vcm vcm

* loop filter
Xint1 vdd vss inp inn o1p o1n x2p x2n x1p x1n vcm ib1 en ready fast integrator1
Xint2 vdd vss x1p x1n o2p o2n x2p x2n vcm ib2 en ready fast integrator2

* quantizer and feedback
Xcmp vdd vss x2p x2n clk en ready fast bs dp dn comparator
Xdac vdd vss refp refn en dp dn o1p o1n o2p o2n dac

.ends sapct
