* An inverter under a name that the shipped Liberty does not hold
.subckt NOSUCHINVx1_ASAP7_75t_R VSS VDD A Y
MN Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
MP Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
.ends
