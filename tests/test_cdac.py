# ============================================================================
# test_cdac.py : placement, netlist and layout of adc_cdac
# ============================================================================

import dataclasses
from collections import Counter

import klayout.db as db
import pytest

from blocksizer.cells.cdac import COLUMNS, GROUPS, PLACEMENT, PORTS, SPARE, TRACKS
from blocksizer.design import load
from blocksizer.kit import RULES
from blocksizer.montecarlo import SEGMENTED

SIZES  = {"U1": 8, "U2": 8, "U3": 8, "U4": 8, "U5": 8, "U6": 8, "U7": 8, "B4": 4, "B2": 2, "B1": 1, "R": 1}
UNARY  = [f"U{index}" for index in range(1, 8)]
METAL5 = (67, 0)
MIM    = (36, 0)
TM1    = (126, 0)
SLICE  = 20.0


@pytest.fixture(scope="module")
def cdac():
    return load().cdac


@pytest.fixture(scope="module")
def drawn(cdac):
    return cdac.layout()


def region(canvas, layer: tuple) -> db.Region:
    index = canvas.layout.find_layer(*layer)
    return db.Region(canvas.top.begin_shapes_rec(index)).merged()


def partner(place, rows: int) -> tuple:
    return COLUMNS - 1 - place.column, rows - 1 - place.row


# --------------------------------------------------------------- placement ---

def test_group_sizes_match_the_dac(cdac):
    """The table holds the segmentation's groups and two spares."""
    counts = Counter(place.group for place in cdac.places())
    assert {name: counts[name] for name in SIZES} == SIZES
    assert counts[SPARE] == 2
    assert list(SEGMENTED.unary) + list(SEGMENTED.binary) + [SEGMENTED.redundant] == list(SIZES.values())


def test_every_group_has_its_centroid_at_the_array_centre(cdac):
    """Each place's mirror through the centre holds the same group; the LSB
    unit and the ramp unit mirror each other."""
    places = {(place.column, place.row): place.group for place in cdac.places()}
    for place in cdac.places():
        other = places[partner(place, cdac.rows)]
        if place.group in ("B1", "R"):
            assert {place.group, other} == {"B1", "R"}
        else:
            assert other == place.group, f"{place} mirrors onto {other}"


def test_unary_groups_have_equal_places_by_the_ring(cdac):
    """Places in the side columns or the end rows, or beside a spare, are next to the dummy ring."""
    spares = {(place.column, place.row) for place in cdac.places() if place.group == SPARE}

    def by_ring(place) -> bool:
        if place.column in (0, COLUMNS - 1) or place.row in (0, cdac.rows - 1):
            return True
        return any((place.column + dx, place.row + dy) in spares for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)))

    counts = {group: sum(by_ring(place) for place in cdac.places() if place.group == group) for group in UNARY}
    assert len(set(counts.values())) == 1, counts


def test_tracks_of_a_column_are_distinct(cdac):
    slots = cdac.slots()
    for column in range(COLUMNS):
        used = [index for (where, _), index in slots.items() if where == column]
        assert len(used) == len(set(used)) and all(0 <= index < TRACKS for index in used)


def test_every_bottom_plate_has_one_exit(cdac):
    assert set(cdac.exits()) == set(GROUPS.values())
    xs = [cdac.track_x(column, index) for column, index in cdac.exits().values()]
    assert len(set(xs)) == len(xs)


# ----------------------------------------------------------------- netlist ---

def test_netlist_ports_and_devices(cdac):
    lines = [line.split() for line in cdac.netlist().splitlines() if line and not line.startswith("*")]
    assert lines[0] == [".subckt", "adc_cdac"] + PORTS
    devices = [line for line in lines if line[0].startswith("X")]
    units = [line for line in devices if line[1] == "TOP"]
    assert Counter(line[2] for line in units) == {GROUPS[name]: size for name, size in SIZES.items()}
    cdac = load().cdac
    assert all(line[3:] == ["cap_cmim", f"w={cdac.unit_width:g}u", f"l={cdac.unit_length:g}u"] for line in units)
    reference = [line for line in devices if line[1] == "REF"]
    assert reference == [["XCREF", "REF", "VSS", "cap_cmim", "w=11.28u", f"l={cdac.reference_length:g}u"]]


def test_netlist_follows_the_dataclass():
    changed = dataclasses.replace(load().cdac, unit_width=2.6, unit_length=7.0, reference_length=100.0)
    text = changed.netlist()
    assert text.count("w=2.6u l=7u") == 64
    assert "XCREF REF VSS cap_cmim w=11.88u l=100u" in text


