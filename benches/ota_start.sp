OTA start-up from either rail

* supplies and controls
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vcm vcm 0 0.9

* lofast: outputs tied back to the inputs, inputs pulled to vcm
Iblofast vdd iblofast 10u
Rlofastp vcm lofast_sn 5k
Rlofastn vcm lofast_sp 5k
Xlofast vdd 0 lofast_sp lofast_sn lofast_sn lofast_sp vcm iblofast en ota
.ic v(lofast_sp)=0 v(lofast_sn)=0 v(xlofast.o1p)=0 v(xlofast.o1n)=0 v(xlofast.pc)=0 v(xlofast.pr)=0 v(xlofast.tail)=0 v(xlofast.ctail)=0 v(xlofast.cms)=0 v(xlofast.zp)=0 v(xlofast.zn)=0

* hifast: outputs tied back to the inputs, inputs pulled to vcm
Ibhifast vdd ibhifast 10u
Rhifastp vcm hifast_sn 5k
Rhifastn vcm hifast_sp 5k
Xhifast vdd 0 hifast_sp hifast_sn hifast_sn hifast_sp vcm ibhifast en ota
.ic v(hifast_sp)={vdd} v(hifast_sn)={vdd} v(xhifast.o1p)={vdd} v(xhifast.o1n)={vdd} v(xhifast.pc)={vdd} v(xhifast.pr)={vdd} v(xhifast.tail)={vdd} v(xhifast.ctail)={vdd} v(xhifast.cms)={vdd} v(xhifast.zp)={vdd} v(xhifast.zn)={vdd}

* loslow: outputs tied back to the inputs, inputs pulled to vcm
Ibloslow vdd ibloslow 2.5u
Rloslowp vcm loslow_sn 5k
Rloslown vcm loslow_sp 5k
Xloslow vdd 0 loslow_sp loslow_sn loslow_sn loslow_sp vcm ibloslow en ota
.ic v(loslow_sp)=0 v(loslow_sn)=0 v(xloslow.o1p)=0 v(xloslow.o1n)=0 v(xloslow.pc)=0 v(xloslow.pr)=0 v(xloslow.tail)=0 v(xloslow.ctail)=0 v(xloslow.cms)=0 v(xloslow.zp)=0 v(xloslow.zn)=0

* hislow: outputs tied back to the inputs, inputs pulled to vcm
Ibhislow vdd ibhislow 2.5u
Rhislowp vcm hislow_sn 5k
Rhislown vcm hislow_sp 5k
Xhislow vdd 0 hislow_sp hislow_sn hislow_sn hislow_sp vcm ibhislow en ota
.ic v(hislow_sp)={vdd} v(hislow_sn)={vdd} v(xhislow.o1p)={vdd} v(xhislow.o1n)={vdd} v(xhislow.pc)={vdd} v(xhislow.pr)={vdd} v(xhislow.tail)={vdd} v(xhislow.ctail)={vdd} v(xhislow.cms)={vdd} v(xhislow.zp)={vdd} v(xhislow.zn)={vdd}

.control
tran 2n 3u uic
foreach name lofast hifast loslow hislow
  let cm = (v({$name}_sp) + v({$name}_sn))/2
  let dm = v({$name}_sp) - v({$name}_sn)
  let cm_error = abs(cm - 0.9)
  meas tran cm_end find cm at=3u
  meas tran dm_end find dm at=3u
  meas tran settle when cm_error=0.02 fall=last
  let err = 1000*abs(cm_end - 0.9)
  let dm_mv = 1000*abs(dm_end)
  let settle_us = settle*1e6
  echo "start_{$name}_cm_error_mv = $&err"
  echo "start_{$name}_dm_mv = $&dm_mv"
  echo "start_{$name}_settle_us = $&settle_us"
end
.endc
.end
