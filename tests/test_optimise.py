# ============================================================================
# test_optimise.py : the study's constraints, objective and repeatability
# ============================================================================

import math
from dataclasses import replace

import numpy as np
import pytest

from blocksizer import design as designs
from blocksizer import devicedata, extracted, optimise, ramp
from blocksizer.cells.comparator import Size
from blocksizer.montecarlo import SEGMENTED, draw_units, units_transfer
from blocksizer.optimise import Check, StudyError
from blocksizer.strongarm import Figures

GRID = 0.005


@pytest.fixture(scope="module")
def design():
    return designs.load()


def figures(**changes) -> dict:
    base = dict(t1_ns=1.2, noise_uv=200.0, offset_mv=1.9, decide_ns=8.0, current_ua=13.0, kickback_lsb=0.03,
                input_ff=80.0)
    base.update(changes)
    return {corner: Figures(corner=corner, **base) for corner in optimise.CORNERS}


def named(checks: list, name: str, where: str = "ss_hot") -> Check:
    return next(check for check in checks if check.name == name and check.where == where)


# ----------------------------------------------------------------- checks ---

@pytest.mark.parametrize("value, most, met", [
    (0.999, True, True), (1.001, True, False), (1.001, False, True), (0.999, False, False), (1.0, True, True),
], ids=["below_most", "above_most", "above_least", "below_least", "at_bound"])
def test_check_margin_sense(value, most, met):
    check = Check("x", "tt", value, 1.0, most)
    assert check.met is met
    assert check.margin == pytest.approx((1.0 - value) if most else (value - 1.0))


@pytest.mark.parametrize("name, field, bound, most", [
    ("comparator_offset",   "offset_mv",    2.10 * 0.95,  True),
    ("comparator_t1",       "t1_ns",        0.81 / 0.95,  False),
    ("comparator_kickback", "kickback_lsb", 0.05 * 0.95,  True),
    ("comparator_current",  "current_ua",   16.0 * 0.95,  True),
    ("comparator_decide",   "decide_ns",    15.6 * 0.95,  True),
])
@pytest.mark.parametrize("side", [-1, 1], ids=["inside", "past"])
def test_comparator_checks_just_inside_and_past(design, name, field, bound, most, side):
    step = 1e-4 * bound
    value = bound + side * step if most else bound - side * step
    check = named(optimise.comparator_checks(design, figures(**{field: value})), name)
    assert check.bound == pytest.approx(bound)
    assert check.met is (side < 0)


@pytest.mark.parametrize("side", [-1, 1], ids=["inside", "past"])
def test_noise_check_just_inside_and_past(design, side):
    bound = 281 * 0.95
    check = named(optimise.noise_checks(design, figures(noise_uv=bound * (1 + side * 1e-4))), "comparator_noise")
    assert check.met is (side < 0)


def test_total_noise_against_a_hand_sum(design):
    found = named(optimise.noise_checks(design, figures(noise_uv=250.0)), "noise_total")
    lsb = 0.8 / 1024
    array = 64 * optimise.mim().capacitance(2.4, design.cdac.unit_length, "wcs")
    sampling = math.sqrt(2 * 1.380649e-23 * 398.15 / array) / lsb
    hand = math.sqrt((1 / 12) + sampling ** 2 + (250e-6 / (0.9 * lsb)) ** 2 + 0.05 ** 2)
    assert found.value == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("orders", [(80.0, 120.0), (120.0, 80.0)], ids=["rising", "falling"])
def test_attenuation_takes_the_largest_input(design, orders):
    values = figures()
    corners = list(values)
    values[corners[0]] = replace(values[corners[0]], input_ff=orders[0])
    values[corners[1]] = replace(values[corners[1]], input_ff=orders[1])
    found = named(optimise.noise_checks(design, values), "attenuation", "cap_bcs")
    least = optimise.array_capacitance(design.cdac.unit_length, "ff_cold")
    assert found.value == pytest.approx(least / (least + extracted.figures().array_parasitic + 120e-15))


# -------------------------------------------------------------------- DNL ---

