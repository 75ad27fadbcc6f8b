# ============================================================================
# test_comparator_trnoise.py : post script of the trnoise bench
# ============================================================================

import math
from pathlib import Path

import pytest

from blocksizer.bench import COMPLETE, BenchError, main, read_log
from blocksizer.bench.trnoise import INPUT_MATCH_V, MIN_DECISIONS, RMS_MATCH, compute

# Bias of the tt run: t1, the pair's gm and the three sids
T1        = 1.1953e-9
PAIR_GM   = 4.35098e-4
SIDS      = [5.94286e-24, 2.10136e-28, 1.0186e-29]
HOLD_TIME = 50e-12
VCM       = 0.45
SUPPLY    = 1.2
PROJECT   = Path(__file__).resolve().parents[1]
SIGMA     = math.sqrt(sum(SIDS) / (PAIR_GM ** 2 * T1))


def log(ones: int = 168, counted: int = 200, first: float = -SUPPLY, trip: float = 0.18e-3,
        bracketed: int = 1, sigma: float = SIGMA, level: float = None, applied: float = None,
        rms: list = None, decided: float = SUPPLY, numbers: list = None) -> str:
    """A bench log of counted decisions after a first one, the ones first."""
    level   = trip + sigma if level is None else level
    applied = VCM + level if applied is None else applied
    rms     = [math.sqrt(sid / (2 * HOLD_TIME)) for sid in SIDS] if rms is None else rms
    outputs = [first] + [decided] * ones + [-decided] * (counted - ones)
    numbers = list(range(1, len(outputs) + 1)) if numbers is None else numbers
    lines = [
        f"record t1 {T1!r} 0.361 {SUPPLY!r}",
        f"record twins {PAIR_GM!r} " + " ".join(repr(sid) for sid in SIDS),
        f"record sources {HOLD_TIME!r} " + " ".join(repr(current) for current in rms),
        f"record trip {trip!r} {trip - 2e-6!r} {trip + 2e-6!r} {bracketed}",
        f"record input {VCM!r} {level!r} {sigma!r}",
        f"record counted_input {applied!r}",
    ]
    lines += [f"record decision {number} {value!r}" for number, value in zip(numbers, outputs)]
    return "\n".join(lines + [COMPLETE, ""])


# ----------------------------------------------------------------- figures ---

def test_share_of_ones_leaves_the_first_decision_out():
    figures = compute(log(ones=168, first=SUPPLY))
    assert figures["p_one"] == pytest.approx(168 / 200)
    assert figures["n_decisions"] == 200
    assert figures["sigma_device_uv"] == pytest.approx(SIGMA * 1e6)
    assert compute(log(ones=168, first=-SUPPLY))["p_one"] == pytest.approx(168 / 200)


def test_hand_sigma_of_the_tt_bias():
    """sqrt(sum sid / (gm^2 t1)) with the tt twins is 162.1 uV, the noise bench's sigma_device_uv."""
    assert compute(log())["sigma_device_uv"] == pytest.approx(162.05, abs=0.05)


@pytest.mark.parametrize("ones, expected", [(0, 0.0), (200, 1.0), (138, 0.69)])
def test_share_at_its_ends_and_at_half_the_input(ones, expected):
    assert compute(log(ones=ones))["p_one"] == pytest.approx(expected)


# ------------------------------------------------------------------ bounds ---

def test_one_decision_too_few_fails():
    with pytest.raises(BenchError, match="fewer than"):
        compute(log(ones=150, counted=MIN_DECISIONS - 1))
    assert compute(log(ones=150, counted=MIN_DECISIONS))["n_decisions"] == MIN_DECISIONS


@pytest.mark.parametrize("sign", [1, -1], ids=["high", "low"])
def test_an_output_short_of_half_the_supply_is_undecided(sign):
    with pytest.raises(BenchError, match="not at either rail"):
        compute(log(decided=sign * SUPPLY / 2 * 0.999))
    assert compute(log(decided=sign * SUPPLY / 2 * 1.001))["n_decisions"] == 200


