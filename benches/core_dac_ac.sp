First integrator core placed and wired: DAC path coefficient in fast mode
.include cells/integrator1.spice

* supplies, controls and the bias block's nominal current
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vready ready 0 {vdd}
Vfast fast 0 {vdd}
Ib vdd ibias dc 10u
Vcm vcm 0 0.9

* differential DAC drive, inputs and second integrator at the midpoint
Vdrivep dacp 0 dc 0.9 ac 0.5
Vdriven dacn 0 dc 0.9 ac 0.5 180
Vx2p x2p 0 0.9
Vx2n x2n 0 0.9

* DC feedback through the input resistors only, crossed as the DAC's are
Lfp x1n inp 1e6
Lfn x1p inn 1e6

Xcore vdd 0 inp inn dacp dacn x2p x2n x1p x1n vcm ibias en ready fast integrator1

* start the operating point at the common mode
.nodeset v(x1p)=0.9 v(x1n)=0.9 v(inp)=0.9 v(inn)=0.9 v(xcore.sump)=0.9 v(xcore.sumn)=0.9

.control
op
let ocm = (v(x1p) + v(x1n))/2
echo "out_cm_v = $&ocm"
* stop on an operating point away from the common mode, which no figure may come from
if abs(ocm - 0.9) > 0.05
  echo "out_cm_v is away from 0.9 V, no coefficient"
  quit 1
end
ac dec 40 1k 10meg

* the coefficient, K = 2 pi fu / fs
* The DAC path subtracts, so x1 leads the DAC drive by 90 degrees at the crossing;
* a path of the wrong sign prints its coefficient negative.
let h = (v(x1p) - v(x1n))/(v(dacp) - v(dacn))
let g = db(h)
let lead = imag(h)
meas ac fu when g=0 fall=1
meas ac lead_fu find lead at=fu
let k_dac = 2*pi*fu/10.24e6
if lead_fu < 0
  let k_dac = -k_dac
end
echo "k_dac_fast = $&k_dac"
.endc
.end
