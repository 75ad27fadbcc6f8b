# ============================================================================
# switches.py : bottom-plate and top-plate switches adc_switches
# ============================================================================

from dataclasses import dataclass, fields

from blocksizer.cells.cdac import GROUP_UNITS, GROUPS
from blocksizer.devices import Mos, Size, check_length, nmos, pmos
from blocksizer.equations import Port
from blocksizer.kit import RULES, on_grid
from blocksizer.netlist import render

NAME    = "adc_switches"
TITLE   = "bottom-plate and top-plate switches with their drivers"

# logic input of each group, in the DAC's group order; the ramp unit's is RMP
INPUTS = {group: "RMP" if group == "R" else f"D{group}" for group in GROUPS}

PORTS = (["VIN", "VREFP", "VREFN", "VCM", "RAMP", "TRK", "SMP"] + list(INPUTS.values())
         + list(GROUPS.values()) + ["TOP", "REF", "VDD", "VSS"])

# Name the buffered nets apart from TRK and SMP, because a reader that folds
# case would join them to the pins and latch each buffer on its own input.
TRACK   = "trk_buf"
SAMPLE  = "smp_buf"

# sized fields and the switch each one is, as (kind, scaled with its group)
SIZED = {
    "vin_n":  ("nmos", True),
    "vin_p":  ("pmos", True),
    "vrefp":  ("pmos", True),
    "vrefn":  ("nmos", True),
    "ramp_n": ("nmos", False),
    "ramp_p": ("pmos", False),
    "vcm":    ("nmos", False),
}


@dataclass(frozen=True)
class Switches:
    """Switch sizes of an 8-unit group, the ramp unit's RAMP switch, the
    top-plate switches and the drivers.

    The switches of a smaller group are narrower in proportion to its units,
    down to the kit's least finger, so that every group settles alike.
    """

    vin_n:        Size
    vin_p:        Size
    vrefp:        Size
    vrefn:        Size
    ramp_n:       Size
    ramp_p:       Size
    vcm:          Size
    gate_n:       Size = Size(0.3, 0.13, 1)
    gate_p:       Size = Size(0.6, 0.13, 1)
    buffer_n:     Size = Size(1.0, 0.13, 1)
    buffer_p:     Size = Size(2.0, 0.13, 1)
    group_units:  tuple = GROUP_UNITS

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name == "group_units":
                continue
            if not isinstance(value, Size):
                raise ValueError(f"{NAME}: {item.name} must be a Size, not {value!r}")
            check_length(NAME, f"{item.name} width", value.width)
            check_length(NAME, f"{item.name} length", value.length)
        names = [name for name, _ in self.group_units]
        if names != list(GROUPS):
            raise ValueError(f"{NAME}: group_units must name the groups {list(GROUPS)} in order, not {names}")
        self.devices()

    # ------------------------------------------------------------ sizing ---

    def scaled(self, size: Size, units: int) -> Size:
        """A switch of an 8-unit group scaled to a group of units, on the finger grid."""
        width = on_grid(size.width * units / Port.group_units, RULES.finger_grid, up=True)
        return Size(round(max(width, RULES.min_finger * size.fingers), 4), size.length, size.fingers)

    # ----------------------------------------------------------- devices ---

    def groups(self) -> list:
        """Every transistor with its terminals, as (group name, devices)."""

        found = [
            ("TRK and SMP buffers", [
                nmos("MBN1", "trkb", "TRK", "VSS", self.buffer_n),
                pmos("MBP1", "trkb", "TRK", "VDD", self.buffer_p),
                nmos("MBN2", TRACK, "trkb", "VSS", self.buffer_n),
                pmos("MBP2", TRACK, "trkb", "VDD", self.buffer_p),
                nmos("MBN3", "smpb", "SMP", "VSS", self.buffer_n),
                pmos("MBP3", "smpb", "SMP", "VDD", self.buffer_p),
                nmos("MBN4", SAMPLE, "smpb", "VSS", self.buffer_n),
                pmos("MBP4", SAMPLE, "smpb", "VDD", self.buffer_p)]),
            # One driver closes both, so that their charge injection is alike.
            ("top-plate and reference-plate switches to VCM", [
                nmos("MTOP", "TOP", SAMPLE, "VCM", self.vcm),
                nmos("MREF", "REF", SAMPLE, "VCM", self.vcm)]),
        ]
        for group, units in self.group_units:
            plate, control, tag = GROUPS[group], INPUTS[group], group.lower()
            pgate, ngate, inner = f"pg_{tag}", f"ng_{tag}", f"x_{tag}"
            devices = [
                nmos(f"MIN_{group}", plate, TRACK, "VIN", self.scaled(self.vin_n, units)),
                pmos(f"MIP_{group}", plate, "trkb", "VIN", self.scaled(self.vin_p, units)),
                nmos(f"MRN_{group}", plate, ngate, "VREFN", self.scaled(self.vrefn, units)),
            ]
            if group == "R":
                devices += [
                    nmos(f"MAN_{group}", plate, "rn_r", "RAMP", self.ramp_n),
                    pmos(f"MAP_{group}", plate, pgate, "RAMP", self.ramp_p),
                    nmos(f"MGN5_{group}", "rn_r", pgate, "VSS", self.gate_n),
                    pmos(f"MGP5_{group}", "rn_r", pgate, "VDD", self.gate_p)]
            else:
                devices.append(pmos(f"MRP_{group}", plate, pgate, "VREFP", self.scaled(self.vrefp, units)))
            devices += [
                nmos(f"MGN1_{group}", pgate, control, f"{inner}n", self.gate_n),
                nmos(f"MGN2_{group}", f"{inner}n", "trkb", "VSS", self.gate_n),
                pmos(f"MGP1_{group}", pgate, control, "VDD", self.gate_p),
                pmos(f"MGP2_{group}", pgate, "trkb", "VDD", self.gate_p),
                nmos(f"MGN3_{group}", ngate, control, "VSS", self.gate_n),
                nmos(f"MGN4_{group}", ngate, TRACK, "VSS", self.gate_n),
                pmos(f"MGP3_{group}", f"{inner}p", control, "VDD", self.gate_p),
                pmos(f"MGP4_{group}", ngate, TRACK, f"{inner}p", self.gate_p)]
            what = "RAMP, VIN and VREFN" if group == "R" else "VIN, VREFP and VREFN"
            found.append((f"group {group} of {units} units, {what}, NAND and NOR drivers", devices))
        return found

    def devices(self) -> list:
        return [device for _, group in self.groups() for device in group]

    def device(self, name: str) -> Mos:
        return next(device for device in self.devices() if device.name == name)

    def netlist(self) -> str:
        return render("cell.spice.j2", name=NAME, title=TITLE, ports=PORTS, groups=self.groups())
