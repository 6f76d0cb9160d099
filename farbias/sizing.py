"""Switch widths of the trim ladders from hand equations, and the table of switch on-resistance they read.

Usage: python -m farbias.sizing characterise    rewrite the switch table from ngspice runs on the kit
       python -m farbias.sizing report          the sizing code's figures for the ladders in farbias.cells
"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

from .kit import kit_root
from .primitives import FINGER_GRID_UM, TrimLadder

TABLE = Path(__file__).parent / "data" / "nmos_switch.csv"

# rppd in the kit's model: body rsh l/(w + 12 nm), and 35 ohm um over w at each head. The subcircuit
# adds 6 nm to w, and the model card's xw adds 6 nm more.
RPPD_SHEET_OHM = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
RPPD_DELTA_W_UM = 0.012
RPPD_HEAD_OHM_UM = 35.0

# Switch: sg13_lv_nmos at the kit's shortest gate, 1 mV across it, 27 C
SWITCH_L_UM = 0.13
TABLE_VG = (1.08, 1.2)
TABLE_VS = (0.0, 0.15)
TABLE_WIDTHS_UM = (0.3, 0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 10.0)
TABLE_PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# Sizing conditions: the slow NMOS corners, each with its rppd corner, gates at the rail's floor
SIZING_CONDITIONS = (("ss", "wcs", 1.08), ("sf", "bcs", 1.08))
# The process corners of detector_bias at both ends of the rail, where the carry rule and the targets hold
CHECK_CONDITIONS = tuple(
    (process, res, vg)
    for process, res in (("tt", "typ"), ("ss", "wcs"), ("ff", "bcs"), ("sf", "bcs"), ("fs", "wcs"))
    for vg in TABLE_VG
)
# The primitives' sign-off corners, for comparison with the bench
BENCH_CORNERS = {"tt": ("tt", "typ", 1.2), "ss_wcs": ("ss", "wcs", 1.2), "ff_bcs": ("ff", "bcs", 1.2)}
CURRENT_A = 5e-6

# Every shorting path stays at or below X_LIMIT. The LSB switch is drawn for X_DESIGN, higher bits rise
# from there up to X_CEILING, and the contacts and wiring are estimated at WIRING_OHM a path.
X_LIMIT = 0.02
X_DESIGN = 0.016
X_CEILING = 0.019
WIRING_OHM = 1.0
MIN_FINGER_UM = 0.3
SIZING_PASSES = 5
# At the carry into bit k its switch opens at its highest source voltage while every lower one closes
# near ground, so a bit whose path is shorter than the bits below makes that step larger. No carry step
# may exceed the LSB step just above it at any check condition.
CARRY_MARGIN = 0.0


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Targets:
    range_pct: float
    step_pct: float
    x_max: float = X_LIMIT


@dataclass(frozen=True)
class Figures:
    """Hand figures of one ladder at one condition, shares in percent."""

    resistance: tuple
    range_down_pct: float
    range_up_pct: float
    step_max_pct: float
    step_min_pct: float
    x: tuple
    unit_ohm: float

    @property
    def x_max(self):
        return max(self.x)

    def misses(self, targets):
        """Texts of every target this condition misses."""
        found = []
        # Figures at a target exactly hold it, whatever the rounding
        slack = 1e-9
        if self.range_down_pct < targets.range_pct - slack:
            found.append(f"range down {self.range_down_pct:.2f} % is under {targets.range_pct:g} %")
        if self.range_up_pct < targets.range_pct - slack:
            found.append(f"range up {self.range_up_pct:.2f} % is under {targets.range_pct:g} %")
        if self.step_max_pct > targets.step_pct + slack:
            found.append(f"largest step {self.step_max_pct:.3f} % is over {targets.step_pct:g} %")
        if self.step_min_pct <= 0:
            found.append(f"smallest step {self.step_min_pct:.3f} % is not above zero")
        if self.x_max > targets.x_max + slack:
            bit = self.x.index(self.x_max)
            found.append(f"shorting path of bit {bit} is {self.x_max * 100:.2f} % of its segment, over {targets.x_max * 100:g} %")
        return found


def unit_ohm(w_um, l_um, res="typ"):
    if res not in RPPD_SHEET_OHM:
        raise SizingError(f"unknown rppd corner {res!r}, use {', '.join(RPPD_SHEET_OHM)}")
    if w_um <= 0 or l_um <= 0:
        raise SizingError(f"rppd unit {w_um} by {l_um} um has no area")
    return RPPD_SHEET_OHM[res] * l_um / (w_um + RPPD_DELTA_W_UM) + 2 * RPPD_HEAD_OHM_UM / w_um


def read_table(path=TABLE):
    """{(process, vg, vs): [(width, rho)]} from the characterisation table."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no switch table at {path}; run python -m farbias.sizing characterise")
    table = {}
    with open(path) as stream:
        rows = csv.DictReader(line for line in stream if not line.startswith("#"))
        for number, row in enumerate(rows, start=2):
            try:
                key = (row["process"], float(row["vg"]), float(row["vs"]))
                width, rho = float(row["wf_um"]), float(row["rho_ohm_um"])
            except (KeyError, TypeError, ValueError):
                raise SizingError(f"{path}: row {number} is not process, vg, vs, wf_um, rho_ohm_um: {row}") from None
            if not (width > 0 and rho > 0 and math.isfinite(rho)):
                raise SizingError(f"{path}: row {number} holds a width or rho that is not positive: {row}")
            table.setdefault(key, []).append((width, rho))
    if not table:
        raise SizingError(f"{path} holds no rows")
    return {key: sorted(points) for key, points in table.items()}


