.subckt ladder_8 T0 T1 T2 T4 T3 T5 T6 T7 T8
r1 T0 T1 15k
r2 T1 T2 15k
r3 T2 T3 15k
r4 T3 T4 15k
r5 T4 T5 15k
r6 T5 T6 15k
r7 T6 T7 15k
r8 T7 T8 15k
.ends
