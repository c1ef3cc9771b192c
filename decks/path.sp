* ibra timed path {{cells}} in flavour {{flavour}} at {{corner}}, written by ibra check path
.include {{models}}
{{netlists}}
.options klu method=trap itl1={{dc_iterations}} itl4={{step_iterations}} abstol=1e-11
.temp {{temperature}}
vvdd vdd 0 {{vdd}}
vin {{input}} 0 pulse({{pulse}})
{{instances}}
cout {{output}} 0 {{load}}
{{nodeset}}
.tran {{step}} {{stop}} 0 {{step}}
{{measures}}
.end
