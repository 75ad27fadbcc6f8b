# ============================================================================
# test_comparator_current.py : benches/comparator_current.sp and its post script
# ============================================================================

from pathlib import Path

import pytest

from blocksizer.bench import COMPLETE, BenchError, read_log
from blocksizer.bench.current import compute

LATCH = Path(__file__).resolve().parent / "cases" / "comparator_latch.spice"


# ------------------------------------------------------- deck on the latch ---

# The behavioural latch draws eval_current from VDD while CLK is high
# (15.625 ns), and a toggle charges one 50 fF state node to 1.2 V from VDD.
@pytest.mark.parametrize("offset, current", [(0.5123e-3, 32e-6), (-0.5123e-3, 20e-6)],
                         ids=["positive_offset", "negative_offset"])
def test_deck_against_hand_values(standin, offset, current):
    figures = compute(read_log(standin("comparator_current", offset=offset, eval_current=current)))
    hold = current * 15.625e-9
    toggle = hold + 50e-15 * 1.2
    assert figures["toggle_share"] == 0.5
    assert figures["charge_hold_fc"] == pytest.approx(hold * 1e15, rel=0.002)
    assert figures["charge_toggle_fc"] == pytest.approx(toggle * 1e15, rel=0.002)
    assert figures["charge_fc"] == pytest.approx((hold + toggle) / 2 * 1e15, rel=0.002)
    assert figures["current_ua"] == pytest.approx((hold + toggle) / 2 * 27 / 1e-6 * 1e6, rel=0.002)


def test_deck_input_beyond_the_offset_fails(standin):
    """An offset beyond the pattern's 1.406 mV leaves every decision of one sense."""
    with pytest.raises(BenchError, match="reads"):
        compute(read_log(standin("comparator_current", offset=1.5e-3)))


@pytest.mark.parametrize("cells", ["missing", "garbled"])
def test_deck_on_a_missing_or_garbled_netlist_fails(standin, tmp_path, cells):
    path = tmp_path / "cells.spice"
    if cells == "garbled":
        path.write_text(LATCH.read_text().replace("CQN  qn    VSS   50f", "CQN  qn    VSS   fifty"))
    with pytest.raises(BenchError):
        compute(read_log(standin("comparator_current", cells=path)))


# ----------------------------------------------------------- synthetic logs ---

def current_log(signs, hold=540e-15, toggle=590e-15, first=900e-15, per_conversion=27, conversion_time=1e-6,
                half=0.6, count=None):
    """One record a decision, the first drawing first, the others by whether they toggle."""
    lines = [f"record settings {count or len(signs)} {per_conversion} {conversion_time!r}"]
    for number, sign in enumerate(signs, start=1):
        if number == 1:
            charge = first
        else:
            charge = toggle if sign != signs[number - 2] else hold
        lines.append(f"record decision {number} {sign * 1.40625e-3!r} {-charge!r} {sign * 1.2!r} {half}")
    return "\n".join(lines + [COMPLETE, ""])


PATTERN = [-1] + [1, 1, -1, -1] * 4


def test_figures_of_the_pattern():
    figures = compute(current_log(PATTERN))
    assert figures["toggle_share"] == 0.5
    assert figures["charge_fc"] == pytest.approx(565)
    assert figures["charge_toggle_fc"] == pytest.approx(590)
    assert figures["charge_hold_fc"] == pytest.approx(540)
    assert figures["current_ua"] == pytest.approx(565e-15 * 27 / 1e-6 * 1e6)


def test_first_decision_is_discarded():
    assert compute(current_log(PATTERN, first=5e-12)) == compute(current_log(PATTERN, first=1e-15))


def toggling(toggles, count):
    """Signs of a first decision and count more, of which the first toggles toggle."""
    signs = [1]
    for number in range(count):
        signs.append(-signs[-1] if number < toggles else signs[-1])
    return signs


@pytest.mark.parametrize("signs, fails", [
    (toggling(40, 100), False),
    (toggling(39, 100), True),
    (toggling(60, 100), False),
    (toggling(61, 100), True),
], ids=["share_0.40", "share_0.39", "share_0.60", "share_0.61"])
def test_toggle_share_bounds(signs, fails):
    text = current_log(signs)
    if fails:
        with pytest.raises(BenchError, match="toggle on"):
            compute(text)
    else:
        share = compute(text)["toggle_share"]
        assert 0.4 <= share <= 0.6


@pytest.mark.parametrize("old, new, message", [
    ("record decision 5 -0.00140625 -5.4e-13 -1.2 0.6", "record decision 5 -0.00140625 -5.4e-13 1.2 0.6", "reads"),
    ("record decision 5 -0.00140625 -5.4e-13 -1.2 0.6", "record decision 5 -0.00140625 -5.4e-13 -0.6 0.6", "reads"),
    ("record decision 5 -0.00140625 -5.4e-13 -1.2 0.6", "record decision 5 0 -5.4e-13 -1.2 0.6", "reads"),
    ("record decision 5 -0.00140625 -5.4e-13 -1.2 0.6", "record decision 5 -0.00140625 0.0 -1.2 0.6", "no charge"),
], ids=["wrong_sense", "at_half", "no_input", "no_charge"])
def test_bad_decisions_fail(old, new, message):
    text = current_log(PATTERN)
    assert old in text
    with pytest.raises(BenchError, match=message):
        compute(text.replace(old, new))


def test_decision_just_past_half_passes():
    text = current_log(PATTERN).replace("record decision 5 -0.00140625 -5.4e-13 -1.2 0.6",
                                        "record decision 5 -0.00140625 -5.4e-13 -0.6001 0.6")
    compute(text)


def test_decision_numbers_must_run_through():
    lines = [line for line in current_log(PATTERN).splitlines() if not line.startswith("record decision 9 ")]
    with pytest.raises(BenchError, match="not 1 to 17"):
        compute("\n".join(lines))
    with pytest.raises(BenchError, match="at least 3"):
        compute(current_log([1, -1]))


@pytest.mark.parametrize("per_conversion, conversion_time", [(0, 1e-6), (27, 0.0)])
def test_conversion_must_exist(per_conversion, conversion_time):
    with pytest.raises(BenchError, match="no conversion"):
        compute(current_log(PATTERN, per_conversion=per_conversion, conversion_time=conversion_time))


# ------------------------------------------------------------------- logs ---

def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError, match="no log"):
        read_log(tmp_path)


def test_truncated_log_fails(tmp_path):
    (tmp_path / "run.log").write_text(current_log(PATTERN).replace(COMPLETE, ""))
    with pytest.raises(BenchError, match="did not finish"):
        read_log(tmp_path)
    cut = current_log(PATTERN).splitlines()
    with pytest.raises(BenchError, match="not 1 to 17"):
        compute("\n".join(cut[:10] + [COMPLETE]))


@pytest.mark.parametrize("old, new", [
    ("record decision 3 ", "record decision 3 x"),
    ("record settings 17", "record settings nan"),
    ("record decision 4 ", "record decision 4 1 "),
], ids=["word", "nan", "extra_value"])
def test_garbled_log_fails(old, new):
    text = current_log(PATTERN)
    assert old in text
    with pytest.raises(BenchError):
        compute(text.replace(old, new, 1))
