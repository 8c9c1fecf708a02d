from pathlib import Path

import pytest

from doctables import list_table, quantity
from fukara import kit, spice
from fukara.record import unit_of

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc/copier.rst"
TOLERANCE = 0.1
MISS = 1.5
RECORD_FIGURES = {
    "copier vdsat at ss, 22 uA": "copier_vdsat_ss_mv",
    "cascode vdsat at ss, 22 uA": "cascode_vdsat_ss_mv",
    "IX stack at ss, with the 50 mV margin": "ix_stack_ss_mv",
    "room for the IX stack at ss": "stack_room_ss_mv",
    "copier gm/ID at ss, 22 uA": "copier_gm_id_ss",
    "copier gm/ID at tt and 1.08 V, 14 uA": "copier_gm_id_breakpoint_tt",
    "sigma of copy 3 against the input, 14 uA": "copy3_sigma_ua",
    "gate line at ss, 22 uA": "copier_gate_cap_ss_ff",
    "gate line at tt, 22 uA": "copier_gate_cap_tt_ff",
    "passive rise settling at ss, Ika 2 uA": "passive_rise_settling_ss_ns",
}
COMPARED = {
    ("gate line", "tt"): ("copier_gate_cap_tt_ff", "tt", "cgg_ff"),
    ("gate line", "ss"): ("copier_gate_cap_ss_ff", "ss", "cgg_ff"),
    ("copier gm/ID", "ss"): ("copier_gm_id_ss", "ss", "gm_id_input"),
    ("copier vdsat", "ss"): ("copier_vdsat_ss_mv", "ss", "vdsat_copier_mv"),
    ("cascode vdsat", "ss"): ("cascode_vdsat_ss_mv", "ss", "vdsat_cascode_mv"),
}
ERRORS = {f"{label} at {current} uA": f"{name}_err_{current}u"
          for label, name in (("IX", "ix"), ("copy 3", "cp")) for current in (4, 8, 12, 20)}
# the one point at which the error equation must hold, the third breakpoint
ERROR_POINT = "copy 3 at 12 uA"


@pytest.fixture(scope="module")
def cell():
    return {"copier4.spice": (ROOT / "cells/copier4.spice").read_text()}


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory, cell):
    deck = (ROOT / "tests/cases/copier4_op.sp").read_text()
    folder = tmp_path_factory.mktemp("copier4_op")
    return {name: spice.run(deck, folder / name, kit.CORNERS[name], cell) for name in ("tt", "ss")}


@pytest.fixture(scope="module")
def errors(tmp_path_factory, cell):
    deck = (ROOT / "tests/cases/copier4_error.sp").read_text()
    return spice.run(deck, tmp_path_factory.mktemp("copier4_error"), kit.CORNERS["tt"], cell)


def close(predicted, simulated, tolerance=TOLERANCE):
    return abs(predicted - simulated) <= tolerance * abs(simulated)


def within_miss(predicted, simulated):
    return predicted * simulated > 0 and 1 / MISS <= predicted / simulated <= MISS


@pytest.mark.parametrize("key", list(COMPARED))
def test_prediction_against_the_schematic(committed, operating_points, key):
    name, corner, simulated_name = COMPARED[key]
    predicted, simulated = committed.predicted[name], operating_points[corner][simulated_name]
    assert close(predicted, simulated), (key, predicted, simulated)
    assert not close(2 * predicted, simulated) and not close(predicted / 2, simulated)


def test_stack_fits_and_both_devices_saturate_at_ss(committed, operating_points):
    ss = operating_points["ss"]
    assert ss["ix_ua"] == pytest.approx(committed.targets["copier_current_ua"], rel=0.01)
    assert ss["vdsat_copier_mv"] + ss["vdsat_cascode_mv"] + committed.targets["headroom_margin_mv"] <= 460
    assert ss["margin_copier_mv"] > 0 and ss["margin_cascode_mv"] > 0


