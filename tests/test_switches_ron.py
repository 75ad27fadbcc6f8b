# ============================================================================
# test_switches_ron.py : benches/switches_ron.sp and its post script
# ============================================================================

import csv
import re
from collections import Counter
from pathlib import Path

import pytest

from blocksizer import settling, switch_levels
from blocksizer.bench import COMPLETE, BenchError, main, read_log
from blocksizer.bench.switch import PLATES, STATES, TABLE, UNITS, compute, compute_and_write, measure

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

# coarse levels of the VIN and RAMP states, and the fine levels about the
# stand-in's peaks at 0.50 V
COARSE_VIN  = [round(0.10 + 0.05 * k, 2) for k in range(17)]
COARSE_RAMP = [round(0.05 * k, 2) for k in range(21)]
FINE        = [round(0.451 + 0.001 * k, 3) for k in range(99) if k != 49]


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
    assert len(rows) == 17 * 11 + 98 * 11 + 17 * 10 + 17 * 11 + 21 + 98 + 2
    vin = [float(row["pin_v"]) for row in rows if row["plate"] == "BB4" and row["pin"] == "VIN"]
    assert vin == pytest.approx(COARSE_VIN + FINE, abs=1e-9)
    ramp = [float(row["pin_v"]) for row in rows if row["pin"] == "RAMP"]
    assert ramp == pytest.approx(COARSE_RAMP + FINE, abs=1e-9)
    middle = [row for row in rows if row["plate"] == "BB4" and row["pin"] == "VIN" and row["pin_v"] == "0.5"]
    assert len(middle) == 1
    assert float(middle[0]["ron_ohm"]) == pytest.approx(2000, rel=1e-5)
    assert float(middle[0]["scale"]) == 0.5
    assert float(middle[0]["referred_ohm"]) == pytest.approx(1000, rel=1e-5)
    top = [row for row in rows if row["pin"] == "RAMP" and row["pin_v"] == "1"]
    assert float(top[0]["plate_v"]) == pytest.approx(0.99)
    assert float(top[0]["ron_ohm"]) == pytest.approx(700, rel=1e-5)


