# ============================================================================
# test_limits.py : guards just past and just inside each limit
# ============================================================================

from dataclasses import replace

import pytest

from blocksizer.cells.comparator import Comparator
from blocksizer.design import load
from blocksizer.devices import Mos
from blocksizer.kit import RULES
from blocksizer.layout.canvas import DBU, Canvas
from blocksizer.layout.rows import Row, Tub, draw_stack, make_device

SUPPLIES = {"nmos": "VSS", "pmos": "VDD"}


# ----------------------------------------------------------------- helpers ---

def device(kind: str = "nmos", width: float = 1.0, length: float = 0.13, fingers: int = 1,
           drain: str = "a", gate: str = "b", name: str = "M1") -> Mos:
    supply = SUPPLIES[kind]
    return Mos(name, kind, drain, gate, supply, supply, width, length, fingers)


def tub(kind: str, *facings: int, ring_width: float | None = None) -> Tub:
    """A tub of one-device rows, one row a facing."""
    return Tub([Row([device(kind)], facing) for facing in facings], SUPPLIES[kind], ring_width)


def transistor_lefts(canvas: Canvas) -> list:
    """Left edges in um of the placed transistor PCells."""
    return [instance.bbox().left * DBU for instance in canvas.top.each_inst()
            if instance.cell.name.startswith(("nmos", "pmos"))]


# ----------------------------------------------------------------- devices ---

@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("width, fingers", [(0.29, 1), (0.58, 2)], ids=["one_finger", "two_fingers"])
def test_finger_under_floor_rejected(kind, width, fingers):
    with pytest.raises(ValueError, match=r"M1: finger width 0\.290 um is under 0\.3 um"):
        device(kind, width=width, fingers=fingers)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("width, fingers", [(0.30, 1), (0.60, 2)], ids=["one_finger", "two_fingers"])
def test_finger_at_floor_accepted(kind, width, fingers):
    assert device(kind, width=width, fingers=fingers).finger_width == 0.30


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_length_under_minimum_rejected(kind):
    # 0.125 um is on the 5 nm grid and can only fail the length guard
    with pytest.raises(ValueError, match=r"M1: length 0\.125 um is under the kit's 0\.13 um"):
        device(kind, length=0.125)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_length_at_minimum_accepted(kind):
    assert device(kind, length=0.13).length == 0.13


def test_length_at_minimum_after_arithmetic():
    """0.30 - 0.17 um is 0.13 um less a rounding error, on the grid, and must pass."""
    assert device(length=0.30 - 0.17).length == pytest.approx(0.13)


@pytest.mark.parametrize("width, fingers", [(0.305, 1), (0.61, 2)], ids=["one_finger", "two_fingers"])
def test_finger_off_10nm_rejected(width, fingers):
    with pytest.raises(ValueError, match=r"M1: finger width 0\.3050 um is not a multiple of 10 nm"):
        device(width=width, fingers=fingers)


@pytest.mark.parametrize("width, fingers", [(0.31, 1), (0.62, 2)], ids=["one_finger", "two_fingers"])
def test_finger_on_10nm_accepted(width, fingers):
    assert device(width=width, fingers=fingers).finger_width == 0.31


def test_unknown_kind_rejected():
    with pytest.raises(ValueError, match=r"M1: kind must be nmos or pmos, not 'nfet'"):
        Mos("M1", "nfet", "a", "b", "VSS", "VSS", 1.0, 0.13)


# ------------------------------------------------------------------ canvas ---

@pytest.mark.parametrize("corner", [(0.002, 1.0), (1.0, 0.002)], ids=["narrow", "flat"])
def test_rect_under_half_step_empty(corner):
    with pytest.raises(ValueError, match=r"empty Metal1 rectangle at \(0\.000, 0\.000\)"):
        Canvas("limits").rect("Metal1", 0.0, 0.0, *corner)


@pytest.mark.parametrize("corner", [(RULES.grid, 1.0), (1.0, RULES.grid)], ids=["narrow", "flat"])
def test_rect_one_step_drawn(corner):
    box = Canvas("limits").rect("Metal1", 0.0, 0.0, *corner)
    assert sorted((box.width(), box.height())) == [5, 1000]


def test_pcell_unknown_name_rejected():
    with pytest.raises(ValueError, match=r"the kit has no PCell called nmos_lv"):
        Canvas("limits").pcell("nmos_lv", {"w": "1.0u", "l": "0.13u", "ng": 1})


