import math
import sys
from pathlib import Path

import pytest

from fukara import kit, measure, record, spice

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "studies")]

import booster_post  # noqa: E402
import booster_study  # noqa: E402

# an estimate further than this from the bench is a listed miss
MISS = 1.5


def offset(data):
    return data["boosters"]["offset"]


def ratio(data):
    return data["boosters"]["ratio"]


@pytest.mark.parametrize("change, field", [
    (lambda data: offset(data)["groups"].pop("limit"), "boosters.offset.groups.limit"),
    (lambda data: ratio(data)["groups"].pop("switch_up"), "boosters.ratio.groups.switch_up"),
    (lambda data: offset(data)["groups"]["switch"].update(model="sg13_lv_nmos"), "boosters.offset.groups.switch.model"),
    (lambda data: offset(data)["groups"].update(turn=dict(offset(data)["groups"]["excess"])),
     "boosters.offset.groups.turn"),
    (lambda data: ratio(data)["groups"]["compare"].update(units=ratio(data)["groups"]["mirror"]["units"]),
     "boosters.ratio.groups.compare.units"),
    (lambda data: offset(data)["groups"]["compare"].update(units=5), "boosters.offset.groups.compare.units"),
    (lambda data: offset(data)["groups"]["compare"].update(l_um=1.0), "boosters.offset.groups.compare"),
    (lambda data: offset(data)["groups"]["mirror"].update(units=3), "boosters.offset.groups.mirror.units"),
    (lambda data: offset(data).update(bias_ua=0.0), "boosters.offset.bias_ua"),
    (lambda data: ratio(data).update(bias_ua=0.5), "boosters.ratio.bias_ua"),
    (lambda data: offset(data)["resistor"].update(w_um=0.4), "boosters.offset.resistor.w_um"),
    (lambda data: data.update(booster="class-A"), "booster"),
    (lambda data: data["boosters"].update(ratio=data["boosters"]["offset"]), "boosters.ratio"),
], ids=["no_limit", "no_switch_up", "nmos_switch", "foreign_group", "ratio_of_one", "offset_ratio", "unlike_compare",
        "mirror_units", "no_bias", "ratio_bias", "narrow_resistor", "unknown_choice", "wrong_key"])
def test_booster_refused(record_data, change, field):
    change(record_data)
    with pytest.raises(record.RecordError) as refusal:
        record.parse(record_data)
    assert f"{field}:" in str(refusal.value)


def test_ratio_of_the_record(committed):
    assert committed.boosters["ratio"].ratio == pytest.approx(5 / 4)
    assert committed.boosters["offset"].ratio == 1


def sample_line(seed, err4=0.01, pull4=0.0, up4=0.0, err20=0.02, pull20=0.0, up20=0.0):
    return f"sample {seed} {err4} {pull4} {up4} {err20} {pull20} {up20}\n"