def test_deck_finds_a_peak_between_coarse_levels(tmp_path, run_on_standin):
    """The stand-in's VIN and RAMP shape peaks at 2 at 0.5123 V, where the
    coarse levels miss it by 0.6 % and the fine sweep by 4e-6."""
    shape = {".func middle(x) = {1 + 4 * x * (1 - x)}":
             ".func middle(x) = {2 / (1 + 40 * (x - 0.5123) * (x - 0.5123))}"}
    figures, rows = measure(run_on_standin(tmp_path, DECK, shape, netlist=STANDIN))
    for name, pin, levels in (("vin_ron_ohm", "VIN", COARSE_VIN), ("ramp_ron_ohm", "RAMP", COARSE_RAMP)):
        peak = HAND[name]
        coarse = max(row["referred_ohm"] for row in rows if row["pin"] == pin and round(row["pin_v"], 6) in levels)
        assert coarse < peak * 0.998, name
        assert peak * 0.998 <= figures[name] <= peak * (1 + 1e-5), name
        worst = max((row for row in rows if row["pin"] == pin), key=lambda row: row["referred_ohm"])
        assert worst["pin_v"] == pytest.approx(0.512), name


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
    fails, and its record holds the readings zeroed before it. The fault
    spares the fine levels next to it, each of which would take seconds to
    fail."""
    fault = ("BFAIL  nx   VSS   i = (v(VIN, VSS) > 0.4995 && v(VIN, VSS) < 0.5005) ? 1 + v(nx, VSS) * v(nx, VSS) : 0\n"
             "RFAIL  nx   VSS   1\n\n* Top-plate switches")
    text = run_on_standin(tmp_path, DECK, {"* Top-plate switches": fault}, netlist=STANDIN)
    assert "record vin" + " 0" * 28 in text.splitlines()
    with pytest.raises(BenchError, match="VIN reads 0 V, not 0.5 V"):
        compute(text)


def test_deck_on_a_failed_fine_point_fails(tmp_path, run_on_standin):
    """The same fault at VIN of 0.513 V alone, a level of the fine sweep only."""
    fault = ("BFAIL  nx   VSS   i = (v(VIN, VSS) > 0.5125 && v(VIN, VSS) < 0.5135) ? 1 + v(nx, VSS) * v(nx, VSS) : 0\n"
             "RFAIL  nx   VSS   1\n\n* Top-plate switches")
    text = run_on_standin(tmp_path, DECK, {"* Top-plate switches": fault}, netlist=STANDIN)
    assert "record vin_fine" + " 0" * 28 in text.splitlines()
    with pytest.raises(BenchError, match="record vin_fine 62: VIN reads 0 V, outside"):
        compute(text)


# ----------------------------------------------------------- synthetic logs ---

VCM      = 0.41
REFERRED = 500
PLAIN    = 700
CENTRE   = 0.5


def bump(level: float) -> float:
    """Shape of the VIN and RAMP switches of a synthetic log, 1 at CENTRE and less elsewhere."""
    return 1 - (level - CENTRE) ** 2


def default_ohm(state, plate: str, level: float) -> float:
    base = REFERRED * 8 / UNITS[plate] if state.scaled else PLAIN
    return base * bump(level) if state.tag in ("vin", "ramp") else base


def point(pin: float, across: float, ohms: dict) -> list:
    """One record's values, each measured plate across from the pin through
    its resistance in ohms, the other plates at VREFN or VCM carrying nothing."""
    volts = [0.1] * 11 + [VCM, VCM]
    currents = [0.0] * len(PLATES)
    total = 0.0
    for plate, ohm in ohms.items():
        flow = across / ohm
        volts[PLATES.index(plate)] = pin + across
        currents[PLATES.index(plate)] = -flow
        total += flow
    return [pin, total] + volts + currents


def fine_of(levels: list, coarse: list, plates) -> list:
    """Levels of the fine sweep as the deck picks them: each plate's largest
    coarse resistance (the first of equals), and 1 mV steps over the 50 mV
    on each side of it, without the coarse levels and within the range."""
    worst = set()
    for plate in plates:
        column = PLATES.index(plate)
        ohms = [(values[2 + column] - values[0]) / -values[15 + column] for values in coarse]
        worst.add(min(range(len(ohms)), key=lambda number: (-ohms[number], number)))
    found = set()
    for number in worst:
        centre = round(levels[number] * 1000)
        found |= {millivolts for millivolts in range(centre - 49, centre + 50)
                  if millivolts != centre and levels[0] * 1000 < millivolts < levels[-1] * 1000}
    return [millivolts / 1000 for millivolts in sorted(found)]


def fine_across(tag: str, level: float) -> float:
    """BR stands 10 mV below RAMP above 0.99 V, within the ramp's 1.00 V."""
    return -0.01 if tag == "ramp" and level > 0.99 + 1e-9 else 0.01


def readings(resistances=None, curves=None) -> list:
    """(tag, values) of each record of ideal switches in the deck's order.

    Every group's switch reads REFERRED Ohm referred to 8 units and every
    other PLAIN Ohm, the VIN and RAMP switches times bump(level), unless
    resistances {(tag, plate, point): Ohm} of a coarse point or curves
    {(tag, plate): function of the pin's level} say otherwise. Plates not
    measured stand at VREFN or VCM and carry nothing. The VIN and RAMP
    states are followed by their fine sweeps."""
    resistances, curves = resistances or {}, curves or {}

    def ohm(state, plate, level, number=None):
        if (state.tag, plate) in curves:
            return curves[state.tag, plate](level)
        return resistances.get((state.tag, plate, number), default_ohm(state, plate, level))

    rows = []
    for state in STATES:
        coarse = []
        for number, (pin_level, across) in enumerate(state.points):
            pin = VCM if pin_level is None else pin_level
            coarse.append(point(pin, across, {plate: ohm(state, plate, pin, number) for plate in state.figures}))
        rows += [(state.tag, values) for values in coarse]
        if state.tag in ("vin", "ramp"):
            levels = [pin_level for pin_level, _ in state.points]
            for level in fine_of(levels, coarse, state.figures):
                ohms = {plate: ohm(state, plate, level) for plate in state.figures}
                rows.append((f"{state.tag}_fine", point(level, fine_across(state.tag, level), ohms)))
    return rows


