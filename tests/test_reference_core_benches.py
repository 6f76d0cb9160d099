import os
import subprocess
import tomllib

import pytest

from bench_running import FIGURE, ROOT, BenchError, block_on_kit, run_bench

ROWS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "reference_core.limits.toml").read_text())["spec"]}
DRIFT_MAX = ROWS["core_temperature"]["max"]
LINE_MAX = ROWS["core_line"]["max"]
SUPPLY_MAX = ROWS["core_supply"]["max"]

IT_AMPS = 5.6e-6
PORTS = "VDD VSS IT GATE AMP EQ1"


def run_core_bench(bench, cell, folder, **options):
    return run_bench(f"reference_core/{bench}", cell, folder, **options)


def printed_figures(folder, bench):
    """Names of every figure that the deck written by run_core_bench prints, whatever else ngspice says."""
    run = subprocess.run(
        ["ngspice", "-b", f"{bench}.sp"],
        cwd=folder,
        env=dict(os.environ, OMP_NUM_THREADS="1"),
        capture_output=True,
        text=True,
        timeout=120,
    )
    matches = (FIGURE.match(line.strip()) for line in (run.stdout + run.stderr).splitlines())
    return {match.group(1) for match in matches if match}


def assert_no_figure(bench, cell, folder, match, **options):
    with pytest.raises(BenchError, match=match):
        run_core_bench(bench, cell, folder, **options)
    assert printed_figures(folder, bench) == set()


def core_standin(current=repr(IT_AMPS), extra=(), ports=PORTS):
    """Ideal reference_core: I_T from a behavioural source, an expression of temper and V(VDD), and the gate line
    held to VSS, with extra lines inside."""
    lines = [
        "* Ideal stand-in for reference_core",
        f".subckt reference_core {ports}",
        f"BIT VDD IT I = {current}",
        "RGATE GATE VSS 1meg",
        *extra,
        ".ends",
    ]
    return "\n".join(lines)


def sided(variable, centre, low_end, high_end, low_pct, high_pct):
    """I_T that moves linearly from its value at centre to low_pct off it at low_end and high_pct off it at high_end."""
    low = f"{low_pct / 100!r} * ({centre!r} - {variable}) / {centre - low_end!r}"
    high = f"{high_pct / 100!r} * ({variable} - {centre!r}) / {high_end - centre!r}"
    return f"{IT_AMPS!r} * (1 + ({variable} < {centre!r} ? {low} : {high}))"


def hump(variable, height_pct, at, width):
    distance = f"(({variable} - {at!r}) / {width!r})"
    return f"{IT_AMPS!r} * (1 + {height_pct / 100!r} * exp(-{distance} * {distance}))"


def in_temperature(cold_pct, hot_pct):
    return sided("temper", 27.0, -20.0, 85.0, cold_pct, hot_pct)


def in_rail(low_pct, high_pct):
    return sided("V(VDD)", 1.2, 1.08, 1.32, low_pct, high_pct)


def assert_extremes(figures, name, values):
    """The deck's largest, highest and lowest change against the changes at the sweep's ends and its reference, to
    the sweep's reltol of 1e-5 on I_T."""
    values = list(values) + [0.0]
    assert figures[f"{name}_pct"] == pytest.approx(max(abs(v) for v in values), rel=1e-5, abs=1e-3)
    assert figures[f"{name}_high_pct"] == pytest.approx(max(values), rel=1e-5, abs=1e-3)
    assert figures[f"{name}_low_pct"] == pytest.approx(min(values), rel=1e-5, abs=1e-3)


# Temperature bench on stand-ins

def test_temperature_flat_current(tmp_path):
    assert_extremes(run_core_bench("temperature", core_standin(), tmp_path), "drift", [0.0])


@pytest.mark.parametrize(
    "cold,hot", [(0.8, -0.6), (-0.6, 0.8), (-0.8, 0.6), (0.6, -0.8), (0.3, 0.7), (-0.7, -0.3)],
    ids=["cold_rises", "hot_rises", "cold_falls", "hot_falls", "both_rise", "both_fall"],
)
def test_temperature_takes_the_larger_end(tmp_path, cold, hot):
    figures = run_core_bench("temperature", core_standin(in_temperature(cold, hot)), tmp_path)
    assert_extremes(figures, "drift", [cold, hot])


