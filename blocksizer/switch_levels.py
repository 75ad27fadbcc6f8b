# ============================================================================
# switch_levels.py : levels at which the switches are sized and read
# ============================================================================

from blocksizer import ramp
from blocksizer.equations import Port

STEP_V = 0.05                        # the step of the on-resistance table


def levels(start: float, stop: float, step: float = STEP_V) -> list:
    """start to stop in steps of step, both ends included, each rounded to 1 uV."""
    count = round((stop - start) / step)
    if count < 1 or abs(start + count * step - stop) > 1e-9:
        raise ValueError(f"{start:g} V to {stop:g} V is not a whole number of {step:g} V steps")
    return [round(start + k * step, 6) for k in range(count + 1)]


# VIN and the plates from VREFN to VREFP, RAMP over the ladder from 0 V
VIN_LEVELS   = levels(Port.vrefn, Port.vrefp)
PLATE_LEVELS = VIN_LEVELS
RAMP_LEVELS  = levels(0.0, ramp.RAMP_SPAN_V)
