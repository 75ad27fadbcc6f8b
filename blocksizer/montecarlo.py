# ============================================================================
# montecarlo.py : mismatch Monte Carlo of the DAC and the transfer
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from blocksizer import checks
from blocksizer.equations import Port


# ------------------------------------------------------------ segmentation ---

@dataclass(frozen=True)
class Segmentation:
    """Unit counts of the SAR DAC's groups: unary MSBs, binary LSBs, ramp unit."""

    unary:      tuple = (Port.group_units,) * Port.unary_groups
    binary:     tuple = tuple(2 ** bit for bit in reversed(range(Port.binary_bits)))
    redundant:  int   = 1

    def __post_init__(self):
        groups = len(self.unary) + 1
        if groups & (groups - 1):
            raise ValueError(f"{len(self.unary)} unary groups do not fill a thermometer code (1, 3, 7, 15 ...)")
        for name, sizes in (("unary", self.unary), ("binary", self.binary)):
            for size in sizes:
                checks.count(f"a {name} group's units", size)
        checks.count("redundant units", self.redundant, minimum=0)
        if self.bits < 1:
            raise ValueError("the DAC has no bits")
        if self.units != 2 ** self.bits:
            raise ValueError(f"the groups add up to {self.units} units, not the {2 ** self.bits} of {self.bits} bits")
        weights = tuple(2 ** bit for bit in range(len(self.binary) - 1, -1, -1))
        if tuple(self.binary) != weights:
            raise ValueError(f"binary groups must hold {weights} units, MSB first, not {tuple(self.binary)}")
        group = 2 ** len(self.binary)
        if any(size != group for size in self.unary):
            raise ValueError(f"every unary group must hold {group} units, not {tuple(self.unary)}")
        if self.redundant != 1:
            raise ValueError(f"the DAC needs one redundant unit for the ramp, not {self.redundant}")

    @property
    def unary_bits(self) -> int:
        return (len(self.unary) + 1).bit_length() - 1

    @property
    def bits(self) -> int:
        return self.unary_bits + len(self.binary)

    @property
    def units(self) -> int:
        return sum(self.unary) + sum(self.binary) + self.redundant

    @property
    def codes(self) -> int:
        return 2 ** self.bits

    def switching(self) -> np.ndarray:
        """(codes, groups) 0/1 matrix of the groups at VREFP for each SAR code."""
        code = np.arange(self.codes)
        thermometer = code >> len(self.binary)
        unary = (np.arange(len(self.unary))[None, :] < thermometer[:, None]).astype(float)
        shifts = np.arange(len(self.binary) - 1, -1, -1)
        binary = ((code[:, None] >> shifts[None, :]) & 1).astype(float)
        redundant = np.zeros((self.codes, 1))
        return np.hstack([unary, binary, redundant])

    def group_weights(self, units: np.ndarray) -> np.ndarray:
        """(instances, groups) sums of the unit values of each group, in group order, the ramp unit last."""
        units = _table("unit values", units, columns=self.units)
        if units.shape[1] != self.units:
            raise ValueError(f"unit values must be (instances, {self.units}), not {units.shape}")
        sizes = list(self.unary) + list(self.binary) + [self.redundant]
        edges = np.cumsum([0] + sizes)
        return np.add.reduceat(units, edges[:-1], axis=1)


SEGMENTED = Segmentation()
BINARY    = Segmentation(unary=(), binary=(32, 16, 8, 4, 2, 1), redundant=1)