# ------------------------------------------------------------------ layout ---

def test_metal5_plates_keep_the_wide_space(drawn):
    """M5.e asks 0.24 um beside plates wider than 0.39 um, which the kit's deck
    did not flag at 0.21 um (design review finding 12)."""
    metal5 = region(drawn, METAL5)
    assert metal5.space_check(round(RULES.wide_space / 0.001) - 1).is_empty()
    assert not metal5.space_check(round(RULES.wide_space / 0.001) + 1).is_empty()


def test_sheet_covers_every_unit(drawn, cdac):
    mim = region(drawn, MIM)
    sheet = db.Region(db.Box(*[round(value * 1000) for value in drawn.sheet]))
    units = [polygon for polygon in mim.each() if polygon.area() < 1e8]
    assert len(units) == 64
    assert all((db.Region(polygon) - sheet).is_empty() for polygon in units)


def test_one_mim_a_unit_and_the_reference(drawn):
    """Dummies and spares carry no MIM, which would join the top plate (MIM.h)."""
    assert region(drawn, MIM).count() == 65


def test_top_and_reference_keep_the_top_metal_space(drawn):
    top_metal = region(drawn, TM1)
    assert top_metal.count() == 2
    first, second = [db.Region(polygon) for polygon in top_metal.each()]
    assert not first.separation_check(second, round(RULES.top_space / 0.001)).count()


def test_cell_fits_the_slice_with_the_top_metal_space(drawn):
    """A slice of 20 um holds the cell with TM1.b / 2 to each edge, so abutted slices keep TM1.b."""
    assert drawn.width <= SLICE - RULES.top_space + 1e-9
    box = region(drawn, TM1).bbox()
    assert box.left >= 0 and box.right <= round(drawn.width * 1000)


def test_every_port_labelled(drawn):
    assert set(PORTS) <= set(drawn.ports)


# ------------------------------------------------------------------ guards ---

@pytest.mark.parametrize("length", [3.745, 10.42], ids=["under_9um2", "over_25um2"])
def test_unit_area_outside_the_range_rejected(length):
    with pytest.raises(ValueError, match="unit area"):
        dataclasses.replace(load().cdac, unit_length=length)


@pytest.mark.parametrize("length", [3.75, 10.415], ids=["at_9um2", "under_25um2"])
def test_unit_area_inside_the_range_accepted(length):
    assert dataclasses.replace(load().cdac, unit_length=length).unit_length == length


def test_unit_too_narrow_for_the_tracks_rejected():
    with pytest.raises(ValueError, match="fewer than 9 tracks"):
        dataclasses.replace(load().cdac, unit_width=2.395, unit_length=8.35)


def test_overhang_beyond_the_ring_rejected():
    with pytest.raises(ValueError, match="overhang"):
        dataclasses.replace(load().cdac, overhang=1.0, ring_width=1.0)


def test_overhang_on_the_ring_accepted():
    assert dataclasses.replace(load().cdac, overhang=0.995, ring_width=1.0).overhang == 0.995


@pytest.mark.parametrize("placement, message", [
    (PLACEMENT[:-1] + ("B1 S ",), "3 places"),
    (PLACEMENT[:-1] + ("B1 X  U7",), "unknown groups"),
    ((), "3 places"),
], ids=["short_row", "unknown_group", "empty"])
def test_garbled_placement_rejected(placement, message):
    with pytest.raises(ValueError, match=message):
        dataclasses.replace(load().cdac, placement=placement)


def test_column_with_too_many_nets_rejected():
    """A middle column of ten nets has no track for the tenth: the ramp unit
    takes the top spare's place."""
    rows = list(PLACEMENT)
    rows[0] = "U7 R  S "
    with pytest.raises(ValueError, match="over its 9 tracks"):
        dataclasses.replace(load().cdac, placement=tuple(rows)).slots()


def test_dataclass_is_frozen(cdac):
    with pytest.raises(dataclasses.FrozenInstanceError):
        cdac.unit_width = 3.0


def test_unary_groups_spread_alike_over_the_rows(cdac):
    """The sums of squared row distances from the centre differ by at most 48
    row pitches squared between unary groups, so a bow along the column falls
    nearly alike on each."""
    centre = (cdac.rows - 1) / 2
    sums = {group: sum((place.row - centre) ** 2 for place in cdac.places() if place.group == group)
            for group in UNARY}
    assert max(sums.values()) - min(sums.values()) <= 48
