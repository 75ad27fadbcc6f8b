# ============================================================================
# bench/trip.py : trip point, memory, decision time and charge figures
# ============================================================================

import math
import sys

from blocksizer.bench import BenchError, main, record, records
from blocksizer.bench.search import trip_point


def rounded(value: float, step: float) -> float:
    """value rounded half up to a multiple of step."""
    return math.floor(value / step + 0.5) * step


def compute(text: str) -> dict:
    """Figures of benches/comparator_trip.sp.

    Each search step holds the input and the second and third decisions at
    it. The low edge lies between the inputs whose two decisions are both low
    and the others, the high edge between the inputs whose two decisions are
    both high and the others, and between the edges the decisions alternate
    because the previous decision moves the trip point. The trip point is the
    middle of the edges and the memory half their distance. Two runs just
    beyond the trip point, one of each sense, give the decision time (the
    larger) and the VDD charge of a decision (their mean)."""
    bracket, resolution, beyond, per_conversion, conversion_time = record(text, "settings", 5)
    if min(bracket, resolution, beyond, per_conversion, conversion_time) <= 0:
        raise BenchError("the settings must be positive")

    # edges of the repeated decisions
    steps = records(text, "step", 4)
    if not steps:
        raise BenchError("the log has no search step")
    half = min(row[3] for row in steps)
    if not half > 0:
        raise BenchError(f"half the supply reads {half:g} V")
    for level, second, third, _ in steps:
        if min(abs(second), abs(third)) <= half:
            raise BenchError(f"the step at {level * 1e3:.4f} mV has an undecided decision ({second:g} V, {third:g} V)")
    for index, (end, sense) in enumerate(((bracket, 1), (-bracket, -1))):
        if index < len(steps):
            level, second, third, _ = steps[index]
            if not math.isclose(level, end):
                raise BenchError(f"search step {index + 1} is at {level * 1e3:.4f} mV, not at the bracket's end")
            if not (sense * second > 0 and sense * third > 0):
                raise BenchError(f"the trip point is not bracketed: the end at {level * 1e3:.4f} mV "
                                 f"does not decide {'high' if sense > 0 else 'low'} twice")
    if len(steps) < 3:
        raise BenchError(f"the search has {len(steps)} steps, not the two ends and a bisection")
    low = trip_point([(row[0], max(row[1:3])) for row in steps], half, resolution, "low edge")
    high = trip_point([(row[0], min(row[1:3])) for row in steps], half, resolution, "high edge")
    trip, memory = (low + high) / 2, (high - low) / 2

    # decisions just beyond the trip point
    decides = records(text, "decide", 5)
    if sorted(row[0] for row in decides) != [-1.0, 1.0]:
        raise BenchError(f"the log has decisions of senses {[row[0] for row in decides]}, not one of each")
    times, charges = [], []
    for sign, level, edge, output_edge, charge in decides:
        # a tenth of the resolution covers the six digits that the log prints
        if not math.isclose(level, trip + sign * beyond, rel_tol=0, abs_tol=resolution / 10):
            raise BenchError(f"the decision of sense {sign:+.0f} ran at {level * 1e3:.5f} mV, "
                             f"not {(trip + sign * beyond) * 1e3:.5f} mV")
        if not edge < output_edge:
            raise BenchError(f"the decision of sense {sign:+.0f} has no output edge after its CLK edge")
        if charge > 0:
            raise BenchError(f"the decision of sense {sign:+.0f} returns charge to VDD ({charge:g} C)")
        times.append(output_edge - edge)
        charges.append(-charge)
    charge = sum(charges) / len(charges)

    return {
        "search_steps": len(steps) - 2,
        "bracketed":    1,
        "ordered":      1,
        "trip_mv":      rounded(trip * 1e3, 1e-3),
        "memory_mv":    rounded(memory * 1e3, 1e-3),
        "t_decide_ns":  rounded(max(times) * 1e9, 1e-3),
        "charge_fc":    rounded(charge * 1e15, 1e-2),
        "current_ua":   rounded(charge * per_conversion / conversion_time * 1e6, 1e-2),
    }


if __name__ == "__main__":
    sys.exit(main(compute))
