# ============================================================================
# test_sizing_findings.py : cases found by probing the sizing code
# ============================================================================

import math

import numpy as np
import pytest

from blocksizer import equations, montecarlo, report
from blocksizer.kit import MIM_LIBRARIES, KitError, Mim, mim, unit_sigma

LIBRARIES  = MIM_LIBRARIES
AGAUSS     = ".param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'"
TYPICAL    = ".LIB cap_typ\n.param cap_carea = 1.5E-15"
PORT_SIGMA = 0.01 / 3.0          # 9 um^2 cap_cmim unit
CARRIES    = [8 * group - 1 for group in range(1, 8)]


# ----------------------------------------------------------------- helpers ---

def port_levels(instances: int = 200, sigma_u: float = PORT_SIGMA, seed: int = 11):
    """(levels, ramp weight) of single-ended port DACs."""
    units  = montecarlo.draw_units(montecarlo.SEGMENTED, instances, sigma_u, seed)
    weight = montecarlo.SEGMENTED.group_weights(units)[:, -1] / units.sum(axis=1)
    return montecarlo.levels(montecarlo.SEGMENTED, units), weight


# --------------------------------------------------------------------- kit ---

def test_mim_reads_commented_agauss_line(mim_library):
    """A commented-out agauss line is not read in place of the live line."""
    live   = ".param cap_carea_mm='agauss(1, 0.03, 3*mm_ok)'"
    folder = mim_library(LIBRARIES[0], AGAUSS, "*" + AGAUSS + "\n" + live)
    with pytest.raises(KitError):
        mim(folder)


def test_mim_density_expression_cut_short(mim_library):
    """cap_carea = 1.5E-15*1.1 in cap_typ keeps its factor or fails."""
    folder = mim_library(LIBRARIES[1], TYPICAL, TYPICAL + "*1.1")
    try:
        density = mim(folder).density
    except KitError:
        return
    assert density == pytest.approx(1.65e-15, rel=1e-9, abs=0.0)


def test_mim_sigma_of_infinite_area():
    """Mim.sigma refuses an infinite area."""
    with pytest.raises(ValueError):
        Mim(0.01, 1.5e-15, 40e-18).sigma(math.inf)


# --------------------------------------------------------------- equations ---

def test_carry_group_not_tied_to_binary_bits():
    """A unary group of 4 units behind 3 binary bits fails."""
    with pytest.raises(ValueError):
        equations.segmented_carry_units(3, 4)


def test_metastability_probability_above_one():
    """A 0.625 ns margin at 1 ns tau gives no probability above 1."""
    try:
        chance = equations.metastability_probability(vdd=1.2, v_lsb=781.25e-6, t_clock=31.25e-9,
                                                     t_amp=15e-9, tau=1e-9)
    except ValueError:
        return
    assert chance <= 1.0


def test_regeneration_takes_probability_above_one():
    """regeneration_constants refuses p_meta above 1."""
    with pytest.raises(ValueError):
        equations.regeneration_constants(vdd=1.2, v_lsb=781.25e-6, p_meta=1e6)


@pytest.mark.parametrize("value", ["9", np.array([True])], ids=["string", "bool_array"])
def test_values_takes_string_and_bool_array(value):
    """A string and a bool array are not numbers."""
    with pytest.raises(ValueError):
        unit_sigma(value, 0.01)


def test_sampling_noise_takes_three_sides():
    """sampling_noise refuses sides = 3, as transition_variance does."""
    with pytest.raises(ValueError):
        equations.sampling_noise(1e-12, 300.0, sides=3)


def test_lsb_of_huge_bit_count():
    """lsb(1.0, 2000) raises ValueError, not OverflowError."""
    with pytest.raises(ValueError):
        equations.lsb(1.0, 2000)


def test_attenuation_row_rounds_a_miss_to_a_pass():
    """The attenuation row does not round 0.89955 up to the 0.9 it is held against."""
    kit   = mim()
    rows  = [row for table in report.port_tables(kit.mismatch, kit.density, kit.perimeter).values()
             for row in table]
    row   = next(row for row in rows if row[0].startswith("attenuation"))
    unit  = kit.capacitance(equations.Port.unit_width, equations.Port.unit_length)
    value = equations.attenuation(equations.Port.units * unit, equations.Port.c_parasitic)
    assert (float(row[2]) >= 0.9) == (value >= 0.9)


# ------------------------------------------------------------ segmentation ---

