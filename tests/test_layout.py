# ============================================================================
# test_layout.py : layout of adc_comparator and design checks
# ============================================================================

import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from blocksizer.cells.comparator import Size
from blocksizer.design import load

PROJECT = Path(__file__).resolve().parents[1]
PORTS   = {"INP", "INN", "CLK", "OUTP", "OUTN", "VDD", "VSS"}
ACTIV   = (1, 0)
METAL1  = (8, 0)
TEXTS   = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25)]
TAPS    = {"nmos": "ptap1", "pmos": "ntap1"}


# ----------------------------------------------------------------- helpers ---

def region(layout: db.Layout, cell: db.Cell, number: int, datatype: int) -> db.Region:
    """Merged shapes of one layer, flattened."""
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def texts(layout: db.Layout, cell: db.Cell) -> set:
    """(layer, datatype, string, x, y) of every text, flattened."""
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                text = shape.text.transformed(iterator.trans())
                found.add((info.layer, info.datatype, text.string, text.x, text.y))
            iterator.next()
    return found


def ring_box(ring) -> db.Box:
    return db.Box(*[round(value * 1000) for value in ring.box])


def ring_polygon(shapes: db.Region, box: db.Box) -> list:
    """Polygons of shapes inside the box that reach within 0.1 um of its edge."""
    frame = db.Region(box) - db.Region(box.enlarged(-100, -100))
    return list((shapes & db.Region(box)).interacting(frame).each())


def holes(polygon: db.Polygon) -> list:
    return [db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())]


def transistors(cell: db.Cell) -> list:
    return [instance for instance in cell.each_inst()
            if instance.cell.name.startswith(("nmos", "pmos"))]


# ------------------------------------------------------------------- rings ---

def test_ring_activ_closed(canvas):
    activ = region(canvas.layout, canvas.top, *ACTIV)
    assert canvas.stack.rings
    for ring in canvas.stack.rings:
        box = ring_box(ring)
        polygons = ring_polygon(activ, box)
        assert len(polygons) == 1, f"{ring.kind} ring Activ is in {len(polygons)} pieces"
        assert polygons[0].holes() > 0, f"{ring.kind} ring Activ is not closed"
        assert polygons[0].bbox() == box


def test_ring_metal1_closed(canvas):
    metal = region(canvas.layout, canvas.top, *METAL1)
    for ring in canvas.stack.rings:
        polygons = ring_polygon(metal, ring_box(ring))
        assert len(polygons) == 1, f"{ring.kind} ring Metal1 is in {len(polygons)} pieces"
        assert polygons[0].holes() > 0, f"{ring.kind} ring Metal1 is not closed"


def test_ring_taps_of_own_kind(canvas):
    for ring in canvas.stack.rings:
        box = ring_box(ring)
        taps = {instance.cell.name.split("$")[0] for instance in canvas.top.each_inst()
                if instance.cell.name.startswith(("ptap", "ntap")) and box.contains(instance.bbox().center())}
        assert taps == {TAPS[ring.kind]}, f"{ring.kind} ring is drawn with {taps}"


def test_transistors_inside_own_ring(canvas):
    activ = region(canvas.layout, canvas.top, *ACTIV)
    openings = {"nmos": [], "pmos": []}
    for ring in canvas.stack.rings:
        for polygon in ring_polygon(activ, ring_box(ring)):
            openings[ring.kind] += holes(polygon)
    devices = transistors(canvas.top)
    assert len(devices) == 42
    for instance in devices:
        kind = instance.cell.name[:4]
        outline = db.Region(instance.bbox())
        assert any((outline - db.Region(hole)).is_empty() for hole in openings[kind]), \
            f"{instance.cell.name} at {instance.bbox()} is not inside a {TAPS[kind]} ring"


# ------------------------------------------------------------------ labels ---

