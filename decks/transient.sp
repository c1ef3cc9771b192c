* ibra transient fixture {{cell}} corner {{corner}} start {{start}}
.include {{models}}
{{netlist}}
.options klu itl1={{dc_iterations}} itl4={{step_iterations}}
.temp {{temperature}}
vvdd vdd 0 {{vdd}}
{{sources}}
x1 {{ports}} {{cell}}
{{loads}}
{{nodeset}}
{{save}}
.end
