# ============================================================================
# equations.py : design equations of the SAR-ramp converter
# ============================================================================

import argparse
import math
import sys

import numpy as np

from blocksizer import checks
from blocksizer.kit import unit_capacitance, unit_sigma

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
    unit_width       = 2.4        # um
    unit_length      = 3.75       # um
    c_parasitic      = 100e-15    # F, the Cp budget
    temperature      = 398.15     # K, 125 C
    comparator_lsb   = 0.40       # LSB, the comparator's allocation
    ramp_refs_lsb    = 0.05       # LSB, ladder, references and VCM
    vdd              = 1.2        # V
    clock            = 31.25e-9   # s


def agrees(value: float, reference: float, tolerance: float) -> bool:
    """|value - reference| within tolerance, a tolerance that is positive and finite."""
    for name, number in (("value", value), ("reference", reference)):
        if not math.isfinite(number):
            raise ValueError(f"{name} must be finite, not {number!r}")
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise ValueError(f"tolerance must be positive and finite, not {tolerance!r}")
    return abs(value - reference) <= tolerance


def rounding(reference: float, digits: int) -> float:
    """Half a unit of the last of digits significant digits of reference."""
    if not (math.isfinite(reference) and reference != 0):
        raise ValueError(f"reference must be finite and not zero, not {reference!r}")
    exponent = math.floor(math.log10(abs(reference))) - checks.count("digits", digits, maximum=15) + 1
    return 0.5 * 10.0 ** exponent


# ------------------------------------------------------------------ report ---

def study_tables(temperature: float = 300.0) -> dict:
    """{title: [quantity, study, blocksizer] rows} of the study's equations."""
    s = Study
    v_lsb = lsb(s.full_scale, s.bits)
    quantisation = quantisation_noise(v_lsb)
    sampling = sampling_noise(s.c_sample + s.c_dac, temperature, sides=2)
    total = rss(quantisation, sampling, s.comparator_noise)
    binary = binary_dnl_sigma(s.sar_bits, 1.0, sides=s.sides)
    stated = segmented_dnl_sigma(s.binary_bits, s.group_units, 1.0, counted="binary", sides=s.sides)
    full = segmented_dnl_sigma(s.binary_bits, s.group_units, 1.0, counted="full", sides=s.sides)
    midcode = binary_midcode_variance(s.sar_bits, 1.0, sides=s.sides)
    kelvin = s.sampling ** 2 * (s.c_sample + s.c_dac) / (2 * BOLTZMANN)
    regeneration = regeneration_constants(vdd=s.vdd, v_lsb=v_lsb, p_meta=s.p_meta)
    linearity = [
        ["binary mid-code variance (sigma_u^2 V_SARLSB^2)", f"{s.midcode_sar}",
         f"{midcode / 2 ** (2 * s.ramp_bits):.2f}"],
        ["binary mid-code variance (sigma_u^2 LSB^2)", f"{s.midcode_variance}", f"{midcode:.0f}"],
        ["binary DNL sigma (sigma_u)", f"{s.binary_sigma}", f"{binary:.2f}"],
        ["binary 3 sigma DNL at 0.5 % (LSB)", f"{s.binary_3sigma}", f"{3 * binary * s.sigma_u:.3f}"],
        ["segmented DNL sigma, 7 binary units (sigma_u)", f"{s.segmented_sigma}", f"{stated:.2f}"],
        ["segmented DNL sigma, with the unary group of 8 (sigma_u)", "", f"{full:.2f}"],
        ["segmented 3 sigma DNL at 0.5 %, 7 units (LSB)", "0.45", f"{3 * stated * s.sigma_u:.3f}"],
        ["segmented 3 sigma DNL at 0.5 %, 15 units (LSB)", f"{s.segmented_3sigma} (Monte Carlo)",
         f"{3 * full * s.sigma_u:.3f}"],
        ["15 units over 7 units, sigma", "1.4 (Monte Carlo over 30 sigma_u)", f"{full / stated:.3f}"],
    ]
    cycles = [
        ["two-step ramp cycles, a = 5, b = 6", f"{s.cycles}", f"{two_step_cycles(5, 6)}"],
        ["single ramp cycles, 11 bits", "2048", f"{ramp_cycles(11)}"],
        ["cycle ratio R, a = 5, b = 6", "", f"{cycle_ratio(5, 6):.2f}"],
        ["split with the largest R, 11 and 12 bits (a, b)", "a = b", f"{best_split(11)}, {best_split(12)}"],
    ]
    noise = [
        ["LSB, 2.2 V over 11 bits (uV)", "", f"{v_lsb * 1e6:.1f}"],
        ["quantisation noise (uV rms)", f"{s.quantisation * 1e6:.0f}", f"{quantisation * 1e6:.1f}"],
        [f"sampling noise, 2 kT over 409.6 fF at {temperature:.0f} K (uV rms)", f"{s.sampling * 1e6:.0f}",
         f"{sampling * 1e6:.1f}"],
        ["temperature that gives the study's sampling figure (K)", "", f"{kelvin:.1f}"],
        ["total with the comparator's 180 uV (uV rms)", f"{s.total_noise * 1e6:.0f}", f"{total * 1e6:.1f}"],
        ["total of the study's three figures (uV rms)", f"{s.total_noise * 1e6:.0f}",
         f"{rss(s.quantisation, s.sampling, s.comparator_noise) * 1e6:.1f}"],
        ["total (LSB rms)", "0.35", f"{total / v_lsb:.3f}"],
        ["(T/2 - Tamp) / tau for P = 1.67e-8", "", f"{regeneration:.2f}"],
        ["MTTF at 3.3 MS/s (s)", f"{s.mttf:.0f}", f"{mttf(sample_rate=s.sample_rate, p_meta=s.p_meta):.1f}"],
    ]
    return {"Linearity of the study's DACs": linearity, "Cycles of a two-step ramp": cycles,
            "Noise and metastability of the study's converter": noise}