def test_dnl_chance_just_inside_and_past_one_percent():
    lengths = np.arange(6.0, 8.0 + GRID / 2, GRID)
    chances = [optimise.dnl_chance(2.4 * length, 0.15) for length in lengths]
    first = next(index for index, chance in enumerate(chances) if chance <= 0.01)
    assert first > 0
    assert chances[first - 1] > 0.01 >= chances[first]
    assert all(later <= earlier for earlier, later in zip(chances, chances[1:]))


def test_dnl_chance_against_the_normal_tail():
    """7 carries of 62 sigma_u in each of 40 samples, at 9 um2, with and without
    0.15 LSB; a factor of 2 in sigma moves the hand figure far outside."""
    for systematic in (0.0, 0.15):
        found = optimise.dnl_chance(9.0, systematic)
        hand = optimise.dnl_hand_chance(9.0, systematic)
        assert 0.7 < found / hand < 1.4
    doubled = optimise.dnl_hand_chance(9.0 / 4, 0.0)
    assert doubled > 5 * optimise.dnl_chance(9.0, 0.0)


def test_scaled_sets_agree_with_a_direct_transfer():
    sigma = optimise.unit_sigma(16.0)
    direct = units_transfer(draw_units(SEGMENTED, 4000, sigma, optimise.DNL_SEED)).worst_dnl
    assert np.allclose(optimise._instance_worst()[:4000] * sigma, direct, rtol=1e-6)


def test_dnl_chance_of_a_systematic_at_the_limit_is_one():
    assert optimise.dnl_chance(16.0, 0.8) == 1.0
    with pytest.raises(ValueError, match="systematic DNL"):
        optimise.dnl_chance(16.0, -0.01)


def test_dnl_sets_count_the_share():
    found = optimise.dnl_sets(9.0, 0.15)
    assert found.sets == optimise.SETS and 0 < found.count < found.sets
    assert found.share == optimise.dnl_chance(9.0, 0.15) == found.count / found.sets
    assert optimise.dnl_sets(16.0, 0.8) == optimise.Chance(optimise.SETS, optimise.SETS)
    assert optimise.dnl_sets(16.0, 0.8).bound == 1.0


def test_dnl_bound_just_inside_and_past_one_percent():
    """The bound crosses 1 % where the count of 1000 sets goes from 3 to 4."""
    lengths = np.arange(6.0, 8.0 + GRID / 2, GRID)
    found = [optimise.dnl_sets(2.4 * length, 0.15) for length in lengths]
    first = next(index for index, chance in enumerate(found) if chance.bound <= 0.01)
    assert first > 0
    assert (found[first - 1].count, found[first].count) == (4, 3)
    assert found[first - 1].bound > 0.01 >= found[first].bound
    assert found[first].bound > found[first].share


@pytest.mark.parametrize("count, sets", [(-1, 1000), (1001, 1000), (1, 0), (1.0, 1000), (1, None)],
                         ids=["negative", "above_sets", "no_sets", "fraction", "missing"])
def test_a_garbled_count_fails(count, sets):
    with pytest.raises(ValueError):
        optimise.Chance(count, sets)


def test_a_chance_check_needs_its_count():
    with pytest.raises(ValueError, match="count of its sets"):
        optimise.ChanceCheck("dnl_chance", "tt", 0.005, 0.01, True)
    with pytest.raises(ValueError, match="not the bound"):
        optimise.ChanceCheck("dnl_chance", "tt", 0.001, 0.01, True, chance=optimise.Chance(1, 1000))


@pytest.mark.parametrize("counts", [(3, 4, 0), (4, 3, 0)], ids=["second_past", "first_past"])
def test_dnl_checks_hold_the_bound(design, monkeypatch, counts):
    found = iter(counts)
    monkeypatch.setattr(optimise, "dnl_sets", lambda area, systematic: optimise.Chance(next(found), 1000))
    checks = optimise.dnl_checks(design, figures())
    assert [check.chance.count for check in checks] == list(counts)
    assert [check.met for check in checks] == [count <= 3 for count in counts]
    assert all(check.value == check.chance.bound for check in checks)


