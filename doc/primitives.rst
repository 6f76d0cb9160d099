Layout primitives
=================

The detector pair and the reference core are built from two primitives, a common-centroid array of npn13G2 units and a row of equal rppd units. Each primitive takes one parameter object (``farbias/primitives.py``), and both its schematic generator (Hdl21 with ihp-hdl21) and its layout generator (klayout.db placing SG13_dev PCells) read that same object. ``python -m farbias.build netlist`` and ``python -m farbias.build gds`` write every cell into ``build/netlist`` and ``build/gds``.

npn array
---------

Every unit is one npn13G2 PCell with Nx = 1. The kit's mismatch model gives each instance a 10 % sigma on its area whatever Nx is, so a group of n units is always n separate instances, and each keeps its own emitter port because each later gets its own emitter resistor.

The units are placed on a grid that is point-symmetric about its centre. A unit and its mirror through the centre always belong to the same group, so every group's centroid lands on the array centre. A group with an odd count needs the centre site, which exists only when both the row count and the column count are odd, and the placement refuses a set that cannot be centred. Within one half of the grid the groups are spread in proportion to their size so that no group bunches at one edge. For the detector pair this gives::

    G D R G G D R G
    G R D G G R D G

A dummy unit closes each end of every row, with its collector, base and emitter tied to VSS.

Routing stays off the units. A Metal2 riser takes each collector bar up to a Metal3 track in the channel above the row, and each base bar down to a track in the channel below. The risers of one unit sit 0.45 um either side of its centre, so a collector riser from one row never meets a base riser from the next. Each group's collector and base tracks end on a Metal2 bus left of the array, which carries the port label. The emitter port is labelled on the unit's own Metal2 emitter. A 1 um substrate-tap ring (Activ, pSD, one line of contacts, Metal1) encloses the whole array 1 um clear of the units and carries the VSS port.

.. list-table:: npn array ports
   :header-rows: 1

   * - Port
     - Function
   * - C_<group>, B_<group>
     - joined collectors and bases of a group
   * - E_<group><index>
     - emitter of one unit, numbered in placement order
   * - VSS
     - substrate ring, dummies and the substrate terminal of every unit

rppd array
----------

The units stand side by side with a pitch of w + 0.9 um, which keeps the SalBlock of neighbours 0.5 um apart (the kit asks 0.42 um). A dummy unit closes each end, both heads tied to the substrate ring. In a series string the heads are joined in turn at the top and the bottom, and every joint carries a port (T0 to TN), which is the form of the trim ladder. Separate units keep both ends as ports (P<index> at the top, N<index> at the bottom). The ring sits 0.6 um outside the units' EXTBlock.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Refused when
   * - npn groups
     - empty, a group of zero units, a name that is not a plain identifier, or odd counts that cannot all be centred
   * - npn rows
     - under 1, or not a divisor of the unit count
   * - rppd units
     - under 1
   * - rppd w, l
     - under the kit's 0.5 um
   * - kit
     - anything but ihp-sg13g2

Cells and sign-off figures
--------------------------

The six cells of signoff/primitives.toml are listed in the README. Each array has its own bench, run on Magic's RC extraction at the three corners of the primitives' specification (tt, ss_wcs, ff_bcs). The rows are the project's own and are set so that one unit lost or shorted in the layout falls well outside its band. The pair and quad benches put one kit rppd unit of the emitter-resistor size (1 um by 21.9 um) in every emitter, so the detector current follows the resistor corners. At nominal every unit is equal, so the ratio rows read exactly 1.000 and 2.000, and only their mismatch twins (next section) see how the units are drawn. All figures below come from the run of ``signoff run signoff/primitives.toml --only spec`` on 2026-12-20.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure over the three corners
   * - core_delta_vbe (Q1 minus Q2 at 4 uA each)
     - 54.0 to 56.2 mV
     - 55.11 to 55.17 mV
   * - pair_replica_ratio, pair_generator_ratio
     - 0.99 to 1.01, 1.98 to 2.02
     - 1.000, 2.000
   * - quad_ratio
     - 0.99 to 1.01
     - 1.000
   * - ladder8_linearity, ladder16_linearity
     - at most 0.5 %
     - at most 0.049 %, 0.057 %
   * - emitter_spread
     - at most 0.5 %
     - under 1e-11 %

.. list-table:: Stretch figures from the same run
   :header-rows: 1

   * - Figure
     - tt
     - Range over the corners
   * - ladder unit (2 um by 6.7 um)
     - 902 ohm
     - 816 to 989 ohm
   * - emitter unit (1 um by 21.9 um)
     - 5.70 kohm
     - 5.13 to 6.26 kohm
   * - detector current at 0.9 V on the bases, four units
     - 103.7 uA
     - 91.3 to 117.4 uA

