Reference core
==============

The reference core makes I_T, the current that every current of detector_bias comes from. It is a Banba-type reference: one branch holds a diode-connected npn13G2 unit Q1 at node A, the other holds eight units Q2 at node B over R0, and a resistor R1 from each node to ground adds VBE/R1 to both branches, on top of the ΔVBE/R0 that R0 sets. OTA1 holds A and B equal through the PMOS mirror M1, M2, so both branches carry the same current, and a third copy M3 delivers I_T to the trim ladder. The sum of a PTAT and a CTAT part is flat over temperature when R1/R0 is right.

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
     - five rppd units of 1 um by 10.46 um in series
     - E2 to VSS
   * - R1 (twice)
     - 38 units each
     - A to VSS and B to VSS
   * - M1, M2
     - two units each, 60 um by 4 um in six fingers
     - A and B, GATE, VDD
   * - M3
     - one unit
     - IT, GATE, VDD
   * - OTA1 pair
     - four units a side, 1 um by 2 um in two fingers
     - AMP (gate A) and D1 (gate B), tail T
   * - OTA1 load
     - 5 um by 4 um, diode on D1 and copy on AMP
     - D1 and AMP, D1, VDD
   * - tail bias
     - 10 um by 4 um, a copy of the gate line
     - NB, GATE, VDD
   * - tail and its diode
     - 2 um by 4 um each
     - T and NB, NB, VSS
   * - sense unit QS
     - one npn13G2 unit
     - SC, A, VSS
   * - sense mirror
     - 16 um by 4 um in two fingers, diode on SC and copy on S
     - SC and S, SC, VDD
   * - sink
     - 0.15 um by 20 um, gate on VDD
     - S, VDD, VSS
   * - pull-down
     - 20 um by 0.5 um in two fingers
     - VSS, S, GATE

OTA1 has an NMOS input pair, because A and B sit at one VBE (0.63 to 0.76 V). Its output AMP rises with V_B − V_A: B drives the half on the load's diode side. The loop is negative: a higher gate line lowers both branch currents, V_B falls faster than V_A because of R0, and AMP falls back. The tail current is a copy of the gate line (the tail bias PMOS into an NMOS diode), so it exists only while the core conducts, like everything else in the block.

Without help the core has a second DC state near zero current. A start-up branch senses Q1's current through QS, one more unit with Q1's base and emitter, so QS carries what Q1 carries. The sense mirror copies QS's current onto S, where the sink pulls the other way. While Q1 carries less than the sink's current, S stays low and the PMOS pull-down drains the gate line, which turns M1 to M3 on. Once Q1 carries more, S rises to the rail and the pull-down is off. In operation QS carries about 4 uA against a sink of 0.7 to 1.9 uA, so the sense copy holds S near VDD. The branch senses a current rather than the voltage of A, because below about 0.6 V on A both diodes are off and V_A − V_B is under 1 mV, where a few millivolts of OTA1 offset can hold the core at A ≈ 0.3 V (the first finding of the design review).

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
     - the rail ramped from zero in 1, 10 and 100 us, each run 50 us past its ramp, I_T at the end against the operating point; 100 when Q1 carries under 2 uA at the operating point
   * - loop
     - phase_margin_deg
     - OTA1's loop opened between AMP and GATE by Middlebrook's double injection on two copies of the core, at −20, 27 and 85 °C and 1.08 and 1.32 V

Every bench prints no figure when its sweep, transient or operating point does not finish, so signoff voids the run and the row fails. The line and temperature sweeps and the start-up runs put 1e12 ohm from every node to ground (``rshunt``): without it ngspice reported a singular matrix at joints of the R1 strings, the line sweep alternated between solutions 6 % apart, and three start-up operating points at −20 °C fell back to a transient that holds the rail at zero. The shunt moves I_T by less than 1e-6 of itself. The start-up runs use Gear integration and trtol = 1, under which the 1 us ramp runs through in every sample, and the bench also refuses an operating point that is not at the full rail.

