# ============================================================================
# canvas.py : one layout cell with named layers
# ============================================================================

import math

import klayout.db as db

from blocksizer.kit import LAYERS, METALS, PIN_DATATYPE, RULES, TEXT_DATATYPE, VIAS, pcell_library

DBU = 0.001


def nm(value: float) -> int:
    """Snap a length in um to the 5 nm grid and give it in nm."""
    return int(round(value / RULES.grid)) * int(round(RULES.grid / DBU))


def centre(value: float) -> float:
    """Snap a centre to 10 nm, so that a centred shape of any 10 nm size keeps its edges on the grid."""
    return round(value / (2 * RULES.grid)) * 2 * RULES.grid


def ceil_grid(value: float) -> float:
    """Round up to 10 nm, so that shapes mirrored about the value stay on the grid."""
    step = 2 * RULES.grid
    return math.ceil(round(value / step, 6)) * step


class Canvas:
    """A top cell with rectangles, via stacks, kit PCells and port labels."""

    def __init__(self, name: str):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.ports = {}

    # -------------------------------------------------------------- shapes ---

    def layer(self, name: str, datatype: int | None = None) -> int:
        number, default = LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    def rect(self, layer: str, x1: float, y1: float, x2: float, y2: float) -> db.Box:
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {layer} rectangle at ({x1:.3f}, {y1:.3f})")
        self.top.shapes(self.layer(layer)).insert(box)
        return box

    def square(self, layer: str, x: float, y: float, width: float, height: float | None = None) -> db.Box:
        x, y, height = centre(x), centre(y), width if height is None else height
        return self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via_stack(self, x: float, y: float, lower: str, upper: str) -> None:
        """Vias from lower to upper metal. The end pads meet a wire; the pads between
        are drawn tall, because a square pad is under the minimum metal area."""
        first, last = METALS.index(lower), METALS.index(upper)
        for index in range(first, last + 1):
            if index in (first, last):
                self.square(METALS[index], x, y, RULES.via_pad)
            else:
                self.square(METALS[index], x, y, RULES.inner_pad[0], RULES.inner_pad[1])
        for index in range(first, last):
            self.square(VIAS[index], x, y, RULES.via)

    # ------------------------------------------------------------- devices ---

    def pcell(self, name: str, params: dict) -> db.Cell:
        """A variant of one of the kit's PCells, not yet placed."""
        library = pcell_library()
        if library.layout().pcell_declaration(name) is None:
            raise ValueError(f"the kit has no PCell called {name}")
        cell = self.layout.create_cell(name, library.name(), params)
        if cell is None:
            raise ValueError(f"the kit's {name} PCell did not build with {params}")
        return cell

    def place(self, cell: db.Cell, x: float, y: float, mirror: bool = False, flip: bool = False) -> None:
        """Place a cell with its origin at (x, y), mirrored about its x axis (mirror)
        or its y axis (flip) if asked."""
        if flip:
            transform = db.Trans(2, not mirror, nm(x), nm(y))
        else:
            transform = db.Trans(0, mirror, nm(x), nm(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), transform))

    def shapes_of(self, cell: db.Cell, layer: str) -> list[db.Box]:
        """Boxes of one layer in a placed PCell, in its own frame and in nm."""
        boxes = []
        iterator = cell.begin_shapes_rec(self.layer(layer))
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                boxes.append(shape.bbox().transformed(iterator.trans()))
            iterator.next()
        return boxes

    # --------------------------------------------------------------- ports ---

    def label(self, net: str, metal: str, x1: float, y1: float, x2: float, y2: float) -> None:
        """Mark a port on metal: a pin shape and a text at its centre."""
        number = LAYERS[metal][0]
        pin = self.layout.layer(number, PIN_DATATYPE)
        text = self.layout.layer(number, TEXT_DATATYPE)
        box = db.Box(nm(x1), nm(y1), nm(x2), nm(y2))
        self.top.shapes(pin).insert(box)
        self.top.shapes(text).insert(db.Text(net, db.Trans(box.center().x, box.center().y)))
        self.ports.setdefault(net, []).append((metal, box))

    def write(self, path) -> None:
        self.layout.write(str(path))