def test_pcell_known_name_built():
    assert Canvas("limits").pcell("nmos", {"w": "1.0u", "l": "0.13u", "ng": 1}) is not None


# -------------------------------------------------------------------- rows ---

@pytest.mark.parametrize("facing", [0, 2, -2])
def test_row_facing_rejected(facing):
    with pytest.raises(ValueError, match=r"a row faces \+1 \(channel above\) or -1 \(channel below\)"):
        Row([device()], facing)


@pytest.mark.parametrize("facing", [+1, -1])
def test_row_facing_accepted(facing):
    assert Row([device()], facing).facing == facing


def test_row_without_devices_rejected():
    with pytest.raises(ValueError, match=r"a row holds at least one device"):
        Row([], +1)


def test_row_of_mixed_kinds_rejected():
    with pytest.raises(ValueError, match=r"a row holds one kind of device, not \['nmos', 'pmos'\]"):
        Row([device("nmos"), device("pmos", name="M2")], +1)


# -------------------------------------------------------------------- tubs ---

@pytest.mark.parametrize("rows", [
    [],
    [Row([device()], -1), Row([device()], +1), Row([device()], +1)],
    [Row([device("nmos")], -1), Row([device("pmos")], +1)],
], ids=["no_rows", "three_rows", "mixed_kinds"])
def test_tub_rows_rejected(rows):
    with pytest.raises(ValueError, match=r"a tub holds one or two rows of one kind"):
        Tub(rows, "VSS")


@pytest.mark.parametrize("facings", [(+1, -1), (+1, +1), (-1, -1)], ids=["facing_in", "both_up", "both_down"])
def test_tub_rows_not_facing_away_rejected(facings):
    with pytest.raises(ValueError, match=r"two rows in a tub face away from their shared rail"):
        tub("nmos", *facings)


@pytest.mark.parametrize("facings", [(-1, +1), (+1,), (-1,)], ids=["facing_away", "one_up", "one_down"])
def test_tub_rows_accepted(facings):
    assert len(tub("nmos", *facings).rows) == len(facings)


@pytest.mark.parametrize("kind, ring_width, least", [
    ("nmos", 0.775, 0.78),
    ("pmos", 0.995, 1.0),
    ("pmos", 0.78,  1.0),
], ids=["ptap_just_under", "ntap_just_under", "ntap_at_ptap_floor"])
def test_tub_ring_under_tap_rejected(kind, ring_width, least):
    with pytest.raises(ValueError, match=rf"a {kind} tub's ring is {ring_width} um wide, under the {least} um"):
        tub(kind, +1, ring_width=ring_width)


@pytest.mark.parametrize("kind, ring_width", [("nmos", 0.78), ("pmos", 1.0), ("nmos", 0.82 - 0.04)],
                         ids=["ptap_at_floor", "ntap_at_floor", "ptap_floor_after_arithmetic"])
def test_tub_ring_at_tap_accepted(kind, ring_width):
    assert tub(kind, +1, ring_width=ring_width).ring_width == ring_width


@pytest.mark.parametrize("kind, least", [("nmos", 0.78), ("pmos", 1.0)])
def test_tub_ring_defaults_to_tap(kind, least):
    assert tub(kind, +1).ring_width == least


def test_tub_ring_off_grid_rejected():
    """A ring of 0.783 um would draw tap Activ off the 5 nm grid."""
    with pytest.raises(ValueError, match=r"grid"):
        tub("nmos", +1, ring_width=0.783)


# ------------------------------------------------------------------ device ---

def test_strip_count_mismatch_rejected(monkeypatch):
    """The kit's PCell always gives fingers + 1 strips for a valid Mos, so the
    reader is made to lose the leftmost Metal1 strip."""
    canvas = Canvas("limits")
    read = canvas.shapes_of

    def one_strip_short(cell, layer):
        boxes = read(cell, layer)
        if layer == "Metal1":
            boxes.remove(min(boxes, key=lambda box: box.left))
        return boxes

    monkeypatch.setattr(canvas, "shapes_of", one_strip_short)
    with pytest.raises(ValueError, match=r"M1: the PCell gave 2 source and drain strips for 2 fingers"):
        make_device(canvas, device(width=1.0, fingers=2))


