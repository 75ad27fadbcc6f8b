# ============================================================================
# optimise.py : the optuna study of the column's design point
# ============================================================================

import math
from dataclasses import dataclass, replace
from functools import cached_property, lru_cache
from pathlib import Path

import numpy as np

from blocksizer import design as designs
from blocksizer import checks, devicedata, extracted, ramp, settling, strongarm
from blocksizer.devices import Size
from blocksizer.equations import (BOLTZMANN, Port, lsb, quantisation_noise, round_down, rss, segmented_dnl_sigma,
                                  worst_of_samples_chance)
from blocksizer.kit import mim, on_grid
from blocksizer.montecarlo import SEGMENTED, chance_bound, draw_units, units_transfer, worst_of_samples

SEED      = 2026
TRIALS    = 600
STARTUP   = 60            # random trials before the sampler models the space
FAILED_UA = 1e3           # objective of a design the model cannot bias

# ----------------------------------------------------------- the budgets ---

VIN_LSB         = lsb(Port.full_scale, Port.bits)   # V
PIN_LSB         = VIN_LSB * Port.attenuation      # V, at the least attenuation, cap_bcs

DNL_LIMIT       = 0.8                     # LSB, worst of 40 samples
DNL_SHOWN       = 0.6                     # LSB, reported beside it
DNL_CHANCE      = 0.01                    # at every corner, its upper bound
DNL_TAIL        = 0.025                   # upper end of the two-sided 95 % interval
SETS            = 1000
SAMPLES         = 40
DNL_SEED        = 1024
CHUNK           = 4000
REFERENCE_SIGMA = 0.0025                  # unit sigma of the one Monte Carlo run
ROUTING_LSB     = 0.05                    # systematic DNL of the drawn array

NOISE_TOTAL_LSB = 0.52                    # at 125 C, quantisation included
NOISE_PINS      = round_down(Port.comparator_lsb * PIN_LSB, 3)   # V, the comparator's allocation
OFFSET_LSB      = 3                       # LSB at VIN, sigma, the offset target
OFFSET_PINS     = round_down(OFFSET_LSB * PIN_LSB, 3)            # V, sigma
T1_LEAST        = 0.81e-9                 # s
DECIDE_MOST     = round_down(settling.DECIDE_NS * 1e-9, 3)       # s, half a clock
KICKBACK_LSB    = 0.05
COMPARATOR_UA   = 16.0
SUPPLY_UA       = 50.0                    # the column, at every corner
MODEL_MARGIN    = 0.05                    # kept on every figure of the comparator model

RAMP_RESIDUE    = 1 / 8                   # LSB, at ss_hot
RAMP_SPREAD     = 0.05                    # LSB, step lag from tap to tap
SWITCH_LENGTH   = 0.5                     # um, top-plate switch
TOP_SWING       = Port.full_scale / 2 * Port.attenuation    # V, about VCM in the first decision
SLICE_WIDTH     = 20.0                    # um

# column current lines that the study does not size, uA at ff_cold
DRIVERS_UA      = 8.8
LOGIC_UA        = 22.0

CORNERS         = tuple(ramp.CORNERS)
LOW_SUPPLY      = ramp.CORNERS["ss_hot"].vdd_v


# ----------------------------------------------------------- the variables ---

# name: (least, greatest, step) in um, V or ohm
RANGES = {
    "unit_length":       (3.75, 10.415, 0.005),
    "input_pair_width":  (4.0, 16.0, 0.1),
    "input_pair_length": (0.5, 2.0, 0.05),
    "integrator_width":  (2.0, 10.0, 0.1),
    "integrator_length": (0.5, 2.0, 0.05),
    "tail_width":        (1.0, 4.0, 0.02),
    "latch_n_width":     (1.0, 6.0, 0.1),
    "latch_n_length":    (0.3, 1.0, 0.05),
    "latch_p_width":     (0.5, 3.0, 0.1),
    "latch_p_length":    (0.13, 0.5, 0.01),
    "vcm":               (0.36, 0.50, 0.005),
    "ladder_ohm":        (100.0, 2000.0, 10.0),
    "gate_width":        (1.0, 100.0, 0.5),
}
GATE_LENGTH = 0.13                         # um, tap gates


class StudyError(ValueError):
    """A study that found no design meeting every constraint."""


