# ============================================================================
# rows.py : transistor rows in tap rings, routed in channels
# ============================================================================

from dataclasses import dataclass, field

from blocksizer.devices import Mos
from blocksizer.kit import RULES
from blocksizer.layout.canvas import DBU, Canvas, centre

# Rows are drawn in a local frame with their channel above (y' up). A row that
# faces down is mirrored about its baseline. Terminals of a row below a channel
# climb on Metal2, those of a row above it descend on Metal4, tracks run on
# Metal3, and nets that reach two channels cross on Metal5. These layers meet
# only at vias, so no ordering constraint arises between the two rows.

VERTICAL     = {+1: "Metal2", -1: "Metal4"}
GATE_BAR     = (0.17, 0.47)     # poly bar, y' above the finger top
GATE_PAD     = 0.32             # gate contact centre, y' above the finger top
POLY_END     = 0.15             # poly bar beyond the gate column centre
STRIP_HALF   = 0.08             # half width of a source or drain strip
TRACK_MARGIN = 0.40
RING_INSET   = 0.05             # ring Metal1 inside the tap Activ, over the PCells' own
CORNER_GAP   = 0.20             # side pieces stop short of the segments


# ------------------------------------------------------------------ records ---

@dataclass
class Row:
    """Transistors of one kind in a line, facing their channel."""

    devices: list
    facing:  int

    def __post_init__(self):
        if self.facing not in (+1, -1):
            raise ValueError("a row faces +1 (channel above) or -1 (channel below)")
        if not self.devices:
            raise ValueError("a row holds at least one device")
        kinds = {device.kind for device in self.devices}
        if len(kinds) != 1:
            raise ValueError(f"a row holds one kind of device, not {sorted(kinds)}")

    @property
    def kind(self) -> str:
        return self.devices[0].kind


@dataclass
class Tub:
    """One or two rows inside one closed tap ring (ptap for nmos, ntap for pmos)."""

    rows:       list
    supply:     str
    ring_width: float | None = None

    def __post_init__(self):
        if not 1 <= len(self.rows) <= 2 or len({row.kind for row in self.rows}) != 1:
            raise ValueError("a tub holds one or two rows of one kind")
        if len(self.rows) == 2 and (self.rows[0].facing, self.rows[1].facing) != (-1, +1):
            raise ValueError("two rows in a tub face away from their shared rail")
        least = RULES.ptap_width if self.kind == "nmos" else RULES.ntap_width
        if self.ring_width is None:
            self.ring_width = least
        if self.ring_width < least - 1e-9:
            raise ValueError(f"a {self.kind} tub's ring is {self.ring_width} um wide, under the {least} um that its tap needs")

    @property
    def kind(self) -> str:
        return self.rows[0].kind

    @property
    def gap(self) -> float:
        return RULES.nmos_gap if self.kind == "nmos" else RULES.pmos_gap


@dataclass
class Terminal:
    net:    str
    x:      float
    y:      float
    facing: int


@dataclass
class Placed:
    """A device's PCell and its strip and gate positions, in um, for origin x = 0."""

    device: Mos
    cell:   object
    strips: list
    gates:  list
    left:   float
    right:  float
    bottom: float
    top:    float
    shift:  float = 0.0

    @property
    def gate_x(self) -> float:
        return self.strips[-1] + RULES.column_pitch


@dataclass
class Ring:
    kind:   str
    supply: str
    box:    tuple
    pieces: list


@dataclass
class Stack:
    """What the drawing of a stack of tubs gives the next level."""

    width:    float
    height:   float
    rings:    list = field(default_factory=list)
    tracks:   dict = field(default_factory=dict)
    crossing: dict = field(default_factory=dict)


# ------------------------------------------------------------------ device ---

