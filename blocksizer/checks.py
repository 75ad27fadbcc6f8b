# ============================================================================
# checks.py : argument checks of the sizing functions
# ============================================================================

import numpy as np

MOST_BITS = 30


def values(name: str, value, *, minimum: float = 0.0, inclusive: bool = False):
    """value as a float or float array, every element finite and above minimum."""
    if isinstance(value, (bool, np.bool_, str, bytes)) or value is None:
        raise ValueError(f"{name} must be a number, not {value!r}")
    raw = np.asarray(value)
    if raw.dtype.kind not in "iuf":
        raise ValueError(f"{name} must be a number, not {value!r}")
    array = raw.astype(float)
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be finite, not {value!r}")
    low = array < minimum if inclusive else array <= minimum
    if np.any(low):
        relation = "at least" if inclusive else "above"
        raise ValueError(f"{name} must be {relation} {minimum:g}, not {value!r}")
    return float(array) if array.ndim == 0 else array


def count(name: str, value, *, minimum: int = 1, maximum: int | None = None) -> int:
    """value as a whole number from minimum to maximum."""
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be a whole number, not {value!r}")
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, not {value!r}")
    if maximum is not None and value > maximum:
        raise ValueError(f"{name} must be at most {maximum}, not {value!r}")
    return int(value)


def bits(name: str, value, *, minimum: int = 1) -> int:
    """value as a bit count from minimum to MOST_BITS."""
    return count(name, value, minimum=minimum, maximum=MOST_BITS)
