import math
from pathlib import Path

import pytest

from fukara import chars, predict, record
from fukara.chars import Point


def point(vgs=0.5, gm_id=10.0, gds_id=0.2, cgg_per_w=7.0):
    return Point(vgs, 1.0, gm_id, gds_id, cgg_per_w, 200.0)


class FlatTable:
    """A table whose every lookup returns one fixed point, so that each expected value is plain arithmetic."""

    def __init__(self, copier_point, cascode_point, copier_l_um):
        self.points = {copier_l_um: copier_point}
        self.other = cascode_point
        self.calls = []

    def at_current(self, l_um, vds_v, id_per_w_ua_um):
        self.calls.append((l_um, round(vds_v, 6), id_per_w_ua_um))
        return self.points.get(l_um, self.other)


def test_gate_line_counts_every_device_and_unit(record_data):
    record_data["folds"] = 2
    record_data["groups"]["copier"].update(w_um=5.0, l_um=0.5, units=3)
    # three devices of three units of 5 um at 7 fF/um
    sized = record.parse(record_data)
    assert predict.gate_line_ff(sized.folds, sized.groups["copier"], point()) == pytest.approx(3 * 15 * 7.0, rel=1e-9)


def test_copy_error_by_hand(committed):
    copier_l = committed.groups["copier"].l_um
    table = FlatTable(point(vgs=0.45, gds_id=0.15), point(vgs=0.4, gm_id=15.0, gds_id=0.6), copier_l)
    branch = predict.copier_branch(committed, table, 14.0, 1.2, 0.6, 0.25)
    # iin at 1.2 - 0.45 = 0.75 V, 0.15 V above out; 14 uA x 0.15 / V x (0.6 / 15) x 0.15 V
    assert branch.input_v == pytest.approx(0.75, abs=1e-12)
    assert branch.cascode_vsd_v == pytest.approx(1.2 - 0.25 - 0.6, abs=1e-12)
    assert predict.copy_error_ua(branch) == pytest.approx(14 * 0.15 * 0.04 * 0.15, rel=1e-9)
    copier_w = committed.groups["copier"].total_w_um
    assert (copier_l, 0.25, 14.0 / copier_w) in table.calls


def test_copy_error_sense(committed):
    copier_l = committed.groups["copier"].l_um
    table = FlatTable(point(vgs=0.45), point(vgs=0.4, gm_id=15.0, gds_id=0.6), copier_l)
    # an output below iin carries more current than the input, one above it less
    low = predict.copier_branch(committed, table, 14.0, 1.2, 0.6, 0.25)
    high = predict.copier_branch(committed, table, 14.0, 1.2, 0.9, 0.25)
    assert predict.copy_error_ua(low) > 0 > predict.copy_error_ua(high)


def test_copier_branch_refuses_no_current(committed):
    table = FlatTable(point(), point(), committed.groups["copier"].l_um)
    with pytest.raises(predict.PredictError, match="current_ua"):
        predict.copier_branch(committed, table, 0.0, 1.2, 0.6, 0.25)


UT_27C = 8.617333262e-5 * 300.15


def weak_line(cap_ff=1000.0, slope_factor=1.25):
    return predict.GateLine(cap_ff, 1 / (slope_factor * UT_27C), 22.0, slope_factor, 27.0)


def test_gm_id_interpolation_by_hand():
    n_ut = 1.25 * UT_27C
    line = predict.GateLine(1000.0, 0.5 / n_ut, 10.0, 1.25, 27.0)
    assert line.gm_id_at(10.0) == pytest.approx(0.5 / n_ut, rel=1e-9)
    # inversion coefficient 2 at 10 uA, so 8 at 40 uA
    assert line.gm_id_at(40.0) == pytest.approx(2 / (1 + 33 ** 0.5) / n_ut, rel=1e-9)
    assert line.gm_id_at(0.001) == pytest.approx(1 / n_ut, rel=1e-3)


