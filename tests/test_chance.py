# ============================================================================
# test_chance.py : the Clopper-Pearson bound of a counted chance
# ============================================================================

import math
from fractions import Fraction

import numpy as np
import pytest

from blocksizer.montecarlo import chance_bound


def exact_below(count: int, trials: int, chance: float) -> float:
    """P(X <= count) of a binomial, in whole numbers and fractions."""
    p = Fraction(chance)
    return float(sum(math.comb(trials, k) * p ** k * (1 - p) ** (trials - k) for k in range(count + 1)))


# ---------------------------------------------------------------- closed forms ---

@pytest.mark.parametrize("trials", [1, 10, 1000, 100000])
def test_none_seen_is_the_closed_form(trials):
    assert chance_bound(0, trials) == pytest.approx(1 - 0.025 ** (1 / trials), rel=1e-12)


@pytest.mark.parametrize("trials", [10, 1000])
def test_one_sided_tail_of_none_seen(trials):
    assert chance_bound(0, trials, tail=0.05) == pytest.approx(1 - 0.05 ** (1 / trials), rel=1e-12)
    assert chance_bound(0, trials, tail=0.05) < chance_bound(0, trials)


@pytest.mark.parametrize("trials", [2, 3, 1000])
def test_all_but_one_seen_by_hand(trials):
    """P(X <= n - 1) = 1 - p^n, so the bound is (1 - tail)^(1/n)."""
    assert chance_bound(trials - 1, trials) == pytest.approx(0.975 ** (1 / trials), rel=1e-12)


def test_all_seen_is_one():
    assert chance_bound(7, 7) == 1.0
    assert chance_bound(1, 1) == 1.0


# -------------------------------------------------------------- second method ---

@pytest.mark.parametrize("count, trials", [(1, 10), (1, 1000), (4, 1000), (37, 200)])
def test_tail_at_the_bound_in_fractions(count, trials):
    bound = chance_bound(count, trials)
    assert exact_below(count, trials, bound) == pytest.approx(0.025, rel=1e-9)
    assert exact_below(count, trials, bound * (1 - 1e-6)) > 0.025 > exact_below(count, trials, bound * (1 + 1e-6))


def test_one_in_ten_against_the_tables():
    assert chance_bound(1, 10) == pytest.approx(0.4450, abs=5e-5)


def test_bound_rises_with_the_count_and_falls_with_the_trials():
    bounds = [chance_bound(count, 1000) for count in range(0, 12)]
    assert all(low < high for low, high in zip(bounds, bounds[1:]))
    assert all(bound > count / 1000 for count, bound in enumerate(bounds))
    assert chance_bound(4, 2000) < chance_bound(4, 1000)


def test_four_of_a_thousand_is_past_one_percent():
    assert chance_bound(3, 1000) < 0.01 < chance_bound(4, 1000)


# ------------------------------------------------------------------- garbled ---

@pytest.mark.parametrize("count, trials, tail", [
    (-1, 10, 0.025), (11, 10, 0.025), (1.5, 10, 0.025), ("3", 10, 0.025), (True, 10, 0.025),
    (np.nan, 10, 0.025), (None, 10, 0.025), (0, 0, 0.025), (0, -5, 0.025), (1, 10.0, 0.025),
    (1, 10, 0.0), (1, 10, 1.0), (1, 10, 1.5), (1, 10, -0.1), (1, 10, np.nan), (1, 10, [0.025, 0.05]),
], ids=["negative", "above_trials", "fraction", "text", "bool", "nan", "none", "no_trials", "negative_trials",
        "float_trials", "tail_zero", "tail_one", "tail_above_one", "tail_negative", "tail_nan", "tail_array"])
def test_garbled_input_fails(count, trials, tail):
    with pytest.raises(ValueError):
        chance_bound(count, trials, tail)