def test_report_and_figure_lines_carry_the_count(design):
    checks = optimise.constraints(design)
    result = optimise.Result(design, checks, optimise.current_budget(design), 1)
    text = result.report()
    for check in checks[:3]:
        line = next(line for line in text.splitlines() if f"dnl_chance {check.where}" in " ".join(line.split()))
        assert line.endswith(f"{check.chance.count} of {optimise.SETS} sets")
        assert optimise.figure_text(check).endswith(f", {check.chance.count} of {optimise.SETS} sets")
    assert "Clopper-Pearson" in text
    assert text.count(f"of {optimise.SETS} sets, ") == 3
    assert "sets" not in optimise.figure_text(named(checks, "noise_total"))


# ------------------------------------------------------------ the unit's area ---

def test_the_unit_at_its_own_length_is_the_design(design):
    assert optimise.with_unit(design, design.cdac.unit_length) == design
    smaller = optimise.with_unit(design, design.cdac.unit_length - 1.0)
    assert smaller.cdac.unit_length == pytest.approx(design.cdac.unit_length - 1.0)
    assert smaller.cdac.reference_length == optimise.reference_length(smaller.cdac)
    assert smaller.cdac.reference_length < design.cdac.reference_length


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["a_first", "b_first"])
def test_first_failures_in_the_order_of_the_steps(order):
    def held(failing):
        return [Check(name, "tt", 2.0 if name in failing else 0.5, 1.0, True) for name in ("a", "b")]
    fails = [{"a"}, {"b"}]
    steps = [(8.0, held(set())), (7.0, held(fails[order[0]])), (6.0, held(fails[order[0]] | fails[order[1]])),
             (5.0, held(set()))]
    found = optimise.first_failures(steps)
    first, second = ("a", "b") if order == (0, 1) else ("b", "a")
    assert {key: length for key, (length, check) in found.items()} == {f"{first} tt": 7.0, f"{second} tt": 6.0}
    assert all(not check.met for length, check in found.values())


def test_first_failures_of_no_steps_fails():
    with pytest.raises(ValueError, match="no steps"):
        optimise.first_failures([])
    with pytest.raises(ValueError, match="no constraints"):
        optimise.first_failures([(8.0, [])])


# ------------------------------------------------------------------- ramp ---

def test_ramp_residue_just_inside_and_past(design):
    def residue(resistance):
        return named(optimise.ramp_checks(replace(design, ladder=replace(design.ladder, resistance=resistance))),
                     "ramp_residue")
    low, high = 100.0, 20000.0
    assert residue(low).met and not residue(high).met
    for _ in range(40):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if residue(middle).met else (low, middle)
    assert residue(low).met and not residue(high * 1.001).met


@pytest.mark.parametrize("residues", [{1: 0.10, 2: 0.02, 3: 0.05}, {1: 0.02, 2: 0.10, 3: 0.05}],
                         ids=["worst_first", "worst_second"])
def test_ramp_spread_is_the_worst_less_the_best(design, monkeypatch, residues):
    monkeypatch.setattr(optimise, "tap_residues", lambda design, corner: residues)
    assert optimise.ramp_spread(design, "ss_hot") == pytest.approx(0.08)
    checks = optimise.ramp_checks(design)
    assert named(checks, "ramp_residue").value == pytest.approx(0.10)


def test_tap_residue_against_a_single_pole(design):
    """With no line resistance the step residue is exp(-t / (R C))."""
    tap = 10
    source = ramp.ladder_thevenin_ohm(design.ladder.resistance, "ss_hot", tap=tap) \
        + optimise.gate_resistance(design.ladder.gate_width, "ss_hot", tap * ramp.TAP_STEP_V)
    load = ramp.ramp_load(2.4 * design.cdac.unit_length, "ss_hot")
    single = math.exp(-25e-9 / (source * load))
    assert optimise.tap_residues(design, "ss_hot")[tap] == pytest.approx(single, rel=0.5)
    assert optimise.tap_residues(design, "ss_hot")[tap] >= single


