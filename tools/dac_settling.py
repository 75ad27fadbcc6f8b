# ============================================================================
# dac_settling.py : tracking and DAC step settling against hand RC
# ============================================================================

import argparse
import math
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

PROJECT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(PROJECT))

from blocksizer import devicedata, settling               # noqa: E402
from blocksizer.design import load                        # noqa: E402
from blocksizer.kit import kit_root, model_folder         # noqa: E402

DECK = PROJECT / "tools" / "dac_settling.sp"

# ss_hot of signoff/adc.limits.toml
HEADER = [".lib {models}/cornerMOSlv.lib mos_ss", ".lib {models}/cornerCAP.lib cap_wcs",
          ".lib {models}/cornerRES.lib res_wcs", ".temp 125", ".param vdd=1.08"]

TRACK_START = 100e-9
SAMPLE      = 225e-9
STEP_START  = 500e-9
STOP        = 760e-9
QUARTER     = settling.SETTLE_LSB * settling.LSB_V


def last_outside(time, error, start, stop, bound) -> float:
    """Time after start at which error last lies beyond bound, before stop."""
    inside = (time >= start) & (time <= stop)
    outside = np.nonzero(inside & (np.abs(error) > bound))[0]
    if not len(outside):
        raise SystemExit("dac_settling: the error never exceeds its bound, so no settling time")
    index = outside[-1]
    if time[index + 1] >= stop:
        raise SystemExit(f"dac_settling: the error is still beyond its bound at {stop * 1e9:g} ns")
    return float(time[index + 1] - start)


def run(signoff: Path, max_step: str) -> dict:
    design = load()
    netlists = signoff / "netlists"
    cells = [PROJECT / "build" / "spice" / "adc_slice.spice", PROJECT / "build" / "spice" / "adc_switches.spice",
             netlists / "adc_cdac.spice", netlists / "adc_comparator.spice"]
    missing = [str(path) for path in cells if not path.is_file()]
    if missing:
        raise SystemExit(f"dac_settling: missing {', '.join(missing)}; run make views and signoff first")
    with tempfile.TemporaryDirectory(prefix="dac_settling_") as place:
        folder = Path(place)
        (folder / ".spiceinit").write_text((kit_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text())
        (folder / "cells.spice").write_text("\n".join(path.read_text() for path in cells))
        header = [line.format(models=model_folder()) for line in HEADER]
        header += [f".param vcm={design.vcm}", f".csparam max_step={max_step}", ".include cells.spice"]
        body = DECK.read_text().split("\n", 1)[1]
        (folder / "run.sp").write_text("* dac_settling at ss_hot\n" + "\n".join(header) + "\n" + body)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=1800)
        if result.returncode != 0 or "bench complete" not in result.stdout:
            raise SystemExit(f"dac_settling: ngspice failed\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
        data = np.loadtxt(folder / "waves.txt", skiprows=1)
    time, vin, bu1, br, top, ref, vcm = data.T

    # capacitances of the sizing
    array = 64 * settling.unit_f(design)
    total = settling.top_f(design)
    group = settling.group_f(design)

    # tracking: the sampled charge's error referred to VIN
    sampled = (bu1 - vin) - (top - vcm) * total / array
    track_ns = last_outside(time, sampled, TRACK_START, SAMPLE, QUARTER) * 1e9

    # one group step: the top plate to within 1/4 LSB at VIN of its final value
    final = top[-1]
    step_ns = last_outside(time, top - final, STEP_START, STOP, QUARTER * array / total) * 1e9
    moved = final - np.interp(STEP_START - 1e-9, time, top)

    # hand RC of the step through U1's VREFN switch, from its small-signal and its largest chord resistance
    width = design.switches.vrefn.width
    small = devicedata.level_ron("nmos", "ss_hot", 0.13, 0.1) / width
    chord = max(devicedata.reference_ron("nmos", "ss_hot", 0.13, plate) for plate in settling.PLATE_LEVELS[1:]) / width
    series = group * (total - group) / total
    constants = math.log(abs(moved) / (QUARTER * array / total))
    # hand RC of tracking from VREFN to 0.9 V: the group's VIN gate at 0.9 V and the top switch at VCM
    switches = design.switches
    gate = 1 / (switches.vin_n.width / devicedata.level_ron("nmos", "ss_hot", 0.5, 0.9)
                + switches.vin_p.width / devicedata.level_ron("pmos", "ss_hot", 0.5, 0.9))
    switch = devicedata.level_ron("nmos", "ss_hot", 0.5, design.vcm) / switches.vcm.width
    tau_track = gate * group + switch * total
    return {
        "max_step": max_step,
        "track_ns": track_ns,
        "track_tau_ns": tau_track * 1e9,
        "track_hand_ns": tau_track * math.log(0.8 / QUARTER) * 1e9,
        "step_ns": step_ns,
        "step_moved_mv": moved * 1e3,
        "step_constants": constants,
        "step_tau_small_ns": small * series * 1e9,
        "step_tau_chord_ns": chord * series * 1e9,
        "step_hand_low_ns": small * series * constants * 1e9,
        "step_hand_high_ns": chord * series * constants * 1e9,
        "bu1_left_uv": (bu1[-1] - 0.1) * 1e6,
        "ref_drift_uv": (ref[-1] - np.interp(STEP_START - 1e-9, time, ref)) * 1e6,
    }


def main() -> int:
    parser = argparse.ArgumentParser(description="tracking and DAC group settling of the slice at ss_hot")
    parser.add_argument("--signoff", type=Path, default=PROJECT / "build" / "signoff" / "adc",
                        help="signoff run folder holding netlists/ (default build/signoff/adc)")
    parser.add_argument("--max-step", default="50p", help="largest time step (default 50p)")
    arguments = parser.parse_args()
    for name, value in run(arguments.signoff, arguments.max_step).items():
        print(f"{name} = {value if isinstance(value, str) else f'{value:.4g}'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
