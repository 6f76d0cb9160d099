import math
import re
import tomllib
from pathlib import Path

import pytest

from bench_running import FIGURE, ROOT, BenchError, kit_models, run_ngspice
from farbias.sizing import SizingError
from farbias.sizing.loop import NMOS, PMOS, core_loop, device, early_v, margin

LIMITS = tomllib.loads((ROOT / "signoff" / "reference_core.limits.toml").read_text())
ROW = next(row for row in LIMITS["spec"] if row["name"] == "core_loop_margin")
DECK = ROOT / "benches" / "reference_core" / "loop.sp"


def run_loop(cell, folder, vdd=1.2, edits=()):
    """The loop deck with the cell after its title line, as sign-off runs it. Each edit (old, new) changes a copy
    of the deck and must find its text exactly once."""
    text = DECK.read_text()
    for old, new in edits:
        if text.count(old) != 1:
            raise BenchError(f"loop: {old!r} is not in the deck exactly once")
        text = text.replace(old, new)
    title, rest = text.split("\n", 1)
    path = Path(folder) / "loop.sp"
    path.write_text("\n".join([title, f".param vdd={vdd}", cell, rest]))
    figures = {}
    for line in run_ngspice(path).splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise BenchError("loop printed no figure")
    return figures


# Stand-in: GATE drives an inverting transconductor into R2 || C2 (the second pole), whose voltage drives AMP
# through a second one. The low side holds 1 kohm and the first pole's capacitor, the other side 1 Mohm alone, so
# that the loop gain is gain / ((1 + s/w1) (1 + s/w2)) whichever side is low.
LOW_OHM, HIGH_OHM = 1e3, 1e6
SECOND_GM, SECOND_OHM = 1e-3, 1e3


def loop_standin(gain, first_hz, second_hz, low="driver", positive=False, bump=None):
    """bump (gain, hertz) adds a path from GATE to AMP through a high-pass at hertz, with that mid-band loop gain."""
    parallel_ohm = LOW_OHM * HIGH_OHM / (LOW_OHM + HIGH_OHM)
    first_f = 1 / (2 * math.pi * parallel_ohm * first_hz)
    amp, gate = (f"{LOW_OHM!r}", f"{HIGH_OHM!r}") if low == "driver" else (f"{HIGH_OHM!r}", f"{LOW_OHM!r}")
    amp_c, gate_c = (first_f, 0) if low == "driver" else (0, first_f)
    drive = gain / (SECOND_GM * SECOND_OHM * parallel_ohm)
    output = "AMP VSS" if positive else "VSS AMP"
    lines = [
        "* Ideal stand-in for reference_core, a two-pole loop",
        ".subckt reference_core VDD VSS IT GATE AMP EQ1",
        f"G2 N2 VSS GATE VSS {SECOND_GM!r}",
        f"R2 N2 VSS {SECOND_OHM!r}",
        f"C2 N2 VSS {1 / (2 * math.pi * SECOND_OHM * second_hz)!r}",
        f"G1 {output} N2 VSS {drive!r}",
        f"RX AMP VSS {amp}",
        f"RY GATE VSS {gate}",
    ]
    lines += [f"CX AMP VSS {amp_c!r}"] if amp_c else []
    lines += [f"CY GATE VSS {gate_c!r}"] if gate_c else []
    if bump:
        bump_gain, bump_hz = bump
        lines += [
            "C3 GATE N3 1e-9",
            f"R3 N3 VSS {1 / (2 * math.pi * 1e-9 * bump_hz)!r}",
            f"G3 AMP VSS N3 VSS {bump_gain / parallel_ohm!r}",
        ]
    return "\n".join(lines + [".ends"])


def two_pole(gain, first_hz, second_hz):
    """Unity-gain frequency and phase margin of gain / ((1 + jf/f1) (1 + jf/f2)), from the quadratic in f^2."""
    a = 1 / (first_hz * second_hz) ** 2
    b = 1 / first_hz**2 + 1 / second_hz**2
    c = 1 - gain**2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossing, 180 - math.degrees(math.atan(crossing / first_hz) + math.atan(crossing / second_hz))


def second_pole_for(gain, first_hz, target_deg):
    low, high = first_hz, 1e4 * gain * first_hz
    for _ in range(200):
        middle = math.sqrt(low * high)
        if two_pole(gain, first_hz, middle)[1] < target_deg:
            low = middle
        else:
            high = middle
    return middle


GAIN, FIRST_HZ = 100.0, 1e3


@pytest.mark.parametrize("low", ["driver", "load"])
@pytest.mark.parametrize("target", [ROW["min"] - 1, ROW["min"] + 1], ids=["past", "inside"])
def test_two_pole_margin_by_hand(tmp_path, low, target):
    second_hz = second_pole_for(GAIN, FIRST_HZ, target)
    figures = run_loop(loop_standin(GAIN, FIRST_HZ, second_hz, low), tmp_path)
    crossing, hand = two_pole(GAIN, FIRST_HZ, second_hz)
    assert hand == pytest.approx(target, abs=1e-6)
    assert figures["phase_margin_deg"] == pytest.approx(hand, abs=0.05)
    assert figures["unity_gain_mhz"] == pytest.approx(crossing / 1e6, rel=1e-3)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.01)
    assert (figures["phase_margin_deg"] < ROW["min"]) == (target < ROW["min"])


