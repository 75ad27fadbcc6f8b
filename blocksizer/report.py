# ============================================================================
# report.py : sizing tables of doc/sizing.rst
# ============================================================================

import argparse
import math
import sys

import numpy as np

from blocksizer.equations import (BOLTZMANN, Port, Study, agrees, attenuation, best_split, binary_dnl_sigma,
                                  binary_midcode_variance, cycle_ratio, latch_t1_for_sigma, lsb, mttf,
                                  quantisation_noise, ramp_cycles, ramp_gain_sigma, regeneration_constants,
                                  rounding, rss, sampling_noise, segmented_dnl_sigma, top_plate_noise,
                                  two_step_cycles, worst_of_samples_chance)
from blocksizer.kit import KitError, kit_root, mim, unit_capacitance, unit_sigma
from blocksizer.montecarlo import (BINARY, SEGMENTED, Segmentation, differential, draw_units, exceed_chance,
                                   levels, percentile_band, pooled_sigma, sar_dnl, three_sigma_dnl,
                                   units_transfer, widest_code, worst_of_samples)


COMMAND = "python -m blocksizer.report"


# --------------------------------------------------------------- equations ---

def study_tables(temperature: float = 300.0) -> dict:
    """{title: [quantity, study, blocksizer] rows} of the study's equations."""
    study = Study
    v_lsb = lsb(study.full_scale, study.bits)
    quantisation = quantisation_noise(v_lsb)
    sampling = sampling_noise(study.c_sample + study.c_dac, temperature, sides=2)
    total = rss(quantisation, sampling, study.comparator_noise)
    binary = binary_dnl_sigma(study.sar_bits, 1.0, sides=study.sides)
    stated = segmented_dnl_sigma(study.binary_bits, study.group_units, 1.0, counted="binary", sides=study.sides)
    full = segmented_dnl_sigma(study.binary_bits, study.group_units, 1.0, counted="full", sides=study.sides)
    midcode = binary_midcode_variance(study.sar_bits, 1.0, sides=study.sides)
    kelvin = study.sampling ** 2 * (study.c_sample + study.c_dac) / (2 * BOLTZMANN)
    regeneration = regeneration_constants(vdd=study.vdd, v_lsb=v_lsb, p_meta=study.p_meta)
    linearity = [
        ["binary mid-code variance (sigma_u^2 V_SARLSB^2)", f"{study.midcode_sar}",
         f"{midcode / 2 ** (2 * study.ramp_bits):.2f}"],
        ["binary mid-code variance (sigma_u^2 LSB^2)", f"{study.midcode_variance}", f"{midcode:.0f}"],
        ["binary DNL sigma (sigma_u)", f"{study.binary_sigma}", f"{binary:.2f}"],
        ["binary 3 sigma DNL at 0.5 % (LSB)", f"{study.binary_3sigma}", f"{3 * binary * study.sigma_u:.3f}"],
        ["segmented DNL sigma, 7 binary units (sigma_u)", f"{study.segmented_sigma}", f"{stated:.2f}"],
        ["segmented DNL sigma, with the unary group of 8 (sigma_u)", "", f"{full:.2f}"],
        ["segmented 3 sigma DNL at 0.5 %, 7 units (LSB)", "0.45", f"{3 * stated * study.sigma_u:.3f}"],
        ["segmented 3 sigma DNL at 0.5 %, 15 units (LSB)", f"{study.segmented_3sigma} (Monte Carlo)",
         f"{3 * full * study.sigma_u:.3f}"],
        ["15 units over 7 units, sigma", "1.4 (Monte Carlo over 30 sigma_u)", f"{full / stated:.3f}"],
    ]
    cycles = [
        ["two-step ramp cycles, a = 5, b = 6", f"{study.cycles}", f"{two_step_cycles(5, 6)}"],
        ["single ramp cycles, 11 bits", "2048", f"{ramp_cycles(11)}"],
        ["cycle ratio R, a = 5, b = 6", "", f"{cycle_ratio(5, 6):.2f}"],
        ["split with the largest R, 11 and 12 bits (a, b)", "a = b", f"{best_split(11)}, {best_split(12)}"],
    ]
    noise = [
        ["LSB, 2.2 V over 11 bits (uV)", "", f"{v_lsb * 1e6:.1f}"],
        ["quantisation noise (uV rms)", f"{study.quantisation * 1e6:.0f}", f"{quantisation * 1e6:.1f}"],
        [f"sampling noise, 2 kT over 409.6 fF at {temperature:.0f} K (uV rms)", f"{study.sampling * 1e6:.0f}",
         f"{sampling * 1e6:.1f}"],
        ["temperature that gives the study's sampling figure (K)", "", f"{kelvin:.1f}"],
        ["total with the comparator's 180 uV (uV rms)", f"{study.total_noise * 1e6:.0f}", f"{total * 1e6:.1f}"],
        ["total of the study's three figures (uV rms)", f"{study.total_noise * 1e6:.0f}",
         f"{rss(study.quantisation, study.sampling, study.comparator_noise) * 1e6:.1f}"],
        ["total (LSB rms)", "0.35", f"{total / v_lsb:.3f}"],
        ["(T/2 - Tamp) / tau for P = 1.67e-8", "", f"{regeneration:.2f}"],
        ["MTTF at 3.3 MS/s (s)", f"{study.mttf:.0f}",
         f"{mttf(sample_rate=study.sample_rate, p_meta=study.p_meta):.1f}"],
    ]
    return {"Linearity of the study's DACs": linearity, "Cycles of a two-step ramp": cycles,
            "Noise and metastability of the study's converter": noise}


