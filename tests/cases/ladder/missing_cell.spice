.subckt ladder_4 T0 T1 T2 T3 T4
r1 T0 T1 30k
r2 T1 T2 30k
r3 T2 T3 30k
r4 T3 T4 30k
.ends
