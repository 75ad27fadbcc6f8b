# ============================================================================
# strongarm.py : strong-arm comparator figures from its sizes
# ============================================================================

import math
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from blocksizer import devicedata
from blocksizer.ramp import CORNERS
from blocksizer.cells.comparator import Comparator, Size
from blocksizer.cells.comparator import SIZED
from blocksizer.equations import BOLTZMANN

BENCHES = Path(__file__).resolve().parent / "data" / "comparator_benches.toml"

WIRED   = ("p1", "x1", "tail", "clki", "clkb", "INP")
FIGURES = ("current_ua", "t1_ns", "noise_uv", "offset_mv", "decide_ns", "kickback_lsb")

NMOS_AVT     = 3.9e-3      # V um, threshold mismatch of sg13_lv_nmos
JUNCTION     = 0.5e-15     # F per um of drain or source width
DECISIONS    = 27          # a conversion
CONVERSIONS  = 1e6         # a second
REGENERATION = 7.0         # ln of half VDD over the latch's starting imbalance
LATCH_GAIN   = 2.0         # gain to the latch nmos over (gm/Id) Vth, measured 2.1 by hand


class ModelError(ValueError):
    """A comparator that the device tables cannot bias, or calibration data that cannot be read."""


def kelvin(corner: str) -> float:
    return CORNERS[corner].temperature_c + 273.15


@dataclass(frozen=True)
class Raw:
    """Figures of the device model before calibration, SI units."""

    vgs:       float    # input pair during integration, V
    side:      float    # current of one input device, A
    gm_id:     float    # input pair, 1/V
    gamma:     float    # input pair channel noise factor
    vth_latch: float    # latch nmos, V
    c_p:       float    # p1 or p2, F
    c_x:       float    # x1 or x2, F
    c_clock:   float    # clki and clkb, F
    c_input:   float    # INP, F
    t1:        float    # s
    noise:     float    # V at the pins
    pair:      float    # offset sigma of the input pair, V
    latch:     float    # offset sigma of the latch nmos at p1, p2, V
    gain:      float    # first-phase gain (gm/Id) Vth
    tau:       float    # regeneration time constant, s
    charge:    float    # VDD charge a decision, C


# ------------------------------------------------------------------ devices ---

def _gate(kind: str, corner: str, size: Size, vgs: float) -> float:
    """Gate capacitance of a device at |Vgs|, F."""
    found = devicedata.by_vgs(kind, corner, size.length, vgs)
    return found.cgg_per_um2 * size.width * size.length


def _pair_bias(comparator: Comparator, vcm: float, corner: str) -> devicedata.DevicePoint:
    """The input pair's point with the tail switch's drop, by bisection on Vgs."""
    pair, tail = comparator.input_pair, comparator.tail
    resistance = devicedata.ron("nmos", corner, tail.length, 0.0) / tail.width
    low, high = 0.2, vcm
    if high <= low:
        raise ModelError(f"VCM {vcm} V leaves the input pair below the device table's 0.2 V")

    def excess(vgs: float) -> float:
        current = 2 * pair.width * devicedata.by_vgs("nmos", corner, pair.length, vgs).id_per_um
        return vcm - vgs - current * resistance

    if excess(low) < 0:
        raise ModelError(f"the tail switch takes more than {vcm - low:.3f} V at VCM {vcm} V")
    for _ in range(40):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    return devicedata.by_vgs("nmos", corner, pair.length, 0.5 * (low + high))


