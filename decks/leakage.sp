* ibra leakage fixture {{cell}} corner {{corner}} state {{state}}
* models of {{models}} at rdsmod 2
{{cards}}
{{netlist}}
.options klu itl1={{dc_iterations}} reltol={{reltol}} vntol={{vntol}} abstol={{abstol}}
.temp {{temperature}}
vvdd vdd 0 {{vdd}}
vvss vss 0 {{vss}}
{{sources}}
x1 {{ports}} {{name}}
{{nodeset}}
.end
