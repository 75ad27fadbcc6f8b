# ============================================================================
# test_sizing_guards.py : edges of the equations and Monte Carlo
# ============================================================================

import math
import shutil
import subprocess

import numpy as np
import pytest

from blocksizer import equations, montecarlo
from blocksizer.kit import MIM_LIBRARIES, KitError, mim, model_folder, unit_sigma

LIBRARIES = MIM_LIBRARIES
AGAUSS    = ".param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'"
SCALE     = "scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'"
SPAN      = 0.01
CODES     = 1024


# ----------------------------------------------------------------- helpers ---

def random_port(instances: int, sigma_u: float, seed: int):
    """(levels, ramp weight) of single-ended segmented DACs."""
    units  = montecarlo.draw_units(montecarlo.SEGMENTED, instances, sigma_u, seed)
    weight = montecarlo.SEGMENTED.group_weights(units)[:, -1] / units.sum(axis=1)
    return montecarlo.levels(montecarlo.SEGMENTED, units), weight


def swept_widths(levels: np.ndarray, weight: float, points: int) -> np.ndarray:
    """Code widths of one instance from an input sweep and a bit-by-bit SAR search."""
    step  = (1 + 2 * SPAN) / points
    value = -SPAN + (np.arange(points) + 0.5) * step
    word  = np.zeros(points, dtype=int)
    for bit in (32, 16, 8, 4, 2, 1):
        trial = word | bit
        word  = np.where(value >= levels[trial], trial, word)
    thresholds = levels[word][:, None] + weight * montecarlo.RAMP_TAPS[None, :] / 16
    count = np.count_nonzero(value[:, None] > thresholds, axis=1)
    code  = np.clip(16 * word + count - 2, 0, CODES - 1)
    return np.bincount(code, minlength=CODES) * step


# --------------------------------------------------------------------- kit ---

def test_mim_matches_ngspice(tmp_path):
    """mim() capacitance of a 2.4 x 3.75 um unit equals ngspice's AC value at cap_typ."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    netlist = tmp_path / "unit.sp"
    netlist.write_text("\n".join([
        "* one cap_cmim unit",
        f".lib {model_folder() / 'cornerCAP.lib'} cap_typ",
        "V1 top 0 dc 0 ac 1",
        "X1 top 0 cap_cmim w=2.4u l=3.75u",
        ".control",
        "ac lin 1 1e6 1e6",
        "print abs(i(V1))/(2*pi*1e6)",
        ".endc",
        ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(netlist)], capture_output=True, text=True, timeout=60)
    line = next(line for line in result.stdout.splitlines() if line.startswith("abs(i(v1))"))
    simulated = float(line.split("=")[1].split(",")[0])
    assert mim().capacitance(2.4, 3.75) == pytest.approx(simulated, rel=1e-4, abs=0.0)


@pytest.mark.parametrize("name, old, new", [
    (LIBRARIES[0], AGAUSS, ""),
    (LIBRARIES[0], AGAUSS, AGAUSS.replace("0.01, (mm_ok != 1 ? 0 : 1)", "0.03, (mm_ok != 1 ? 0 : 3)")),
    (LIBRARIES[0], SCALE, SCALE.replace("1e12", "1e6")),
    (LIBRARIES[0], AGAUSS, AGAUSS.replace("0.01", "-0.01")),
    (LIBRARIES[2], "CJSW=40E-18", "CJSW=40E-18*2"),
], ids=["agauss_missing", "agauss_three_sigma", "scale_one_branch", "agauss_negative", "cjsw_expression"])
def test_mim_changed_library_fails(mim_library, name, old, new):
    """A library line that mim() cannot read as written stops with KitError."""
    with pytest.raises(KitError):
        mim(mim_library(name, old, new))


def test_mim_missing_library(tmp_path):
    """A folder without the libraries stops with KitError."""
    with pytest.raises(KitError, match="missing"):
        mim(tmp_path)


# --------------------------------------------------------------- equations ---

def test_study_hand_figures():
    """The study's figures from the equations, against hand values."""
    assert equations.binary_midcode_variance(6, 1.0)                          == pytest.approx(8064.0)
    assert equations.binary_dnl_sigma(6, 0.005) * 3                           == pytest.approx(1.3470, abs=1e-4)
    assert equations.segmented_dnl_sigma(3, 8, 1.0, counted="binary")         == pytest.approx(math.sqrt(896))
    assert equations.segmented_dnl_sigma(3, 8, 1.0)                           == pytest.approx(math.sqrt(1920))
    assert equations.two_step_cycles(5, 6)                                    == 96
    assert equations.best_split(11)                                           == (5, 6)
    assert equations.quantisation_noise(2.2 / 2048)                           == pytest.approx(310.100e-6, abs=1e-9)
    assert equations.sampling_noise(409.6e-15, 300.0, sides=2)                == pytest.approx(142.212e-6, abs=1e-9)
    assert equations.mttf(sample_rate=3.3e6, p_meta=1.67e-8)                  == pytest.approx(18.146, abs=1e-3)