def render(rows) -> str:
    lines = [f"record {tag} " + " ".join(repr(value) for value in values) for tag, values in rows]
    return "\n".join(lines + [COMPLETE, ""])


def switch_log(resistances=None, curves=None) -> str:
    return render(readings(resistances, curves))


def values_of(rows, tag: str, point: int) -> list:
    return [values for name, values in rows if name == tag][point]


# records of each tag in the default log
RECORDS = Counter(tag for tag, _ in readings())


def peak(height: float, at: float = 0.6123, width: float = 0.03):
    """A smooth peak of height at a level between coarse levels."""
    return lambda level: height / (1 + ((level - at) / width) ** 2)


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


# ------------------------------------------------------------- fine sweep ---

def test_fine_sweep_catches_a_peak_between_coarse_levels():
    """BB4's VIN switch and the RAMP switch peak at 0.6123 V: the coarse
    levels miss the peak by more than 0.2 % and the fine sweep catches it."""
    curves = {("vin", "BB4"): peak(2400), ("ramp", "BR"): peak(1500)}
    figures, rows = measure(switch_log(curves=curves))
    for name, pin, top, coarse_levels in (("vin_ron_ohm", "VIN", 1200, COARSE_VIN),
                                          ("ramp_ron_ohm", "RAMP", 1500, COARSE_RAMP)):
        coarse = max(row["referred_ohm"] for row in rows
                     if row["pin"] == pin and round(row["pin_v"], 6) in coarse_levels)
        assert coarse < top * 0.998, name
        assert top * 0.998 <= figures[name] <= top, name
        worst = max((row for row in rows if row["pin"] == pin), key=lambda row: row["referred_ohm"])
        assert worst["pin_v"] == pytest.approx(0.612), name


@pytest.mark.parametrize("first, second", [(1200, 1100), (1100, 1200)], ids=["larger_first", "larger_second"])
def test_worst_over_fine_sweeps_either_order(first, second):
    """BU2 and BB4 peak in two windows, 0.3123 V and 0.7123 V, each one's worst between coarse levels."""
    curves = {("vin", "BU2"): peak(first, 0.3123), ("vin", "BB4"): peak(second * 2, 0.7123)}
    figures, rows = measure(switch_log(curves=curves))
    assert figures["vin_ron_ohm"] == pytest.approx(1200, rel=1e-3)
    assert figures["vin_ron_ohm"] > max(first, second) * (1 - 1e-3)
    fine = sorted({round(row["pin_v"], 6) for row in rows if row["pin"] == "VIN"} - set(COARSE_VIN))
    assert fine == [round(level / 1000, 3) for level in list(range(251, 350)) + list(range(451, 550))
                    + list(range(651, 750)) if level % 50]


@pytest.mark.parametrize("tag, number", [("vin_fine", 0), ("vin_fine", 50), ("ramp_fine", 97)])
def test_missing_fine_record_fails(tag, number):
    rows = readings()
    index = [place for place, (name, _) in enumerate(rows) if name == tag][number]
    with pytest.raises(BenchError, match=f"records {tag}, not 98"):
        compute(render(rows[:index] + rows[index + 1:]))


def moved(values: list, level: float) -> list:
    """A record's values with its pin and measured plates, those 10 mV from it, moved to level."""
    shift = level - values[0]
    return ([level, values[1]] + [volts + shift if abs(volts - values[0]) < 0.011 else volts for volts in values[2:15]]
            + values[15:])


@pytest.mark.parametrize("tag, level, about", [
    ("vin_fine", 0.70, "0.5 V"), ("vin_fine", 0.95, "0.5 V"), ("vin_fine", 0.05, "0.5 V"),
    ("ramp_fine", 0.449, "0.5 V"), ("ramp_fine", 1.03, "0.5 V"),
], ids=["vin_outside_window", "vin_above_vrefp", "vin_below_vrefn", "ramp_just_outside", "ramp_above_top"])
def test_fine_level_outside_the_window_fails(tag, level, about):
    rows = readings()
    index = [place for place, (name, _) in enumerate(rows) if name == tag][10]
    rows[index] = (tag, moved(rows[index][1], level))
    with pytest.raises(BenchError, match=rf"record {tag} 11: \w+ reads {level:g} V, outside the fine sweep "
                                         rf"about the worst coarse levels \({about}\)"):
        compute(render(rows))