def port_tables(mismatch: float, density: float, perimeter: float, least_density: float | None = None) -> dict:
    """{title: [quantity, architecture, blocksizer] rows} of the port's equations.

    least_density is the MIM density of the capacitor corner that gives the
    smallest array, for the Cp budget; the typical density stands in without it.
    """
    port = Port
    v_lsb = lsb(port.full_scale, port.bits)
    area = port.unit_width * port.unit_length
    sigma_u = unit_sigma(area, mismatch)
    unit = unit_capacitance(port.unit_width, port.unit_length, density, perimeter)
    c_dac = port.units * unit
    c_least = port.units * unit_capacitance(port.unit_width, port.unit_length, least_density or density, perimeter)
    gain = attenuation(c_dac, port.c_parasitic)
    carry = segmented_dnl_sigma(port.binary_bits, port.group_units, 1.0, sides=port.sides)
    sampling = top_plate_noise(c_dac, port.c_parasitic, port.temperature) / v_lsb
    quantisation = quantisation_noise(1.0)
    total = rss(quantisation, sampling, port.comparator_lsb, port.ramp_refs_lsb)
    pins = port.comparator_lsb * v_lsb * gain
    product = latch_t1_for_sigma(sigma=pins, gm=1.0, temperature=port.temperature)
    regeneration = regeneration_constants(vdd=port.vdd, v_lsb=v_lsb * gain, p_meta=Study.p_meta)
    chance = [worst_of_samples_chance(carry * sigma_u, transitions=port.unary_groups, samples=40, limit=0.8,
                                      systematic=error) for error in (0.0, 0.1, 0.17)]
    linearity = [
        ["LSB (uV)", "781", f"{v_lsb * 1e6:.1f}"],
        [f"unit of {port.unit_width} x {port.unit_length} um (fF)", "about 14", f"{unit * 1e15:.2f}"],
        ["array of 64 units (pF)", "0.9", f"{c_dac * 1e12:.3f}"],
        ["unit sigma, kit mismatch over sqrt(9 um^2) (%)", "", f"{sigma_u * 100:.3f}"],
        ["unary carry DNL sigma, 15 units single ended (sigma_u)", "62", f"{carry:.2f}"],
        ["unary carry DNL sigma (LSB)", "0.21", f"{carry * sigma_u:.3f}"],
        ["the same unit in a differential DAC (sigma_u)", "", f"{carry / math.sqrt(2):.2f}"],
        ["ramp gain, redundant unit against the LSB unit (LSB)", "0.07",
         f"{ramp_gain_sigma(sigma_u, ramp_bits=port.ramp_bits):.3f}"],
        ["the ramp unit's own part of it, 15 sigma_u (LSB)", "",
         f"{(2 ** port.ramp_bits - 1) * sigma_u:.3f}"],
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
        ["comparator allocation (LSB)", "0.40", f"{port.comparator_lsb:.2f}"],
        ["ramp ladder, references and VCM (LSB)", "0.05", f"{port.ramp_refs_lsb:.2f}"],
        ["total (LSB)", "0.51", f"{total:.3f}"],
        ["comparator allocation at the pins (uV rms)", "", f"{pins * 1e6:.0f}"],
        ["least gm t1 for that sigma at 125 C, gamma = 1 (uS ns)", "", f"{product * 1e15:.0f}"],
        ["V_LSB at the pins (uV)", "", f"{v_lsb * gain * 1e6:.0f}"],
        ["least (T/2 - Tamp) / tau for P below 1.67e-8", "", f"{regeneration:.2f}"],
    ]
    return {"Linearity of the port": linearity, "Noise and metastability of the port": noise}


