import math
import re
import tomllib
from pathlib import Path

import pytest

from bench_running import (
    ROOT,
    BenchError,
    emitter_standin,
    kit_cell,
    kit_models,
    ladder_standin,
    mirror_standin,
    pair_standin,
    rppd_standin,
    run_bench,
    standin,
    trim_standin,
    unit_compliance,
)
from farbias.cells import EMITTER_L_UM, EMITTER_W_UM

ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())["spec"]}
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
VT_27C = BOLTZMANN_OVER_Q * 300.15

LADDER_UNIT = 900.0
EMITTER_UNIT = 5700.0

# The pair and quad benches take kit rppd units as emitter resistors; the plain run gets 260 ohm a square
SHEET_OHM = 260.0
EMITTER_OHM = SHEET_OHM * EMITTER_L_UM / EMITTER_W_UM


def ladder_error_pct(segments):
    """Hand value of the ladder figure: worst joint error against an even division, in units."""
    total = sum(segments)
    unit = total / len(segments)
    joints = [sum(segments[:k]) for k in range(1, len(segments))]
    return max(abs(v - k * unit) / unit * 100 for k, v in enumerate(joints, start=1))


LADDERS = [("ladder8", 8), ("ladder16", 16)]


def segment_for_error(count, position, target_pct):
    """Segments all equal but one, whose excess gives the target figure (bisection on the hand value)."""
    low, high = 0.0, 0.1
    for _ in range(60):
        middle = (low + high) / 2
        segments = [LADDER_UNIT] * count
        segments[position] = LADDER_UNIT * (1 + middle)
        if ladder_error_pct(segments) < target_pct:
            low = middle
        else:
            high = middle
    return segments


@pytest.mark.parametrize("bench,count", LADDERS, ids=[b for b, _ in LADDERS])
def test_ladder_even_string(tmp_path, bench, count):
    figures = run_bench(bench, ladder_standin([LADDER_UNIT] * count), tmp_path)
    assert figures["unit_ohm"] == pytest.approx(LADDER_UNIT, rel=1e-6)
    assert figures["segment_error_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("bench,count", LADDERS, ids=[b for b, _ in LADDERS])
@pytest.mark.parametrize("end", ["low", "high"])
@pytest.mark.parametrize("offset", [+0.005, -0.005], ids=["past", "inside"])
def test_ladder_worst_joint_at_either_end(tmp_path, bench, count, end, offset):
    limit = ROWS[f"{bench}_linearity"]["max"]
    segments = segment_for_error(count, 0 if end == "low" else count - 1, limit + offset)
    figures = run_bench(bench, ladder_standin(segments), tmp_path)
    assert figures["segment_error_pct"] == pytest.approx(ladder_error_pct(segments), rel=1e-4)
    assert (figures["segment_error_pct"] > limit) == (offset > 0)




@pytest.mark.parametrize("odd_unit", [0, 15], ids=["first", "last"])
@pytest.mark.parametrize("scale", [1.0051, 0.9949, 1.0049, 0.9951], ids=["high_past", "low_past", "high_inside", "low_inside"])
def test_emitter_spread_high_or_low(tmp_path, odd_unit, scale):
    limit = ROWS["emitter_spread"]["max"]
    units = [EMITTER_UNIT] * 16
    units[odd_unit] *= scale
    figures = run_bench("emitter16", emitter_standin(units), tmp_path)
    mean = sum(units) / 16
    expected = (max(units) - min(units)) / mean * 100
    assert figures["spread_pct"] == pytest.approx(expected, rel=1e-4)
    assert figures["unit_kohm"] == pytest.approx(mean / 1000, rel=1e-6)
    assert (figures["spread_pct"] > limit) == (abs(scale - 1) > 0.005)


def test_core_delta_vbe_against_hand_value(tmp_path):
    # Ideal units with n = 1: Q2 carries the same current in eight units, so VT ln 8
    figures = run_bench("npn_core", standin("npn_core_1x8"), tmp_path)
    assert figures["delta_vbe_mv"] == pytest.approx(VT_27C * math.log(8) * 1000, rel=1e-3)


def degenerated_current(area, base_volts=0.9, emitter_ohm=EMITTER_OHM, saturation=1e-17, beta=100):
    """Collector current of one ideal unit with its emitter resistor, by bisection."""
    low, high = 0.0, base_volts / emitter_ohm
    for _ in range(100):
        current = (low + high) / 2
        vbe = VT_27C * math.log(current / (area * saturation))
        if vbe + current * (1 + 1 / beta) * emitter_ohm > base_volts:
            high = current
        else:
            low = current
    return current


@pytest.mark.parametrize("replica_area,generator_area", [(2, 1), (1, 2)])
def test_pair_ratios_keep_their_sense(tmp_path, replica_area, generator_area):
    params = {"replica_area": replica_area, "generator_area": generator_area}
    cells = standin("npn_pair_4x4x8") + "\n" + rppd_standin(SHEET_OHM)
    figures = run_bench("npn_pair", cells, tmp_path, params)
    unit = degenerated_current(1)
    assert figures["replica_to_detector"] == pytest.approx(degenerated_current(replica_area) / unit, rel=1e-3)
    assert figures["generator_to_detector"] == pytest.approx(2 * degenerated_current(generator_area) / unit, rel=1e-3)
    assert figures["detector_ua"] == pytest.approx(4 * unit * 1e6, rel=1e-3)


@pytest.mark.parametrize("b_area", [2, 0.5])
def test_quad_ratio_keeps_its_sense(tmp_path, b_area):
    cells = standin("npn_quad_2x2") + "\n" + rppd_standin(SHEET_OHM)
    figures = run_bench("npn_quad", cells, tmp_path, {"b_area": b_area})
    assert figures["b_to_a"] == pytest.approx(degenerated_current(b_area) / degenerated_current(1), rel=1e-3)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="unknown subckt"):
        run_bench("npn_core", "", tmp_path)


