from pathlib import Path

import pytest

from doctables import list_table, quantity
from fukara import kit, predict, record, spice

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc/copier.rst"
TOLERANCE = 0.25
FIRST_ORDER = {
    "gate capacitance of the copier node": "copier_gate_cap_ff",
    "copier Vdsat at ss": "copier_vdsat_ss_mv",
    "cascode Vdsat at ss": "cascode_vdsat_ss_mv",
    "IX stack at ss": "ix_stack_ss_mv",
}
COMPARED = {
    ("gate capacitance of the copier node", "tt"): "copier_gate_cap_ff",
    ("copier Vdsat", "ss"): "copier_vdsat_ss_mv",
    ("cascode Vdsat", "ss"): "cascode_vdsat_ss_mv",
    ("IX stack", "ss"): "ix_stack_ss_mv",
}


@pytest.fixture(scope="module")
def sized():
    return record.load(ROOT / "designs/folder4/sized.json")


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory):
    deck = (ROOT / "tests/cases/copier4_op.sp").read_text()
    files = {"copier4.spice": (ROOT / "cells/copier4.spice").read_text()}
    folder = tmp_path_factory.mktemp("copier4_op")
    return {name: spice.run(deck, folder / name, kit.CORNERS[name], files) for name in ("tt", "ss")}


@pytest.fixture(scope="module")
def per_square(tmp_path_factory):
    deck = (ROOT / "tests/cases/pmos_gm_id.sp").read_text()
    return spice.run(deck, tmp_path_factory.mktemp("pmos_gm_id"), kit.CORNERS["tt"])


@pytest.fixture(scope="module")
def cgg_per_area(tmp_path_factory):
    deck = (ROOT / "tests/cases/pmos_cgg.sp").read_text()
    return spice.run(deck, tmp_path_factory.mktemp("pmos_cgg"), kit.CORNERS["tt"])["cgg_ff_per_um2"]


@pytest.fixture(scope="module")
def simulated(operating_points):
    tt, ss = operating_points["tt"], operating_points["ss"]
    return {
        "copier_gate_cap_ff": tt["cgg_ff"],
        "copier_vdsat_ss_mv": ss["vdsat_copier_mv"],
        "cascode_vdsat_ss_mv": ss["vdsat_cascode_mv"],
        "ix_stack_ss_mv": ss["vdsat_copier_mv"] + ss["vdsat_cascode_mv"] + 1000 * predict.HEADROOM_MARGIN_V,
    }


def close(predicted, simulated):
    return abs(predicted - simulated) <= TOLERANCE * abs(simulated)


def test_record_holds_the_equations(sized):
    targets, predicted = sized.targets, sized.predicted
    assert predicted["copier_gate_cap_ff"] == pytest.approx(predict.copier_gate_cap_ff(sized), abs=0.1)
    assert predicted["copier_vdsat_ss_mv"] == pytest.approx(
        1000 * predict.vdsat_v(targets["copier_gm_id_tt"] * predict.SS_GM_ID_SHARE), abs=0.1)
    assert predicted["cascode_vdsat_ss_mv"] == pytest.approx(
        1000 * predict.vdsat_v(targets["cascode_gm_id_tt"] * predict.SS_GM_ID_SHARE), abs=0.1)
    assert predicted["ix_stack_ss_mv"] == pytest.approx(
        1000 * predict.ix_stack_ss_v(targets["copier_gm_id_tt"], targets["cascode_gm_id_tt"]), abs=0.1)


def test_bench_current_is_the_full_scale_input(sized, operating_points):
    full_scale = (sized.folds + 1) * sized.fold_current_ua + sized.keep_alive_ua
    assert sized.targets["copier_current_ua"] == full_scale
    assert operating_points["ss"]["ix_ua"] == pytest.approx(full_scale, rel=0.01)


def test_gate_capacitance_per_area_against_ngspice(cgg_per_area):
    assert predict.CGG_FF_PER_UM2 == pytest.approx(cgg_per_area, abs=0.05)


