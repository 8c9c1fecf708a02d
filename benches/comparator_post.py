#!/usr/bin/env python3
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from fukara import measure  # noqa: E402

COMPARATORS = (1, 2, 3)
STEP_UA = 20.0
# Zt is the slope of the first inverter's output over this span of net current either side of the threshold
ZT_SPAN_UA = 0.05


def _check_sweep(trace: measure.Trace, name: str) -> None:
    if abs(trace.time[0]) > 1e-12 or abs(trace.time[-1] - STEP_UA * 1e-6) > 1e-12:
        raise measure.MeasureError(f"{name}: the sweep runs from {trace.time[0]:g} to {trace.time[-1]:g} A, "
                                   f"not from 0 to {STEP_UA:g} uA")


def window_figures(path: Path) -> dict[str, float]:
    trace = measure.read_wrdata(path, 15)
    columns = trace.columns
    nodes = {f"n{k}": columns[k - 1] for k in COMPARATORS}
    copies = [columns[2 + k] for k in COMPARATORS]
    taps = [[min(unit, cascode) for unit, cascode in zip(columns[5 + k], columns[8 + k])] for k in COMPARATORS]
    supplies = [[1e6 * value for value in columns[11 + k]] for k in COMPARATORS]
    _check_sweep(trace, path.name)
    (low_name, low), (high_name, high) = measure.extremes(nodes)
    total = [sum(values) for values in zip(*supplies)]
    return {
        "node_low_mv": 1000 * low,
        "node_low_comparator": float(low_name[1:]),
        "node_high_mv": 1000 * high,
        "node_high_comparator": float(high_name[1:]),
        "copy_margin_0u_mv": 1000 * min(copy[0] for copy in copies),
        "copy_margin_20u_mv": 1000 * min(copy[-1] for copy in copies),
        "tap_margin_0u_mv": 1000 * min(tap[0] for tap in taps),
        "tap_margin_20u_mv": 1000 * min(tap[-1] for tap in taps),
        "cmp3_idd_0u_ua": supplies[2][0],
        "cmp3_idd_20u_ua": supplies[2][-1],
        "cmps_idd_20u_ua": total[-1],
        "cmps_idd_max_ua": max(total),
    }


def threshold_figures(path: Path, k: int, vdd: float) -> dict[str, float]:
    trace = measure.read_wrdata(path, 4)
    net, out1, b, supply = trace.columns
    net = [1e6 * value for value in net]
    at = measure.threshold(net, b, vdd / 2)
    zt = 1000 * measure.falling_slope(net, out1, at, ZT_SPAN_UA)
    return {f"threshold{k}_ua": at, f"zt{k}_kohm": zt,
            f"cmp{k}_idd_threshold_ua": 1e6 * measure.value_at(net, supply, at)}


def step_figures(path: Path, vdd: float) -> dict[str, float]:
    trace = measure.read_wrdata(path, 13)
    time, columns = trace.time, trace.columns
    source = [1e6 * abs(value) for value in columns[0]]
    edge = measure.crossing(time, source, source[0] + STEP_UA / 2, time[0], rising=True)
    figures = {}
    for k in COMPARATORS:
        net, node, b, copy = columns[k], columns[3 + k], columns[6 + k], columns[9 + k]
        crossed = measure.crossing(time, net, 0.0, edge, rising=True)
        decided = measure.crossing(time, b, vdd / 2, edge, rising=True)
        if decided < crossed:
            raise measure.MeasureError(f"{path.name}: b{k} rises at {decided:g} s, before its net current crosses "
                                       f"zero at {crossed:g} s")
        after = [value for t, value in zip(time, node) if t >= edge]
        figures.update({
            f"cmp{k}_cross_ns": 1e9 * (crossed - edge),
            f"cmp{k}_decide_ns": 1e9 * (decided - edge),
            f"cmp{k}_delay_ns": 1e9 * (decided - crossed),
            f"node{k}_peak_mv": 1000 * max(after),
            f"node{k}_above_ns": 1e9 * measure.time_below(time, copy, 0.0, edge, time[-1]),
            f"copy{k}_least_margin_mv": 1000 * min(value for t, value in zip(time, copy) if t >= edge),
        })
    return figures


def match_figures(folder: Path, vdd: float, samples: int) -> dict[str, float]:
    if samples < 2:
        raise measure.MeasureError(f"samples: at least 2 for a sigma, not {samples}")
    thresholds, lows, highs = [], [], []
    for seed in range(1, samples + 1):
        trace = measure.read_wrdata(folder / f"match_threshold_{seed}.txt", 3)
        net, _, b = trace.columns
        thresholds.append(measure.threshold([1e6 * value for value in net], b, vdd / 2))
        window = measure.read_wrdata(folder / f"match_window_{seed}.txt", 3)
        _check_sweep(window, f"match_window_{seed}.txt")
        (_, low), (_, high) = measure.extremes({f"n{k}": window.columns[k - 1] for k in COMPARATORS})
        lows.append(low)
        highs.append(high)
    return {"threshold3_mean_ua": statistics.mean(thresholds), "threshold3_sigma_ua": statistics.stdev(thresholds),
            "match_node_low_mv": 1000 * min(lows), "match_node_high_mv": 1000 * max(highs)}


def figures(folder: Path, vdd: float) -> tuple[dict[str, float], dict[str, str]]:
    """The figures of one run, and the reason of each part whose figures could not be measured."""
    parts = {"window": lambda: window_figures(folder / "window.txt"),
             **{f"threshold{k}": (lambda k=k: threshold_figures(folder / f"threshold{k}.txt", k, vdd))
                for k in COMPARATORS},
             "step": lambda: step_figures(folder / "step.txt", vdd)}
    found, failed = {}, {}
    for name, part in parts.items():
        try:
            found.update(part())
        except measure.MeasureError as error:
            failed[name] = str(error)
    return found, failed


def main() -> int:
    if len(sys.argv) != 3:
        print("usage: comparator_post.py RUN_FOLDER VDD", file=sys.stderr)
        return 2
    try:
        found, failed = figures(Path(sys.argv[1]), float(sys.argv[2]))
    except (OSError, ValueError) as error:
        print(f"comparator_post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    for name, reason in failed.items():
        print(f"comparator_post: {name}: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
