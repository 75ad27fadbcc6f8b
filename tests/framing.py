# ============================================================================
# framing.py : bench decks as signoff hands them to ngspice
# ============================================================================

import re
from pathlib import Path

from blocksizer.design import cell, load
from blocksizer.netlist import bias, parameters

PROJECT = Path(__file__).resolve().parents[1]
INCLUDE = re.compile(r"^[ \t]*\.include[ \t]+(\S+)[ \t]*$", re.MULTILINE | re.IGNORECASE)
SIZES   = re.compile(r"build/spice/(\w+)\.param")


def expand(text: str) -> str:
    """text with each include of a path in the project replaced by that file,
    also inside a control block, as signoff does. A cell's size parameters
    come from its design, so that no build is needed."""

    def one(match) -> str:
        path = match.group(1).strip("\"'")
        sizes = SIZES.fullmatch(path)
        if sizes and sizes.group(1) == "adc_bias":
            return bias(load().vcm)
        if sizes:
            return parameters(sizes.group(1), cell(load(), sizes.group(1)).groups())
        target = PROJECT / path
        if not target.is_file():
            raise FileNotFoundError(f"the deck includes {path}, which is not in the project")
        return expand(target.read_text())

    return INCLUDE.sub(one, text)


def deck_body(deck: Path) -> str:
    """The deck without its title line, its project includes expanded."""
    return expand(Path(deck).read_text().split("\n", 1)[1])
