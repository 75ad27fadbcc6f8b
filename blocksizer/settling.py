# ============================================================================
# settling.py : switch on-resistance limits and switch sizes
# ============================================================================

import math
from dataclasses import dataclass, replace

from blocksizer import devicedata, extracted, kit, ramp, strongarm
from blocksizer.kit import RULES, on_grid
from blocksizer.switch_levels import PLATE_LEVELS, RAMP_LEVELS, VIN_LEVELS
from blocksizer.devices import Size
from blocksizer.equations import Port, lsb

# ------------------------------------------------------------------ timing ---

CLOCK_NS     = Port.clock * 1e9
TRACK_NS     = 4 * CLOCK_NS          # tracking phase
DECIDE_NS    = CLOCK_NS / 2          # comparator's share of a SAR cycle
DRIVE_NS     = 1.0                   # SAR logic and switch drivers after the decision
DAC_NS       = CLOCK_NS - DECIDE_NS - DRIVE_NS
RAMP_NS      = ramp.SETTLE_NS        # ramp step after its decision

# ------------------------------------------------------------------- steps ---

LSB_V         = lsb(Port.full_scale, Port.bits)
SETTLE_LSB    = 0.25
TRACK_STEP_V  = 0.9                  # ramp unit from the ladder's top to VREFN, the largest plate travel
DAC_STEP_V    = 0.4                  # largest top-plate step of a SAR step, referred to VIN
RAMP_STEP_LSB = 2.0                  # the first ramp step, two taps down
RAMP_LEFT_LSB = 0.01                 # what the RAMP switch may leave of it
TOP_SHARE     = 0.5                  # of the tracking time constant, for the top-plate switch

# ------------------------------------------------------------------ sizing ---

CONDITIONS = ("ss_hot", "ss_cold")    # ss at 1.08 V at both temperature ends
MARGIN     = 1.2                      # on every limit, for layout and the steps of the table
RATIOS     = (1.0, 1.5, 2.0, 3.0)    # pmos over nmos width of a transmission gate

VREFN_V, VREFP_V = Port.vrefn, Port.vrefp


@dataclass(frozen=True)
class Limit:
    """The largest on-resistance of one switch kind and how it follows from its settling."""

    name:         str
    ohm:          float
    tau_ns:       float
    capacitance:  float                 # F
    time_ns:      float
    constants:    float                 # time constants in the time


# -------------------------------------------------------------- the array ---

def unit_f(design) -> float:
    """One unit at cap wcs, with its extracted wiring."""
    cdac = design.cdac
    return kit.mim().capacitance(cdac.unit_width, cdac.unit_length, "wcs") * extracted.figures().unit_ratio


def comparator_f(design) -> float:
    """INP of the comparator with CLK high: the extracted figure, moved by
    what the comparator model gives between the extracted sizes and the
    design's."""
    found = extracted.figures()
    corner = found.corner
    measured = replace(design.comparator, input_pair=found.input_pair)
    model = (strongarm.figures(design.comparator, design.vcm, corner).input_ff
             - strongarm.figures(measured, found.vcm, corner).input_ff)
    return found.comparator_input + model * 1e-15


def group_f(design) -> float:
    """An 8-unit group."""
    return Port.group_units * unit_f(design)


def top_f(design) -> float:
    """The top plate: the array, its own parasitics and the comparator input."""
    return Port.units * unit_f(design) + extracted.figures().array_parasitic + comparator_f(design)


def ramp_unit_f(design) -> float:
    """The ramp unit in series with the rest of the floating top plate."""
    unit, rest = unit_f(design), top_f(design) - unit_f(design)
    return unit * rest / (unit + rest)


# ----------------------------------------------------------------- limits ---

def _constants(step: float, left: float) -> float:
    return math.log(step / left)


