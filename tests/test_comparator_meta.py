# ============================================================================
# test_comparator_meta.py : benches/comparator_meta.sp and its post script
# ============================================================================

import math
from pathlib import Path

import pytest

from blocksizer.bench import COMPLETE, PIN_LSB_V, BenchError, read_log
from blocksizer.bench.meta import compute

LATCH     = Path(__file__).resolve().parent / "cases" / "comparator_latch.spice"
OVERDRIVE = PIN_LSB_V / 4
EDGE      = 46.925e-9
LEVELS    = [1e-3 * 2 ** m for m in range(10)]


def hand_figures(tau, t_decide, supply=1.2):
    """Tamp and log10 P by the formula, for a decision at 0.25 LSB."""
    tamp = t_decide - tau * math.log(supply / OVERDRIVE)
    log10_p = math.log10(supply / PIN_LSB_V) - (15.625e-9 - tamp) / (tau * math.log(10))
    return tamp, log10_p


# ------------------------------------------------------- deck on the latch ---

# The behavioural latch starts each decision at d = v(INP, INN) - offset,
# grows it as exp(t / tau), sets its state once |d| passes 0.6 V, and the state
# moves with 0.5 ns. The outputs differ by VDD / 2 at 0.5 ns x ln 4 after that
# and the winner crosses VDD / 2 at 0.5 ns x ln 2. The growth starts within one
# time step of the CLK edge, up to 0.03 ns early, and 1% of tau moves log10 P
# by 0.33, which sets the tolerances. A factor of 2 in tau moves the decision
# time by 1.6 ns and log10 P by 16, and a swapped edge by 15.6 ns.
@pytest.mark.parametrize("offset, tau", [(0.5123e-3, 200e-12), (-1.234e-3, 200e-12), (0.5123e-3, 400e-12)],
                         ids=["positive", "negative", "slow"])
def test_deck_against_hand_values(standin, offset, tau):
    text = read_log(standin("comparator_meta", offset=offset, tau=tau))
    figures = compute(text)
    t_decide = tau * math.log(0.6 / OVERDRIVE) + 0.5e-9 * math.log(4)
    t_first = tau * math.log(0.6 / OVERDRIVE) + 0.5e-9 * math.log(2)
    tamp, log10_p = hand_figures(tau, t_decide)
    assert figures["t_decide_ns"] == pytest.approx(t_decide * 1e9, abs=0.05)
    assert figures["t_first_ns"] == pytest.approx(t_first * 1e9, abs=0.05)
    assert figures["tau_ps"] == pytest.approx(tau * 1e12, rel=0.01)
    assert figures["tamp_ns"] == pytest.approx(tamp * 1e9, abs=0.05)
    assert figures["p_meta_log10"] == pytest.approx(log10_p, abs=0.5)
    trips = [float(line.split()[3]) for line in text.splitlines() if line.startswith("record trip")]
    assert trips == [pytest.approx(offset, abs=1e-6)] * 2


def test_deck_past_the_bracket_fails(standin):
    folder = standin("comparator_meta", offset=2.1e-3)
    with pytest.raises(BenchError, match="not bracketed"):
        compute(read_log(folder))


@pytest.mark.parametrize("cells", ["missing", "garbled"])
def test_deck_on_a_missing_or_garbled_netlist_fails(standin, tmp_path, cells):
    path = tmp_path / "cells.spice"
    if cells == "garbled":
        path.write_text(LATCH.read_text().replace("CD   d     VSS   1p", "CD   d     VSS   one"))
    with pytest.raises(BenchError):
        compute(read_log(standin("comparator_meta", cells=path)))


# ----------------------------------------------------------- synthetic logs ---

