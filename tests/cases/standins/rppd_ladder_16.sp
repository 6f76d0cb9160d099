* Stand-in for rppd_ladder_16: ideal segments r1 to r16, set by the test
.subckt rppd_ladder_16 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 VSS
R1 T0 T1 {r1}
R2 T1 T2 {r2}
R3 T2 T3 {r3}
R4 T3 T4 {r4}
R5 T4 T5 {r5}
R6 T5 T6 {r6}
R7 T6 T7 {r7}
R8 T7 T8 {r8}
R9 T8 T9 {r9}
R10 T9 T10 {r10}
R11 T10 T11 {r11}
R12 T11 T12 {r12}
R13 T12 T13 {r13}
R14 T13 T14 {r14}
R15 T14 T15 {r15}
R16 T15 T16 {r16}
.ends
