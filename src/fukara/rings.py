import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from fukara.kit import ACTIV, CONT, GATPOLY, METAL1, METAL1_TEXT, METAL2, METAL2_TEXT, NWELL, PSD, VIA1

MAX_CONTACT_GAP_UM = 1.0
CLOSING_STEPS_UM = (0.25, 0.5, 1, 2, 4, 8, 16)
GDS_HEADER = b"\x00\x06\x00\x02"

TAP_OF = {"PMOS": "ntap", "NMOS": "ptap"}
DEVICE_OF = {"ntap": "PMOS", "ptap": "NMOS"}
SUPPLY_OF = {"ntap": "vdd", "ptap": "vss"}
KINDS = {
    "ntap": "ntap (Activ 1/0 in NWell 31/0 without pSD 14/0)",
    "ptap": "ptap (Activ 1/0 with pSD 14/0 outside NWell 31/0)",
    "p+": "p+ diffusion (Activ 1/0 with pSD 14/0 in NWell 31/0)",
    "n+": "n+ diffusion (Activ 1/0 without pSD 14/0 outside NWell 31/0)",
}


@dataclass
class Ring:
    tap: str
    polygon: db.Polygon
    hole: db.Box
    gates: db.Region
    repaired: bool = False


def _holes(region):
    holes = db.Region()
    for polygon in region.each():
        for h in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(h))))
    return holes


def _enclosing(region, gates):
    """Polygons of region with a hole around some of the gates, innermost first, with the gates each encloses."""
    found = []
    for polygon in region.each():
        for h in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(h)))
            inside = gates.inside(db.Region(hole))
            if not inside.is_empty():
                found.append((hole.area(), polygon, hole.bbox(), inside))
    return [entry[1:] for entry in sorted(found, key=lambda entry: entry[0])]


def _side(hole, x, y):
    across = "left" if x < hole.left else "right" if x > hole.right else ""
    along = "bottom" if y < hole.bottom else "top" if y > hole.top else ""
    if across and along:
        return f"{along} {across} corner"
    if across or along:
        return f"{across or along} side"
    reach = {"left": x - hole.left, "right": hole.right - x, "bottom": y - hole.bottom, "top": hole.top - y}
    return f"{min(reach, key=reach.get)} side"


