#!/usr/bin/env python3
# ============================================================================
# unit_margins.py : the study's margins as the unit shrinks and grows
# ============================================================================

import argparse
import sys
from pathlib import Path

from blocksizer import design as designs
from blocksizer import optimise

LEAST, GREATEST, FINE = optimise.RANGES["unit_length"]    # um


# ----------------------------------------------------------------- the steps ---

class Steps:
    """The design's constraints and column current at unit lengths, each evaluated once."""

    def __init__(self, design: designs.Design):
        self.design = design
        self.found = {}

    def at(self, length: float) -> tuple:
        """(checks, column current) at a unit length, the DNL share beside its bound."""
        length = optimise._grid("unit_length", length)
        if length not in self.found:
            trial = optimise.with_unit(self.design, length)
            held = optimise.constraints(trial)
            shares = [optimise.Check("dnl_share", check.where, check.chance.share, check.bound, True)
                      for check in held if isinstance(check, optimise.ChanceCheck)]
            self.found[length] = (held + shares, optimise.column_current(trial))
        return self.found[length]


def lengths(start: float, stop: float, step: float) -> list:
    """Unit lengths from start towards stop by step, on the study's grid, stop included."""
    count = int(round(abs(stop - start) / step + 1e-9))
    sense = 1 if stop >= start else -1
    found = [optimise._grid("unit_length", start + sense * step * index) for index in range(count + 1)]
    if found[-1] != optimise._grid("unit_length", stop):
        found.append(optimise._grid("unit_length", stop))
    return found


def crossings(steps: Steps, coarse: list) -> dict:
    """{constraint: (held, failed, check)} on the fine grid, walking from the coarse step before each failure."""
    failures = optimise.first_failures([(length, steps.at(length)[0]) for length in coarse])
    found = {}
    for key, (length, check) in failures.items():
        index = coarse.index(length)
        if index == 0:
            found[key] = (None, length, check)
            continue
        walk = lengths(coarse[index - 1], length, FINE)
        failed, fine_check = optimise.first_failures([(fine, steps.at(fine)[0]) for fine in walk])[key]
        found[key] = (walk[walk.index(failed) - 1], failed, fine_check)
    return found


# ----------------------------------------------------------------- printing ---

def table(steps: Steps, coarse: list, width: float) -> list:
    keys = [f"{check.name} {check.where}" for check in steps.at(coarse[0])[0]]
    lines = ["columns:"] + [f"  {number:>2}  {key}" for number, key in enumerate(keys, 1)]
    lines.append(f"{'length':>7} {'area':>7} {'current':>8}  "
                 + " ".join(f"{number:>6}" for number in range(1, len(keys) + 1)))
    for length in coarse:
        held, current = steps.at(length)
        lines.append(f"{length:7.3f} {length * width:7.3f} {current:8.3f}  "
                     + " ".join(f"{check.margin * 100:+6.1f}" for check in held))
    return lines


def summary(found: dict, width: float) -> list:
    lines = []
    for key, (held, failed, check) in sorted(found.items(), key=lambda item: item[1][1], reverse=True):
        sense = "<=" if check.most else ">="
        kept = "at the design" if held is None else f"held at {held:.3f} um ({held * width:.3f} um2)"
        count = f", {check.chance.count} of {check.chance.sets} sets" if isinstance(check, optimise.ChanceCheck) else ""
        lines.append(f"  {key:<28} fails at {failed:.3f} um ({failed * width:.3f} um2), "
                     f"{check.value:.4g} {sense} {check.bound:.4g} {check.unit}{count}, {kept}")
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Margins of the study's constraints as the unit shrinks and grows.")
    parser.add_argument("--design", type=Path, default=designs.DESIGN)
    parser.add_argument("--step", type=float, default=0.05, help="um of unit length between printed steps")
    arguments = parser.parse_args(argv)
    if not (FINE <= arguments.step <= GREATEST - LEAST):
        raise SystemExit(f"--step must lie from {FINE} um to {GREATEST - LEAST:.3f} um, not {arguments.step}")

    design = designs.load(arguments.design)
    steps = Steps(design)
    width = design.cdac.unit_width
    start = design.cdac.unit_length
    print(f"design {arguments.design}, unit {width} um x {start} um ({width * start:.3f} um2)")
    print("constraints:")
    print("\n".join("  " + check.line() for check in optimise.constraints(design)))
    print(f"worst of 40 above {optimise.DNL_SHOWN} LSB, with the systematic terms:")
    print("\n".join(f"  {corner:<8} {chance.text()}" for corner, chance in optimise.shown_chances(design).items()))
    sys.stdout.flush()

    for name, stop in (("shrinking", LEAST), ("growing", GREATEST)):
        coarse = lengths(start, stop, arguments.step)
        print(f"\n{name}: margins in %, every {arguments.step} um of unit length")
        print("\n".join(table(steps, coarse, width)))
        print(f"{name}: first failure of each constraint on the {FINE} um grid")
        print("\n".join(summary(crossings(steps, coarse), width)) or "  none")
        first, last = steps.at(coarse[0])[1], steps.at(coarse[-1])[1]
        change = (last - first) / ((coarse[-1] - coarse[0]) * width)
        print(f"{name}: column current at ff_cold {first:.3f} uA to {last:.3f} uA, {change:+.4f} uA a um2")
        sys.stdout.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())
