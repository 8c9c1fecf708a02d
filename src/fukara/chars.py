import bisect
import hashlib
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from fukara import kit, spice
from fukara.record import write_atomic

LENGTHS_UM = (0.13, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0)
# the drain voltages are the outer sweep of the nested dc analysis, 0.1 V to 0.8 V in steps of 0.1 V
VDS_START_V, VDS_STOP_V, VDS_STEP_V = 0.1, 0.8, 0.1
VGS_STEP_V = 0.01
WIDTH_UM = 5.0
DEFAULT_CORNERS = ("mos_tt", "mos_ss", "mos_ff")
COLUMNS = ("l_um", "vds_v", "vgs_v", "id_per_w_ua_um", "gm_id_per_v", "gds_id_per_v", "cgg_per_w_ff_um",
           "vdsat_mv")
QUANTITIES = COLUMNS[3:]
MODELS = "cornerMOSlv.lib"
# cgg of the PSP model leaves out the gate overlaps, so Cgg of a table is cgg + cgsol + cgdol
OPVARS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vdss")


class CharsError(ValueError):
    pass


def kit_sections() -> list[str]:
    path = kit.ngspice_models() / MODELS
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CharsError(f"{path}: the kit's MOS corner library is missing") from None
    return re.findall(r"^\.lib\s+(\S+)\s*$", text, re.M | re.I)


def corner_of(section: str, sections: list[str] | None = None) -> kit.Corner:
    """The locked corner whose process is the models' section, refused when the kit lacks the section."""
    if section not in (kit_sections() if sections is None else sections):
        raise CharsError(f"corner {section}: the kit's {MODELS} has no section {section}")
    for corner in kit.CORNERS.values():
        if section == f"mos_{corner.process}":
            return corner
    raise CharsError(f"corner {section}: no locked corner of the specification runs this section")


def check_device(name: str) -> kit.Device:
    if name not in kit.DEVICES:
        raise CharsError(f"device {name}: not a device of {kit.NAME} that fukara sizes, "
                         f"known are {', '.join(kit.DEVICES)}")
    return kit.DEVICES[name]


def file_name(device: str, section: str) -> str:
    return f"{device}.{section}.txt"


def vds_values() -> list[float]:
    count = round((VDS_STOP_V - VDS_START_V) / VDS_STEP_V) + 1
    return [round(VDS_START_V + k * VDS_STEP_V, 3) for k in range(count)]


def vgs_values(supply: float) -> list[float]:
    return [round(k * VGS_STEP_V, 3) for k in range(round(supply / VGS_STEP_V) + 1)]


def _probe(index: int, device: str, opvar: str) -> str:
    return f"@n.xm{index}.n{device}[{opvar}]"