def make_device(canvas: Canvas, device: Mos) -> Placed:
    """Build the device's PCell and read where its strips and gates lie."""
    params = {"w": f"{device.width:.3f}u", "l": f"{device.length:.3f}u", "ng": device.fingers}
    cell = canvas.pcell(device.kind, params)
    finger = round(device.finger_width / DBU)
    strips = sorted({(box.left + box.right) // 2 for box in canvas.shapes_of(cell, "Metal1")
                     if box.bottom == 0 and box.top == finger})
    if len(strips) != device.fingers + 1:
        raise ValueError(f"{device.name}: the PCell gave {len(strips)} source and drain strips for {device.fingers} fingers")
    gates = sorted({(box.left, box.right) for box in canvas.shapes_of(cell, "GatPoly")})
    box = cell.bbox()
    strips = [strip * DBU for strip in strips]
    top = max(box.top * DBU, device.finger_width + GATE_BAR[1],
              device.finger_width + GATE_PAD + RULES.via_pad / 2)
    placed = Placed(device, cell, strips, [(a * DBU, b * DBU) for a, b in gates],
                    box.left * DBU, 0.0, box.bottom * DBU, top)
    placed.right = max(box.right * DBU, placed.gate_x + max(POLY_END, RULES.via_pad / 2))
    return placed


def plan_row(canvas: Canvas, row: Row, left: float) -> list:
    """The row's PCells from left to right, shifted to their x positions."""
    placed, cursor = [], None
    for device in row.devices:
        one = make_device(canvas, device)
        if cursor is None:
            one.shift = centre(left - one.left)
        else:
            one.shift = centre(cursor - one.strips[0])
        cursor = one.shift + one.gate_x + RULES.column_pitch
        placed.append(one)
    return placed


def row_right(placed: list) -> float:
    return max(one.shift + one.right for one in placed)


def row_extent(placed: list) -> tuple:
    """(bottom, top) of a row in y' about its baseline."""
    return min(one.bottom for one in placed), max(one.top for one in placed)


def draw_row(canvas: Canvas, placed: list, facing: int, baseline: float, rail_y: float, supply: str) -> list:
    """Place the PCells, contact the gates, tie supply strips to the rail, and return terminals."""
    terminals = []
    metal = VERTICAL[facing]

    def y(local: float) -> float:
        return baseline + facing * local

    for one in placed:
        device, finger, shift = one.device, one.device.finger_width, one.shift
        gate_x = shift + one.gate_x
        canvas.place(one.cell, shift, baseline, mirror=facing < 0)

        # gate bar and contact
        first_gate = shift + min(left for left, _ in one.gates)
        canvas.rect("GatPoly", first_gate, y(finger + GATE_BAR[0]), gate_x + POLY_END, y(finger + GATE_BAR[1]))
        canvas.square("Cont", gate_x, y(finger + GATE_PAD), RULES.cont)
        canvas.square("Metal1", gate_x, y(finger + GATE_PAD), RULES.gate_pad)
        canvas.via_stack(gate_x, y(finger + GATE_PAD), "Metal1", metal)
        terminals.append(Terminal(device.gate, gate_x, y(finger + GATE_PAD), facing))

        # source and drain strips
        for index, strip in enumerate(one.strips):
            x = shift + strip
            net = device.source if index % 2 == 0 else device.drain
            if net == supply:
                canvas.rect("Metal1", x - STRIP_HALF, y(0.0), x + STRIP_HALF, rail_y)
                continue
            pad = finger - RULES.via_pad / 2
            canvas.via_stack(x, y(pad), "Metal1", metal)
            terminals.append(Terminal(net, x, y(pad), facing))
    return terminals


# -------------------------------------------------------------------- ring ---

