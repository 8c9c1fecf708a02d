import cmath
import math
import re
from dataclasses import dataclass
from pathlib import Path

# this module runs in the benches' post scripts under any python3, so it uses the standard library only

KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SHOW_NAME = re.compile(r"^n\.xdut\.([^.\s]+)\.")


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Trace:
    time: list[float]
    columns: list[list[float]]


@dataclass(frozen=True)
class AcTrace:
    freq: list[float]
    columns: list[list[complex]]


@dataclass(frozen=True)
class Mos:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str


def _read_rows(path: Path, width: int) -> list[tuple[int, list[float]]]:
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where {width} were expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        rows.append((number, values))
    return rows


def read_wrdata(path: str | Path, vectors: int) -> Trace:
    """Reads a file of ngspice's wrdata with a scale and a value column for each vector."""
    path = Path(path)
    time, columns = [], [[] for _ in range(vectors)]
    for number, values in _read_rows(path, 2 * vectors):
        scale = values[0::2]
        if any(value != scale[0] for value in scale):
            raise MeasureError(f"{path}:{number}: the scale columns differ")
        if time and scale[0] <= time[-1]:
            raise MeasureError(f"{path}:{number}: the scale does not increase")
        time.append(scale[0])
        for column, value in zip(columns, values[1::2]):
            column.append(value)
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    return Trace(time, columns)


def read_ac(path: str | Path, vectors: int) -> AcTrace:
    """Reads a file of ngspice's wrdata after an ac analysis, with frequency, real and imaginary part for
    each vector."""
    path = Path(path)
    freq, columns = [], [[] for _ in range(vectors)]
    for number, values in _read_rows(path, 3 * vectors):
        scale = values[0::3]
        if any(value != scale[0] for value in scale):
            raise MeasureError(f"{path}:{number}: the frequency columns differ")
        if scale[0] <= 0:
            raise MeasureError(f"{path}:{number}: the frequency {scale[0]:g} is not positive")
        if freq and scale[0] <= freq[-1]:
            raise MeasureError(f"{path}:{number}: the frequency does not increase")
        freq.append(scale[0])
        for column, real, imaginary in zip(columns, values[1::3], values[2::3]):
            column.append(complex(real, imaginary))
    if len(freq) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    return AcTrace(freq, columns)


def loop_margin(freq: list[float], loop: list[complex]) -> tuple[float, float]:
    """Crossover frequency in Hz and phase margin in degrees of the loop gain.

    The loop gain is the return ratio, signed so that it is large and positive at low frequency. Where its
    magnitude falls through 1 more than once, the crossing with the least margin is given. The phase is
    unwrapped from one point to the next, so it must move by less than half a turn between them."""
    if len(freq) != len(loop):
        raise MeasureError(f"{len(freq)} frequencies for {len(loop)} values of the loop gain")
    if len(freq) < 2:
        raise MeasureError("fewer than two points")
    if not all(math.isfinite(f) for f in freq) or not all(cmath.isfinite(value) for value in loop):
        raise MeasureError("a value is not finite")
    if freq[0] <= 0:
        raise MeasureError(f"the frequency {freq[0]:g} is not positive")
    for f0, f1 in zip(freq, freq[1:]):
        if f1 <= f0:
            raise MeasureError(f"the frequency does not increase after {f0:g} Hz")
    for f, value in zip(freq, loop):
        if value == 0:
            raise MeasureError(f"the loop gain is zero at {f:g} Hz")
    magnitude = [abs(value) for value in loop]
    if magnitude[0] < 1:
        raise MeasureError(f"the loop gain at the lowest frequency, {freq[0]:g} Hz, is below 1")

    # unwrapped phase
    phase = [cmath.phase(loop[0])]
    for previous, value in zip(loop, loop[1:]):
        phase.append(phase[-1] + cmath.phase(value / previous))

    # unity crossings
    crossings = []
    for i in range(len(freq) - 1):
        if magnitude[i] >= 1 > magnitude[i + 1]:
            share = math.log(magnitude[i]) / (math.log(magnitude[i]) - math.log(magnitude[i + 1]))
            at = freq[i] * (freq[i + 1] / freq[i]) ** share
            margin = 180 + math.degrees(phase[i] + share * (phase[i + 1] - phase[i]))
            crossings.append((at, margin))
    if not crossings:
        raise MeasureError(f"the loop gain does not fall through 1 up to {freq[-1]:g} Hz")
    return min(crossings, key=lambda pair: pair[1])


