# ============================================================================
# test_comparator_kickback.py : benches/comparator_kickback.sp and its post script
# ============================================================================

from pathlib import Path

import pytest

from blocksizer.bench import COMPLETE, PIN_LSB_V, BenchError, read_log
from blocksizer.bench.kickback import compute

LATCH = Path(__file__).resolve().parent / "cases" / "comparator_latch.spice"
INPUT = 2 * PIN_LSB_V


# ------------------------------------------------------- deck on the latch ---

# The behavioural latch drives 0.5 nA into INP with the sign of its decision
# while CLK is high (15.625 ns), couples INP through 10 fF to a copy of CLK and
# through 2 aF to its state node, which swings 1.2 V when the outputs toggle.
# The plate holds 0.9 pF plus both couplings.
PLATE     = 0.9e-12 + 10e-15 + 2e-18
KICK      = 0.5e-9 * 15.625e-9 / PLATE
TOGGLE    = 2e-18 * 1.2 / PLATE
EXCURSION = 10e-15 * 1.2 / PLATE


@pytest.mark.parametrize("offset", [0.5123e-3, -12.345e-3], ids=["small", "negative"])
def test_deck_against_hand_values(standin, offset):
    figures = compute(read_log(standin("comparator_kickback", offset=offset)))
    assert figures["plate_trip_mv"] == pytest.approx(offset * 1e3, abs=0.01)
    assert figures["kickback_uv"] == pytest.approx((KICK + TOGGLE) * 1e6, rel=0.01)
    assert figures["kickback_sum_uv"] == pytest.approx((20 * KICK + TOGGLE) * 1e6, rel=0.01)
    assert figures["kickback_lsb"] == pytest.approx((KICK + TOGGLE) / PIN_LSB_V, rel=0.01)
    assert figures["excursion_mv"] == pytest.approx((EXCURSION + KICK + TOGGLE) * 1e3, rel=0.01)


def test_deck_kicks_of_one_run(standin):
    """The first floating decision toggles and carries the state node's step."""
    text = read_log(standin("comparator_kickback"))
    for sense in (1, -1):
        rows = [line.split() for line in text.splitlines() if line.startswith(f"record kick {sense} ")]
        kicks = [float(row[5]) - float(row[4]) for row in rows]
        assert kicks[0] == pytest.approx(sense * (KICK + TOGGLE), rel=0.01)
        assert kicks[1:] == [pytest.approx(sense * KICK, rel=0.01)] * 19


def test_deck_past_the_bracket_fails(standin):
    with pytest.raises(BenchError, match="not bracketed"):
        compute(read_log(standin("comparator_kickback", offset=40.1e-3)))


@pytest.mark.parametrize("cells", ["missing", "garbled"])
def test_deck_on_a_missing_or_garbled_netlist_fails(standin, tmp_path, cells):
    path = tmp_path / "cells.spice"
    if cells == "garbled":
        path.write_text(LATCH.read_text().replace("CQP  qp    VSS   50f", "CQP  qp    VSS   fifty"))
    with pytest.raises(BenchError):
        compute(read_log(standin("comparator_kickback", cells=path)))


# ----------------------------------------------------------- synthetic logs ---

def run_lines(sense, trip=12e-3, kicks=None, level=None, first=1e-4, decision=1.2, extremes=(1e-3, -29e-3)):
    """Records of one floating run: 20 decisions whose kicks default to 1 uV."""
    kicks = kicks or [1e-6] * 20
    level = trip + sense * INPUT if level is None else level
    lines = [f"record run {sense} {level!r}"]
    plate = first
    for number, kick in enumerate(kicks, start=2):
        after = plate + kick
        lines.append(f"record kick {sense} {number} {plate!r} {after!r} {plate + extremes[0]!r} "
                     f"{plate + extremes[1]!r} {sense * decision!r}")
        plate = after
    return lines