def sense_lines(sense, trip=0.2e-3, tau=240e-12, t_decide=4.77e-9, t_first=4.28e-9, supply=1.2,
                resolution=1e-6, octave=None, level=None, resolved=None):
    """Records of one sense: a bisection around trip, the decision and its growth."""
    lines = [f"record step {sense} -0.002 {-supply}", f"record step {sense} 0.002 {supply}",
             f"record step {sense} {trip - resolution / 2!r} {-supply}",
             f"record step {sense} {trip + resolution / 2!r} {supply}",
             f"record trip {sense} {trip!r} {trip - resolution / 2!r} {trip + resolution / 2!r} 1"]
    level = trip + sense * OVERDRIVE if level is None else level
    resolved = EDGE + t_decide if resolved is None else resolved
    lines.append(f"record meta {sense} {level!r} {OVERDRIVE!r} {supply} {EDGE!r} {resolved!r} "
                 f"{EDGE + t_first!r}")
    for value in LEVELS:
        time = EDGE + 3e-9 + tau * math.log(value / 64e-3)
        if octave is not None and value == 256e-3:
            time = EDGE + 3e-9 + tau * math.log(2) + octave
        lines.append(f"record growth {sense} {value!r} {time!r}")
    return lines


def meta_log(plus=None, minus=None, order=(1, -1), pin_lsb=PIN_LSB_V, overdrive=OVERDRIVE):
    parts = {1: sense_lines(1, **(plus or {})), -1: sense_lines(-1, **(minus or {}))}
    lines = [f"record settings {overdrive!r} {pin_lsb!r} 0.01 0.002 1e-06"]
    for sense in order:
        lines += parts[sense]
    return "\n".join(lines + [COMPLETE, ""])


def test_figures_by_the_formula():
    figures = compute(meta_log())
    tamp, log10_p = hand_figures(240e-12, 4.77e-9)
    assert figures["tau_ps"] == pytest.approx(240)
    assert figures["t_decide_ns"] == pytest.approx(4.77)
    assert figures["tamp_ns"] == pytest.approx(tamp * 1e9)
    assert figures["p_meta_log10"] == pytest.approx(log10_p)
    assert figures["p_meta"] == pytest.approx(10 ** log10_p)


@pytest.mark.parametrize("order", [(1, -1), (-1, 1)], ids=["plus_first", "minus_first"])
@pytest.mark.parametrize("slow", [1, -1], ids=["plus_slow", "minus_slow"])
def test_worst_sense_in_both_orders(order, slow):
    slower = {"tau": 300e-12, "t_decide": 5.1e-9}
    text = meta_log(plus=slower if slow == 1 else None, minus=slower if slow == -1 else None, order=order)
    figures = compute(text)
    tamp, log10_p = hand_figures(300e-12, 5.1e-9)
    assert figures["tau_ps"] == pytest.approx(300)
    assert figures["t_decide_ns"] == pytest.approx(5.1)
    assert figures["p_meta_log10"] == pytest.approx(log10_p)


@pytest.mark.parametrize("order", [(1, -1), (-1, 1)], ids=["plus_first", "minus_first"])
def test_decision_time_is_the_later_sense(order):
    """The slower decision is printed even where the other sense has the larger P."""
    text = meta_log(plus={"t_decide": 6e-9, "tau": 150e-12}, minus={"t_decide": 5e-9, "tau": 300e-12},
                    order=order)
    figures = compute(text)
    assert figures["t_decide_ns"] == pytest.approx(6)
    assert figures["tau_ps"] == pytest.approx(300)


def test_underflowing_p_is_left_out():
    figures = compute(meta_log(plus={"tau": 10e-12}, minus={"tau": 10e-12}))
    assert "p_meta" not in figures
    assert figures["p_meta_log10"] < -323


# --------------------------------------------------------- bounds, just past ---

@pytest.mark.parametrize("octave, fails", [
    (240e-12 * math.log(2) * 1.2856, False),
    (240e-12 * math.log(2) * 1.2859, True),
    (240e-12 * math.log(2) * 0.7779, False),
    (240e-12 * math.log(2) * 0.7777, True),
], ids=["slower_inside", "slower_past", "faster_inside", "faster_past"])
def test_growth_must_be_exponential(octave, fails):
    """The octaves of 64 mV to 256 mV may differ by 25% of tau, which puts the
    second at 9/7 or 7/9 of the first."""
    text = meta_log(minus={"octave": octave})
    if fails:
        with pytest.raises(BenchError, match="not exponential"):
            compute(text)
    else:
        compute(text)


