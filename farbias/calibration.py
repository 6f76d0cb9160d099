"""Calibration of the bias source: the trim code from TAP1 alone, then the detector tap at that code."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .blocks import TRIM_BITS
from .sizing.reference_core import CORNERS

TARGET_UA = 70.0
CODES = 2**TRIM_BITS
METER_V = 0.85

# Newton iterations of the operating point and of each sweep point, ngspice's defaults written out: a point that
# does not converge stops by count, after ngspice's own gmin and source stepping, which are bounded by count too.
# Each point of the code sweep starts from the one before and stops within reltol of it, so reltol is 1e-5
# (0.001 % of the reading) rather than ngspice's 1e-3.
OP_OPTIONS = ".option itl1=100 itl2=50 reltol=1e-5"
# Against a hung ngspice only: a run takes under 10 s on one core
BACKSTOP_S = 600

READING = re.compile(r"^tap1_(\w*)\s*=\s*(.*?)\s*$")
POINTS = re.compile(r"^points\s*=\s*(.*?)\s*$")
DETECTOR = re.compile(r"^detector_tap\s*=\s*(.*?)\s*$")
FAILURE = re.compile(r"^\s*error|simulation\(s\) aborted|no such vector|is not available", re.IGNORECASE)


class CalibrationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Calibration:
    code: int
    readings_ua: tuple
    scale: float

    @property
    def scaled_ua(self):
        return tuple(reading * self.scale for reading in self.readings_ua)


def tap1_scale(params):
    """(4/k) times c: TAP1 into the meter, carried to the detector tap's four units at the X level."""
    return params.fanout.groups["DET"] / params.k() * params.tap1_factor


def corner_header(corner, temp=27.0, vdd=1.2):
    """Model lines of a budget corner, for runs outside the sign-off, which writes its own."""
    from .kit import kit_root

    if corner not in CORNERS:
        raise CalibrationError(f"unknown corner {corner!r}, use {', '.join(CORNERS)}")
    process, hbt, res = CORNERS[corner]
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        f"* {corner}",
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}",
        f".lib {models / 'cornerHBT.lib'} hbt_{hbt}",
        f".lib {models / 'cornerRES.lib'} res_{res}",
        f".temp {temp:g}",
        f".param vdd={vdd!r}",
    ])