def kick_log(plus=None, minus=None, order=(1, -1), pin_lsb=PIN_LSB_V, count=20, trip=12e-3,
             resolution=20e-6, supply=1.2):
    parts = {1: run_lines(1, trip=trip, **(plus or {})), -1: run_lines(-1, trip=trip, **(minus or {}))}
    lines = [f"record settings {INPUT!r} {pin_lsb!r} 0.01 0.04 {resolution!r} {count}",
             f"record step -0.04 {-supply}", f"record step 0.04 {supply}",
             f"record step {trip - 10e-6!r} {-supply}", f"record step {trip + 10e-6!r} {supply}",
             f"record supply {supply}", f"record trip {trip!r} {trip - 10e-6!r} {trip + 10e-6!r} 1"]
    for sense in order:
        lines += parts[sense]
    return "\n".join(lines + [COMPLETE, ""])


def test_figures_of_a_plain_log():
    figures = compute(kick_log())
    assert figures["plate_trip_mv"] == pytest.approx(12)
    assert figures["kickback_uv"] == pytest.approx(1)
    assert figures["kickback_lsb"] == pytest.approx(1e-6 / PIN_LSB_V)
    assert figures["kickback_sum_uv"] == pytest.approx(20)
    assert figures["kickback_sum_lsb"] == pytest.approx(20e-6 / PIN_LSB_V)
    assert figures["excursion_mv"] == pytest.approx(29)


@pytest.mark.parametrize("order", [(1, -1), (-1, 1)], ids=["plus_first", "minus_first"])
@pytest.mark.parametrize("worse, sign", [(1, 1), (1, -1), (-1, 1), (-1, -1)],
                         ids=["plus_up", "plus_down", "minus_up", "minus_down"])
def test_worst_kick_of_either_sense_in_both_orders(order, worse, sign):
    """A kick of 3 uV of either sign, in either run, is the worst whichever run comes first."""
    kicks = [1e-6] * 20
    kicks[7] = sign * 3e-6
    text = kick_log(plus={"kicks": kicks} if worse == 1 else None,
                    minus={"kicks": kicks} if worse == -1 else None, order=order)
    figures = compute(text)
    assert figures["kickback_uv"] == pytest.approx(3)
    assert figures["kickback_sum_uv"] == pytest.approx(max(20, 19 + sign * 3))


@pytest.mark.parametrize("order", [(1, -1), (-1, 1)], ids=["plus_first", "minus_first"])
@pytest.mark.parametrize("worse", [1, -1], ids=["plus_larger", "minus_larger"])
def test_worst_sum_of_either_sense_in_both_orders(order, worse):
    """Kicks of -2 uV in one run add to 40 uV, against 20 uV in the other."""
    text = kick_log(plus={"kicks": [-2e-6] * 20} if worse == 1 else None,
                    minus={"kicks": [-2e-6] * 20} if worse == -1 else None, order=order)
    figures = compute(text)
    assert figures["kickback_sum_uv"] == pytest.approx(40)
    assert figures["kickback_uv"] == pytest.approx(2)


@pytest.mark.parametrize("order", [(1, -1), (-1, 1)], ids=["plus_first", "minus_first"])
def test_largest_excursion_in_both_orders(order):
    text = kick_log(minus={"extremes": (31e-3, -2e-3)}, order=order)
    assert compute(text)["excursion_mv"] == pytest.approx(31)


# --------------------------------------------------------- bounds, just past ---

@pytest.mark.parametrize("decision, fails", [(0.6, True), (0.6001, False), (-1.2, True)],
                         ids=["at_half", "past_half", "wrong_sense"])
def test_decisions_must_be_of_their_sense(decision, fails):
    text = kick_log(minus={"decision": decision})
    if fails:
        with pytest.raises(BenchError, match="not of its sense"):
            compute(text)
    else:
        compute(text)


