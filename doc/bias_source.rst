Bias source
===========

The bias source carries the reference core's current I_T to every tap of detector_bias but the detector pair's own current. I_T flows into the trim ladder, whose top V_T the V-to-I stage copies onto R_out, and the master current I_M = V_T/R_out leaves through a diode-connected PMOS unit whose gate line drives the fan-out mirror: the detector and replica taps of four units each and three stage taps of k units. Every resistor of the chain is the same rppd ladder unit, so the process spread of rppd cancels in

.. math::

   I_M = \frac{I_T \, R_T(\mathrm{code})}{R_{out}}

and I_M keeps the core's temperature coefficient.

The schematic is written by ``farbias/circuits/bias_source.py`` from one parameter set, ``BiasSource`` in ``farbias/blocks.py``, which holds the reference core's set, the trim ladder trim_ladder_5b, the V-to-I set ``VToI`` and the fan-out ``PmosMirror``. The sizing code ``farbias/sizing/bias_source.py`` returns it, and ``python -m farbias.build netlist bias_source`` writes ``build/netlist/bias_source.spice``. The block has a schematic only until the layout of Release 0.3.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - VDD, VSS
     - the 1.2 V rail and ground
   * - TRIM0 to TRIM4
     - the trim code, static CMOS levels. TRIM<k> high keeps segment k (weight 2^k) in the ladder, and code 16 (TRIM4 high alone) is the design centre
   * - DET, REP
     - the detector and replica taps, four units each, into the generator of the detector pair
   * - TAP1, TAP2, TAP3
     - the stage taps, k units each (k = 2 until the noise study sets it). TAP1 is also the calibration reading

Circuit
-------