def equations_report() -> str:
    """The equation tables of doc/sizing.rst."""
    kit = mim()
    command = f"{COMMAND} equations"
    tables = [(title, ["Quantity", "Study", "blocksizer"], rows) for title, rows in study_tables().items()]
    tables += [(title, ["Quantity", "Architecture", "blocksizer"], rows)
               for title, rows in port_tables(kit.mismatch, kit.density, kit.perimeter,
                                              min(density for corner, density in kit.corners)).items()]
    return "\n".join(list_table(f"{title} ({command})", header, rows) for title, header, rows in tables)


# ------------------------------------------------------------- Monte Carlo ---

STUDY_SEED     = 2022
PORT_SEED      = 1024
INSTANCES      = 1000
SETS           = 2000
CHUNK          = 4000
SAMPLES        = 40
PORT_AREAS     = (9.0, 16.0, 20.0)       # um^2
SYSTEMATIC     = (0.0, 0.1, 0.17)        # LSB
SINGLE_ENDED   = Segmentation()


def study_levels(segmentation: Segmentation, sides: int, sigma_u: float, seed: int) -> np.ndarray:
    """SAR levels of INSTANCES single-ended (sides 1) or differential (sides 2) DACs."""
    if sides not in (1, 2):
        raise ValueError(f"sides must be 1 (single ended) or 2 (differential), not {sides!r}")
    arrays = [levels(segmentation, draw_units(segmentation, INSTANCES, sigma_u, seed + side)) for side in range(sides)]
    return arrays[0] if sides == 1 else differential(*arrays)


