# ============================================================================
# test_comparator_offset.py : offset search of benches/comparator_offset.sp
# ============================================================================

import math
import re
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

from blocksizer import strongarm
from blocksizer.bench import COMPLETE, PIN_LSB_V, BenchError, main, read_log
from blocksizer.bench.offset import (BRACKET_V, RESOLUTION_V, ROW, SAMPLE_ROW, compute, summary)
from blocksizer.kit import model_folder
from blocksizer.netlist import bias
from framing import deck_body

PROJECT  = Path(__file__).resolve().parents[1]
DECK     = PROJECT / "benches" / "comparator_offset.sp"
STANDIN  = PROJECT / "tests" / "cases" / "comparator_latched_standin.spice"
SEARCHES = 6
CORNERS  = ("tt", "ss_hot", "ff_cold")


# ------------------------------------------------------------------- model ---

def search(offset: float, searches: int = SEARCHES) -> list:
    """(index, x, high) of the register driving a comparator that is high where x > offset."""
    inputs = [0.0, BRACKET_V, -BRACKET_V, 0.0]
    rows = []
    for index in range(1, searches + 4):
        x = inputs[index - 1]
        high = x > offset
        rows.append((index, x, high))
        if index >= 4:
            inputs.append(x + (-1 if high else 1) * BRACKET_V / 2 ** (index - 3))
    return rows


def log(rows, edges=None) -> str:
    """A bench log of decisions (index, x, high), with x at each CLK rise from edges or x."""
    edges = edges or {}
    lines = ["Circuit: comparator_offset"]
    for index, x, high in rows:
        lines.append(f"record edge {index} {edges.get(index, x):.6g}")
        lines.append(f"record decision {index} {x:.6g} {int(high)}")
    return "\n".join(lines + [COMPLETE, ""])


def hand_rows(pairs) -> list:
    """Decisions 2 and 3 at the bracket ends, then (x, high) in the order given."""
    rows = [(1, 0.0, False), (2, BRACKET_V, True), (3, -BRACKET_V, False)]
    return rows + [(index, x, high) for index, (x, high) in enumerate(pairs, 4)]


def midpoint(rows) -> float:
    low  = max(x for index, x, high in rows if index >= 2 and not high)
    high = min(x for index, x, high in rows if index >= 2 and high)
    return (low + high) / 2


# --------------------------------------------------------------------- post ---

@pytest.mark.parametrize("offset", [1.234e-3, -1.234e-3, 0.1e-3, -9.87e-3],
                         ids=["positive", "negative", "small", "large_negative"])
def test_trip_point_is_the_middle_of_the_last_interval(offset):
    rows = search(offset)
    figures = compute(log(rows))
    assert figures["offset_mv"] == pytest.approx(midpoint(rows) * 1e3, abs=1e-5)
    assert abs(figures["offset_mv"] - offset * 1e3) <= RESOLUTION_V / 2 * 1e3
    assert figures["offset_lsb"] == pytest.approx(figures["offset_mv"] / (PIN_LSB_V * 1e3))
    assert figures["decisions"] == SEARCHES + 2


def test_six_bisections_reach_the_resolution():
    """Two ends 50 LSB apart halved six times leave 0.78 LSB, within 0.8 LSB."""
    assert 2 * BRACKET_V / 2 ** SEARCHES <= RESOLUTION_V < 2 * BRACKET_V / 2 ** (SEARCHES - 1)
    assert BRACKET_V == pytest.approx(17.578125e-3)
    assert RESOLUTION_V == pytest.approx(0.5625e-3)


@pytest.mark.parametrize("offset", [BRACKET_V - 10e-6, -BRACKET_V + 10e-6], ids=["upper", "lower"])
def test_just_inside_the_bracket_ends(offset):
    figures = compute(log(search(offset)))
    assert abs(figures["offset_mv"] - offset * 1e3) <= RESOLUTION_V / 2 * 1e3


@pytest.mark.parametrize("offset, end", [(BRACKET_V + 10e-6, 2), (-BRACKET_V - 10e-6, 3)],
                         ids=["past_upper", "past_lower"])
def test_just_past_the_bracket_ends_is_unbracketed(offset, end):
    with pytest.raises(BenchError, match=f"not bracketed: decision {end}"):
        compute(log(search(offset)))


def test_final_interval_wider_than_the_resolution_fails():
    with pytest.raises(BenchError, match="wider than 0.8 LSB"):
        compute(log(search(1.234e-3, searches=SEARCHES - 1)))


@pytest.mark.parametrize("width, passes", [(0.5600e-3, True), (0.5700e-3, False)],
                         ids=["just_inside", "just_past"])
