from collections import Counter

import pytest

from fukara import layout, netlist, record

METALS = {(8, 25): ((8, 2), (8, 0)), (10, 25): ((10, 2), (10, 0))}


@pytest.fixture(scope="module")
def db():
    return layout.klayout_db()


@pytest.fixture(scope="module")
def drawn(committed):
    drawing, plan = layout.copier4(committed)
    return committed, drawing, plan


def region(db, drawing, spec, own=False):
    top = drawing.top_cell()
    index = drawing.layer(*spec)
    shapes = top.shapes(index) if own else top.begin_shapes_rec(index)
    return db.Region(shapes).merged()


def test_pins(db, drawn):
    loaded, drawing, _ = drawn
    top = drawing.top_cell()
    labels = {}
    for text_layer, (pin_layer, metal_layer) in METALS.items():
        pins = region(db, drawing, pin_layer)
        metal = region(db, drawing, metal_layer)
        for shape in top.shapes(drawing.layer(*text_layer)).each():
            if shape.is_text():
                point = shape.text.trans.disp
                inside_pin = any(polygon.inside(point) for polygon in pins.each())
                inside_metal = any(polygon.inside(point) for polygon in metal.each())
                labels[shape.text.string] = inside_pin and inside_metal
    for port in netlist.copier4_ports(loaded):
        assert labels.get(port) is True, port


def test_dummies(drawn):
    _, _, plan = drawn
    for row in plan.rows:
        assert row[0].device == "dummy" and row[-1].device == "dummy"
        assert all(slot.device != "dummy" for slot in row[1:-1])


def test_common_centroid(drawn):
    loaded, _, plan = drawn
    counts = Counter()
    for row in plan.rows[:2]:
        order = [slot.device for slot in row[1:-1]]
        assert order == order[::-1]
        counts.update(order)
    names = netlist.device_names(loaded.folds)
    assert sorted(counts) == sorted(names)
    assert set(counts.values()) == {loaded.groups["copier"].units}


def test_guard_ring(db, drawn):
    _, drawing, _ = drawn
    top = drawing.top_cell()
    ring = region(db, drawing, (1, 0), own=True)
    assert ring.count() == 1
    polygon = next(iter(ring.each()))
    assert polygon.holes() == 1
    hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
    for instance in top.each_inst():
        assert (db.Region(instance.bbox()) - hole).is_empty()
    assert (ring - region(db, drawing, (8, 0))).is_empty()
    assert (ring - region(db, drawing, (31, 0))).is_empty()
    assert (ring & region(db, drawing, (14, 0))).is_empty()


def test_odd_fingers(record_data):
    record_data["groups"]["copier"].update(fingers=3, w_um=6.3)
    with pytest.raises(layout.LayoutError, match="groups.copier.fingers"):
        layout.copier4(record.parse(record_data))


def test_units(record_data):
    record_data["groups"]["copier"].update(units=6)
    with pytest.raises(layout.LayoutError, match="groups.copier.units"):
        layout.copier4(record.parse(record_data))
