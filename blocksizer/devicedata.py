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

# switch on-resistance table
SWITCH_TABLE   = DATA / "switch_ron.csv"
SWITCH_COLUMNS = ("kind", "condition", "sweep", "length_um", "source_v", "plate_v", "ron_ohm_um")
SWITCH_FIGURES = (("source_v", 0.0, True), ("plate_v", -math.inf, True), ("ron_ohm_um", 0.0, False))
SWEEPS         = ("level", "reference")
SWITCH_LABELS  = (("sweep", SWEEPS),)    # text columns after the condition: (name, values)
LEVEL_STEP     = 0.01                    # V, |plate - source| of a level row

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

def _rows(path: Path, columns: tuple, figures: tuple, labels: tuple = ()) -> list:
    """(kind, condition, labels..., length_um, figures...) of every row of a table."""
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
        marks = words[2:2 + len(labels)]
        for (name, allowed), mark in zip(labels, marks):
            if mark not in allowed:
                raise DeviceDataError(f"{where}: unknown {name} {mark!r}, not one of {', '.join(allowed)}")
        values = []
        for (name, least, inclusive), text in zip((("length_um", 0.0, False),) + figures, words[2 + len(labels):]):
            try:
                value = float(text)
            except ValueError:
                raise DeviceDataError(f"{where}: {name} {text!r} is not a number") from None
            if not math.isfinite(value) or value < least or (value == least and not inclusive):
                relation = "at least" if inclusive else "above"
                raise DeviceDataError(f"{where}: {name} {text!r} must be finite and {relation} {least:g}")
            values.append(value)
        rows.append((kind, condition, *marks, *values))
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
            label = f"{path}: {key[0]} {key[1]} L = {length:g} um"
            curves[key][length] = _curve(values, label, figures[0][0], 0.0)
    return curves


def _curve(values: list, label: str, name: str, spacing: float) -> np.ndarray:
    """The points sorted along their first column, at least two and none
    within spacing of the one before."""
    array = np.array(sorted(values))
    if len(array) < 2:
        raise DeviceDataError(f"{label} has one point, at least two are needed")
    repeated = array[1:, 0][np.diff(array[:, 0]) <= spacing]
    if len(repeated):
        raise DeviceDataError(f"{label} repeats {name} {repeated[0]:g}")
    return array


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


def _tabled(table, load, tool: str, key: tuple, length_um) -> np.ndarray:
    """The array of key (kind, condition, labels...) at the table length within
    TOLERANCE of length_um. load reads the table's curves, cached on its path
    and stamp, and tool is the script that writes the table."""
    length_um = _scalar("length_um", length_um)
    path = Path(table)
    if not path.is_file():
        raise DeviceDataError(f"switch table {path} is missing: run {tool}")
    status = path.stat()
    curves = load(str(path.resolve()), (status.st_mtime_ns, status.st_size))
    kind, condition = key[:2]
    if key not in curves:
        raise ValueError(f"{path} has no {kind} at {condition}")
    lengths = curves[key]
    found = [length for length in lengths if abs(length - length_um) <= TOLERANCE]
    if not found:
        raise ValueError(f"{path} has no {kind} of L = {length_um:g} um at {condition}, only "
                         f"{', '.join(f'{length:g}' for length in sorted(lengths))} um")
    return lengths[found[0]]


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
    array = _tabled(table, _thresholds, "tools/switch_table.py", (kind, condition), length_um)
    return float(_along(array, 0, vs, f"{kind} {condition} source voltage", ())[1])


# ------------------------------------------------------- switch resistance ---

