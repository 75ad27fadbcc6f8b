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
    assert ports == {name: list(entry.ports) for name, entry in CELLS.items()}


def test_signoff_has_the_layouts_that_are_drawn(config):
    """A cell without a layout yet stands in the configuration with none."""
    layouts = {cell["name"]: cell.get("layout", config["library"]["layout"]) for cell in config["cell"]}
    assert {name: bool(layout) for name, layout in layouts.items()} == \
        {name: entry.drawn for name, entry in CELLS.items()}


def test_build_writes_the_views_and_sizes_of_every_cell(tmp_path):
    written = {path.relative_to(tmp_path).as_posix() for path in build(tmp_path)}
    assert written == {f"spice/{name}.{kind}" for name in CELLS for kind in ("spice", "param")} \
        | {f"gds/{name}.gds" for name, entry in CELLS.items() if entry.drawn} | {"spice/adc_bias.param"}
