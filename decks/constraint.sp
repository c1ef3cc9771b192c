* ibra check constraints {{cell}} corner {{corner}}: {{trial}}
.include {{models}}
{{netlist}}
* The run starts with every net at 0 V and powers up in the transient (uic). The lead-in edges then
* write the start state, whatever the cell powered up in, before the two timed edges.
.options klu method=trap itl1={{dc_iterations}} itl4={{step_iterations}} abstol=1e-11
.temp {{temperature}}
vvdd vdd 0 {{vdd}}
{{sources}}
x1 {{ports}} {{cell}}
{{loads}}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12
tran {{step}} {{stop}} 0 {{step}} uic
wrdata {{data}} {{vectors}}
.endc
.end
