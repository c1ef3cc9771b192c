* An inverter with a four-port load from a library file, whose second port n1 no port or source reaches
.include load4.spice
.subckt LOADEDx1 VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2
M1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
X2 Y n1 VSS VDD load4
.ends
