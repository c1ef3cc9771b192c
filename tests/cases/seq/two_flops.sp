* Two independent flip-flops in one subcircuit, each an instance of DFFHQNx1_ASAP7_75t_R
* The test appends this to the kit's netlist of flavour R, which defines DFFHQNx1_ASAP7_75t_R.

.subckt TWOFFx1_ASAP7_75t_R VSS VDD CLK1 CLK2 D1 D2 QN1 QN2
XFF1 VSS VDD CLK1 D1 QN1 DFFHQNx1_ASAP7_75t_R
XFF2 VSS VDD CLK2 D2 QN2 DFFHQNx1_ASAP7_75t_R
.ends
