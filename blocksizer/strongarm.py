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
from blocksizer.equations import BOLTZMANN, Port

BENCHES = Path(__file__).resolve().parent / "data" / "comparator_benches.toml"
HELDOUT = Path(__file__).resolve().parent / "data" / "comparator_heldout.toml"

WIRED   = ("p1", "x1", "tail", "clki", "clkb", "INP")
FIGURES = ("current_ua", "t1_ns", "noise_uv", "offset_mv", "decide_ns", "kickback_lsb")

NMOS_AVT     = 3.9e-3      # V um, threshold mismatch of sg13_lv_nmos
JUNCTION     = 0.5e-15     # F per um of drain or source width
DECISIONS    = 27          # a conversion
REGENERATION = 7.0         # ln of half VDD over the latch's starting imbalance
LATCH_GAIN   = 2.0         # gain to the latch nmos over (gm/Id) Vth, measured 2.1 by hand

# seeds that signoff draws for --seed 0, the first 40 of which gate comparator_offset
GATE_SEEDS     = range(1, 10001)
SEED_STRIDE    = 10000     # first sample seed of --seed S is S * SEED_STRIDE + 1
SEED_WRAP      = 100000    # signoff takes --seed modulo this
HELDOUT_LEAST  = 100       # held-out samples at each corner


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


@dataclass(frozen=True)
class HeldOut:
    """Offset samples of one extracted comparator, drawn apart from the gate's seeds."""

    comparator: Comparator
    vcm:        float
    wires:      dict       # net: F
    seed:       int        # signoff's --seed
    samples:    dict       # corner: count
    sigma:      dict       # corner: V
    mean:       dict       # corner: V


def _number(table: dict, key: str, path: Path) -> float:
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{path}: {key} must be a number, not {value!r}")
    return float(value)


def _whole(value) -> bool:
    return isinstance(value, int) and not isinstance(value, bool)


def _comparator(table: dict, where: str) -> Comparator:
    sizes = {}
    for name in SIZED:
        value = table.get(name)
        if not isinstance(value, list) or len(value) != 3:
            raise ModelError(f"{where}: design.{name} must be [width, length, fingers], not {value!r}")
        sizes[name] = Size(*value)
    try:
        return Comparator(**sizes)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{where}: {error}") from None


def _run(run: dict, index: int, path: Path) -> Benches:
    where = f"{path}: run {index + 1}"
    for table in ("design", "wiring", *CORNERS):
        if not isinstance(run.get(table), dict):
            raise ModelError(f"{where}: the table [run.{table}] is missing")
    comparator = _comparator(run["design"], where)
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


def check_extracted(comparator: Comparator, table: dict, where: str) -> None:
    """Fails unless the run's extracted devices have the widths and lengths of the comparator's."""
    devices = {device.name: device for device in comparator.devices()}
    if set(table) != set(devices):
        missing, extra = sorted(set(devices) - set(table)), sorted(set(table) - set(devices))
        raise ModelError(f"{where}: the extracted devices are not those of the comparator "
                         f"(missing {', '.join(missing) or 'none'}, extra {', '.join(extra) or 'none'})")
    for name, device in devices.items():
        value = table[name]
        if (not isinstance(value, list) or len(value) != 2
                or any(isinstance(part, bool) or not isinstance(part, (int, float)) for part in value)):
            raise ModelError(f"{where}: extracted.{name} must be [width, length], not {value!r}")
        if abs(value[0] - device.width) > 1e-6 or abs(value[1] - device.length) > 1e-6:
            raise ModelError(f"{where}: the run's extracted {name} is {value[0]} um x {value[1]} um, "
                             f"not the {device.width} um x {device.length} um of its sizes")


def _seeds(data: dict, where: str) -> tuple:
    """(seed argument, first seed, last seed), failing on a seed that the gate draws."""
    seed, seeds = data.get("seed"), data.get("seeds")
    if not _whole(seed):
        raise ModelError(f"{where}: seed must be the whole number given to signoff's --seed, not {seed!r}")
    if not isinstance(seeds, list) or len(seeds) != 2 or not all(map(_whole, seeds)) or seeds[0] > seeds[1]:
        raise ModelError(f"{where}: seeds must be [first, last] of the sample seeds, not {seeds!r}")
    first, last = seeds
    if first < GATE_SEEDS.stop and last >= GATE_SEEDS.start:
        raise ModelError(f"{where}: seeds {first} to {last} meet those of --seed 0, which gate "
                         f"comparator_offset, so the samples are not held out")
    drawn = abs(seed) % SEED_WRAP * SEED_STRIDE + 1
    if first != drawn:
        raise ModelError(f"{where}: --seed {seed} draws from seed {drawn}, not {first}")
    return seed, first, last


