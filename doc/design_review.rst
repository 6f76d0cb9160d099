Design review
=============

The detector bias plan went through two reviews before any circuit was built. The first gave ten findings, each shown with numbers from hand calculation and short ngspice runs. The second gave four cases found by reading the plan and the specification, with nothing simulated. This page keeps every finding with the fix we took and the test or run that covers it. A status of "not built" means the part is still missing and the finding's rule stands in the named row of signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - A start-up branch that releases on the voltage of A can leave the core at A of about 0.3 V with 2.6 uA per branch (detector about 18 uA), because below 0.6 V on A an OTA1 offset of a few millivolts outweighs V_A minus V_B.
     - serious
     - The start-up senses Q1's current through one more npn13G2 unit that shares Q1's base and emitter, and releases at 0.5 uA, where V_A minus V_B exceeds 20 mV at every temperature.
     - Row startup_state: rail ramps at three speeds, 20 mismatch samples, -20 and 85 C, 1.08 and 1.32 V.
     - core built: the start-up senses Q1's current through QS, and the core's budget row core_startup_state runs the same bench on the core alone, with the fault startup_removed (see Reference core below). The block's row is not built (detector_bias:spec:startup_state)
   * - 2
     - The OTA3 servo has two high-impedance nodes (X and VB). With 2 pF on VB the phase margin is 13 to 28 degrees for OTA3 transconductances of 7 to 30 uS.
     - serious
     - Compensation at VB: a degenerated OTA3 input pair of about 3 uS and about 10 pF of NMOS capacitor in inversion. A current-buffer Miller capacitor is the fallback. See also case 3 of the second review, which rules out R_x as a DC path.
     - Row settling at -20, 27, 85 C and 1.08, 1.32 V, overshoot at most 15 %. Loop-gain probe on the schematic, at least 50 degrees.
     - not built (detector_bias:spec:settling)
   * - 3
     - With a ladder base of 41 units and shorting paths of 5 % of a unit, the range up is 24.7 % against the 25 % row.
     - serious
     - Base of 40 units and every shorting path at most 2 % of a unit on ss_wcs and sf_bcs (26.1 % up, 27.9 % down, 1.74 % step). The sizing code refuses a set below 25.5 % or above a 1.8 % step.
     - Trim bench on the schematic and after extraction at every corner. Sizing tests where x = 0.05 gives a range up below 25 % and x = 0.02 above it.
     - ladder built: the sizing code refuses a 5 % path (25.11 % up on a base of 40, under its 25.5 %; 24.7 % on 41), and trim_ladder_5b holds 26.31 % up or more after extraction at the three primitive corners (clean-clone run of commit c40a382). Bias source built: on the detector tap the range up is 25.949 % at least (ff_bcs) and down 27.890 % at least, on the schematic (tap_trim_range_up and tap_trim_range_down, run of 80f4254). The chain takes 0.2 to 0.3 points off the ladder's own range. The block's rows are not built (detector_bias:spec:trim_range_up)
   * - 4
     - A responsivity bench that takes OUT_DET minus OUT_REP reads -2.40 kV/W, because rectification raises the detector current.
     - serious
     - The detected output is OUT_REP minus OUT_DET in the ports, the bench and the Verilog-A model. The offset row keeps detector minus replica with symmetric limits.
     - Responsivity bench at tt. The square-law check keeps the sign, and its test with a swapped sense must fail.
     - not built (detector_bias:spec:responsivity, check:responsivity_square_law)
   * - 5
     - The responsivity margin was optimistic: the input divider at 10 GHz, rb and C_pi, a depleted MOS bypass capacitor and RF_IN wiring left 1.9 to 2.0 kV/W at ss_wcs.
     - serious
     - R_L of 1.72 kohm, emitter bypass as NMOS capacitors in inversion (gate at VDD), RF_IN wiring below 20 fF, and a hand value of 2.9 kV/W that includes the divider.
     - Responsivity bench at every corner, on the schematic and after extraction. An AC bench prints the input divider and the emitter capacitance.
     - not built (detector_bias:spec:responsivity)
   * - 6
     - A noise check against shot noise alone misses by a factor of about 8, because the thermal noise of R_B is about 70 % of the output noise power at 1 MHz.
     - serious
     - The estimate sums degenerated collector shot noise, base shot noise and the thermal noise of R_B, R_E and R_L, within 25 % of .noise. The per-device HBT terms are held to the degenerated shot estimate.
     - Noise bench at tt. A test where the estimate leaves out R_B must fail.
     - not built (check:noise_shot_estimate)
   * - 7
     - A shorted LSB segment gives zero steps, not a negative one, so trim_monotonic does not catch it.
     - minor
     - The planted short sits on the segment of weight 4 (a step of -3 LSB).
     - The fault entry, run by signoff on the extracted netlist.
     - built: trim_segment_short (lvs) and trim_segment_short_both_views (spec:trim5_step_min) on trim_ladder_5b
   * - 8
     - A guard-ring check that reads the rings from the generator's own description passes when the ring call is removed.
     - minor
     - The layout check works from the GDS layers and its own rule, and the planted fault patches the generator source.
     - Tests of the check with the ring removed, with no ring entry and with a missing or garbled GDS.
     - check built (``python -m farbias.checks.layout``); its tests plant a deleted and a cut ring on the npn arrays. The detector pair's own ring fault waits for that layout (fault:guard_ring_deleted)
   * - 9
     - At 0.5 um width a ladder unit has 2.3 % sigma, so about 10 % of parts break the 2 % step at the 15 to 16 carry.
     - minor
     - Ladder unit of about 2 um by 6.7 um (0.43 % sigma).
     - Rows trim_lsb_mismatch and trim_monotonic_mismatch over 50 samples. The unit is drawn in rppd_ladder_8 and rppd_ladder_16.
     - unit drawn in the trim ladders, whose twins trim5_step_max_mismatch and trim5_step_min_mismatch hold every sample (steps of 1.61 to 1.82 % in the clean-clone run of commit c40a382). Bias source built: on the detector tap over 50 samples at tt the steps run from 1.6074 to 1.8474 % (tap_trim_lsb_mismatch and tap_trim_monotonic_mismatch, run of 80f4254). The block's rows are not built (detector_bias:spec:trim_lsb_mismatch)
   * - 10
     - The line sensitivity is first order, not second, since M_out and M1, M2 follow the rail while the taps do not.
     - minor
     - Taken as first order, about +1.3 % and -1.0 % with L = 1 um against 2 %. A longer L in M1, M2 and M_out buys margin.
     - Line bench at every corner.
     - core built: M1 to M3 at L = 4 um, and the core's budget row core_line holds I_T within 0.5 % over 1.08 to 1.32 V at -20, 27 and 85 C (see Reference core below). M_out and the taps come with the bias source, and the block's row is not built (detector_bias:spec:line)

