import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from fukara import chars, record, size
from fukara.record import DeviceGroup

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "tables"
SENTINEL = '{"kept": true}\n'
COMMAND = ["size", "folder", "--folds", "4", "--fold-current", "4u", "--vdd", "1.2"]


def fukara(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "fukara", *arguments], cwd=cwd, capture_output=True, text=True)


def sized_into(tmp_path, tables, *arguments):
    out = tmp_path / "sized.json"
    out.write_text(SENTINEL)
    result = fukara(*(arguments or COMMAND), "--tables", str(tables), "--out", str(out))
    return result, out


@pytest.fixture(scope="module")
def rerun(tmp_path_factory):
    folder = tmp_path_factory.mktemp("size")
    out = folder / "sized.json"
    result = fukara(*COMMAND, "--out", str(out))
    assert result.returncode == 0, result.stderr
    return out


def test_rerun_rewrites_the_committed_record(rerun):
    assert rerun.read_bytes() == (ROOT / "designs/folder4/sized.json").read_bytes()


def test_rerun_gives_the_committed_groups(rerun, committed):
    assert record.load(rerun).groups == committed.groups


def test_record_names_its_command_and_tables(committed):
    assert committed.made.command == "fukara size folder --folds 4 --fold-current 4u --vdd 1.2"
    assert committed.made.tables == {name: chars.digest(TABLES / name)
                                     for name in ("sg13_lv_pmos.mos_ss.txt", "sg13_lv_pmos.mos_tt.txt")}


def test_only_nmos_tables_are_refused(tmp_path):
    tables = tmp_path / "tables"
    tables.mkdir()
    for path in TABLES.glob("sg13_lv_nmos.*.txt"):
        shutil.copy(path, tables)
    result, out = sized_into(tmp_path, tables)
    assert result.returncode != 0
    assert "sg13_lv_pmos" in result.stderr
    assert out.read_text() == SENTINEL


def test_garbled_table_line_is_refused(tmp_path):
    tables = tmp_path / "tables"
    shutil.copytree(TABLES, tables)
    path = tables / "sg13_lv_pmos.mos_ss.txt"
    lines = path.read_text().splitlines()
    lines[99] = lines[99].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    result, out = sized_into(tmp_path, tables)
    assert result.returncode != 0
    assert "sg13_lv_pmos.mos_ss.txt:100" in result.stderr
    assert out.read_text() == SENTINEL


@pytest.mark.parametrize("argument, value, message", [
    ("--fold-current", "0", "fold-current:"),
    ("--fold-current", "-4u", "fold-current:"),
    ("--fold-current", "4q", "fold-current"),
    ("--vdd", "0.9", "vdd:"),
])
def test_arguments_are_refused(tmp_path, argument, value, message):
    arguments = list(COMMAND)
    arguments[arguments.index(argument) + 1] = value
    result, out = sized_into(tmp_path, TABLES, *arguments)
    assert result.returncode != 0
    assert message in result.stderr
    assert out.read_text() == SENTINEL


STACK_FITS_AT_1V08 = ("listed miss: at a nominal 1.08 V the IX stack has 406 mV at ss, and the search fits it "
                      "with a copier of 30.8 um by 1.35 um (vdsat 208 mV) over a cascode of 99 um by 0.25 um in "
                      "weak inversion (vdsat 148 mV), so size writes a record instead of refusing the supply")


@pytest.mark.xfail(strict=True, reason=STACK_FITS_AT_1V08)
def test_supply_of_1v08_is_refused(tmp_path):
    arguments = list(COMMAND)
    arguments[arguments.index("--vdd") + 1] = "1.08"
    result, out = sized_into(tmp_path, TABLES, *arguments)
    assert result.returncode != 0
    assert "vdd:" in result.stderr
    assert out.read_text() == SENTINEL


def test_request_currents_and_room_by_hand():
    request = size.Request(4, 4.0, 1.2, 2.0)
    assert request.full_scale_ua == 22.0
    assert request.breakpoint_ua == 14.0
    # 1.08 V less out at 0.54 V + 8 uA x 10 kOhm
    assert request.stack_room_mv == pytest.approx(460.0, abs=1e-9)


def copier(gate_ff, vdsat_mv=200.0, sigma_ua=0.09):
    group = DeviceGroup(model="sg13_lv_pmos", w_um=gate_ff / 100, l_um=1.0, fingers=2, units=4)
    return size.Copier(group, vdsat_mv, 9.0, gate_ff, 12.0, sigma_ua)


def cascode(w_um, vdsat_mv=150.0):
    return size.Cascode(DeviceGroup(model="sg13_lv_pmos", w_um=w_um, l_um=0.5, fingers=4, units=1), vdsat_mv)


REQUEST = size.Request(4, 4.0, 1.2, 2.0)


def test_choose_smallest_gate_line_in_both_orders():
    small, large = copier(1000.0), copier(1200.0)
    for order in ([small, large], [large, small]):
        chosen, _ = size.choose(REQUEST, order, [cascode(20.0)])
        assert chosen is small


def test_choose_excludes_sigma_just_past_the_budget():
    over, under = copier(1000.0, sigma_ua=0.0951), copier(1200.0, sigma_ua=0.0949)
    chosen, _ = size.choose(REQUEST, [over, under], [cascode(20.0)])
    assert chosen is under
    with pytest.raises(size.SizeError, match="fold-current"):
        size.choose(REQUEST, [over], [cascode(20.0)])


def test_choose_stack_at_and_just_past_the_room():
    # 460 mV of room less the 50 mV margin leaves 410 mV for both vdsat
    fits = copier(1000.0, vdsat_mv=260.0)
    chosen, _ = size.choose(REQUEST, [fits], [cascode(20.0, vdsat_mv=150.0)])
    assert chosen is fits
    with pytest.raises(size.SizeError, match="vdd: "):
        size.choose(REQUEST, [fits], [cascode(20.0, vdsat_mv=150.1)])


def test_choose_smallest_cascode_within_the_tolerance():
    best, near = copier(1000.0, vdsat_mv=260.0), copier(1009.0, vdsat_mv=240.0)
    big, small = cascode(40.0, vdsat_mv=150.0), cascode(20.0, vdsat_mv=170.0)
    for order in ([big, small], [small, big]):
        chosen, chosen_cascode = size.choose(REQUEST, [best, near], order)
        assert (chosen, chosen_cascode) == (near, small)
    far = copier(1011.0, vdsat_mv=240.0)
    chosen, chosen_cascode = size.choose(REQUEST, [best, far], [big, small])
    assert (chosen, chosen_cascode) == (best, big)


def test_record_holds_every_prediction(committed):
    expected = {"copier_vdsat_ss_mv", "cascode_vdsat_ss_mv", "ix_stack_ss_mv", "copy3_sigma_ua",
                "copier_gate_cap_ss_ff", "passive_rise_settling_ss_ns", "cp_err_12u_tt_ua"}
    assert expected <= set(committed.predicted)
    assert committed.predicted["ix_stack_ss_mv"] <= committed.predicted["stack_room_ss_mv"]
    assert committed.predicted["copy3_sigma_ua"] <= size.COPIER_SIGMA_BUDGET_UA

