Divider with a missing cell file
.include no_such_cell.spice
Xdut vdd mid 0 divider
.end
