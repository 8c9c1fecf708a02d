import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from doctables import list_table
from fukara import spec

ROOT = Path(__file__).resolve().parent.parent
LIMITS = "signoff/folder4.limits.toml"
TABLE = "doc/folder4_spec.rst"
TITLE = "Rows of the specification"
HEADER = ["Name", "Figure", "Limit", "Unit", "Corners", "Kind"]
SAMPLE_STATISTICS = {"3sigma": "3 sigma about the mean", "mean": "mean", "sigma": "sigma"}


def literal(cell: str) -> str:
    assert cell.startswith("``") and cell.endswith("``"), cell
    return cell[2:-2]


def limits_of(cell: str) -> tuple[float | None, float | None]:
    if match := re.fullmatch(r"at most (\S+)", cell):
        return None, float(match.group(1))
    if match := re.fullmatch(r"at least (\S+)", cell):
        return float(match.group(1)), None
    if match := re.fullmatch(r"(\S+) to (\S+)", cell):
        return float(match.group(1)), float(match.group(2))
    raise AssertionError(f"not a limit: {cell!r}")


def disagreements(table: list[list[str]], limits: Path) -> list[str]:
    """Where the rows of a rendered table and the limits file, read here without fukara.spec, differ."""
    data = tomllib.loads(limits.read_text())
    corners = [corner["name"] for corner in data["corner"]]
    rows = data["spec"]
    if table[0] != HEADER:
        return [f"header {table[0]}"]
    if len(table) - 1 != len(rows):
        return [f"{len(table) - 1} table rows against {len(rows)} spec rows"]
    found = []
    for cells, row in zip(table[1:], rows):
        name, figure, limit, unit, where, kind = cells
        expected_where = ", ".join(row.get("corners", corners))
        at = row.get("at", {})
        if "samples" in row:
            expected_where = f"tt, {row['samples']} mismatch samples"
        if "vdd" in at:
            expected_where += f" at {at['vdd']} V"
        if "statistic" in row:
            expected_where += ", " + SAMPLE_STATISTICS[row["statistic"]]
        checks = {
            "name": (literal(name), row["name"]),
            "figure": (literal(figure), row["figure"]),
            "limit": (limits_of(limit), (row.get("min"), row.get("max"))),
            "unit": (unit, row.get("unit", "none")),
            "corners": (where, expected_where),
            "kind": (kind, "stretch" if row.get("stretch", False) else "binding"),
        }
        found += [f"{row['name']}: {what} {shown!r} against {wanted!r}"
                  for what, (shown, wanted) in checks.items() if shown != wanted]
    return found


def run(args, cwd):
    return subprocess.run([sys.executable, "-m", "fukara.spec", *args], cwd=cwd, capture_output=True, text=True)


def test_committed_table_is_what_the_generator_writes(tmp_path):
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / LIMITS, tmp_path / LIMITS)
    result = run([LIMITS, TABLE], tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / TABLE).read_text() == (ROOT / TABLE).read_text()


def test_committed_table_starts_with_its_command():
    first = (ROOT / TABLE).read_text().splitlines()[0]
    assert first == f".. written by python -m fukara.spec {LIMITS} {TABLE}; edit the limits file, not this file"


def test_committed_table_agrees_with_the_limits_file():
    table = list_table(ROOT / TABLE, TITLE)
    assert disagreements(table, ROOT / LIMITS) == []
    assert [row[5] for row in table[1:]].count("stretch") == 1


