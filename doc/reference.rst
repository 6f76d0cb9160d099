Reference core
==============

The reference core makes I_T, the current that every current of detector_bias comes from. It is a Banba-type reference: one branch holds a diode-connected npn13G2 unit Q1 at node A, the other holds eight units Q2 at node B over R0, and a resistor R1 from each node to ground adds VBE/R1 to the ΔVBE/R0 of the second branch. OTA1 holds A and B equal through the PMOS mirror M1, M2, so both branches carry the same current, and a third copy M3 delivers I_T to the trim ladder. The sum of a PTAT and a CTAT part is flat over temperature when R1/R0 is right.

The schematic is written by ``farbias/circuits/reference_core.py`` from one parameter set, ``ReferenceCore`` in ``farbias/blocks.py``, which the sizing code ``farbias/sizing/reference_core.py`` returns. ``python -m farbias.build netlist reference_core`` writes ``build/netlist/reference_core.spice``. Q1 and Q2 are the primitive npn_core_1x8 (Q1 in the centre of a 3 by 3 array), M1 to M3 a PmosMirror of the primitive generator, and the OTA1 input pair a CentroidPair, so the layout of Release 0.3 can place the primitives' own cells.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - VDD, VSS
     - the 1.2 V rail and ground
   * - IT
     - drain of M3, the output current into the trim ladder
   * - GATE
     - gate line of M1 to M3, the tail bias copy and the start-up pull-down
   * - AMP
     - output of OTA1. The level above joins it to GATE, and the loop bench opens the loop here
   * - EQ1
     - emitter of Q1. The level above ties it to VSS, and the benches read Q1's current through it

GATE and AMP are two ports so that a bench can open the OTA1 loop without an element inside the cell, and EQ1 is a port so that the start-up bench can read Q1's current. Both joins are wires in the block above.

Circuit
-------

.. list-table:: Devices
   :header-rows: 1

   * - Device
     - Size
     - Nets (drain or collector, gate or base, source or emitter)
   * - Q1
     - one npn13G2 unit
     - A, A, EQ1
   * - Q2
     - eight units
     - B, B, E2
   * - R0
     - R0_UNITS
     - E2 to VSS
   * - R1 (twice)
     - R1_UNITS
     - A to VSS and B to VSS
   * - M1, M2
     - two units each of MIRROR_UNIT
     - A and B, GATE, VDD
   * - M3
     - one unit
     - IT, GATE, VDD
   * - OTA1 pair
     - PAIR_UNIT
     - AMP (gate A) and D1 (gate B), tail T
   * - OTA1 load
     - LOAD, diode on D1 and copy on AMP
     - D1 and AMP, D1, VDD
   * - tail bias
     - TAIL_BIAS, a copy of the gate line
     - NB, GATE, VDD
   * - tail and its diode
     - TAIL, each
     - T and NB, NB, VSS
   * - sense unit QS
     - one npn13G2 unit
     - SC, A, VSS
   * - sense mirror
     - SENSE, diode on SC and copy on S
     - SC and S, SC, VDD
   * - sink
     - SINK, gate on VDD
     - S, VDD, VSS
   * - pull-down
     - PULL_DOWN
     - VSS, S, GATE

OTA1 has an NMOS input pair, because A and B sit at one VBE (0.63 to 0.76 V). Its output AMP rises with V_B − V_A: B drives the half on the load's diode side. The loop is negative: a higher gate line lowers both branch currents, V_B falls faster than V_A because of R0, and AMP falls back. The tail current is a copy of the gate line (the tail bias PMOS into an NMOS diode), so it exists only while the core conducts, like everything else in the block.

Without help the core has a second DC state near zero current. A start-up branch senses Q1's current through QS, one more unit with Q1's base and emitter, so QS carries what Q1 carries. The sense mirror copies QS's current onto S, where the sink pulls the other way. While Q1 carries less than the sink's current, S stays low and the PMOS pull-down drains the gate line, which turns M1 to M3 on. Once Q1 carries more, S rises to the rail and the pull-down is off. In operation QS carries about 4 uA against a sink of well under 1 uA, so S sits within a few tens of millivolts of VDD. The branch senses a current rather than the voltage of A, because below about 0.6 V on A both diodes are off and V_A − V_B is under 1 mV, where a few millivolts of OTA1 offset can hold the core at A ≈ 0.3 V (the first finding of the design review).

Sizing code
-----------

SIZING

Benches and rows
----------------

The configuration ``signoff/reference_core.toml`` includes the locked budget ``signoff/reference_core.limits.toml`` and signs the core off on its schematic at the five locked corners, all at 27 °C and 1.2 V. Every bench loads IT with a 0 V ammeter and 50 kohm, which is the trim ladder at code 16 (V_T about 0.27 V), joins AMP to GATE with a 0 V source and ties EQ1 to ground through another.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Method
   * - op
     - it_ua
     - I_T at the operating point, and over 50 mismatch samples at tt for the spread row
   * - supply
     - core_ua
     - current from VDD at the operating point, I_T included
   * - temperature
     - drift_pct
     - I_T from −20 to 85 °C in 1 °C steps against 27 °C, the largest change
   * - line
     - change_pct
     - I_T over 0.9 to 1.1 times the rail (1.08 to 1.32 V) in 0.25 % steps against 1.2 V, at −20, 27 and 85 °C
   * - startup
     - final_error_pct
     - the rail ramped from zero in RAMPS, I_T at the end against the operating point; 100 when Q1 carries under 2 uA at the operating point
   * - loop
     - phase_margin_deg
     - OTA1's loop opened between AMP and GATE by Middlebrook's double injection on two copies of the core, at −20, 27 and 85 °C and 1.08 and 1.32 V

RESULTS
