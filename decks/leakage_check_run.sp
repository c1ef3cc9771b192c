* ibra check leakage {{cell}}: node 0 at {{place}}, one circuit after another
.control
{{steps}}
.endc
.end