# ---------------------------------------------------------------- the DAC ---

@lru_cache(maxsize=1)
def _instance_worst() -> np.ndarray:
    """Worst |DNL| of each of SETS x SAMPLES whole transfers, per unit of sigma_u.

    The draws are 1 + sigma_u N with one seed, so a code's width is linear in
    sigma_u but for the normalisation to the mean width, which moves it by
    less than sigma_u itself. The set figures at any unit therefore scale from
    one run at a reference sigma_u.
    """
    units = draw_units(SEGMENTED, SETS * SAMPLES, REFERENCE_SIGMA, DNL_SEED)
    worst = [units_transfer(units[start:start + CHUNK]).worst_dnl for start in range(0, units.shape[0], CHUNK)]
    return np.concatenate(worst) / REFERENCE_SIGMA


def unit_sigma(unit_area: float) -> float:
    return mim().sigma(unit_area)


@dataclass(frozen=True)
class Chance:
    """Sets of 40 samples whose worst DNL exceeds a limit, of the sets drawn."""

    count: int
    sets:  int

    def __post_init__(self):
        checks.count("sets", self.sets)
        checks.count("count", self.count, minimum=0, maximum=self.sets)

    @property
    def share(self) -> float:
        return self.count / self.sets

    @cached_property
    def bound(self) -> float:
        """Clopper-Pearson upper bound of the chance, DNL_TAIL above it."""
        return chance_bound(self.count, self.sets, DNL_TAIL)

    def text(self) -> str:
        return f"{self.count} of {self.sets} sets, {self.share * 100:.2f} %, at most {self.bound * 100:.2f} %"


def dnl_sets(unit_area: float, systematic: float, limit: float = DNL_LIMIT) -> Chance:
    """Sets whose worst DNL of 40 samples, plus a systematic error, exceeds limit."""
    if not systematic >= 0:
        raise ValueError(f"systematic DNL {systematic!r} LSB must not be negative")
    if systematic >= limit:
        return Chance(SETS, SETS)
    sets = worst_of_samples(_instance_worst() * unit_sigma(unit_area), SAMPLES)
    return Chance(int(np.count_nonzero(sets + systematic > limit)), sets.size)


def dnl_chance(unit_area: float, systematic: float, limit: float = DNL_LIMIT) -> float:
    """Share of the sets whose worst DNL of 40 samples, plus a systematic error, exceeds limit."""
    return dnl_sets(unit_area, systematic, limit).share


def dnl_hand_chance(unit_area: float, systematic: float = 0.0, limit: float = DNL_LIMIT) -> float:
    """The normal-tail estimate: 7 unary carries of sigma 62 sigma_u in each of 40 samples."""
    sigma = segmented_dnl_sigma(Port.binary_bits, Port.group_units, unit_sigma(unit_area), sides=Port.sides)
    return worst_of_samples_chance(sigma, transitions=len(SEGMENTED.unary), samples=SAMPLES, limit=limit,
                                   systematic=systematic)


def array_capacitance(unit_length: float, corner: str, unit_width: float = 2.4) -> float:
    """The 64 units of the array at a capacitor corner, F."""
    return SEGMENTED.units * mim().capacitance(unit_width, unit_length, ramp.condition(corner).passive)


# the drawn array whose plate ratio was measured within 0.01% (cdac_weights at 74a054e)
FITTED_UNIT      = 8.335                  # um, unit length
FITTED_REFERENCE = 119.16                 # um, reference plate length


def reference_length(cdac) -> float:
    """Length of the reference plate that matches the array of cdac, on the 5 nm grid.

    The plate's own parasitics and those of the top plate are taken to differ
    by what they did in the fitted array."""
    kit = mim()
    fitted = replace(cdac, unit_length=FITTED_UNIT, reference_length=FITTED_REFERENCE)
    width = fitted.reference_width
    difference = (kit.capacitance(width, FITTED_REFERENCE)
                  - SEGMENTED.units * kit.capacitance(cdac.unit_width, FITTED_UNIT))
    target = SEGMENTED.units * kit.capacitance(cdac.unit_width, cdac.unit_length) + difference
    # C = density w l + perimeter 2 (w + l), linear in l
    per_um = kit.density * width + 2 * kit.perimeter
    length = (target - 2 * kit.perimeter * width) / per_um
    return on_grid(length)