def margin_from_overshoot(overshoot: float) -> float:
    """Phase margin in degrees of an integrator with one more pole whose closed loop overshoots a step by
    `overshoot`, a fraction of the step."""
    if not 0 < overshoot < 1:
        raise MeasureError(f"overshoot: must lie strictly between 0 and 1, not {overshoot:g}")
    exponent = math.log(overshoot)
    damping = -exponent / math.sqrt(math.pi ** 2 + exponent ** 2)
    crossover = math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)
    return math.degrees(math.atan(2 * damping / crossover))


def crossing(time: list[float], values: list[float], level: float, after: float, rising: bool) -> float:
    """First time at or after `after` at which the values pass `level` in the given sense."""
    for i in range(len(time) - 1):
        if time[i + 1] < after:
            continue
        below, above = values[i] - level, values[i + 1] - level
        if (rising and below < 0 <= above) or (not rising and below > 0 >= above):
            at = time[i] + (time[i + 1] - time[i]) * below / (below - above)
            if at >= after:
                return at
    sense = "rising" if rising else "falling"
    raise MeasureError(f"no {sense} crossing of {level:g} after {after:g}")


def value_at(time: list[float], values: list[float], at: float) -> float:
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"time {at:g} lies outside the trace, {time[0]:g} to {time[-1]:g}")
    for i in range(len(time) - 1):
        if time[i] <= at <= time[i + 1]:
            share = (at - time[i]) / (time[i + 1] - time[i])
            return values[i] + share * (values[i + 1] - values[i])
    return values[-1]


def _span(time: list[float], values: list[float], start: float, end: float) -> list[tuple[float, float]]:
    inside = [(t, v) for t, v in zip(time, values) if start < t < end]
    return [(start, value_at(time, values, start))] + inside + [(end, value_at(time, values, end))]


def final_value(time: list[float], values: list[float], end: float, window: float) -> float:
    """Time-weighted mean of the values over the window that ends at `end`."""
    if window <= 0:
        raise MeasureError(f"window: must be positive, not {window:g}")
    points = _span(time, values, end - window, end)
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / window


def settling_time(time: list[float], values: list[float], start: float, end: float, band: float,
                  window: float) -> float:
    """Time from `start` to the last moment before `end` at which the values lie outside the band.

    The band is centred on the mean over the last `window` of the level. A trace that is still outside
    the band at `end` gives the whole level, end - start."""
    if band <= 0:
        raise MeasureError(f"band: must be positive, not {band:g}")
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"the level {start:g} to {end:g} does not lie inside the trace")
    final = final_value(time, values, end, window)
    points = _span(time, values, start, end)
    if abs(points[-1][1] - final) > band:
        return end - start
    for (t0, v0), (t1, v1) in zip(reversed(points[:-1]), reversed(points[1:])):
        if abs(v0 - final) > band:
            edge = final + band if v0 > final else final - band
            return t0 + (t1 - t0) * (v0 - edge) / (v0 - v1) - start
    return 0.0


def overshoot(time: list[float], values: list[float], start: float, end: float, window: float) -> float:
    """Largest excursion beyond the final value in the sense of the step, as a fraction of the step.

    The step runs from the value at `start` to the mean over the last `window` before `end`. A response
    that never passes its final value gives 0."""
    if len(time) != len(values):
        raise MeasureError(f"{len(time)} times for {len(values)} values")
    if len(time) < 2:
        raise MeasureError("fewer than two points")
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"the step {start:g} to {end:g} does not lie inside the trace")
    if window > end - start:
        raise MeasureError(f"window: {window:g} is longer than the step, {start:g} to {end:g}")
    final = final_value(time, values, end, window)
    begin = value_at(time, values, start)
    step = final - begin
    # the mean of a flat trace differs from its level by rounding, so the least step scales with the level
    if abs(step) <= 1e-9 * max(abs(final), abs(begin)) or abs(step) < 1e-30:
        raise MeasureError(f"the step, {step:g}, is too small to measure")
    peak = max((value - final) / step for _, value in _span(time, values, start, end))
    return max(peak, 0.0)


