import sys
import tempfile
from pathlib import Path

from fukara import kit
from fukara.kit import (ACTIV, BOUNDARY, CONT, GATPOLY, METAL1, METAL1_PIN, METAL1_TEXT, METAL2, METAL2_PIN,
                        METAL2_TEXT, NWELL, VIA1)
from fukara.netlist import copier_cell, device_names, output_net, um
from fukara.record import FolderRecord

# rules of the kit in nm, with the margins this generator keeps
CONT_SIZE = 160
CONT_SPACE = 180
CONT_ENCLOSURE = 70
POLY_CONT_TO_ACTIV = 300
VIA_SIZE = 190
M1_VIA_PAD = (210, 290)
M1_CONT_END = 50
M2_VIA_END = 65
TRACK_WIDTH = 200
TRACK_PITCH = 440
TRACK_START = 400
WIRE_WIDTH = 260
WIRE_PITCH = 600
ISLAND_GAP = 800
ROW_GAP = 1000
CASCODE_GAP = 2000
CHANNEL_CLEARANCE = 800
RING_MARGIN = 1000
RING_WIDTH = 600
NWELL_OVER_RING = 400


class LayoutError(ValueError):
    pass


def klayout_db():
    base = kit.klayout_python()
    for path in (base / "pycell4klayout-api" / "source" / "python", base):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    import klayout.db as db

    # The kit's PCell library preprocesses some of its modules into fixed file names in the
    # temporary folder and removes them, so two processes importing it at once can fail.
    # Each import gets a temporary folder of its own.
    shared = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="fukara-pcells-") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev
        finally:
            tempfile.tempdir = shared
    return db


