# ============================================================================
# test_comparator_noise.py : post script and twins of the noise bench
# ============================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

from blocksizer.bench import COMPLETE, BenchError, PIN_LSB_V, main, read_log
from blocksizer.bench.noise import (BOLTZMANN, HALF_CLOCK_S, HIGHEST_BY_T1, HOLD_MATCH,
                                    LOWEST_BY_T1, compute, integrate_and_dump)
from blocksizer.design import load
from framing import deck_body

PROJECT = Path(__file__).resolve().parents[1]
CASE    = PROJECT / "tests" / "cases" / "comparator_noise_tt_records.txt"
DECKS   = [PROJECT / "benches" / "comparator_noise.sp", PROJECT / "benches" / "comparator_trnoise.sp"]


def white(t1: float, density: float = 1e-16, lowest: float = 1e3, highest: float = 1e10):
    frequencies = np.geomspace(lowest, highest, 351)
    return frequencies, np.full_like(frequencies, density)


def replace_record(text: str, tag: str, values) -> str:
    line = f"record {tag} " + " ".join(f"{value:.9g}" for value in values)
    text, count = re.subn(rf"^record {tag} .*$", line, text, count=1, flags=re.MULTILINE)
    assert count == 1
    return text


def values(text: str, tag: str) -> list:
    line = re.search(rf"^record {tag} (.*)$", text, re.MULTILINE).group(1)
    return [float(word) for word in line.split()]


# ------------------------------------------------------------- integration ---

@pytest.mark.parametrize("t1", [0.5e-9, 1.2e-9, 3e-9])
def test_white_density_gives_s_over_2_t1(t1):
    frequencies, densities = white(t1)
    assert integrate_and_dump(frequencies, densities, t1) == pytest.approx(1e-16 / (2 * t1), rel=1e-3)


def test_band_limited_density_against_the_sine_integral():
    """White up to 1 / t1 and nothing above gives Si(2 pi) / pi = 0.9028 of S / (2 t1)."""
    t1          = 1e-9
    frequencies = np.geomspace(1e3, 1e11, 801)
    densities   = np.where(frequencies < 1 / t1, 1e-16, 1e-40)
    expected    = 1e-16 * 0.9028 / (2 * t1)
    assert integrate_and_dump(frequencies, densities, t1) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("case, message", [
    ("t1_past_half_clock", "half clock"),
    ("starts_too_high",    "starts at"),
    ("ends_too_low",       "ends at"),
    ("negative_density",   "not positive"),
    ("unordered",          "increasing"),
])
def test_integration_bounds_fail(case, message):
    t1 = 1e-9
    frequencies, densities = white(t1)
    if case == "t1_past_half_clock":
        t1 = HALF_CLOCK_S * 1.0001
        frequencies, densities = white(t1, lowest=1e3, highest=1e10)
    if case == "starts_too_high":
        frequencies, densities = white(t1, lowest=LOWEST_BY_T1 / t1 * 1.0001)
    if case == "ends_too_low":
        frequencies, densities = white(t1, highest=HIGHEST_BY_T1 / t1 * 0.9999)
    if case == "negative_density":
        densities[100] = -1e-16
    if case == "unordered":
        frequencies[[100, 101]] = frequencies[[101, 100]]
    with pytest.raises(BenchError, match=message):
        integrate_and_dump(frequencies, densities, t1)


def test_integration_bounds_just_inside_pass():
    t1 = 1e-9
    frequencies, densities = white(t1, lowest=LOWEST_BY_T1 / t1 * 0.9999, highest=HIGHEST_BY_T1 / t1 * 1.0001)
    assert integrate_and_dump(frequencies, densities, t1) > 0
    t1 = HALF_CLOCK_S * 0.9999
    frequencies, densities = white(t1)
    assert integrate_and_dump(frequencies, densities, t1) == pytest.approx(1e-16 / (2 * t1), rel=1e-3)


# ----------------------------------------------------------------- figures ---

def test_figures_of_the_tt_run_against_hand_values():
    """The tt run's sigma is the white floor S / (2 t1) plus flicker, and the hand sigma is sid / (gm^2 t1)."""
    text    = CASE.read_text()
    figures = compute(text)
    t1      = values(text, "t1")[0]
    gm, sid = values(text, "pair")[:2]
    floor   = [row for row in re.findall(r"^record density (\S+) (\S+)$", text, re.MULTILINE)
               if float(row[0]) == pytest.approx(1e8, rel=0.02)]
    white_sigma = math.sqrt(float(floor[0][1]) / (2 * t1))

    assert figures["t1_ns"] == pytest.approx(1.1954, abs=1e-4)
    assert figures["sigma_uv"] == pytest.approx(white_sigma * 1e6, rel=0.05)
    assert figures["sigma_lsb"] == pytest.approx(figures["sigma_uv"] * 1e-6 / PIN_LSB_V)
    assert figures["sigma_hand_uv"] == pytest.approx(math.sqrt(sid / (gm ** 2 * t1)) * 1e6)
    assert figures["pair_gamma"] == pytest.approx(sid / (4 * BOLTZMANN * 300.15 * gm))
    assert figures["tail_ua"] == pytest.approx(96.77, abs=0.01)
    assert figures["noise_ratio"] == pytest.approx(figures["sigma_uv"] / figures["sigma_device_uv"])
    assert 1.0 < figures["noise_ratio"] < 1.05


