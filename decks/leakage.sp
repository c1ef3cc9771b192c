* ibra leakage fixture {{cell}} corner {{corner}} state {{state}}
.include {{models}}
{{netlist}}
* Newton stops once every current has settled within abstol, and a leakage state draws only tens of
* pA, so the default 1 pA leaves readings 1.5% off (AOI211xp5_R at A1=A2=B=C=1 read 11.08 pW against
* 10.92 pW converged further, and 70.10 pW against 70.36 pW at 0000 at FF). Converge to 0.01 pA.
.options klu itl1={{dc_iterations}} abstol=1e-14
.temp {{temperature}}
vvdd vdd 0 {{vdd}}
vvss vss 0 {{vss}}
{{sources}}
x1 {{ports}} {{name}}
{{nodeset}}
.end
