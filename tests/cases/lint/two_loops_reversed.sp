* two_loops.sp with its cards in the opposite order
R1 a b 1k
L1 b 0 1n
V3 b 0 0.3
V2 a 0 0.7
V1 a 0 0.7
.end
