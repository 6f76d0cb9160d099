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


def _check_kit(kit):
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


def _check_mos_size(name, device, finger_um, l_um, kit):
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
        _check_kit(self.kit)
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
        _check_kit(self.kit)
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

        _check_kit(self.kit)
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
            _check_mos_size(self.name, self.device, self.w_um / self.fingers, self.l_um, self.kit)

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
        _check_kit(self.kit)
        if self.device not in ("nmos", "pmos"):
            raise ParameterError(f"{self.name}: unknown device {self.device!r}, use nmos or pmos")
        if self.fingers < 2 or self.fingers % 2:
            raise ParameterError(f"{self.name}: {self.fingers} fingers, a unit needs an even number of at least 2")
        _check_mos_size(self.name, self.device, self.finger_um(), self.l_um, self.kit)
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