@lru_cache(maxsize=4)
def _switches(path: str, stamp: tuple) -> dict:
    """{(kind, condition, sweep): {length_um: array of (abscissa, source, conductance), abscissa rising}}.

    The abscissa is the source voltage of a level row and the plate voltage
    of a reference row.
    """
    grouped = {}
    for kind, condition, sweep, length, source, plate, resistance in _rows(
            Path(path), SWITCH_COLUMNS, SWITCH_FIGURES, SWITCH_LABELS):
        label = f"{path}: {kind} {condition} {sweep} L = {length:g} um"
        if sweep == "level":
            step = plate - source if kind == "nmos" else source - plate
            if abs(step - LEVEL_STEP) > TOLERANCE:
                side = "above" if kind == "nmos" else "below"
                raise DeviceDataError(f"{label}: the plate at {plate:g} V is not {LEVEL_STEP * 1e3:g} mV {side} "
                                      f"the source at {source:g} V")
            abscissa = source
        else:
            abscissa = plate
        grouped.setdefault((kind, condition, sweep), {}).setdefault(length, []).append(
            (abscissa, source, 1 / resistance))

    curves = {}
    for key, lengths in grouped.items():
        kind, condition, sweep = key
        name = "source_v" if sweep == "level" else "plate_v"
        curves[key] = {}
        for length, values in sorted(lengths.items()):
            label = f"{path}: {kind} {condition} {sweep} L = {length:g} um"
            array = _curve(values, label, name, TOLERANCE)
            if sweep == "reference":
                sources = np.unique(array[:, 1])
                if len(sources) != 1:
                    raise DeviceDataError(f"{label} has sources at {', '.join(f'{value:g}' for value in sources)} V, "
                                          f"one is needed")
                if np.any(np.abs(array[:, 0] - sources[0]) <= TOLERANCE):
                    raise DeviceDataError(f"{label} has a plate at its source, {sources[0]:g} V")
            curves[key][length] = array
    _complete(path, curves)
    return curves


def _complete(path: str, curves: dict):
    """Fails unless every kind has every condition and sweep of the table,
    at the same lengths, each kind's sweep at the same points."""
    kinds      = sorted({kind for kind, _, _ in curves})
    conditions = sorted({condition for _, condition, _ in curves})
    lengths    = sorted(next(iter(curves.values())))
    for kind in kinds:
        for sweep in SWEEPS:
            grid = None
            for condition in conditions:
                key = (kind, condition, sweep)
                if key not in curves:
                    raise DeviceDataError(f"{path} is incomplete: it has no {kind} {sweep} rows at {condition}")
                if sorted(curves[key]) != lengths:
                    raise DeviceDataError(f"{path} is incomplete: {kind} {sweep} rows at {condition} have "
                                          f"L = {', '.join(f'{length:g}' for length in sorted(curves[key]))} um, "
                                          f"others {', '.join(f'{length:g}' for length in lengths)} um")
                for length, array in curves[key].items():
                    points = array[:, :2]
                    if grid is None:
                        grid = (condition, length, points)
                    elif points.shape != grid[2].shape or np.any(np.abs(points - grid[2]) > TOLERANCE):
                        raise DeviceDataError(f"{path} is incomplete: the {kind} {sweep} points at {condition} "
                                              f"L = {length:g} um differ from those at {grid[0]} "
                                              f"L = {grid[1]:g} um")


def _switch(table, kind: str, condition: str, sweep: str, length_um) -> np.ndarray:
    """The switch table's array of one kind, condition, sweep and length."""
    if kind not in KINDS:
        raise ValueError(f"unknown kind {kind!r}, not one of {', '.join(KINDS)}")
    if condition not in CONDITIONS:
        raise ValueError(f"unknown condition {condition!r}, not one of {', '.join(CONDITIONS)}")
    return _tabled(table, _switches, "tools/switch_ron.py", (kind, condition, sweep), length_um)


def level_ron(kind: str, condition: str, length_um: float, level: float, *, table=SWITCH_TABLE) -> float:
    """On-resistance times W in ohm um of a switch with its source at level (V)
    and its plate 10 mV above (nmos) or below (pmos), the gate at the far rail.

    The lengths are those of the table only, and conductance is linear in level.
    """
    level = _scalar("level", level, inclusive=True)
    array = _switch(table, kind, condition, "level", length_um)
    return 1 / float(_along(array, 0, level, f"{kind} {condition} level", ())[2])


def reference_ron(kind: str, condition: str, length_um: float, plate: float, *, table=SWITCH_TABLE) -> float:
    """Chord on-resistance times W in ohm um of a switch from the table's
    reference source (VREFN for the nmos, VREFP for the pmos) to a plate at plate (V).

    The lengths are those of the table only, and conductance is linear in the
    plate voltage. The table's plate nearest the source lies 10 mV from it.
    """
    plate = _scalar("plate", plate, inclusive=True)
    array = _switch(table, kind, condition, "reference", length_um)
    return 1 / float(_along(array, 0, plate, f"{kind} {condition} plate", ())[2])
