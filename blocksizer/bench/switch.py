# ============================================================================
# bench/switch.py : on-resistance figures and table of switches_ron
# ============================================================================
"""Post script of benches/switches_ron.sp."""

import csv
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from blocksizer.bench import BenchError, main, records
from blocksizer.cells.cdac import GROUP_UNITS, GROUPS as PLATE_OF

# plates in the deck's record order, and the units of each group
PLATES = ["BU1", "BU2", "BU3", "BU4", "BU5", "BU6", "BU7", "BB4", "BB2", "BB1", "BR", "TOP", "REF"]
GROUPS = PLATES[:11]
UNITS  = {PLATE_OF[group]: units for group, units in GROUP_UNITS}

# group size that the scaled resistances are referred to
REFERRED_UNITS = 8

# voltage tolerance of a reading, and the share of a state's current and the
# junction leakage that may miss its intended pin
VOLTS_TOLERANCE = 0.5e-3
CURRENT_SHARE   = 0.01
LEAKAGE_A       = 50e-9

TABLE   = "switch_ron.csv"
COLUMNS = ["plate", "pin", "pin_v", "plate_v", "current_a", "ron_ohm", "scale", "referred_ohm"]


def levels(start: float, stop: float, step: float = 0.05) -> list:
    return [start + k * step for k in range(round((stop - start) / step) + 1)]


@dataclass(frozen=True)
class State:
    """One swept state of the deck: its record tag, the pin that the measured
    plates reach, their figures, and each point's pin level (None for any)
    and plate voltage less pin voltage."""

    tag:     str
    pin:     str
    figures: dict
    points:  list
    scaled:  bool


STATES = [
    State("vin", "VIN", {group: "vin_ron_ohm" for group in GROUPS},
          [(level, 0.01) for level in levels(0.10, 0.90)], True),
    State("vrefp", "VREFP", {group: "vrefp_ron_ohm" for group in GROUPS[:10]},
          [(0.90, level - 0.90) for level in levels(0.10, 0.85) + [0.89]], True),
    State("vrefn", "VREFN", {group: "vrefn_ron_ohm" for group in GROUPS},
          [(0.10, level - 0.10) for level in [0.11] + levels(0.15, 0.90)], True),
    State("ramp", "RAMP", {"BR": "ramp_ron_ohm"},
          [(level, 0.01) for level in levels(0.0, 0.95)] + [(1.00, -0.01)], False),
    State("vcm", "VCM", {"TOP": "top_ron_ohm", "REF": "ref_ron_ohm"},
          [(None, 0.01)], False),
]


# ----------------------------------------------------------------- readings ---

def state_rows(text: str, state: State) -> list:
    """Table rows of one state, one a measured switch and point.

    A record holds the pin's voltage and current, then the 13 plate voltages
    and the 13 plate currents, each current into its source's positive node.
    The current that leaves a plate into the cell is the negative of its
    source's, and the sum over the measured plates must reach the intended
    pin, so that a second closed switch cannot read as a low resistance."""
    readings = records(text, state.tag, 2 + 2 * len(PLATES))
    if len(readings) != len(state.points):
        raise BenchError(f"the log has {len(readings)} records {state.tag}, not {len(state.points)}")
    rows = []
    for reading, (pin_level, across) in zip(readings, state.points):
        pin_volts, intake = reading[:2]
        volts    = dict(zip(PLATES, reading[2:2 + len(PLATES)]))
        currents = dict(zip(PLATES, reading[2 + len(PLATES):]))
        where = f"{state.pin} at {pin_volts:g} V"
        if pin_level is not None and abs(pin_volts - pin_level) > VOLTS_TOLERANCE:
            raise BenchError(f"record {state.tag}: {state.pin} reads {pin_volts:g} V, not {pin_level:g} V")

        # Measured switches
        total = 0.0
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


def measure(text: str) -> tuple:
    """(figures, table rows) of the log."""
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
    switch as the chord from its reference to the plate."""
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
