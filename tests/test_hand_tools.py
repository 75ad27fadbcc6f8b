# ============================================================================
# test_hand_tools.py : hand-check scripts of the comparator benches in tools/
# ============================================================================

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"


def load(name):
    spec = importlib.util.spec_from_file_location(name, TOOLS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ----------------------------------------------------------- meta_waveform ---

def waveform(path, tau=240e-12, sense=1, resolve=4.8e-9):
    """Two CLK periods, whose rising edges lie at 15.625 ns and 46.875 ns, with
    x1 - x2 growing as exp(t / tau) after the second and the outputs parting
    at that edge plus resolve."""
    edge  = 46.875e-9
    time  = np.arange(0, 70e-9, 5e-12)
    clk   = np.where((time % 31.25e-9) >= 15.625e-9, 1.2, 0.0)
    after = np.clip(time - edge, 0, None)
    gap   = np.minimum(1e-4 * np.exp(after / tau), 1.2)
    split = np.clip((time - edge - resolve) / 1e-9 + 0.5, 0, 1) * 1.2
    outp, outn = (split, 1.2 - split) if sense > 0 else (1.2 - split, split)
    rows = np.column_stack([time, clk, 0.6 + sense * gap / 2, 0.6 - sense * gap / 2, outp, outn])
    np.savetxt(path, rows, header="time clk x1 x2 outp outn", comments="")
    return path


def run_tool(path):
    return subprocess.run([sys.executable, str(TOOLS / "meta_waveform.py"), str(path)],
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("sense, name", [(1, "meta_plus.txt"), (-1, "meta_minus.txt")])
def test_waveform_tau_and_decision_time(tmp_path, sense, name):
    result = run_tool(waveform(tmp_path / name, sense=sense))
    assert result.returncode == 0, result.stderr
    figures = {line.split()[0]: line.split()[1] for line in result.stdout.splitlines()}
    assert float(figures["tau"]) == pytest.approx(240.0, rel=0.01)
    # The outputs differ by VDD / 2 once split reaches 0.9 of VDD, 0.25 ns past resolve.
    assert float(figures["t_decide"]) == pytest.approx(5.05, abs=0.01)
    tamp = 5.05e-9 - 240e-12 * math.log(1.2 / (0.8 / 1024 * 0.9 / 4))
    assert float(figures["Tamp"]) == pytest.approx(tamp * 1e9, abs=0.02)


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_decision"])
def test_waveform_bad_input_fails(tmp_path, damage):
    path = tmp_path / "meta_plus.txt"
    if damage == "garbled":
        waveform(path)
        path.write_text(path.read_text().replace("e-", "x-", 5))
    elif damage == "no_decision":
        waveform(path, resolve=60e-9)
    result = run_tool(path)
    assert result.returncode != 0


# ------------------------------------------------------------ offset_draws ---

CELLS = """X0 p1__a_1 INP__l tail VSS sg13_lv_nmos w=8u l=1.2u
X1 tail INN p2 VSS sg13_lv_nmos w=8u l=1.2u
X2 x1 x2__b p1__c VSS sg13_lv_nmos w=3u l=0.6u
X3 x2 x1 p2 VSS sg13_lv_nmos w=3u l=0.6u
X4 x1 x2 VDD VDD sg13_lv_pmos w=1.5u l=0.3u
X5 x2 x1 VDD VDD sg13_lv_pmos w=1.5u l=0.3u
X6 p1 clki VDD VDD sg13_lv_pmos w=1u l=0.13u
"""


def test_core_devices_found_by_their_nets():
    tool = load("offset_draws")
    assert tool.core_devices(CELLS) == {"MI1": "x0", "MI2": "x1", "ML1": "x2", "ML2": "x3",
                                        "ML3": "x4", "ML4": "x5"}


@pytest.mark.parametrize("damage", ["missing", "twice"])
def test_core_devices_missing_or_twice_fails(damage):
    tool = load("offset_draws")
    cells = CELLS.replace("X5 x2 x1", "X5 y2 x1") if damage == "missing" else CELLS + "X7 p2 INN tail VSS sg13_lv_nmos w=8u l=1.2u\n"
    with pytest.raises(SystemExit):
        tool.core_devices(cells)


# ----------------------------------------------------- comparator figures ---

def values_file(path, drop=None):
    rows = ["row,where,value,unit,netlist"]
    tool = load("comparator_calibration")
    for corner in ("tt", "ss_hot", "ff_cold"):
        for index, (row, where) in enumerate(tool.ROWS.values()):
            if (row, corner) != drop:
                rows.append(f'{row},"{where.format(corner=corner)}",{index + 1}.5,x,layout')
    path.write_text("\n".join(rows) + "\n")
    return path


def test_calibration_reads_every_figure_of_each_corner(tmp_path):
    tool = load("comparator_calibration")
    found = tool.figures(values_file(tmp_path / "values.csv"))
    assert set(found) == {"tt", "ss_hot", "ff_cold"}
    assert found["ss_hot"]["offset_mv"] == 4.5 and found["ff_cold"]["kickback_lsb"] == 6.5


def test_calibration_of_a_missing_figure_fails(tmp_path):
    tool = load("comparator_calibration")
    with pytest.raises(SystemExit, match="no figure comparator_kickback at ff_cold"):
        tool.figures(values_file(tmp_path / "values.csv", drop=("comparator_kickback", "ff_cold")))


# ------------------------------------------------------------ dac_settling ---

def decay(tau=2e-9, start=500e-9, step=0.1):
    """A top plate that steps by step at start and settles as exp(-t / tau)."""
    time = np.arange(400e-9, 760e-9, 10e-12)
    error = np.where(time >= start, step * np.exp(-(time - start) / tau), 0.0)
    return time, error


@pytest.mark.parametrize("sign", [1, -1], ids=["rising", "falling"])
def test_settling_time_of_an_exponential(sign):
    """A 0.1 V step of 2 ns settles to 195 uV in 2 ns x ln(0.1 / 195.3e-6) = 12.48 ns, either sense."""
    tool = load("dac_settling")
    time, error = decay()
    found = tool.last_outside(time, sign * error, 500e-9, 760e-9, tool.QUARTER)
    assert found == pytest.approx(2e-9 * math.log(0.1 / tool.QUARTER), abs=20e-12)


def test_settling_time_takes_the_last_excursion():
    """A second excursion past the bound after the first has settled sets the time."""
    tool = load("dac_settling")
    time, error = decay()
    error = error + np.where((time > 540e-9) & (time < 541e-9), 2 * tool.QUARTER, 0.0)
    assert tool.last_outside(time, error, 500e-9, 760e-9, tool.QUARTER) == pytest.approx(41e-9, abs=20e-12)


@pytest.mark.parametrize("case", ["never_outside", "outside_at_stop"])
def test_settling_time_undecided_fails(case):
    tool = load("dac_settling")
    time, error = decay(step=1e-4 if case == "never_outside" else 0.1, tau=2e-9 if case == "never_outside" else 1e-6)
    with pytest.raises(SystemExit, match="never exceeds" if case == "never_outside" else "still beyond"):
        tool.last_outside(time, error, 500e-9, 760e-9, tool.QUARTER)


def test_settling_run_without_its_netlists_fails(tmp_path):
    tool = load("dac_settling")
    with pytest.raises(SystemExit, match="missing"):
        tool.run(tmp_path, "50p")


# ------------------------------------------------------ extracted_figures ---

def run_folder(tmp_path, post="unit_ff = 33.8788\ncp_ff = 56.4153\n", vcm=".param vcm = 0.41"):
    cdac = tmp_path / "spec" / "cdac_weights" / "ss_hot"
    trip = tmp_path / "spec" / "comparator_trip" / "ss_hot"
    cdac.mkdir(parents=True)
    trip.mkdir(parents=True)
    (cdac / "post.log").write_text(post)
    (trip / "cells.spice").write_text(".subckt adc_comparator INP INN CLK OUTP OUTN VDD VSS\n.ends\n")
    (trip / "run.sp").write_text(f"* run at ss\n.temp 125\n.param vdd=1.08\n.include cells.spice\n{vcm}\n"
                                 ".param vrefp = 0.9\nVDD vdd 0 {vdd}\n")
    return tmp_path


def test_extracted_figures_read_the_cdac_run(tmp_path):
    tool = load("extracted_figures")
    assert tool.cdac_figures(run_folder(tmp_path)) == {"unit_ff": 33.8788, "cp_ff": 56.4153}


@pytest.mark.parametrize("post", ["unit_ff = 33.8788\n", "unit_ff = 33.8788\ncp_ff = 56.4\ncp_ff = 56.4\n",
                                  "unit_ff = 33.8788\ncp_ff = fifty\n"], ids=["missing", "twice", "garbled"])
def test_extracted_figures_of_a_broken_cdac_run_fail(tmp_path, post):
    tool = load("extracted_figures")
    with pytest.raises(tool.ToolError):
        tool.cdac_figures(run_folder(tmp_path, post=post))


def test_extracted_figures_without_a_run_fail(tmp_path):
    tool = load("extracted_figures")
    with pytest.raises(tool.ToolError, match="no cdac_weights run"):
        tool.cdac_figures(tmp_path)
    with pytest.raises(tool.ToolError, match="no comparator_trip run"):
        tool.comparator_deck(tmp_path)


def test_extracted_figures_deck_holds_the_corner_and_the_cells(tmp_path):
    tool = load("extracted_figures")
    deck = tool.comparator_deck(run_folder(tmp_path))
    assert deck.index(".temp 125") < deck.index(".subckt adc_comparator") < deck.index(".param vcm = 0.41")
    assert ".include cells.spice" not in deck and ".param vrefp" not in deck
    assert deck.rstrip().endswith(".end") and "input_clk_high_f" in deck


def test_extracted_figures_deck_without_vcm_fails(tmp_path):
    tool = load("extracted_figures")
    with pytest.raises(tool.ToolError, match="no .param vcm"):
        tool.comparator_deck(run_folder(tmp_path, vcm=""))


def test_extracted_figures_file_is_read_back(tmp_path):
    from blocksizer.design import load as design
    from blocksizer.extracted import read_figures
    tool = load("extracted_figures")
    path = tmp_path / "extracted.toml"
    figures = {"unit_ratio": 1.0223, "array_parasitic_ff": 56.4153, "comparator_input_ff": 82.5755}
    path.write_text(tool.text(figures, "abc", "python3 tools/extracted_figures.py", design(), "signoff sim"))
    found = read_figures(path)
    assert found.comparator_input == pytest.approx(82.5755e-15)
    assert found.input_pair == design().comparator.input_pair
