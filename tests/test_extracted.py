# ============================================================================
# test_extracted.py : wiring capacitance from an extracted netlist
# ============================================================================

import pytest

from blocksizer.extracted import read_figures, wiring

CASE = "tests/cases/extracted_small.spice"


# ------------------------------------------------------------- hand values ---

def test_hand_sum():
    # p1: 2 fF to VSS, 3.5 fF to p2, 0.5 fF to x1; the 9 fF inside p1 is no load
    # p2: 3.5 fF to p1, 1.25 fF to VSS
    found = wiring(CASE, ["p1", "p2"])
    assert found["p1"] == pytest.approx(6.0e-15, rel=1e-9)
    assert found["p2"] == pytest.approx(4.75e-15, rel=1e-9)


def test_order_of_nets_does_not_matter():
    assert wiring(CASE, ["p2", "p1"]) == wiring(CASE, ["p1", "p2"])


# ----------------------------------------------------------- broken inputs ---

def write(tmp_path, text: str):
    path = tmp_path / "broken.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, message", [
    ("Cw0 p1 VSS 2x\n",            r"cannot read the capacitance"),
    ("Cw0 p1 VSS -2f\n",           r"negative capacitance"),
    ("Cw0 p1 VSS 2f m=2\n",        r"must be 'name node node value'"),
    ("Cw0 p1 VSS\n",               r"must be 'name node node value'"),
    ("Cw0 p1 VSS 2f\n+ 3f\n",      r"continued capacitor line"),
    ("Cw0 p2 VSS 2f\n",            r"no capacitor touches p1"),
], ids=["garbled_value", "negative", "extra_word", "short_line", "continued", "net_absent"])
def test_broken_netlist_fails(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        wiring(write(tmp_path, text), ["p1"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no extracted netlist"):
        wiring(tmp_path / "absent.spice", ["p1"])


# ---------------------------------------------------------------- figures ---

FIGURES_TEXT = """
[run]
commit  = "abc"
command = "python3 tools/extracted_figures.py"
corner  = "ss_hot"

[design]
unit_width  = 2.4
unit_length = 8.155
input_pair  = [4.9, 1.65, 1]
vcm         = 0.41

[figures]
unit_ratio          = 1.02
array_parasitic_ff  = 56.4
comparator_input_ff = 82.6
"""


def test_committed_figures_are_read():
    found = read_figures()
    assert found.corner == "ss_hot"
    assert 0.95 < found.unit_ratio < 1.10
    assert found.array_parasitic > 0 and found.comparator_input > 0


def test_figures_in_their_units(tmp_path):
    path = tmp_path / "extracted.toml"
    path.write_text(FIGURES_TEXT)
    found = read_figures(path)
    assert found.array_parasitic == pytest.approx(56.4e-15)
    assert found.comparator_input == pytest.approx(82.6e-15)
    assert found.input_pair.width == 4.9


@pytest.mark.parametrize("old, new", [
    ("comparator_input_ff = 82.6", "comparator_input_ff = 0"),
    ("comparator_input_ff = 82.6", "comparator_input_ff = -82.6"),
    ("comparator_input_ff = 82.6", "comparator_input_ff = \"82.6\""),
    ("comparator_input_ff = 82.6", ""),
    ("unit_ratio          = 1.02", "unit_ratio          = nan"),
    ("input_pair  = [4.9, 1.65, 1]", "input_pair  = [4.9, 1.65]"),
    ("[design]", "[sizes]"),
    ('corner  = "ss_hot"', "corner  = 3"),
    ("[figures]", "[figures"),
])
def test_garbled_figures_fail(tmp_path, old, new):
    path = tmp_path / "extracted.toml"
    assert old in FIGURES_TEXT
    path.write_text(FIGURES_TEXT.replace(old, new))
    with pytest.raises(ValueError):
        read_figures(path)


def test_missing_figures_fail(tmp_path):
    with pytest.raises(ValueError, match="no extracted figures"):
        read_figures(tmp_path / "none.toml")
