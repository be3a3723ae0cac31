* Modulator bench sources

* supply and references through their source impedance
Vsup vdd_src 0 {vdd}
Rsup vdd_src vdd 0.5
Cdec vdd 0 1n
Vrefp refp_src 0 1.3
Rrefp refp_src refp 10
Crefp refp 0 1n
Vrefn refn_src 0 0.5
Rrefn refn_src refn 10
Crefn refn 0 1n

* clock, enable and mode pins with real edges
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {0.5/fclk-100p} {1/fclk})
Rclk clk_src clk 50
Ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
Ren en_src en 1k
Vfast fast_src 0 {fastpin}
Rfast fast_src fast 1k

* device and its output load
Xdut vdd 0 inp inn refp refn clk en fast bs sapct
Cbs bs 0 50f
