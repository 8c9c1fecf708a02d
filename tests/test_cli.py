import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from fukara import layout, record

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "designs/folder4/sized.json"


def fukara(*arguments, cwd):
    return subprocess.run([sys.executable, "-m", "fukara", *arguments], cwd=cwd, capture_output=True, text=True)


@pytest.fixture(scope="module")
def three_folds(tmp_path_factory):
    """A working copy with the tables and the N = 4 record, after size and build of an N = 3 folder."""
    work = tmp_path_factory.mktemp("work")
    shutil.copytree(ROOT / "tables", work / "tables")
    (work / "designs/folder4").mkdir(parents=True)
    shutil.copy(RECORD, work / "designs/folder4/sized.json")
    sized = fukara("size", "folder", "--folds", "3", "--fold-current", "4u", "--vdd", "1.2", cwd=work)
    assert sized.returncode == 0, sized.stderr
    built = fukara("build", "folder", "designs/folder3/sized.json", cwd=work)
    assert built.returncode == 0, built.stderr
    return work, sized.stdout


def test_three_folds_keep_the_four_fold_record(three_folds):
    work, _ = three_folds
    assert (work / "designs/folder4/sized.json").read_bytes() == RECORD.read_bytes()
    assert record.load(work / "designs/folder3/sized.json").folds == 3


def test_size_names_its_cell_and_record(three_folds):
    _, output = three_folds
    lines = output.splitlines()
    assert lines[-2:] == ["cells: copier3, written by fukara build folder designs/folder3/sized.json",
                          "wrote designs/folder3/sized.json"]


def test_three_fold_netlist_is_copier3(three_folds):
    work, _ = three_folds
    lines = [line.split() for line in (work / "cells/copier3.spice").read_text().splitlines()
             if not line.startswith("*")]
    assert lines[0][:2] == [".subckt", "copier3"]
    assert lines[0][2:] == ["vdd", "vcp", "iin", "icp1", "icp2", "ix"]
    assert lines[-1] == [".ends", "copier3"]
    assert sorted(path.name for path in (work / "cells").iterdir()) == [
        "comparator.spice", "copier3.spice", "copier3_boost_offset.spice", "copier3_boost_ratio.spice",
        "copier3_core.spice"]


def test_three_fold_layout_is_copier3(three_folds):
    work, _ = three_folds
    db = layout.klayout_db()
    drawing = db.Layout()
    drawing.read(str(work / "build/folder3/copier3.gds"))
    assert [cell.name for cell in drawing.top_cells()] == ["copier3"]
    assert sorted(path.name for path in (work / "build/folder3").iterdir()) == ["copier3.gds"]


@pytest.mark.parametrize("name, unit", [
    ("copier_vdsat_ss_mv", "mV"),
    ("copier_gate_cap_tt_ff", "fF"),
    ("passive_rise_settling_ss_ns", "ns"),
    ("cp_err_12u_tt_ua", "uA"),
    ("copy3_sigma_pct", "%"),
    ("copier_gm_id_ss", "1/V"),
    ("copier_gm_id_breakpoint_tt", "1/V"),
])
def test_unit_of_a_figure(name, unit):
    assert record.unit_of(name) == unit


@pytest.mark.parametrize("name", ["copier_vdsat_ss", "mv", "copier_gmid_ss", ""])
def test_unit_of_an_unknown_name_is_refused(name):
    with pytest.raises(record.RecordError) as error:
        record.unit_of(name)
    assert str(error.value).startswith(f"{name}: no known unit")
