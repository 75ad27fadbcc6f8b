# ============================================================================
# test_kit.py : kit name and kit folder checks
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

from blocksizer import kit
from blocksizer.kit import KitError, kit_root

PROJECT = Path(__file__).resolve().parents[1]


def test_wrong_kit_named(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError) as error:
        kit_root()
    assert "nokit" in str(error.value)
    assert "ihp-sg13g2" in str(error.value)


def test_wrong_kit_stops_build(tmp_path):
    environment = dict(os.environ, PDK="nokit")
    result = subprocess.run([sys.executable, "-m", "blocksizer", "build", "--out", str(tmp_path)],
                            cwd=PROJECT, env=environment, capture_output=True, text=True, timeout=120)
    assert result.returncode == 2, result.stderr
    assert "nokit" in result.stderr
    assert list(tmp_path.rglob("*")) == []


def test_kit_root_unset(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit_root()


# --------------------------------------------------------------------- MIM ---

def test_mim_facts_of_the_kit():
    from blocksizer.kit import mim
    kit = mim()
    assert (kit.mismatch, kit.density, kit.perimeter) == (0.01, 1.5e-15, 40e-18)
    # 1.5 fF/um^2 x 9 um^2 + 0.04 fF/um x 12.3 um = 13.992 fF
    assert kit.capacitance(2.4, 3.75) == pytest.approx(13.992e-15, rel=1e-6)
    assert kit.sigma(9.0) == pytest.approx(0.01 / 3, rel=1e-12)


@pytest.mark.parametrize("name, old, new", [
    ("capacitors_mod_mismatch.lib", "agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))", "agauss(1, 0.01, (mm_ok != 1 ? 0 : 3))"),
    ("capacitors_mod_mismatch.lib", "agauss(1, 0.01,", "agauss(1, 0.0x1,"),
    ("capacitors_mod_mismatch.lib", "/sqrt(l*w*1e12)", "/(l*w*1e12)"),
    ("capacitors_mod_mismatch.lib", ".subckt cap_cmim", ".subckt cap_other"),
    ("cornerCAP.lib", ".param cap_carea = 1.5E-15", ".param cap_carea = -1.5E-15"),
    ("cornerCAP.lib", ".LIB cap_typ\n", ".LIB cap_none\n"),
    ("capacitors_mod.lib", "CJSW=40E-18", "CJSW=forty"),
    ("capacitors_mod.lib", "CJSW=40E-18", "CJX=40E-18"),
])
def test_garbled_mim_library_fails(mim_library, name, old, new):
    from blocksizer.kit import mim
    with pytest.raises(KitError):
        mim(mim_library(name, old, new))


def test_missing_mim_library_fails(mim_library):
    from blocksizer.kit import mim
    folder = mim_library()
    (folder / "cornerCAP.lib").unlink()
    with pytest.raises(KitError, match="missing"):
        mim(folder)


def test_mim_facts_against_ngspice(tmp_path):
    # 200 units of 2.4 x 3.75 um under a 1 V/us ramp: I = C dV/dt gives each
    # capacitance, and the mismatch library draws each unit on its own
    from blocksizer.kit import kit_root, mim, model_folder
    import numpy as np
    kit = mim()
    units = 200
    lines = ["cap_cmim units under a ramp", f".lib {model_folder() / 'cornerCAP.lib'} cap_typ_mismatch",
             "Vramp top 0 pwl(0 0 1u 1)"]
    for unit in range(units):
        lines += [f"Vsense{unit} top plate{unit} 0", f"XC{unit} plate{unit} 0 cap_cmim w=2.4u l=3.75u"]
    lines += [".control", "tran 10n 1u"]
    lines += [f"meas tran unit{unit} find i(Vsense{unit}) at=0.5u" for unit in range(units)]
    lines += [".endc", ".end"]
    (tmp_path / "units.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text((kit_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text())
    result = subprocess.run(["ngspice", "-b", "units.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr[-2000:]
    values = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].startswith("unit") and words[1] == "=":
            values[words[0]] = float(words[2]) / 1e6
    assert len(values) == units, f"ngspice measured {len(values)} of {units} units"
    capacitance = np.array(list(values.values()))
    sigma = capacitance.std(ddof=1) / capacitance.mean()
    # mean within 0.5 %, sigma within 25 % (its standard error is 5 % at 200 units)
    assert capacitance.mean() == pytest.approx(kit.capacitance(2.4, 3.75), rel=5e-3)
    assert sigma == pytest.approx(kit.sigma(9.0), rel=0.25)
    assert not sigma == pytest.approx(2 * kit.sigma(9.0), rel=0.25)


def test_mim_typical_density_must_agree():
    from blocksizer.kit import Mim
    with pytest.raises(ValueError, match="corner typ"):
        Mim(0.01, 1.5e-15, 40e-18, (("typ", 1.6e-15), ("bcs", 1.35e-15)))
    with pytest.raises(ValueError):
        Mim(0.01, 1.5e-15, 40e-18).capacitance(2.4, 3.75, "nocorner")


# ------------------------------------------------------------ PCell library ---

LOAD = ("import os, tempfile; from blocksizer.kit import pcell_library; pcell_library(); "
        "assert tempfile.gettempdir() == os.environ['TMPDIR'], tempfile.gettempdir()")


def test_pcell_library_loads_alongside_others(tmp_path):
    """The kit writes its preprocessed PCell modules under fixed names in the
    temp folder and deletes them, so eight loads at once with one temp folder
    failed 9 times in 40 before each load had a folder of its own."""
    environment = {**os.environ, "TMPDIR": str(tmp_path),
                   "PYTHONPATH": str(PROJECT)}
    for _ in range(3):
        loads = [subprocess.Popen([sys.executable, "-c", LOAD], env=environment,
                                  stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
                 for _ in range(8)]
        for load in loads:
            _, error = load.communicate(timeout=120)
            assert load.returncode == 0, error[-1000:]
    assert list(tmp_path.iterdir()) == []


# -------------------------------------------------------------------- grid ---

@pytest.mark.parametrize("value, grid, up, result", [
    (116.6651, 0.005, False, 116.665),
    (116.6676, 0.005, False, 116.67),
    (0.301, 0.01, True, 0.31),
    (0.30, 0.01, True, 0.30),
    (0.3000000001, 0.01, True, 0.30),       # within the rounding of a product
    (0.2999, 0.01, True, 0.30),
])
def test_on_grid(value, grid, up, result):
    assert kit.on_grid(value, grid, up=up) == result


def test_on_grid_takes_the_kit_grid_by_default():
    assert kit.RULES.grid == 0.005
    assert kit.on_grid(1.0026) == 1.005
    assert kit.on_grid(1.0026, 0.01) == 1.0
