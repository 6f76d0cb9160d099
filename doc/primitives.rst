Layout primitives
=================

The detector pair and the reference core are built from two primitives, a common-centroid array of npn13G2 units and a row of equal rppd units, and every cell sits inside a guard ring drawn by a third. The MOS mirrors, the input pairs and the trim ladder complete the set. Each primitive takes one parameter object (``farbias/primitives.py``), and both its schematic generator (Hdl21 with ihp-hdl21) and its layout generator (klayout.db placing SG13_dev PCells) read that same object. ``python -m farbias.build netlist`` and ``python -m farbias.build gds`` write every cell into ``build/netlist`` and ``build/gds``.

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

MOS arrays
----------

The PMOS current mirror and the common-centroid differential pair share one layout generator (``farbias/layout/mos_array.py``). In a mirror (``PmosMirror``) every unit has its gate on G and its source on VDD, and each group has its own drain port. In a pair (``CentroidPair``) the halves A and B have their own gate and drain and share the tail S. A unit is one SG13_dev ``pmos`` or ``nmos`` PCell with an even number of fingers, and the units are placed on the same point-symmetric grid as the npn array, so every group centres on the middle of the array. The fan-out mirror, for example, is one row of 15 units::

    DET REP TAP1 TAP2 TAP3 DET REP OUT REP DET TAP3 TAP2 TAP1 REP DET

and the pair of OTA1 is two rows, ``A B A B`` over ``B A B A``.

Units in a row abut. Unit i stands at x = i·ng·p, where p = L + 0.38 um is the finger pitch, so neighbours share their outer source column and the gates of the units keep one pitch along the row. As each PCell is placed, the generator reads back its Activ, its source and drain columns and its gates and stops with an error if they are not where it assumes them: the Activ from 0 to ng·p + 0.3 um, the columns centred at 0.15 + k·p and the gates starting at 0.34 + k·p. Fingers under 0.3 um wide are refused this way, because the PCell then widens its Activ round the contacts.

Every unit is strapped and wired alike, so the extraction sees the same wiring on every unit.

