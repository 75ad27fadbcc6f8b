# ============================================================================
# devices.py : device records shared by netlist and layout
# ============================================================================

import math
from dataclasses import dataclass

from blocksizer.kit import RULES

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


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
        steps = finger / 0.01
        if abs(steps - round(steps)) > 1e-6:
            raise ValueError(f"{self.name}: finger width {finger:.4f} um is not a multiple of 10 nm")

    @property
    def model(self) -> str:
        return MODELS[self.kind]

    @property
    def finger_width(self) -> float:
        return round(self.width / self.fingers, 4)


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
    def area(self) -> float:
        return self.width * self.length
