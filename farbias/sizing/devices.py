"""The kit's devices as the sizing code sees them: the rppd unit and the on-resistance table of the nmos switch."""

import csv
import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

from ..kit import kit_root
from . import SizingError

TABLE = Path(__file__).parent.parent / "data" / "nmos_switch.csv"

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
    low, high = TABLE_VS
    # Two points fix the conductance line and say nothing of its bend outside them, so it is not extended
    if not low <= vs <= high:
        raise SizingError(f"source voltage {vs:g} V is outside the switch table ({low:g} to {high:g} V)")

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

    conductance = 1 / at(low) + (1 / at(high) - 1 / at(low)) * (vs - low) / (high - low)
    if conductance <= 0:
        raise SizingError(f"the switch is off at {vs:g} V on its source")
    return 1 / conductance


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
