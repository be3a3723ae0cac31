First integrator loop stability

* supplies and controls
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vready ready 0 {vdd}
Vfast fast 0 {vdd}

* bias block, so the OTA current follows the corner
Xbias vdd 0 en fast ibias ib2 rdy bias
XMl2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-mode references, the OTA one carries the CMFB test signal
Vcm vcm 0 0.9
Vcmt cmt 0 dc 0.9 ac 0
Rcmt cmt vcmo 100k

* input, DAC and resonator drive at their DC levels
Vinp vinp 0 dc 0.9 ac 0
Vinn vinn 0 dc 0.9 ac 0
Rinp vinp inp 1k
Rinn vinn inn 1k
Vrefp refp 0 1.3
Vrefn refn 0 0.5
Rdacp refp dacp 300
Rdacn refn dacn 300
Rx2p vcm x2p 100
Rx2n vcm x2n 100

* loop break at the OTA outputs, series voltage and shunt current injection
Vbp x1p yp dc 0 ac 0
Vbn x1n yn dc 0 ac 0
Ibp 0 x1p dc 0 ac 0
Ibn 0 x1n dc 0 ac 0

* DC path around the integrating capacitors
Ldcp x1n sump 1e6
Ldcn x1p sumn 1e6

* second integrator input and wiring as load
XRlp1 x1p rl1 0 sky130_fd_pr__res_high_po w=0.69 l=51.4
XRlp2 rl1 rl2 0 sky130_fd_pr__res_high_po w=0.69 l=51.4
XRlp3 rl2 rl3 0 sky130_fd_pr__res_high_po w=0.69 l=51.4
XRlp4 rl3 vcm 0 sky130_fd_pr__res_high_po w=0.69 l=51.4
XRln1 x1n rm1 0 sky130_fd_pr__res_high_po w=0.69 l=51.4
XRln2 rm1 rm2 0 sky130_fd_pr__res_high_po w=0.69 l=51.4
XRln3 rm2 rm3 0 sky130_fd_pr__res_high_po w=0.69 l=51.4
XRln4 rm3 vcm 0 sky130_fd_pr__res_high_po w=0.69 l=51.4
Cwp x1p 0 10f
Cwn x1n 0 10f

* start the operating point near the reset state, with the bias block running
.nodeset v(yp)=0.9 v(yn)=0.9 v(sump)=0.9 v(sumn)=0.9 v(ibias)=0.7

Xamp vdd 0 sump sumn yp yn vcmo ibias en ota
Xnet vdd 0 inp inn dacp dacn x2p x2n x1p x1n sump sumn en ready fast network1

.control
* run each mode in turn, fast first
let pm_both = 360
foreach slow 0 1
  if $slow = 1
    alter vfast dc=0
    set mode = slow
  else
    set mode = fast
  end
  op
  let ocm = (v(yp) + v(yn))/2
  set ocm = $&ocm

  * differential voltage injection
  alter vbp acmag=1
  alter vbn acmag=1
  alter vbn acphase=180
  ac dec 20 10 1e9
  set pv = $curplot
  let tv = -v(yp)/v(x1p)
  alter vbp acmag=0
  alter vbn acmag=0

  * differential current injection
  alter ibp acmag=1
  alter ibn acmag=1
  alter ibn acphase=180
  ac dec 20 10 1e9
  let ti = i(vbp)/(1 - i(vbp))
  let tdm = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
  let tdm_db = db(tdm)
  let tdm_deg = cph(tdm)*180/pi
  meas ac fdm when tdm_db=0 fall=last
  meas ac phdm find tdm_deg at=fdm
  let pmdm = 180 + phdm - 360*floor((phdm + 180)/360)
  let gbw = fdm/1e6
  set pmdm = $&pmdm
  set gbw = $&gbw
  alter ibp acmag=0
  alter ibn acmag=0

  * open-loop gain with the real load, driven from the input
  alter vinp acmag=1
  alter vinn acmag=1
  alter vinn acphase=180
  ac dec 20 10 1e9
  let gain_db = db((v(yp) - v(yn))/(v(sump) - v(sumn)))
  meas ac a0 find gain_db at=10
  set a0 = $&a0
  alter vinp acmag=0
  alter vinn acmag=0

  * common-mode loop from the CMFB reference
  * The CMFB loop closes inside the OTA, so no break at the ports reaches it.
  * It is read as T = H/(1 - H) from the vcm pin, which came out 2 to 4 degrees
  * below a break inside the cell.
  alter vcmt acmag=1
  ac dec 20 10 1e9
  let h = (v(yp) + v(yn))/(2*v(vcmo))
  let tcm = h/(1 - h)
  let tcm_db = db(tcm)
  let tcm_deg = cph(tcm)*180/pi
  meas ac fcm when tcm_db=0 fall=last
  meas ac phcm find tcm_deg at=fcm
  let pmcm = 180 + phcm - 360*floor((phcm + 180)/360)
  let cmbw = fcm/1e6
  alter vcmt acmag=0

  let pm = pmcm
  if $pmdm < pmcm
    let pm = $pmdm
  end
  echo "pm_dm_{$mode}_deg = $pmdm"
  echo "pm_cm_{$mode}_deg = $&pmcm"
  echo "gbw_{$mode}_mhz = $gbw"
  echo "cm_bw_{$mode}_mhz = $&cmbw"
  echo "a0_{$mode}_db = $a0"
  echo "out_cm_{$mode}_v = $ocm"
  echo "pm_{$mode}_deg = $&pm"
  if pm < pm_both
    let pm_both = pm
  end
  if $slow = 0
    echo "a0_db = $a0"
  end
end
* the smaller margin of the two modes
echo "pm_deg = $&pm_both"
.endc
.end
