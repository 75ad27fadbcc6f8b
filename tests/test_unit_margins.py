# ============================================================================
# test_unit_margins.py : the hand check of the unit's binding constraint
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

from blocksizer.optimise import Check

TOOL = Path(__file__).resolve().parents[1] / "tools" / "unit_margins.py"


@pytest.fixture(scope="module")
def tool():
    spec = importlib.util.spec_from_file_location("unit_margins", TOOL)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class Fake:
    """Two constraints: a fails below 7.012 um, b above 8.503 um."""

    def at(self, length):
        return [Check("a", "tt", length, 7.012, False), Check("b", "tt", length, 8.503, True)], 40.0 + length


# ----------------------------------------------------------------- lengths ---

@pytest.mark.parametrize("stop", [3.75, 10.415], ids=["down", "up"])
def test_lengths_reach_the_range_on_the_grid(tool, stop):
    found = tool.lengths(8.155, stop, 0.05)
    assert found[0] == 8.155 and found[-1] == stop
    steps = [later - earlier for earlier, later in zip(found, found[1:])]
    assert all(abs(step) <= 0.05 + 1e-9 and (step > 0) == (stop > 8.155) for step in steps)
    assert all(abs(length / 0.005 - round(length / 0.005)) < 1e-6 for length in found)


# --------------------------------------------------------------- crossings ---

@pytest.mark.parametrize("stop, key, held, failed", [(3.75, "a tt", 7.015, 7.01), (10.415, "b tt", 8.5, 8.505)],
                         ids=["shrinking", "growing"])
def test_crossing_on_the_fine_grid(tool, stop, key, held, failed):
    found = tool.crossings(Fake(), tool.lengths(8.155, stop, 0.1))
    assert list(found) == [key]
    assert found[key][:2] == (pytest.approx(held), pytest.approx(failed))
    assert not found[key][2].met


def test_a_failure_at_the_design_is_named(tool):
    found = tool.crossings(Fake(), tool.lengths(6.5, 3.75, 0.1))
    assert found["a tt"][0] is None and found["a tt"][1] == 6.5


@pytest.mark.parametrize("step", ["0", "-0.05", "0.001", "20"])
def test_a_garbled_step_fails(tool, step):
    with pytest.raises(SystemExit):
        tool.main(["--step", step])