def _table(name: str, values, *, columns: int = 1) -> np.ndarray:
    """values as a finite float array of one or more rows and at least columns columns."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be numbers") from None
    if array.ndim != 2 or array.shape[0] < 1 or array.shape[1] < columns:
        raise ValueError(f"{name} must be (instances >= 1, {columns} or more), not {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be finite")
    return array


# ------------------------------------------------------------------- draws ---

def draw_units(segmentation: Segmentation, instances: int, sigma_u, seed: int) -> np.ndarray:
    """(instances, units) relative unit values 1 + sigma_u N(0, 1), from a fixed seed."""
    instances = checks.count("instances", instances)
    sigma_u = checks.values("sigma_u", sigma_u, inclusive=True)
    generator = np.random.default_rng(checks.count("seed", seed, minimum=0))
    return 1.0 + sigma_u * generator.standard_normal((instances, segmentation.units))


def levels(segmentation: Segmentation, units: np.ndarray) -> np.ndarray:
    """(instances, codes) SAR levels as fractions of full scale.

    Code K puts its groups at VREFP and the rest at VREFN, so the comparator
    trips where VIN - VREFN equals this fraction of VREFP - VREFN. The
    parasitic capacitance of the top plate scales both sides and drops out.
    """
    units = _table("unit values", units, columns=segmentation.units)
    return weight_levels(segmentation, segmentation.group_weights(units))


def weight_levels(segmentation: Segmentation, weights) -> np.ndarray:
    """(instances, codes) SAR levels from the capacitance of each group, in
    group order with the ramp unit last, as fractions of full scale."""
    groups = len(segmentation.unary) + len(segmentation.binary) + 1
    weights = _table("group weights", weights, columns=groups)
    if weights.shape[1] != groups:
        raise ValueError(f"group weights must be (instances, {groups}), not {weights.shape}")
    if np.any(weights <= 0):
        raise ValueError("a group has no positive capacitance")
    return weights @ segmentation.switching().T / weights.sum(axis=1, keepdims=True)


def differential(positive: np.ndarray, negative: np.ndarray) -> np.ndarray:
    """Levels of a differential DAC from the levels of its two arrays."""
    if positive.shape != negative.shape:
        raise ValueError(f"the two arrays differ in shape: {positive.shape} and {negative.shape}")
    return 0.5 * (positive + negative)


# ------------------------------------------------------------- SAR figures ---

def sar_widths(sar_levels: np.ndarray) -> np.ndarray:
    """(instances, codes - 1) SAR steps over the instance's mean step."""
    sar_levels = _table("SAR levels", sar_levels, columns=3)
    steps = np.diff(sar_levels, axis=1)
    mean = (sar_levels[:, -1] - sar_levels[:, 0]) / steps.shape[1]
    if np.any(mean <= 0):
        raise ValueError("SAR levels must rise from the first code to the last")
    return steps / mean[:, None]


def sar_dnl(sar_levels: np.ndarray, ramp_bits: int = 4) -> np.ndarray:
    """(instances, codes - 1) DNL in LSB of each SAR step, against the instance's mean step."""
    return 2 ** checks.bits("ramp_bits", ramp_bits) * (sar_widths(sar_levels) - 1.0)


def percentile_band(values: np.ndarray, percent: float, spread: float = 3.0) -> tuple:
    """(low, high) order statistics about a percentile, spread binomial sigmas of rank either side."""
    values = np.sort(np.asarray(values, dtype=float).ravel())
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a percentile band needs two or more finite values")
    if isinstance(percent, bool) or not 0 < percent < 100:
        raise ValueError(f"percent must lie between 0 and 100, not {percent!r}")
    spread = checks.values("spread", spread, inclusive=True)
    share = percent / 100.0
    rank = share * (values.size - 1)
    width = spread * math.sqrt(values.size * share * (1 - share))
    low = int(max(0, math.floor(rank - width)))
    high = int(min(values.size - 1, math.ceil(rank + width)))
    return float(values[low]), float(values[high])


def sigma_error(sigma, samples: int):
    """Standard error of a sample sigma of samples normal values, sigma / sqrt(2 (n - 1))."""
    samples = checks.count("samples", samples, minimum=2)
    return checks.values("sigma", sigma, inclusive=True) / math.sqrt(2.0 * (samples - 1))


@dataclass(frozen=True)
class ThreeSigma:
    """3 sigma DNL: three times the largest sigma over the transitions."""

    value:       float    # LSB
    transition:  int      # SAR code below the transition
    error:       float    # standard error of value, LSB
    instances:   int


def three_sigma_dnl(dnl: np.ndarray) -> ThreeSigma:
    """The largest sigma of one transition's DNL across instances, times 3."""
    dnl = _table("DNL", dnl)
    if dnl.shape[0] < 2:
        raise ValueError(f"DNL must hold two instances or more, not {dnl.shape[0]}")
    sigmas = dnl.std(axis=0, ddof=1)
    worst = int(np.argmax(sigmas))
    return ThreeSigma(3.0 * float(sigmas[worst]), worst, 3.0 * sigma_error(float(sigmas[worst]), dnl.shape[0]),
                      dnl.shape[0])


