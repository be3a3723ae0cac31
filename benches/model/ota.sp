OTA open-loop gain and unity-gain frequency, both integrators, both modes

* supplies and controls
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vfast fast 0 {vdd}
Vcm vcm 0 0.9

* bias block, ib1 to the first OTA and ib2 to the second
Xbias vdd 0 en fast ib1 ib2 ready bias

* DC feedback through large inductors, AC drive through large capacitors
Vacp acp 0 dc 0 ac 0.5
Vacn acn 0 dc 0 ac 0.5 180
L1p out1p in1n 1e6
L1n out1n in1p 1e6
C1p acp in1p 1
C1n acn in1n 1
L2p out2p in2n 1e6
L2n out2n in2p 1e6
C2p acp in2p 1
C2n acn in2n 1

* first OTA load per side: the C1 bank to the virtual ground and the 99 k coupling resistor
* of the second integrator
Cload1p out1p vcm 3.59p
Cload1n out1n vcm 3.59p
Rload1p out1p vcm 99k
Rload1n out1n vcm 99k

* second OTA load per side: Rs and the C2 bank to the virtual ground, the resonator T network
* as seen with a differential drive (1 M plus 1 M in parallel with half the bridge), and the
* comparator input
Rs2p out2p bank2p 2.5k
Rs2n out2n bank2n 2.5k
Cload2p bank2p vcm 4.0p
Cload2n bank2n vcm 4.0p
Rload2p out2p vcm 1.137meg
Rload2n out2n vcm 1.137meg
Cq2p out2p 0 30f
Cq2n out2n 0 30f

Xota1 vdd 0 in1p in1n out1p out1n vcm ib1 en ota
Xota2 vdd 0 in2p in2n out2p out2n vcm ib2 en ota

.control
foreach slow 0 1
  if $slow = 1
    alter vfast dc=0
    alter cload1p = 14.36e-12
    alter cload1n = 14.36e-12
    alter cload2p = 16.0e-12
    alter cload2n = 16.0e-12
    set mode = slow
  else
    set mode = fast
  end
  op
  ac dec 20 10 1e9

  * gain magnitudes
  let gain1 = mag((v(out1p) - v(out1n)) / (v(in1p) - v(in1n)))
  let gain2 = mag((v(out2p) - v(out2n)) / (v(in2p) - v(in2n)))
  meas ac a0_1 find gain1 at=10
  meas ac a0_2 find gain2 at=10
  meas ac gbw_1 when gain1=1 fall=1
  meas ac gbw_2 when gain2=1 fall=1

  * report
  echo "a0_1_{$mode} = $&a0_1"
  echo "a0_2_{$mode} = $&a0_2"
  echo "gbw_1_{$mode} = $&gbw_1"
  echo "gbw_2_{$mode} = $&gbw_2"
end
.endc
.end
