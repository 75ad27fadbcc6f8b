# ============================================================================
# test_cdac_weights.py : benches/cdac_weights.sp and its post script
# ============================================================================

from pathlib import Path

import pytest

from blocksizer.bench import COMPLETE, BenchError, read_log
from blocksizer.bench.cdac import GROUPS, PORTS, compute

CASES   = Path(__file__).resolve().parent / "cases"
STANDIN = CASES / "cdac_standin.spice"

# unit capacitance in F and units of each group, in the deck's order
UNIT  = 30e-15
SIZES = {"BU1": 8, "BU2": 8, "BU3": 8, "BU4": 8, "BU5": 8, "BU6": 8, "BU7": 8, "BB4": 4, "BB2": 2, "BB1": 1, "BR": 1}


# ------------------------------------------------------------ deck on ideal C ---

def test_deck_on_the_standin_against_hand_values(standin):
    """Ideal capacitors of tests/cases/cdac_standin.spice, figures worked by hand."""
    figures = compute(read_log(standin("cdac_weights", cells=STANDIN)))
    array = 7 * 240 + 120 + 60 + 30 + 30.3
    top, ref = array + 50 + 10, 2000 + 10 + 0.3
    assert figures["array_ff"] == pytest.approx(array, rel=1e-5)
    assert figures["unit_ff"] == pytest.approx(array / 64, rel=1e-5)
    assert figures["cp_ff"] == pytest.approx(60, rel=1e-4)
    assert figures["coupling_ff"] == pytest.approx(10, rel=1e-5)
    assert figures["attenuation"] == pytest.approx(array / top, rel=1e-5)
    assert figures["plate_ratio"] == pytest.approx((ref - 10) / (top - 10), rel=1e-5)
    assert figures["ref_bottom_ff"] == pytest.approx(0.3, rel=1e-4)

    # BB1 loses its REF coupling referred to the top plate
    assert figures["bb1_units"] == pytest.approx((30 - 0.3 * top / ref) / (array / 64), rel=1e-5)

    # The ramp unit's 1% takes 15 x 1% of a step from the last code of each
    # word, and BB1's lost 1% narrows its SAR steps by 16 x 1% of a code, and
    # both fall on one code.
    lost = 0.3 * top / ref / 30
    assert figures["dnl_lsb"] == pytest.approx(15 * 0.01 + 16 * lost, rel=0.02)


@pytest.mark.parametrize("cells", ["missing", "garbled"])
def test_deck_on_a_missing_or_garbled_netlist_fails(standin, tmp_path, cells):
    path = tmp_path / "cells.spice"
    if cells == "garbled":
        path.write_text(STANDIN.read_text().replace("C13  REF VSS 2000f", "C13  REF VSS lots"))
    with pytest.raises(BenchError):
        compute(read_log(standin("cdac_weights", cells=path)))


# ------------------------------------------------------- the extracted array ---

def test_recorded_extracted_array():
    """The records of the extracted array at tt, figures as signoff printed them."""
    figures = compute(read_log(CASES, "cdac_weights_tt_records.txt"))
    assert figures["dnl_lsb"] == pytest.approx(0.0025355, rel=1e-3)
    assert figures["unit_ff"] == pytest.approx(31.604, rel=1e-4)
    assert figures["plate_ratio"] == pytest.approx(0.99999, abs=2e-5)
    assert figures["missing_codes"] == 0


# ----------------------------------------------------------- synthetic logs ---

def plate_line(tag: str, own: float, values: dict) -> str:
    row = [values.get(port, 0.0) for port in PORTS]
    return "record " + tag + " " + " ".join(repr(value) for value in [own] + row)