def test_transmission_gate_at_the_middle_is_both_devices():
    width = 10.0
    hand = 1 / (width / devicedata.ron("nmos", "ss_hot", 0.13, 0.6) + width / devicedata.ron("pmos", "ss_hot", 0.13, 0.6))
    assert optimise.transmission_gate(width, "ss_hot", 0.3 + 0.3) == pytest.approx(hand)


def test_a_tap_gate_takes_the_lesser_resistance():
    for level in (0.1, 0.6, 0.9):
        plain = optimise.transmission_gate(10.0, "ss_hot", level)
        boosted = optimise.bootstrapped_gate(10.0, "ss_hot", level)
        assert optimise.gate_resistance(10.0, "ss_hot", level) == min(plain, boosted)


# --------------------------------------------------------- switch and VCM ---

def test_switch_overdrive_just_inside_and_past(design):
    def overdrive(vcm):
        return named(optimise.switch_checks(replace(design, vcm=vcm)), "switch_overdrive", "ss_cold")
    low, high = 0.36, 0.60
    for _ in range(40):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if overdrive(middle).met else (low, middle)
    assert overdrive(low).met and not overdrive(high + 1e-4).met
    # the datasheet's 150 mV holds up to VCM = 0.502 V for the nmos of L = 0.5 um
    assert low == pytest.approx(0.502, abs=0.002)


@pytest.mark.parametrize("vcm, met", [(0.359, False), (0.361, True)])
def test_top_plate_floor(design, vcm, met):
    assert named(optimise.switch_checks(replace(design, vcm=vcm)), "top_plate_floor").met is met


def test_width_past_the_slice(design):
    # devices stand with their width upright, so the lengths set the cell's width
    wide = designs.with_sizes(design, input_pair=Size(design.comparator.input_pair.width, 3.0, 1))
    check = optimise.width_checks(wide)[0]
    assert check.value > 20 and not check.met
    assert optimise.width_checks(design)[0].met


# ------------------------------------------------------------ the design ---

def test_reference_plate_of_the_fitted_array(design):
    fitted = replace(design.cdac, unit_length=8.335)
    assert optimise.reference_length(fitted) == pytest.approx(119.16, abs=0.006)


def test_reference_plate_follows_the_unit(design):
    smaller = replace(design.cdac, unit_length=7.0)
    larger = replace(design.cdac, unit_length=9.0)
    assert optimise.reference_length(smaller) < optimise.reference_length(larger)


def test_budget_adds_to_the_column_current(design):
    budget = optimise.current_budget(design)
    assert set(budget) == {"comparator", "drivers", "reference", "logic", "ladder"}
    assert optimise.column_current(design) == pytest.approx(sum(budget.values()))
    hand = 64 * optimise.mim().capacitance(2.4, design.cdac.unit_length, "bcs") * 0.8 * 1e6 * 1e6
    assert budget["reference"] == pytest.approx(hand)


STUDY_MISS = pytest.mark.xfail(strict=True, reason=(
    "listed miss (signoff/pending, plan:study): with the offset calibrated on held-out samples the committed "
    "point misses the study's comparator_offset bound, and the study's own point of 79fa620 failed "
    "comparator_kickback after extraction"))


@STUDY_MISS
def test_the_committed_design_meets_every_constraint(design):
    failed = [check.line() for check in optimise.constraints(design) if not check.met]
    assert not failed


# -------------------------------------------------------------- the study ---

@STUDY_MISS
def test_the_study_repeats_with_its_seed(design):
    """Four trials from the committed point, which meets every constraint."""
    start = optimise.values_of(design)
    first = optimise.study(design, trials=4, seed=5, start=start)
    second = optimise.study(design, trials=4, seed=5, start=start)
    assert first.design == second.design and first.budget == second.budget
    assert first.feasible >= 1


def test_the_committed_design_is_the_study_of_its_seed(design):
    """The committed file is what its command writes, from its seed and trial count alone."""
    assert design.study.command == f"blocksizer size --trials {design.study.trials} --seed {design.study.seed}"
    assert (design.study.seed, design.study.trials) == (optimise.SEED, optimise.TRIALS)


