# ============================================================================
# extracted.py : figures of the extracted cells
# ============================================================================

import math
import re
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from blocksizer.devices import Size

FIGURES = Path(__file__).resolve().parent / "data" / "extracted.toml"

SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE  = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([afpnum]?)(?:F)?", re.IGNORECASE)


def net_of(node: str) -> str:
    """The net of an extracted node: signoff names the pieces of net N as N__*."""
    return node.split("__", 1)[0]


def farads(text: str, where: str) -> float:
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(f"{where}: cannot read the capacitance {text!r}")
    value = float(match.group(1)) * SUFFIX[match.group(2).lower()]
    if value < 0:
        raise ValueError(f"{where}: negative capacitance {text!r}")
    return value


def wiring(path, nets: list) -> dict:
    """{net: farads} of every capacitor with one end on the net and the other off it."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no extracted netlist at {path}")
    totals, seen, previous = {net: 0.0 for net in nets}, set(), ""
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split()
        if words and words[0].startswith("+") and previous.lower().startswith("c"):
            raise ValueError(f"{where}: a continued capacitor line is not read")
        previous = line.strip() or previous
        if not words or not words[0][0] in "cC":
            continue
        if len(words) != 4:
            raise ValueError(f"{where}: a capacitor line must be 'name node node value', not {line.strip()!r}")
        first, second = net_of(words[1]), net_of(words[2])
        value = farads(words[3], where)
        seen.update((first, second))
        if first == second:
            continue
        for net in (first, second):
            if net in totals:
                totals[net] += value
    missing = [net for net in nets if net not in seen]
    if missing:
        raise ValueError(f"{path}: no capacitor touches {', '.join(missing)}")
    return totals


# ---------------------------------------------------------------- figures ---

@dataclass(frozen=True)
class Figures:
    """Extracted figures that the sizing reads, with the run and sizes that made them."""

    commit:           str
    command:          str
    corner:           str
    unit_width:       float        # um
    unit_length:      float        # um
    input_pair:       Size
    vcm:              float        # V
    unit_ratio:       float        # extracted unit over the kit's MIM of its size
    array_parasitic:  float        # F, the top plate's other capacitance in adc_cdac
    comparator_input: float        # F, INP of adc_comparator with CLK high


def _positive(table: dict, key: str, where: str) -> float:
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{where}: {key} must be a positive number, not {value!r}")
    return float(value)


def _text(table: dict, key: str, where: str) -> str:
    value = table.get(key)
    if not isinstance(value, str) or not value:
        raise ValueError(f"{where}: {key} must be a text, not {value!r}")
    return value


def read_figures(path=FIGURES) -> Figures:
    """The figures of the data file; a missing file, table or figure fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no extracted figures; run tools/extracted_figures.py")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not TOML ({error})") from None
    tables = {}
    for name in ("run", "design", "figures"):
        if not isinstance(data.get(name), dict):
            raise ValueError(f"{path}: the table [{name}] is missing")
        tables[name] = data[name]
    run, design, figures = tables["run"], tables["design"], tables["figures"]
    pair = design.get("input_pair")
    if not isinstance(pair, list) or len(pair) != 3:
        raise ValueError(f"{path}: design.input_pair must be [width, length, fingers], not {pair!r}")
    return Figures(
        commit=_text(run, "commit", f"{path} [run]"), command=_text(run, "command", f"{path} [run]"),
        corner=_text(run, "corner", f"{path} [run]"),
        unit_width=_positive(design, "unit_width", f"{path} [design]"),
        unit_length=_positive(design, "unit_length", f"{path} [design]"),
        input_pair=Size(*pair), vcm=_positive(design, "vcm", f"{path} [design]"),
        unit_ratio=_positive(figures, "unit_ratio", f"{path} [figures]"),
        array_parasitic=_positive(figures, "array_parasitic_ff", f"{path} [figures]") * 1e-15,
        comparator_input=_positive(figures, "comparator_input_ff", f"{path} [figures]") * 1e-15)


@lru_cache(maxsize=1)
def figures() -> Figures:
    """The figures of the committed data file."""
    return read_figures(FIGURES)
