# ============================================================================
# conftest.py : shared fixtures of the blocksizer tests
# ============================================================================

import subprocess
from pathlib import Path

import pytest

from blocksizer.cells.comparator import Comparator
from blocksizer.kit import MIM_LIBRARIES, model_folder


@pytest.fixture(scope="session")
def canvas():
    """The default comparator drawn once for the whole session."""
    return Comparator().layout()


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
        body = (project / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
        settings = " ".join(f"{name}={value!r}" for name, value in values.items())
        (tmp_path / "run.sp").write_text(f"* {bench} on the behavioural latch\n.param vdd=1.2\n"
                                         f".param {settings}\n.include {cells}\n{body}")
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                                timeout=120)
        (tmp_path / "run.log").write_text(result.stdout)
        return tmp_path
    return run