def test_final_interval_at_the_resolution(width, passes):
    rows = hand_rows([(0.2e-3, True), (0.2e-3 - width, False)])
    if passes:
        assert compute(log(rows))["offset_mv"] == pytest.approx((0.2e-3 - width / 2) * 1e3, abs=1e-6)
    else:
        with pytest.raises(BenchError, match="wider than 0.8 LSB"):
            compute(log(rows))


@pytest.mark.parametrize("pairs", [
    [(1.0e-3, True), (0.6e-3, True), (0.1e-3, False), (0.3e-3, False)],
    [(0.6e-3, True), (1.0e-3, True), (0.3e-3, False), (0.1e-3, False)],
], ids=["greater_first", "lesser_first"])
def test_least_high_and_greatest_low_in_either_order(pairs):
    assert compute(log(hand_rows(pairs)))["offset_mv"] == pytest.approx(0.45, abs=1e-6)


def test_records_in_reverse_order():
    rows = search(2.5e-3)
    text = log(rows).split("\n")
    records = [line for line in text if line.startswith("record")]
    reverse = "\n".join([text[0], *reversed(records), COMPLETE, ""])
    assert compute(reverse) == compute(log(rows))


def test_disagreeing_decisions_fail():
    rows = hand_rows([(0.3e-3, True), (0.5e-3, False)])
    with pytest.raises(BenchError, match="disagree"):
        compute(log(rows))


def test_input_moving_during_evaluation_fails():
    rows = search(1.234e-3)
    with pytest.raises(BenchError, match="INP moved during decision 5"):
        compute(log(rows, edges={5: rows[4][1] + 5e-6}))


def test_bracket_end_away_from_25_lsb_fails():
    rows = search(1.234e-3)
    rows[1] = (2, BRACKET_V * 0.9, True)
    with pytest.raises(BenchError, match="not at the bracket end"):
        compute(log(rows))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(COMPLETE, ""), "did not finish"),
    (lambda text: text.split("record decision 6")[0], "did not finish"),
    (lambda text: text.replace("record decision 5 ", "record decision 5 x"), "not a number"),
    (lambda text: re.sub(r"record decision 4 (\S+) 0", r"record decision 4 \1 0.5", text), "neither 0 nor 1"),
    (lambda text: re.sub(r"record decision 7 (\S+) (\S+)", r"record decision 7 \1", text), "not 3"),
    (lambda text: re.sub(r"record (edge|decision) 6 .*\n", "", text), "not 1 to"),
    (lambda text: re.sub(r"record edge 6 .*\n", "", text), "edge records"),
    (lambda text: re.sub(r"record (edge|decision) [4-9] .*\n", "", text.replace("record decision 3", "record skip 3")), "fewer than"),
], ids=["no_completion", "cut_short", "garbled_number", "garbled_decision", "short_record",
        "missing_decision", "missing_edge", "too_few"])
def test_bad_logs_fail(tmp_path, change, message):
    (tmp_path / "run.log").write_text(change(log(search(1.234e-3))))
    with pytest.raises(BenchError, match=message):
        compute(read_log(tmp_path))


def test_main_fails_without_a_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(compute) == 1
    (tmp_path / "run.log").write_text(log(search(1.234e-3)))
    assert main(compute) == 0


# ---------------------------------------------------------------- the deck ---

