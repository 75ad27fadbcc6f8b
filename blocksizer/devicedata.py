# ============================================================================
# devicedata.py : MOS figures from the swept device tables
# ============================================================================

import math
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

import numpy as np

from blocksizer import checks

KINDS      = ("nmos", "pmos")
CONDITIONS = ("tt", "ss_hot", "ff_cold", "ss_cold")

DATA      = Path(__file__).resolve().parent / "data"
TABLE     = DATA / "mos_table.csv"
RON_TABLE = DATA / "mos_ron.csv"
VTH_TABLE = DATA / "switch_vth.csv"
BOOT_TABLE = DATA / "mos_boot.csv"

TABLE_COLUMNS = ("kind", "condition", "length_um", "vgs_v", "id_per_um_a", "gm_id_per_v", "vth_v",
                 "cgg_per_um2_f", "gamma")
RON_COLUMNS   = ("kind", "condition", "length_um", "vs_v", "ron_ohm_um")
VTH_COLUMNS   = ("kind", "condition", "length_um", "vs_v", "vth_v")

# value columns: (name, bound, bound allowed)
FIGURES     = (("vgs", 0.0, True), ("id_per_um", 0.0, False), ("gm_id", 0.0, False),
               ("vth", 0.0, True), ("cgg_per_um2", 0.0, False), ("gamma", 0.0, False))
RON_FIGURES = (("vs", 0.0, True), ("ron", 0.0, False))
VTH_FIGURES = (("vs", 0.0, True), ("vth", 0.0, False))

TOLERANCE = 1e-9
CURRENT   = (1,)    # id_per_um column, interpolated on a log scale


class DeviceDataError(ValueError):
    """A device table that is missing or cannot be read."""


@dataclass(frozen=True)
class DevicePoint:
    """One bias point of a W = 1 um device, |Vds| = VDD/2."""

    vgs:          float    # |Vgs|, V
    id_per_um:    float    # |Id| over W, A/um
    gm_id:        float    # gm/Id, 1/V
    vth:          float    # PSP op-point |vth|, V
    cgg_per_um2:  float    # cgg with overlaps over W x L, F/um^2
    gamma:        float    # sid / (4 k T gm)


# ----------------------------------------------------------------- reading ---

def _rows(path: Path, columns: tuple, figures: tuple) -> list:
    """(kind, condition, length_um, figures...) of every row of a table."""
    lines = Path(path).read_text(errors="replace").splitlines()
    body = [(number, line) for number, line in enumerate(lines, 1) if not line.startswith("#")]
    if not body or tuple(body[0][1].split(",")) != columns:
        raise DeviceDataError(f"{path}: the first line after the comments must be {','.join(columns)}")

    rows = []
    for number, line in body[1:]:
        where = f"{path}:{number}"
        words = line.split(",")
        if len(words) != len(columns):
            raise DeviceDataError(f"{where}: {len(words)} columns, not {len(columns)}: {line!r}")
        kind, condition = words[:2]
        if kind not in KINDS:
            raise DeviceDataError(f"{where}: unknown kind {kind!r}, not one of {', '.join(KINDS)}")
        if condition not in CONDITIONS:
            raise DeviceDataError(f"{where}: unknown condition {condition!r}, not one of {', '.join(CONDITIONS)}")
        values = []
        for (name, least, inclusive), text in zip((("length_um", 0.0, False),) + figures, words[2:]):
            try:
                value = float(text)
            except ValueError:
                raise DeviceDataError(f"{where}: {name} {text!r} is not a number") from None
            if not math.isfinite(value) or value < least or (value == least and not inclusive):
                relation = "at least" if inclusive else "above"
                raise DeviceDataError(f"{where}: {name} {text!r} must be finite and {relation} {least:g}")
            values.append(value)
        rows.append((kind, condition, *values))
    if not rows:
        raise DeviceDataError(f"{path}: the table has no rows")
    return rows


