# ============================================================================
# rows.py : transistor rows in tap rings, routed in channels
# ============================================================================

from dataclasses import dataclass, field

from blocksizer.devices import Mos, check_length
from blocksizer.kit import RULES
from blocksizer.layout.canvas import DBU, Canvas, ceil_grid, centre

# Rows are drawn in a local frame with their channel above (y' up). A row that
# faces down is mirrored about its baseline. Terminals of a row below a channel
# climb on Metal2, those of a row above it descend on Metal4, tracks run on
# Metal3, and nets that reach two channels cross on Metal5. These layers meet
# only at vias, so no ordering constraint arises between the two rows.
#
# Every row is centred on one vertical axis. A row's mirrored pairs are its
# first and last devices: the right device of a pair is the mirror image of the
# left one, and the nets in the same places of the two form a net pair. A net
# pair shares one track level where its halves stay apart, and crosses on
# mirrored Metal5 columns, so that the two nets see the same wiring. Inner
# pairs may be mirrored in drawing only, where their nets do not correspond.

VERTICAL = {+1: "Metal2", -1: "Metal4"}


# ------------------------------------------------------------------ records ---

@dataclass
class Row:
    """Transistors of one kind in a line, facing their channel. The first and
    last `pairs` devices are mirrored pairs about the row's centre, and the
    outermost `matched` of them (all by default) also pair their nets."""

    devices: list
    facing:  int
    pairs:   int = 0
    matched: int | None = None

    def __post_init__(self):
        if self.facing not in (+1, -1):
            raise ValueError("a row faces +1 (channel above) or -1 (channel below)")
        if not self.devices:
            raise ValueError("a row holds at least one device")
        kinds = {device.kind for device in self.devices}
        if len(kinds) != 1:
            raise ValueError(f"a row holds one kind of device, not {sorted(kinds)}")
        if isinstance(self.pairs, bool) or not isinstance(self.pairs, int) or not 0 <= 2 * self.pairs <= len(self.devices):
            raise ValueError(f"a row of {len(self.devices)} devices holds 0 to {len(self.devices) // 2} mirrored pairs, not {self.pairs!r}")
        if self.matched is None:
            self.matched = self.pairs
        if isinstance(self.matched, bool) or not isinstance(self.matched, int) or not 0 <= self.matched <= self.pairs:
            raise ValueError(f"a row of {self.pairs} mirrored pairs matches the nets of 0 to {self.pairs} of them, not {self.matched!r}")
        for left, right in self.mirrored():
            if (left.width, left.length, left.fingers) != (right.width, right.length, right.fingers):
                raise ValueError(f"mirrored devices {left.name} and {right.name} differ in size")

    @property
    def kind(self) -> str:
        return self.devices[0].kind

    def mirrored(self) -> list:
        """(left, right) device pairs, outermost first."""
        return [(self.devices[i], self.devices[-1 - i]) for i in range(self.pairs)]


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
        check_length(f"a {self.kind} tub", "ring width", self.ring_width)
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
    """A device's PCell and its strip and gate positions, in um, for origin x = 0.
    A flipped device is drawn at its partner's shift and mirrored about the axis."""

    device: Mos
    cell:   object
    strips: list
    gates:  list
    left:   float
    right:  float
    bottom: float
    top:    float
    shift:  float = 0.0
    flip:   bool = False
    axis:   float = 0.0

    @property
    def gate_x(self) -> float:
        return self.strips[-1] + RULES.column_pitch

    def x(self, local: float) -> float:
        drawn = self.shift + local
        return 2 * self.axis - drawn if self.flip else drawn

    def move(self, offset: float) -> None:
        self.shift += offset
        self.axis += offset

    def span(self) -> tuple:
        ends = (self.x(self.left), self.x(self.right))
        return min(ends), max(ends)

    def nets(self) -> list:
        """(kind, net, local x) of the gate column and of every strip, sources on the even strips."""
        found = [("gate", self.device.gate, self.gate_x)]
        for index, strip in enumerate(self.strips):
            found.append(("strip", self.device.source if index % 2 == 0 else self.device.drain, strip))
        return found

    def terminals(self, supply: str) -> list:
        """(net, x) of the gate column and of every strip off the supply."""
        return [(net, self.x(local)) for _, net, local in self.nets() if net != supply]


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
    axis:     float = 0.0
    rings:    list = field(default_factory=list)
    tracks:   dict = field(default_factory=dict)
    crossing: dict = field(default_factory=dict)
    levels:   list = field(default_factory=list)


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
    top = max(box.top * DBU, device.finger_width + RULES.gate_bar[1],
              device.finger_width + RULES.gate_contact + RULES.via_pad / 2)
    placed = Placed(device, cell, strips, [(a * DBU, b * DBU) for a, b in gates],
                    box.left * DBU, 0.0, box.bottom * DBU, top)
    placed.right = max(box.right * DBU, placed.gate_x + max(RULES.poly_end, RULES.via_pad / 2))
    return placed


