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
