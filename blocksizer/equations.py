# ============================================================================
# equations.py : design equations of the SAR-ramp converter
# ============================================================================

import math

import numpy as np

from blocksizer import checks

BOLTZMANN = 1.380649e-23    # J/K


# -------------------------------------------------------------- arguments ---

def _sides(value) -> int:
    sides = checks.count("sides", value)
    if sides > 2:
        raise ValueError(f"sides must be 1 (single ended) or 2 (differential), not {sides}")
    return sides


def _probability(name: str, value):
    value = checks.values(name, value)
    if np.any(np.asarray(value) > 1.0):
        raise ValueError(f"{name} must be a probability of at most 1, not {value!r}")
    return value


def normal_tail(z):
    """One-sided tail Q(z) of the standard normal distribution."""
    return 0.5 * math.erfc(z / math.sqrt(2.0))


# --------------------------------------------------------------- linearity ---

def transition_variance(units, sigma_u, *, ramp_bits: int = 4, sides: int = 1):
    """Variance in LSB^2 of a SAR code width whose transition toggles units units.

    One unit is one SAR step, 2^ramp_bits LSB. A differential DAC (sides = 2)
    has an array on each side, each unit weighing half a step.
    """
    units = checks.values("units", units)
    sigma_u = checks.values("sigma_u", sigma_u, inclusive=True)
    checks.bits("ramp_bits", ramp_bits)
    sides = _sides(sides)
    step = 2 ** ramp_bits / sides
    return sides * units * step ** 2 * sigma_u ** 2


def binary_midcode_units(bits: int) -> int:
    """Units toggled at the mid-code transition of a binary DAC of bits bits."""
    return 2 ** checks.bits("bits", bits) - 1


def binary_midcode_variance(bits: int, sigma_u, *, ramp_bits: int = 4, sides: int = 2):
    """Mid-code width variance of a binary DAC in LSB^2 (study, equation 2.6)."""
    return transition_variance(binary_midcode_units(bits), sigma_u, ramp_bits=ramp_bits, sides=sides)


def binary_dnl_sigma(bits: int, sigma_u, *, ramp_bits: int = 4, sides: int = 2):
    """DNL sigma of a binary DAC at its mid code in LSB (study, equation 2.7)."""
    return np.sqrt(binary_midcode_variance(bits, sigma_u, ramp_bits=ramp_bits, sides=sides))


def segmented_carry_units(binary_bits: int, group_units: int, *, counted: str = "full") -> int:
    """Units toggled where the binary LSBs carry into the next unary group.

    counted = "binary" takes the binary units only, as the study states it
    (equation 2.8); "full" adds the unary group that switches at the same
    transition.
    """
    binary = 2 ** checks.bits("binary_bits", binary_bits) - 1
    group = checks.count("group_units", group_units)
    if group != binary + 1:
        raise ValueError(f"a unary group behind {binary_bits} binary bits holds {binary + 1} units, not {group}")
    if counted == "binary":
        return binary
    if counted == "full":
        return binary + group
    raise ValueError(f"counted must be 'binary' or 'full', not {counted!r}")


def segmented_dnl_sigma(binary_bits: int, group_units: int, sigma_u, *, counted: str = "full",
                        ramp_bits: int = 4, sides: int = 2):
    """DNL sigma of a segmented DAC at its unary carries in LSB."""
    units = segmented_carry_units(binary_bits, group_units, counted=counted)
    return np.sqrt(transition_variance(units, sigma_u, ramp_bits=ramp_bits, sides=sides))


def ramp_gain_sigma(sigma_u, *, ramp_bits: int = 4):
    """DNL sigma in LSB of the ramp's gain, redundant unit against the LSB unit.

    The full ramp steps inside one SAR code are set by the redundant unit and
    the SAR step by the LSB unit, so the code at the SAR boundary absorbs
    (2^ramp_bits - 1) times their difference. The LSB unit's part is already
    in the SAR step's own DNL, so this figure must not be added to it by root
    sum of squares; the ramp unit's own part is (2^ramp_bits - 1) sigma_u.
    """
    sigma_u = checks.values("sigma_u", sigma_u, inclusive=True)
    steps = 2 ** checks.bits("ramp_bits", ramp_bits) - 1
    return steps * math.sqrt(2.0) * sigma_u


def worst_of_samples_chance(sigma, *, transitions: int, samples: int, limit: float,
                            systematic: float = 0.0):
    """Chance that the worst |DNL| of samples samples exceeds limit, from the normal tail.

    Each sample has transitions independent transitions of DNL sigma, and a
    systematic error is taken in the sense that adds to the magnitude.
    """
    sigma = checks.values("sigma", sigma)
    if not isinstance(sigma, float):
        raise ValueError("sigma must be one number, not an array")
    transitions = checks.count("transitions", transitions)
    samples = checks.count("samples", samples)
    limit = checks.values("limit", limit)
    systematic = checks.values("systematic", systematic, inclusive=True)
    if systematic >= limit:
        return 1.0
    single = 2.0 * normal_tail((limit - systematic) / sigma)
    return 1.0 - (1.0 - single) ** (transitions * samples)


