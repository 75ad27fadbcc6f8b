# ============================================================================
# offset_draws.py : drawn strong-arm mismatch of comparator_offset samples
# ============================================================================

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

NET = re.compile(r"__.*")

# (name, kind, gate, one of drain or source)
CORE = [
    ("MI1", "sg13_lv_nmos", "INP", "p1"),
    ("MI2", "sg13_lv_nmos", "INN", "p2"),
    ("ML1", "sg13_lv_nmos", "x2",  "p1"),
    ("ML2", "sg13_lv_nmos", "x1",  "p2"),
    ("ML3", "sg13_lv_pmos", "x2",  "x1"),
    ("ML4", "sg13_lv_pmos", "x1",  "x2"),
]
PARAMETERS = ("delvto", "factuo", "w", "l")


# ----------------------------------------------------------------- devices ---

def core_devices(cells: str) -> dict:
    """{name: instance} of the strong-arm devices, found by their nets."""
    found = {}
    for line in cells.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X"):
            continue
        drain, gate, source = (NET.sub("", word) for word in words[1:4])
        for name, kind, wanted_gate, channel in CORE:
            if words[5] == kind and gate == wanted_gate and channel in (drain, source):
                if name in found:
                    raise SystemExit(f"two devices match {name}: {found[name]} and {words[0]}")
                found[name] = words[0].lower()
    if len(found) != len(CORE):
        raise SystemExit(f"found {sorted(found)} of the strong-arm devices, not all {len(CORE)}")
    return found


def draws(folder: Path) -> dict:
    """{(name, parameter): value} of the sample run in folder."""
    devices = core_devices((folder / "cells.spice").read_text())
    kinds = {name: kind for name, kind, _, _ in CORE}
    probes = {(name, parameter): f"@n.xdut.{instance}.n{kinds[name]}[{parameter}]"
              for name, instance in devices.items() for parameter in PARAMETERS}
    deck = (folder / "run.sp").read_text()
    control = ".control\nop\nprint " + " ".join(probes.values()) + "\n.endc"
    deck = re.sub(r"(?s)^\.control.*?^\.endc", lambda _: control, deck, flags=re.MULTILINE)
    deck = deck.replace(".include cells.spice", f".include {(folder / 'cells.spice').resolve()}")
    with tempfile.TemporaryDirectory() as place:
        path = Path(place) / "draws.sp"
        path.write_text(deck)
        text = subprocess.run(["ngspice", "-b", str(path)], cwd=place, capture_output=True, text=True).stdout
    values = {}
    for key, probe in probes.items():
        match = re.search(re.escape(probe) + r" = (\S+)", text)
        if not match:
            raise SystemExit(f"{folder}: ngspice printed no {probe}")
        values[key] = float(match[1])
    return values


# -------------------------------------------------------------- prediction ---

def main() -> int:
    parser = argparse.ArgumentParser(
        description="drawn strong-arm mismatch of comparator_offset sample runs and the pin offset it predicts",
        epilog="Each folder is a sample run that signoff left (spec/comparator_offset/CORNER_sample_K). Its deck "
               "is run again as an operating point with the same header and seed, so the draws are the sample's. "
               "Set SPICE_USERINIT_DIR to the run's spice folder and PDK to ihp-sg13g2.")
    parser.add_argument("folders", nargs="+", type=Path)
    parser.add_argument("--latch-gain", type=float, default=6.94, help="latch nmos threshold to the pins")
    parser.add_argument("--gm-id", type=float, default=9.6, help="gm/Id of the input pair, 1/V")
    parser.add_argument("--base", type=float, default=0.0, help="trip point without mismatch, mV")
    args = parser.parse_args()

    print(f"{'sample':<22}{'pair_mv':>9}{'beta_pct':>10}{'latch_n_mv':>12}{'latch_p_mv':>12}{'predicted_mv':>14}")
    for folder in args.folders:
        value = draws(folder)

        def beta(name):
            return value[name, "factuo"] * value[name, "w"] / value[name, "l"]

        pair    = (value["MI1", "delvto"] - value["MI2", "delvto"]) * 1e3
        latch_n = (value["ML1", "delvto"] - value["ML2", "delvto"]) * 1e3
        latch_p = (value["ML3", "delvto"] - value["ML4", "delvto"]) * 1e3
        current = beta("MI1") / beta("MI2") - 1

        # A larger current factor on the INP side lowers the trip point.
        predicted = args.base + pair - current / args.gm_id * 1e3 + latch_n / args.latch_gain
        print(f"{folder.name:<22}{pair:>+9.3f}{current * 100:>+10.3f}{latch_n:>+12.3f}{latch_p:>+12.3f}{predicted:>+14.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
