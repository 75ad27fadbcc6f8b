# ============================================================================
# cells : the cells of the column converter
# ============================================================================

from blocksizer.cells import cdac, comparator

# name: (field of the design, ports in subcircuit order)
CELLS = {
    comparator.NAME: ("comparator", comparator.PORTS),
    cdac.NAME:       ("cdac", cdac.PORTS),
}