def test_an_unbracketed_trip_point_fails():
    with pytest.raises(BenchError, match="not bracketed"):
        compute(log(bracketed=0))


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_input_just_off_trip_plus_sigma_fails(sign):
    with pytest.raises(BenchError, match="counted input"):
        compute(log(level=0.18e-3 + SIGMA + sign * INPUT_MATCH_V * 1.01))
    with pytest.raises(BenchError, match="counted input"):
        compute(log(applied=VCM + 0.18e-3 + SIGMA + sign * INPUT_MATCH_V * 1.01))
    assert compute(log(applied=VCM + 0.18e-3 + SIGMA + sign * INPUT_MATCH_V * 0.99))["p_one"] == 0.84


@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_sigma_just_off_the_twins_fails(sign):
    sigma = SIGMA * (1 + sign * RMS_MATCH * 1.01)
    with pytest.raises(BenchError, match="not the twins"):
        compute(log(sigma=sigma))
    assert compute(log(sigma=SIGMA * (1 + sign * RMS_MATCH * 0.99)))["n_decisions"] == 200


@pytest.mark.parametrize("source", [0, 1, 2], ids=["pair", "latch", "reset"])
def test_a_source_off_its_twin_fails(source):
    rms = [math.sqrt(sid / (2 * HOLD_TIME)) for sid in SIDS]
    rms[source] *= math.sqrt(2)
    with pytest.raises(BenchError, match="is not its twin"):
        compute(log(rms=rms))


def test_decisions_out_of_order_fail():
    numbers = list(range(1, 202))
    numbers[5], numbers[6] = numbers[6], numbers[5]
    with pytest.raises(BenchError, match="in order"):
        compute(log(numbers=numbers))


# -------------------------------------------------------------------- logs ---

@pytest.mark.parametrize("case", ["missing", "truncated", "garbled", "no_trip"])
def test_bad_logs_fail(tmp_path, case):
    text = log()
    if case == "truncated":
        text = text.split("record decision 150")[0]
    if case == "garbled":
        text = text.replace("record decision 7 1.2", "record decision 7 1.2.0")
    if case == "no_trip":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("record trip")) + "\n"
    if case != "missing":
        (tmp_path / "run.log").write_text(text)
    with pytest.raises(BenchError):
        compute(read_log(tmp_path))


def test_main_fails_on_a_truncated_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(log().replace(COMPLETE, ""))
    assert main(compute) == 1
    assert "p_one" not in capsys.readouterr().out


# ------------------------------------------------------- deck on a stand-in ---

def standin_figures(tmp_path, monkeypatch, run_on_standin, offset: str) -> dict:
    """The deck with 21 decisions on a stand-in whose gain dwarfs the noise, so
    that every counted decision is a one, and with its trip point at offset."""
    import blocksizer.bench.trnoise as trnoise

    deck = tmp_path / "comparator_trnoise.sp"
    text = (PROJECT / "benches" / "comparator_trnoise.sp").read_text()
    assert "let decisions   = 201" in text
    deck.write_text(text.replace("let decisions   = 201", "let decisions   = 21"))
    monkeypatch.setattr(trnoise, "MIN_DECISIONS", 20)
    output = run_on_standin(tmp_path, deck, {"standin_gm      = 250u": "standin_gm      = 250m",
                                             "standin_offset  = 0": f"standin_offset  = {offset}"})
    return compute(output)


@pytest.mark.parametrize("offset", ["0.3m", "-0.3m", "0.99m", "-0.99m"])
def test_search_finds_the_standin_offset_and_counts_each_decision(tmp_path, monkeypatch, run_on_standin, offset):
    figures = standin_figures(tmp_path, monkeypatch, run_on_standin, offset)
    assert figures["trip_mv"] == pytest.approx(float(offset[:-1]), abs=0.005)
    assert figures["n_decisions"] == 20 and figures["p_one"] == 1.0


@pytest.mark.parametrize("offset", ["1.01m", "-1.01m"])
def test_offset_past_the_bracket_counts_nothing(tmp_path, monkeypatch, run_on_standin, offset):
    with pytest.raises(BenchError, match="not bracketed"):
        standin_figures(tmp_path, monkeypatch, run_on_standin, offset)
