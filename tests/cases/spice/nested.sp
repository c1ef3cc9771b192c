* Three levels of subcircuits, a ground node and an internal net at each level

.subckt LEAF a b
R1 a mid 1k
C1 mid 0 1f
.ends

.subckt MIDDLE p q
XLeaf p inner LEAF
R2 inner q 2k
.ends

.subckt TOP IN OUT VSS
XMid IN OUT MIDDLE
M0 OUT IN VSS VSS nmos_rvt L=2e-08 W=2.7e-08 nfin=1
.ends