def test_fine_sweep_about_another_level_fails():
    """The deck swept about 0.55 V while every VIN switch is worst at 0.50 V."""
    rows = [(tag, moved(values, values[0] + 0.05) if tag == "vin_fine" else values) for tag, values in readings()]
    with pytest.raises(BenchError, match="vin_fine 50: VIN reads 0.551 V, outside"):
        compute(render(rows))


def test_fine_record_out_of_order_fails():
    rows = readings()
    places = [place for place, (name, _) in enumerate(rows) if name == "vin_fine"]
    rows[places[3]], rows[places[4]] = rows[places[4]], rows[places[3]]
    with pytest.raises(BenchError, match="VIN reads 0.455 V, not 0.454 V"):
        compute(render(rows))


def test_fine_plate_level_bound():
    """A fine point's plate 10 mV below VIN, and the RAMP plate above the ladder's top."""
    rows = readings()
    values = values_of(rows, "vin_fine", 20)
    values[2 + PLATES.index("BU3")] -= 0.02
    with pytest.raises(BenchError, match="BU3 stands -10 mV from it, not 10 mV"):
        compute(render(rows))
    compute(switch_log({("ramp", "BR", 20): 900}))
    rows = readings({("ramp", "BR", 20): 900})
    last = values_of(rows, "ramp_fine", -1)
    assert last[0] == pytest.approx(0.999)
    last[2 + PLATES.index("BR")] += 0.02
    with pytest.raises(BenchError, match="BR stands 10 mV from it, not -10 mV"):
        compute(render(rows))


@pytest.mark.parametrize("change", [
    lambda text: text.replace("record vin_fine 0.451 ", "record vin_fine 0.451x ", 1),
    lambda text: text.replace("record ramp_fine 0.452 ", "record ramp_fine 0.452 1.0 ", 1),
    lambda text: text.replace("record vin_fine 0.46 ", "record vin_fine ", 1),
    lambda text: text.replace("record vin_fine 0.46 ", "record vin_fine inf ", 1),
    lambda text: text.replace("record vin_fine ", "record vin_finer ", 1),
    lambda text: text.replace("record ramp_fine 0.452 ", "record\nramp_fine 0.452 ", 1),
], ids=["garbled_number", "extra_value", "short_record", "inf", "unknown_tag", "no_tag"])
def test_garbled_fine_record_fails(change):
    text = switch_log()
    assert change(text) != text
    with pytest.raises(BenchError):
        compute(change(text))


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
    """The RAMP switch's 19 uA at 0 V may miss its pin by 1 % and 50 nA of junction leakage."""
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


def test_levels_from_the_references():
    assert switch_levels.VIN_LEVELS == COARSE_VIN
    assert switch_levels.RAMP_LEVELS == COARSE_RAMP
    assert settling.VIN_LEVELS is switch_levels.VIN_LEVELS
    assert settling.PLATE_LEVELS is switch_levels.PLATE_LEVELS
    assert settling.RAMP_LEVELS is switch_levels.RAMP_LEVELS
    assert [level for level, _ in STATES[0].points] == COARSE_VIN


@pytest.mark.parametrize("start, stop", [(0.1, 0.92), (0.1, 0.1), (0.9, 0.1)], ids=["part_step", "none", "down"])
def test_levels_of_no_whole_steps_fail(start, stop):
    with pytest.raises(ValueError):
        switch_levels.levels(start, stop)


def test_deck_types_no_reference_level():
    """VREFP and VREFN come from the bias file: no 0.1 or 0.9 V in the deck."""
    lines = [line for line in DECK.read_text().splitlines() if not line.lstrip().startswith("*")]
    assert not [line for line in lines if re.search(r"(?<![\d.])0?\.[19]0*(?![\d.])", line)]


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
    lines = text.splitlines()
    ramp = [number for number, line in enumerate(lines) if line.startswith("record ramp ")]
    cut = lines[:ramp[9]] + [COMPLETE]
    with pytest.raises(BenchError, match="records ramp, not 21"):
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
