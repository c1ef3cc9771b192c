* A decoupling pair cut from its keep-alive port: the pmos channel runs from kap back to kap, and its
* bulk on VDD joins nothing at DC, so no port reaches the nmos gate on kap
.subckt KEEPx1 VSS VDD
M0 kap VSS kap VDD pmos_rvt L=2e-08 nfin=2
M1 VSS kap VSS VSS nmos_rvt L=2e-08 nfin=2
.ends