The reference core is the signed-off set of the reference note, with its loop closed (AMP joined to GATE, the core's gate line GC) and Q1's emitter EQ1 on VSS. I_T flows into the ladder's top VT. Five CMOS inverters (PMOS 1/0.13 um, NMOS 0.5/0.13 um) turn TRIM<k> into the ladder's switch gate G<k>, whose high level shorts segment k, so a bit at 1 keeps its segment in the string.

.. list-table:: V-to-I stage (subcircuit v_to_i) and fan-out
   :header-rows: 1

   * - Device
     - Size
     - Nets (drain, gate, source)
   * - OTA2 tail
     - 10/4 um in one finger, a copy of one finger of the core's mirror unit (I_T/6)
     - S, GC, VDD
   * - OTA2 pair
     - pair_ota2_pmos, four units a side of 8/1 um in four fingers
     - N1 (gate VT) and DN (gate FB), tail S
   * - first-stage load
     - 1/5 um, diode on DN and copy on N1
     - DN and N1, DN, VSS
   * - second stage
     - 12/5 um in two fingers, twelve times the load, the ratio of their currents
     - AMP, N1, VSS
   * - second-stage load
     - 60/4 um in six fingers, a copy of the core's mirror unit (I_T)
     - AMP, GC, VDD
   * - Miller capacitor
     - NMOS 40/25 um in four fingers
     - gate on AMP, channel on Z
   * - zero resistor Rz
     - 13 ladder units in series (11.7 kohm at tt)
     - N1 to Z
   * - M_n
     - NMOS 20/1 um in two fingers
     - GL, AMP, FB
   * - R_out
     - two strings of 35 ladder units (17.5 units, 15.76 kohm at tt)
     - FB to VSS
   * - fan-out
     - pmos_mirror_fanout_l2: units of 40/2 um in four fingers of 10 um, OUT 1 (diode on GL), DET 4, REP 4, TAP1 to TAP3 2 each, a dummy at each end
     - DET, REP, TAP1 to TAP3 and GL, GL, VDD

The ladder unit is 2 um by 6.7 um, about 900 ohm at tt. OTA2's tail and second-stage load hang on the core's gate line, so their currents are fixed shares of I_T and exist only while the core conducts. Its first stage holds FB at VT: the VT side of the pair drains into N1, so N1 falls, and AMP rises, when FB falls below VT.

The plan had OTA2 drive the gate of the master M_out directly, with M_out's drain on R_out, so that M_out and the whole fan-out gate line sat inside OTA2's loop. Built that way in the prototype decks, the loop could not be compensated with the devices that the block may use. The gate line carries about 9 pF (fifteen units of 40/2 um, 0.58 pF each in saturation), and after OTA2 the loop has a second gain, gm_out·R_out, of about 3.3. The Miller capacitor has to be a MOS capacitor. Between OTA2's output (VDD − VSG_out, 0.54 to 0.92 V) and the first stage's output (one VGS of the second stage, 0.13 to 0.45 V) it sees 0.1 to 0.75 V, and an NMOS capacitor is full only above about 0.3 V, so the margin fell to 21 to 50 degrees at ss, −20 °C and 1.08 V. The thin oxide also leaks: an NMOS capacitor of 40 um by 14 um at 0.62 V passes 39 nA at ff and 85 °C (6 nA at tt and 27 °C). Into a first stage of 0.45 uA a side that is an input offset I_leak/G_m1 of 3.8 to 11.7 mV, which moved I_M by 1.1 % over the rail, and the DC loop gain fell to 33 to 45 dB. For any sizing that offset is (j/c)·A_3/ω_u, with j/c the capacitor's leakage per farad, A_3 = gm_out·R_out and ω_u the unity-gain frequency, so no resizing removes it. These figures come from the prototype's hand decks, which the project does not keep.

The bias source therefore uses the classic V-to-I stage. OTA2 drives the gate of an NMOS follower M_n, whose source is the top of R_out (FB) and whose drain is the fan-out's gate line GL, and the master is the diode-connected OUT unit of the fan-out. OTA2's loop holds only OTA2, M_n and R_out, with a gain of about 0.9 after OTA2 and a small gate load, and the gate line is a diode node outside the loop. The master now sits at a source-drain voltage of one VSG, the same as the detector and replica taps at the X level, so those taps no longer follow the rail against the master, and M_n's drain takes the rail instead. TAP1 into its 0.85 V meter still differs from the master through channel-length modulation, which the calibration's factor c corrects. The change has a cost downstream: with the gate line a diode node, the taps' drain-gate capacitance at X is multiplied by the tap-to-master current ratio, about 1.25 pF against 0.19 pF with the gate line held (design review, Fresh review of the bias source, finding 2).

The Miller capacitor is still a MOS capacitor, now between AMP (V_T + VGS of M_n) and N1 (VGS of the second stage). Its gate sits about V_T over its channel, so at code 0 on the slow corners in the cold it is near its threshold: the first sized set, 10/10 um, kept 5 % of its gate capacitance there and gave 0.7 degrees in ngspice at ss_wcs, −20 °C, 1.32 V, code 0. The sizing code now holds the margin at codes 0, 16 and 31, and the 40/25 um capacitor keeps 10 % of its gate capacitance at that point and 72.8 degrees (design review, Bias source, case 2).

Sizing code
-----------

``farbias/sizing/bias_source.py`` sizes the chain from the device tables of the reference note (``farbias/data``), with three more: the fan-out unit and M_n, OTA2's loads and second stage, and the C-V rows of each Miller capacitor it may choose (gate-to-channel and gate-to-bulk capacitance against gate voltage at four channel levels). ``python -m farbias.sizing report`` prints its figures, and those below are from that command at commit d0be329. It works at every locked corner, at −20, 27 and 85 °C, at 1.08, 1.2 and 1.32 V and at codes 0, 16 and 31.

R_out. I_T at tt is 5.410 uA and the ladder at code 16 is 56.18 units (50.61 kohm, switches included), so 17.5 uA asks for 17.37 units. The code takes the fewest units, in one to four parallel strings, whose I_M lies within half a ladder step (0.89 %) of 17.5 uA: 35 units in two strings (17.5 units), I_M = 17.368 uA, −0.75 %. 17 units in one string would give +2.17 %, and no choice of fewer than 70 units fits.

Fan-out unit. L is 2 um and fingers 10 um. The code takes the fewest fingers that keep every device at least 50 mV over vdsat at 1.08 V and −20 °C: four, 40 um a unit. M_n decides it rather than the taps, because M_n's drain-source is VDD − VSG − V_T: with 20/2 um units it keeps 0.1 mV at ss_wcs, code 31, with 40/2 um 66.9 mV. The stage taps at the 0.85 V meter keep 69.9 mV at sf_bcs, −20 °C, code 31.

The factor c is the unit's current at VSD = VSG over its current at 0.35 V, its gate held by a diode at 17.5 uA: 1.00979 at tt, which the code returns for every corner. It spreads over the corners (1.00657 at ff_bcs to 1.01253 at ss_wcs, 0.59 %), because the detector tap sits at its corner's own VSG while TAP1 sits at a fixed 0.35 V. The plan's figure of the same within 0.01 % holds only with the detector tap at a fixed voltage (0.008 % at 0.65 V).

OTA2. The tail and the second-stage load are copies of the core's mirror unit, one finger (I_T/6) and six (I_T), and the second stage has twelve times the load's W/L, so that N1 sits at DN and the systematic offset FB − V_T stays between −0.52 and −0.24 mV by hand. The load is the first of 1/4 and 1/5 um that keeps the first stage 50 mV over vdsat: 1/4 um keeps 53.7 mV at code 0 but 49.1 mV at code 31 (ff_bcs, 85 °C), where AMP sits higher and N1 lower, and 1/5 um keeps 56.4 mV. Rz is the whole number of units nearest 1/gm2 at tt (13). The Miller capacitor is the shortest of 40 um by 10 to 30 um whose hand phase margin clears 60 degrees by 10 degrees at every condition and code: 40/25 um, with 73.7 degrees at ss_wcs, −20 °C, 1.32 V, code 0, and 88.5 degrees at 0.20 MHz at tt.

The hand phase margin puts an integrator at gm1·A_3/C_c, the second stage's pole after Miller splitting (the capacitor's gate-to-bulk part on AMP), the pole of Rz on N1, the mirror's pole and zero at DN, the pole of FB, and the zero of Rz against 1/gm2, with C_c from the capacitor's own C-V rows at AMP − N1 and its channel level.