@pytest.mark.parametrize("fingers", [1, 2])
def test_strip_count_matches(fingers):
    placed = make_device(Canvas("limits"), device(width=1.0, fingers=fingers))
    assert len(placed.strips) == fingers + 1


# ------------------------------------------------------------------- stack ---

def test_stack_without_tubs_rejected():
    with pytest.raises(ValueError, match=r"a stack needs at least one tub"):
        draw_stack(Canvas("limits"), [], set())


@pytest.mark.parametrize("lower, upper", [(-1, -1), (+1, +1), (-1, +1)],
                         ids=["lower_down", "upper_up", "both_away"])
def test_stack_channel_facing_rejected(lower, upper):
    with pytest.raises(ValueError, match=r"each channel between two tubs needs the row below facing up"):
        draw_stack(Canvas("limits"), [tub("nmos", lower), tub("pmos", upper)], set())


def test_single_terminal_net_rejected():
    with pytest.raises(ValueError, match=r"net b has only one terminal in channel 0 and is not a port"):
        draw_stack(Canvas("limits"), [tub("nmos", +1)], {"a"})


def test_single_terminal_port_drawn():
    canvas = Canvas("limits")
    draw_stack(canvas, [tub("nmos", +1)], {"a", "b"})
    assert set(canvas.ports) == {"a", "b"}


# Each case is (ptap ring, ntap ring, margin). The margin is the larger of
# ring plus gap, 0.50 um for a ptap ring and 0.80 um for an ntap ring.
MARGINS = [
    (1.50, 1.00, 2.00),
    (0.78, 1.40, 2.20),
    (1.20, 1.00, 1.80),
]


@pytest.mark.parametrize("ptap, ntap, margin", MARGINS,
                         ids=["ptap_wider_leads", "ntap_wider_leads", "ptap_wider_ntap_leads"])
@pytest.mark.parametrize("ptap_below", [True, False], ids=["ptap_below", "ntap_below"])
def test_stack_margin_follows_larger_ring(ptap, ntap, margin, ptap_below):
    if ptap_below:
        tubs = [tub("nmos", +1, ring_width=ptap), tub("pmos", -1, ring_width=ntap)]
    else:
        tubs = [tub("pmos", +1, ring_width=ntap), tub("nmos", -1, ring_width=ptap)]
    canvas = Canvas("limits")
    draw_stack(canvas, tubs, set())
    lefts = transistor_lefts(canvas)
    assert len(lefts) == 2

    # Rows are centred on one axis, so the widest row's outer device sits at the margin.
    assert min(lefts) == pytest.approx(margin, abs=RULES.grid + 1e-9)


# -------------------------------------------------------------- comparator ---

class WithoutOutputInverter(Comparator):
    """The comparator with MON1 and MOP1 left out of its rows, so OUTP reaches no channel."""

    def tubs(self) -> list:
        dropped = {"MON1", "MOP1"}
        return [Tub([Row([one for one in row.devices if one.name not in dropped], row.facing) for row in old.rows],
                    old.supply, old.ring_width)
                for old in super().tubs()]


def test_port_without_label_rejected():
    with pytest.raises(ValueError, match=r"adc_comparator: ports \['OUTP'\] have no label"):
        WithoutOutputInverter(**vars(load().comparator)).layout()


def test_every_port_labelled(canvas):
    assert {"INP", "INN", "CLK", "OUTP", "OUTN", "VDD", "VSS"} <= set(canvas.ports)


@pytest.mark.parametrize("values", [
    {"ptap_ring": 0.78, "ntap_ring": 1.0},
    {"ptap_ring": 0.785},
    {"ntap_ring": 1.005},
], ids=["at_floors", "ptap_one_step_over", "ntap_one_step_over"])
def test_comparator_ring_accepted(values):
    design = replace(load().comparator, **values)
    assert design.ptap_ring >= RULES.ptap_width and design.ntap_ring >= RULES.ntap_width


def test_comparator_ntap_at_ptap_floor_rejected():
    with pytest.raises(ValueError, match=r"ring widths must be at least ptap 0\.78 um and ntap 1\.0 um"):
        replace(load().comparator, ntap_ring=0.78)


def test_comparator_ring_at_floor_after_arithmetic():
    """0.82 - 0.04 um is the ptap floor less a rounding error, and must pass as Tub passes it."""
    assert replace(load().comparator, ptap_ring=0.82 - 0.04).ptap_ring == pytest.approx(0.78)