def test_a_factor_of_2_in_the_density_moves_sigma_by_root_2():
    text    = CASE.read_text()
    doubled = re.sub(r"^record density (\S+) (\S+)$",
                     lambda match: f"record density {match.group(1)} {2 * float(match.group(2)):.9g}",
                     text, flags=re.MULTILINE)
    assert compute(doubled)["sigma_uv"] == pytest.approx(compute(text)["sigma_uv"] * math.sqrt(2), rel=1e-6)
    assert compute(doubled)["noise_ratio"] > 1.25


@pytest.mark.parametrize("node", [0, 1], ids=["p1", "p2"])
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_hold_current_just_past_the_match_fails(node, sign):
    text    = CASE.read_text()
    slopes  = values(text, "slope")
    caps    = values(text, "cap")
    hold    = values(text, "hold")
    charge  = -caps[node] * slopes[node]

    hold[node] = charge * (1 + sign * HOLD_MATCH * 1.001)
    with pytest.raises(BenchError, match="does not match"):
        compute(replace_record(text, "hold", hold))

    hold[node] = charge * (1 + sign * HOLD_MATCH * 0.999)
    assert compute(replace_record(text, "hold", hold))[f"hold_p{node + 1}_ua"] == pytest.approx(hold[node] * 1e6)


@pytest.mark.parametrize("twin", ["pair", "latch_n", "latch_p", "reset_p"])
def test_twin_without_sid_fails(twin):
    text   = CASE.read_text()
    record = values(text, twin)
    record[1] = 0.0
    with pytest.raises(BenchError, match="not positive"):
        compute(replace_record(text, twin, record))


def test_pair_without_gm_fails_and_an_off_device_has_no_gamma():
    text   = CASE.read_text()
    record = values(text, "pair")
    record[0] = 0.0
    with pytest.raises(BenchError, match="not positive"):
        compute(replace_record(text, "pair", record))
    record = values(text, "latch_p")
    record[0] = -1e-13
    figures = compute(replace_record(text, "latch_p", record))
    assert "latch_p_gamma" not in figures and "latch_n_gamma" in figures


# -------------------------------------------------------------------- logs ---

@pytest.mark.parametrize("case", ["missing", "truncated", "garbled", "short_density", "no_density"])
def test_bad_logs_fail(tmp_path, case):
    text = CASE.read_text()
    if case == "truncated":
        text = text.split("record density 1E+08")[0]
    if case == "garbled":
        text = text.replace("record t1 1.1954E-09", "record t1 1.1954E-O9")
    if case == "short_density":
        text = text.replace("record density 1E+06 ", "record density ")
    if case == "no_density":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("record density")) + "\n"
    if case != "missing":
        (tmp_path / "run.log").write_text(text)
    with pytest.raises(BenchError):
        compute(read_log(tmp_path))


def test_main_fails_on_a_truncated_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(CASE.read_text().replace(COMPLETE, ""))
    assert main(compute) == 1
    assert "sigma_uv" not in capsys.readouterr().out


# ------------------------------------------------------- deck on a stand-in ---

def test_noise_deck_on_the_standin_against_hand_values(tmp_path, run_on_standin):
    """t1 is Vth C / I plus an eighth of the 100 ps clock edge, which the current
    follows while the edge is above VDD / 2. The tail carries both sides, and the
    stand-in's 10 kOhm gives sigma^2 = 4 k T R / (2 t1)."""
    figures = compute(run_on_standin(tmp_path, DECKS[0]))
    current = figures["hold_p1_ua"] * 1e-6
    t1_hand = figures["vth_mv"] * 1e-3 * figures["cap_p1_ff"] * 1e-15 / current + 100e-12 / 8
    sigma   = math.sqrt(4 * BOLTZMANN * 300.15 * 10e3 / (2 * figures["t1_ns"] * 1e-9))

    assert figures["cap_p1_ff"] == pytest.approx(100.0, rel=1e-3)
    assert current == pytest.approx(50.1e-6, rel=2e-3)
    assert figures["t1_ns"] * 1e-9 == pytest.approx(t1_hand, rel=0.01)
    assert figures["tail_ua"] == pytest.approx(2 * figures["hold_p1_ua"], rel=1e-3)
    assert figures["sigma_uv"] * 1e-6 == pytest.approx(sigma, rel=0.01)


def test_noise_deck_on_a_standin_with_half_the_current(tmp_path, run_on_standin):
    """Half the current doubles t1, less the edge term, and lowers sigma by root 2."""
    figures = compute(run_on_standin(tmp_path, DECKS[0], {"standin_current = 50u": "standin_current = 25u"}))
    t1_hand = figures["vth_mv"] * 1e-3 * figures["cap_p1_ff"] * 1e-15 / (figures["hold_p1_ua"] * 1e-6) + 100e-12 / 8
    sigma   = math.sqrt(4 * BOLTZMANN * 300.15 * 10e3 / (2 * figures["t1_ns"] * 1e-9))
    assert figures["hold_p1_ua"] == pytest.approx(25.1, rel=2e-3)
    assert figures["t1_ns"] * 1e-9 == pytest.approx(t1_hand, rel=0.01)
    assert figures["sigma_uv"] * 1e-6 == pytest.approx(sigma, rel=0.01)


def test_noise_deck_on_a_missing_netlist_fails(tmp_path):
    import subprocess
    body = deck_body(DECKS[0])
    (tmp_path / "run.sp").write_text("* no cells\n.param vdd=1.2\n.include missing.spice\n" + body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    with pytest.raises(BenchError):
        compute(result.stdout)