def port_tables(mismatch: float, density: float, perimeter: float, least_density: float | None = None) -> dict:
    """{title: [quantity, architecture, blocksizer] rows} of the port's equations.

    least_density is the MIM density of the capacitor corner that gives the
    smallest array, for the Cp budget; the typical density stands in without it.
    """
    p = Port
    v_lsb = lsb(p.full_scale, p.bits)
    area = p.unit_width * p.unit_length
    sigma_u = unit_sigma(area, mismatch)
    unit = unit_capacitance(p.unit_width, p.unit_length, density, perimeter)
    c_dac = p.units * unit
    c_least = p.units * unit_capacitance(p.unit_width, p.unit_length, least_density or density, perimeter)
    gain = attenuation(c_dac, p.c_parasitic)
    carry = segmented_dnl_sigma(p.binary_bits, p.group_units, 1.0, sides=p.sides)
    sampling = top_plate_noise(c_dac, p.c_parasitic, p.temperature) / v_lsb
    quantisation = quantisation_noise(1.0)
    total = rss(quantisation, sampling, p.comparator_lsb, p.ramp_refs_lsb)
    pins = p.comparator_lsb * v_lsb * gain
    product = latch_t1_for_sigma(sigma=pins, gm=1.0, temperature=p.temperature)
    regeneration = regeneration_constants(vdd=p.vdd, v_lsb=v_lsb * gain, p_meta=Study.p_meta)
    chance = [worst_of_samples_chance(carry * sigma_u, transitions=p.unary_groups, samples=40, limit=0.8,
                                      systematic=error) for error in (0.0, 0.1, 0.17)]
    linearity = [
        ["LSB (uV)", "781", f"{v_lsb * 1e6:.1f}"],
        [f"unit of {p.unit_width} x {p.unit_length} um (fF)", "about 14", f"{unit * 1e15:.2f}"],
        ["array of 64 units (pF)", "0.9", f"{c_dac * 1e12:.3f}"],
        ["unit sigma, kit mismatch over sqrt(9 um^2) (%)", "", f"{sigma_u * 100:.3f}"],
        ["unary carry DNL sigma, 15 units single ended (sigma_u)", "62", f"{carry:.2f}"],
        ["unary carry DNL sigma (LSB)", "0.21", f"{carry * sigma_u:.3f}"],
        ["the same unit in a differential DAC (sigma_u)", "", f"{carry / math.sqrt(2):.2f}"],
        ["ramp gain, redundant unit against the LSB unit (LSB)", "0.07",
         f"{ramp_gain_sigma(sigma_u, ramp_bits=p.ramp_bits):.3f}"],
        ["the ramp unit's own part of it, 15 sigma_u (LSB)", "",
         f"{(2 ** p.ramp_bits - 1) * sigma_u:.3f}"],
        ["worst of 40 above 0.8 LSB, normal tail of 7 carries a sample (%)", "2.5", f"{chance[0] * 100:.1f}"],
        ["the same with 0.1 LSB systematic (%)", "15", f"{chance[1] * 100:.1f}"],
        ["the same with 0.17 LSB systematic (%)", "44", f"{chance[2] * 100:.1f}"],
    ]
    noise = [
        ["attenuation with Cp = 100 fF", "at least 0.9", f"{gain:.4f}"],
        ["largest Cp for an attenuation of 0.9, typical capacitors (fF)", "100", f"{c_dac / 9 * 1e15:.1f}"],
        ["the same with the capacitors at their least, cap_bcs (fF)", "", f"{c_least / 9 * 1e15:.1f}"],
        ["quantisation (LSB)", "0.289", f"{quantisation:.3f}"],
        ["top-plate kT/C at 125 C, referred to VIN (LSB)", "0.11", f"{sampling:.3f}"],
        ["comparator allocation (LSB)", "0.40", f"{p.comparator_lsb:.2f}"],
        ["ramp ladder, references and VCM (LSB)", "0.05", f"{p.ramp_refs_lsb:.2f}"],
        ["total (LSB)", "0.51", f"{total:.3f}"],
        ["comparator allocation at the pins (uV rms)", "", f"{pins * 1e6:.0f}"],
        ["least gm t1 for that sigma at 125 C, gamma = 1 (uS ns)", "", f"{product * 1e15:.0f}"],
        ["V_LSB at the pins (uV)", "", f"{v_lsb * gain * 1e6:.0f}"],
        ["least (T/2 - Tamp) / tau for P below 1.67e-8", "", f"{regeneration:.2f}"],
    ]
    return {"Linearity of the port": linearity, "Noise and metastability of the port": noise}