@pytest.mark.parametrize("bench,cell", [("npn_pair", "npn_pair_4x4x8"), ("npn_quad", "npn_quad_2x2")])
def test_missing_emitter_resistor_fails(tmp_path, bench, cell):
    with pytest.raises(BenchError, match="unknown subckt.* rppd "):
        run_bench(bench, standin(cell), tmp_path, {"replica_area": 1, "generator_area": 1, "b_area": 1})


def test_garbled_cell_fails(tmp_path):
    # A ladder whose first segment names a parameter that nothing defines
    cell = ladder_standin([LADDER_UNIT] * 8).replace(f"R1 T0 T1 {LADDER_UNIT!r}", "R1 T0 T1 {r1}")
    with pytest.raises(BenchError, match="Undefined parameter"):
        run_bench("ladder8", cell, tmp_path)


def test_valueless_segment_fails_the_row(tmp_path):
    # ngspice runs a resistor with no value without an error, so here the row's limit must catch it
    cell = ladder_standin([LADDER_UNIT] * 8).replace(f"R1 T0 T1 {LADDER_UNIT!r}", "R1 T0 T1")
    figures = run_bench("ladder8", cell, tmp_path)
    assert figures["segment_error_pct"] > ROWS["ladder8_linearity"]["max"]


# Square-law stand-ins for the MOS benches: level 1 without channel-length modulation or body effect
KP = 100e-6
MIRRORS = {
    "mirror_core": ("pmos_mirror_core", 5e-6, {"M2": 1.02, "M3": 0.97}),
    "mirror_fanout": ("pmos_mirror_fanout", 17.5e-6, {"DET": 1.03, "REP": 0.96, "TAP1": 1.01, "TAP2": 0.98, "TAP3": 1.05}),
    "mirror_2row": ("pmos_mirror_2row", 5e-6, {"A": 0.97, "B": 1.02}),
}
PAIRS = {
    "pair_ota1": ("pair_ota1_nmos", "nmos", 10e-6),
    "pair_ota3": ("pair_ota3_nmos", "nmos", 4e-6),
    "pair_ota2": ("pair_ota2_pmos", "pmos", 10e-6),
}


def overdrive(current, width, length=1e-6):
    return math.sqrt(2 * current / (KP * width / length))


def width_for_overdrive(current, volts, length=1e-6):
    return 2 * current * length / (KP * volts**2)


@pytest.mark.parametrize("bench", list(MIRRORS))
def test_mirror_ratios_keep_their_groups(tmp_path, bench):
    # Every output gets its own width error, so a swapped or mislabelled output shows
    cell, unit_current, scales = MIRRORS[bench]
    figures = run_bench(bench, mirror_standin(cell, 10e-6, scales), tmp_path)
    for group, scale in scales.items():
        assert figures[f"{group.lower()}_ratio"] == pytest.approx(scale, rel=1e-5)


@pytest.mark.parametrize("bench", list(MIRRORS))
def test_mirror_two_i_over_gm_by_hand(tmp_path, bench):
    # Square law: 2 I_D/g_m is the overdrive sqrt(2 I/(kp W/L)) of one unit
    cell, unit_current, _ = MIRRORS[bench]
    figures = run_bench(bench, mirror_standin(cell, 10e-6), tmp_path)
    assert figures["two_i_over_gm_mv"] == pytest.approx(overdrive(unit_current, 10e-6) * 1000, rel=1e-4)


MIRROR_ROWS = [name for name in ROWS if name.startswith("mirror_") and name.endswith("_ratio")]


@pytest.mark.parametrize("row", MIRROR_ROWS)
@pytest.mark.parametrize("edge", ["min", "max"])
@pytest.mark.parametrize("offset", [0.0005, -0.0005], ids=["past", "inside"])
def test_mirror_ratio_at_its_band_edges(tmp_path, row, edge, offset):
    bench, group = ROWS[row]["figure"].split(".")
    group = group.removesuffix("_ratio").upper()
    cell = MIRRORS[bench][0]
    limit = ROWS[row][edge]
    scale = limit + offset if edge == "max" else limit - offset
    figures = run_bench(bench, mirror_standin(cell, 10e-6, {group: scale}), tmp_path)
    value = figures[f"{group.lower()}_ratio"]
    assert value == pytest.approx(scale, rel=1e-5)
    outside = value > ROWS[row]["max"] or value < ROWS[row]["min"]
    assert outside == (offset > 0)


@pytest.mark.parametrize("bench", list(MIRRORS))
@pytest.mark.parametrize("target", [0.1205, 0.1195], ids=["past", "inside"])
def test_mirror_two_i_over_gm_at_its_limit(tmp_path, bench, target):
    cell, unit_current, _ = MIRRORS[bench]
    figures = run_bench(bench, mirror_standin(cell, width_for_overdrive(unit_current, target)), tmp_path)
    assert figures["two_i_over_gm_mv"] == pytest.approx(target * 1000, rel=1e-4)
    assert (figures["two_i_over_gm_mv"] > ROWS[f"{bench}_two_i_over_gm"]["max"]) == (target > 0.12)


def without(cell, device):
    return "\n".join(line for line in cell.splitlines() if not line.startswith(device + " "))


def test_mirror_with_an_open_group_fails_its_row(tmp_path):
    cell = without(mirror_standin("pmos_mirror_core", 10e-6), "MM2")
    figures = run_bench("mirror_core", cell, tmp_path)
    assert figures["m2_ratio"] < ROWS["mirror_core_m2_ratio"]["min"]


# The output group that each bench sweeps for its compliance, and the group's current at nominal
SWEPT = {"mirror_core": ("M3", 1), "mirror_fanout": ("TAP1", 2), "mirror_2row": ("B", 2)}


def master_overdrive(cell, unit_current, width, lam, length=1e-6):
    """Overdrive of the diode-connected master of the level-1 stand-in, VSD = VSG = 0.4 V + overdrive."""
    low, high = 0.0, 1.0
    for _ in range(100):
        middle = (low + high) / 2
        if KP / 2 * width / length * middle**2 * (1 + lam * (0.4 + middle)) < unit_current:
            low = middle
        else:
            high = middle
    return middle


