* floating_gate.sp with the capacitor replaced by a resistor, so the port drives the gates
.subckt DRIVENx1 VSS VDD A Y
R1 A g 10
M0 Y g VSS VSS nmos_rvt L=2e-08 nfin=2
M1 Y g VDD VDD pmos_rvt L=2e-08 nfin=2
.ends
