# ============================================================================
# ramp.py : ramp settling, ladder current and switch overdrive
# ============================================================================

import math
from dataclasses import dataclass
from functools import lru_cache

from blocksizer import checks, kit
from blocksizer.equations import Port

# --------------------------------------------------------------- converter ---

COLUMNS         = 1024
SEGMENTS        = 20          # ladder segments, 21 taps
RAMP_STEPS      = 2 ** Port.ramp_bits   # ramp steps in one SAR step
TAP_STEP_V      = (Port.vrefp - Port.vrefn) / RAMP_STEPS
RAMP_SPAN_V     = SEGMENTS * TAP_STEP_V
SETTLE_NS       = 25.0
MIN_OVERDRIVE_V = 0.150


# ----------------------------------------------------------------- corners ---

@dataclass(frozen=True)
class Corner:
    """One corner of the CI set: MOS corner, supply, temperature, passives."""

    name:          str
    mos:           str
    vdd_v:         float
    temperature_c: float
    passive:       str      # res and cap corner, typ, wcs or bcs


CORNERS = {
    "tt":      Corner("tt",      "mos_tt", 1.20,  27.0, "typ"),
    "ss_hot":  Corner("ss_hot",  "mos_ss", 1.08, 125.0, "wcs"),
    "ff_cold": Corner("ff_cold", "mos_ff", 1.32, -40.0, "bcs"),
}


def condition(name) -> Corner:
    """The CI corner of that name."""
    if not isinstance(name, str) or name not in CORNERS:
        raise ValueError(f"corner {name!r} is not one of {', '.join(CORNERS)}")
    return CORNERS[name]


# ------------------------------------------------------------- kit figures ---

TNOM_C = 27.0

# rppd: libs.tech/ngspice/models/cornerRES.lib (rsh_rppd of res_typ, res_wcs,
# res_bcs) and resistors_mod.lib (tc1, tc2 of res_rppd, about TNOM_C)
RPPD_SHEET_OHM = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}
RPPD_TC1       = 170e-6
RPPD_TC2       = 0.4e-6

# TopMetal2 over a Metal5 plane: libs.tech/magic/ihp-sg13g2-extract.tech,
# variants (), (hrhc) and (lrlc); area in F/um^2, fringe in F/um an edge
TOPMETAL2_SHEET_OHM = {"typ": 0.011,     "wcs": 0.015,     "bcs": 0.007}
TOPMETAL2_AREA_F    = {"typ": 6.425e-18,  "wcs": 7.067e-18,  "bcs": 5.782e-18}
TOPMETAL2_FRINGE_F  = {"typ": 37.206e-18, "wcs": 39.048e-18, "bcs": 35.334e-18}

# The kit gives no temperature coefficient for its top metals, so that of
# aluminium is taken. It adds 38 % to the line's resistance at 125 C.
ALUMINIUM_TC = 3.9e-3

# ramp line
LINE_LENGTH_UM = 20500.0
LINE_WIDTH_UM  = 10.0

# Top-plate capacitance besides the units, taken at the noise budget's bound.
PARASITIC_F = 100e-15

# RAMP switch, an sg13_lv_nmos and sg13_lv_pmos pair of SWITCH_SIZE_UM (W, L).
# Its on capacitance is the largest over 0 to 1.0 V with the kit's models.
SWITCH_SIZE_UM = (0.3, 0.5)
SWITCH_F       = {"tt": 4.1e-15, "ss_hot": 3.7e-15, "ff_cold": 4.5e-15}


@lru_cache(maxsize=1)
def _mim() -> kit.Mim:
    return kit.mim()


# --------------------------------------------------------------- arguments ---

def _number(name: str, value, *, minimum: float = 0.0, inclusive: bool = False) -> float:
    value = checks.values(name, value, minimum=minimum, inclusive=inclusive)
    if not isinstance(value, float):
        raise ValueError(f"{name} must be one number, not an array")
    return value


