* deck_n.sp with the input source left out, as the undriven inputs of a design
vvdd vdd 0 0.7
NM0 y a 0 0 nmos_rvt L=2e-08 nfin=2
NM1 y a vdd vdd pmos_rvt L=2e-08 nfin=2
cload y 0 1f
.end
