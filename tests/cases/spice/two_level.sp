* Inverter in the style of the ASAP7 extraction: FETs at cell level,
* R and C networks in PM_ children, coupling caps between them

.subckt PM_INVTEST%A vss 9 4 6 1
c1 1 vss 0.00336818f $X=0.081 $Y=0.135
c2 4 vss 0.0676052f $X=0.081
+ $Y=0.0245
r1 9 8 2.73998 $w=1.3e-08 $l=1.18e-08 $layer=M1 $thickness=3.6e-08 $X=0.023
+ $Y=0.187 $X2=0.027 $Y2=0.1752
r2 8 4 14.6259 $layer=Gate_1
r3 4 6 10.0341
.ends

.subckt PM_INVTEST%Y vss 5 2 3
r1 5 7 1.25
r2 7 2 0.5
r3 2 3 2.5
c1 7 vss 0.01f
.ends

.subckt INVTEST VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071
+ $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.162
x_PM_INVTEST%A vss A N_M0_g N_M1_g N_A_1
+ PM_INVTEST%A
x_PM_INVTEST%Y vss Y N_M0_d N_M1_d PM_INVTEST%Y
cc_1 N_A_1 N_M0_d 0.000804566f $X=0.108 $Y=0.2025
.ends