.. list-table:: Headroom over vdsat at 1.08 V, the least over corners, −20 to 85 °C and codes 0, 16, 31 (report at commit d0be329)
   :header-rows: 1

   * - Device
     - Margin (mV)
     - Where
   * - M_n
     - 53.9
     - ss_wcs, 85 °C, code 31 (66.9 at −20 °C)
   * - OTA2 load on N1
     - 56.4
     - ff_bcs, 85 °C, code 31
   * - OTA2 pair, DN side
     - 62.5
     - sf_bcs, 85 °C, code 0
   * - stage taps (held at −20 °C)
     - 69.9
     - sf_bcs, −20 °C, code 31
   * - OTA2 load diode
     - 77.7
     - ff_bcs, 85 °C, code 31
   * - OTA2 pair, N1 side
     - 89.5
     - sf_bcs, 85 °C, code 0
   * - OTA2 tail
     - 200.3
     - ss_wcs, −20 °C, code 31
   * - OTA2 second stage
     - 211.7
     - ff_bcs, 85 °C, code 0
   * - OTA2 second-stage load
     - 230.5
     - ss_wcs, −20 °C, code 31
   * - detector and replica taps
     - 285.9
     - ff_bcs, −20 °C, code 31
   * - fan-out master
     - 293.8
     - ff_bcs, −20 °C, code 0

The stage taps are held at −20 °C, as the sizing rule asks. At 85 °C a stage tap at the 0.85 V meter keeps only 27.5 mV (sf_bcs, code 31), which the report prints and the code does not hold.

The line estimate holds the core's I_T into the ladder, the ladder's switches and OTA2's offset at 1.08 and 1.32 V against 1.2 V at code 16. The detector tap adds nothing against the master, because both sit one VSG under the rail. It is at most +0.478 % (ss_wcs, −20 °C, 1.08 V) against the 1.5 % budget.

The code refuses a set that misses 50 mV of headroom anywhere it is held, 60 degrees of hand phase margin, the 1.5 % line budget, or I_M within half a step of 17.5 uA. ``tests/test_sizing_bias_source.py`` has a case just past and just inside each of them.

Calibration routine
-------------------

No port shows the detector current, so the routine ``farbias/calibration.py`` works from TAP1 alone (design review, second review, case 2). For a netlist and a corner it runs one ngspice deck that sweeps a code source over all 32 codes, decoded into the five trim inputs, and reads TAP1 into a meter held at 0.85 V, with DET and REP loaded at the X level and never read. It scales each reading by (4/k)·c and returns the code whose scaled reading lies nearest 70 uA. Of two codes at equal distance it takes the lower. The code is picked on the 1.2 V rail at 27 °C and then held over the rail. c and the meter are set for that rail, and a code picked on a 1.08 V rail puts the detector tap above 70 uA + 2 % at ss_wcs and fs_wcs. It refuses, with a message, an ngspice error or a missing vector, a reading it cannot parse, a repeated or missing reading, a current of zero or below, a sweep of other than 32 points, and a target out of reach. The target is in reach when it lies no further beyond the end codes' scaled readings than half the step to the next code.

