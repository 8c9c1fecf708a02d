from pathlib import Path

import pytest

from fukara import kit, predict, record, spice

ROOT = Path(__file__).resolve().parents[1]
TOLERANCE = 0.25


@pytest.fixture(scope="module")
def sized():
    return record.load(ROOT / "designs/folder4/sized.json")


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory):
    deck = (ROOT / "tests/cases/copier4_op.sp").read_text()
    files = {"copier4.spice": (ROOT / "cells/copier4.spice").read_text()}
    folder = tmp_path_factory.mktemp("copier4_op")
    return {name: spice.run(deck, folder / name, kit.CORNERS[name], files) for name in ("tt", "ss")}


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


def test_gate_capacitance_against_ngspice(sized, operating_points):
    simulated = operating_points["tt"]["cgg_ff"]
    assert close(sized.predicted["copier_gate_cap_ff"], simulated)
    assert not close(2 * sized.predicted["copier_gate_cap_ff"], simulated)
    assert not close(0.5 * sized.predicted["copier_gate_cap_ff"], simulated)


def test_ix_stack_vdsat_at_ss_against_ngspice(sized, operating_points):
    ss = operating_points["ss"]
    assert close(sized.predicted["copier_vdsat_ss_mv"], ss["vdsat_copier_mv"])
    assert close(sized.predicted["cascode_vdsat_ss_mv"], ss["vdsat_cascode_mv"])
    stack = ss["vdsat_copier_mv"] + ss["vdsat_cascode_mv"] + 1000 * predict.HEADROOM_MARGIN_V
    assert close(sized.predicted["ix_stack_ss_mv"], stack)
    assert not close(2 * sized.predicted["ix_stack_ss_mv"], stack)
    assert stack <= 460


def test_ix_stack_saturated_at_ss(operating_points):
    ss = operating_points["ss"]
    assert ss["margin_copier_mv"] > 0
    assert ss["margin_cascode_mv"] > 0


def test_doc_quotes_the_record(sized):
    text = (ROOT / "doc/copier.rst").read_text()
    for name in ("copier_gate_cap_ff", "copier_vdsat_ss_mv", "cascode_vdsat_ss_mv", "ix_stack_ss_mv"):
        assert f"{sized.predicted[name]:g}" in text, name


def test_squares_follow_the_gm_id_targets(sized, tmp_path):
    deck = (ROOT / "tests/cases/pmos_gm_id.sp").read_text()
    per_square = spice.run(deck, tmp_path, kit.CORNERS["tt"])
    current = sized.targets["copier_current_ua"]
    for group, target in (("copier", "copier_gm_id_tt"), ("copier_cascode", "cascode_gm_id_tt")):
        devices = sized.groups[group]
        squares = devices.total_w_um / devices.l_um
        key = f"l{devices.l_um * 1000:g}n_gm_id{sized.targets[target]:g}_ua_per_square"
        assert squares == pytest.approx(current / per_square[key], rel=0.1), group
