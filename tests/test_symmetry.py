# ============================================================================
# test_symmetry.py : mirrored rows, net pairs and the balanced core
# ============================================================================

import klayout.db as db
import pytest

from blocksizer.devices import Mos
from blocksizer.kit import RULES
from blocksizer.layout.rows import Row, Tub, column_sides, mirror_map, pack_columns, plan_levels, shield_supply

CLEARANCE = (RULES.via_pad + RULES.metal_space) / 2


def n(name, drain, gate, source, width=1.0, length=0.13):
    return Mos(name, "nmos", drain, gate, source, "VSS", width, length)


def p(name, drain, gate, source, width=1.0, length=0.13):
    return Mos(name, "pmos", drain, gate, source, "VDD", width, length)


# -------------------------------------------------------------------- rows ---

@pytest.mark.parametrize("pairs", [-1, 2, True, 1.0], ids=["negative", "too_many", "bool", "float"])
def test_pairs_out_of_range_rejected(pairs):
    with pytest.raises(ValueError, match="mirrored pairs"):
        Row([n("A", "a", "g", "VSS"), n("B", "b", "g", "VSS"), n("C", "c", "g", "VSS")], +1, pairs=pairs)


def test_pairs_at_the_limit_accepted():
    row = Row([n("A", "a", "g", "VSS"), n("B", "b", "g", "VSS")], +1, pairs=1)
    assert [(left.name, right.name) for left, right in row.mirrored()] == [("A", "B")]
    assert row.matched == 1


@pytest.mark.parametrize("right", [n("B", "b", "g", "VSS", width=1.01), n("B", "b", "g", "VSS", length=0.135)],
                         ids=["wider", "longer"])
def test_mirrored_pair_of_unequal_size_rejected(right):
    with pytest.raises(ValueError, match="A and B differ in size"):
        Row([n("A", "a", "g", "VSS"), right], +1, pairs=1)


@pytest.mark.parametrize("matched", [-1, 2, True], ids=["negative", "above_pairs", "bool"])
def test_matched_out_of_range_rejected(matched):
    with pytest.raises(ValueError, match="matches the nets"):
        Row([n("A", "a", "g", "VSS"), n("B", "b", "g", "VSS")], +1, pairs=1, matched=matched)


# -------------------------------------------------------------- net pairs ---

def test_mirror_map_pairs_nets_both_ways():
    row = Row([n("A", "a", "ga", "t"), n("B", "b", "gb", "t")], +1, pairs=1)
    found = mirror_map([Tub([row], "VSS")])
    assert found == {"a": "b", "b": "a", "ga": "gb", "gb": "ga", "t": "t"}


def test_mirror_map_conflict_rejected():
    outer = [n("A", "a", "g", "VSS"), n("B", "b", "g", "VSS")]
    inner = [n("C", "a", "g", "VSS"), n("D", "c", "g", "VSS")]
    row = Row([outer[0], inner[0], inner[1], outer[1]], +1, pairs=2)
    with pytest.raises(ValueError, match="net a mirrors both b and c"):
        mirror_map([Tub([row], "VSS")])


def test_unmatched_pair_gives_no_net_pair():
    outer = [n("A", "a", "g", "VSS"), n("B", "b", "g", "VSS")]
    inner = [n("C", "a", "g", "VSS"), n("D", "c", "g", "VSS")]
    row = Row([outer[0], inner[0], inner[1], outer[1]], +1, pairs=2, matched=1)
    assert mirror_map([Tub([row], "VSS")])["a"] == "b"


# ------------------------------------------------------------------ levels ---

MIRROR = {"a": "b", "b": "a"}


@pytest.mark.parametrize("xs, shared", [
    ({"a": [-3.0, -CLEARANCE], "b": [CLEARANCE, 3.0]},                 True),
    ({"a": [-3.0, -CLEARANCE + 0.005], "b": [CLEARANCE - 0.005, 3.0]}, False),
    ({"b": [-3.0, -CLEARANCE], "a": [CLEARANCE, 3.0]},                 True),
    ({"b": [-3.0, -CLEARANCE + 0.005], "a": [CLEARANCE - 0.005, 3.0]}, False),
], ids=["apart_at_limit", "just_past", "apart_reversed", "just_past_reversed"])
def test_pair_shares_a_level_only_when_apart(xs, shared):
    levels = plan_levels({"a", "b"}, xs, MIRROR, set(), set(), "VSS")
    if shared:
        assert len(levels) == 1 and set(levels[0]) == {"a", "b"}
    else:
        assert levels[0] == ("VSS",) and levels[-1] == ("VSS",) and len(levels) == 4


def test_shared_level_names_the_left_net_first():
    for left, right in (("a", "b"), ("b", "a")):
        levels = plan_levels({"a", "b"}, {left: [-2.0], right: [2.0]}, MIRROR, set(), set(), None)
        assert levels == [(left, right)]


def test_overlapping_pair_without_shield_rejected():
    with pytest.raises(ValueError, match="need a shield"):
        plan_levels({"a", "b"}, {"a": [-2.0, 1.0], "b": [-1.0, 2.0]}, MIRROR, set(), set(), None)


def test_shields_between_two_overlapping_pairs_merge():
    mirror = dict(MIRROR, c="d", d="c")
    xs = {"a": [-2.0, 1.0], "b": [-1.0, 2.0], "c": [-1.5, 1.5], "d": [-1.4, 1.4]}
    levels = plan_levels({"a", "b", "c", "d"}, xs, mirror, set(), set(), "VSS")
    assert levels == [("VSS",), ("a",), ("b",), ("VSS",), ("c",), ("d",), ("VSS",)]


