"""Runs a bench deck on a stand-in cell, or a cell on the kit's models, in plain ngspice and reads back its printed figures."""

import os
import re
import subprocess
from pathlib import Path

# Against a hung ngspice only, and a time-out fails the test: the bias source's start-up deck takes about 30 s
# alone and ran past 120 s beside a sign-off run on every core
BACKSTOP_S = 600

ROOT = Path(__file__).parent.parent
STANDINS = Path(__file__).parent / "cases" / "standins"
FIGURE = re.compile(r"^(\w+) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")


class BenchError(RuntimeError):
    pass


def standin(name):
    return (STANDINS / f"{name}.sp").read_text()


def ladder_standin(segments):
    """Ideal series string in place of rppd_ladder_N, one resistor a segment."""
    count = len(segments)
    ports = " ".join(f"T{k}" for k in range(count + 1))
    lines = [f"* Ideal stand-in for rppd_ladder_{count}", f".subckt rppd_ladder_{count} {ports} VSS"]
    lines += [f"R{k} T{k - 1} T{k} {value!r}" for k, value in enumerate(segments, start=1)]
    return "\n".join(lines + [".ends"])


def emitter_standin(units):
    """Ideal separate resistors in place of rppd_emitter_16."""
    ports = " ".join(f"P{k} N{k}" for k in range(len(units)))
    lines = ["* Ideal stand-in for rppd_emitter_16", f".subckt rppd_emitter_16 {ports} VSS"]
    lines += [f"R{k} P{k} N{k} {value!r}" for k, value in enumerate(units)]
    return "\n".join(lines + [".ends"])


def rppd_standin(sheet_ohm):
    """Ideal resistor in place of the kit's rppd: sheet_ohm a square of the drawn size, no heads."""
    lines = ["* Ideal stand-in for rppd", ".subckt rppd 1 2 bn w=1u l=1u", f"R1 1 2 {{{sheet_ohm!r} * l / w}}"]
    return "\n".join(lines + [".ends"])