Second review
-------------

All four cases hold for the plan as written. Cases 2 and 3 follow from the plan's own numbers, and cases 1 and 4 from how ngspice finds an operating point and how the trim step reaches each loop. None could be simulated yet, because the reference, the servo and the calibration routine are not built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 34 18 10

   * - No.
     - Failing case
     - Rule we keep
     - Row
     - Status
   * - 1
     - The start-up row compares the final current with the DC operating point at the same conditions. If .op itself lands in the false state (A at about 0.3 V), both agree and the row passes. A start-up branch that never releases fully passes in the same way.
     - The start-up bench also fails a sample whose operating point is not the intended state: Q1 under 2 uA, or a detector current outside 70 uA +-10 % (widened to +-25 % by case 4 of the third review).
     - detector_bias:spec:startup_state
     - core built: the core's start-up bench reads Q1's current at the operating point through the port EQ1 and prints 100 under 2 uA, with stand-in cases at 1.9 and 2.1 uA. With the start-up branch removed, 10 of the 20 operating points at -20 C and 1.08 V were a false state, one of them at A = 0.604 V with I_T 46 % low, which only the Q1 test calls false. The detector current's band waits for the bias source
   * - 2
     - With rppd 10 % high, code 16 gives about 63.6 uA, yet VDD minus OUT_DET still reads 0.12 V because R_L is high too. A calibration that probes the emitter nets passes in simulation but has no port to work from on silicon.
     - The calibration routine reads only TAP1, into a meter at a stated voltage and scaled by 4/k, and the emitter current is checked on its own afterwards. TAP1 stays reachable for test.
     - detector_bias:spec:detector_current, calibration:trim_code
     - bias source built: ``farbias/calibration.py`` reads TAP1 alone into 0.85 V, and its test with DET and REP carrying no current still picks the right code. On the bias source the detector tap lands at 69.915 to 70.574 uA at the five corners (tap_after_calibration, run of 80f4254). The run on the whole block waits for the detector pair (calibration:trim_code)
   * - 3
     - OTA3 sources up to 0.6 uA of base current at 85 C. At 3 uS that needs 0.2 V at X, so R_x = 10 kohm would carry 20 uA of the 140 uA tap current, and this error follows the HBT current gain over temperature.
     - No DC path such as R_x loads X. The base current over the OTA3 transconductance is budgeted as an offset at X, and the current-buffer compensation with a higher transconductance is used if 50 degrees is then missed.
     - detector_bias:spec:temperature_drift, detector_bias:spec:settling
     - not built
   * - 4
     - The trim step acts outside the OTA1 loop, and reaches the OTA3 servo only through OTA2's slow edge, so poor margins in OTA1 or OTA3 after extraction can pass a 15 % overshoot row.
     - On the extracted netlist the settling bench also steps a small current into A and into X, and holds the overshoot at each loop's own node to 15 %.
     - detector_bias:spec:settling
     - not built

Third review: the sub-block budgets
-----------------------------------

