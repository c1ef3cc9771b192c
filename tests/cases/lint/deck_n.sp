* deck_m.sp with the letter N, as ibra writes its decks
vvdd vdd 0 0.7
va a 0 0
NM0 y a 0 0 nmos_rvt L=2e-08 nfin=2
NM1 y a vdd vdd pmos_rvt L=2e-08 nfin=2
cload y 0 1f
.end