def show_sections(log: str, marker: str) -> dict[str, dict[str, dict[str, float]]]:
    """Device tables of ngspice's show command, by the word that follows each `marker` line.

    Each table maps the device's instance name under xdut to its printed parameters."""
    sections: dict[str, dict[str, dict[str, float]]] = {}
    current = None
    names: list[str] = []
    for number, line in enumerate(log.splitlines(), 1):
        fields = line.split()
        if len(fields) == 2 and fields[0] == marker:
            if fields[1] in sections:
                raise MeasureError(f"log line {number}: a second table for {marker} {fields[1]}")
            current = sections[fields[1]] = {}
            names = []
            continue
        if current is None:
            continue
        if not fields:
            names = []
        elif fields[0] == "device":
            names = []
            for name in fields[1:]:
                match = SHOW_NAME.match(name)
                if not match:
                    raise MeasureError(f"log line {number}: device name '{name}' is not under xdut")
                names.append(match.group(1).lower())
                current.setdefault(names[-1], {})
        elif names and fields[0] != "model":
            if len(fields) != len(names) + 1:
                raise MeasureError(f"log line {number}: {len(fields) - 1} values for {len(names)} devices")
            for name, text in zip(names, fields[1:]):
                try:
                    current[name][fields[0]] = float(text)
                except ValueError:
                    raise MeasureError(f"log line {number}: '{text}' is not a number") from None
    return sections


def subckt_mos(netlist: str, cell: str) -> dict[str, Mos]:
    """The kit's MOS devices of one subcircuit, by lower-case instance name."""
    lines: list[str] = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices, inside, found = {}, False, False
    for line in lines:
        fields = line.lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside = found = True
        elif fields[0] == ".ends":
            inside = False
        elif inside and fields[0].startswith("x") and len(fields) >= 6 and fields[5] in KIT_MOS:
            devices[fields[0]] = Mos(fields[0], *fields[1:6])
    if not found:
        raise MeasureError(f"the netlist holds no subcircuit {cell}")
    if not devices:
        raise MeasureError(f"subcircuit {cell} holds no device of the kit")
    return devices


def least_margin_mv(devices: dict[str, Mos], table: dict[str, dict[str, float]], gate: str,
                    ends: set[str]) -> float:
    """Least vds - vdss in mV over the devices with this gate whose drain and source are `ends`."""
    chosen = [device for device in devices.values()
              if device.gate == gate and {device.drain, device.source} == ends]
    if not chosen:
        raise MeasureError(f"no device with gate {gate} between {' and '.join(sorted(ends))}")
    margins = []
    for device in chosen:
        values = table.get(device.name, {})
        if "vds" not in values or "vdss" not in values:
            raise MeasureError(f"device {device.name}: vds or vdss missing from the show table")
        margins.append(1000 * (abs(values["vds"]) - values["vdss"]))
    return min(margins)


def threshold(net: list[float], output: list[float], level: float) -> float:
    """The net input at which the output rises through `level`, from a sweep in which the net input rises.

    An output that never passes the level inside the sweep, passes it more than once, or falls through it
    (a comparator of the wrong sense) has no threshold."""
    if len(net) != len(output):
        raise MeasureError(f"{len(net)} inputs for {len(output)} outputs")
    if len(net) < 2:
        raise MeasureError("fewer than two points")
    if not all(math.isfinite(value) for value in [*net, *output]):
        raise MeasureError("a value is not finite")
    for first, second in zip(net, net[1:]):
        if second <= first:
            raise MeasureError(f"the net input does not rise after {first:g}")
    found = []
    for i in range(len(net) - 1):
        below, above = output[i] - level, output[i + 1] - level
        if (below < 0) != (above < 0):
            found.append(net[i] + (net[i + 1] - net[i]) * below / (below - above))
    if not found:
        raise MeasureError(f"the output does not pass {level:g} between {net[0]:g} and {net[-1]:g}, "
                           f"so the threshold lies outside the sweep")
    if len(found) > 1:
        raise MeasureError(f"the output passes {level:g} {len(found)} times, at "
                           f"{', '.join(f'{value:g}' for value in found)}")
    if output[0] > level:
        raise MeasureError(f"the output falls through {level:g} as the net input rises, at {found[0]:g}")
    return found[0]