def read_heldout(path: Path = HELDOUT) -> HeldOut:
    """The held-out offset samples; a missing file, table or figure, too few samples or a gate seed fails."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no held-out offset samples; run tools/offset_calibration.py")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: not TOML ({error})") from None
    for key in ("commit", "command", "date"):
        if not isinstance(data.get(key), str) or not data[key].strip():
            raise ModelError(f"{path}: {key} must name the run, not {data.get(key)!r}")
    for table in ("design", "extracted", "wiring", *CORNERS):
        if not isinstance(data.get(table), dict):
            raise ModelError(f"{path}: the table [{table}] is missing")
    seed, first, last = _seeds(data, str(path))

    # sizes, checked against the run's extracted devices
    comparator = _comparator(data["design"], str(path))
    check_extracted(comparator, data["extracted"], str(path))
    vcm = _number(data["design"], "vcm", path)
    wires = {net: _number(data["wiring"], net, path) * 1e-15 for net in WIRED}

    # offset at each corner
    samples, sigma, mean = {}, {}, {}
    for corner in CORNERS:
        table, where = data[corner], f"{path}: [{corner}]"
        count = table.get("samples")
        if not _whole(count):
            raise ModelError(f"{where}: samples must be a whole number, not {count!r}")
        if count < HELDOUT_LEAST:
            raise ModelError(f"{where}: {count} samples, fewer than {HELDOUT_LEAST}")
        if count != last - first + 1:
            raise ModelError(f"{where}: {count} samples, but the seeds {first} to {last} are {last - first + 1}")
        samples[corner] = count
        sigma[corner] = _number(table, "sigma_mv", where) * 1e-3
        mean[corner] = _number(table, "mean_mv", where) * 1e-3
        if sigma[corner] <= 0:
            raise ModelError(f"{where}: sigma_mv is not positive")
    return HeldOut(comparator, vcm, wires, seed, samples, sigma, mean)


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


def calibrate(runs: list, heldout: HeldOut) -> dict:
    """{corner: Factors} of the last bench run, the one nearest the design point,
    with the offset of the held-out samples.

    The offset factor is the held-out sigma over the model's at the held-out
    run's sizes, so the 40 samples that gate comparator_offset do not set it.
    The sigma of 100 samples is uncertain by about 7 % against the true sigma,
    and nearby sizes draw the same mismatch, so the factor carries the
    held-out draw to the next design."""
    runs = list(runs)
    if not runs:
        raise ModelError("no bench runs to calibrate on")
    if not isinstance(heldout, HeldOut):
        raise ModelError(f"the offset needs held-out samples, not {heldout!r}")
    last = runs[-1]
    factors = {}
    for corner in CORNERS:
        model = raw(last.comparator, last.vcm, corner, last.wires)
        held = raw(heldout.comparator, heldout.vcm, corner, heldout.wires)
        measured = last.measured[corner]
        t1 = measured["t1_ns"] * 1e-9
        charge = measured["current_ua"] * 1e-6 / (DECISIONS * Port.conversion_rate)
        regeneration = measured["decide_ns"] * 1e-9 - t1
        if regeneration <= 0:
            raise ModelError(f"{corner}: the decision time does not exceed t1")
        area = last.comparator.input_pair.width * last.comparator.input_pair.length
        factors[corner] = Factors(t1=t1 / model.t1, noise=measured["noise_uv"] * 1e-6 / model.noise,
                                  offset=heldout.sigma[corner] / _offset(held),
                                  charge=charge - model.charge, tau=regeneration / (REGENERATION * model.tau),
                                  kickback=measured["kickback_lsb"] / area)
    return factors


def _default(path: str) -> tuple:
    return _calibrated(path, str(HELDOUT))


@lru_cache(maxsize=4)
def _calibrated(path: str, heldout: str) -> tuple:
    runs = read_benches(Path(path))
    return runs[-1], calibrate(runs, read_heldout(Path(heldout)))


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
                   current_ua=charge * DECISIONS * Port.conversion_rate * 1e6, kickback_lsb=calibration.kickback * area,
                   input_ff=model.c_input * 1e15)