def draw_ring(canvas: Canvas, tub: Tub, width: float, segments: list) -> Ring:
    """Tap pieces from the kit's PCell: every segment across, and sides between them."""
    name = "ptap1" if tub.kind == "nmos" else "ntap1"
    ring_w = tub.ring_width
    pieces = [(0.0, y1, width, y2) for y1, y2 in segments]
    for (_, low), (high, _) in zip(segments, segments[1:]):
        pieces += [(0.0, low + CORNER_GAP, ring_w, high - CORNER_GAP),
                   (width - ring_w, low + CORNER_GAP, width, high - CORNER_GAP)]
    for x1, y1, x2, y2 in pieces:
        cell = canvas.pcell(name, {"w": f"{x2 - x1:.3f}u", "l": f"{y2 - y1:.3f}u"})
        canvas.place(cell, x1, y1)

    # The PCells set their contacts too near their ends to abut, so the side
    # pieces stop short and plain Activ (with pSD on a ptap ring) closes the gap.
    for (_, low), (high, _) in zip(segments, segments[1:]):
        for x1 in (0.0, width - ring_w):
            for y1 in (low, high - CORNER_GAP):
                canvas.rect("Activ", x1, y1, x1 + ring_w, y1 + CORNER_GAP)
                if tub.kind == "nmos":
                    canvas.rect("pSD", x1 - 0.03, y1 - 0.03, x1 + ring_w + 0.03, y1 + CORNER_GAP + 0.03)

    # one Metal1 frame over the pieces closes the ring in metal too
    for y1, y2 in segments:
        canvas.rect("Metal1", RING_INSET, y1 + RING_INSET, width - RING_INSET, y2 - RING_INSET)
    for (_, low), (high, _) in zip(segments, segments[1:]):
        canvas.rect("Metal1", RING_INSET, low - RING_INSET, ring_w - RING_INSET, high + RING_INSET)
        canvas.rect("Metal1", width - ring_w + RING_INSET, low - RING_INSET, width - RING_INSET, high + RING_INSET)

    box = (0.0, segments[0][0], width, segments[-1][1])
    if tub.kind == "pmos":
        canvas.rect("NWell", box[0] - RULES.nwell_margin, box[1] - RULES.nwell_margin,
                    box[2] + RULES.nwell_margin, box[3] + RULES.nwell_margin)
    return Ring(tub.kind, tub.supply, box, pieces)


# ------------------------------------------------------------------- stack ---

def channel_nets(lower, upper) -> set:
    """Nets of the rows that face one channel, less the supplies."""
    devices = (lower.rows[-1].devices if lower else []) + (upper.rows[0].devices if upper else [])
    supplies = {tub.supply for tub in (lower, upper) if tub}
    return {net for device in devices for net in (device.drain, device.gate, device.source)} - supplies


def pack_columns(spans: dict) -> dict:
    """Give each net's (low, high) span the first column whose spans it clears."""
    columns = []
    found = {}
    for net in sorted(spans, key=lambda net: (spans[net][0], net)):
        low, high = spans[net]
        for index, taken in enumerate(columns):
            if all(low > other_high + RULES.metal_space or high < other_low - RULES.metal_space
                   for other_low, other_high in taken):
                taken.append((low, high))
                found[net] = index
                break
        else:
            columns.append([(low, high)])
            found[net] = len(columns) - 1
    return found