def compliance_by_hand(overdrive_volts, lam, dip=None):
    """Highest source-drain voltage at which the level-1 output falls to 99 % of its current at VSD = VSG, with dip
    (share, centre, width) a Gaussian notch taken out of the output current."""
    vsg = 0.4 + overdrive_volts

    def current(vsd):
        channel = overdrive_volts**2 if vsd >= overdrive_volts else 2 * overdrive_volts * vsd - vsd**2
        value = channel * (1 + lam * vsd)
        if dip:
            share, centre, width = dip
            value -= share * overdrive_volts**2 * (1 + lam * vsg) * math.exp(-(((vsd - centre) / width) ** 2))
        return value

    reference = current(vsg)
    vsd = vsg
    while current(vsd) >= 0.99 * reference:
        vsd -= 1e-5
    return solve(lambda v: current(v) / reference, 0.99, vsd, vsd + 1e-5)


@pytest.mark.parametrize("bench", list(MIRRORS))
@pytest.mark.parametrize("lam", [0.0, 0.3], ids=["triode", "saturation"])
def test_mirror_compliance_by_hand(tmp_path, bench, lam):
    # Without channel-length modulation the output falls to 99 % in triode at 0.9 times the overdrive. At
    # lambda = 0.3 /V it falls under 99 % while still saturated, as the kit's units do.
    cell, unit_current, _ = MIRRORS[bench]
    figures = run_bench(bench, mirror_standin(cell, 10e-6, lam=lam), tmp_path)
    hand = compliance_by_hand(master_overdrive(cell, unit_current, 10e-6, lam), lam)
    assert figures["compliance_mv"] == pytest.approx(hand * 1000, abs=0.2)
    if lam == 0:
        assert hand == pytest.approx(0.9 * overdrive(unit_current, 10e-6), rel=1e-4)
    else:
        assert hand > overdrive(unit_current, 10e-6)


@pytest.mark.parametrize("target", [0.2005, 0.1995], ids=["past", "inside"])
def test_fanout_compliance_at_its_bound(tmp_path, target):
    width = width_for_overdrive(17.5e-6, target / 0.9)
    figures = run_bench("mirror_fanout", mirror_standin("pmos_mirror_fanout", width), tmp_path)
    assert figures["compliance_mv"] == pytest.approx(target * 1000, abs=0.2)
    assert (figures["compliance_mv"] > ROWS["mirror_fanout_compliance"]["max"]) == (target > 0.2)


@pytest.mark.parametrize("bench", list(MIRRORS))
@pytest.mark.parametrize("centre", [0.35, 0.04], ids=["notch_above", "notch_below"])
def test_mirror_compliance_takes_the_highest_crossing(tmp_path, bench, centre):
    # A 3 % notch in the swept output's current. Above the triode crossing the figure must be the notch's upper
    # edge; below it the notch changes nothing.
    cell, unit_current, _ = MIRRORS[bench]
    group, count = SWEPT[bench]
    depth = 0.03 * count * unit_current
    notch = f"Bnotch VDD D_{group} I = {-depth!r} * exp(-pwr((V(VDD) - V(D_{group}) - {centre!r}) / 0.01, 2))"
    figures = run_bench(bench, mirror_standin(cell, 10e-6, extra=[notch]), tmp_path)
    drive = master_overdrive(cell, unit_current, 10e-6, 0.0)
    hand = compliance_by_hand(drive, 0.0, dip=(0.03, centre, 0.01))
    assert figures["compliance_mv"] == pytest.approx(hand * 1000, abs=0.2)
    if centre > drive:
        assert hand == pytest.approx(centre + 0.01 * math.sqrt(math.log(3)), rel=1e-4)
    else:
        assert hand == pytest.approx(0.9 * drive, rel=1e-4)


@pytest.mark.parametrize("bench", list(MIRRORS))
def test_mirror_compliance_of_an_open_output_fails(tmp_path, bench):
    cell, _, _ = MIRRORS[bench]
    group, _ = SWEPT[bench]
    with pytest.raises(BenchError, match="has no 99 % crossing"):
        run_bench(bench, without(mirror_standin(cell, 10e-6), f"M{group}"), tmp_path)


@pytest.mark.parametrize("bench", list(MIRRORS))
def test_mirror_compliance_of_an_ideal_source_fails(tmp_path, bench):
    # The current never falls to 99 %, down to the sweep's last point
    cell, unit_current, _ = MIRRORS[bench]
    group, count = SWEPT[bench]
    source = f"I{group} VDD D_{group} {count * unit_current!r}"
    with pytest.raises(BenchError, match="has no 99 % crossing"):
        run_bench(bench, without(mirror_standin(cell, 10e-6, extra=[source]), f"M{group}"), tmp_path)


def test_fanout_compliance_against_one_unit_on_the_kit(tmp_path):
    # The bench on the schematic at tt against one unit of the same size swept on its own, op by op
    from farbias.cells import by_name

    cell = by_name("pmos_mirror_fanout")
    figures = run_bench("mirror_fanout", kit_cell(cell.name, "tt", tmp_path), tmp_path)
    _, compliance = unit_compliance(tmp_path, "tt", cell.w_um, cell.l_um, cell.fingers, 17.5e-6)
    assert figures["compliance_mv"] == pytest.approx(compliance * 1000, rel=0.01)
    assert 250 < figures["compliance_mv"] < 400


# Fan-out units at 17.5 uA against the stage taps' 0.2 V, at the primitives' MOS corners and 27 C: today's unit, one
# within the fan-out's layout rules (fingers at most 10 um, L at least 2 um) at eight times its gate area, the
# smallest within those rules that meets, and the smallest found with L free. W and L in um, figures in mV.
UNIT_STUDY = {
    "today_80_1": ((80, 1, 4), {"tt": 331.6, "ss": 369.1, "ff": 292.8}),
    "rules_320_2": ((320, 2, 32), {"tt": 236.7, "ss": 267.4, "ff": 205.5}),
    "rules_920_2": ((920, 2, 92), {"tt": 174.8, "ss": 199.0, "ff": 152.7}),
    "short_1260_0p7": ((1260, 0.7, 126), {"tt": 173.6, "ss": 199.5, "ff": 150.5}),
}