def pooled_sigma(dnl: np.ndarray, columns: list) -> tuple:
    """(sigma, standard error) of the DNL of columns, their variances pooled.

    The error comes from the spread of each instance's share of the pooled
    variance, so it holds for correlated columns too.
    """
    dnl = _table("DNL", dnl)
    if dnl.shape[0] < 3 or not columns:
        raise ValueError("a pooled sigma needs three or more instances and one column or more")
    chosen = dnl[:, list(columns)]
    centred = chosen - chosen.mean(axis=0)
    shares = (centred ** 2).mean(axis=1)
    variance = shares.sum() / (dnl.shape[0] - 1)
    sigma = math.sqrt(variance)
    if sigma == 0:
        raise ValueError("the pooled DNL has no spread")
    error = shares.std(ddof=1) * math.sqrt(dnl.shape[0]) / (dnl.shape[0] - 1) / (2.0 * sigma)
    return sigma, error


def widest_code(sar_levels: np.ndarray) -> np.ndarray:
    """(instances,) widest SAR step of each instance over its mean step."""
    return sar_widths(sar_levels).max(axis=1)


def worst_of_samples(worst: np.ndarray, samples: int) -> np.ndarray:
    """(sets,) worst of each set of samples consecutive instances; a short last set fails."""
    samples = checks.count("samples", samples)
    worst = np.asarray(worst, dtype=float)
    if worst.ndim != 1 or worst.size == 0 or not np.all(np.isfinite(worst)):
        raise ValueError(f"worst figures must be a non-empty finite vector, not {worst!r}")
    if worst.size % samples:
        raise ValueError(f"{worst.size} instances do not make whole sets of {samples}")
    return worst.reshape(-1, samples).max(axis=1)


def exceed_chance(set_worst: np.ndarray, limit: float, systematic: float = 0.0) -> float:
    """Fraction of sets whose worst |DNL| plus a systematic error exceeds limit."""
    limit = checks.values("limit", limit)
    systematic = checks.values("systematic", systematic, inclusive=True)
    set_worst = np.asarray(set_worst, dtype=float)
    if set_worst.ndim != 1 or set_worst.size == 0 or not np.all(np.isfinite(set_worst)):
        raise ValueError("set figures must be a non-empty finite vector")
    return float(np.mean(set_worst + systematic > limit))


def chance_bound(count: int, trials: int, tail: float = 0.025) -> float:
    """Clopper-Pearson upper bound of a chance seen count times in trials.

    The bound is the chance at which count or fewer occur with probability
    tail, so tail 0.025 gives the upper end of the two-sided 95 % interval.
    """
    trials = checks.count("trials", trials)
    count = checks.count("count", count, minimum=0, maximum=trials)
    tail = checks.values("tail", tail)
    if not isinstance(tail, float) or tail >= 1.0:
        raise ValueError(f"tail must be one number between 0 and 1, not {tail!r}")
    if count == trials:
        return 1.0

    # binomial tail P(X <= count), falling in the chance
    events = np.arange(count + 1)
    ways = np.array([math.lgamma(trials + 1) - math.lgamma(k + 1) - math.lgamma(trials - k + 1) for k in events])

    def below(chance: float) -> float:
        return float(np.exp(ways + events * math.log(chance) + (trials - events) * math.log1p(-chance)).sum())

    low, high = 0.0, 1.0
    while True:
        middle = 0.5 * (low + high)
        if middle in (low, high):
            return high
        low, high = (middle, high) if below(middle) > tail else (low, middle)


# ---------------------------------------------------------------- transfer ---

RAMP_TAPS   = np.arange(1, 21) - 2    # decisions at taps 1 to 20, in steps above tap 2 (VREFN)
ADDER_SHIFT = 2                       # result 16 K + R - 2