def test_rise_in_weak_inversion_by_hand():
    # logistic charging of the gate line: t = (n UT C / If) (ln((If - band) / band) + ln((If - I0) / I0))
    tau_ns = 1.25 * UT_27C * 1e-12 / 22e-6 * 1e9
    expected = tau_ns * (math.log(21.84 / 0.16) + math.log(20 / 2))
    assert expected == pytest.approx(10.60, abs=0.01)
    assert predict.rise_settling_ns(weak_line(), 2.0, 22.0, 0.16) == pytest.approx(expected, rel=2e-3)


def test_fall_in_weak_inversion_by_hand():
    tau_ns = 1.25 * UT_27C * 1e-12 / 2e-6 * 1e9
    expected = tau_ns * math.log((1 / 22 - 1 / 2) / (1 / 2.16 - 1 / 2))
    assert predict.fall_settling_ns(weak_line(), 22.0, 2.0, 0.16) == pytest.approx(expected, rel=2e-3)
    tail_ns = 1.25 * UT_27C * 1e-12 * (1 / 0.16e-6 - 1 / 22e-6) * 1e9
    assert predict.fall_settling_ns(weak_line(), 22.0, 0.0, 0.16) == pytest.approx(tail_ns, rel=2e-3)


def test_falling_tail_by_hand():
    # 1.25 x 25.87 mV x 1 pF / 10 ns
    assert predict.falling_tail_ua(weak_line(), 10.0) == pytest.approx(3.2331, rel=2e-4)
    assert predict.falling_tail_ua(weak_line(2000.0), 20.0) == pytest.approx(3.2331, rel=2e-4)


def test_strong_inversion_is_slower_than_weak():
    strong = predict.GateLine(1000.0, 10.0, 22.0, 1.25, 27.0)
    weak = predict.rise_settling_ns(weak_line(), 2.0, 22.0, 0.16)
    assert predict.rise_settling_ns(strong, 2.0, 22.0, 0.16) > 1.5 * weak


@pytest.mark.parametrize("field, value", [("cap_ff", 0.0), ("cap_ff", -1.0), ("gm_id", 0.0), ("at_ua", 0.0),
                                          ("slope_factor", 0.99), ("temp_c", -274.0)])
def test_gate_line_refused(field, value):
    values = {"cap_ff": 1000.0, "gm_id": 10.0, "at_ua": 22.0, "slope_factor": 1.25, "temp_c": 27.0}
    values[field] = value
    with pytest.raises(predict.PredictError, match=field):
        predict.GateLine(**values)


def test_gm_id_just_past_weak_inversion_refused():
    limit = 1 / (1.25 * UT_27C)
    predict.GateLine(1000.0, limit * 0.999, 22.0, 1.25, 27.0)
    with pytest.raises(predict.PredictError, match="weak-inversion limit"):
        predict.GateLine(1000.0, limit * 1.001, 22.0, 1.25, 27.0)


def test_settling_limits():
    line = weak_line()
    assert predict.rise_settling_ns(line, 1e-6, 20.0, 0.16) > predict.rise_settling_ns(line, 2.0, 22.0, 0.16)
    with pytest.raises(predict.PredictError, match="start_ua"):
        predict.rise_settling_ns(line, 0.0, 20.0, 0.16)
    with pytest.raises(predict.PredictError, match="final_ua"):
        predict.rise_settling_ns(line, 2.0, 2.16, 0.16)
    predict.rise_settling_ns(line, 2.0, 2.17, 0.16)
    with pytest.raises(predict.PredictError, match="band_ua"):
        predict.rise_settling_ns(line, 2.0, 22.0, 0.0)
    with pytest.raises(predict.PredictError, match="final_ua"):
        predict.fall_settling_ns(line, 22.0, -0.01, 0.16)
    with pytest.raises(predict.PredictError, match="start_ua"):
        predict.fall_settling_ns(line, 2.16, 2.0, 0.16)
    with pytest.raises(predict.PredictError, match="time_ns"):
        predict.falling_tail_ua(line, 0.0)


def group(w_um, l_um, fingers, units):
    return record.DeviceGroup(model="sg13_lv_pmos", w_um=w_um, l_um=l_um, fingers=fingers, units=units)


