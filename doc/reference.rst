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

The sizing code ``farbias/sizing/reference_core.py`` works from tables that ``python -m farbias.sizing characterise`` writes from ngspice runs on the kit (``farbias/data``): one npn13G2 unit's VBE from 0.03 to 16 uA at the three hbt corners, the rppd unit over temperature at the three rppd corners, and the MOS devices of the core (VGS and PSP's vdss at a current density, and the drain current against VDS at a fixed gate) at the five MOS corners, all at −20, 27 and 85 °C. It solves the core at every locked corner, at −20, 27 and 85 °C and at 1.08, 1.2 and 1.32 V, returns one parameter set and refuses a set that misses any of its limits. ``python -m farbias.sizing report`` prints its figures, and the ones below are from that command at commit 84cee55.

The PTAT branch carries ΔVBE/R0 with

.. math::

   \Delta V_{BE} = n V_T \ln 8, \qquad R_0 = \Delta V_{BE} / 4\ \mu A

where n comes from the npn table at the operating current: 1.0172 at −20 °C, 1.0252 at 27 °C and 1.0353 at 85 °C, so ΔVBE grows a little faster than absolute temperature. At tt and 27 °C ΔVBE is 55.14 mV, which asks for 13.79 kohm. R0 and R1 are whole units of rppd 1 um wide, and the code stretches the unit on a 10 nm grid until five units give R0 exactly: 1 um by 10.46 um, 2757 ohm at tt, 146 ppm/K over −20 to 85 °C. Each branch then carries

.. math::

   I_B = \frac{\Delta V_{BE}}{R_0} + \frac{V_{BE}}{R_1}

and M3 copies half of it. VBE at 4 uA falls by 1.252 mV/K below 27 °C and 1.310 mV/K above it at typ. The code searches R1 for a flat I_T over −20 to 85 °C at tt with the mirror in the loop, because M1 and M2 see VDD − V_A, which rises as V_A falls, while M3 sees VDD − I_T·50 kohm. Zero TC falls at 37.28 units (R1/R0 = 7.455). Of the two whole numbers round it, 37 units drifts less (−0.11 % at tt) but draws 38.01 uA at ff_bcs, over the code's own supply limit of 38 uA (5 % under the budget, for what the hand equations leave out). The core therefore has R1 = 38 units, 104.8 kohm, R1/R0 = 7.60, and drifts −0.168 % at tt by hand.

The mirror units are 4 um long, as the plan asks for the line term, with fingers of 10 um. The code takes the fewest fingers that pass every check: six, 60 um a unit. M1 and M2 keep 203 mV over vdsat at the worst case (ss_wcs, −20 °C, 1.08 V), and the line term comes from the drain-current table of the unit at the two source-drain voltages, +0.410 % and −0.261 % at −20 °C for 1.08 and 1.32 V.

OTA1's headroom is the tight part. At 1.08 V and −20 °C, A sits at 0.76 V and the gate line at one mirror VSG under the rail, and the pair's tail node sits one pair VGS under A. The code computes these nodes from the tables, with the pair's body effect and drain voltage, and holds every device of OTA1 at least 50 mV over vdsat at every corner, temperature and rail. It first takes the largest tail bias, in whole 10 um fingers of the mirror's, that keeps the supply at 38 uA or less: one finger, a tail of 0.95 uA at tt. It then takes the first pair unit, from the largest W/L down, that keeps 50 mV: 1 um by 2 um, four units a side, which keeps 53.6 mV on the AMP side and 50.6 mV on the D1 side at fs_wcs, −20 °C, 1.08 V. A smaller pair W/L raises its VGS and lowers the tail node. The load runs at the gate line's current density (5 um by 4 um), so D1 sits within 4.4 mV of AMP and OTA1 has no systematic offset.

The start-up lets go where the sink's current equals the copy of Q1's current at the pull-down's threshold. The code finds that current at every condition and holds it at 0.5 uA or more, where V_A − V_B with the loop open must exceed 20 mV, and under half of Q1's operating current. It chooses the pull-down (20 um by 0.5 um, two fingers) and the longest sink that meets both (0.15 um by 20 um). The release lies between 0.507 uA (ss_wcs, −20 °C, 1.08 V) and 1.653 uA (ff_bcs, −20 °C, 1.32 V), V_A − V_B there is 20.2 mV at least (fs_wcs, −20 °C, 1.32 V), and the release is 44 % of Q1's current at most.

.. list-table:: Sizing code at 27 °C and 1.2 V (report at commit 84cee55)
   :header-rows: 1

   * - Corner
     - I_T (uA)
     - drift over −20 to 85 °C (%)
     - line at −20 °C, 1.08 / 1.32 V (%)
     - supply (uA)
   * - tt
     - 5.410
     - −0.168
     - +0.410 / −0.261
     - 33.84
   * - ss_wcs
     - 4.958
     - −0.227
     - +0.415 / −0.270
     - 30.88
   * - ff_bcs
     - 5.971
     - −0.152
     - +0.394 / −0.247
     - 37.47
   * - sf_bcs
     - 5.971
     - −0.153
     - +0.394 / −0.247
     - 37.15
   * - fs_wcs
     - 4.958
     - −0.225
     - +0.415 / −0.270
     - 31.19

The hand drift is taken at −20, 27 and 85 °C only, and the hand line term treats OTA1 as ideal.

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
