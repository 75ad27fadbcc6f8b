# ============================================================================
# cdac.py : segmented MIM DAC cell adc_cdac
# ============================================================================

from dataclasses import dataclass

import klayout.db as db

from blocksizer.devices import Capacitor, check_length
from blocksizer.equations import Port
from blocksizer.kit import RULES
from blocksizer.layout.canvas import DBU, Canvas, ceil_grid, centre, nm
from blocksizer.montecarlo import SEGMENTED
from blocksizer.netlist import render

NAME    = "adc_cdac"
TITLE   = "segmented MIM DAC, dummy ring and reference plate"

# units of each group: the unary groups, the binary groups and the ramp unit
GROUP_UNITS = (tuple((f"U{index}", units) for index, units in enumerate(SEGMENTED.unary, 1))
               + tuple((f"B{units}", units) for units in SEGMENTED.binary)
               + (("R", SEGMENTED.redundant),))
UNITS = Port.units

# fields that the design file holds
SIZED = ("unit_width", "unit_length", "reference_length")

# bottom-plate net of each group of the placement table
GROUPS = {group: f"B{group}" for group, _ in GROUP_UNITS}
SPARE  = "S"
PORTS  = ["TOP", "REF", *GROUPS.values(), "VSS"]

# Places of the array, top row first, columns left, middle and right. Each
# place has a partner of the same group mirrored through the array centre.
# Every unary group holds six places next to the side rings and one mirrored
# pair in the middle column. The spares are Metal5 plates on VSS.
PLACEMENT = (
    "U7 S  R ",    # 21
    "U6 B4 U1",    # 20
    "U5 B2 U2",    # 19
    "U4 B4 U3",    # 18
    "U3 U3 U4",    # 17
    "U2 U2 U5",    # 16
    "U1 U4 U6",    # 15
    "U7 U5 U7",    # 14
    "U6 U1 U1",    # 13
    "U5 U6 U2",    # 12
    "U4 U7 U3",    # 11
    "U3 U7 U4",    # 10
    "U2 U6 U5",    # 9
    "U1 U1 U6",    # 8
    "U7 U5 U7",    # 7
    "U6 U4 U1",    # 6
    "U5 U2 U2",    # 5
    "U4 U3 U3",    # 4
    "U3 B4 U4",    # 3
    "U2 B2 U5",    # 2
    "U1 B4 U6",    # 1
    "B1 S  U7",    # 0
)

COLUMNS      = 3
TRACKS       = 9                                       # Metal3 tracks under a plate
TRACK_PITCH  = RULES.metal_width + RULES.metal_space
TRACK_MARGIN = 0.06                                    # plate edge to the first track
PAD_HEIGHT   = 0.80                                    # plate bottom to its via centre
MESH_OVERLAP = 0.05                                    # Metal4 mesh beyond each gap


# ------------------------------------------------------------------ records ---

@dataclass(frozen=True)
class Place:
    """One place of the array: its column, row and group name."""

    column: int
    row:    int
    group:  str

    @property
    def net(self) -> str | None:
        return GROUPS.get(self.group)


