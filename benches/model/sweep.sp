OTA large-signal transfer in a resistive feedback network, both integrators, both modes

* supplies and controls
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 {vdd}
Vcm vcm 0 0.9

* bias block, ib1 to the first OTA and ib2 to the second
Xbias vdd 0 en fast ib1 ib2 ready bias

* balanced input about the common mode, down from zero, then slow ramps up and down
* A transient ramp replaces a DC sweep, because the sweep lost Newton convergence at most
* points and its gmin stepping then found the OTA in a wrong state. The ramps lag by opposite
* amounts, so their fits are averaged. They reach 2.4 V, well past where the outputs clip, at
* the slope of 3.2 mV/us that the fits were first taken at.
Vdiff diff 0 pwl(0 0 30u -2.4 50u -2.4 1550u 2.4 1570u 2.4 3070u -2.4)
Ehalfp drivep vcm diff 0 0.5
Ehalfn driven vcm diff 0 -0.5

* resistor strips as the 160 k input resistor of the first network
.subckt strips a b sub
XR1 a n1 sub sky130_fd_pr__res_high_po w=0.69 l=83.8
XR2 n1 n2 sub sky130_fd_pr__res_high_po w=0.69 l=83.8
XR3 n2 n3 sub sky130_fd_pr__res_high_po w=0.69 l=83.8
XR4 n3 b sub sky130_fd_pr__res_high_po w=0.69 l=83.8
.ends strips

* feedback from the opposite output as in the integrators, so the output difference follows
* the input difference with a gain of one
XRi1p drivep sum1p 0 strips
XRi1n driven sum1n 0 strips
XRf1p out1n sum1p 0 strips
XRf1n out1p sum1n 0 strips
XRi2p drivep sum2p 0 strips
XRi2n driven sum2n 0 strips
XRf2p out2n sum2p 0 strips
XRf2n out2p sum2n 0 strips

* resistive loads of each integrator's output, as in the open-loop run
Rload1p out1p vcm 99k
Rload1n out1n vcm 99k
Rload2p out2p vcm 1.137meg
Rload2n out2n vcm 1.137meg

Xota1 vdd 0 sum1p sum1n out1p out1n vcm ib1 en ota
Xota2 vdd 0 sum2p sum2n out2p out2n vcm ib2 en ota

.control
set wr_singlescale
foreach slow 0 1
  if $slow = 1
    alter vfast dc=0
    set mode = slow
  else
    set mode = fast
  end
  tran 1u 3070u 0 1u

  * record input difference, output difference and supply
  let input = v(diff)
  let out1 = v(out1p) - v(out1n)
  let out2 = v(out2p) - v(out2n)
  let supply = v(vdd)
  wrdata sweep_1_{$mode}.txt input out1 supply
  wrdata sweep_2_{$mode}.txt input out2 supply
  let points = length(out1)
  echo "sweep_{$mode}_points = $&points"
end
.endc
.end