@pytest.mark.parametrize("height", [0.7, -0.7], ids=["rise", "dip"])
def test_temperature_finds_a_change_between_the_ends(tmp_path, height):
    # A narrow hump at 56 C, where the sweep has a point, with I_T back at its 27 C value at both ends
    figures = run_core_bench("temperature", core_standin(hump("temper", height, 56.0, 4.0)), tmp_path)
    assert_extremes(figures, "drift", [height])


@pytest.mark.parametrize("end", ["cold", "hot"])
@pytest.mark.parametrize("margin", [0.001, -0.001], ids=["past", "inside"])
def test_temperature_at_its_limit(tmp_path, end, margin):
    change = -(DRIFT_MAX + margin)
    cold, hot = (change, 0.0) if end == "cold" else (0.0, change)
    figures = run_core_bench("temperature", core_standin(in_temperature(cold, hot)), tmp_path)
    assert figures["drift_pct"] == pytest.approx(DRIFT_MAX + margin, rel=1e-5)
    assert (figures["drift_pct"] > DRIFT_MAX) == (margin > 0)


def test_temperature_holds_the_corner_rail(tmp_path):
    # I_T follows the rail alone
    figures = run_core_bench("temperature", core_standin(in_rail(2.0, -2.0)), tmp_path)
    assert_extremes(figures, "drift", [0.0])


@pytest.mark.parametrize(
    "current",
    [f"{IT_AMPS!r} * sqrt(60 - temper)", f"{IT_AMPS!r} * sqrt(temper - 30)"],
    ids=["stops_at_61C", "no_27C_point"],
)
def test_temperature_sweep_that_cannot_finish_prints_nothing(tmp_path, current):
    assert_no_figure("temperature", core_standin(current), tmp_path, "ngspice failed")


def test_temperature_without_its_reference_point_prints_nothing(tmp_path):
    # Deliberate test bug on a copy of the deck: the reference is looked up at 27.5 C, which the sweep never reaches
    edits = [("abs(temperature[k] - 27)", "abs(temperature[k] - 27.5)")]
    assert_no_figure("temperature", core_standin(), tmp_path, "did not finish", edits=edits)


def test_temperature_of_a_reversed_current_prints_nothing(tmp_path):
    assert_no_figure("temperature", core_standin(repr(-IT_AMPS)), tmp_path, "did not finish")


@pytest.mark.parametrize("bench", ["temperature", "line", "supply", "op"])
def test_standin_without_its_eq1_port_prints_nothing(tmp_path, bench):
    assert_no_figure(bench, core_standin(ports="VDD VSS IT GATE AMP"), tmp_path, "ngspice failed")


@pytest.mark.parametrize("bench", ["temperature", "line", "supply", "op"])
def test_missing_cell_prints_nothing(tmp_path, bench):
    assert_no_figure(bench, "", tmp_path, "unknown subckt")


# Line bench on stand-ins

def test_line_flat_current(tmp_path):
    assert_extremes(run_core_bench("line", core_standin(), tmp_path), "change", [0.0])


@pytest.mark.parametrize(
    "low,high", [(0.4, -0.3), (-0.3, 0.4), (-0.4, 0.3), (0.3, -0.4), (-0.2, 0.45), (0.45, -0.2)],
    ids=["low_rises", "high_rises", "low_falls", "high_falls", "slope_up", "slope_down"],
)
def test_line_takes_the_larger_end(tmp_path, low, high):
    figures = run_core_bench("line", core_standin(in_rail(low, high)), tmp_path)
    assert_extremes(figures, "change", [low, high])


@pytest.mark.parametrize("height", [0.45, -0.45], ids=["rise", "dip"])
def test_line_finds_a_change_between_the_ends(tmp_path, height):
    # A narrow hump at 1.26 V, a point of the sweep, with I_T back at its 1.2 V value at both ends
    figures = run_core_bench("line", core_standin(hump("V(VDD)", height, 1.26, 0.01)), tmp_path)
    assert_extremes(figures, "change", [height])


@pytest.mark.parametrize("end", ["low", "high"])
@pytest.mark.parametrize("margin", [0.001, -0.001], ids=["past", "inside"])
def test_line_at_its_limit(tmp_path, end, margin):
    change = LINE_MAX + margin
    low, high = (change, 0.0) if end == "low" else (0.0, change)
    figures = run_core_bench("line", core_standin(in_rail(low, high)), tmp_path)
    assert figures["change_pct"] == pytest.approx(LINE_MAX + margin, rel=1e-5)
    assert (figures["change_pct"] > LINE_MAX) == (margin > 0)


