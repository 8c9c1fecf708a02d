import os
import subprocess
import sys
from collections import Counter, defaultdict, namedtuple
from itertools import zip_longest
from pathlib import Path

import pytest

from fukara import kit, layout, netlist, record
from doctables import list_table
from planted import build_copier4, patched_sources

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests/faults"
METALS = {(8, 25): ((8, 2), (8, 0)), (10, 25): ((10, 2), (10, 0))}

Finger = namedtuple("Finger", "x y gate source drain w l")


def sides(a, b):
    # source and drain of an extracted device are interchangeable, so vdd goes first
    return tuple(sorted((a, b), key=lambda net: (net != "vdd", net)))


def extract(db, gds, folds):
    drawing = db.Layout()
    drawing.read(str(gds))
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(drawing, drawing.top_cell(), []))
    activ, psd, poly, cont, metal1, via1, metal2, nwell = (
        l2n.make_layer(drawing.layer(*spec))
        for spec in ((1, 0), (14, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (31, 0)))
    active = activ & psd
    gate = active & poly
    diffusion = active - gate
    l2n.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                        {"SD": diffusion, "G": gate, "P": poly, "W": nwell})

    for lower, upper in ((diffusion, cont), (poly, cont), (cont, metal1), (metal1, via1), (via1, metal2)):
        l2n.connect(lower, upper)
    for conductor in (diffusion, poly, cont, metal1, via1, metal2, nwell):
        l2n.connect(conductor)
    l2n.connect(metal1, l2n.make_text_layer(drawing.layer(8, 25)))
    l2n.connect(metal2, l2n.make_text_layer(drawing.layer(10, 25)))
    l2n.extract_netlist()
    l2n.netlist().flatten()
    circuit = l2n.netlist().circuit_by_name(drawing.top_cell().name)

    devices = [(device, [device.net_for_terminal(t).expanded_name() for t in "GSD"])
               for device in circuit.each_device()]
    names = {net.expanded_name(): net.name for net in circuit.each_net() if net.name}

    # inner nets after the output pin of the cascode they feed
    outputs = {netlist.output_net(name): name for name in netlist.device_names(folds)}
    feeds = defaultdict(set)
    for _, (gate_net, *ends) in devices:
        if names.get(gate_net) == "vcp":
            for end, other in (ends, ends[::-1]):
                if end not in names and names.get(other) in outputs:
                    feeds[end].add("d" + outputs[names[other]])
    names.update({net: "/".join(sorted(found)) for net, found in feeds.items()})

    fingers = []
    for device, nets in devices:
        gate_net, source, drain = (names.get(net, net) for net in nets)
        point = device.trans.disp  # the centre of the finger's gate
        fingers.append(Finger(round(point.x * 1000), round(point.y * 1000),
                              gate_net, *sides(source, drain),
                              round(device.parameter("W"), 3), round(device.parameter("L"), 3)))
    return fingers


def tied(finger):
    return finger.gate == finger.source == finger.drain == "vdd"


def centroid_misses(fingers):
    """Devices whose centroid is off the centre of the array, or of one of its rows."""
    mirror = [finger for finger in fingers if finger.gate == "iin"]
    rows = defaultdict(list)
    for finger in mirror:
        rows[finger.y].append(finger)

    misses = {}
    for where, group in [("array", mirror)] + [(f"row at y {y / 1000:g} um", row) for y, row in sorted(rows.items())]:
        xs, ys = [finger.x for finger in group], [finger.y for finger in group]
        centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
        devices = defaultdict(list)
        for finger in group:
            devices[finger.drain].append(finger)
        for name, own in devices.items():
            dx = sum(finger.x for finger in own) / len(own) - centre[0]
            dy = sum(finger.y for finger in own) / len(own) - centre[1]
            if len(own) * len(devices) != len(group) or max(abs(dx), abs(dy)) > kit.GRID_NM:
                misses[(where, name)] = (len(own), dx / 1000, dy / 1000)
    return misses


@pytest.fixture(scope="module")
def db():
    return layout.klayout_db()


@pytest.fixture(scope="module")
def drawn(committed):
    return committed, layout.copier(committed)


@pytest.fixture(scope="module")
def fingers(db, committed, tmp_path_factory):
    gds = build_copier4(ROOT / "src", tmp_path_factory.mktemp("copier4"))
    return extract(db, gds, committed.folds)


def region(db, drawing, spec, own=False):
    top = drawing.top_cell()
    index = drawing.layer(*spec)
    shapes = top.shapes(index) if own else top.begin_shapes_rec(index)
    return db.Region(shapes).merged()


def test_pins(db, drawn):
    loaded, drawing = drawn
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
    for port in netlist.copier_ports(loaded):
        assert labels.get(port) is True, port


