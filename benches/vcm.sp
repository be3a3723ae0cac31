* Midpoint divider accuracy and power-down

Vsup s 0 {vdd}
Rsup s vdd 1
Vrefp rp 0 1.3
Rrefp rp refp 10
Vrefn rn 0 0.5
Rrefn rn refn 10
Ven en0 0 pwl(0 {vdd} 4u {vdd} 4.001u 0)
Ren en0 en 100
Xdut vdd 0 refp refn en vcm vcm
Cload vcm 0 200f

.control
set num_threads=1
tran 5n 10u
meas tran vmid find v(vcm) at=3.9u
meas tran iref find i(vrefp) at=3.9u
meas tran irefoff find i(vrefp) at=9.9u
meas tran irefnoff find i(vrefn) at=9.9u
let error_mv = (vmid - 0.9)*1000
let on_ua = -iref*1e6
let off_na = (abs(irefoff) + abs(irefnoff))*1e9
echo "vcm_error_mv = $&error_mv"
echo "ref_current_ua = $&on_ua"
echo "off_current_na = $&off_na"
.endc

.end
