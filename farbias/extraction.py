"""Read extracted netlists and compare two extractions of the same cells.

Usage: python -m farbias.extraction compare CONFIG [CELL ...] [--magic build/magic] [--kpex build/kpex] [--ports]
"""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# Magic and signoff tie floating nets to ground through 1e15 ohm (and Magic writes some 1e10 ohm
# substrate paths), so anything from 1 Gohm up is taken as open
OPEN_OHM = 1e9
GROUND = "0"

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*")


class NetlistError(Exception):
    pass


def spice_number(text):
    """A SPICE value such as 4u, 0.9u, 1meg or 1e-06, in base units."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise NetlistError(f"not a SPICE number: {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def is_number(text):
    return NUMBER.fullmatch(text.strip().lower()) is not None


@dataclass
class Cell:
    name: str
    layout: Path
    schematic: Path


def configured_cells(config_path):
    """Cells of a sign-off configuration, with their layout and schematic paths."""
    config = tomllib.loads(Path(config_path).read_text())
    library = config.get("library", {})
    overrides = {entry["name"]: entry for entry in config.get("cell", [])}
    names = list(library.get("cells", []))
    names += [name for name in overrides if name not in names]

    cells = []
    for name in names:
        settings = {**library, **overrides.get(name, {})}
        for key in ("layout", "schematic"):
            if not settings.get(key):
                raise NetlistError(f"{config_path}: cell {name} has no {key}")
        cells.append(Cell(
            name,
            Path(settings["layout"].format(cell=name)),
            Path(settings["schematic"].format(cell=name)),
        ))
    return cells


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def split_instance(fields):
    """Name, nodes, model and parameters of an instance line."""
    first_parameter = next((i for i, item in enumerate(fields) if "=" in item), len(fields))
    if first_parameter < 3:
        raise NetlistError(f"instance without nodes or model: {' '.join(fields)}")
    return fields[0], fields[1:first_parameter - 1], fields[first_parameter - 1], fields[first_parameter:]


@dataclass
class Device:
    name: str
    model: str
    nodes: list


@dataclass
class Netlist:
    cell: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)  # (node, node, ohm)
    capacitors: list = field(default_factory=list)  # (node, node, farad)


def parse(text, cell, source="netlist"):
    """The flat subcircuit CELL of an extracted netlist. Anything it can't place is an error."""
    netlist = None
    done = False
    for line in logical_lines(text):
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if netlist is not None or len(fields) < 2:
                raise NetlistError(f"{source}: nested or empty .subckt: {line}")
            if fields[1] == cell:
                netlist = Netlist(cell, fields[2:])
                done = False
            else:
                raise NetlistError(f"{source}: subcircuit {fields[1]} is not the flat cell {cell}")
            continue
        if keyword == ".ends":
            if netlist is None:
                raise NetlistError(f"{source}: .ends without .subckt")
            done = True
            continue
        if keyword == ".end" and (netlist is None or done):
            continue
        if netlist is None or done:
            raise NetlistError(f"{source}: line outside the subcircuit: {line}")

        kind = keyword[0]
        if kind in "rc" and len(fields) >= 4 and is_number(fields[3]):
            value = spice_number(fields[3])
            if value < 0:
                raise NetlistError(f"{source}: negative value: {line}")
            (netlist.resistors if kind == "r" else netlist.capacitors).append((fields[1], fields[2], value))
        elif kind in "xmqdrc":
            name, nodes, model, parameters = split_instance(fields)
            # An R or C line is a wire with a value or a kit device with its sizes
            if is_number(model) or (kind in "rc" and not parameters):
                raise NetlistError(f"{source}: unexpected line: {line}")
            netlist.devices.append(Device(name, model, nodes))
        else:
            raise NetlistError(f"{source}: unexpected line: {line}")

    if netlist is None:
        raise NetlistError(f"{source}: no .subckt {cell}")
    if not done:
        raise NetlistError(f"{source}: .subckt {cell} has no .ends")
    if not netlist.devices:
        raise NetlistError(f"{source}: {cell} holds no device")
    return netlist


def read(path, cell):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    return parse(path.read_text(), cell, str(path))


