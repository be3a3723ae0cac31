First integrator core placed and wired: integrating coefficients in both modes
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

* second core for the DAC path, with its own bias current
Ibdac vdd ibias_dac dc 10u

* differential DAC drive
Vdrivep drivep 0 dc 0.9 ac 0.5
Vdriven driven 0 dc 0.9 ac 0.5 180

* DC feedback through the input resistors only, crossed as the DAC's are
Lfdp x1n_dac inp_dac 1e6
Lfdn x1p_dac inn_dac 1e6

Xdac vdd 0 inp_dac inn_dac drivep driven x2p x2n x1p_dac x1n_dac vcm ibias_dac en ready fast integrator1

* start the operating point at the common mode
* Without these, source stepping failed on both cores, and its transient fallback stops long
* before the 1 MH feedback settles, which left one core's outputs at the rails.
.nodeset v(x1p)=0.9 v(x1n)=0.9 v(dacp)=0.9 v(dacn)=0.9
.nodeset v(x1p_dac)=0.9 v(x1n_dac)=0.9 v(inp_dac)=0.9 v(inn_dac)=0.9
.nodeset v(xcore.sump)=0.9 v(xcore.sumn)=0.9 v(xdac.sump)=0.9 v(xdac.sumn)=0.9

.control
* Gmin stepping found a false slow-mode operating point on the placed core, drawing
* 57 mA with the logic at mid-rail; source stepping follows the supply up as power-up does.
option gminsteps=0
foreach slow 0 1
  if $slow = 1
    alter vfast dc=0
    alter ib dc=2.5u
    alter ibdac dc=2.5u
    set mode = slow
  else
    set mode = fast
  end
  op
  let ocm = (v(x1p) + v(x1n))/2
  echo "out_cm_{$mode}_v = $&ocm"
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

    * the DAC path's coefficient
    * The DAC path subtracts, so x1 leads the DAC drive by 90 degrees at the crossing;
    * a path of the wrong sign prints its coefficient negative.
    let h_dac = (v(x1p_dac) - v(x1n_dac))/(v(drivep) - v(driven))
    let g_dac = db(h_dac)
    let lead_dac = imag(h_dac)
    meas ac fu_dac when g_dac=0 fall=1
    meas ac lead_fu find lead_dac at=fu_dac
    let k_dac = 2*pi*fu_dac/10.24e6
    if lead_fu < 0
      let k_dac = -k_dac
    end
    echo "k_dac_fast = $&k_dac"
  else
    * the slow-mode coefficient at a quarter of the clock, over the fast one
    let ratio = 4*fu/$fufast
    echo "bank_ratio = $&ratio"
  end
end
.endc
.end
