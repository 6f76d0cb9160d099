Bias source
===========

The bias source carries the reference core's current I_T to every tap of detector_bias but the detector pair's own current. I_T flows into the trim ladder, whose top V_T the V-to-I stage copies onto R_out, and the master current I_M = V_T/R_out leaves through a diode-connected PMOS unit whose gate line drives the fan-out mirror: the detector and replica taps of four units each and three stage taps of k units. Every resistor of the chain is the same rppd ladder unit, so the process spread of rppd cancels in I_M = I_T·R_T(code)/R_out, and I_M keeps the core's temperature coefficient.

The schematic is written by ``farbias/circuits/bias_source.py`` from one parameter set, ``BiasSource`` in ``farbias/blocks.py``, which holds the reference core's set, the trim ladder trim_ladder_5b, the V-to-I set ``VToI`` and the fan-out ``PmosMirror``. ``python -m farbias.build netlist bias_source`` writes ``build/netlist/bias_source.spice``. It has a schematic only until the layout of Release 0.3.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - VDD, VSS
     - the 1.2 V rail and ground
   * - TRIM0 to TRIM4
     - the trim code, static CMOS levels; TRIM<k> high keeps segment k (weight 2^k) in the ladder, and code 16 (TRIM4 high alone) is the design centre
   * - DET, REP
     - the detector and replica taps, four units each, into the generator of the detector pair
   * - TAP1, TAP2, TAP3
     - the stage taps, k units each (k = 2 until the noise study sets it); TAP1 is also the calibration reading

Circuit
-------

FIXME circuit table and chain figures.

The plan had OTA2 drive the gate of the master M_out directly, with M_out's drain on R_out, so that M_out and the whole fan-out gate line sat inside OTA2's loop. Built that way in the prototype decks, the loop could not be compensated with the devices that the block may use. The gate line carries about 9 pF (fifteen units of 40 um by 2 um, 0.58 pF each in saturation), and after OTA2 the loop has a second gain, gm_out·R_out, of about 3.3. The Miller capacitor has to be a MOS capacitor. Between OTA2's output (VDD − VSG_out, 0.54 to 0.92 V) and the first stage's output (one VGS of the second stage, 0.13 to 0.45 V) it sees 0.1 to 0.75 V, and an NMOS capacitor is full only above about 0.3 V, so the margin fell to 21 to 50 degrees at ss, −20 °C and 1.08 V. The thin oxide also leaks: an NMOS capacitor of 40 um by 14 um at 0.62 V passes 39 nA at ff and 85 °C (6 nA at tt and 27 °C). Into a first stage of 0.45 uA a side that is an input offset I_leak/G_m1 of 3.8 to 11.7 mV, which moved I_M by 1.1 % over the rail, and the DC loop gain fell to 33 to 45 dB. For any sizing that offset is (j/c)·A_3/ω_u, with j/c the capacitor's leakage per farad, A_3 = gm_out·R_out and ω_u the unity-gain frequency, so no resizing removes it. The figures come from the hand decks of the prototype, which the project does not keep.

The bias source therefore uses the classic V-to-I stage. OTA2 drives the gate of an NMOS follower M_n, whose source is the top of R_out (FB) and whose drain is the fan-out's gate line GL, and the master is the diode-connected OUT unit of the fan-out array. OTA2's loop holds only OTA2, M_n and R_out, with a gain of about 0.9 after OTA2 and a small gate load, and the gate line is a diode node outside the loop. The master now sits at a source-drain voltage of one VSG, the same as the detector and replica taps at the X level, so those taps no longer follow the rail against the master. M_n's drain takes the rail instead. TAP1 into its 0.85 V meter still differs from the master through channel-length modulation, which the calibration's factor c corrects. The design review (Bias source) keeps the case, and its fresh review looked for what the change breaks.

Sizing code
-----------

FIXME.

Calibration routine
-------------------

No port shows the detector current, so the routine ``farbias/calibration.py`` works from TAP1 alone (the design review, second review, case 2). For a netlist and a corner it runs one ngspice deck that steps all 32 codes and reads TAP1 into a meter held at 0.85 V, with DET and REP loaded at the X level but never read. It scales each reading by (4/k)·c and returns the code whose scaled reading lies nearest 70 uA.

FIXME routine rules, error budget.

Benches
-------

FIXME.

Sign-off figures
----------------

FIXME.

What the chain leaves for the detector pair
-------------------------------------------

FIXME.

Open and weak points
--------------------

FIXME.