def raw(comparator: Comparator, vcm: float, corner: str, wires: dict) -> Raw:
    """Device-model figures of a comparator at a corner; wires are the extracted nets in F."""
    if corner not in CORNERS:
        raise ModelError(f"unknown corner {corner!r}, not one of {', '.join(CORNERS)}")
    vdd, temperature = CORNERS[corner].vdd_v, kelvin(corner)
    try:
        pair = _pair_bias(comparator, vcm, corner)
        side = pair.id_per_um * comparator.input_pair.width
        latch_n = devicedata.by_vgs("nmos", corner, comparator.latch_n.length, 0.5 * vdd)

        # p1: integration capacitor, junctions and wiring
        c_p = (_gate("nmos", corner, comparator.integrator, 0.75 * vdd)
               + JUNCTION * (comparator.input_pair.width + comparator.latch_n.width + comparator.reset.width)
               + wires["p1"])

        # x1: cross-coupled gates, buffer gate, junctions and wiring
        c_x = (_gate("nmos", corner, comparator.latch_n, 0.5 * vdd)
               + _gate("pmos", corner, comparator.latch_p, 0.5 * vdd)
               + _gate("nmos", corner, comparator.buffer_n, 0.5 * vdd)
               + _gate("pmos", corner, comparator.buffer_p, 0.5 * vdd)
               + JUNCTION * (comparator.latch_n.width + comparator.latch_p.width + comparator.reset.width)
               + wires["x1"])

        # clki and clkb: tail and reset gates, inverters and wiring
        c_clock = (_gate("nmos", corner, comparator.tail, vdd) + 4 * _gate("pmos", corner, comparator.reset, vdd)
                   + _gate("nmos", corner, comparator.clock_n, vdd) + _gate("pmos", corner, comparator.clock_p, vdd)
                   + JUNCTION * 2 * (comparator.clock_n.width + comparator.clock_p.width)
                   + wires["clki"] + wires["clkb"])

        c_input = _gate("nmos", corner, comparator.input_pair, pair.vgs) + wires["INP"]
    except devicedata.DeviceDataError:
        raise
    except ValueError as error:
        raise ModelError(f"{corner}: {error}") from None

    t1 = latch_n.vth * c_p / side
    gm = pair.gm_id * side
    noise = math.sqrt(4 * BOLTZMANN * temperature * pair.gamma / (gm * t1))
    pair_offset = NMOS_AVT * math.sqrt(2) / math.sqrt(comparator.input_pair.width * comparator.input_pair.length)
    latch_offset = NMOS_AVT * math.sqrt(2) / math.sqrt(comparator.latch_n.width * comparator.latch_n.length)
    tau = c_x / (latch_n.gm_id * side)
    charge = vdd * (2 * c_p + c_x + c_clock)
    return Raw(pair.vgs, side, pair.gm_id, pair.gamma, latch_n.vth, c_p, c_x, c_clock, c_input, t1, noise,
               pair_offset, latch_offset, pair.gm_id * latch_n.vth, tau, charge)


# -------------------------------------------------------------- calibration ---

@dataclass(frozen=True)
class Benches:
    """Extracted figures of one comparator, with its sizes and wiring."""

    comparator: Comparator
    vcm:        float
    wires:      dict       # net: F
    measured:   dict       # corner: {figure: value in the unit of its name}


def _number(table: dict, key: str, path: Path) -> float:
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{path}: {key} must be a number, not {value!r}")
    return float(value)


def _run(run: dict, index: int, path: Path) -> Benches:
    where = f"{path}: run {index + 1}"
    for table in ("design", "wiring", *CORNERS):
        if not isinstance(run.get(table), dict):
            raise ModelError(f"{where}: the table [run.{table}] is missing")
    sizes = {}
    for name in SIZED:
        value = run["design"].get(name)
        if not isinstance(value, list) or len(value) != 3:
            raise ModelError(f"{where}: design.{name} must be [width, length, fingers], not {value!r}")
        sizes[name] = Size(*value)
    try:
        comparator = Comparator(**sizes)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{where}: {error}") from None
    wires = {net: _number(run["wiring"], net, path) * 1e-15 for net in WIRED}
    measured = {corner: {name: _number(run[corner], name, path) for name in FIGURES} for corner in CORNERS}
    for corner, values in measured.items():
        if any(value <= 0 for value in values.values()):
            raise ModelError(f"{where}: [run.{corner}] holds a figure that is not positive")
    return Benches(comparator, _number(run["design"], "vcm", path), wires, measured)


