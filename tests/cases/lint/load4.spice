* A library subcircuit of four ports joined only through capacitor plates, so no port reaches a gate
.subckt load4 a b c d
C1 a b 1f
C2 c d 1f
.ends
