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


def inner_nets(cell) -> set:
    return {net for device in cell.devices() for net in device.nodes}


# ------------------------------------------------------------------- check ---

def test_a_net_that_differs_from_a_port_in_case_alone_is_found():
    assert folded(["TRK", "SMP"], ["trk", "trkb", "SMP"]) == ["trk"]
    assert folded(["trk"], ["TRK"]) == ["TRK"]


def test_a_port_and_a_net_of_another_name_are_not_found():
    assert folded(["TRK", "SMP"], ["TRK", "trkb", "smp_buf"]) == []


# ------------------------------------------------------------------- cells ---

@pytest.mark.parametrize("name", list(CELLS))
def test_no_inner_net_of_a_cell_is_a_port_in_another_case(name):
    entry = CELLS[name]
    cell = entry.make(load())
    assert folded(entry.ports, inner_nets(cell)) == []
