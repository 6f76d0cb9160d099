# farbias

farbias is the bias side of a W-band direct-detection imager on IHP SG13G2. Its central block, `detector_bias`, holds a square-law HBT detector pair with its replica and a trimmed current reference that biases the pair and feeds three HBT stage taps of the LNA. The project is a Python library of layout primitives and the blocks built from them. Schematics are written with Hdl21 and ihp-hdl21, layouts with klayout.db placing the kit's SG13_dev PCells, and every view is built into `build/` and never committed.

So far the library has six primitives, each drawn at three sizes (the guard ring at three sizes of each kind):

| Cell | Primitive | Contents |
| --- | --- | --- |
| npn_core_1x8 | npn_array | reference core pair, Q1 (1 unit) centred in eight Q2 units, 3 by 3 |
| npn_pair_4x4x8 | npn_array | detector (4), replica (4) and generator (8) units, 2 rows of 8 |
| npn_quad_2x2 | npn_array | two groups of 2 in a cross-coupled quad |
| rppd_ladder_8 | rppd_array | 8 trim-ladder units (2 um by 6.7 um) in series, a port at every joint |
| rppd_ladder_16 | rppd_array | the same with 16 units |
| rppd_emitter_16 | rppd_array | 16 separate 5.7 kohm emitter resistors (1 um by 21.9 um) |
| ring_substrate_small | guard_ring | nmos 1 um by 0.5 um in a substrate ring with the least wall (0.42 um) and space (0.34 um) |
| ring_substrate_medium | guard_ring | four-finger nmos 4 um by 1 um in a 1 um substrate ring |
| ring_substrate_tall | guard_ring | rppd 1 um by 10 um in a tall substrate ring |
| ring_well_small | guard_ring | pmos 1 um by 0.5 um in a well ring with the least wall (0.42 um) and space (0.21 um) |
| ring_well_medium | guard_ring | four-finger pmos 4 um by 1 um in a 1 um well ring |
| ring_well_wide | guard_ring | eight-finger pmos 8 um by 0.5 um in a wide well ring |
| pmos_mirror_core | pmos_mirror | reference core M1, M2 (2 units each) and M3 (1 unit), 40 um by 2 um units, one row |
| pmos_mirror_fanout | pmos_mirror | M_out (1 unit), detector and replica taps (4 each) and three stage taps (2 each), 80 um by 1 um units, one row |
| pmos_mirror_2row | pmos_mirror | groups of 2, 4 and 2 units of 20 um by 1 um in two rows |
| pair_ota1_nmos | common_centroid_pair | OTA1 input pair, 4 nmos units a side (4 um by 1 um), two rows |
| pair_ota3_nmos | common_centroid_pair | OTA3 input pair, 2 nmos units a side (2 um by 4 um), two rows |
| pair_ota2_pmos | common_centroid_pair | OTA2 input pair, 4 pmos units a side (8 um by 1 um), two rows |
| trim_ladder_5b | trim_ladder | the detector's trim: a base of 40 ladder units and five binary segments, each shorted by an nmos switch |
| trim_ladder_4b | trim_ladder | a base of 20 units and four segments |
| trim_ladder_3b | trim_ladder | a base of 10 units and three segments |

Every npn13G2 unit is its own PCell instance with its own emitter port, and every row ends in a dummy unit whose terminals are tied to VSS. The MOS mirrors and pairs place units of several fingers in common-centroid rows that end in a dummy finger tied to the ring's supply, a well ring (VDD) round pmos and a substrate ring (VSS) round nmos. Each array sits inside a closed substrate-tap ring that carries the VSS port. A ring cell holds one small device inside a substrate ring (VSS) or an NWell closed by an ntap ring (VDD), with the device's terminals as the other ports. The layout check reads each GDS alone and flags a row without a dummy at each end, a dummy off its ring's net, a device outside one closed ring of the right kind, and like MOS fingers or npn13G2 units on the same nets whose centroid is off the array's. A ring counts as closed only where its tap and Metal1 are as wide as the ring generator's narrowest wall and its contacts lie at most 1 um apart all round it. doc/primitives.rst describes the generators, the check and their sign-off figures.