def limits(design) -> dict:
    """{kind: Limit} of the switches of an 8-unit group, the RAMP switch and the VCM switches."""
    quarter = SETTLE_LSB * LSB_V
    track = _constants(TRACK_STEP_V, quarter)
    dac = _constants(DAC_STEP_V, quarter)
    climb = _constants(RAMP_STEP_LSB, RAMP_LEFT_LSB)
    tau_track = TRACK_NS / track

    def limit(name, tau, capacitance, time, constants):
        return Limit(name, tau * 1e-9 / capacitance, tau, capacitance, time, constants)

    top = limit("top", TOP_SHARE * tau_track, top_f(design), TRACK_NS, track)
    return {
        "vin":   limit("vin", (1 - TOP_SHARE) * tau_track, group_f(design), TRACK_NS, track),
        "vrefp": limit("vrefp", DAC_NS / dac, group_f(design), DAC_NS, dac),
        "vrefn": limit("vrefn", DAC_NS / dac, group_f(design), DAC_NS, dac),
        "ramp":  limit("ramp", RAMP_NS / climb, ramp_unit_f(design), RAMP_NS, climb),
        "top":   top,
        "ref":   replace(top, name="ref"),
    }


# ------------------------------------------------------- on-resistance x W ---

def gate_ron(condition: str, length: float, level: float, ratio: float) -> float:
    """ohm um of the nmos width of a transmission gate whose pmos is ratio times wider."""
    conductance = (1 / devicedata.level_ron("nmos", condition, length, level)
                   + ratio / devicedata.level_ron("pmos", condition, length, level))
    return 1 / conductance


def worst_gate(length: float, levels: list, ratio: float) -> float:
    return max(gate_ron(condition, length, level, ratio) for condition in CONDITIONS for level in levels)


def worst_reference(kind: str, length: float) -> float:
    """The largest chord ohm um from the reference to a plate from VREFN to VREFP."""
    source = VREFN_V if kind == "nmos" else VREFP_V
    plates = [plate for plate in PLATE_LEVELS if abs(plate - source) > 1e-9]
    chords = [devicedata.reference_ron(kind, condition, length, plate) for condition in CONDITIONS for plate in plates]
    levels = [devicedata.level_ron(kind, condition, length, source) for condition in CONDITIONS]
    return max(chords + levels)


def worst_level(kind: str, length: float, level: float) -> float:
    return max(devicedata.level_ron(kind, condition, length, level) for condition in CONDITIONS)


def _width(ohm_um: float, limit_ohm: float) -> float:
    return on_grid(ohm_um * MARGIN / limit_ohm, RULES.finger_grid, up=True)


def _gate(length: float, levels: list, limit_ohm: float) -> tuple:
    """(nmos, pmos) widths of the gate of least total width that meets the limit."""
    options = []
    for ratio in RATIOS:
        width = _width(worst_gate(length, levels, ratio), limit_ohm)
        options.append((width * (1 + ratio), width, on_grid(width * ratio, RULES.finger_grid, up=True)))
    _, nmos, pmos = min(options)
    return nmos, pmos


# ----------------------------------------------------------------- sizing ---

def size(design):
    """The design's switches sized from its limits at ss, 1.08 V, -40 C and 125 C."""
    found = limits(design)
    switches = design.switches
    vin_n, vin_p = _gate(switches.vin_n.length, VIN_LEVELS, found["vin"].ohm)
    refp = _width(worst_reference("pmos", switches.vrefp.length), found["vrefp"].ohm)
    refn = _width(worst_reference("nmos", switches.vrefn.length), found["vrefn"].ohm)
    top = _width(worst_level("nmos", switches.vcm.length, design.vcm), found["top"].ohm)
    ramp_n, ramp_p = _gate(switches.ramp_n.length, RAMP_LEVELS, found["ramp"].ohm)
    least = RULES.min_finger
    return replace(switches,
                   vin_n=Size(max(vin_n, least), switches.vin_n.length, 1),
                   vin_p=Size(max(vin_p, least), switches.vin_p.length, 1),
                   vrefp=Size(max(refp, least), switches.vrefp.length, 1),
                   vrefn=Size(max(refn, least), switches.vrefn.length, 1),
                   ramp_n=Size(max(ramp_n, least), switches.ramp_n.length, 1),
                   ramp_p=Size(max(ramp_p, least), switches.ramp_p.length, 1),
                   vcm=Size(max(top, least), switches.vcm.length, 1))