@pytest.mark.parametrize("temp", [-20, 27, 85])
def test_line_runs_at_the_temperature_it_is_given(tmp_path, temp):
    # The line slope grows with temperature: 0.3 % at 27 C over either half of the rail
    slope = "0.003 * (temper + 40) / 67 * (V(VDD) - 1.2) / 0.12"
    cell = f".temp {temp}\n" + core_standin(f"{IT_AMPS!r} * (1 + {slope})")
    figures = run_core_bench("line", cell, tmp_path)
    change = 0.3 * (temp + 40) / 67
    assert_extremes(figures, "change", [change, -change])


def test_line_sweeps_around_the_corner_rail(tmp_path):
    # At a 1.0 V corner the sweep runs from 0.9 to 1.1 V against 1.0 V
    cell = core_standin(f"{IT_AMPS!r} * (1 + 0.02 * (V(VDD) - 1.0))")
    figures = run_core_bench("line", cell, tmp_path, vdd=1.0)
    assert_extremes(figures, "change", [0.2, -0.2])


@pytest.mark.parametrize(
    "current",
    [f"{IT_AMPS!r} * sqrt(1.25 - V(VDD))", f"{IT_AMPS!r} * sqrt(V(VDD) - 1.25)"],
    ids=["stops_at_1p25V", "no_1p2V_point"],
)
def test_line_sweep_that_cannot_finish_prints_nothing(tmp_path, current):
    assert_no_figure("line", core_standin(current), tmp_path, "ngspice failed")


def test_line_without_its_reference_point_prints_nothing(tmp_path):
    # Deliberate test bug on a copy of the deck: the reference is looked up between two points of the sweep
    edits = [("abs(factor[k] - 1)", "abs(factor[k] - 1.001)")]
    assert_no_figure("line", core_standin(), tmp_path, "did not finish", edits=edits)


def test_line_of_a_reversed_current_prints_nothing(tmp_path):
    assert_no_figure("line", core_standin(repr(-IT_AMPS)), tmp_path, "did not finish")


# Supply and operating-point benches on stand-ins

def test_supply_is_i_t_alone_for_a_cell_of_one_branch(tmp_path):
    figures = run_core_bench("supply", core_standin(), tmp_path)
    assert figures["core_ua"] == pytest.approx(IT_AMPS * 1e6, rel=1e-6)


def test_supply_counts_every_branch(tmp_path):
    # I_T, 30 uA from the rail to VSS and 4 uA from the rail through Q1's emitter ammeter
    extra = ["RRAIL VDD VSS 40k", "BQ1 VDD EQ1 I = 4u"]
    figures = run_core_bench("supply", core_standin(extra=extra), tmp_path)
    assert figures["core_ua"] == pytest.approx(5.6 + 30 + 4, rel=1e-6)


@pytest.mark.parametrize("margin", [0.01, -0.01], ids=["past", "inside"])
def test_supply_at_its_limit(tmp_path, margin):
    total = SUPPLY_MAX + margin
    rail_ohm = 1.2 / ((total - IT_AMPS * 1e6) * 1e-6)
    figures = run_core_bench("supply", core_standin(extra=[f"RRAIL VDD VSS {rail_ohm!r}"]), tmp_path)
    assert figures["core_ua"] == pytest.approx(total, rel=1e-6)
    assert (figures["core_ua"] > SUPPLY_MAX) == (margin > 0)


def test_supply_of_a_cell_that_feeds_the_rail_prints_nothing(tmp_path):
    extra = ["BFEED VSS VDD I = 50u"]
    assert_no_figure("supply", core_standin(extra=extra), tmp_path, "no operating point")


@pytest.mark.parametrize("bench", ["supply", "op"])
def test_failed_operating_point_prints_nothing(tmp_path, bench):
    assert_no_figure(bench, core_standin(f"{IT_AMPS!r} * sqrt(-1 - temper)"), tmp_path, "ngspice failed")


@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
def test_op_reads_i_t_at_the_corner_rail(tmp_path, vdd):
    figures = run_core_bench("op", core_standin(f"{IT_AMPS!r} * (1 + (V(VDD) - 1.2))"), tmp_path, vdd=vdd)
    assert figures["it_ua"] == pytest.approx(IT_AMPS * 1e6 * (1 + vdd - 1.2), rel=1e-6)


def test_op_of_a_reversed_current_prints_nothing(tmp_path):
    assert_no_figure("op", core_standin(repr(-IT_AMPS)), tmp_path, "no operating point")


# The schematic on the kit's models at tt, against single operating points and its own branch currents

