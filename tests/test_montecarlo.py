# ============================================================================
# test_montecarlo.py : DAC and transfer Monte Carlo against hand cases
# ============================================================================

import math

import numpy as np
import pytest

from blocksizer import equations as eq
from blocksizer import montecarlo as mc
from blocksizer import report

LSB = 1.0 / 1024


def transfer_of(units):
    """Figures and widths of the transfer of given unit values."""
    units = np.atleast_2d(np.asarray(units, dtype=float))
    ramp = mc.SEGMENTED.group_weights(units)[:, -1] / units.sum(axis=1)
    widths = mc.transfer_widths(mc.levels(mc.SEGMENTED, units), ramp)
    return mc.transfer_figures(widths), widths


# ------------------------------------------------------------ segmentation ---

def test_segmentation_of_the_port():
    assert (mc.SEGMENTED.units, mc.SEGMENTED.bits, mc.SEGMENTED.codes) == (64, 6, 64)
    assert (mc.BINARY.units, mc.BINARY.bits) == (64, 6)


def test_switching_of_codes():
    switching = mc.SEGMENTED.switching()
    assert switching[0].sum() == 0
    assert list(switching[7]) == [0] * 7 + [1, 1, 1] + [0]
    assert list(switching[8]) == [1] + [0] * 6 + [0, 0, 0] + [0]
    assert list(switching[63]) == [1] * 7 + [1, 1, 1] + [0]


def test_ideal_levels_are_code_over_64():
    levels = mc.levels(mc.SEGMENTED, np.ones((1, 64)))
    assert np.allclose(levels[0], np.arange(64) / 64, rtol=0, atol=1e-15)
    levels = mc.levels(mc.BINARY, np.ones((1, 64)))
    assert np.allclose(levels[0], np.arange(64) / 64, rtol=0, atol=1e-15)


@pytest.mark.parametrize("arguments, word", [
    ({"unary": (8,) * 6 + (7,)}, "add up to 63 units"),
    ({"unary": (8,) * 6, "binary": (8, 4, 2, 1)}, "thermometer"),
    ({"binary": (4, 2, 0)}, "at least 1"),
    ({"redundant": -1}, "at least 0"),
    ({"unary": (), "binary": (), "redundant": 1}, "no bits"),
])
def test_segmentation_that_does_not_add_up_fails(arguments, word):
    with pytest.raises(ValueError, match=word):
        mc.Segmentation(**arguments)


def test_unit_values_of_the_wrong_shape_fail():
    with pytest.raises(ValueError, match="64"):
        mc.levels(mc.SEGMENTED, np.ones((2, 63)))


# ------------------------------------------------------------------- draws ---

def test_draws_repeat_with_their_seed():
    first = mc.draw_units(mc.SEGMENTED, 10, 0.005, 7)
    assert np.array_equal(first, mc.draw_units(mc.SEGMENTED, 10, 0.005, 7))
    assert not np.array_equal(first, mc.draw_units(mc.SEGMENTED, 10, 0.005, 8))


@pytest.mark.parametrize("instances, sigma_u, seed", [(0, 0.005, 1), (10, -0.005, 1), (10, float("nan"), 1),
                                                      (10, 0.005, -1), (10, 0.005, 1.5)])
def test_bad_draws_fail(instances, sigma_u, seed):
    with pytest.raises(ValueError):
        mc.draw_units(mc.SEGMENTED, instances, sigma_u, seed)


# ------------------------------------------------------------- SAR figures ---

def test_sar_dnl_of_one_wide_group():
    # one unit of the first unary group at 1.04: step 7 to 8 is 1.04 / 64.04,
    # the mean step 63.04 / 63 / 64.04, so DNL = 16 (1.04 x 63 / 63.04 - 1) = 0.629442
    units = np.ones((1, 64))
    units[0, 0] = 1.04
    dnl = mc.sar_dnl(mc.levels(mc.SEGMENTED, units))
    assert dnl[0, 7] == pytest.approx(0.629442, rel=1e-5)
    assert np.argmax(np.abs(dnl[0])) == 7


def test_three_sigma_picks_the_largest_in_both_orders():
    generator = np.random.default_rng(3)
    narrow, wide = 0.1 * generator.standard_normal(500), 0.3 * generator.standard_normal(500)
    for dnl, index in ((np.column_stack([narrow, wide]), 1), (np.column_stack([wide, narrow]), 0)):
        three = mc.three_sigma_dnl(dnl)
        assert three.transition == index
        assert three.value == pytest.approx(3 * wide.std(ddof=1), rel=1e-12)
        assert three.error == pytest.approx(three.value / math.sqrt(2 * 499), rel=1e-12)


