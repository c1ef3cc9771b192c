* Devices placed with the wrong letter for what they name, and one that names nothing
.model dpw d is=1e-14
.model npn1 npn bf=100
.subckt RPOLY r0 r1
R0 r0 r1 100
.ends
.subckt LETTERS a b c
X0 a b dpw
Q1 a b c RPOLY
R2 a c RPOLY
D3 a b npn1
X4 a b RPOLY
D5 a b dpw
XM6 a b c 0 nowhere
.ends
