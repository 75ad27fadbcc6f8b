# ============================================================================
# bench/meta.py : regeneration and metastability figures of comparator_meta
# ============================================================================
"""Post script of benches/comparator_meta.sp."""

import math
import sys

from blocksizer.bench import PIN_LSB_V, BenchError, main, record, records
from blocksizer.bench.search import trip_point

# Half clock at 32 MHz and the range of exponential growth
HALF_CLOCK  = 15.625e-9
GROWTH_LOW  = 64e-3
GROWTH_MID  = 128e-3
GROWTH_HIGH = 256e-3

# The two octaves of the range may differ by this share of tau
GROWTH_TOLERANCE = 0.25


# --------------------------------------------------------------- one sense ---

def crossing(growth: dict, level: float, sense: int) -> float:
    for recorded, time in growth.items():
        if math.isclose(recorded, level, rel_tol=1e-6):
            return time
    raise BenchError(f"sense {sense:+d}: no crossing of |x1 - x2| at {level * 1e3:g} mV")


def regeneration(growth: dict, edge: float, sense: int) -> float:
    """tau from 64 mV to 256 mV, both octaves of which must agree."""
    low, mid, high = (crossing(growth, level, sense) for level in (GROWTH_LOW, GROWTH_MID, GROWTH_HIGH))
    if not edge < low < mid < high:
        raise BenchError(f"sense {sense:+d}: |x1 - x2| does not rise through 64, 128 and 256 mV "
                         f"in order after the CLK edge")
    tau = (high - low) / math.log(GROWTH_HIGH / GROWTH_LOW)
    first = (mid - low) / math.log(GROWTH_MID / GROWTH_LOW)
    second = (high - mid) / math.log(GROWTH_HIGH / GROWTH_MID)
    if abs(first - second) > GROWTH_TOLERANCE * tau:
        raise BenchError(f"sense {sense:+d}: the growth is not exponential from 64 mV to 256 mV "
                         f"(octaves of {first * 1e12:.1f} ps and {second * 1e12:.1f} ps)")
    return tau


def one_sense(text: str, sense: int, overdrive: float, resolution: float) -> dict:
    """Trip point, decision times, tau, Tamp and log10 P of one sense.

    The deck bisects the trip point of a decision that follows a decision of
    the other sense, then times a decision at 0.25 LSB beyond it and records
    when |v(x1) - v(x2)| rises through each level of 1 mV to 512 mV. tau is
    taken from the growth between 64 mV and 256 mV, and Tamp is defined so
    that P = VDD / V_LSB exp(-(T/2 - Tamp) / tau), with V_LSB at the pins,
    holds for the measured decision time:

        Tamp = t_decide - tau ln(VDD / V_in)
    """
    metas = [row for row in records(text, "meta", 7) if row[0] == sense]
    trips = [row for row in records(text, "trip", 5) if row[0] == sense]
    if not metas and len(trips) == 1 and trips[0][4] == 0:
        raise BenchError(f"sense {sense:+d}: the trip point is not bracketed by the search")
    if len(metas) != 1:
        raise BenchError(f"sense {sense:+d}: the log has {len(metas)} decisions at 0.25 LSB, not one")
    _, level, applied, supply, edge, resolved, first = metas[0]
    half = supply / 2
    if supply <= 0:
        raise BenchError(f"sense {sense:+d}: supply of {supply:g} V")

    steps = [(row[1], row[2]) for row in records(text, "step", 3) if row[0] == sense]
    trip = trip_point(steps, half, resolution, f"sense {sense:+d}")
    if not math.isclose(level, trip + sense * overdrive, rel_tol=0, abs_tol=1e-8):
        raise BenchError(f"sense {sense:+d}: the decision was made at {level * 1e3:.5f} mV, "
                         f"not 0.25 LSB beyond the trip point {trip * 1e3:.5f} mV")
    if not math.isclose(applied, overdrive, rel_tol=1e-5):
        raise BenchError(f"sense {sense:+d}: overdrive of {applied:g} V, not {overdrive:g} V")
    if edge <= 0:
        raise BenchError(f"sense {sense:+d}: no CLK edge")
    if resolved <= edge:
        raise BenchError(f"sense {sense:+d}: the outputs did not resolve before the end of the half clock")
    if first <= edge:
        raise BenchError(f"sense {sense:+d}: the winning output did not rise")

    rows = [row for row in records(text, "growth", 3) if row[0] == sense]
    growth = {row[1]: row[2] for row in rows}
    if len(growth) != len(rows):
        raise BenchError(f"sense {sense:+d}: a level of |x1 - x2| is recorded twice")
    tau = regeneration(growth, edge, sense)
    t_decide = resolved - edge
    tamp = t_decide - tau * math.log(supply / overdrive)
    log10_p = math.log10(supply / PIN_LSB_V) - (HALF_CLOCK - tamp) / (tau * math.log(10))
    return {"trip": trip, "t_decide": t_decide, "t_first": first - edge, "tau": tau, "tamp": tamp,
            "log10_p": log10_p}


# ----------------------------------------------------------------- figures ---

def compute(text: str) -> dict:
    overdrive, pin_lsb, _, _, resolution = record(text, "settings", 5)
    if not math.isclose(pin_lsb, PIN_LSB_V, rel_tol=1e-5):
        raise BenchError(f"the deck's pin LSB is {pin_lsb:g} V, not {PIN_LSB_V:g} V")
    if not math.isclose(overdrive, PIN_LSB_V / 4, rel_tol=1e-5):
        raise BenchError(f"the deck's overdrive is {overdrive:g} V, not 0.25 LSB")

    senses = [one_sense(text, sense, overdrive, resolution) for sense in (1, -1)]
    worst = max(senses, key=lambda sense: sense["log10_p"])
    figures = {
        "t_decide_ns":  max(sense["t_decide"] for sense in senses) * 1e9,
        "t_first_ns":   max(sense["t_first"] for sense in senses) * 1e9,
        "tau_ps":       worst["tau"] * 1e12,
        "tamp_ns":      worst["tamp"] * 1e9,
        "p_meta_log10": worst["log10_p"],
    }

    # A P that underflows a double is left out, so that its row cannot pass on zero.
    p_meta = 10.0 ** worst["log10_p"]
    if p_meta > 0:
        figures["p_meta"] = p_meta
    else:
        print(f"bench: P underflows a double (log10 P = {worst['log10_p']:.1f}), p_meta not printed",
              file=sys.stderr)
    return figures


if __name__ == "__main__":
    sys.exit(main(compute))