@pytest.mark.parametrize("dnl", [np.zeros((1, 5)), np.zeros((5, 0)), np.zeros(5), np.array([[0.0, np.nan]] * 3)])
def test_three_sigma_of_bad_dnl_fails(dnl):
    with pytest.raises(ValueError):
        mc.three_sigma_dnl(dnl)


def test_widest_code_in_both_orders():
    for first in (1.03, 0.97):
        units = np.ones((2, 64))
        units[0, 0] = first
        units[1, 8] = 2.0 - first
        widest = mc.widest_code(mc.levels(mc.SEGMENTED, units))
        assert widest[0] != widest[1]
        assert widest.max() > 1.0


def test_worst_of_samples_in_both_orders():
    assert list(mc.worst_of_samples(np.array([0.1, 0.5, 0.7, 0.2]), 2)) == [0.5, 0.7]
    assert list(mc.worst_of_samples(np.array([0.5, 0.1, 0.2, 0.7]), 2)) == [0.5, 0.7]
    with pytest.raises(ValueError, match="whole sets"):
        mc.worst_of_samples(np.ones(41), 40)
    with pytest.raises(ValueError):
        mc.worst_of_samples(np.array([]), 40)


def test_exceed_chance_just_past_the_limit():
    assert mc.exceed_chance(np.array([0.8, 0.8]), 0.8) == 0.0
    assert mc.exceed_chance(np.array([0.8, 0.8 + 1e-9]), 0.8) == 0.5
    assert mc.exceed_chance(np.array([0.7, 0.7 + 1e-9]), 0.8, systematic=0.1) == 0.5
    with pytest.raises(ValueError):
        mc.exceed_chance(np.array([0.5, np.nan]), 0.8)


def test_percentile_band_of_known_values():
    values = np.arange(1001, dtype=float)
    low, high = mc.percentile_band(values, 50.0)
    # rank 500, spread 3 x sqrt(1001 x 0.25) = 47.5
    assert (low, high) == (452.0, 548.0)
    with pytest.raises(ValueError):
        mc.percentile_band(values, 100.0)


# ---------------------------------------------------------------- transfer ---

def test_ideal_transfer_has_no_dnl():
    figures, widths = transfer_of(np.ones(64))
    assert np.allclose(figures.dnl, 0.0, atol=1e-9)
    assert np.allclose(figures.inl, 0.0, atol=1e-9)
    assert figures.missing[0] == 0
    assert np.allclose(widths[0, 1:-1], LSB, rtol=1e-12)


def test_transfer_widths_fill_the_input_span():
    figures, widths = transfer_of(mc.draw_units(mc.SEGMENTED, 5, 0.01, 11))
    assert np.allclose(widths.sum(axis=1), 1.0 + 2 * 0.01, rtol=1e-12)


def test_inputs_beyond_the_ends_saturate():
    # code 0 holds the span below VREFN and the first LSB, code 1023 the last LSB and the span above
    figures, widths = transfer_of(np.ones(64))
    assert widths[0, 0] == pytest.approx(0.01 + LSB, rel=1e-12)
    assert widths[0, 1023] == pytest.approx(0.01 + LSB, rel=1e-12)


def test_wide_group_moves_its_excess_to_the_next_code():
    # unit at 1.04: SAR code 7 spans 16.64 ramp steps of 1 / 1024.64. Code 128
    # takes 0.64 of them from SAR code 7 and 1 from SAR code 8, the mean code is
    # (63.04 x 16 + 14) / 1022 steps = 1.000626, so DNL = 1.64 / 1.000626 - 1 = 0.638973
    units = np.ones(64)
    units[0] = 1.04
    figures, widths = transfer_of(units)
    assert figures.dnl[0, 127] == pytest.approx(0.638973, rel=1e-5)
    assert figures.dnl[0, 126] == pytest.approx(1 / 1.000626 - 1, abs=1e-6)
    assert figures.missing[0] == 0


def test_narrow_group_misses_a_code():
    # unit at 0.92: SAR code 7 spans 14.72 steps, so code 126 takes 0.72 and code 127 none.
    # The mean code is (62.92 x 16 + 15 - 1) / 1022 = 0.998748 steps, so code 126 has 0.72 / 0.998748 - 1
    units = np.ones(64)
    units[0] = 0.92
    figures, widths = transfer_of(units)
    assert figures.missing[0] == 1
    assert figures.dnl[0, 126] == -1.0
    assert figures.dnl[0, 125] == pytest.approx(-0.279097, rel=1e-5)
    assert figures.worst_dnl[0] == 1.0


