# ============================================================================
# test_equations.py : design equations against hand values
# ============================================================================

import math

import numpy as np
import pytest

from blocksizer import equations as eq
from blocksizer import report
from blocksizer.kit import unit_capacitance, unit_sigma

K = 1.380649e-23
REL = 1e-4    # hand values below are worked to five digits or better


def near(value, hand, rel=REL):
    return value == pytest.approx(hand, rel=rel, abs=0.0)


def held(value, hand, rel=REL):
    """value matches hand, and a hand value just past the tolerance does not."""
    return near(value, hand, rel) and not near(value, hand * (1 + 2 * rel), rel) \
        and not near(value, hand * (1 - 2 * rel), rel)


# --------------------------------------------------------------- linearity ---

def test_binary_midcode_variance():
    # 2 sides x 63 units x (16 / 2)^2 = 8064, over 16^2 = 31.5
    assert held(eq.binary_midcode_variance(6, 1.0, sides=2), 8064.0)
    assert held(eq.binary_midcode_variance(6, 1.0, sides=2) / 256, 31.5)


def test_binary_dnl_sigma():
    # sqrt(8064) = 89.7998, at 0.5 % 0.448999, 3 sigma 1.346997
    assert held(eq.binary_dnl_sigma(6, 1.0), 89.7998)
    assert held(3 * eq.binary_dnl_sigma(6, 0.005), 1.346997)


def test_single_ended_doubles_the_variance():
    # one array of 16 LSB units: 63 x 256 = 16128, twice the differential
    single = eq.binary_midcode_variance(6, 1.0, sides=1)
    assert held(single, 16128.0)
    assert not near(single, 8064.0)


def test_segmented_sigma_stated_and_full():
    # 7 x 128 = 896, sqrt 29.9333; 15 x 128 = 1920, sqrt 43.8178
    stated = eq.segmented_dnl_sigma(3, 8, 1.0, counted="binary", sides=2)
    full = eq.segmented_dnl_sigma(3, 8, 1.0, counted="full", sides=2)
    assert held(stated, 29.9333)
    assert held(full, 43.8178)
    assert held(full / stated, math.sqrt(15 / 7))


def test_port_carry_sigma():
    # single ended: 15 x 256 = 3840, sqrt 61.9677; at 1 % / 3 it is 0.206559 LSB
    carry = eq.segmented_dnl_sigma(3, 8, 1.0, sides=1)
    assert held(carry, 61.9677)
    assert held(carry * 0.01 / 3, 0.206559)


def test_counted_must_be_named():
    with pytest.raises(ValueError, match="counted"):
        eq.segmented_carry_units(3, 8, counted="unary")


def test_ramp_gain_sigma():
    # 15 steps x sqrt(2) x 1 % / 3 = 0.0707107
    assert held(eq.ramp_gain_sigma(0.01 / 3), 0.0707107)


def test_worst_of_samples_chance():
    # z = 0.8 / 0.206559 = 3.87299, Q(z) = 5.3771e-5, 280 transitions:
    # 1 - (1 - 1.07542e-4)^280 = 2.9665e-2
    chance = eq.worst_of_samples_chance(0.206559, transitions=7, samples=40, limit=0.8)
    assert held(chance, 2.9665e-2, rel=1e-3)
    # a systematic error of 0.1 LSB: z = 3.38886, Q = 3.5091e-4, 1 - (1 - 7.0182e-4)^280 = 0.17829
    chance = eq.worst_of_samples_chance(0.206559, transitions=7, samples=40, limit=0.8, systematic=0.1)
    assert held(chance, 0.17829, rel=1e-3)


def test_worst_of_samples_chance_sigma_doubled():
    once = eq.worst_of_samples_chance(0.2, transitions=7, samples=40, limit=0.8)
    twice = eq.worst_of_samples_chance(0.4, transitions=7, samples=40, limit=0.8)
    assert twice > 10 * once


def test_systematic_at_the_limit_is_certain():
    assert eq.worst_of_samples_chance(0.2, transitions=7, samples=40, limit=0.8, systematic=0.8) == 1.0


def test_unit_sigma():
    assert held(unit_sigma(9.0, 0.01), 0.01 / 3)
    assert held(unit_sigma(16.0, 0.01), 0.0025)