# --------------------------------------------------------------- the ramp ---

TAPS = range(1, ramp.SEGMENTS + 1)          # taps that the ramp steps to
TABLE_MIDDLE = 0.6                          # V, where the nmos and pmos on-resistance tables meet


def transmission_gate(gate_width: float, corner: str, level: float) -> float:
    """A tap transmission gate passing level (V), ohm.

    Each device counts only over its table's range (nmos up to 0.6 V, pmos
    from 0.6 V), which leaves out the weaker device and errs high."""
    conductance = 0.0
    level = round(level, 9)
    if level <= TABLE_MIDDLE:
        conductance += gate_width / devicedata.ron("nmos", corner, GATE_LENGTH, level)
    if level >= TABLE_MIDDLE:
        conductance += gate_width / devicedata.ron("pmos", corner, GATE_LENGTH, level)
    return 1.0 / conductance


def bootstrapped_gate(gate_width: float, corner: str, level: float) -> float:
    """A bootstrapped nmos tap gate passing level (V), ohm."""
    return devicedata.boot_ron(corner, GATE_LENGTH, round(level, 9)) / gate_width


def gate_resistance(gate_width: float, corner: str, level: float) -> float:
    """The tap gate at level: bootstrapped where a transmission gate is weaker."""
    return min(transmission_gate(gate_width, corner, level), bootstrapped_gate(gate_width, corner, level))


def bootstrapped_taps(design: designs.Design, corner: str = "ss_hot") -> list:
    width = design.ladder.gate_width
    return [tap for tap in TAPS if bootstrapped_gate(width, corner, tap * ramp.TAP_STEP_V)
            < transmission_gate(width, corner, tap * ramp.TAP_STEP_V)]


def tap_residues(design: designs.Design, corner: str) -> dict:
    """{tap: residue in LSB} of a step to each tap after the settling time."""
    area = design.cdac.unit_width * design.cdac.unit_length
    load = ramp.ramp_load(area, corner)
    line = ramp.line_resistance_ohm(corner)
    residues = {}
    for tap in TAPS:
        level = tap * ramp.TAP_STEP_V
        source = ramp.ladder_thevenin_ohm(design.ladder.resistance, corner, tap=tap) \
            + gate_resistance(design.ladder.gate_width, corner, level)
        residues[tap] = ramp.step_residue(source, line, load, ramp.SETTLE_NS)
    return residues


def ramp_spread(design: designs.Design, corner: str) -> float:
    """Residue of the worst tap less that of the best, LSB."""
    residues = tap_residues(design, corner).values()
    return max(residues) - min(residues)


# ------------------------------------------------------------- the checks ---

@dataclass(frozen=True)
class Check:
    """One constraint at one corner: its figure against its bound."""

    name:  str
    where: str
    value: float
    bound: float
    most:  bool          # the bound is a greatest value
    unit:  str = ""

    @property
    def margin(self) -> float:
        """Relative distance inside the bound, negative when it is not met."""
        gap = self.bound - self.value if self.most else self.value - self.bound
        return gap / abs(self.bound)

    @property
    def met(self) -> bool:
        return self.margin >= 0

    def line(self) -> str:
        sense = "<=" if self.most else ">="
        return (f"{self.name:<22} {self.where:<8} {self.value:>11.4g} {sense} {self.bound:<9.4g} {self.unit:<4} "
                f"margin {self.margin * 100:+7.2f} %")


@dataclass(frozen=True)
class ChanceCheck(Check):
    """A chance held by its upper bound, with the count it comes from."""

    chance: Chance | None = None

    def __post_init__(self):
        if not isinstance(self.chance, Chance):
            raise ValueError(f"a chance check needs the count of its sets, not {self.chance!r}")
        if self.value != self.chance.bound:
            raise ValueError(f"the figure {self.value!r} is not the bound {self.chance.bound!r} of its count")

    @classmethod
    def of(cls, name: str, where: str, chance: Chance, bound: float) -> "ChanceCheck":
        return cls(name, where, chance.bound, bound, True, chance=chance)

    def line(self) -> str:
        return f"{super().line()}   {self.chance.count} of {self.chance.sets} sets"


def comparator_figures(design: designs.Design) -> dict:
    return {corner: strongarm.figures(design.comparator, design.vcm, corner) for corner in CORNERS}