@dataclass(frozen=True)
class Cdac:
    """Unit and reference plate sizes, dummy ring and placement of the DAC array."""

    unit_width:       float
    unit_length:      float
    reference_length: float
    ring_width:       float = 1.0
    overhang:         float = 0.5
    placement:        tuple = PLACEMENT
    group_units:      tuple = GROUP_UNITS

    def __post_init__(self):
        for name in ("unit_width", "unit_length", "ring_width", "overhang", "reference_length"):
            check_length(NAME, name, getattr(self, name))
        low, high = Port.unit_area
        area = self.unit_width * self.unit_length
        if not low - 1e-9 <= area <= high + 1e-9:
            raise ValueError(f"{NAME}: unit area {area:.3f} um2 lies outside {low} to {high} um2")
        least = TRACKS * TRACK_PITCH - RULES.metal_space + 2 * TRACK_MARGIN
        if self.plate_width < least - 1e-9:
            raise ValueError(f"{NAME}: a plate of {self.plate_width:.3f} um holds fewer than {TRACKS} "
                             f"tracks (a unit of at least {least - 2 * RULES.mim_enclosure:.2f} um wide)")
        if self.overhang >= self.ring_width:
            raise ValueError(f"{NAME}: the sheet's overhang of {self.overhang} um must end on the "
                             f"{self.ring_width} um ring")
        rows = [line.split() for line in self.placement]
        if not rows or any(len(row) != COLUMNS for row in rows):
            raise ValueError(f"{NAME}: every row of the placement holds {COLUMNS} places")
        unknown = sorted({name for row in rows for name in row} - set(GROUPS) - {SPARE})
        if unknown:
            raise ValueError(f"{NAME}: the placement names unknown groups {unknown}")
        self._check_groups(rows)
        self.devices()

    def _check_groups(self, rows: list) -> None:
        """Every group once with a whole number of units, 64 in all, as many as the placement holds."""
        if not isinstance(self.group_units, tuple) or not all(
                isinstance(item, tuple) and len(item) == 2 for item in self.group_units):
            raise ValueError(f"{NAME}: group_units must hold (group, units) pairs, not {self.group_units!r}")
        names = [name for name, _ in self.group_units]
        units = [count for _, count in self.group_units]
        if names != list(GROUPS):
            raise ValueError(f"{NAME}: group_units must name the groups {list(GROUPS)} in order, not {names}")
        for name, count in self.group_units:
            if isinstance(count, bool) or not isinstance(count, int) or count < 1:
                raise ValueError(f"{NAME}: group {name} must hold a whole number of units from 1, not {count!r}")
        if sum(units) != UNITS:
            raise ValueError(f"{NAME}: the groups hold {sum(units)} units, not the DAC's {UNITS} "
                             f"({', '.join(f'{name} {count}' for name, count in self.group_units)})")
        placed = {name: sum(row.count(name) for row in rows) for name in names}
        for name, count in self.group_units:
            if placed[name] != count:
                raise ValueError(f"{NAME}: the placement holds {placed[name]} units of group {name}, "
                                 f"which has {count}")

    def units_of(self, group: str) -> int:
        """Units of a group."""
        return dict(self.group_units)[group]

    # ------------------------------------------------------------- places ---

    @property
    def rows(self) -> int:
        return len(self.placement)

    def places(self) -> list:
        """Every place, bottom row first."""
        found = []
        for index, line in enumerate(self.placement):
            row = self.rows - 1 - index
            for column, group in enumerate(line.split()):
                found.append(Place(column, row, group))
        return sorted(found, key=lambda place: (place.row, place.column))

    def units(self, net: str) -> list:
        return [place for place in self.places() if place.net == net]

    # ------------------------------------------------------------ devices ---

    def groups(self) -> list:
        """Every capacitor with its plates, as (group name, devices)."""

        def unit(place: Place, index: int) -> Capacitor:
            return Capacitor(f"C{place.group}_{index}", "TOP", place.net, self.unit_width, self.unit_length)

        def group(names: list) -> list:
            return [unit(place, index) for name in names
                    for index, place in enumerate((one for one in self.places() if one.group == name), 1)]

        return [
            ("unary groups", group(["U1", "U2", "U3", "U4", "U5", "U6", "U7"])),
            ("binary groups of 4, 2 and 1 units", group(["B4", "B2", "B1"])),
            ("ramp unit", group(["R"])),
            ("reference plate, bottom plate on VSS", [
                Capacitor("CREF", "REF", "VSS", self.reference_width, self.reference_length)]),
        ]

    def devices(self) -> list:
        return [device for _, group in self.groups() for device in group]

    def netlist(self) -> str:
        return render("cell.spice.j2", name=NAME, title=TITLE, ports=PORTS, groups=self.groups())

    # ------------------------------------------------------------ geometry ---

    @property
    def plate_width(self) -> float:
        return self.unit_width + 2 * RULES.mim_enclosure

    @property
    def plate_height(self) -> float:
        return self.unit_length + 2 * RULES.mim_enclosure

    @property
    def pitch_x(self) -> float:
        return self.plate_width + RULES.wide_space

    @property
    def pitch_y(self) -> float:
        return self.plate_height + RULES.wide_space

    @property
    def sheet_left(self) -> float:
        return 2 * RULES.top_width

    @property
    def plates_left(self) -> float:
        return self.sheet_left + RULES.wide_space + self.overhang

    @property
    def plates_right(self) -> float:
        return self.plates_left + COLUMNS * self.pitch_x - RULES.wide_space

    @property
    def reference_width(self) -> float:
        return self.plates_right - self.plates_left

    def unary_nets(self) -> list:
        return [GROUPS[f"U{index}"] for index in range(1, len(SEGMENTED.unary) + 1)]

    @property
    def plates_bottom(self) -> float:
        """Above the bus band of the unary nets, its clearance and the lowest mesh strip."""
        band_top = self.bus_y(len(self.unary_nets()) - 1) + RULES.metal_width / 2
        return ceil_grid(band_top + RULES.metal_space + MESH_OVERLAP + RULES.wide_space)

    def bus_y(self, index: int) -> float:
        return 0.70 + index * TRACK_PITCH

    def plate(self, column: int, row: int) -> tuple:
        """(x1, y1, x2, y2) of the Metal5 plate of a place."""
        x1 = self.plates_left + column * self.pitch_x
        y1 = self.plates_bottom + row * self.pitch_y
        return x1, y1, x1 + self.plate_width, y1 + self.plate_height

    def slots(self) -> dict:
        """{(column, net): track index}. The outer tracks of a column need cuts
        in the mesh beside their pads, so the nets with the fewest units there
        take them, the first on the left and the second on the right; the rest
        follow port order between. The right column mirrors the left."""
        found = {}
        for column in range(COLUMNS):
            nets = [net for net in PORTS if any(place.column == column for place in self.units(net))]
            if len(nets) > TRACKS:
                raise ValueError(f"{NAME}: column {column} holds {len(nets)} nets, over its {TRACKS} tracks")
            count = {net: sum(place.column == column for place in self.units(net)) for net in nets}
            fewest = sorted(nets, key=lambda net: (count[net], PORTS.index(net)))
            outer = fewest[:1] + (fewest[1:2] if len(nets) == TRACKS else [])
            order = outer[:1] + [net for net in nets if net not in outer] + outer[1:]
            for index, net in enumerate(order):
                found[(column, net)] = TRACKS - 1 - index if column == COLUMNS - 1 else index
        return found

    def track_x(self, column: int, index: int) -> float:
        return self.plate(column, 0)[0] + TRACK_MARGIN + RULES.metal_width / 2 + index * TRACK_PITCH

    def exits(self) -> dict:
        """{net: (column, track index)} of the track that runs on to the cell's bottom edge."""
        slots, found = self.slots(), {}
        for net in PORTS:
            columns = [column for column in range(COLUMNS) if (column, net) in slots]
            if columns:
                column = 1 if 1 in columns else columns[0]
                found[net] = (column, slots[(column, net)])
        return found

    # -------------------------------------------------------------- layout ---

    def layout(self) -> Canvas:
        canvas = Canvas(NAME)
        gap, top_width = RULES.wide_space, RULES.top_width
        plates_top = self.plate(0, self.rows - 1)[3]
        ring_left = (self.plates_left - gap - self.ring_width, self.plates_left - gap)
        ring_right = (self.plates_right + gap, self.plates_right + gap + self.ring_width)
        sheet = (self.sheet_left, self.plates_bottom - gap - self.overhang,
                 self.plates_right + gap + self.overhang, plates_top + gap + self.overhang)
        width = sheet[2] + top_width

        # units, and spares merged into the ring
        unit = canvas.pcell("cmim", {"w": f"{self.unit_width:.3f}u", "l": f"{self.unit_length:.3f}u"})
        for place in self.places():
            x1, y1, x2, y2 = self.plate(place.column, place.row)
            if place.net:
                canvas.place(unit, x1 + RULES.mim_enclosure, y1 + RULES.mim_enclosure)
            elif place.row == 0:
                canvas.rect("Metal5", x1, 0.0, x2, y2)
            elif place.row == self.rows - 1:
                canvas.rect("Metal5", x1, y1, x2, y2 + gap)
            else:
                canvas.rect("Metal5", x1, y1, x2, y2)

        # reference plate above the array, its TM1 piece at least TM1.b above the sheet
        reference = canvas.pcell("cmim", {"w": f"{self.reference_width:.3f}u", "l": f"{self.reference_length:.3f}u"})
        pieces = canvas.shapes_of(reference, "TopMetal1")
        if len(pieces) != 1:
            raise ValueError(f"{NAME}: the kit's cmim PCell drew {len(pieces)} TopMetal1 pieces, not one")
        piece = pieces[0]
        offset = piece.bottom * DBU
        reference_y = ceil_grid(sheet[3] + max(RULES.mim_to_top, RULES.top_space - offset))
        canvas.place(reference, self.plates_left, reference_y)
        piece_bottom = reference_y + offset
        reference_top = reference_y + self.reference_length + RULES.mim_enclosure

        # dummy ring and bottom shield on VSS
        canvas.rect("Metal5", 0.0, 0.0, width, self.plates_bottom - gap)
        canvas.rect("Metal5", ring_left[0], 0.0, ring_left[1], reference_top)
        canvas.rect("Metal5", ring_right[0], 0.0, ring_right[1], reference_top)
        canvas.rect("Metal5", ring_left[0], plates_top + gap, ring_right[1], reference_top)

        self._draw_mesh(canvas, ring_left, ring_right, plates_top)
        self._draw_tracks(canvas)
        self._draw_guards(canvas, ring_left, ring_right)

        # top plate sheet with its lane, and the reference lane
        top_plate = db.Region(db.Box(*[nm(value) for value in sheet]))
        top_plate += db.Region(db.Box(nm(sheet[2]), 0, nm(width), nm(sheet[1] + top_width)))
        reference_lane = db.Region(db.Box(0, 0, nm(top_width), nm(piece_bottom + top_width)))
        reference_lane += db.Region(db.Box(0, nm(piece_bottom), nm(self.plates_left + top_width),
                                           nm(piece_bottom + top_width)))
        for region in (top_plate, reference_lane):
            canvas.top.shapes(canvas.layer("TopMetal1")).insert(region.merged())

        # ports at the bottom edge
        canvas.label("TOP", "TopMetal1", sheet[2], 0.0, width, 1.0)
        canvas.label("REF", "TopMetal1", 0.0, 0.0, top_width, 1.0)
        canvas.label("VSS", "Metal5", ring_left[0], 0.1, ring_left[1], 1.0)
        for net, (column, index) in self.exits().items():
            x = self.track_x(column, index)
            canvas.label(net, "Metal3", x - RULES.metal_width / 2, 0.0, x + RULES.metal_width / 2, 0.4)
        missing = [port for port in PORTS if port not in canvas.ports]
        if missing:
            raise ValueError(f"{NAME}: ports {missing} have no label")

        canvas.width, canvas.height = width, reference_top
        canvas.exits = {net: self.track_x(column, index) for net, (column, index) in self.exits().items()}
        canvas.sheet = sheet
        return canvas

    def pad_y(self, row: int) -> float:
        return centre(self.plate(0, row)[1] + PAD_HEIGHT)

    def _draw_mesh(self, canvas: Canvas, ring_left: tuple, ring_right: tuple, plates_top: float) -> None:
        """Metal4 on VSS under every gap between plates, so that the sheet sees
        no track through a gap. It is cut where a pad would stand too close."""
        gap = RULES.wide_space
        strips = db.Region()
        bottoms = [self.plate(0, row)[1] for row in range(self.rows)] + [plates_top + gap]
        for y in bottoms:
            strips += db.Region(db.Box(nm(ring_left[0] + 0.1), nm(y - gap - MESH_OVERLAP),
                                       nm(ring_right[1] - 0.1), nm(y + MESH_OVERLAP)))
            for x in (sum(ring_left) / 2, sum(ring_right) / 2):
                canvas.square("Via4", x, y - gap / 2, RULES.via)
        lows = [self.plate(column, 0)[0] for column in range(COLUMNS)] + [self.plates_right + gap]
        vertical = db.Region()
        for x in lows:
            vertical += db.Region(db.Box(nm(x - gap - MESH_OVERLAP), nm(self.plates_bottom - gap - MESH_OVERLAP),
                                         nm(x + MESH_OVERLAP), nm(plates_top + gap + MESH_OVERLAP)))

        # cuts beside pads
        half_width, half_length = RULES.thin_pad[0] / 2, RULES.thin_pad[1] / 2
        for (column, net), index in self.slots().items():
            x = self.track_x(column, index)
            for place in self.units(net):
                if place.column != column:
                    continue
                y = self.pad_y(place.row)
                pad = db.Region(db.Box(nm(x - half_width), nm(y - half_length), nm(x + half_width), nm(y + half_length)))
                near = pad.sized(nm(RULES.metal_space) - 1)
                for strip in vertical.each():
                    if not (db.Region(strip) & near).is_empty():
                        box = strip.bbox()
                        cut = db.Box(box.left, nm(y - half_length - RULES.metal_space),
                                     box.right, nm(y + half_length + RULES.metal_space))
                        vertical -= db.Region(cut)
                        break
        canvas.top.shapes(canvas.layer("Metal4")).insert((strips + vertical).merged())

    def _draw_guards(self, canvas: Canvas, ring_left: tuple, ring_right: tuple) -> None:
        """Metal3 and Metal4 lines on VSS under the ring columns, beside the outer tracks and buses.
        Magic couples a TopMetal1 edge to the nearest Metal3 or Metal4 shape
        beside it even under Metal5, so the lanes must meet these lines first."""
        half = RULES.metal_width / 2
        band_top = self.plates_bottom - RULES.wide_space - MESH_OVERLAP
        for ring in (ring_left, ring_right):
            x = sum(ring) / 2
            canvas.rect("Metal3", x - half, 0.3, x + half, self.plate(0, self.rows - 1)[3])
            canvas.rect("Metal4", x - half, 0.3, x + half, band_top + half)
            for row in range(self.rows):
                canvas.square("Via3", x, self.plate(0, row)[1] - RULES.wide_space / 2, RULES.via)

    def _draw_tracks(self, canvas: Canvas) -> None:
        """Metal3 tracks under the plates, each unit on a thin pad of Via4 over
        Via3, the unary nets joined by Metal4 buses, one track a net to the bottom edge."""
        half = RULES.metal_width / 2
        reach = RULES.via / 2 + RULES.via_end
        unary = self.unary_nets()
        exits = self.exits()
        for (column, net), index in self.slots().items():
            x = self.track_x(column, index)
            rows = [place.row for place in self.units(net) if place.column == column]
            for row in rows:
                y = self.pad_y(row)
                canvas.square("Metal4", x, y, RULES.thin_pad[0], RULES.thin_pad[1])
                canvas.square("Via4", x, y, RULES.via)
                canvas.square("Via3", x, y, RULES.via)
            if exits[net] == (column, index):
                bottom = 0.0
            else:
                bottom = self.bus_y(unary.index(net)) - reach
            canvas.rect("Metal3", x - half, bottom, x + half, self.pad_y(max(rows)) + reach)

        # buses of the unary nets
        for position, net in enumerate(unary):
            y = self.bus_y(position)
            xs = [self.track_x(column, index) for (column, name), index in self.slots().items() if name == net]
            for x in xs:
                canvas.square("Via3", x, y, RULES.via)
            canvas.rect("Metal4", min(xs) - reach, y - half, max(xs) + reach, y + half)