def deck(device: str, corner: kit.Corner) -> str:
    sense = -1 if kit.DEVICES[device].pcell == "pmos" else 1
    lines = [f"{device} at {corner.name}: nested dc sweeps of VGS and VDS, one device per length, bulk at source"]
    lines += ["vg g 0 0", "vd d 0 0"]
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"xm{index} d g 0 0 {device} w={WIDTH_UM:g}u l={length:g}u ng=1")
    probes = ["v(d)"] + [_probe(i, device, opvar) for i in range(len(LENGTHS_UM)) for opvar in OPVARS]
    lines += [
        ".control",
        "save " + " ".join(["v(g)"] + probes),
        f"dc vg 0 {sense * corner.vdd:g} {sense * VGS_STEP_V:g} "
        f"vd {sense * VDS_START_V:g} {sense * VDS_STOP_V:g} {sense * VDS_STEP_V:g}",
        "set wr_vecnames",
        "set wr_singlescale",
        "wrdata chars.txt " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _lines(path: Path, missing: str) -> list[str]:
    try:
        return path.read_text().splitlines()
    except FileNotFoundError:
        raise CharsError(f"{path}: {missing}") from None


def _numbers(path: Path, number: int, line: str, count: int) -> list[float]:
    """The fields of one line as finite numbers, exactly count of them."""
    try:
        values = [float(field) for field in line.split()]
    except ValueError:
        raise CharsError(f"{path}:{number}: a field is not a number") from None
    if len(values) != count:
        raise CharsError(f"{path}:{number}: {len(values)} fields where {count} were expected")
    if not all(math.isfinite(value) for value in values):
        raise CharsError(f"{path}:{number}: a field is not finite")
    return values


@dataclass(frozen=True)
class Point:
    vgs_v: float
    id_per_w_ua_um: float
    gm_id_per_v: float
    gds_id_per_v: float
    cgg_per_w_ff_um: float
    vdsat_mv: float


def _sweep_rows(path: Path, device: str, supply: float) -> list[tuple]:
    """Rows of the table from the wrdata file of one run, checked against the planned grid."""
    lines = _lines(path, "no such file, the sweep wrote no data")
    if not lines:
        raise CharsError(f"{path}: empty")
    names = lines[0].split()
    expected = ["v-sweep", "v(d)"] + [_probe(i, device, o) for i in range(len(LENGTHS_UM)) for o in OPVARS]
    if names != expected:
        raise CharsError(f"{path}:1: the columns are not those of the deck")
    vgs_grid, vds_grid = vgs_values(supply), vds_values()
    if len(lines) - 1 != len(vgs_grid) * len(vds_grid):
        raise CharsError(f"{path}: {len(lines) - 1} points where {len(vgs_grid) * len(vds_grid)} were planned")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        values = _numbers(path, number, line, len(expected))
        k = number - 2
        vgs, vds = vgs_grid[k % len(vgs_grid)], vds_grid[k // len(vgs_grid)]
        if abs(abs(values[0]) - vgs) > 1e-6 or abs(abs(values[1]) - vds) > 1e-6:
            raise CharsError(f"{path}:{number}: the point is not VGS {vgs:g} V, VDS {vds:g} V of the grid")
        for index, length in enumerate(LENGTHS_UM):
            ids, gm, gds, cgg, cgsol, cgdol, vdss = values[2 + index * len(OPVARS):2 + (index + 1) * len(OPVARS)]
            gate_cap = cgg + cgsol + cgdol
            if ids <= 0:
                raise CharsError(f"{path}:{number}: the drain current of L {length:g} um is not positive")
            rows.append((length, vds, vgs, 1e6 * ids / WIDTH_UM, gm / ids, gds / ids, 1e15 * gate_cap / WIDTH_UM,
                         1e3 * abs(vdss)))
    rows.sort(key=lambda row: row[:3])
    return rows


def header(device: str, section: str, corner: kit.Corner, command: str) -> str:
    return (f"# written by {command}: {device}, models {MODELS} section {section}, {corner.temp:g} C, "
            f"supply {corner.vdd:g} V, W {WIDTH_UM:g} um, bulk at source")


def render(rows: list[tuple], first_line: str) -> str:
    lines = [first_line, " ".join(COLUMNS)]
    for length, vds, vgs, *quantities in rows:
        lines.append(f"{length:g} {vds:g} {vgs:g} " + " ".join(f"{value:.4g}" for value in quantities))
    return "\n".join(lines) + "\n"


def cores() -> int:
    return len(os.sched_getaffinity(0))


def check(devices: list[str], sections: list[str]) -> dict[str, kit.Corner]:
    """The locked corner of each section, once every device and section is known to the kit."""
    if not sections:
        raise CharsError("corners: no corner named")
    for device in devices:
        check_device(device)
    known = kit_sections()
    return {section: corner_of(section, known) for section in sections}


def run(devices: list[str], sections: list[str], out: Path, build: Path, command: str, jobs: int | None = None,
        progress=None) -> list[Path]:
    """Runs one batch deck per device and corner and writes their tables, or writes none."""
    corners = check(devices, sections)
    work = [(device, section) for device in devices for section in sections]
    workers = max(1, min(jobs or cores(), cores(), len(work)))

    def one(item):
        device, section = item
        folder = build / f"{device}.{section}"
        corner = corners[section]
        (folder / "chars.txt").unlink(missing_ok=True)
        spice.run(deck(device, corner), folder, corner)
        rows = _sweep_rows(folder / "chars.txt", device, corner.vdd)
        if progress is not None:
            progress(item)
        return render(rows, header(device, section, corner, command))

    # queued runs are cancelled on a failure or an interrupt, and only the running ones are waited for
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        texts = list(pool.map(one, work))
    finally:
        pool.shutdown(cancel_futures=True)
    paths = []
    for (device, section), text in zip(work, texts):
        path = out / file_name(device, section)
        write_atomic(path, text)
        paths.append(path)
    return paths


def digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


class Table:
    """One device at one corner, read from its file, with lookups by interpolation inside its range."""

    def __init__(self, path: Path, device: str, section: str, data: dict):
        self.path, self.device, self.section = Path(path), device, section
        self.lengths = sorted(data)
        first = data[self.lengths[0]]
        self.vds = first["vds"]
        self.vgs = first["vgs"]
        self.data = data

    def _range(self, name: str, value: float, grid: list[float], unit: str) -> None:
        if not grid[0] - 1e-9 <= value <= grid[-1] + 1e-9:
            raise CharsError(f"{name}: {value:g} {unit} lies outside the range {grid[0]:g} to {grid[-1]:g} {unit} "
                             f"of {self.path.name}")

    def _at_length(self, length: float, vds: float, vgs: float) -> Point:
        block = self.data[length]
        i = min(max(bisect.bisect_right(self.vds, vds) - 1, 0), len(self.vds) - 2)
        j = min(max(bisect.bisect_right(self.vgs, vgs) - 1, 0), len(self.vgs) - 2)
        s = (vds - self.vds[i]) / (self.vds[i + 1] - self.vds[i])
        t = (vgs - self.vgs[j]) / (self.vgs[j + 1] - self.vgs[j])

        def blend(name, log=False):
            grid = block[name]
            corners = [grid[i][j], grid[i][j + 1], grid[i + 1][j], grid[i + 1][j + 1]]
            if log:
                corners = [math.log(value) for value in corners]
            value = ((1 - s) * ((1 - t) * corners[0] + t * corners[1])
                     + s * ((1 - t) * corners[2] + t * corners[3]))
            return math.exp(value) if log else value

        return Point(vgs, blend("id_per_w_ua_um", log=True), blend("gm_id_per_v"), blend("gds_id_per_v"),
                     blend("cgg_per_w_ff_um"), blend("vdsat_mv"))

    def _between(self, length: float, lookup) -> Point:
        self._range("l_um", length, self.lengths, "um")
        k = bisect.bisect_left(self.lengths, length - 1e-9)
        if abs(self.lengths[k] - length) < 1e-9:
            return lookup(self.lengths[k])
        short, long = self.lengths[k - 1], self.lengths[k]
        u = (length - short) / (long - short)
        a, b = lookup(short), lookup(long)

        # per square, gds times L and Cgg per area vary little with L, so they are blended at equal shares
        def mix(x, y):
            return (1 - u) * x + u * y

        return Point(mix(a.vgs_v, b.vgs_v),
                     mix(a.id_per_w_ua_um * short, b.id_per_w_ua_um * long) / length,
                     mix(a.gm_id_per_v, b.gm_id_per_v),
                     mix(a.gds_id_per_v * short, b.gds_id_per_v * long) / length,
                     mix(a.cgg_per_w_ff_um / short, b.cgg_per_w_ff_um / long) * length,
                     mix(a.vdsat_mv, b.vdsat_mv))

    def at_vgs(self, l_um: float, vds_v: float, vgs_v: float) -> Point:
        self._range("vds_v", vds_v, self.vds, "V")
        self._range("vgs_v", vgs_v, self.vgs, "V")
        return self._between(l_um, lambda length: self._at_length(length, vds_v, vgs_v))

    def at_current(self, l_um: float, vds_v: float, id_per_w_ua_um: float) -> Point:
        """The point of a device of length l_um that carries id_per_w_ua_um at vds_v."""
        self._range("vds_v", vds_v, self.vds, "V")
        if not id_per_w_ua_um > 0:
            raise CharsError(f"id_per_w: must be positive, not {id_per_w_ua_um:g} uA/um")
        return self._between(l_um, lambda length: self._solve(length, vds_v, id_per_w_ua_um * l_um / length))

    def _ends(self, length: float, vds: float) -> tuple[float, float]:
        """ID/W at the lowest and the highest gate voltage of the table, at a tabulated length."""
        return tuple(self._at_length(length, vds, vgs).id_per_w_ua_um for vgs in (self.vgs[0], self.vgs[-1]))

    def current_span(self, l_um: float, vds_v: float) -> tuple[float, float]:
        """The least and the most ID/W in uA/um that at_current can look up at this length and VDS."""
        self._range("vds_v", vds_v, self.vds, "V")
        self._range("l_um", l_um, self.lengths, "um")
        k = bisect.bisect_left(self.lengths, l_um - 1e-9)
        exact = abs(self.lengths[k] - l_um) < 1e-9
        least, most = 0.0, math.inf
        # between two lengths both neighbours are solved at the current per square, so both bound it
        for length in self.lengths[k:k + 1] if exact else self.lengths[k - 1:k + 1]:
            lowest, highest = self._ends(length, vds_v)
            least, most = max(least, lowest * length / l_um), min(most, highest * length / l_um)
        return least, most

    def _solve(self, length: float, vds: float, target: float) -> Point:
        low, high = self.vgs[0], self.vgs[-1]
        lowest, highest = self._ends(length, vds)
        # exp of log misses the table's own end currents by a rounding step
        if not lowest * (1 - 1e-9) <= target <= highest * (1 + 1e-9):
            raise CharsError(f"id_per_w: {target:.4g} uA/um lies outside the range {lowest:.4g} to {highest:.4g} "
                             f"uA/um of {self.path.name} at L {length:g} um and VDS {vds:g} V")
        for _ in range(40):
            middle = (low + high) / 2
            if self._at_length(length, vds, middle).id_per_w_ua_um < target:
                low = middle
            else:
                high = middle
        return self._at_length(length, vds, (low + high) / 2)


FIRST_LINE = re.compile(r"^# written by fukara chars\b.*: (\S+), models \S+ section (\S+), ")


def load(path: str | Path) -> Table:
    path = Path(path)
    lines = _lines(path, "no such table")
    match = FIRST_LINE.match(lines[0]) if lines else None
    if match is None:
        raise CharsError(f"{path}:1: not a table of fukara chars")
    if len(lines) < 2 or lines[1].split() != list(COLUMNS):
        raise CharsError(f"{path}:2: the columns are not {' '.join(COLUMNS)}")
    points = {}
    for number, line in enumerate(lines[2:], 3):
        values = _numbers(path, number, line, len(COLUMNS))
        if values[3] <= 0:
            raise CharsError(f"{path}:{number}: id_per_w_ua_um is not positive")
        key = tuple(values[:3])
        if key in points:
            raise CharsError(f"{path}:{number}: the point L {key[0]:g} um, VDS {key[1]:g} V, VGS {key[2]:g} V "
                             f"is repeated")
        points[key] = values[3:]
    lengths = sorted({key[0] for key in points})
    vds = sorted({key[1] for key in points})
    vgs = sorted({key[2] for key in points})
    if len(lengths) < 2 or len(vds) < 2 or len(vgs) < 2 or len(points) != len(lengths) * len(vds) * len(vgs):
        raise CharsError(f"{path}: the points do not fill a grid of L, VDS and VGS with two values or more each")
    data = {}
    for length in lengths:
        block = {"vds": vds, "vgs": vgs}
        for q, name in enumerate(QUANTITIES):
            block[name] = [[points[(length, d, g)][q] for g in vgs] for d in vds]
        data[length] = block
    return Table(path, match.group(1), match.group(2), data)
