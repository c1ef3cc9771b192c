* DFFHQNx1_R at TT: CLK to QN, 20 ps clock slew (25 ps ramp), QN at 2.88 fF, QN {{edge}}
* The first clock edge loads D={{first}}, D then moves to {{second}}, and the second edge at 400 ps
* moves QN; the delay runs from CLK's 50% to QN's last 50% crossing in its direction. The run starts
* from every node at 0 V (uic), because the operating point of a cell that stores a bit falls back
* to gmin stepping, and the first clock edge writes the state.
.include {{models}}
.include cell.sp
.options klu abstol=1e-11
.temp 25
vvdd vdd 0 0.7
vclk clk 0 pwl(0 0 100p 0 110p 0.7 200p 0.7 210p 0 400p 0 425p 0.7)
vd d 0 pwl(0 {{first}} 250p {{first}} 260p {{second}})
x1 0 vdd clk d qn DFFHQNx1_ASAP7_75t_R
cl qn 0 2.88f
.tran 0.05p 800p 0 0.25p uic
.meas tran delay trig v(clk) val=0.35 rise=2 targ v(qn) val=0.35 {{edge}}=last
.meas tran slew trig v(qn) val={{from}} {{edge}}=last targ v(qn) val={{to}} {{edge}}=last
.end
