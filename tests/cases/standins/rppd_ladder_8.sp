* Stand-in for rppd_ladder_8: ideal segments r1 to r8, set by the test
.subckt rppd_ladder_8 T0 T1 T2 T3 T4 T5 T6 T7 T8 VSS
R1 T0 T1 {r1}
R2 T1 T2 {r2}
R3 T2 T3 {r3}
R4 T3 T4 {r4}
R5 T4 T5 {r5}
R6 T5 T6 {r6}
R7 T6 T7 {r7}
R8 T7 T8 {r8}
.ends