def core_on_kit(folder, temp=27):
    """Header lines for run_core_bench: the models and the schematic of block_on_kit."""
    from farbias.cells import REFERENCE_CORE

    return block_on_kit(REFERENCE_CORE, folder, temp)


def changes(points, reference):
    return [(value / points[reference] - 1) * 100 for key, value in points.items() if key != reference]


def test_temperature_drift_against_single_points_on_the_kit(tmp_path):
    # On today's design the largest change sits at -20 C, but I_T peaks inside the range, so the
    # separate operating points at the ends bound the sweep's highest change from below
    sweep = run_core_bench("temperature", core_on_kit(tmp_path), tmp_path)
    points = {temp: run_core_bench("op", core_on_kit(tmp_path, temp), tmp_path)["it_ua"] for temp in (-20, 27, 85)}
    values = list(changes(points, 27)) + [0.0]
    assert sweep["drift_pct"] == pytest.approx(max(abs(v) for v in values), abs=1e-3)
    assert sweep["drift_low_pct"] == pytest.approx(min(values), abs=1e-3)
    assert sweep["drift_high_pct"] >= max(values) - 1e-3
    assert sweep["drift_pct"] > 0.01


def test_line_change_against_single_points_on_the_kit(tmp_path):
    # At -20 C, where the line term is largest
    header = core_on_kit(tmp_path, -20)
    sweep = run_core_bench("line", header, tmp_path)
    points = {vdd: run_core_bench("op", header, tmp_path, vdd=vdd)["it_ua"] for vdd in (1.08, 1.2, 1.32)}
    assert_extremes_near(sweep, "change", changes(points, 1.2))
    assert sweep["change_pct"] > 0.01


def assert_extremes_near(figures, name, values):
    # Each operating point stops within the solver's tolerance of the swept one
    values = list(values) + [0.0]
    assert figures[f"{name}_pct"] == pytest.approx(max(abs(v) for v in values), abs=1e-3)
    assert figures[f"{name}_high_pct"] == pytest.approx(max(values), abs=1e-3)
    assert figures[f"{name}_low_pct"] == pytest.approx(min(values), abs=1e-3)


def statements(text):
    """Netlist statements with their continuation lines joined, comments left out."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+"):
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def rail_devices(netlist_text, top="reference_core", rail="VDD"):
    """ngspice name and drain net of every PMOS device whose source sits on the cell's rail, down the hierarchy."""
    cells = {}
    cell = None
    for statement in statements(netlist_text):
        fields = statement.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            cell = fields[1]
            cells[cell] = (fields[2:], [])
        elif keyword == ".ends":
            cell = None
        elif cell:
            cells[cell][1].append([field for field in fields if "=" not in field])

    def walk(name, nets, path):
        for instance, *nodes, model in cells[name][1]:
            mapped = [nets.get(node, f"{path}.{node}") for node in nodes]
            if model in cells:
                yield from walk(model, dict(zip(cells[model][0], mapped)), f"{path}.{instance}")
            elif model == "sg13_lv_pmos" and mapped[2] == rail:
                yield f"n.{path}.{instance}.nsg13_lv_pmos".lower(), mapped[0]

    ports = cells[top][0]
    return list(walk(top, dict(zip(ports, ports)), "xdut"))


def test_supply_against_its_branch_currents_on_the_kit(tmp_path):
    # Every current from the rail enters a PMOS source: the core mirror (I_T through M3 included), the OTA1 load,
    # the tail's bias copy and the start-up sense mirror. Gate and well leakage are left out, so the sum may fall
    # short by a few nA, and a branch left out of the sum would show.
    header = core_on_kit(tmp_path)
    devices = rail_devices((tmp_path / "reference_core.spice").read_text())
    reads = "".join(
        f"  let branch{k}_ua = @{device}[ids] * 1e6\n  print branch{k}_ua\n" for k, (device, _) in enumerate(devices)
    )
    figures = run_core_bench("supply", header, tmp_path, edits=[("  print core_ua\n", "  print core_ua\n" + reads)])
    branches = [figures[f"branch{k}_ua"] for k in range(len(devices))]
    assert min(branches) > -1e-6
    assert figures["core_ua"] == pytest.approx(sum(branches), rel=0.002)

    it_ua = run_core_bench("op", header, tmp_path)["it_ua"]
    drains = [drain for _, drain in devices]
    assert drains.count("IT") == 1
    assert branches[drains.index("IT")] == pytest.approx(it_ua, rel=1e-4)
