#!/usr/bin/env python3
import math
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from fukara import measure  # noqa: E402

STEP_UA = 20.0
SMALL_STEP_UA = 0.2
BAND_UA = 0.16
WINDOW_S = 20e-9
# an output is on above 0.1 uA and off again below 0.02 uA, and must be off over the last 50 ns of a window
ON_A, OFF_A, QUIET_S = 1e-7, 2e-8, 50e-9
# the sine may turn an output on and off twice in one half period before it counts as toggling
SINE_INTERVALS = 2
REST_LIMIT_A = 1e-9
TAIL_DELAYS_S = (200e-9, 1e-6)
SOURCE_CAPS = {"0": "0pf", "0.5p": "05pf"}


def microamps(columns):
    return [[1e6 * value for value in column] for column in columns]


def step_edges(time, source):
    middle = source[0] + STEP_UA / 2
    rise = measure.crossing(time, source, middle, time[0], rising=True)
    fall = measure.crossing(time, source, middle, rise, rising=False)
    return rise, fall


def step_figures(path: Path, tag: str) -> dict[str, float]:
    """IX's rising and falling settling into the band, its overshoot, and the pin's and fast's lowest voltages
    and the booster's peak supply during the rise, from a step file of the booster bench."""
    trace = measure.read_wrdata(path, 6)
    time = trace.time
    source, ix, supply = microamps(trace.columns[:3])
    pin, fast, gate = trace.columns[3:]
    rise, fall = step_edges(time, source)
    top = measure.final_value(time, ix, fall, WINDOW_S)
    bottom = measure.final_value(time, ix, rise, WINDOW_S)
    if top - bottom < STEP_UA / 2:
        raise measure.MeasureError(f"{path.name}: ix steps by {top - bottom:.3g} uA for a {STEP_UA:g} uA input")
    during = [k for k, t in enumerate(time) if rise <= t <= fall]
    lowest = min(during, key=lambda k: fast[k])
    # fast climbs back after its dip; its steepest climb over the next 20 ns is the recharge that the booster sees
    climb = [k for k in during if time[lowest] <= time[k] <= time[lowest] + 20e-9]
    slope = max((fast[b] - fast[a]) / (time[b] - time[a]) for a, b in zip(climb, climb[1:]))
    return {
        f"rise_{tag}_ns": 1e9 * measure.settling_time(time, ix, rise, fall, BAND_UA, WINDOW_S),
        f"fall_{tag}_ns": 1e9 * measure.settling_time(time, ix, fall, time[-1], BAND_UA, WINDOW_S),
        f"overshoot_{tag}_ua": max(ix[k] for k in during) - top,
        f"pin_low_{tag}_mv": 1000 * min(pin[k] for k in during),
        f"fast_low_{tag}_mv": 1000 * fast[lowest],
        f"fast_climb_{tag}_mv_ns": slope * 1e-6,
        f"boost_peak_{tag}_ua": max(-supply[k] for k in during),
    }


def load_figures(path: Path, tag: str) -> dict[str, float]:
    """IX's rising and falling settling with ix through 10 kOhm."""
    trace = measure.read_wrdata(path, 2)
    time = trace.time
    source, ix = microamps(trace.columns)
    rise, fall = step_edges(time, source)
    return {f"load_rise_{tag}_ns": 1e9 * measure.settling_time(time, ix, rise, fall, BAND_UA, WINDOW_S),
            f"load_fall_{tag}_ns": 1e9 * measure.settling_time(time, ix, fall, time[-1], BAND_UA, WINDOW_S)}


def handover_figures(ramp: Path, pull: Path, tag: str) -> dict[str, float]:
    """IX's error when the pull-down lets go for the last time on the 5 ns ramp, and IX's settling from the
    ramp's midpoint."""
    trace = measure.read_wrdata(ramp, 4)
    time = trace.time
    source, ix = microamps(trace.columns[:2])
    current = measure.read_wrdata(pull, 1)
    if current.time != time:
        raise measure.MeasureError(f"{pull.name}: its times are not those of {ramp.name}")
    rise = measure.crossing(time, source, source[0] + STEP_UA / 2, time[0], rising=True)
    end = time[-1]
    edge = measure.on_intervals(time, current.columns[0], time[0], end, ON_A, OFF_A, QUIET_S)
    if edge.last_release is None:
        raise measure.MeasureError(f"{pull.name}: the pull-down never lets go on the ramp")
    at = edge.last_release
    error = measure.value_at(time, source, at) - measure.value_at(time, ix, at)
    final_error = measure.final_value(time, source, end, WINDOW_S) - measure.final_value(time, ix, end, WINDOW_S)
    return {f"handover_{tag}_ua": error - final_error,
            f"release_{tag}_ns": 1e9 * (at - rise),
            f"ramp_rise_{tag}_ns": 1e9 * measure.settling_time(time, ix, rise, end, BAND_UA, WINDOW_S)}


def small_figures(path: Path, pull: Path | None, tag: str) -> dict[str, float]:
    """The overshoot of a 0.2 uA step as a share of the step, and how often the pull-down turned on."""
    trace = measure.read_wrdata(path, 2)
    time = trace.time
    source, ix = microamps(trace.columns)
    rise = measure.crossing(time, source, source[0] + SMALL_STEP_UA / 2, time[0], rising=True)
    figures = {f"small_overshoot_{tag}_pct": 100 * measure.overshoot(time, ix, rise, time[-1], WINDOW_S)}
    if pull is not None:
        current = measure.read_wrdata(pull, 1)
        edge = measure.on_intervals(current.time, current.columns[0], current.time[0], current.time[-1], ON_A,
                                    OFF_A, QUIET_S)
        figures[f"small_on_{tag}"] = edge.count
    return figures


