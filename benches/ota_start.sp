OTA start-up from either rail

* supplies and controls
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vcm vcm 0 0.9

* lofast: outputs tied back to the inputs as in reset, first stage in its power-down state
* The power-down switches leave o1 and pc at vdd, so with the outputs low the output
* stage starts off, which is the state the start guard must leave.
Iblofast vdd iblofast 10u
Rlofastp lofast_op lofast_sn 1k
Rlofastn lofast_on lofast_sp 1k
Xlofast vdd 0 lofast_sp lofast_sn lofast_op lofast_on vcm iblofast en ota
.ic v(lofast_sp)=0 v(lofast_sn)=0 v(lofast_op)=0 v(lofast_on)=0 v(xlofast.cms)=0 v(xlofast.tail)=0 v(xlofast.ctaila)=0 v(xlofast.ctailb)=0 v(xlofast.o1p)={vdd} v(xlofast.o1n)={vdd} v(xlofast.zp)={vdd} v(xlofast.zn)={vdd} v(xlofast.pc)={vdd} v(xlofast.pr)={vdd}

* hifast: outputs tied back to the inputs as in reset
Ibhifast vdd ibhifast 10u
Rhifastp hifast_op hifast_sn 1k
Rhifastn hifast_on hifast_sp 1k
Xhifast vdd 0 hifast_sp hifast_sn hifast_op hifast_on vcm ibhifast en ota
.ic v(hifast_sp)={vdd} v(hifast_sn)={vdd} v(hifast_op)={vdd} v(hifast_on)={vdd} v(xhifast.cms)={vdd} v(xhifast.tail)={vdd} v(xhifast.ctaila)={vdd} v(xhifast.ctailb)={vdd} v(xhifast.o1p)={vdd} v(xhifast.o1n)={vdd} v(xhifast.zp)={vdd} v(xhifast.zn)={vdd} v(xhifast.pc)={vdd} v(xhifast.pr)={vdd}

* loslow: outputs tied back to the inputs as in reset
Ibloslow vdd ibloslow 2.5u
Rloslowp loslow_op loslow_sn 1k
Rloslown loslow_on loslow_sp 1k
Xloslow vdd 0 loslow_sp loslow_sn loslow_op loslow_on vcm ibloslow en ota
.ic v(loslow_sp)=0 v(loslow_sn)=0 v(loslow_op)=0 v(loslow_on)=0 v(xloslow.cms)=0 v(xloslow.tail)=0 v(xloslow.ctaila)=0 v(xloslow.ctailb)=0 v(xloslow.o1p)={vdd} v(xloslow.o1n)={vdd} v(xloslow.zp)={vdd} v(xloslow.zn)={vdd} v(xloslow.pc)={vdd} v(xloslow.pr)={vdd}

* hislow: outputs tied back to the inputs as in reset
Ibhislow vdd ibhislow 2.5u
Rhislowp hislow_op hislow_sn 1k
Rhislown hislow_on hislow_sp 1k
Xhislow vdd 0 hislow_sp hislow_sn hislow_op hislow_on vcm ibhislow en ota
.ic v(hislow_sp)={vdd} v(hislow_sn)={vdd} v(hislow_op)={vdd} v(hislow_on)={vdd} v(xhislow.cms)={vdd} v(xhislow.tail)={vdd} v(xhislow.ctaila)={vdd} v(xhislow.ctailb)={vdd} v(xhislow.o1p)={vdd} v(xhislow.o1n)={vdd} v(xhislow.zp)={vdd} v(xhislow.zn)={vdd} v(xhislow.pc)={vdd} v(xhislow.pr)={vdd}

.control
tran 2n 3u uic
foreach name lofast hifast loslow hislow
  let cm = (v({$name}_op) + v({$name}_on))/2
  let dm = v({$name}_op) - v({$name}_on)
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
