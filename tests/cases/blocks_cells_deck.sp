Divider with its load
.include divider_cell.spice
.include load_cell.spice
Vdd vdd 0 {vdd}
Xdut vdd mid 0 divider
Xload mid 0 load
.end