def tail_figures(path: Path, dc_error_ua: float) -> dict[str, float]:
    """IX's error 200 ns and 1 us after the rising edge, against its dc error at 20 uA."""
    trace = measure.read_wrdata(path, 2)
    time = trace.time
    source, ix = microamps(trace.columns)
    rise = measure.crossing(time, source, source[0] + STEP_UA / 2, time[0], rising=True)
    error = [x - s for s, x in zip(source, ix)]
    late, later = measure.tail_error(time, error, rise, list(TAIL_DELAYS_S), dc_error_ua)
    return {"tail_200n_ua": late, "tail_1u_ua": later}


@dataclass(frozen=True)
class Window:
    """One edge of the edge stimulus: the span over which the booster's on intervals are counted."""
    name: str
    start: float
    end: float
    # the input stops moving here, after a ramp's end; IX's ripple is read from here or the last release
    still: float | None = None


def edge_figures(path: Path, up: Path | None, windows: list[Window], sine: Window, half_period: float,
                 tag: str) -> dict[str, float]:
    """For each window, the on intervals of each booster output and IX's ripple after the last release; for the
    sine, the most on intervals in one half period. A window in which an output has not come to rest, or a half
    period of the sine with more than SINE_INTERVALS, counts as toggling."""
    trace = measure.read_wrdata(path, 3)
    time = trace.time
    source, ix = microamps(trace.columns[:2])
    outputs = {"pull": trace.columns[2]}
    if up is not None:
        upper = measure.read_wrdata(up, 1)
        if upper.time != time:
            raise measure.MeasureError(f"{up.name}: its times are not those of {path.name}")
        outputs["pullup"] = upper.columns[0]
    figures, toggles = {}, 0
    for window in windows:
        releases = []
        for name, current in outputs.items():
            edge = measure.on_intervals(time, current, window.start, window.end, ON_A, OFF_A, QUIET_S)
            figures[f"{window.name}_{name}_{tag}"] = edge.count
            toggles += edge.toggling
            if edge.last_release is not None:
                releases.append(edge.last_release)
        start = max([*releases, window.still or window.start]) if releases else window.end - QUIET_S
        if start >= window.end:
            raise measure.MeasureError(f"{path.name}: the booster lets go at the end of window {window.name}")
        figures[f"{window.name}_ripple_{tag}_ua"] = measure.ripple(time, ix, start, window.end)
    count = round((sine.end - sine.start) / half_period)
    for name, current in outputs.items():
        most = 0
        for k in range(count):
            start = sine.start + k * half_period
            edge = measure.on_intervals(time, current, start, start + half_period, ON_A, OFF_A, half_period / 4)
            most = max(most, edge.count)
        figures[f"sine_{name}_{tag}"] = most
        toggles += most > SINE_INTERVALS
    figures[f"toggling_{tag}"] = toggles
    return figures


def read_samples(path: Path) -> list[dict[str, float]]:
    """The lines 'sample seed err4 pull4 up4 err20 pull20 up20' that the mismatch deck writes."""
    names = ("seed", "err4_ua", "pull4_na", "up4_na", "err20_ua", "pull20_na", "up20_na")
    samples = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] != "sample" or len(words) != len(names) + 1:
            raise measure.MeasureError(f"{path.name}:{number}: not a sample line: {line!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise measure.MeasureError(f"{path.name}:{number}: a field is not a number: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise measure.MeasureError(f"{path.name}:{number}: a field is not finite")
        samples.append(dict(zip(names, values)))
    if not samples:
        raise measure.MeasureError(f"{path.name}: no samples")
    return samples


def _sigma(values: list[float]) -> float:
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def match_figures(samples: list[dict[str, float]], passive: list[dict[str, float]], tag: str) -> dict[str, float]:
    """The sigma of IX's error with the booster and with the passive copier on the same seeds, the sigma of their
    difference, and how many samples have a booster output above REST_LIMIT_A at 4 or at 20 uA."""
    if [s["seed"] for s in samples] != [s["seed"] for s in passive]:
        raise measure.MeasureError("the booster's and the passive copier's samples do not have the same seeds")
    if len(samples) < 2:
        raise measure.MeasureError("fewer than two samples")
    at_rest = [{name: 1e-9 * sample[name] for name in ("pull4_na", "up4_na", "pull20_na", "up20_na")}
               for sample in samples]
    figures = {f"conducting_{tag}": measure.conducting_samples(at_rest, REST_LIMIT_A), f"samples_{tag}": len(samples)}
    for level in ("4", "20"):
        boosted = [s[f"err{level}_ua"] for s in samples]
        plain = [s[f"err{level}_ua"] for s in passive]
        figures[f"sigma{level}_{tag}_ua"] = _sigma(boosted)
        figures[f"passive_sigma{level}_{tag}_ua"] = _sigma(plain)
        figures[f"difference_sigma{level}_{tag}_ua"] = _sigma([b - p for b, p in zip(boosted, plain)])
    return figures