def _curves(path: Path, columns: tuple, figures: tuple) -> dict:
    """{(kind, condition): {length_um: array of figures, first column rising}}."""
    grouped = {}
    for kind, condition, length, *values in _rows(path, columns, figures):
        grouped.setdefault((kind, condition), {}).setdefault(length, []).append(values)
    curves = {}
    for key, lengths in grouped.items():
        curves[key] = {}
        for length, values in sorted(lengths.items()):
            array = np.array(sorted(values))
            label = f"{path}: {key[0]} {key[1]} L = {length:g} um"
            if len(array) < 2:
                raise DeviceDataError(f"{label} has one point, at least two are needed")
            repeated = array[1:, 0][np.diff(array[:, 0]) <= 0]
            if len(repeated):
                raise DeviceDataError(f"{label} repeats {figures[0][0]} {repeated[0]:g}")
            curves[key][length] = array
    return curves


def _falling(array: np.ndarray) -> np.ndarray:
    """The points of a sweep from its last gm/Id peak up in |Vgs|."""
    return array[len(array) - 1 - int(np.argmax(array[::-1, 2])):]


# The file's stamp keys the cache, so that a table written again is read again.
@lru_cache(maxsize=8)
def _load(path: str, stamp: tuple, ron: bool) -> dict:
    curves = _curves(Path(path), *((RON_COLUMNS, RON_FIGURES) if ron else (TABLE_COLUMNS, FIGURES)))
    if not ron:
        for (kind, condition), lengths in curves.items():
            for length, array in lengths.items():
                falling = np.diff(_falling(array)[:, 2])
                if np.any(falling >= 0):
                    raise DeviceDataError(f"{path}: {kind} {condition} L = {length:g} um: gm/Id does not fall "
                                          f"strictly with |Vgs| above its peak")
    return curves


def _table(path, ron: bool) -> dict:
    path = Path(path)
    if not path.is_file():
        raise DeviceDataError(f"device table {path} is missing: run tools/mos_table.py")
    status = path.stat()
    return _load(str(path.resolve()), (status.st_mtime_ns, status.st_size), ron)


# ----------------------------------------------------------- interpolation ---

def _scalar(name: str, value, *, inclusive: bool = False) -> float:
    value = checks.values(name, value, inclusive=inclusive)
    if not isinstance(value, float):
        raise ValueError(f"{name} must be one number, not {value!r}")
    return value


def _lengths(path, ron: bool, kind: str, condition: str, length_um) -> list:
    """[(weight, figures array)] of the one or two table lengths about length_um."""
    if kind not in KINDS:
        raise ValueError(f"unknown kind {kind!r}, not one of {', '.join(KINDS)}")
    if condition not in CONDITIONS:
        raise ValueError(f"unknown condition {condition!r}, not one of {', '.join(CONDITIONS)}")
    length_um = _scalar("length_um", length_um)
    curves = _table(path, ron)
    if (kind, condition) not in curves:
        raise ValueError(f"{path} has no {kind} at {condition}")
    lengths = sorted(curves[kind, condition])
    for length in lengths:
        if abs(length - length_um) <= TOLERANCE:
            return [(1.0, curves[kind, condition][length])]
    upper = int(np.searchsorted(lengths, length_um))
    if upper == 0 or upper == len(lengths):
        raise ValueError(f"L = {length_um:g} um lies outside the {kind} lengths of {condition}, "
                         f"{lengths[0]:g} to {lengths[-1]:g} um")
    short, long = lengths[upper - 1], lengths[upper]
    weight = (length_um - short) / (long - short)
    return [(1 - weight, curves[kind, condition][short]), (weight, curves[kind, condition][long])]


def _along(array: np.ndarray, column: int, value: float, what: str, logarithmic: tuple) -> np.ndarray:
    """Figures at value of a column that rises along array."""
    axis = array[:, column]
    if not axis[0] - TOLERANCE <= value <= axis[-1] + TOLERANCE:
        raise ValueError(f"{what} {value:g} lies outside the table's {axis[0]:g} to {axis[-1]:g}")
    upper = int(np.clip(np.searchsorted(axis, value), 1, len(axis) - 1))
    weight = float(np.clip((value - axis[upper - 1]) / (axis[upper] - axis[upper - 1]), 0.0, 1.0))
    return _blend([(1 - weight, array[upper - 1]), (weight, array[upper])], logarithmic)


