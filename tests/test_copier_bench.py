import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from doctables import list_table, quantity
from fukara import kit, measure, predict, spice
from fukara.record import unit_of

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches/copier_post.py"
MISS = 1.5


def with_cell(deck: str) -> str:
    title, _, body = deck.partition("\n")
    return f"{title}\n.include copier4.spice\n{body}"


def post(folder: Path, netlist: Path, **environment) -> subprocess.CompletedProcess:
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_NETLIST=str(netlist), **environment)
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True, text=True)


def figures(output: str) -> dict[str, float]:
    parsed = {}
    for line in output.splitlines():
        match = spice.FIGURE.match(line)
        assert match, line
        parsed[match.group(1)] = float(match.group(2))
    return parsed


@pytest.fixture(scope="module")
def cell():
    return {"copier4.spice": (ROOT / "cells/copier4.spice").read_text()}


@pytest.fixture(scope="module")
def bench(tmp_path_factory, cell):
    folder = tmp_path_factory.mktemp("copier_ss")
    printed = spice.run(with_cell((ROOT / "benches/copier.sp").read_text()), folder, kit.CORNERS["ss"], cell)
    shutil.copy(folder / "deck.out", folder / "run.log")
    result = post(folder, folder / "copier4.spice")
    assert result.returncode == 0, result.stderr
    return folder, {**printed, **figures(result.stdout)}


@pytest.fixture(scope="module")
def second(tmp_path_factory, cell):
    folder = tmp_path_factory.mktemp("copier_meas")
    return spice.run((ROOT / "tests/cases/copier4_step_meas.sp").read_text(), folder, kit.CORNERS["ss"], cell)


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory, cell):
    folder = tmp_path_factory.mktemp("copier_op")
    return spice.run((ROOT / "tests/cases/copier4_op.sp").read_text(), folder, kit.CORNERS["ss"], cell)


@pytest.fixture(scope="module")
def line(committed):
    predicted = committed.predicted
    return predict.GateLine(predicted["copier_gate_cap_ss_ff"], predicted["copier_gm_id_ss"],
                            committed.targets["copier_current_ua"], predict.PMOS_SLOPE_FACTOR,
                            kit.CORNERS["ss"].temp)


def test_every_figure_is_printed(bench):
    _, printed = bench
    names = [f"{device}_err_{current}u_ua"
             for device in ("ix", "cp1", "cp2", "cp3") for current in (4, 8, 12, 20)]
    for out in (540, 580, 620, 660):
        names += [f"ix_err_out{out}_ua", f"cas_margin_out{out}_mv", f"cop_margin_out{out}_mv"]
    for tag in ("ka0", "ka2", "ka4"):
        names += [f"settle_rise_{tag}_ns", f"settle_fall_{tag}_ns", f"ix_fall8_{tag}_ua"]
    assert sorted(printed) == sorted(names)


def test_settling_against_ngspice_meas(bench, second):
    _, printed = bench
    assert printed["settle_rise_ka2_ns"] == pytest.approx(second["meas_rise_ns"], abs=0.05)
    assert printed["settle_fall_ka2_ns"] == pytest.approx(second["meas_fall_ns"], abs=0.05)
    assert printed["ix_fall8_ka2_ua"] == pytest.approx(second["meas_fall8_ua"], abs=0.005)


def test_margins_against_device_probes(bench, operating_point):
    _, printed = bench
    assert printed["cas_margin_out620_mv"] == pytest.approx(operating_point["margin_cascode_mv"], abs=1.0)
    assert printed["cop_margin_out620_mv"] == pytest.approx(operating_point["margin_copier_mv"], abs=1.0)


def test_headroom_sense(bench):
    _, printed = bench
    margins = [printed[f"cas_margin_out{out}_mv"] for out in (540, 580, 620, 660)]
    assert margins == sorted(margins, reverse=True)
    assert margins[0] - margins[-1] == pytest.approx(120, abs=5)


