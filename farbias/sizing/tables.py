"""The kit's devices as the reference core's sizing code sees them, in tables written from ngspice runs."""

import csv
import math
import os
import subprocess
import tempfile
from bisect import bisect_left
from dataclasses import dataclass, field
from pathlib import Path

from ..kit import kit_root
from . import SizingError

DATA = Path(__file__).parent.parent / "data"
TEMPERATURES = (-20.0, 27.0, 85.0)
HBT_CORNERS = ("typ", "wcs", "bcs")
RES_CORNERS = ("typ", "wcs", "bcs")
MOS_PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# One npn13G2 unit (Nx = 1), diode-connected, fed with its emitter current
NPN_CURRENTS_UA = (0.03125, 0.0625, 0.125, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0)

# rppd units of the core's width at three lengths, 50 mV across each
RPPD_WIDTH_UM = 1.0
RPPD_LENGTHS_UM = (5.0, 10.0, 20.0)
RPPD_VOLTAGE = 0.05

# MOS of two fingers at each current density (per um of width) and source-bulk voltage, diode-connected
# or with the drain held at each voltage over the source. In the kit's model a device of one finger has the
# DC of two of the same width, to the last digit ngspice prints.
PAIR_DENSITIES = (0.015, 0.03, 0.06, 0.12, 0.24, 0.48, 0.96)
PAIR_SOURCES = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6)
PAIR_DRAINS = (0.05, 0.1, 0.2, 0.35, 0.55, 0.8)
PULL_DOWN_DENSITIES = (0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064, 0.128, 0.256)
PULL_DOWN_SOURCES = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7)
LOAD_DENSITIES = (0.03, 0.06, 0.12, 0.24)
TAIL_DENSITIES = (0.1, 0.2, 0.5, 1.0, 2.5, 6.0)
MOS_GEOMETRIES = {
    # Mirror, and tail bias and load of 10 um fingers
    ("pmos", 4.0, 10.0): ((0.02, 0.05, 0.1, 0.2, 0.5, 1.0), (0.0,), None),
    # Tail bias and load of 8 um fingers, and the loads of 5 and 7.5 um fingers
    ("pmos", 4.0, 8.0): (LOAD_DENSITIES, (0.0,), None),
    ("pmos", 4.0, 7.5): (LOAD_DENSITIES, (0.0,), None),
    ("pmos", 4.0, 5.0): (LOAD_DENSITIES, (0.0,), None),
    # Start-up pull-downs of 2 and 10 um fingers
    ("pmos", 0.5, 2.0): (PULL_DOWN_DENSITIES, PULL_DOWN_SOURCES, None),
    ("pmos", 0.5, 10.0): (PULL_DOWN_DENSITIES, PULL_DOWN_SOURCES, None),
    # OTA1 input pairs of 4/1, 2/1, 2/2 and 1/2 um units
    ("nmos", 1.0, 2.0): (PAIR_DENSITIES, PAIR_SOURCES, PAIR_DRAINS),
    ("nmos", 1.0, 1.0): (PAIR_DENSITIES, PAIR_SOURCES, PAIR_DRAINS),
    ("nmos", 2.0, 1.0): (PAIR_DENSITIES, PAIR_SOURCES, PAIR_DRAINS),
    ("nmos", 2.0, 0.5): (PAIR_DENSITIES, PAIR_SOURCES, PAIR_DRAINS),
    # OTA1 tails of 4/4, 2/4, 1/4 and 1/8 um
    ("nmos", 4.0, 4.0): (TAIL_DENSITIES, (0.0,), None),
    ("nmos", 4.0, 2.0): (TAIL_DENSITIES, (0.0,), None),
    ("nmos", 4.0, 1.0): (TAIL_DENSITIES, (0.0,), None),
    ("nmos", 8.0, 1.0): (TAIL_DENSITIES, (0.0,), None),
    # Bias source: fan-out units of 10 um fingers at L = 2 um, OTA2's first-stage load of 1/5 um and second
    # stages of 6 um fingers at L = 4 and 5 um, its pair unit of 8/1 um in four fingers, and the follower M_n
    # of 10 um fingers
    ("pmos", 2.0, 10.0): ((0.1, 0.15, 0.25, 0.4375, 0.7, 1.2, 1.6), (0.0,), None),
    ("nmos", 5.0, 1.0): (TAIL_DENSITIES, (0.0,), None),
    ("nmos", 4.0, 6.0): (TAIL_DENSITIES, (0.0,), None),
    ("nmos", 5.0, 6.0): (TAIL_DENSITIES, (0.0,), None),
    ("pmos", 1.0, 2.0): ((0.005, 0.01, 0.02, 0.04, 0.08), (0.1, 0.3, 0.5, 0.7, 0.9), (0.1, 0.2, 0.35, 0.5, 0.7)),
    ("nmos", 1.0, 10.0): ((0.3, 0.6, 1.2, 2.4), (0.1, 0.2, 0.3, 0.4), (0.1, 0.15, 0.25, 0.4, 0.6, 0.8)),
}
MOS_FINGERS = 2
DIODE = "diode"