# A deck that took one injection alone reads the loop with the other side's impedance in it, and each case catches
# the injection that its low side defeats
SINGLE = {"driver": "let loop = ti", "load": "let loop = tv"}


@pytest.mark.parametrize("low", list(SINGLE))
def test_one_injection_alone_misses(tmp_path, low):
    second_hz = second_pole_for(GAIN, FIRST_HZ, 61)
    bug = "* Deliberate test bug: the loop gain from one injection alone\n" + SINGLE[low]
    edit = ("let loop = (tv * ti - 1) / (tv + ti + 2)", bug)
    cell = loop_standin(GAIN, FIRST_HZ, second_hz, low)
    with pytest.raises(BenchError, match="crosses unity 0 times"):
        run_loop(cell, tmp_path, edits=[edit])
    assert run_loop(cell, tmp_path)["phase_margin_deg"] == pytest.approx(61, abs=0.05)


def test_positive_feedback_gives_no_margin(tmp_path):
    cell = loop_standin(GAIN, FIRST_HZ, 1e5, positive=True)
    with pytest.raises(BenchError, match="not near 0"):
        run_loop(cell, tmp_path)


@pytest.mark.parametrize("gain,first_hz", [(0.5, 1e3), (1e6, 1e4)], ids=["below_unity", "above_unity_to_1ghz"])
def test_no_crossing_gives_no_margin(tmp_path, gain, first_hz):
    with pytest.raises(BenchError, match="crosses unity 0 times"):
        run_loop(loop_standin(gain, first_hz, 1e12), tmp_path)


def test_two_crossings_give_no_margin(tmp_path):
    # Under unity at DC, 50 from 10 kHz up, falling through unity near 5 MHz
    cell = loop_standin(0.5, 1e5, 1e12, bump=(50.0, 1e4))
    with pytest.raises(BenchError, match="crosses unity 2 times"):
        run_loop(cell, tmp_path)


def first_pole_for_start(start_deg, second_hz):
    """First pole that puts the loop's phase at 1 Hz at -start_deg."""
    return 1 / math.tan(math.radians(start_deg - math.degrees(math.atan(1 / second_hz))))


@pytest.mark.parametrize("start", [29.0, 31.0], ids=["inside", "past"])
def test_start_phase_limit(tmp_path, start):
    gain, second_hz = 1e3, 5e3
    first_hz = first_pole_for_start(start, second_hz)
    cell = loop_standin(gain, first_hz, second_hz)
    if start > 30:
        with pytest.raises(BenchError, match="not near 0"):
            run_loop(cell, tmp_path)
        return
    figures = run_loop(cell, tmp_path)
    crossing, hand = two_pole(gain, first_hz, second_hz)
    assert figures["phase_margin_deg"] == pytest.approx(hand, abs=0.05)
    assert figures["unity_gain_mhz"] == pytest.approx(crossing / 1e6, rel=1e-3)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(BenchError, match="unknown subckt"):
        run_loop("", tmp_path)


def test_garbled_cell_fails(tmp_path):
    cell = loop_standin(GAIN, FIRST_HZ, 1e5).replace(f"R2 N2 VSS {SECOND_OHM!r}", "R2 N2 VSS {r2}")
    with pytest.raises(BenchError, match="Undefined parameter"):
        run_loop(cell, tmp_path)


# The real core at tt, 27 C and 1.2 V against the hand estimate
def core_header(folder):
    from farbias.build import schematic
    from farbias.cells import REFERENCE_CORE
    from farbias.circuits.primitives import write
    from farbias.kit import kit_root

    models = kit_root() / "libs.tech" / "ngspice" / "models"
    netlist = Path(folder).resolve() / "reference_core.spice"
    write(schematic(REFERENCE_CORE), netlist)
    lines = kit_models(folder, "tt")
    lines += [f".lib {models / 'cornerRES.lib'} res_typ", f".lib {models / 'cornerHBT.lib'} hbt_typ", f".include {netlist}"]
    return "\n".join(lines)


def test_core_margin_against_the_hand_estimate(tmp_path):
    from farbias.cells import REFERENCE_CORE

    figures = run_loop(core_header(tmp_path), tmp_path)
    hand = core_loop(REFERENCE_CORE)
    print(
        f"loop deck: {figures['phase_margin_deg']:.2f} deg at {figures['unity_gain_mhz']:.3f} MHz, {figures['dc_gain_db']:.2f} dB; "
        f"hand: {hand.phase_margin_deg:.2f} deg at {hand.unity_gain_hz / 1e6:.3f} MHz, {hand.dc_gain_db:.2f} dB"
    )
    assert figures["phase_margin_deg"] == pytest.approx(hand.phase_margin_deg, abs=3)
    assert figures["unity_gain_mhz"] == pytest.approx(hand.unity_gain_hz / 1e6, rel=0.15)
    assert figures["dc_gain_db"] == pytest.approx(hand.dc_gain_db, abs=1.5)


