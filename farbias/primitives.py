"""Parameter sets of the layout primitives, shared by the schematic and layout generators."""

import re
from dataclasses import dataclass

from .kit import KIT, KitError, rules
from .placement import PlacementError, common_centroid

# Kit minimum of the rppd body (PCell Wmin and Lmin)
RPPD_MIN_W_UM = 0.5
RPPD_MIN_L_UM = 0.5

_NAME = re.compile(r"[A-Za-z][A-Za-z0-9]*$")


class ParameterError(ValueError):
    pass


def check_kit(kit):
    if kit != KIT:
        raise ParameterError(str(KitError(f"unknown kit {kit!r}: farbias is drawn for {KIT} only")))


def _check_groups(name, groups, rows):
    if not groups:
        raise ParameterError(f"{name}: no groups")
    for group in groups:
        if not _NAME.match(group):
            raise ParameterError(f"{name}: group name {group!r} is not a plain identifier")
    try:
        common_centroid(groups, rows)
    except PlacementError as error:
        raise ParameterError(f"{name}: {error}") from None


def check_mos_size(name, device, finger_um, l_um, kit):
    kit_rules = rules(kit)
    min_w, min_l = kit_rules[f"{device}_minW"], kit_rules[f"{device}_minL"]
    if finger_um < min_w - 1e-9:
        raise ParameterError(f"{name}: {device} finger width {finger_um:g} um is under the kit's {min_w:g} um")
    if l_um < min_l - 1e-9:
        raise ParameterError(f"{name}: {device} length {l_um:g} um is under the kit's {min_l:g} um")
    if abs(finger_um / FINGER_GRID_UM - round(finger_um / FINGER_GRID_UM)) > 1e-6:
        raise ParameterError(f"{name}: finger width {finger_um:g} um is not a multiple of 10 nm")


@dataclass(frozen=True)
class NpnArray:
    name: str
    groups: dict
    rows: int = 1
    kit: str = KIT

    def check(self):
        check_kit(self.kit)
        _check_groups(self.name, self.groups, self.rows)
        return self

    def grid(self):
        """Placement with a dummy (None) at both ends of every row."""
        return [[None] + row + [None] for row in common_centroid(self.groups, self.rows)]

    def emitter_ports(self):
        return [f"E_{group}{index}" for group, count in self.groups.items() for index in range(count)]

    def ports(self):
        group_ports = [f"{terminal}_{group}" for group in self.groups for terminal in ("C", "B")]
        return group_ports + self.emitter_ports() + ["VSS"]


@dataclass(frozen=True)
class RppdArray:
    name: str
    units: int
    w_um: float
    l_um: float
    series: bool = True
    kit: str = KIT

    def check(self):
        check_kit(self.kit)
        if self.units < 1:
            raise ParameterError(f"{self.name}: {self.units} units, at least 1 is needed")
        if self.w_um < RPPD_MIN_W_UM:
            raise ParameterError(f"{self.name}: rppd width {self.w_um} um is under the kit's {RPPD_MIN_W_UM} um")
        if self.l_um < RPPD_MIN_L_UM:
            raise ParameterError(f"{self.name}: rppd length {self.l_um} um is under the kit's {RPPD_MIN_L_UM} um")
        return self

    def grid(self):
        """One row of unit indices with a dummy (None) at both ends."""
        return [[None] + list(range(self.units)) + [None]]

    def ports(self):
        if self.series:
            names = [f"T{index}" for index in range(self.units + 1)]
        else:
            names = [f"{end}{index}" for index in range(self.units) for end in ("P", "N")]
        return names + ["VSS"]


# Devices that each ring kind may enclose, and the port the ring carries
RING_DEVICES = {"substrate": ("nmos", "rppd"), "well": ("pmos",)}
RING_PORTS = {"substrate": "VSS", "well": "VDD"}
# The kit's PCells draw fingers under 0.3 um without contacts unless they sit on a 10 nm grid
FINGER_GRID_UM = 0.01