# ------------------------------------------------------------------ cycles ---

def ramp_cycles(bits: int) -> int:
    """Clock cycles of a single ramp of bits bits."""
    return 2 ** checks.bits("bits", bits)


def two_step_cycles(a: int, b: int) -> int:
    """Clock cycles of a two-step (MRSS) ramp of a coarse and b fine bits."""
    return 2 ** checks.bits("a", a) + 2 ** checks.bits("b", b)


def cycle_ratio(a: int, b: int) -> float:
    """R = 2^(a+b) / (2^a + 2^b) (study, equation 1.4)."""
    return ramp_cycles(checks.bits("a", a) + checks.bits("b", b)) / two_step_cycles(a, b)


def best_split(bits: int) -> tuple:
    """(a, b) with a + b = bits that gives the largest cycle ratio, a <= b."""
    bits = checks.bits("bits", bits, minimum=2)
    ratios = {(a, bits - a): cycle_ratio(a, bits - a) for a in range(1, bits)}
    largest = max(ratios.values())
    return min(split for split, ratio in ratios.items() if ratio == largest)


# ------------------------------------------------------------------- latch ---

def latch_t1(*, vth, capacitance, current):
    """Integration time t1 = Vth C / I of a strong-arm latch (study, equation 3.4).

    current is the current that discharges C. At balance each latch node
    takes half of the tail current, so passing the tail current gives half
    the t1.
    """
    vth = checks.values("vth", vth)
    capacitance = checks.values("capacitance", capacitance)
    current = checks.values("current", current)
    return vth * capacitance / current


def latch_noise_sigma(*, gm, t1, temperature, gamma=1.0):
    """Input-referred sigma in V of the input pair during t1 (study, equation 3.3).

    gm and t1 enter only as their product, so the arguments are keyword-only:
    a swap cannot show in the value.
    """
    gm = checks.values("gm", gm)
    t1 = checks.values("t1", t1)
    temperature = checks.values("temperature", temperature)
    gamma = checks.values("gamma", gamma)
    return np.sqrt(4.0 * BOLTZMANN * temperature * gamma / (gm * t1))


def latch_t1_for_sigma(*, sigma, gm, temperature, gamma=1.0):
    """The t1 that gives sigma in V with gm, the least t1 a noise budget allows."""
    sigma = checks.values("sigma", sigma)
    gm = checks.values("gm", gm)
    temperature = checks.values("temperature", temperature)
    gamma = checks.values("gamma", gamma)
    return 4.0 * BOLTZMANN * temperature * gamma / (gm * sigma ** 2)


def metastability_probability(*, vdd, v_lsb, t_clock, t_amp, tau):
    """P = VDD / V_LSB exp(-(T/2 - Tamp) / tau) (study, equation 3.5)."""
    vdd = checks.values("vdd", vdd)
    v_lsb = checks.values("v_lsb", v_lsb)
    t_clock = checks.values("t_clock", t_clock)
    t_amp = checks.values("t_amp", t_amp, inclusive=True)
    tau = checks.values("tau", tau)
    margin = 0.5 * t_clock - t_amp
    if np.any(margin <= 0):
        raise ValueError(f"t_amp {t_amp!r} s leaves no regeneration time in half a clock of {t_clock!r} s")
    probability = vdd / v_lsb * np.exp(-margin / tau)
    if np.any(probability > 1.0):
        raise ValueError(f"the expression gives P above 1 ({probability!r}): the latch does not regenerate "
                         f"VDD from one LSB within half a clock, and P holds only where it is small")
    return probability


def regeneration_constants(*, vdd, v_lsb, p_meta):
    """(T/2 - Tamp) / tau that gives p_meta."""
    vdd = checks.values("vdd", vdd)
    v_lsb = checks.values("v_lsb", v_lsb)
    p_meta = _probability("p_meta", p_meta)
    return np.log(vdd / (v_lsb * p_meta))


def mttf(*, sample_rate, p_meta):
    """Mean time to failure 1 / (Fs P) in s (study, equation 3.6)."""
    sample_rate = checks.values("sample_rate", sample_rate)
    p_meta = _probability("p_meta", p_meta)
    return 1.0 / (sample_rate * p_meta)


# ------------------------------------------------------------------- noise ---

def lsb(full_scale, bits: int):
    """LSB in V of bits bits over full_scale."""
    return checks.values("full_scale", full_scale) / 2 ** checks.bits("bits", bits)


def quantisation_noise(v_lsb):
    """V_LSB / sqrt(12) (study, equation 2.9)."""
    return checks.values("v_lsb", v_lsb) / math.sqrt(12.0)


def sampling_noise(capacitance, temperature, *, sides: int = 1):
    """sqrt(sides k T / C) of a sampled capacitance (study, equation 2.11 with sides = 2)."""
    capacitance = checks.values("capacitance", capacitance)
    temperature = checks.values("temperature", temperature)
    sides = _sides(sides)
    return np.sqrt(sides * BOLTZMANN * temperature / capacitance)


