# ============================================================================
# test_switches_ron.py : benches/switches_ron.sp and its post script
# ============================================================================

import csv
from pathlib import Path

import pytest

from blocksizer.bench import COMPLETE, BenchError, main, read_log
from blocksizer.bench.switch import PLATES, STATES, TABLE, UNITS, compute, compute_and_write

PROJECT = Path(__file__).resolve().parents[1]
DECK    = PROJECT / "benches" / "switches_ron.sp"
STANDIN = PROJECT / "tests" / "cases" / "switches_standin.spice"

# hand values of the stand-in: base resistance times the shape's peak,
# times units over 8 for a group's switch
HAND = {
    "vin_ron_ohm":   1000 * 2 * 4 / 8,
    "vrefp_ron_ohm": 2960 * 1.8 / 8,
    "vrefn_ron_ohm": 2160 * 1.8 / 8,
    "ramp_ron_ohm":  700 * 2,
    "top_ron_ohm":   150,
    "ref_ron_ohm":   170,
}

# records of one state, and the measured switches over all states
RECORDS  = {state.tag: len(state.points) for state in STATES}
SWITCHES = sum(len(state.points) * len(state.figures) for state in STATES)


# ------------------------------------------------------- deck on the stand-in ---

def test_deck_on_the_standin_against_hand_values(tmp_path, run_on_standin):
    figures = compute(run_on_standin(tmp_path, DECK, netlist=STANDIN))
    assert list(figures) == list(HAND)
    for name, value in HAND.items():
        assert figures[name] == pytest.approx(value, rel=1e-5), name


