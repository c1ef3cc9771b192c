* keeper_alone.sp with the pmos source on VDD, so its channel reaches a port
.subckt KEEPx1 VSS VDD
M0 kap VSS VDD VDD pmos_rvt L=2e-08 nfin=2
M1 VSS kap VSS VSS nmos_rvt L=2e-08 nfin=2
.ends
