# ============================================================================
# bench/cdac.py : group weights and plate figures of cdac_weights
# ============================================================================
"""Post script of benches/cdac_weights.sp."""

import sys

import numpy as np

from blocksizer.bench import BenchError, main, record
from blocksizer.cells import cdac
from blocksizer.montecarlo import weights_transfer

# groups in the DAC's group order, and the ports in the deck's source order
GROUPS = list(cdac.GROUPS.values())
PORTS  = ["TOP", "REF", *GROUPS]
UNITS  = [units for _, units in cdac.GROUP_UNITS]

# the driven plate's entry must be the negative of its own capacitance within
SELF_TOLERANCE = 1e-6


def plate(text: str, tag: str, name: str) -> tuple:
    """(own capacitance, {port: capacitance}) of one driven plate, in F."""
    values = record(text, tag, 1 + len(PORTS))
    own, rest = values[0], dict(zip(PORTS, values[1:]))
    if not own > 0:
        raise BenchError(f"the {name} plate has a capacitance of {own:g} F")
    if abs(rest[name] + own) > SELF_TOLERANCE * own:
        raise BenchError(f"the {name} plate's own current reads {rest[name]:g} F, not {-own:g} F")
    return own, rest


def compute(text: str) -> dict:
    """Figures of benches/cdac_weights.sp.

    The deck drives the top plate and then the reference plate with 1 V AC
    and records, for each, its own capacitance and its capacitance to every
    other port. The weight of a group is its capacitance to the top plate,
    less its capacitance to the reference plate referred to the top plate,
    since a bottom plate that moves the reference input moves the
    comparator's differential input the other way. The transfer of those
    weights, with an ideal ramp, gives the array's systematic DNL and INL."""
    frequency, = record(text, "settings", 1)
    if not frequency > 0:
        raise BenchError(f"the AC frequency is {frequency:g} Hz")
    top_total, top = plate(text, "vtop", "TOP")
    ref_total, ref = plate(text, "vref", "REF")

    # coupling between the plates, seen from both ends
    coupling = top["REF"]
    if abs(coupling - ref["TOP"]) > 1e-3 * max(abs(coupling), 1e-18):
        raise BenchError(f"TOP to REF reads {coupling:g} F from TOP and {ref['TOP']:g} F from REF")

    # effective weights and the transfer
    weights = np.array([top[group] - ref[group] * top_total / ref_total for group in GROUPS])
    if np.any(weights <= 0):
        raise BenchError(f"group weights {weights} must be positive")
    transfer = weights_transfer(weights[None, :])
    array = sum(top[group] for group in GROUPS)
    unit = array / sum(UNITS)

    figures = {
        "dnl_lsb":         float(transfer.worst_dnl[0]),
        "inl_lsb":         float(transfer.worst_inl[0]),
        "missing_codes":   float(transfer.missing[0]),
        "unit_ff":         unit * 1e15,
        "array_ff":        array * 1e15,
        "cp_ff":           (top_total - array) * 1e15,
        "attenuation":     array / top_total,
        "coupling_ff":     coupling * 1e15,
        "plate_ratio":     (ref_total - coupling) / (top_total - coupling),
        "ref_bottom_ff":   max(abs(ref[group]) for group in GROUPS) * 1e15,
    }
    for group, weight in zip(GROUPS, weights):
        figures[f"{group.lower()}_units"] = weight / unit
    return figures


if __name__ == "__main__":
    sys.exit(main(compute))