def run_bench(bench, cell, folder, params=None, vdd=1.2, edits=()):
    """Title line of the bench first, then parameters, the stand-in cell and the rest of the bench. Each edit
    (old, new) changes a copy of the deck and must find its text exactly once."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    for old, new in edits:
        if text.count(old) != 1:
            raise BenchError(f"{bench}: {old!r} is not in the deck exactly once")
        text = text.replace(old, new)
    deck = text.splitlines()
    lines = [deck[0], f".param vdd={vdd}"]
    lines += [f".param {name}={value!r}" for name, value in (params or {}).items()]
    lines += [cell] + deck[1:]
    path = Path(folder) / f"{Path(bench).name}.sp"
    path.write_text("\n".join(lines) + "\n")

    env = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(
        ["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True, timeout=BACKSTOP_S
    )
    output = run.stdout + run.stderr
    if run.returncode != 0 or re.search(r"^\s*Error", output, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"ngspice failed on {bench}:\n{output[-2000:]}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise BenchError(f"{bench} printed no figure:\n{output[-2000:]}")
    return figures


def mirror_standin(cell, unit_w, scales=None, kp=100e-6, lam=0.0, extra=()):
    """Square-law PMOS in place of a mirror cell, one device a group, its width scaled by scales[group], with
    channel-length modulation lam (1/V) and extra lines inside the subcircuit."""
    from farbias.cells import by_name

    params = by_name(cell)
    scales = scales or {}
    lines = [
        f"* Square-law stand-in for {cell}",
        f".model unit_{cell} pmos (level=1 vto=-0.4 kp={kp!r} lambda={lam!r})",
        f".subckt {cell} " + " ".join(params.ports()),
    ]
    for group, count in params.groups.items():
        width = count * unit_w * scales.get(group, 1.0)
        lines.append(f"M{group} D_{group} G VDD VDD unit_{cell} w={width!r} l=1e-6")
    lines += list(extra)
    return "\n".join(lines + [".ends"])


def pair_standin(cell, device, b_shift=0.0, b_scale=1.0, kp=100e-6, width=16e-6):
    """Square-law halves in place of a pair cell; half B has its threshold moved by b_shift and kp scaled by b_scale."""
    polarity = 1 if device == "nmos" else -1
    bulk = "VSS" if device == "nmos" else "VDD"
    vto = 0.4 * polarity
    lines = [
        f"* Square-law stand-in for {cell}",
        f".model half_a_{cell} {device} (level=1 vto={vto!r} kp={kp!r})",
        f".model half_b_{cell} {device} (level=1 vto={vto + b_shift!r} kp={kp * b_scale!r})",
        f".subckt {cell} G_A G_B D_A D_B S {bulk}",
        f"MA D_A G_A S {bulk} half_a_{cell} w={width!r} l=1e-6",
        f"MB D_B G_B S {bulk} half_b_{cell} w={width!r} l=1e-6",
    ]
    return "\n".join(lines + [".ends"])


def trim_standin(bits, base, unit, paths, shorts=None, top="TOP", extra=(), vdd=1.2):
    """Ideal trim_ladder_<bits>b: one resistor for the base and one a segment, and across segment k an ngspice
    switch with paths[k] as its on resistance. shorts[k] puts a resistor across segment k whatever its switch does."""
    cell = f"trim_ladder_{bits}b"
    gates = " ".join(f"G{k}" for k in range(bits))
    lines = [f"* Ideal stand-in for {cell}", f".subckt {cell} TOP {gates} VSS"]
    joints = ["VSS"] + [f"J{k}" for k in range(1, bits + 1)]
    for k in range(bits):
        low, high = joints[k], joints[k + 1]
        lines.append(f"RS{k} {high} {low} {2**k * unit!r}")
        lines.append(f".model path{k} sw vt={vdd / 2!r} vh=0 ron={paths[k]!r} roff=1e12")
        lines.append(f"S{k} {high} {low} G{k} VSS path{k}")
        if shorts and k in shorts:
            lines.append(f"RX{k} {high} {low} {shorts[k]!r}")
    lines.append(f"RB {joints[-1]} {top} {base * unit!r}")
    lines += list(extra)
    return "\n".join(lines + [".ends"])


def kit_models(folder, process="tt", mismatch=False):
    """Lines that load the kit's MOS models at a process corner and 27 C, with their mismatch when asked, and the
    compiled models in .spiceinit."""
    from farbias.kit import kit_root

    root = kit_root() / "libs.tech" / "ngspice"
    osdi = sorted((root / "osdi").glob("*.osdi"))
    if not osdi:
        raise BenchError(f"no compiled models under {root / 'osdi'}")
    (Path(folder) / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi))
    library = f"mos_{process}_mismatch" if mismatch else f"mos_{process}"
    return [f".lib {root / 'models' / 'cornerMOSlv.lib'} {library}", ".temp 27"]


def run_ngspice(path):
    env = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(
        ["ngspice", "-b", path.name], cwd=path.parent, env=env, capture_output=True, text=True, timeout=BACKSTOP_S
    )
    output = run.stdout + run.stderr
    if run.returncode != 0 or re.search(r"^\s*Error", output, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"ngspice failed on {path.name}:\n{output[-2000:]}")
    return output


def unit_compliance(folder, process, w_um, l_um, fingers, current, vdd=1.2, step=1e-3, device="sg13_lv_pmos"):
    """Compliance of one sg13_lv_pmos unit from two plain runs: its diode voltage VSG at the current, then its drain
    swept from VSD = 0 to VSG with the gate held at VSG. Returns (VSG, the highest VSD at which the current is under
    99 % of its value at VSD = VSG, interpolated)."""
    folder = Path(folder)
    device = f"{device} w={w_um}u l={l_um}u ng={fingers}"
    diode = folder / f"diode_{process}.sp"
    diode.write_text("\n".join([
        "* One unit, diode-connected",
        *kit_models(folder, process),
        f"Vdd vdd 0 {vdd}",
        f"Id g 0 {current!r}",
        f"Xm g g vdd vdd {device}",
        ".control", "op", "print v(g)", ".endc", ".end", "",
    ]))
    match = re.search(r"^v\(g\) = ([-+0-9.eE]+)$", run_ngspice(diode), re.MULTILINE)
    if not match:
        raise BenchError(f"{diode.name} printed no gate voltage")
    vsg = vdd - float(match.group(1))

    points = int(round(vsg / step))
    sweep = folder / f"sweep_{process}.sp"
    sweep.write_text("\n".join([
        "* One unit, gate held, drain swept",
        *kit_models(folder, process),
        ".options reltol=1e-6",
        f"Vdd vdd 0 {vdd}",
        f"Vg g 0 {vdd - vsg!r}",
        f"Vd d 0 {vdd - vsg!r}",
        f"Xm d g vdd vdd {device}",
        ".control",
        f"op",
        "let reference = i(vd)",
        'echo "point 0 $&reference"',
        *[line for k in range(points, -1, -1) for line in (
            f"alter vd dc = {vdd - k * step!r}", "op", "let value = i(vd)", f'echo "point {k * step!r} $&value"'
        )],
        ".endc", ".end", "",
    ]))
    rows = re.findall(r"^point ([-+0-9.eE]+) ([-+0-9.eE]+)$", run_ngspice(sweep), re.MULTILINE)
    if len(rows) != points + 2:
        raise BenchError(f"{sweep.name} gave {len(rows)} of {points + 2} points")
    reference = float(rows[0][1])
    curve = [(float(vsd), float(amps) / reference) for vsd, amps in rows[1:]]
    curve.sort(reverse=True)
    for (upper_vsd, upper), (lower_vsd, lower) in zip(curve, curve[1:]):
        if lower < 0.99 <= upper:
            return vsg, lower_vsd + (0.99 - lower) / (upper - lower) * (upper_vsd - lower_vsd)
    raise BenchError(f"{sweep.name}: no 99 % crossing")


def block_on_kit(block, folder, temp=27):
    """Header lines for a block's benches: the kit's MOS, resistor and npn models at tt, the temperature and the
    block's schematic as its generator builds it today, with the sweeps' reltol for the single points too."""
    from farbias.build import schematic
    from farbias.circuits.primitives import write
    from farbias.kit import kit_root

    netlist = Path(folder).resolve() / f"{block.name}.spice"
    if not netlist.exists():
        write(schematic(block), netlist)
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    lines = [line for line in kit_models(folder, "tt") if not line.startswith(".temp")]
    lines += [
        ".options reltol=1e-5",
        f".lib {models / 'cornerRES.lib'} res_typ",
        f".lib {models / 'cornerHBT.lib'} hbt_typ",
        f".temp {temp}",
        f".include {netlist}",
    ]
    return "\n".join(lines)


def kit_cell(cell, process, folder, seed=None, netlist=None, options=()):
    """The cell on the kit's MOS models at a process corner, with the mismatch models and their seed when seed
    is given, as header lines for run_bench. The netlist is the cell's schematic, written into folder, unless
    one is given. Writes .spiceinit into folder."""
    if netlist is None:
        from farbias.build import schematic
        from farbias.cells import by_name
        from farbias.circuits.primitives import write

        netlist = Path(folder).resolve() / f"{cell}.spice"
        write(schematic(by_name(cell)), netlist)
    lines = kit_models(folder, process, mismatch=seed is not None) + [f".include {Path(netlist).resolve()}"]
    options = ([f"seed={seed}"] if seed is not None else []) + list(options)
    if options:
        lines.insert(1, ".option " + " ".join(options))
    return "\n".join(lines)
