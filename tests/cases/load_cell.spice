* Load cell
.subckt load a b
R1 a b 10k
.ends load