def test_devices(committed, fingers):
    copier, cascode = committed.groups["copier"], committed.groups["copier_cascode"]
    expected = Counter()
    for name in netlist.device_names(committed.folds):
        inner = f"d{name}"
        expected["iin", *sides("vdd", inner), round(copier.w_um / copier.fingers, 3),
                 copier.l_um] += copier.units * copier.fingers
        expected["vcp", *sides(inner, netlist.output_net(name)), round(cascode.w_um / cascode.fingers, 3),
                 cascode.l_um] += cascode.units * cascode.fingers
    found = Counter((finger.gate, finger.source, finger.drain, finger.w, finger.l)
                    for finger in fingers if not tied(finger))
    assert found == expected


def test_dummies(fingers):
    rows = defaultdict(list)
    for finger in fingers:
        rows[finger.y].append(finger)
    assert len(rows) == 3

    for y, row in rows.items():
        ties = [tied(finger) for finger in sorted(row)]
        assert ties[0] and ties[-1] and False in ties, y
        inner = ties[ties.index(False):len(ties) - ties[::-1].index(False)]
        assert not any(inner), y


def test_common_centroid(fingers):
    assert centroid_misses(fingers) == {}


@pytest.mark.parametrize("fault", ["swapped_units", "grouped_drains"])
def test_common_centroid_fault(db, committed, tmp_path, fault):
    src = patched_sources(FAULTS / f"{fault}.patch", tmp_path)
    fingers = extract(db, build_copier4(src, tmp_path / "build"), committed.folds)
    assert centroid_misses(fingers)


def drawn_units(fingers, record):
    """The units of every row from left to right, rows from the bottom up, each named by its device."""
    devices = {f"d{name}": name for name in netlist.device_names(record.folds)}
    kinds = {"iin": ("Mirror", record.groups["copier"].fingers),
             "vcp": ("Cascode", record.groups["copier_cascode"].fingers)}
    rows = defaultdict(list)
    for finger in fingers:
        rows[finger.y].append(finger)

    drawn = []
    for y in sorted(rows):
        row = sorted(rows[y], key=lambda finger: finger.x)
        gates = {finger.gate for finger in row if not tied(finger)}
        assert len(gates) == 1 and gates <= kinds.keys(), (y, gates)
        kind, size = kinds[gates.pop()]
        units, unit = [], []
        for finger in row:
            if tied(finger):
                assert not unit, (y, unit)
                units.append("dummy")
                continue
            unit.append(finger)
            if len(unit) == size:
                # a unit is named by the inner net on one of its ends
                names = {devices[net] for part in unit for net in (part.source, part.drain) if net in devices}
                assert len(names) == 1, (y, unit)
                units.append(names.pop())
                unit = []
        assert not unit, (y, unit)
        drawn.append((kind, units))
    return drawn


def unit_order_misses(fingers, record):
    """Units whose device differs between the drawing and the order table of doc/copier.rst."""
    table = list_table(ROOT / "doc/copier.rst", "Order of the mirror units in each row")
    assert table[0] == ["Row", "Units from left to right"], table[0]
    drawn = drawn_units(fingers, record)
    assert len(table) - 1 == len(drawn), (table, drawn)

    misses = []
    for (label, cell), (kind, units) in zip(table[1:], drawn):
        if label.split()[0] != kind:
            misses.append((label, "row", label, kind))
        for k, (documented, found) in enumerate(zip_longest(cell.split(), units)):
            if documented != found:
                misses.append((label, k, documented, found))
    return misses


def test_unit_order(committed, fingers):
    assert unit_order_misses(fingers, committed) == []


def test_unit_order_fault(db, committed, tmp_path):
    src = patched_sources(FAULTS / "swapped_units.patch", tmp_path)
    fingers = extract(db, build_copier4(src, tmp_path / "build"), committed.folds)
    assert unit_order_misses(fingers, committed) == [("Mirror 1", 1, "in", "cp1"), ("Mirror 1", 2, "cp1", "in")]


def test_odd_fingers(record_data):
    record_data["groups"]["copier"].update(fingers=3, w_um=6.3)
    with pytest.raises(layout.LayoutError, match="groups.copier.fingers"):
        layout.copier(record.parse(record_data))


def test_units(record_data):
    record_data["groups"]["copier"].update(units=6)
    with pytest.raises(layout.LayoutError, match="groups.copier.units"):
        layout.copier(record.parse(record_data))


def test_pcell_library_keeps_out_of_the_shared_temporary_folder(tmp_path):
    # a folder in place of the file that the kit's library would write there blocks any writer
    (tmp_path / "bondpad_code_pre.py").mkdir()
    result = subprocess.run([sys.executable, "-c", "from fukara import layout; layout.klayout_db()"],
                            env=dict(os.environ, TMPDIR=str(tmp_path)), capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