@pytest.mark.parametrize("unit", list(UNIT_STUDY))
def test_fanout_unit_study(tmp_path, unit):
    (width, length, fingers), recorded = UNIT_STUDY[unit]
    found = {process: unit_compliance(tmp_path, process, width, length, fingers, 17.5e-6)[1] * 1000 for process in recorded}
    for process, value in recorded.items():
        assert found[process] == pytest.approx(value, abs=0.1), process
    meets = max(found.values()) <= ROWS["mirror_fanout_compliance"]["max"]
    assert meets == unit.startswith(("rules_920", "short"))


def test_unit_compliance_of_a_missing_device_fails(tmp_path):
    with pytest.raises(BenchError, match="ngspice failed on diode_tt"):
        unit_compliance(tmp_path, "tt", 80, 1, 4, 17.5e-6, device="nokit_pmos")


# Supply wiring of the extracted mirrors (build/kpex, from make extract)
KPEX = ROOT / "build" / "kpex"


def built_extraction(cell):
    """klayout-pex's netlist of the cell from make extract, which sign-off simulates."""
    path = KPEX / f"{cell}.spice"
    if not path.is_file():
        raise BenchError(f"{path} is missing: make extract CELLS={cell}")
    return path


def working_fingers(netlist):
    """Drain, gate and source node of every finger outside the dummies, by the port of its drain."""
    fingers = {}
    for device in netlist.devices:
        drain, gate, source = device.nodes[:3]
        if source.split(".")[0] != "VDD":
            drain, source = source, drain
        port = drain.split(".")[0]
        if port != "VDD":
            fingers.setdefault(port, []).append((drain, gate, source))
    return fingers


