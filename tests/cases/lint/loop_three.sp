* Three sources in a ring: V1 from a to b, V2 from b to 0, V3 from 0 back to a
V1 a b 0.3
V2 b 0 0.4
V3 a 0 0.7
R1 a 0 1k
.end
