# ============================================================================
# cells : the cells of the column converter
# ============================================================================

from blocksizer.cells import cdac, comparator

# name: (default design, ports in subcircuit order)
CELLS = {
    comparator.NAME: (comparator.Comparator, comparator.PORTS),
    cdac.NAME:       (cdac.Cdac, cdac.PORTS),
}