# Drain current of a copy against its drain-source voltage, its gate held by a diode at the density
PMOS_LINE_VOLTAGES = (0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.65, 0.8, 0.95, 1.1, 1.25)
NMOS_LINE_DENSITIES = (0.15, 0.4, 1.0, 2.5, 6.0)
NMOS_LINE_VOLTAGES = (0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8)
LINE_GEOMETRIES = {
    ("pmos", 4.0, 10.0): ((0.03, 0.09, 0.3, 0.9), PMOS_LINE_VOLTAGES),
    # Fan-out unit: 0.4375 uA/um is 17.5 uA in 40 um
    ("pmos", 2.0, 10.0): ((0.2, 0.4375, 0.9), PMOS_LINE_VOLTAGES),
    ("pmos", 4.0, 8.0): ((0.03, 0.09, 0.3), PMOS_LINE_VOLTAGES),
    ("nmos", 4.0, 4.0): (NMOS_LINE_DENSITIES, NMOS_LINE_VOLTAGES),
    ("nmos", 4.0, 2.0): (NMOS_LINE_DENSITIES, NMOS_LINE_VOLTAGES),
    ("nmos", 4.0, 1.0): (NMOS_LINE_DENSITIES, NMOS_LINE_VOLTAGES),
    ("nmos", 8.0, 1.0): (NMOS_LINE_DENSITIES, NMOS_LINE_VOLTAGES),
    # OTA2's second stages, their drains on AMP
    ("nmos", 4.0, 6.0): (NMOS_LINE_DENSITIES, NMOS_LINE_VOLTAGES),
    ("nmos", 5.0, 6.0): (NMOS_LINE_DENSITIES, NMOS_LINE_VOLTAGES),
    # OTA2's first-stage load of 1 um at L = 5 um
    ("nmos", 5.0, 1.0): (NMOS_LINE_DENSITIES, NMOS_LINE_VOLTAGES),
}

# The start-up's long NMOS sink, gate at the rail. Between these lengths its current is interpolated in
# 1/L, within 0.02 % of ngspice at 22.5 um. Gate leakage flows out of the drain: at 100 um and 0.05 V it
# outweighed the channel at ff and 85 C.
SINK_SIZES_UM = tuple((0.15, l_um) for l_um in (10.0, 15.0, 20.0, 25.0, 30.0, 40.0, 50.0, 60.0, 80.0))
SINK_VGS = (1.08, 1.2, 1.32)
SINK_VDS = (0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.75, 0.9, 1.08, 1.2, 1.32)

# Gate-to-channel capacitance (cgs + cgd) of an NMOS capacitor, source and drain joined vsb over the bulk
# The Miller capacitor's candidates, 40 um in four fingers of 10 um: near threshold the capacitance per area
# grows with L and with the fingers (40/25 um holds 2.4 times 10/8 um's per area in ngspice at ss, -20 C,
# 0.19 V on the gate), so
# each candidate has its own rows. The prototype's 10/8 um is kept beside them, for the tests that compare it.
CV_FINGER_UM = 10.0
CV_CAPACITORS_UM = tuple((40.0, l_um) for l_um in (10.0, 15.0, 20.0, 25.0, 30.0))
CV_GEOMETRIES = {
    ("nmos", w_um, l_um): (tuple(round(0.05 * step, 2) for step in range(21)), (0.0, 0.2, 0.4, 0.6))
    for w_um, l_um in CV_CAPACITORS_UM + ((10.0, 8.0),)
}

FILES = {
    "npn": "npn13g2_unit.csv",
    "rppd": "rppd_unit.csv",
    "pmos": "pmos_bias.csv",
    "nmos": "nmos_bias.csv",
    "pmos_line": "pmos_line.csv",
    "nmos_line": "nmos_line.csv",
    "sink": "nmos_sink.csv",
    "cv": "nmos_cv.csv",
}
MOS_COLUMNS = ("device", "l_um", "finger_um", "process", "temp_c", "vsb_v", "drain", "density_ua_um", "vgs_v", "vdsat_v")
LINE_COLUMNS = ("device", "l_um", "finger_um", "process", "temp_c", "density_ua_um", "vds_v", "ratio")
COLUMNS = {
    "npn": ("hbt", "temp_c", "ie_ua", "vbe_v"),
    "rppd": ("res", "temp_c", "w_um", "l_um", "ohm"),
    "pmos": MOS_COLUMNS,
    "nmos": MOS_COLUMNS,
    "pmos_line": LINE_COLUMNS,
    "nmos_line": LINE_COLUMNS,
    "sink": ("w_um", "l_um", "process", "temp_c", "vgs_v", "vds_v", "id_ua"),
    "cv": ("device", "w_um", "l_um", "process", "temp_c", "vsb_v", "vgs_v", "cgc_ff", "cgb_ff"),
}
# Text columns; every other column is a number, and drain is a number or "diode"
KEYS = {"hbt", "res", "device", "process"}


