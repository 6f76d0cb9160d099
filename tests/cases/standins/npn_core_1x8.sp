* Stand-in for npn_core_1x8: ideal Gummel-Poll units (n = 1), Q1 one unit and Q2 eight
.model unit npn (is=1e-17 bf=100)
.subckt npn_core_1x8 C_Q1 B_Q1 C_Q2 B_Q2 E_Q10 E_Q20 E_Q21 E_Q22 E_Q23 E_Q24 E_Q25 E_Q26 E_Q27 VSS
Q10 C_Q1 B_Q1 E_Q10 unit
Q20 C_Q2 B_Q2 E_Q20 unit
Q21 C_Q2 B_Q2 E_Q21 unit
Q22 C_Q2 B_Q2 E_Q22 unit
Q23 C_Q2 B_Q2 E_Q23 unit
Q24 C_Q2 B_Q2 E_Q24 unit
Q25 C_Q2 B_Q2 E_Q25 unit
Q26 C_Q2 B_Q2 E_Q26 unit
Q27 C_Q2 B_Q2 E_Q27 unit
.ends
