* DHLx1_R at TT: D to Q while CLK is high, 20 ps slew (25 ps ramp), Q at 2.88 fF
* D rises at 200 ps and falls 200 ps after its ramp ends, as a characterisation run moves it. The
* run starts from the operating point at CLK=1 D=0, which the nodesets of the cell-level nets lead
* Newton to.
.include {{models}}
.include cell.sp
.options klu abstol=1e-11
.temp 25
vvdd vdd 0 0.7
vclk clk 0 0.7
vd d 0 pwl(0 0 200p 0 225p 0.7 425p 0.7 450p 0)
x1 0 vdd clk d q DHLx1_ASAP7_75t_R
cl q 0 2.88f
{{nodeset}}
.tran 0.05p 700p 0 0.25p
.meas tran delay_rise trig v(d) val=0.35 rise=1 targ v(q) val=0.35 rise=1
.meas tran slew_rise trig v(q) val=0.07 rise=1 targ v(q) val=0.63 rise=1
.meas tran delay_fall trig v(d) val=0.35 fall=1 targ v(q) val=0.35 fall=1
.meas tran slew_fall trig v(q) val=0.63 fall=1 targ v(q) val=0.07 fall=1
.end
