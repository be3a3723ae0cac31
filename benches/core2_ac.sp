Second integrator core placed and wired: integrating coefficients in both modes
.include cells/integrator2.spice

* supplies, controls and the bias block's nominal currents
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vready ready 0 {vdd}
Vfast fast 0 {vdd}
Ib vdd ibias dc 10u
Vcm vcm 0 0.9

* differential drive from the first integrator
Vx1p x1p 0 dc 0.9 ac 0.5
Vx1n x1n 0 dc 0.9 ac 0.5 180

* DC feedback through the DAC resistors only, open above a fraction of a hertz
Lfp x2p dacp 1e6
Lfn x2n dacn 1e6

Xcore vdd 0 x1p x1n dacp dacn x2p x2n vcm ibias en ready fast integrator2

* second core for the DAC path, with its own bias current
Ibdac vdd ibias_dac dc 10u

* differential DAC drive
Vdrivep drivep 0 dc 0.9 ac 0.5
Vdriven driven 0 dc 0.9 ac 0.5 180

* DC feedback through the coupling resistors only, crossed as the DAC's are
Lfdp x2n_dac x1p_dac 1e6
Lfdn x2p_dac x1n_dac 1e6

Xdac vdd 0 x1p_dac x1n_dac drivep driven x2p_dac x2n_dac vcm ibias_dac en ready fast integrator2

* start the operating point at the common mode
.nodeset v(x2p)=0.9 v(x2n)=0.9 v(dacp)=0.9 v(dacn)=0.9
.nodeset v(x2p_dac)=0.9 v(x2n_dac)=0.9 v(x1p_dac)=0.9 v(x1n_dac)=0.9
.nodeset v(xcore.sump)=0.9 v(xcore.sumn)=0.9 v(xdac.sump)=0.9 v(xdac.sumn)=0.9

.control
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
  let ocm = (v(x2p) + v(x2n))/2
  echo "out_cm_{$mode}_v = $&ocm"
  * stop on an operating point away from the common mode, which no figure may come from
  let ocm_dac = (v(x2p_dac) + v(x2n_dac))/2
  if abs(ocm - 0.9) > 0.05 | abs(ocm_dac - 0.9) > 0.05
    echo "an output common mode is away from 0.9 V, no coefficient"
    quit 1
  end
  ac dec 40 1k 10meg

  * read K from the integrating part alone
  * Rs and the unit switch in series with the bank add a real part (Rs + Ron)/R to x2 over
  * its drive, which moves the magnitude's crossing by a few hundredths of a percent, so K is
  * read where the imaginary part alone crosses unity. A path of the wrong sign prints a
  * negative coefficient.
  let h = (v(x2p) - v(x2n))/(v(x1p) - v(x1n))
  let lag = -imag(h)
  let g = db(abs(lag))
  meas ac fu when g=0 fall=1
  meas ac lag_fu find lag at=fu
  let fuk = fu/1e3
  echo "fu_{$mode}_khz = $&fuk"
  if $slow = 0
    set fufast = $&fu

    * the coupling path's coefficient, K = 2 pi fu / fs
    let k12 = 2*pi*fu/10.24e6
    if lag_fu < 0
      let k12 = -k12
    end
    echo "k12_fast = $&k12"

    * the DAC path's coefficient, which subtracts, so x2 leads the DAC drive
    let h_dac = (v(x2p_dac) - v(x2n_dac))/(v(drivep) - v(driven))
    let lead_dac = imag(h_dac)
    let g_dac = db(abs(lead_dac))
    meas ac fu_dac when g_dac=0 fall=1
    meas ac lead_fu find lead_dac at=fu_dac
    let kd2 = 2*pi*fu_dac/10.24e6
    if lead_fu < 0
      let kd2 = -kd2
    end
    echo "kd2_fast = $&kd2"
  else
    * the slow-mode coefficient at a quarter of the clock, over the fast one
    let ratio = 4*fu/$fufast
    if lag_fu < 0
      let ratio = -ratio
    end
    echo "bank_ratio2 = $&ratio"
  end
end
.endc
.end