# The hand model's device constants against one unit on the kit's models, at the currents the core runs them at
UNITS = [
    ("pmos", PMOS, 80.0, 4.0, 8, [1e-6, 5.6e-6, 30e-6], 0.03),
    ("pmos", PMOS, 16.0, 4.0, 2, [1.1e-6], 0.05),
    ("nmos", NMOS, 4.0, 1.0, 2, [0.3e-6], 0.2),
    ("nmos", NMOS, 4.0, 4.0, 1, [2.2e-6], 0.2),
]


def kit_unit(folder, kind, w_um, l_um, fingers, currents):
    """g_m, C_gg and C_dg of a diode-connected unit at each current, the overlaps added as the hand model does."""
    name = f"sg13_lv_{kind}"
    supply, ground = ("g", "0") if kind == "pmos" else ("vdd", "g")
    device_line = f"Xm g g vdd vdd {name}" if kind == "pmos" else f"Xm g g 0 0 {name}"
    instance = f"@n.xm.n{name}"
    lines = [f"* One {kind} unit, diode-connected", *kit_models(folder, "tt"), "Vdd vdd 0 1.2", f"Id {supply} {ground} 1u"]
    lines += [f"{device_line} w={w_um}u l={l_um}u ng={fingers}", ".control"]
    for current in currents:
        lines += [
            f"alter id dc = {current!r}",
            "op",
            *[f"let {q} = {instance}[{q}]" for q in ("gm", "cgg", "cdg", "cgsol", "cgdol")],
            'echo "unit $&gm $&cgg $&cgdol $&cgsol $&cdg"',
        ]
    path = Path(folder) / "unit.sp"
    path.write_text("\n".join(lines + [".endc", ".end", ""]))
    rows = re.findall(r"^unit (\S+) (\S+) (\S+) (\S+) (\S+)$", run_ngspice(path), re.MULTILINE)
    if len(rows) != len(currents):
        raise BenchError(f"unit.sp gave {len(rows)} of {len(currents)} points")
    return [(float(gm), float(cgg) + float(gd) + float(gs), float(cdg) + float(gd)) for gm, cgg, gd, gs, cdg in rows]


@pytest.mark.parametrize("kind,constants,w_um,l_um,fingers,currents,cap_tolerance", UNITS, ids=[f"{u[0]}_{u[2]:g}_{u[3]:g}" for u in UNITS])
def test_device_constants_against_the_kit(tmp_path, kind, constants, w_um, l_um, fingers, currents, cap_tolerance):
    for current, (gm, gate_f, trans_f) in zip(currents, kit_unit(tmp_path, kind, w_um, l_um, fingers, currents)):
        hand = device(constants, current, w_um, l_um)
        assert abs(hand.gm / gm - 1) < 0.03, current
        assert abs(hand.gate_f / gate_f - 1) < cap_tolerance, current
        assert abs(hand.trans_f / trans_f - 1) < cap_tolerance, current


# The margin search of the hand model
def test_hand_margin_of_two_poles():
    second_hz = second_pole_for(GAIN, FIRST_HZ, 60.5)

    def loop(hertz):
        return GAIN / ((1 + 1j * hertz / FIRST_HZ) * (1 + 1j * hertz / second_hz))

    dc_gain_db, crossing, phase_margin = margin(loop)
    hand_crossing, hand = two_pole(GAIN, FIRST_HZ, second_hz)
    assert phase_margin == pytest.approx(hand, abs=1e-6)
    assert crossing == pytest.approx(hand_crossing, rel=1e-9)
    assert dc_gain_db == pytest.approx(20 * math.log10(GAIN), abs=1e-4)


@pytest.mark.parametrize(
    "loop,message",
    [
        (lambda f: -GAIN / (1 + 1j * f / FIRST_HZ), "not near 0"),
        (lambda f: 0.5 / (1 + 1j * f / FIRST_HZ), "0 times"),
        (lambda f: 1e7 / (1 + 1j * f / FIRST_HZ), "0 times"),
        (lambda f: (0.5 + 50j * f / 1e4 / (1 + 1j * f / 1e4)) / (1 + 1j * f / 1e5), "2 times"),
    ],
    ids=["positive_feedback", "below_unity", "above_unity", "two_crossings"],
)
def test_hand_margin_refuses(loop, message):
    with pytest.raises(SizingError, match=message):
        margin(loop)


def test_hand_estimate_needs_a_current():
    with pytest.raises(SizingError, match="no current"):
        device(PMOS, 0.0, 80.0, 4.0)


def test_hand_estimate_needs_an_early_voltage_for_the_length():
    assert early_v("nmos", 2.0) > early_v("nmos", 1.0)
    with pytest.raises(SizingError, match="no Early voltage"):
        early_v("nmos", 3.0)