def test_device_sigma_by_hand():
    # 25 um2 in 8 fingers of 3.125 um by 1 um, gm/ID 14
    threshold = 14 * 2.2e-3 / 5
    factor = 0.0033 / 5
    width = 0.004 / 3.125 / 8 ** 0.5
    length = 0.002 / 1 / 8 ** 0.5
    expected = 100 * math.sqrt(threshold ** 2 + factor ** 2 + width ** 2 + length ** 2)
    assert expected == pytest.approx(0.6252, abs=1e-4)
    assert predict.device_sigma_pct(group(6.25, 1.0, 2, 4), 14.0) == pytest.approx(expected, rel=1e-9)
    device = (group(6.25, 1.0, 2, 4), 14.0)
    assert predict.pair_sigma_pct(device, device) == pytest.approx(expected * 2 ** 0.5, rel=1e-9)


def test_nmos_constants_differ():
    nmos = record.DeviceGroup(model="sg13_lv_nmos", w_um=6.25, l_um=1.0, fingers=2, units=4)
    assert predict.device_sigma_pct(nmos, 14.0) > 1.7 * predict.device_sigma_pct(group(6.25, 1.0, 2, 4), 14.0)


def test_worst_pair_picks_the_larger_sigma_in_both_orders():
    reference = (group(6.25, 1.0, 2, 4), 14.0)
    small, large = (group(6.25, 1.0, 2, 2), 14.0), (group(6.25, 1.0, 2, 8), 14.0)
    expected = predict.pair_sigma_pct(reference, small)
    assert expected > predict.pair_sigma_pct(reference, large)
    assert predict.worst_pair_sigma_pct(reference, [small, large]) == expected
    assert predict.worst_pair_sigma_pct(reference, [large, small]) == expected
    assert predict.pair_sigma_pct(small, large) == predict.pair_sigma_pct(large, small)


def test_mismatch_refusals():
    with pytest.raises(predict.PredictError, match="copies"):
        predict.worst_pair_sigma_pct((group(6.25, 1.0, 2, 4), 14.0), [])
    with pytest.raises(predict.PredictError, match="gm_id"):
        predict.device_sigma_pct(group(6.25, 1.0, 2, 4), 0.0)


def fast_node(cap_ff=30.0, current_ua=3.0):
    return predict.LoopNode("fast node", current_ua, 8.0, cap_ff)


def regulated_loop(nodes=(), gate_cap_ff=1243.0, current_ua=22.0, gain_k=2.0):
    return predict.RegulatedLoop(current_ua, 8.1, gate_cap_ff, gain_k, tuple(nodes))


def test_regulated_loop_by_hand():
    # gm 178.2 uS, integrator 2 x 178.2 uS / 1243 fF, node pole 24 uS / 30 fF, all in Mrad/s
    integrator = 2 * 178.2e-6 / 1243e-15 / 1e6
    pole = 24e-6 / 30e-15 / 1e6
    crossover = math.sqrt(pole ** 2 / 2 * (math.sqrt(1 + 4 * integrator ** 2 / pole ** 2) - 1))
    margin = 90 - math.degrees(math.atan(crossover / pole))
    assert crossover == pytest.approx(271.5, abs=0.1)
    assert margin == pytest.approx(71.25, abs=0.01)

    loop = regulated_loop([fast_node()])
    assert loop.nodes[0].pole_mrad_s == pytest.approx(pole, rel=1e-9)
    assert loop.integrator_mrad_s == pytest.approx(integrator, rel=1e-9)
    assert loop.crossover_mrad_s() == pytest.approx(crossover, rel=1e-3)
    assert loop.crossover_mhz() == pytest.approx(crossover / (2 * math.pi), rel=1e-3)
    assert loop.phase_margin_deg() == pytest.approx(margin, abs=0.1)
    # half the integrator would cross near 141 Mrad/s
    assert loop.crossover_mrad_s() > 1.5 * 141.2


def test_regulated_loop_without_nodes():
    loop = regulated_loop()
    assert loop.crossover_mrad_s() == loop.integrator_mrad_s
    assert loop.crossover_mrad_s() == pytest.approx(2 * 8.1 * 22e-6 / 1243e-15 / 1e6, rel=1e-12)
    assert loop.phase_margin_deg() == 90