def resistive_groups(netlist):
    """Nodes joined through wiring resistors under OPEN_OHM, as node -> group index."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    nodes = set(netlist.ports)
    for device in netlist.devices:
        nodes.update(device.nodes)
    for a, b, _ in netlist.resistors + netlist.capacitors:
        nodes.update((a, b))
    for node in nodes:
        root(node)
    for a, b, ohm in netlist.resistors:
        if ohm < OPEN_OHM:
            parent[root(a)] = root(b)
    return {node: root(node) for node in nodes}


def floating_nodes(netlist):
    """Nodes whose resistive group holds no port, no device terminal and not ground."""
    group = resistive_groups(netlist)
    anchored = {group[node] for node in netlist.ports}
    anchored.update(group[node] for device in netlist.devices for node in device.nodes)
    if GROUND in group:
        anchored.add(group[GROUND])
    return {node for node, root in group.items() if root not in anchored}


def wiring_farad(netlist):
    return sum(value for _, _, value in netlist.capacitors)


def floating_farad(netlist):
    floating = floating_nodes(netlist)
    return sum(value for a, b, value in netlist.capacitors if a in floating or b in floating)


def series_ohm(netlist, port):
    """Resistance from the port to the farthest device terminal on its net.

    The terminal is the one with the largest two-point resistance to the port through the wiring
    resistors, found by grounding the port and injecting 1 A at each terminal. None where the
    netlist has no wiring resistance at all (a capacitance-only extraction), or no terminal on the net.
    """
    if port not in netlist.ports:
        raise NetlistError(f"{netlist.cell} has no port {port}")
    if not netlist.resistors:
        return None

    group = resistive_groups(netlist)
    net = group[port]
    terminals = {node for device in netlist.devices for node in device.nodes if group[node] == net}
    if not terminals:
        return None
    others = sorted({node for node in group if group[node] == net} - {port})
    if not terminals - {port}:
        return 0.0

    index = {node: i for i, node in enumerate(others)}
    conductance = np.zeros((len(others), len(others)))
    for a, b, ohm in netlist.resistors:
        if ohm >= OPEN_OHM or group[a] != net or a == b:
            continue
        if ohm <= 0:
            raise NetlistError(f"{netlist.cell}: a wiring resistor of {ohm} ohm between {a} and {b}")
        g = 1.0 / ohm
        for x, y in ((a, b), (b, a)):
            if x in index:
                conductance[index[x], index[x]] += g
                if y in index:
                    conductance[index[x], index[y]] -= g

    targets = sorted(terminals - {port})
    injections = np.zeros((len(others), len(targets)))
    for column, node in enumerate(targets):
        injections[index[node], column] = 1.0
    voltages = np.linalg.solve(conductance, injections)
    return max(voltages[index[node], column] for column, node in enumerate(targets))


@dataclass
class Summary:
    devices: int
    wiring_fF: float
    floating_fF: float
    series_ohm: dict


def summarise(netlist):
    return Summary(
        len(netlist.devices),
        wiring_farad(netlist) * 1e15,
        floating_farad(netlist) * 1e15,
        {port: series_ohm(netlist, port) for port in netlist.ports},
    )


def worst_port(summary):
    """The port with the largest series resistance, as (port, ohm), or (None, None)."""
    measured = [(ohm, port) for port, ohm in summary.series_ohm.items() if ohm is not None]
    if not measured:
        return None, None
    ohm, port = max(measured)
    return port, ohm


def ohm_text(ohm):
    return "-" if ohm is None else f"{ohm:.1f}"


def table(rows):
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m farbias.extraction")
    commands = parser.add_subparsers(dest="command", required=True)
    compare = commands.add_parser("compare", help="Magic against klayout-pex, cell by cell")
    compare.add_argument("config", type=Path)
    compare.add_argument("cells", nargs="*")
    compare.add_argument("--magic", default=Path("build/magic"), type=Path)
    compare.add_argument("--kpex", default=Path("build/kpex"), type=Path)
    compare.add_argument("--ports", action="store_true", help="also print every port's series resistance")
    args = parser.parse_args(argv)

    try:
        names = [cell.name for cell in configured_cells(args.config)]
    except (OSError, NetlistError, tomllib.TOMLDecodeError) as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 2
    unknown = set(args.cells) - set(names)
    if unknown:
        parser.error(f"not in {args.config}: {', '.join(sorted(unknown))}")
    names = [name for name in names if not args.cells or name in args.cells]

    summaries = {}
    failed = False
    for name in names:
        try:
            summaries[name] = (summarise(read(args.magic / f"{name}.spice", name)),
                               summarise(read(args.kpex / f"{name}.spice", name)))
        except NetlistError as error:
            print(f"extraction: {error}", file=sys.stderr)
            failed = True
    if failed:
        return 1

    rows = [["cell", "devices", "wiring fF", "floating fF", "worst port", "series ohm"],
            ["", "Magic/kpex", "Magic/kpex", "Magic/kpex", "Magic/kpex", "Magic/kpex"]]
    for name, (magic, kpex) in summaries.items():
        magic_port, magic_ohm = worst_port(magic)
        kpex_port, kpex_ohm = worst_port(kpex)
        rows.append([
            name,
            f"{magic.devices}/{kpex.devices}",
            f"{magic.wiring_fF:.2f}/{kpex.wiring_fF:.2f}",
            f"{magic.floating_fF:.2f}/{kpex.floating_fF:.2f}",
            f"{magic_port or '-'}/{kpex_port or '-'}",
            f"{ohm_text(magic_ohm)}/{ohm_text(kpex_ohm)}",
        ])
    print(table(rows))

    if args.ports:
        rows = [["cell", "port", "Magic ohm", "kpex ohm"]]
        for name, (magic, kpex) in summaries.items():
            for port in magic.series_ohm:
                rows.append([name, port, ohm_text(magic.series_ohm[port]), ohm_text(kpex.series_ohm.get(port))])
        print()
        print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
