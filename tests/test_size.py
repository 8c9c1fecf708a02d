import re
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
                                     for name in ("sg13_lv_pmos.mos_ss.txt", "sg13_lv_pmos.mos_tt.txt",
                                                  "sg13_lv_nmos.mos_ss.txt", "sg13_lv_nmos.mos_tt.txt",
                                                  "sg13_lv_pmos.mos_ff.txt")}


def test_missing_nmos_table_is_refused(tmp_path):
    tables = tmp_path / "tables"
    tables.mkdir()
    for path in TABLES.glob("sg13_lv_pmos.*.txt"):
        (tables / path.name).write_text(path.read_text())
    with pytest.raises(size.SizeError, match="sg13_lv_nmos at mos_ss, which the comparator needs"):
        size.folder(size.Request(4, 4.0, 1.2, 2.0), tables, "test")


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
    ("--vdd", "0.9", "vdd and folds:"),
    ("--keep-alive", "0", "keep-alive:"),
])
def test_arguments_are_refused(tmp_path, argument, value, message):
    arguments = COMMAND + ["--keep-alive", "2u"]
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
    assert "vdd and folds:" in result.stderr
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
    with pytest.raises(size.SizeError, match="fold-current and folds: "):
        size.choose(REQUEST, [over], [cascode(20.0)])


def test_choose_stack_at_and_just_past_the_room():
    # 460 mV of room less the 50 mV margin leaves 410 mV for both vdsat
    fits = copier(1000.0, vdsat_mv=260.0)
    chosen, _ = size.choose(REQUEST, [fits], [cascode(20.0, vdsat_mv=150.0)])
    assert chosen is fits
    with pytest.raises(size.SizeError, match="vdd and folds: "):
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



def table_row(name, length, vds, vgs):
    """The ID/W of one point of a committed table, read from its text."""
    for line in (TABLES / name).read_text().splitlines()[2:]:
        values = [float(field) for field in line.split()]
        if values[:3] == [length, vds, vgs]:
            return values[3]
    raise AssertionError(f"{name} has no point L {length} um, VDS {vds} V, VGS {vgs} V")


@pytest.fixture(scope="module")
def spans():
    return size.current_spans(size.load_tables(TABLES))


def test_range_at_four_folds_from_the_tables(spans):
    # the narrowest copier of the search, 22.4 um at the longest L of 2 um, at the top of the ss table
    # carries the least full-scale current, and the 0.16 uA band over 5 IF sets the bottom
    top_ua = table_row("sg13_lv_pmos.mos_ss.txt", 2.0, 0.3, 1.08) * 22.4
    low, high = size.fold_current_range(4, 2.0, spans)
    assert high == pytest.approx((top_ua - 2.0) / 5, rel=1e-6)
    assert low == pytest.approx(0.16 / 5, rel=1e-6)


RANGE = re.compile(r"fold-current must lie within (\S+) to (\S+) uA|lies outside (\S+) to (\S+) uA")


def refusal(tmp_path, *changes):
    arguments = list(COMMAND)
    for argument, value in zip(changes[::2], changes[1::2]):
        if argument in arguments:
            arguments[arguments.index(argument) + 1] = value
        else:
            arguments += [argument, value]
    result, out = sized_into(tmp_path, TABLES, *arguments)
    assert result.returncode != 0
    assert out.read_text() == SENTINEL
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("fukara: "), result.stderr
    return lines[0].removeprefix("fukara: ")


def named_range(message):
    match = RANGE.search(message)
    assert match is not None, message
    low, high = [float(value) for value in match.groups() if value is not None]
    return low, high


@pytest.mark.parametrize("value", ["4", "100u", "1e-9u"])
def test_fold_current_outside_the_range_is_refused(tmp_path, spans, value):
    message = refusal(tmp_path, "--fold-current", value)
    assert message.startswith("fold-current: ")
    low, high = named_range(message)
    exact = size.fold_current_range(4, 2.0, spans)
    assert low == pytest.approx(exact[0], rel=0.01) and low >= exact[0]
    assert high == pytest.approx(exact[1], rel=0.01) and high <= exact[1]


def test_just_below_the_bottom_is_refused(tmp_path, spans):
    low, _ = size.fold_current_range(4, 2.0, spans)
    message = refusal(tmp_path, "--fold-current", f"{low * 0.999:.6g}u")
    assert message.startswith("fold-current: ")
    assert named_range(message)[0] == pytest.approx(low, rel=0.01)


def test_just_above_the_bottom_is_sized(tmp_path, spans):
    low, _ = size.fold_current_range(4, 2.0, spans)
    value = float(f"{low * 1.001:.6g}")
    result, out = sized_into(tmp_path, TABLES, "size", "folder", "--folds", "4", "--fold-current", f"{value}u",
                             "--vdd", "1.2")
    assert result.returncode == 0, result.stderr
    assert record.load(out).fold_current_ua == value


def test_just_past_the_top_is_refused_naming_folds_and_the_range(tmp_path, spans):
    _, high = size.fold_current_range(4, 2.0, spans)
    message = refusal(tmp_path, "--fold-current", f"{high * 1.001:.6g}u")
    # fewer folds would fit this fold current, so folds is named first
    assert message.startswith("folds: ")
    assert "at most 3 folds fit" in message
    assert named_range(message)[1] == pytest.approx(high, rel=0.01)


def test_just_below_the_top_fails_the_sigma_budget(tmp_path, spans):
    _, high = size.fold_current_range(4, 2.0, spans)
    message = refusal(tmp_path, "--fold-current", f"{high * 0.999:.6g}u")
    assert message.startswith("fold-current and folds: no copier of the search meets the sigma budget")


def test_many_folds_are_refused_naming_folds(tmp_path, spans):
    top_ua = table_row("sg13_lv_pmos.mos_ss.txt", 2.0, 0.3, 1.08) * 22.4
    largest = int((top_ua - 2.0) / 4.0) - 1
    assert size.fold_current_range(2, 2.0, spans)[0] < 4.0 < size.fold_current_range(2, 2.0, spans)[1]
    message = refusal(tmp_path, "--folds", str(largest + 10))
    assert message.startswith("folds: ")
    assert f"at most {largest} folds fit" in message


def test_booster_that_cannot_be_sized_is_left_out_with_a_note(spans):
    low, _ = size.fold_current_range(4, 2.0, spans)
    sized = size.folder(size.Request(4, float(f"{low * 1.001:.6g}"), 1.2, 2.0), TABLES, "test")
    assert sized.booster is None
    assert "offset" not in sized.boosters
    assert any(note.startswith("the offset booster is left out: booster: no sense copy") for note in sized.made.notes)


def test_committed_record_holds_both_boosters(committed):
    assert sorted(committed.boosters) == ["offset", "ratio"]
    assert committed.booster == "offset"
    assert committed.made.notes == []