Results
-------

The figures below are from ``signoff run signoff/reference_core.toml`` at commit 84cee55 on four cores, which ended in SIGNOFF OPEN: every row's schematic item passed, each row's own item waits for an extracted netlist and stands in signoff/pending, and the fault passed. The twin row core_spread_hand came one commit later and bounds the same figure.

.. list-table:: Rows at the five corners (27 °C, 1.2 V)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_wcs
     - ff_bcs
     - sf_bcs
     - fs_wcs
   * - core_temperature, drift (%)
     - at most 1
     - 0.169
     - 0.214
     - 0.146
     - 0.146
     - 0.220
   * - core_line at −20 °C (%)
     - at most 0.5
     - 0.412
     - 0.422
     - 0.400
     - 0.393
     - 0.429
   * - core_line at 27 °C (%)
     - at most 0.5
     - 0.271
     - 0.278
     - 0.261
     - 0.253
     - 0.287
   * - core_line at 85 °C (%)
     - at most 0.5
     - 0.164
     - 0.169
     - 0.156
     - 0.147
     - 0.180
   * - core_supply (uA)
     - at most 40
     - 33.83
     - 30.84
     - 37.47
     - 37.12
     - 31.18
   * - core_current, I_T (uA, stretch)
     - none
     - 5.410
     - 4.955
     - 5.972
     - 5.969
     - 4.959

.. list-table:: Loop margin of OTA1 (degrees, at least 60), at 1.08 / 1.32 V
   :header-rows: 1

   * - Corner
     - −20 °C
     - 27 °C
     - 85 °C
   * - tt
     - 84.84 / 84.48
     - 85.63 / 85.25
     - 86.44 / 86.02
   * - ss_wcs
     - 84.80 / 84.44
     - 85.60 / 85.21
     - 86.40 / 85.98
   * - ff_bcs
     - 84.88 / 84.52
     - 85.68 / 85.29
     - 86.48 / 86.08
   * - sf_bcs
     - 85.03 / 84.65
     - 85.79 / 85.40
     - 86.56 / 86.16
   * - fs_wcs
     - 84.63 / 84.30
     - 85.47 / 85.10
     - 86.31 / 85.89

The start-up row ran 20 mismatch samples at tt in each of its four conditions. The largest final error was 1.37e-5 % at −20 °C and 1.08 V, 2.01e-5 % at −20 °C and 1.32 V, 1.65e-5 % at 85 °C and 1.08 V and 3.12e-5 % at 85 °C and 1.32 V, so every sample ended at its operating point and every operating point had Q1 over 2 uA. The spread over 50 mismatch samples at tt was 3.00 % sigma over mean, against 3.5 % for core_spread and 3.45 % for its twin.

The fault startup_removed drops QS, the sense mirror, the sink and the pull-down from the schematic. Signoff caught it on core_startup_state, where all 80 values read 99.93 to 100. In the start-up helper's run of the same fault on the earlier set of the core, 10 of the 20 operating points at −20 °C and 1.08 V were a false state, one of them with A at 0.604 V and I_T only 46 % low, which only the Q1 test calls false. The other operating points were right, and their transients stayed off.

Second calculations
-------------------

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Hand
     - Simulation
     - Where
   * - I_T at 27 °C
     - 5.4103 uA (sizing code)
     - 5.4101 uA (op bench)
     - report and the run above
   * - zero-TC R1
     - 37.276 units
     - 37.381 units (ngspice at 37 and 38 units)
     - ``tests/test_sizing_reference_core.py``
   * - I_T at −20 and 85 °C against 27 °C
     - −0.168 % and +0.074 %
     - −0.169 % and +0.037 %
     - the same test file
   * - line term at −20 °C, 1.08 and 1.32 V
     - +0.410 % and −0.261 %
     - +0.412 % and −0.264 %
     - the same test file
   * - start-up release, ss_wcs −20 °C 1.08 V
     - 0.507 uA, V_A − V_B 26.59 mV
     - 0.505 uA, 26.22 mV (gate line swept, loop open)
     - the same test file
   * - OTA1 loop at 27 °C, 1.2 V
     - 85.73 degrees at 0.385 MHz, 35.04 dB
     - 85.43 degrees at 0.409 MHz, 35.28 dB
     - ``tests/test_reference_core_loop.py``
   * - spread of I_T
     - 2.55 % (areas 2.13, OTA1 offset 1.37, M3 against M1 0.29, M2 against M1 0.11, resistors 0.11)
     - 3.00 % over 50 samples
     - ``farbias/mismatch.py`` and the run above

