import cmath
import math

import pytest

from fukara import measure

TAU = 2e-9
EDGE = 10e-9
END = 210e-9


def exponential(step=20.0, tau=TAU, points=4001):
    time = [END * i / (points - 1) for i in range(points)]
    values = [0.0 if t < EDGE else step * (1 - math.exp(-(t - EDGE) / tau)) for t in time]
    return time, values


def write(path, rows):
    path.write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
    return path


def test_wrdata_is_read(tmp_path):
    path = write(tmp_path / "a.txt", [(0, 1, 0, 2), (1e-9, 3, 1e-9, 4)])
    trace = measure.read_wrdata(path, 2)
    assert trace.time == [0, 1e-9]
    assert trace.columns == [[1, 3], [2, 4]]


@pytest.mark.parametrize("rows, message", [
    ([(0, 1, 0, 2), (1e-9, 3, 1e-9)], "3 fields"),
    ([(0, 1, 0, 2), (1e-9, 3, 2e-9, 4)], "scale columns differ"),
    ([(0, 1, 0, 2), (0, 3, 0, 4)], "does not increase"),
    ([(0, 1, 0, 2)], "fewer than two"),
    ([(0, 1, 0, 2), (1e-9, float("nan"), 1e-9, 4)], "not finite"),
])
def test_wrdata_garbled(tmp_path, rows, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wrdata(write(tmp_path / "a.txt", rows), 2)


def test_wrdata_not_a_number(tmp_path):
    (tmp_path / "a.txt").write_text("0 1 0 2\n1e-9 x 1e-9 4\n")
    with pytest.raises(measure.MeasureError, match="a.txt:2: a field is not a number"):
        measure.read_wrdata(tmp_path / "a.txt", 2)


def test_wrdata_missing(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "a.txt", 2)


def test_crossing():
    time, values = [0.0, 1.0, 2.0, 3.0], [0.0, 10.0, 10.0, 0.0]
    assert measure.crossing(time, values, 5.0, 0.0, rising=True) == pytest.approx(0.5)
    assert measure.crossing(time, values, 5.0, 0.0, rising=False) == pytest.approx(2.5)
    with pytest.raises(measure.MeasureError, match="no rising crossing"):
        measure.crossing(time, values, 5.0, 1.0, rising=True)


def test_final_value_of_a_ramp():
    time, values = [0.0, 10.0, 20.0], [0.0, 10.0, 20.0]
    assert measure.final_value(time, values, 20.0, 4.0) == pytest.approx(18.0)
    assert measure.final_value(time, values, 15.0, 10.0) == pytest.approx(10.0)
    with pytest.raises(measure.MeasureError, match="outside the trace"):
        measure.final_value(time, values, 20.0, 21.0)
    with pytest.raises(measure.MeasureError, match="window"):
        measure.final_value(time, values, 20.0, 0.0)


def test_settling_of_an_exponential_by_hand():
    time, values = exponential()
    expected = TAU * math.log(20 / 0.16)
    assert expected == pytest.approx(9.657e-9, rel=1e-3)
    assert measure.settling_time(time, values, EDGE, END, 0.16, 20e-9) == pytest.approx(expected, rel=2e-3)


def test_settling_of_a_falling_exponential():
    time, values = exponential()
    falling = [20.0 - value for value in values]
    expected = TAU * math.log(20 / 0.16)
    assert measure.settling_time(time, falling, EDGE, END, 0.16, 20e-9) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("blip, late", [(0.17, True), (0.15, False)])
def test_settling_with_a_blip_just_past_the_band(blip, late):
    time, values = exponential()
    index = 1905
    assert time[index] == pytest.approx(100e-9, abs=0.1e-9)
    values[index] += blip
    settle = measure.settling_time(time, values, EDGE, END, 0.16, 20e-9)
    if not late:
        assert settle == pytest.approx(TAU * math.log(20 / 0.16), rel=2e-3)
    else:
        assert time[index] - EDGE < settle < time[index + 1] - EDGE


def test_settling_that_never_ends_gives_the_level():
    time, values = exponential(tau=100e-9)
    assert measure.settling_time(time, values, EDGE, END, 0.16, 20e-9) == pytest.approx(END - EDGE)


def test_settling_refusals():
    time, values = exponential()
    with pytest.raises(measure.MeasureError, match="band"):
        measure.settling_time(time, values, EDGE, END, 0.0, 20e-9)
    with pytest.raises(measure.MeasureError, match="does not lie inside"):
        measure.settling_time(time, values, EDGE, END + 1e-9, 0.16, 20e-9)


SHOW = """\
Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
headroom 0.54
 PSP103VA: A simulator independent device loaded with OSDI
     device n.xdut.x65.nsg13_lv_p n.xdut.x64.nsg13_lv_p n.xdut.x63.nsg13_lv_p
      model xdut.x65:sg13g2_lv_pm xdut.x64:sg13g2_lv_pm xdut.x63:sg13g2_lv_pm
        vds              0.300000              -0.290000              0.250000
       vdss              0.180000              0.180000              0.200000

 PSP103VA: A simulator independent device loaded with OSDI
     device n.xdut.x62.nsg13_lv_p
      model xdut.x62:sg13g2_lv_pm
        vds              0.260000
       vdss              0.200000

headroom 0.58
 PSP103VA: A simulator independent device loaded with OSDI
     device n.xdut.x65.nsg13_lv_p
      model xdut.x65:sg13g2_lv_pm
        vds              0.1
       vdss              0.2
"""

NETLIST = """\
* a cell
.subckt copier4 vdd vcp iin icp1 icp2 icp3 ix
X65 ix vcp dix vdd sg13_lv_pmos w=6.25u l=0.5u
X64 dix vcp ix vdd
+ sg13_lv_pmos w=6.25u l=0.5u
X63 dix iin vdd vdd sg13_lv_pmos w=3.125u l=1u
X62 vdd iin dix vdd sg13_lv_pmos w=3.125u l=1u
Cw1 ix vdd 1f
.ends copier4
"""


def test_show_sections():
    sections = measure.show_sections(SHOW, "headroom")
    assert sorted(sections) == ["0.54", "0.58"]
    assert sections["0.54"]["x64"] == {"vds": -0.29, "vdss": 0.18}
    assert sections["0.54"]["x62"] == {"vds": 0.26, "vdss": 0.2}
    assert sections["0.58"] == {"x65": {"vds": 0.1, "vdss": 0.2}}


@pytest.mark.parametrize("old, new, message", [
    ("0.250000\n", "0.25x\n", "is not a number"),
    ("0.180000              0.200000", "0.180000", "2 values for 3 devices"),
    ("n.xdut.x62.nsg13_lv_p", "n.xother.x62.nsg13_lv_p", "not under xdut"),
    ("n.xdut.x62.nsg13_lv_p", "n.xdut.x62", "not under xdut"),
])
def test_show_garbled(old, new, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.show_sections(SHOW.replace(old, new, 1), "headroom")


def test_show_repeated_section():
    with pytest.raises(measure.MeasureError, match="a second table for headroom 0.54"):
        measure.show_sections(SHOW.replace("headroom 0.58", "headroom 0.54"), "headroom")


def test_subckt_mos():
    devices = measure.subckt_mos(NETLIST, "copier4")
    assert sorted(devices) == ["x62", "x63", "x64", "x65"]
    assert devices["x64"] == measure.Mos("x64", "dix", "vcp", "ix", "vdd", "sg13_lv_pmos")
    with pytest.raises(measure.MeasureError, match="no subcircuit scaler4"):
        measure.subckt_mos(NETLIST, "scaler4")
    with pytest.raises(measure.MeasureError, match="no device of the kit"):
        measure.subckt_mos(".subckt copier4 a b\nR1 a b 1k\n.ends\n", "copier4")


def test_least_margin_in_both_orders():
    devices = measure.subckt_mos(NETLIST, "copier4")
    table = measure.show_sections(SHOW, "headroom")["0.54"]
    assert measure.least_margin_mv(devices, table, "vcp", {"ix", "dix"}) == pytest.approx(110.0)
    swapped = dict(table, x65=table["x64"], x64=table["x65"])
    assert measure.least_margin_mv(devices, swapped, "vcp", {"ix", "dix"}) == pytest.approx(110.0)
    assert measure.least_margin_mv(devices, table, "iin", {"vdd", "dix"}) == pytest.approx(50.0)


def test_least_margin_refusals():
    devices = measure.subckt_mos(NETLIST, "copier4")
    table = measure.show_sections(SHOW, "headroom")["0.58"]
    with pytest.raises(measure.MeasureError, match="x64: vds or vdss missing"):
        measure.least_margin_mv(devices, table, "vcp", {"ix", "dix"})
    with pytest.raises(measure.MeasureError, match="no device with gate vcp between dcp1 and icp1"):
        measure.least_margin_mv(devices, table, "vcp", {"icp1", "dcp1"})


def test_ac_is_read(tmp_path):
    (tmp_path / "a.txt").write_text(" 1.00000000e+05 -2.65656948e-01 -1.42669519e+02 \n"
                                    " 2.00000000e+05  1.50000000e+00  0.00000000e+00 \n")
    trace = measure.read_ac(tmp_path / "a.txt", 1)
    assert trace.freq == [1e5, 2e5]
    assert trace.columns == [[complex(-0.265656948, -142.669519), complex(1.5, 0)]]


def test_ac_of_two_vectors(tmp_path):
    path = write(tmp_path / "a.txt", [(1e3, 1, 2, 1e3, 3, 4), (1e4, 5, 6, 1e4, 7, 8)])
    trace = measure.read_ac(path, 2)
    assert trace.freq == [1e3, 1e4]
    assert trace.columns == [[1 + 2j, 5 + 6j], [3 + 4j, 7 + 8j]]


@pytest.mark.parametrize("rows, message", [
    ([(1e3, 1, 2), (1e4, 3)], "a.txt:2: 2 fields where 3 were expected"),
    ([(1e3, 1, 2), (1e4, float("inf"), 4)], "a.txt:2: a value is not finite"),
    ([(1e3, 1, 2, 1e3, 3, 4), (1e4, 5, 6, 2e4, 7, 8)], "a.txt:2: the frequency columns differ"),
    ([(1e3, 1, 2), (1e3, 3, 4)], "a.txt:2: the frequency does not increase"),
    ([(1e3, 1, 2)], "a.txt: fewer than two points"),
    ([(0, 1, 2), (1e3, 3, 4)], "a.txt:1: the frequency 0 is not positive"),
])
def test_ac_garbled(tmp_path, rows, message):
    vectors = len(rows[0]) // 3
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_ac(write(tmp_path / "a.txt", rows), vectors)


def test_ac_not_a_number_or_missing(tmp_path):
    (tmp_path / "a.txt").write_text("1e3 1 2\n1e4 3 4j\n")
    with pytest.raises(measure.MeasureError, match="a.txt:2: a field is not a number"):
        measure.read_ac(tmp_path / "a.txt", 1)
    with pytest.raises(measure.MeasureError, match="no such file"):
        measure.read_ac(tmp_path / "b.txt", 1)


def log_grid(low, high, density=40):
    count = round(density * math.log10(high / low))
    return [low * (high / low) ** (k / count) for k in range(count + 1)]


def integrator_with_pole(unity, pole, freq):
    return [unity / (1j * w) / (1 + 1j * w / pole) for w in (2 * math.pi * f for f in freq)]


def crossover_and_margin(unity, pole):
    crossover = pole * math.sqrt((math.sqrt(1 + 4 * (unity / pole) ** 2) - 1) / 2)
    return crossover / (2 * math.pi), 90 - math.degrees(math.atan(crossover / pole))


def test_margin_of_an_integrator_with_one_pole():
    pole = 2 * math.pi * 2e6
    freq = log_grid(1e3, 1e9)
    slow = crossover_and_margin(pole / 2, pole)
    fast = crossover_and_margin(pole, pole)
    assert fast[1] == pytest.approx(51.83, abs=0.01)
    assert fast[0] > 1.5 * slow[0] and slow[1] - fast[1] > 10

    # a factor of 2 in the unity gain frequency moves both results well past the tolerances
    for unity, (crossover, margin) in [(pole / 2, slow), (pole, fast)]:
        found = measure.loop_margin(freq, integrator_with_pole(unity, pole, freq))
        assert found[0] == pytest.approx(crossover, rel=5e-3)
        assert found[1] == pytest.approx(margin, abs=0.3)


def test_margin_past_half_a_turn_of_delay():
    unity, delay = 2 * math.pi * 1e6, 2 / 3 / 1e6
    freq = log_grid(1e3, 1e8)
    loop = [unity / (2j * math.pi * f) * cmath.exp(-2j * math.pi * f * delay) for f in freq]
    crossover, margin = measure.loop_margin(freq, loop)
    assert crossover == pytest.approx(1e6, rel=5e-3)
    assert margin == pytest.approx(-150, abs=0.3)


@pytest.mark.parametrize("phases, expected", [
    ([-90, -90, -140, -160], (math.sqrt(1e11), 30.0)),
    ([-140, -160, -90, -90], (math.sqrt(1e7), 30.0)),
])
def test_margin_of_two_crossings_takes_the_least(phases, expected):
    freq, magnitudes = [1e3, 1e4, 1e5, 1e6], [2, 0.5, 2, 0.5]
    loop = [m * cmath.exp(1j * math.radians(phase)) for m, phase in zip(magnitudes, phases)]
    assert measure.loop_margin(freq, loop) == pytest.approx(expected)


@pytest.mark.parametrize("freq, loop, message", [
    ([1e3, 1e4], [0.5, 0.1], "at the lowest frequency, 1000 Hz, is below 1"),
    ([1e3, 1e4], [10, 1], "does not fall through 1 up to 10000 Hz"),
    ([1e3, 1e4], [10], "2 frequencies for 1 values"),
    ([1e3], [10], "fewer than two points"),
    ([1e3, 1e4], [10, complex(float("nan"), 0)], "not finite"),
    ([1e3, float("nan")], [10, 0.1], "not finite"),
    ([1e4, 1e3], [10, 0.1], "does not increase"),
    ([0, 1e3], [10, 0.1], "not positive"),
    ([1e3, 1e4], [10, 0], "zero at 10000 Hz"),
])
def test_margin_refusals(freq, loop, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.loop_margin(freq, loop)


def overshoot_of(damping):
    return math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


@pytest.mark.parametrize("damping, overshoot, margin", [(0.5, 0.163, 51.8), (0.6, 0.095, 59.2)])
def test_margin_from_overshoot_by_hand(damping, overshoot, margin):
    assert overshoot_of(damping) == pytest.approx(overshoot, abs=1e-3)
    assert measure.margin_from_overshoot(overshoot_of(damping)) == pytest.approx(margin, abs=0.05)


def test_margin_from_overshoot_of_a_simulated_loop():
    unity, pole, dt = 0.8, 1.0, 0.01

    # closed loop y'' + pole y' + unity pole y = unity pole, by rk4
    def slope(state):
        y, rate = state
        return rate, unity * pole * (1 - y) - pole * rate

    time, values, state = [0.0], [0.0], (0.0, 0.0)
    for k in range(6000):
        k1 = slope(state)
        k2 = slope([s + dt / 2 * d for s, d in zip(state, k1)])
        k3 = slope([s + dt / 2 * d for s, d in zip(state, k2)])
        k4 = slope([s + dt * d for s, d in zip(state, k3)])
        state = [s + dt / 6 * (a + 2 * b + 2 * c + d) for s, a, b, c, d in zip(state, k1, k2, k3, k4)]
        time.append((k + 1) * dt)
        values.append(state[0])
    simulated = measure.overshoot(time, values, 0.0, time[-1], 5.0)

    freq = log_grid(1e-4, 1e2)
    _, margin = measure.loop_margin(freq, integrator_with_pole(unity, pole, freq))
    assert measure.margin_from_overshoot(simulated) == pytest.approx(margin, abs=1.0)
    assert margin == pytest.approx(crossover_and_margin(unity, pole)[1], abs=0.3)


@pytest.mark.parametrize("overshoot", [0.0, 1.0])
def test_margin_from_overshoot_refusals(overshoot):
    with pytest.raises(measure.MeasureError, match="overshoot: must lie strictly between 0 and 1"):
        measure.margin_from_overshoot(overshoot)


def second_order(damping, natural=5e8, step=20.0, points=4001):
    time = [END * i / (points - 1) for i in range(points)]
    damped = natural * math.sqrt(1 - damping ** 2)
    values = [0.0 if t < EDGE else step * (1 - math.exp(-damping * natural * (t - EDGE))
                                            * math.sin(damped * (t - EDGE) + math.acos(damping))
                                            / math.sqrt(1 - damping ** 2)) for t in time]
    return time, values


@pytest.mark.parametrize("damping", [0.3, 0.5, 0.7])
def test_overshoot_of_a_second_order_step(damping):
    time, values = second_order(damping)
    expected = overshoot_of(damping)
    assert measure.overshoot(time, values, EDGE, END, 20e-9) == pytest.approx(expected, rel=1e-2)
    falling = [20.0 - value for value in values]
    assert measure.overshoot(time, falling, EDGE, END, 20e-9) == pytest.approx(expected, rel=1e-2)


def test_overshoot_of_a_first_order_step_is_zero():
    time, values = exponential()
    assert measure.overshoot(time, values, EDGE, END, 20e-9) == pytest.approx(0.0, abs=1e-12)


def test_overshoot_refusals():
    time, values = exponential()
    with pytest.raises(measure.MeasureError, match="step, 0, is too small"):
        measure.overshoot(time, [0.0] * len(time), EDGE, END, 20e-9)
    # a flat trace at a level of 20 whose mean differs from it by rounding only
    with pytest.raises(measure.MeasureError, match="is too small"):
        measure.overshoot(time, [20.0] * len(time), EDGE, END, 20e-9)
    with pytest.raises(measure.MeasureError, match="does not lie inside"):
        measure.overshoot(time, values, EDGE, END + 1e-9, 20e-9)
    with pytest.raises(measure.MeasureError, match="window: 3e-07 is longer than the step"):
        measure.overshoot(time, values, EDGE, END, 300e-9)
    with pytest.raises(measure.MeasureError, match="window: must be positive"):
        measure.overshoot(time, values, EDGE, END, 0.0)
    with pytest.raises(measure.MeasureError, match="4001 times for 4000 values"):
        measure.overshoot(time, values[1:], EDGE, END, 20e-9)


# booster outputs at rest

def test_conducting_samples_by_hand():
    samples = [{"down": 0.2e-9, "up": -0.5e-9}, {"down": 3e-9, "up": 0.0}, {"down": 0.0, "up": -2e-9}]
    assert measure.conducting_samples(samples) == 2
    assert measure.conducting_samples(samples, limit_a=2.5e-9) == 1
    assert measure.conducting_samples(samples, limit_a=5e-9) == 0


@pytest.mark.parametrize("value, count", [(1.01e-9, 1), (1e-9, 0), (-1.01e-9, 1), (-1e-9, 0)])
def test_conducting_samples_just_past_the_limit(value, count):
    assert measure.conducting_samples([{"down": value, "up": 0.0}]) == count
    assert measure.conducting_samples([{"down": 0.0, "up": value}]) == count


@pytest.mark.parametrize("samples, message", [
    ([], "no samples"),
    ([{"down": 0.0}, {}], "sample 2: no outputs"),
    ([{}], "sample 1: no outputs"),
    ([{"down": 0.0, "up": float("nan")}], "sample 1: up is not finite"),
    ([{"down": 0.0}, {"down": float("inf")}], "sample 2: down is not finite"),
    ([{"down": 0.0, "up": 0.0}, {"down": 0.0}], "sample 2: the outputs down are not those of sample 1, down, up"),
    ([{"down": 0.0}, {"down": 0.0, "up": 0.0}], "sample 2: the outputs down, up are not those of sample 1, down"),
])
def test_conducting_samples_refusals(samples, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.conducting_samples(samples)


def test_conducting_samples_refuses_a_limit_of_zero():
    with pytest.raises(measure.MeasureError, match="limit_a"):
        measure.conducting_samples([{"down": 1.0}], limit_a=0.0)


# on intervals

ON, OFF = 1e-6, 0.5e-6


def pulses(*corners):
    """A trace whose points are the (time in ns, current in A) corners."""
    return [t * 1e-9 for t, _ in corners], [value for _, value in corners]


def test_on_intervals_of_two_pulses_by_hand():
    # on through 1 uA at 11 ns and 31 ns, off through 0.5 uA at 14.75 ns and 34.75 ns
    time, current = pulses((0, 0), (10, 0), (12, 2e-6), (14, 2e-6), (15, 0), (30, 0), (32, -2e-6), (34, -2e-6),
                           (35, 0), (100, 0))
    edge = measure.on_intervals(time, current, 5e-9, 100e-9, ON, OFF, 20e-9)
    assert edge.count == 2
    assert edge.last_release == pytest.approx(34.75e-9, rel=1e-9)
    assert edge.toggling is False
    later = measure.on_intervals(time, current, 20e-9, 100e-9, ON, OFF, 20e-9)
    assert later.count == 1 and later.last_release == pytest.approx(34.75e-9, rel=1e-9)
    first = measure.on_intervals(time, current, 0.0, 25e-9, ON, OFF, 5e-9)
    assert first.count == 1 and first.last_release == pytest.approx(14.75e-9, rel=1e-9)
    quiet = measure.on_intervals(time, current, 40e-9, 100e-9, ON, OFF, 20e-9)
    assert quiet == measure.Edge(0, None, False)


@pytest.mark.parametrize("first, second", [(2e-6, 5e-6), (5e-6, 2e-6)])
def test_on_intervals_release_is_the_last_whatever_the_heights(first, second):
    # off through 0.5 uA 0.75 ns after 34 ns from 2 uA, 0.9 ns after it from 5 uA
    time, current = pulses((0, 0), (10, 0), (12, first), (14, first), (15, 0), (30, 0), (32, second),
                           (34, second), (35, 0), (100, 0))
    edge = measure.on_intervals(time, current, 0.0, 100e-9, ON, OFF, 20e-9)
    assert edge.count == 2
    assert edge.last_release == pytest.approx({2e-6: 34.75e-9, 5e-6: 34.9e-9}[second], rel=1e-9)


@pytest.mark.parametrize("peak, count", [(1.01e-6, 1), (1e-6, 0)])
def test_on_intervals_just_past_the_on_level(peak, count):
    time, current = pulses((0, 0), (10, 0), (12, peak), (14, 0), (100, 0))
    edge = measure.on_intervals(time, current, 0.0, 100e-9, ON, OFF, 20e-9)
    assert edge.count == count
    assert (edge.last_release is None) == (count == 0)


@pytest.mark.parametrize("dip, count", [(0.5e-6, 1), (0.49e-6, 2)])
def test_on_intervals_just_past_the_off_level(dip, count):
    # a dip to the off level holds the interval, one just below it ends it, and the rise that follows begins another
    time, current = pulses((0, 0), (10, 0), (12, 2e-6), (14, 2e-6), (15, dip), (17, dip), (18, 2e-6), (20, 2e-6),
                           (22, 0), (100, 0))
    edge = measure.on_intervals(time, current, 0.0, 100e-9, ON, OFF, 20e-9)
    assert edge.count == count
    # off through 0.5 uA at 20 + 2 x 0.75 ns
    assert edge.last_release == pytest.approx(21.5e-9, rel=1e-9)


def test_on_intervals_counts_an_interval_on_at_the_start():
    time, current = pulses((0, 0), (10, 0), (12, 2e-6), (20, 2e-6), (22, 0), (100, 0))
    edge = measure.on_intervals(time, current, 15e-9, 100e-9, ON, OFF, 20e-9)
    assert edge.count == 1
    assert edge.last_release == pytest.approx(21.5e-9, rel=1e-9)
    # between the levels after an on interval the output is still on; off through 0.5 uA at 20 + 2 x 0.3 / 0.8 ns
    time, current = pulses((0, 2e-6), (10, 2e-6), (11, 0.8e-6), (20, 0.8e-6), (22, 0), (100, 0))
    held = measure.on_intervals(time, current, 15e-9, 100e-9, ON, OFF, 20e-9)
    assert held.count == 1 and held.last_release == pytest.approx(20.75e-9, rel=1e-9)
    # and off when it never rose above the on level
    time, current = pulses((0, 0.8e-6), (20, 0.8e-6), (22, 0), (100, 0))
    assert measure.on_intervals(time, current, 15e-9, 100e-9, ON, OFF, 20e-9) == measure.Edge(0, None, False)


def test_on_intervals_splits_a_change_of_sign_between_two_points():
    # from +2 uA to -2 uA in one step the current passes through zero, so the output lets go and turns on again
    time, current = pulses((0, 0), (10, 0), (11, 2e-6), (12, -2e-6), (13, 0), (100, 0))
    edge = measure.on_intervals(time, current, 0.0, 100e-9, ON, OFF, 20e-9)
    assert edge.count == 2
    assert edge.last_release == pytest.approx(12.75e-9, rel=1e-9)


def test_on_intervals_of_a_square_wave_toggle():
    # 4 uA for 5 ns of every 10 ns over the whole trace, in points half a nanosecond apart
    time = [k * 0.5e-9 for k in range(401)]
    current = [4e-6 if (k // 10) % 2 else 0.0 for k in range(401)]
    edge = measure.on_intervals(time, current, 0.0, 200e-9, ON, OFF, 30e-9)
    assert edge.toggling is True
    assert edge.count == 20
    # the last fall, from 199.5 ns to 200 ns, passes 0.5 uA seven eighths of the way
    assert edge.last_release == pytest.approx(199.9375e-9, rel=1e-9)
    assert measure.on_intervals(time, current, 0.0, 200e-9, ON, OFF, 2e-9).toggling is True


@pytest.mark.parametrize("release, toggling", [(79.99, False), (80.01, True)])
def test_on_intervals_toggling_just_past_the_quiet_time(release, toggling):
    # the last 20 ns of a window ending at 100 ns begin at 80 ns
    time, current = pulses((0, 0), (10, 0), (11, 2e-6), (release - 0.0075, 2e-6), (release + 0.0025, 0), (101, 0))
    edge = measure.on_intervals(time, current, 0.0, 100e-9, ON, OFF, 20e-9)
    assert edge.toggling is toggling
    assert edge.last_release == pytest.approx(release * 1e-9, rel=1e-9)


def test_on_intervals_on_at_the_end_toggles():
    time, current = pulses((0, 0), (90, 0), (92, 2e-6), (100, 2e-6))
    edge = measure.on_intervals(time, current, 0.0, 100e-9, ON, OFF, 20e-9)
    assert edge == measure.Edge(1, None, True)


@pytest.mark.parametrize("change, message", [
    ({"on_a": 0.5e-6}, "off_a 5e-07 and on_a 5e-07: must be positive with off_a below on_a"),
    ({"off_a": 2e-6}, "off_a below on_a"),
    ({"off_a": 0.0}, "must be positive"),
    ({"off_a": -0.5e-6, "on_a": -1e-6}, "must be positive"),
    ({"start": -1e-9}, "window -1e-09 to 1e-07 does not lie inside"),
    ({"end": 101e-9}, "does not lie inside"),
    ({"start": 50e-9, "end": 50e-9}, "does not lie inside"),
    ({"quiet": 100e-9}, "quiet: 1e-07 must be positive and shorter than the window"),
    ({"quiet": 0.0}, "quiet"),
])
def test_on_intervals_refusals(change, message):
    time, current = pulses((0, 0), (10, 0), (12, 2e-6), (14, 0), (100, 0))
    arguments = dict(start=0.0, end=100e-9, on_a=ON, off_a=OFF, quiet=20e-9) | change
    with pytest.raises(measure.MeasureError, match=message):
        measure.on_intervals(time, current, **arguments)


@pytest.mark.parametrize("time, current, message", [
    ([0.0, 1e-9, 2e-9], [0.0, 1e-6], "3 times for 2 values"),
    ([0.0], [0.0], "fewer than two points"),
    ([0.0, 1e-9, 2e-9], [0.0, float("nan"), 0.0], "not finite"),
    ([0.0, 2e-9, 1e-9], [0.0, 0.0, 0.0], "does not increase"),
])
def test_on_intervals_garbled_traces(time, current, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.on_intervals(time, current, 0.0, 1e-9, ON, OFF, 0.5e-9)


# ripple and tail

def test_ripple_by_hand():
    time, values = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0], [5.0, 3.0, 4.0, 3.5, 4.5, 4.0]
    assert measure.ripple(time, values, 1.0, 5.0) == pytest.approx(1.5)
    # at 0.5 the trace passes 4, which the span starting there brings in
    assert measure.ripple(time, values, 0.5, 3.0) == pytest.approx(1.0)
    assert measure.ripple(time, values, 1.5, 2.5) == pytest.approx(0.5)


@pytest.mark.parametrize("values", [[0.0, 2.0, -1.0, 0.0], [0.0, -1.0, 2.0, 0.0]])
def test_ripple_in_both_orders(values):
    assert measure.ripple([0.0, 1.0, 2.0, 3.0], values, 0.0, 3.0) == pytest.approx(3.0)


@pytest.mark.parametrize("end, expected", [(2.0, 3.0), (1.99, 2.97)])
def test_ripple_just_past_the_end_of_the_span(end, expected):
    # the peak of -1 at 2 is inside a span ending at 2, and a span ending at 1.99 sees -0.97
    time, values = [0.0, 1.0, 2.0, 3.0], [0.0, 2.0, -1.0, 0.0]
    assert measure.ripple(time, values, 1.0, end) == pytest.approx(expected)


@pytest.mark.parametrize("time, values, start, end, message", [
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 1.0, 1.0, "span 1 to 1 is empty"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 1.5, 1.0, "is empty"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5, 2.5, "does not lie inside"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 0.0, 1.0, "3 times for 2 values"),
    ([0.0, 1.0, 2.0], [0.0, float("inf"), 0.0], 0.0, 1.0, "not finite"),
])
def test_ripple_refusals(time, values, start, end, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.ripple(time, values, start, end)


def test_tail_error_by_hand():
    time, values = exponential()
    # 20 (1 - exp(-t / 2 ns)) less 20 at 2, 4 and 10 ns after the edge
    errors = measure.tail_error(time, values, EDGE, [2e-9, 4e-9, 10e-9], 20.0)
    expected = [-20 * math.exp(-1), -20 * math.exp(-2), -20 * math.exp(-5)]
    assert expected[0] == pytest.approx(-7.358, abs=1e-3)
    assert errors == pytest.approx(expected, rel=1e-3)
    # between two points the value is interpolated
    assert measure.tail_error([0.0, 1.0, 3.0], [0.0, 2.0, 6.0], 0.5, [0.0, 1.5], 1.0) == pytest.approx([0.0, 3.0])


@pytest.mark.parametrize("delay, works", [(1.0, True), (1.01, False)])
def test_tail_error_just_past_the_end(delay, works):
    time, values = [0.0, 1.0, 2.0], [0.0, 1.0, 4.0]
    if works:
        assert measure.tail_error(time, values, 1.0, [delay], 1.5) == pytest.approx([2.5])
    else:
        with pytest.raises(measure.MeasureError, match="delay: 1.01 after the edge 1 reaches past the end"):
            measure.tail_error(time, values, 1.0, [0.5, delay], 1.5)


@pytest.mark.parametrize("edge, delays, reference, message", [
    (1.0, [0.5], float("nan"), "reference: nan is not finite"),
    (1.0, [0.5], float("inf"), "not finite"),
    (1.0, [], 0.0, "no delays"),
    (1.0, [-0.1], 0.0, "delay: must be finite and not negative, not -0.1"),
    (1.0, [float("nan")], 0.0, "delay"),
    (2.5, [0.0], 0.0, "edge 2.5 lies outside the trace"),
])
def test_tail_error_refusals(edge, delays, reference, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.tail_error([0.0, 1.0, 2.0], [0.0, 1.0, 4.0], edge, delays, reference)


def test_tail_error_garbled_trace():
    with pytest.raises(measure.MeasureError, match="3 times for 2 values"):
        measure.tail_error([0.0, 1.0, 2.0], [0.0, 1.0], 0.0, [1.0], 0.0)


# spread of settling times

@pytest.mark.parametrize("table", [{"tt": 20e-9, "ss": 35e-9, "ff": 12e-9}, {"ff": 12e-9, "tt": 20e-9, "ss": 35e-9},
                                   {"ss": 35e-9, "tt": 20e-9, "ff": 12e-9}])
def test_spread_extremes_in_any_order(table):
    assert measure.spread_extremes(table) == (("ss", 35e-9), ("ff", 12e-9))


def test_spread_extremes_of_a_tie_and_of_one_entry():
    assert measure.spread_extremes({"a": 20e-9, "b": 20e-9}) == (("a", 20e-9), ("a", 20e-9))
    assert measure.spread_extremes({"b": 20e-9, "a": 20e-9, "c": 10e-9}) == (("b", 20e-9), ("c", 10e-9))
    assert measure.spread_extremes({"tt": 1.0}) == (("tt", 1.0), ("tt", 1.0))


def test_spread_extremes_just_apart():
    assert measure.spread_extremes({"a": 20e-9, "b": 20.01e-9}) == (("b", 20.01e-9), ("a", 20e-9))


@pytest.mark.parametrize("table, message", [
    ({}, "no entries"),
    ({"tt": 20e-9, "ss": float("nan")}, "ss: nan is not finite, an unsettled run must be given as a large number"),
    ({"tt": float("inf")}, "tt: inf is not finite"),
])
def test_spread_extremes_refusals(table, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.spread_extremes(table)