When the reference core and the bias source got budgets of their own, a third reviewer looked for budgets and limits that could not be met or that would pass a bad part, by reading and with short ngspice runs on the kit models. The locked budget files were corrected before they were handed over, and no limit of the specification moved.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 22 10

   * - No.
     - Failing case
     - Fix
     - Row
     - Status
   * - 1
     - With the generator's bases straight on VB and the detector's fed through R_B = 10 kohm, the detector's base current set it 0.45 % low at typ and 0.89 to 1.21 % low at wcs, the whole share left for the pair. A fixed 0.6 V at X hid another +-0.3 %, since VSG spans 0.43 to 0.53 V over the corners and the tap moves 6.5 %/V.
     - The generator's bases are fed through R_B/2, and the bias source's benches hold the taps at VDD less one VSG of a diode-connected PMOS unit.
     - detector_current; the bias source's tap rows
     - bias source built: every bench loads DET and REP at VDD less the VSG of a diode-connected 40/2 um unit at 17.5 uA, and a test holds that unit to the fan-out's. The base current at X is finding 3 of the fresh review of the bias source. The detector pair is not built
   * - 2
     - Calibration with 4/k alone missed +-1.5 % at the worst corner, because TAP1 at 0.35 V carries 1.62 % less per unit than the detector tap at one VSG with L = 2 um, and half an LSB is 0.96 % at ff_bcs.
     - The routine scales by (4/k) c, with c one number from the sizing code for every corner.
     - bias_source calibration row, and a test of c against a DC run
     - built: c = 1.00979 at tt from the sizing code, 1.00974 from the op bench, and the calibration row holds at every corner (69.915 to 70.574 uA). c spreads 0.59 % over the corners, not 0.01 % (Bias source, case 6)
   * - 3
     - Mismatch of the generator against the detector gives the detector current a sigma of 1.14 % over 40 samples (1.28 % by hand), and no row samples it.
     - The +-2 % row holds the systematic error, and the plan and the datasheet give the spread.
     - a stretch figure with the detector pair
     - not built
   * - 4
     - A state band of +-10 % fails good parts (code 16 at ss_wcs is 63.6 uA before mismatch), and a state check split over two rows lets a planted fault pass the row it does not name.
     - A band of +-25 % at code 16, and one figure: the bench reads 100 % for a sample in a false state.
     - core_startup_state and the bias source's tap row
     - core built: core_startup_state prints one figure, 100 for Q1 under 2 uA, and the fault startup_removed names that row alone. The tap row waits for the bias source
   * - 5
     - A step error allowance of 0.15 LSB on a 1.74 % step reaches 2.00 %, and the fast corners give 1.76 %.
     - At most 0.13 LSB in total, unit mismatch at the carry included.
     - trim_lsb and trim_lsb_mismatch
     - ladder built (Repairs after Release 0.1); bias source built: the largest step on the detector tap is 1.7603 % nominal (ss_wcs) and 1.8474 % over 50 samples at tt (run of 80f4254); the block's rows are not built

Repairs after Release 0.1
-------------------------

