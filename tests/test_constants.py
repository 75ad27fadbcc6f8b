# ============================================================================
# test_constants.py : the port's constants followed by every user
# ============================================================================

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

PROJECT = Path(__file__).resolve().parents[1]

# what each user makes of the port's constants
READ = """
import json
from blocksizer import bench, optimise, ramp, settling
from blocksizer.cells import cdac
from blocksizer.equations import Port
from blocksizer.montecarlo import SEGMENTED
from blocksizer.netlist import bias
print(json.dumps({
    "tap_step": ramp.TAP_STEP_V,
    "settling_vrefp": settling.VREFP_V,
    "vin_levels": settling.VIN_LEVELS,
    "bias": bias(0.41),
    "pin_lsb_bench": bench.PIN_LSB_V,
    "pin_lsb_study": optimise.PIN_LSB,
    "top_swing": optimise.TOP_SWING,
    "decide": optimise.DECIDE_MOST,
    "rate": Port.conversion_rate,
    "units": [units for _, units in cdac.GROUP_UNITS],
    "ports": cdac.PORTS,
    "segments": [list(SEGMENTED.unary), list(SEGMENTED.binary)],
}))
"""


def read(tmp_path: Path, old: str = "", new: str = "") -> dict:
    """What the users read, from a copy of the package with one line of Port changed."""
    copy = tmp_path / "copy"
    shutil.copytree(PROJECT / "blocksizer", copy / "blocksizer", ignore=shutil.ignore_patterns("__pycache__"))
    path = copy / "blocksizer" / "equations.py"
    text = path.read_text()
    if old:
        assert text.count(old) == 1, old
        path.write_text(text.replace(old, new))
    result = subprocess.run([sys.executable, "-c", READ], cwd=copy, capture_output=True, text=True, timeout=120,
                            env={**os.environ, "PYTHONPATH": str(copy)})
    assert result.returncode == 0, result.stderr[-2000:]
    return json.loads(result.stdout)


@pytest.fixture(scope="module")
def plain(tmp_path_factory):
    return read(tmp_path_factory.mktemp("plain"))


def test_the_port_as_built(plain):
    assert plain["tap_step"] == pytest.approx(0.05)
    assert plain["settling_vrefp"] == 0.9
    assert plain["pin_lsb_bench"] == plain["pin_lsb_study"] == pytest.approx(703.125e-6)
    assert plain["decide"] == pytest.approx(15.6e-9)
    assert plain["rate"] == pytest.approx(1e6)
    assert plain["units"] == [8] * 7 + [4, 2, 1, 1]


def test_references_are_followed(tmp_path, plain):
    found = read(tmp_path, "    vrefp            = 0.90", "    vrefp            = 0.70")
    assert found["tap_step"] == pytest.approx(0.6 / 16)
    assert found["settling_vrefp"] == 0.7
    assert found["vin_levels"] == pytest.approx([0.1 + 0.05 * k for k in range(13)])
    assert ".param vrefp       = 0.7\n" in found["bias"]
    assert ".param vrefp       = 0.9\n" in plain["bias"]


def test_attenuation_is_followed(tmp_path, plain):
    found = read(tmp_path, "    attenuation      = 0.9 ", "    attenuation      = 0.8 ")
    assert found["pin_lsb_bench"] == found["pin_lsb_study"] == pytest.approx(625e-6)
    assert found["top_swing"] == pytest.approx(plain["top_swing"] * 0.8 / 0.9)
    assert ".param pin_lsb     = 0.000625" in found["bias"]


def test_clock_is_followed(tmp_path, plain):
    found = read(tmp_path, "    clock            = 31.25e-9", "    clock            = 62.5e-9")
    assert found["decide"] == pytest.approx(31.2e-9)
    assert found["rate"] == pytest.approx(plain["rate"] / 2)


def test_segmentation_is_followed(tmp_path):
    found = read(tmp_path, "    binary_bits      = 3\n    group_units      = 8\n    unary_groups",
                 "    binary_bits      = 2\n    group_units      = 4\n    unary_groups")
    assert found["segments"] == [[4] * 7, [2, 1]]
    assert found["units"] == [4] * 7 + [2, 1, 1]
    assert found["ports"] == ["TOP", "REF", "BU1", "BU2", "BU3", "BU4", "BU5", "BU6", "BU7", "BB2", "BB1", "BR",
                              "VSS"]
