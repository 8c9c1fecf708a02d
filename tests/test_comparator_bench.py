import math
import shutil
import sys
from pathlib import Path

import pytest

from fukara import measure

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import comparator_post  # noqa: E402

VDD = 1.2
SAMPLES = 4
# net current in uA at which bk passes vdd / 2, and the first inverter's Zt in kOhm
THRESHOLDS = {1: -0.0835, 2: 0.0415, 3: 0.1275}
ZT = {1: 120.0, 2: 200.0, 3: 150.0}
MATCH_THRESHOLDS = (0.10, 0.20, 0.30, 0.60)


def line(x, corners):
    """Piecewise straight line through the corners, flat beyond the first and the last."""
    if x <= corners[0][0]:
        return corners[0][1]
    for (x0, y0), (x1, y1) in zip(corners, corners[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return corners[-1][1]


def write_wrdata(path, scale, vectors):
    rows = (" ".join(f"{x:.10e} {vector[i]:.10e}" for vector in vectors) for i, x in enumerate(scale))
    path.write_text("".join(f" {row}\n" for row in rows))
    return path


def sweep(start_ua, end_ua, step_ua):
    count = round((end_ua - start_ua) / step_ua)
    return [start_ua + (end_ua - start_ua) * i / count for i in range(count + 1)]


def write_window(path, lowest=1, highest=3, end_ua=20.0):
    x = sweep(0.0, end_ua, 0.1)
    nodes = {k: [line(u, [(0, 0.55), (20, 0.65)]) for u in x] for k in (1, 2, 3)}
    nodes[lowest] = [line(u, [(0, 0.50), (6, 0.31), (20, 0.45)]) for u in x]
    nodes[highest] = [line(u, [(0, 0.70), (14, 0.88), (20, 0.80)]) for u in x]
    copies = [[line(u, [(0, a), (20, b)]) for u in x] for a, b in ((0.30, 0.12), (0.25, 0.20), (0.28, 0.05))]
    units = [[line(u, [(0, a), (20, b)]) for u in x] for a, b in ((0.20, 0.10), (0.22, 0.12), (0.30, 0.30))]
    cascodes = [[line(u, [(0, a), (20, b)]) for u in x] for a, b in ((0.18, 0.30), (0.25, 0.09), (0.30, 0.30))]
    supplies = [[1e-6 * line(u, corners) for u in x]
                for corners in ([(0, 4), (20, 6)], [(0, 4), (20, 6)], [(0, 5), (10, 9), (20, 3)])]
    vectors = [nodes[1], nodes[2], nodes[3], *copies, *units, *cascodes, *supplies]
    return write_wrdata(path, [1e-6 * u for u in x], vectors)


def write_threshold(path, at_ua, zt_kohm, start_ua=-2.0, end_ua=2.0, step_ua=0.001, switches=True):
    x = sweep(start_ua, end_ua, step_ua)
    net = [1e-6 * u for u in x]
    out1 = [line(u, [(at_ua - 1, VDD / 2 + zt_kohm / 1000), (at_ua + 1, VDD / 2 - zt_kohm / 1000)]) for u in x]
    b = [line(u, [(at_ua - 0.03, 0.0), (at_ua + 0.03, VDD)]) if switches else 0.0 for u in x]
    supply = [1e-6 * (5 + 0.5 * u) for u in x]
    return write_wrdata(path, net, [net, out1, b, supply])


def write_step(path, decide3=2.53, b3_falls=False):
    """Edge at 20.05 ns; net k crosses 0 at 0.1 + 0.2 k ns after it and bk passes vdd / 2 at 1 + 0.5 k ns
    after it, unless `decide3` moves b3."""
    edge = 20.05
    time = [0.02 * i for i in range(6001)]
    source = [-1e-6 * line(t, [(20.0, 2), (20.1, 22)]) for t in time]
    nets, nodes, outputs, copies = [], [], [], []
    for k in (1, 2, 3):
        cross = edge + 0.1 + 0.2 * k
        nets.append([1e-6 * line(t, [(edge, -2), (2 * cross - edge, 2)]) for t in time])
        # a spike before the edge that the peak must leave out
        nodes.append([line(t, [(4.9, 0.5), (5.0, 0.95), (5.1, 0.5), (edge, 0.5), (21.0, 0.6 + 0.06 * k),
                               (24.0, 0.55 + 0.05 * k)]) for t in time])
        decide = edge + (decide3 if k == 3 else 1 + 0.5 * k)
        sense = (VDD, 0.0) if k == 3 and b3_falls else (0.0, VDD)
        outputs.append([line(t, [(decide - 0.1, sense[0]), (decide + 0.1, sense[1])]) for t in time])
        dip = -0.05 * k
        copies.append([line(t, [(21.0, 0.2), (21.5, dip), (23.0, dip), (23.5, 0.2)]) for t in time])
    return write_wrdata(path, [1e-9 * t for t in time], [source, *nets, *nodes, *outputs, *copies])


def write_match(folder, thresholds=MATCH_THRESHOLDS):
    x = sweep(0.0, 20.0, 0.25)
    for seed, at in enumerate(thresholds, 1):
        net = sweep(-2.0, 2.0, 0.005)
        b = [line(u, [(at - 0.05, 0.0), (at + 0.05, VDD)]) for u in net]
        out1 = [VDD - value for value in b]
        write_wrdata(folder / f"match_threshold_{seed}.txt", [1e-6 * u for u in net],
                     [[1e-6 * u for u in net], out1, b])
        nodes = [[0.40 - 0.01 * seed] * len(x), [0.6] * len(x), [0.80 + 0.01 * seed] * len(x)]
        write_wrdata(folder / f"match_window_{seed}.txt", [1e-6 * u for u in x], nodes)


@pytest.fixture(scope="module")
def template(tmp_path_factory):
    folder = tmp_path_factory.mktemp("comparator_run")
    write_window(folder / "window.txt")
    for k in (1, 2, 3):
        write_threshold(folder / f"threshold{k}.txt", THRESHOLDS[k], ZT[k])
    write_step(folder / "step.txt")
    write_match(folder)
    return folder


@pytest.fixture
def run(template, tmp_path):
    return Path(shutil.copytree(template, tmp_path / "run"))


# threshold

def test_threshold_between_two_points():
    assert measure.threshold([0, 1, 2, 3], [0, 0.2, 1.0, 1.2], 0.5) == pytest.approx(1.375)


def test_threshold_of_a_falling_output_fails():
    with pytest.raises(measure.MeasureError, match="falls through 0.5"):
        measure.threshold([0, 1, 2, 3], [1.2, 1.0, 0.2, 0], 0.5)


def test_threshold_just_outside_the_sweep_fails():
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        measure.threshold([0, 1, 2, 3], [0, 0.2, 0.4, 0.599], 0.6)


def test_threshold_of_a_chattering_output_fails():
    with pytest.raises(measure.MeasureError, match="3 times"):
        measure.threshold([0, 1, 2, 3], [0, 1, 0, 1], 0.5)


@pytest.mark.parametrize("net", [[0, 1, 1, 2], [0, 2, 1, 3], [3, 2, 1, 0]])
def test_threshold_of_a_net_that_does_not_rise_fails(net):
    with pytest.raises(measure.MeasureError, match="does not rise"):
        measure.threshold(net, [0, 0.2, 1.0, 1.2], 0.5)


@pytest.mark.parametrize("net, output, message", [
    ([0, 1, 2], [0, 1], "3 inputs for 2 outputs"),
    ([0], [1], "fewer than two"),
    ([0, 1, 2], [0, math.nan, 1], "not finite"),
    ([0, math.inf, 2], [0, 0.5, 1], "not finite"),
])
def test_threshold_of_bad_traces_fails(net, output, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.threshold(net, output, 0.4)


# falling slope

def bent(slope):
    x = [0.01 * i for i in range(-10, 11)]
    return x, [line(u, [(-0.07, 0.0), (0.07, 0.14 * slope)]) for u in x]


def test_falling_slope_of_a_falling_line():
    assert measure.falling_slope(*bent(-0.15), 0.0, 0.05) == pytest.approx(0.15)


def test_falling_slope_keeps_its_sign():
    assert measure.falling_slope(*bent(0.15), 0.0, 0.05) == pytest.approx(-0.15)


@pytest.mark.parametrize("at, span, message", [
    (0.005, 0.006, "2 points"),
    (0.0, 0.0, "must be positive"),
    (0.0, -0.05, "must be positive"),
])
def test_falling_slope_without_enough_span_fails(at, span, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.falling_slope(*bent(-0.15), at, span)


# extremes

def test_extremes_name_their_traces():
    low, high = measure.extremes({"n1": [0.5, 0.3, 0.6], "n2": [0.4, 0.9, 0.5]})
    assert low == ("n1", 0.3) and high == ("n2", 0.9)

    low, high = measure.extremes({"n1": [0.5, 0.9, 0.6], "n2": [0.4, 0.3, 0.5]})
    assert low == ("n2", 0.3) and high == ("n1", 0.9)


@pytest.mark.parametrize("traces, message", [
    ({}, "no traces"),
    ({"n1": [0.1], "n2": []}, "n2: no values"),
    ({"n1": [0.1, math.nan]}, "n1: a value is not finite"),
    ({"n1": [0.1], "n2": [-math.inf]}, "n2: a value is not finite"),
])
def test_extremes_of_bad_traces_fail(traces, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.extremes(traces)


# time below

def test_time_below_interpolates_its_crossings():
    time, values = [0, 1, 2, 3, 4], [1, -3, -1, 1, 1]
    assert measure.time_below(time, values, 0.0, 0, 4) == pytest.approx(2.25)
    assert measure.time_below(time, values, 0.0, 0.5, 3) == pytest.approx(2.0)
    assert measure.time_below(time, values, -2.0, 0, 4) == pytest.approx(0.75)


def test_time_below_of_a_trace_on_one_side():
    time = [0, 1, 2, 3]
    assert measure.time_below(time, [-1, -2, -1, -3], 0.0, 0.5, 2.5) == pytest.approx(2.0)
    assert measure.time_below(time, [1, 2, 1, 3], 0.0, 0.5, 2.5) == 0.0


@pytest.mark.parametrize("values, below", [
    ([1, 0, 0, 1], 0.0),
    ([-1, 0, 0, -1], 2.0),
    ([0, 0, 0, 0], 0.0),
    ([1, 0, -1, -1], 2.0),
    ([-1, 0, 1, 1], 1.0),
])
def test_time_below_leaves_out_samples_on_the_level(values, below):
    assert measure.time_below([0, 1, 2, 3], values, 0.0, 0, 3) == pytest.approx(below)


@pytest.mark.parametrize("start, end", [(-1, 2), (1, 4), (2, 2), (2, 1)])
def test_time_below_outside_the_trace_fails(start, end):
    with pytest.raises(measure.MeasureError, match="does not lie inside"):
        measure.time_below([0, 1, 2, 3], [1, -1, 1, -1], 0.0, start, end)


# threshold figures

@pytest.mark.parametrize("zt", [75.0, 150.0, 300.0])
def test_threshold_figures_of_a_known_file(tmp_path, zt):
    path = write_threshold(tmp_path / "threshold3.txt", 0.1275, zt)
    found = comparator_post.threshold_figures(path, 3, VDD)
    assert found["threshold3_ua"] == pytest.approx(0.1275, abs=1e-6)
    assert found["cmp3_idd_threshold_ua"] == pytest.approx(5 + 0.5 * 0.1275, abs=1e-6)
    assert found["zt3_kohm"] == pytest.approx(zt, rel=1e-4)


@pytest.mark.parametrize("zt", [75.0, 300.0])
def test_zt_off_by_a_factor_of_two_is_caught(tmp_path, zt):
    found = comparator_post.threshold_figures(write_threshold(tmp_path / "threshold3.txt", 0.1275, zt), 3, VDD)
    assert found["zt3_kohm"] != pytest.approx(150, rel=0.1)


@pytest.mark.parametrize("change", [{"switches": False}, {"at_ua": 2.01}])
def test_threshold_figures_without_a_switch_fail(tmp_path, change):
    path = write_threshold(tmp_path / "threshold1.txt", **{"at_ua": 0.1, "zt_kohm": 150.0, **change})
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        comparator_post.threshold_figures(path, 1, VDD)


# step figures

def test_step_figures_of_a_known_file(tmp_path):
    found = comparator_post.step_figures(write_step(tmp_path / "step.txt"), VDD)
    assert found["cmp3_cross_ns"] == pytest.approx(0.7, abs=1e-6)
    assert found["cmp3_decide_ns"] == pytest.approx(2.53, abs=1e-6)
    assert found["cmp3_delay_ns"] == pytest.approx(1.83, abs=1e-6)
    assert found["node3_peak_mv"] == pytest.approx(780, abs=1e-3)
    # copy 3 stays at -150 mV for 1.5 ns between ramps of 0.5 ns from and back to 200 mV
    assert found["node3_above_ns"] == pytest.approx(1.5 + 2 * 0.5 * 0.15 / 0.35, abs=1e-6)
    assert found["copy3_least_margin_mv"] == pytest.approx(-150, abs=1e-6)
    assert found["cmp1_delay_ns"] == pytest.approx(1.5 - 0.3, abs=1e-6)


def test_step_with_a_falling_output_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no rising crossing"):
        comparator_post.step_figures(write_step(tmp_path / "step.txt", b3_falls=True), VDD)


def test_step_with_a_decision_before_the_crossing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        comparator_post.step_figures(write_step(tmp_path / "step.txt", decide3=0.3), VDD)


# window figures

@pytest.mark.parametrize("lowest, highest", [(1, 3), (3, 1), (2, 1)])
def test_window_figures_of_a_known_file(tmp_path, lowest, highest):
    found = comparator_post.window_figures(write_window(tmp_path / "window.txt", lowest, highest))
    assert found["node_low_mv"] == pytest.approx(310)
    assert found["node_low_comparator"] == lowest
    assert found["node_high_mv"] == pytest.approx(880)
    assert found["node_high_comparator"] == highest
    assert found["copy_margin_0u_mv"] == pytest.approx(250)
    assert found["copy_margin_20u_mv"] == pytest.approx(50)
    assert found["tap_margin_0u_mv"] == pytest.approx(180)
    assert found["tap_margin_20u_mv"] == pytest.approx(90)
    assert found["cmp3_idd_0u_ua"] == pytest.approx(5)
    assert found["cmp3_idd_20u_ua"] == pytest.approx(3)
    assert found["cmps_idd_20u_ua"] == pytest.approx(15)
    assert found["cmps_idd_max_ua"] == pytest.approx(19)


@pytest.mark.parametrize("end_ua", [19.9, 20.1])
def test_window_of_a_short_or_long_sweep_fails(tmp_path, end_ua):
    with pytest.raises(measure.MeasureError, match="not from 0 to 20 uA"):
        comparator_post.window_figures(write_window(tmp_path / "window.txt", end_ua=end_ua))


def test_window_that_does_not_start_at_zero_fails(tmp_path):
    path = write_window(tmp_path / "window.txt")
    path.write_text("".join(path.read_text().splitlines(keepends=True)[1:]))
    with pytest.raises(measure.MeasureError, match="not from 0 to 20 uA"):
        comparator_post.window_figures(path)


# match figures

def test_match_figures_of_known_samples(run):
    found = comparator_post.match_figures(run, VDD, SAMPLES)
    assert found["threshold3_mean_ua"] == pytest.approx(0.3, abs=1e-6)
    # deviations -0.2, -0.1, 0 and 0.3 uA over n - 1 = 3
    assert found["threshold3_sigma_ua"] == pytest.approx(math.sqrt(0.14 / 3), abs=1e-6)
    assert found["match_node_low_mv"] == pytest.approx(360)
    assert found["match_node_high_mv"] == pytest.approx(840)


@pytest.mark.parametrize("name", ["match_threshold_3.txt", "match_window_4.txt"])
def test_match_with_a_missing_sample_fails(run, name):
    (run / name).unlink()
    with pytest.raises(measure.MeasureError, match=f"{name}: no such file"):
        comparator_post.match_figures(run, VDD, SAMPLES)


# readers

READERS = {
    "window.txt": lambda folder: comparator_post.window_figures(folder / "window.txt"),
    "threshold2.txt": lambda folder: comparator_post.threshold_figures(folder / "threshold2.txt", 2, VDD),
    "step.txt": lambda folder: comparator_post.step_figures(folder / "step.txt", VDD),
    "match_threshold_2.txt": lambda folder: comparator_post.match_figures(folder, VDD, SAMPLES),
    "match_window_2.txt": lambda folder: comparator_post.match_figures(folder, VDD, SAMPLES),
}


def not_a_number(fields):
    fields[3] = "x" + fields[3]
    return fields


def one_field_short(fields):
    return fields[:-1]


@pytest.mark.parametrize("name", READERS)
def test_reader_of_a_missing_file_fails(run, name):
    (run / name).unlink()
    with pytest.raises(measure.MeasureError, match=f"{name}: no such file"):
        READERS[name](run)


@pytest.mark.parametrize("change, message", [(not_a_number, "not a number"), (one_field_short, "fields where")])
@pytest.mark.parametrize("name", READERS)
def test_reader_of_a_garbled_file_fails(run, name, change, message):
    path = run / name
    lines = path.read_text().splitlines()
    lines[4] = " ".join(change(lines[4].split()))
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match=f"{name}:5: .*{message}"):
        READERS[name](run)


# main

def test_main_prints_the_figures_of_a_run(run, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["comparator_post.py", str(run), str(VDD)])
    assert comparator_post.main() == 0
    printed = capsys.readouterr().out.splitlines()
    assert "threshold3_ua = 0.1275" in printed
    assert "zt2_kohm = 200" in printed
    assert "cmp2_delay_ns = 1.5" in printed
    assert "node_low_comparator = 1" in printed


def test_main_without_its_folder_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["comparator_post.py", str(tmp_path / "missing"), str(VDD)])
    assert comparator_post.main() == 1
    captured = capsys.readouterr()
    assert "window.txt: no such file" in captured.err
    assert " = " not in captured.out


@pytest.mark.parametrize("arguments", [[], ["build"], ["build", "1.2", "extra"]])
def test_main_with_wrong_arguments_is_refused(monkeypatch, capsys, arguments):
    monkeypatch.setattr(sys, "argv", ["comparator_post.py", *arguments])
    assert comparator_post.main() == 2
    assert "usage" in capsys.readouterr().err


def test_main_prints_the_other_figures_when_one_part_fails(run, tmp_path, monkeypatch, capsys):
    folder = tmp_path / "one_part_fails"
    shutil.copytree(run, folder)
    (folder / "threshold2.txt").write_text("")
    monkeypatch.setattr(sys, "argv", ["comparator_post.py", str(folder), str(VDD)])
    assert comparator_post.main() == 1
    captured = capsys.readouterr()
    assert "threshold3_ua = 0.1275" in captured.out.splitlines()
    assert not any(line.startswith("threshold2_ua") for line in captured.out.splitlines())
    assert "threshold2:" in captured.err