def test_slope_factor_against_ngspice(tmp_path):
    deck = (ROOT / "tests/cases/pmos_slope.sp").read_text()
    for name in ("tt", "ss"):
        corner = kit.CORNERS[name]
        weak = spice.run(deck, tmp_path / name, corner)["gm_id_weak"]
        slope = 1 / (weak * predict.thermal_voltage_v(corner.temp))
        assert slope == pytest.approx(predict.PMOS_SLOPE_FACTOR, rel=0.05), name


def within_miss(predicted: float, simulated: float) -> bool:
    return 1 / MISS <= predicted / simulated <= MISS


@pytest.mark.parametrize("keep_alive", [2.0, 4.0])
def test_rise_estimate_against_the_bench(bench, line, keep_alive):
    _, printed = bench
    predicted = predict.rise_settling_ns(line, keep_alive, 20.0 + keep_alive, 0.16)
    assert within_miss(predicted, printed[f"settle_rise_ka{keep_alive:g}_ns"])


def test_rise_from_cut_off_against_the_bench(bench, line):
    folder, printed = bench
    off_ua = 1e6 * measure.read_wrdata(folder / "step_ka0.txt", 2).columns[1][0]
    assert 0 < off_ua < 0.1
    predicted = predict.rise_settling_ns(line, off_ua, 20.0, 0.16)
    assert within_miss(predicted, printed["settle_rise_ka0_ns"])


@pytest.mark.parametrize("keep_alive", [2.0, 4.0])
def test_fall_estimate_against_the_bench(bench, line, keep_alive):
    _, printed = bench
    predicted = predict.fall_settling_ns(line, 20.0 + keep_alive, keep_alive, 0.16)
    assert within_miss(predicted, printed[f"settle_fall_ka{keep_alive:g}_ns"])


def test_tail_estimate_against_the_bench(bench, line):
    _, printed = bench
    assert within_miss(predict.falling_tail_ua(line, 8.0), printed["ix_fall8_ka0_ua"])


FALL_TO_CUT_OFF = ("listed miss: with no keep-alive IX is still falling at the end of the 200 ns level, "
                   "so the bench settles against a final value near 0.2 uA while the estimate settles "
                   "against zero")


@pytest.mark.xfail(strict=True, reason=FALL_TO_CUT_OFF)
def test_fall_from_full_scale_to_cut_off_against_the_bench(bench, line):
    _, printed = bench
    assert within_miss(predict.fall_settling_ns(line, 20.0, 0.0, 0.16), printed["settle_fall_ka0_ns"])


def damaged(bench, folder: Path, name: str, change) -> subprocess.CompletedProcess:
    """Runs the post script on a copy of the bench's run with file `name` changed, or left out for None."""
    for item in bench[0].iterdir():
        shutil.copy(item, folder / item.name)
    target = folder / name
    if change is None:
        target.unlink()
    else:
        target.write_text(change(target.read_text()))
    return post(folder, folder / "copier4.spice")


def garble_line_11(text: str) -> str:
    lines = text.splitlines()
    lines[10] = lines[10].replace("e-", "x-", 1)
    return "\n".join(lines) + "\n"


def hold_ix(text: str) -> str:
    rows = (line.split() for line in text.splitlines())
    return "".join(f"{row[0]} {row[1]} {row[2]} 2e-06\n" for row in rows)


@pytest.mark.parametrize("name, change, message", [
    ("step_ka4u.txt", None, "step_ka4u.txt: no such file"),
    ("step_ka2u.txt", garble_line_11, "step_ka2u.txt:11"),
    ("step_ka2u.txt", hold_ix, "ix steps by"),
    ("run.log", lambda text: text.replace("headroom 0.66", "headroom skipped"), "out at 0.66 V"),
    ("copier4.spice", lambda text: text.replace("vcp", "vbias"), "no device with gate vcp"),
])
def test_post_fails_on_a_damaged_run(bench, tmp_path, name, change, message):
    result = damaged(bench, tmp_path, name, change)
    assert result.returncode != 0
    assert message in result.stderr
    assert "=" not in result.stdout