def _gaps(covered, outer, hole):
    """Stretches of each side of the frame between outer and hole that covered does not reach."""
    strips = [
        (db.Box(outer.left, outer.bottom, outer.right, hole.bottom), 0),
        (db.Box(outer.left, hole.top, outer.right, outer.top), 0),
        (db.Box(outer.left, hole.bottom, hole.left, hole.top), 1),
        (db.Box(hole.right, hole.bottom, outer.right, hole.top), 1),
    ]
    gaps = []
    for strip, axis in strips:
        if strip.empty() or strip.area() == 0:
            continue
        boxes = [polygon.bbox() for polygon in (covered & db.Region(strip)).each()]
        spans = sorted((b.left, b.right) if axis == 0 else (b.bottom, b.top) for b in boxes)
        start, end = (strip.left, strip.right) if axis == 0 else (strip.bottom, strip.top)
        reached = start
        for a, b in spans + [(end, end)]:
            if a > reached:
                middle = (reached + a) // 2
                if axis == 0:
                    gaps.append((middle, (strip.bottom + strip.top) // 2, a - reached))
                else:
                    gaps.append(((strip.left + strip.right) // 2, middle, a - reached))
            reached = max(reached, b)
    return gaps


class Cell:
    def __init__(self, layout, top, max_contact_gap_um):
        self.dbu = layout.dbu
        self.max_gap = round(max_contact_gap_um / layout.dbu)

        def merged(spec):
            index = layout.find_layer(*spec)
            if index is None:
                return db.Region()
            return db.Region(top.begin_shapes_rec(index)).merged()

        self.activ, self.poly, self.cont = merged(ACTIV), merged(GATPOLY), merged(CONT)
        self.metal1, self.via1, self.metal2 = merged(METAL1), merged(VIA1), merged(METAL2)
        self.nwell, self.psd = merged(NWELL), merged(PSD)
        self.diffusion = self.activ - self.poly
        self.labels = []
        for spec, metal in ((METAL1_TEXT, "metal1"), (METAL2_TEXT, "metal2")):
            index = layout.find_layer(*spec)
            if index is not None:
                for shape in top.shapes(index).each():
                    if shape.is_text():
                        self.labels.append((shape.text_string, metal, shape.text_trans.disp))

        self.gates = (self.poly & self.activ).merged()
        self.ring_activ = self.activ.not_interacting(self.gates)
        self.taps = {
            "ntap": ((self.ring_activ & self.nwell) - self.psd).merged(),
            "ptap": ((self.ring_activ & self.psd) - self.nwell).merged(),
            "p+": (self.ring_activ & self.psd & self.nwell).merged(),
            "n+": ((self.ring_activ - self.psd) - self.nwell).merged(),
        }

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def at(self, x, y):
        return f"({self.um(x)}, {self.um(y)}) um"

    def within(self, box):
        return f"({self.um(box.left)}, {self.um(box.bottom)}; {self.um(box.right)}, {self.um(box.top)}) um"

    def check(self):
        if self.gates.is_empty():
            return ["no transistor found, as no GatPoly 5/0 crosses Activ 1/0"], []
        faults, rings = [], []
        for polygon in self.gates.not_inside(self.nwell).not_outside(self.nwell).each():
            box = polygon.bbox()
            faults.append(f"the gate at {self.at(box.center().x, box.center().y)} lies partly in NWell 31/0")
        groups = {"PMOS": self.gates.inside(self.nwell), "NMOS": self.gates.outside(self.nwell)}
        for device, gates in groups.items():
            if gates.is_empty():
                continue
            found, lost = self.rings(TAP_OF[device], gates)
            faults += lost
            for ring in found:
                problems = self.ring_faults(ring)
                faults += problems
                if not problems:
                    rings.append(f"{ring.tap} around {ring.gates.count()} {device} gates, tied to "
                                 f"{SUPPLY_OF[ring.tap]}, contacts at most {self.um(self.largest_gap(ring))} um apart")
        return faults, rings

    def rings(self, tap, gates):
        device = DEVICE_OF[tap]
        found, faults = [], []
        remaining = gates.dup()
        for polygon, hole, inside in _enclosing(self.taps[tap], remaining):
            inside = inside & remaining
            if not inside.is_empty():
                found.append(Ring(tap, polygon, hole, inside))
                remaining -= inside
        if remaining.is_empty():
            return found, faults

        # rings of the wrong kind, whole or in part
        for polygon, hole, inside in _enclosing(self.ring_activ, remaining):
            inside = inside & remaining
            if inside.is_empty():
                continue
            wrong = db.Region(polygon) - self.taps[tap]
            if (db.Region(polygon) & self.taps[tap]).is_empty():
                faults.append(f"the ring around {inside.count()} {device} gates within {self.within(polygon.bbox())} "
                              f"is {self.kind_of(wrong, tap)}, not {tap}")
            else:
                faults.append(f"the {tap} ring around {inside.count()} {device} gates is {self.kind_of(wrong, tap)} "
                              f"within {self.within(wrong.bbox())}")
            remaining -= inside

        # open rings, closed by filling their gaps
        for step in CLOSING_STEPS_UM:
            if remaining.is_empty():
                break
            d = round(step / self.dbu)
            closed = self.taps[tap].sized(d).sized(-d).merged()
            if not closed.interacting(remaining).is_empty():
                break
            for polygon, hole, inside in _enclosing(closed, remaining):
                inside = inside & remaining
                if not inside.is_empty():
                    found.append(Ring(tap, polygon, hole, inside, repaired=True))
                    remaining -= inside

        if not remaining.is_empty():
            faults.append(f"no {tap} ring around {remaining.count()} {device} gates "
                          f"within {self.within(remaining.bbox())}")
        return found, faults

    def kind_of(self, wrong, tap):
        kinds = [kind for kind in KINDS if kind != tap and not (self.taps[kind] & wrong).is_empty()]
        return " and ".join(KINDS[kind] for kind in kinds) or "of no tap kind"

    def ring_faults(self, ring):
        faults = []
        frame = db.Region(ring.polygon)
        outer = ring.polygon.bbox()
        activ = self.taps[ring.tap] & frame

        wrong = self.ring_activ.interacting(activ) - self.taps[ring.tap]
        if not wrong.is_empty():
            faults.append(f"the {ring.tap} ring around {ring.gates.count()} {DEVICE_OF[ring.tap]} gates "
                          f"is {self.kind_of(wrong, ring.tap)} within {self.within(wrong.bbox())}")
        if ring.repaired:
            faults += self.breaks(ring, activ, "Activ 1/0")
        metal = self.metal1 & frame
        if not ring.gates.inside(_holes(metal.merged())).count() == ring.gates.count():
            faults += self.breaks(ring, metal, "Metal1 8/0")

        contacts = self.contacts(ring)
        if len(contacts) < 2:
            faults.append(f"the {ring.tap} ring within {self.within(outer)} has {len(contacts) or 'no'} "
                          f"contact{'' if len(contacts) == 1 else 's'} on Cont 6/0")
        for gap, a, b in self.contact_gaps(ring):
            if gap > self.max_gap:
                middle = ((a.left + a.right + b.left + b.right) // 4, (a.bottom + a.top + b.bottom + b.top) // 4)
                ends = f"{self.at(a.center().x, a.center().y)} and {self.at(b.center().x, b.center().y)}"
                faults.append(f"the {ring.tap} ring has no contact on Cont 6/0 over {self.um(gap)} um of its "
                              f"{_side(ring.hole, *middle)}, between {ends}, "
                              f"where at most {self.um(self.max_gap)} um is allowed")

        supply = SUPPLY_OF[ring.tap]
        names = sorted(self.net_names(activ))
        if not names:
            faults.append(f"the {ring.tap} ring is not tied to {supply}, as its net carries no pin label")
        elif supply not in names:
            faults.append(f"the {ring.tap} ring is not tied to {supply}, as its net is {' and '.join(names)}")
        elif len(names) > 1:
            others = " and ".join(name for name in names if name != supply)
            faults.append(f"the {ring.tap} ring's net joins {supply} with {others}")
        return faults

    def breaks(self, ring, covered, layer):
        gaps = _gaps(covered, ring.polygon.bbox(), ring.hole)
        if not gaps:
            return [f"the {ring.tap} ring is open on {layer} within {self.within(ring.polygon.bbox())}"]
        return [f"the {ring.tap} ring is open on {layer} on its {_side(ring.hole, x, y)} at {self.at(x, y)}, "
                f"a gap of {self.um(length)} um" for x, y, length in gaps]

    def contacts(self, ring):
        return [polygon.bbox() for polygon in (self.cont & db.Region(ring.polygon)).each()]

    def contact_gaps(self, ring):
        hole = ring.hole
        width, height = hole.width(), hole.height()

        def position(box):
            x = min(max(box.center().x, hole.left), hole.right)
            y = min(max(box.center().y, hole.bottom), hole.top)
            along = [x - hole.left, width + y - hole.bottom, width + height + hole.right - x,
                     2 * width + height + hole.top - y]
            reach = [y - hole.bottom, hole.right - x, hole.top - y, x - hole.left]
            return along[reach.index(min(reach))]

        contacts = sorted(self.contacts(ring), key=lambda box: (position(box), box.left, box.bottom))
        if len(contacts) < 2:
            return []
        gaps = []
        for a, b in zip(contacts, contacts[1:] + contacts[:1]):
            dx = max(0, b.left - a.right, a.left - b.right)
            dy = max(0, b.bottom - a.top, a.bottom - b.top)
            gaps.append((round(math.hypot(dx, dy)), a, b))
        return gaps

    def largest_gap(self, ring):
        return max((gap for gap, _, _ in self.contact_gaps(ring)), default=0)

    def net_names(self, start):
        diffusion = self.diffusion.interacting(start)
        poly, metal1, metal2 = db.Region(), db.Region(), db.Region()
        size = -1
        while size != diffusion.count() + poly.count() + metal1.count() + metal2.count():
            size = diffusion.count() + poly.count() + metal1.count() + metal2.count()
            contacts = self.cont.interacting(diffusion) + self.cont.interacting(poly) + self.cont.interacting(metal1)
            diffusion = self.diffusion.interacting(contacts) + diffusion
            poly = self.poly.interacting(contacts)
            vias = self.via1.interacting(metal1) + self.via1.interacting(metal2)
            metal1 = (self.metal1.interacting(contacts) + self.metal1.interacting(vias)).merged()
            metal2 = self.metal2.interacting(vias).merged()
            diffusion = diffusion.merged()
        shapes = {"metal1": metal1, "metal2": metal2}
        names = set()
        for name, metal, point in self.labels:
            spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            if not shapes[metal].interacting(spot).is_empty():
                names.add(name)
        return names


def check_file(path: Path, max_contact_gap_um=MAX_CONTACT_GAP_UM):
    """The line that the rule prints for the cell of one GDS file, and whether the cell passes."""
    name = path.stem
    if not path.is_file():
        return f"{name}: cannot read {path}, no such file", False
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            return f"{name}: cannot read {path}, it does not start with a GDS header", False
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(", in file")[0].split(" in Layout.read")[0]
        return f"{name}: cannot read {path}, {reason}", False
    top = layout.cell(name)
    if top is None:
        cells = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        return f"{name}: {path} has no cell {name} (its top cells: {cells})", False

    faults, rings = Cell(layout, top, max_contact_gap_um).check()
    if faults:
        return f"{name}: " + "; ".join(faults), False
    return f"{name}: {'ring' if len(rings) == 1 else 'rings'} closed, " + "; ".join(rings), True