def test_port_hand_figures():
    """The port's figures from the equations, against hand values."""
    unit   = 1.5e-15 * 9.0 + 40e-18 * 2 * 6.15
    c_dac  = 64 * unit
    noise  = equations.top_plate_noise(c_dac, 100e-15, 398.15) / (0.8 / 1024)
    carry  = equations.segmented_dnl_sigma(3, 8, 0.01 / 3, sides=1)
    chance = equations.worst_of_samples_chance(carry, transitions=7, samples=40, limit=0.8)
    assert unit   == pytest.approx(13.992e-15, rel=1e-9, abs=0.0)
    assert noise  == pytest.approx(0.10574, abs=1e-5)
    assert carry  == pytest.approx(0.20656, abs=1e-5)
    assert chance == pytest.approx(0.029656, abs=1e-6)


@pytest.mark.parametrize("value", [True, None, math.nan, math.inf, -1.0, 0.0, []],
                         ids=["bool", "none", "nan", "inf", "negative", "zero", "empty"])
def test_values_rejected(value):
    """unit_sigma rejects bool, None, NaN, inf, negative, zero and empty areas."""
    with pytest.raises(ValueError):
        unit_sigma(value, 0.01)


def test_best_split_tie_takes_smaller_coarse():
    """best_split returns a <= b when both orders tie."""
    assert equations.best_split(9) == (4, 5)
    assert equations.cycle_ratio(4, 5) == equations.cycle_ratio(5, 4)


# ------------------------------------------------------------- SAR figures ---

@pytest.mark.parametrize("column", [0, 2], ids=["first", "last"])
def test_three_sigma_takes_largest_in_either_order(column):
    """three_sigma_dnl reports the column of the largest sigma wherever it sits."""
    generator = np.random.default_rng(3)
    dnl       = generator.standard_normal((500, 3)) * 0.1
    dnl[:, column] *= 5
    assert montecarlo.three_sigma_dnl(dnl).transition == column


@pytest.mark.parametrize("values", [[0.2, 0.9, 0.4, 0.1], [0.9, 0.2, 0.1, 0.4]], ids=["late", "early"])
def test_worst_of_samples_takes_largest(values):
    """worst_of_samples returns the largest of each set in either order."""
    assert montecarlo.worst_of_samples(np.array(values), 2).tolist() == [max(values[:2]), max(values[2:])]


def test_percentile_band_indices():
    """percentile_band of 0 .. 999 at 99.73 % spans order statistics 991 to 999."""
    assert montecarlo.percentile_band(np.arange(1000.0), 99.73) == (991.0, 999.0)


# ---------------------------------------------------------------- transfer ---

def test_ideal_transfer_codes():
    """An ideal DAC gives floor(1024 x): inner codes of one LSB, end codes open by the span."""
    widths = montecarlo.transfer_widths(np.arange(64)[None, :] / 64, 1 / 64, span=SPAN)[0] * CODES
    assert widths[1:-1] == pytest.approx(np.ones(CODES - 2), abs=1e-9)
    assert widths[0]    == pytest.approx(1 + SPAN * CODES, abs=1e-9)
    assert widths[-1]   == pytest.approx(1 + SPAN * CODES, abs=1e-9)
    figures = montecarlo.transfer_figures(widths[None, :])
    assert np.abs(figures.dnl).max() < 1e-9
    assert np.abs(figures.inl).max() < 1e-9
    assert figures.missing.tolist() == [0]


