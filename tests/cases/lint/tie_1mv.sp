* A tie cell whose output sits 1 mV from its rail: a source, not a straight wire
.subckt sky130_fd_sc_hd__conb_1 LO HI VPB VNB VGND VPWR
V0 HI VPWR 1m
V1 VGND LO dc 1m
.ends