def plan_row(canvas: Canvas, row: Row) -> list:
    """The row's PCells with their x positions, centred on x = 0. The left
    devices and the middle run left to right; the right devices mirror the left."""
    placed, cursor, inner = [], None, None
    for device in row.devices[:len(row.devices) - row.pairs]:
        one = make_device(canvas, device)
        one.shift = centre(-one.left) if cursor is None else centre(cursor - one.strips[0])
        cursor = one.shift + one.gate_x + RULES.column_pitch
        placed.append(one)
        if len(placed) == row.pairs:
            inner = cursor

    # The gate columns of the innermost pair face each other one column pitch
    # apart, rounded up to the 10 nm grid that keeps mirrored shapes on the grid.
    if row.pairs:
        axis = ceil_grid((inner + cursor - RULES.column_pitch) / 2)
    else:
        spans = [one.span() for one in placed]
        axis = centre((min(low for low, _ in spans) + max(high for _, high in spans)) / 2)
    for index, (_, device) in enumerate(row.mirrored()):
        one = make_device(canvas, device)
        one.shift, one.flip, one.axis = placed[index].shift, True, axis
        placed.append(one)
    for one in placed:
        one.move(-axis)
    return placed


def row_half(placed: list) -> float:
    """Half width of a row about the axis x = 0."""
    return max(max(-low, high) for low, high in (one.span() for one in placed))


def row_extent(placed: list) -> tuple:
    """(bottom, top) of a row in y' about its baseline."""
    return min(one.bottom for one in placed), max(one.top for one in placed)


def draw_row(canvas: Canvas, placed: list, facing: int, baseline: float, rail_y: float, supply: str) -> list:
    """Place the PCells, contact the gates, tie supply terminals to the rail, and return terminals."""
    terminals = []
    metal = VERTICAL[facing]

    def y(local: float) -> float:
        return baseline + facing * local

    for one in placed:
        finger = one.device.finger_width
        gate_x = one.x(one.gate_x)
        canvas.place(one.cell, one.x(0.0), baseline, mirror=facing < 0, flip=one.flip)

        # gate bar and contact
        first_gate = min(left for left, _ in one.gates)
        low, high = RULES.gate_bar
        canvas.rect("GatPoly", one.x(first_gate), y(finger + low), one.x(one.gate_x + RULES.poly_end), y(finger + high))
        canvas.square("Cont", gate_x, y(finger + RULES.gate_contact), RULES.cont)
        canvas.square("Metal1", gate_x, y(finger + RULES.gate_contact), RULES.gate_pad)

        # gate and strips to the rail or to a via stack
        for kind, net, local in one.nets():
            x = one.x(local)
            pad = finger + RULES.gate_contact if kind == "gate" else finger - RULES.via_pad / 2
            if net == supply:
                start = pad if kind == "gate" else 0.0
                canvas.rect("Metal1", x - RULES.strip_half, y(start), x + RULES.strip_half, rail_y)
                continue
            canvas.via_stack(x, y(pad), "Metal1", metal)
            terminals.append(Terminal(net, x, y(pad), facing))
    return terminals


