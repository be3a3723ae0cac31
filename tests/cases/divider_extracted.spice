* divider, extracted
.SUBCKT Divider top mid bottom
R1 top mid 1.01k
R2 mid bottom 0.99k
C1 mid bottom 2f
.ENDS