def simulate(tmp_path: Path, offset: float, cells: Path = STANDIN, extra: str = "") -> subprocess.CompletedProcess:
    """The deck framed the way signoff frames a run: a title, the supply
    parameter and the cells, then the deck without its title."""
    body = deck_body(DECK)
    if extra:
        body = body.replace('echo "bench complete"', extra + '\necho "bench complete"')
    deck = tmp_path / "run.sp"
    deck.write_text(f"* comparator_offset on the stand-in\n.param vdd=1.2\n.param offset={offset!r}\n"
                    f".include {cells}\n{body}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    (tmp_path / "run.log").write_text(result.stdout + result.stderr)
    return result


# The stand-in has no memory, so the register must visit the inputs of the
# ideal search exactly, and the trip point is the middle of its last interval.
@pytest.mark.parametrize("offset", [1.234e-3, -1.234e-3, 17.5e-3, -17.5e-3],
                         ids=["positive", "negative", "inside_upper_end", "inside_lower_end"])
def test_deck_finds_the_standin_offset(tmp_path, offset):
    result = simulate(tmp_path, offset)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    text = result.stdout
    found = [tuple(map(float, line.split()[2:])) for line in text.splitlines() if line.startswith("record decision")]
    for (index, x, high), (wanted_index, wanted_x, wanted_high) in zip(found, search(offset), strict=True):
        assert (index, high) == (wanted_index, wanted_high)
        assert x == pytest.approx(wanted_x, abs=1e-7)
    figures = compute(text)
    assert figures["offset_mv"] == pytest.approx(midpoint(search(offset)) * 1e3, abs=1e-4)
    assert abs(figures["offset_mv"] - offset * 1e3) <= RESOLUTION_V / 2 * 1e3


@pytest.mark.parametrize("offset, end", [(17.65e-3, 2), (-17.65e-3, 3)], ids=["past_upper_end", "past_lower_end"])
def test_deck_outside_the_bracket_gives_no_figure(tmp_path, offset, end):
    result = simulate(tmp_path, offset)
    assert result.returncode == 0
    with pytest.raises(BenchError, match=f"not bracketed: decision {end}"):
        compute(result.stdout)


def test_register_moves_only_in_the_reset_phase(tmp_path):
    """INP holds within 1 uV from 4 ns before each CLK rise until the CLK fall."""
    result = simulate(tmp_path, 1.234e-3, extra="wrdata waves.txt input v(clk)")
    assert result.returncode == 0
    table = [list(map(float, line.split())) for line in (tmp_path / "waves.txt").read_text().splitlines()]
    times  = [row[0] for row in table]
    inputs = [row[1] for row in table]
    clocks = [row[3] for row in table]
    period = 31.25e-9
    checked = 0
    for k in range(1, SEARCHES + 4):
        rise = (k - 0.5) * period
        held = [x for t, x in zip(times, inputs) if rise - 4e-9 <= t <= k * period]
        assert max(held) - min(held) <= 1e-6, f"INP moved by {max(held) - min(held):.3g} V before decision {k}"
        high = [c for t, c in zip(times, clocks) if rise + 0.2e-9 <= t <= k * period - 0.2e-9]
        assert min(high) > 1.1
        checked += len(held)
    assert checked > 50


@pytest.mark.parametrize("cells", ["missing", "garbled"])
def test_missing_or_garbled_netlist_fails(tmp_path, cells):
    path = tmp_path / "cells.spice"
    if cells == "garbled":
        path.write_text(STANDIN.read_text().replace("RP  p    OUTP 100k", "RP  p    OUTP hundred"))
    result = simulate(tmp_path, 1e-3, cells=path)
    with pytest.raises(BenchError):
        compute(result.stdout + result.stderr)


def test_deck_settings_agree_with_the_post():
    text = DECK.read_text()
    assert re.search(r"^\.param bracket\s*=\s*\{25 \* pin_lsb\}$", text, re.MULTILINE)
    assert re.search(r"^\.include build/spice/adc_bias\.param$", text, re.MULTILINE)
    assert not re.search(r"^\.param pin_lsb", text, re.MULTILINE)
    written = re.search(r"^\.param pin_lsb\s*=\s*(\S+)$", bias(0.4), re.MULTILINE)
    assert float(written.group(1)) == pytest.approx(PIN_LSB_V, rel=1e-6)
    assert re.search(rf"^\.param searches\s*=\s*{SEARCHES}$", text, re.MULTILINE)
    assert re.search(r"^\.param max_step\s*=\s*200p$", text, re.MULTILINE)
    assert re.search(r"^\.option reltol = 1e-4$", text, re.MULTILINE)


# ----------------------------------------------------------------- summary ---

def values_file(path: Path, corners=CORNERS, count: int = 40, reverse: bool = False, sigma=True) -> Path:
    """A values.csv as signoff writes it: the sigma row, then one line a sample."""
    lines = ["row,where,value,unit,netlist"]
    for corner in corners:
        numbers = [0.1 * k - 2.0 for k in range(count)]
        if sigma:
            lines.append(f'{ROW},"{corner}, sigma of {count} samples",{statistics.stdev(numbers)!r},mV,layout')
        order = list(enumerate(numbers, 1))
        for sample, value in reversed(order) if reverse else order:
            lines.append(f"{SAMPLE_ROW},{corner} sample {sample},{value!r},mV,layout")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("reverse", [False, True], ids=["ascending", "descending"])
def test_summary_sigma_and_mean(tmp_path, reverse):
    """Forty values 0.1 apart from -2.0: mean -0.05, sigma 0.1 sqrt(40 x 41 / 12)."""
    lines = summary(values_file(tmp_path / "values.csv", reverse=reverse))
    assert [line[0] for line in lines] == list(CORNERS)
    for _, count, sigma, mean in lines:
        assert count == 40
        assert mean == pytest.approx(-0.05)
        assert sigma == pytest.approx(0.1 * math.sqrt(40 * 41 / 12))


def test_summary_without_the_sigma_row(tmp_path):
    assert len(summary(values_file(tmp_path / "values.csv", sigma=False))) == 3


def test_summary_missing_corner_fails(tmp_path):
    with pytest.raises(BenchError, match="no sample at corner ff_cold"):
        summary(values_file(tmp_path / "values.csv", corners=("tt", "ss_hot")))


@pytest.mark.parametrize("count, passes", [(40, True), (39, False)], ids=["forty", "thirty_nine"])
def test_summary_sample_count(tmp_path, count, passes):
    path = values_file(tmp_path / "values.csv", count=count)
    if passes:
        assert all(line[1] == 40 for line in summary(path))
    else:
        with pytest.raises(BenchError, match="39 samples at corner tt, fewer than 40"):
            summary(path)


def test_summary_sigma_row_of_other_samples_fails(tmp_path):
    path = values_file(tmp_path / "values.csv")
    text = path.read_text()
    assert f"{SAMPLE_ROW},ss_hot sample 7,-1.4," in text
    path.write_text(text.replace(f"{SAMPLE_ROW},ss_hot sample 7,-1.4,", f"{SAMPLE_ROW},ss_hot sample 7,5.0,"))
    with pytest.raises(BenchError, match="sigma .* at ss_hot"):
        summary(path)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("tt sample 3,", "tt sample 3,x"), "not a number"),
    (lambda text: text.replace("tt sample 3,", "tt sample 2,"), "twice"),
    (lambda text: text.replace("tt sample 3,", "tt extra 3,"), "not 'CORNER sample N'"),
    (lambda text: text.replace("row,where,value", "name,place,number"), "header"),
], ids=["garbled_value", "repeated_sample", "garbled_where", "garbled_header"])
def test_summary_bad_file_fails(tmp_path, change, message):
    path = values_file(tmp_path / "values.csv")
    path.write_text(change(path.read_text()))
    with pytest.raises(BenchError, match=message):
        summary(path)


