* Stand-in for npn_pair_4x4x8: ideal units, with the replica and generator unit counts set by the test
.model unit npn (is=1e-17 bf=100)
.subckt npn_pair_4x4x8 C_D B_D C_R B_R C_G B_G E_D0 E_D1 E_D2 E_D3 E_R0 E_R1 E_R2 E_R3
+ E_G0 E_G1 E_G2 E_G3 E_G4 E_G5 E_G6 E_G7 VSS
QD0 C_D B_D E_D0 unit
QD1 C_D B_D E_D1 unit
QD2 C_D B_D E_D2 unit
QD3 C_D B_D E_D3 unit
QR0 C_R B_R E_R0 unit {replica_area}
QR1 C_R B_R E_R1 unit {replica_area}
QR2 C_R B_R E_R2 unit {replica_area}
QR3 C_R B_R E_R3 unit {replica_area}
QG0 C_G B_G E_G0 unit {generator_area}
QG1 C_G B_G E_G1 unit {generator_area}
QG2 C_G B_G E_G2 unit {generator_area}
QG3 C_G B_G E_G3 unit {generator_area}
QG4 C_G B_G E_G4 unit {generator_area}
QG5 C_G B_G E_G5 unit {generator_area}
QG6 C_G B_G E_G6 unit {generator_area}
QG7 C_G B_G E_G7 unit {generator_area}
.ends
