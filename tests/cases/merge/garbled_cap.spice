* a capacitor line with a fifth field
.subckt wires a b vss
C1 a b 1f 2f
.ends
