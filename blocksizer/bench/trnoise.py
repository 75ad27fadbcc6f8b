# ============================================================================
# trnoise.py : post script of benches/comparator_trnoise.sp
# ============================================================================

import math
import sys

from blocksizer.bench import BenchError, main, record, records

MIN_DECISIONS = 200
INPUT_MATCH_V = 1e-6
RMS_MATCH     = 1e-3


def compute(text: str) -> dict:
    trip, _, _, bracketed = record(text, "trip", 4)
    if bracketed != 1:
        raise BenchError("the noise-free trip point was not bracketed, so no input was counted")

    t1, _, supply                           = record(text, "t1", 3)
    pair_gm, pair_sid, latch_sid, reset_sid = record(text, "twins", 4)
    hold_time, *rms                         = record(text, "sources", 4)
    vcm, level, sigma                       = record(text, "input", 3)
    counted_input,                          = record(text, "counted_input", 1)
    decisions                               = records(text, "decision", 2)

    # Input at +1 device sigma from the trip point
    device = math.sqrt((pair_sid + latch_sid + reset_sid) / (pair_gm ** 2 * t1))
    if sigma <= 0 or abs(sigma - device) > RMS_MATCH * device:
        raise BenchError(f"the deck's sigma of {sigma:.4g} V is not the twins' {device:.4g} V")
    if abs(level - trip - sigma) > INPUT_MATCH_V or abs(counted_input - vcm - level) > INPUT_MATCH_V:
        raise BenchError(f"the counted input {counted_input - vcm:.4g} V is not the trip point "
                         f"{trip:.4g} V plus sigma {sigma:.4g} V")

    # Sources matched to the twins' densities, 2 s^2 hold_time = sid
    for name, current, sid in zip(["pair", "latch", "reset"], rms, [pair_sid, latch_sid, reset_sid]):
        if abs(2 * current ** 2 * hold_time - sid) > 2 * RMS_MATCH * sid:
            raise BenchError(f"the {name} source's density {2 * current ** 2 * hold_time:.4g} A^2/Hz "
                             f"is not its twin's {sid:.4g} A^2/Hz")

    # Decisions after the first
    if [int(row[0]) for row in decisions] != list(range(1, len(decisions) + 1)) or \
            any(row[0] != int(row[0]) for row in decisions):
        raise BenchError("the decisions are not numbered 1, 2, 3 ... in order")
    counted = [row[1] for row in decisions[1:]]
    if len(counted) < MIN_DECISIONS:
        raise BenchError(f"{len(counted)} decisions were counted, fewer than {MIN_DECISIONS}")
    undecided = [k + 2 for k, value in enumerate(counted) if abs(value) < supply / 2]
    if undecided:
        raise BenchError(f"decisions {undecided[:5]} are not at either rail")

    ones = sum(1 for value in counted if value > 0)
    return {
        "p_one":           ones / len(counted),
        "n_decisions":     len(counted),
        "sigma_device_uv": sigma * 1e6,
        "trip_mv":         trip * 1e3,
        "t1_ns":           t1 * 1e9,
    }


if __name__ == "__main__":
    sys.exit(main(compute))
