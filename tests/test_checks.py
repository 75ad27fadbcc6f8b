# ============================================================================
# test_checks.py : argument checks at and past their limits
# ============================================================================

import math

import numpy as np
import pytest

from blocksizer import checks


# ------------------------------------------------------------------ values ---

def test_values_above_minimum():
    assert checks.values("x", 1e-12) == 1e-12
    with pytest.raises(ValueError, match="above 0"):
        checks.values("x", 0.0)


def test_values_at_least_minimum():
    assert checks.values("x", 0.0, inclusive=True) == 0.0
    with pytest.raises(ValueError, match="at least 0"):
        checks.values("x", -1e-12, inclusive=True)


def test_values_of_an_array():
    assert checks.values("x", [1, 2]).tolist() == [1.0, 2.0]
    with pytest.raises(ValueError, match="above 1"):
        checks.values("x", [2.0, 1.0], minimum=1.0)


@pytest.mark.parametrize("value", ["1.0", b"1", None, True, np.array(["1"]), [], math.nan, [1.0, math.inf]],
                         ids=["string", "bytes", "none", "bool", "string_array", "empty", "nan", "inf"])
def test_values_garbled(value):
    with pytest.raises(ValueError, match="^x "):
        checks.values("x", value)


# ------------------------------------------------------------------- count ---

def test_count_limits():
    assert checks.count("n", 1) == 1
    assert checks.count("n", np.int64(5), maximum=5) == 5
    with pytest.raises(ValueError, match="at least 1"):
        checks.count("n", 0)
    with pytest.raises(ValueError, match="at most 5"):
        checks.count("n", 6, maximum=5)


@pytest.mark.parametrize("value", [2.0, "2", True, None], ids=["float", "string", "bool", "none"])
def test_count_garbled(value):
    with pytest.raises(ValueError, match="whole number"):
        checks.count("n", value)


# -------------------------------------------------------------------- bits ---

def test_bits_limits():
    assert checks.bits("bits", checks.MOST_BITS) == checks.MOST_BITS
    with pytest.raises(ValueError, match="at most"):
        checks.bits("bits", checks.MOST_BITS + 1)
    assert checks.bits("bits", 2, minimum=2) == 2
    with pytest.raises(ValueError, match="at least 2"):
        checks.bits("bits", 1, minimum=2)


def test_bits_garbled():
    with pytest.raises(ValueError, match="whole number"):
        checks.bits("bits", "10")