def test_summary_command(tmp_path):
    command = [sys.executable, "-m", "blocksizer.bench.offset", "--summary"]
    done = subprocess.run(command + [str(values_file(tmp_path / "values.csv"))], cwd=PROJECT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert re.search(r"^tt\s+40\s+1\.1690\s+-0\.0500\s", done.stdout, re.MULTILINE)
    done = subprocess.run(command + [str(tmp_path / "none.csv")], cwd=PROJECT, capture_output=True, text=True)
    assert done.returncode == 1 and "no values file" in done.stderr


# ------------------------------------------------------------ hand sigma ---

NMOS_MISMATCH = re.compile(r"^\.param\s+sg13g2_lv_nmos_delvto_mm\s*=\s*([0-9.eE+-]+)\s*$", re.MULTILINE)
NMOS_SUBCKT   = re.compile(r"^\.subckt\s+sg13_lv_nmos\s.*?^\.ends", re.MULTILINE | re.DOTALL)
DELVTO        = re.compile(r"delvto\s*=\s*'([^']*)'")
AREA_SCALED   = "agauss(0, sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))"


def test_hand_offset_sigma_from_the_kit():
    """The kit's sg13_lv_nmos threshold sigma is 3.9 mV / sqrt(W L / um2) a device,
    so the input pair gives 1.78 mV and the latch nmos 4.11 mV / A1 at the pins,
    with A1 = (gm/Id) Vth = 9.60 x 0.343 V at tt: 2.17 mV, as the datasheet's
    hand calculation gives."""
    folder = model_folder()
    found = NMOS_MISMATCH.findall((folder / "sg13g2_moslv_mismatch.lib").read_text())
    assert len(found) == 1
    coefficient = float(found[0]) * 1e3
    assert coefficient == pytest.approx(3.9)

    body = NMOS_SUBCKT.findall((folder / "sg13g2_moslv_mod_mismatch.lib").read_text())
    assert len(body) == 1
    scaling = DELVTO.findall(body[0])
    assert scaling and all(expression.strip() == AREA_SCALED for expression in scaling)

    assert strongarm.NMOS_AVT * 1e3 == pytest.approx(coefficient)

    # the hand-set sizes of the datasheet's hand calculation, before the optimiser
    pair  = coefficient * math.sqrt(2 / (8.0 * 1.2))
    latch = coefficient * math.sqrt(2 / (3.0 * 0.6))
    gain  = 9.60 * 0.343
    sigma = math.hypot(pair, latch / gain)
    assert (pair, latch, latch / gain) == pytest.approx((1.78, 4.11, 1.25), abs=0.006)
    assert sigma == pytest.approx(2.17, abs=0.005)
    assert sigma / (PIN_LSB_V * 1e3) == pytest.approx(3.09, abs=0.01)