def wiring_drops(netlist, port, currents):
    """Drop from the port to every node of its net, with currents (node: A) taken out at the nodes."""
    import numpy as np

    from farbias.extraction import OPEN_OHM, resistive_groups

    group = resistive_groups(netlist)
    nodes = sorted(node for node in group if group[node] == group[port] and node != port)
    index = {node: i for i, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, ohm in netlist.resistors:
        if group[a] != group[port] or a == b or ohm >= OPEN_OHM:
            continue
        for x, y in ((a, b), (b, a)):
            if x in index:
                conductance[index[x], index[x]] += 1 / ohm
                if y in index:
                    conductance[index[x], index[y]] -= 1 / ohm
    drawn = np.zeros(len(nodes))
    for node, amps in currents.items():
        drawn[index[node]] += amps
    solved = np.linalg.solve(conductance, drawn)
    return {node: solved[index[node]] for node in nodes}


# Cell, master port, unit current, fingers a unit; then, in ohm, the master's own source resistance, the resistance that
# the bench sees when every finger's current moves with the master's, and the master's drain and gate resistance with
# its fingers in parallel
EXTRACTED_SUPPLY = {
    "pmos_mirror_fanout": ("D_OUT", 17.5e-6, 4, 7.25, 73.5, 20.6, 62.1),
    "pmos_mirror_core": ("D_M1", 5e-6, 4, 7.37, 16.7, 11.6, 27.7),
    "pmos_mirror_2row": ("D_REF", 5e-6, 2, 4.44, 16.4, 9.0, 29.3),
}


@pytest.mark.parametrize("cell", list(EXTRACTED_SUPPLY))
def test_extracted_supply_wiring(cell):
    from farbias.extraction import read

    master, unit_current, per_unit, own_ohm, shared_ohm, drain_ohm, gate_ohm = EXTRACTED_SUPPLY[cell]
    netlist = read(KPEX / f"{cell}.spice", cell)
    fingers = working_fingers(netlist)
    finger_current = unit_current / per_unit
    master_current = len(fingers[master]) * finger_current

    def mean_drop(drops, port):
        return sum(drops[source] for _, _, source in fingers[port]) / len(fingers[port])

    def drawn(ports):
        # Two fingers share each source diffusion
        currents = {}
        for port in ports:
            for _, _, source in fingers[port]:
                currents[source] = currents.get(source, 0.0) + finger_current
        return currents

    alone = wiring_drops(netlist, "VDD", drawn([master]))
    every = wiring_drops(netlist, "VDD", drawn(fingers))
    assert mean_drop(alone, master) / master_current == pytest.approx(own_ohm, rel=0.02)
    assert mean_drop(every, master) / master_current == pytest.approx(shared_ohm, rel=0.02)

    def parallel_ohm(port, terminal):
        nodes = [finger[terminal] for finger in fingers[master]]
        drops = wiring_drops(netlist, port, {node: 1.0 / len(nodes) for node in nodes})
        return sum(drops[node] for node in nodes) / len(nodes)

    assert parallel_ohm(master, 0) == pytest.approx(drain_ohm, rel=0.02)
    assert parallel_ohm("G", 1) == pytest.approx(gate_ohm, rel=0.02)

    # Every group's sources sit within 25 uV of the master's, a few 1e-4 on a ratio at g_m/I_D of 19 per volt
    for port in fingers:
        assert abs(mean_drop(every, port) - mean_drop(every, master)) < 25e-6, port


def shorted(netlist_text, net=None):
    """The extracted netlist with every resistor of the net, or every resistor, at 1 mohm."""
    lines = []
    for line in netlist_text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Rr" and net in (None, fields[1].split(".")[0]):
            fields[3] = "1e-3"
            line = " ".join(fields)
        lines.append(line)
    return "\n".join(lines)


def body_factor(folder, process="tt"):
    """Gate shift of the diode-connected fan-out unit at 17.5 uA over a 1 mV rise of its bulk, about gmb/gm."""
    from bench_running import run_ngspice

    deck = Path(folder) / "body.sp"
    deck.write_text("\n".join([
        "* Fan-out unit, bulk raised by 1 mV",
        *kit_models(folder, process),
        "Vdd vdd 0 1.2",
        "Vb b 0 1.2",
        "Id g 0 17.5u",
        "Xm g g vdd b sg13_lv_pmos w=80u l=1u ng=4",
        ".control", "op", "let low = v(g)", "alter vb dc = 1.201", "op",
        "let factor = (op1.low - v(g)) / 1m", "print factor", ".endc", ".end", "",
    ]))
    return float(re.search(r"^factor = ([-+0-9.eE]+)$", run_ngspice(deck), re.MULTILINE).group(1))


def test_fanout_extracted_rise_is_the_shared_supply(tmp_path):
    # The bench moves the master current by 1 %, so every output moves with it and the shared supply wiring drops
    # 73.5 ohm more at the master for each amp of its current. The bulk stays on the port, so the gate follows the
    # source by 1 + gmb/gm. Short that net and the extracted figure falls back to the schematic's.
    source = built_extraction("pmos_mirror_fanout")
    supply_path = tmp_path / "supply_shorted.spice"
    supply_path.write_text(shorted(source.read_text(), "VDD"))
    wiring_path = tmp_path / "wiring_shorted.spice"
    wiring_path.write_text(shorted(source.read_text()))

    def run(include):
        cells = "\n".join([*kit_models(tmp_path, "tt"), ".options klu", f".include {include}"])
        return run_bench("mirror_fanout", cells, tmp_path)

    extracted, supply_shorted, wiring_shorted = run(source), run(supply_path), run(wiring_path)
    schematic = run_bench("mirror_fanout", kit_cell("pmos_mirror_fanout", "tt", tmp_path), tmp_path)
    rise = extracted["two_i_over_gm_mv"] - supply_shorted["two_i_over_gm_mv"]
    body = body_factor(tmp_path)
    assert 0.1 < body < 0.3
    assert rise == pytest.approx(2 * 17.5e-6 * 73.5 * (1 + body) * 1000, abs=0.2)
    assert supply_shorted["two_i_over_gm_mv"] == pytest.approx(schematic["two_i_over_gm_mv"], abs=0.15)

    # One device a finger, as klayout-pex writes them, reads as the schematic's ng = 4 devices
    assert wiring_shorted["two_i_over_gm_mv"] == pytest.approx(schematic["two_i_over_gm_mv"], abs=0.05)
    for group in ("det", "rep", "tap1", "tap2", "tap3"):
        assert extracted[f"{group}_ratio"] == pytest.approx(schematic[f"{group}_ratio"], abs=5e-4)


@pytest.mark.parametrize("bench", list(MIRRORS) + list(PAIRS))
def test_missing_mos_cell_fails(tmp_path, bench):
    with pytest.raises(BenchError, match="unknown subckt"):
        run_bench(bench, "", tmp_path)


@pytest.mark.parametrize("bench", list(PAIRS))
@pytest.mark.parametrize("shift", [0.3e-3, -0.3e-3], ids=["b_high", "b_low"])
def test_pair_offset_is_the_threshold_difference(tmp_path, bench, shift):
    # Equal currents need V_GA - V_TA = V_GB - V_TB, so the offset is V_TA - V_TB, for either polarity
    cell, device, _ = PAIRS[bench]
    figures = run_bench(bench, pair_standin(cell, device, b_shift=shift), tmp_path)
    assert figures["offset_mv"] == pytest.approx(-shift * 1000, rel=1e-4)


@pytest.mark.parametrize("bench", list(PAIRS))
@pytest.mark.parametrize("scale", [1.02, 0.98])
def test_pair_offset_from_the_current_factor(tmp_path, bench, scale):
    # Half B with kp scaled: each half carries I/2, so the gates differ by the two overdrives
    cell, device, tail = PAIRS[bench]
    figures = run_bench(bench, pair_standin(cell, device, b_scale=scale), tmp_path)
    width = 16e-6
    difference = overdrive(tail / 2, width) - overdrive(tail / 2, width * scale)
    polarity = 1 if device == "nmos" else -1
    assert figures["offset_mv"] == pytest.approx(polarity * difference * 1000, rel=1e-3)


@pytest.mark.parametrize("bench", list(PAIRS))
def test_pair_transconductance_by_hand(tmp_path, bench):
    cell, device, tail = PAIRS[bench]
    figures = run_bench(bench, pair_standin(cell, device), tmp_path)
    assert figures["gm_over_id"] == pytest.approx(2 / overdrive(tail / 2, 16e-6), rel=1e-3)


@pytest.mark.parametrize("bench", list(PAIRS))
@pytest.mark.parametrize("sign", [1, -1], ids=["positive", "negative"])
@pytest.mark.parametrize("margin", [0.005e-3, -0.005e-3], ids=["past", "inside"])
def test_pair_offset_at_its_limits(tmp_path, bench, sign, margin):
    cell, device, _ = PAIRS[bench]
    row = ROWS[f"{bench}_offset"]
    shift = -sign * (row["max"] / 1000 + margin)
    figures = run_bench(bench, pair_standin(cell, device, b_shift=shift), tmp_path)
    value = figures["offset_mv"]
    assert value == pytest.approx(-shift * 1000, rel=1e-4)
    assert (value > row["max"] or value < row["min"]) == (margin > 0)


@pytest.mark.parametrize("bench", list(PAIRS))
def test_pair_with_an_open_half_fails(tmp_path, bench):
    # All the tail current flows in half A whatever the input, so the search cannot settle
    cell, device, _ = PAIRS[bench]
    lines = pair_standin(cell, device).splitlines()
    with pytest.raises(BenchError, match="did not settle"):
        run_bench(bench, "\n".join(line for line in lines if not line.startswith("MB")), tmp_path)


@pytest.mark.parametrize("bench", list(PAIRS))
@pytest.mark.parametrize("shift", [0.15, -0.15], ids=["b_high", "b_low"])
def test_pair_offset_from_a_fully_steered_start(tmp_path, bench, shift):
    # 150 mV of threshold difference puts the whole tail in one half at zero input, so the first slope is nearly
    # zero. A search of six steps on that slope came back with no value.
    cell, device, _ = PAIRS[bench]
    figures = run_bench(bench, pair_standin(cell, device, b_shift=shift), tmp_path)
    assert figures["offset_mv"] == pytest.approx(-shift * 1000, rel=1e-5)


@pytest.mark.parametrize("bench", list(PAIRS))
@pytest.mark.parametrize("sign", [1, -1], ids=["positive", "negative"])
def test_pair_offset_just_inside_the_bracket(tmp_path, bench, sign):
    cell, device, _ = PAIRS[bench]
    figures = run_bench(bench, pair_standin(cell, device, b_shift=-sign * 0.295), tmp_path)
    assert figures["offset_mv"] == pytest.approx(sign * 295, rel=1e-5)


@pytest.mark.parametrize("bench", list(PAIRS))
@pytest.mark.parametrize("sign", [1, -1], ids=["positive", "negative"])
def test_pair_offset_past_the_bracket_fails(tmp_path, bench, sign):
    cell, device, _ = PAIRS[bench]
    with pytest.raises(BenchError, match="did not settle"):
        run_bench(bench, pair_standin(cell, device, b_shift=-sign * 0.305), tmp_path)


def test_deck_edit_must_find_its_text(tmp_path):
    cell, device, _ = PAIRS["pair_ota1"]
    with pytest.raises(BenchError, match="exactly once"):
        run_bench("pair_ota1", pair_standin(cell, device), tmp_path, edits=[("let input = 7\n", "")])


# The pairs on the kit's models, at every process corner
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
STOP_MV = 2e-4


@pytest.mark.parametrize("bench", list(PAIRS))
@pytest.mark.parametrize("process", PROCESSES)
@pytest.mark.parametrize("seed", [None, 3], ids=["nominal", "sample3"])
def test_pair_search_settles_on_the_kit(tmp_path, bench, process, seed):
    cell = PAIRS[bench][0]
    figures = run_bench(bench, kit_cell(cell, process, tmp_path, seed), tmp_path)
    if seed is None:
        assert abs(figures["offset_mv"]) < STOP_MV
    else:
        assert 0.1 < abs(figures["offset_mv"]) < 10
    assert 12 < figures["gm_over_id"] < 26


@pytest.mark.parametrize("bench", list(PAIRS))
@pytest.mark.parametrize("start", [0.25, -0.25], ids=["above", "below"])
def test_pair_search_from_a_far_start_on_the_kit(tmp_path, bench, start):
    # The search starts with one half carrying the whole tail and must end where a start at zero ends
    cell = PAIRS[bench][0]
    header = kit_cell(cell, "sf", tmp_path, seed=3)
    near = run_bench(bench, header, tmp_path)
    far = run_bench(bench, header, tmp_path, edits=[("let input = 0\n", f"let input = {start}\n")])
    assert far["offset_mv"] == pytest.approx(near["offset_mv"], abs=STOP_MV)
    assert far["gm_over_id"] == pytest.approx(near["gm_over_id"], rel=1e-4)


@pytest.mark.parametrize("seed", [7, 39, 42, 50])
def test_pair_search_settles_on_the_extracted_pair(tmp_path, seed):
    # Samples of the sf corner in which the former search (six chord steps, 1 nV stop), on KLU as sign-off runs it,
    # ended on a step of 1.1 to 2.3 nV and gave no value
    header = kit_cell("pair_ota1_nmos", "sf", tmp_path, seed, netlist=built_extraction("pair_ota1_nmos"), options=["klu"])
    figures = run_bench("pair_ota1", header, tmp_path)
    assert 0.5 < abs(figures["offset_mv"]) < 5


@pytest.mark.parametrize("bench", list(PAIRS))
def test_pair_offset_against_a_dc_sweep(tmp_path, bench):
    # Second calculation in the same run, so on the same mismatch sample: the zero crossing of the current
    # difference over a sweep of the input in 10 uV steps
    cell = PAIRS[bench][0]
    sweep = "\n".join([
        "dc vdm -10m 10m 10u",
        "let difference = i(vdb) - i(vda)",
        "meas dc crossing when difference = 0",
        "let sweep_offset_mv = crossing * 1000",
        "print sweep_offset_mv",
        ".endc",
    ])
    figures = run_bench(bench, kit_cell(cell, "tt", tmp_path, seed=3), tmp_path, edits=[(".endc", sweep)])
    assert abs(figures["sweep_offset_mv"]) > 0.1
    assert figures["offset_mv"] == pytest.approx(figures["sweep_offset_mv"], abs=STOP_MV)


# Trim ladders on ideal stand-ins: R_T at a code is the base plus every segment, each segment in parallel with its
# path when its bit is 0 and with the switch's off resistance when its bit is 1
TRIMS = {"trim5": (5, 40), "trim4": (4, 20), "trim3": (3, 10)}
TRIM_UNIT = 900.0
SWITCH_OFF = 1e12
BYPASS = 1e-3
HALF_VDD = 0.6


def parallel(*resistors):
    return 1 / sum(1 / r for r in resistors)


def binary_paths(bits, share, odd_bit=None, odd_share=None):
    """Shorting path of every bit at share of its segment, one bit at odd_share."""
    shares = [odd_share if k == odd_bit else share for k in range(bits)]
    return [2**k * part * TRIM_UNIT for k, part in enumerate(shares)]


def trim_resistances(bits, base, paths, shorts=None, extra=None):
    shorts = shorts or {}
    values = []
    for code in range(2**bits):
        total = base * TRIM_UNIT + (extra(code) if extra else 0.0)
        for k in range(bits):
            switch = SWITCH_OFF if code >> k & 1 else paths[k]
            total += parallel(2**k * TRIM_UNIT, switch, *([shorts[k]] if k in shorts else []))
        values.append(total)
    return values


def trim_figures(bits, base, resistances):
    """Every figure of the bench, from R_T at each code."""
    last = 2**bits - 1
    mid = resistances[2 ** (bits - 1)]
    unit = resistances[last] / (base + last)
    steps = [(resistances[code + 1] - resistances[code]) / mid * 100 for code in range(last)]
    shares = [(1 - (resistances[last] - resistances[last - 2**k]) / (2**k * unit)) * 100 for k in range(bits)]
    figures = {f"x{k}_pct": share for k, share in enumerate(shares)}
    figures.update(
        range_down_pct=(mid - resistances[0]) / mid * 100,
        range_up_pct=(resistances[last] - mid) / mid * 100,
        step_max_pct=max(steps),
        step_min_pct=min(steps),
        x_max_pct=max(shares),
        mid_kohm=mid / 1000,
        unit_ohm=unit,
    )
    return figures


def assert_figures(figures, expected):
    assert figures.keys() == expected.keys()
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5, abs=1e-6), name


