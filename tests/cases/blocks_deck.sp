Two-resistor divider
Vdd vdd 0 {vdd}
R1 vdd mid 1k
R2 mid 0 1k
.control
op
print v(mid)
.endc
.end