def _area(unit_area_um2) -> float:
    area = _number("unit_area_um2", unit_area_um2)
    low, high = Port.unit_area
    if not low <= area <= high:
        raise ValueError(f"unit_area_um2 must lie from {low:g} to {high:g} um^2, not {unit_area_um2!r}")
    return area


# -------------------------------------------------------------------- load ---

def unit_capacitance_f(unit_area_um2, corner: str) -> float:
    """Capacitance in F of one unit of 2.4 um width at the corner's cap corner."""
    area = _area(unit_area_um2)
    return _mim().capacitance(Port.unit_width, area / Port.unit_width, condition(corner).passive)


def column_load_f(unit_area_um2, corner: str, *, parasitic_f=PARASITIC_F, switch_f=None) -> float:
    """Load in F of one column on the ramp line.

    The ramp unit is in series with the rest of the floating top plate (the
    other 63 units, whose bottom plates sit on stiff references, and the
    parasitic_f of the top plate), and the RAMP switch hangs on the line.
    """
    unit = unit_capacitance_f(unit_area_um2, corner)
    parasitic = _number("parasitic_f", parasitic_f, inclusive=True)
    switch = SWITCH_F[condition(corner).name] if switch_f is None else _number("switch_f", switch_f, inclusive=True)
    rest = (Port.units - 1) * unit + parasitic
    return unit * rest / (unit + rest) + switch


def line_resistance_ohm(corner: str, *, width_um=LINE_WIDTH_UM, length_um=LINE_LENGTH_UM) -> float:
    """Resistance in Ohm of the TopMetal2 ramp line at the corner and its temperature."""
    setting = condition(corner)
    width = _number("width_um", width_um)
    length = _number("length_um", length_um)
    heating = 1.0 + ALUMINIUM_TC * (setting.temperature_c - TNOM_C)
    return TOPMETAL2_SHEET_OHM[setting.passive] * heating * length / width


def line_capacitance_f(corner: str, *, width_um=LINE_WIDTH_UM, length_um=LINE_LENGTH_UM) -> float:
    """Capacitance in F of the TopMetal2 ramp line over a Metal5 plane."""
    passive = condition(corner).passive
    width = _number("width_um", width_um)
    length = _number("length_um", length_um)
    return (TOPMETAL2_AREA_F[passive] * width + 2.0 * TOPMETAL2_FRINGE_F[passive]) * length


def ramp_load(unit_area_um2, corner: str, *, line_width_um=LINE_WIDTH_UM, parasitic_f=PARASITIC_F,
              switch_f=None) -> float:
    """Total capacitance in F that the ramp drives.

    It holds COLUMNS column loads (column_load_f: the ramp unit in series
    with the rest of its top plate, and the RAMP switch) and the ramp line
    of LINE_LENGTH_UM on TopMetal2 over a Metal5 plane (line_capacitance_f).
    """
    columns = COLUMNS * column_load_f(unit_area_um2, corner, parasitic_f=parasitic_f, switch_f=switch_f)
    return columns + line_capacitance_f(corner, width_um=line_width_um)


# ------------------------------------------------------------------ ladder ---

def rppd_factor(corner: str) -> float:
    """rppd resistance at the corner's res corner and temperature over res_typ at 27 C."""
    setting = condition(corner)
    rise = setting.temperature_c - TNOM_C
    sheet = RPPD_SHEET_OHM[setting.passive] / RPPD_SHEET_OHM["typ"]
    return sheet * (1.0 + RPPD_TC1 * rise + RPPD_TC2 * rise ** 2)


