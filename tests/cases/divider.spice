* Resistor divider, 2/3 of the top to the middle
.subckt divider top middle
R1 top middle 1k
R2 middle 0 2k
C1 middle 0 1p
.ends divider
