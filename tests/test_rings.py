import tomllib

import klayout.db as db
import pytest
from click.testing import CliRunner

from fukara import cli
from planted import build_copier4, patched_sources

ACTIV, GATPOLY, CONT, METAL1, METAL1_PIN, METAL1_TEXT = (1, 0), (5, 0), (6, 0), (8, 0), (8, 2), (8, 25)
PSD, VIA1, METAL2, METAL2_TEXT, NWELL = (14, 0), (19, 0), (10, 0), (10, 25), (31, 0)

# a ring 0.6 um wide around a hole of 9.6 x 6.2 um, with contacts of 0.16 um on a 0.34 um pitch
HOLE = (-2000, -2000, 7600, 4200)
WIDTH = 600
CONTACT = 160
PITCH = 340
CUT = 1000
OUTER = (HOLE[0] - WIDTH, HOLE[1] - WIDTH, HOLE[2] + WIDTH, HOLE[3] + WIDTH)
CENTRE = {"left": OUTER[0] + WIDTH // 2, "bottom": OUTER[1] + WIDTH // 2,
          "right": OUTER[2] - WIDTH // 2, "top": OUTER[3] - WIDTH // 2}
MIDDLE = {"left": (HOLE[1] + HOLE[3]) // 2, "right": (HOLE[1] + HOLE[3]) // 2,
          "bottom": (HOLE[0] + HOLE[2]) // 2, "top": (HOLE[0] + HOLE[2]) // 2}
VERTICAL = ("left", "right")


def at(x, y):
    return f"({x / 1000:.3f}, {y / 1000:.3f}) um"


def spot(side, dx=0, dy=0):
    x, y = (CENTRE[side], MIDDLE[side]) if side in VERTICAL else (MIDDLE[side], CENTRE[side])
    return at(x + dx, y + dy)


class Sketch:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*spec)).insert(db.Box(x1, y1, x2, y2))

    def label(self, spec, name, x, y):
        self.top.shapes(self.layout.layer(*spec)).insert(db.Text(name, db.Trans(x, y)))

    def gates(self, dx=0, pmos=True):
        self.box(ACTIV, dx, 0, dx + 6000, 2000)
        for x in (1000, 2750, 4500):
            self.box(GATPOLY, dx + x, -400, dx + x + 500, 2400)
        if pmos:
            self.box(PSD, dx - 300, -300, dx + 6300, 2300)
            self.box(NWELL, dx - 3000, -3000, dx + 9000, 5000)

    def frame(self, spec, dx=0, cut=None):
        left, bottom, right, top = OUTER[0] + dx, OUTER[1], OUTER[2] + dx, OUTER[3]
        inner = (HOLE[0] + dx, HOLE[1], HOLE[2] + dx, HOLE[3])
        sides = {"bottom": (left, bottom, right, inner[1]), "top": (left, inner[3], right, top),
                 "left": (left, inner[1], inner[0], inner[3]), "right": (inner[2], inner[1], right, inner[3])}
        for side, (x1, y1, x2, y2) in sides.items():
            if side != cut:
                self.box(spec, x1, y1, x2, y2)
            elif side in VERTICAL:
                self.box(spec, x1, y1, x2, MIDDLE[side] - CUT // 2)
                self.box(spec, x1, MIDDLE[side] + CUT // 2, x2, y2)
            else:
                self.box(spec, x1, y1, dx + MIDDLE[side] - CUT // 2, y2)
                self.box(spec, dx + MIDDLE[side] + CUT // 2, y1, x2, y2)

    def contacts(self, dx=0, cut=None, bare=None):
        across = range(CENTRE["left"], CENTRE["right"] + 1, PITCH)
        up = range(CENTRE["bottom"] + PITCH, CENTRE["top"], PITCH)
        centres = [(x, CENTRE[side], side) for side in ("bottom", "top") for x in across]
        centres += [(CENTRE[side], y, side) for side in VERTICAL for y in up]
        drawn = []
        for x, y, side in centres:
            along = y if side in VERTICAL else x
            if side == bare or (side == cut and abs(along - MIDDLE[side]) < CUT // 2 + CONTACT // 2):
                continue
            self.box(CONT, dx + x - CONTACT // 2, y - CONTACT // 2, dx + x + CONTACT // 2, y + CONTACT // 2)
            drawn.append((x, y))
        return drawn

    def band(self, spec, dx, grow):
        left, bottom, right, top = OUTER[0] - grow + dx, OUTER[1] - grow, OUTER[2] + grow + dx, OUTER[3] + grow
        inner = (HOLE[0] + grow + dx, HOLE[1] + grow, HOLE[2] - grow + dx, HOLE[3] - grow)
        self.box(spec, left, bottom, right, inner[1])
        self.box(spec, left, inner[3], right, top)
        self.box(spec, left, inner[1], inner[0], inner[3])
        self.box(spec, inner[2], inner[1], right, inner[3])

    def ring(self, dx=0, tap="ntap", supply="vdd", cut=None, metal_cut=None, bare=None):
        self.frame(ACTIV, dx, cut)
        self.frame(METAL1, dx, cut or metal_cut)
        self.drawn = self.contacts(dx, cut, bare)
        if tap in ("ptap", "p+"):
            self.band(PSD, dx, 300)
        if tap == "ntap-for-nmos":
            self.band(NWELL, dx, 400)
        if supply:
            x1, y1 = HOLE[2] + dx, HOLE[1]
            self.box(METAL1_PIN, x1, y1, x1 + WIDTH, y1 + 2000)
            self.label(METAL1_TEXT, supply, x1 + WIDTH // 2, y1 + 1000)

    def write(self, folder):
        path = folder / f"{self.top.name}.gds"
        self.layout.write(str(path))
        return path


def rule(*paths):
    result = CliRunner().invoke(cli.main, ["rings", *map(str, paths)])
    assert result.exception is None or isinstance(result.exception, SystemExit), result.exception
    return result.exit_code, result.output.strip()


def pmos_cell(tmp_path, name="array", **ring):
    sketch = Sketch(name)
    sketch.gates()
    sketch.ring(**ring)
    return sketch.write(tmp_path), sketch.drawn


def widest_gap(drawn, side):
    axis = 1 if side in VERTICAL else 0
    line = sorted(centre[axis] for centre in drawn if centre[1 - axis] == CENTRE[side])
    return max(b - a for a, b in zip(line, line[1:])) - CONTACT


def test_closed_ring(tmp_path):
    code, line = rule(pmos_cell(tmp_path)[0])
    assert code == 0
    assert line == "array: ring closed, ntap around 3 PMOS gates, tied to vdd, contacts at most 0.180 um apart"


def gap_ends(drawn, side):
    """The contacts on either side of the cut, in the counter-clockwise order in which the rule walks the ring."""
    axis = 1 if side in VERTICAL else 0
    line = [centre for centre in drawn if centre[1 - axis] == CENTRE[side]]
    before = max((centre for centre in line if centre[axis] < MIDDLE[side]), key=lambda centre: centre[axis])
    after = min((centre for centre in line if centre[axis] > MIDDLE[side]), key=lambda centre: centre[axis])
    return (before, after) if side in ("bottom", "right") else (after, before)


# the side of a gap is named from its middle point, and a ring around the origin hides a wrong coordinate of it
@pytest.mark.parametrize("shift", [(0, 0), (-30000, 20000), (30000, -20000)])
@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_cut_ring(tmp_path, side, shift):
    sketch = Sketch(f"cut_{side}")
    sketch.gates()
    sketch.ring(cut=side)
    sketch.top.transform(db.Trans(db.Vector(*shift)))
    code, line = rule(sketch.write(tmp_path))
    dx, dy = shift
    a, b = gap_ends(sketch.drawn, side)
    opened = [f"the ntap ring is open on {layer} on its {side} side at {spot(side, dx, dy)}, a gap of 1.000 um"
              for layer in ("Activ 1/0", "Metal1 8/0")]
    contact = (f"the ntap ring has no contact on Cont 6/0 over {widest_gap(sketch.drawn, side) / 1000:.3f} um of "
               f"its {side} side, between {at(a[0] + dx, a[1] + dy)} and {at(b[0] + dx, b[1] + dy)}, "
               "where at most 1.000 um is allowed")
    assert code == 1
    assert line == f"cut_{side}: " + "; ".join(opened + [contact])


def test_metal_cut(tmp_path):
    code, line = rule(pmos_cell(tmp_path, "metal_cut", metal_cut="top")[0])
    assert code == 1
    assert line == (f"metal_cut: the ntap ring is open on Metal1 8/0 on its top side at {spot('top')}, "
                    "a gap of 1.000 um")


def test_side_without_contacts(tmp_path):
    code, line = rule(pmos_cell(tmp_path, "bare", bare="right")[0])
    assert code == 1
    assert line == ("bare: the ntap ring has no contact on Cont 6/0 over 6.640 um of its right side, "
                    "between (7.900, -2.300) um and (7.900, 4.500) um, where at most 1.000 um is allowed")


def test_wrong_tap(tmp_path):
    code, line = rule(pmos_cell(tmp_path, "wrong_tap", tap="p+")[0])
    assert code == 1
    assert line == ("wrong_tap: the ring around 3 PMOS gates within (-2.600, -2.600; 8.200, 4.800) um "
                    "is p+ diffusion (Activ 1/0 with pSD 14/0 in NWell 31/0), not ntap")


def test_ring_partly_p_plus(tmp_path):
    sketch = Sketch("half_psd")
    sketch.gates()
    sketch.ring()
    sketch.box(PSD, OUTER[0] - 300, OUTER[1] - 300, 3000, 0)
    code, line = rule(sketch.write(tmp_path))
    assert code == 1
    assert line == ("half_psd: the ntap ring around 3 PMOS gates is p+ diffusion (Activ 1/0 with pSD 14/0 "
                    "in NWell 31/0) within (-2.600, -2.600; 3.000, 0.000) um")


def test_ring_partly_outside_nwell(tmp_path):
    sketch = Sketch("small_well")
    sketch.gates()
    sketch.ring()
    sketch.layout.clear_layer(sketch.layout.layer(*NWELL))
    sketch.box(NWELL, OUTER[0] + 300, OUTER[1] + 300, OUTER[2] + 400, OUTER[3] + 400)
    code, line = rule(sketch.write(tmp_path))
    assert code == 1
    assert line == ("small_well: the ntap ring around 3 PMOS gates is n+ diffusion (Activ 1/0 without pSD 14/0 "
                    "outside NWell 31/0) within (-2.600, -2.600; 8.200, 4.800) um")


@pytest.mark.parametrize("supply, reason", [("vss", "its net is vss"), (None, "its net carries no pin label")])
def test_untied_ring(tmp_path, supply, reason):
    code, line = rule(pmos_cell(tmp_path, "untied", supply=supply)[0])
    assert code == 1
    assert line == f"untied: the ntap ring is not tied to vdd, as {reason}"


def test_tie_through_metal2(tmp_path):
    sketch = Sketch("strap")
    sketch.gates()
    sketch.ring(supply=None)
    x = CENTRE["right"]
    sketch.box(VIA1, x - 95, 800, x + 95, 990)
    sketch.box(METAL2, x - 200, 700, x + 3000, 1090)
    sketch.label(METAL2_TEXT, "vdd", x + 2500, 900)
    sketch.box(METAL1, x + 1000, 2000, x + 2000, 3000)
    sketch.label(METAL1_TEXT, "vss", x + 1500, 2500)
    code, line = rule(sketch.write(tmp_path))
    assert code == 0
    assert line.startswith("strap: ring closed, ntap around 3 PMOS gates, tied to vdd")


def test_label_off_the_ring(tmp_path):
    sketch = Sketch("apart")
    sketch.gates()
    sketch.ring(supply=None)
    sketch.box(METAL1, OUTER[2] + 1000, 0, OUTER[2] + 2000, 2000)
    sketch.label(METAL1_TEXT, "vdd", OUTER[2] + 1500, 1000)
    code, line = rule(sketch.write(tmp_path))
    assert code == 1
    assert line == "apart: the ntap ring is not tied to vdd, as its net carries no pin label"


def test_missing_ring(tmp_path):
    sketch = Sketch("bare_array")
    sketch.gates()
    code, line = rule(sketch.write(tmp_path))
    assert code == 1
    assert line == "bare_array: no ntap ring around 3 PMOS gates within (1.000, 0.000; 5.000, 2.000) um"


def test_nmos_ptap_ring(tmp_path):
    sketch = Sketch("nmos")
    sketch.gates(pmos=False)
    sketch.ring(tap="ptap", supply="vss")
    code, line = rule(sketch.write(tmp_path))
    assert code == 0
    assert line == "nmos: ring closed, ptap around 3 NMOS gates, tied to vss, contacts at most 0.180 um apart"


def test_nmos_ntap_ring(tmp_path):
    sketch = Sketch("nmos_ntap")
    sketch.gates(pmos=False)
    sketch.ring(tap="ntap-for-nmos", supply="vss")
    code, line = rule(sketch.write(tmp_path))
    assert code == 1
    assert line == ("nmos_ntap: the ring around 3 NMOS gates within (-2.600, -2.600; 8.200, 4.800) um "
                    "is ntap (Activ 1/0 in NWell 31/0 without pSD 14/0), not ptap")


@pytest.mark.parametrize("with_ptap", [True, False])
def test_both_kinds(tmp_path, with_ptap):
    sketch = Sketch("both")
    sketch.gates()
    sketch.ring()
    sketch.gates(dx=20000, pmos=False)
    if with_ptap:
        sketch.ring(dx=20000, tap="ptap", supply="vss")
    code, line = rule(sketch.write(tmp_path))
    if with_ptap:
        assert code == 0
        assert line.startswith("both: rings closed, ntap around 3 PMOS gates, tied to vdd")
        assert "; ptap around 3 NMOS gates, tied to vss" in line
    else:
        assert code == 1
        assert line == "both: no ptap ring around 3 NMOS gates within (21.000, 0.000; 25.000, 2.000) um"


def test_missing_file(tmp_path):
    path = tmp_path / "copier4.gds"
    code, line = rule(path)
    assert code == 1
    assert line == f"copier4: cannot read {path}, no such file"


def test_truncated_file(tmp_path):
    whole = pmos_cell(tmp_path, "whole")[0].read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    code, line = rule(path)
    assert code == 1
    assert line.startswith(f"truncated: cannot read {path}, Unexpected end-of-file")


def test_text_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("copier4 ring closed\n")
    code, line = rule(path)
    assert code == 1
    assert line == f"garbled: cannot read {path}, it does not start with a GDS header"


def test_wrong_top_cell(tmp_path):
    path, _ = pmos_cell(tmp_path, "other")
    moved = path.rename(tmp_path / "copier4.gds")
    code, line = rule(moved)
    assert code == 1
    assert line == f"copier4: {moved} has no cell copier4 (its top cells: other)"


def test_one_fault_fails_all(tmp_path):
    code, output = rule(pmos_cell(tmp_path, "good")[0], tmp_path / "absent.gds")
    assert code == 1
    assert output.splitlines()[0].startswith("good: ring closed")
    assert output.splitlines()[1].startswith("absent: cannot read")


def test_built_copier4(root, tmp_path):
    code, line = rule(build_copier4(root / "src", tmp_path))
    assert code == 0
    assert line.startswith("copier4: ring closed, ntap around ")
    assert ", tied to vdd, " in line


def test_planted_cut(root, tmp_path):
    faults = tomllib.loads((root / "signoff/folder4.toml").read_text())["fault"]
    fault = next(entry for entry in faults if entry["name"] == "guard_ring_cut")
    src = patched_sources(root / fault["patch"], tmp_path)
    code, line = rule(build_copier4(src, tmp_path / "build"))
    assert code == 1
    assert fault["says"] in line
