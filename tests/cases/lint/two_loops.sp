* Two loops apart: V1 and V2 in parallel on a, and V3 with L1 on b
V1 a 0 0.7
V2 a 0 0.7
V3 b 0 0.3
L1 b 0 1n
R1 a b 1k
.end