# -------------------------------------------------------------------- ring ---

def draw_ring(canvas: Canvas, tub: Tub, width: float, segments: list) -> Ring:
    """Tap pieces from the kit's PCell: every segment across, and sides between them."""
    name = "ptap1" if tub.kind == "nmos" else "ntap1"
    ring_width = tub.ring_width
    gap        = RULES.corner_gap
    inset      = RULES.ring_inset
    enclosure  = RULES.psd_enclosure

    pieces = [(0.0, y1, width, y2) for y1, y2 in segments]
    for (_, low), (high, _) in zip(segments, segments[1:]):
        pieces += [(0.0, low + gap, ring_width, high - gap),
                   (width - ring_width, low + gap, width, high - gap)]
    for x1, y1, x2, y2 in pieces:
        cell = canvas.pcell(name, {"w": f"{x2 - x1:.3f}u", "l": f"{y2 - y1:.3f}u"})
        canvas.place(cell, x1, y1)

    # The PCells set their contacts too near their ends to abut, so the side
    # pieces stop short and plain Activ (with pSD on a ptap ring) closes the gap.
    for (_, low), (high, _) in zip(segments, segments[1:]):
        for x1 in (0.0, width - ring_width):
            for y1 in (low, high - gap):
                canvas.rect("Activ", x1, y1, x1 + ring_width, y1 + gap)
                if tub.kind == "nmos":
                    canvas.rect("pSD", x1 - enclosure, y1 - enclosure,
                                x1 + ring_width + enclosure, y1 + gap + enclosure)

    # one Metal1 frame over the pieces closes the ring in metal too
    for y1, y2 in segments:
        canvas.rect("Metal1", inset, y1 + inset, width - inset, y2 - inset)
    for (_, low), (high, _) in zip(segments, segments[1:]):
        canvas.rect("Metal1", inset, low - inset, ring_width - inset, high + inset)
        canvas.rect("Metal1", width - ring_width + inset, low - inset, width - inset, high + inset)

    box = (0.0, segments[0][0], width, segments[-1][1])
    if tub.kind == "pmos":
        canvas.rect("NWell", box[0] - RULES.nwell_margin, box[1] - RULES.nwell_margin,
                    box[2] + RULES.nwell_margin, box[3] + RULES.nwell_margin)
    return Ring(tub.kind, tub.supply, box, pieces)


# ---------------------------------------------------------------- channels ---

def channel_nets(lower, upper) -> set:
    """Nets of the rows that face one channel, less the supplies."""
    devices = (lower.rows[-1].devices if lower else []) + (upper.rows[0].devices if upper else [])
    supplies = {tub.supply for tub in (lower, upper) if tub}
    return {net for device in devices for net in (device.drain, device.gate, device.source)} - supplies


def mirror_map(tubs: list) -> dict:
    """{net: net in the same place of the mirrored device} over every mirrored pair."""
    found = {}
    for tub in tubs:
        for row in tub.rows:
            for left, right in row.mirrored()[:row.matched]:
                for a, b in ((left.gate, right.gate), (left.drain, right.drain), (left.source, right.source)):
                    for one, other in ((a, b), (b, a)):
                        if found.setdefault(one, other) != other:
                            raise ValueError(f"net {one} mirrors both {found[one]} and {other}")
    return found


def plan_levels(nets: set, xs: dict, mirror: dict, below: set, above: set, shield: str | None) -> list:
    """Track levels of one channel about the axis x = 0. A net pair shares a level
    where each net stays on its own side. Otherwise its two levels are flanked by
    shield levels of a supply, so that each net sees the other on one side and
    the shield on the other. Nets that also reach the channel below come first
    and those that reach the one above last, so that their crossings stay short;
    then the leftmost terminal orders."""
    clearance = (RULES.via_pad + RULES.metal_space) / 2

    def apart(left: str, right: str) -> bool:
        return bool(xs.get(left)) and bool(xs.get(right)) and max(xs[left]) <= -clearance and min(xs[right]) >= clearance

    def key(net: str) -> tuple:
        side = 0 if net in below else 2 if net in above else 1
        return side, min(xs.get(net, [1e9])), net

    levels, done = [], set()
    for net in sorted(nets, key=key):
        if net in done:
            continue
        other = mirror.get(net, net)
        if other != net and other in nets and apart(net, other):
            levels.append((net, other))
        elif other != net and other in nets and apart(other, net):
            levels.append((other, net))
        elif other != net and other in nets:
            if shield is None:
                raise ValueError(f"nets {net} and {other} need a shield, and no supply reaches their channel")
            if not levels or levels[-1] != (shield,):
                levels.append((shield,))
            levels += [(net,), (other,), (shield,)]
        else:
            levels.append((net,))
        done.update(levels[-1] if levels[-1] != (shield,) else (net, other))
    return levels


