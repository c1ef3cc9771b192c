* ibra check leakage {{cell}}: state {{state}}, node 0 at {{place}}
.include {{models}}
{{netlist}}
.options klu itl1={{dc_iterations}} reltol={{reltol}} vntol={{vntol}} abstol={{abstol}}
.temp {{temperature}}
{{bench}}
{{nodeset}}
.end
