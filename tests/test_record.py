import json

import pytest
from click.testing import CliRunner

from fukara import cli, record

NETLIST = "* an earlier netlist\n"
LAYOUT = b"an earlier layout\x00\x01"


def run(path, cells, build):
    arguments = ["build", "folder", str(path), "--cells", str(cells), "--build", str(build)]
    return CliRunner().invoke(cli.main, arguments)


@pytest.fixture
def outputs(tmp_path):
    cells, build = tmp_path / "cells", tmp_path / "build"
    cells.mkdir()
    build.mkdir()
    (cells / "copier4.spice").write_text(NETLIST)
    (build / "copier4.gds").write_bytes(LAYOUT)
    return cells, build


def refuse(path, outputs):
    cells, build = outputs
    result = run(path, cells, build)
    assert result.exit_code != 0
    assert (cells / "copier4.spice").read_text() == NETLIST
    assert (build / "copier4.gds").read_bytes() == LAYOUT
    assert sorted(p.name for p in cells.iterdir()) == ["copier4.spice"]
    assert sorted(p.name for p in build.iterdir()) == ["copier4.gds"]
    return result.output


def test_committed_loads(record_path):
    loaded = record.load(record_path)
    assert loaded.kit == "ihp-sg13g2"
    assert loaded.folds == 4


def copier(sized, **values):
    sized["groups"]["copier"].update(values)
    return sized


@pytest.mark.parametrize("change, field", [
    (lambda s: s.update(kit="nokit"), "kit"),
    (lambda s: s.pop("keep_alive_ua"), "keep_alive_ua"),
    (lambda s: copier(s, w_um=0.29), "groups.copier.w_um"),
    (lambda s: copier(s, l_um=0.125), "groups.copier.l_um"),
    (lambda s: copier(s, w_um=0.55), "groups.copier.fingers"),
], ids=["kit", "missing", "narrow", "short", "finger"])
def test_refused(sized, tmp_path, outputs, change, field):
    change(sized)
    path = tmp_path / "sized.json"
    path.write_text(json.dumps(sized))
    assert f"{field}:" in refuse(path, outputs)


@pytest.mark.parametrize("values", [{"w_um": 0.3}, {"l_um": 0.13}], ids=["width", "length"])
def test_minimum_accepted(sized, values):
    parsed = record.parse(copier(sized, **values))
    assert parsed.groups["copier"].w_um / parsed.groups["copier"].fingers >= 0.15


def test_not_json(tmp_path, outputs):
    path = tmp_path / "sized.json"
    path.write_text("{kit: ihp")
    refuse(path, outputs)


def test_missing_file(tmp_path, outputs):
    refuse(tmp_path / "absent.json", outputs)


def test_build(record_path, tmp_path):
    result = run(record_path, tmp_path / "cells", tmp_path / "build")
    assert result.exit_code == 0, result.output
    assert (tmp_path / "cells" / "copier4.spice").stat().st_size > 0
    assert (tmp_path / "build" / "copier4.gds").stat().st_size > 0