def spice_init(folder):
    """The kit's compiled models in a .spiceinit of the run folder, unless the caller's ngspice already has one."""
    from .kit import kit_root

    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    osdi = sorted((kit_root() / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise CalibrationError("no compiled models in the kit's ngspice folder")
    lines = ["set num_threads=1"] + [f"osdi {path}" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def trim_sources(code=0):
    """Each trim bit at the rail or at 0 V, decoded from the voltage of Vcode, which a sweep may step."""
    if not 0 <= code < CODES:
        raise CalibrationError(f"code {code} is outside 0..{CODES - 1}")
    lines = [f"Vcode code 0 {code}"]
    for bit in range(TRIM_BITS):
        # The offset keeps floor() off its step at a whole code
        value = f"floor(v(code) / {2**bit} + 1e-3) - 2 * floor(v(code) / {2 ** (bit + 1)} + 1e-3)"
        lines.append(f"Btrim{bit} trim{bit} 0 V = v(vdd) * ({value})")
    return lines


def load_lines(params, trims):
    """The source with the loads of every bias-source bench: DET and REP into the X level, TAP1 into the meter,
    TAP2 and TAP3 into diode-connected npn13G2 units."""
    unit_amps = TARGET_UA / params.fanout.groups["DET"] * 1e-6
    lines = ["Vdd vdd 0 {vdd}", *trims]
    ports = " ".join(f"trim{bit}" for bit in range(TRIM_BITS))
    lines += [
        f"Xdut vdd 0 {ports} det rep tap1 tap2 tap3 {params.name}",
        "",
        "* X level",
        f"Ix xref 0 {unit_amps!r}",
        f"XMx xref xref vdd vdd sg13_lv_pmos w={params.fanout.w_um:g}u l={params.fanout.l_um:g}u ng={params.fanout.fingers}",
        "Ex xlevel 0 xref 0 1",
        "Vdet det xlevel 0",
        "Vrep rep xlevel 0",
        f"Vtap1 tap1 0 {METER_V!r}",
        "Vtap2 tap2 c2 0",
        "Xq2 c2 c2 0 0 npn13G2 Nx=1 Ny=1 m=1",
        "Vtap3 tap3 c3 0",
        "Xq3 c3 c3 0 0 npn13G2 Nx=1 Ny=1 m=1",
    ]
    return lines


def _opening(title, params, header, netlist, code=0):
    """Title, models, netlist and loads of a calibration deck, up to its first analysis."""
    return [
        f"* bias_source calibration: {title}",
        header,
        f".include {Path(netlist).resolve()}",
        OP_OPTIONS,
        *load_lines(params, trim_sources(code)),
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "option rshunt=1e12",
    ]


def tap1_deck(params, header, netlist):
    """One sweep over every code, each point starting from the last: TAP1 is the only current read."""
    lines = _opening("TAP1 into the meter at every code", params, header, netlist) + [
        f"dc vcode 0 {CODES - 1} 1",
        "let tap1 = i(vtap1)",
        "let points = length(tap1)",
        "print points",
    ]
    for code in range(CODES):
        lines += [f"let tap1_{code} = tap1[{code}]", f"print tap1_{code}"]
    return "\n".join(lines + [".endc", ".end", ""])


def detector_deck(params, header, netlist, code):
    """The detector tap alone, at one code."""
    lines = _opening(f"the detector tap at code {code}", params, header, netlist, code) + [
        "op",
        "let detector_tap = i(vdet)",
        "print detector_tap",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_ngspice(text, folder, name):
    """ngspice on one deck in batch mode, one thread; its output, or a refusal when it fails."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    spice_init(folder)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        run = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True, timeout=BACKSTOP_S
        )
    except subprocess.TimeoutExpired:
        raise CalibrationError(f"ngspice on {deck} did not finish in {BACKSTOP_S} s") from None
    except OSError as error:
        raise CalibrationError(f"ngspice could not start on {deck}: {error}") from None
    output = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(output)
    if run.returncode != 0:
        raise CalibrationError(f"ngspice exited with {run.returncode} on {deck}:\n{output[-2000:]}")
    failed = [line for line in output.splitlines() if FAILURE.search(line)]
    if failed:
        raise CalibrationError(f"ngspice failed on {deck}: {failed[0].strip()}\n{output[-2000:]}")
    return output


def current_ua(text, what):
    """A current printed by ngspice, in uA; refused unless it is a finite positive number."""
    try:
        amps = float(text)
    except ValueError:
        raise CalibrationError(f"{what}: cannot read {text!r} as a current") from None
    if not math.isfinite(amps):
        raise CalibrationError(f"{what}: cannot read {text!r} as a current")
    if amps <= 0:
        raise CalibrationError(f"{what}: {amps!r} A is not a positive current, so the simulation failed")
    return amps * 1e6


def parse_readings(output, codes=CODES):
    """TAP1 at every code, in uA, from the lines tap1_CODE = AMPS, each code exactly once, after the sweep's count
    of points. ngspice reads an index past a vector's end as its last element, so the count must be whole."""
    counts = [match.group(1) for match in map(POINTS.match, (line.strip() for line in output.splitlines())) if match]
    if len(counts) != 1:
        raise CalibrationError(f"expected one count of the sweep's points, found {len(counts)}")
    try:
        count = float(counts[0])
    except ValueError:
        raise CalibrationError(f"cannot read {counts[0]!r} as the sweep's count of points") from None
    if count != codes:
        raise CalibrationError(f"the sweep gave {count:g} points, not {codes}")
    found = {}
    for line in output.splitlines():
        match = READING.match(line.strip())
        if not match:
            continue
        label, value = match.groups()
        if not label.isdigit() or not 0 <= int(label) < codes:
            raise CalibrationError(f"cannot read the line {line.strip()!r}: tap1_{label} names no code")
        code = int(label)
        if code in found:
            raise CalibrationError(f"TAP1 at code {code} is printed twice")
        found[code] = current_ua(value, f"TAP1 at code {code}")
    missing = [code for code in range(codes) if code not in found]
    if missing:
        raise CalibrationError(f"no TAP1 reading at code {', '.join(map(str, missing))}")
    return tuple(found[code] for code in range(codes))


def parse_detector(output):
    values = [match.group(1) for match in map(DETECTOR.match, (line.strip() for line in output.splitlines())) if match]
    if len(values) != 1:
        raise CalibrationError(f"expected one detector tap reading, found {len(values)}")
    return current_ua(values[0], "the detector tap")


def nearest_code(scaled_ua, target_ua=TARGET_UA):
    """The code whose scaled reading lies nearest the target, the lower code of two equally near.

    The target is in reach when it lies inside the end codes' readings, or outside them by no more than half the
    step to the adjacent code, where an end code is still as near as a code inside the range would be.
    """
    values = list(scaled_ua)
    if len(values) < 2:
        raise CalibrationError(f"{len(values)} readings, at least two are needed")
    low_reach = values[0] - abs(values[1] - values[0]) / 2
    high_reach = values[-1] + abs(values[-1] - values[-2]) / 2
    if target_ua < low_reach:
        raise CalibrationError(
            f"{target_ua:g} uA is below the reach of the codes: code 0 reads {values[0]:.4f} uA scaled, "
            f"and half its step to code 1 reaches down to {low_reach:.4f} uA"
        )
    if target_ua > high_reach:
        last = len(values) - 1
        raise CalibrationError(
            f"{target_ua:g} uA is above the reach of the codes: code {last} reads {values[-1]:.4f} uA scaled, "
            f"and half its step from code {last - 1} reaches up to {high_reach:.4f} uA"
        )
    return min(range(len(values)), key=lambda code: (abs(values[code] - target_ua), code))


def calibrate(params, header, netlist, folder):
    """The code for one netlist at one corner (its model lines in header), from TAP1 alone."""
    output = run_ngspice(tap1_deck(params, header, netlist), folder, "calibration_tap1")
    readings = parse_readings(output)
    scale = tap1_scale(params)
    code = nearest_code([reading * scale for reading in readings])
    return Calibration(code=code, readings_ua=readings, scale=scale)


def detector_tap_ua(params, header, netlist, code, folder):
    output = run_ngspice(detector_deck(params, header, netlist, code), folder, "calibration_detector")
    return parse_detector(output)


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise CalibrationError(f"{name} is not set: the bench runs under signoff")
    return value


def bench():
    from .cells import BIAS_SOURCE

    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    corner, process = environment("SIGNOFF_CORNER"), environment("SIGNOFF_PROCESS")
    temp, seed = environment("SIGNOFF_TEMP"), environment("SIGNOFF_SEED")
    try:
        vdd = float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise CalibrationError(f"SIGNOFF_VDD of {os.environ['SIGNOFF_VDD']!r} is not a voltage") from None
    for path in (header, netlist):
        if not path.is_file():
            raise CalibrationError(f"{path} is missing")
    print(f"calibration at {corner} ({process}), {vdd:g} V, {temp} C, seed {seed or 'none'}", file=sys.stderr)

    lines = f".include {header.resolve()}"
    found = calibrate(BIAS_SOURCE, lines, netlist, folder)
    detector = detector_tap_ua(BIAS_SOURCE, lines, netlist, found.code, folder)
    print(f"code = {found.code}")
    print(f"tap1_scaled_ua = {found.scaled_ua[found.code]:.5f}")
    print(f"detector_tap_ua = {detector:.5f}")


def code(netlist, corner, folder):
    from .cells import BIAS_SOURCE

    found = calibrate(BIAS_SOURCE, corner_header(corner), netlist, folder)
    for index, (reading, scaled) in enumerate(zip(found.readings_ua, found.scaled_ua)):
        print(f"code {index:2d}: TAP1 {reading:.5f} uA, scaled {scaled:.5f} uA")
    print(f"code = {found.code}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m farbias.calibration")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="the calibration bench under signoff, from its SIGNOFF_ variables")
    single = commands.add_parser("code", help="the code for one netlist at one corner, 27 C and 1.2 V")
    single.add_argument("netlist")
    single.add_argument("--corner", default="tt", choices=list(CORNERS))
    single.add_argument("--folder", default=".")
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            bench()
        else:
            code(args.netlist, args.corner, args.folder)
    except CalibrationError as error:
        print(f"calibration refused: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