@pytest.mark.parametrize("groups", [
    {"binary": (1, 2, 4)},
    {"unary": (9, 7, 8, 8, 8, 8, 8)},
    {"binary": (4, 2, 2), "redundant": 0},
], ids=["binary_reversed", "unary_unequal", "no_ramp_unit"])
def test_segmentation_weights_unchecked(groups):
    """Wrong group weights fail Segmentation, not only a wrong total."""
    with pytest.raises(ValueError):
        montecarlo.Segmentation(**groups)


# ------------------------------------------------------------- SAR figures ---

@pytest.mark.parametrize("reversed_or_flat", ["falling", "flat"])
def test_sar_widths_without_rising_span(reversed_or_flat):
    """Falling or flat levels fail sar_widths."""
    levels, _ = port_levels(4)
    sar = levels[:, ::-1] if reversed_or_flat == "falling" else np.zeros((4, 64))
    with np.errstate(invalid="ignore", divide="ignore"):
        with pytest.raises(ValueError):
            montecarlo.sar_widths(sar)


def test_worst_of_samples_passes_nan():
    """A NaN among the worst figures fails."""
    with pytest.raises(ValueError):
        montecarlo.worst_of_samples(np.array([np.nan, 1.0]), 1)


def test_percentile_band_negative_spread():
    """A negative spread fails percentile_band."""
    with pytest.raises(ValueError):
        montecarlo.percentile_band(np.arange(100.0), 50.0, spread=-3.0)


# ---------------------------------------------------------------- transfer ---

@pytest.mark.parametrize("taps", [3.0, []], ids=["scalar", "empty"])
def test_transfer_taps_shape_unchecked(taps):
    """A scalar tap or an empty tap list fails with ValueError."""
    levels, weight = port_levels(4)
    with pytest.raises(ValueError):
        montecarlo.transfer_widths(levels, weight, taps=taps)


def test_transfer_levels_in_steps_accepted():
    """Levels in SAR steps, not fractions of full scale, fail."""
    levels, weight = port_levels(4)
    with pytest.raises(ValueError):
        montecarlo.transfer_widths(levels * 64, weight)


def test_transfer_shift_takes_bool():
    """shift = True fails, not taken as one code."""
    levels, weight = port_levels(4)
    with pytest.raises(ValueError):
        montecarlo.transfer_widths(levels, weight, shift=True)


@pytest.mark.parametrize("call", [
    lambda: montecarlo.transfer_widths(np.zeros((0, 64)), 1 / 64),
    lambda: montecarlo.transfer_figures(np.zeros((0, 1024))),
], ids=["widths", "figures"])
def test_transfer_takes_no_instances(call):
    """Zero instances fail the transfer functions."""
    with pytest.raises(ValueError):
        call()


# ------------------------------------------------------------------ report ---

def test_study_levels_three_sides():
    """study_levels refuses sides = 3 with ValueError."""
    with pytest.raises(ValueError):
        report.study_levels(montecarlo.SEGMENTED, 3, 0.005, 1)


def test_pooled_tolerance_counts_one_transition():
    """The pooled 7-carry tolerance is within 1.3 times 3 spreads over 100 seeds."""
    row       = next(row for row in report.study_rows() if "pooled" in row[0])
    tolerance = float(row[3])
    pooled    = []

    # 100 independent runs, two seeds each
    for run in range(100):
        levels = report.study_levels(montecarlo.SEGMENTED, 2, equations.Study.sigma_u, 5000 + 2 * run)
        dnl    = montecarlo.sar_dnl(levels)
        pooled.append(3.0 * math.sqrt(dnl[:, CARRIES].var(axis=0, ddof=1).mean()))
    spread = float(np.std(pooled, ddof=1))
    assert tolerance <= 1.3 * 3.0 * spread


def test_chance_table_counts_the_ramp():
    """The table's whole-transfer chance equals the transfer computed here in chunks."""
    row = next(row for row in report.chance_rows() if row[0] == "9" and row[2] == "0.10")
    table, error = (float(part) / 100 for part in row[4].split("+/-"))
    units = montecarlo.draw_units(report.SINGLE_ENDED, report.SETS * report.SAMPLES,
                                  PORT_SIGMA, report.PORT_SEED)
    worst = []

    # whole transfer in chunks of 4000 instances
    for start in range(0, units.shape[0], 4000):
        chunk  = units[start:start + 4000]
        weight = report.SINGLE_ENDED.group_weights(chunk)[:, -1] / chunk.sum(axis=1)
        widths = montecarlo.transfer_widths(montecarlo.levels(report.SINGLE_ENDED, chunk), weight)
        worst.append(montecarlo.transfer_figures(widths).worst_dnl)
    sets  = montecarlo.worst_of_samples(np.concatenate(worst), report.SAMPLES)
    whole = montecarlo.exceed_chance(sets, 0.8, 0.1)
    assert abs(whole - table) <= 3.0 * error
