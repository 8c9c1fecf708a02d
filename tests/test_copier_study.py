import cmath
import math
import subprocess
import sys
from pathlib import Path

import pytest

from fukara import kit, measure, predict, spice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import copier_study_post  # noqa: E402

MISS = 1.5
DIODE_ERROR_UA = 0.08
# the stage's share of the breakpoint sigma that the copier, scaler and comparator lines leave, sqrt(0.110^2 - 0.107^2)
DIODE_SIGMA_UA = 0.026
HOT = kit.Corner("ff_hot", "ff", 1.2, 125.0, "bcs")
# the diode stage's bias unit, sense units, gain and gm/ID targets at ss, as its netlist was sized
DIODE = ROOT / "benches/regulated/diode.spice"
DIODE_BIAS_UA = 3.0
DIODE_SENSE_UNITS = 2
DIODE_GAIN_K = 2
DIODE_GM_ID = {"sense": 10.0, "mirror_in": 11.0}


def write_loop(path, w0, pole):
    lines = []
    for k in range(241):
        f = 1e5 * 10 ** (k / 40)
        w = 2 * math.pi * f
        value = w0 / (1j * w) / (1 + 1j * w / pole)
        lines.append(f" {f:.8e} {value.real:.8e} {value.imag:.8e}\n")
    path.write_text("".join(lines))


def write_step(path, tau, gain=1.0):
    top = 20e-6
    lines = []
    for k in range(8405):
        t = k * 0.05e-9
        source = 2e-6 + (top if 20.05e-9 <= t < 220.05e-9 else 0.0)
        if t < 20.05e-9:
            ix = 2e-6
        elif t < 220.05e-9:
            ix = 2e-6 + gain * top * (1 - math.exp(-(t - 20.05e-9) / tau))
        else:
            ix = 2e-6 + gain * top * math.exp(-(t - 220.05e-9) / tau)
        lines.append(f" {t:.8e} {source:.8e} {t:.8e} {ix:.8e}\n")
    path.write_text("".join(lines))


def write_small(path, zeta, wn=2e9):
    lines = []
    root = math.sqrt(1 - zeta ** 2)
    for k in range(6001):
        t = k * 0.02e-9
        source = 20e-6 + (0.2e-6 if t >= 20.05e-9 else 0.0)
        s = t - 20.05e-9
        rise = 0.0 if s < 0 else 1 - math.exp(-zeta * wn * s) * (math.cos(wn * root * s)
                                                                  + zeta / root * math.sin(wn * root * s))
        lines.append(f" {t:.8e} {source:.8e} {t:.8e} {20e-6 + 0.2e-6 * rise:.8e}\n")
    path.write_text("".join(lines))


@pytest.fixture
def synthetic(tmp_path):
    pole = 2 * math.pi * 300e6
    for level, w0 in (("0", 2 * math.pi * 15e6), ("20u", 2 * math.pi * 45e6)):
        for cap in ("0", "0.5p"):
            write_loop(tmp_path / f"loop_{level}_{cap}.txt", w0, pole)
    for cap, tau in (("0", 2e-9), ("0.5p", 3e-9)):
        write_step(tmp_path / f"step_{cap}.txt", tau)
    write_small(tmp_path / "small.txt", 0.6)
    return tmp_path


def one_pole(w0, pole):
    crossover = math.sqrt(pole ** 2 / 2 * (math.sqrt(1 + 4 * w0 ** 2 / pole ** 2) - 1))
    return crossover / (2 * math.pi), 90 - math.degrees(math.atan(crossover / pole))


def test_post_figures_of_known_traces(synthetic):
    found = copier_study_post.figures(synthetic)
    crossover, margin = one_pole(2 * math.pi * 45e6, 2 * math.pi * 300e6)
    assert found["crossover_20u_0pf_mhz"] == pytest.approx(crossover / 1e6, rel=0.005)
    assert found["margin_20u_0pf_deg"] == pytest.approx(margin, abs=0.3)
    # an exponential reaches 0.16 uA of a 20 uA step after tau ln(125)
    assert found["settle_rise_0pf_ns"] == pytest.approx(2 * math.log(125), rel=0.01)
    assert found["settle_rise_05pf_ns"] == pytest.approx(3 * math.log(125), rel=0.01)
    assert found["settle_fall_05pf_ns"] == pytest.approx(3 * math.log(125), rel=0.01)
    # the source's edge lies between two samples, so its middle is 25 ps before ix starts to fall
    assert found["ix_fall8_0pf_ua"] == pytest.approx(20 * math.exp(-(8 - 0.025) / 2), rel=0.002)
    overshoot = math.exp(-math.pi * 0.6 / math.sqrt(1 - 0.36))
    assert found["small_overshoot_pct"] == pytest.approx(100 * overshoot, rel=0.01)
    assert found["margin_from_overshoot_deg"] == pytest.approx(59.2, abs=0.2)


def test_post_picks_the_case_of_each_file(synthetic):
    found = copier_study_post.figures(synthetic)
    assert found["crossover_0u_0pf_mhz"] < found["crossover_20u_0pf_mhz"] / 2
    assert found["settle_rise_0pf_ns"] < found["settle_rise_05pf_ns"]


