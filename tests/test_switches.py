# ============================================================================
# test_switches.py : adc_switches, adc_slice and the switch sizing
# ============================================================================

import dataclasses
import math
import re
from collections import Counter
from pathlib import Path

import pytest

from blocksizer import devicedata, extracted, settling, strongarm
from blocksizer.bench.switch import compute
from blocksizer.cells import CELLS, cdac, column, comparator, switches
from blocksizer.cells.cdac import GROUP_UNITS, GROUPS
from blocksizer.design import DesignError, load, parse
from blocksizer.devices import Instance, Resistor, Size
from blocksizer.netlist import parameters, render

PROJECT = Path(__file__).resolve().parents[1]
DESIGN  = PROJECT / "design" / "adc.toml"
DECK    = PROJECT / "benches" / "switches_ron.sp"
LINE    = re.compile(r"^X(\S+)\s+(.*?)\s+(sg13_lv_[np]mos|adc_\w+)((?:\s+\w+=\S+)*)\s*$")


@pytest.fixture(scope="module")
def design():
    return load()


def instances(text: str) -> list:
    """(name, nodes, model, parameters) of every X line of a netlist."""
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            match = LINE.match(line)
            assert match, f"cannot read {line!r}"
            name, nodes, model, parameters = match.groups()
            found.append((name, nodes.split(), model, dict(re.findall(r"(\w+)=(\S+)", parameters))))
    return found


def subcircuit_ports(text: str) -> list:
    return next(line.split()[2:] for line in text.splitlines() if line.startswith(".subckt"))


# --------------------------------------------------------------- switches ---

def test_switch_ports_once_each(design):
    text = design.switches.netlist()
    ports = subcircuit_ports(text)
    assert ports == switches.PORTS and len(set(ports)) == len(ports)
    used = Counter(node for _, nodes, _, _ in instances(text) for node in nodes)
    assert all(used[port] for port in ports), [port for port in ports if not used[port]]


def test_every_group_has_its_switches(design):
    names = {name for name, *_ in instances(design.switches.netlist())}
    for group, _ in GROUP_UNITS:
        expected = {f"MIN_{group}", f"MIP_{group}", f"MRN_{group}"}
        expected |= {f"MAN_{group}", f"MAP_{group}"} if group == "R" else {f"MRP_{group}"}
        assert expected <= names, group
    assert {"MTOP", "MREF"} <= names


def test_switches_on_their_plates_and_pins(design):
    """Each group's switches join its bottom plate to VIN, VREFP, VREFN or RAMP."""
    found = {name: nodes for name, nodes, _, _ in instances(design.switches.netlist())}
    for group, _ in GROUP_UNITS:
        plate = GROUPS[group]
        assert found[f"MIN_{group}"][0] == found[f"MIP_{group}"][0] == plate
        assert found[f"MIN_{group}"][2] == found[f"MIP_{group}"][2] == "VIN"
        assert found[f"MRN_{group}"][2] == "VREFN"
        if group == "R":
            assert found["MAN_R"][2] == found["MAP_R"][2] == "RAMP"
        else:
            assert found[f"MRP_{group}"][2] == "VREFP"
    assert found["MTOP"][:3] == ["TOP", switches.SAMPLE, "VCM"]
    assert found["MREF"][:3] == ["REF", switches.SAMPLE, "VCM"]


def test_trk_and_smp_each_drive_one_inverter(design):
    """TRK and SMP are gates of their buffer's first inverter alone, and no
    device's drain or source is on either pin."""
    found = instances(design.switches.netlist())
    for pin, first in (("TRK", {"MBN1", "MBP1"}), ("SMP", {"MBN3", "MBP3"})):
        gates = {name for name, nodes, _, _ in found if nodes[1].upper() == pin}
        ends = {name for name, nodes, _, _ in found if pin in (nodes[0].upper(), nodes[2].upper())}
        assert (gates, ends) == (first, set()), pin


def test_group_switches_scale_with_units(design):
    """Every group's switch is its units' share of the 8-unit size, on 10 nm, at least the kit's finger."""
    found = {name: parameters for name, _, _, parameters in instances(design.switches.netlist())}
    for group, units in GROUP_UNITS:
        width = float(found[f"MRP_{group}" if group != "R" else "MRN_R"]["w"].rstrip("u"))
        size = design.switches.vrefp if group != "R" else design.switches.vrefn
        share = max(size.width * units / 8, 0.3)
        assert share - 1e-9 <= width < share + 0.01 + 1e-9, group


