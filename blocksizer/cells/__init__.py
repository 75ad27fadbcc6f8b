# ============================================================================
# cells : the cells of the column converter
# ============================================================================

from dataclasses import dataclass
from typing import Callable

from blocksizer.cells import cdac, comparator, switches
from blocksizer.cells import column


@dataclass(frozen=True)
class Entry:
    """A cell of the registry: its ports in subcircuit order, how the design
    makes it, and whether it has a layout yet."""

    ports:  tuple
    make:   Callable
    drawn:  bool


CELLS = {
    comparator.NAME: Entry(tuple(comparator.PORTS), lambda design: design.comparator, True),
    cdac.NAME:       Entry(tuple(cdac.PORTS), lambda design: design.cdac, True),
    switches.NAME:   Entry(tuple(switches.PORTS), lambda design: design.switches, False),
    column.NAME:     Entry(tuple(column.PORTS),
                           lambda design: column.Slice(design.comparator, design.cdac, design.switches), False),
}