The calibration bench (``.venv/bin/python -m farbias.calibration bench``, a command bench of signoff) runs the routine at the corner, then a second deck at the chosen code that reads only the detector tap into the X level, and prints code, tap1_scaled_ua and detector_tap_ua. ``python -m farbias.calibration code NETLIST --corner C`` runs the routine alone.

.. list-table:: Error budget of the calibration against 70 uA ± 1.5 % (code picked on the 1.2 V rail)
   :header-rows: 1

   * - Term
     - Size
     - Source
   * - the code's step
     - half a step, 0.87 to 0.88 % of the tap
     - largest trim step 1.7603 % (the trim row in the run of 80f4254)
   * - TAP1 against the detector tap
     - ±0.30 % about the tt value of c
     - c from 1.00657 (ff_bcs) to 1.01253 (ss_wcs), sizing report at d0be329
   * - the meter's voltage
     - 0.06 % for 10 mV
     - a unit moves 5.6 %/V between 0.35 and 0.75 V (40/2 um at tt, a one-unit deck of the prototype runs)
   * - TAP1 against DET over mismatch
     - σ = 0.26 % at tt, 0.28 % at ff_bcs
     - fresh review, 49 and 30 samples; the row has no samples

The sum of the first two is 1.18 % at most against 1.5 %. Mismatch is outside the row, which holds nominal devices, and with it the fresh review found −1.45 % at worst over 30 samples at ff_bcs.

Benches
-------

``signoff/bias_source.toml`` includes the locked budget ``signoff/bias_source.limits.toml`` and signs the bias source off on its schematic at the five locked corners, all at 27 °C and 1.2 V. Every bench loads the taps in the same way: DET and REP into the X level, VDD less the VSG of a diode-connected 40/2 um unit fed 17.5 uA and copied by an ideal buffer, TAP1 into 0.85 V, and TAP2 and TAP3 into diode-connected npn13G2 units. The X level follows the corner's VSG, which spans 0.43 to 0.53 V, because the tap moves 6.5 %/V (design review, third review, case 1).

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Method
   * - calibration
     - detector_tap_ua
     - the routine picks the code from TAP1 alone, then the detector tap is read at that code
   * - trim
     - range_down_pct, range_up_pct, step_max_pct, step_min_pct
     - the detector tap at all 32 codes. Ranges and steps are shares of the code-16 current, as the plan's 1.74 % step is
   * - temperature
     - drift_pct
     - code 16 held, −20 to 85 °C against 27 °C, the largest change
   * - line
     - change_pct
     - code 16 held, the rail from 1.08 to 1.32 V against 1.2 V, at −20, 27 and 85 °C
   * - startup
     - final_error_pct
     - the rail ramped from zero in 1, 10 and 100 us, code 16 with TRIM4 on the rail, the detector tap at the end against the DC operating point; 100 when that operating point lies outside 70 uA ± 25 %
   * - loop
     - phase_margin_deg
     - OTA2's loop opened between v_to_i's AMP and GATE by Middlebrook's double injection on two copies of the chain, each with its own core and ladder, at code 16, −20, 27 and 85 °C and 1.08 and 1.32 V
   * - supply
     - reference_ua
     - current from VDD at code 16, less the five tap currents

The temperature and line benches hold code 16, not the code that the calibration picks at the corner. The code moves V_T by up to ±28 %, but every resistor of the chain is the same unit, so the drift and the line term hardly depend on it. The loop row is held at code 16, and ``test_phase_margin_against_ngspice`` in the sizing tests runs the worst code, 0, at ss_wcs, −20 °C, 1.32 V.

Every bench prints no figure when its sweep, transient or operating point does not finish, so signoff voids the run and the row fails. The trim, line, temperature, start-up and loop decks put 1e12 ohm from every node to ground, as the core's do. The start-up bench finds its operating point at reltol 1e-6: at 1e-4 one sample (tt, 85 °C, 1.32 V, seed 2) stopped at 68.741 uA against 68.897 uA from all three transients, a false figure of 0.227 %. The loop deck also holds the closed bias_source, because signoff refuses a deck that instantiates none of the row's cells, and it prints nothing if either copy's detector tap lies more than 0.1 % from the cell's.