def test_no_multiplier_in_any_cell(design):
    for name in CELLS:
        text = CELLS[name].make(design).netlist()
        assert not re.search(r"\bm\s*=", text, re.IGNORECASE), name


def test_switches_refuse_other_groups(design):
    with pytest.raises(ValueError, match="must name the groups"):
        dataclasses.replace(design.switches, group_units=GROUP_UNITS[:-1])


# ------------------------------------------------------------------ slice ---

def test_slice_instances_each_cell_once(design):
    text = CELLS[column.NAME].make(design).netlist()
    found = instances(text)
    assert Counter(model for _, _, model, _ in found) == {cdac.NAME: 1, switches.NAME: 1, comparator.NAME: 1}
    assert subcircuit_ports(text) == column.PORTS


def test_slice_nets_follow_the_ports(design):
    """Each instance's nodes follow its cell's ports; the plates meet the switches, the comparator the top plates."""
    found = {model: nodes for _, nodes, model, _ in instances(CELLS[column.NAME].make(design).netlist())}
    dac = dict(zip(cdac.PORTS, found[cdac.NAME]))
    driven = dict(zip(switches.PORTS, found[switches.NAME]))
    decision = dict(zip(comparator.PORTS, found[comparator.NAME]))
    for net in GROUPS.values():
        assert dac[net] == driven[net] == net.lower()
    assert dac["TOP"] == driven["TOP"] == decision["INP"] == "top"
    assert dac["REF"] == driven["REF"] == decision["INN"] == "ref"
    inner = {"top", "ref"} | {net.lower() for net in GROUPS.values()}
    used = set(found[cdac.NAME]) | set(found[switches.NAME]) | set(found[comparator.NAME])
    assert used == set(column.PORTS) | inner


def test_slice_refuses_switches_of_other_groups(design):
    other = tuple((name, 7 if name == "U7" else units) for name, units in GROUP_UNITS)
    with pytest.raises(ValueError, match="serve the groups"):
        column.Slice(design.comparator, design.cdac, dataclasses.replace(design.switches, group_units=other))


# -------------------------------------------------------------- instances ---

@pytest.mark.parametrize("connections, message", [
    ({"A": "a"}, "not connected"),
    ({"A": "a", "B": "b", "C": "c"}, "has no ports"),
    ({"A": "a", "B": ""}, "no net name"),
    ({"A": "a", "B": None}, "no net name"),
], ids=["missing", "unknown", "empty", "none"])
def test_instance_needs_every_port_once(connections, message):
    with pytest.raises(ValueError, match=message):
        Instance.of("X1", "cell", ["A", "B"], connections)


def test_instance_refuses_a_repeated_port():
    with pytest.raises(ValueError, match="twice"):
        Instance("X1", "cell", ("A", "A"), ("a", "b"))


# ------------------------------------------------------------ DAC groups ---

def test_cdac_groups_are_the_dac(design):
    assert [name for name, _ in design.cdac.group_units] == list(GROUPS)
    assert sum(units for _, units in design.cdac.group_units) == 64
    assert design.cdac.units_of("U3") == 8 and design.cdac.units_of("B1") == 1


def test_cdac_groups_that_do_not_add_up_fail(design):
    short = tuple((name, 7 if name == "U7" else units) for name, units in GROUP_UNITS)
    with pytest.raises(ValueError, match="hold 63 units, not the DAC's 64"):
        dataclasses.replace(design.cdac, group_units=short)


def test_cdac_placement_against_group_sizes_fails(design):
    """Groups that add up but disagree with the placement fail."""
    moved = tuple((name, {"U7": 7, "U6": 9}.get(name, units)) for name, units in GROUP_UNITS)
    with pytest.raises(ValueError, match="placement holds 8 units of group U6, which has 9"):
        dataclasses.replace(design.cdac, group_units=moved)


@pytest.mark.parametrize("groups, message", [
    (GROUP_UNITS[1:], "must name the groups"),
    ((("U1", 8.0),) + GROUP_UNITS[1:], "whole number"),
    ((("U1", 0),) + GROUP_UNITS[1:], "whole number"),
    (("U1",) + GROUP_UNITS[1:], "pairs"),
], ids=["missing_group", "float", "zero", "garbled"])
def test_cdac_garbled_groups_fail(design, groups, message):
    with pytest.raises(ValueError, match=message):
        dataclasses.replace(design.cdac, group_units=groups)


# ------------------------------------------------------------ design file ---

def test_design_file_holds_the_switches(design):
    assert design.switches.vin_n.length == 0.5 and design.switches.vcm.length == 0.5
    assert design.switches.vrefp.length == 0.13


