# ============================================================================
# bench/search.py : trip points from the bisection steps of a bench log
# ============================================================================

from blocksizer.bench import BenchError


def trip_point(steps: list, half: float, resolution: float, label: str) -> float:
    """The middle of the highest negative and the lowest positive step.

    steps holds (level, decision) pairs, where decision is v(outp) - v(outn)
    read after the decision. Every decision must exceed half in magnitude, both
    signs must occur with every negative level below every positive one, and
    the last interval must be no wider than resolution."""
    below, above = [], []
    for level, decision in steps:
        if abs(decision) <= half:
            raise BenchError(f"{label}: the step at {level * 1e3:.4f} mV is undecided ({decision:g} V)")
        (above if decision > 0 else below).append(level)
    if not below or not above:
        raise BenchError(f"{label}: the trip point is not bracketed by the search")
    low, high = max(below), min(above)
    if low >= high:
        raise BenchError(f"{label}: decisions are not ordered ({low:g} V negative, {high:g} V positive)")
    if high - low > resolution * 1.001:
        raise BenchError(f"{label}: the search stopped at {(high - low) * 1e6:.3f} uV, "
                         f"not {resolution * 1e6:.3f} uV")
    return (low + high) / 2
