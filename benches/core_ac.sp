First integrator core placed and wired: integrating coefficient in both modes
.include cells/integrator1.spice

* supplies, controls and the bias block's nominal currents
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vready ready 0 {vdd}
Vfast fast 0 {vdd}
Ib vdd ibias dc 10u
Vcm vcm 0 0.9

* differential input, second integrator held at the midpoint
Vinp inp 0 dc 0.9 ac 0.5
Vinn inn 0 dc 0.9 ac 0.5 180
Vx2p x2p 0 0.9
Vx2n x2n 0 0.9

* DC feedback through the DAC resistors only, open above a fraction of a hertz
Lfp x1p dacp 1e6
Lfn x1n dacn 1e6

Xcore vdd 0 inp inn dacp dacn x2p x2n x1p x1n vcm ibias en ready fast integrator1

* start the operating point at the common mode
.nodeset v(x1p)=0.9 v(x1n)=0.9 v(dacp)=0.9 v(dacn)=0.9 v(xcore.sump)=0.9 v(xcore.sumn)=0.9

.control
* Gmin stepping found a false slow-mode operating point on the placed core, drawing
* 57 mA with the logic at mid-rail; source stepping follows the supply up as power-up does.
option gminsteps=0
foreach slow 0 1
  if $slow = 1
    alter vfast dc=0
    alter ib dc=2.5u
    set mode = slow
  else
    set mode = fast
  end
  op
  let ocm = (v(x1p) + v(x1n))/2
  echo "out_cm_{$mode}_v = $&ocm"
  * stop on an operating point away from the common mode, which no figure may come from
  if abs(ocm - 0.9) > 0.05
    echo "out_cm_{$mode}_v is away from 0.9 V, no coefficient"
    quit 1
  end
  ac dec 40 1k 10meg
  let g = db((v(x1p) - v(x1n))/(v(inp) - v(inn)))
  meas ac fu when g=0 fall=1
  let fuk = fu/1e3
  echo "fu_{$mode}_khz = $&fuk"
  if $slow = 0
    set fufast = $&fu
    * the input path's coefficient, K = 2 pi fu / fs
    let k_input = 2*pi*fu/10.24e6
    echo "k_input_fast = $&k_input"
  else
    * the slow-mode coefficient at a quarter of the clock, over the fast one
    let ratio = 4*fu/$fufast
    echo "bank_ratio = $&ratio"
  end
end
.endc
.end
