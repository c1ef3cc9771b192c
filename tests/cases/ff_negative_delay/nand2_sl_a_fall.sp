* NAND2xp5_ASAP7_75t_SL A rise to Y fall at FF, slowest slew and lightest load
* The test fills the supply, temperature and thresholds from the kit's FF header, the load and
* ramp from the cell's grid, and the lead and window from ibra's own run of the same point.
.include {{models}}
{{netlist}}

* match ibra's transient deck
.options klu method=trap abstol=1e-11
.temp {{temperature}}
vvdd vdd 0 {{vdd}}

* ramp A once over the full swing, B held high
va a 0 pulse(0 {{vdd}} {{lead}} {{ramp}} {{ramp}} 1 2)
vb b 0 {{vdd}}
x1 0 vdd a b y NAND2xp5_ASAP7_75t_SL
cload y 0 {{load}}

* The step is held at a twentieth of ibra's largest step (1 ps at this ramp), so the deck is
* the finer of the two runs.
.tran 0.05p {{stop}} 0 0.05p

* measure at the header's thresholds
* Y falls while A is still rising, so the delay is negative. ibra takes Y's last falling
* crossing before A falls again, hence FALL=LAST.
.meas tran input_mid WHEN v(a)={{input_level}} RISE=1
.meas tran delay_a_y TRIG v(a) VAL={{input_level}} RISE=1 TARG v(y) VAL={{output_level}} FALL=LAST
.end