@pytest.mark.parametrize("old, new, message", [
    ("vcm    = [", "vcm_   = [", "unknown keys"),
    ("vin_n  = [0.92, 0.5, 1]\n", "", "lacks"),
    ("vrefp  = [2.68, 0.13, 1]", "vrefp  = [2.68, 0.13]", "switches.vrefp must be"),
    ("vrefp  = [2.68, 0.13, 1]", "vrefp  = ['wide', 0.13, 1]", "must be a number"),
    ("vrefp  = [2.68, 0.13, 1]", "vrefp  = [2.683, 0.13, 1]", "off the 0.005 um grid"),
    ("vrefp  = [2.68, 0.13, 1]", "vrefp  = [2.68, 0.1, 1]", "under the kit's 0.13 um"),
    ("[switches]", "[switch]", "unknown tables"),
], ids=["unknown_key", "missing", "short", "garbled", "off_grid", "short_length", "table"])
def test_garbled_switch_sizes_fail(old, new, message):
    text = DESIGN.read_text()
    assert old in text
    with pytest.raises(DesignError, match=message):
        parse(text.replace(old, new))


def test_unit_off_the_grid_fails():
    text = DESIGN.read_text()
    assert "unit_length      = 8.155" in text
    with pytest.raises(DesignError, match="off the 0.005 um grid"):
        parse(text.replace("unit_length      = 8.155", "unit_length      = 8.157"))


# ----------------------------------------------------------------- sizing ---

def test_limits_by_hand(design):
    """The VIN limit: 125 ns over ln(0.9 V / 195.3 uV), half of it, over 8 units at cap wcs."""
    found = settling.limits(design)
    unit = 33.8788e-15
    quarter = 0.8 / 1024 / 4
    tau = 125e-9 / math.log(0.9 / quarter)
    assert found["vin"].ohm == pytest.approx(tau / 2 / (8 * unit), rel=1e-3)
    assert found["top"].ohm == pytest.approx(tau / 2 / (64 * unit + 56.4153e-15 + 82.58e-15), rel=1e-3)
    dac = (31.25e-9 / 2 - 1e-9) / math.log(0.4 / quarter)
    assert found["vrefp"].ohm == found["vrefn"].ohm == pytest.approx(dac / (8 * unit), rel=1e-3)
    assert found["ref"].ohm == found["top"].ohm


def test_sizes_meet_their_limits_and_are_least(design):
    """Each sized width meets its limit with the margin, and 10 nm less does not."""
    found, sized = settling.limits(design), settling.size(design)
    for name, kind, ohm_um in (("vrefp", "pmos", settling.worst_reference("pmos", 0.13)),
                               ("vrefn", "nmos", settling.worst_reference("nmos", 0.13))):
        width = getattr(sized, name).width
        assert ohm_um / width * settling.MARGIN <= found[name].ohm
        assert ohm_um / (width - 0.01) * settling.MARGIN > found[name].ohm
    top = settling.worst_level("nmos", 0.5, design.vcm)
    assert top / sized.vcm.width * settling.MARGIN <= found["top"].ohm < top / (sized.vcm.width - 0.01) * settling.MARGIN


def test_design_file_holds_the_sized_switches(design):
    assert settling.size(design) == design.switches


def test_comparator_input_at_the_extracted_sizes_is_the_extracted_figure(design):
    found = extracted.figures()
    measured = dataclasses.replace(design, comparator=dataclasses.replace(design.comparator,
                                                                          input_pair=found.input_pair))
    assert settling.comparator_f(measured) == pytest.approx(found.comparator_input, rel=1e-12)


def test_comparator_input_follows_the_pair(design):
    """A pair twice as wide adds what the model adds, about its gate capacitance."""
    pair = design.comparator.input_pair
    wider = dataclasses.replace(design, comparator=dataclasses.replace(
        design.comparator, input_pair=Size(2 * pair.width, pair.length, pair.fingers)))
    added = settling.comparator_f(wider) - settling.comparator_f(design)
    model = (strongarm.figures(wider.comparator, design.vcm, "ss_hot").input_ff
             - strongarm.figures(design.comparator, design.vcm, "ss_hot").input_ff) * 1e-15
    assert added == pytest.approx(model, rel=1e-9)
    assert 20e-15 < added < 120e-15
    assert settling.limits(wider)["top"].ohm < settling.limits(design)["top"].ohm