def weights_log(sizes=None, ref_bottom=None, coupling=5e-15, cp=40e-15, ref_ground=None,
                top_self=None, ref_top=None, frequency=1e6) -> str:
    """Records of an array of ideal units, with REF couplings to bottom plates if given."""
    sizes = dict(SIZES, **(sizes or {}))
    ref_bottom = ref_bottom or {}
    top_values = {group: sizes[group] * UNIT for group in GROUPS}
    array = sum(top_values.values())
    top_total = array + cp + coupling
    ref_ground = array + cp if ref_ground is None else ref_ground
    ref_total = ref_ground + coupling + sum(ref_bottom.values())
    top_values.update(TOP=-top_total if top_self is None else top_self, REF=coupling)
    ref_values = dict(ref_bottom, TOP=coupling if ref_top is None else ref_top, REF=-ref_total)
    return "\n".join([f"record settings {frequency!r}", plate_line("vtop", top_total, top_values),
                      plate_line("vref", ref_total, ref_values), COMPLETE, ""])


def test_ideal_array():
    figures = compute(weights_log())
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["missing_codes"] == 0
    assert figures["unit_ff"] == pytest.approx(30)
    for group in GROUPS:
        assert figures[f"{group.lower()}_units"] == pytest.approx(SIZES[group])


def test_lsb_group_against_hand_value():
    """BB1 1% large widens each of its SAR steps by 0.01 units, 0.16 LSB."""
    figures = compute(weights_log({"BB1": 1.01}))
    assert figures["dnl_lsb"] == pytest.approx(16 * 0.01, rel=0.02)


def test_unary_group_of_seven_units_leaves_a_gap():
    """A group of 7 units makes one SAR step of zero width: 16 codes go missing."""
    figures = compute(weights_log({"BU7": 7}))
    assert figures["missing_codes"] == 16
    assert figures["dnl_lsb"] == pytest.approx(1)


@pytest.mark.parametrize("first, second", [(0.2e-15, 0.1e-15), (0.1e-15, 0.2e-15)], ids=["larger_first", "larger_second"])
def test_ref_bottom_is_the_largest_either_order(first, second):
    figures = compute(weights_log(ref_bottom={"BU2": first, "BB2": -second}))
    assert figures["ref_bottom_ff"] == pytest.approx(max(first, second) * 1e15)


def test_ref_coupling_lowers_the_weight():
    """A bottom plate that couples to REF moves the input the other way."""
    figures = compute(weights_log(ref_bottom={"BU3": 1e-15}))
    plain = compute(weights_log())
    assert figures["bu3_units"] < plain["bu3_units"]


# ----------------------------------------------------------------- garbling ---

def test_own_entry_just_inside_tolerance_accepted():
    top_total = 64 * UNIT + 45e-15
    compute(weights_log(top_self=-top_total * (1 + 0.9e-6)))


def test_own_entry_just_past_tolerance_rejected():
    top_total = 64 * UNIT + 45e-15
    with pytest.raises(BenchError, match="own current"):
        compute(weights_log(top_self=-top_total * (1 + 1.1e-6)))


def test_coupling_seen_alike_from_both_ends_accepted():
    compute(weights_log(ref_top=5e-15 * (1 + 0.9e-3)))


def test_coupling_seen_apart_from_both_ends_rejected():
    with pytest.raises(BenchError, match="TOP to REF"):
        compute(weights_log(ref_top=5e-15 * (1 + 1.1e-3)))


@pytest.mark.parametrize("change", [
    lambda text: text.replace(COMPLETE, ""),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("record vref")),
    lambda text: text.replace("record settings", "record settings 1 2"),
    lambda text: text.replace("record vtop ", "record vtop x", 1),
    lambda text: text.replace("record settings 1000000.0", "record settings 0.0"),
], ids=["truncated", "missing_plate", "wrong_width", "garbled_number", "zero_frequency"])
def test_garbled_log_fails(tmp_path, change):
    (tmp_path / "run.log").write_text(change(weights_log()))
    with pytest.raises(BenchError):
        compute(read_log(tmp_path))


def test_group_without_capacitance_fails():
    with pytest.raises(BenchError, match="must be positive"):
        compute(weights_log({"BB2": 0}))
