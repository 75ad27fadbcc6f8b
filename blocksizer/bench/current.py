# ============================================================================
# bench/current.py : supply charge and current figures of comparator_current
# ============================================================================
"""Post script of benches/comparator_current.sp."""

import sys

from blocksizer.bench import BenchError, main, record, records

# The pattern must toggle the outputs on a share of the decisions within these
TOGGLE_LOW  = 0.4
TOGGLE_HIGH = 0.6


def compute(text: str) -> dict:
    """Charge and current figures of the decisions.

    The deck records, for each decision, the input at its CLK edge, the VDD
    charge from its edge to the next and the outputs just before the next
    edge. The first decision has no previous state and is discarded. The
    figures are the mean charge of the others, its share in toggling and
    holding decisions, and the current at the deck's decisions a conversion.
    """
    count, per_conversion, conversion_time = record(text, "settings", 3)
    if per_conversion <= 0 or conversion_time <= 0:
        raise BenchError(f"{per_conversion:g} decisions in {conversion_time:g} s is no conversion")

    rows = sorted(records(text, "decision", 5), key=lambda row: row[0])
    numbers = [int(row[0]) for row in rows]
    if numbers != list(range(1, int(count) + 1)) or count < 3:
        raise BenchError(f"decisions {numbers}, not 1 to {count:.0f} (at least 3)")

    # Decisions
    signs = []
    for number, level, charge, decision, half in rows:
        if level == 0 or level * decision <= 0 or abs(decision) <= half:
            raise BenchError(f"decision {number:.0f} at {level * 1e3:.4f} mV reads {decision:g} V")
        if charge >= 0:
            raise BenchError(f"decision {number:.0f} draws no charge from VDD ({charge:g} C)")
        signs.append(1 if decision > 0 else -1)

    # Charge, the first decision discarded
    toggling, holding = [], []
    for row, sign, previous in zip(rows[1:], signs[1:], signs):
        (toggling if sign != previous else holding).append(-row[2])
    share = len(toggling) / (len(toggling) + len(holding))
    if not TOGGLE_LOW <= share <= TOGGLE_HIGH:
        raise BenchError(f"the outputs toggle on {share:.0%} of the decisions, "
                         f"not {TOGGLE_LOW:.0%} to {TOGGLE_HIGH:.0%}")
    charge = sum(toggling + holding) / (len(toggling) + len(holding))
    return {
        "charge_fc":        charge * 1e15,
        "charge_toggle_fc": sum(toggling) / len(toggling) * 1e15,
        "charge_hold_fc":   sum(holding) / len(holding) * 1e15,
        "toggle_share":     share,
        "current_ua":       charge * per_conversion / conversion_time * 1e6,
    }


if __name__ == "__main__":
    sys.exit(main(compute))