A DC sweep over the codes would run the trim bench about thirteen times faster than one operating point a code, but each point of a sweep starts from the one before and stops within reltol of it. At reltol 1e-5 it read a step of −0.001 % of the mid code as zero in the stand-in test, and at 1e-7 13 of the 50 mismatch samples did not converge, so the trim bench keeps one operating point a code (310 s of the sign-off run). The calibration routine does sweep, at reltol 1e-5, where a reading's error of 0.001 % is a hundredth of the tie it decides.

Results
-------

The figures below are from ``signoff run signoff/bias_source.toml`` at commit 80f4254 on eight cores (13 min 22 s), which ended in SIGNOFF OPEN: every row's schematic item passed, each row's own item waits for an extracted netlist and stands in signoff/pending, and the fault trim_bits_reversed was caught.

.. list-table:: Rows at the five corners (27 °C, 1.2 V unless the row names its own conditions)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_wcs
     - ff_bcs
     - sf_bcs
     - fs_wcs
   * - tap_after_calibration, detector tap (uA)
     - 68.95 to 71.05
     - 70.574
     - 70.157
     - 69.944
     - 69.915
     - 70.207
   * - calibrated code (by hand from tt)
     -
     - 17 (17)
     - 22 (22)
     - 11 (11)
     - 11 (11)
     - 22 (22)
   * - tap_trim_range_down (%)
     - at least 25
     - 27.960
     - 27.997
     - 27.890
     - 27.904
     - 27.998
   * - tap_trim_range_up (%)
     - at least 25
     - 26.062
     - 26.116
     - 25.949
     - 26.014
     - 26.081
   * - tap_trim_lsb, largest step (%)
     - at most 2
     - 1.7576
     - 1.7603
     - 1.7541
     - 1.7552
     - 1.7596
   * - tap_trim_monotonic, smallest step (%)
     - at least 0
     - 1.7094
     - 1.7004
     - 1.7169
     - 1.6945
     - 1.7213
   * - tap_temperature, drift over −20 to 85 °C (%)
     - at most 2
     - 0.171
     - 0.224
     - 0.128
     - 0.140
     - 0.224
   * - tap_line at −20 / 27 / 85 °C (%)
     - at most 1.5
     - 0.466 / 0.323 / 0.215
     - 0.477 / 0.331 / 0.223
     - 0.455 / 0.311 / 0.203
     - 0.470 / 0.326 / 0.218
     - 0.464 / 0.321 / 0.214
   * - v_to_i_loop_margin, least of −20, 27, 85 °C at 1.08, 1.32 V (deg)
     - at least 60
     - 86.81
     - 86.88
     - 86.80
     - 86.33
     - 87.27
   * - source_supply, taps excluded (uA)
     - at most 150
     - 57.44
     - 52.44
     - 63.58
     - 63.19
     - 52.81

The mismatch rows run 50 samples at tt: the largest step is 1.8474 % (sample 9) and the smallest 1.6074 % (sample 26), against 2 % and 0. The start-up row runs 20 samples at tt at each of −20 and 85 °C and 1.08 and 1.32 V, three ramps each: the largest final error is 2.34e-5 % at −20 °C and 1.08 V, 3.53e-5 % at −20 °C and 1.32 V, 2.61e-5 % at 85 °C and 1.08 V and 2.68e-5 % at 85 °C and 1.32 V, against 1 %, and no operating point lies outside 70 uA ± 25 %. The loop's margin is greatest in the cold (89.35 deg at fs_wcs, −20 °C, 1.08 V). The fault trim_bits_reversed, the trim bits reversed into the ladder, was caught on tap_trim_monotonic. On a patched copy at tt its smallest step reads −68.5 % and its largest 37.9 % (plain ngspice on the trim deck, run of 911ce60 on the prototype's sizes).

The calibrated code comes out the same by hand at every corner. The hand code takes the tt TAP1 readings at every code, scales them by (4/k)·c and by the sizing code's ratio of I_T at the corner to I_T at tt, and picks the nearest to 70 uA; its reading at the chosen code lies 0.1 to 0.4 % from the routine's, because it leaves out the corner's own tap ratio and switches.

Second calculations
-------------------

