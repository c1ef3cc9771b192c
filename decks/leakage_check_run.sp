* ibra check leakage {{header}}, one circuit after another
.control
set numdgt=12
{{steps}}
.endc
.end
