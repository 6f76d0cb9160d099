"""Extract every cell of a sign-off configuration with klayout-pex (2.5D engine).

Usage: python -m farbias.kpex CONFIG [CELL ...] [--jobs 3] [--out build/kpex] [--kpex .venv-kpex/bin/kpex]
"""

import argparse
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .extraction import NetlistError, configured_cells, logical_lines, spice_number, split_instance

# The kit's LVS reader in klayout-pex takes these as M, R and Q devices and drops X calls to them
DEVICE_LINES = {
    "sg13_lv_nmos": ("M", {}),
    "sg13_lv_pmos": ("M", {}),
    "sg13_hv_nmos": ("M", {}),
    "sg13_hv_pmos": ("M", {}),
    "rppd": ("R", {}),
    # The emitter that the kit's LVS extracts from an npn13G2 PCell. The model reads only Nx.
    "npn13G2": ("Q", {"le": "0.9u", "we": "0.07u"}),
}

# RC mode refuses layouts with an npn13G2 emitter window (33/0), which its tech data lacks
CAPACITANCE_ONLY = {"npn13G2"}

LVS_MATCHED = "Netlists match."
SUBSTRATE = "sub!"


class KpexError(Exception):
    pass


def device_lines(name, nodes, model, parameters):
    prefix, fixed = DEVICE_LINES[model]
    values = {}
    for parameter in parameters:
        key, _, value = parameter.partition("=")
        values[key.lower()] = value.strip("'\"")
    values.update(fixed)

    # The kit's LVS extracts one MOS device a finger and does not combine them, so a device of ng
    # fingers goes in as ng devices of w/ng
    fingers = 1
    if prefix == "M" and "ng" in values:
        fingers = round(spice_number(values.pop("ng")))
        if fingers < 1:
            raise KpexError(f"{name}: ng under 1")
        values["w"] = f"{spice_number(values['w']) / fingers * 1e6:.6g}u"

    text = " ".join(f"{key}={value}" for key, value in values.items())
    base = prefix + name[1:]
    names = [base] if fingers == 1 else [f"{base}_{finger}" for finger in range(fingers)]
    return [" ".join([device, *nodes, model, text]) for device in names]


def kpex_schematic(text):
    """The schematic as klayout-pex's LVS reader needs it: kit devices as M, R and Q lines."""
    out = []
    for line in logical_lines(text):
        fields = line.split()
        if not fields or fields[0][0] not in "xX":
            out.append(line)
            continue
        name, nodes, model, parameters = split_instance(fields)
        if model in DEVICE_LINES:
            out.extend(device_lines(name, nodes, model, parameters))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def subcircuit_ports(text, cell):
    for line in logical_lines(text):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise KpexError(f"no .SUBCKT {cell} in the netlist")


def with_port_order(netlist, cell, ports):
    """The netlist with the schematic's port order, and a note where the ports differ.

    klayout-pex orders the ports its own way, and the benches call the cell in the schematic's order.
    Where the port sets differ (a broken layout) the header stays as kpex wrote it, for signoff's lvs.
    """
    extracted = subcircuit_ports(netlist, cell)

    # A cell without a substrate tap (a pmos in its well ring) leaves kpex's substrate net sub! as an
    # extra port. It carries only capacitance, and goes to ground as in signoff's own extraction.
    if SUBSTRATE in extracted and SUBSTRATE not in ports:
        netlist = re.sub(rf"(?<=\s){re.escape(SUBSTRATE)}(?=\s|$)", "0", netlist, flags=re.M)
        extracted.remove(SUBSTRATE)
    if sorted(extracted) != sorted(ports):
        note = f"extracted ports {' '.join(extracted)} differ from the schematic's {' '.join(ports)}"
        ports = extracted
    else:
        note = None

    lines = netlist.splitlines()
    start = next(i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\b", line, re.I))
    end = start + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    return "\n".join([*lines[:start], f".SUBCKT {cell} {' '.join(ports)}", *lines[end:]]) + "\n", note


def mode(schematic_text):
    """RC where the 2.5D engine can take every device, CC (no resistance) otherwise."""
    models = {split_instance(line.split())[2] for line in logical_lines(schematic_text)
              if line[:1] and line[0] in "xXqQ"}
    return "CC" if models & CAPACITANCE_ONLY else "RC"


def extract(cell, out_dir, kpex):
    """Run klayout-pex on one cell and write OUT/CELL.spice. Returns the log lines to print."""
    netlist = out_dir / f"{cell.name}.spice"
    netlist.unlink(missing_ok=True)
    for path in (cell.layout, cell.schematic):
        if not path.is_file():
            raise KpexError(f"{path} is missing")

    run_dir = out_dir / cell.name
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    schematic_text = cell.schematic.read_text()
    schematic = run_dir / f"{cell.name}.schematic.spice"
    schematic.write_text(kpex_schematic(schematic_text))
    raw = run_dir / f"{cell.name}.kpex.spice"
    log = run_dir / "kpex.log"
    chosen = mode(schematic_text)

    command = [
        str(kpex), "extract", "--pdk", "ihp-sg13g2", "--2.5D", "--mode", chosen, "--threads", "1",
        "--gds", str(cell.layout), "--schematic", str(schematic), "--cell", cell.name,
        "--out-dir", str(run_dir / "run"), "--out-netlist", str(raw),
    ]
    with log.open("w") as stream:
        stream.write(" ".join(command) + "\n")
        stream.flush()
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0 or not raw.is_file():
        raise KpexError(f"klayout-pex failed (exit {result.returncode}), see {log}")

    # kpex exits 0 and still writes a netlist when its LVS fails. A broken layout must reach signoff's
    # lvs and benches (the planted faults rely on it), so a mismatch is only reported here.
    messages = [f"{cell.name}: {chosen} mode, wrote {netlist}"]
    if LVS_MATCHED not in log.read_text():
        messages.append(f"{cell.name}: kpex's LVS did not match the schematic, see {log}")

    text, note = with_port_order(raw.read_text(), cell.name, subcircuit_ports(schematic_text, cell.name))
    if note:
        messages.append(f"{cell.name}: {note}")
    netlist.write_text(text)
    return messages


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m farbias.kpex")
    parser.add_argument("config", type=Path)
    parser.add_argument("cells", nargs="*", help="cell names, every cell of the configuration by default")
    parser.add_argument("--out", default=Path("build/kpex"), type=Path)
    parser.add_argument("--kpex", default=Path(".venv-kpex/bin/kpex"), type=Path)
    parser.add_argument("--jobs", default=3, type=int)
    args = parser.parse_args(argv)

    try:
        cells = configured_cells(args.config)
    except (OSError, NetlistError, tomllib.TOMLDecodeError) as error:
        print(f"kpex: {error}", file=sys.stderr)
        return 2
    unknown = set(args.cells) - {cell.name for cell in cells}
    if unknown:
        parser.error(f"not in {args.config}: {', '.join(sorted(unknown))}")
    if args.cells:
        cells = [cell for cell in cells if cell.name in args.cells]
    if not shutil.which(str(args.kpex)):
        print(f"kpex: {args.kpex} is not installed (make venv-kpex)", file=sys.stderr)
        return 2

    args.out.mkdir(parents=True, exist_ok=True)

    def run(cell):
        try:
            return True, extract(cell, args.out, args.kpex)
        except (KpexError, NetlistError, OSError) as error:
            return False, [f"{cell.name}: {error}"]

    status = 0
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for ok, messages in pool.map(run, cells):
            for message in messages:
                print(message if ok else f"kpex: {message}", flush=True)
            status = status if ok else 1
    return status


if __name__ == "__main__":
    sys.exit(main())