def draw_stack(canvas: Canvas, tubs: list, ports: set) -> Stack:
    """Tubs from the bottom up, with a routing channel wherever a row faces one."""
    if not tubs:
        raise ValueError("a stack needs at least one tub")
    for lower, upper in zip(tubs, tubs[1:]):
        if lower.rows[-1].facing != +1 or upper.rows[0].facing != -1:
            raise ValueError("each channel between two tubs needs the row below facing up and the row above facing down")

    margin = max(tub.ring_width + tub.gap for tub in tubs)
    plans = [[plan_row(canvas, row, margin) for row in tub.rows] for tub in tubs]
    content = max(row_right(placed) for plan in plans for placed in plan)

    # channels: below the first tub, between tubs, above the last, where a row faces one
    pairs = [(None, tubs[0])] if tubs[0].rows[0].facing < 0 else []
    pairs += list(zip(tubs, tubs[1:]))
    pairs += [(tubs[-1], None)] if tubs[-1].rows[-1].facing > 0 else []
    channels = [channel_nets(lower, upper) for lower, upper in pairs]

    # rows and the heights of rings and channels, bottom up
    below_of = {id(upper): index for index, (_, upper) in enumerate(pairs) if upper}
    above_of = {id(lower): index for index, (lower, _) in enumerate(pairs) if lower}
    y, spans, segments_of, terminals = 0.0, {}, [], [[] for _ in pairs]

    def open_channel(y: float, index: int) -> float:
        lower, upper = pairs[index]
        start = centre(y + (RULES.nwell_margin if lower and lower.kind == "pmos" else 0.0) + TRACK_MARGIN)
        end = start + len(channels[index]) * RULES.track_pitch
        spans[index] = (start, end)
        return centre(end + TRACK_MARGIN + (RULES.nwell_margin if upper and upper.kind == "pmos" else 0.0))

    if pairs and pairs[0][0] is None:
        y = open_channel(y, 0)
    for tub, plan in zip(tubs, plans):
        segments = [(y, y + tub.ring_width)]
        y += tub.ring_width
        for row, placed in zip(tub.rows, plan):
            _, top = row_extent(placed)
            band = centre(tub.gap + top + tub.gap)
            if row.facing > 0:
                baseline, rail = centre(y + tub.gap), segments[-1]
            else:
                baseline, rail = centre(y + band - tub.gap), (y + band, y + band + tub.ring_width)
            faced = above_of[id(tub)] if row.facing > 0 else below_of[id(tub)]
            terminals[faced] += draw_row(canvas, placed, row.facing, baseline, (rail[0] + rail[1]) / 2, tub.supply)
            y += band
            segments.append((y, y + tub.ring_width))
            y += tub.ring_width
        segments_of.append(segments)
        if id(tub) in above_of:
            y = open_channel(y, above_of[id(tub)])
    height = y

    # track heights, one a net, ordered by the leftmost terminal
    track_y = []
    for index in range(len(pairs)):
        start = spans[index][0]
        order = sorted(channels[index], key=lambda net: (min([t.x for t in terminals[index] if t.net == net] + [1e9]), net))
        track_y.append({net: centre(start + (rank + 0.5) * RULES.track_pitch) for rank, net in enumerate(order)})

    # nets that reach two channels cross on Metal5, right of the rows
    crossing = {}
    for net in sorted(set().union(*channels)) if channels else []:
        heights = [tracks[net] for tracks in track_y if net in tracks]
        if len(heights) > 1:
            crossing[net] = (min(heights) - RULES.inner_pad[1] / 2, max(heights) + RULES.inner_pad[1] / 2)
    columns = pack_columns(crossing)
    crossing_x = {net: centre(content + (column + 1) * RULES.column_pitch) for net, column in columns.items()}
    width = centre(max([content] + [x + RULES.via_pad / 2 for x in crossing_x.values()]) + margin)
    stack = Stack(width=width, height=height, crossing=crossing_x)

    for tub, segments in zip(tubs, segments_of):
        stack.rings.append(draw_ring(canvas, tub, width, segments))

    # tracks and their landings
    for index in range(len(pairs)):
        for net, y in track_y[index].items():
            xs = []
            for t in (t for t in terminals[index] if t.net == net):
                if t.facing > 0:
                    canvas.rect("Metal2", t.x - RULES.metal_width / 2, t.y, t.x + RULES.metal_width / 2, y)
                    canvas.via_stack(t.x, y, "Metal2", "Metal3")
                else:
                    canvas.rect("Metal4", t.x - RULES.metal_width / 2, y, t.x + RULES.metal_width / 2, t.y)
                    canvas.via_stack(t.x, y, "Metal3", "Metal4")
                xs.append(t.x)
            if net in crossing_x:
                canvas.via_stack(crossing_x[net], y, "Metal3", "Metal5")
                xs.append(crossing_x[net])
            if len(xs) < 2 and net not in ports:
                raise ValueError(f"net {net} has only one terminal in channel {index} and is not a port")
            x1, x2 = min(xs), max(xs)
            if net in ports:
                x2 = max(x2, x1 + 1.0)

            # tracks are as wide as the via pads, which leaves no notch between two landings
            half = RULES.via_pad / 2
            canvas.rect("Metal3", x1 - half, y - half, x2 + half, y + half)
            if net in ports:
                canvas.label(net, "Metal3", x1 - half, y - half, x2 + half, y + half)
            stack.tracks.setdefault(net, []).append((index, y, x1, x2))

    # crossings on Metal5
    for net, x in crossing_x.items():
        heights = [y for _, y, _, _ in stack.tracks[net]]
        canvas.rect("Metal5", x - RULES.metal_width / 2, min(heights), x + RULES.metal_width / 2, max(heights))
    return stack


def strap(canvas: Canvas, rings: list, supply: str, x: float) -> None:
    """Join the rings of one supply with a Metal2 line and a via on each."""
    mine = [ring for ring in rings if ring.supply == supply]
    if len(mine) < 2:
        return
    centres = []
    for ring in mine:
        _, y1, _, y2 = ring.pieces[0]
        centres.append((y1 + y2) / 2)
        canvas.via_stack(x, centres[-1], "Metal1", "Metal2")
    canvas.rect("Metal2", x - RULES.metal_width / 2, min(centres), x + RULES.metal_width / 2, max(centres))