# ------------------------------------------------------------------ cycles ---

def test_cycles_of_the_two_step_ramp():
    assert eq.two_step_cycles(5, 6) == 96
    assert eq.ramp_cycles(11) == 2048
    assert held(eq.cycle_ratio(5, 6), 2048 / 96)


def test_cycle_ratio_largest_at_equal_split():
    assert eq.best_split(12) == (6, 6)
    assert eq.best_split(11) == (5, 6)
    assert eq.cycle_ratio(6, 6) > eq.cycle_ratio(5, 7) > eq.cycle_ratio(4, 8)


# ------------------------------------------------------------------- latch ---

def test_latch_t1():
    # 0.4 V x 20 fF / 10 uA = 0.8 ns
    assert held(eq.latch_t1(vth=0.4, capacitance=20e-15, current=10e-6), 0.8e-9)


def test_latch_t1_with_c_and_i_swapped_fails():
    swapped = eq.latch_t1(vth=0.4, capacitance=10e-6, current=20e-15)
    assert not near(swapped, 0.8e-9)


def test_latch_noise_sigma():
    # 4 k 300 K / (100 uS x 1 ns) = 1.65678e-7 V^2, sigma 407.035 uV
    sigma = eq.latch_noise_sigma(gm=100e-6, t1=1e-9, temperature=300.0)
    assert held(sigma, 407.035e-6)
    assert not near(sigma, 407.035e-6 / math.sqrt(2))
    assert not near(sigma, 407.035e-6 * 2)


def test_latch_noise_arguments_by_name_only():
    # gm and t1 enter as a product, so only the names guard a swap
    with pytest.raises(TypeError):
        eq.latch_noise_sigma(100e-6, 1e-9, 300.0)
    with pytest.raises(TypeError):
        eq.latch_t1(0.4, 20e-15, 10e-6)


def test_latch_noise_from_bias_follows_current():
    # t1 = Vth C / I, so halving I doubles t1 and lowers sigma by sqrt(2) at equal gm
    slow = eq.latch_t1(vth=0.4, capacitance=20e-15, current=5e-6)
    fast = eq.latch_t1(vth=0.4, capacitance=20e-15, current=10e-6)
    ratio = eq.latch_noise_sigma(gm=1e-4, t1=fast, temperature=300.0) / \
        eq.latch_noise_sigma(gm=1e-4, t1=slow, temperature=300.0)
    assert held(ratio, math.sqrt(2))


def test_least_t1_inverts_the_noise():
    t1 = eq.latch_t1_for_sigma(sigma=281e-6, gm=1.0, temperature=398.15)
    # 4 k 398.15 / 281 uV^2 = 2.78469e-13 s S
    assert held(t1, 2.78469e-13)
    assert held(eq.latch_noise_sigma(gm=1.0, t1=t1, temperature=398.15), 281e-6)


def test_vectorised_latch_noise():
    sigma = eq.latch_noise_sigma(gm=np.array([100e-6, 400e-6]), t1=1e-9, temperature=300.0)
    assert held(sigma[0], 407.035e-6) and held(sigma[1], 203.518e-6)


def test_metastability_probability():
    # 1.2 / 0.7 mV x exp(-(15.625 - 5) / 0.4) = 1714.29 x exp(-26.5625) = 4.99041e-9
    p = eq.metastability_probability(vdd=1.2, v_lsb=0.7e-3, t_clock=31.25e-9, t_amp=5e-9, tau=0.4e-9)
    assert held(p, 4.99041e-9)


def test_metastability_with_tamp_and_tau_swapped_fails():
    # swapped, the expression gives 81.6, which is no probability
    with pytest.raises(ValueError, match="above 1"):
        eq.metastability_probability(vdd=1.2, v_lsb=0.7e-3, t_clock=31.25e-9, t_amp=0.4e-9, tau=5e-9)
    p = eq.metastability_probability(vdd=1.2, v_lsb=0.7e-3, t_clock=31.25e-9, t_amp=0.4e-9, tau=1.5e-9)
    assert not near(p, 4.99041e-9)


