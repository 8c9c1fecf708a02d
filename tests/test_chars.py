import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from fukara import chars, kit, spice

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "tables"
FUKARA = ROOT / ".venv/bin/fukara"
POINT_DECK = (ROOT / "tests/cases/table_point.sp").read_text()
QUANTITIES = ("id_per_w_ua_um", "gm_id_per_v", "gds_id_per_v", "cgg_per_w_ff_um", "vdsat_mv")
COMMITTED = sorted(path.name for path in TABLES.glob("*.txt"))


def corner(section: str) -> kit.Corner:
    return kit.CORNERS[section.removeprefix("mos_")]


def operating_point(folder: Path, device: str, section: str, length: float, vds: float, vgs: float) -> dict:
    sense = -1 if kit.DEVICES[device].pcell == "pmos" else 1
    title, _, body = POINT_DECK.replace("sg13_lv_pmos", device).split("\n", 2)
    params = f".param length={length:g} vgs={vgs:g} vds={vds:g} sense={sense}"
    return spice.run(f"{title}\n{params}\n{body}", folder, corner(section))


def rows(path: Path) -> dict[tuple[float, float, float], list[float]]:
    parsed = {}
    for line in path.read_text().splitlines()[2:]:
        values = [float(field) for field in line.split()]
        parsed[tuple(values[:3])] = values[3:]
    return parsed


def deviation(point: chars.Point, reference: dict, name: str) -> float:
    return getattr(point, name) / reference[name] - 1


@pytest.fixture(scope="module")
def tables():
    return {name: chars.load(TABLES / name) for name in COMMITTED}


@pytest.fixture(scope="module")
def raw():
    return {name: rows(TABLES / name) for name in COMMITTED}


@pytest.mark.parametrize("device, section, length, vds, vgs", [
    ("sg13_lv_pmos", "mos_ss", 1.0, 0.3, 0.5),
    ("sg13_lv_nmos", "mos_ff", 0.5, 0.6, 0.7),
    ("sg13_lv_pmos", "mos_tt", 2.0, 0.8, 0.3),
    ("sg13_lv_nmos", "mos_tt", 0.13, 0.1, 1.2),
])
def test_table_point_matches_operating_point(tmp_path, tables, device, section, length, vds, vgs):
    reference = operating_point(tmp_path, device, section, length, vds, vgs)
    point = tables[f"{device}.{section}.txt"].at_vgs(length, vds, vgs)
    for name in QUANTITIES:
        assert deviation(point, reference, name) == pytest.approx(0, abs=0.02), name


def test_point_between_lengths_matches_operating_point(tmp_path, tables):
    reference = operating_point(tmp_path, "sg13_lv_pmos", "mos_tt", 1.4, 0.3, 0.5)
    point = tables["sg13_lv_pmos.mos_tt.txt"].at_current(1.4, 0.3, reference["id_per_w_ua_um"])
    assert point.id_per_w_ua_um == pytest.approx(reference["id_per_w_ua_um"], rel=1e-6)
    for name in ("gm_id_per_v", "cgg_per_w_ff_um", "vdsat_mv"):
        assert deviation(point, reference, name) == pytest.approx(0, abs=0.02), name


def test_tabulated_point_returns_own_values(tables, raw):
    for name in COMMITTED:
        points = list(raw[name].items())
        for (length, vds, vgs), values in points[::997] + [points[-1]]:
            point = tables[name].at_vgs(length, vds, vgs)
            assert [getattr(point, q) for q in QUANTITIES] == pytest.approx(values, rel=1e-9), (name, length, vds, vgs)


@pytest.mark.parametrize("between, neighbours", [
    ((1.0, 0.3, 0.505), [(1.0, 0.3, 0.5), (1.0, 0.3, 0.51)]),
    ((1.0, 0.35, 0.5), [(1.0, 0.3, 0.5), (1.0, 0.4, 0.5)]),
    ((1.25, 0.3, 0.5), [(1.0, 0.3, 0.5), (1.5, 0.3, 0.5)]),
    ((0.3, 0.65, 0.8), [(0.25, 0.65, 0.8), (0.5, 0.65, 0.8)]),
])
def test_value_between_neighbours(tables, between, neighbours):
    table = tables["sg13_lv_pmos.mos_tt.txt"]
    low, high = sorted(table.at_vgs(*point).id_per_w_ua_um for point in neighbours)
    assert low < table.at_vgs(*between).id_per_w_ua_um < high