def test_post_fails_without_its_environment(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


@pytest.fixture(scope="module")
def samples(tmp_path_factory, cell):
    deck = (ROOT / "tests/cases/copier4_mismatch.sp").read_text()
    return spice.run(deck, tmp_path_factory.mktemp("copier_mismatch"), kit.CORNERS["tt"], cell, vdd=1.08,
                     mismatch=True)


def test_pair_sigma_against_mismatch_samples(committed, samples):
    predicted = committed.predicted["copy3_sigma_pct"]
    assert within_miss(predicted, samples["copy3_sigma_pct"])
    assert not within_miss(2 * predicted, samples["copy3_sigma_pct"])


def test_gm_id_at_the_breakpoint_against_mismatch_samples(committed, samples):
    assert committed.predicted["copier_gm_id_breakpoint_tt"] == pytest.approx(samples["gm_id_input"], rel=0.02)


@pytest.fixture(scope="module")
def estimates(bench, line, committed):
    folder, _ = bench
    off_ua = 1e6 * measure.read_wrdata(folder / "step_ka0.txt", 2).columns[1][0]
    return {
        "rise settling, Ika 2 uA": predict.rise_settling_ns(line, 2.0, 22.0, 0.16),
        "rise settling, Ika 4 uA": predict.rise_settling_ns(line, 4.0, 24.0, 0.16),
        "rise settling from cut-off, no Ika": predict.rise_settling_ns(line, off_ua, 20.0, 0.16),
        "fall settling, Ika 2 uA": predict.fall_settling_ns(line, 22.0, 2.0, 0.16),
        "fall settling, Ika 4 uA": predict.fall_settling_ns(line, 24.0, 4.0, 0.16),
        "IX 8 ns after the falling edge, no Ika, n UT C / t": predict.falling_tail_ua(line, 8.0),
        "fall settling, no Ika": predict.fall_settling_ns(line, 20.0, 0.0, 0.16),
        "sigma of copy 3 at 14 uA, tt and 1.08 V, 40 samples": committed.predicted["copy3_sigma_pct"],
    }


def test_doc_estimates_are_this_run(estimates):
    title = "Estimates against the bench at ss"
    header, *rows = list_table(ROOT / "doc/copier.rst", title)
    assert header == ["Figure", "Estimate", "Bench", "Ratio", "State"]
    assert [row[0] for row in rows] == list(estimates)
    for figure, estimate, bench_cell, ratio, state in rows:
        number, half_digit = quantity(estimate)
        assert abs(number - estimates[figure]) <= half_digit * 1.001, figure
        shown_ratio, half_ratio = quantity(ratio)
        assert abs(shown_ratio - estimates[figure] / quantity(bench_cell)[0]) <= half_ratio * 1.001 + 0.002, figure
        assert state == ("within 1.5" if 1 / MISS <= shown_ratio <= MISS else "listed miss"), figure


def test_quoted_estimates(bench, line, estimates, operating_point, samples):
    """Prints the estimates and their inputs; make predictions shows them."""
    _, printed = bench
    print(f"gate line {line.cap_ff:g} fF and gm/ID {line.gm_id:g} 1/V at {line.at_ua:g} uA, ss, from the record; "
          f"schematic gm/ID of the input at 22 uA, ss: {operating_point['gm_id_input']:.3f} 1/V, "
          f"at 14 uA, tt, 1.08 V: {samples['gm_id_input']:.3f} 1/V")
    for figure, value in estimates.items():
        unit = "ns" if "settling" in figure else ("uA" if figure.startswith("IX") else "%")
        print(f"{figure}: {value:.4g} {unit}")
    for name in sorted(printed):
        print(f"schematic bench at ss, {name}: {printed[name]:.4g} {unit_of(name)}")
    print(f"schematic copy 3 over 40 samples: sigma {samples['copy3_sigma_pct']:.4g} %, "
          f"mean {samples['copy3_mean_pct']:.4g} %")