def test_corner_table_of_the_folder_notes_agrees_with_the_limits_file():
    corners = tomllib.loads((ROOT / LIMITS).read_text())["corner"]
    table = list_table(ROOT / "doc/folder.rst", "Corners")
    assert table[0] == ["Corner", "MOS", "Supply", "Temperature", "rppd and cmim"]
    assert [row[0] for row in table[1:]] == [corner["name"] for corner in corners]
    for cells, corner in zip(table[1:], corners):
        assert cells[1:4] == [corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C"]
        assert cells[4] == corner.get("res", "typical") == corner.get("cap", "typical")


def changed_copy(tmp_path: Path, name: str, old: str, new: str) -> Path:
    """A copy of the limits file in which one line of the row of this name is changed."""
    chunks = (ROOT / LIMITS).read_text().split("[[spec]]")
    hits = [k for k, chunk in enumerate(chunks) if f'name = "{name}"\n' in chunk]
    assert len(hits) == 1 and chunks[hits[0]].count(old) == 1
    chunks[hits[0]] = chunks[hits[0]].replace(old, new)
    path = tmp_path / "changed.limits.toml"
    path.write_text("[[spec]]".join(chunks))
    return path


@pytest.mark.parametrize("name, old, new, what", [
    ("supply_current", "max = 150\n", "max = 151\n", "limit"),
    ("fold_yield", "min = 0.95\n", "min = 0.96\n", "limit"),
    ("breakpoint_error_2", "min = -0.5\n", "min = -0.4\n", "limit"),
    ("breakpoint_error_2", "max = 0.5\n", "max = 0.6\n", "limit"),
    ("area", 'unit = "um2"\n', 'unit = "mm2"\n', "unit"),
    ("settling_rise", "max = 20\n", "max = 20\nstretch = true\n", "kind"),
    ("fold_yield", "samples = 40\n", "samples = 39\n", "corners"),
    ("supply_current", "at = {vdd = 1.2}\n", "at = {vdd = 1.32}\n", "corners"),
])
def test_changed_limits_file_disagrees_with_the_committed_table(tmp_path, name, old, new, what):
    table = list_table(ROOT / TABLE, TITLE)
    found = disagreements(table, changed_copy(tmp_path, name, old, new))
    assert [line.split(" ")[:2] for line in found] == [[f"{name}:", what]]


def test_rows_of_every_kind_of_limit():
    rows = {row.name: row for row in spec.read_rows(ROOT / LIMITS)}
    assert spec.limit_text(rows["supply_current"]) == "at most 150"
    assert spec.limit_text(rows["fold_yield"]) == "at least 0.95"
    assert spec.limit_text(rows["breakpoint_error_3"]) == "-0.5 to 0.5"
    assert spec.corners_text(rows["supply_current"]) == "tt, ss, ff, sf, fs at 1.2 V"
    assert spec.corners_text(rows["fold_yield"]) == "tt, 40 mismatch samples at 1.08 V, mean"


def test_corners_of_a_row_with_its_own_corners_and_temperatures(tmp_path):
    path = tmp_path / "rows.toml"
    path.write_text('[[corner]]\nname = "tt"\n[[corner]]\nname = "ss"\n'
                    '[[spec]]\nname = "a"\nfigure = "x.a"\nmin = 1\ncorners = ["ss"]\n'
                    '[[spec]]\nname = "b"\nfigure = "x.b"\nmin = 1\nat = {temp = [-40, 125]}\n')
    first, second = spec.read_rows(path)
    assert spec.corners_text(first) == "ss"
    assert spec.corners_text(second) == "tt, ss at -40 C and 125 C"


GOOD_ROW = '[[spec]]\nname = "r"\nfigure = "x.r"\nmax = 1\n'
CORNER = '[[corner]]\nname = "tt"\n'


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    (CORNER + "[[spec]\nname = 'r'\n", "not TOML"),
    (CORNER + GOOD_ROW + '[[spec]]\nname = "flat"\nfigure = "x.flat"\nunit = "uA"\n',
     "spec row 2 (flat) has neither min nor max"),
    (CORNER + GOOD_ROW + '[[spec]]\nfigure = "x.anon"\nmax = 1\n', "spec row 2 (figure x.anon) has no name"),
    (CORNER + '[[spec]]\nname = "blind"\nmax = 1\n', "spec row 1 (blind) has no figure"),
    (CORNER + '[[spec]]\nname = "r"\nfigure = "x.r"\nmin = 2\nmax = 1\n', "spec row 1 (r): min 2 lies above max 1"),
    (GOOD_ROW, "no [[corner]]"),
    (CORNER, "no [[spec]] row"),
])
def test_refused_limits_file_writes_nothing(tmp_path, text, message):
    limits = tmp_path / "bad.limits.toml"
    if text is not None:
        limits.write_text(text)
    out = tmp_path / "doc" / "table.rst"
    out.parent.mkdir()
    out.write_text("previous\n")
    result = run([str(limits), str(out)], tmp_path)
    assert result.returncode == 2
    assert f"{limits}: {message}" in result.stderr
    assert "nothing written" in result.stderr
    assert out.read_text() == "previous\n"
    assert sorted(path.name for path in out.parent.iterdir()) == ["table.rst"]


def test_refused_into_a_new_folder_writes_nothing(tmp_path, capsys):
    out = tmp_path / "doc" / "table.rst"
    assert spec.main([str(tmp_path / "missing.toml"), str(out)]) == 2
    assert "missing.toml: no such file" in capsys.readouterr().err
    assert not out.parent.exists()


def test_wrong_arguments_are_refused(capsys):
    assert spec.main([LIMITS]) == 2
    assert "usage" in capsys.readouterr().err
