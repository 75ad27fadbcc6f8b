# ============================================================================
# test_rows.py : own rows of signoff/adc.toml against the code's values
# ============================================================================

import re
import tomllib
from pathlib import Path

import pytest

from blocksizer import optimise, settling
from blocksizer.design import load
from blocksizer.equations import Study, round_down

PROJECT = Path(__file__).resolve().parents[1]
CONFIG  = PROJECT / "signoff" / "adc.toml"

SWITCHES = {"switch_vin": "vin", "switch_vrefp": "vrefp", "switch_vrefn": "vrefn", "switch_ramp": "ramp",
            "switch_top": "top", "switch_ref": "ref"}


def switch_limits() -> dict:
    """{(row, "max"): value} of the switch rows, the settling limits of the design rounded down."""
    limits = settling.limits(load())
    return {(row, "max"): round_down(limits[kind].ohm, 3) for row, kind in SWITCHES.items()}


def expected() -> dict:
    """{(row, bound): value} of the own rows whose bound the code computes
    from the port alone."""
    return {
        ("comparator_offset", "max"):   optimise.OFFSET_PINS * 1e3,
        ("comparator_noise", "max"):    optimise.NOISE_PINS * 1e6,
        ("comparator_t1", "min"):       optimise.T1_LEAST * 1e9,
        ("comparator_decide", "max"):   optimise.DECIDE_MOST * 1e9,
        ("comparator_kickback", "max"): optimise.KICKBACK_LSB,
        ("comparator_current", "max"):  optimise.COMPARATOR_UA,
        ("comparator_width", "max"):    optimise.SLICE_WIDTH,
        ("cdac_dnl", "max"):            optimise.ROUTING_LSB,
        ("comparator_meta", "max"):     Study.p_meta,
    }


def mismatches(text: str) -> list:
    """Lines naming each computed bound that the configuration's row does not hold.

    A bound of the port must equal its row. A switch row may be tighter than
    the settling limit of the present design, since its limit was set at an
    earlier design point and a limit is never eased, but never looser."""
    rows = {row["name"]: row for row in tomllib.loads(text).get("spec", [])}
    found = []
    for tight, bounds in ((False, expected()), (True, switch_limits())):
        for (name, bound), value in bounds.items():
            if name not in rows:
                found.append(f"{name}: no such row")
            elif bound not in rows[name]:
                found.append(f"{name}: no {bound}")
            elif tight and rows[name][bound] > value * (1 + 1e-9):
                found.append(f"{name}: {bound} {rows[name][bound]!r}, looser than the code's {value!r}")
            elif not tight and rows[name][bound] != pytest.approx(value, rel=1e-9):
                found.append(f"{name}: {bound} {rows[name][bound]!r}, the code gives {value!r}")
    return found


# ------------------------------------------------------------------- rows ---

def test_own_rows_hold_the_code_values():
    assert mismatches(CONFIG.read_text()) == []


def changed(text: str, name: str, bound: str, value: str | None) -> str:
    """text with the bound of one row set to value, or removed for None."""
    start = re.search(rf'^\[\[spec\]\]\nname\s*= "{name}"$', text, re.M).start()
    end = text.find("[[", start + 2)
    line = "" if value is None else rf"{bound}\g<1>= {value}\n"
    block = re.sub(rf"^{bound}(\s*)= .*\n", line, text[start:end], count=1, flags=re.M)
    assert block != text[start:end]
    return text[:start] + block + text[end:]


def test_switch_rows_are_no_looser_than_the_design_limits():
    rows = {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}
    for (name, bound), value in switch_limits().items():
        assert rows[name][bound] <= value


@pytest.mark.parametrize("name, bound, value", [
    ("switch_vrefp", "max", "7580"),
    ("switch_top", "max", "3400"),
    ("comparator_offset", "max", "2.11"),
    ("comparator_t1", "min", "0.80"),
    ("comparator_decide", "max", "15.7"),
])
def test_a_copy_with_one_row_changed_fails(name, bound, value):
    found = mismatches(changed(CONFIG.read_text(), name, bound, value))
    assert len(found) == 1 and found[0].startswith(name)


def test_a_tighter_switch_row_passes():
    assert mismatches(changed(CONFIG.read_text(), "switch_top", "max", "3000")) == []


def test_a_missing_row_or_bound_fails():
    text = CONFIG.read_text()
    assert any("no such row" in line for line in mismatches(text.replace('"comparator_meta"', '"renamed"')))
    assert any("no max" in line for line in mismatches(changed(text, "comparator_noise", "max", None)))


def test_garbled_configuration_fails():
    with pytest.raises(tomllib.TOMLDecodeError):
        mismatches("[[spec]\nname = ")