@dataclass(frozen=True)
class Tables:
    npn: dict
    rppd: dict
    mos: dict
    line: dict
    sink: dict
    cv: dict = field(default_factory=dict)
    # The axes of each device at each corner and temperature, found once
    mos_axes: dict = field(init=False, repr=False)
    line_densities: dict = field(init=False, repr=False)
    sink_rails: dict = field(init=False, repr=False)
    sink_lengths: dict = field(init=False, repr=False)

    def __post_init__(self):
        mos_axes, line_densities, sink_rails, sink_lengths = {}, {}, {}, {}
        for *prefix, source, drain in self.mos:
            sources, drains = mos_axes.setdefault(tuple(prefix), (set(), set()))
            sources.add(source)
            drains.add(drain)
        for *prefix, density in self.line:
            line_densities.setdefault(tuple(prefix), set()).add(density)
        for w_um, l_um, process, temp, rail in self.sink:
            sink_rails.setdefault((w_um, l_um, process, temp), set()).add(rail)
            sink_lengths.setdefault((w_um, process, temp), set()).add(l_um)
        object.__setattr__(self, "mos_axes", {k: (sorted(s), _drains(d)) for k, (s, d) in mos_axes.items()})
        object.__setattr__(self, "line_densities", {k: sorted(v) for k, v in line_densities.items()})
        object.__setattr__(self, "sink_rails", {k: sorted(v) for k, v in sink_rails.items()})
        object.__setattr__(self, "sink_lengths", {k: sorted(v) for k, v in sink_lengths.items()})


def _drains(values):
    """Drain voltages in rising order, and "diode" after them where it is one of the values."""
    return sorted(v for v in values if v != DIODE) + [DIODE] * (DIODE in values)