def test_regulated_loop_node_order():
    first, second = fast_node(), predict.LoopNode("diode node", 22.0, 10.0, 400.0)
    forward, backward = regulated_loop([first, second]), regulated_loop([second, first])
    assert forward.crossover_mrad_s() == pytest.approx(backward.crossover_mrad_s(), rel=1e-12)
    assert forward.phase_margin_deg() == pytest.approx(backward.phase_margin_deg(), abs=1e-9)
    assert forward.phase_margin_deg() < regulated_loop([first]).phase_margin_deg()


@pytest.mark.parametrize("build, field", [
    (lambda: regulated_loop(gate_cap_ff=0.0), "gate_cap_ff"),
    (lambda: regulated_loop(gate_cap_ff=-1243.0), "gate_cap_ff"),
    (lambda: regulated_loop(current_ua=0.0), "current_ua"),
    (lambda: regulated_loop(gain_k=0.0), "gain_k"),
    (lambda: fast_node(cap_ff=0.0), "fast node: cap_ff"),
    (lambda: fast_node(cap_ff=-3.0), "fast node: cap_ff"),
    (lambda: fast_node(current_ua=0.0), "fast node: current_ua"),
])
def test_regulated_loop_refused(build, field):
    with pytest.raises(predict.PredictError, match=field):
        build()


def test_regulated_loop_refuses_a_pole_below_the_bracket():
    # a pole at 1e-12 Mrad/s leaves |L| near 0.01 at a millionth of the integrator frequency
    slow = predict.LoopNode("slow node", 1e-6, 1.0, 1e9)
    with pytest.raises(predict.PredictError, match="nodes"):
        regulated_loop([slow]).crossover_mrad_s()


# booster

SS_TABLE = Path(__file__).resolve().parent.parent / "tables/sg13_lv_pmos.mos_ss.txt"


@pytest.fixture(scope="module")
def ss_table():
    return chars.load(SS_TABLE)


def test_dead_zone_grows_with_the_ratio(ss_table):
    wide = predict.dead_zone_mv(ss_table, 1.4, 0.3, 0.5, 2.0)
    narrow = predict.dead_zone_mv(ss_table, 1.4, 0.3, 0.5, 1.5)
    assert wide > narrow > 0
    assert predict.dead_zone_mv(ss_table, 1.4, 0.3, 0.5, 1.01) < narrow


@pytest.mark.parametrize("ratio", [1.5, 2.0])
def test_dead_zone_in_weak_inversion_by_hand(ss_table, ratio):
    # n UT ln r at 125 C: 1.25 x 8.617e-5 x 398.15 V x ln 2 = 29.73 mV
    expected = 1.25 * 8.617333262e-5 * 398.15 * math.log(ratio) * 1000
    assert {1.5: 17.39, 2.0: 29.73}[ratio] == pytest.approx(expected, abs=0.01)
    assert ss_table.at_current(1.4, 0.3, 1e-3).gm_id_per_v > 20
    assert predict.dead_zone_mv(ss_table, 1.4, 0.3, 1e-3, ratio) == pytest.approx(expected, rel=0.3)


def test_dead_zone_by_hand_on_a_linear_table():
    # VGS of 0.4 V at 1 uA/um rising 0.1 V for every uA/um
    class LinearTable:
        path = Path("linear.txt")

        def current_span(self, l_um, vds_v):
            return 0.1, 10.0

        def at_current(self, l_um, vds_v, id_per_w_ua_um):
            return Point(0.3 + 0.1 * id_per_w_ua_um, id_per_w_ua_um, 10.0, 0.1, 1.0, 100.0)

    assert predict.dead_zone_mv(LinearTable(), 1.0, 0.3, 2.0, 1.5) == pytest.approx(100.0, rel=1e-9)
    assert predict.dead_zone_mv(LinearTable(), 1.0, 0.3, 5.0, 2.0) == pytest.approx(500.0, rel=1e-9)
    with pytest.raises(predict.PredictError, match="5.01 and 2 times it must lie inside the span 0.1 to 10 uA/um"):
        predict.dead_zone_mv(LinearTable(), 1.0, 0.3, 5.01, 2.0)