def dnl_systematic(design: designs.Design, figures: dict, corner: str) -> float:
    """Routing, kickback and the ramp's tap-to-tap spread at a corner, LSB."""
    return ROUTING_LSB + figures[corner].kickback_lsb + ramp_spread(design, corner)


def shown_chances(design: designs.Design) -> dict:
    """{corner: Chance} of the worst of 40 above DNL_SHOWN, with the systematic terms."""
    figures = comparator_figures(design)
    area = design.cdac.unit_width * design.cdac.unit_length
    return {corner: dnl_sets(area, dnl_systematic(design, figures, corner), DNL_SHOWN) for corner in CORNERS}


def dnl_checks(design: designs.Design, figures: dict | None = None) -> list:
    """The bound of the worst-of-40 DNL chance at every corner, with the systematic terms."""
    figures = figures or comparator_figures(design)
    area = design.cdac.unit_width * design.cdac.unit_length
    return [ChanceCheck.of("dnl_chance", corner, dnl_sets(area, dnl_systematic(design, figures, corner)), DNL_CHANCE)
            for corner in CORNERS]


def noise_checks(design: designs.Design, figures: dict | None = None) -> list:
    """The comparator's allocation and the total of the noise budget, with the Cp budget."""
    figures = figures or comparator_figures(design)
    checks = [Check("comparator_noise", corner, figures[corner].noise_uv, NOISE_PINS * 1e6 * (1 - MODEL_MARGIN),
                    True, "uV") for corner in CORNERS]

    # total at 125 C, the comparator referred to VIN through the least attenuation
    array = array_capacitance(design.cdac.unit_length, "ss_hot", design.cdac.unit_width)
    sampling = math.sqrt(2 * BOLTZMANN * strongarm.kelvin("ss_hot") / array) / VIN_LSB
    comparator = figures["ss_hot"].noise_uv * 1e-6 / PIN_LSB
    total = rss(quantisation_noise(VIN_LSB) / VIN_LSB, sampling, comparator, Port.ramp_refs_lsb)
    checks.append(Check("noise_total", "ss_hot", total, NOISE_TOTAL_LSB, True, "LSB"))

    # Cp budget: the array at cap_bcs keeps the attenuation with the comparator's input
    least = array_capacitance(design.cdac.unit_length, "ff_cold", design.cdac.unit_width)
    parasitic = extracted.figures().array_parasitic + max(figure.input_ff for figure in figures.values()) * 1e-15
    checks.append(Check("attenuation", "cap_bcs", least / (least + parasitic), Port.attenuation, False))
    return checks



def comparator_checks(design: designs.Design, figures: dict | None = None) -> list:
    """Offset, t1, decision time, kickback and current of the comparator model."""
    figures = figures or comparator_figures(design)
    keep = 1 - MODEL_MARGIN
    checks = []
    for corner, figure in figures.items():
        checks += [
            Check("comparator_offset", corner, figure.offset_mv, OFFSET_PINS * 1e3 * keep, True, "mV"),
            Check("comparator_t1", corner, figure.t1_ns, T1_LEAST * 1e9 / keep, False, "ns"),
            Check("comparator_kickback", corner, figure.kickback_lsb, KICKBACK_LSB * keep, True, "LSB"),
            Check("comparator_current", corner, figure.current_ua, COMPARATOR_UA * keep, True, "uA"),
        ]
    checks.append(Check("comparator_decide", "ss_hot", figures["ss_hot"].decide_ns, DECIDE_MOST * 1e9 * keep,
                        True, "ns"))
    return checks


def ramp_checks(design: designs.Design) -> list:
    residues = tap_residues(design, "ss_hot").values()
    return [Check("ramp_residue", "ss_hot", max(residues), RAMP_RESIDUE, True, "LSB"),
            Check("ramp_spread", "ss_hot", max(residues) - min(residues), RAMP_SPREAD, True, "LSB")]


def switch_checks(design: designs.Design) -> list:
    """Top-plate switch overdrive at ss, -40 C, and the top plate's swing within the rails."""
    overdrive = ramp.switch_overdrive_v(design.vcm, top_switch_threshold(design.vcm), LOW_SUPPLY)
    return [Check("switch_overdrive", "ss_cold", overdrive, ramp.MIN_OVERDRIVE_V, False, "V"),
            Check("top_plate_floor", "ss_hot", design.vcm, TOP_SWING, False, "V"),
            Check("top_plate_ceiling", "ss_hot", design.vcm + TOP_SWING, LOW_SUPPLY, True, "V")]