@dataclass(frozen=True)
class GuardRingCell:
    name: str
    ring: str
    device: str
    w_um: float
    l_um: float
    fingers: int = 1
    space_x_um: float = 1.0
    space_y_um: float = 1.0
    width_um: float = 1.0
    kit: str = KIT

    def check(self):
        from .layout.guard_ring import minimum_space, minimum_width

        check_kit(self.kit)
        if self.ring not in RING_DEVICES:
            raise ParameterError(f"{self.name}: unknown ring kind {self.ring!r}, use substrate or well")
        if self.device not in ("nmos", "pmos", "rppd"):
            raise ParameterError(f"{self.name}: unknown device {self.device!r}")
        if self.device not in RING_DEVICES[self.ring]:
            kind = "well" if self.device == "pmos" else "substrate"
            raise ParameterError(f"{self.name}: {self.device} belongs in a {kind} ring, not a {self.ring} ring")

        if self.fingers < 1 or (self.device == "rppd" and self.fingers != 1):
            raise ParameterError(f"{self.name}: {self.fingers} fingers, a {self.device} takes 1 or more (rppd exactly 1)")
        if self.device == "rppd":
            kit_rules = rules(self.kit)
            if self.w_um < kit_rules["rppd_minW"] - 1e-9:
                raise ParameterError(f"{self.name}: rppd width {self.w_um:g} um is under the kit's {kit_rules['rppd_minW']:g} um")
            if self.l_um < kit_rules["rppd_minL"] - 1e-9:
                raise ParameterError(f"{self.name}: rppd length {self.l_um:g} um is under the kit's {kit_rules['rppd_minL']:g} um")
        else:
            check_mos_size(self.name, self.device, self.w_um / self.fingers, self.l_um, self.kit)

        width = minimum_width()
        if self.width_um < width - 1e-9:
            raise ParameterError(f"{self.name}: ring width {self.width_um:g} um is under the minimum {width:g} um")
        space = minimum_space(self.ring)
        for axis, value in (("x", self.space_x_um), ("y", self.space_y_um)):
            if value < space - 1e-9:
                raise ParameterError(
                    f"{self.name}: space {value:g} um in {axis} to the {self.ring} ring is under the minimum {space:g} um"
                )
        return self

    def supply(self):
        return RING_PORTS[self.ring]

    def ports(self):
        terminals = ["P", "N"] if self.device == "rppd" else ["D", "G", "S"]
        return terminals + [self.supply()]


@dataclass(frozen=True, kw_only=True)
class MosArray:
    """Units of one MOS size in common-centroid rows, sources joined, a dummy finger at both row ends.

    Every unit has an even number of fingers, so both its outer columns are sources and
    neighbouring units share them.
    """

    name: str
    device: str
    groups: dict
    w_um: float
    l_um: float
    fingers: int
    rows: int = 1
    kit: str = KIT

    def check(self):
        check_kit(self.kit)
        if self.device not in ("nmos", "pmos"):
            raise ParameterError(f"{self.name}: unknown device {self.device!r}, use nmos or pmos")
        if self.fingers < 2 or self.fingers % 2:
            raise ParameterError(f"{self.name}: {self.fingers} fingers, a unit needs an even number of at least 2")
        check_mos_size(self.name, self.device, self.finger_um(), self.l_um, self.kit)
        _check_groups(self.name, self.groups, self.rows)
        return self

    def finger_um(self):
        return self.w_um / self.fingers

    def grid(self):
        """Placement of the units with a dummy (None) at both ends of every row."""
        return [[None] + row + [None] for row in common_centroid(self.groups, self.rows)]

    def ring(self):
        return "well" if self.device == "pmos" else "substrate"

    def supply(self):
        return RING_PORTS[self.ring()]


@dataclass(frozen=True, kw_only=True)
class PmosMirror(MosArray):
    """A PMOS current mirror: one gate line, sources on VDD, a drain port per group."""

    device: str = "pmos"

    def check(self):
        if self.device != "pmos":
            raise ParameterError(f"{self.name}: a mirror is drawn in pmos, not {self.device}")
        return super().check()

    def gate(self, group):
        return "G"

    def source(self):
        return "VDD"

    def ports(self):
        return ["G"] + [f"D_{group}" for group in self.groups] + ["VDD"]


@dataclass(frozen=True, kw_only=True)
class CentroidPair(MosArray):
    """A differential pair: halves A and B, a gate and drain port each, sources on the tail S."""

    def check(self):
        if set(self.groups) != {"A", "B"} or self.groups["A"] != self.groups["B"]:
            raise ParameterError(f"{self.name}: a pair has halves A and B of equal unit counts, got {self.groups}")
        if self.rows < 2:
            raise ParameterError(f"{self.name}: a two-dimensional common centroid needs at least 2 rows")
        return super().check()

    def gate(self, group):
        return f"G_{group}"

    def source(self):
        return "S"

    def ports(self):
        return ["G_A", "G_B", "D_A", "D_B", "S", self.supply()]


