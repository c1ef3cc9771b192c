* X instances of the kit's transistor model: with four nodes its second node g is a gate, with five
* nodes lint does not guess which node is the gate, so h is no gate
.subckt XMODELx1 VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=2
M1 Y A VDD VDD pmos_rvt L=2e-08 nfin=2
X2 Y g VSS VSS nmos_rvt L=2e-08 nfin=2
X3 Y h VSS VSS VSS nmos_rvt L=2e-08 nfin=2
.ends