def attenuation(c_dac, c_parasitic):
    """Ctot / (Ctot + Cp) of the top plate."""
    c_dac = checks.values("c_dac", c_dac)
    c_parasitic = checks.values("c_parasitic", c_parasitic, inclusive=True)
    return c_dac / (c_dac + c_parasitic)


def top_plate_noise(c_dac, c_parasitic, temperature):
    """kT/C of the top plate referred to VIN: sqrt(k T (Ctot + Cp)) / Ctot."""
    c_dac = checks.values("c_dac", c_dac)
    c_parasitic = checks.values("c_parasitic", c_parasitic, inclusive=True)
    temperature = checks.values("temperature", temperature)
    return np.sqrt(BOLTZMANN * temperature * (c_dac + c_parasitic)) / c_dac


def rss(*terms):
    """Root sum of squares of noise terms."""
    if not terms:
        raise ValueError("rss needs at least one term")
    values = [checks.values(f"term {number}", term, minimum=0.0, inclusive=True) for number, term in enumerate(terms, 1)]
    return np.sqrt(sum(np.square(value) for value in values))


# ------------------------------------------------------------------- study ---

class Study:
    """Numbers of the study ("An 11-bit 2MS/s column parallel SAR-RAMP ADC
    for ToF imager readout", sections 2.2, 2.3, 3.4 and 4.1)."""

    sigma_u          = 0.005
    sar_bits         = 6
    ramp_bits        = 4
    sides            = 2
    binary_bits      = 3
    group_units      = 8
    full_scale       = 2.2        # V
    bits             = 11
    c_sample         = 204.8e-15  # F, Cs = Cdac
    c_dac            = 204.8e-15  # F
    comparator_noise = 180e-6     # V rms, simulated in the study
    vdd              = 1.2        # V
    p_meta           = 1.67e-8
    sample_rate      = 3.3e6      # S/s, the rate the study's figure of merit uses

    # stated figures
    midcode_variance = 8064       # sigma_u^2 LSB^2
    midcode_sar      = 31.5       # sigma_u^2 V_SARLSB^2
    binary_sigma     = 90         # sigma_u
    segmented_sigma  = 30         # sigma_u
    binary_3sigma    = 1.35       # LSB
    segmented_3sigma = 0.67       # LSB, the study's Monte Carlo
    cycles           = 96
    quantisation     = 310e-6     # V rms
    sampling         = 141e-6     # V rms
    total_noise      = 385e-6     # V rms
    mttf             = 18.0       # s


class Port:
    """The single-ended 10-bit port of architecture section 4."""

    bits             = 10
    ramp_bits        = 4
    sides            = 1
    binary_bits      = 3
    group_units      = 8
    unary_groups     = 7
    units            = 64
    full_scale       = 0.8        # V
    vrefp            = 0.90       # V
    vrefn            = 0.10       # V
    unit_width       = 2.4        # um
    unit_length      = 3.75       # um
    unit_area        = (9.0, 25.0)  # um2, least and largest unit
    c_parasitic      = 100e-15    # F, the Cp budget
    attenuation      = 0.9        # least Ctot / (Ctot + Cp), of the Cp budget
    temperature      = 398.15     # K, 125 C
    comparator_lsb   = 0.40       # LSB, the comparator's allocation
    ramp_refs_lsb    = 0.05       # LSB, ladder, references and VCM
    vdd              = 1.2        # V
    clock            = 31.25e-9   # s
    cycles           = 32         # clock cycles a conversion
    conversion_rate  = 1 / (cycles * clock)   # a second


def agrees(value: float, reference: float, tolerance: float) -> bool:
    """|value - reference| within tolerance, a tolerance that is positive and finite."""
    for name, number in (("value", value), ("reference", reference)):
        if not math.isfinite(number):
            raise ValueError(f"{name} must be finite, not {number!r}")
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise ValueError(f"tolerance must be positive and finite, not {tolerance!r}")
    return abs(value - reference) <= tolerance


def round_down(value: float, digits: int) -> float:
    """value cut to digits significant digits, toward zero, so that a limit
    taken from it never lies beyond it."""
    if not (math.isfinite(value) and value != 0):
        raise ValueError(f"value must be finite and not zero, not {value!r}")
    exponent = math.floor(math.log10(abs(value))) - checks.count("digits", digits, maximum=15) + 1
    kept = math.floor(round(abs(value) / 10.0 ** exponent, 9))
    return math.copysign(float(f"{kept}e{exponent}"), value)


def rounding(reference: float, digits: int) -> float:
    """Half a unit of the last of digits significant digits of reference."""
    if not (math.isfinite(reference) and reference != 0):
        raise ValueError(f"reference must be finite and not zero, not {reference!r}")
    exponent = math.floor(math.log10(abs(reference))) - checks.count("digits", digits, maximum=15) + 1
    return 0.5 * 10.0 ** exponent