.. list-table:: Cell areas from the same run
   :header-rows: 1

   * - Cell
     - Area (um2)
   * - npn_core_1x8
     - 1482
   * - npn_pair_4x4x8
     - 2297
   * - npn_quad_2x2
     - 946
   * - rppd_ladder_8
     - 355
   * - rppd_ladder_16
     - 614
   * - rppd_emitter_16
     - 975

Mismatch
--------

Every ratio, ΔVBE, linearity and spread row has a twin that runs the same bench over 50 samples at tt with the kit's mismatch models (fixed seeds 1 to 50) and bounds the sigma of the figure. Each bound is a hand estimate from the kit's own mismatch parameters plus a margin for the sampling error. ``farbias/mismatch.py`` computes the estimates, and ``tests/test_mismatch.py`` checks each formula at one point against a hand-worked number and each twin row's bound against its estimate.

The kit draws these parameters per instance:

.. list-table::
   :header-rows: 1

   * - Device
     - Mismatch model
   * - npn13G2
     - ``qarea = agauss(1, 0.1, 1)``, a 10 % sigma on the area (IS, the currents and the resistances) of each instance, whatever Nx
   * - rppd (R3_CMC)
     - ``smm_rsh = 1.5`` % um, ``smm_w = smm_l = 0.01`` um\ :sup:`1.5`, scaled as smm_rsh/sqrt(WL) on the sheet, smm_w/sqrt(L) on the width and smm_l/sqrt(W) on the length (W and L in um)

The two heads of an rppd unit (35 ohm um over W each) take no mismatch, so each term is diluted by the body's share of the resistance. A wider unit has less resistance, so the width term enters with a minus sign.

.. list-table:: rppd units
   :header-rows: 1

   * - Unit
     - Sheet
     - Width
     - Length
     - Body share
     - Sigma of one unit
   * - ladder, 2 um by 6.7 um
     - 0.410 %
     - −0.193 %
     - 0.106 %
     - 0.961
     - 0.447 %
   * - emitter, 1 um by 21.9 um
     - 0.321 %
     - −0.214 %
     - 0.046 %
     - 0.988
     - 0.383 %

Hand estimates
~~~~~~~~~~~~~~

*Core ΔVBE.* At fixed currents a change of area moves VBE by n VT ΔA/A, with n the kit's nf of 1.018. Q2 sums eight independent units, so σ(ΔVBE) = n VT · 10 % · sqrt(1 + 1/8) = 26.3 mV · 0.106 = 2.79 mV.

*npn ratios.* Each unit carries its own emitter resistor, which passes only the share f = n VT / (n VT + I R_E) of an area change to the collector current, and passes the share 1 − f of the resistor's own mismatch with the opposite sign. The nominal run gives 25.9 uA a unit at 0.9 V on the bases, so I R_E = 25.9 uA · 5.70 kohm = 147.7 mV, f = 0.151, and one unit's current has a sigma of sqrt((0.151 · 10 %)² + (0.849 · 0.383 %)²) = 1.55 %. A group of n units averages its units, so a ratio of groups of n1 and n2 units has a relative sigma of 1.55 % · sqrt(1/n1 + 1/n2). The quad's units sit at the same base voltage over the same resistor, so they carry the same current.

*Ladder linearity.* The error at joint k of an N-unit string is the sum of the first k unit errors less k/N of the total, a Brownian bridge with sigma σ_u sqrt(k(N − k)/N). The figure is its largest magnitude, whose sigma over samples is sqrt(π²/12 − (π/2) ln²2) · sqrt(N) · σ_u = 0.260 sqrt(N) σ_u (the Kolmogorov distribution). In ``tests/test_mismatch.py``, 40000 drawn strings of ideal Gaussian units land within 1 % of this at 8 and 16 units.

*Emitter spread.* The figure is the range of 16 units. The range of 16 standard normal draws has a sigma of 0.750 (d3 of the control-chart tables), so the figure's sigma is 0.750 σ_u.

Margin
~~~~~~