def ladder_thevenin_ohm(ladder_ohm, corner: str, *, tap: int = SEGMENTS // 2) -> float:
    """Source resistance in Ohm of the ladder at a tap, the ladder held at taps 0 and 20.

    ladder_ohm is the whole ladder at res_typ and 27 C. The taps 2 and 18 are
    held from their reference lines as well, which lowers the resistance;
    leaving them out keeps the figure on the safe side (ladder_ohm / 4 at tap
    10 against ladder_ohm / 5).
    """
    ladder = _number("ladder_ohm", ladder_ohm) * rppd_factor(corner)
    tap = checks.count("tap", tap, minimum=0, maximum=SEGMENTS)
    return ladder * tap * (SEGMENTS - tap) / SEGMENTS ** 2


def ladder_current_ua(ladder_ohm, corner: str) -> float:
    """Current in uA through the ladder, which spans RAMP_SPAN_V (VSS to 1.00 V)."""
    ladder = _number("ladder_ohm", ladder_ohm) * rppd_factor(corner)
    return RAMP_SPAN_V / ladder * 1e6


def ladder_share_ua(ladder_ohm, corner: str, *, columns: int = COLUMNS) -> float:
    """Ladder current in uA that one column is charged with."""
    return ladder_current_ua(ladder_ohm, corner) / checks.count("columns", columns)


# ---------------------------------------------------------------- settling ---

def _modes(source_ohm: float, line_ohm: float, count: int) -> list:
    """Roots beta of beta tan(beta) = line_ohm / source_ohm, one in each (n pi, n pi + pi / 2)."""
    ratio = source_ohm / line_ohm
    roots = []
    for n in range(count):
        low, high = n * math.pi, n * math.pi + math.pi / 2
        sign = math.cos(low)
        for _ in range(80):
            middle = 0.5 * (low + high)
            if (math.cos(middle) - ratio * middle * math.sin(middle)) * sign > 0:
                low = middle
            else:
                high = middle
        roots.append(0.5 * (low + high))
    return roots


def line_time_constant_ns(source_ohm, line_ohm, load_f) -> float:
    """Slowest time constant in ns of a source resistance driving a line.

    The line has line_ohm in all, and load_f is spread evenly along it. With
    no line resistance it is source_ohm load_f.
    """
    source = _number("source_ohm", source_ohm)
    line = _number("line_ohm", line_ohm, inclusive=True)
    load = _number("load_f", load_f)
    if line == 0.0:
        return source * load * 1e9
    beta = _modes(source, line, 1)[0]
    return line * load / beta ** 2 * 1e9


def step_residue(source_ohm, line_ohm, load_f, settle_ns) -> float:
    """Part of a step still missing at the far end of the line after settle_ns.

    A step through source_ohm into one end of a uniform RC line (line_ohm in
    all, load_f spread evenly, far end open) leaves, at the far end,
    sum a_n exp(-beta_n^2 t / (line_ohm load_f)) with beta_n tan(beta_n) =
    line_ohm / source_ohm and a_n = 2 sin(beta_n) / (beta_n + sin(beta_n) cos(beta_n)).
    With no line resistance it is exp(-t / (source_ohm load_f)).
    """
    source = _number("source_ohm", source_ohm)
    line = _number("line_ohm", line_ohm, inclusive=True)
    load = _number("load_f", load_f)
    time = _number("settle_ns", settle_ns) * 1e-9
    if line == 0.0:
        return math.exp(-time / (source * load))
    scale = line * load
    residue = 0.0
    for beta in _modes(source, line, 64):
        weight = 2.0 * math.sin(beta) / (beta + math.sin(beta) * math.cos(beta))
        residue += weight * math.exp(-beta ** 2 * time / scale)
    return residue


def ramp_source_ohm(ladder_ohm, gate_ohm, corner: str) -> float:
    """Worst source resistance in Ohm of the ramp: the ladder at tap 10 and the tap gate."""
    return ladder_thevenin_ohm(ladder_ohm, corner) + _number("gate_ohm", gate_ohm)


def ramp_time_constant_ns(unit_area_um2, ladder_ohm, gate_ohm, corner: str, *,
                          line_width_um=LINE_WIDTH_UM, parasitic_f=PARASITIC_F, switch_f=None) -> float:
    """Slowest time constant in ns of the ramp into its load (ramp_residue_lsb)."""
    source = ramp_source_ohm(ladder_ohm, gate_ohm, corner)
    load = ramp_load(unit_area_um2, corner, line_width_um=line_width_um, parasitic_f=parasitic_f,
                     switch_f=switch_f)
    return line_time_constant_ns(source, line_resistance_ohm(corner, width_um=line_width_um), load)


def ramp_residue_lsb(unit_area_um2, ladder_ohm, gate_ohm, corner: str, settle_ns=SETTLE_NS, *,
                     taps: int = 1, line_width_um=LINE_WIDTH_UM, parasitic_f=PARASITIC_F,
                     switch_f=None) -> float:
    """Settling residue in LSB at VIN of a ramp step of taps taps after settle_ns.

    A tap is 50 mV on the RAMP line, which moves the top plate through one
    unit of 64 by one LSB referred to VIN, so a residue of one tap in LSB is
    the part of the step still missing. The source is the ladder's Thevenin
    resistance at mid-ladder (ladder_ohm / 4 at the corner's rppd corner and
    temperature, ladder_thevenin_ohm) plus the tap gate's gate_ohm, given at
    the corner. It drives the ramp line from one end as a distributed RC:
    the TopMetal2 line's resistance with ramp_load spread evenly along it,
    and the residue is that of the far column (step_residue). With the line's
    resistance left out it is the single pole exp(-t / (R C)).
    """
    taps = checks.count("taps", taps, maximum=SEGMENTS)
    source = ramp_source_ohm(ladder_ohm, gate_ohm, corner)
    load = ramp_load(unit_area_um2, corner, line_width_um=line_width_um, parasitic_f=parasitic_f,
                     switch_f=switch_f)
    line = line_resistance_ohm(corner, width_um=line_width_um)
    return taps * step_residue(source, line, load, settle_ns)


# --------------------------------------------------------------- overdrive ---

def _levels(level_v, vdd_v) -> tuple:
    vdd = _number("vdd_v", vdd_v)
    level = _number("level_v", level_v, inclusive=True)
    if level > vdd:
        raise ValueError(f"level_v must lie from 0 V to VDD ({vdd:g} V), not {level_v!r}")
    return level, vdd


def nmos_overdrive_v(level_v, vth_v, vdd_v) -> float:
    """Overdrive in V of an nmos switch passing level_v with its gate at VDD."""
    level, vdd = _levels(level_v, vdd_v)
    return vdd - level - _number("vth_v", vth_v)


def pmos_overdrive_v(level_v, vth_v, vdd_v) -> float:
    """Overdrive in V of a pmos switch passing level_v with its gate at VSS; vth_v is a magnitude."""
    level, _ = _levels(level_v, vdd_v)
    return level - _number("vth_v", vth_v)


def switch_overdrive_v(level_v, vth_v, vdd_v, *, pmos_vth_v=None) -> float:
    """Overdrive in V of a switch passing level_v: an nmos of threshold vth_v,
    or with pmos_vth_v (a magnitude) a transmission gate, the larger of its
    two devices' overdrives. Thresholds are those at the level, body effect
    included."""
    overdrive = nmos_overdrive_v(level_v, vth_v, vdd_v)
    if pmos_vth_v is None:
        return overdrive
    return max(overdrive, pmos_overdrive_v(level_v, pmos_vth_v, vdd_v))


def highest_vcm_v(vth_v, vdd_v, *, minimum_v=MIN_OVERDRIVE_V) -> float:
    """Highest VCM in V at which an nmos top-plate switch keeps minimum_v of overdrive."""
    vdd = _number("vdd_v", vdd_v)
    return vdd - _number("vth_v", vth_v) - _number("minimum_v", minimum_v, inclusive=True)