@pytest.mark.parametrize("bench", list(TRIMS))
def test_trim_binary_paths_by_hand(tmp_path, bench):
    # Every path at p of its segment leaves x = p/(1 + p) of it, so R_T = (base + code + (last - code) x) u
    bits, base = TRIMS[bench]
    share = 0.02
    figures = run_bench(bench, trim_standin(bits, base, TRIM_UNIT, binary_paths(bits, share)), tmp_path)

    x = share / (1 + share)
    last, centre = 2**bits - 1, 2 ** (bits - 1)
    mid = (base + centre + (last - centre) * x) * TRIM_UNIT
    step = (1 - x) * TRIM_UNIT / mid * 100
    expected = {f"x{k}_pct": x * 100 for k in range(bits)}
    expected.update(
        range_down_pct=centre * step,
        range_up_pct=(last - centre) * step,
        step_max_pct=step,
        step_min_pct=step,
        x_max_pct=x * 100,
        mid_kohm=mid / 1000,
        unit_ohm=TRIM_UNIT,
    )
    assert_figures(figures, expected)


def solve(function, target, low, high):
    """Bisection for function(p) = target, with the target between the values at the two ends."""
    below = function(low) < target
    for _ in range(80):
        middle = (low + high) / 2
        if (function(middle) < target) == below:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# The path plan that moves each row's figure: every path together for the ranges and x, the LSB path alone to
