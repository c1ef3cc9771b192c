* A source shorted by an inductor, which is a zero-volt branch at DC
V1 in 0 0.7
L1 in 0 1n
.end
