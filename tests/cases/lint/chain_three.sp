* One short of loop_three.sp: the third source meets a resistor, so no loop closes
V1 a b 0.3
V2 b 0 0.4
V3 c 0 0.7
R1 a c 1k
.end
