# ============================================================================
# test_comparator_trip.py : trip-point search of benches/comparator_trip.sp
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest
from framing import deck_body

PROJECT = Path(__file__).resolve().parents[1]
DECK    = PROJECT / "benches" / "comparator_trip.sp"
STANDIN = PROJECT / "tests" / "cases" / "comparator_standin.spice"
FIGURE  = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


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
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


# The stand-in has no memory, so the trip point is its offset to the search's 10 uV.
@pytest.mark.parametrize("offset", [1.234e-3, -1.234e-3, 19.9e-3, -19.9e-3],
                         ids=["positive", "negative", "inside_upper_end", "inside_lower_end"])
def test_trip_point_is_the_offset(tmp_path, offset):
    figures = run_deck(tmp_path, offset)
    assert figures["bracketed"] == 1 and figures["ordered"] == 1
    assert figures["trip_mv"] == pytest.approx(offset * 1e3, abs=0.011)
    assert figures["memory_mv"] <= 0.011


@pytest.mark.parametrize("offset", [20.1e-3, -20.1e-3], ids=["past_upper_end", "past_lower_end"])
def test_trip_point_outside_the_bracket_prints_no_figure(tmp_path, offset):
    figures = run_deck(tmp_path, offset)
    assert figures["bracketed"] == 0
    assert "trip_mv" not in figures and "current_ua" not in figures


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
    assert result.returncode != 0
    assert not re.search(r"^trip_mv = ", result.stdout, re.MULTILINE)
