* SR latch of two cross-coupled NAND2 gates, appended to the kit_cells netlist of flavour R

.subckt SRLATCHx1_ASAP7_75t_R VSS VDD SN RN Q QN
MN0 Q SN n0 VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
MN1 n0 QN VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
MP0 Q SN VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
MP1 Q QN VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
MN2 QN RN n1 VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
MN3 n1 Q VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
MP2 QN RN VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
MP3 QN Q VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
.ends