def test_deck_writes_the_table(tmp_path, run_on_standin, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(run_on_standin(tmp_path, DECK, netlist=STANDIN))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(compute_and_write) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vin_ron_ohm"]) == pytest.approx(1000, rel=1e-5)

    with open(tmp_path / TABLE, newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == SWITCHES == 17 * 11 + 17 * 10 + 17 * 11 + 21 + 2
    middle = [row for row in rows if row["plate"] == "BB4" and row["pin"] == "VIN" and row["pin_v"] == "0.5"]
    assert len(middle) == 1
    assert float(middle[0]["ron_ohm"]) == pytest.approx(2000, rel=1e-5)
    assert float(middle[0]["scale"]) == 0.5
    assert float(middle[0]["referred_ohm"]) == pytest.approx(1000, rel=1e-5)
    top = [row for row in rows if row["pin"] == "RAMP" and row["pin_v"] == "1"]
    assert float(top[0]["plate_v"]) == pytest.approx(0.99)
    assert float(top[0]["ron_ohm"]) == pytest.approx(700, rel=1e-5)


# A driver fault closes a second switch on a plate in one state.
@pytest.mark.parametrize("old, new", [
    ("BNBU3  BU3  VREFN  i = (1 - v(track)) * ", "BNBU3  BU3  VREFN  i = "),
    ("BRBR   BR   RAMP  i = (1 - v(track)) * v(rampon) * ", "BRBR   BR   RAMP  i = (1 - v(track)) * "),
], ids=["vrefn_while_tracking", "ramp_while_at_vrefn"])
def test_deck_on_a_driver_fault_fails(tmp_path, run_on_standin, old, new):
    text = run_on_standin(tmp_path, DECK, {old: new}, netlist=STANDIN)
    with pytest.raises(BenchError, match="another switch conducts"):
        compute(text)


def test_deck_on_a_failed_operating_point_fails(tmp_path, run_on_standin):
    """A node without a solution while VIN is at 0.50 V: that operating point
    fails, and its record holds the readings zeroed before it."""
    fault = ("BFAIL  nx   VSS   i = (v(VIN, VSS) > 0.47 && v(VIN, VSS) < 0.53) ? 1 + v(nx, VSS) * v(nx, VSS) : 0\n"
             "RFAIL  nx   VSS   1\n\n* Top-plate switches")
    text = run_on_standin(tmp_path, DECK, {"* Top-plate switches": fault}, netlist=STANDIN)
    assert "record vin" + " 0" * 28 in text.splitlines()
    with pytest.raises(BenchError, match="VIN reads 0 V, not 0.5 V"):
        compute(text)


# ----------------------------------------------------------- synthetic logs ---

VCM      = 0.41
REFERRED = 500
PLAIN    = 700


def readings(resistances=None) -> list:
    """(tag, values) of each record of ideal switches, every group's switch at
    REFERRED Ohm referred to 8 units and every other at PLAIN Ohm, unless
    resistances {(tag, plate, point): Ohm} says otherwise. Plates not
    measured stand at VREFN or VCM and carry nothing."""
    resistances = resistances or {}
    rows = []
    for state in STATES:
        for point, (pin_level, across) in enumerate(state.points):
            pin = VCM if pin_level is None else pin_level
            volts = [0.1] * 11 + [VCM, VCM]
            currents = [0.0] * len(PLATES)
            total = 0.0
            for plate in state.figures:
                default = REFERRED * 8 / UNITS[plate] if state.scaled else PLAIN
                flow = across / resistances.get((state.tag, plate, point), default)
                volts[PLATES.index(plate)] = pin + across
                currents[PLATES.index(plate)] = -flow
                total += flow
            rows.append((state.tag, [pin, total] + volts + currents))
    return rows


def render(rows) -> str:
    lines = [f"record {tag} " + " ".join(repr(value) for value in values) for tag, values in rows]
    return "\n".join(lines + [COMPLETE, ""])


def switch_log(resistances=None) -> str:
    return render(readings(resistances))


def values_of(rows, tag: str, point: int) -> list:
    return [values for name, values in rows if name == tag][point]


def test_ideal_switches():
    figures = compute(switch_log())
    assert figures == pytest.approx({name: REFERRED for name in ("vin_ron_ohm", "vrefp_ron_ohm", "vrefn_ron_ohm")}
                                    | {name: PLAIN for name in ("ramp_ron_ohm", "top_ron_ohm", "ref_ron_ohm")})


@pytest.mark.parametrize("first, second", [(1200, 1100), (1100, 1200)], ids=["larger_first", "larger_second"])
def test_worst_over_levels_either_order(first, second):
    figures = compute(switch_log({("vin", "BU2", 3): first, ("vin", "BU2", 10): second,
                                  ("ramp", "BR", 0): first, ("ramp", "BR", 20): second}))
    assert figures["vin_ron_ohm"] == pytest.approx(1200)
    assert figures["ramp_ron_ohm"] == pytest.approx(1200)


@pytest.mark.parametrize("first, second", [(950, 900), (900, 950)], ids=["larger_first", "larger_second"])
def test_worst_over_switches_either_order(first, second):
    figures = compute(switch_log({("vrefn", "BU1", 5): first, ("vrefn", "BU5", 5): second,
                                  ("vcm", "TOP", 0): first * 2, ("vcm", "REF", 0): second * 2}))
    assert figures["vrefn_ron_ohm"] == pytest.approx(950)
    assert figures["top_ron_ohm"] == pytest.approx(first * 2)
    assert figures["ref_ron_ohm"] == pytest.approx(second * 2)


def test_units_over_eight_scaling():
    """BB1's 6000 Ohm is 750 Ohm for 8 units, above BB4's 1400 Ohm (700 Ohm)."""
    figures = compute(switch_log({("vrefp", "BB1", 2): 6000, ("vrefp", "BB4", 2): 1400,
                                  ("vrefn", "BR", 7): 6400, ("vin", "BB2", 0): 2200}))
    assert figures["vrefp_ron_ohm"] == pytest.approx(750)
    assert figures["vrefn_ron_ohm"] == pytest.approx(800)
    assert figures["vin_ron_ohm"] == pytest.approx(550)


def test_ramp_and_top_switches_are_not_scaled():
    figures = compute(switch_log({("ramp", "BR", 4): 900, ("vcm", "TOP", 0): 800}))
    assert figures["ramp_ron_ohm"] == pytest.approx(900)
    assert figures["top_ron_ohm"] == pytest.approx(800)


# ------------------------------------------------------------ intended pin ---

@pytest.mark.parametrize("factor, fails", [(1.0099, False), (0.9901, False), (1.0102, True), (0.9899, True)],
                         ids=["0.99%_more", "0.99%_less", "1.02%_more", "1.01%_less"])
def test_pin_current_bound(factor, fails):
    rows = readings()
    values_of(rows, "vrefp", 6)[1] *= factor
    if fails:
        with pytest.raises(BenchError, match="another switch conducts"):
            compute(render(rows))
    else:
        compute(render(rows))


@pytest.mark.parametrize("leakage, fails", [(40e-9, False), (-40e-9, False), (60e-9, True), (-60e-9, True)],
                         ids=["40nA_more", "40nA_less", "60nA_more", "60nA_less"])
def test_pin_leakage_bound(leakage, fails):
    """The RAMP switch's 14.3 uA may miss its pin by 1 % and 50 nA of junction leakage."""
    rows = readings()
    values = values_of(rows, "ramp", 0)
    values[1] = values[1] * (1.01 if leakage > 0 else 0.99) + leakage
    if fails:
        with pytest.raises(BenchError, match="another switch conducts"):
            compute(render(rows))
    else:
        compute(render(rows))


def test_second_closed_switch_fails():
    """BU4 also reaches VREFN while tracking: its plate sends twice its VIN current."""
    rows = readings()
    values = values_of(rows, "vin", 8)
    values[15 + PLATES.index("BU4")] *= 2
    with pytest.raises(BenchError, match="another switch conducts"):
        compute(render(rows))


def test_unmeasured_plate_that_conducts_fails():
    """BR, held at VREFN while the groups go to VREFP, draws 0.2 mA from
    VREFP, 1.7% of the 12 mA of the groups."""
    rows = readings()
    values = values_of(rows, "vrefp", 0)
    values[15 + PLATES.index("BR")] = 0.2e-3
    values[1] -= 0.2e-3
    with pytest.raises(BenchError, match="another switch conducts"):
        compute(render(rows))


@pytest.mark.parametrize("tag, plate, change", [
    ("vin", "BB2", lambda current: -current),
    ("vrefp", "BU1", lambda current: -current),
    ("vin", "BU6", lambda current: 0.0),
    ("vcm", "REF", lambda current: 0.0),
], ids=["vin_wrong_sign", "vrefp_wrong_sign", "vin_zero", "ref_zero"])
def test_wrong_sign_or_zero_current_fails(tag, plate, change):
    rows = readings()
    values = values_of(rows, tag, 0)
    column = 15 + PLATES.index(plate)
    values[1] += -change(values[column]) + values[column]
    values[column] = change(values[column])
    with pytest.raises(BenchError, match="no current or one of the wrong sign"):
        compute(render(rows))


# ------------------------------------------------------------------ levels ---

@pytest.mark.parametrize("shift, fails", [(0.4e-3, False), (0.6e-3, True)], ids=["0.4_mV", "0.6_mV"])
def test_pin_level_bound(shift, fails):
    rows = readings()
    values_of(rows, "vin", 4)[0] += shift
    values_of(rows, "vin", 4)[2:15] = [volts + shift for volts in values_of(rows, "vin", 4)[2:15]]
    if fails:
        with pytest.raises(BenchError, match="not 0.3 V"):
            compute(render(rows))
    else:
        compute(render(rows))


@pytest.mark.parametrize("shift, fails", [(0.4e-3, False), (0.6e-3, True)], ids=["0.4_mV", "0.6_mV"])
def test_plate_level_bound(shift, fails):
    rows = readings()
    values_of(rows, "vrefn", 0)[2 + PLATES.index("BB1")] += shift
    if fails:
        with pytest.raises(BenchError, match="stands"):
            compute(render(rows))
    else:
        compute(render(rows))


@pytest.mark.parametrize("tag", list(RECORDS))
def test_missing_or_extra_record_fails(tag):
    rows = readings()
    index = next(number for number, (name, _) in enumerate(rows) if name == tag)
    with pytest.raises(BenchError, match=f"records {tag}, not {RECORDS[tag]}"):
        compute(render(rows[:index] + rows[index + 1:]))
    with pytest.raises(BenchError, match=f"records {tag}, not {RECORDS[tag]}"):
        compute(render(rows + [rows[index]]))


# -------------------------------------------------------------------- logs ---

def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError, match="no log"):
        read_log(tmp_path)


def test_truncated_log_fails(tmp_path):
    text = switch_log()
    (tmp_path / "run.log").write_text(text.replace(COMPLETE, ""))
    with pytest.raises(BenchError, match="did not finish"):
        read_log(tmp_path)
    cut = text.splitlines()[:60] + [COMPLETE]
    with pytest.raises(BenchError, match="not 21"):
        compute("\n".join(cut))


@pytest.mark.parametrize("change", [
    lambda text: text.replace("record vrefp 0.9 ", "record vrefp 0.9x ", 1),
    lambda text: text.replace("record vin 0.1 ", "record vin nan ", 1),
    lambda text: text.replace("record ramp 0.0 ", "record ramp 0.0 1.0 ", 1),
    lambda text: text.replace("record vcm 0.41 ", "record vcm ", 1),
], ids=["garbled_number", "nan", "extra_value", "short_record"])
def test_garbled_log_fails(change):
    text = switch_log()
    assert change(text) != text
    with pytest.raises(BenchError):
        compute(change(text))


def test_main_fails_without_its_folder(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(compute_and_write) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(switch_log())
    (tmp_path / TABLE).mkdir()
    assert main(compute_and_write) == 1
