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
    makes it, whether it has a layout yet, and the fields of it that the
    design file holds."""

    ports:  tuple
    make:   Callable
    drawn:  bool
    sized:  tuple = ()


CELLS = {
    comparator.NAME: Entry(tuple(comparator.PORTS), lambda design: design.comparator, True, comparator.SIZED),
    cdac.NAME:       Entry(tuple(cdac.PORTS), lambda design: design.cdac, True, cdac.SIZED),
    switches.NAME:   Entry(tuple(switches.PORTS), lambda design: design.switches, False, tuple(switches.SIZED)),
    column.NAME:     Entry(tuple(column.PORTS),
                           lambda design: column.Slice(design.comparator, design.cdac, design.switches), False),
}