def pack_columns(spans: dict, taken: list | None = None) -> dict:
    """Give each net's (low, high) span the first column whose spans it clears."""
    columns = [list(column) for column in taken or []]
    found = {}
    for net in sorted(spans, key=lambda net: (spans[net][0], net)):
        low, high = spans[net]
        for index, column in enumerate(columns):
            if all(low > other_high + RULES.metal_space or high < other_low - RULES.metal_space
                   for other_low, other_high in column):
                column.append((low, high))
                found[net] = index
                break
        else:
            columns.append([(low, high)])
            found[net] = len(columns) - 1
    return found


def column_sides(crossing: dict, xs: dict, mirror: dict) -> dict:
    """{net: sides} of the Metal5 columns: a self-mirrored net crosses on both
    sides, a net of a pair on its own side, any other net on the right."""
    sides = {}
    for net in crossing:
        other = mirror.get(net)
        if other == net:
            sides[net] = (-1, +1)
        elif other is not None:
            sides[net] = (-1,) if sum(xs[net]) / len(xs[net]) < 0 else (+1,)
        else:
            sides[net] = (+1,)
    return sides


# ------------------------------------------------------------------- stack ---

def draw_stack(canvas: Canvas, tubs: list, ports: set) -> Stack:
    """Tubs from the bottom up, centred on one axis, with a routing channel wherever a row faces one."""
    if not tubs:
        raise ValueError("a stack needs at least one tub")
    for lower, upper in zip(tubs, tubs[1:]):
        if lower.rows[-1].facing != +1 or upper.rows[0].facing != -1:
            raise ValueError("each channel between two tubs needs the row below facing up and the row above facing down")

    margin = max(tub.ring_width + tub.gap for tub in tubs)
    mirror = mirror_map(tubs)
    plans = [[plan_row(canvas, row) for row in tub.rows] for tub in tubs]
    half = ceil_grid(max(row_half(placed) for plan in plans for placed in plan))

    # channels: below the first tub, between tubs, above the last, where a row faces one
    pairs = [(None, tubs[0])] if tubs[0].rows[0].facing < 0 else []
    pairs += list(zip(tubs, tubs[1:]))
    pairs += [(tubs[-1], None)] if tubs[-1].rows[-1].facing > 0 else []
    channels = [channel_nets(lower, upper) for lower, upper in pairs]
    plan_of = {id(tub): plan for tub, plan in zip(tubs, plans)}
    facing_rows = []
    for lower, upper in pairs:
        rows = []
        if lower:
            rows.append((plan_of[id(lower)][-1], lower.supply))
        if upper:
            rows.append((plan_of[id(upper)][0], upper.supply))
        facing_rows.append(rows)

    # levels of each channel from the terminals' x about the axis
    channel_xs = []
    for rows in facing_rows:
        xs = {}
        for placed, supply in rows:
            for one in placed:
                for net, x in one.terminals(supply):
                    xs.setdefault(net, []).append(x)
        channel_xs.append(xs)
    supplies = sorted({tub.supply for tub in tubs})
    levels = [plan_levels(nets, xs, mirror, set().union(set(), *channels[:index]), set().union(set(), *channels[index + 1:]),
                          shield_supply(tubs, lower, upper))
              for index, (nets, xs, (lower, upper)) in enumerate(zip(channels, channel_xs, pairs))]
    all_xs = {}
    for xs in channel_xs:
        for net, values in xs.items():
            all_xs.setdefault(net, []).extend(values)

    # rows and the heights of rings and channels, bottom up
    below_of = {id(upper): index for index, (_, upper) in enumerate(pairs) if upper}
    above_of = {id(lower): index for index, (lower, _) in enumerate(pairs) if lower}
    y, spans, segments_of, rows_at = 0.0, {}, [], []

    def open_channel(y: float, index: int) -> float:
        lower, upper = pairs[index]
        start = centre(y + (RULES.nwell_margin if lower and lower.kind == "pmos" else 0.0) + RULES.channel_margin)
        end = start + len(levels[index]) * RULES.track_pitch
        spans[index] = (start, end)
        return centre(end + RULES.channel_margin + (RULES.nwell_margin if upper and upper.kind == "pmos" else 0.0))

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
            rows_at.append((placed, row.facing, baseline, (rail[0] + rail[1]) / 2, tub.supply, faced))
            y += band
            segments.append((y, y + tub.ring_width))
            y += tub.ring_width
        segments_of.append(segments)
        if id(tub) in above_of:
            y = open_channel(y, above_of[id(tub)])
    height = y

    # track heights, one a level
    track_y = []
    for index in range(len(pairs)):
        start = spans[index][0]
        track_y.append([(net, centre(start + (rank + 0.5) * RULES.track_pitch))
                        for rank, level in enumerate(levels[index]) for net in level])

    # nets that reach two channels cross on Metal5 columns beside the rows,
    # the left side packed first and mirrored onto the right
    reaches = [pair_reach(levels[index], track_y[index], mirror) for index in range(len(pairs))]
    crossing = {}
    for net in sorted(set().union(*channels)) if channels else []:
        heights = [y for tracks in track_y for other, y in tracks if other == net]
        if len(heights) > 1:
            heights += [reach[net] for reach in reaches if net in reach]
            crossing[net] = (min(heights) - RULES.inner_pad[1] / 2, max(heights) + RULES.inner_pad[1] / 2)
    for net in crossing:
        if mirror.get(net, net) not in crossing:
            raise ValueError(f"net {net} crosses channels and its mirror {mirror[net]} does not")
    sides = column_sides(crossing, all_xs, mirror)
    left = pack_columns({net: crossing[net] for net in crossing if -1 in sides[net]})
    right = {mirror[net]: index for net, index in left.items()}
    taken = [[] for _ in range(max(right.values(), default=-1) + 1)]
    for net, index in right.items():
        taken[index].append(crossing[net])
    right.update(pack_columns({net: crossing[net] for net in crossing if sides[net] == (+1,) and net not in right}, taken))
    count = max([index + 1 for index in list(left.values()) + list(right.values())] + [0])
    axis = centre(half + max(margin, count * RULES.column_pitch + RULES.via_pad / 2))
    columns = {net: [] for net in crossing}
    for net, index in left.items():
        columns[net].append(axis - half - (index + 1) * RULES.column_pitch)
    for net, index in right.items():
        columns[net].append(axis + half + (index + 1) * RULES.column_pitch)
    width = 2 * axis
    stack = Stack(width=width, height=height, axis=axis, crossing=columns, levels=levels)

    # rows, moved onto the axis
    terminals = [[] for _ in pairs]
    for placed, facing, baseline, rail_y, supply, faced in rows_at:
        for one in placed:
            one.move(axis)
        terminals[faced] += draw_row(canvas, placed, facing, baseline, rail_y, supply)
    for tub, segments in zip(tubs, segments_of):
        stack.rings.append(draw_ring(canvas, tub, width, segments))
    straps = {supply: strap(canvas, stack, supply, RULES.strap_x + RULES.strap_pitch * number)
              for number, supply in enumerate(supplies)}
    straps = {supply: x for supply, x in straps.items() if x is not None}

    # tracks and their landings
    for index, reach in enumerate(reaches):
        for net, y in track_y[index]:
            if net in straps:
                x = straps[net]
                for end in (x, width - x):
                    canvas.via_stack(end, y, "Metal2", "Metal3")
                canvas.rect("Metal3", x - RULES.via_pad / 2, y - RULES.via_pad / 2, width - x + RULES.via_pad / 2, y + RULES.via_pad / 2)
                stack.tracks.setdefault(net, []).append((index, y, x, width - x))
                continue
            xs = []
            for t in (t for t in terminals[index] if t.net == net):
                if t.facing > 0:
                    end = max(y, reach.get(net, y))
                    canvas.rect("Metal2", t.x - RULES.metal_width / 2, t.y, t.x + RULES.metal_width / 2, end)
                    canvas.via_stack(t.x, y, "Metal2", "Metal3")
                else:
                    end = min(y, reach.get(net, y))
                    canvas.rect("Metal4", t.x - RULES.metal_width / 2, end, t.x + RULES.metal_width / 2, t.y)
                    canvas.via_stack(t.x, y, "Metal3", "Metal4")
                xs.append(t.x)
            for x in columns.get(net, []):
                canvas.via_stack(x, y, "Metal3", "Metal5")
                xs.append(x)
            if len(xs) < 2 and net not in ports:
                raise ValueError(f"net {net} has only one terminal in channel {index} and is not a port")
            x1, x2 = min(xs), max(xs)

            # a port's track reaches away from the axis when its net has a mirror
            if net in ports:
                if mirror.get(net, net) != net and x2 < axis:
                    x1 = min(x1, x2 - RULES.port_reach)
                else:
                    x2 = max(x2, x1 + RULES.port_reach)

            # tracks are as wide as the via pads, which leaves no notch between two landings
            half_pad = RULES.via_pad / 2
            canvas.rect("Metal3", x1 - half_pad, y - half_pad, x2 + half_pad, y + half_pad)
            if net in ports:
                canvas.label(net, "Metal3", x1 - half_pad, y - half_pad, x2 + half_pad, y + half_pad)
            stack.tracks.setdefault(net, []).append((index, y, x1, x2))

    # crossings on Metal5, those of a net pair on two levels to the farther one
    for net, xs in columns.items():
        heights = [y for _, y, _, _ in stack.tracks[net]] + [reach[net] for reach in reaches if net in reach]
        for x in xs:
            canvas.rect("Metal5", x - RULES.metal_width / 2, min(heights), x + RULES.metal_width / 2, max(heights))
    return stack