def falling_slope(x: list[float], y: list[float], at: float, span: float) -> float:
    """-dy/dx at `at`, from a straight line fitted to the points within `span` of it."""
    if len(x) != len(y):
        raise MeasureError(f"{len(x)} inputs for {len(y)} outputs")
    if span <= 0:
        raise MeasureError(f"span: must be positive, not {span:g}")
    points = [(u, v) for u, v in zip(x, y) if abs(u - at) <= span]
    if len(points) < 3:
        raise MeasureError(f"{len(points)} points lie within {span:g} of {at:g}, at least 3 are needed")
    mean_x = sum(u for u, _ in points) / len(points)
    mean_y = sum(v for _, v in points) / len(points)
    spread = sum((u - mean_x) ** 2 for u, _ in points)
    if spread == 0:
        raise MeasureError(f"the points near {at:g} share one input")
    return -sum((u - mean_x) * (v - mean_y) for u, v in points) / spread


def extremes(traces: dict[str, list[float]]) -> tuple[tuple[str, float], tuple[str, float]]:
    """The lowest and the highest value over all traces, each with the name of its trace."""
    if not traces:
        raise MeasureError("no traces")
    low = high = None
    for name, values in traces.items():
        if not values:
            raise MeasureError(f"{name}: no values")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{name}: a value is not finite")
        least, most = min(values), max(values)
        if low is None or least < low[1]:
            low = (name, least)
        if high is None or most > high[1]:
            high = (name, most)
    return low, high


def time_below(time: list[float], values: list[float], level: float, start: float, end: float) -> float:
    """Total time between `start` and `end` during which the values lie below `level`."""
    if len(time) != len(values):
        raise MeasureError(f"{len(time)} times for {len(values)} values")
    if len(time) < 2:
        raise MeasureError("fewer than two points")
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"the span {start:g} to {end:g} does not lie inside the trace")
    total = 0.0
    points = _span(time, values, start, end)
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        low0, low1 = v0 < level, v1 < level
        if low0 and low1:
            total += t1 - t0
        elif low0 != low1:
            share = (level - v0) / (v1 - v0)
            total += (t1 - t0) * (share if low0 else 1 - share)
    return total


def conducting_samples(samples: list[dict[str, float]], limit_a: float = 1e-9) -> int:
    """How many samples have an output whose current in A lies strictly above `limit_a` in magnitude."""
    if not limit_a > 0 or not math.isfinite(limit_a):
        raise MeasureError(f"limit_a: must be positive and finite, not {limit_a:g}")
    if not samples:
        raise MeasureError("no samples")
    names = set(samples[0])
    count = 0
    for number, sample in enumerate(samples, 1):
        if not sample:
            raise MeasureError(f"sample {number}: no outputs")
        if set(sample) != names:
            raise MeasureError(f"sample {number}: the outputs {', '.join(sorted(sample))} are not those of "
                               f"sample 1, {', '.join(sorted(names))}")
        for name, value in sample.items():
            if not math.isfinite(value):
                raise MeasureError(f"sample {number}: {name} is not finite")
        if any(abs(value) > limit_a for value in sample.values()):
            count += 1
    return count


@dataclass(frozen=True)
class Edge:
    count: int
    last_release: float | None
    toggling: bool


def _check_trace(time: list[float], values: list[float]) -> None:
    if len(time) != len(values):
        raise MeasureError(f"{len(time)} times for {len(values)} values")
    if len(time) < 2:
        raise MeasureError("fewer than two points")
    if not all(math.isfinite(value) for value in [*time, *values]):
        raise MeasureError("a value is not finite")
    for first, second in zip(time, time[1:]):
        if second <= first:
            raise MeasureError(f"the time does not increase after {first:g}")