@pytest.mark.parametrize("change, message", [
    ({"pin_lsb": PIN_LSB_V * (1 + 2e-5)}, "pin LSB"),
    ({"overdrive": OVERDRIVE * (1 - 2e-5)}, "overdrive"),
], ids=["pin_lsb", "overdrive"])
def test_settings_just_past(change, message):
    with pytest.raises(BenchError, match=message):
        compute(meta_log(**change))


def test_settings_just_inside():
    compute(meta_log(pin_lsb=PIN_LSB_V * (1 + 0.5e-5)))


@pytest.mark.parametrize("shift, fails", [(0.9e-8, False), (1.1e-8, True)], ids=["inside", "past"])
def test_decision_level_must_follow_the_trip_point(shift, fails):
    text = meta_log(plus={"level": 0.2e-3 + OVERDRIVE + shift})
    if fails:
        with pytest.raises(BenchError, match="not 0.25 LSB beyond"):
            compute(text)
    else:
        compute(text)


@pytest.mark.parametrize("resolution, fails", [(1.0e-6, False), (1.002e-6, True)], ids=["inside", "past"])
def test_search_resolution(resolution, fails):
    text = meta_log(minus={"resolution": resolution})
    if fails:
        with pytest.raises(BenchError, match="search stopped"):
            compute(text)
    else:
        compute(text)


def test_undecided_step_fails():
    text = meta_log().replace("record step 1 0.002 1.2", "record step 1 0.002 0.6")
    with pytest.raises(BenchError, match="undecided"):
        compute(text)
    compute(meta_log().replace("record step 1 0.002 1.2", "record step 1 0.002 0.6001"))


def test_unbracketed_and_unordered_searches_fail():
    unbracketed = "\n".join(line for line in meta_log().splitlines()
                            if not (line.startswith("record step -1") and line.split()[-1] == "1.2"))
    with pytest.raises(BenchError, match="not bracketed"):
        compute(unbracketed)
    with pytest.raises(BenchError, match="not ordered"):
        compute(meta_log().replace("record step 1 -0.002 -1.2", "record step 1 0.001 -1.2"))


@pytest.mark.parametrize("resolved, fails", [(EDGE, True), (EDGE + 1e-12, False)], ids=["at_edge", "after"])
def test_unresolved_decision_fails(resolved, fails):
    text = meta_log(plus={"resolved": resolved, "t_first": 0.5e-12})
    if fails:
        with pytest.raises(BenchError, match="did not resolve"):
            compute(text)
    else:
        compute(text)


def test_failed_measurement_fails():
    """A crossing that ngspice could not measure keeps the deck's -1."""
    broken = [line if not line.startswith("record growth -1 0.128 ") else "record growth -1 0.128 -1"
              for line in meta_log().splitlines()]
    with pytest.raises(BenchError, match="in order"):
        compute("\n".join(broken))


# ------------------------------------------------------------------- logs ---

def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError, match="no log"):
        read_log(tmp_path)


def test_truncated_log_fails(tmp_path):
    (tmp_path / "run.log").write_text(meta_log().replace(COMPLETE, ""))
    with pytest.raises(BenchError, match="did not finish"):
        read_log(tmp_path)
    cut = meta_log().splitlines()
    with pytest.raises(BenchError):
        compute("\n".join(cut[:len(cut) // 2] + [COMPLETE]))


@pytest.mark.parametrize("old, new", [
    ("record meta 1 ", "record meta 1 x"),
    ("record growth -1 0.256 ", "record growth -1 0.256 nan "),
    ("record settings ", "record settings 1 "),
], ids=["word", "nan", "extra_value"])
def test_garbled_log_fails(old, new):
    text = meta_log()
    assert old in text
    with pytest.raises(BenchError):
        compute(text.replace(old, new, 1))
