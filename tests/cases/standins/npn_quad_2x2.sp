* Stand-in for npn_quad_2x2: ideal units, with the area of half B set by the test
.model unit npn (is=1e-17 bf=100)
.subckt npn_quad_2x2 C_A B_A C_B B_B E_A0 E_A1 E_B0 E_B1 VSS
QA0 C_A B_A E_A0 unit
QA1 C_A B_A E_A1 unit
QB0 C_B B_B E_B0 unit {b_area}
QB1 C_B B_B E_B1 unit {b_area}
.ends