.. list-table:: Straps and risers of one unit
   :header-rows: 1

   * - Net
     - Strap
     - Riser (Metal2)
   * - gate
     - GatPoly 0.10 to 0.50 um above the Activ, a contact on each finger, Metal1 0.19 to 0.45 um above the Activ (the ring cells' recipe in ``farbias/layout/mos_strap.py``)
     - from a Via1 on the Metal1 strap at the unit's middle column, up to the channel above the row
   * - source
     - every source column down to a Metal1 strap 0.2 to 0.5 um below the Activ, which runs along the whole row
     - from a Via1 on the strap at the unit's left column, down to the channel below
   * - drain
     - a Via1 with a Metal1 pad on every drain column at half the finger height, and a Metal2 strap across them
     - from the Metal2 strap at the unit's middle column, down to the channel below

The risers end on Metal3 tracks in the channels between the rows. A channel holds, from the bottom, the gate tracks of the row below it, the drain tracks of the row above it and that row's source track. The gate tracks lie below the drain tracks, so a gate riser from below and a drain riser from above at the same x never meet. Alternate rows take their gate and drain tracks in reverse order, which evens out the riser lengths of the groups. Each net's tracks end on a Metal2 bus left of the array, and the bus carries the port label. The source track is 2 um wide in a mirror and 1 um wide for a pair's tail, because every unit's current flows along it. A mirror's VDD tracks end on both walls of the ring through grids of Via1 and Via2.

A single dummy finger, of the unit's finger width and length, closes each end of every row, with its gate strap joined to its outer column. In a mirror the dummy shares the row's outer source column, so its gate, source, drain and bulk are all on VDD and the gate pitch stays p. In a pair the outer columns are the tail S, so each dummy has an Activ of its own 0.21 um (Act.b) from the row's, and its gate and both columns are tied in Metal1 to the nearer wall of the ring. Its gate then stands p + 0.51 um from the row's first gate, 1.37 pitches at L = 1 um. The layout check reads gates up to 1.5 pitches apart as one row, so the generator refuses a pair whose gate is shorter than 0.64 um.

A pmos array sits in a well ring on VDD and an nmos pair in a substrate ring on VSS, both drawn by the guard ring generator with a 1 um wall, 1 um clear of everything inside.

.. list-table:: MOS array ports
   :header-rows: 1

   * - Port
     - Mirror
     - Pair
   * - G, or G_A and G_B
     - joined gates of every unit
     - gates of half A and half B
   * - D_<group>
     - joined drains of a group
     - D_A and D_B, drains of each half
   * - S
     -
     - joined sources, the tail
   * - VDD or VSS
     - the well ring (VDD), sources, bulk and dummies
     - the ring: the bulk and the dummies, VDD round a pmos pair and VSS round an nmos pair

.. list-table:: MOS cells, from the sign-off run of ``bash .ci/run`` (``make test``) on a clean clone of commit f7039e7, in which every cell passed drc, lvs and pex (sizes are the bounding boxes of that run's GDS)
   :header-rows: 1

   * - Cell
     - Units
     - Unit (W/L, fingers)
     - Rows
     - Size (um)
     - Area (um2)
   * - pmos_mirror_core
     - M1 2, M2 2, M3 1
     - 40/2, 4
     - 1
     - 61.32 by 21.58
     - 1323
   * - pmos_mirror_fanout
     - OUT 1, DET 4, REP 4, TAP1 to TAP3 2 each
     - 80/1, 4
     - 1
     - 97.22 by 33.38
     - 3245
   * - pmos_mirror_2row
     - REF 2, A 4, B 2
     - 20/1, 2
     - 2
     - 22.76 by 37.98
     - 864
   * - pair_ota1_nmos
     - A 4, B 4
     - 4/1, 2
     - 2
     - 24.78 by 19.56
     - 485
   * - pair_ota3_nmos
     - A 2, B 2
     - 2/4, 2
     - 2
     - 37.26 by 17.56
     - 654
   * - pair_ota2_pmos
     - A 4, B 4
     - 8/1, 4
     - 2
     - 36.42 by 19.98
     - 728

Magic extracts one device a finger, and LVS drops the dummies because all their terminals are on one net. ``tests/test_mos_array.py`` runs ``signoff extract`` on every MOS cell and checks the count of working fingers and dummies, and it checks that the PCells are drawn as the generator assumes, that each row keeps one pitch, and that the wiring of every unit is the same within its row band. In Magic's plain LVS extraction of the same run, one dummy of each cell takes the whole diffusion of the supply net, the ring's included, as its source junction (from 81 pm² and 258 um of perimeter in pair_ota1_nmos to 347 pm² and 2021 um in pmos_mirror_fanout). klayout-pex's netlist, which sign-off simulates, gives every finger only its own columns. In pmos_mirror_core a working finger carries 1.9 pm² and 10.38 um on each side, half of a shared column, and a dummy 3.4 pm² on its outer side, the whole 0.34 um end column. In a pair the working sources are on S, so they cannot take the supply's junction. In a mirror they could, but there source and bulk are both on VDD and the junction carries no bias. The fingers at the ends of a pair's rows get the whole 0.34 um end column as their source, against half a shared 0.38 um column for the others. Each half holds the same number of row ends, so both get the same.

The stage taps of the fan-out mirror are two units each until the noise study sets k.

Trim ladder
-----------

The trim ladder sets the reference current's code. It is one series string of ladder units (2 um by 6.7 um, the unit of rppd_ladder_8) from VSS to TOP: first the segment of one unit, then the segments of 2, 4 and up to 2^(bits−1) units, then a fixed base. An sg13_lv_nmos switch lies across each segment, source on the joint below (VSS for the LSB) and drain on the joint above, and its gate is a port of its own. A high gate shorts the segment, so bit k of the code is 1 when G<k> is low. With the shorting path of segment k (switch, contacts and wiring) leaving x_k of it in the string,

    R_T(code) = (base + code + Σ 2^k x_k over the bits that are 0) · u.

The trim current is I_T R_T over R_out, so every figure below is a share of R_T at the centre code, 2^(bits−1). Range down runs from the centre to code 0 and range up from the centre to the top code.

.. list-table:: Trim ladder ports
   :header-rows: 1

   * - Port
     - Function
   * - TOP
     - top of the string, where I_T enters
   * - G<k>
     - gate of the switch across the segment of 2^k units; high shorts it
   * - VSS
     - ground end of the string, substrate ring, dummies and every bulk

.. list-table:: Cells
   :header-rows: 1

   * - Cell
     - Base
     - Bits
     - Targets (range each way, nominal step)
     - Switch fingers, LSB first (8 fingers each, L = 0.13 um)
   * - trim_ladder_5b
     - 40
     - 5
     - at least 25.5 %, at most 1.8 %
     - 7.43, 3.69, 1.90, 1.01, 0.55 um
   * - trim_ladder_4b
     - 20
     - 4
     - at least 24.0 %, at most 3.6 %
     - 7.43, 3.68, 1.89, 1.00 um
   * - trim_ladder_3b
     - 10
     - 3
     - at least 20.5 %, at most 7.2 %
     - 7.43, 3.68, 1.89 um

The 5-bit ladder is the detector's, with the targets of the plan, which keep 0.5 % of range above the 25 % rows of detector_bias. The two smaller ladders keep the same base of 2.5 times the centre code, and with it the same range down, at coarser steps. Their targets are their own.

Sizing code
~~~~~~~~~~~

The sizing code is the package ``farbias/sizing``, with a module for each block. ``farbias/sizing/trim_ladder.py`` sizes the switches and refuses a set that misses its targets, and ``farbias/sizing/devices.py`` holds what the sizing reads of the kit, the rppd unit and the switch table. The package imports nothing from ``farbias/cells.py``, which takes the three ladders from it. ``python -m farbias.sizing report`` prints the sizing code's figures for those ladders, and that command is the only place where the package reads the cell list.

*Unit.* The kit's rppd subcircuit adds 6 nm to the width and its model card another 6 nm, so u = R_sh l/(w + 0.012 um) + 2 · 35 ohm um/w. For the ladder unit that is 900.8 ohm at tt (a single unit in ngspice reads the same), 814.2 ohm at bcs and 987.4 ohm at wcs.

*Switch.* R_on = ρ/(n W_f) for n fingers of width W_f. ρ, the on-resistance times the width, comes from ``farbias/data/nmos_switch.csv``, which ``python -m farbias.sizing characterise`` writes from ngspice runs on the kit's model (one finger, 1 mV across it, 27 C) at every process corner, with the gate at 1.08 V and 1.2 V, the source at 0 V and 0.15 V, and W_f from 0.3 to 10 um. ρ depends on the finger width as well as on the corner. At sf with the gate at 1.08 V it is 930 ohm um at 0.5 um and 722 ohm um at 8 um, and that ratio runs from 1.17 (ff, 1.2 V) to 1.32 (ss, 1.08 V) over the corners. The code interpolates ρ log-log in W_f and the conductance linearly in the source voltage, where the square law makes it linear. A source voltage outside the table's 0 to 0.15 V is refused rather than extrapolated, and so is a finger width outside 0.3 to 10 um.

*Place in the ladder.* At each code the ladder is walked up from VSS at 5 uA, and each closed switch takes the gate drive that the resistance below it leaves, VDD minus I_T R. The top switch sees the least drive. Its source sits up to 15 units high at the carry from code 15 to 16, which is 15 × 987.4 ohm × 5 uA = 74 mV at ss with rppd wcs, well inside the switch table. Each path gets 1 ohm for contacts and wiring, and its segment in parallel.

*Widths.* The LSB switch is the narrowest (on the 10 nm grid) whose path is at most 1.6 % of its segment at the slow NMOS corners (ss with rppd wcs, sf with rppd bcs) with the gates at 1.08 V, the rail's floor. At the carry into bit k, that switch opens at its highest source voltage while every lower one closes near ground. A bit whose path is a smaller share than the bits below it therefore makes the carry step larger than the LSB step, by 2^k times the difference. Every higher switch is the widest whose carry step stays at or below the LSB step just above it, at all five process corners of detector_bias at both 1.08 V and 1.2 V, and whose path stays at most 1.9 %. The widths are sized again with the last pass's widths above each bit until they repeat. The set is then refused if at any of those ten conditions a range is under its target, the largest step is over its target, the smallest step is not above zero, or a path is over 2 %.

*Refusals.* Besides the targets, the sizing code refuses a unit without area, a source voltage or finger width outside the switch table, a switch whose interpolated conductance reaches zero, an LSB that needs fingers wider than the table's 10 um, a higher bit for which even the narrowest width that meets 1.9 % makes its carry step larger than the LSB step, and widths that still change after five passes. Each has a case just past it in ``tests/test_sizing.py`` and one just inside it that must pass:

.. list-table:: Cases of the sizing code's refusals (``.venv/bin/python -m pytest tests/test_sizing.py`` at commit 34bd590)
   :header-rows: 1

   * - Refusal
     - Refused
     - Passes
   * - rppd unit without area
     - 0 um wide, or 0 um long
     - 1e-6 um wide, or 1e-6 um long
   * - Source voltage outside the table
     - −1 uV, or 0.15 V + 1 uV
     - 0 V and 0.15 V
   * - Finger width outside the table
     - 0.3 um less 1e-6 um, or 10 um plus 1e-6 um
     - 0.3 um and 10 um
   * - Ladder whose sources leave the table
     - 2 bits on units 300 um long, 0.21 V under bit 1
     - the three ladders, 74 mV at most
   * - Switch off
     - a table built in the test whose conductance falls to zero at 0.15 V, read at 0.15 V
     - the same table at 0.1499 V
   * - LSB wider than the table
     - 2 bits on units 0.01 % shorter than 4.925 um, where 10 um fingers give 1.6 % at sf and 1.08 V
     - 0.01 % longer, LSB at 10 um
   * - Carry step over the LSB step
     - 2 bits on units 111.05 um long: the LSB gets 0.55 um fingers and bit 1 at 0.3 um puts the carry step 3.9 ohm over (ff, rppd bcs, 1.2 V)
     - 111.04 um: LSB at 0.56 um, carry step 1.9 ohm under, widths 0.56 and 0.3 um
   * - Widths still changing
     - trim_ladder_4b with two passes
     - three passes, the drawn widths

A table read from the file cannot hold a switch that is off, because every ρ in it must be finite and positive, and the conductance line between two such points stays positive. That refusal therefore guards only tables built in code.

*Checks of the sizing code.* ``tests/test_sizing.py`` works one set by hand. With every path at 2 % on a base of 40, R(16) = 56.3 u, R(0) = 40.62 u and R(31) = 71 u, so range down is 27.85 %, range up 26.11 % and every step 1.741 %. A 5 % path gives 25.11 % up, under the 25.5 % target, and the set is refused. On the first plan's base of 41 it gives 24.7 %, under the 25 % row of detector_bias. Each target is tried just inside and just past its limit. The committed switch table is checked against a fresh ngspice run, and the interpolation at a finger width and a source voltage between table points (7.4 um, 0.05 V, sf) against ngspice within 1 %. Each switch of trim_ladder_5b is run in ngspice as the schematic draws it (eight fingers, bulk at VSS), with its source at the top of the open segments below it and its gate at the rail, at both sizing conditions and at tt with 1.2 V. Its R_on must agree with the sizing code's within 1 %, which would catch a wrong finger count or a factor of 2, and the worst of the 15 switches is 0.32 % off (bit 3 at tt). The schematic of trim_ladder_5b on the trim5 bench (plain ngspice) is checked against the sizing code without its 1 ohm allowance at the same three conditions. Every x must agree within 3 % and R_T at the centre within 0.1 %. x agrees within 0.22 % at the sizing conditions and within 0.74 % at tt (bit 1), and R_T at the centre within 0.001 %. Both tests print these figures (``.venv/bin/python -m pytest tests/test_sizing.py -s -k "against_ngspice or schematic_bench"`` at commit 34bd590). A test in a fresh interpreter imports every module of the package except the command line and finds farbias.cells neither imported nor named in an import, and another holds the three ladders at their drawn widths.

Layout
~~~~~~

``farbias/layout/trim_ladder.py`` draws the string in rows of rppd PCells at the rppd array's 2.9 um pitch, and the rows stand 8.52 um apart, which leaves 0.6 um between their SalBlocks. The first row holds 2^(bits−1) units, or more in even steps (the 3-bit ladder takes 6), so that every joint a switch needs lies along its bottom. The string enters the first unit at its top, where it joins VSS, and the joints J1 to J(bits−1) come out at the bottom. Later rows hold one unit less, start with a fill dummy and run back and forth, and every row ends where the next one starts, joined by Metal1 across the gap between them. A dummy closes each end of every row, and fill dummies complete the last row. Metal1 over each dummy joins its heads and runs up to the substrate ring. For the 5-bit ladder the rows read, bottom up, with D for a dummy::

    D  0  1  2 ... 15  D
    D  D 30 29 ... 16  D
    D  D 31 32 ... 45  D
    D  D 60 59 ... 46  D
    D  D 61 ... 70  D  D  D  D  D  D

The switches stand in one row below the first row, their Activ tops level. Each joint along the first row gets Metal1 and Metal2 pads under its jumper with a field of Via1, and a Metal2 spine 1.2 um wide runs down from the pads between switch k−1 and switch k. Switch k's drain columns carry Via1 over most of their height to a Metal2 strap that runs on to the spine of J(k+1), and its source strap runs to the spine of J(k) over a Metal1 and Metal2 pad with a field of Via1. The finger columns are widened to 0.29 um in Metal1. The LSB's sources run along their strap to the ring. The top joint lies in a later row, so it comes down in Metal3 over the rows and along the space above the switches to a Metal2 riser from the top switch's drain. The gate strap of each switch carries its G<k> label.

The spines, the source pads and the drain straps are all wider than 0.39 um and run beside each other for several um, so their Metal2 keeps the kit's 0.24 um space beside a wide line (M2.e) and not the plain 0.21 um (M2.b). Switch k stands with its first drain column 0.24 um clear of the spine of J(k), and the Via1 field up its drains starts high enough that the drain strap's Metal2 lies 0.24 um above the source strap. The kit's DRC deck, which drc runs, reports no M1.e or Mn.e error between two lines that are both wider than the rule's width (two Metal2 lines 1.2 um wide and 0.21 um apart over 3 um pass its metaln table, and the same pair in Metal1 at 0.20 um passes its metal1 table). ``tests/test_layout_readback.py`` therefore reads back the space beside wide lines (M1.e, M1.f, Mn.e and Mn.f) on Metal1, Metal2 and Metal3 of every primitive cell.

The switches are not matched devices, and each bit's finger is a different width, so the layout check reads each switch as a group of its own. It finds no dummy missing at the ends of the switch row and compares no centroids there. The rppd rows are checked like every other rppd row.

Bench and rows
~~~~~~~~~~~~~~

The benches trim5, trim4 and trim3 drive 5 uA into TOP and each gate from its own source at 0 V or VDD, and solve the operating point at every code. Besides range, steps and R_T at the centre, they print the path of each bit, x_k = 1 − (R(top) − R(top − 2^k)) / (2^k u), with u = R(top)/(base + 2^bits − 1). That is bit k shorted with every lower segment in, where its switch has the least drive. Each ladder has nominal rows at the three corners for range down and up (at least its target), the largest step (at most its target), the smallest step (at least 0) and the largest x (at most 2 %), and a stretch row for R_T at the centre. Two twins over 50 mismatch samples at tt hold the smallest step at or above 0 and the largest at most 2 % (4 % and 8 % for the smaller ladders) in every sample. The bench's own arithmetic is tested in ``tests/test_benches.py`` on ideal stand-ins with switch elements.

.. list-table:: Sizing code against the bench on the extracted netlist, trim_ladder_5b. The sizing code's figures come from ``python -m farbias.sizing report``, the bench's from the sign-off run of ``bash .ci/run`` on a clean clone of commit c40a382 on 2026-12-24.
   :header-rows: 1

   * - Corner
     - Range down, up (%)
     - Steps (%)
     - x of bits 0 to 4 (%)
     - R_T at code 16 (kohm)
   * - tt, sizing code
     - 28.15, 26.37
     - 1.735 to 1.763
     - 1.230, 1.240, 1.250, 1.263, 1.296
     - 50.61
   * - tt, bench
     - 28.11, 26.35
     - 1.715 to 1.764
     - 1.298, 1.371, 1.344, 1.346, 1.428
     - 50.82
   * - ss_wcs, sizing code
     - 28.16, 26.39
     - 1.719 to 1.765
     - 1.159, 1.178, 1.201, 1.233, 1.305
     - 55.47
   * - ss_wcs, bench
     - 28.12, 26.37
     - 1.701 to 1.765
     - 1.221, 1.292, 1.281, 1.306, 1.425
     - 55.68
   * - ff_bcs, sizing code
     - 28.12, 26.34
     - 1.750 to 1.759
     - 1.364, 1.363, 1.358, 1.348, 1.342
     - 45.76
   * - ff_bcs, bench
     - 28.07, 26.31
     - 1.727 to 1.762
     - 1.442, 1.538, 1.481, 1.448, 1.490
     - 45.97

The extracted paths are 5 to 13 % longer than the sizing code's, which is 0.6 ohm more than its 1 ohm allowance on the LSB and 2 to 19 ohm more on the higher bits, where the joints lie farther from their switches (the top joint's Metal3 route is about 45 um long). A longer path on a higher bit only makes its carry step smaller. R_T at the centre reads 0.4 % high, because klayout-pex counts the rppd heads' contacts again in its wiring (see Extraction), and the bench's unit is 904.4 ohm at tt against the model's 900.8 ohm.

.. list-table:: Rows of the smaller ladders, same run, over the three corners
   :header-rows: 1

   * - Cell
     - Range down, up (%)
     - Steps (%)
     - Largest x (%)
   * - trim_ladder_4b
     - 28.06 to 28.12, 24.56 to 24.62
     - 3.477 to 3.525
     - 1.369 to 1.540
   * - trim_ladder_3b
     - 28.04 to 28.11, 21.06 to 21.11
     - 6.964 to 7.048
     - 1.401 to 1.627

Over the 50 mismatch samples of the same run the steps of trim_ladder_5b lie between 1.607 % and 1.820 %, those of trim_ladder_4b between 3.350 % and 3.646 %, and those of trim_ladder_3b between 6.785 % and 7.159 %. The kit's rppd mismatch draws each unit with one sigma of offset (see The mean of the kit's rppd draws), which is common to every unit and cancels in the steps.