def _read(kind, path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no {kind} table at {path}; run python -m farbias.sizing characterise")
    columns = COLUMNS[kind]
    rows = []
    with open(path) as stream:
        reader = csv.DictReader(line for line in stream if not line.startswith("#"))
        if tuple(reader.fieldnames or ()) != columns:
            raise SizingError(f"{path}: columns are {reader.fieldnames}, expected {', '.join(columns)}")
        for number, row in enumerate(reader, start=2):
            try:
                values = tuple(row[c] if c in KEYS or (c == "drain" and row[c] == DIODE) else float(row[c]) for c in columns)
            except (KeyError, TypeError, ValueError):
                raise SizingError(f"{path}: row {number} is not {', '.join(columns)}: {row}") from None
            if None in row.values() or None in row or not all(math.isfinite(v) for v in values if isinstance(v, float)):
                raise SizingError(f"{path}: row {number} is not {', '.join(columns)}: {row}")
            rows.append(values)
    if not rows:
        raise SizingError(f"{path} holds no rows")
    return rows


def read_tables(folder=DATA):
    folder = Path(folder)
    npn, rppd, mos, line, sink = {}, {}, {}, {}, {}
    for hbt, temp, current, vbe in _read("npn", folder / FILES["npn"]):
        if not (current > 0 and 0.3 < vbe < 1.2):
            raise SizingError(f"npn table: VBE {vbe} V at {current} uA is not that of a diode")
        npn.setdefault((hbt, temp), []).append((current * 1e-6, vbe))
    for res, temp, w, l, ohm in _read("rppd", folder / FILES["rppd"]):
        if ohm <= 0:
            raise SizingError(f"rppd table: {ohm} ohm at {res} {temp} C")
        rppd.setdefault((res, temp, w), []).append((l, ohm))
    for kind in ("pmos", "nmos"):
        for device, l, finger, process, temp, vsb, drain, density, vgs, vdsat in _read(kind, folder / FILES[kind]):
            if device != kind:
                raise SizingError(f"{kind} table holds a row of {device}")
            if not (density > 0 and vgs > 0 and vdsat > 0):
                raise SizingError(f"{kind} table: {l} um at {density} uA/um holds a VGS or vdsat that is not positive")
            mos.setdefault((device, l, finger, process, temp, vsb, drain), []).append((density, vgs, vdsat))
        for device, l, finger, process, temp, density, vds, ratio in _read(f"{kind}_line", folder / FILES[f"{kind}_line"]):
            if device != kind or ratio <= 0:
                raise SizingError(f"{kind} line table: ratio {ratio} of {device} at {process} {temp} C {vds} V")
            line.setdefault((device, l, finger, process, temp, density), []).append((vds, ratio))
    for w, l, process, temp, vgs, vds, current in _read("sink", folder / FILES["sink"]):
        if current <= 0:
            raise SizingError(f"sink table: {current} uA at {process} {temp} C {vds} V")
        sink.setdefault((w, l, process, temp, vgs), []).append((vds, current * 1e-6))
    cv = {}
    for device, w, l, process, temp, vsb, vgs, cgc, cgb in _read("cv", folder / FILES["cv"]):
        if device != "nmos" or cgc <= 0 or cgb < 0:
            raise SizingError(f"cv table: {cgc} and {cgb} fF of {device} {w:g}/{l:g} um at {process} {temp} C {vgs} V")
        cv.setdefault((device, w, l, process, temp, vsb), []).append((vgs, cgc * 1e-15, cgb * 1e-15))
    # Interpolation needs each axis strictly rising, and the density lookup a VGS that rises with it
    found = {}
    for kind, table, rising in (("npn", npn, True), ("rppd", rppd, True), ("mos", mos, True), ("line", line, False), ("sink", sink, True), ("cv", cv, False)):
        found[kind] = {}
        for key, points in table.items():
            points = sorted(points)
            for low, high in zip(points, points[1:]):
                if high[0] <= low[0] or (rising and high[1] <= low[1]):
                    raise SizingError(f"{kind} table at {key}: {low[:2]} then {high[:2]}, not rising")
            found[kind][key] = points
    return Tables(**found)


# Lookups


def _bracket(points, x, what):
    """Index i with points[i] <= x <= points[i + 1] and the share of the way from one to the other."""
    if len(points) < 2:
        raise SizingError(f"{what}: the table holds {len(points)} point, two are needed")
    if not points[0] - 1e-12 <= x <= points[-1] + 1e-12:
        raise SizingError(f"{what}: {x:.6g} is outside the table ({points[0]:g} to {points[-1]:g})")
    index = min(max(bisect_left(points, x) - 1, 0), len(points) - 2)
    return index, (x - points[index]) / (points[index + 1] - points[index])


def _log_bracket(points, x, what):
    """_bracket on the logarithms of positive values in A or A/um, told in uA."""
    if not points[0] * (1 - 1e-9) <= x <= points[-1] * (1 + 1e-9):
        raise SizingError(f"{what}: {x * 1e6:.4g} is outside the table ({points[0] * 1e6:.4g} to {points[-1] * 1e6:.4g})")
    logs = [math.log(p) for p in points]
    return _bracket(logs, min(max(math.log(x), logs[0]), logs[-1]), what)


def _entry(table, key, what):
    if key not in table:
        raise SizingError(f"the {what} table has no entry for {key}; run python -m farbias.sizing characterise")
    return table[key]


def vbe(tables, hbt, temp, current):
    """VBE of one unit at its emitter current, linear in the logarithm of the current."""
    points = _entry(tables.npn, (hbt, temp), "npn")
    index, share = _log_bracket([i for i, _ in points], current, f"npn current in uA at {hbt} {temp:g} C")
    return points[index][1] + share * (points[index + 1][1] - points[index][1])


def rppd_ohm(tables, res, temp, l_um, w_um=RPPD_WIDTH_UM):
    """One unit, linear in its length: the body scales with it and the heads do not."""
    points = _entry(tables.rppd, (res, temp, w_um), "rppd")
    index, share = _bracket([l for l, _ in points], l_um, f"rppd length in um at {res} {temp:g} C")
    return points[index][1] + share * (points[index + 1][1] - points[index][1])


def _spread(values, x, what):
    """Weights on one or two of the values that interpolate linearly at x; a single value must be x itself."""
    if len(values) == 1:
        if abs(x - values[0]) > 1e-9:
            raise SizingError(f"{what}: the table holds {values[0]:g} V only, not {x:.4f} V")
        return [(1.0, values[0])]
    index, share = _bracket(values, x, what)
    return [(1 - share, values[index]), (share, values[index + 1])]


def _mos_points(tables, geometry, process, temp, vsb, vds):
    device, l_um, finger_um = geometry
    axes = tables.mos_axes.get((device, l_um, finger_um, process, temp))
    if not axes:
        raise SizingError(f"the mos table has no {device} of {l_um:g} um with {finger_um:g} um fingers at {process} {temp:g} C")
    sources, drains = axes
    what = f"{device} {l_um:g} um with {finger_um:g} um fingers at {process} {temp:g} C"
    if drains == [DIODE]:
        if vds is not None:
            raise SizingError(f"{what}: the table holds the diode-connected device only")
        drain_weights = [(1.0, DIODE)]
    elif DIODE in drains or vds is None:
        raise SizingError(f"{what}: the table holds the device at a drain voltage, which must be given")
    else:
        drain_weights = _spread(drains, vds, f"{what}, drain-source voltage")
    found = []
    for drain_weight, drain in drain_weights:
        for source_weight, source in _spread(sources, vsb, f"{what}, source-bulk voltage"):
            found.append((drain_weight * source_weight, _entry(tables.mos, (device, l_um, finger_um, process, temp, source, drain), "mos")))
    return found


def mos_bias(tables, geometry, process, temp, density, vsb=0.0, vds=None):
    """(VGS, vdsat) at a current density in A/um, linear in the logarithm of the density: diode-connected,
    or at a drain-source voltage where the table holds the device so."""
    vgs = vdsat = 0.0
    for weight, points in _mos_points(tables, geometry, process, temp, vsb, vds):
        densities = [d * 1e-6 for d, _, _ in points]
        index, share = _log_bracket(densities, density, f"{geometry[0]} {geometry[1]:g} um density in uA/um at {process} {temp:g} C")
        (_, g0, s0), (_, g1, s1) = points[index], points[index + 1]
        vgs += weight * (g0 + share * (g1 - g0))
        vdsat += weight * (s0 + share * (s1 - s0))
    return vgs, vdsat


def mos_density(tables, geometry, process, temp, vgs, vsb=0.0):
    """Current density in A/um of a diode-connected device at a gate voltage: the inverse of mos_bias, which
    is linear in the logarithm of the density between the table's densities."""
    points = _mos_points(tables, geometry, process, temp, vsb, None)
    densities = [d for d, _, _ in points[0][1]]
    if any([d for d, _, _ in entries] != densities for _, entries in points):
        raise SizingError(f"{geometry[0]} {geometry[1]:g} um at {process} {temp:g} C: the densities differ between source voltages")
    gates = [sum(weight * entries[k][1] for weight, entries in points) for k in range(len(densities))]
    if not gates[0] - 1e-12 <= vgs <= gates[-1] + 1e-12:
        raise SizingError(
            f"{geometry[0]} {geometry[1]:g} um at {process} {temp:g} C: VGS {vgs:.4f} V is outside the table ({gates[0]:.4f} to {gates[-1]:.4f} V)"
        )
    index, share = _bracket(gates, min(max(vgs, gates[0]), gates[-1]), f"{geometry[0]} {geometry[1]:g} um gate voltage")
    low, high = math.log(densities[index]), math.log(densities[index + 1])
    return math.exp(low + share * (high - low)) * 1e-6


def line_ratio(tables, process, temp, density, vds, geometry):
    """Drain current at a drain-source voltage (its magnitude) over the current as a diode, same gate voltage."""
    device, l_um, finger_um = geometry
    densities = tables.line_densities.get((device, l_um, finger_um, process, temp))
    if not densities:
        raise SizingError(f"the line table has no {device} of {l_um:g} um with {finger_um:g} um fingers at {process} {temp:g} C")
    what = f"{device} {l_um:g} um line table"
    index, share = _log_bracket([d * 1e-6 for d in densities], density, f"{what} density in uA/um at {process} {temp:g} C")

    def at(d):
        points = tables.line[(device, l_um, finger_um, process, temp, d)]
        position, part = _bracket([v for v, _ in points], vds, f"{what} drain-source voltage at {process} {temp:g} C")
        return points[position][1] + part * (points[position + 1][1] - points[position][1])

    return at(densities[index]) + share * (at(densities[index + 1]) - at(densities[index]))


def _sink_at_length(tables, process, temp, vgs, vds, w_um, l_um):
    rails = tables.sink_rails[(w_um, l_um, process, temp)]
    index, share = _bracket(rails, vgs, f"sink gate voltage at {process} {temp:g} C")

    def at(rail):
        points = tables.sink[(w_um, l_um, process, temp, rail)]
        position, part = _bracket([v for v, _ in points], vds, f"sink drain voltage at {process} {temp:g} C")
        return points[position][1] + part * (points[position + 1][1] - points[position][1])

    return at(rails[index]) + share * (at(rails[index + 1]) - at(rails[index]))


def sink_current(tables, process, temp, vgs, vds, size):
    """Drain current of the start-up sink of (width, length), linear in the drain voltage between table
    points, in the rail, and in 1/L between the table's lengths."""
    w_um, l_um = size
    lengths = tables.sink_lengths.get((w_um, process, temp))
    if not lengths:
        raise SizingError(f"the sink table has no nmos {w_um:g} um wide at {process} {temp:g} C")
    if l_um in lengths:
        return _sink_at_length(tables, process, temp, vgs, vds, w_um, l_um)
    inverse = [1 / length for length in reversed(lengths)]
    index, share = _bracket(inverse, 1 / l_um, f"sink 1/L in 1/um at {process} {temp:g} C")
    short, long = lengths[len(lengths) - 1 - index], lengths[len(lengths) - 2 - index]
    low = _sink_at_length(tables, process, temp, vgs, vds, w_um, short)
    high = _sink_at_length(tables, process, temp, vgs, vds, w_um, long)
    return low + share * (high - low)


def gate_capacitance(tables, device, w_um, l_um, process, temp, vgs, vsb=0.0, column=1):
    """Gate-to-channel capacitance in F of an NMOS capacitor of the table's own geometry (fingers of
    CV_FINGER_UM) at a gate-channel voltage and its channel vsb over the bulk, linear in both between points;
    with column 2 its gate-to-bulk capacitance."""
    sources = sorted(key[5] for key in tables.cv if key[:5] == (device, w_um, l_um, process, temp))
    if not sources:
        raise SizingError(f"the cv table has no {device} {w_um:g}/{l_um:g} um at {process} {temp:g} C")
    value = 0.0
    for weight, source in _spread(sources, vsb, f"{device} capacitor source-bulk voltage at {process} {temp:g} C"):
        points = tables.cv[(device, w_um, l_um, process, temp, source)]
        index, share = _bracket([point[0] for point in points], vgs, f"{device} capacitor gate voltage at {process} {temp:g} C")
        value += weight * (points[index][column] + share * (points[index + 1][column] - points[index][column]))
    return value


def gate_bulk_capacitance(tables, device, w_um, l_um, process, temp, vgs, vsb=0.0):
    return gate_capacitance(tables, device, w_um, l_um, process, temp, vgs, vsb, column=2)


# Characterisation

HEADER = "# Generated by python -m farbias.sizing characterise from ngspice runs on the kit's models; do not edit.\n"


def _models():
    return kit_root() / "libs.tech" / "ngspice" / "models"


def _temperature_loop(body):
    lines = [".control", "foreach t " + " ".join(f"{t:g}" for t in TEMPERATURES), "set temp = $t"]
    return lines + body + ["end", ".endc", ".end", ""]


def _npn_deck(hbt):
    lines = [f"* npn13G2 unit, VBE against emitter current, hbt_{hbt}", f".lib {_models() / 'cornerHBT.lib'} hbt_{hbt}"]
    body = ["op"]
    for index, current in enumerate(NPN_CURRENTS_UA):
        lines += [f"I{index} 0 c{index} {current}u", f"Xq{index} c{index} c{index} 0 0 npn13G2 Nx=1"]
        body.append(f'echo "point {hbt} $t {current:g} $&v(c{index})"')
    return "\n".join(lines + _temperature_loop(body))


def _rppd_deck(res):
    lines = [f"* rppd units, resistance against temperature, res_{res}", f".lib {_models() / 'cornerRES.lib'} res_{res}"]
    body = ["op"]
    for index, l_um in enumerate(RPPD_LENGTHS_UM):
        lines += [f"Vr{index} p{index} 0 {RPPD_VOLTAGE}", f"Xr{index} p{index} 0 0 rppd w={RPPD_WIDTH_UM:g}u l={l_um:g}u"]
        body += [f"let ohm = -{RPPD_VOLTAGE} / i(vr{index})", f'echo "point {res} $t {RPPD_WIDTH_UM:g} {l_um:g} $&ohm"']
    return "\n".join(lines + _temperature_loop(body))


def _mos_device(kind, index, l_um, width, vsb, drain, current):
    """Netlist lines of one device at a current, diode-connected or with its drain held by a limited
    feedback source on its gate, and the expression of its VGS. The held drains start from a node set,
    without which the operating point of the whole deck fell back to gmin stepping and took ten times as long."""
    name = f"Xm{index} d{index} g{index} s{index}"
    size = f"w={width:g}u l={l_um:g}u ng={MOS_FINGERS}"
    gate = f"g{index}" if drain != DIODE else f"d{index}"
    if kind == "pmos":
        source = 1.2 - vsb
        lines = [f"Vs{index} s{index} 0 {source:g}", f"I{index} d{index} 0 {current}", f"{name.replace(f'g{index}', gate)} vdd sg13_lv_pmos {size}"]
        if drain != DIODE:
            lines += [
                f"Vr{index} r{index} 0 {source - drain:g}",
                f"B{index} g{index} 0 V = {source - 0.6:g} + 0.6 * tanh(1000 * (v(d{index}) - v(r{index})))",
                f".nodeset v(d{index})={source - drain:g} v(g{index})={source - 0.3:g}",
            ]
        return lines, f"{source:g} - v({gate})"
    lines = [f"Vs{index} s{index} 0 {vsb:g}", f"I{index} vdd d{index} {current}", f"{name.replace(f'g{index}', gate)} 0 sg13_lv_nmos {size}"]
    if drain != DIODE:
        lines += [
            f"Vr{index} r{index} 0 {vsb + drain:g}",
            f"B{index} g{index} 0 V = {vsb + 0.6:g} + 0.6 * tanh(1000 * (v(d{index}) - v(r{index})))",
            f".nodeset v(d{index})={vsb + drain:g} v(g{index})={vsb + 0.3:g}",
        ]
    return lines, f"v({gate}) - {vsb:g}"


def _mos_deck(process, geometry):
    """One geometry a deck: the operating point of a deck of every geometry took over ten times as long."""
    kind, l_um, finger_um = geometry
    densities, sources, drains = MOS_GEOMETRIES[geometry]
    lines = [
        f"* sg13_lv_{kind} {l_um:g} um with {finger_um:g} um fingers, VGS and vdss against current density, mos_{process}",
        f".lib {_models() / 'cornerMOSlv.lib'} mos_{process}",
        "Vdd vdd 0 1.2",
    ]
    body = ["op"]
    index = 0
    width = finger_um * MOS_FINGERS
    for drain in drains or (DIODE,):
        for vsb in sources:
            for density in densities:
                netlist, vgs = _mos_device(kind, index, l_um, width, vsb, drain, f"{density * width:.6g}u")
                held = drain if drain == DIODE else f"{drain:g}"
                lines += netlist
                body += [
                    f"let vgs{index} = {vgs}",
                    f"let vdss{index} = @n.xm{index}.nsg13_lv_{kind}[vdss]",
                    f'echo "point {kind} {l_um:g} {finger_um:g} {process} $t {vsb:g} {held} {density:g} $&vgs{index} $&vdss{index}"',
                ]
                index += 1
    return "\n".join(lines + _temperature_loop(body))


def _line_deck(process, kind):
    lines = [
        f"* sg13_lv_{kind} drain current against drain-source voltage at a fixed gate, mos_{process}",
        f".lib {_models() / 'cornerMOSlv.lib'} mos_{process}",
        "Vdd vdd 0 1.2",
    ]
    body = ["op"]
    index = 0
    for (device, l_um, finger_um), (densities, voltages) in LINE_GEOMETRIES.items():
        if device != kind:
            continue
        width = finger_um * MOS_FINGERS
        size = f"w={width:g}u l={l_um:g}u ng={MOS_FINGERS}"
        for density in densities:
            current = density * width * 1e-6
            if kind == "pmos":
                lines += [f"I{index} g{index} 0 {current:.6g}", f"Xd{index} g{index} g{index} vdd vdd sg13_lv_pmos {size}"]
            else:
                lines += [f"I{index} vdd g{index} {current:.6g}", f"Xd{index} g{index} g{index} 0 0 sg13_lv_nmos {size}"]
            for step, vds in enumerate(voltages):
                if kind == "pmos":
                    lines += [
                        f"V{index}_{step} d{index}_{step} 0 {1.2 - vds:.4f}",
                        f"Xc{index}_{step} d{index}_{step} g{index} vdd vdd sg13_lv_pmos {size}",
                    ]
                    ratio = f"i(v{index}_{step}) / {current:.6g}"
                else:
                    lines += [
                        f"V{index}_{step} d{index}_{step} 0 {vds:.4f}",
                        f"Xc{index}_{step} d{index}_{step} g{index} 0 0 sg13_lv_nmos {size}",
                    ]
                    ratio = f"-i(v{index}_{step}) / {current:.6g}"
                body += [f"let ratio = {ratio}", f'echo "point {kind} {l_um:g} {finger_um:g} {process} $t {density:g} {vds:g} $&ratio"']
            index += 1
    return "\n".join(lines + _temperature_loop(body))


def _sink_deck(process):
    lines = [
        f"* start-up sink, drain current against drain voltage with the gate at the rail, mos_{process}",
        f".lib {_models() / 'cornerMOSlv.lib'} mos_{process}",
        f"Vg g 0 {SINK_VGS[0]}",
    ]
    body = []
    for size, (w_um, l_um) in enumerate(SINK_SIZES_UM):
        for index, vds in enumerate(SINK_VDS):
            lines += [f"Vd{size}_{index} d{size}_{index} 0 {vds:g}", f"Xs{size}_{index} d{size}_{index} g 0 0 sg13_lv_nmos w={w_um:g}u l={l_um:g}u ng=1"]
    for rail in SINK_VGS:
        body += [f"alter vg = {rail:g}", "op"]
        for size, (w_um, l_um) in enumerate(SINK_SIZES_UM):
            for index, vds in enumerate(SINK_VDS):
                body += [
                    f"let current = -i(vd{size}_{index}) * 1e6",
                    f'echo "point {w_um:g} {l_um:g} {process} $t {rail:g} {vds:g} $&current"',
                ]
    return "\n".join(lines + _temperature_loop(body))


def _cv_deck(process):
    lines = [
        f"* sg13_lv_nmos capacitor, gate-to-channel capacitance against gate voltage, mos_{process}",
        f".lib {_models() / 'cornerMOSlv.lib'} mos_{process}",
    ]
    body = ["op"]
    index = 0
    for (device, w_um, l_um), (voltages, sources) in CV_GEOMETRIES.items():
        for vsb in sources:
            for vgs in voltages:
                lines += [
                    f"Vs{index} s{index} 0 {vsb:g}",
                    f"Vg{index} g{index} 0 {vsb + vgs:g}",
                    f"Xc{index} s{index} g{index} s{index} 0 sg13_lv_{device} w={w_um:g}u l={l_um:g}u ng={math.ceil(w_um / CV_FINGER_UM - 1e-9)}",
                ]
                cap = f"@n.xc{index}.nsg13_lv_{device}"
                body += [
                    f"let cgc = ({cap}[cgs] + {cap}[cgd]) * 1e15",
                    f"let cgb = {cap}[cgg] * 1e15 - cgc",
                    f'echo "point {device} {w_um:g} {l_um:g} {process} $t {vsb:g} {vgs:g} $&cgc $&cgb"',
                ]
                index += 1
    return "\n".join(lines + _temperature_loop(body))


def _geometry_runs(kind):
    return tuple((process, geometry) for process in MOS_PROCESSES for geometry in MOS_GEOMETRIES if geometry[0] == kind)


DECKS = {
    "npn": (_npn_deck, HBT_CORNERS),
    "rppd": (_rppd_deck, RES_CORNERS),
    "pmos": (lambda run: _mos_deck(*run), _geometry_runs("pmos")),
    "nmos": (lambda run: _mos_deck(*run), _geometry_runs("nmos")),
    "pmos_line": (lambda process: _line_deck(process, "pmos"), MOS_PROCESSES),
    "nmos_line": (lambda process: _line_deck(process, "nmos"), MOS_PROCESSES),
    "sink": (_sink_deck, MOS_PROCESSES),
    "cv": (_cv_deck, MOS_PROCESSES),
}


def expected_points(kind, run):
    temperatures = len(TEMPERATURES)
    if kind == "npn":
        return temperatures * len(NPN_CURRENTS_UA)
    if kind == "rppd":
        return temperatures * len(RPPD_LENGTHS_UM)
    if kind in ("pmos", "nmos"):
        densities, sources, drains = MOS_GEOMETRIES[run[1]]
        return temperatures * len(densities) * len(sources) * len(drains or (DIODE,))
    if kind.endswith("_line"):
        return temperatures * sum(len(d) * len(v) for (device, _, _), (d, v) in LINE_GEOMETRIES.items() if f"{device}_line" == kind)
    if kind == "cv":
        return temperatures * sum(len(v) * len(s) for v, s in CV_GEOMETRIES.values())
    return temperatures * len(SINK_SIZES_UM) * len(SINK_VGS) * len(SINK_VDS)


def simulate(kind, corner, folder):
    """Rows of one table at one corner (for a MOS table, a process and a geometry), from ngspice on the kit's models."""
    root = kit_root()
    osdi = sorted((root / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise SizingError(f"no compiled models under {root / 'libs.tech/ngspice/osdi'}")
    folder = Path(folder)
    (folder / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi))
    name = f"{corner[0]}_{corner[1][1]:g}_{corner[1][2]:g}" if isinstance(corner, tuple) else corner
    deck = folder / f"{kind}_{name}.sp"
    deck.write_text(DECKS[kind][0](corner))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True, timeout=600)
    output = run.stdout + run.stderr
    points = [line.split()[1:] for line in output.splitlines() if line.startswith("point ")]
    expected = expected_points(kind, corner)
    width = len(COLUMNS[kind])
    if run.returncode or len(points) != expected or any(len(p) != width for p in points):
        raise SizingError(f"ngspice gave {len(points)} of {expected} {kind} points for {corner}:\n{output[-1500:]}")
    rows = []
    for point in points:
        row = []
        for column, text in zip(COLUMNS[kind], point):
            if column in KEYS or (column == "drain" and text == DIODE):
                row.append(text)
                continue
            try:
                value = float(text)
            except ValueError:
                raise SizingError(f"ngspice gave {' '.join(point)} for {kind} at {corner}") from None
            if not math.isfinite(value):
                raise SizingError(f"ngspice gave {' '.join(point)} for {kind} at {corner}")
            row.append(value)
        rows.append(row)
    return rows


DESCRIPTIONS = {
    "npn": "# npn13G2, one unit (Nx = 1), collector on base, VBE against emitter current.\n",
    "rppd": f"# rppd, one unit at each length, {RPPD_VOLTAGE:g} V across it.\n",
    "pmos": f"# sg13_lv_pmos, {MOS_FINGERS} fingers, at a current density, bulk at 1.2 V and the source vsb under it, "
    "diode-connected or the drain held that far below the source; vdsat is PSP's vdss.\n",
    "nmos": f"# sg13_lv_nmos, {MOS_FINGERS} fingers, at a current density, bulk at 0 V and the source vsb over it, "
    "diode-connected or the drain held that far above the source; vdsat is PSP's vdss.\n",
    "pmos_line": f"# sg13_lv_pmos, {MOS_FINGERS} fingers, gate held by a diode at the density; drain current at |VDS| over the diode's.\n",
    "nmos_line": f"# sg13_lv_nmos, {MOS_FINGERS} fingers, gate held by a diode at the density; drain current at |VDS| over the diode's.\n",
    "sink": "# sg13_lv_nmos start-up sink, gate at the rail, drain current against drain voltage.\n",
    "cv": f"# sg13_lv_nmos capacitor in fingers of {CV_FINGER_UM:g} um, source and drain joined vsb over the bulk; cgs + cgd, and cgg less that, against gate-source voltage.\n",
}


def characterise(folder=DATA, kinds=tuple(FILES)):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    with tempfile.TemporaryDirectory(prefix="farbias-core-") as work:
        for kind in kinds:
            rows = []
            for corner in DECKS[kind][1]:
                rows += simulate(kind, corner, work)
            path = folder / FILES[kind]
            with open(path, "w", newline="") as stream:
                stream.write(HEADER)
                stream.write(DESCRIPTIONS[kind])
                writer = csv.writer(stream)
                writer.writerow(COLUMNS[kind])
                for row in rows:
                    writer.writerow([value if isinstance(value, str) else f"{value:.7g}" for value in row])
            written.append(path)
    return written