def _segments(sar_levels, ramp_weight, taps, shift, ramp_bits, bits, span) -> tuple:
    """(width, code): (instances, SAR codes, taps + 1) widths of each count of each SAR word, and its code."""
    sar_levels = _table("SAR levels", sar_levels, columns=2)
    instances, sar_codes = sar_levels.shape
    steps = 2 ** checks.bits("ramp_bits", ramp_bits)
    codes = 2 ** checks.bits("bits", bits)
    if sar_codes * steps != codes:
        raise ValueError(f"{sar_codes} SAR codes of {steps} ramp steps do not make {codes} codes")
    if np.any(sar_levels < 0) or np.any(sar_levels > 1):
        raise ValueError("SAR levels must be fractions of full scale, from 0 to 1")
    if np.any(np.diff(sar_levels, axis=1) <= 0):
        raise ValueError("the SAR levels are not monotonic, which the SAR search needs here")
    weight = checks.values("ramp_weight", ramp_weight)
    if np.any(np.asarray(weight) >= 1):
        raise ValueError("the ramp unit's weight must be a fraction of the array, below 1")
    try:
        weight = np.broadcast_to(weight, (instances,))
    except ValueError:
        raise ValueError(f"ramp weights must be one or one an instance, not {np.shape(ramp_weight)}") from None
    taps = np.asarray(taps, dtype=float)
    if taps.ndim not in (1, 2) or taps.shape[-1] < 1 or (taps.ndim == 2 and taps.shape[0] not in (1, instances)):
        raise ValueError(f"ramp taps must be (taps,) or (instances, taps) with one tap or more, not {taps.shape}")
    taps = np.broadcast_to(taps, (instances, taps.shape[-1]))
    if not np.all(np.isfinite(taps)) or np.any(np.diff(taps, axis=1) <= 0):
        raise ValueError("ramp taps must be finite and rising")
    shift = checks.count("shift", shift, minimum=0)
    span = checks.values("span", span)

    # segment edges of every SAR word
    low = sar_levels.copy()
    low[:, 0] = -span
    high = np.empty_like(sar_levels)
    high[:, :-1] = sar_levels[:, 1:]
    high[:, -1] = 1.0 + span

    # thresholds inside each segment, with open ends
    offsets = weight[:, None] * taps / steps
    threshold = sar_levels[:, :, None] + offsets[:, None, :]
    infinite = np.full((instances, sar_codes, 1), np.inf)
    lower = np.concatenate([-infinite, threshold], axis=2)
    upper = np.concatenate([threshold, infinite], axis=2)
    width = np.clip(np.minimum(upper, high[:, :, None]) - np.maximum(lower, low[:, :, None]), 0.0, None)

    # codes 16 K + R - shift, saturated
    count = np.arange(taps.shape[1] + 1)
    code = np.clip(steps * np.arange(sar_codes)[:, None] + count[None, :] - shift, 0, codes - 1)
    return width, code


def transfer_widths(sar_levels, ramp_weight, *, taps=RAMP_TAPS, shift: int = ADDER_SHIFT,
                    ramp_bits: int = 4, bits: int = 10, span: float = 0.01) -> np.ndarray:
    """(instances, 2^bits) width of every output code as a fraction of full scale.

    SAR word K holds inputs from level K to level K + 1. The ramp unit, of
    ramp_weight of the whole array, then steps the top plate through the taps,
    and R counts the decisions that find the input above it. The result
    16 K + R - shift is saturated to 0 .. 2^bits - 1. Inputs run from -span to
    1 + span of full scale.
    """
    width, code = _segments(sar_levels, ramp_weight, taps, shift, ramp_bits, bits, span)
    instances, codes = width.shape[0], 2 ** bits
    index = (np.arange(instances)[:, None, None] * codes + code[None, :, :]).ravel()
    return np.bincount(index, weights=width.ravel(), minlength=instances * codes).reshape(instances, codes)


def searched_widths(sar_levels, ramp_weight, *, taps=RAMP_TAPS, shift: int = ADDER_SHIFT,
                    ramp_bits: int = 4, bits: int = 10, span: float = 0.01) -> np.ndarray:
    """(instances, 2^bits) code widths from a bit-by-bit SAR search, for any SAR levels.

    Every level and ramp threshold is a breakpoint of the transfer, so the
    search and the ramp count are evaluated once between each pair of
    neighbouring breakpoints. Unlike transfer_widths, the levels need not
    rise, as a DAC with a short group gives.
    """
    sar_levels = _table("SAR levels", sar_levels, columns=2)
    instances, sar_codes = sar_levels.shape
    steps, codes = 2 ** checks.bits("ramp_bits", ramp_bits), 2 ** checks.bits("bits", bits)
    if sar_codes * steps != codes or sar_codes & (sar_codes - 1):
        raise ValueError(f"{sar_codes} SAR codes of {steps} ramp steps do not make {codes} codes")
    weight = np.broadcast_to(checks.values("ramp_weight", ramp_weight), (instances,))
    taps = np.asarray(taps, dtype=float)
    if taps.ndim != 1 or taps.size < 1 or np.any(np.diff(taps) <= 0):
        raise ValueError("ramp taps must be one rising row")
    shift, span = checks.count("shift", shift, minimum=0), checks.values("span", span)

    widths = np.zeros((instances, codes))
    for instance in range(instances):
        levels = sar_levels[instance]
        offsets = weight[instance] * taps / steps
        edges = np.concatenate([[-span, 1.0 + span], levels, (levels[:, None] + offsets[None, :]).ravel()])
        edges = np.unique(np.clip(edges, -span, 1.0 + span))
        value = (edges[:-1] + edges[1:]) / 2
        word = np.zeros(value.size, dtype=int)
        bit = sar_codes >> 1
        while bit:
            trial = word | bit
            word = np.where(value >= levels[trial], trial, word)
            bit >>= 1
        count = np.count_nonzero(value[:, None] >= levels[word][:, None] + offsets[None, :], axis=1)
        code = np.clip(steps * word + count - shift, 0, codes - 1)
        widths[instance] = np.bincount(code, weights=np.diff(edges), minlength=codes)
    return widths


