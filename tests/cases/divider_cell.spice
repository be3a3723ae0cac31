* Divider cell
.subckt divider top mid bottom
R1 top mid 1k
R2 mid bottom 1k
.ends divider