def top_switch_threshold(vcm: float) -> float:
    """Threshold of the top-plate nmos with its source at VCM, ss, -40 C."""
    return devicedata.threshold("nmos", "ss_cold", SWITCH_LENGTH, vcm)


def width_checks(design: designs.Design) -> list:
    canvas = design.comparator.layout()
    width = canvas.top.bbox().width() * canvas.layout.dbu
    return [Check("slice_width", "layout", width, SLICE_WIDTH, True, "um")]


def supply_checks(design: designs.Design) -> list:
    return [Check("supply_current", corner, sum(current_budget(design, corner).values()), SUPPLY_UA, True, "uA")
            for corner in CORNERS]


def constraints(design: designs.Design) -> list:
    """Every constraint of the study on a design."""
    try:
        figures = comparator_figures(design)
    except strongarm.ModelError as error:
        raise StudyError(f"the comparator model cannot bias this design: {error}") from None
    return (dnl_checks(design, figures) + noise_checks(design, figures) + comparator_checks(design, figures)
            + ramp_checks(design) + switch_checks(design) + width_checks(design) + supply_checks(design))


# ---------------------------------------------------------- the objective ---

def current_budget(design: designs.Design, corner: str = "ff_cold") -> dict:
    """{line: uA} of the column's supply current at a corner."""
    array = array_capacitance(design.cdac.unit_length, corner, design.cdac.unit_width)
    return {
        "comparator":      strongarm.figures(design.comparator, design.vcm, corner).current_ua,
        "drivers":         DRIVERS_UA,
        "reference":       array * Port.full_scale * Port.conversion_rate * 1e6,
        "logic":           LOGIC_UA,
        "ladder":          ramp.ladder_share_ua(design.ladder.resistance, corner),
    }


def column_current(design: designs.Design) -> float:
    return sum(current_budget(design).values())


# --------------------------------------------------------------- the study ---

def _grid(name: str, value: float) -> float:
    low, high, step = RANGES[name]
    return round(low + round((value - low) / step) * step, 6)


def candidate(base: designs.Design, values: dict, study: designs.Study) -> designs.Design:
    """The design of one set of study variables."""
    comparator = replace(base.comparator,
                         input_pair=Size(values["input_pair_width"], values["input_pair_length"], 1),
                         integrator=Size(values["integrator_width"], values["integrator_length"], 1),
                         tail=Size(values["tail_width"], base.comparator.tail.length, 1),
                         latch_n=Size(values["latch_n_width"], values["latch_n_length"], 1),
                         latch_p=Size(values["latch_p_width"], values["latch_p_length"], 1))
    cdac = replace(base.cdac, unit_length=values["unit_length"])
    cdac = replace(cdac, reference_length=reference_length(cdac))
    ladder = designs.Ladder(values["ladder_ohm"], values["gate_width"], GATE_LENGTH)
    design = designs.Design(comparator, cdac, base.switches, ladder, values["vcm"], study)
    return replace(design, switches=settling.size(design))


def values_of(design: designs.Design) -> dict:
    """The study variables of a design."""
    comparator = design.comparator
    return {"unit_length": design.cdac.unit_length,
            "input_pair_width": comparator.input_pair.width, "input_pair_length": comparator.input_pair.length,
            "integrator_width": comparator.integrator.width, "integrator_length": comparator.integrator.length,
            "tail_width": comparator.tail.width,
            "latch_n_width": comparator.latch_n.width, "latch_n_length": comparator.latch_n.length,
            "latch_p_width": comparator.latch_p.width, "latch_p_length": comparator.latch_p.length,
            "vcm": design.vcm, "ladder_ohm": design.ladder.resistance, "gate_width": design.ladder.gate_width}


# -------------------------------------------------------- the unit's area ---

def with_unit(design: designs.Design, unit_length: float) -> designs.Design:
    """design with another unit length on the study's grid, built as a trial is."""
    values = dict(values_of(design), unit_length=_grid("unit_length", unit_length))
    return candidate(design, values, design.study)