@dataclass(frozen=True, kw_only=True)
class TrimLadder:
    """A binary trim: a base of ladder units in series with segments of 1, 2, 4 ... units, each shorted by an nmos.

    The string starts at VSS with the LSB segment. Switch k lies across segment k, from joint J<k> (VSS for the
    LSB) to J<k+1>, and its gate G<k> high shorts the segment. The first row holds 2^(bits-1) units so that every
    joint but the top one lies in it (columns may widen it, in even steps); later rows hold one unit less and
    start with a fill dummy.
    """

    name: str
    base: int
    bits: int
    unit_w_um: float
    unit_l_um: float
    switch_fingers: int
    # Finger width of each bit's switch, LSB first
    switch_finger_um: tuple
    switch_l_um: float = 0.13
    columns: int = 0
    kit: str = KIT

    def check(self):
        check_kit(self.kit)
        if self.bits < 2:
            raise ParameterError(f"{self.name}: {self.bits} bits, a trim ladder needs at least 2")
        if self.base < 1:
            raise ParameterError(f"{self.name}: a base of {self.base} units, at least 1 is needed")
        if self.unit_w_um < RPPD_MIN_W_UM - 1e-9 or self.unit_l_um < RPPD_MIN_L_UM - 1e-9:
            raise ParameterError(
                f"{self.name}: ladder unit {self.unit_w_um:g} by {self.unit_l_um:g} um is under the kit's "
                f"{RPPD_MIN_W_UM:g} by {RPPD_MIN_L_UM:g} um"
            )
        if self.switch_fingers < 2 or self.switch_fingers % 2:
            raise ParameterError(f"{self.name}: {self.switch_fingers} switch fingers, a switch needs an even number of at least 2")
        if len(self.switch_finger_um) != self.bits:
            raise ParameterError(f"{self.name}: {len(self.switch_finger_um)} switch widths for {self.bits} bits")
        for finger in self.switch_finger_um:
            check_mos_size(self.name, "nmos", finger, self.switch_l_um, self.kit)
        least = 2 ** (self.bits - 1)
        if self.columns and (self.columns < least or self.columns % 2):
            raise ParameterError(f"{self.name}: {self.columns} columns, a {self.bits}-bit ladder needs an even number of at least {least}")
        return self

    def units(self):
        return self.base + 2**self.bits - 1

    def first_row(self):
        return self.columns or 2 ** (self.bits - 1)

    def joint(self, k):
        """Index of the unit just below joint J<k>."""
        return 2**k - 2

    def segment(self, k):
        """Unit indices of the segment of weight 2^k."""
        return range(2**k - 1, 2 ** (k + 1) - 1)

    def string_rows(self):
        """Unit indices row by row, in string order."""
        first = self.first_row()
        rest = list(range(first, self.units()))
        later = first - 1
        return [list(range(first))] + [rest[i:i + later] for i in range(0, len(rest), later)]

    def grid(self):
        """Unit index or None (dummy) at each site, rows bottom up, columns left to right."""
        width = self.first_row() + 2
        grid = []
        for r, units in enumerate(self.string_rows()):
            row = [None] * width
            if r == 0:
                row[1:1 + len(units)] = units
            else:
                columns = range(width - 2, 1, -1) if r % 2 else range(2, width - 1)
                for column, unit in zip(columns, units):
                    row[column] = unit
            grid.append(row)
        return grid

    def net_above(self, unit):
        """The string net at the top end of a unit."""
        if unit == self.units() - 1:
            return "TOP"
        for k in range(1, self.bits + 1):
            if unit == self.joint(k):
                return f"J{k}"
        return f"N{unit + 1}"

    def net_below(self, unit):
        return "VSS" if unit == 0 else self.net_above(unit - 1)

    def switch_nets(self, k):
        """Source and drain of the switch of bit k."""
        return ("VSS" if k == 0 else f"J{k}"), f"J{k + 1}"

    def ports(self):
        return ["TOP"] + [f"G{k}" for k in range(self.bits)] + ["VSS"]