@pytest.mark.parametrize("name, lookup", [
    ("l_um", lambda table, largest: table.at_vgs(3.0, 0.3, 0.5)),
    ("l_um", lambda table, largest: table.at_vgs(0.1, 0.3, 0.5)),
    ("l_um", lambda table, largest: table.at_current(3.0, 0.3, 1.0)),
    ("vds_v", lambda table, largest: table.at_vgs(1.0, 0.9, 0.5)),
    ("vds_v", lambda table, largest: table.at_vgs(1.0, 0.05, 0.5)),
    ("vds_v", lambda table, largest: table.at_current(1.0, 0.9, 1.0)),
    # the ss table ends at its 1.08 V supply
    ("vgs_v", lambda table, largest: table.at_vgs(1.0, 0.3, 1.09)),
    ("vgs_v", lambda table, largest: table.at_vgs(1.0, 0.3, -0.01)),
    ("id_per_w", lambda table, largest: table.at_current(1.0, 0.3, 1.01 * largest)),
    ("id_per_w", lambda table, largest: table.at_current(1.25, 0.3, 1.01 * largest)),
    ("id_per_w", lambda table, largest: table.at_current(1.0, 0.3, 1e-9)),
    ("id_per_w", lambda table, largest: table.at_current(1.0, 0.3, 0.0)),
])
def test_outside_the_range_is_refused(tables, raw, name, lookup):
    largest = max(values[0] for values in raw["sg13_lv_pmos.mos_ss.txt"].values())
    with pytest.raises(chars.CharsError) as error:
        lookup(tables["sg13_lv_pmos.mos_ss.txt"], largest)
    assert str(error.value).startswith(f"{name}:")


@pytest.mark.parametrize("name", ["sg13_lv_pmos.mos_tt.txt", "sg13_lv_nmos.mos_ff.txt"])
def test_current_round_trip(tables, raw, name):
    top = max(key[2] for key in raw[name])
    for (length, vds, vgs), values in raw[name].items():
        if vds in (0.3, 0.6) and (round(vgs * 100) % 7 == 0 or vgs == top):
            point = tables[name].at_current(length, vds, values[0])
            assert point.vgs_v == pytest.approx(vgs, abs=1e-4), (length, vds, vgs)


def replace_field(lines, number, field, text):
    fields = lines[number - 1].split()
    fields[field] = text
    lines[number - 1] = " ".join(fields)


GRID_REFUSAL = "the points do not fill a grid of L, VDS and VGS with two values or more each"


@pytest.mark.parametrize("damage, line, reason", [
    (lambda lines: replace_field(lines, 100, 4, "x"), 100, "a field is not a number"),
    (lambda lines: replace_field(lines, 400, 7, "nan"), 400, "a field is not finite"),
    (lambda lines: replace_field(lines, 450, 3, "0"), 450, "id_per_w_ua_um is not positive"),
    (lambda lines: replace_field(lines, 451, 3, "-2e-05"), 451, "id_per_w_ua_um is not positive"),
    (lambda lines: lines.__setitem__(199, " ".join(lines[199].split()[:-1])), 200, "7 fields where 8 were expected"),
    (lambda lines: lines.__setitem__(300, lines[299]), 301, "the point L 0.13 um, VDS 0.3 V, VGS 0.55 V is repeated"),
    (lambda lines: lines.__setitem__(600, ""), 601, "0 fields where 8 were expected"),
    (lambda lines: lines.__setitem__(0, "# some other file"), 1, "not a table of fukara chars"),
    (lambda lines: lines.__setitem__(1, lines[1].replace("vds_v vgs_v", "vgs_v vds_v")), 2,
     f"the columns are not {' '.join(chars.COLUMNS)}"),
    (lambda lines: lines.__delitem__(slice(None)), 1, "not a table of fukara chars"),
    (lambda lines: lines.__delitem__(499), None, GRID_REFUSAL),
])
def test_damaged_table_is_refused(tmp_path, damage, line, reason):
    path = tmp_path / "sg13_lv_pmos.mos_tt.txt"
    lines = (TABLES / path.name).read_text().splitlines()
    damage(lines)
    path.write_text("".join(f"{text}\n" for text in lines))
    with pytest.raises(chars.CharsError) as error:
        chars.load(path)
    assert str(error.value) == (f"{path}:{line}: {reason}" if line else f"{path}: {reason}")