Each kind of figure that signoff takes as printed is held once against a hand calculation or a second simulation in the tests.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second calculation
     - Test
   * - trim range and steps
     - 27.960 / 26.062 / 1.7576 / 1.7094 % at tt (run of 80f4254)
     - the ladder's sizing code: 28.155 / 26.385 / 1.7646 / 1.7291 %, each within 2 % (the chain's M_n, OTA2 offset and tap ratio are not in it)
     - ``tests/test_bias_source_benches.py``
   * - calibrated code
     - 17, 22, 11, 11, 22 at tt, ss_wcs, ff_bcs, sf_bcs, fs_wcs
     - by hand from the tt TAP1 readings at every code, times (4/k) c and the sizing code's I_T ratio to tt (ss and fs 0.9163, ff and sf 1.1037): 17, 22, 11, 11, 22
     - ``test_routine_against_hand_code`` (run at 70649ad)
   * - c
     - 1.00974 from the op bench at tt (det 69.354 uA over 2 × 34.343 uA)
     - the sizing code's 1.00979, from the unit's line table
     - ``test_tap1_factor_against_op``
   * - OTA2 phase margin
     - 87.8 deg at 0.187 MHz at tt, code 16; 72.8 deg at 1.57 MHz at ss_wcs, −20 °C, 1.32 V, code 0 (series injection)
     - the hand estimate: 88.5 deg at 0.203 MHz and 73.7 deg at 1.47 MHz
     - ``test_phase_margin_against_ngspice`` (commit 670d47e)
   * - loop probe
     - the double injection
     - the series voltage injection alone at tt: 75.34 against 76.13 deg and 2.336 against 2.309 MHz on the prototype's sizes (10/8 um capacitor, run at 911ce60)
     - ``tests/test_bias_source_loop.py``
   * - supply
     - 57.4341 uA at tt
     - the sum of the PMOS branch currents on the rail, 57.4316 uA
     - ``tests/test_bias_source_benches.py``
   * - line and temperature
     - the sweeps
     - single operating points at the ends, within 3e-5 percentage points
     - ``tests/test_bias_source_benches.py``
   * - line term
     - +0.466 % at tt, −20 °C, 1.08 V in ngspice
     - +0.464 % by hand
     - ``test_line_term_against_ngspice`` (run at c3edad5)

What the chain leaves for the detector pair
-------------------------------------------

The detector tap holds 70 uA within −0.12 % and +0.82 % after calibration on the 1.2 V rail at the five corners, which leaves 0.68 % of the detector_current row's ±2 % beside the pair's own 0.5 % share. Its drift is 0.224 % at most against the ±2 % budget of temperature_drift's ±5 %, and its line change 0.477 % at most against 1.5 % of line's 2 %. The pair receives two taps of four units each at the X level, a gate line that is a diode node (1.25 pF at X by the fresh review's run), and a stage tap TAP1 whose current at the LNA's own diode differs from the meter's by the LNA's VBE against 0.85 V. Two findings of the fresh review fall on the pair: the servo's margin with that capacitance at X (51.8 deg with an ideal OTA3), and the base current's offset at X, −0.5 to −1.5 % on the detector tap with a 3 uS OTA3, which the calibration never sees.

Open and weak points
--------------------

- The capacitance at X and the base current's offset there (fresh review, findings 2 and 3) are open for the detector pair.
- The calibration's margin with mismatch is thin: −1.45 % at worst over 30 samples at ff_bcs in the fresh review's run. The row holds nominal devices.
- The temperature and line benches hold code 16, not the calibrated code.
- At 85 °C a stage tap at the 0.85 V meter on a 1.08 V rail keeps 27.5 mV over vdsat by hand (28 to 48 mV in the fresh review's run). The sizing rule holds it at −20 °C only.
- The hand offset leaves out the Miller capacitor's gate leakage: −0.92 mV in ngspice against −0.33 mV by hand at ff_bcs, 85 °C, code 31 (a listed miss in the sizing tests).
- The loop row holds code 16 only. Codes 0 and 31 are held by the sizing code and by one ngspice case at code 0.
- The loop bench's copies are wired in the deck as the generator wires them today. A change of the DC wiring shows in the 0.1 % check against the closed cell, a change that acts only on AC would not.
- The primitive pmos_mirror_fanout keeps its 80/1 um units and its missed compliance stretch row. The bias source's 40/2 um units are drawn by no layout yet.
- The reference core's start-up bench still finds its operating point at reltol 1e-4, where the bias source's stopped 0.23 % short in one sample.
