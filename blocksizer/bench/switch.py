# ============================================================================
# bench/switch.py : on-resistance figures and table of switches_ron
# ============================================================================
"""Post script of benches/switches_ron.sp."""

import csv
import os
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from blocksizer.bench import BenchError, main, records
from blocksizer.cells.cdac import GROUP_UNITS, GROUPS as PLATE_OF
from blocksizer.equations import Port
from blocksizer.switch_levels import PLATE_LEVELS, RAMP_LEVELS, STEP_V, VIN_LEVELS

# plates in the deck's record order, the units of each group, and the groups
# with a VREFP switch, which are all but the ramp unit
RAMP_UNIT    = "R"
GROUPS       = list(PLATE_OF.values())
PLATES       = GROUPS + ["TOP", "REF"]
UNITS        = {PLATE_OF[group]: units for group, units in GROUP_UNITS}
VREFP_GROUPS = [PLATE_OF[group] for group, _ in GROUP_UNITS if group != RAMP_UNIT]
RAMP_PLATE   = PLATE_OF[RAMP_UNIT]

# group size that the scaled resistances are referred to
REFERRED_UNITS = Port.group_units

# plate to pin of a VIN, RAMP or VCM reading, and the fine sweep's step
ACROSS_V    = 0.01
FINE_STEP_V = 0.001
FINE_STEPS  = round(STEP_V / FINE_STEP_V)

# voltage tolerance of a reading, and the share of a state's current and the
# junction leakage that may miss its intended pin
VOLTS_TOLERANCE = 0.5e-3
CURRENT_SHARE   = 0.01
LEAKAGE_A       = 50e-9

TABLE   = "switch_ron.csv"
COLUMNS = ["plate", "pin", "pin_v", "plate_v", "current_a", "ron_ohm", "scale", "referred_ohm"]


def ramp_across(level: float) -> float:
    """BR 10 mV above RAMP, or below it where that would pass the ladder's top."""
    return ACROSS_V if level + ACROSS_V <= RAMP_LEVELS[-1] + FINE_STEP_V / 2 else -ACROSS_V


@dataclass(frozen=True)
class State:
    """One swept state of the deck: its record tag, the pin that the measured
    plates reach, their figures, each coarse point's pin level (None for any)
    and plate voltage less pin voltage, and for a state with a fine sweep,
    its coarse levels and the plate voltage less pin voltage of a level."""

    tag:     str
    pin:     str
    figures: dict
    points:  list
    scaled:  bool
    sweep:   list = None
    across:  Callable = None


STATES = [
    State("vin", "VIN", {group: "vin_ron_ohm" for group in GROUPS},
          [(level, ACROSS_V) for level in VIN_LEVELS], True,
          VIN_LEVELS, lambda level: ACROSS_V),
    State("vrefp", "VREFP", {group: "vrefp_ron_ohm" for group in VREFP_GROUPS},
          [(Port.vrefp, level - Port.vrefp) for level in PLATE_LEVELS[:-1] + [Port.vrefp - ACROSS_V]], True),
    State("vrefn", "VREFN", {group: "vrefn_ron_ohm" for group in GROUPS},
          [(Port.vrefn, level - Port.vrefn) for level in [Port.vrefn + ACROSS_V] + PLATE_LEVELS[1:]], True),
    State("ramp", "RAMP", {RAMP_PLATE: "ramp_ron_ohm"},
          [(level, ramp_across(level)) for level in RAMP_LEVELS], False,
          RAMP_LEVELS, ramp_across),
    State("vcm", "VCM", {"TOP": "top_ron_ohm", "REF": "ref_ron_ohm"},
          [(None, ACROSS_V)], False),
]

TAGS = [state.tag for state in STATES] + [f"{state.tag}_fine" for state in STATES if state.sweep]


# ----------------------------------------------------------------- readings ---

def point_rows(reading: list, state: State, pin_level, across: float, tag: str) -> list:
    """Table rows of one record, one a measured switch.

    A record holds the pin's voltage and current, then the 13 plate voltages
    and the 13 plate currents, each current into its source's positive node.
    The current that leaves a plate into the cell is the negative of its
    source's, and the sum over the measured plates must reach the intended
    pin, so that a second closed switch cannot read as a low resistance."""
    pin_volts, intake = reading[:2]
    volts    = dict(zip(PLATES, reading[2:2 + len(PLATES)]))
    currents = dict(zip(PLATES, reading[2 + len(PLATES):]))
    where = f"{state.pin} at {pin_volts:g} V"
    if pin_level is not None and abs(pin_volts - pin_level) > VOLTS_TOLERANCE:
        raise BenchError(f"record {tag}: {state.pin} reads {pin_volts:g} V, not {pin_level:g} V")

    # Measured switches
    rows, total = [], 0.0
    for plate in state.figures:
        difference = volts[plate] - pin_volts
        if abs(difference - across) > VOLTS_TOLERANCE:
            raise BenchError(f"{where}: {plate} stands {difference * 1e3:g} mV from it, not {across * 1e3:g} mV")
        flow = -currents[plate]
        if flow == 0 or (flow > 0) != (difference > 0):
            raise BenchError(f"{where}: {plate} carries {flow:g} A at {difference * 1e3:g} mV, "
                             "no current or one of the wrong sign")
        total += flow
        scale = UNITS[plate] / REFERRED_UNITS if state.scaled else 1.0
        resistance = difference / flow
        rows.append({"plate": plate, "pin": state.pin, "pin_v": pin_volts, "plate_v": volts[plate],
                     "current_a": flow, "ron_ohm": resistance, "scale": scale,
                     "referred_ohm": resistance * scale})

    # Intended pin
    # A second closed switch carries microamperes at the least; the pins'
    # junctions leak tens of nanoamperes at ff and 125 C.
    if abs(total - intake) > CURRENT_SHARE * abs(intake) + LEAKAGE_A:
        raise BenchError(f"{where}: the plates send {total:g} A and {state.pin} takes {intake:g} A, "
                         "so another switch conducts")
    return rows


