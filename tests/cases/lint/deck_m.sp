* A deck that places ASAP7 transistors with the letter M, which ngspice rejects on an OSDI model
vvdd vdd 0 0.7
va a 0 0
M0 y a 0 0 nmos_rvt L=2e-08 nfin=2
M1 y a vdd vdd pmos_rvt L=2e-08 nfin=2
cload y 0 1f
.end