def nonmonotonic(sar_levels, ramp_weight, *, taps=RAMP_TAPS, shift: int = ADDER_SHIFT,
                 ramp_bits: int = 4, bits: int = 10, span: float = 0.01) -> np.ndarray:
    """(instances,) True where a SAR word ends on a code above the first of the next word.

    A SAR step wider than the ramp's steps above the residue range repeats
    codes, which the code widths alone do not show.
    """
    width, code = _segments(sar_levels, ramp_weight, taps, shift, ramp_bits, bits, span)
    present = width > 0
    highest = np.where(present, code[None, :, :], -1).max(axis=2)
    lowest = np.where(present, code[None, :, :], 2 ** bits).min(axis=2)
    return np.any(highest[:, :-1] > lowest[:, 1:], axis=1)


@dataclass(frozen=True)
class Transfer:
    """Figures of a transfer, codes 1 to 2^bits - 2."""

    dnl:           np.ndarray    # (instances, codes - 2) LSB
    inl:           np.ndarray    # (instances, codes - 1) LSB, end-point line
    missing:       np.ndarray    # (instances,) count of codes of no width
    nonmonotonic:  np.ndarray | None = None    # (instances,) codes repeat

    @property
    def worst_dnl(self) -> np.ndarray:
        return np.abs(self.dnl).max(axis=1)

    @property
    def worst_inl(self) -> np.ndarray:
        return np.abs(self.inl).max(axis=1)


def transfer_figures(widths: np.ndarray) -> Transfer:
    """DNL, INL and missing codes from code widths; the two end codes are open."""
    widths = _table("code widths", widths, columns=4)
    if np.any(widths < 0):
        raise ValueError("code widths must not be negative")
    inner = widths[:, 1:-1]
    mean = inner.mean(axis=1, keepdims=True)
    if np.any(mean <= 0):
        raise ValueError("an instance has no inner code of any width")
    dnl = inner / mean - 1.0
    inl = np.hstack([np.zeros((dnl.shape[0], 1)), np.cumsum(dnl, axis=1)])
    return Transfer(dnl, inl, np.count_nonzero(inner == 0, axis=1))


def units_transfer(units: np.ndarray, segmentation: Segmentation = SEGMENTED) -> Transfer:
    """Whole 10-bit transfer of single-ended DACs of given unit values, the ramp on the redundant unit."""
    sar_levels = levels(segmentation, units)
    ramp_weight = segmentation.group_weights(units)[:, -1] / units.sum(axis=1)
    figures = transfer_figures(transfer_widths(sar_levels, ramp_weight))
    return Transfer(figures.dnl, figures.inl, figures.missing, nonmonotonic(sar_levels, ramp_weight))


def weights_transfer(weights, segmentation: Segmentation = SEGMENTED) -> Transfer:
    """Whole 10-bit transfer of single-ended DACs of given group weights, the
    ramp unit last, by the SAR search, so that a short group gives its gap."""
    sar_levels = weight_levels(segmentation, weights)
    weights = np.asarray(weights, dtype=float)
    return transfer_figures(searched_widths(sar_levels, weights[:, -1] / weights.sum(axis=1)))


def transfer_monte_carlo(instances: int, sigma_u, seed: int, segmentation: Segmentation = SEGMENTED) -> Transfer:
    """Whole 10-bit transfer of instances single-ended DACs drawn from a fixed seed."""
    return units_transfer(draw_units(segmentation, instances, sigma_u, seed), segmentation)