The first block is the reference core, `reference_core`, a Banba-type reference of Q1 and Q2 from npn_core_1x8 with R0 and R1 of whole rppd units, the mirror M1 to M3, OTA1 with a tail copied from the gate line, and a start-up branch that senses Q1's current through one more npn13G2 unit. Its sizing code returns the one parameter set that the schematic generator reads, and it has a schematic only until the layout of Release 0.3. doc/reference.rst describes the core, its sizing and its sign-off figures.

The second block is the bias source, `bias_source`: the reference core, the trim ladder trim_ladder_5b on I_T with an inverter on each trim bit, the V-to-I stage (OTA2, a two-stage Miller amplifier with a PMOS pair, driving an NMOS follower over R_out) and the fan-out mirror of 40/2 um units whose diode-connected master carries I_M = I_T·R_T(code)/R_out. Its ports are TRIM0 to TRIM4, the detector and replica taps DET and REP, the stage taps TAP1 to TAP3, VDD and VSS. The calibration routine, `farbias/calibration.py`, picks the trim code from TAP1 alone. doc/bias_source.rst describes the block, its sizing, the calibration and its sign-off figures, and why OTA2 drives a follower rather than the master's gate.

## Commands

On a fresh machine with the kit under `$PDK_ROOT`:

| Command | What it does |
| --- | --- |
| `make` | builds every netlist and layout into build/, extracts the primitives with klayout-pex and runs `signoff run` on each configuration |
| `make extract` | runs klayout-pex (2.5D engine) on every cell of signoff/primitives.toml into build/kpex, three cells at a time (`CELLS="..."` builds and extracts only those) |
| `make compare-extraction` | extracts the same cells with signoff's Magic flow into build/magic and prints both side by side (devices, wiring capacitance, series resistance of the worst port) |
| `python -m farbias.sizing report` | prints the trim ladders' switch widths and the sizing code's range, steps and shorting paths at the sizing conditions and the primitives' corners, the reference core's resistors, currents, drift, line term, headroom, start-up release and supply, and the bias source's R_out, fan-out unit and c, OTA2's devices, hand phase margin, headroom and line term |
| `python -m farbias.calibration code NETLIST --corner C` | runs the calibration routine on a bias-source netlist at a budget corner and prints the chosen code and the scaled TAP1 readings |
| `python -m farbias.sizing characterise` | reruns ngspice on the kit's models and rewrites the tables in farbias/data that the sizing code reads (the switch table, the npn13G2 unit, the rppd unit, the MOS devices of the core and the bias source, and the C-V rows of the Miller capacitors) |
| `make check-layout` | runs the layout check (`python -m farbias.checks.layout GDS ...`) on every cell in build/gds; it exits non-zero on any finding |
| `make test` | runs pytest, the layout check, the extraction comparison and the sign-off runs, as CI does, and fails at the end if any of them failed |