class Drawing:
    def __init__(self, db, name):
        self.db = db
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = kit.DBU_UM
        self.top = self.layout.create_cell(name)
        self.layers = {}
        self.variants = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layer(spec)).insert(
            self.db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def device(self, w_um, l_um, fingers):
        key = (w_um, l_um, fingers)
        if key not in self.variants:
            cell = self.layout.create_cell(
                "pmos", "SG13_dev", {"w": um(w_um), "l": um(l_um), "ng": str(fingers)})
            if cell is None:
                raise LayoutError("the kit's PCell library SG13_dev did not load")
            self.variants[key] = cell
        return self.variants[key]

    def place(self, cell, x, y):
        self.top.insert(self.db.CellInstArray(cell.cell_index(), self.db.Trans(x, y)))

    def shapes_of(self, cell, spec):
        return sorted((shape.bbox() for shape in cell.shapes(self.layer(spec)).each()),
                      key=lambda b: (b.left, b.bottom))

    def strips(self, cell):
        seen = {}
        for b in self.shapes_of(cell, METAL1):
            seen.setdefault((b.left, b.right), b)
        return [seen[key] for key in sorted(seen)]

    def gates(self, cell):
        seen = {}
        for b in self.shapes_of(cell, GATPOLY):
            seen.setdefault((b.left, b.right), b)
        return [seen[key] for key in sorted(seen)]

    def activ(self, cell):
        return cell.bbox_per_layer(self.layer(ACTIV))

    def contacts(self, x1, x2, yc):
        width = x2 - x1 - 2 * CONT_ENCLOSURE
        count = max(1, (width + CONT_SPACE) // (CONT_SIZE + CONT_SPACE))
        span = count * CONT_SIZE + (count - 1) * CONT_SPACE
        left = (x1 + x2 - span) // 2
        for k in range(count):
            x = left + k * (CONT_SIZE + CONT_SPACE)
            self.box(CONT, x, yc - CONT_SIZE // 2, x + CONT_SIZE, yc + CONT_SIZE // 2)
        return left, left + span

    def gate_contact(self, gx1, gx2, edge, outward):
        reach = POLY_CONT_TO_ACTIV + CONT_SIZE + CONT_ENCLOSURE
        centre = (gx1 + gx2) // 2
        half = max(gx2 - gx1, CONT_SIZE + 2 * CONT_ENCLOSURE) // 2
        yc = edge + outward * (POLY_CONT_TO_ACTIV + CONT_SIZE // 2)
        self.box(GATPOLY, gx1, edge, gx2, edge + outward * reach)
        # a pad wider than a short gate keeps its distance from the activ
        pad_start = edge + outward * (POLY_CONT_TO_ACTIV - CONT_ENCLOSURE)
        self.box(GATPOLY, centre - half, pad_start, centre + half, edge + outward * reach)
        x1, x2 = self.contacts(centre - half, centre + half, yc)
        return x1, x2, yc

    def tie_dummy(self, strip, gate, edge, outward):
        """Joins a dummy's gate to its outer strip beyond the activ edge."""
        x1, x2, yc = self.gate_contact(gate.left, gate.right, edge, outward)
        reach = CONT_SIZE // 2 + M1_CONT_END
        self.box(METAL1, strip.left, edge, strip.right, yc + outward * reach)
        self.box(METAL1, min(strip.left, x1 - M1_CONT_END), yc - reach,
                 max(strip.right, x2 + M1_CONT_END), yc + reach)

    def via(self, x, y):
        self.box(VIA1, x - VIA_SIZE // 2, y - VIA_SIZE // 2, x + VIA_SIZE // 2, y + VIA_SIZE // 2)
        self.box(METAL1, x - M1_VIA_PAD[0] // 2, y - M1_VIA_PAD[1] // 2,
                 x + M1_VIA_PAD[0] // 2, y + M1_VIA_PAD[1] // 2)

    def track(self, x1, x2, y):
        self.box(METAL2, x1, y - TRACK_WIDTH // 2, x2, y + TRACK_WIDTH // 2)

    def pin(self, spec_pin, spec_text, name, b):
        self.box(spec_pin, *b)
        text = self.db.Text(name, self.db.Trans((b[0] + b[2]) // 2, (b[1] + b[3]) // 2))
        self.top.shapes(self.layer(spec_text)).insert(text)


def _centre(b):
    return (b.left + b.right) // 2


def copier(record: FolderRecord):
    db = klayout_db()
    copier = record.groups["copier"]
    cascode = record.groups["copier_cascode"]
    names = device_names(record.folds)
    if copier.fingers % 2:
        raise LayoutError("groups.copier.fingers: must be even, so that units share their sources")
    if copier.units % 4:
        raise LayoutError("groups.copier.units: must be a multiple of 4, two in each of two common-centroid rows")

    d = Drawing(db, copier_cell(record))
    unit = d.device(copier.w_um, copier.l_um, copier.fingers)
    dummy = d.device(copier.w_um / copier.fingers, copier.l_um, 1)
    unit_strips, dummy_strips = d.strips(unit), d.strips(dummy)
    unit_gates, dummy_gates = d.gates(unit), d.gates(dummy)
    height = d.activ(unit).height()
    unit_pitch = unit_strips[-1].left - unit_strips[0].left
    dummy_pitch = dummy_strips[-1].left - dummy_strips[0].left

    source_nets = [f"d{name}" for name in names]
    copier_tracks = ["vdd"] + source_nets
    if TRACK_START + (len(copier_tracks) - 1) * TRACK_PITCH + TRACK_WIDTH > height:
        raise LayoutError("groups.copier.w_um: a unit is too narrow for its routing tracks")

    # common-centroid rows of the mirror devices
    first = (names + names[::-1]) * (copier.units // 4)
    swapped = dict(zip(names, names[::-1]))
    orders = [first, [swapped[name] for name in first]]
    row_y = [0, height + ROW_GAP]
    gate_y = height + ROW_GAP // 2
    vias = []
    tracks = {}
    row_right = 0
    for r, order in enumerate(orders):
        y0 = row_y[r]
        xs = [-dummy_pitch] + [k * unit_pitch for k in range(len(order))] + [len(order) * unit_pitch]
        for k, x in enumerate(xs):
            is_dummy = k in (0, len(xs) - 1)
            cell = dummy if is_dummy else unit
            d.place(cell, x, y0)
            strips = dummy_strips if is_dummy else unit_strips
            for s, strip in enumerate(strips):
                net = "vdd" if is_dummy or s % 2 == 0 else f"d{order[k - 1]}"
                vias.append((x + _centre(strip), y0, net, "copier"))
            if is_dummy:
                outer = strips[0] if k == 0 else strips[-1]
                edge = y0 if r == 0 else y0 + height
                d.tie_dummy(outer.moved(x, 0), dummy_gates[0].moved(x, 0), edge, -1 if r == 0 else 1)
            elif r == 0:
                for g in unit_gates:
                    gx1, gx2 = x + g.left, x + g.right
                    d.box(GATPOLY, gx1, height, gx2, row_y[1])
                    d.contacts(gx1, gx2, gate_y)
        row_right = max(row_right, xs[-1] + dummy_strips[-1].right)
        for t, net in enumerate(copier_tracks):
            tracks[(r, net)] = y0 + TRACK_START + t * TRACK_PITCH
    rail_right = (len(orders[0]) - 1) * unit_pitch + max(g.right for g in unit_gates)
    rail_half = CONT_SIZE // 2 + M1_CONT_END
    array_left = -dummy_pitch + dummy_strips[0].left

    # cascode row
    cascode_cell = d.device(cascode.w_um, cascode.l_um, cascode.fingers)
    cascode_dummy = d.device(cascode.w_um / cascode.fingers, cascode.l_um, 1)
    c_strips, cd_strips = d.strips(cascode_cell), d.strips(cascode_dummy)
    c_gates, cd_gates = d.gates(cascode_cell), d.gates(cascode_dummy)
    c_height = d.activ(cascode_cell).height()
    c_width = d.activ(cascode_cell).width()
    cd_width = d.activ(cascode_dummy).width()
    outputs = [output_net(name) for name in names]
    cascode_tracks = ["vdd"] + source_nets + outputs
    if TRACK_START + (len(cascode_tracks) - 1) * TRACK_PITCH + TRACK_WIDTH > c_height:
        raise LayoutError("groups.copier_cascode.w_um: a finger is too short for its routing tracks")
    islands = [name for name in names for _ in range(cascode.units)]
    row_width = 2 * (cd_width + ISLAND_GAP) + len(islands) * c_width + (len(islands) - 1) * ISLAND_GAP
    yc0 = row_y[1] + height + CASCODE_GAP
    cascode_left = (array_left + row_right - row_width) // 2
    x = cascode_left
    c_rail = [None, None]
    for k in range(len(islands) + 2):
        is_dummy = k in (0, len(islands) + 1)
        cell = cascode_dummy if is_dummy else cascode_cell
        d.place(cell, x, yc0)
        strips = cd_strips if is_dummy else c_strips
        for s, strip in enumerate(strips):
            if is_dummy:
                net = "vdd"
            else:
                name = islands[k - 1]
                net = f"d{name}" if s % 2 == 0 else output_net(name)
            vias.append((x + _centre(strip), yc0, net, "cascode"))
        if is_dummy:
            outer = strips[0] if k == 0 else strips[-1]
            d.tie_dummy(outer.moved(x, 0), cd_gates[0].moved(x, 0), yc0, -1)
        else:
            for g in c_gates:
                _, _, rail_y = d.gate_contact(x + g.left, x + g.right, yc0 + c_height, 1)
                c_rail[0] = x + g.left if c_rail[0] is None else c_rail[0]
                c_rail[1] = x + g.right
        x += (cd_width if is_dummy else c_width) + ISLAND_GAP
    cascode_right = x - ISLAND_GAP
    for t, net in enumerate(cascode_tracks):
        tracks[(2, net)] = yc0 + TRACK_START + t * TRACK_PITCH
    vcp_rail = (c_rail[0], rail_y - rail_half, c_rail[1], rail_y + rail_half)
    d.box(METAL1, *vcp_rail)

    # vias from strips to their tracks
    for vx, vy, net, row in vias:
        r = 2 if row == "cascode" else (0 if vy == row_y[0] else 1)
        d.via(vx, tracks[(r, net)])

    # channel of vertical Metal1 wires on the left
    channel_nets = ["iin"] + source_nets
    wire_x = {net: array_left - CHANNEL_CLEARANCE - WIRE_WIDTH // 2 - k * WIRE_PITCH
              for k, net in enumerate(channel_nets)}
    channel_left = wire_x[channel_nets[-1]] - WIRE_WIDTH // 2

    d.box(METAL1, wire_x["iin"] - WIRE_WIDTH // 2, gate_y - rail_half, rail_right, gate_y + rail_half)
    for net in channel_nets:
        ys = [tracks[(2, net)]] + ([gate_y] if net == "iin" else [tracks[(0, net)], tracks[(1, net)]])
        wx = wire_x[net]
        d.box(METAL1, wx - WIRE_WIDTH // 2, min(ys) - M1_VIA_PAD[1] // 2,
              wx + WIRE_WIDTH // 2, max(ys) + M1_VIA_PAD[1] // 2)
        for y in ys:
            if y != gate_y:
                d.via(wx, y)

    # guard ring
    body = d.top.bbox()
    left = min(body.left, channel_left) - RING_MARGIN
    right = max(body.right, row_right, cascode_right) + RING_MARGIN
    bottom, top = body.bottom - RING_MARGIN, body.top + RING_MARGIN
    ring = (left - RING_WIDTH, bottom - RING_WIDTH, right + RING_WIDTH, top + RING_WIDTH)
    for spec in (ACTIV, METAL1):
        d.box(spec, ring[0], ring[1], ring[2], bottom)
        d.box(spec, ring[0], top, ring[2], ring[3])
        d.box(spec, ring[0], bottom, left, top)
        d.box(spec, right, bottom, ring[2], top)
    pitch = CONT_SIZE + CONT_SPACE
    for y in range(ring[1] + RING_WIDTH // 2 - CONT_SIZE // 2, ring[3] - RING_WIDTH // 2, pitch):
        for xc in (left - RING_WIDTH // 2, right + RING_WIDTH // 2):
            d.box(CONT, xc - CONT_SIZE // 2, y, xc + CONT_SIZE // 2, y + CONT_SIZE)
    for xx in range(left + pitch, right - pitch, pitch):
        for yc in (bottom - RING_WIDTH // 2, top + RING_WIDTH // 2):
            d.box(CONT, xx, yc - CONT_SIZE // 2, xx + CONT_SIZE, yc + CONT_SIZE // 2)
    well = (ring[0] - NWELL_OVER_RING, ring[1] - NWELL_OVER_RING, ring[2] + NWELL_OVER_RING, ring[3] + NWELL_OVER_RING)
    d.box(NWELL, *well)
    d.box(BOUNDARY, *well)

    # tracks
    ring_x = right + RING_WIDTH // 2
    for (r, net), y in tracks.items():
        if net == "vdd":
            row_left = array_left if r < 2 else cascode_left
            d.track(row_left - VIA_SIZE, ring_x + M1_VIA_PAD[0], y)
            d.via(ring_x, y)
        elif net in wire_x:
            d.track(wire_x[net] - VIA_SIZE // 2 - M2_VIA_END, row_right if r < 2 else cascode_right, y)
        else:
            d.track(cascode_left, cascode_right, y)

    # pins
    for name in names:
        net = output_net(name)
        y = tracks[(2, net)]
        b = (cascode_right - 2000, y - TRACK_WIDTH // 2, cascode_right, y + TRACK_WIDTH // 2)
        d.pin(METAL2_PIN, METAL2_TEXT, net, b)
    d.pin(METAL1_PIN, METAL1_TEXT, "vcp", vcp_rail)
    vdd_pin = (right, bottom, ring[2], bottom + 2000)
    d.pin(METAL1_PIN, METAL1_TEXT, "vdd", vdd_pin)
    return d.layout


def write_gds(layout, path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".tmp.{path.name}")
    layout.write(str(temporary))
    temporary.replace(path)

