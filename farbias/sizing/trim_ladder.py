"""Switch widths of the trim ladders from hand equations and the switch table."""

from dataclasses import dataclass, replace

from ..primitives import FINGER_GRID_UM, TrimLadder
from . import SizingError
from .devices import SWITCH_L_UM, TABLE_VG, TABLE_WIDTHS_UM, rho, unit_ohm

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