Planted segment short
~~~~~~~~~~~~~~~~~~~~~

The segment of weight 4 of trim_ladder_5b is shorted on a copy of the project in two ways. Code 4 then reads three units less than code 3. Drawn in the layout alone (``tests/faults/trim_segment_short.patch``, a Metal2 bar between the pads of J2 and J3), lvs finds one net too few and fails. Drawn in the schematic as well (``tests/faults/trim_segment_short_both_views.patch``, which also names J3 as J2 in the plan that both generators read), lvs passes, and the smallest-step row fails on the extracted netlist at −5.29 % at ss_wcs (clean-clone run of commit c40a382). A shorted LSB segment is not planted, because it gives zero steps and no negative one.

Guard ring
----------

Every primitive draws its ring with one generator (``farbias/layout/guard_ring.py``), which takes the ring's kind, its outer edge and its wall width. A substrate ring is a closed loop of Activ under pSD, with one line of contacts along the middle of the wall and a Metal1 loop set 0.08 um inside both edges of the Activ. A well ring is the same loop without pSD, as the kit's own ntap1 is drawn (it has no nSD either), in an NWell that covers the ring and everything inside it and reaches NW.e past the ring's outer edge. The pmos inside a well ring therefore shares its NWell with the ring, and the ring is its bulk.

Contacts sit at a pitch of 0.4 um. The horizontal sides carry the corner contacts, and each vertical side starts one pitch clear of the corner squares. The ring is drawn as plain shapes because a ring built from four ntap1 or ptap1 PCells left Metal1 notches at the corners (M1.b). Inside a cell, LVS sees the ring only as its net, so it shows up as the VSS or VDD port and not as a device.

The rule values are read once from the technology data of the kit's PCells (``libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json``, the ``techParams`` that the PCells themselves read). The code also keeps each value that the layouts were checked with in DRC, the ring's rules below and the spaces beside wide lines among them, and a kit that states another value stops the generator with an error instead of drawing an unchecked layout.

.. list-table:: Rules the ring is drawn with
   :header-rows: 1

   * - Kit rule
     - Value (um)
     - Use
   * - Cnt.a, Cnt.b
     - 0.16, 0.18
     - contact size, and the space that the 0.4 um pitch must leave
   * - Cnt.c, M1.c1
     - 0.07, 0.05
     - Activ and Metal1 endcap enclosure of a contact, which with the 0.08 um Metal1 inset give the least wall of 0.16 + 2 (0.05 + 0.08) = 0.42 um
   * - pSD.c1
     - 0.03
     - pSD beyond the Activ of a substrate ring, on both edges
   * - NW.e
     - 0.24
     - NWell beyond the outer edge of a well ring's Activ
   * - pSD.b, pSD.d
     - 0.31, 0.18
     - least space from a device to a substrate ring, 0.31 + 0.03 = 0.34 um, so that the ring's pSD keeps pSD.b to an rppd's pSD and pSD.d to n+ Activ
   * - Act.b
     - 0.21
     - least space from a device to a well ring
   * - M1.d
     - 0.09
     - least area of a ring cell's gate strap

The device's space to the ring is measured from its drawn extent (every shape of the device and its straps except NWell) to the inner edge of the ring's Activ, separately in x and y.

Ring cells
~~~~~~~~~~

Sign-off refuses a cell whose schematic holds no device, so each ring is checked around one small device: an nmos or an rppd in a substrate ring, a pmos in a well ring. The nmos bulk is the substrate and the pmos bulk its NWell, both on the ring's net. The MOS PCells join nothing, so the cell adds the straps. A GatPoly strap 0.10 to 0.50 um above the Activ joins the gates, with one contact per finger 0.32 um above the Activ under a Metal1 strap 0.26 um high, long enough for M1.d at one finger. The source columns run down to a Metal1 strap 0.2 to 0.5 um below the Activ. A single drain column is the D port itself, and several drains are joined by a Metal2 strap through one Via1 per column.

.. list-table:: Ring cells
   :header-rows: 1

   * - Cell
     - Device
     - Ring outside (um)
     - Wall (um)
     - Space x, y (um)
     - Ports
   * - ring_substrate_small
     - nmos 1/0.5, 1 finger
     - 2.70 by 3.52
     - 0.42
     - 0.34, 0.34
     - D, G, S, VSS
   * - ring_substrate_medium
     - nmos 4/1, 4 fingers
     - 9.82 by 6.00
     - 1.0
     - 1.0, 1.0
     - D, G, S, VSS
   * - ring_substrate_tall
     - rppd 1 by 10
     - 3.60 by 13.42
     - 0.5
     - 0.6, 0.6
     - P, N, VSS
   * - ring_well_small
     - pmos 1/0.5, 1 finger
     - 2.80 by 3.26
     - 0.42
     - 0.21, 0.21
     - D, G, S, VDD
   * - ring_well_medium
     - pmos 4/1, 4 fingers
     - 10.18 by 6.00
     - 1.0
     - 1.0, 1.0
     - D, G, S, VDD
   * - ring_well_wide
     - pmos 8/0.5, 8 fingers
     - 12.70 by 4.00
     - 0.5
     - 2.0, 0.5
     - D, G, S, VDD

The two small cells hold the least wall and the least space of their kind, and the other four stretch the ring's corners to a 1 um wall and to aspect ratios of about 3.7 and 3.2. No cell draws a MOS finger under 0.5 um wide or long, so those sizes are accepted by the parameters but have not been through DRC. The VSS or VDD label sits on the ring's left side. ``tests/test_guard_ring.py`` reads the layouts back. In every primitive cell it checks that Activ and Metal1 each form one loop with one hole around everything else, with contacts on all four sides, and the implant or well of the ring's kind. In the ring cells it also checks the device's space on all four sides and the port labels.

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
   * - ring kind, device
     - a kind other than substrate or well, a device other than nmos, pmos or rppd, a pmos in a substrate ring, an nmos or rppd in a well ring
   * - ring device w, l
     - a finger under the kit's 0.15 um or a length under 0.13 um (MOS), under 0.5 um (rppd), a MOS finger off the 10 nm grid, no fingers, or an rppd of more than one
   * - ring wall
     - under 0.42 um
   * - ring space
     - under 0.34 um (substrate) or 0.21 um (well), in x or y
   * - trim ladder bits, base
     - fewer than 2 bits, or a base under 1 unit
   * - trim ladder unit w, l
     - under the kit's 0.5 um
   * - trim ladder switches
     - an odd number of fingers or fewer than 2, a width for each bit missing, or a finger or length under the kit's minimum
   * - trim ladder columns
     - odd, or fewer than 2^(bits−1)
   * - kit
     - anything but ihp-sg13g2

Layout check
------------