def test_transfer_agrees_with_the_sar_steps():
    # with the ramp unit at the mean unit, every boundary code carries the SAR step's DNL
    units = mc.draw_units(mc.SEGMENTED, 50, 0.002, 5)
    levels = mc.levels(mc.SEGMENTED, units)
    ramp = (levels[:, -1] - levels[:, 0]) / 63
    figures = mc.transfer_figures(mc.transfer_widths(levels, ramp))
    sar = mc.sar_dnl(levels)
    assert np.all(np.abs(sar) < 1.0)
    for instance in range(50):
        for k in range(63):
            code = 16 * (k + 1) if sar[instance, k] > 0 else 16 * k + 15
            assert figures.dnl[instance, code - 1] == pytest.approx(sar[instance, k], abs=1e-9)


def test_transfer_refuses_a_non_monotonic_dac():
    units = np.ones((1, 64))
    units[0, :8] = 0.1
    with pytest.raises(ValueError, match="monotonic"):
        mc.transfer_widths(mc.levels(mc.SEGMENTED, units), 1 / 64)


@pytest.mark.parametrize("arguments", [
    {"taps": np.arange(20)[::-1]}, {"taps": np.array([0.0, np.nan])}, {"ramp_bits": 3}, {"span": 0.0},
])
def test_transfer_refuses_bad_settings(arguments):
    with pytest.raises(ValueError):
        mc.transfer_widths(np.arange(64)[None, :] / 64, 1 / 64, **arguments)


def test_transfer_figures_refuse_bad_widths():
    with pytest.raises(ValueError):
        mc.transfer_figures(np.full((1, 1024), -1.0))
    with pytest.raises(ValueError):
        mc.transfer_figures(np.zeros((1, 1024)))


# ----------------------------------------------------- the study reproduced ---

def study_dnl(segmentation):
    return mc.sar_dnl(report.study_levels(segmentation, 2, 0.005, report.STUDY_SEED))


@pytest.mark.parametrize("segmentation, stated", [(mc.BINARY, 1.35), (mc.SEGMENTED, 0.67)])
def test_monte_carlo_reproduces_the_study(segmentation, stated):
    # both figures are Monte Carlos of 1000 instances: 3 x sqrt(2) standard errors, and the study's rounding
    three = mc.three_sigma_dnl(study_dnl(segmentation))
    tolerance = 3 * math.sqrt(2) * three.error + eq.rounding(stated, 3 if stated >= 1 else 2)
    assert eq.agrees(three.value, stated, tolerance)
    assert not eq.agrees(three.value + tolerance * 1.01, stated, tolerance)


def test_monte_carlo_names_the_statistic():
    # the largest sigma of one transition gives the study's 0.67; a percentile of the worst abs DNL does not
    dnl = study_dnl(mc.SEGMENTED)
    low, high = mc.percentile_band(np.abs(dnl).max(axis=1), 99.73)
    assert low > 0.67 + eq.rounding(0.67, 2)


def test_full_expression_explains_the_segmented_monte_carlo():
    dnl = study_dnl(mc.SEGMENTED)
    carries = [8 * group - 1 for group in range(1, 8)]
    pooled = 3 * float(np.sqrt(dnl[:, carries].var(axis=0, ddof=1).mean()))
    tolerance = 3 * 3 * mc.sigma_error(pooled / 3, dnl.shape[0])
    full = 3 * eq.segmented_dnl_sigma(3, 8, 0.005, counted="full", sides=2)
    stated = 3 * eq.segmented_dnl_sigma(3, 8, 0.005, counted="binary", sides=2)
    assert eq.agrees(pooled, full, tolerance)
    assert not eq.agrees(pooled, stated, tolerance)


def test_binary_monte_carlo_matches_90_sigma():
    dnl = study_dnl(mc.BINARY)
    sigma = float(dnl[:, 31].std(ddof=1))
    assert eq.agrees(sigma, eq.binary_dnl_sigma(6, 0.005), 3 * mc.sigma_error(sigma, dnl.shape[0]))


def test_port_worst_of_40_against_the_normal_tail():
    # the Monte Carlo chance against the hand estimate, tight enough to catch a factor of 2 in sigma
    sigma_u = 0.01 / 3
    units = mc.draw_units(mc.SEGMENTED, 2000 * 40, sigma_u, report.PORT_SEED)
    sets = mc.worst_of_samples(np.abs(mc.sar_dnl(mc.levels(mc.SEGMENTED, units))).max(axis=1), 40)
    chance = mc.exceed_chance(sets, 0.8, 0.1)
    tail = eq.worst_of_samples_chance(eq.segmented_dnl_sigma(3, 8, sigma_u, sides=1), transitions=7, samples=40,
                                      limit=0.8, systematic=0.1)
    doubled = eq.worst_of_samples_chance(2 * eq.segmented_dnl_sigma(3, 8, sigma_u, sides=1), transitions=7,
                                         samples=40, limit=0.8, systematic=0.1)
    assert abs(chance - tail) < 0.05
    assert abs(chance - doubled) > 0.5


