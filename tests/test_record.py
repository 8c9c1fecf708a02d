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
    assert sorted(item.name for item in cells.iterdir()) == ["copier4.spice"]
    assert sorted(item.name for item in build.iterdir()) == ["copier4.gds"]
    return result.output


def test_committed_loads(record_path):
    loaded = record.load(record_path)
    assert loaded.kit == "ihp-sg13g2"
    assert loaded.folds == 4


def copier(data, **values):
    data["groups"]["copier"].update(values)
    return data


@pytest.mark.parametrize("change, field", [
    (lambda data: data.update(kit="nokit"), "kit"),
    (lambda data: data.pop("keep_alive_ua"), "keep_alive_ua"),
    (lambda data: copier(data, w_um=0.29), "groups.copier.w_um"),
    (lambda data: copier(data, l_um=0.125), "groups.copier.l_um"),
    (lambda data: copier(data, w_um=0.55), "groups.copier.fingers"),
    (lambda data: copier(data, w_um=0.59), "groups.copier.fingers"),
    (lambda data: copier(data, model="sg13_lv_nmos"), "groups.copier.model"),
    (lambda data: data["groups"]["copier_cascode"].update(model="sg13_lv_nmos"), "groups.copier_cascode.model"),
    (lambda data: data["groups"].pop("copier_cascode"), "groups.copier_cascode"),
    (lambda data: copier(data, w_um=5.59), "groups.copier.w_um"),
    (lambda data: data["groups"]["copier_cascode"].update(w_um=19.98), "groups.copier_cascode.w_um"),
], ids=["kit", "missing", "narrow", "short", "finger", "small_finger", "copier_nmos", "cascode_nmos",
        "no_cascode", "no_track_room", "no_cascode_track_room"])
def test_refused(record_data, tmp_path, outputs, change, field):
    change(record_data)
    path = tmp_path / "sized.json"
    path.write_text(json.dumps(record_data))
    assert f"{field}:" in refuse(path, outputs)


def cascode(data, **values):
    data["groups"]["copier_cascode"].update(values)
    return data


def reversed_keys(data):
    if isinstance(data, dict):
        return {key: reversed_keys(data[key]) for key in reversed(data)}
    return data


def faulted(output):
    """The field of each fault that fukara printed, in the printed order."""
    assert output.startswith("fukara: "), output
    faults = [fault.partition(": ") for fault in output.removeprefix("fukara: ").rstrip("\n").split("; ")]
    assert all(field and text for field, _, text in faults), output
    return [field for field, _, _ in faults]


@pytest.mark.parametrize("change, fields", [
    (lambda data: (data.update(kit="nokit"), data["groups"].pop("copier_cascode")),
     ["kit", "groups.copier_cascode"]),
    (lambda data: copier(data, l_um=0.125, w_um=0.28), ["groups.copier.l_um", "groups.copier.w_um"]),
    (lambda data: copier(data, l_um=0.125, w_um=0.55), ["groups.copier.l_um", "groups.copier.fingers"]),
    (lambda data: (copier(data, model="sg13_lv_nmos"), cascode(data, model="sg13_lv_nmos")),
     ["groups.copier.model", "groups.copier_cascode.model"]),
    (lambda data: (data.pop("keep_alive_ua"), data.update(kit="nokit")), ["kit", "keep_alive_ua"]),
    (lambda data: (copier(data, l_um=0.125), cascode(data, model="sg13_lv_nmos")),
     ["groups.copier.l_um", "groups.copier_cascode.model"]),
    (lambda data: copier(data, fingers=0, l_um=0.125), ["groups.copier.fingers", "groups.copier.l_um"]),
    (lambda data: copier(data, w_um=-1.0, l_um=0.125), ["groups.copier.w_um", "groups.copier.l_um"]),
], ids=["kit_no_cascode", "short_narrow", "short_small_finger", "both_nmos", "missing_kit", "short_cascode_nmos",
        "no_fingers_short", "negative_width_short"])
@pytest.mark.parametrize("order", ["written", "reversed"])
def test_two_faults(record_data, tmp_path, outputs, change, fields, order):
    change(record_data)
    if order == "reversed":
        record_data = reversed_keys(record_data)
    path = tmp_path / "sized.json"
    path.write_text(json.dumps(record_data))
    assert sorted(faulted(refuse(path, outputs))) == sorted(fields)


@pytest.mark.parametrize("values", [{"w_um": 0.3}, {"l_um": 0.13}, {"w_um": 0.58}], ids=["width", "length", "small_finger"])
def test_minimum_accepted(record_data, values):
    group = record.parse(copier(record_data, **values)).groups["copier"]
    assert group.model_dump(include=set(values)) == values


@pytest.mark.parametrize("group, w_um", [("copier", 5.6), ("copier_cascode", 20.0)])
def test_least_track_room_is_built(record_data, tmp_path, group, w_um):
    record_data["groups"][group].update(w_um=w_um)
    path = tmp_path / "sized.json"
    path.write_text(json.dumps(record_data))
    result = run(path, tmp_path / "cells", tmp_path / "build")
    assert result.exit_code == 0, result.output
    assert (tmp_path / "build" / "copier4.gds").stat().st_size > 0


def test_list_refused(tmp_path, outputs):
    path = tmp_path / "sized.json"
    path.write_text("[]")
    assert "JSON object" in refuse(path, outputs)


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