# lengthen the steps that carry past it, the MSB path alone to shorten the step from code 15 to 16
TRIM5_PLANS = {
    "range_down": ("range_down_pct", 0.02, lambda p: binary_paths(5, p)),
    "range_up": ("range_up_pct", 0.02, lambda p: binary_paths(5, p)),
    "step_max": ("step_max_pct", 0.002, lambda p: binary_paths(5, 0.001, 0, p)),
    "step_min": ("step_min_pct", 0.002, lambda p: binary_paths(5, 0.001, 4, p)),
    "x": ("x_max_pct", 0.002, lambda p: binary_paths(5, p)),
}


@pytest.mark.parametrize("row", list(TRIM5_PLANS))
@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_trim5_at_its_limits(tmp_path, row, past):
    figure, margin, plan = TRIM5_PLANS[row]
    limits = ROWS[f"trim5_{row}"]
    edge = "max" if "max" in limits else "min"
    target = limits[edge] + (margin if past == (edge == "max") else -margin)

    def hand(share):
        return trim_figures(5, 40, trim_resistances(5, 40, plan(share)))[figure]

    paths = plan(solve(hand, target, 1e-4, 0.3))
    figures = run_bench("trim5", trim_standin(5, 40, TRIM_UNIT, paths), tmp_path)
    assert_figures(figures, trim_figures(5, 40, trim_resistances(5, 40, paths)))
    assert figures[figure] == pytest.approx(target, rel=1e-4, abs=1e-5)
    outside = figures[figure] > limits[edge] if edge == "max" else figures[figure] < limits[edge]
    assert outside == past


@pytest.mark.parametrize("bench", list(TRIMS))
@pytest.mark.parametrize("odd", ["lsb", "msb"])
def test_trim_largest_path_at_either_end(tmp_path, bench, odd):
    bits, base = TRIMS[bench]
    odd_bit = 0 if odd == "lsb" else bits - 1
    paths = binary_paths(bits, 0.01, odd_bit, 0.03)
    figures = run_bench(bench, trim_standin(bits, base, TRIM_UNIT, paths), tmp_path)
    assert_figures(figures, trim_figures(bits, base, trim_resistances(bits, base, paths)))
    assert figures["x_max_pct"] == pytest.approx(0.03 / 1.03 * 100, rel=1e-5)
    assert figures["x_max_pct"] == figures[f"x{odd_bit}_pct"]


def region_element(bits, base, region, sense):
    """Stand-in lines and hand R_T change of an element that acts only in the lowest two codes ("early") or the
    highest two ("late"), where bits 1 and up are all 0 or all 1. "raise" adds half a unit in series with the base
    and "lower" takes half a unit off it with a shunt, so the one step into or out of the region moves."""
    gates_high = region == "early"
    upper = range(1, bits)
    lines = [
        f".model on_high sw vt={HALF_VDD!r} vh=0 ron={BYPASS!r} roff={SWITCH_OFF!r}",
        f".model on_low sw vt={-HALF_VDD!r} vh=0 ron={BYPASS!r} roff={SWITCH_OFF!r}",
    ]

    def switch(name, a, b, k, when_high):
        # A switch on a low gate takes its control from VSS minus the gate
        control = f"G{k} VSS on_high" if when_high else f"VSS G{k} on_low"
        return f"{name} {a} {b} {control}"

    def outside(code, k):
        return bool(code >> k & 1) == gates_high

    if sense == "raise":
        # In series with the base, bypassed by any switch whose bit lies outside the region
        step = TRIM_UNIT / 2
        lines.append(f"RE B TOP {step!r}")
        lines += [switch(f"SE{k}", "B", "TOP", k, not gates_high) for k in upper]

        def extra(code):
            return parallel(step, *(BYPASS if outside(code, k) else SWITCH_OFF for k in upper))

        return lines, "B", extra

    # Across the base through a chain of switches that all conduct only in the region
    shunt = base * (base - 0.5) / 0.5 * TRIM_UNIT
    nodes = [f"J{bits}"] + [f"C{k}" for k in upper]
    lines += [switch(f"SE{k}", nodes[k - 1], nodes[k], k, gates_high) for k in upper]
    lines.append(f"RE {nodes[-1]} TOP {shunt!r}")

    def extra(code):
        chain = sum(SWITCH_OFF if outside(code, k) else BYPASS for k in upper)
        return parallel(base * TRIM_UNIT, shunt + chain) - base * TRIM_UNIT

    return lines, "TOP", extra