The numbers in the table's middle rows are printed by those tests with ``pytest -s`` at commit 6c6a592. The hand model of the loop takes OTA1's g_m from the charge-based equations with constants fitted to the kit at tt, the gain of the core from the gate line to V_B − V_A as g_m of M1 and M2 times the difference of the small-signal impedances at B and A, and the gate line as the dominant node, about 0.35 of W·L·C_ox of the mirror in moderate inversion. Its non-dominant poles are A, B and D1, where the load's diode sits. The tail copies the gate line, so it feeds the loop signal into OTA1's common mode, which the load cancels only below the D1 pole. The sampled spread is 18 % above the hand value, inside the 35 % allowed for the sampling error of 50 samples, but the hand sum may leave a term out.

What the core leaves downstream
-------------------------------

I_T runs 4.95 to 5.97 uA over the corners before trim, −8.4 % and +10.4 % of tt, and mismatch adds 3.0 % sigma, which the trim's ±25 % must hold. Its temperature coefficient is within 0.22 % over −20 to 85 °C, which leaves the bias source its ±2 % and the pair the rest of the ±5 % row. The core's line term is up to 0.43 % at −20 °C, the larger part of what it may use, because M1 and M2 see VDD − V_A while M3 sees the ladder. The trim ladder's V_T then follows I_T, and the V-to-I stage and the fan-out must stay within their own 1.5 %. The core draws at most 37.5 uA at the corners and 38.4 uA by hand at 85 °C and 1.32 V, leaving 112 uA of the 150 uA reference budget for the trim, OTA2 and the fan-out master. The start-up's sink draws 0.66 to 1.92 uA of that in operation, by the sink table over the corners, temperatures and rails.

Open and weak points
--------------------

- Every row waits for the layout of Release 0.3, and the ports GATE, AMP and EQ1 become wires in the block above.
- The start-up releases at 0.51 uA at the weakest corner, and V_A − V_B there is 20.2 mV by hand at fs_wcs, −20 °C, 1.32 V, close to its 20 mV limit. The pair keeps 50.6 mV over vdsat at fs_wcs, −20 °C, 1.08 V by hand, close to its 50 mV.
- The supply row would pass a core stuck near zero current; only the start-up row sees that state.
- The start-up bench compares the end of each ramp with the operating point, so a shift common to both, such as a pull-down that never lets go fully, shows only in the other rows, and a slow creep still inside 1 % after 50 us passes.
- The device tables in ``farbias/data`` hold about 26,000 rows, 1.2 MB, and the sizing takes about 5 s on import of the cell list.
- The temperature row holds nominal devices. Over mismatch a part's drift had a sigma of 0.33 to 0.41 % in the fresh review of the first set, so ±1 % holds at about 2.4 sigma.
- 1 mV between EQ1 and the ground of R0 moves I_T by 0.81 %, so the layout must tie EQ1 to R0's ground point.
- The OTA1 pair's 50 mV over vdsat holds on nominal devices. In the fresh review 16 of 50 samples of the first set fell under it at fs_wcs, −20 °C, 1.08 V.
- Below about 1.0 V of rail I_T is not yet settled, and it peaked near 10 uA at 0.72 to 0.88 V in a slow sweep of the first set.