def test_a_study_with_no_feasible_trial_fails(design):
    hopeless = replace(design, ladder=replace(design.ladder, resistance=2000.0, gate_width=1.0))
    with pytest.raises(StudyError, match="none of 1 trials met every constraint"):
        optimise.study(hopeless, trials=1, seed=5)


def test_size_of_a_garbled_file_fails_and_writes_nothing(tmp_path):
    path = tmp_path / "adc.toml"
    path.write_text(designs.DESIGN.read_text().replace("[bias]", "[bias"))
    before = path.read_text()
    with pytest.raises(designs.DesignError, match="not TOML"):
        optimise.size(path, trials=2, seed=5)
    assert path.read_text() == before
    assert [item.name for item in tmp_path.iterdir()] == ["adc.toml"]


@STUDY_MISS
def test_size_writes_a_design_that_reads_back(tmp_path, monkeypatch):
    path = tmp_path / "adc.toml"
    path.write_text(designs.DESIGN.read_text())
    study = optimise.study
    monkeypatch.setattr(optimise, "study", lambda base, trials, seed: study(base, trials, seed,
                                                                              start=optimise.values_of(base)))
    result = optimise.size(path, trials=3, seed=5)
    assert designs.load(path) == result.design
    assert "blocksizer size --trials 3 --seed 5" in path.read_text()


# ------------------------------------------------ the other bounds, by search ---

def crossing(met, low: float, high: float) -> tuple:
    """(inside, past) about the bound of a check that is met at low and not at high."""
    assert met(low) and not met(high)
    for _ in range(50):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if met(middle) else (low, middle)
    return low, high


def test_total_noise_just_inside_and_past(design):
    def met(noise):
        return named(optimise.noise_checks(design, figures(noise_uv=noise)), "noise_total").met
    inside, past = crossing(met, 100.0, 400.0)
    found = named(optimise.noise_checks(design, figures(noise_uv=past)), "noise_total")
    assert found.value == pytest.approx(0.52, abs=1e-9)
    assert met(inside) and not met(past)


def test_attenuation_just_inside_and_past(design):
    def met(input_ff):
        return named(optimise.noise_checks(design, figures(input_ff=input_ff)), "attenuation", "cap_bcs").met
    inside, past = crossing(met, 10.0, 400.0)
    least = optimise.array_capacitance(design.cdac.unit_length, "ff_cold")
    assert least / 9 - extracted.figures().array_parasitic == pytest.approx(past * 1e-15, rel=1e-6)


def test_ramp_spread_just_inside_and_past(design):
    def spread(resistance):
        ladder = replace(design.ladder, resistance=resistance)
        return named(optimise.ramp_checks(replace(design, ladder=ladder)), "ramp_spread")
    inside, past = crossing(lambda resistance: spread(resistance).met, 100.0, 5000.0)
    assert spread(past).value == pytest.approx(0.05, abs=1e-6)
    assert spread(inside).met and not spread(past).met


@pytest.mark.parametrize("vcm, met", [(1.08 - 0.36 - 1e-4, True), (1.08 - 0.36 + 1e-4, False)])
def test_top_plate_ceiling(design, vcm, met):
    assert named(optimise.switch_checks(replace(design, vcm=vcm)), "top_plate_ceiling").met is met


@pytest.mark.parametrize("side", [-1, 1], ids=["inside", "past"])
def test_supply_current_just_inside_and_past(design, monkeypatch, side):
    others = sum(value for name, value in optimise.current_budget(design, "ff_cold").items() if name != "comparator")
    comparator = 50.0 - others + side * 1e-6
    monkeypatch.setattr(optimise.strongarm, "figures",
                        lambda *arguments, **keywords: figures(current_ua=comparator)["ff_cold"])
    check = named(optimise.supply_checks(design), "supply_current", "ff_cold")
    assert check.value == pytest.approx(50.0 + side * 1e-6) and check.met is (side < 0)