The first call makes a venv in `.venv` on Python 3.11 with hdl21 7.0.0, ihp-hdl21 7.0.0, klayout, numpy, psutil (which the kit's PCell library asks for) and pytest. klayout-pex needs Python 3.12 and a klayout of its own, so `make venv-kpex` installs klayout-pex 0.6.12 from PyPI into a second venv, `.venv-kpex`, using the first `python3.12` it finds on PATH or under `$PYENV_ROOT/versions` (or the one given as `PYTHON312=...`). CI runs `.ci/run`, which installs make and Python 3.11 where they are missing, looks for Python 3.12 in the same places and then asks apt for it, and stops with a message starting with `CI:` when it finds none. It then makes both venvs, calls `make test`, and prints signoff/pending and its own wall time. Every stage prints its wall time on a line of its own (`== pytest: 312 s`): the two venvs, netlists, layouts, extraction, pytest, the layout check, the extraction comparison and each sign-off run, and signoff adds the time of each of its checks, the planted faults included.

## Sign-off

The project needs the machine's `signoff` command (`signoff help` describes it) and klayout-pex, installed as above. Sign-off simulates klayout-pex's netlists of the primitives and checks each against the schematic and against Magic's extraction, which signoff runs itself. doc/primitives.rst (section Extraction) describes the flow and compares the two extractions. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands in signoff/pending, the list of rows, cells, views and faults of the specification that are not met or not built yet. The specification's limits are the locked files signoff/detector_bias.limits.toml and signoff/primitives.limits.toml, copied unchanged from the project's lock. The lock also holds the budgets of the two sub-blocks, signoff/reference_core.limits.toml and signoff/bias_source.limits.toml, each row a share of a binding row of detector_bias. signoff/reference_core.toml includes the first and signoff/bias_source.toml the second. `make` and `make test` run every configuration.

| Configuration | Cells | Checks | Verdict now |
| --- | --- | --- | --- |
| signoff/primitives.toml | the twenty-one primitive cells | drc, lvs, pex (klayout-pex's netlist, Magic's for the cells with a 'tool:' row in signoff/pending), spec (array ratios, string linearity, mirror ratios and 2 I/g_m, pair offsets and trim range and steps after extraction, and their mismatch), faults | PASS |
| signoff/reference_core.toml | reference_core, on its schematic | spec (temperature drift, line, start-up state, OTA1 loop margin, supply and spread of I_T), faults | OPEN |
| signoff/bias_source.toml | bias_source, on its schematic | spec (calibrated detector tap, trim range and steps nominal and over mismatch, temperature drift, line, start-up state, OTA2 loop margin, supply), faults | OPEN |
| signoff/detector_bias.toml | detector_bias, with no layout or bench yet | every row of the block's specification | OPEN |

The primitives configuration ends in SIGNOFF PASS because every cell it lists is drawn and meets its rows. Its stretch rows gate nothing. One of them misses its bound: the fan-out mirror's compliance, the lowest source-drain voltage at which a tap keeps 99 % of its current, reads 294 to 371 mV against the 0.2 V that the stage taps would need at the worst corner, and no unit of sensible size meets it (Layout primitives, section MOS mirror and pair benches). The bias source does not use that cell: its fan-out units are 40/2 um, which keep 69.9 mV over vdsat at a stage tap's 0.23 V at −20 °C, and the primitive keeps its row until the layout of Release 0.3 draws the new unit. The reference_core and bias_source configurations end in SIGNOFF OPEN: every row holds on the schematic (its ROW/schematic item passes), and each row's own item, which asks for the extracted netlist, stands in signoff/pending until the layout of Release 0.3. The detector_bias configuration ends in SIGNOFF OPEN too, and none of the three is signed off. It names the block with no layout, so drc, lvs, pex and lef have nothing to judge, and every row of the specification fails on its missing bench. Each of those rows stands in signoff/pending with its reason, and CI prints the list. The block's four stretch rows (reference current, output noise, start-up time, area) gate nothing and are printed as not measured, and signoff refuses a pending row under which nothing fails, so they and the block's drc, lvs, pex, lef and faults items have no row in the list until the block's layout and benches exist.

## Known issues

| Where | What |
| --- | --- |
| the kit's DRC deck (`ihp-sg13g2.drc`, which drc runs) | M1.e and Mn.e, the spaces beside a line wider than 0.3 um (Metal1) or 0.39 um (Metal2 to Metal5), give no error where both facing lines are wider than that. Two Metal2 lines 1.2 um wide and 0.21 um apart over 3 um pass, and so does the same pair in Metal1 at 0.20 um. M1.f and Mn.f are written the same way in the deck. The generators keep these spaces, and `tests/test_layout_readback.py` reads them back on Metal1 to Metal3 of every primitive cell (Layout primitives, section Trim ladder). |
