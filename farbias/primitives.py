"""Parameter sets of the layout primitives, shared by the schematic and layout generators."""

import re
from dataclasses import dataclass

from .kit import KIT, KitError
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


@dataclass(frozen=True)
class NpnArray:
    name: str
    groups: dict
    rows: int = 1
    kit: str = KIT

    def check(self):
        _check_kit(self.kit)
        if not self.groups:
            raise ParameterError(f"{self.name}: no groups")
        for group in self.groups:
            if not _NAME.match(group):
                raise ParameterError(f"{self.name}: group name {group!r} is not a plain identifier")
        try:
            common_centroid(self.groups, self.rows)
        except PlacementError as error:
            raise ParameterError(f"{self.name}: {error}") from None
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