def cut_table(folder: Path, column: int, keep: tuple[float, ...]) -> Path:
    """The committed PMOS table at tt with only the rows whose value in one column lies in keep."""
    path = folder / "sg13_lv_pmos.mos_tt.txt"
    lines = (TABLES / path.name).read_text().splitlines()
    kept = [text for text in lines[2:] if any(float(text.split()[column]) == pytest.approx(value) for value in keep)]
    path.write_text("".join(f"{text}\n" for text in lines[:2] + kept))
    return path


@pytest.mark.parametrize("column, keep", [(0, (0.5, 1.0)), (1, (0.3, 0.6)), (2, (0.45, 0.55))])
def test_grid_of_two_values_is_read(tmp_path, raw, column, keep):
    table = chars.load(cut_table(tmp_path, column, keep))
    point = [1.0, 0.3, 0.55]
    for value in keep:
        point[column] = value
        looked_up = table.at_vgs(*point)
        expected = raw["sg13_lv_pmos.mos_tt.txt"][tuple(point)]
        assert [getattr(looked_up, q) for q in QUANTITIES] == pytest.approx(expected, rel=1e-9), point


@pytest.mark.parametrize("column, keep", [(0, (1.0,)), (1, (0.3,)), (2, (0.55,))])
def test_grid_of_one_value_is_refused(tmp_path, column, keep):
    path = cut_table(tmp_path, column, keep)
    with pytest.raises(chars.CharsError) as error:
        chars.load(path)
    assert str(error.value) == f"{path}: {GRID_REFUSAL}"


