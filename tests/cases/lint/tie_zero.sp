* tie_1mv.sp at zero volts, written both ways ngspice reads it, and a chain of two elements
.subckt sky130_fd_sc_hd__conb_1 LO HI VPB VNB VGND VPWR
V0 HI mid dc 0
R0 mid VPWR 0.01
V1 VGND LO
.ends