def test_comparator_input_against_the_pair_by_hand():
    """The extracted input with CLK high is the pair's gate, about 2/3 W L Cox
    with the kit's 2.6 nm oxide at 13.3 fF/um2, plus wiring and Miller terms;
    within a factor of 1.5 of that gate."""
    found = extracted.figures()
    gate = 2 / 3 * found.input_pair.width * found.input_pair.length * 13.3e-15
    assert gate / 1.5 < found.comparator_input < gate * 1.5


@pytest.mark.parametrize("order", [(1000.0, 3000.0), (3000.0, 1000.0)], ids=["cold_worse_second", "cold_worse_first"])
def test_worst_gate_either_condition(monkeypatch, order):
    """The worse of the two conditions sets the gate, in either order."""
    values = dict(zip(settling.CONDITIONS, order))
    monkeypatch.setattr(devicedata, "level_ron", lambda kind, condition, length, level: values[condition])
    assert settling.worst_gate(0.5, [0.5], 1.0) == pytest.approx(max(order) / 2)


@pytest.mark.parametrize("ratios", [(1.0, 3.0), (3.0, 1.0)], ids=["one_first", "three_first"])
def test_gate_of_least_width_either_order(monkeypatch, ratios):
    """nmos 3000, pmos 1000 ohm um against 360 ohm with the margin of 1.2: a
    ratio of 3 takes 1.0 um of nmos and 3.0 um of pmos, a ratio of 1 takes
    2.5 um of each, so 3 wins in either order."""
    monkeypatch.setattr(settling, "RATIOS", ratios)
    monkeypatch.setattr(devicedata, "level_ron",
                        lambda kind, condition, length, level: 3000.0 if kind == "nmos" else 1000.0)
    assert settling._gate(0.5, [0.5], 360.0) == (1.0, 3.0)


def test_sizing_outside_the_table_fails(design):
    with pytest.raises(ValueError):
        settling.size(dataclasses.replace(design, switches=dataclasses.replace(
            design.switches, vrefp=Size(1.0, 0.3, 1))))


# ------------------------------------------------------- bench by hand ---

def test_top_switch_on_the_bench_against_hand(tmp_path, run_on_standin, design):
    """The top-plate switch at tt, 27 C, VCM: 1 / (beta (Vgs - Vth)) with beta
    from the nmos drain current at Vgs = VDD - VCM, source at ground, and the
    threshold with the source at VCM, both from the kit's models through the
    device tables."""
    cells = tmp_path / "switches.spice"
    cells.write_text(design.switches.netlist())
    figures = compute(run_on_standin(tmp_path, DECK, netlist=cells))
    vgs = 1.2 - design.vcm
    device = devicedata.by_vgs("nmos", "tt", 0.5, vgs)
    beta = 2 * device.id_per_um / (vgs - device.vth) ** 2 * design.switches.vcm.width
    hand = 1 / (beta * (vgs - devicedata.threshold("nmos", "tt", 0.5, design.vcm)))
    assert figures["top_ron_ohm"] == pytest.approx(hand, rel=0.25)
    assert figures["ref_ron_ohm"] == pytest.approx(figures["top_ron_ohm"], rel=1e-3)


# ---------------------------------------------------------------- records ---

def test_resistor_and_instance_lines():
    """One template line serves the kit's rppd and a cell instance, and only the rppd has sizes."""
    groups = [("ladder", [Resistor("R1", "a", "b", "VSS", 0.5, 2.0)]),
              ("cells", [Instance.of("CMP", "adc_comparator", comparator.PORTS,
                                     {port: port.lower() for port in comparator.PORTS})])]
    lines = render("cell.spice.j2", name="cell", title="test", ports=["a", "b"], groups=groups).splitlines()
    assert "XR1 a b VSS rppd w=0.5u l=2u b=0" in lines
    assert "XCMP inp inn clk outp outn vdd vss adc_comparator" in lines
    sizes = parameters("cell", groups)
    assert ".param r1_w = 0.5u" in sizes and ".param r1_b = 0" in sizes and "cmp" not in sizes


@pytest.mark.parametrize("width, length, bends, message", [
    (0.45, 2.0, 0, "under the kit's 0.5 um"),
    (0.5, 2.003, 0, "off the 0.005 um grid"),
    (0.5, 2.0, -1, "whole number"),
    (0.5, 2.0, 1.0, "whole number"),
], ids=["narrow", "off_grid", "negative_bends", "float_bends"])
def test_resistor_refuses_bad_sizes(width, length, bends, message):
    with pytest.raises(ValueError, match=message):
        Resistor("R1", "a", "b", "VSS", width, length, bends)
