# ============================================================================
# bench/kickback.py : top-plate kickback figures of comparator_kickback
# ============================================================================
"""Post script of benches/comparator_kickback.sp."""

import math
import sys

from blocksizer.bench import PIN_LSB_V, BenchError, main, record, records
from blocksizer.bench.search import trip_point


# --------------------------------------------------------------- one sense ---

def one_sense(text: str, sense: int, trip: float, overdrive: float, count: int, half: float) -> dict:
    """Worst kick, sum and excursion of the floating run of one sense.

    The first decision of the run toggles the outputs. The kick of a decision
    is the plate voltage just before the next CLK edge less that just before
    its own, and the kicks of one run add up over its decisions.
    """
    runs = [row for row in records(text, "run", 2) if row[0] == sense]
    if len(runs) != 1:
        raise BenchError(f"sense {sense:+d}: the log has {len(runs)} floating runs, not one")
    if not math.isclose(runs[0][1], trip + sense * overdrive, rel_tol=0, abs_tol=1e-7):
        raise BenchError(f"sense {sense:+d}: the plate was charged to {runs[0][1] * 1e3:.4f} mV, "
                         f"not 2 LSB beyond the trip point {trip * 1e3:.4f} mV")

    rows = sorted((row for row in records(text, "kick", 7) if row[0] == sense), key=lambda row: row[1])
    numbers = [int(row[1]) for row in rows]
    if numbers != list(range(2, count + 2)):
        raise BenchError(f"sense {sense:+d}: floating decisions {numbers}, not 2 to {count + 1}")

    kicks, excursion = [], 0.0
    for row, following in zip(rows, rows[1:] + [None]):
        _, number, before, after, top, bottom, decision = row
        if sense * decision <= half:
            raise BenchError(f"sense {sense:+d}: decision {number:.0f} is not of its sense ({decision:g} V)")
        if not bottom - 1e-9 <= after <= top + 1e-9:
            raise BenchError(f"sense {sense:+d}: decision {number:.0f} ends outside its own extremes")
        if following is not None and not math.isclose(after, following[2], rel_tol=0, abs_tol=1e-9):
            raise BenchError(f"sense {sense:+d}: the plate after decision {number:.0f} differs "
                             f"from that before the next")
        kicks.append(after - before)
        excursion = max(excursion, top - before, before - bottom)
    return {"worst": max(kicks, key=abs), "sum": rows[-1][3] - rows[0][2], "excursion": excursion}


# ----------------------------------------------------------------- figures ---

def compute(text: str) -> dict:
    """Kickback figures of both senses.

    The deck bisects the trip point of the comparator with INP on a floating
    0.9 pF plate, then runs 20 floating decisions of each sense at 2 LSB
    beyond it.
    """
    overdrive, pin_lsb, _, _, resolution, count = record(text, "settings", 6)
    if not math.isclose(pin_lsb, PIN_LSB_V, rel_tol=1e-5):
        raise BenchError(f"the deck's pin LSB is {pin_lsb:g} V, not {PIN_LSB_V:g} V")
    if count < 1:
        raise BenchError("the deck runs no floating decision")
    supply, = record(text, "supply", 1)
    if supply <= 0:
        raise BenchError(f"supply of {supply:g} V")

    steps = [(level, decision) for level, decision in records(text, "step", 2)]
    trip = trip_point(steps, supply / 2, resolution, "floating plate")

    senses = [one_sense(text, sense, trip, overdrive, int(count), supply / 2) for sense in (1, -1)]
    worst = max((sense["worst"] for sense in senses), key=abs)
    total = max((sense["sum"] for sense in senses), key=abs)
    return {
        "plate_trip_mv":    trip * 1e3,
        "kickback_uv":      abs(worst) * 1e6,
        "kickback_lsb":     abs(worst) / PIN_LSB_V,
        "kickback_sum_uv":  abs(total) * 1e6,
        "kickback_sum_lsb": abs(total) / PIN_LSB_V,
        "excursion_mv":     max(sense["excursion"] for sense in senses) * 1e3,
    }


if __name__ == "__main__":
    sys.exit(main(compute))
