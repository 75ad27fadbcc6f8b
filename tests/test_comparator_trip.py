# ============================================================================
# test_comparator_trip.py : benches/comparator_trip.sp and its post script
# ============================================================================

import subprocess
from pathlib import Path

import pytest

from blocksizer.bench import COMPLETE, BenchError
from blocksizer.bench.trip import compute
from framing import deck_body

PROJECT = Path(__file__).resolve().parents[1]
DECK    = PROJECT / "benches" / "comparator_trip.sp"
STANDIN = PROJECT / "tests" / "cases" / "comparator_standin.spice"


def simulate(tmp_path: Path, offset: float, cells: Path) -> subprocess.CompletedProcess:
    """The deck framed the way signoff frames a run: a title, the supply
    parameter and the cells, then the deck without its title."""
    body = deck_body(DECK)
    deck = tmp_path / "run.sp"
    deck.write_text(f"* comparator_trip on the stand-in\n.param vdd=1.2\n.param offset={offset!r}\n"
                    f".include {cells}\n{body}")
    return subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)


def run_deck(tmp_path: Path, offset: float) -> dict:
    result = simulate(tmp_path, offset, STANDIN)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return compute(result.stdout)


# ------------------------------------------------------- deck on a stand-in ---

# The stand-in has no memory, so the trip point is its offset to the search's 10 uV.
@pytest.mark.parametrize("offset", [1.234e-3, -1.234e-3, 19.9e-3, -19.9e-3],
                         ids=["positive", "negative", "inside_upper_end", "inside_lower_end"])
def test_trip_point_is_the_offset(tmp_path, offset):
    figures = run_deck(tmp_path, offset)
    assert figures["bracketed"] == 1 and figures["ordered"] == 1
    assert figures["trip_mv"] == pytest.approx(offset * 1e3, abs=0.011)
    assert figures["memory_mv"] <= 0.011


@pytest.mark.parametrize("offset", [20.1e-3, -20.1e-3], ids=["past_upper_end", "past_lower_end"])
def test_trip_point_outside_the_bracket_fails(tmp_path, offset):
    with pytest.raises(BenchError, match="not bracketed"):
        run_deck(tmp_path, offset)