The sigma of 50 samples scatters about the true sigma. For a Gaussian figure, 99 % of sample sets fall within −25 % and +26 % of it (chi-square with 49 degrees of freedom). The worst-joint and range figures have longer tails. ``tests/test_mismatch.py`` draws 4000 sets of 50 ideal 16-unit strings and puts the 99 % interval at −28 % to +32 % for the worst joint and −26 % to +28 % for the range. Each bound is therefore the hand value plus 35 %, which leaves a few percent for what the estimates leave out: the unit's own emitter resistance (28.5 ohm at Nx = 1, 0.7 mV at 26 uA), its self-heating and the wiring. A sampled sigma that lies more than 35 % from its hand value in either direction means that the estimate or the bench is wrong, and is explained before any number moves.

.. list-table:: Twin rows, from the run of ``signoff run signoff/primitives.toml --only spec`` on 2026-12-20
   :header-rows: 1

   * - Row
     - Hand sigma
     - Bound
     - Sampled sigma, 50 samples
     - Sampled over hand
   * - core_delta_vbe_sigma
     - 2.79 mV
     - 3.77 mV
     - 3.28 mV
     - +17.5 %
   * - pair_replica_ratio_sigma
     - 0.0109
     - 0.0148
     - 0.0120
     - +9.3 %
   * - pair_generator_ratio_sigma
     - 0.0190
     - 0.0256
     - 0.0194
     - +2.2 %
   * - quad_ratio_sigma
     - 0.0155
     - 0.0209
     - 0.0156
     - +0.6 %
   * - ladder8_linearity_sigma
     - 0.329 %
     - 0.444 %
     - 0.332 %
     - +0.9 %
   * - ladder16_linearity_sigma
     - 0.466 %
     - 0.628 %
     - 0.443 %
     - −4.8 %
   * - emitter_spread_sigma
     - 0.287 %
     - 0.388 %
     - 0.273 %
     - −5.1 %

Every sampled sigma lies within the margin. The core's +17.5 % is the largest, so the same bench was run over 300 samples with ``signoff sim signoff/primitives.toml npn_core --samples 300`` on 2026-12-20, which gave 2.83 mV, 1 % over the estimate. The same 300-sample runs gave 0.0119 and 0.0201 for the pair ratios (+8 % and +6 %), 0.0159 for the quad (+3 %), 0.355 % and 0.476 % for the ladders (+8 % and +2 %) and 0.271 % for the spread (−6 %). The npn ratios sit a few percent over their estimates at 300 samples too, which is the size we expect from the emitter resistance and self-heating left out above, though we have not separated the two.

The pair and quad benches hold 20 kit rppd units of their own, and sign-off notes them as kit devices in no layout. They stand for the emitter resistors that the detector block will draw from rppd_emitter_16.

The mean of the kit's rppd draws
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's rppd mismatch model draws ``nsmm_rsh``, ``nsmm_w`` and ``nsmm_l`` from ``gauss(1, 1, 1)``, which has a mean of 1 and a sigma of 1, where a mean of 0 would leave the nominal unit in place. Every sampled unit is therefore shifted by one sigma of each term, about +0.31 % on the ladder unit (0.410 − 0.193 + 0.106 % times 0.961) and +0.15 % on the emitter unit. The same runs confirm it: over the 50 samples of ladder8 the mean unit reads 905.1 ohm against 902.2 ohm at nominal (+0.31 %), over those of ladder16 905.2 ohm (+0.32 %), and over those of emitter16 5.706 kohm against 5.697 kohm (+0.15 %).

Ratios, linearity and spread are differences of like units, so a shift common to every unit cancels to first order, and none of the twins above moves. A unit value read over samples reads high by the shift. Our unit rows (ladder_unit, emitter_unit) and pair_detector_current run only at nominal, where the kit's model leaves mismatch off and draws nothing, so they read true. A later row that judges an absolute resistance, or a current set by one, over samples must allow for the shift (about −0.13 % on the detector current through f).

Notes for the sizing code
-------------------------

The 1:8 pair gives 55.1 mV of ΔVBE at 4 uA, against 53.8 mV for VT ln 8 at 27 C, because the npn13G2 model has an emission coefficient of about 1.025 at this current. R0 for a 4 uA PTAT branch is therefore about 13.8 kohm rather than the 13.4 kohm of the first hand estimate, and the sizing code should take ΔVBE from simulation. The ladder unit reads 902 ohm at tt with its wiring, a little above the 880 ohm of the estimate, and the trim range and step are to be recomputed with it.

The bench arithmetic (ratios, worst joint, spread) is tested in ``tests/test_benches.py`` on ideal stand-in cells, where each figure is compared with its hand value: VT ln 8 for the core, the degenerated current of an ideal unit for the ratios, and the joint errors of a string with one odd segment. In that plain run an ideal resistor of 260 ohm a square of the drawn size stands in for the kit's rppd, so each emitter resistor is 5.69 kohm.
