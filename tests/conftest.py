# ============================================================================
# conftest.py : shared fixtures of the blocksizer tests
# ============================================================================

import subprocess
from pathlib import Path

import pytest

from blocksizer.design import load
from blocksizer.kit import MIM_LIBRARIES, kit_root, model_folder
from framing import deck_body

STANDIN = Path(__file__).resolve().parent / "cases" / "comparator_noise_standin.spice"


@pytest.fixture(scope="session")
def canvas():
    """The default comparator drawn once for the whole session."""
    return load().comparator.layout()


@pytest.fixture
def mim_library(tmp_path):
    """A function that copies the kit's MIM libraries, with old replaced by new once in one of them."""
    def copy(name=None, old=None, new=None):
        for library in MIM_LIBRARIES:
            (tmp_path / library).write_text((model_folder() / library).read_text())
        if name:
            text = (tmp_path / name).read_text()
            assert old in text, f"{old!r} is not in the kit's {name}"
            (tmp_path / name).write_text(text.replace(old, new, 1))
        return tmp_path
    return copy


@pytest.fixture
def standin(tmp_path):
    """A function that runs a bench deck on the behavioural latch of
    tests/cases/comparator_latch.spice, framed the way signoff frames a run
    (a title, the supply parameter and the cells, then the deck without its
    title), and returns the run folder holding run.log."""
    project = Path(__file__).resolve().parents[1]

    def run(bench, cells=project / "tests" / "cases" / "comparator_latch.spice", **parameters):
        values = {"offset": 0.5e-3, "tau": 200e-12, "kick_current": 0.5e-9, "excursion_cap": 10e-15,
                  "toggle_cap": 2e-18, "eval_current": 32e-6}
        values.update(parameters)
        body = deck_body(project / "benches" / f"{bench}.sp")
        settings = " ".join(f"{name}={value!r}" for name, value in values.items())
        (tmp_path / "run.sp").write_text(f"* {bench} on the behavioural latch\n.param vdd=1.2\n"
                                         f".param {settings}\n.include {cells}\n{body}")
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                                timeout=120)
        (tmp_path / "run.log").write_text(result.stdout)
        return tmp_path
    return run


@pytest.fixture
def run_on_standin():
    """A function that runs a deck on a stand-in at tt (the noise stand-in
    unless netlist is given), framed as signoff frames a run, with the
    stand-in's text changed as given, and returns what ngspice printed."""
    def run(folder: Path, deck: Path, changes: dict = None, netlist: Path = STANDIN) -> str:
        cells = Path(netlist).read_text()
        for old, new in (changes or {}).items():
            assert old in cells, f"{old!r} is not in the stand-in"
            cells = cells.replace(old, new)
        (folder / "cells.spice").write_text(cells)
        (folder / ".spiceinit").write_text((kit_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text())
        body   = deck_body(deck)
        header = [f"* {deck.stem} on the stand-in at tt", f".lib {model_folder() / 'cornerMOSlv.lib'} mos_tt",
                  ".option seed=1", ".temp 27", ".param vdd=1.2", ".include cells.spice"]
        (folder / "run.sp").write_text("\n".join(header) + "\n" + body)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
        return result.stdout
    return run
