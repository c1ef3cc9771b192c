* Second simulation of AOI211xp5_ASAP7_75t_R pin A1 capacitance: charge over swing by .meas integ
* The test fills in the model file, the cell netlist, the supply, the load and the edges of ibra's first grid point.
.include {{models}}
{{netlist}}
.options klu
.temp 25
vvdd vdd 0 {{vdd}}
va1 a1 0 pwl(0 0 {{rise_start}} 0 {{rise_end}} {{vdd}} {{fall_start}} {{vdd}} {{fall_end}} 0)
va2 a2 0 {{vdd}}
vb b 0 0
vc c 0 0
x1 0 vdd a2 a1 b c y AOI211xp5_ASAP7_75t_R
cload y 0 {{load}}
.tran 0.1p {{stop}}
.meas tran qrise integ i(va1) from=0 to={{fall_start}}
.meas tran qfall integ i(va1) from={{fall_start}} to={{stop}}
.end