def test_samples_are_read(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text(sample_line(1) + "\n" + sample_line(2, pull20=1.5))
    samples = booster_post.read_samples(path)
    assert [s["seed"] for s in samples] == [1, 2]
    assert samples[1]["pull20_na"] == 1.5


@pytest.mark.parametrize("text, message", [
    ("", "no samples"),
    ("sample 1 0.01 0 0 0.02 0\n", "not a sample line"),
    ("result 1 0.01 0 0 0.02 0 0\n", "not a sample line"),
    ("sample 1 0.01 x 0 0.02 0 0\n", "not a number"),
    ("sample 1 0.01 nan 0 0.02 0 0\n", "not finite"),
], ids=["empty", "short", "word", "garbled", "nan"])
def test_garbled_samples_fail(tmp_path, text, message):
    path = tmp_path / "samples.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        booster_post.read_samples(path)


def samples(pulls, errors=None):
    errors = errors or [0.01 * k for k in range(len(pulls))]
    return [dict(seed=k + 1, err4_ua=e, pull4_na=0.0, up4_na=0.0, err20_ua=2 * e, pull20_na=p, up20_na=0.0)
            for k, (p, e) in enumerate(zip(pulls, errors))]


def test_match_counts_a_sample_just_past_the_limit():
    boosted = samples([0.5, 1.01, 1.0, 0.0])
    passive = samples([0.0] * 4)
    figures = booster_post.match_figures(boosted, passive, "m")
    assert figures["conducting_m"] == 1
    assert figures["samples_m"] == 4


def test_match_sigma_by_hand():
    boosted = samples([0.0] * 3, errors=[0.1, 0.2, 0.6])
    passive = samples([0.0] * 3, errors=[0.1, 0.2, 0.3])
    figures = booster_post.match_figures(boosted, passive, "m")
    # errors 0.1, 0.2, 0.6: mean 0.3, squares 0.04 + 0.01 + 0.09 over 2
    assert figures["sigma4_m_ua"] == pytest.approx(math.sqrt(0.07))
    assert figures["passive_sigma4_m_ua"] == pytest.approx(0.1)
    assert figures["difference_sigma4_m_ua"] == pytest.approx(math.sqrt(0.03))
    assert figures["sigma20_m_ua"] == pytest.approx(2 * math.sqrt(0.07))


def test_match_refuses_other_seeds():
    boosted, passive = samples([0.0] * 3), samples([0.0] * 3)
    passive[2]["seed"] = 7
    with pytest.raises(measure.MeasureError, match="same seeds"):
        booster_post.match_figures(boosted, passive, "m")


def write_trace(path, time, *columns):
    path.write_text("".join(" ".join(f"{t:.9e} {c[k]:.9e}" for c in columns) + "\n" for k, t in enumerate(time)))


def edge_traces(tmp_path, pull):
    time = [k * 1e-9 for k in range(1001)]
    source = [0.0] * len(time)
    ix = [1e-6 * (1 + 0.01 * (k % 2)) if k > 900 else 1e-6 for k in range(len(time))]
    write_trace(tmp_path / "edges.txt", time, source, ix, pull)
    return tmp_path / "edges.txt"


WINDOWS = [booster_post.Window("first", 100e-9, 400e-9), booster_post.Window("second", 400e-9, 700e-9)]
SINE = booster_post.Window("sine", 700e-9, 1000e-9)


def pulse(time_ns, spans):
    return [1e-6 if any(a <= t < b for a, b in spans) else 0.0 for t in time_ns]


def test_edge_counts_on_intervals_and_ripple(tmp_path):
    time_ns = range(1001)
    pull = pulse(time_ns, [(150, 160), (170, 180), (450, 460)])
    figures = booster_post.edge_figures(edge_traces(tmp_path, pull), None, WINDOWS, SINE, 100e-9, "t")
    assert figures["first_pull_t"] == 2
    assert figures["second_pull_t"] == 1
    assert figures["sine_pull_t"] == 0
    assert figures["toggling_t"] == 0
    # ix alternates by 0.01 uA from 901 ns, inside the sine, not in the windows
    assert figures["first_ripple_t_ua"] == pytest.approx(0.0)


def test_edge_toggling_without_end_fails(tmp_path):
    time_ns = range(1001)
    pull = pulse(time_ns, [(t, t + 5) for t in range(100, 1000, 10)])
    figures = booster_post.edge_figures(edge_traces(tmp_path, pull), None, WINDOWS, SINE, 100e-9, "t")
    assert figures["toggling_t"] >= 3
    assert figures["sine_pull_t"] > booster_post.SINE_INTERVALS


def test_edge_refuses_a_pull_up_trace_of_other_times(tmp_path):
    time_ns = range(1001)
    path = edge_traces(tmp_path, pulse(time_ns, []))
    write_trace(tmp_path / "up.txt", [k * 1e-9 for k in range(500)], [0.0] * 500)
    with pytest.raises(measure.MeasureError, match="times"):
        booster_post.edge_figures(path, tmp_path / "up.txt", WINDOWS, SINE, 100e-9, "t")


def ramp_traces(tmp_path, release_ns):
    time = [k * 0.1e-9 for k in range(2001)]
    source = [1e-6 * min(20.0, max(0.0, 4 * (t * 1e9 - 20))) + 2e-6 for t in time]
    # ix lags the source by 1 uA until 60 ns, then meets it
    ix = [s - (1e-6 if t < 60e-9 else 0.0) for s, t in zip(source, time)]
    pull = [2e-6 if 21e-9 < t < release_ns * 1e-9 else 0.0 for t in time]
    write_trace(tmp_path / "ramp.txt", time, source, ix, [0.5] * len(time), [0.5] * len(time))
    write_trace(tmp_path / "pull.txt", time, pull)
    return tmp_path / "ramp.txt", tmp_path / "pull.txt"


@pytest.mark.parametrize("release_ns, error_ua", [(40, 1.0), (100, 0.0)])
def test_handover_by_hand(tmp_path, release_ns, error_ua):
    figures = booster_post.handover_figures(*ramp_traces(tmp_path, release_ns), "t")
    assert figures["handover_t_ua"] == pytest.approx(error_ua, abs=1e-6)
    assert figures["release_t_ns"] == pytest.approx(release_ns - 22.5, abs=0.1)


def test_handover_without_release_fails(tmp_path):
    ramp, pull = ramp_traces(tmp_path, 1000)
    with pytest.raises(measure.MeasureError, match="never lets go"):
        booster_post.handover_figures(ramp, pull, "t")


def test_tail_by_hand(tmp_path):
    time = [k * 1e-9 for k in range(1301)]
    source = [0.0 if t < 20e-9 else 20e-6 for t in time]
    # ix carries 0.02 uA of dc error and a tail that has fallen to 0.01 uA at 220 ns and 0 at 1020 ns
    tail = [0.0 if t < 20e-9 else 1e-8 * max(0.0, (1020e-9 - t) / 800e-9) for t in time]
    ix = [s + 2e-8 + x for s, x in zip(source, tail)]
    write_trace(tmp_path / "tail.txt", time, source, ix)
    figures = booster_post.tail_figures(tmp_path / "tail.txt", 0.02)
    assert figures["tail_200n_ua"] == pytest.approx(0.01, abs=2e-4)
    assert figures["tail_1u_ua"] == pytest.approx(0.0, abs=2e-4)


def run_committed(folder, deck, corner, topology="offset"):
    rec = booster_study.load_record()
    text, bias = booster_study.instance(rec, topology)
    files = {"copier4_core.spice": (ROOT / "cells/copier4_core.spice").read_text(),
             "booster.spice": booster_study.booster_text(rec, topology), "booster_instance.spice": text}
    found = spice.run((ROOT / deck).read_text().replace("ibias=0", f"ibias={bias:g}", 1), folder, corner, files)
    return rec, found


@pytest.fixture(scope="module")
def dead_zone(tmp_path_factory):
    return run_committed(tmp_path_factory.mktemp("dead_zone"), "tests/cases/booster_dead_zone.sp",
                         booster_study.CORNERS["ss_bcs"])


def test_booster_is_off_at_rest(dead_zone):
    _, found = dead_zone
    assert found["pull_rest_na"] < 1.0


def bench_release_ua(found):
    resistor = kit.rppd_kohm(booster_study.load_record().boosters["offset"].resistor.l_um, 0.5, "bcs", 125.0)
    return found["dead_zone_mv"] / resistor


@pytest.mark.xfail(strict=True, reason="listed miss: the tables' dead zone leaves out the excess that x needs to "
                                       "cross the enable inverter's trip, which about doubles it on the bench")
def test_release_estimate_against_the_bench(dead_zone):
    rec, found = dead_zone
    estimate = rec.predicted["booster_offset_release_ss_bcs_ua"]
    assert 1 / MISS <= estimate / bench_release_ua(found) <= MISS


@pytest.fixture(scope="module")
def rise(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rise")
    rec, _ = run_committed(folder, "benches/booster_spread.sp", kit.CORNERS["ss"])
    trace = measure.read_wrdata(folder / "step.txt", 2)
    source, ix = booster_post.microamps(trace.columns)
    start, end = booster_post.step_edges(trace.time, source)
    settle = measure.settling_time(trace.time, ix, start, end, booster_post.BAND_UA, booster_post.WINDOW_S)
    return rec, 1e9 * settle


def test_rise_estimate_against_the_bench(rise):
    rec, bench = rise
    assert 1 / MISS <= rec.predicted["booster_offset_rise_ss_ns"] / bench <= MISS


def test_rise_comparison_catches_a_factor_of_two(rise):
    rec, bench = rise
    for wrong in (2 * rec.predicted["booster_offset_rise_ss_ns"], rec.predicted["booster_offset_rise_ss_ns"] / 2):
        assert not 1 / MISS <= wrong / bench <= MISS


def test_ripple_after_a_ramp_starts_where_the_input_stops(tmp_path):
    time = [k * 1e-9 for k in range(1001)]
    # ix rises with the ramp to 300 ns and then holds; the pull-down lets go at 200 ns, inside the ramp
    ix = [1e-6 * min(t * 1e9, 300.0) / 100 for t in time]
    pull = [1e-6 if 100e-9 <= t < 200e-9 else 0.0 for t in time]
    write_trace(tmp_path / "edges.txt", time, [0.0] * len(time), ix, pull)
    ramp = booster_post.Window("ramp", 50e-9, 600e-9, 300e-9)
    step = booster_post.Window("step", 50e-9, 600e-9)
    figures = booster_post.edge_figures(tmp_path / "edges.txt", None, [ramp, step], SINE, 100e-9, "t")
    assert figures["ramp_ripple_t_ua"] == pytest.approx(0.0, abs=1e-9)
    # read from the release, the ripple takes in the last 1 uA of the ramp
    assert figures["step_ripple_t_ua"] == pytest.approx(1.0, abs=1e-3)
