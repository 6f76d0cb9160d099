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


# Fan-out units: L of at least 2 um against the line budget
FANOUT_MIN_L_UM = 2.0
FANOUT_GROUPS = ("OUT", "DET", "REP", "TAP1", "TAP2", "TAP3")
TRIM_BITS = 5


@dataclass(frozen=True, kw_only=True)
class VToI:
    """OTA2 with the follower M_n and R_out: OTA2 holds the top of R_out (FB) at VT through M_n, whose drain
    GL is the fan-out's gate line, so that the master current V_T/R_out flows out of the diode-connected master.

    OTA2 is a two-stage Miller amplifier: a PMOS pair with an NMOS mirror load, an NMOS second stage with a PMOS
    load, and a MOS capacitor in series with rppd units from the first stage output to the second's. Its tail
    and second-stage load hang on the reference core's gate line (BIAS). Its output (AMP) and M_n's gate (GATE)
    are separate ports, joined by the level above, so that a bench can open the loop there.
    """

    name: str
    pair: CentroidPair
    tail: Mos
    load: Mos
    second: Mos
    second_load: Mos
    capacitor: Mos
    zero_units: int
    follower: Mos
    unit_w_um: float
    unit_l_um: float
    out_units: int
    out_strings: int
    kit: str = KIT

    def check(self):
        check_kit(self.kit)
        self.pair.check()
        if self.pair.device != "pmos":
            raise ParameterError(f"{self.name}: OTA2 has a pmos input pair")
        expected = {"tail": "pmos", "load": "nmos", "second": "nmos", "second_load": "pmos", "capacitor": "nmos", "follower": "nmos"}
        for field, device in expected.items():
            mos = getattr(self, field)
            if mos.device != device:
                raise ParameterError(f"{self.name}: {field} is {device}, got {mos.device}")
            mos.check(f"{self.name} {field}", self.kit)
            if mos.finger_um() > MAX_FINGER_UM + 1e-9:
                raise ParameterError(f"{self.name}: {field} fingers of {mos.finger_um():g} um are wider than {MAX_FINGER_UM:g} um")
        if self.unit_w_um < RPPD_MIN_W_UM or self.unit_l_um < RPPD_MIN_L_UM:
            raise ParameterError(f"{self.name}: rppd unit {self.unit_w_um} by {self.unit_l_um} um is under the kit's least")
        if self.zero_units < 1 or self.out_units < 1 or self.out_strings < 1:
            raise ParameterError(f"{self.name}: the zero resistor and R_out need at least one unit and one string")
        return self

    def out_share(self):
        """R_out in units."""
        return self.out_units / self.out_strings

    def ports(self):
        return ["VDD", "VSS", "VT", "BIAS", "AMP", "GATE", "GL"]


@dataclass(frozen=True, kw_only=True)
class BiasSource:
    """The reference core, the trim ladder on I_T, the V-to-I stage and the fan-out mirror.

    TRIM<k> = 1 keeps segment k of the ladder in the string: an inverter drives the ladder switch, whose gate high
    shorts the segment. The fan-out's OUT unit is the diode-connected master on the gate line; DET and REP feed
    the detector pair's generator, TAP1 to TAP3 the stage taps. tap1_factor is c: the detector tap at the X level
    over (4/k) times TAP1 into the 0.85 V meter.
    """

    name: str
    core: ReferenceCore
    ladder: "object"
    v_to_i: VToI
    fanout: PmosMirror
    inverter_p: Mos
    inverter_n: Mos
    tap1_factor: float
    kit: str = KIT

    def check(self):
        check_kit(self.kit)
        self.core.check()
        self.ladder.check()
        self.v_to_i.check()
        self.fanout.check()
        if self.ladder.bits != TRIM_BITS:
            raise ParameterError(f"{self.name}: the trim has {TRIM_BITS} bits, the ladder {self.ladder.bits}")
        groups = self.fanout.groups
        if tuple(groups) != FANOUT_GROUPS:
            raise ParameterError(f"{self.name}: the fan-out holds {', '.join(FANOUT_GROUPS)} in that order, got {list(groups)}")
        if groups["OUT"] != 1 or groups["DET"] != 4 or groups["REP"] != 4:
            raise ParameterError(f"{self.name}: the fan-out has a master of one unit and detector and replica taps of four, got {groups}")
        if not groups["TAP1"] == groups["TAP2"] == groups["TAP3"] >= 1:
            raise ParameterError(f"{self.name}: the three stage taps have k units each, got {groups}")
        if self.fanout.l_um < FANOUT_MIN_L_UM - 1e-9:
            raise ParameterError(f"{self.name}: fan-out units of L = {self.fanout.l_um:g} um are under {FANOUT_MIN_L_UM:g} um")
        if self.fanout.finger_um() > MAX_FINGER_UM + 1e-9:
            raise ParameterError(f"{self.name}: fan-out fingers of {self.fanout.finger_um():g} um are wider than {MAX_FINGER_UM:g} um")
        for field, device in (("inverter_p", "pmos"), ("inverter_n", "nmos")):
            mos = getattr(self, field)
            if mos.device != device:
                raise ParameterError(f"{self.name}: {field} is {device}, got {mos.device}")
            mos.check(f"{self.name} {field}", self.kit)
        if not 0.9 < self.tap1_factor < 1.1:
            raise ParameterError(f"{self.name}: a TAP1 factor of {self.tap1_factor:g} is not a channel-length correction")
        return self

    def k(self):
        return self.fanout.groups["TAP1"]

    def ports(self):
        return ["VDD", "VSS"] + [f"TRIM{bit}" for bit in range(TRIM_BITS)] + ["DET", "REP", "TAP1", "TAP2", "TAP3"]