def _switching(time: list[float], current: list[float], on_a: float, off_a: float) -> tuple[bool, list]:
    """The state at the first point and the times at which |current| turns on and off, with hysteresis."""
    # a change of sign between two points passes through zero, so |current| stays piecewise linear
    points = [(time[0], current[0])]
    for t1, v1 in zip(time[1:], current[1:]):
        t0, v0 = points[-1]
        if v0 * v1 < 0:
            points.append((t0 + (t1 - t0) * v0 / (v0 - v1), 0.0))
        points.append((t1, v1))
    state = abs(current[0]) > on_a
    start_state, events = state, []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        a0, a1 = abs(v0), abs(v1)
        if not state and a1 > on_a:
            state = True
            events.append((t0 + (t1 - t0) * (on_a - a0) / (a1 - a0), True))
        elif state and a1 < off_a:
            state = False
            events.append((t0 + (t1 - t0) * (a0 - off_a) / (a0 - a1), False))
    return start_state, events


def on_intervals(time: list[float], current: list[float], start: float, end: float, on_a: float, off_a: float,
                 quiet: float) -> Edge:
    """The on intervals of an output that begin between `start` and `end`, or are on at `start`, with the
    hysteresis of on_a and off_a; the output toggles when it is on at any time in the last `quiet` of them."""
    _check_trace(time, current)
    if not 0 < off_a < on_a or not math.isfinite(on_a):
        raise MeasureError(f"off_a {off_a:g} and on_a {on_a:g}: must be positive with off_a below on_a")
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"the window {start:g} to {end:g} does not lie inside the trace")
    if not 0 < quiet < end - start:
        raise MeasureError(f"quiet: {quiet:g} must be positive and shorter than the window, {start:g} to {end:g}")
    first, events = _switching(time, current, on_a, off_a)

    def state_at(at):
        state = first
        for t, on in events:
            if t > at:
                break
            state = on
        return state

    count = state_at(start) + sum(1 for t, on in events if on and start < t <= end)
    releases = [t for t, on in events if not on and start <= t <= end]
    toggling = state_at(end - quiet) or any(on and end - quiet < t <= end for t, on in events)
    return Edge(count, releases[-1] if releases else None, toggling)


def ripple(time: list[float], values: list[float], start: float, end: float) -> float:
    """Peak-to-peak of the values between `start` and `end`."""
    _check_trace(time, values)
    if not start < end:
        raise MeasureError(f"the span {start:g} to {end:g} is empty")
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"the span {start:g} to {end:g} does not lie inside the trace")
    inside = [value for _, value in _span(time, values, start, end)]
    return max(inside) - min(inside)


def tail_error(time: list[float], values: list[float], edge: float, delays: list[float],
               reference: float) -> list[float]:
    """The value at edge + delay less `reference`, for each delay."""
    _check_trace(time, values)
    if not math.isfinite(reference):
        raise MeasureError(f"reference: {reference:g} is not finite")
    if not delays:
        raise MeasureError("no delays")
    if not time[0] <= edge <= time[-1]:
        raise MeasureError(f"the edge {edge:g} lies outside the trace, {time[0]:g} to {time[-1]:g}")
    errors = []
    for delay in delays:
        if not delay >= 0 or not math.isfinite(delay):
            raise MeasureError(f"delay: must be finite and not negative, not {delay:g}")
        if edge + delay > time[-1]:
            raise MeasureError(f"delay: {delay:g} after the edge {edge:g} reaches past the end of the trace, "
                               f"{time[-1]:g}")
        errors.append(value_at(time, values, edge + delay) - reference)
    return errors


def spread_extremes(table: dict[str, float]) -> tuple[tuple[str, float], tuple[str, float]]:
    """The largest and the smallest entry of a spread table, each with its name; a tie goes to the first."""
    if not table:
        raise MeasureError("no entries")
    for name, value in table.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name}: {value:g} is not finite, an unsettled run must be given as a large number")
    worst = best = None
    for name, value in table.items():
        if worst is None or value > worst[1]:
            worst = (name, value)
        if best is None or value < best[1]:
            best = (name, value)
    return worst, best