def test_port_mean_worst_of_one_sample():
    # architecture 4.1 gives 0.33 LSB for the worst transition of one sample, mean
    units = mc.draw_units(mc.SEGMENTED, 1000, 0.01 / 3, report.PORT_SEED)
    worst = np.abs(mc.sar_dnl(mc.levels(mc.SEGMENTED, units))).max(axis=1)
    tolerance = 3 * worst.std(ddof=1) / math.sqrt(worst.size) + eq.rounding(0.33, 2)
    assert eq.agrees(float(worst.mean()), 0.33, tolerance)

    # the whole transfer of the same draws adds the ramp unit's gain error only
    transfer = mc.transfer_monte_carlo(1000, 0.01 / 3, report.PORT_SEED)
    added = float(transfer.worst_dnl.mean() - worst.mean())
    assert 0.0 < added < eq.ramp_gain_sigma(0.01 / 3)


# ----------------------------------------------------------------- inputs ---

@pytest.mark.parametrize("call", [
    lambda: mc.levels(mc.SEGMENTED, np.ones((0, 64))),
    lambda: mc.levels(mc.SEGMENTED, np.full((1, 64), np.nan)),
    lambda: mc.levels(mc.SEGMENTED, [["a"] * 64]),
    lambda: mc.sar_dnl(np.ones((0, 64))),
    lambda: mc.sar_dnl(np.array([[0.0, np.inf, 1.0]])),
    lambda: mc.widest_code(np.zeros((0, 64))),
    lambda: mc.transfer_widths(np.zeros((0, 64)), 1 / 64),
    lambda: mc.transfer_figures(np.zeros((0, 1024))),
    lambda: mc.SEGMENTED.group_weights(np.ones((0, 64))),
])
def test_empty_or_garbled_arrays_fail(call):
    with pytest.raises(ValueError):
        call()


def test_hand_estimate_takes_one_sigma():
    with pytest.raises(ValueError, match="one number"):
        eq.worst_of_samples_chance(np.array([0.2, 0.3]), transitions=7, samples=40, limit=0.8)


def test_lists_are_read_like_arrays():
    assert mc.exceed_chance([0.7, 0.9], 0.8) == 0.5
    assert mc.three_sigma_dnl([[0.0, 0.1], [0.0, -0.1], [0.0, 0.3]]).transition == 1


# ---------------------------------------------------------- repeated codes ---

@pytest.mark.parametrize("excess, repeats", [(0.062, False), (0.063, True)])
def test_repeated_codes_just_past_one_step(excess, repeats):
    # a unit of 1 + d in the first group makes SAR code 7 span 16 (1 + d) steps; code 129
    # appears in it, and again after code 128 of SAR code 8, once d passes 1/16
    units = np.ones((1, 64))
    units[0, 0] = 1 + excess
    transfer = mc.units_transfer(units)
    assert bool(transfer.nonmonotonic[0]) is repeats
    assert transfer.missing[0] == 0


def test_repeated_codes_in_either_instance_order():
    units = np.ones((2, 64))
    units[1, 8] = 1.08
    flags = mc.units_transfer(units).nonmonotonic
    assert list(flags) == [False, True]
    assert list(mc.units_transfer(units[::-1]).nonmonotonic) == [True, False]


# ------------------------------------------------------------ pooled sigma ---

def test_pooled_sigma_of_independent_columns():
    # sigmas 0.1 and 0.3 pool to sqrt((0.01 + 0.09) / 2) = 0.223607. With independent columns
    # the pooled variance has an error of sqrt(2 (0.1^4 + 0.3^4) / 4 / 20000) = 4.5277e-4,
    # so the sigma has 4.5277e-4 / (2 x 0.223607) = 1.01243e-3
    generator = np.random.default_rng(4)
    dnl = generator.standard_normal((20000, 2)) * np.array([0.1, 0.3])
    sigma, error = mc.pooled_sigma(dnl, [0, 1])
    assert sigma == pytest.approx(0.223607, rel=0.01)
    assert error == pytest.approx(1.01243e-3, rel=0.05)
    assert not error == pytest.approx(2 * 1.01243e-3, rel=0.05)


def test_pooled_sigma_of_equal_columns_has_one_column_error():
    generator = np.random.default_rng(5)
    column = generator.standard_normal(20000) * 0.2
    sigma, error = mc.pooled_sigma(np.column_stack([column, column]), [0, 1])
    assert error == pytest.approx(mc.sigma_error(sigma, 20000), rel=0.1)


@pytest.mark.parametrize("dnl, columns", [(np.zeros((2, 3)), [0]), (np.ones((5, 3)), []),
                                          (np.ones((5, 3)), [0]), (np.full((5, 3), np.nan), [0])])
def test_pooled_sigma_of_bad_input_fails(dnl, columns):
    with pytest.raises(ValueError):
        mc.pooled_sigma(dnl, columns)
