# ============================================================================
# design.py : the design point file read by every generator
# ============================================================================

import math
import os
import tempfile
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from blocksizer import cells
from blocksizer.cells import CELLS
from blocksizer.cells.cdac import Cdac
from blocksizer.cells.comparator import Comparator
from blocksizer.cells.switches import Switches
from blocksizer.devices import Size, check_length

DESIGN = Path(__file__).resolve().parents[1] / "design" / "adc.toml"

# fields of each cell that the design file holds
COMPARATOR = CELLS[cells.comparator.NAME].sized
CDAC       = CELLS[cells.cdac.NAME].sized
SWITCHES   = CELLS[cells.switches.NAME].sized

VCM_RANGE = (0.30, 0.80)                                # V


class DesignError(ValueError):
    """A design file that is missing, garbled or incomplete."""


@dataclass(frozen=True)
class Ladder:
    """Ramp ladder: total resistance and the tap transmission gates."""

    resistance:  float                                  # ohm
    gate_width:  float                                  # um, nmos and pmos each
    gate_length: float                                  # um

    def __post_init__(self):
        if isinstance(self.resistance, bool) or not isinstance(self.resistance, (int, float)) \
                or not math.isfinite(self.resistance) or self.resistance <= 0:
            raise ValueError(f"ladder: resistance must be a positive number of ohm, not {self.resistance!r}")
        check_length("ladder", "gate_width", self.gate_width)
        check_length("ladder", "gate_length", self.gate_length)


@dataclass(frozen=True)
class Study:
    """How the design point was found."""

    seed:    int
    trials:  int
    command: str


@dataclass(frozen=True)
class Design:
    """The design point of the column converter."""

    comparator: Comparator
    cdac:       Cdac
    switches:   Switches
    ladder:     Ladder
    vcm:        float                                   # V
    study:      Study

    def __post_init__(self):
        low, high = VCM_RANGE
        if isinstance(self.vcm, bool) or not isinstance(self.vcm, (int, float)) or not low <= self.vcm <= high:
            raise ValueError(f"vcm must be a number of V from {low} to {high}, not {self.vcm!r}")


# -------------------------------------------------------------- reading ---

def _table(data: dict, name: str, path: Path) -> dict:
    table = data.get(name)
    if not isinstance(table, dict):
        raise DesignError(f"{path}: the table [{name}] is missing")
    return table


def _known(table: dict, name: str, keys, path: Path) -> None:
    unknown = sorted(set(table) - set(keys))
    if unknown:
        raise DesignError(f"{path}: [{name}] holds unknown keys {unknown}")
    missing = [key for key in keys if key not in table]
    if missing:
        raise DesignError(f"{path}: [{name}] lacks {missing}")


def _size(value, name: str, path: Path, table: str = "comparator") -> Size:
    if not isinstance(value, list) or len(value) != 3 or isinstance(value[2], bool) or not isinstance(value[2], int):
        raise DesignError(f"{path}: {table}.{name} must be [width, length, fingers], not {value!r}")
    return Size(value[0], value[1], value[2])


def parse(text: str, path: Path = DESIGN) -> Design:
    """The design of a design file's text; anything missing or garbled fails."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not TOML ({error})") from None
    unknown = sorted(set(data) - {"study", "cdac", "comparator", "switches", "ladder", "bias"})
    if unknown:
        raise DesignError(f"{path}: unknown tables {unknown}")
    study, cdac, comparator = (_table(data, name, path) for name in ("study", "cdac", "comparator"))
    switches, ladder, bias = (_table(data, name, path) for name in ("switches", "ladder", "bias"))
    _known(study, "study", ("seed", "trials", "command"), path)
    _known(cdac, "cdac", CDAC, path)
    _known(comparator, "comparator", COMPARATOR, path)
    _known(switches, "switches", SWITCHES, path)
    _known(ladder, "ladder", ("resistance", "gate_width", "gate_length"), path)
    _known(bias, "bias", ("vcm",), path)
    try:
        sizes = {name: _size(comparator[name], name, path) for name in COMPARATOR}
        switched = {name: _size(switches[name], name, path, "switches") for name in SWITCHES}
        return Design(comparator=Comparator(**sizes), cdac=Cdac(**cdac), switches=Switches(**switched),
                      ladder=Ladder(**ladder), vcm=bias["vcm"], study=Study(**study))
    except (TypeError, ValueError) as error:
        if isinstance(error, DesignError):
            raise
        raise DesignError(f"{path}: {error}") from None


def load(path: Path = DESIGN) -> Design:
    """The design of the file at path."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: no design file; write one with `blocksizer size`")
    return parse(path.read_text(), path)


# -------------------------------------------------------------- writing ---

def _number(value: float) -> str:
    return repr(float(value)) if not float(value).is_integer() else f"{float(value):.1f}"


def dumps(design: Design, figures: list = ()) -> str:
    """The text of a design file; figures are (name, text) pairs, one header line each."""
    comparator, cdac, ladder, study = design.comparator, design.cdac, design.ladder, design.study
    lines = [
        "# " + "=" * 76,
        "# adc.toml : design point of the column converter",
        "# " + "=" * 76,
        "# Generated by `blocksizer size` (blocksizer/optimise.py and blocksizer/design.py).",
        "# Every generator reads it. Edit it only through the optimiser.",
    ]
    if figures:
        lines += ["#", "# figures of the chosen point, from the study's models"]
        width = max(len(name) for name, *_ in figures)
        lines += [f"#   {name:<{width}}  {text}" for name, text in figures]
    lines += ["", "[study]",
              f"seed    = {study.seed}",
              f"trials  = {study.trials}",
              f'command = "{study.command}"',
              "", "# unit and reference plate, um", "[cdac]"]
    lines += [f"{name:<16} = {_number(getattr(cdac, name))}" for name in CDAC]
    lines += ["", "# width and length in um, and fingers", "[comparator]"]
    for name in COMPARATOR:
        size = getattr(comparator, name)
        lines.append(f"{name:<10} = [{_number(size.width)}, {_number(size.length)}, {size.fingers}]")
    lines += ["", "# switches of an 8-unit group, the RAMP switch and the VCM switches;",
              "# width and length in um, and fingers", "[switches]"]
    for name in SWITCHES:
        size = getattr(design.switches, name)
        lines.append(f"{name:<6} = [{_number(size.width)}, {_number(size.length)}, {size.fingers}]")
    lines += ["", "# total resistance in ohm, tap gates in um", "[ladder]",
              f"resistance  = {_number(ladder.resistance)}",
              f"gate_width  = {_number(ladder.gate_width)}",
              f"gate_length = {_number(ladder.gate_length)}",
              "", "# V", "[bias]",
              f"vcm = {_number(design.vcm)}", ""]
    text = "\n".join(lines)
    parse(text)
    return text


def write(design: Design, path: Path = DESIGN, figures: list = ()) -> Path:
    """Write the design file whole, or leave the old one in place."""
    path = Path(path)
    text = dumps(design, figures)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path


def with_sizes(design: Design, **sizes) -> Design:
    """The design with some comparator sizes replaced."""
    return replace(design, comparator=replace(design.comparator, **sizes))


def cell(design: Design, name: str):
    """The dataclass of a registered cell in the design."""
    if name not in CELLS:
        raise DesignError(f"no cell {name!r}; the cells are {list(CELLS)}")
    return CELLS[name].make(design)
