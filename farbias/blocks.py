"""Parameter sets of the blocks built from the primitives, shared by the sizing code and the schematic generators."""

from dataclasses import dataclass

from .kit import KIT
from .primitives import CentroidPair, NpnArray, ParameterError, PmosMirror, RPPD_MIN_L_UM, RPPD_MIN_W_UM, check_kit, check_mos_size


@dataclass(frozen=True)
class Mos:
    """One plain transistor: total width, length and fingers, as the kit's PCell takes them."""

    device: str
    w_um: float
    l_um: float
    fingers: int = 1

    def finger_um(self):
        return self.w_um / self.fingers

    def check(self, name, kit=KIT):
        if self.device not in ("nmos", "pmos"):
            raise ParameterError(f"{name}: unknown device {self.device!r}, use nmos or pmos")
        if self.fingers < 1:
            raise ParameterError(f"{name}: {self.fingers} fingers")
        check_mos_size(name, self.device, self.finger_um(), self.l_um, kit)


# Widest finger that the bias blocks draw: the PSP model needs more gate voltage on wider fingers at equal density
MAX_FINGER_UM = 10.0


@dataclass(frozen=True, kw_only=True)
class ReferenceCore:
    """The Banba core: Q1 and Q2 with R0 and R1 of whole rppd units, the mirror M1 to M3, OTA1 with its tail
    bias, and the start-up branch that senses Q1's current through one more unit.

    The OTA1 output (AMP) and the mirror's gate line (GATE) are separate ports, joined by the level above,
    so that a bench can open the loop there. Q1's emitter is the port EQ1, on VSS above, so that a bench can
    read Q1's current.
    """

    name: str
    npn: NpnArray
    mirror: PmosMirror
    pair: CentroidPair
    unit_w_um: float
    unit_l_um: float
    r0_units: int
    r1_units: int
    load: Mos
    tail: Mos
    tail_bias: Mos
    sense_mirror: Mos
    sink: Mos
    pull_down: Mos
    kit: str = KIT

    def check(self):
        check_kit(self.kit)
        if set(self.npn.groups) != {"Q1", "Q2"} or self.npn.groups["Q1"] != 1:
            raise ParameterError(f"{self.name}: the npn array holds Q1 (one unit) and Q2, got {self.npn.groups}")
        if set(self.mirror.groups) != {"M1", "M2", "M3"} or self.mirror.groups["M1"] != self.mirror.groups["M2"]:
            raise ParameterError(f"{self.name}: the mirror holds M1 and M2 of equal size and M3, got {self.mirror.groups}")
        for part in (self.npn, self.mirror, self.pair):
            part.check()
        if self.pair.device != "nmos":
            raise ParameterError(f"{self.name}: OTA1 has an nmos input pair")
        if self.unit_w_um < RPPD_MIN_W_UM or self.unit_l_um < RPPD_MIN_L_UM:
            raise ParameterError(f"{self.name}: rppd unit {self.unit_w_um} by {self.unit_l_um} um is under the kit's least")
        if self.r0_units < 1 or self.r1_units < 1:
            raise ParameterError(f"{self.name}: R0 and R1 need at least one unit each")
        expected = {"load": "pmos", "tail": "nmos", "tail_bias": "pmos", "sense_mirror": "pmos", "sink": "nmos", "pull_down": "pmos"}
        for field, device in expected.items():
            mos = getattr(self, field)
            if mos.device != device:
                raise ParameterError(f"{self.name}: {field} is {device}, got {mos.device}")
            mos.check(f"{self.name} {field}", self.kit)
        for name, finger in [("mirror", self.mirror.finger_um())] + [(f, getattr(self, f).finger_um()) for f in expected]:
            if finger > MAX_FINGER_UM + 1e-9:
                raise ParameterError(f"{self.name}: {name} fingers of {finger:g} um are wider than {MAX_FINGER_UM:g} um")
        return self

    def ports(self):
        return ["VDD", "VSS", "IT", "GATE", "AMP", "EQ1"]