def test_gate_capacitance_against_ngspice(sized, simulated):
    assert close(sized.predicted["copier_gate_cap_ff"], simulated["copier_gate_cap_ff"])
    assert not close(2 * sized.predicted["copier_gate_cap_ff"], simulated["copier_gate_cap_ff"])
    assert not close(0.5 * sized.predicted["copier_gate_cap_ff"], simulated["copier_gate_cap_ff"])


def test_ix_stack_vdsat_at_ss_against_ngspice(sized, simulated):
    for name in ("copier_vdsat_ss_mv", "cascode_vdsat_ss_mv", "ix_stack_ss_mv"):
        assert close(sized.predicted[name], simulated[name]), name
    assert not close(2 * sized.predicted["ix_stack_ss_mv"], simulated["ix_stack_ss_mv"])
    assert simulated["ix_stack_ss_mv"] <= 460


def test_ix_stack_saturated_at_ss(operating_points):
    ss = operating_points["ss"]
    assert ss["margin_copier_mv"] > 0
    assert ss["margin_cascode_mv"] > 0


def test_squares_follow_the_gm_id_targets(sized, per_square):
    current = sized.targets["copier_current_ua"]
    for group, target in (("copier", "copier_gm_id_tt"), ("copier_cascode", "cascode_gm_id_tt")):
        devices = sized.groups[group]
        squares = devices.total_w_um / devices.l_um
        key = f"l{devices.l_um * 1000:g}n_gm_id{sized.targets[target]:g}_ua_per_square"
        assert squares == pytest.approx(current / per_square[key], rel=0.1), group


def shown(cell: str, value: float) -> bool:
    number, half_digit = quantity(cell)
    return abs(number - value) <= half_digit * 1.001


def test_doc_current_per_square_is_the_sweep(per_square):
    header, *rows = list_table(DOC, "Current per square of sg13_lv_pmos at tt, 27 C")
    assert header == ["L", "gm/ID 12", "gm/ID 15"]
    assert [row[0] for row in rows] == ["1 um", "0.5 um"]
    for row in rows:
        nanometres = round(quantity(row[0])[0] * 1000)
        for target, cell in zip((12, 15), row[1:]):
            assert shown(cell, per_square[f"l{nanometres}n_gm_id{target}_ua_per_square"]), (row[0], target)


def test_doc_first_order_table_is_the_record(sized):
    header, *rows = list_table(DOC, "First-order figures")
    assert header == ["Figure", "Equation", "Value"]
    assert [row[0] for row in rows] == list(FIRST_ORDER)
    for figure, _, value in rows:
        assert shown(value, sized.predicted[FIRST_ORDER[figure]]), figure


def test_doc_comparison_table_is_this_run(sized, simulated):
    header, *rows = list_table(DOC, "First order against the operating point of the schematic")
    assert header == ["Figure", "Corner", "First order", "ngspice", "Difference"]
    assert [(row[0], row[1]) for row in rows] == list(COMPARED)
    for figure, corner, first_order, ngspice, difference in rows:
        name = COMPARED[(figure, corner)]
        assert shown(first_order, sized.predicted[name]), figure
        assert shown(ngspice, simulated[name]), figure
        percent = 100 * (sized.predicted[name] - simulated[name]) / simulated[name]
        assert shown(difference, percent), figure


def test_quoted_figures(sized, per_square, cgg_per_area, operating_points, simulated):
    """Prints every figure of the copier's first-order sections; make first-order shows them."""
    print(f"cgg per gate area, one 25 um x 1 um device at 22 uA, tt: {cgg_per_area:.3f} fF/um2")
    for name, value in sorted(per_square.items()):
        if name.endswith("_ua_per_square"):
            print(f"{name}: {value:.3f} uA")
    for name, value in simulated.items():
        percent = 100 * (sized.predicted[name] - value) / value
        print(f"{name}: first order {sized.predicted[name]:g}, ngspice {value:.1f}, difference {percent:+.1f} %")
    for corner in ("tt", "ss"):
        for name, value in sorted(operating_points[corner].items()):
            print(f"{corner} {name}: {value:.4g}")