@pytest.mark.parametrize("shift, fails", [(0.9e-7, False), (1.1e-7, True)], ids=["inside", "past"])
def test_plate_level_must_follow_the_trip_point(shift, fails):
    text = kick_log(plus={"level": 12e-3 + INPUT + shift})
    if fails:
        with pytest.raises(BenchError, match="not 2 LSB beyond"):
            compute(text)
    else:
        compute(text)


@pytest.mark.parametrize("resolution, fails", [(20e-6, False), (19.97e-6, True)], ids=["inside", "past"])
def test_search_resolution(resolution, fails):
    text = kick_log(resolution=resolution)
    if fails:
        with pytest.raises(BenchError, match="search stopped"):
            compute(text)
    else:
        compute(text)


@pytest.mark.parametrize("pin_lsb, fails", [(PIN_LSB_V * (1 + 0.5e-5), False), (PIN_LSB_V * (1 + 2e-5), True)],
                         ids=["inside", "past"])
def test_pin_lsb(pin_lsb, fails):
    if fails:
        with pytest.raises(BenchError, match="pin LSB"):
            compute(kick_log(pin_lsb=pin_lsb))
    else:
        compute(kick_log(pin_lsb=pin_lsb))


def test_missing_decision_fails():
    lines = [line for line in kick_log().splitlines() if not line.startswith("record kick -1 11 ")]
    with pytest.raises(BenchError, match="not 2 to 21"):
        compute("\n".join(lines))


def test_count_of_decisions_fails():
    with pytest.raises(BenchError, match="not 2 to 22"):
        compute(kick_log(count=21))
    with pytest.raises(BenchError, match="no floating decision"):
        compute(kick_log(count=0))


@pytest.mark.parametrize("gap, fails", [(0.9e-9, False), (1.1e-9, True)], ids=["inside", "past"])
def test_samples_must_join(gap, fails):
    """The plate after one decision is the plate before the next."""
    lines = kick_log().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("record kick 1 5 "))
    words = lines[index].split()
    words[4] = repr(float(words[4]) + gap)
    lines[index] = " ".join(words)
    if fails:
        with pytest.raises(BenchError, match="differs"):
            compute("\n".join(lines))
    else:
        compute("\n".join(lines))


@pytest.mark.parametrize("extreme, fails", [(-0.9e-9, False), (-1.1e-9, True)], ids=["inside", "past"])
def test_plate_must_end_inside_its_extremes(extreme, fails):
    """A top below the plate's last value is a garbled reading."""
    text = kick_log(plus={"kicks": [0.0] * 20, "extremes": (extreme, -29e-3)})
    if fails:
        with pytest.raises(BenchError, match="outside its own extremes"):
            compute(text)
    else:
        compute(text)


def test_unbracketed_search_fails():
    text = kick_log().replace("record step 0.04 1.2", "record step 0.04 -1.2")
    text = "\n".join(line for line in text.splitlines() if not line.startswith(f"record step {12e-3 + 10e-6!r}"))
    with pytest.raises(BenchError, match="not bracketed"):
        compute(text)


def test_supply_must_be_positive():
    with pytest.raises(BenchError, match="supply"):
        compute(kick_log().replace("record supply 1.2", "record supply 0"))


# ------------------------------------------------------------------- logs ---

def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError, match="no log"):
        read_log(tmp_path)


def test_truncated_log_fails(tmp_path):
    (tmp_path / "run.log").write_text(kick_log().replace(COMPLETE, ""))
    with pytest.raises(BenchError, match="did not finish"):
        read_log(tmp_path)
    cut = kick_log().splitlines()
    with pytest.raises(BenchError):
        compute("\n".join(cut[:30] + [COMPLETE]))


@pytest.mark.parametrize("old, new", [
    ("record kick 1 3 ", "record kick 1 3 x"),
    ("record supply 1.2", "record supply nan"),
    ("record run -1 ", "record run -1 1 "),
], ids=["word", "nan", "extra_value"])
def test_garbled_log_fails(old, new):
    text = kick_log()
    assert old in text
    with pytest.raises(BenchError):
        compute(text.replace(old, new, 1))