def tagged(text: str, tag: str, points: list) -> list:
    """The records of tag, which must be one a point."""
    readings = records(text, tag, 2 + 2 * len(PLATES))
    if len(readings) != len(points):
        raise BenchError(f"the log has {len(readings)} records {tag}, not {len(points)}")
    return readings


def worst_steps(state: State, coarse: list) -> list:
    """Coarse level numbers of each measured switch's largest resistance, the
    first in level order where two are equal, as the deck picks them."""
    found = set()
    for plate in state.figures:
        readings = [row["ron_ohm"] for row in coarse if row["plate"] == plate]
        found.add(readings.index(max(readings)))
    return sorted(found)


def fine_levels(state: State, worst: list) -> list:
    """1 mV steps over the two coarse steps next to each worst coarse level,
    without the coarse levels. A smooth peak between coarse levels lies
    within the two steps next to the largest coarse reading."""
    found = []
    for step in range(len(state.sweep) - 1):
        if step in worst or step + 1 in worst:
            found += [round(state.sweep[0] + (step * FINE_STEPS + k) * FINE_STEP_V, 6) for k in range(1, FINE_STEPS)]
    return found


def state_rows(text: str, state: State) -> list:
    """Table rows of one state, coarse then fine, one a measured switch and point."""
    rows = []
    for reading, (pin_level, across) in zip(tagged(text, state.tag, state.points), state.points):
        rows += point_rows(reading, state, pin_level, across, state.tag)
    if not state.sweep:
        return rows

    # Fine sweep
    tag    = f"{state.tag}_fine"
    worst  = worst_steps(state, rows)
    levels = fine_levels(state, worst)
    about  = ", ".join(f"{state.sweep[step]:g} V" for step in worst)
    readings = records(text, tag, 2 + 2 * len(PLATES))
    for number, reading in enumerate(readings, 1):
        if not any(abs(reading[0] - level) <= VOLTS_TOLERANCE for level in levels):
            raise BenchError(f"record {tag} {number}: {state.pin} reads {reading[0]:g} V, outside the fine "
                             f"sweep about the worst coarse levels ({about})")
    if len(readings) != len(levels):
        raise BenchError(f"the log has {len(readings)} records {tag}, not {len(levels)}")
    for reading, level in zip(readings, levels):
        rows += point_rows(reading, state, level, state.across(level), tag)
    return rows


def measure(text: str) -> tuple:
    """(figures, table rows) of the log."""
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:1] == ["record"] and (len(words) < 2 or words[1] not in TAGS):
            raise BenchError(f"log line {line_number}: a record of no state, {line.strip()!r}")
    figures, table = {}, []
    for state in STATES:
        rows = state_rows(text, state)
        for row in rows:
            name = state.figures[row["plate"]]
            figures[name] = max(figures.get(name, 0.0), row["referred_ohm"])
        table += rows
    return figures, table


def compute(text: str) -> dict:
    """Figures of benches/switches_ron.sp.

    Each figure is the worst on-resistance of its switches over their
    levels, that of a group's VIN, VREFP or VREFN switch referred to a group
    of 8 units by its units over 8. A VIN or RAMP switch and a top-plate
    switch are read with their plate 10 mV from the pin, and a reference
    switch as the chord from its reference to the plate. The VIN and RAMP
    switches are read in 50 mV steps and then in 1 mV steps about each one's
    worst, and the worst of both counts."""
    return measure(text)[0]


# ------------------------------------------------------------------- table ---

def write_table(path: Path, rows: list) -> None:
    try:
        with open(path, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=COLUMNS)
            writer.writeheader()
            for row in rows:
                writer.writerow({name: value if isinstance(value, str) else f"{value:.6g}"
                                 for name, value in row.items()})
    except OSError as error:
        raise BenchError(f"cannot write {path}: {error}") from None


def compute_and_write(text: str) -> dict:
    """compute(text), with the table of every switch and level written to
    switch_ron.csv in $SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    figures, rows = measure(text)
    write_table(Path(folder) / TABLE, rows)
    return figures


if __name__ == "__main__":
    sys.exit(main(compute_and_write))