@pytest.mark.parametrize("arguments, name", [
    (["--device", "nokit_nmos"], "nokit_nmos"),
    (["--corners", "mos_nokit"], "mos_nokit"),
    (["--corners", "mos_tt,mos_nokit"], "mos_nokit"),
    (["--corners", "mos_tt_mismatch"], "mos_tt_mismatch"),
])
def test_chars_refusals_write_nothing(tmp_path, arguments, name):
    out, build = tmp_path / "out", tmp_path / "build"
    sentinel = out / "sg13_lv_pmos.mos_tt.txt"
    out.mkdir()
    sentinel.write_bytes(b"earlier table\n")
    result = subprocess.run([str(FUKARA), "chars", *arguments, "--out", str(out), "--build", str(build)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert name in result.stderr
    # refused before the progress bar is drawn
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("fukara: "), result.stderr
    assert sorted(path.name for path in out.iterdir()) == [sentinel.name]
    assert sentinel.read_bytes() == b"earlier table\n"
    assert not list(build.rglob("chars.txt"))


def default_interrupt():
    signal.signal(signal.SIGINT, signal.SIG_DFL)


def ignored_interrupt():
    signal.signal(signal.SIGINT, signal.SIG_IGN)


def test_interrupt_keeps_earlier_tables(tmp_path):
    out, build = tmp_path / "out", tmp_path / "build"
    out.mkdir()
    earlier = {name: f"earlier {name}\n".encode() for name in COMMITTED}
    for name, data in earlier.items():
        (out / name).write_bytes(data)
    # a child inherits an ignored SIGINT, as under a background shell, and python then never raises
    # KeyboardInterrupt, so the command is started as an interactive shell would start it
    process = subprocess.Popen([str(FUKARA), "chars", "--jobs", "1", "--out", str(out), "--build", str(build)],
                               cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               preexec_fn=default_interrupt)
    first = build / "sg13_lv_nmos.mos_tt" / "deck.sp"
    for _ in range(1200):
        if first.exists() or process.poll() is not None:
            break
        time.sleep(0.05)
    assert first.exists() and process.poll() is None, "the first run did not start"
    process.send_signal(signal.SIGINT)
    _, errors = process.communicate(timeout=300)
    assert process.returncode == 130
    assert errors == "fukara: chars was interrupted; no table was written\n"
    assert {path.name: path.read_bytes() for path in out.iterdir()} == earlier
    # queued runs are cancelled, so only the first run folder exists
    assert [path.name for path in build.iterdir()] == ["sg13_lv_nmos.mos_tt"]


def test_interrupt_test_under_a_parent_that_ignores_interrupts(tmp_path):
    probe = subprocess.run([sys.executable, "-c", "import signal; print(signal.getsignal(signal.SIGINT).name)"],
                           capture_output=True, text=True, preexec_fn=ignored_interrupt)
    assert probe.stdout.strip() == "SIG_IGN", probe.stdout + probe.stderr
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                             "--basetemp", str(tmp_path / "inner"),
                             f"{Path(__file__).resolve()}::test_interrupt_keeps_earlier_tables"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600, preexec_fn=ignored_interrupt)
    assert result.returncode == 0, result.stdout + result.stderr


def test_failed_run_keeps_earlier_tables(tmp_path, monkeypatch):
    out = tmp_path / "out"
    out.mkdir()
    earlier = {name: f"earlier {name}\n".encode() for name in
               ("sg13_lv_nmos.mos_tt.txt", "sg13_lv_pmos.mos_tt.txt", "sg13_lv_nmos.mos_ss.txt")}
    for name, data in earlier.items():
        (out / name).write_bytes(data)
    whole = chars.deck

    def broken(device, corner):
        text = whole(device, corner)
        return text.replace(f" {device} w=", " nokit_pmos w=") if device == "sg13_lv_pmos" else text

    monkeypatch.setattr(chars, "deck", broken)
    with pytest.raises((chars.CharsError, spice.SpiceError)):
        chars.run(["sg13_lv_nmos", "sg13_lv_pmos"], ["mos_tt"], out, tmp_path / "build", "fukara chars")
    assert {path.name: path.read_bytes() for path in out.iterdir()} == earlier


def test_committed_tables_are_the_output(tmp_path):
    out = tmp_path / "out"
    result = subprocess.run([str(FUKARA), "chars", "--out", str(out), "--build", str(tmp_path / "build")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.iterdir()) == COMMITTED
    for name in COMMITTED:
        assert (out / name).read_bytes() == (TABLES / name).read_bytes(), name
        device, section, _ = name.split(".")
        first = (out / name).read_text().partition("\n")[0]
        assert "fukara chars" in first and device in first and f"section {section}," in first
    assert sum((TABLES / name).stat().st_size for name in COMMITTED) <= 2.1e6


def test_committed_grid(tables):
    assert len(COMMITTED) == 6
    for name, table in tables.items():
        device, section, _ = name.split(".")
        supply = corner(section).vdd
        assert (table.device, table.section) == (device, section)
        assert {0.13, 0.25, 0.5, 1.0, 2.0} <= set(table.lengths), name
        assert len(table.vds) >= 3, name
        assert table.vgs[0] == 0 and table.vgs[-1] == pytest.approx(supply, abs=1e-9), name
        assert max(b - a for a, b in zip(table.vgs, table.vgs[1:])) <= 0.01 + 1e-9, name
        # at_current bisects, so ID/W rises with VGS
        for length in table.lengths:
            for currents in table.data[length]["id_per_w_ua_um"]:
                assert all(a < b for a, b in zip(currents, currents[1:])), (name, length)


@pytest.mark.parametrize("section, name", [("mos_tt", "tt"), ("mos_ss", "ss"), ("mos_ff", "ff"),
                                           ("mos_sf", "sf"), ("mos_fs", "fs")])
def test_section_runs_its_locked_corner(section, name):
    assert chars.corner_of(section) == kit.CORNERS[name]


@pytest.mark.parametrize("section", ["mos_tt_mismatch", "mos_tt_stat", "mos_nokit"])
def test_section_without_locked_corner_is_refused(section):
    with pytest.raises(chars.CharsError, match=section):
        chars.corner_of(section)


@pytest.mark.parametrize("length", [1.0, 1.4])
def test_current_span_is_what_at_current_accepts(tables, length):
    table = tables["sg13_lv_pmos.mos_ss.txt"]
    least, most = table.current_span(length, 0.3)
    assert 0 < least < most
    for inside in (least * (1 + 1e-6), most * (1 - 1e-6)):
        table.at_current(length, 0.3, inside)
    for outside in (least * 0.99, most * 1.01):
        with pytest.raises(chars.CharsError, match="^id_per_w:"):
            table.at_current(length, 0.3, outside)


def test_current_span_outside_the_lengths_is_refused(tables):
    with pytest.raises(chars.CharsError, match="^l_um:"):
        tables["sg13_lv_pmos.mos_ss.txt"].current_span(3.0, 0.3)