def rho(table, process, vg, width_um, vs):
    """On-resistance times width in ohm um: log-log in the finger width, conductance linear in the source voltage."""
    def at(vs_point):
        key = (process, vg, vs_point)
        if key not in table:
            raise SizingError(f"the switch table has no {process} at {vg} V on the gate and {vs_point} V on the source")
        points = table[key]
        if not points[0][0] - 1e-9 <= width_um <= points[-1][0] + 1e-9:
            raise SizingError(f"finger width {width_um:g} um is outside the switch table ({points[0][0]:g} to {points[-1][0]:g} um)")
        for (w1, r1), (w2, r2) in zip(points, points[1:]):
            if width_um <= w2 + 1e-9:
                share = math.log(width_um / w1) / math.log(w2 / w1)
                return math.exp(math.log(r1) + share * math.log(r2 / r1))
        return points[-1][1]

    low, high = TABLE_VS
    conductance = 1 / at(low) + (1 / at(high) - 1 / at(low)) * (vs - low) / (high - low)
    if conductance <= 0:
        raise SizingError(f"the switch is off at {vs:g} V on its source")
    return 1 / conductance


def switch_ohm(table, params, bit, process, vg, vs):
    width = params.switch_finger_um[bit]
    return rho(table, process, vg, width, vs) / (params.switch_fingers * width)


def resistance(table, params, code, process, res, vg, current=CURRENT_A, wiring=WIRING_OHM):
    """R_T at one code, with each switch at the source voltage its place in the ladder gives it."""
    u = unit_ohm(params.unit_w_um, params.unit_l_um, res)
    total = 0.0
    for bit in range(params.bits):
        segment = 2**bit * u
        if code >> bit & 1:
            total += segment
        else:
            path = switch_ohm(table, params, bit, process, vg, current * total) + wiring
            total += segment * path / (segment + path)
    return total + params.base * u


