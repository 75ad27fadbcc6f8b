# ============================================================================
# devices.py : device records shared by netlist and layout
# ============================================================================

import math
from dataclasses import dataclass

from blocksizer.kit import RULES

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

RPPD_MIN_WIDTH = 0.50    # um, Rppd.a


def um(value: float) -> str:
    """A size in um as SPICE text: 1.65 -> 1.65u."""
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def check_length(name: str, what: str, value) -> float:
    """A positive, finite size in um on the kit's 5 nm grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name}: {what} must be a number of um, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name}: {what} must be a positive number of um, not {value!r}")
    steps = value / RULES.grid
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"{name}: {what} = {value} um is off the {RULES.grid} um grid")
    return float(value)


@dataclass(frozen=True)
class Size:
    """Total width, length and fingers of one device, in um."""

    width:   float
    length:  float = 0.13
    fingers: int = 1


# ----------------------------------------------------------------- records ---

# Every record gives its nodes in the order of its model's subcircuit, the
# model, and its instance parameters as (key, text). The cell template and
# the parameter file of the benches read only these.

@dataclass(frozen=True)
class Mos:
    """One thin-oxide transistor: terminals, total width, length and fingers."""

    name:    str
    kind:    str
    drain:   str
    gate:    str
    source:  str
    bulk:    str
    width:   float
    length:  float
    fingers: int = 1

    def __post_init__(self):
        if self.kind not in MODELS:
            raise ValueError(f"{self.name}: kind must be nmos or pmos, not {self.kind!r}")
        check_length(self.name, "width", self.width)
        check_length(self.name, "length", self.length)
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 1:
            raise ValueError(f"{self.name}: fingers must be a whole number from 1, not {self.fingers!r}")
        if self.length < RULES.min_length - 1e-9:
            raise ValueError(f"{self.name}: length {self.length} um is under the kit's {RULES.min_length} um")
        finger = self.width / self.fingers
        if finger < RULES.min_finger - 1e-9:
            raise ValueError(f"{self.name}: finger width {finger:.3f} um is under {RULES.min_finger} um")
        steps = finger / RULES.finger_grid
        if abs(steps - round(steps)) > 1e-6:
            raise ValueError(f"{self.name}: finger width {finger:.4f} um is not a multiple of "
                             f"{RULES.finger_grid * 1e3:g} nm")

    @property
    def model(self) -> str:
        return MODELS[self.kind]

    @property
    def nodes(self) -> tuple:
        return (self.drain, self.gate, self.source, self.bulk)

    @property
    def parameters(self) -> list:
        return [("w", um(self.width)), ("l", um(self.length)), ("ng", str(self.fingers))]

    @property
    def finger_width(self) -> float:
        return round(self.width / self.fingers, 4)


def nmos(name: str, drain: str, gate: str, source: str, size: Size) -> Mos:
    """An nmos of a Size with its bulk on VSS."""
    return Mos(name, "nmos", drain, gate, source, "VSS", size.width, size.length, size.fingers)


def pmos(name: str, drain: str, gate: str, source: str, size: Size) -> Mos:
    """A pmos of a Size with its bulk on VDD."""
    return Mos(name, "pmos", drain, gate, source, "VDD", size.width, size.length, size.fingers)


@dataclass(frozen=True)
class Capacitor:
    """One MIM capacitor: top plate first, then the Metal5 bottom plate, and its size."""

    name:    str
    top:     str
    bottom:  str
    width:   float
    length:  float

    kind = "mim"
    model = "cap_cmim"

    def __post_init__(self):
        check_length(self.name, "width", self.width)
        check_length(self.name, "length", self.length)
        least = RULES.mim_width
        if min(self.width, self.length) < least - 1e-9:
            raise ValueError(f"{self.name}: MIM side {min(self.width, self.length)} um is under the kit's {least} um")
        low, high = RULES.mim_area
        if not low - 1e-9 <= self.area <= high + 1e-9:
            raise ValueError(f"{self.name}: MIM area {self.area:.3f} um2 lies outside {low} to {high} um2")

    @property
    def nodes(self) -> tuple:
        return (self.top, self.bottom)

    @property
    def parameters(self) -> list:
        return [("w", um(self.width)), ("l", um(self.length))]

    @property
    def area(self) -> float:
        return self.width * self.length


@dataclass(frozen=True)
class Resistor:
    """One rppd resistor: its two ends, its body's bulk, width, length and bends."""

    name:    str
    plus:    str
    minus:   str
    bulk:    str
    width:   float
    length:  float
    bends:   int = 0

    kind = "rppd"
    model = "rppd"

    def __post_init__(self):
        check_length(self.name, "width", self.width)
        check_length(self.name, "length", self.length)
        if self.width < RPPD_MIN_WIDTH - 1e-9:
            raise ValueError(f"{self.name}: rppd width {self.width} um is under the kit's {RPPD_MIN_WIDTH} um")
        if isinstance(self.bends, bool) or not isinstance(self.bends, int) or self.bends < 0:
            raise ValueError(f"{self.name}: bends must be a whole number from 0, not {self.bends!r}")

    @property
    def nodes(self) -> tuple:
        return (self.plus, self.minus, self.bulk)

    @property
    def parameters(self) -> list:
        return [("w", um(self.width)), ("l", um(self.length)), ("b", str(self.bends))]


@dataclass(frozen=True)
class Instance:
    """One instance of a cell of the project: its cell and the net on each of the cell's ports."""

    name:   str
    cell:   str
    ports:  tuple
    nets:   tuple

    kind = "instance"
    parameters = ()

    def __post_init__(self):
        if len(self.ports) != len(self.nets):
            raise ValueError(f"{self.name}: {len(self.nets)} nets on the {len(self.ports)} ports of {self.cell}")
        if len(set(self.ports)) != len(self.ports):
            raise ValueError(f"{self.name}: {self.cell} names a port twice in {list(self.ports)}")
        bad = [port for port, net in zip(self.ports, self.nets) if not isinstance(net, str) or not net.split()
               or len(net.split()) != 1]
        if bad:
            raise ValueError(f"{self.name}: the ports {bad} of {self.cell} have no net name")

    @classmethod
    def of(cls, name: str, cell: str, ports, connections: dict) -> "Instance":
        """The instance with connections {port: net}, which must name every port of the cell once."""
        ports = tuple(ports)
        unknown = sorted(set(connections) - set(ports))
        missing = [port for port in ports if port not in connections]
        if unknown or missing:
            raise ValueError(f"{name}: {cell} has no ports {unknown}" if unknown else
                             f"{name}: the ports {missing} of {cell} are not connected")
        return cls(name, cell, ports, tuple(connections[port] for port in ports))

    @property
    def model(self) -> str:
        return self.cell

    @property
    def nodes(self) -> tuple:
        return self.nets