Release 0.1 landed with SIGNOFF PASS. Plants on copies of its GDS, benches run again and a reading of the code then found the gaps below. Each repair keeps its failing case as a test, or corrects the text that was wrong.

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - No.
     - Failing case
     - Fix
     - Test or run
   * - 0
     - The lock gained the budgets of reference_core and bias_source and a tighter pending list, and signoff's lock item fails until the project's copy matches.
     - Both budget files copied unchanged. signoff/pending is the locked list less the rows that signoff refuses while detector_bias has no layout (its drc, lvs, pex, lef and faults items and the stretch rows reference_current, output_noise and area), which a comment in the list names.
     - The lock item of both sign-off runs.
   * - 1
     - On pmos_mirror_core and npn_core_1x8, 3 um of the ring's right wall cut and bridged by 0.15 um of Activ and 0.16 um of Metal1 without a contact passed the layout check and drc. Every contact taken out of one wall of ring_substrate_medium and ring_well_medium passed both.
     - Tap diffusion narrower than the least wall the ring generator draws (0.42 um) and Metal1 narrower than that wall's Metal1 (0.26 um) no longer close a ring, and the contacts to the Metal1 loop must follow each other all round it with at most 1 um between edges. Both widths come from the ring generator's kit rules. The primitives note says what the check holds and what only drc holds.
     - ``test_ring_bridged_by_a_thin_strip`` (both cells), ``test_ring_wall_without_contacts`` (four ring cells), and the limits in ``test_ring_neck_at_the_least_wall`` (0.42 and 0.26 um pass, 0.415 um of Activ or 0.255 um of Metal1 flagged) and ``test_ring_contact_gap_at_the_limit`` (1 um passes, 1.005 um flagged).
   * - 2
     - The mirror rows named as a saturation voltage held 2 I/g_m, about 108 mV, where a fan-out unit keeps only 92 % of its current. Nothing measured the source-drain voltage an output needs.
     - Those rows keep their 120 mV limits as ``*_two_i_over_gm``. Each mirror bench prints a compliance figure, the lowest source-drain voltage at which an output keeps 99 % of its current at VSD = VSG. The fan-out's row prints it against 0.2 V but stays a stretch row, because no fan-out unit of sensible size meets 0.2 V and the locked pending list admits no primitive row (333, 371 and 294 mV at tt, ss_wcs and ff_bcs). The note records three unit sizes against 0.2 V.
     - ``test_fanout_compliance_against_one_unit_on_the_kit`` (one kit unit swept on its own, 331.56 mV against the bench's 331.57 mV at tt), ``test_mirror_compliance_by_hand`` and the cases of an open output and an ideal source, which must print no figure; ``test_fanout_unit_study`` for the three sizes.
   * - 3
     - The primitives note blamed the 3 mV rise of the fan-out's extracted figure on about 85 ohm in the master's source, which would have moved every ratio by about 2.8 %, while the ratios moved by 0.0003 at most.
     - Traced in klayout-pex's netlist: the master's own source path is 7.3 ohm, and the figure's ±1 % step moves every output with the master, so the 73.5 ohm of supply wiring shared by all 15 units enters it, times 1 + gmb/gm. The paragraph says so.
     - ``test_extracted_supply_wiring`` and ``test_fanout_extracted_rise_is_the_shared_supply`` (every VDD resistor shorted gives back the schematic's figure).
   * - 4
     - Three refusals of the ladder sizing, the switch-off refusal and the zero-area refusal of the unit resistance had no case, ``rho()`` extrapolated past the switch table's source voltages (3153.5 ohm um at 0.3 V, 2.2 times its value at 0.15 V), the schematic ladder was compared with the sizing code at tt and 1.2 V only, and the switch test restated the code's formula.
     - A source voltage outside the table is refused. Every refusal has a case just past it and one just inside. The schematic ladder runs at both sizing conditions as well, and each switch of trim_ladder_5b is run in ngspice at its place in the ladder.
     - The refusal cases of ``tests/test_sizing.py`` (listed in the primitives note, section Sizing code), ``test_schematic_bench_against_the_sizing_code`` at three conditions and ``test_ladder_switches_against_ngspice`` (within 1 %, worst 0.32 %).
   * - 5
     - The layout check had no case of a pmos dummy on the wrong supply, none at the npn tie reach, and its listed miss was not strict, so an unexpected pass went unseen.
     - Cases added, and the listed miss is strict.
     - ``test_pmos_dummy_on_a_supply``, ``test_npn_least_ring_at_the_tie_reach`` (5 nm inside the reach flagged, on it and 5 nm outside it passing) and ``test_half_tied_dummy_in_mid_row`` (strict).
   * - 6
     - Two tables of the primitives note, the MOS cells and the ring cell areas, cited a clean clone on 2026-12-20 where clean-clone runs of two commits that day feed the note.
     - Both now name the commit of the run that made them.
     - Corrected text.
   * - 7
     - farbias/cells.py imported the ladder sizing and the sizing imported the cell list back for its report.
     - The sizing code is the package farbias/sizing with a module for each block, and only its command line reads the cell list.
     - ``test_sizing_imports_nothing_from_the_cell_list`` in a fresh interpreter.
   * - 8
     - At corners outside the three locked ones the pair benches' offset search gave no value. It took its slope once from the 0 and 1 mV points, made six steps and stopped at 1 nV, which asks OTA3 for 0.03 pA, below ngspice's current tolerance. klayout-pex's OTA1 at sf, samples 7, 39, 42 and 50, ended 1.1 to 2.3 nV short of the stop, and a first operating point far from balance needed more than six steps.
     - Secant steps inside a bracket of ±0.3 V that falls back to bisection, 50 steps at most. The search stops when the drain currents agree within twice their tolerance, 2 (reltol I_D + abstol), with reltol at 1e-6 (0.10 to 0.21 uV of input), and a run that does not settle prints no figure.
     - ``tests/test_benches.py``: a fully steered start on stand-ins (the old search failed all six), 295 mV found and 305 mV failing at the bracket's edge, the five process corners on the kit with and without mismatch, a start at ±0.25 V, the four extracted OTA1 samples at sf, and the search against the zero crossing of a DC sweep in the same run.
   * - 9
     - A detector unit moved to the end of npn_pair_4x4x8's row was caught only by a pytest readback of the generator's own cells. The layout check and sign-off passed it.
     - Like npn13G2 units, those on the same collector and base nets, share one centroid within 5 nm as like MOS fingers do. A set of one unit counts, so the core's Q1 is held to Q2's centroid.
     - Fault pair_detector_unit_moved (the check prints the D and R sets 12.43 um apart), ``test_pair_detector_unit_moved`` and ``test_npn_centroid_tolerance``.
   * - 10
     - Four fault builds re-extracted all 21 cells one at a time, and the five layout faults redrew all 21 cells twice. The faults took about half of CI.
     - Every fault build redraws and extracts only the cells whose views its patch changes, and CI prints the wall time of each stage. In the clean-clone run of ``bash .ci/run`` on commit f7039e7 with eight cores, the twelve faults took 71 s of the run's 901 s.
     - ``tests/test_fault_builds.py`` applies every patch to a copy, builds every cell's netlist and GDS, and holds the cells that changed equal to the CELLS of its build.

Reference core
--------------

While the reference core was built and signed off on its schematic, its benches and hand models found the cases below. The design is described in the reference note (Reference core).

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - No.
     - Failing case
     - Fix
     - Test or run
   * - 1
     - The first set of the core, with a 2 uA OTA1 tail and its bias branch, drew 41.59 uA at ff_bcs and 41.30 uA at sf_bcs against the 40 uA budget, because the supply follows I_T's process spread (about 6.6 I_T). The sense unit, which carries Q1's 4 uA all the time, had no share in the plan's budget. Making R0 exactly Delta VBE / 4 uA alone left 39.8 uA.
     - The OTA1 tail went to about 1 uA, with a pair of 1 um by 2 um units whose higher VGS keeps the tail node low enough, and a load at the gate line's current density. The sizing code keeps its own supply estimate at 38 uA or less and takes the largest tail bias that does.
     - core_supply reads 37.47 uA at ff_bcs (run of commit 84cee55), and the sizing code refuses R1 of 37 units for 38.01 uA by hand.
   * - 2
     - With the sink as first drawn the start-up let go at 0.19 uA of Q1's current at ss_wcs, -20 C and 1.08 V, where V_A minus V_B with the loop open is only 23.5 mV, because the sink sits in triode when the pull-down lets go.
     - The sizing code chooses the pull-down and the longest sink that let go at 0.5 uA or more at every corner, temperature and rail, with V_A minus V_B over 20 mV and under half of Q1's operating current.
     - The release is 0.507 to 1.653 uA by hand, 0.505 uA in ngspice at ss_wcs, -20 C, 1.08 V (``tests/test_sizing_reference_core.py``).
   * - 3
     - A DC sweep of the rail alternated between solutions 6 % apart from one point to the next, and ngspice reported a singular matrix at joints of the R1 strings. The line row read 6.6 % on a core whose single operating points differ by 0.4 %.
     - The sweeps and the start-up runs put 1e12 ohm on every node, which moves I_T by less than 1e-6 of itself.
     - ``test_line_change_against_single_points_on_the_kit`` and its twin for temperature.
   * - 4
     - A start-up operating point that needs more than 100 Newton iterations falls back to a transient that holds the pwl rail at its time-zero value, so the bench saw the unpowered state and read 100 for a good sample.
     - 1000 iterations, the shunt of case 3, and no figure when the operating point is not at the full rail.
     - ``tests/test_reference_core_startup.py`` (an operating point off the full rail gives no figure).
   * - 5
     - The trapezoidal rule stopped on the 1 us ramp with 'timestep too small' in one sample of the first set at 85 C and 1.32 V, whatever the reltol, and under Gear in two runs of the sized set, one of them at the same condition.
     - Gear integration and trtol = 1.
     - core_startup_state over all 80 runs (run of commit 84cee55).
   * - 6
     - The supply row passes a core that stays near zero current, and the start-up row cannot see a shift that the operating point and the end of the ramp share.
     - None in the core's rows; the start-up row reads 100 for Q1 under 2 uA at the operating point, and the other rows see a shifted I_T.
     - Listed in the reference note (Open and weak points).
   * - 7
     - A hand estimate of the loop that takes the gate line as W L C_ox of the mirror is about 2.7 times too large, since the gate sees about 0.35 of it in moderate inversion. The tail's copy of the gate line feeds the loop signal into OTA1's common mode, and the mirror's drain-gate capacitance adds a right-half-plane zero near 26 MHz.
     - The hand model uses charge-based gate capacitances and keeps the tail path and the zero.
     - ``test_core_margin_against_the_hand_estimate`` (85.73 against 85.43 degrees at tt).
   * - 8
     - The sink's gate sits on VDD, so it works in triode when the pull-down lets go, and the release follows the rail and the process: about 3.2 to 1 over the corners, temperatures and rails with the 20 um pull-down, against a window of about 3 to 1 between 0.5 uA and the point where V_A minus V_B falls to 20 mV. Every set that passes sits near both limits.
     - None yet. The sized set releases at 0.507 to 1.653 uA with V_A minus V_B at least 20.22 mV by hand (20.15 mV in ngspice at fs_wcs, -20 C, 1.32 V). A sink whose current does not follow the rail would widen the window, and it is left for a later change of the start-up.
     - ``tests/test_sizing_reference_core.py`` (the release and the split against ngspice at their worst conditions).

Fresh review of the reference core
----------------------------------

One reviewer who had only the task, the plan and the core as first built (commit f6a3149) tried to break it with ngspice runs on the kit models. Its numbers are for that first set unless they name the sized set. Two findings were serious, and both were mended before sign-off. The rest stand as listed.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 36 16

   * - No.
     - Finding
     - Severity
     - What we did
     - Status
   * - 1
     - The supply was over 40 uA at ff_bcs (41.59 uA) and sf_bcs (41.30 uA), 44.78 uA at most over 50 samples at ff_bcs.
     - serious
     - Case 1 of the section above: a 1 uA tail and a supply estimate of at most 38 uA in the sizing code.
     - mended: 37.47 uA at ff_bcs
   * - 2
     - 13 of 60 nominal start-up transients stopped with 'timestep too small', mostly on the 1 us ramp, so the row would have no figure.
     - serious
     - Gear, trtol = 1, a 1e12 ohm shunt on every node and 1000 Newton iterations in the start-up bench, which prints no figure for a run that stops (cases 4 and 5 above). The reviewer's remedy, a maximum step of the ramp over 500, was not needed.
     - mended: all 80 runs complete
   * - 3
     - The OTA1 pair keeps only 52 and 56 mV over vdsat at fs_wcs, -20 C, 1.08 V, and 16 of 50 mismatch samples fall under 50 mV (43.6 mV least).
     - minor
     - The sized set keeps 50.6 mV by hand on nominal devices. The sizing code does not include the mismatch spread.
     - open
   * - 4
     - The line term is +0.42 % at fs_wcs, -20 C, nearly all of it M3 at 0.80 V source-drain against M1 at 0.32 V.
     - minor
     - None. The sized set reads 0.429 % there against 0.5 %. A cascode on M3 or a drain level that tracks A would remove it.
     - open
   * - 5
     - A voltage-only loop probe never crosses 0 dB here, since AMP is a high-impedance output and GATE a large gate line.
     - minor
     - The loop bench uses double injection, and a planted edit with one injection alone misses in its tests. No test holds the margin against the overshoot of a step into A.
     - built, the step test open
   * - 6
     - GATE and AMP are separate ports, so the loop closes only if the level above joins them, and the dominant node is routed outside the cell.
     - minor
     - Kept, so that a bench can open the loop with no element inside the cell. The reference note says the level above joins them.
     - joined in bias_source (net GC), and EQ1 tied to VSS there
   * - 7
     - 1 mV at EQ1 raises I_T by 0.81 %, so a drop in the VSS wiring above turns into I_T error, and 0.6 mV that follows the rail uses the whole line budget.
     - minor
     - None yet. The layout of Release 0.3 must tie EQ1 to R0's ground point.
     - open
   * - 8
     - The sink's current is 0.34 to 0.97 uA over the corners, not 0.5 uA, and only 0.37 to 0.8 uA pulls the gate line down between the release and the operating point. With the start-up there is one equilibrium in all 36 cases tried with +-5 mV of OTA1 offset. Without it the off state is stable in 32 of 36, but not at ff_bcs and 85 C.
     - minor
     - The sizing code now holds the release at 0.5 uA or more (case 2 and row 8 above). The fault is run at tt, at -20 and 85 C, where the off state holds.
     - release window open (row 8 above)
   * - 9
     - Over mismatch the change of I_T from 27 C has a sigma of 0.33 % at -20 C and 0.41 % at 85 C, with extremes of +0.94 % and -0.96 %, so a part meets +-1 % at about 2.4 sigma. The spread reached 3.10 % at 85 C and 1.32 V.
     - minor
     - The temperature row holds nominal devices at the corners, as the budget asks. The reference note says so.
     - open
   * - 10
     - I_T is 5.66 uA at tt instead of the plan's 5 uA, which puts V_T near 0.36 V at code 31 against OTA2's input limit of 0.40 V.
     - minor
     - The sized set gives 5.41 uA at tt. The bias source must size R_out and OTA2 for it.
     - mended in the bias source: R_out of 17.5 units gives 17.368 uA (sizing report at d0be329), V_T at code 31 reached 0.346 V in the prototype decks (ss_wcs and fs_wcs, -20 C, 1.08 V), and there OTA2's tail keeps 200.3 mV over vdsat by hand
   * - 11
     - A slow rail sweep puts I_T at 9.9 to 10.9 uA near 0.72 to 0.88 V, and within 1 % only above about 1.0 V.
     - minor
     - None in the core. The bias source's start-up bench sees it downstream.
     - open

Bias source
-----------

While the bias source was built and signed off on its schematic, its prototype decks, benches and sizing code found cases 1 to 6 below, and runs of the calibration routine outside the benches found case 7. The design is described in the bias source note.

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - No.
     - Failing case
     - Fix
     - Test or run
   * - 1
     - With OTA2 driving the master's gate as planned, its loop holds the whole fan-out gate line (about 9 pF) and a second gain gm_out R_out of about 3.3, and its Miller capacitor must be a MOS capacitor between nodes 0.1 to 0.75 V apart. In the prototype decks the margin fell to 21 to 50 degrees at ss, -20 C, 1.08 V, and the capacitor's gate leakage (39 nA for 40 by 14 um at 0.62 V, ff, 85 C) gave 3.8 to 11.7 mV of input offset, 1.1 % of I_M over the rail, with the DC loop gain at 33 to 45 dB. The offset is (j/c) A_3 / w_u for any sizing.
     - OTA2 drives an NMOS follower M_n whose source holds the top of R_out and whose drain is the gate line, and the master is the fan-out's diode-connected OUT unit. The loop then holds OTA2, M_n and R_out alone, and the master sits at one VSG like the detector and replica taps, so the plan's first-order line term (+1.3 % and -1.0 % with L = 1 um) is gone. The plan's text still describes OTA2 on the master's gate.
     - v_to_i_loop_margin at -20, 27 and 85 C and 1.08 and 1.32 V (least 86.33 deg), tap_line (at most 0.477 %), in the run of 80f4254, and the fresh review below
   * - 2
     - With the follower, the Miller capacitor's gate sits about V_T over its channel, near its threshold at code 0 on the slow corners in the cold. The first sized set (10/10 um, sized at code 16 alone) kept 5 % of its gate capacitance there and read 0.7 deg in ngspice at ss_wcs, -20 C, 1.32 V, code 0, though every row passed at code 16.
     - The sizing code holds the margin at codes 0, 16 and 31, each candidate capacitor with its own C-V rows (near threshold 40/25 um holds 2.4 times the capacitance per area of 10/8 um) and its gate-to-bulk part on AMP. It chose 40/25 um in four fingers.
     - ``test_phase_margin_against_ngspice`` at ss_wcs, -20 C, 1.32 V, code 0: 72.8 deg in ngspice against 73.7 deg by hand (commit 670d47e)
   * - 3
     - The 40/25 um capacitor's gate leakage into N1 puts FB - V_T at -0.92 mV at ff_bcs, 85 C, code 31 in ngspice, against -0.33 mV by hand, which leaves the leakage out.
     - None in the sizing code. The offset is 0.27 % of V_T there, and it hardly moves with the rail, since the capacitor's voltage follows V_T.
     - ``test_operating_point_against_ngspice`` (its ff_bcs case is a listed miss)
   * - 4
     - A unit of the primitives' fan-out (80 by 1 um, 20 um fingers) loses about 2.7 % against the master at 0.23 V, where a stage tap at 0.85 V sits on a 1.08 V rail.
     - Units of 40 by 2 um in fingers of 10 um, which M_n's headroom sets; the stage taps keep 69.9 mV over vdsat at -20 C. The primitive cell pmos_mirror_fanout keeps its 80 by 1 um units, and its compliance row stays a missed stretch row until the layout of Release 0.3 draws the new unit.
     - ``tests/test_sizing_bias_source.py`` (headroom against ngspice)
   * - 5
     - A loop probe whose two copies share one reference core read 3 deg, because the copies couple through the core's gate line, which carries OTA2's tail and second-stage load.
     - Each copy has its own core and ladder.
     - the loop bench and ``tests/test_bias_source_loop.py``
   * - 6
     - c spreads 0.59 % over the corners (1.00657 at ff_bcs to 1.01253 at ss_wcs), not 0.01 %, because the detector tap sits at its corner's own VSG while TAP1 sits at a fixed 0.35 V.
     - c is taken at tt, near the middle of the spread, so the calibration keeps half a step plus 0.30 % against 1.5 %.
     - tap_after_calibration at every corner, and the c test against a DC run
   * - 7
     - On a 1.08 V rail the routine picks one code high, and the detector tap lies over 70 uA + 2 % at ss_wcs and fs_wcs.
     - The bias source note, Calibration routine, names the rail.
     - none; documents only

Fresh review of the bias source
-------------------------------

One reviewer who had only the task, the plan and the bias source as prototyped (the hand decks, before the benches) tried to break it with ngspice runs on the kit models, with two processes at a time. Its figures are for the prototype set unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 36 16

   * - No.
     - Finding
     - Severity
     - What we did
     - Status
   * - 1
     - OTA2's margin collapses at low codes in the cold: 2.6 deg at code 0 and 51.4 deg at code 8 at ss_wcs, -20 C, 1.32 V (7.1 and 55.3 deg at sf_bcs), 26 deg at code 0 at tt, because the NMOS Miller capacitor sees about V_T (0.196 V against its 0.264 V threshold). A 0.5 uA step into FB rang at 14.7 MHz. The prototype's loop deck ran at code 16 only.
     - serious
     - Case 2 of the section above: the sizing code holds codes 0, 16 and 31 and chose 40/25 um.
     - mended: 72.8 deg at code 0 in ngspice at the worst point
   * - 2
     - With the gate line a diode node, the taps' drain-gate capacitance at X is multiplied by the tap-to-master ratio: 1.25 pF at X to 100 kHz against 0.19 pF with the gate line held. With an ideal 3 uS OTA3 and 10 pF on VB, the servo's margin is 51.8 to 76.6 deg against 59.6 to 89.2 deg, 51.8 deg at ss_wcs, -20 C, before OTA3's own poles.
     - serious
     - None in the bias source. The servo must be designed with the real fan-out; a cascode on DET and REP (about 0.41 V of source-drain against about 0.39 V needed at ss, -20 C, 1.08 V) or more master current would remove it.
     - open for the detector pair (detector_bias:spec:settling)
   * - 3
     - OTA3 must source the base current, so X sits I_B/gm3 over the level the bias source's benches use, and the calibration never sees it: -0.51 to -1.48 % on the detector tap with a 3 uS OTA3 (119 mV at tt, 193 mV at wcs), about -1.0 % net at the wcs corners after the pair's +0.21 to +0.46 %. This was in the plan before the change of topology.
     - serious
     - None in the bias source, whose rows hold the taps at the X level as the budget asks.
     - open for the detector pair (detector_bias:spec:detector_current)
   * - 4
     - c is not one number over the corners (1.0065 to 1.0125), and with mismatch the calibration reached -1.45 % over 30 samples at ff_bcs (TAP1 against DET sigma 0.28 %).
     - minor
     - Case 6 above. The row holds nominal devices; the bias source note gives the budget with mismatch.
     - open (mismatch)
   * - 5
     - At 85 C, TAP1 at the 0.85 V meter on a 1.08 V rail keeps 28 to 48 mV over vdss, and the prototype's first-stage load 45 to 48 mV at ff_bcs, code 31.
     - minor
     - The sizing code holds the first stage and M_n at 85 C and both code ends (1/5 um load, 56.4 mV). The stage taps are held at -20 C, as the rule says, and print 27.5 mV at 85 C.
     - load mended; stage taps at 85 C open
   * - 6
     - A step taken against the lower code's own current is 2.44 % from code 0 to 1, over the 2 % row.
     - minor
     - The trim bench takes every step against the code-16 current, as the plan's 1.74 % does.
     - built
   * - 7
     - The prototype's loop deck used an ideal R_out and code 16 only, and its mismatch runs set rndseed in .spiceinit, which ngspice did not honour.
     - minor
     - The benches instantiate the project's netlist, and signoff supplies the seeds.
     - mended

The reviewer found these sound on the prototype: trim range down 27.9 to 28.0 % and up 26.0 to 26.1 %, steps of 1.70 to 1.76 % and 1.61 to 1.85 % over 49 samples at tt; drift with the code held -0.24 to +0.16 %; line at most 0.64 % at -20 C; supply at most 69.4 uA; 60 nominal and 20 mismatch start-up ramps ending at the operating point, with no false state from the follower; OTA1's margin 85 to 87 deg with OTA2 on its gate line; the calibration's nominal error within +0.81 %. It did not sweep the trim and calibration over 50 samples at every corner, ran the start-up with mismatch at two conditions only, used an ideal OTA3, and did not check noise on the gate line.

Faults planted on the primitives
--------------------------------

After the npn and rppd arrays first signed off clean, six faults were planted on copies of the project. Three of them passed pytest, drc, lvs and spec alike. LVS drops shorted dummies on both sides, so a dummy's wiring was never compared, and the ratio rows read exactly 1.000 and 2.000 at every corner because every emitter resistor was ideal and no row had samples. The fixes are the layout check, which reads dummies and rings from the GDS, and the mismatch twins of the ratio, delta-VBE, linearity and spread rows, with kit rppd units as the emitter resistors of the pair and quad benches. Each plant is now a fault entry of signoff/primitives.toml and a patch under tests/faults, and the sign-off run of ``make test`` on 2026-12-20 caught all six.

The MOS mirror and pair added two more. LVS drops the all-VDD dummies of a mirror whether or not they are drawn, and extraction has no gradient model, so a pair whose halves no longer share a centroid still reads an offset of a few nanovolts. Both are therefore left to the layout check, which reads the dummies and the finger centroids from the GDS. Each patched copy passed drc, lvs and spec in ``signoff run signoff/primitives.toml --only drc,lvs,spec`` on 2026-12-20 (on Magic's extraction, before klayout-pex became the signed-off one), and the fault entries of the sign-off run on the same day caught both.

When klayout-pex became the signed-off extraction, lvs began to compare every ladder unit on its own, because klayout-pex keeps wiring resistors between the units, and the 1.5 % short became an lvs catch. A unit 0.75 % short, inside the 1 % size tolerance of lvs, is planted as well so that the linearity row is still tried. Signoff simulated that copy, so its lvs passed, and the row caught it at 0.66 % in the sign-off run of commit 2aaf287.

The trim ladder's segment short is planted twice, because a short drawn in the layout alone never reaches the benches. lvs sees it first, and signoff simulates no netlist that fails lvs. Drawn in the schematic as well, it passes lvs and the smallest-step row must catch it.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Planted on a copy
     - Let through before
     - Named in its fault entry
   * - a dummy's C, B and E tied together but floating
     - pytest, drc, lvs and spec
     - the layout check (dummy on an unlabelled net)
   * - a dummy hung on C_Q2 instead of VSS
     - pytest, drc, lvs and spec
     - the layout check (dummy on C_Q2)
   * - a 3 um cut through the substrate ring (Activ and Metal1)
     - pytest, drc, lvs and spec
     - the layout check (units outside a closed substrate ring)
   * - the last Q2 unit of the 1:8 core dropped
     - drc (spec stopped on an error)
     - lvs
   * - E_D0 and E_R0 labels swapped
     - drc and spec
     - lvs
   * - one ladder unit 1.5 % short
     - drc
     - lvs on rppd_ladder_8 (L = 6.6 um against 6.7 um). On Magic's netlist lvs let it through and spec:ladder8_linearity caught it (1.30 % against 0.5 %).
   * - one ladder unit 0.75 % short, inside the 1 % size tolerance of lvs
     - drc and lvs
     - spec:ladder8_linearity
   * - the left dummy finger of every PMOS mirror row removed
     - drc, lvs and spec
     - the layout check (left end of a row of 21 pmos on pmos_mirror_core is a working device)
   * - two units of the bottom row of every pair swapped, so A and B no longer share a centroid
     - drc, lvs and spec
     - the layout check (centres 1.38 um apart on pair_ota1_nmos, 0.005 um allowed)
   * - the first detector unit of npn_pair_4x4x8's bottom row moved to the end of that row
     - drc, lvs, spec and the layout check before its npn centroid rule
     - the layout check (npn13G2 units on B_R, C_R and on B_D, C_D centre 12.43 um apart)
   * - the segment of weight 4 of trim_ladder_5b shorted in the layout (a Metal2 bar from J2 to J3)
     - drc
     - lvs on trim_ladder_5b (one net fewer than the schematic)
   * - the same short in the schematic too, as a wrong joint in the plan both generators read
     - drc and lvs
     - spec:trim5_step_min (−5.29 % at ss_wcs against at least 0, clean-clone run of commit c40a382)

