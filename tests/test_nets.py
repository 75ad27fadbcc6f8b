# ============================================================================
# test_nets.py : inner nets of every cell apart from its ports
# ============================================================================

import pytest

from blocksizer.cells import CELLS
from blocksizer.design import load


def folded(ports, nets) -> list:
    """Inner nets that a reader which folds case (ngspice does) joins to a port."""
    ports = set(ports)
    upper = {port.upper() for port in ports}
    return sorted({net for net in nets if net not in ports and net.upper() in upper})


def joined(nets) -> list:
    """Groups of two or more distinct names that a reader which folds case joins."""
    groups = {}
    for net in set(nets):
        groups.setdefault(net.upper(), set()).add(net)
    return sorted(sorted(group) for group in groups.values() if len(group) > 1)


def inner_nets(cell) -> set:
    return {net for device in cell.devices() for net in device.nodes}


# ------------------------------------------------------------------- check ---

def test_a_net_that_differs_from_a_port_in_case_alone_is_found():
    assert folded(["TRK", "SMP"], ["trk", "trkb", "SMP"]) == ["trk"]
    assert folded(["trk"], ["TRK"]) == ["TRK"]


def test_a_port_and_a_net_of_another_name_are_not_found():
    assert folded(["TRK", "SMP"], ["TRK", "trkb", "smp_buf"]) == []


def test_two_inner_nets_that_differ_in_case_alone_are_found():
    assert joined(["x_u1n", "X_U1N", "x_u1p", "VSS"]) == [["X_U1N", "x_u1n"]]
    assert joined(["x_u1n", "x_u1p", "VSS"]) == []


# ------------------------------------------------------------------- cells ---

@pytest.mark.parametrize("name", list(CELLS))
def test_no_inner_net_of_a_cell_is_a_port_in_another_case(name):
    entry = CELLS[name]
    cell = entry.make(load())
    assert folded(entry.ports, inner_nets(cell)) == []


@pytest.mark.parametrize("name", list(CELLS))
def test_no_two_inner_nets_of_a_cell_differ_in_case_alone(name):
    entry = CELLS[name]
    assert joined(inner_nets(entry.make(load())) - set(entry.ports)) == []
