* cell without a kit diode
.subckt plain_cell a b
R0 a b 10k
C0 b 0 1p
.ends plain_cell
