* ibra transient fixture {{cell}} corner {{corner}} start {{start}}
.include {{models}}
{{netlist}}
* The models' terminal currents carry round-off of a few pA on the whole extraction, so Newton
* cannot meet the default 1 pA current tolerance at some states (FAx1_R at A=0 B=0 CI=1 falls back
* to gmin stepping). Allow 10 pA, far below any switching current; leakage keeps 1 pA on its own deck.
.options klu method={{method}} itl1={{dc_iterations}} itl4={{step_iterations}} abstol=1e-11
.temp {{temperature}}
vvdd vdd 0 {{vdd}}
{{sources}}
x1 {{ports}} {{cell}}
{{loads}}
{{nodeset}}
{{initial}}
{{save}}
.end