@pytest.mark.parametrize("ratio", [1.0, 0.5, -2.0])
def test_dead_zone_refuses_a_ratio_of_one_or_less(ss_table, ratio):
    with pytest.raises(predict.PredictError, match=f"ratio: {ratio:g} must lie above 1, or the dead zone would be "
                                                   f"empty"):
        predict.dead_zone_mv(ss_table, 1.4, 0.3, 0.5, ratio)


def test_dead_zone_refuses_a_density_outside_the_table(ss_table):
    least, most = ss_table.current_span(1.4, 0.3)
    with pytest.raises(predict.PredictError, match="density_ua_um: .* lie inside the span .* sg13_lv_pmos.mos_ss.txt "
                                                   "at L 1.4 um and VDS 0.3 V"):
        predict.dead_zone_mv(ss_table, 1.4, 0.3, most / 1.9, 2.0)
    with pytest.raises(predict.PredictError, match="density_ua_um"):
        predict.dead_zone_mv(ss_table, 1.4, 0.3, least * 0.99, 2.0)
    with pytest.raises(predict.PredictError, match="density_ua_um: must be positive"):
        predict.dead_zone_mv(ss_table, 1.4, 0.3, 0.0, 2.0)
    predict.dead_zone_mv(ss_table, 1.4, 0.3, most / 2.01, 2.0)


def test_release_error_by_hand():
    # 30 mV over 50 kOhm
    assert predict.release_error_ua(30.0, 50.0) == pytest.approx(0.6, rel=1e-9)
    assert predict.release_error_ua(0.0, 50.0) == 0.0


@pytest.mark.parametrize("dead_zone, resistor, message", [
    (30.0, 0.0, "resistor_kohm: must be positive, not 0"),
    (30.0, -50.0, "resistor_kohm: must be positive, not -50"),
    (-0.1, 50.0, "dead_zone_mv: must not be negative, not -0.1"),
    (float("nan"), 50.0, "dead_zone_mv: must not be negative, not nan"),
])
def test_release_error_refusals(dead_zone, resistor, message):
    with pytest.raises(predict.PredictError, match=message):
        predict.release_error_ua(dead_zone, resistor)


def test_passive_tail_of_complex_roots_by_hand():
    # R Cf CG = 50e3 x 40e-15 x 1250e-15 = 2.5e-21 s2/S, Cf + CG = 1.29e-12 F, gm = 219e-6 S
    # (1.29e-12)^2 = 1.664e-24 lies below 4 x 2.5e-21 x 219e-6 = 2.19e-24, so the rate is 1.29e-12 / 5e-21
    rate = 1.29e-12 / 5e-21
    expected = math.log(4 / 0.16) / rate * 1e9
    assert expected == pytest.approx(12.476, abs=1e-3)
    assert predict.passive_tail_ns(1250.0, 40.0, 219.0, 50.0, 4.0, 0.16) == pytest.approx(expected, rel=1e-6)


def test_passive_tail_of_real_roots_by_hand():
    # at 20 kOhm R Cf CG = 1e-21, and 1.664e-24 lies above 4 x 1e-21 x 219e-6 = 8.76e-25
    square, linear, constant = 1e-21, 1.29e-12, 219e-6
    rate = (linear - math.sqrt(linear ** 2 - 4 * square * constant)) / (2 * square)
    assert rate == pytest.approx(2.0112e8, rel=1e-4)
    expected = math.log(4 / 0.16) / rate * 1e9
    assert expected == pytest.approx(16.005, abs=1e-3)
    assert predict.passive_tail_ns(1250.0, 40.0, 219.0, 20.0, 4.0, 0.16) == pytest.approx(expected, rel=1e-6)
    # with a tiny resistor the gate line alone sets the rate, gm / (Cf + CG)
    assert predict.passive_decay_per_ns(1250.0, 40.0, 219.0, 1e-6) == pytest.approx(219e-6 / 1.29e-12 * 1e-9,
                                                                                     rel=1e-6)


