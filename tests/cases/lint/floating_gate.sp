* An inverter whose input reaches the gates only through a capacitor, so nothing drives them
.subckt FLOATx1 VSS VDD A Y
C1 A g 1f
M0 Y g VSS VSS nmos_rvt L=2e-08 nfin=2
M1 Y g VDD VDD pmos_rvt L=2e-08 nfin=2
.ends