The layout check looks for the faults that LVS cannot see in a matched array: a row without a dummy at each end, a dummy that is not on its ring's net, a device outside a closed and contacted guard ring, and MOS or npn13G2 groups that do not share one centroid. It reads nothing but the GDS. Each top cell is flattened, the devices, taps and wiring are found on the kit's drawing layers, and klayout.db joins them into nets through Cont, the vias and Metal1 to TopMetal2. Port labels (datatype 25) only name the nets in the messages. The generator's parameters are never read, so a patch that drops a ring from the generator also drops it from what the check sees. ``make check-layout`` runs it over ``build/gds``, and ``make test`` runs it on every primitive cell::

    python -m farbias.checks.layout build/gds/*.gds

Every finding is one line with the cell, the rule and the place in um, for example ``npn_core_1x8 dummy_off_ring (0.000, 4.930) um: npn13G2 dummy is on C_Q2, its substrate ring is on VSS``. The command exits with 1 on any finding and with 2 when a file is missing or unreadable, has no shapes on Activ, Cont or Metal1, or holds no device at all. It also refuses to run in a process that has loaded the kit's PCell library, because KLayout then redraws the PCells on reading and the shapes stored in the file are lost.

.. list-table:: What the check takes as a device
   :header-rows: 1

   * - Device
     - Found from
     - Terminals
   * - npn13G2
     - one TRANS (26/0) shape holding emitter windows (33/0)
     - C: Activ inside TRANS outside the nSD block (7/21). B: nSD block inside TRANS. E: the emitter window, joined to the Metal1 over it.
   * - nmos, pmos
     - one finger, GatPoly (5/0) over Activ (1/0), pmos where pSD (14/0) covers it
     - G: the GatPoly. S and D: the diffusion on either side of the finger.
   * - rppd
     - one PolyRes (128/0) body
     - the two GatPoly heads touching the body

Devices of one kind and one body size are like devices. A dummy is a device whose terminals all lie on one net. A ring is a closed loop of tap diffusion with a hole: ptap (Activ under pSD, outside NWell) for a substrate ring, ntap (Activ inside NWell, without pSD) for a well ring. The loop must carry contacts to a Metal1 loop, and both loops must run round the device. The npn13G2 PCell draws its own substrate tie from 0.2 to 0.7 um outside TRANS. No tap within 0.7 um of TRANS counts towards a ring, and an npn is enclosed only when the hole holds its TRANS grown by 0.7 um. A unit's own tie is therefore never taken as a guard ring, even with contacts and Metal1 drawn on it, while a guard ring that touches the tie still closes round the unit.

A ring is held to what the ring generator draws at its narrowest. Before the loops are found, the check drops every part of the tap diffusion narrower than the least wall, 0.42 um, and every part of Metal1 narrower than that wall's Metal1, 0.26 um after the 0.08 um inset on both edges. A cut bridged by a thin strip of Activ or Metal1 therefore leaves the ring open. Both widths come from the ring generator, which works them out from the kit's rules, so the check reads the kit's technology data and stops with an error when PDK_ROOT does not lead to it. The contacts that join the tap loop to the Metal1 loop must also follow each other all round the loop, with at most 1 um between the edges of neighbouring contacts. A loop with a longer bare stretch is not taken as a ring, and the finding for each device inside it says so. The generator leaves less than 0.5 + 0.4 + 0.2 - 0.16 = 0.94 um at the corners of a 1 um wall (half the wall, one pitch, up to half a pitch of centring, less one contact), and 1 um catches a wall with two neighbouring contacts missing. The kit's latch-up rule in drc, LU.b, allows 20 um from n+ Activ to a substrate tie and has no counterpart for well ties, so drc passes a small ring cell with one wall bare.

.. list-table:: Rules
   :header-rows: 1

   * - Rule
     - Flags
   * - missing_dummy
     - a row of like devices whose end device on either side is not a dummy. A row is a set of like devices whose centres lie within half a body height of each other in y, read left to right and split wherever two neighbours stand more than 1.5 times the row's closest pitch apart. A group that stands one device per row is read as a column, bottom to top. Rows with fewer than two distinct working devices are skipped, where fingers with the same gate, source and drain nets count as one device.
   * - dummy_off_ring
     - a dummy whose net is not the net of the innermost ring of its kind round it (a floating dummy, or one hung on a signal net)
   * - open_guard_ring
     - a device that is not inside a closed ring of its kind (substrate for npn13G2, nmos and rppd, well for pmos), a pmos whose NWell is not the NWell of its ring, and a group of like devices that does not share one hole of one ring
   * - off_centroid
     - like MOS fingers or like npn13G2 units whose sets do not share one centroid. The working fingers of one kind and size are sorted into sets by their nets (gate and both sides, which in an array means gate and drain, since the sources are common), and npn13G2 units by collector and base, since every unit has an emitter net of its own. Every MOS set of two fingers or more and every npn set is compared, and the two set centroids farthest apart must lie within 5 nm of each other. An npn set of one unit counts, because the core's Q1 is one unit at the centre of Q2's eight. The finding sits at the centre of the compared devices and names both sets and their distance.

In the MOS arrays every finger is a device, so a row of the fan-out mirror is 62 like pmos fingers: 60 working fingers and a dummy finger at each end. A mirror's dummy shares the row's outer source column and stands one pitch from its neighbour. A pair's dummy has its own Activ and stands 1.37 pitches away at L = 1 um, which is still within the 1.5 pitches of one row. The halves of a pair are two sets of eight fingers in pair_ota1_nmos, and the six groups of the fan-out mirror are six sets of 4 to 16 fingers, each centred on the middle of the row to the nanometre. The npn arrays hold the sets Q1 and Q2 (npn_core_1x8), D, R and G (npn_pair_4x4x8), and A and B (npn_quad_2x2).

A gap of one 5 nm grid step in the Activ, pSD or Metal1 of a ring opens it, and so does an NWell that leaves part of an ntap ring uncovered. The tests in ``tests/test_layout_check.py`` apply the patches in ``tests/faults`` to a copy of the project (a dummy removed at either end, a dummy floating, a dummy on C_Q2, a 3 um cut through the ring, the ring deleted, the left dummies of the mirror generator's rows left out, two units of a pair's bottom row swapped, the first detector unit of npn_pair_4x4x8's bottom row moved to the end of that row) and check that each plant is flagged at its place. Swapping the first two units of pair_ota1_nmos moves its halves 1.38 um apart, a quarter unit each. Moving the detector unit takes the D set 1.25 columns right and the R set 0.5 column left, so they centre 1.75 x 7.1 = 12.425 um apart. The tests also draw small MOS, rppd and npn layouts of their own for the well ring and the limits, and wired MOS rows for the centroid rule: halves of two and four fingers in either order, and one finger of a two-finger set moved by 10 nm (its set moves 5 nm, the limit) and by 11 nm (5.5 nm, flagged), along x and along y. The npn units get the same limit on copies of the GDS: an A unit of npn_quad_2x2 moved by 10 and 11 nm, and the core's Q1 by 5 and 6 nm.

Further cases hold the ring and dummy limits. A 3 um cut through the right wall of pmos_mirror_core and of npn_core_1x8, bridged by 0.15 um of Activ and 0.16 um of Metal1 without a contact, is flagged, and so is the right wall of ring_substrate_small, ring_well_small, ring_substrate_medium and ring_well_medium with every contact taken out. In drawn rings a 3 um neck of 0.42 um Activ and 0.26 um Metal1 passes, while 0.415 um of Activ or 0.255 um of Metal1 opens the ring. A bare stretch of 1 um passes and one of 1.005 um is flagged. A ring of the least wall round an npn13G2 unit closes with its inner edge on the 0.7 um tie reach or 5 nm outside it, and is open 5 nm inside it. A pmos dummy tied to VSS in a well ring on VDD is flagged, and the same dummy on VDD passes.

The check does not catch everything, and some of its limits are on the safe side.

* All like devices of a cell form one group, which must share one ring and whose MOS sets must share one centroid, so the check suits cells that hold one array, as the primitives do. A block with two arrays in rings of their own, or with two MOS arrays of one finger size, is flagged and must be checked cell by cell. The trim ladders' switches pass because each has a finger width of its own. Two unmatched switches of one size would be compared and flagged.
* The centroid rule compares positions only. It does not see the orientation of the fingers (source on the left or on the right) or differences in the wiring, which the unit tests of the generator and the extraction cover. A MOS set of one finger is never compared, and rppd units are not compared at all, because each unit has head nets of its own and so forms a set of one.
* A wide gap in a row starts a new row that needs dummies of its own, so an array with a routing gap in mid-row is flagged unless the gap has dummies on both sides.
* A single device, or the fingers of one device, needs no dummy. A unit inside a row need not be a dummy, so a unit in mid-row with one terminal on VSS and another floating passes as a working device. This case is kept in the tests as a known miss.
* A dummy must be a like device, so a dummy of another size does not count and its row is flagged.
* The substrate, the wells and butted taps are not conductors here, so a dummy tied to its ring only through them is flagged as off the ring.
* The check holds a ring's tap and Metal1 to the least wall and its contacts to at most 1 um apart. The kit's own widths, spaces and enclosures, the latch-up distances and the ring's space to the devices are left to drc, and agreement with the schematic is left to LVS. Widths are compared to 1 nm below the least wall, so an off-grid wall of 0.419 um would pass, while the generators draw on the 5 nm grid. A wall over 1.12 um wide, which no primitive draws, can leave more than 1 um bare at the generator's corners and would then be flagged.
* Only npn13G2, nmos, pmos and rppd are recognised. rhigh also draws PolyRes and is taken as an rppd, and every other device is ignored.

Cells and sign-off figures
--------------------------

The cells of signoff/primitives.toml are listed in the README. Each array has its own bench, run on the extracted netlist that sign-off simulates (klayout-pex's, see Extraction) at the three corners of the primitives' specification (tt, ss_wcs, ff_bcs). The rows are the project's own and are set so that one unit lost or shorted in the layout falls well outside its band. The pair and quad benches put one kit rppd unit of the emitter-resistor size (1 um by 21.9 um) in every emitter, so the detector current follows the resistor corners. At nominal every unit is equal, so the ratio rows read exactly 1.000 and 2.000, and only their mismatch twins (next section) see how the units are drawn. All figures below come from the sign-off run of ``bash .ci/run`` (``make test``) on a clean clone of commit 2aaf287 on 2026-12-20.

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
     - 904 ohm
     - 818 to 991 ohm
   * - emitter unit (1 um by 21.9 um)
     - 5.70 kohm
     - 5.13 to 6.26 kohm
   * - detector current at 0.9 V on the bases, four units
     - 103.7 uA
     - 91.3 to 117.4 uA

.. list-table:: Cell areas from the same run, and the trim ladders' from the clean-clone run of commit c40a382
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
   * - pmos_mirror_core
     - 1323
   * - pmos_mirror_fanout
     - 3245
   * - pmos_mirror_2row
     - 864
   * - pair_ota1_nmos
     - 485
   * - pair_ota3_nmos
     - 654
   * - pair_ota2_pmos
     - 728
   * - trim_ladder_5b
     - 3129
   * - trim_ladder_4b
     - 1803
   * - trim_ladder_3b
     - 1257

.. list-table:: Ring cell areas, from the sign-off run of ``bash .ci/run`` (``make test``) on a clean clone of commit f7039e7, in which every ring cell passed drc and lvs
   :header-rows: 1

   * - Cell
     - Area (um2)
   * - ring_substrate_small
     - 9.88
   * - ring_substrate_medium
     - 59.87
   * - ring_substrate_tall
     - 49.34
   * - ring_well_small
     - 12.27
   * - ring_well_medium
     - 69.08
   * - ring_well_wide
     - 59.05

MOS mirror and pair benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows are judged on klayout-pex's netlists. The table of rows below gives their figures from the sign-off run of ``bash .ci/run`` on a clean clone of commit 2aaf287 on 2026-12-20, and beside them the schematic figure at tt from ``signoff sim signoff/primitives.toml BENCH --schematic`` on the same day, which is where the bands were first set.

A mirror bench feeds the first group of the cell, its master, the group's nominal current with the gate and drain joined. Every other drain is held by a voltage source at the voltage it sees in the design, and the figure is the output's current over the master's, divided by the ratio of their unit counts. An ideal copy reads 1.

.. list-table:: Mirror benches
   :header-rows: 1

   * - Cell
     - Master
     - Output drains
     - Reason
   * - pmos_mirror_core
     - M1, 2 units at 10 uA
     - M2 at 0.70 V, M3 at 0.25 V
     - M2 sits on node B, which is the VBE of one npn13G2 unit at 4 uA (0.702 V at tt). M3 feeds the trim ladder, whose top is V_T, 0.25 V at code 16.
   * - pmos_mirror_fanout
     - M_out (OUT), 1 unit at 17.5 uA
     - DET and REP at VDD − 0.6 V, TAP1 to TAP3 at 0.85 V
     - The detector and replica taps feed node X, one VSG of the servo's diode reference below the rail. A stage tap drives the LNA's diode-connected unit, and the calibration reads TAP1 at 0.85 V.
   * - pmos_mirror_2row
     - REF, 2 units at 10 uA
     - A and B at 0.6 V
     - No node of the design uses this cell, so both outputs sit where the detector taps sit.

The diode-connected master sits at a source-drain voltage of one VSG, 0.40 V in the core and 0.415 V in the fan-out at tt. An output at another voltage is off by its channel-length modulation. The taps at 0.85 V run at 0.35 V and read about 0.8 % low at tt, while M3 at 0.95 V reads 2.5 % high even with L = 2 um. Each band covers the simulated figure at all three corners and leaves 1 % either side for the wiring. At a g_m/I_D of about 19 per volt, 1 % is about 0.5 mV of source drop between an output group and its master, which is what the VDD strap of the layout may lose. A lost unit moves a ratio by 25 % or more, and a dummy finger joined to a group by 6 % or more, so both fall far outside.

The rows named two_i_over_gm take 2 I_D/g_m of the master at its own current. In strong inversion it is the overdrive V_GS − V_T, and in weak inversion it falls to about 2 n U_T. Device names change after extraction, so g_m is found by moving the master current by ±1 % and reading its gate. Our units sit in moderate inversion at about 0.105 V. The figure tells us the inversion level and gives the mismatch estimates their g_m (next section), but it is not the voltage an output needs. In a one-off DC sweep of one fan-out unit at its diode gate voltage (tt, not kept as a bench), the unit kept only 92 % of its current at 0.105 V of source-drain voltage.

The compliance rows give that voltage. Each bench holds the master at its current and sweeps the drain of one output (M3 in the core, TAP1 in the fan-out, group B in the 2-row cell) with a dc analysis from VSD = VSG of the master down to zero in 2.5 mV steps. The figure is the highest source-drain voltage at which the output's current falls below 99 % of its value at VSD = VSG, interpolated between the two points around the crossing. Because the search walks down from VSG, a dip anywhere above the triode edge sets the figure. If the output carries no current at VSD = VSG, or its current never falls below 99 % (an ideal source in its place), the bench prints an error and no figure, and the run fails. The sweep runs at reltol = 1e-6. At the default 1e-3, each point may stop a tenth of the 1 % step away from its solution. Without it the level-1 stand-in of ``test_mirror_compliance_by_hand`` read 0.28 mV off its hand value.

For the kit's units the compliance is set by channel-length modulation as much as by the overdrive. A fan-out unit at tt still runs saturated at 0.33 V, yet it has lost 1 % against its current at VSG (0.415 V). Over the three cells and corners the compliance lies between 248 and 371 mV, where 2 I/g_m reads 107 to 109 mV.

The stage taps should hold their current down to 0.2 V. The headroom table of farbias architecture (section Headroom at the worst corner) puts the stage-tap port at 0.87 V at the worst corner and gives a tap at 0.21 V as the datasheet's compliance, outside the tap row's conditions. mirror_fanout_compliance prints the fan-out's figure against 0.2 V as a stretch row, so sign-off lists it as missed and it gates nothing. No fan-out unit of sensible size meets 0.2 V at the three corners, and a primitive row cannot be listed as pending. The core and 2-row rows are stretch rows with no bound. The fan-out unit itself is unchanged.

To see what 0.2 V costs, we swept single sg13_lv_pmos units at the fan-out's 17.5 uA on their own with ``unit_compliance`` in ``tests/bench_running.py``: a diode run gives VSG, then the drain is stepped by 1 mV with the gate held. ``.venv/bin/python -m pytest tests/test_benches.py -k unit_study`` at commit b6ee4b9 reproduced every figure of the table to 0.1 mV.

.. list-table:: Fan-out unit compliance at 17.5 uA and 27 °C (mV)
   :header-rows: 1

   * - Unit
     - Gate area
     - tt
     - ss
     - ff
     - Meets 0.2 V
   * - today's, 80 um / 1 um, 4 fingers
     - 80 um2
     - 331.6
     - 369.1
     - 292.8
     - no
   * - within the rules of the fan-out, 320 um / 2 um, 32 fingers
     - 640 um2
     - 236.7
     - 267.4
     - 205.5
     - no
   * - the smallest within those rules, 920 um / 2 um, 92 fingers
     - 1840 um2
     - 174.8
     - 199.0
     - 152.7
     - yes, by 1 mV at ss
   * - the smallest found, outside those rules, 1260 um / 0.7 um, 126 fingers
     - 882 um2
     - 173.6
     - 199.5
     - 150.5
     - yes, by 0.5 mV at ss

The rules of the fan-out are those of farbias architecture, section Fan-out mirror: fingers at most 10 um wide and L of at least 2 um. Today's unit, at L = 1 um with 20 um fingers, does not follow them. ss is the worst corner throughout. The two that meet need 23 and 11 times today's gate area, and neither has been drawn or simulated as a mirror. The 0.7 um unit would also move the ratio rows through its stronger channel-length modulation. The widths that just meet were found by a one-off bisection on W at ss for L from 0.5 um to 4 um (not kept), which put the least area near L = 0.65 to 0.7 um and found no width up to 2000 um that meets at L = 0.5 um. The headroom table's worst case is −20 °C and 1.08 V, which the three corners of the primitives do not cover.

A pair bench drives the two gates from a common-mode source with half a differential input each, feeds the joined sources from an ideal tail current and holds both drains at one voltage. The offset is the differential input (gate A minus gate B) at which the drain currents are equal. The control section finds it with secant steps inside a bracket. For either polarity the current difference i(vdb) − i(vda) rises with the input, so every operating point moves one end of the bracket, which starts at ±0.3 V, where one half carries the whole tail. A step that would leave the bracket is replaced by the bracket's midpoint. A start far from balance, where the slope is nearly zero, therefore still comes back, and even by halving alone the bracket reaches the stop in about 23 steps. The search is given 50, and a run that has not settled by then prints an error and gives no figure.

The search stops when the two drain currents agree to within twice the tolerance to which ngspice solves a current, reltol · I_D + abstol at the half current. A stop that asks for less can leave the steps wandering about balance without settling. The earlier stop of 1 nV did that, because it asked OTA3 for about 0.03 pA. At the default reltol of 1e-3 the stop would be 80 to 140 uV of input, as large as the nominal row's bound, so the benches set reltol to 1e-6 and keep abstol at 1 pA. Over g_m this gives a stop of 0.10 uV for OTA1, 0.21 uV for OTA3 and 0.11 uV for OTA2. Two more operating points 0.5 mV either side of balance give g_m, and the figure is the last input less the remaining current difference over g_m, which resolves offsets well below the stop.

.. list-table:: Pair benches
   :header-rows: 1

   * - Cell
     - Tail
     - Inputs
     - Drains
     - Reason
   * - pair_ota1_nmos
     - 10 uA
     - 0.70 V
     - VDD − 0.45 V
     - OTA1 holds nodes A and B equal. Its drains sit one VSG of the PMOS mirror load below the rail.
   * - pair_ota3_nmos
     - 4 uA
     - 0.6 V
     - VDD − 0.45 V
     - OTA3 senses node X, and its tail stays at a few microamperes.
   * - pair_ota2_pmos
     - 10 uA
     - 0.25 V
     - 0.45 V
     - OTA2 senses V_T, which spans 0.19 to 0.33 V over codes and corners. Its drains sit one VGS of an NMOS load above VSS.

The design does not fix the OTA1 and OTA2 tail currents yet, so 10 uA is our choice until the OTAs are sized. The offset from mismatch hardly depends on it, because the threshold term gives 98 % or more of its variance (next section). On the schematic the two halves are identical, so the offset reads zero. After extraction only the wiring can move it, chiefly unequal resistance in the two sources, which gives the half current times the difference. The extracted offsets come to a few nanovolts, which shows that the two halves are wired alike. With the search described above, ``signoff run signoff/primitives.toml --only spec`` on commit 1a5c491 gave −9.65 nV (OTA1), −2.07 nV (OTA3) and 1.86 nV (OTA2) at tt, and the three corners agree with the table below, from the earlier search, within 0.1 nV. The bound of 0.1 mV is under a fifth of the smallest sampled sigma (OTA2) and allows 20 ohm of unequal source wiring at 5 uA a side. The stretch row g_m/I_D is g_m at balance over the half current. The earlier search took it from its first chord, 0 to 1 mV, which lies off balance in a mismatch sample. On the extracted pairs at tt the same run gave 24.151, 14.630 and 21.222 per volt, the table's figures to their last digit.

.. list-table:: Mirror and pair rows after extraction, with the schematic at tt
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_wcs
     - ff_bcs
     - tt, schematic
   * - mirror_core_m2_ratio
     - 0.990 to 1.025
     - 1.0065
     - 1.0034
     - 1.0103
     - 1.0066
   * - mirror_core_m3_ratio
     - 1.010 to 1.040
     - 1.0245
     - 1.0213
     - 1.0282
     - 1.0245
   * - mirror_fanout_det_ratio
     - 1.000 to 1.035
     - 1.0166
     - 1.0119
     - 1.0221
     - 1.0163
   * - mirror_fanout_rep_ratio
     - 1.000 to 1.035
     - 1.0165
     - 1.0118
     - 1.0220
     - 1.0163
   * - mirror_fanout_tap1_ratio
     - 0.975 to 1.010
     - 0.9927
     - 0.9879
     - 0.9982
     - 0.9924
   * - mirror_fanout_tap2_ratio
     - 0.975 to 1.010
     - 0.9925
     - 0.9877
     - 0.9981
     - 0.9924
   * - mirror_fanout_tap3_ratio
     - 0.975 to 1.010
     - 0.9924
     - 0.9876
     - 0.9979
     - 0.9924
   * - mirror_2row_a_ratio, mirror_2row_b_ratio
     - 1.000 to 1.035
     - 1.0180
     - 1.0131
     - 1.0238
     - 1.0180
   * - mirror_core_two_i_over_gm
     - at most 120 mV
     - 108.3 mV
     - 109.0 mV
     - 107.2 mV
     - 107.7 mV
   * - mirror_fanout_two_i_over_gm
     - at most 120 mV
     - 108.3 mV
     - 108.8 mV
     - 107.6 mV
     - 105.2 mV
   * - mirror_2row_two_i_over_gm
     - at most 120 mV
     - 108.3 mV
     - 109.0 mV
     - 107.4 mV
     - 107.9 mV
   * - mirror_core_compliance (stretch)
     -
     - 281.2 mV
     - 313.5 mV
     - 248.0 mV
     - 281.0 mV
   * - mirror_fanout_compliance (stretch)
     - 200 mV, not met
     - 333.2 mV
     - 370.8 mV
     - 294.5 mV
     - 331.6 mV
   * - mirror_2row_compliance (stretch)
     -
     - 322.9 mV
     - 360.2 mV
     - 284.5 mV
     - 322.7 mV
   * - pair_ota1_offset
     - −0.1 to 0.1 mV
     - −9.7 nV
     - −9.3 nV
     - −9.9 nV
     - 0
   * - pair_ota3_offset
     - −0.1 to 0.1 mV
     - −2.0 nV
     - −1.9 nV
     - −2.0 nV
     - 0
   * - pair_ota2_offset
     - −0.1 to 0.1 mV
     - 1.9 nV
     - 1.6 nV
     - 2.3 nV
     - 0
   * - pair_ota1_gm_over_id (stretch)
     -
     - 24.15 /V
     - 24.09 /V
     - 24.34 /V
     - 24.15 /V
   * - pair_ota3_gm_over_id (stretch)
     -
     - 14.63 /V
     - 14.43 /V
     - 14.86 /V
     - 14.63 /V
   * - pair_ota2_gm_over_id (stretch)
     -
     - 21.22 /V
     - 21.22 /V
     - 21.23 /V
     - 21.22 /V

The mirror rows were run again at commit 168bec2 on klayout-pex netlists from ``make extract CELLS="pmos_mirror_fanout pmos_mirror_core pmos_mirror_2row" KPEX_JOBS=2``. Signoff cannot narrow a run to cells, so ``signoff run --only spec`` ran on a copy of signoff/primitives.toml cut to the three mirror cells, their benches and their rows. All 22 gating items passed (the ratios, the two_i_over_gm rows and the mismatch twins), and every ratio and two_i_over_gm figure of the table came out again to the digits shown. The compliance rows in the table are from that run. ``signoff sim signoff/primitives.toml BENCH --samples 0`` at commit b6ee4b9 gave the same figures, and its ``--schematic`` runs gave the schematic column.

Extraction moves the ratios by at most 0.0003 and raises 2 I/g_m by 3.1 mV in the fan-out and by 0.4 to 0.6 mV in the other two. The master's own wiring explains neither. In klayout-pex's netlist of pmos_mirror_fanout, the four source fingers of M_out see 7.3 ohm to the VDD port when M_out alone draws current, its drain fingers see 20.6 ohm to D_OUT, and its gates see 62 ohm to G, which carries no DC current. The VDD port reaches the cell's Metal1 through 17.9 ohm and 1.13 ohm in parallel, and from there all 15 units share the strap, 262.5 uA in all. With every finger at its unit current, the sources of all six groups sit about 1.3 mV below the port and within 25 uV of each other, so the ratios hardly move. The bench, though, moves the master current by ±1 %, and every output moves with it. The drop at the master's source then moves by 73.5 ohm times the change in the master current, ten times its own 7.3 ohm. The bulk stays on the port, so the gate follows the source drop by 1 + gmb/gm, about 1.2, and 2 · 17.5 uA · 73.5 ohm · 1.2 is the 3.1 mV. The same calculation gives 16.7 ohm for the core and 16.4 ohm for the 2-row cell, or about 0.4 mV each, against rises of 0.6 and 0.4 mV. So the extracted two_i_over_gm figure holds the shared supply wiring and is no longer the unit's own 2 I/g_m. The circuit does not see that drop as a change of current, because a shared drop moves every source together.

``test_extracted_supply_wiring`` in ``tests/test_benches.py`` computes these resistances from the netlist in build/kpex, and ``test_fanout_extracted_rise_is_the_shared_supply`` runs the fan-out bench at tt on the netlist, on a copy with every VDD resistor at 1 mohm and on a copy with every resistor at 1 mohm. With the VDD net shorted, 2 I/g_m falls back to the schematic's within 0.15 mV. With every resistor shorted, the devices that klayout-pex writes one finger each read within 0.05 mV of the schematic's ng = 4 devices. The rise equals 2 I times 73.5 ohm times 1 + gmb/gm within 0.2 mV, with gmb/gm from a kit run of the unit. Both tests passed at commit bffbf0d on the netlists above. The extracted compliance of the fan-out is 1.6 mV above the schematic's, because the sweep reads the wiring drops at TAP1 as part of its source-drain voltage. In a one-off run with the VDD net shorted (not kept), 1.4 mV of it went. Note that the two_i_over_gm figure moves by about 0.1 mV between runs that differ only in solver details, because the bench divides the difference of two gate voltages about 1 mV apart. In the same one-off runs, removing the capacitors, which a DC run ignores, moved it by 0.05 mV in the core and 0.12 mV in the fan-out.

The benches' own arithmetic is tested in ``tests/test_benches.py`` on square-law stand-ins (level 1, no body effect, and no channel-length modulation unless a test sets it). Each output of a mirror gets its own width error and must read it back, 2 I/g_m must equal the overdrive sqrt(2 I/(k' W/L)), and the offset must equal the threshold difference of the halves for either polarity, or the difference of the two overdrives when the current factors differ. The compliance must equal its hand value within 0.2 mV, both in triode (0.9 times the overdrive without channel-length modulation) and in saturation (lambda = 0.3 per volt). A 3 % notch in the swept output's current above the triode crossing must set the figure, and one below it must not. An open output, or an ideal current source in its place, must fail the run. Every ratio, two_i_over_gm and offset limit, and the fan-out's 0.2 V compliance bound, is tried just inside and just past each edge.

The compliance is also held at one point to a second calculation that shares none of the bench's arithmetic. ``test_fanout_compliance_against_one_unit_on_the_kit`` runs the fan-out bench on the schematic at tt and sweeps one 80 um / 1 um unit on its own as in the unit table above, and the two must agree within 1 %. They read 331.57 mV (``signoff sim`` above) and 331.6 mV (the table).

The pair search has cases of its own in the same file. On the stand-ins, 150 mV of threshold difference puts the whole tail in one half at zero input, and the search must still return it, and an offset of 295 mV must be found while one of 305 mV, past the bracket, must fail. On the kit's models each pair must settle at tt, ss, ff, sf and fs, nominal and in one mismatch sample, and a copy of the deck that starts at ±0.25 V must end where a start at zero ends. The test also runs klayout-pex's netlist of OTA1 from ``make extract`` in samples 7, 39, 42 and 50 at sf with KLU, in which the earlier search (slope from 0 and 1 mV, six steps, 1 nV stop) ended on a last step of 1.1 to 2.3 nV and gave no value. In one mismatch sample at tt the offset of every pair is compared with the zero crossing of a DC sweep of the input in 10 uV steps, run in the same ngspice session, and must agree within 0.2 uV.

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

.. list-table:: Twin rows, from the sign-off run of ``bash .ci/run`` (``make test``) on a clean clone of commit 2aaf287 on 2026-12-20, on klayout-pex's netlists (Magic's for rppd_emitter_16)
   :header-rows: 1

   * - Row
     - Hand sigma
     - Bound
     - Sampled sigma, 50 samples
     - Sampled over hand
   * - core_delta_vbe_sigma
     - 2.79 mV
     - 3.77 mV
     - 2.85 mV
     - +2.1 %
   * - pair_replica_ratio_sigma
     - 0.0109
     - 0.0148
     - 0.0128
     - +17.0 %
   * - pair_generator_ratio_sigma
     - 0.0190
     - 0.0256
     - 0.0244
     - +28.2 %
   * - quad_ratio_sigma
     - 0.0155
     - 0.0209
     - 0.0164
     - +5.5 %
   * - ladder8_linearity_sigma
     - 0.329 %
     - 0.444 %
     - 0.313 %
     - −5.0 %
   * - ladder16_linearity_sigma
     - 0.466 %
     - 0.628 %
     - 0.536 %
     - +15.0 %
   * - emitter_spread_sigma
     - 0.287 %
     - 0.388 %
     - 0.273 %
     - −5.0 %

Every sampled sigma lies within the margin. The generator ratio's +28.2 % is the largest, so its bench was run over 300 samples with ``signoff sim signoff/primitives.toml npn_pair --samples 300`` on the same build, which gave 0.0203 for the generator (+6.8 %) and 0.0115 for the replica (+5.5 %). On Magic's netlists earlier the same day, 50 samples gave 3.28 mV for the core (+17.5 %) and 0.0194 for the generator (+2.2 %), and 300 samples gave 2.83 mV for the core, 0.0119 and 0.0201 for the pair ratios, 0.0159 for the quad, 0.355 % and 0.476 % for the ladders and 0.271 % for the spread. klayout-pex's netlists list the devices in another order, so we expect the same seeds to fall on other units, and a 50-sample sigma then moves by up to its own sampling error. The npn ratios sit a few percent over their estimates at 300 samples, which is the size we expect from the emitter resistance and self-heating left out above, though we have not separated the two.

The pair and quad benches hold 20 kit rppd units of their own, and sign-off notes them as kit devices in no layout. They stand for the emitter resistors that the detector block will draw from rppd_emitter_16.

MOS mirrors and pairs
~~~~~~~~~~~~~~~~~~~~~

The kit draws four parameters for every sg13_lv_nmos and sg13_lv_pmos instance (``sg13g2_moslv_mismatch.lib``, used by ``sg13g2_moslv_mod_mismatch.lib``). delvto and factuo are scaled by 1/sqrt(m W L), with W the instance's total width over all fingers and W and L in um. The width and the length get an absolute sigma of their own. ``farbias/mismatch.py`` reads the four values from the kit's file.

.. list-table::
   :header-rows: 1

   * - Parameter
     - sg13_lv_nmos
     - sg13_lv_pmos
     - Drawn as
   * - delvto, threshold shift
     - 3.9 mV um
     - 2.2 mV um
     - ``agauss(0, ...)``
   * - factuo, mobility factor
     - 0.5 % um
     - 0.33 % um
     - ``agauss(1, ...)``
   * - w, total width
     - 4 nm
     - 4 nm
     - ``agauss(w, ...)``
   * - l, length
     - 2 nm
     - 2 nm
     - ``agauss(l, ...)``

Unlike the rppd draws below, every one of these is centred on its nominal value, so the sampled units carry no mean shift. We read delvto back from four OTA3 units (``@n...[delvto]``) over seeds 1 to 1000 in a one-off run. Each sample sigma came to 0.99 to 1.04 times 3.9 mV/sqrt(8), and each mean lay within 0.07 sigma of zero.

Every unit in a cell is one instance, so its gate-referred sigma at a fixed current is

    σ_u² = σ_VT² + (σ_β / (g_m/I_D))²,  σ_VT = A_VT / sqrt(W L),  σ_β² = (A_factuo / sqrt(W L))² + (σ_W / W)² + (σ_L / L)²

where β is taken as factuo · W/L. A group of n units carries the mean of its units, so

* a mirror output of n_out units over a master of n_m units has σ = r · (g_m/I_D) · σ_u · sqrt(1/n_out + 1/n_m), with r its nominal figure,
* a pair with n units a half has an offset sigma of σ_u · sqrt(2/n).

g_m/I_D comes from the nominal tt runs on the schematic of the previous section, 2 over the two_i_over_gm figure for the mirrors and the printed g_m/I_D for the pairs. Because the estimates take a number from a run, the estimate and its row must be renewed together whenever the unit or the bench changes. The hand-worked numbers in ``tests/test_mismatch.py`` check each formula at one point, and each twin row's bound against its estimate.

.. list-table:: One unit of each cell
   :header-rows: 1

   * - Cell
     - Unit
     - g_m/I_D
     - σ_VT
     - σ_β
     - σ_u
   * - pmos_mirror_core
     - 40 um / 2 um, 4 fingers
     - 18.6 /V
     - 0.246 mV
     - 0.107 %
     - 0.253 mV (0.47 % of the current)
   * - pmos_mirror_fanout
     - 80 um / 1 um, 4 fingers
     - 19.0 /V
     - 0.246 mV
     - 0.203 %
     - 0.268 mV (0.51 %)
   * - pmos_mirror_2row
     - 20 um / 1 um, 2 fingers
     - 18.5 /V
     - 0.492 mV
     - 0.214 %
     - 0.505 mV (0.94 %)
   * - pair_ota1_nmos
     - 4 um / 1 um, 2 fingers
     - 24.2 /V
     - 1.95 mV
     - 0.335 %
     - 1.95 mV
   * - pair_ota3_nmos
     - 2 um / 4 um, 2 fingers
     - 14.6 /V
     - 1.38 mV
     - 0.272 %
     - 1.39 mV
   * - pair_ota2_pmos
     - 8 um / 1 um, 4 fingers
     - 21.2 /V
     - 0.778 mV
     - 0.237 %
     - 0.786 mV

The threshold term dominates the pairs, and in the mirrors the length term (2 nm on 1 um) adds a little. The W/L form of β is a simplification. In a one-off run on the kit's model we moved delvto, factuo, w and l of one unit at a time at its bench current and read the gate shift. This gave a σ_u within 1 % of the table for five of the units. For the fan-out unit it gave 6 % less, because its current follows L only about half as strongly as 1/L.

.. list-table:: MOS twin rows, on the schematic with ``signoff sim signoff/primitives.toml BENCH --schematic --corner tt --samples 50`` and ``--samples 1000`` on 2026-12-20, and on klayout-pex's netlists in the sign-off run of ``bash .ci/run`` on a clean clone of commit 2aaf287 the same day
   :header-rows: 1

   * - Row
     - Hand sigma
     - Bound
     - 50 samples
     - Over hand
     - 1000 samples
     - Over hand
     - Extracted, 50 samples
     - Over hand
   * - mirror_core_m2_ratio_sigma
     - 0.00472
     - 0.00637
     - 0.00590
     - +25.0 %
     - 0.00468
     - −0.8 %
     - 0.00387
     - −17.9 %
   * - mirror_core_m3_ratio_sigma
     - 0.00589
     - 0.00795
     - 0.00763
     - +29.7 %
     - 0.00613
     - +4.1 %
     - 0.00556
     - −5.7 %
   * - mirror_fanout_det_ratio_sigma
     - 0.00580
     - 0.00783
     - 0.00572
     - −1.4 %
     - 0.00546
     - −5.8 %
     - 0.00465
     - −19.8 %
   * - mirror_fanout_rep_ratio_sigma
     - 0.00580
     - 0.00783
     - 0.00520
     - −10.2 %
     - 0.00544
     - −6.2 %
     - 0.00516
     - −11.1 %
   * - mirror_fanout_tap1_ratio_sigma
     - 0.00620
     - 0.00837
     - 0.00574
     - −7.4 %
     - 0.00579
     - −6.7 %
     - 0.00602
     - −3.0 %
   * - mirror_fanout_tap2_ratio_sigma
     - 0.00620
     - 0.00837
     - 0.00531
     - −14.3 %
     - 0.00570
     - −8.1 %
     - 0.00510
     - −17.8 %
   * - mirror_fanout_tap3_ratio_sigma
     - 0.00620
     - 0.00837
     - 0.00636
     - +2.5 %
     - 0.00594
     - −4.2 %
     - 0.00588
     - −5.2 %
   * - mirror_2row_a_ratio_sigma
     - 0.00826
     - 0.0111
     - 0.01056
     - +27.9 %
     - 0.00842
     - +2.0 %
     - 0.00832
     - +0.7 %
   * - mirror_2row_b_ratio_sigma
     - 0.00954
     - 0.0129
     - 0.00943
     - −1.1 %
     - 0.00937
     - −1.7 %
     - 0.00849
     - −11.0 %
   * - pair_ota1_offset_sigma
     - 1.38 mV
     - 1.87 mV
     - 1.56 mV
     - +13.0 %
     - 1.40 mV
     - +1.4 %
     - 1.370 mV
     - −0.7 %
   * - pair_ota3_offset_sigma
     - 1.39 mV
     - 1.88 mV
     - 1.68 mV
     - +20.8 %
     - 1.39 mV
     - +0.2 %
     - 1.500 mV
     - +7.9 %
   * - pair_ota2_offset_sigma
     - 0.556 mV
     - 0.75 mV
     - 0.625 mV
     - +12.4 %
     - 0.568 mV
     - +2.2 %
     - 0.467 mV
     - −16.0 %

Every 50-sample sigma lies within the margin, but three mirror rows come close to it: core M2 (+25 %), core M3 (+30 %) and 2row A (+28 %). Before moving anything we ran the same benches over 1000 samples, where all three land within 5 % of the hand value. The three excursions are one event, not three. Every bench runs with the seeds 1 to 50, and the kit draws the instances' parameters in netlist order, so the first units of every cell get the same normal draws. The masters of the core and 2row cells are their first two units, and over the 50 samples the core's M2 ratio and the 2row's A ratio correlate at 0.90. These seeds happen to spread the first two units widely. The covariance of the core's M2 and M3 ratios, which is the variance of their shared master, comes to 2.4 times its hand value. The fan-out rows stay 4 to 8 % under the hand value at 1000 samples, as the one-off sensitivity run predicts.

The pairs follow the same pattern. Over 1000 samples OTA3 had a mean offset of 0.13 mV, three standard errors from zero. The same mean (0.09 sigma of a unit between the halves) shows in the delvto values read back over seeds 1 to 1000, so it comes from those draws and not from the cell.

On klayout-pex's netlists the devices come in another order, so the same seeds draw other numbers. There the twelve rows lie between −20 % and +8 % of their hand values, and the three rows that ran high on the schematic read −18 %, −6 % and +1 %.

The mean of the kit's rppd draws
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's rppd mismatch model draws ``nsmm_rsh``, ``nsmm_w`` and ``nsmm_l`` from ``gauss(1, 1, 1)``, which has a mean of 1 and a sigma of 1, where a mean of 0 would leave the nominal unit in place. Every sampled unit is therefore shifted by one sigma of each term, about +0.31 % on the ladder unit (0.410 − 0.193 + 0.106 % times 0.961) and +0.15 % on the emitter unit. The sign-off run on Magic's extraction earlier on 2026-12-20, before klayout-pex became the signed-off extraction, confirms it: over the 50 samples of ladder8 the mean unit reads 905.1 ohm against 902.2 ohm at nominal (+0.31 %), over those of ladder16 905.2 ohm (+0.32 %), and over those of emitter16 5.706 kohm against 5.697 kohm (+0.15 %).

Ratios, linearity and spread are differences of like units, so a shift common to every unit cancels to first order, and none of the twins above moves. A unit value read over samples reads high by the shift. Our unit rows (ladder_unit, emitter_unit) and pair_detector_current run only at nominal, where the kit's model leaves mismatch off and draws nothing, so they read true. A later row that judges an absolute resistance, or a current set by one, over samples must allow for the shift (about −0.13 % on the detector current through f).

Extraction
----------

Sign-off simulates the netlists that klayout-pex 0.6.12 extracts with its 2.5D engine, and signoff's own Magic extraction stays beside them as the cross-check. ``make extract`` runs ``python -m farbias.kpex signoff/primitives.toml``, which extracts every cell that the configuration lists into ``build/kpex/CELL.spice``, three cells at a time and 10 to 15 s a cell. The configuration hands these files to signoff with ``extracted``, and signoff checks each against the schematic and against Magic's capacitance, of which it must hold at least half, before any bench uses it.

klayout-pex's netlists of the MOS arrays hold thousands of capacitors, most of them between nets (13447 in pmos_mirror_fanout), and ngspice's default Sparse solver spent about 30 s ordering and factoring the matrix for each operating point of that cell. The configuration therefore sets ``options = "klu"`` under ``[spice]``, which took 1 s. On 2026-12-20 a spec run of the primitives with each solver, on the same build, gave every figure within 0.2 % of the other. Only the nanovolt offsets of the pairs and the 1e-12 % spread of the emitter units differed by more, and both sit at the solvers' own noise.

klayout-pex runs its copy of the kit's LVS deck first, and the deck's netlist reader drops X calls to kit devices. ``farbias.kpex`` therefore writes the schematic for it from ours. An rppd becomes an R line and an npn13G2 a Q line with le = 0.9 um and we = 0.07 um, the emitter that the deck extracts from the PCell (the npn13G2 model reads only Nx, so the simulation does not see them). A MOS device of ng fingers becomes ng devices of w/ng, because the deck extracts one device a finger and does not combine them. Cells with an npn13G2 go through CC mode, which extracts no resistance, because RC mode refuses the emitter window (33/0) that its technology data lacks. Magic gives the npn13G2 wiring no resistance either. Every other cell goes through RC mode.

The netlist that klayout-pex writes is changed in two ways. Its header is rewritten in the schematic's port order, which the benches use. A cell without a substrate tap (a pmos in its well ring) has kpex's substrate net sub! as an extra port, which carries only capacitance and is tied to ground, as signoff does with Magic's untied substrate. Note that klayout-pex exits with 0 and still writes a netlist when its own LVS fails. We keep such a netlist, and a port list that differs from the schematic's, and only print the mismatch, because signoff's lvs judges the netlist and the planted faults must reach that check.

Signoff refuses klayout-pex's netlists of rppd_emitter_16 and ring_substrate_tall, so these two cells sign off on Magic's extraction and stand in signoff/pending with a 'tool:' reason. Magic draws each rppd body as a net of its own, tied to nothing but ground through 1e15 ohm, and puts the body's capacitance on it. Signoff counts that capacitance, although it loads no port. In rppd_emitter_16 it is 64.7 of Magic's 70.7 fF. klayout-pex draws no body net and leaves that capacitance to the rppd model. On the nets that reach a port or a device, klayout-pex finds more than Magic in both cells (15.9 against 6.0 fF, and 0.50 against 0.41 fF), so we take the fault to lie in signoff's comparison.

The planted fault ladder_unit_short (one ladder unit 1.5 % short) is now caught by lvs on rppd_ladder_8, where on Magic's netlist the linearity row caught it. klayout-pex keeps every ladder unit a device of its own between wiring resistors, so lvs compares each unit and finds L = 6.6 um against 6.7 um. Signoff simulates no netlist that fails lvs, so the linearity row gets no value on the faulted copy. A second plant, ladder_unit_short_within_lvs, draws the unit 0.75 % short (L = 6.65 um), inside the 1 % that lvs allows on a size. lvs passes it, and the linearity row catches it at 0.66 % against its 0.5 % (sign-off run of commit 2aaf287).

One difference reaches a sign-off figure. Magic's netlist sets postsim=1 on every rppd, which takes 4.5 ohm um / w a head out of the model's head resistance. We take that share for the contacts, which the extraction draws. klayout-pex writes no postsim, so its netlist counts the contacts in the model and again in its own wiring (1.3 ohm a head on the ladder unit). The ladder unit reads 904.3 ohm on klayout-pex's netlist, 902.2 ohm on Magic's, and 899.8 ohm on klayout-pex's with postsim=1 added by hand (``signoff sim signoff/primitives.toml ladder8 --corner tt`` on 2026-12-20). We leave the netlist as written, because postsim=1 also takes part of the body's capacitance out of the model, and klayout-pex does not extract it. Ratios, linearity and spread do not move.

Comparison
~~~~~~~~~~

``make compare-extraction``, which ``make test`` also runs, extracts the cells with Magic (``signoff extract`` into ``build/magic``) and prints both extractions cell by cell with ``python -m farbias.extraction compare`` (``--ports`` lists every port). The figures are these:

* Devices: the device instances in the netlist, one for each MOS finger, dummies included.
* Wiring capacitance: the sum of every capacitor, to ground and between nets. The part on floating nets, those that reach no port, no device terminal and no ground through resistors under 1 Gohm, is given in parentheses.
* Series resistance of a port: the largest two-point resistance from the port's node to a device terminal on its net, found by a DC solve of the wiring resistors with the port grounded and 1 A into each terminal in turn. Resistors of 1 Gohm or more count as open. klayout-pex puts the port's node at the centre of its label. A dash means that the netlist holds no wiring resistance.

``tests/test_kpex.py`` checks the resistance against a hand value. A Metal1 wire 0.5 um wide runs 400 um from an rppd head to its label, which is 799.5 squares, or 87.9 ohm at the 0.110 ohm a square of the kit's typical ITF. klayout-pex's netlist gives 90.7 ohm, of which 2.8 ohm are the head's contacts. The wiring totals in the table equal signoff's own wiring_fF figures, in the same run, of the netlists it signed off on (klayout-pex's for ten cells and Magic's for two).

.. list-table:: Magic against klayout-pex, from the extraction comparison of ``make test`` in ``bash .ci/run`` on a clean clone of commit 2aaf287 with an empty HOME, 2026-12-20 (the twelve cells before the MOS arrays gave the same figures on commit 0616dd7)
   :header-rows: 1

   * - Cell
     - Devices, Magic and klayout-pex
     - Wiring, Magic (fF)
     - Wiring, klayout-pex (fF)
     - Series resistance, Magic (ohm)
     - Series resistance, klayout-pex (ohm)
     - Signed off on
   * - npn_core_1x8
     - 15, 15
     - 51.90
     - 38.88
     - ``-``
     - ``-``
     - klayout-pex
   * - npn_pair_4x4x8
     - 20, 20
     - 136.61
     - 92.96
     - ``-``
     - ``-``
     - klayout-pex
   * - npn_quad_2x2
     - 8, 8
     - 31.18
     - 22.65
     - ``-``
     - ``-``
     - klayout-pex
   * - rppd_ladder_8
     - 10, 10
     - 24.05 (18.40)
     - 13.45
     - T0 and T8 2.5, joints 3.0, VSS 29.4
     - T0 and T8 1.3, joints 1.8, VSS 2.9
     - klayout-pex
   * - rppd_ladder_16
     - 18, 18
     - 44.16 (32.81)
     - 23.32
     - T0 and T16 2.5, joints 3.0, VSS 29.4
     - T0 and T16 1.3, joints 1.8, VSS 4.4
     - klayout-pex
   * - rppd_emitter_16
     - 18, 18
     - 70.73 (64.72)
     - 15.89
     - every P and N 5.0, VSS 14.9
     - every P and N 2.8, VSS 4.5
     - Magic
   * - ring_substrate_small
     - 1, 1
     - 0.60
     - 0.42
     - D 5.7, G 15.0, S 6.1, VSS 84.6
     - D 5.7, G 26.5, S 6.1, VSS 0.0
     - klayout-pex
   * - ring_substrate_medium
     - 4, 4
     - 3.06
     - 2.25
     - D 15.1, G 4.0, S 7.1, VSS 43.6
     - D 15.1, G 17.4, S 7.2, VSS 0.0
     - klayout-pex
   * - ring_substrate_tall
     - 1, 1
     - 2.49 (2.08)
     - 0.50
     - P 5.0, N 5.0, VSS 26.6
     - P 2.8, N 2.8, VSS 0.0
     - Magic
   * - ring_well_small
     - 1, 1
     - 0.94
     - 0.80
     - D 5.7, G 15.0, S 6.1, VDD 1.9
     - D 5.7, G 26.5, S 6.1, VDD 0.0
     - klayout-pex
   * - ring_well_medium
     - 4, 4
     - 4.09
     - 3.31
     - D 15.1, G 4.0, S 7.1, VDD 0.8
     - D 15.1, G 17.4, S 7.2, VDD 0.0
     - klayout-pex
   * - ring_well_wide
     - 8, 8
     - 5.70
     - 4.39
     - D 15.5, G 2.1, S 7.3, VDD 1.0
     - D 15.5, G 22.8, S 7.5, VDD 0.0
     - klayout-pex
   * - pmos_mirror_core
     - 22, 22
     - 94.92
     - 56.63
     - G 45.0, D_M1 45.5, D_M2 42.7, D_M3 40.0, VDD 30.9
     - G 72.8, D_M1 45.4, D_M2 42.7, D_M3 40.0, VDD 52.2
     - klayout-pex
   * - pmos_mirror_fanout
     - 62, 62
     - 331.90
     - 195.90
     - G 55.5, D_OUT 46.4, D_DET 57.8, D_REP 56.3, D_TAP1 to D_TAP3 51.7 to 54.7, VDD 28.1
     - G 135.4, D_OUT 46.3, D_DET 57.8, D_REP 56.2, D_TAP1 to D_TAP3 51.6 to 54.7, VDD 103.9
     - klayout-pex
   * - pmos_mirror_2row
     - 20, 20
     - 61.27
     - 44.05
     - G 40.9, D_REF 36.2, D_A 37.3, D_B 36.4, VDD 27.2
     - G 82.4, D_REF 36.2, D_A 37.2, D_B 36.3, VDD 66.5
     - klayout-pex
   * - pair_ota1_nmos
     - 20, 20
     - 38.55
     - 37.01
     - G_A 40.0, G_B 40.1, D_A 36.4, D_B 36.5, S 13.3, VSS 19.8
     - G_A 53.5, G_B 53.6, D_A 36.4, D_B 36.5, S 13.3, VSS 29.5
     - klayout-pex
   * - pair_ota3_nmos
     - 12, 12
     - 39.75
     - 41.95
     - G_A 42.1, G_B 42.2, D_A 40.8, D_B 40.9, S 22.8, VSS 21.2
     - G_A 48.2, G_B 48.3, D_A 40.8, D_B 40.9, S 22.8, VSS 20.9
     - klayout-pex
   * - pair_ota2_pmos
     - 36, 36
     - 66.94
     - 49.44
     - G_A 39.2, G_B 39.3, D_A 39.6, D_B 39.7, S 15.3, VDD 19.8
     - G_A 56.1, G_B 56.2, D_A 39.6, D_B 39.7, S 15.3, VDD 30.3
     - klayout-pex
   * - trim_ladder_5b
     - 130, 130
     - 279.44 (183.47)
     - 145.74
     - TOP 2.5, G0 to G4 2.0, VSS 9.1
     - TOP 1.3, G0 213.8, G1 113.1, G2 64.9, G3 41.0, G4 28.6, VSS 10.4
     - klayout-pex
   * - trim_ladder_4b
     - 80, 80
     - 165.78 (101.54)
     - 92.94
     - TOP 2.5, G0 to G3 2.0, VSS 10.2
     - TOP 1.3, G0 213.8, G1 112.9, G2 64.7, G3 40.7, VSS 8.2
     - klayout-pex
   * - trim_ladder_3b
     - 56, 56
     - 120.24 (74.04)
     - 71.98
     - TOP 2.5, G0 to G2 2.0, VSS 10.2
     - TOP 1.3, G0 213.8, G1 112.9, G2 64.7, VSS 7.3
     - klayout-pex

Both extractions find the same number of devices in every cell, and drain, source and tail agree within 0.2 ohm. The drains of the pairs' two halves differ by 0.1 ohm in both, and so do their gates. On the npn cells, the ring cells, the mirrors and the pmos pair Magic finds 17 to 69 % more capacitance than klayout-pex, while on the two nmos pairs the two come within 6 % of each other. On the rppd cells, leaving the body nets aside, klayout-pex finds 1.2 to 2.6 times as much (13.45 against 5.65 fF on rppd_ladder_8). We have not found out which of the two is closer there. The gates differ because Magic joins every finger at one node behind the contacts in parallel and draws no GatPoly resistance, while klayout-pex runs each finger through its own 15 ohm contact and the GatPoly strap. The supply figures cannot be compared. Magic puts each device's substrate or well terminal at a point of the ring, up to 84.6 ohm from the label, while klayout-pex ties those terminals straight to the port's node. Its supply figures are therefore 0 in the ring cells and reach only the dummies' heads in the rppd arrays. On the mirrors the supply is also the sources' net, and there klayout-pex gives 1.7 to 3.7 times Magic's figure. We have not traced which terminal sets it.

The trim ladders' rows come from the extraction comparison of the clean-clone run of commit c40a382 (``--ports`` run on that build afterwards). Most of Magic's capacitance there sits on the floating rppd body nets, so klayout-pex's netlists hold only 52 to 60 % of Magic's total, just over the half that signoff asks before it takes them (52 % on trim_ladder_5b). Each switch gate runs through the GatPoly strap of its eight fingers, 214 ohm on the LSB's 7.43 um fingers in klayout-pex's netlist, which matters only to the settling of a trim step.

Notes for the sizing code
-------------------------

The sizing of the core, the OTAs and the detector pair goes into ``farbias/sizing`` as a module for each block, beside ``trim_ladder.py``, and reads the kit through ``devices.py``. None of these modules may import ``farbias/cells.py``, because the cell list is built from them, and ``tests/test_sizing.py`` fails if one does. A block's report goes into the command line, ``farbias/sizing/__main__.py``. A new device table is written by ``python -m farbias.sizing characterise`` into ``farbias/data``, which ``pyproject.toml`` ships with the package, and its lookups should refuse a point outside the table as the switch table's do.

The 1:8 pair gives 55.1 mV of ΔVBE at 4 uA, against 53.8 mV for VT ln 8 at 27 C, because the npn13G2 model has an emission coefficient of about 1.025 at this current. R0 for a 4 uA PTAT branch is therefore about 13.8 kohm rather than the 13.4 kohm of the first hand estimate, and the sizing code should take ΔVBE from simulation. The ladder unit reads 904 ohm at tt with its wiring on klayout-pex's netlist (902 ohm on Magic's), against 900.8 ohm for the kit's model alone, which the trim ladder's sizing code now computes (section Trim ladder).

The bench arithmetic (ratios, worst joint, spread) is tested in ``tests/test_benches.py`` on ideal stand-in cells, where each figure is compared with its hand value: VT ln 8 for the core, the degenerated current of an ideal unit for the ratios, and the joint errors of a string with one odd segment. In that plain run an ideal resistor of 260 ohm a square of the drawn size stands in for the kit's rppd, so each emitter resistor is 5.69 kohm.