def test_passive_tail_meets_at_the_double_root():
    # R = (Cf + CG)^2 / (4 Cf CG gm) = 1.6641e-24 / 4.38e-29 Ohm, where both branches give (Cf + CG) / (2 R Cf CG)
    critical = 1.6641e-24 / 4.38e-29 / 1e3
    assert critical == pytest.approx(37.99, abs=0.01)
    double = 1.29e-12 / (2 * critical * 1e3 * 40e-15 * 1250e-15) * 1e-9
    for resistor in (critical * (1 - 1e-9), critical * (1 + 1e-9)):
        assert predict.passive_decay_per_ns(1250.0, 40.0, 219.0, resistor) == pytest.approx(double, rel=1e-3)


def test_passive_tail_inside_the_band_is_zero():
    assert predict.passive_tail_ns(1250.0, 40.0, 219.0, 50.0, 0.16, 0.16) == 0.0
    assert predict.passive_tail_ns(1250.0, 40.0, 219.0, 50.0, 0.1, 0.16) == 0.0
    assert predict.passive_tail_ns(1250.0, 40.0, 219.0, 50.0, 0.1601, 0.16) > 0


@pytest.mark.parametrize("index, name", [(0, "gate_cap_ff"), (1, "fast_cap_ff"), (2, "gm_us"), (3, "resistor_kohm"),
                                         (4, "start_ua"), (5, "band_ua")])
@pytest.mark.parametrize("value", [0.0, -1.0])
def test_passive_tail_refusals(index, name, value):
    arguments = [1250.0, 40.0, 219.0, 50.0, 4.0, 0.16]
    arguments[index] = value
    with pytest.raises(predict.PredictError, match=f"{name}: must be positive, not {value:g}"):
        predict.passive_tail_ns(*arguments)


def test_boosted_rise_by_hand():
    # 1250 fF over 150 mV with 20 uA of drive and (20 + 2) / 2 uA of error: 187.5 fC / 31 uA
    expected = 1250e-15 * 0.15 / 31e-6 * 1e9
    assert expected == pytest.approx(6.048, abs=1e-3)
    assert predict.boosted_rise_ns(1250.0, 150.0, 20.0, 20.0, 2.0) == pytest.approx(expected, rel=1e-6)
    # and the passive tail from 2 uA into 0.16 uA at 50 kOhm, ln 12.5 / 2.58e8 s
    tail = math.log(2 / 0.16) / 2.58e8 * 1e9
    assert tail == pytest.approx(9.790, abs=1e-3)
    total = predict.rise_settling_boosted_ns(1250.0, 40.0, 219.0, 50.0, 150.0, 20.0, 20.0, 2.0, 0.16)
    assert total == pytest.approx(expected + tail, rel=1e-6)


@pytest.mark.parametrize("arguments, message", [
    ((0.0, 150.0, 20.0, 20.0, 2.0), "gate_cap_ff: must be positive, not 0"),
    ((1250.0, 0.0, 20.0, 20.0, 2.0), "swing_mv: must be positive"),
    ((1250.0, 150.0, -1.0, 20.0, 2.0), "drive_ua: must be positive, not -1"),
    ((1250.0, 150.0, 20.0, 0.0, 2.0), "step_ua: must be positive"),
    ((1250.0, 150.0, 20.0, 20.0, -0.1), "release_ua: -0.1 must not be negative"),
    ((1250.0, 150.0, 20.0, 20.0, 20.0), "must lie below step_ua 20"),
])
def test_boosted_rise_refusals(arguments, message):
    with pytest.raises(predict.PredictError, match=message):
        predict.boosted_rise_ns(*arguments)


def test_boosted_settling_refusals():
    with pytest.raises(predict.PredictError, match="release_ua: must be positive, not 0"):
        predict.rise_settling_boosted_ns(1250.0, 40.0, 219.0, 50.0, 150.0, 20.0, 20.0, 0.0, 0.16)
    with pytest.raises(predict.PredictError, match="resistor_kohm: must be positive, not 0"):
        predict.rise_settling_boosted_ns(1250.0, 40.0, 219.0, 0.0, 150.0, 20.0, 20.0, 2.0, 0.16)
