* One card of every element kind the reader accepts

.model nmos_rvt bsimcmg_va type = 1
* a comment between a card and its continuation
+ version = 107 bulkmod=1
.model dfast d (is=1e-14 n=1.05)
.include "models.sp"
.option klu

.SUBCKT KINDS VSS VDD A Y w0=1u
M0 Y A VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071
+ $Y=0.027
N1 Y A VDD VDD pmos_rvt l=2e-08 nfin=3
x1 A Y
+ INNER
r1 A 1 2.73998 $w=1.3e-08 $l=1.18e-08 $layer=M1
c1 1 vss 0.00336818f $X=0.081 $Y=0.135
L1 1 2 1.5n
D1 VSS A dfast
.Ends KINDS

.subckt INNER a y
R1 a y 1meg
.ends

V1 vdd 0 dc 0.7
I1 0 y pwl(0 0 1n 0.7)
Vz z 0 0
E1 out 0 y 0 2
.tran 1p 1n
.end