def test_metastability_full_clock_fails():
    # a clock period in place of half of one
    p = eq.metastability_probability(vdd=1.2, v_lsb=0.7e-3, t_clock=62.5e-9, t_amp=5e-9, tau=0.4e-9)
    assert not near(p, 4.99041e-9)


def test_metastability_without_time_left_raises():
    with pytest.raises(ValueError, match="no regeneration time"):
        eq.metastability_probability(vdd=1.2, v_lsb=0.7e-3, t_clock=31.25e-9, t_amp=15.625e-9, tau=0.4e-9)


def test_study_regeneration_and_mttf():
    # ln(1.2 / (1.07422 mV x 1.67e-8)) = 24.9254; 1 / (3.3 MS/s x 1.67e-8) = 18.1455 s
    v_lsb = eq.lsb(2.2, 11)
    assert held(eq.regeneration_constants(vdd=1.2, v_lsb=v_lsb, p_meta=1.67e-8), 24.9254)
    assert held(eq.mttf(sample_rate=3.3e6, p_meta=1.67e-8), 18.1455)
    assert eq.agrees(eq.mttf(sample_rate=3.3e6, p_meta=1.67e-8), 18.0, eq.rounding(18.0, 2) * 1.0)


# ------------------------------------------------------------------- noise ---

def test_quantisation_noise_of_the_study():
    # 2.2 V / 2048 = 1.07422 mV, over sqrt(12) = 310.101 uV
    value = eq.quantisation_noise(eq.lsb(2.2, 11))
    assert held(value, 310.101e-6)
    assert eq.agrees(value, 310e-6, eq.rounding(310e-6, 3))


def test_sampling_noise_of_the_study():
    # 2 k 300 K / 409.6 fF = 2.02243e-8 V^2, 142.212 uV
    value = eq.sampling_noise(409.6e-15, 300.0, sides=2)
    assert held(value, 142.212e-6)
    assert not near(value, 142.212e-6 / math.sqrt(2))


def test_study_sampling_figure_needs_a_cooler_die():
    # the study gives 141 uV without its temperature; 300 K gives 142.2 uV
    assert not eq.agrees(eq.sampling_noise(409.6e-15, 300.0, sides=2), 141e-6, eq.rounding(141e-6, 3))
    kelvin = 141e-6 ** 2 * 409.6e-15 / (2 * K)
    assert held(eq.sampling_noise(409.6e-15, kelvin, sides=2), 141e-6)


def test_total_noise_of_the_study():
    # sqrt(310^2 + 141^2 + 180^2) = 385.203 uV
    total = eq.rss(310e-6, 141e-6, 180e-6)
    assert held(total, 385.203e-6)
    assert eq.agrees(total, 385e-6, eq.rounding(385e-6, 3))


def test_port_top_plate_noise():
    # sqrt(k 398.15 K x 1 pF) / 0.9 pF = 82.3771 uV, over 781.25 uV = 0.105443 LSB
    value = eq.top_plate_noise(0.9e-12, 0.1e-12, 398.15) / eq.lsb(0.8, 10)
    assert held(value, 0.105443)
    assert held(eq.attenuation(0.9e-12, 0.1e-12), 0.9)


def test_port_noise_total():
    # sqrt(0.288675^2 + 0.105443^2 + 0.4^2 + 0.05^2) = 0.506904
    total = eq.rss(eq.quantisation_noise(1.0), 0.105443, 0.40, 0.05)
    assert held(total, 0.506904)


# ----------------------------------------------------------------- inputs ---