@pytest.mark.parametrize("span", [0.001, 0.01, 0.2])
def test_transfer_widths_sum_to_span(span):
    """Every instance's code widths add up to the input span 1 + 2 span."""
    levels, weight = random_port(50, 0.02, 4)
    widths = montecarlo.transfer_widths(levels, weight, span=span)
    assert widths.sum(axis=1) == pytest.approx(np.full(50, 1 + 2 * span), abs=1e-12)


def test_transfer_matches_input_sweep():
    """transfer_widths equals a swept bit-by-bit SAR conversion within the sweep step."""
    levels, weight = random_port(2, 0.02, 5)
    widths = montecarlo.transfer_widths(levels, weight, span=SPAN)
    points = 1 << 19
    for instance in range(2):
        swept = swept_widths(levels[instance], weight[instance], points)
        assert np.abs(swept - widths[instance]).max() <= 2 * (1 + 2 * SPAN) / points


def test_searched_widths_equal_the_transfer_widths():
    """On rising levels the SAR search at every breakpoint gives transfer_widths' widths."""
    levels, weight = random_port(4, 0.02, 8)
    assert np.abs(montecarlo.searched_widths(levels, weight)
                  - montecarlo.transfer_widths(levels, weight)).max() < 1e-12


def test_searched_widths_match_the_sweep_on_falling_levels():
    """A unary group of 6.9 units against 7 binary units gives a falling SAR step,
    which transfer_widths refuses, and the search agrees with the swept search."""
    weights = np.array([[8, 8, 8, 8, 8, 8, 6.9, 4, 2, 1, 1.0]])
    levels = montecarlo.weight_levels(montecarlo.SEGMENTED, weights)
    weight = weights[:, -1] / weights.sum(axis=1)
    assert np.any(np.diff(levels) < 0)
    with pytest.raises(ValueError, match="not monotonic"):
        montecarlo.transfer_widths(levels, weight)
    points = 1 << 19
    swept = swept_widths(levels[0], weight[0], points)
    assert np.abs(swept - montecarlo.searched_widths(levels, weight)[0]).max() <= 2 * (1 + 2 * SPAN) / points


def test_weight_levels_equal_the_unit_levels():
    units = montecarlo.draw_units(montecarlo.SEGMENTED, 3, 0.01, 9)
    weights = montecarlo.SEGMENTED.group_weights(units)
    assert np.array_equal(montecarlo.weight_levels(montecarlo.SEGMENTED, weights),
                          montecarlo.levels(montecarlo.SEGMENTED, units))


@pytest.mark.parametrize("weights", [
    [[8] * 7 + [4, 2, 1]],
    [[8] * 7 + [4, 2, 0, 1]],
    [[8] * 7 + [4, 2, 1, float("nan")]],
    "many",
], ids=["one_group_short", "empty_group", "not_finite", "not_numbers"])
def test_garbled_weights_rejected(weights):
    with pytest.raises(ValueError):
        montecarlo.weights_transfer(weights)


def test_transfer_saturates_past_both_ends():
    """Inputs past VREFN and VREFP land in codes 0 and 1023, not beyond."""
    levels, weight = random_port(3, 0.02, 6)
    narrow = montecarlo.transfer_widths(levels, weight, span=0.001)
    wide   = montecarlo.transfer_widths(levels, weight, span=0.2)
    assert wide[:, 1:-1] == pytest.approx(narrow[:, 1:-1], abs=1e-15)
    assert (wide[:, 0] - narrow[:, 0]) == pytest.approx(np.full(3, 0.199), abs=1e-12)
    assert (wide[:, -1] - narrow[:, -1]) == pytest.approx(np.full(3, 0.199), abs=1e-12)


def test_transfer_repeats_with_seed():
    """transfer_monte_carlo with one seed gives the same DNL twice."""
    first  = montecarlo.transfer_monte_carlo(20, 0.01 / 3, 77)
    second = montecarlo.transfer_monte_carlo(20, 0.01 / 3, 77)
    assert np.array_equal(first.dnl, second.dnl)
