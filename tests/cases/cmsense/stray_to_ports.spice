.subckt cm_sense T0 T1 T2 D
r1 T0 T1 250k
r2 T1 T2 250k
cend0 T0 substrate 4f
cmiddle T1 substrate 8f
cend2 T2 substrate 4f
cdummy D substrate 2f
rsubstrate substrate 0 1m
cstray_t0_t1 T0 T1 2f
cstray_t0_t2 T0 T2 1f
cstray_t0_d T0 D 3f
cstray_t1_t2 T1 T2 2f
cstray_t1_d T1 D 1.5f
cstray_t2_d T2 D 2.5f
.ends