def read_benches(path: Path = BENCHES) -> list:
    """[Benches] of every run of the calibration data, oldest first; a missing file, table or figure fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no comparator bench figures; run tools/comparator_calibration.py")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: not TOML ({error})") from None
    runs = data.get("run")
    if not isinstance(runs, list) or not runs:
        raise ModelError(f"{path}: no [[run]] of bench figures")
    return [_run(run, index, path) for index, run in enumerate(runs)]


@dataclass(frozen=True)
class Factors:
    """Measured over modelled, at one corner."""

    t1:       float
    noise:    float
    offset:   float
    charge:   float    # C added to the modelled charge
    tau:      float
    kickback: float    # LSB per um^2 of input pair


def _offset(model: Raw) -> float:
    return math.sqrt(model.pair ** 2 + (model.latch / (LATCH_GAIN * model.gain)) ** 2)


def calibrate(runs: list) -> dict:
    """{corner: Factors} of the last bench run, the one nearest the design point.

    The sigma of 40 samples is uncertain by about 11 % against the true sigma,
    but the samples draw the same mismatch for nearby sizes, so the last run's
    factor carries its own draw to the next design."""
    runs = list(runs)
    if not runs:
        raise ModelError("no bench runs to calibrate on")
    last = runs[-1]
    factors = {}
    for corner in CORNERS:
        model = raw(last.comparator, last.vcm, corner, last.wires)
        measured = last.measured[corner]
        t1 = measured["t1_ns"] * 1e-9
        charge = measured["current_ua"] * 1e-6 / (DECISIONS * CONVERSIONS)
        regeneration = measured["decide_ns"] * 1e-9 - t1
        if regeneration <= 0:
            raise ModelError(f"{corner}: the decision time does not exceed t1")
        area = last.comparator.input_pair.width * last.comparator.input_pair.length
        factors[corner] = Factors(t1=t1 / model.t1, noise=measured["noise_uv"] * 1e-6 / model.noise,
                                  offset=measured["offset_mv"] * 1e-3 / _offset(model),
                                  charge=charge - model.charge, tau=regeneration / (REGENERATION * model.tau),
                                  kickback=measured["kickback_lsb"] / area)
    return factors


@lru_cache(maxsize=4)
def _default(path: str) -> tuple:
    runs = read_benches(Path(path))
    return runs[-1], calibrate(runs)


# ------------------------------------------------------------------ figures ---

@dataclass(frozen=True)
class Figures:
    """Calibrated figures of a comparator at one corner, in the units of the rows."""

    corner:       str
    t1_ns:        float
    noise_uv:     float
    offset_mv:    float
    decide_ns:    float
    current_ua:   float
    kickback_lsb: float
    input_ff:     float    # INP's capacitance during integration


def figures(comparator: Comparator, vcm: float, corner: str, path: Path = BENCHES) -> Figures:
    """The comparator's figures, the device model scaled by the bench calibration."""
    benches, factors = _default(str(path))
    calibration = factors[corner]
    model = raw(comparator, vcm, corner, benches.wires)
    t1 = calibration.t1 * model.t1
    offset = calibration.offset * _offset(model)
    charge = model.charge + calibration.charge
    area = comparator.input_pair.width * comparator.input_pair.length
    return Figures(corner=corner, t1_ns=t1 * 1e9, noise_uv=calibration.noise * model.noise * 1e6,
                   offset_mv=offset * 1e3,
                   decide_ns=(t1 + calibration.tau * REGENERATION * model.tau) * 1e9,
                   current_ua=charge * DECISIONS * CONVERSIONS * 1e6, kickback_lsb=calibration.kickback * area,
                   input_ff=model.c_input * 1e15)
