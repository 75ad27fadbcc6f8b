# ============================================================================
# noise.py : post script of benches/comparator_noise.sp
# ============================================================================

import math
import sys

import numpy as np

from blocksizer.bench import BenchError, PIN_LSB_V, main, record, records

BOLTZMANN    = 1.380649e-23
HALF_CLOCK_S = 0.5 / 32e6

# Band of the density against t1, and the held bias against the transient
LOWEST_BY_T1  = 1e-3
HIGHEST_BY_T1 = 4.0
HOLD_MATCH    = 0.05
GRID_POINTS   = 200_000

# Twins, and those whose noise currents integrate on p1 during t1
TWINS = ["pair", "latch_n", "latch_p", "reset_p"]
ON_P1 = ["pair", "latch_n", "reset_p"]


# ------------------------------------------------------------- integration ---

def integrate_and_dump(frequencies, densities, t1: float) -> float:
    """sigma^2 = integral of S(f) sinc^2(pi f t1) df for a one-sided density S in V^2/Hz.

    S is interpolated log-log between its points, and above the last point
    it is taken as flat, where sinc^2 averages 1 / (2 (pi f t1)^2).
    """
    f = np.asarray(frequencies, dtype=float)
    s = np.asarray(densities, dtype=float)
    if len(f) < 2 or len(f) != len(s):
        raise BenchError(f"the density has {len(f)} frequencies and {len(s)} values")
    if not np.all(np.diff(f) > 0) or f[0] <= 0:
        raise BenchError("the density's frequencies are not positive and increasing")
    if not np.all(s > 0):
        raise BenchError("the density has a value that is not positive")
    if not 0 < t1 < HALF_CLOCK_S:
        raise BenchError(f"t1 of {t1:.4g} s is not within the half clock of {HALF_CLOCK_S:.4g} s")
    if f[0] > LOWEST_BY_T1 / t1:
        raise BenchError(f"the density starts at {f[0]:.4g} Hz, above {LOWEST_BY_T1} / t1")
    if f[-1] < HIGHEST_BY_T1 / t1:
        raise BenchError(f"the density ends at {f[-1]:.4g} Hz, below {HIGHEST_BY_T1} / t1")

    grid    = np.geomspace(f[0], f[-1], GRID_POINTS)
    density = np.exp(np.interp(np.log(grid), np.log(f), np.log(s)))
    weight  = np.sinc(grid * t1) ** 2
    values  = density * weight
    inside  = float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)
    above   = float(s[-1] / (2 * math.pi ** 2 * t1 ** 2 * f[-1]))
    return inside + above


# ----------------------------------------------------------------- figures ---

def compute(text: str) -> dict:
    t1, _, _, _, temp_c = record(text, "t1", 5)
    vth, _, _, _        = record(text, "vth", 4)
    slopes              = record(text, "slope", 4)
    hold                = record(text, "hold", 6)
    capacitance         = record(text, "cap", 2)
    twins               = {name: record(text, name, 3) for name in TWINS}
    density             = records(text, "density", 2)

    kelvin = temp_c + 273.15
    pair_gm, pair_sid, _ = twins["pair"]
    if kelvin <= 0 or pair_gm <= 0 or any(sid <= 0 for _, sid, _ in twins.values()):
        raise BenchError("the pair's gm, a twin's sid or the temperature is not positive")

    # Held bias against the transient
    # The hold current into p1 at DC is the current that discharges p1's
    # capacitance in the transient at the same instant.
    figures = {}
    for k, node in enumerate(["p1", "p2"]):
        held   = hold[k]
        charge = -capacitance[k] * slopes[k]
        if held <= 0 or charge <= 0 or abs(held - charge) > HOLD_MATCH * charge:
            raise BenchError(f"the hold current of {held * 1e6:.3f} uA at {node} does not match the "
                             f"transient's C dV/dt of {charge * 1e6:.3f} uA within {HOLD_MATCH:.0%}")
        figures[f"hold_{node}_ua"]   = held * 1e6
        figures[f"charge_{node}_ua"] = charge * 1e6

    # Noise at the pins
    variance = integrate_and_dump([row[0] for row in density], [row[1] for row in density], t1)
    sigma    = math.sqrt(variance)

    # Device sigma
    # Over t1 an input v moves the charge gm v t1 between p1 and p2, and the
    # noise currents of density S on each node a charge of variance S t1 / 2,
    # so the difference has S t1 and sigma^2 = S / (gm^2 t1).
    on_p1    = sum(twins[name][1] for name in ON_P1)
    hand     = math.sqrt(pair_sid / (pair_gm ** 2 * t1))
    device   = math.sqrt(on_p1 / (pair_gm ** 2 * t1))

    figures.update({
        "t1_ns":            t1 * 1e9,
        "tail_ua":          sum(hold[:4]) * 1e6,
        "vth_mv":           vth * 1e3,
        "cap_p1_ff":        capacitance[0] * 1e15,
        "sigma_uv":         sigma * 1e6,
        "sigma_lsb":        sigma / PIN_LSB_V,
        "sigma_hand_uv":    hand * 1e6,
        "sigma_device_uv":  device * 1e6,
        "noise_ratio":      sigma / device,
    })
    # A device that is off may show no gm, and then it has no gamma.
    for name, (gm, sid, _) in twins.items():
        figures[f"{name}_gm_ua_per_v"] = gm * 1e6
        if gm > 0:
            figures[f"{name}_gamma"] = sid / (4 * BOLTZMANN * kelvin * gm)
    return figures


if __name__ == "__main__":
    sys.exit(main(compute))