@pytest.mark.parametrize("name", ["loop_20u_0.5p.txt", "step_0.txt", "small.txt"])
def test_post_missing_file_fails(synthetic, name):
    (synthetic / name).unlink()
    result = subprocess.run([sys.executable, str(ROOT / "benches/copier_study_post.py"), str(synthetic)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert name in result.stderr
    assert " = " not in result.stdout


def test_post_garbled_file_fails(synthetic):
    path = synthetic / "loop_0_0.txt"
    path.write_text(path.read_text().replace("e+05", "x+05", 1))
    with pytest.raises(measure.MeasureError, match="not a number"):
        copier_study_post.figures(synthetic)


def test_post_small_step_without_overshoot_fails(synthetic):
    write_small(synthetic / "small.txt", 1 - 1e-9)
    with pytest.raises(measure.MeasureError, match="does not overshoot"):
        copier_study_post.figures(synthetic)


def test_post_dead_mirror_fails(synthetic):
    write_step(synthetic / "step_0.txt", 2e-9, gain=0.05)
    with pytest.raises(measure.MeasureError, match="ix steps by"):
        copier_study_post.figures(synthetic)


def run_stage_loop(folder, corner):
    files = {"copier4_core.spice": (ROOT / "cells/copier4_core.spice").read_text(), "diode.spice": DIODE.read_text()}
    found = spice.run((ROOT / "tests/cases/copier4_stage_loop.sp").read_text(), folder, corner, files)
    trace = measure.read_ac(folder / "loop.txt", 1)
    crossover_hz, found["margin_deg"] = measure.loop_margin(trace.freq, trace.columns[0])
    found["crossover_mhz"] = crossover_hz / 1e6
    return found


@pytest.fixture(scope="module")
def stage_loop(tmp_path_factory):
    return run_stage_loop(tmp_path_factory.mktemp("stage_loop"), kit.CORNERS["ss"])


def estimate(committed, found):
    nodes = (
        predict.LoopNode("fast", DIODE_BIAS_UA, DIODE_GM_ID["sense"], found["fast_cap_ff"]),
        predict.LoopNode("mirror input", DIODE_BIAS_UA / DIODE_SENSE_UNITS, DIODE_GM_ID["mirror_in"],
                         found["zin_cap_ff"]),
    )
    return predict.RegulatedLoop(committed.targets["copier_current_ua"], committed.predicted["copier_gm_id_ss"],
                                 committed.predicted["copier_gate_cap_ss_ff"], DIODE_GAIN_K, nodes)


def test_loop_estimate_against_the_bench(committed, stage_loop):
    loop = estimate(committed, stage_loop)
    assert 1 / MISS <= loop.crossover_mhz() / stage_loop["crossover_mhz"] <= MISS
    assert 1 / MISS <= loop.phase_margin_deg() / stage_loop["margin_deg"] <= MISS


def test_loop_estimate_catches_a_factor_of_two(committed, stage_loop):
    loop = estimate(committed, stage_loop)
    halved = predict.RegulatedLoop(loop.current_ua, loop.gm_id, 2 * loop.gate_cap_ff, loop.gain_k, loop.nodes)
    assert halved.crossover_mhz() / stage_loop["crossover_mhz"] < 1 / MISS
    # a margin that adds the fast poles' phase instead of taking it away
    wrong = 90 + (90 - loop.phase_margin_deg())
    assert wrong / stage_loop["margin_deg"] > MISS


def test_sizes_run_at_their_gm_id(stage_loop):
    assert stage_loop["sense_gm_id"] == pytest.approx(DIODE_GM_ID["sense"], rel=0.1)
    assert stage_loop["mirror_gm_id"] == pytest.approx(DIODE_GM_ID["mirror_in"], rel=0.1)


def test_stage_balances_the_input(stage_loop):
    assert abs(stage_loop["ix_err_ua"]) <= DIODE_ERROR_UA


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: at ff, 1.2 V and 125 C the fast node sits so high that the "
                          "input cascode leaves saturation, and IX errs by about 0.25 uA")
def test_stage_balances_the_input_hot(tmp_path):
    assert abs(run_stage_loop(tmp_path, HOT)["ix_err_ua"]) <= DIODE_ERROR_UA


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: the stage's minimum-size mirror sets its balance, and its "
                          "own error has a sigma near 0.67 uA over 40 samples")
def test_stage_spread_fits_the_breakpoint_budget(tmp_path):
    sys.path.insert(0, str(ROOT / "studies"))
    import copier_study

    files = {"copier4_core.spice": (ROOT / "cells/copier4_core.spice").read_text(),
             "regulated_stage.spice": copier_study.stage_file("diode")}
    found = spice.run((ROOT / "benches/copier_study_match.sp").read_text(), tmp_path, kit.CORNERS["tt"], files,
                      vdd=kit.CORNERS["ss"].vdd, mismatch=True)
    assert found["stage_err_sigma_ua"] <= DIODE_SIGMA_UA


def test_loop_gain_is_read_in_its_sense(tmp_path):
    # the bench writes -i(vreturn), so a loop of the wrong sign must not pass as a margin near 180
    write_loop(tmp_path / "loop.txt", 2 * math.pi * 45e6, 2 * math.pi * 300e6)
    trace = measure.read_ac(tmp_path / "loop.txt", 1)
    _, margin = measure.loop_margin(trace.freq, trace.columns[0])
    flipped = [-value for value in trace.columns[0]]
    _, flipped_margin = measure.loop_margin(trace.freq, flipped)
    assert abs(cmath.phase(trace.columns[0][0])) == pytest.approx(math.pi / 2, abs=0.01)
    assert abs(flipped_margin - margin) == pytest.approx(180, abs=0.5)
