* A 5 V transistor that the kit file does not list, its gate reached only through a capacitor
.subckt sky130_fd_sc_hd__floating_1 VGND VNB VPB VPWR A Y
C1 A g 1f
X0 Y g VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=420000u l=500000u
X1 Y g VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=420000u l=500000u
.ends
