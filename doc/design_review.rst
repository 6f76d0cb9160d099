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
     - not built (detector_bias:spec:startup_state)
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
     - ladder built: the sizing code refuses a 5 % path (25.11 % up on a base of 40, under its 25.5 %; 24.7 % on 41), and trim_ladder_5b holds 26.31 % up or more after extraction at the three primitive corners (clean-clone run of commit c1fc62d). The block's rows are not built (detector_bias:spec:trim_range_up)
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
     - unit drawn in the trim ladders, whose twins trim5_step_max_mismatch and trim5_step_min_mismatch hold every sample (steps of 1.61 to 1.82 % in the clean-clone run of commit c1fc62d). The block's rows are not built (detector_bias:spec:trim_lsb_mismatch)
   * - 10
     - The line sensitivity is first order, not second, since M_out and M1, M2 follow the rail while the taps do not.
     - minor
     - Taken as first order, about +1.3 % and -1.0 % with L = 1 um against 2 %. A longer L in M1, M2 and M_out buys margin.
     - Line bench at every corner.
     - not built (detector_bias:spec:line)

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
     - The start-up bench also fails a sample whose operating point is not the intended state: Q1 under 2 uA, or a detector current outside 70 uA +-10 %.
     - detector_bias:spec:startup_state
     - not built
   * - 2
     - With rppd 10 % high, code 16 gives about 63.6 uA, yet VDD minus OUT_DET still reads 0.12 V because R_L is high too. A calibration that probes the emitter nets passes in simulation but has no port to work from on silicon.
     - The calibration routine reads only TAP1, into a meter at a stated voltage and scaled by 4/k, and the emitter current is checked on its own afterwards. TAP1 stays reachable for test.
     - detector_bias:spec:detector_current, calibration:trim_code
     - not built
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
   * - the segment of weight 4 of trim_ladder_5b shorted in the layout (a Metal2 bar from J2 to J3)
     - drc
     - lvs on trim_ladder_5b (one net fewer than the schematic)
   * - the same short in the schematic too, as a wrong joint in the plan both generators read
     - drc and lvs
     - spec:trim5_step_min (−5.29 % at ss_wcs against at least 0, clean-clone run of commit c1fc62d)

