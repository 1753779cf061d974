.subckt cm_sense T0 T1 T2 D
r1 T0 T1 251.225k
r2 T1 T2 250k
cend0 T0 substrate 4f
cmiddle T1 substrate 8f
cend2 T2 substrate 4f
cdummy D substrate 2f
rsubstrate substrate 0 1m
.ends