def test_labels_on_metal(canvas):
    labelled = set()
    for number, datatype in TEXTS:
        index = canvas.layout.find_layer(number, datatype)
        if index is None:
            continue
        metal = region(canvas.layout, canvas.top, number, 0)
        for shape in canvas.top.shapes(index).each():
            if not shape.is_text():
                continue
            point = shape.text_pos
            assert any(polygon.inside(point) for polygon in metal.each()), \
                f"label {shape.text_string} at {point} on {number}/{datatype} has no metal under it"
            labelled.add(shape.text_string)
    assert PORTS <= labelled, f"ports without a label: {sorted(PORTS - labelled)}"


# ----------------------------------------------------------- design values ---

@pytest.mark.parametrize("size, message", [
    (Size(-1.0, 1.0, 2),          r"MI1: width"),
    (Size("abc"),                 r"MI1: width"),
    (Size(float("nan")),          r"MI1: width"),
    (Size(1.003, 1.0, 1),         r"MI1: width .*grid"),
    (Size(0.5, 0.13, 2),          r"MI1: finger width"),
    (Size(1.0, 0.1, 1),           r"MI1: length"),
    (Size(1.0, 0.13, 0),          r"MI1: fingers"),
    (Size(1.0, 0.13, 1.5),        r"MI1: fingers"),
], ids=["negative", "text", "nan", "off_grid", "narrow_finger", "short", "no_fingers", "half_finger"])
def test_garbled_size_rejected(size, message):
    with pytest.raises(ValueError, match=message):
        replace(load().comparator, input_pair=size)


# ------------------------------------------------------------- determinism ---

def assert_same(first: db.Layout, first_top: db.Cell, second: db.Layout, second_top: db.Cell) -> None:
    layers = {(info.layer, info.datatype) for layout in (first, second)
              for info in (layout.get_info(index) for index in layout.layer_indexes())}
    for number, datatype in sorted(layers):
        difference = region(first, first_top, number, datatype) ^ region(second, second_top, number, datatype)
        assert difference.is_empty(), f"layer {number}/{datatype} differs at {difference.bbox()}"
    assert texts(first, first_top) == texts(second, second_top)


def test_builds_twice_identically(canvas):
    again = load().comparator.layout()
    assert_same(canvas.layout, canvas.top, again.layout, again.top)


def test_build_independent_of_hash_seed(canvas, tmp_path):
    """Rebuild through the command line in a fresh interpreter. Another string
    hash seed changes the order of sets of net names, which must not show."""
    environment = dict(os.environ, PYTHONHASHSEED="12345")
    subprocess.run([sys.executable, "-m", "blocksizer", "build", "--out", str(tmp_path)],
                   cwd=PROJECT, env=environment, check=True, capture_output=True, timeout=120)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "adc_comparator.gds"))
    assert_same(canvas.layout, canvas.top, layout, layout.cell("adc_comparator"))


# -------------------------------------------------------------- ring width ---

@pytest.mark.parametrize("values, message", [
    ({"ptap_ring": 0.775},  r"ring widths must be at least"),
    ({"ntap_ring": 0.995},  r"ring widths must be at least"),
    ({"ptap_ring": "wide"}, r"ptap_ring"),
], ids=["ptap_just_under", "ntap_just_under", "text"])
def test_ring_width_rejected(values, message):
    with pytest.raises(ValueError, match=message):
        replace(load().comparator, **values)


def test_ring_width_drawn():
    canvas = replace(load().comparator, ptap_ring=1.0, ntap_ring=1.2).layout()
    widths = {ring.kind: round(ring.pieces[0][3] - ring.pieces[0][1], 3) for ring in canvas.stack.rings}
    assert widths == {"nmos": 1.0, "pmos": 1.2}
    for ring in canvas.stack.rings:
        polygons = ring_polygon(region(canvas.layout, canvas.top, 1, 0), ring_box(ring))
        assert len(polygons) == 1 and polygons[0].holes() > 0, f"{ring.kind} ring is not closed"
