# ============================================================================
# test_netlist.py : SPICE netlist of adc_comparator
# ============================================================================

import dataclasses
import re

import pytest

from blocksizer.cells.comparator import Size
from blocksizer.design import load

PORTS   = ["INP", "INN", "CLK", "OUTP", "OUTN", "VDD", "VSS"]
BULKS   = {"sg13_lv_nmos": "VSS", "sg13_lv_pmos": "VDD"}
UNITS   = {"u": 1.0, "n": 1e-3, "": 1e6}
CHANGE  = Size(8.0, 1.0, 2)

# sizing field of each device
FIELDS = {
    "MCN1A": "clock_n",    "MCN1B": "clock_n",    "MCN2A": "clock_n",    "MCN2B": "clock_n",
    "MCP1A": "clock_p",    "MCP1B": "clock_p",    "MCP2A": "clock_p",    "MCP2B": "clock_p",
    "MT1":  "tail",        "MT2":  "tail",        "MI1":  "input_pair",  "MI2":  "input_pair",
    "ML1":  "latch_n",     "ML2":  "latch_n",     "ML3":  "latch_p",     "ML4":  "latch_p",
    "MC1":  "integrator",  "MC2":  "integrator",
    "MR1":  "reset",       "MR2":  "reset",       "MR3":  "reset",       "MR4":  "reset",
    "MXN1": "buffer_n",    "MXN2": "buffer_n",    "MXP1": "buffer_p",    "MXP2": "buffer_p",
    "MSN1": "sr_n",        "MSN2": "sr_n",        "MSN3": "sr_n",        "MSN4": "sr_n",
    "MSP1": "sr_p",        "MSP2": "sr_p",        "MSP3": "sr_p",        "MSP4": "sr_p",
    "MON1": "output_n",    "MON2": "output_n",    "MOP1": "output_p",    "MOP2": "output_p",
    "MDN1": "dummy_n",     "MDN2": "dummy_n",     "MDP1": "dummy_p",     "MDP2": "dummy_p",
}

# the tail and the clock inverters are drawn as two halves of the design's width
SHARE = {name: 0.5 for name in FIELDS if name.startswith(("MT", "MCN", "MCP"))}


# ----------------------------------------------------------------- parsing ---

def body(netlist: str) -> list:
    """Lines between .subckt and .ends, without comments and blank lines."""
    lines = [line.strip() for line in netlist.splitlines()]
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt"))
    end = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    return [line for line in lines[start + 1:end] if line and not line.startswith("*")]


def um(text: str) -> float:
    """A SPICE size such as 0.13u, in um."""
    match = re.fullmatch(r"([0-9.eE+-]+)([un]?)", text)
    assert match, f"cannot read the size {text!r}"
    number, suffix = match.groups()
    return float(number) * UNITS[suffix]


def parse(line: str) -> dict:
    """One X line as name, nodes, model and parameters."""
    words = line.split()
    nodes = [word for word in words[1:] if "=" not in word]
    values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return {"name": words[0], "nodes": nodes[:-1], "model": nodes[-1], "values": values}


# ------------------------------------------------------------------- tests ---

def test_ports_in_order():
    subckt = [line for line in load().comparator.netlist().splitlines() if line.lower().startswith(".subckt")]
    assert len(subckt) == 1
    assert subckt[0].split()[1:] == ["adc_comparator"] + PORTS


def test_device_count_and_models():
    lines = body(load().comparator.netlist())
    assert all(line.startswith("X") for line in lines), lines
    models = [parse(line)["model"] for line in lines]
    assert len(models) == 42
    assert models.count("sg13_lv_nmos") == 22
    assert models.count("sg13_lv_pmos") == 20


def test_no_multiplier():
    offenders = [line for line in load().comparator.netlist().splitlines() if re.search(r"\bm\s*=", line)]
    assert offenders == []


def test_bulks_on_supplies():
    for line in body(load().comparator.netlist()):
        device = parse(line)
        assert device["nodes"][3] == BULKS[device["model"]], line


@pytest.mark.parametrize("design", [load().comparator,
                                    dataclasses.replace(load().comparator, input_pair=CHANGE)],
                         ids=["default", "input_pair_changed"])
def test_sizes_match_design(design):
    seen = set()
    for line in body(design.netlist()):
        device = parse(line)
        name = device["name"][1:]
        size = getattr(design, FIELDS[name])
        values = device["values"]
        assert abs(um(values["w"]) - size.width * SHARE.get(name, 1.0)) < 1e-9, line
        assert abs(um(values["l"]) - size.length) < 1e-9, line
        assert int(values["ng"]) == size.fingers, line
        seen.add(name)
    assert seen == set(FIELDS)


def test_changed_size_shows():
    assert load().comparator.input_pair != CHANGE
    netlist = dataclasses.replace(load().comparator, input_pair=CHANGE).netlist()
    assert netlist != load().comparator.netlist()
    lines = {parse(line)["name"]: parse(line)["values"] for line in body(netlist)}
    for name in ("XMI1", "XMI2"):
        assert abs(um(lines[name]["w"]) - CHANGE.width) < 1e-9
        assert abs(um(lines[name]["l"]) - CHANGE.length) < 1e-9
        assert int(lines[name]["ng"]) == CHANGE.fingers


def test_dummies_tied_to_their_supply():
    for line in body(load().comparator.netlist()):
        device = parse(line)
        if device["name"].startswith("XMD"):
            assert set(device["nodes"]) == {BULKS[device["model"]]}, line


@pytest.mark.parametrize("width", [2.01, 0.58], ids=["odd_half", "half_under_finger"])
def test_tail_halves_rejected(width):
    """A tail whose half is off the 10 nm finger step or under the finger floor fails."""
    with pytest.raises(ValueError, match=r"MT1: finger width"):
        dataclasses.replace(load().comparator, tail=Size(width))