@pytest.mark.parametrize("call, word", [
    (lambda: eq.binary_midcode_variance(6, -0.005), "sigma_u"),
    (lambda: eq.binary_midcode_variance(0, 0.005), "bits"),
    (lambda: eq.binary_midcode_variance(6, float("nan")), "finite"),
    (lambda: eq.binary_midcode_variance(6, np.array([])), "empty"),
    (lambda: eq.binary_midcode_variance(6, True), "number"),
    (lambda: eq.binary_midcode_variance(6.0, 0.005), "whole number"),
    (lambda: eq.transition_variance(15, 0.005, sides=3), "sides"),
    (lambda: eq.cycle_ratio(0, 6), "at least 1"),
    (lambda: eq.latch_t1(vth=0.4, capacitance=20e-15, current=0.0), "current"),
    (lambda: eq.latch_noise_sigma(gm=np.array([1e-4, np.nan]), t1=1e-9, temperature=300.0), "finite"),
    (lambda: eq.latch_noise_sigma(gm=1e-4, t1=1e-9, temperature=-1.0), "temperature"),
    (lambda: eq.sampling_noise(np.array([]), 300.0), "empty"),
    (lambda: eq.quantisation_noise(float("inf")), "finite"),
    (lambda: eq.rss(), "at least one"),
    (lambda: eq.rss(1.0, -1.0), "term 2"),
    (lambda: eq.mttf(sample_rate=3.3e6, p_meta=0.0), "p_meta"),
    (lambda: eq.worst_of_samples_chance(0.2, transitions=0, samples=40, limit=0.8), "transitions"),
])
def test_bad_inputs_raise(call, word):
    with pytest.raises(ValueError, match=word):
        call()


def test_agrees_just_past_the_tolerance():
    assert eq.agrees(1.0, 1.1, 0.1 + 1e-12)
    assert not eq.agrees(1.0, 1.1 + 1e-9, 0.1)
    assert not eq.agrees(1.1 + 1e-9, 1.0, 0.1)


@pytest.mark.parametrize("value, reference, tolerance", [
    (float("nan"), 1.0, 0.1), (1.0, float("inf"), 0.1), (1.0, 1.0, 0.0), (1.0, 1.0, -0.1),
])
def test_agrees_refuses_undecidable_input(value, reference, tolerance):
    with pytest.raises(ValueError):
        eq.agrees(value, reference, tolerance)


def test_rounding_of_stated_figures():
    assert held(eq.rounding(1.35, 3), 0.005)
    assert held(eq.rounding(0.67, 2), 0.005)
    assert held(eq.rounding(310e-6, 3), 0.5e-6)
    with pytest.raises(ValueError):
        eq.rounding(0.0, 2)


def test_report_without_a_name_fails(capsys):
    assert report.main([]) == 2


def test_cp_budget_takes_the_least_array():
    # 64 x (1.35 fF/um^2 x 9 + 0.04 fF/um x 12.3) = 809.09 fF, over 9 = 89.899 fF
    tables = report.port_tables(0.01, 1.5e-15, 40e-18, 1.35e-15)
    rows = {row[0]: row[2] for table in tables.values() for row in table}
    assert rows["the same with the capacitors at their least, cap_bcs (fF)"] == "89.9"
    assert rows["largest Cp for an attenuation of 0.9, typical capacitors (fF)"] == "99.5"
    tables = report.port_tables(0.01, 1.5e-15, 40e-18)
    rows = {row[0]: row[2] for table in tables.values() for row in table}
    assert rows["the same with the capacitors at their least, cap_bcs (fF)"] == "99.5"


def test_unit_capacitance():
    # 1.5 fF/um^2 x 9 um^2 + 0.04 fF/um x 12.3 um = 13.992 fF; swapping density and perimeter fails
    assert held(unit_capacitance(2.4, 3.75, 1.5e-15, 40e-18), 13.992e-15)
    assert not near(unit_capacitance(2.4, 3.75, 40e-18, 1.5e-15), 13.992e-15)
    with pytest.raises(ValueError, match="width_um"):
        unit_capacitance(float("inf"), 3.75, 1.5e-15, 40e-18)


@pytest.mark.parametrize("value, digits, result", [
    (27336.86, 3, 27300.0),
    (3211.25, 3, 3210.0),
    (15.625e-9, 3, 15.6e-9),
    (3 * 703.125e-6, 3, 2.10e-3),
    (-0.3516e-3, 2, -0.35e-3),
    (0.07, 1, 0.07),
    (1.67e-8, 3, 1.67e-8),
])
def test_round_down_cuts_toward_zero(value, digits, result):
    assert eq.round_down(value, digits) == result
    assert abs(eq.round_down(value, digits)) <= abs(value)


@pytest.mark.parametrize("value, digits", [(0.0, 3), (math.nan, 3), (math.inf, 3), (1.0, 0), (1.0, 1.5)])
def test_round_down_of_garbled_input_fails(value, digits):
    with pytest.raises(ValueError):
        eq.round_down(value, digits)