# Which step each region element makes the largest or the smallest, and the code it starts from
REGION_CASES = {
    ("early", "lower"): ("step_max_pct", lambda last: 1),
    ("early", "raise"): ("step_min_pct", lambda last: 1),
    ("late", "raise"): ("step_max_pct", lambda last: last - 2),
    ("late", "lower"): ("step_min_pct", lambda last: last - 2),
}


@pytest.mark.parametrize("bench", list(TRIMS))
@pytest.mark.parametrize("region,sense", list(REGION_CASES), ids=["largest_early", "smallest_early", "largest_late", "smallest_late"])
def test_trim_worst_step_early_or_late(tmp_path, bench, region, sense):
    bits, base = TRIMS[bench]
    lines, top, extra = region_element(bits, base, region, sense)
    paths = binary_paths(bits, 0.02)
    figures = run_bench(bench, trim_standin(bits, base, TRIM_UNIT, paths, top=top, extra=lines), tmp_path)
    resistances = trim_resistances(bits, base, paths, extra=extra)
    assert_figures(figures, trim_figures(bits, base, resistances))

    # The moved step stands alone, more than a third of a unit from every other step
    figure, start = REGION_CASES[region, sense]
    last = 2**bits - 1
    steps = [resistances[code + 1] - resistances[code] for code in range(last)]
    worst = max(steps) if figure == "step_max_pct" else min(steps)
    assert steps.index(worst) == start(last)
    others = steps[: start(last)] + steps[start(last) + 1 :]
    assert all(abs(step - worst) > TRIM_UNIT / 3 for step in others)
    assert figures[figure] == pytest.approx(worst / resistances[2 ** (bits - 1)] * 100, rel=1e-5)


@pytest.mark.parametrize("bench", list(TRIMS))
def test_trim_weight_four_shorted_steps_back(tmp_path, bench):
    # The carry into the shorted segment drops the three units below it, so about -3 steps. The step is counted in
    # ohms, because in the 3-bit ladder the short also lowers R_T at the centre code.
    bits, base = TRIMS[bench]
    share = 0.02
    paths = binary_paths(bits, share)
    figures = run_bench(bench, trim_standin(bits, base, TRIM_UNIT, paths, shorts={2: 1e-3}), tmp_path)
    resistances = trim_resistances(bits, base, paths, shorts={2: 1e-3})
    assert_figures(figures, trim_figures(bits, base, resistances))
    step_ohm = figures["step_min_pct"] / 100 * figures["mid_kohm"] * 1000
    assert step_ohm / ((1 - share / (1 + share)) * TRIM_UNIT) == pytest.approx(-3, rel=1e-3)
    assert figures["step_min_pct"] < ROWS[f"{bench}_step_min"]["min"]
    assert figures["x2_pct"] > ROWS[f"{bench}_x"]["max"]


@pytest.mark.parametrize("bench", list(TRIMS))
def test_trim_lsb_shorted_steps_zero(tmp_path, bench):
    # Only a zero step, which the monotonic row lets through; the x row catches it instead
    bits, base = TRIMS[bench]
    paths = binary_paths(bits, 0.02)
    figures = run_bench(bench, trim_standin(bits, base, TRIM_UNIT, paths, shorts={0: 1e-3}), tmp_path)
    assert_figures(figures, trim_figures(bits, base, trim_resistances(bits, base, paths, shorts={0: 1e-3})))
    assert figures["step_min_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["step_min_pct"] >= ROWS[f"{bench}_step_min"]["min"]
    assert figures["x_max_pct"] == figures["x0_pct"] > ROWS[f"{bench}_x"]["max"]


@pytest.mark.parametrize("bench", list(TRIMS))
def test_trim_missing_cell_fails(tmp_path, bench):
    with pytest.raises(BenchError, match="unknown subckt"):
        run_bench(bench, "", tmp_path)


@pytest.mark.parametrize("bench", list(TRIMS))
def test_trim_missing_port_fails(tmp_path, bench):
    bits, base = TRIMS[bench]
    cell = trim_standin(bits, base, TRIM_UNIT, binary_paths(bits, 0.02))
    cell = cell.replace(f" G{bits - 1} VSS\n", " VSS\n", 1)
    with pytest.raises(BenchError, match="Too many parameters for subcircuit"):
        run_bench(bench, cell, tmp_path)


@pytest.mark.parametrize("bench", list(TRIMS))
@pytest.mark.parametrize("solver", ["sparse", "klu"])
def test_trim_open_top_fails(tmp_path, bench, solver):
    # Sparse leaves the open node at 5 uV and KLU at 0 V; the deck must refuse both
    bits, base = TRIMS[bench]
    cell = trim_standin(bits, base, TRIM_UNIT, binary_paths(bits, 0.02), top="OPEN")
    if solver == "klu":
        cell += "\n.options klu"
    with pytest.raises(BenchError, match="TOP left the range"):
        run_bench(bench, cell, tmp_path)


def test_trim_top_above_the_rail_fails(tmp_path):
    cell = trim_standin(5, 40, 100 * TRIM_UNIT, binary_paths(5, 0.02))
    with pytest.raises(BenchError, match="TOP left the range"):
        run_bench("trim5", cell, tmp_path)
