* Stand-in for rppd_emitter_16: ideal units r0 to r15, set by the test
.subckt rppd_emitter_16 P0 N0 P1 N1 P2 N2 P3 N3 P4 N4 P5 N5 P6 N6 P7 N7 P8 N8 P9 N9 P10 N10 P11 N11 P12 N12 P13 N13 P14 N14 P15 N15 VSS
R0 P0 N0 {r0}
R1 P1 N1 {r1}
R2 P2 N2 {r2}
R3 P3 N3 {r3}
R4 P4 N4 {r4}
R5 P5 N5 {r5}
R6 P6 N6 {r6}
R7 P7 N7 {r7}
R8 P8 N8 {r8}
R9 P9 N9 {r9}
R10 P10 N10 {r10}
R11 P11 N11 {r11}
R12 P12 N12 {r12}
R13 P13 N13 {r13}
R14 P14 N14 {r14}
R15 P15 N15 {r15}
.ends
