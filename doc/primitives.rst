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

The six cells of signoff/primitives.toml are listed in the README. Each array has its own bench, run on Magic's RC extraction at the three corners of the primitives' specification (tt, ss_wcs, ff_bcs). The rows are the project's own and are set so that one unit lost or shorted in the layout falls well outside its band. All figures below come from the sign-off run of ``make test`` on 2026-12-20.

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
     - 103.6 uA
     - 98.7 to 107.5 uA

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

Notes for the sizing code
-------------------------

The 1:8 pair gives 55.1 mV of ΔVBE at 4 uA, against 53.8 mV for VT ln 8 at 27 C, because the npn13G2 model has an emission coefficient of about 1.025 at this current. R0 for a 4 uA PTAT branch is therefore about 13.8 kohm rather than the 13.4 kohm of the first hand estimate, and the sizing code should take ΔVBE from simulation. The ladder unit reads 902 ohm at tt with its wiring, a little above the 880 ohm of the estimate, and the trim range and step are to be recomputed with it.

The bench arithmetic (ratios, worst joint, spread) is tested in ``tests/test_benches.py`` on ideal stand-in cells, where each figure is compared with its hand value: VT ln 8 for the core, the degenerated current of an ideal unit for the ratios, and the joint errors of a string with one odd segment.