def test_error_equation_at_the_third_breakpoint(committed, errors):
    predicted = committed.predicted["cp_err_12u_tt_ua"]
    simulated = errors["cp_err_12u_ua"]
    assert within_miss(predicted, simulated)
    assert not within_miss(2 * predicted, simulated) and not within_miss(predicted / 2, simulated)
    assert not within_miss(-predicted, simulated)


def shown(cell: str, value: float) -> bool:
    number, half_digit = quantity(cell)
    return abs(number - value) <= half_digit * 1.001


def test_doc_record_table_is_the_record(committed):
    header, *rows = list_table(DOC, "Predicted figures of the sizing record")
    assert header == ["Figure", "Value"]
    assert [row[0] for row in rows] == list(RECORD_FIGURES)
    for figure, value in rows:
        assert shown(value, committed.predicted[RECORD_FIGURES[figure]]), figure


def test_doc_comparison_table_is_this_run(committed, operating_points):
    header, *rows = list_table(DOC, "Predictions from the tables against the operating point of the schematic")
    assert header == ["Figure", "Corner", "Tables", "ngspice", "Difference"]
    assert [(row[0], row[1]) for row in rows] == list(COMPARED)
    for figure, corner, tables, ngspice, difference in rows:
        name, run_corner, simulated_name = COMPARED[(figure, corner)]
        predicted, simulated = committed.predicted[name], operating_points[run_corner][simulated_name]
        assert shown(tables, predicted), figure
        assert shown(ngspice, simulated), figure
        assert shown(difference, 100 * (predicted - simulated) / simulated), figure


def test_doc_error_table_is_this_run(committed, errors):
    header, *rows = list_table(DOC, "Systematic error at tt from the tables against the schematic")
    assert header == ["Figure", "Tables", "ngspice", "Ratio", "State"]
    assert [row[0] for row in rows] == list(ERRORS)
    for figure, tables, ngspice, ratio, state in rows:
        predicted = committed.predicted[f"{ERRORS[figure]}_tt_ua"]
        simulated = errors[f"{ERRORS[figure]}_ua"]
        assert shown(tables, predicted), figure
        assert shown(ngspice, simulated), figure
        assert shown(ratio, predicted / simulated), figure
        assert state == ("within 1.5" if within_miss(predicted, simulated) else "listed miss"), figure
    assert dict((row[0], row[4]) for row in rows)[ERROR_POINT] == "within 1.5"


def test_doc_trade_table_holds_this_record(committed, operating_points):
    header, *rows = list_table(DOC, "The trade between rows 3 and 5")
    copier = committed.groups["copier"]
    assert header[2] == f"{copier.total_w_um:g} um / {copier.l_um:g} um"
    new = {row[0]: row[2] for row in rows}
    assert shown(new["gate area of one copier device"], copier.area_um2)
    assert shown(new["sigma of copy 3 at 14 uA, predicted"], committed.predicted["copy3_sigma_ua"])
    assert shown(new["gate line at ss, 22 uA, schematic"], operating_points["ss"]["cgg_ff"])


def test_quoted_predictions(committed, operating_points, errors):
    """Prints the figures that the copier's sizing sections quote; make predictions shows them."""
    for name, value in committed.predicted.items():
        print(f"record {name}: {value:g} {unit_of(name)}")
    for (figure, corner), (name, run_corner, simulated_name) in COMPARED.items():
        predicted, simulated = committed.predicted[name], operating_points[run_corner][simulated_name]
        unit = unit_of(name)
        print(f"{figure} at {corner}: tables {predicted:g} {unit}, ngspice {simulated:.4g} {unit}, "
              f"difference {100 * (predicted - simulated) / simulated:+.1f} %")
    for figure, name in ERRORS.items():
        predicted, simulated = committed.predicted[f"{name}_tt_ua"], errors[f"{name}_ua"]
        print(f"{figure}: tables {predicted:.4g} uA, ngspice {simulated:.4g} uA, ratio {predicted / simulated:.2f}")
    for corner in ("tt", "ss"):
        for name, value in sorted(operating_points[corner].items()):
            print(f"{corner} {name}: {value:.4g} {unit_of(name)}")
    for name, value in sorted(errors.items()):
        print(f"tt {name}: {value:.4g} {unit_of(name)}")
