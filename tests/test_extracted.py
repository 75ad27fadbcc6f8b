# ============================================================================
# test_extracted.py : wiring capacitance from an extracted netlist
# ============================================================================

import pytest

from blocksizer.extracted import wiring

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