def first_failures(steps: list) -> dict:
    """{constraint: (unit length, check)} where each constraint first fails along
    steps of (unit length, checks), in the order of the steps."""
    if not steps:
        raise ValueError("no steps of the unit to look along")
    found = {}
    for length, held in steps:
        if not held:
            raise ValueError(f"no constraints at unit length {length!r}")
        for check in held:
            key = f"{check.name} {check.where}"
            if not check.met and key not in found:
                found[key] = (length, check)
    return found


@dataclass(frozen=True)
class Result:
    """The chosen design, its checks and its current budget."""

    design:   designs.Design
    checks:   list
    budget:   dict
    feasible: int

    def report(self) -> str:
        lines = [f"study: seed {self.design.study.seed}, {self.design.study.trials} trials, "
                 f"{self.feasible} met every constraint",
                 f"column current at ff_cold: {sum(self.budget.values()):.2f} uA"]
        lines += [f"  {name:<12} {value:7.2f} uA" for name, value in self.budget.items()]
        lines += ["constraints:"] + ["  " + check.line() for check in self.checks]
        area = self.design.cdac.unit_width * self.design.cdac.unit_length
        lines.append(f"dnl_chance is the upper end of the two-sided {(1 - 2 * DNL_TAIL) * 100:g} % "
                     f"Clopper-Pearson interval of its count")
        lines.append(f"worst of 40 above {DNL_SHOWN} LSB, with the systematic terms:")
        lines += [f"  {corner:<8} {chance.text()}" for corner, chance in self.shown_chances().items()]
        lines.append(f"unit {self.design.cdac.unit_width} um x {self.design.cdac.unit_length} um ({area:.3f} um2)")
        return "\n".join(lines)

    def shown_chances(self) -> dict:
        return shown_chances(self.design)


def study(base: designs.Design, trials: int = TRIALS, seed: int = SEED, start: dict | None = None) -> Result:
    """The design of least column current that meets every constraint.

    base gives only what the study does not size, so the result follows from
    the seed and the trial count alone. start, when given, is tried first."""
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    record = designs.Study(seed=seed, trials=trials, command=f"blocksizer size --trials {trials} --seed {seed}")

    keys = [f"{check.name} {check.where}" for check in constraints(base)]

    def evaluate(trial) -> float:
        values = {name: _grid(name, trial.suggest_float(name, low, high, step=step))
                  for name, (low, high, step) in RANGES.items()}
        try:
            design = candidate(base, values, record)
            checks = constraints(design)
            current = column_current(design)
        except (StudyError, ValueError):
            for key in keys:
                trial.set_constraint(key, 1.0)
            return FAILED_UA
        for check in checks:
            trial.set_constraint(f"{check.name} {check.where}", -check.margin)
        return current

    sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=min(STARTUP, trials))
    run = optuna.create_study(direction="minimize", sampler=sampler)
    if start:
        run.enqueue_trial(start)
    run.optimize(evaluate, n_trials=trials)

    feasible = [trial for trial in run.trials if trial.value is not None
                and all(value <= 0 for value in trial.constraints.values())]
    if not feasible:
        raise StudyError(f"none of {trials} trials met every constraint")
    best = min(feasible, key=lambda trial: (trial.value, trial.number))
    values = {name: _grid(name, best.params[name]) for name in RANGES}
    design = candidate(base, values, record)
    return Result(design, constraints(design), current_budget(design), len(feasible))


def figure_text(check: Check) -> str:
    """A check's figure line of the design file, a chance with its count."""
    margin = f"(margin {check.margin * 100:+.1f} %)"
    if isinstance(check, ChanceCheck):
        return f"{check.value:.4g} {margin}, {check.chance.count} of {check.chance.sets} sets"
    return f"{check.value:.4g} {check.unit} {margin}"


def size(path: Path = designs.DESIGN, trials: int | None = None, seed: int | None = None) -> Result:
    """Run the study from the design at path and write its result there whole."""
    base = designs.load(path)
    result = study(base, trials or TRIALS, SEED if seed is None else seed)
    figures = [(check.name + " " + check.where, figure_text(check)) for check in result.checks]
    figures.append(("column current ff_cold", f"{sum(result.budget.values()):.2f} uA"))
    designs.write(result.design, path, figures)
    return result
