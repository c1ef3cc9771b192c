* ibra leakage fixture {{cell}} corner {{corner}} state {{state}}
.include {{models}}
{{netlist}}
.options klu itl1={{dc_iterations}} reltol={{reltol}} abstol={{abstol}}
.temp {{temperature}}
vvdd vdd 0 {{vdd}}
vvss vss 0 {{vss}}
{{sources}}
x1 {{ports}} {{name}}
{{nodeset}}
.end