def test_decision_time_against_hand_value(tmp_path):
    """The stand-in's output crosses VDD / 2 at ln 2 x 100 kOhm x 5 fF = 0.347 ns after the CLK edge."""
    figures = run_deck(tmp_path, 0.5e-3)
    assert figures["t_decide_ns"] == pytest.approx(0.347, abs=0.02)
    assert figures["charge_fc"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("cells", ["missing", "garbled"])
def test_missing_or_garbled_netlist_fails(tmp_path, cells):
    path = tmp_path / "cells.spice"
    if cells == "garbled":
        path.write_text(STANDIN.read_text().replace("RP  p    OUTP 100k", "RP  p    OUTP hundred"))
    result = simulate(tmp_path, 1e-3, path)
    with pytest.raises(BenchError):
        compute(result.stdout)


# ----------------------------------------------------------- synthetic logs ---

BRACKET    = 20e-3
RESOLUTION = 10e-6
BEYOND     = 0.1e-3
HALF       = 0.6


def search(low: float, high: float, resolution: float = RESOLUTION, bracket: float = BRACKET) -> list:
    """Steps of the deck's search on a comparator whose decisions are both low
    below low, both high above high, and alternate between."""
    def decide(level):
        if level < low:
            return -1.2, -1.2
        if level > high:
            return 1.2, 1.2
        return 1.2, -1.2

    edges = {"low": [-bracket, bracket], "high": [-bracket, bracket]}
    steps = [(bracket, *decide(bracket)), (-bracket, *decide(-bracket))]
    while max(edge[1] - edge[0] for edge in edges.values()) > resolution and len(steps) < 100:
        name = max(edges, key=lambda key: edges[key][1] - edges[key][0])
        level = sum(edges[name]) / 2
        second, third = decide(level)
        all_low, all_high = max(second, third) < 0, min(second, third) > 0
        if all_low:
            edges["low"][0] = max(edges["low"][0], level)
        else:
            edges["low"][1] = min(edges["low"][1], level)
        if all_high:
            edges["high"][1] = min(edges["high"][1], level)
        else:
            edges["high"][0] = max(edges["high"][0], level)
        steps.append((level, second, third))
    return steps, (sum(edges["low"]) + sum(edges["high"])) / 4


def trip_log(low=-0.2e-3, high=0.2e-3, times=(4.7e-9, 4.9e-9), charges=(-620e-15, -630e-15),
             levels=None, resolution=RESOLUTION, half=HALF, bracket=BRACKET) -> str:
    """The records of a search that stops at resolution, against the deck's
    RESOLUTION in the settings."""
    steps, trip = search(low, high, resolution, bracket)
    lines = [f"record settings {bracket!r} {RESOLUTION!r} {BEYOND!r} 27 1e-06"]
    lines += [f"record step {level!r} {second!r} {third!r} {half!r}" for level, second, third in steps]
    for index, sign in enumerate((1, -1)):
        level = trip + sign * BEYOND if levels is None else levels[index]
        lines.append(f"record decide {sign} {level!r} 4.69e-08 {4.69e-08 + times[index]!r} {charges[index]!r}")
    return "\n".join(lines + [COMPLETE, ""])


def test_figures_of_a_synthetic_search():
    figures = compute(trip_log())
    assert figures["trip_mv"] == pytest.approx(0.0, abs=0.011)
    assert figures["memory_mv"] == pytest.approx(0.2, abs=0.011)
    assert figures["charge_fc"] == pytest.approx(625.0)
    # 16.875 uA rounds half up to 16.88 uA
    assert figures["current_ua"] == pytest.approx(16.88)


def test_edges_off_centre():
    figures = compute(trip_log(low=0.3e-3, high=0.5e-3))
    assert figures["trip_mv"] == pytest.approx(0.4, abs=0.011)
    assert figures["memory_mv"] == pytest.approx(0.1, abs=0.011)


@pytest.mark.parametrize("times", [(4.7e-9, 4.9e-9), (4.9e-9, 4.7e-9)], ids=["slower_second", "slower_first"])
def test_decision_time_is_the_slower_either_order(times):
    assert compute(trip_log(times=times))["t_decide_ns"] == pytest.approx(4.9)


def test_figures_are_rounded_half_up():
    """trip_mv to 1 uV, t_decide_ns to 1 ps, charge_fc and current_ua to 0.01."""
    figures = compute(trip_log(times=(4.7e-9, 4.90049e-9), charges=(-620.004e-15, -630.004e-15)))
    assert figures["t_decide_ns"] == pytest.approx(4.9)
    assert figures["charge_fc"] == pytest.approx(625.0)


# A bracket of +/-1024 resolutions, a little more or less, leaves each edge's
# interval 11 halvings on just past or just inside the resolution.
def test_search_stopped_just_past_its_resolution_fails():
    with pytest.raises(BenchError, match="stopped at"):
        compute(trip_log(bracket=1024 * RESOLUTION * 1.002, resolution=RESOLUTION * 1.01))


def test_search_stopped_just_inside_its_resolution_accepted():
    assert "trip_mv" in compute(trip_log(bracket=1024 * RESOLUTION * 0.999))


def test_decision_just_off_its_level_fails():
    steps, trip = search(-0.2e-3, 0.2e-3)
    with pytest.raises(BenchError, match="ran at"):
        compute(trip_log(levels=(trip + BEYOND + 1.1e-6, trip - BEYOND)))


def test_decision_within_the_printed_digits_of_its_level_accepted():
    steps, trip = search(-0.2e-3, 0.2e-3)
    assert "t_decide_ns" in compute(trip_log(levels=(trip + BEYOND + 0.9e-6, trip - BEYOND)))


def test_undecided_step_fails():
    with pytest.raises(BenchError, match="undecided"):
        compute(trip_log(half=1.3))


@pytest.mark.parametrize("change", [
    lambda text: text.replace(COMPLETE, ""),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("record decide -1")),
    lambda text: text.replace("record settings ", "record settings 1 ", 1),
    lambda text: text.replace("record step ", "record step x", 1),
    lambda text: text.replace("-6.2e-13", "6.2e-13"),
], ids=["truncated", "missing_decision", "wrong_width", "garbled_number", "charge_into_vdd"])
def test_garbled_log_fails(tmp_path, change):
    from blocksizer.bench import read_log
    (tmp_path / "run.log").write_text(change(trip_log()))
    with pytest.raises(BenchError):
        compute(read_log(tmp_path))