def _blend(parts: list, logarithmic: tuple) -> np.ndarray:
    """Weighted sum of figure rows, the columns in logarithmic taken on a log scale."""
    total = sum(weight * np.array(row, dtype=float) for weight, row in parts)
    for column in logarithmic:
        total[column] = math.exp(sum(weight * math.log(row[column]) for weight, row in parts))
    return total


# ----------------------------------------------------------------- queries ---

def point(kind: str, condition: str, length_um: float, gm_id: float, *, table=TABLE) -> DevicePoint:
    """The bias point of a W = 1 um device at gm_id (1/V) and L = length_um.

    gm/Id is followed from its peak up in |Vgs|, where it falls strictly.
    Figures are linear in gm/Id and in L, the drain current on a log scale.
    A query outside the table fails with ValueError.
    """
    gm_id = _scalar("gm_id", gm_id)
    parts = []
    for weight, array in _lengths(table, False, kind, condition, length_um):
        falling = _falling(array)[::-1]
        what = f"{kind} {condition} gm/Id"
        parts.append((weight, _along(falling, 2, gm_id, what, CURRENT)))
    figures = _blend(parts, CURRENT)
    figures[2] = gm_id
    return DevicePoint(*(float(value) for value in figures))


def by_vgs(kind: str, condition: str, length_um: float, vgs: float, *, table=TABLE) -> DevicePoint:
    """The bias point of a W = 1 um device at |Vgs| = vgs (V) and L = length_um.

    Figures are linear in |Vgs| and in L, the drain current on a log scale.
    """
    vgs = _scalar("vgs", vgs)
    parts = [(weight, _along(array, 0, vgs, f"{kind} {condition} |Vgs|", CURRENT))
             for weight, array in _lengths(table, False, kind, condition, length_um)]
    figures = _blend(parts, CURRENT)
    figures[0] = vgs
    return DevicePoint(*(float(value) for value in figures))


def ron(kind: str, condition: str, length_um: float, vs: float, *, table=RON_TABLE) -> float:
    """On-resistance times W in ohm um at source voltage vs (V) and L = length_um.

    The gate is at the far rail and |Vds| is 10 mV. Conductance is linear in
    vs, resistance linear in L.
    """
    vs = _scalar("vs", vs, inclusive=True)
    total = 0.0
    for weight, array in _lengths(table, True, kind, condition, length_um):
        conductance = np.column_stack([array[:, 0], 1 / array[:, 1]])
        total += weight / _along(conductance, 0, vs, f"{kind} {condition} source voltage", ())[1]
    return total


def boot_ron(condition: str, length_um: float, vs: float, *, table=BOOT_TABLE) -> float:
    """On-resistance times W in ohm um of a bootstrapped nmos, its gate VDD above
    its source at vs (V), bulk at ground. Conductance is linear in vs."""
    return ron("nmos", condition, length_um, vs, table=table)


@lru_cache(maxsize=4)
def _thresholds(path: str, stamp: tuple) -> dict:
    return _curves(Path(path), VTH_COLUMNS, VTH_FIGURES)


def threshold(kind: str, condition: str, length_um: float, vs: float, *, table=VTH_TABLE) -> float:
    """Constant-current threshold in V of a switch with its source at vs (V).

    The lengths are those of the table only, and the threshold is linear in vs.
    """
    vs = _scalar("vs", vs, inclusive=True)
    length_um = _scalar("length_um", length_um)
    path = Path(table)
    if not path.is_file():
        raise DeviceDataError(f"switch table {path} is missing: run tools/switch_table.py")
    status = path.stat()
    curves = _thresholds(str(path.resolve()), (status.st_mtime_ns, status.st_size))
    if (kind, condition) not in curves:
        raise ValueError(f"{path} has no {kind} at {condition}")
    lengths = curves[kind, condition]
    found = [length for length in lengths if abs(length - length_um) <= TOLERANCE]
    if not found:
        raise ValueError(f"{path} has no {kind} of L = {length_um:g} um at {condition}, only "
                         f"{', '.join(f'{length:g}' for length in sorted(lengths))} um")
    return float(_along(lengths[found[0]], 0, vs, f"{kind} {condition} source voltage", ())[1])