def list_table(title: str, header: list, rows: list) -> str:
    """An rst list-table."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        for number, cell in enumerate(row):
            lines.append(f"   {'*' if number == 0 else ' '} - {cell}".rstrip())
    return "\n".join(lines) + "\n"


def report() -> str:
    """The equation tables of doc/sizing.rst."""
    from blocksizer.kit import mim
    kit = mim()
    command = "python -m blocksizer.equations --report"
    tables = [(title, ["Quantity", "Study", "blocksizer"], rows) for title, rows in study_tables().items()]
    tables += [(title, ["Quantity", "Architecture", "blocksizer"], rows)
               for title, rows in port_tables(kit.mismatch, kit.density, kit.perimeter,
                                              min(density for corner, density in kit.corners)).items()]
    return "\n".join(list_table(f"{title} ({command})", header, rows) for title, header, rows in tables)


def report_command(argv, module: str, description: str, tables) -> int:
    """Command line of a module whose --report prints tables of doc/sizing.rst."""
    parser = argparse.ArgumentParser(prog=f"python -m {module}", description=description)
    parser.add_argument("--report", action="store_true", help="print the tables of doc/sizing.rst")
    arguments = parser.parse_args(argv)
    if not arguments.report:
        parser.print_help()
        return 2
    print(tables(), end="")
    return 0


def main(argv=None) -> int:
    return report_command(argv, "blocksizer.equations", "Design equations of the SAR-ramp converter.", report)


if __name__ == "__main__":
    sys.exit(main())