def test_levels_order_by_neighbouring_channel():
    xs = {"low": [5.0], "high": [-5.0], "local": [0.0]}
    levels = plan_levels({"low", "high", "local"}, xs, {}, {"low"}, {"high"}, None)
    assert levels == [("low",), ("local",), ("high",)]


def test_shield_supply_needs_rings_on_both_sides():
    row_n, row_p = Row([n("A", "a", "g", "VSS")], +1), Row([p("B", "a", "g", "VDD")], -1)
    lower, upper = Tub([row_n], "VSS"), Tub([row_p], "VDD")
    assert shield_supply([lower, upper], lower, upper) is None
    top = Tub([Row([n("C", "a", "g", "VSS")], -1)], "VSS")
    assert shield_supply([lower, upper, top], lower, upper) == "VSS"


# ----------------------------------------------------------------- columns ---

def test_pack_columns_respects_taken_spans():
    taken = [[(0.0, 1.0)]]
    assert pack_columns({"a": (0.5, 2.0)}, taken) == {"a": 1}
    assert pack_columns({"a": (1.0 + RULES.metal_space + 0.005, 2.0)}, taken) == {"a": 0}


def test_column_sides_follow_the_pair():
    xs = {"a": [-3.0, -1.0], "b": [1.0, 3.0], "t": [-1.0, 1.0], "u": [-2.0]}
    sides = column_sides({"a": (0, 1), "b": (0, 1), "t": (0, 1), "u": (0, 1)}, xs, dict(MIRROR, t="t"))
    assert sides == {"a": (-1,), "b": (+1,), "t": (-1, +1), "u": (+1,)}


# ------------------------------------------------------------ drawn core ---

def test_cell_mirror_symmetric(canvas):
    """The drawn cell equals its mirror image on every drawing layer, but for the
    bands between two shields, where a net pair has a level each."""
    stack = canvas.stack
    band = db.Region(db.Box(-1000, -1000, round(stack.width * 1000) + 1000, round(stack.height * 1000) + 1000))
    shielded = 0
    for channel in range(len(stack.levels)):
        shields = sorted(y for index, y, _, _ in stack.tracks.get("VSS", []) if index == channel)
        for low, high in zip(shields, shields[1:]):
            if high - low < 3.5 * RULES.track_pitch:
                band -= db.Region(db.Box(-1000, round(low * 1000), round(stack.width * 1000) + 1000, round(high * 1000)))
                shielded += 1
    assert shielded == 2
    mirror = db.Trans(2, True, round(2 * stack.axis * 1000), 0)
    checked = 0
    for index in canvas.layout.layer_indexes():
        info = canvas.layout.get_info(index)
        if info.datatype != 0:
            continue
        shapes = db.Region(canvas.top.begin_shapes_rec(index)).merged() & band
        if shapes.is_empty():
            continue
        difference = shapes ^ shapes.transformed(mirror)
        assert difference.is_empty(), f"layer {info.layer}/{info.datatype} is not mirrored at {difference.bbox()}"
        checked += 1
    assert checked >= 10


def test_core_nets_share_levels(canvas):
    levels = canvas.stack.levels
    assert ("p1", "p2") in levels[0] and ("p1", "p2") in levels[1] and ("INP", "INN") in levels[1]
    core = levels[1]
    first, second = core.index(("x1",)), core.index(("x2",))
    assert second == first + 1 and core[first - 1] == core[second + 1] == ("VSS",)


def test_only_nets_of_two_channels_cross(canvas):
    """q1 and q2 take two levels of one channel, which gives them no Metal5 column."""
    assert set(canvas.stack.crossing) == {"clki", "p1", "p2", "x1", "x2"}
    assert [len(canvas.stack.crossing[net]) for net in ("clki", "p1", "x1")] == [2, 1, 1]


# ------------------------------------------------------------ crossing pair ---

@pytest.mark.parametrize("crossing", ["a", "b"], ids=["left_net_crosses", "right_net_crosses"])
def test_pair_net_crossing_alone_rejected(crossing):
    """One net of a pair reaches two channels and its mirror only one."""
    from blocksizer.layout.canvas import Canvas
    from blocksizer.layout.rows import draw_stack
    other = "b" if crossing == "a" else "a"
    tubs = [
        Tub([Row([n("A", "a", "g", "VSS"), n("B", "b", "g", "VSS")], +1, pairs=1)], "VSS"),
        Tub([Row([p("C", crossing, "k", "VDD"), p("E", other, "k", "VDD")], -1),
             Row([p("D", crossing, "h", "VDD"), p("F", "h", crossing, "VDD")], +1)], "VDD"),
        Tub([Row([n("G", "h", "h", "VSS")], -1)], "VSS"),
    ]
    with pytest.raises(ValueError, match=f"net {crossing} crosses channels and its mirror {other} does not"):
        draw_stack(Canvas("pair"), tubs, set())


def test_shield_supply_tells_equal_tubs_apart():
    """The last tub equals the first, and the channel below it still has VSS rings on both sides."""
    first = Tub([Row([n("A", "a", "g", "VSS")], -1), Row([n("B", "a", "g", "VSS")], +1)], "VSS")
    middle = Tub([Row([p("C", "a", "g", "VDD")], -1), Row([p("D", "b", "h", "VDD")], +1)], "VDD")
    last = Tub([Row([n("A", "a", "g", "VSS")], -1), Row([n("B", "a", "g", "VSS")], +1)], "VSS")
    assert last == first and last is not first
    assert shield_supply([first, middle, last], middle, last) == "VSS"
    assert shield_supply([first, middle, last], first, middle) == "VSS"