def pair_reach(levels: list, heights: list, mirror: dict) -> dict:
    """{net: height of its partner's level} for a net pair on two levels. The
    verticals of both nets run to the farther of the two levels, past their own
    via, so that the two nets' verticals are equal in length."""
    single = {level[0] for level in levels if len(level) == 1}
    at = dict(heights)
    return {net: at[mirror[net]] for net in single
            if mirror.get(net, net) != net and mirror[net] in single}


def shield_supply(tubs: list, lower, upper) -> str | None:
    """A supply whose strap runs through the channel between two tubs, the lower's first."""
    if lower is None or upper is None:
        return None
    split = next(index for index, tub in enumerate(tubs) if tub is upper)
    below, above = tubs[:split], tubs[split:]
    for supply in (lower.supply, upper.supply):
        if any(tub.supply == supply for tub in below) and any(tub.supply == supply for tub in above):
            return supply
    return None


def strap(canvas: Canvas, stack: Stack, supply: str, x: float) -> float | None:
    """Join the rings of one supply with a Metal2 line and a via on each, at x from
    both sides; the x, or None where the supply has one ring."""
    mine = [ring for ring in stack.rings if ring.supply == supply]
    if len(mine) < 2:
        return None
    centres = [(ring.pieces[0][1] + ring.pieces[0][3]) / 2 for ring in mine]
    for end in (x, stack.width - x):
        for y in centres:
            canvas.via_stack(end, y, "Metal1", "Metal2")
        canvas.rect("Metal2", end - RULES.metal_width / 2, min(centres), end + RULES.metal_width / 2, max(centres))
    return x