def study_rows() -> list:
    """[DAC and statistic, reference, figure, tolerance, agrees] rows of the study's Monte Carlo."""
    study = Study
    rows = []
    transitions = {"binary": [BINARY.codes // 2 - 1],
                   "segmented": [8 * group - 1 for group in range(1, len(SEGMENTED.unary) + 1)]}
    formulas = {"binary": [("90 sigma_u", binary_dnl_sigma(study.sar_bits, 1.0, sides=study.sides))],
                "segmented": [("30 sigma_u, as stated", segmented_dnl_sigma(
                                  study.binary_bits, study.group_units, 1.0, counted="binary", sides=study.sides)),
                              ("43.8 sigma_u, with the unary group", segmented_dnl_sigma(
                                  study.binary_bits, study.group_units, 1.0, counted="full", sides=study.sides))]}
    for name, segmentation, stated in (("binary", BINARY, study.binary_3sigma),
                                       ("segmented", SEGMENTED, study.segmented_3sigma)):
        dnl = sar_dnl(study_levels(segmentation, study.sides, study.sigma_u, STUDY_SEED))

        # the study's figure is a Monte Carlo of as many instances, so both sampling errors count
        three = three_sigma_dnl(dnl)
        tolerance = 3.0 * math.sqrt(2.0) * three.error + rounding(stated, 3 if stated >= 1 else 2)
        rows.append([f"{name}: 3 times the largest sigma of one transition", f"{stated} (study)",
                     f"{three.value:.3f} at {three.transition} to {three.transition + 1}", f"{tolerance:.3f}",
                     _yes(agrees(three.value, stated, tolerance))])
        low, high = percentile_band(np.abs(dnl).max(axis=1), 99.73)
        middle, half = 0.5 * (low + high), 0.5 * (high - low) + rounding(stated, 3 if stated >= 1 else 2)
        rows.append([f"{name}: 99.73rd percentile of the worst abs DNL of an instance", f"{stated} (study)",
                     f"{low:.3f} to {high:.3f}", f"{half:.3f}", _yes(agrees(middle, stated, half))])

        # the formula against the transitions it describes, their variances pooled
        sigma, error = pooled_sigma(dnl, transitions[name])
        pooled, tolerance = 3.0 * sigma, 3.0 * 3.0 * error
        for formula, sigma in formulas[name]:
            value = 3.0 * sigma * study.sigma_u
            label = "the mid-code transition" if name == "binary" else "the 7 unary carries, pooled"
            rows.append([f"{name}: {label}",
                         f"{value:.3f} ({formula})", f"{pooled:.3f}", f"{tolerance:.3f}",
                         _yes(agrees(pooled, value, tolerance))])

    # the study's gap, its figure over the stated formula, against the ratio of the two formulas
    stated = 3.0 * segmented_dnl_sigma(study.binary_bits, study.group_units, study.sigma_u, counted="binary",
                                       sides=study.sides)
    full = 3.0 * segmented_dnl_sigma(study.binary_bits, study.group_units, study.sigma_u, counted="full",
                                     sides=study.sides)
    tolerance = (3.0 * three.error + rounding(study.segmented_3sigma, 2)) / stated
    gap = study.segmented_3sigma / stated
    rows.append(["segmented: the study's 0.67 over 30 sigma_u", f"{full / stated:.3f} (sqrt(15 / 7))",
                 f"{gap:.3f}", f"{tolerance:.3f}", _yes(agrees(gap, full / stated, tolerance))])
    return rows


def _yes(flag: bool) -> str:
    return "yes" if flag else "no"


def widest_rows() -> list:
    """[DAC, sigma_u, percentiles of the widest code, steps above] rows."""
    port_sigma = mim().sigma(Port.unit_width * Port.unit_length)
    rows = []
    for name, segmentation, sides, sigma_u in (
            ("study: segmented, differential", SEGMENTED, 2, Study.sigma_u),
            ("binary, differential", BINARY, 2, Study.sigma_u),
            ("segmented, single ended", SEGMENTED, 1, Study.sigma_u),
            ("binary, single ended", BINARY, 1, Study.sigma_u),
            ("port: segmented, single ended, 9 um^2", SEGMENTED, 1, port_sigma)):
        widest = widest_code(study_levels(segmentation, sides, sigma_u, STUDY_SEED))
        points = np.percentile(widest, [50, 99, 99.9])
        most = float(widest.max())
        steps = 2 ** Study.ramp_bits * (most - 1.0)
        rows.append([name, f"{sigma_u * 100:.3f}"] + [f"{point:.4f}" for point in points] +
                    [f"{most:.4f}", f"{steps:.2f} ({100 * (most - 1):.1f} %)", f"{2 - steps:.2f}"])
    return rows


def chance_rows() -> list:
    """[area, systematic, SAR steps, whole transfer, normal tail] rows of the worst of 40 samples, port."""
    kit = mim()
    rows = []
    for area in PORT_AREAS:
        sigma_u = kit.sigma(area)
        units = draw_units(SINGLE_ENDED, SETS * SAMPLES, sigma_u, PORT_SEED)
        steps = worst_of_samples(np.abs(sar_dnl(levels(SINGLE_ENDED, units))).max(axis=1), SAMPLES)

        # whole transfer in chunks, to bound the memory of the thresholds
        worst = [units_transfer(units[start:start + CHUNK]).worst_dnl for start in range(0, units.shape[0], CHUNK)]
        whole = worst_of_samples(np.concatenate(worst), SAMPLES)
        carry = segmented_dnl_sigma(Port.binary_bits, Port.group_units, sigma_u, sides=Port.sides)
        for systematic in SYSTEMATIC:
            figures = []
            for sets in (steps, whole):
                chance = exceed_chance(sets, 0.8, systematic)
                error = math.sqrt(max(chance * (1 - chance), 1.0 / SETS) / SETS)
                figures.append(f"{chance * 100:.2f} +/- {error * 100:.2f}")
            tail = worst_of_samples_chance(carry, transitions=len(SINGLE_ENDED.unary), samples=SAMPLES, limit=0.8,
                                           systematic=systematic)
            rows.append([f"{area:.0f}", f"{sigma_u * 100:.3f}", f"{systematic:.2f}"] + figures + [f"{tail * 100:.2f}"])
    return rows


def transfer_rows() -> list:
    """[quantity, value] rows of the whole transfer of the port at 9 um^2."""
    sigma_u = mim().sigma(Port.unit_width * Port.unit_length)
    units = draw_units(SINGLE_ENDED, INSTANCES, sigma_u, PORT_SEED)
    transfer = units_transfer(units)
    sar = sar_dnl(levels(SINGLE_ENDED, units))
    worst = transfer.worst_dnl
    points = np.percentile(worst, [50, 99])
    return [
        ["instances, unit sigma", f"{INSTANCES}, {sigma_u * 100:.3f} %"],
        ["worst abs DNL of an instance, mean (LSB)", f"{worst.mean():.3f}"],
        ["the same from the SAR steps alone (LSB)", f"{np.abs(sar).max(axis=1).mean():.3f}"],
        ["worst abs DNL, median and 99th percentile (LSB)", f"{points[0]:.3f}, {points[1]:.3f}"],
        ["worst abs DNL, largest of the instances (LSB)", f"{worst.max():.3f}"],
        ["instances above 0.8 LSB", f"{np.count_nonzero(worst > 0.8)}"],
        ["worst abs INL of an instance, mean and largest (LSB)",
         f"{transfer.worst_inl.mean():.3f}, {transfer.worst_inl.max():.3f}"],
        ["instances with a missing code", f"{np.count_nonzero(transfer.missing)}"],
        ["instances whose codes repeat (not monotonic)", f"{np.count_nonzero(transfer.nonmonotonic)}"],
    ]


def monte_carlo_report() -> str:
    """The Monte Carlo tables of doc/sizing.rst."""
    command = f"{COMMAND} montecarlo"
    text = list_table(f"3 sigma DNL of the study's DACs, {INSTANCES} instances, seed {STUDY_SEED} ({command})",
                      ["DAC and statistic", "Reference", "Monte Carlo", "Tolerance", "Agrees"], study_rows())
    text += "\n" + list_table(
        f"Widest SAR code over the mean step, {INSTANCES} instances, seed {STUDY_SEED} ({command})",
        ["DAC", "sigma_u (%)", "Median", "99th", "99.9th", "Widest", "Steps above at the widest",
         "Left of 2 steps"], widest_rows())
    text += "\n" + list_table(
        f"Chance that the worst of {SAMPLES} samples exceeds 0.8 LSB, {SETS} sets, seed {PORT_SEED} ({command})",
        ["Unit (um^2)", "sigma_u (%)", "Systematic (LSB)", "SAR steps (%)", "Whole transfer (%)", "Normal tail (%)"],
        chance_rows())
    text += "\n" + list_table(f"Whole 10-bit transfer of the port, 9 um^2 units, seed {PORT_SEED} ({command})",
                              ["Quantity", "Value"], transfer_rows())
    return text


# ------------------------------------------------------------------ tables ---

def list_table(title: str, header: list, rows: list) -> str:
    """An rst list-table."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        for number, cell in enumerate(row):
            lines.append(f"   {'*' if number == 0 else ' '} - {cell}".rstrip())
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------- command ---

REPORTS = {
    "equations":   ("the design equations of the SAR-ramp converter", equations_report),
    "montecarlo":  ("the mismatch Monte Carlo of the DAC and of the transfer", monte_carlo_report),
}


def main(argv=None) -> int:
    """Prints the tables of doc/sizing.rst of one report."""
    parser = argparse.ArgumentParser(prog=COMMAND, description="Prints the sizing tables of doc/sizing.rst.")
    reports = parser.add_subparsers(dest="report", metavar="report")
    for name, (text, _) in REPORTS.items():
        reports.add_parser(name, help=f"the tables of {text}")
    arguments = parser.parse_args(argv)
    if arguments.report is None:
        parser.print_help()
        return 2
    try:
        kit_root()
        text = REPORTS[arguments.report][1]()
    except (KitError, ValueError) as error:
        print(f"blocksizer: {error}", file=sys.stderr)
        return 2
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