def figures_from(resistance_list, base, bits):
    """Range, steps and the x of each bit from R_T over every code, as the bench reads them."""
    count = 2**bits
    if len(resistance_list) != count:
        raise SizingError(f"{len(resistance_list)} resistances for {bits} bits")
    centre, top = resistance_list[count // 2], resistance_list[-1]
    steps = [(b - a) / centre * 100 for a, b in zip(resistance_list, resistance_list[1:])]
    unit = top / (base + count - 1)
    x = tuple(1 - (top - resistance_list[count - 1 - 2**k]) / (2**k * unit) for k in range(bits))
    return Figures(
        resistance=tuple(resistance_list),
        range_down_pct=(centre - resistance_list[0]) / centre * 100,
        range_up_pct=(top - centre) / centre * 100,
        step_max_pct=max(steps),
        step_min_pct=min(steps),
        x=x,
        unit_ohm=unit,
    )


def ideal_figures(base, bits, x):
    """Figures of a ladder with every shorting path x of its segment (the plan's R_T(code) formula)."""
    top = 2**bits - 1
    values = [base + code + (top - code) * x for code in range(2**bits)]
    return figures_from(values, base, bits)


def evaluate(table, params, process, res, vg, current=CURRENT_A, wiring=WIRING_OHM):
    values = [resistance(table, params, code, process, res, vg, current, wiring) for code in range(2**params.bits)]
    return figures_from(values, params.base, params.bits)


def check(table, params, targets, conditions=CHECK_CONDITIONS):
    """The figures at every sizing condition; a set that misses a target is refused."""
    params.check()
    found = {}
    for process, res, vg in conditions:
        figures = evaluate(table, params, process, res, vg)
        misses = figures.misses(targets)
        if misses:
            raise SizingError(f"{params.name} at {process}, rppd {res}, {vg} V: {'; '.join(misses)}")
        found[(process, res, vg)] = figures
    return found


def size_ladder(table, name, base, bits, targets, unit_w_um, unit_l_um, fingers, columns=0):
    """Switch widths on the finger grid: the LSB the narrowest whose path is at most X_DESIGN at the sizing
    conditions, and every higher bit the widest whose carry step stays within the LSB step and whose path
    is at most X_CEILING."""
    params = TrimLadder(
        name=name, base=base, bits=bits, unit_w_um=unit_w_um, unit_l_um=unit_l_um,
        switch_fingers=fingers, switch_finger_um=(MIN_FINGER_UM,) * bits, switch_l_um=SWITCH_L_UM, columns=columns,
    )
    first, last = round(MIN_FINGER_UM / FINGER_GRID_UM), round(TABLE_WIDTHS_UM[-1] / FINGER_GRID_UM)
    grid = [round(step * FINGER_GRID_UM, 2) for step in range(first, last + 1)]

    # The switches above a bit sit in its steps too, so the widths are sized again with the last pass's
    # widths above each bit until they repeat
    previous = [MIN_FINGER_UM] * bits
    for _ in range(SIZING_PASSES):
        widths = []
        for bit in range(bits):
            def trial(width):
                return replace(params, switch_finger_um=tuple(widths + [width] + previous[bit + 1:]))

            # A wider switch has a shorter path and so a larger carry step
            ceiling = X_DESIGN if bit == 0 else X_CEILING
            narrowest = _first(grid, lambda w: all(_worst_x(table, trial(w), bit, *c) <= ceiling for c in SIZING_CONDITIONS))
            if narrowest is None:
                raise SizingError(f"{name}: bit {bit} needs fingers wider than {grid[-1]:g} um for a path of {ceiling * 100:g} %")
            if bit == 0:
                widths.append(grid[narrowest])
                continue
            above = _first(grid[narrowest:], lambda w: any(_carry_excess(table, trial(w), bit, *c) > CARRY_MARGIN for c in CHECK_CONDITIONS))
            if above == 0:
                raise SizingError(f"{name}: every switch width for bit {bit} makes its carry step larger than the LSB step")
            widths.append(grid[-1] if above is None else grid[narrowest + above - 1])
        if widths == previous:
            break
        previous = widths
    else:
        raise SizingError(f"{name}: switch widths still change after {SIZING_PASSES} passes: {widths}")
    params = replace(params, switch_finger_um=tuple(widths))
    check(table, params, targets)
    return params


def _first(values, test):
    """Index of the first value that passes a test which, once passed, passes for every later value."""
    low, high = 0, len(values)
    while low < high:
        middle = (low + high) // 2
        if test(values[middle]):
            high = middle
        else:
            low = middle + 1
    return low if low < len(values) else None


def _carry_excess(table, params, bit, process, res, vg):
    """Carry step into a bit less the LSB step just above it, in units."""
    def at(code):
        return resistance(table, params, code, process, res, vg)

    carry = 2**bit
    u = unit_ohm(params.unit_w_um, params.unit_l_um, res)
    return ((at(carry) - at(carry - 1)) - (at(carry + 1) - at(carry))) / u


def _worst_x(table, params, bit, process, res, vg):
    """x of one bit with every lower segment in the string, where its source sits highest."""
    u = unit_ohm(params.unit_w_um, params.unit_l_um, res)
    segment = 2**bit * u
    source = CURRENT_A * (2**bit - 1) * u
    path = switch_ohm(table, params, bit, process, vg, source) + WIRING_OHM
    return path / (segment + path)


# Characterisation


def _deck(process, widths, models, sources=TABLE_VS):
    lines = [
        f"* sg13_lv_nmos on-resistance, {process}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        ".temp 27",
        ".param wf=1 vg=1.2 vs=0",
        "Vg g 0 {vg}",
        "Vs s 0 {vs}",
        "Vd d s 1m",
        f"Xm d g s 0 sg13_lv_nmos w={{wf*1u}} l={SWITCH_L_UM}u ng=1 m=1",
        ".control",
    ]
    for vg in TABLE_VG:
        for vs in sources:
            for width in widths:
                lines += [
                    f"alterparam wf = {width}",
                    f"alterparam vg = {vg}",
                    f"alterparam vs = {vs}",
                    "reset",
                    "op",
                    f"let rho = -1m / i(vd) * {width}",
                    f'echo "point {process} {vg} {vs} {width} $&rho"',
                ]
    return "\n".join(lines + [".endc", ".end", ""])


POINT = re.compile(r"^point (\w+) ([0-9.]+) ([0-9.]+) ([0-9.]+) ([-+0-9.eE]+)$")


def simulate(process, widths, folder, sources=TABLE_VS):
    """rho at every gate voltage of the table, and the given widths and source voltages, from ngspice on the kit's models."""
    root = kit_root()
    models = root / "libs.tech" / "ngspice" / "models"
    folder = Path(folder)
    osdi = sorted((root / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise SizingError(f"no compiled models under {root / 'libs.tech/ngspice/osdi'}")
    (folder / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi))
    deck = folder / f"switch_{process}.sp"
    deck.write_text(_deck(process, widths, models, sources))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True, timeout=600)
    output = run.stdout + run.stderr
    points = [POINT.match(line.strip()) for line in output.splitlines() if line.startswith("point")]
    expected = len(TABLE_VG) * len(sources) * len(widths)
    if run.returncode or len(points) != expected or not all(points):
        raise SizingError(f"ngspice gave {len(points)} of {expected} switch points for {process}:\n{output[-1500:]}")
    rows = []
    for match in points:
        value = float(match.group(5))
        if not (value > 0 and math.isfinite(value)):
            raise SizingError(f"ngspice gave rho {value} for {match.group(0)}")
        rows.append((match.group(1), float(match.group(2)), float(match.group(3)), float(match.group(4)), value))
    return rows


def characterise(path=TABLE):
    rows = []
    with tempfile.TemporaryDirectory(prefix="farbias-switch-") as folder:
        for process in TABLE_PROCESSES:
            rows += simulate(process, TABLE_WIDTHS_UM, folder)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write("# Generated by python -m farbias.sizing characterise from ngspice runs on the kit's models; do not edit.\n")
        stream.write(f"# sg13_lv_nmos, l = {SWITCH_L_UM} um, one finger, 1 mV from drain to source, 27 C.\n")
        writer = csv.writer(stream)
        writer.writerow(["process", "vg", "vs", "wf_um", "rho_ohm_um"])
        for row in rows:
            writer.writerow([row[0], f"{row[1]:g}", f"{row[2]:g}", f"{row[3]:g}", f"{row[4]:.6g}"])
    return path


def report(ladders):
    table = read_table()
    for params, targets in ladders:
        print(f"{params.name}: base {params.base}, {params.bits} bits, unit {params.unit_w_um:g} by {params.unit_l_um:g} um, "
              f"switch {params.switch_fingers} fingers of {', '.join(f'{w:g}' for w in params.switch_finger_um)} um")
        conditions = [(f"{p} rppd {r} {v} V", (p, r, v)) for p, r, v in SIZING_CONDITIONS]
        conditions += list(BENCH_CORNERS.items())
        for label, (process, res, vg) in conditions:
            figures = evaluate(table, params, process, res, vg)
            x = " ".join(f"{value * 100:.3f}" for value in figures.x)
            print(f"  {label:>20}: down {figures.range_down_pct:.2f} up {figures.range_up_pct:.2f} "
                  f"step {figures.step_min_pct:.3f}..{figures.step_max_pct:.3f} % x {x} % "
                  f"mid {figures.resistance[2**(params.bits - 1)] / 1e3:.3f} kohm unit {figures.unit_ohm:.1f} ohm")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m farbias.sizing")
    parser.add_argument("command", choices=["characterise", "report"])
    args = parser.parse_args(argv)
    if args.command == "characterise":
        print(f"wrote {characterise()}")
    else:
        from .cells import TRIM_LADDERS

        report(TRIM_LADDERS)
    return 0


if __name__ == "__main__":
    sys.exit(main())
