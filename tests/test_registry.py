# ============================================================================
# test_registry.py : the cell registry against signoff/adc.toml
# ============================================================================

import tomllib
from pathlib import Path

import pytest

from blocksizer.cells import CELLS
from blocksizer.cli import build

CONFIG = Path(__file__).resolve().parents[1] / "signoff" / "adc.toml"


@pytest.fixture(scope="module")
def config():
    return tomllib.loads(CONFIG.read_text())


def test_signoff_judges_every_built_cell(config):
    assert config["library"]["cells"] == list(CELLS)


def test_signoff_ports_are_the_subcircuit_ports(config):
    ports = {cell["name"]: cell["ports"].split() for cell in config["cell"]}
    assert ports == {name: list(names) for name, (_, names) in CELLS.items()}


def test_build_writes_the_views_and_sizes_of_every_cell(tmp_path):
    written = {path.relative_to(tmp_path).as_posix() for path in build(tmp_path)}
    assert written == {f"{folder}/{name}.{kind}" for name in CELLS
                       for folder, kind in (("spice", "spice"), ("spice", "param"), ("gds", "gds"))} \
        | {"spice/adc_bias.param"}
