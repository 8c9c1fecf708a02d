import copy
import math
import re
import statistics
from collections import Counter
from pathlib import Path

import pytest

from fukara import kit, measure, netlist, predict, record, size, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SOURCE = "designs/folder4/sized.json"

# the record's rc and cc, as the passives deck draws them (L, W in um)
RPPD_UM = (351.0, 0.5)
CMIM_UM = (1.14, 1.14)
PASSIVE_TOLERANCE = 0.02
CURRENT_TOLERANCE = 0.10
ZT_TOLERANCE = 0.10
TRIP_TOLERANCE_MV = 30.0
SIGMA_MISS = 1.5
THRESHOLD_OFFSET_UA = 0.02
ZT_SPAN_UA = 0.05
SAMPLES = 40

MODELS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "cap_cmim": 2}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def close(predicted, simulated, tolerance):
    return abs(predicted - simulated) <= tolerance * abs(simulated)


def within_miss(predicted, simulated):
    return predicted * simulated > 0 and 1 / SIGMA_MISS <= predicted / simulated <= SIGMA_MISS


def catches_a_factor_of_two(predicted, simulated, tolerance):
    return not close(2 * predicted, simulated, tolerance) and not close(predicted / 2, simulated, tolerance)


@pytest.fixture(scope="module")
def tables():
    return size.load_tables(ROOT / "tables")


# kit

@pytest.fixture(scope="module")
def passives(tmp_path_factory):
    deck = (CASES / "rppd_cmim.sp").read_text()
    folder = tmp_path_factory.mktemp("rppd_cmim")
    return {name: spice.run(deck, folder / name, kit.CORNERS[name]) for name in ("tt", "ss", "ff")}


def test_passives_deck_draws_the_record(committed):
    part = committed.comparator
    assert (part.rc.l_um, part.rc.w_um) == RPPD_UM
    assert (part.cc.l_um, part.cc.w_um) == CMIM_UM


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_rppd_resistance_against_ngspice(passives, corner):
    setting = kit.CORNERS[corner]
    predicted = kit.rppd_kohm(*RPPD_UM, setting.passives, setting.temp)
    simulated = passives[corner]["rppd_kohm"]
    assert close(predicted, simulated, PASSIVE_TOLERANCE), (corner, predicted, simulated)
    assert catches_a_factor_of_two(predicted, simulated, PASSIVE_TOLERANCE)


def test_rppd_body_against_ngspice(passives):
    predicted, simulated = kit.rppd_body_ff(*RPPD_UM), passives["tt"]["rppd_body_ff"]
    assert close(predicted, simulated, PASSIVE_TOLERANCE), (predicted, simulated)
    assert catches_a_factor_of_two(predicted, simulated, PASSIVE_TOLERANCE)


def test_cmim_against_ngspice(passives):
    predicted, simulated = kit.cmim_ff(*CMIM_UM), passives["tt"]["cmim_ff"]
    assert close(predicted, simulated, PASSIVE_TOLERANCE), (predicted, simulated)
    assert catches_a_factor_of_two(predicted, simulated, PASSIVE_TOLERANCE)


def test_unknown_passives_corner_is_refused():
    # tt names a MOS corner; the passives corners are typ, wcs and bcs
    with pytest.raises(kit.KitError, match=r"^passives: unknown corner 'tt'"):
        kit.rppd_kohm(*RPPD_UM, "tt", 27.0)


# record

def comparator(data):
    return data["comparator"]


def refusal(data) -> str:
    with pytest.raises(record.RecordError) as error:
        record.parse(data)
    return str(error.value)


@pytest.mark.parametrize("change, field", [
    (lambda part: part["groups"].pop("clamp_down"), "comparator.groups.clamp_down"),
    (lambda part: part["groups"]["inverter_p"].update(model="sg13_lv_nmos"), "comparator.groups.inverter_p.model"),
    (lambda part: part["rc"].update(model="cap_cmim", w_um=1.14), "comparator.rc.model"),
    (lambda part: part["rc"].update(w_um=0.45), "comparator.rc.w_um"),
    (lambda part: part["groups"].update(latch_n=copy.deepcopy(part["groups"]["output_n"])),
     "comparator.groups.latch_n"),
    (lambda part: part["cc"].update(model="rppd"), "comparator.cc.model"),
], ids=["missing_group", "wrong_model", "rc_cmim_at_its_minimum", "narrow_rppd", "unknown_group", "cc_rppd"])
def test_comparator_refused(record_data, change, field):
    change(comparator(record_data))
    assert f"{field}:" in refusal(record_data)


def test_rc_of_model_cap_cmim_is_refused_naming_the_model(record_data):
    comparator(record_data)["rc"]["model"] = "cap_cmim"
    assert "comparator.rc.model:" in refusal(record_data)


def test_faults_of_the_comparator_are_reported_together(record_data):
    part = comparator(record_data)
    part["rc"]["model"] = "cap_cmim"
    del part["groups"]["clamp_up"]
    part["groups"]["output_n"]["model"] = "sg13_lv_pmos"
    message = refusal(record_data)
    for field in ("comparator.rc.model:", "comparator.groups.clamp_up:", "comparator.groups.output_n.model:"):
        assert field in message


def test_wrong_model_is_reported_beside_a_narrow_width(record_data):
    group = comparator(record_data)["groups"]["output_n"]
    group["model"], group["w_um"] = "sg13_lv_pmos", 0.01
    message = refusal(record_data)
    assert "comparator.groups.output_n.w_um:" in message and "comparator.groups.output_n.model:" in message


def test_committed_comparator_loads(committed):
    part = committed.comparator
    assert part is not None and part.topology == "sense clamp"
    assert set(part.groups) == set(record.COMPARATOR_GROUPS)
    assert (part.rc.model, part.cc.model) == ("rppd", "cap_cmim")


# netlist

def number(text: str) -> float:
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    assert match, f"not a size: {text!r}"
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parsed(text: str) -> tuple[list[str], Counter]:
    """The ports and the devices of one subcircuit, a device as its model, its two ends in either order,
    its other terminals and its sizes."""
    ports, devices = None, Counter()
    for line in text.splitlines():
        fields = line.lower().split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt":
            ports = fields[2:]
        elif fields[0] == ".ends":
            continue
        elif fields[0].startswith("x"):
            model = next(field for field in fields if field in MODELS)
            nodes = fields[1:fields.index(model)]
            assert len(nodes) == MODELS[model], f"{len(nodes)} terminals on {line!r}"
            pairs = (field.split("=") for field in fields[len(nodes) + 2:])
            sizes = tuple(sorted((name, round(number(value) * (1e9 if name in ("w", "l") else 1), 3))
                                 for name, value in pairs))
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                drain, gate, source, bulk = nodes
                terminals = (tuple(sorted((drain, source))), gate, bulk)
            else:
                terminals = (tuple(sorted(nodes[:2])), *nodes[2:])
            devices[(model, terminals, sizes)] += 1
        else:
            raise AssertionError(f"not a line of this netlist: {line!r}")
    assert ports is not None, "no .subckt line"
    return ports, devices


@pytest.fixture(scope="module")
def hand():
    return (CASES / "comparator_hand.spice").read_text()


def test_written_comparator_is_the_described_circuit(committed, hand):
    ports, devices = parsed(hand)
    assert ports == netlist.COMPARATOR_PORTS == ["vdd", "vss", "in", "b", "bn"]
    assert parsed(netlist.comparator(committed, SOURCE)) == (ports, devices)


def test_committed_cell_is_the_described_circuit(root, hand):
    assert parsed((root / "cells/comparator.spice").read_text()) == parsed(hand)


@pytest.mark.parametrize("old, new", [
    ("XM14 vss sh in in ", "XM14 vss sh in vdd "),
    ("XR1 in out1 vss ", "XR1 in out1 vdd "),
    ("XM3 out2 out1 ", "XM3 out2 in "),
    ("XM13 vdd sl in vss ", "XM13 vdd sh in vss "),
    ("XM4 out2 out1 vdd vdd sg13_lv_pmos w=0.97e-6", "XM4 out2 out1 vdd vdd sg13_lv_pmos w=0.98e-6"),
], ids=["clamp_well", "rppd_substrate", "second_gate", "clamp_gate", "second_width"])
def test_changed_netlist_is_found(committed, hand, old, new):
    assert hand.count(old) == 1
    assert parsed(hand.replace(old, new)) != parsed(netlist.comparator(committed, SOURCE))


def test_generator_line(committed):
    first = netlist.comparator(committed, SOURCE).splitlines()[0]
    assert first.startswith("* comparator") and "fukara build" in first and SOURCE in first


# predict against hand calculations

def test_transimpedance_by_hand():
    # KCL at in and out1 with i into in: vin = vout + i RC and i = gm vin + gds vout,
    # so Zt = -vout / i = (gm RC - 1) / (gm + gds); 20 uS, 0.4 uS and 200 kOhm give 3 / 0.0204 mS
    assert predict.transimpedance_kohm(200.0, 20.0, 0.4) == pytest.approx(3 / 0.0204, rel=1e-12)
    # gm RC = 0.8 at 40 kOhm: -0.2 / 0.0204 mS
    assert predict.transimpedance_kohm(40.0, 20.0, 0.4) == pytest.approx(-0.2 / 0.0204, rel=1e-12)


@pytest.mark.parametrize("zt_kohm", [0.0, -9.8])
def test_threshold_sigma_refuses_zt_at_or_below_zero(zt_kohm):
    with pytest.raises(predict.PredictError, match=r"^zt_kohm: .*Zt is positive"):
        predict.threshold_sigma_ua(2.0, zt_kohm)


def test_threshold_sigma_by_hand():
    # two trip points of 2.8 mV each over 140 kOhm
    assert predict.threshold_sigma_ua(2.8, 140.0) == pytest.approx(math.sqrt(2 * 2.8 ** 2) / 140, rel=1e-12)


def test_decision_delay_by_hand():
    # 30 fF slewed 0.5 V by 1.5 uA: 15 fC / 1.5 uA
    assert predict.decision_delay_ns(1.5, 30.0, 0.5) == pytest.approx(10.0, rel=1e-12)


@pytest.mark.parametrize("arguments, field", [
    ((0.0, 30.0, 0.5), "current_ua"),
    ((1.5, 0.0, 0.5), "cap_ff"),
    ((1.5, 30.0, 0.0), "swing_v"),
])
def test_decision_delay_refuses_zero(arguments, field):
    with pytest.raises(predict.PredictError, match=rf"^{field}: must be positive, not 0$"):
        predict.decision_delay_ns(*arguments)


def test_trip_sigma_by_hand(committed):
    groups = committed.comparator.groups
    n, p = groups["inverter_n"], groups["inverter_p"]
    point = predict.TripPoint(0.5, 2.0, 30.0, 0.6, 6.5, 8.0)
    n_pct, p_pct = predict.device_sigma_pct(n, 6.5), predict.device_sigma_pct(p, 8.0)
    # the two devices' current mismatch, 2 uA x sqrt(n^2 + p^2) %, over gm of 30 uS, in mV
    expected = 1000 * 2.0 * math.sqrt(n_pct ** 2 + p_pct ** 2) / 100 / 30.0
    assert predict.trip_sigma_mv(point, n, p) == pytest.approx(expected, rel=1e-12)


# predict against ngspice

def first_inverter(committed) -> str:
    groups = committed.comparator.groups
    lines = [".subckt first_inverter vdd vss out"]
    for name, rail in (("n", "vss"), ("p", "vdd")):
        group = groups[f"inverter_{name}"]
        for unit in range(1, group.units + 1):
            lines.append(f"X{name}{unit} out out {rail} {rail} {group.model} w={group.w_um:g}e-6 "
                         f"l={group.l_um:g}e-6 ng={group.fingers}")
    lines.append(".ends first_inverter")
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def alone(tmp_path_factory, committed):
    deck = (CASES / "comparator_alone.sp").read_text()
    files = {"comparator.spice": (ROOT / "cells/comparator.spice").read_text(),
             "first_inverter.spice": first_inverter(committed)}
    folder = tmp_path_factory.mktemp("comparator_alone")
    found = {}
    for name in ("ss", "tt"):
        corner = kit.CORNERS[name]
        figures = spice.run(deck, folder / name, corner, files)
        sweep = measure.read_wrdata(folder / name / "sweep.txt", 2)
        net = [1e6 * value for value in sweep.time]
        out1, b = sweep.columns
        at = measure.threshold(net, b, corner.vdd / 2)
        figures["threshold_ua"] = at
        figures["zt_kohm"] = 1000 * measure.falling_slope(net, out1, at, ZT_SPAN_UA)
        found[name] = figures
    return found


@pytest.mark.parametrize("corner", ["ss", "tt"])
def test_inverter_trip_against_ngspice(tables, committed, alone, corner):
    point = size._trip(tables, corner, committed.comparator.groups, "inverter", kit.CORNERS[corner].vdd)
    simulated = alone[corner]
    assert abs(1000 * (point.trip_v - simulated["trip_v"])) <= TRIP_TOLERANCE_MV, (point.trip_v, simulated)
    assert abs(1000 * (2 * point.trip_v - simulated["trip_v"])) > TRIP_TOLERANCE_MV
    assert close(point.current_ua, simulated["trip_ua"], CURRENT_TOLERANCE), (point.current_ua, simulated)
    assert catches_a_factor_of_two(point.current_ua, simulated["trip_ua"], CURRENT_TOLERANCE)


@pytest.mark.parametrize("vdd", [0.19, 0.2])
def test_inverter_trip_refuses_a_supply_without_a_span_of_the_tables(tables, committed, vdd):
    # both tables hold VDS 0.1 to 0.8 V, so at 0.2 V the ranges meet at 0.1 V alone
    n_table, p_table = tables["nmos_tt"], tables["mos_tt"]
    assert n_table.vds[0] + p_table.vds[0] == 0.2
    groups = committed.comparator.groups
    with pytest.raises(predict.PredictError) as error:
        predict.inverter_trip(n_table, p_table, groups["inverter_n"], groups["inverter_p"], vdd)
    assert str(error.value) == f"vdd: {vdd:g} V leaves no trip point inside the tables' voltage ranges"


def test_inverter_trip_looks_inside_a_narrow_span_of_the_tables(tables, committed):
    groups = committed.comparator.groups
    with pytest.raises(predict.PredictError) as error:
        predict.inverter_trip(tables["nmos_tt"], tables["mos_tt"], groups["inverter_n"], groups["inverter_p"], 0.21)
    assert "trips outside 0.1 to 0.11 V" in str(error.value)


@pytest.mark.parametrize("corner", ["ss", "tt"])
def test_zt_against_ngspice(committed, alone, corner):
    predicted, simulated = committed.predicted[f"comparator_zt_{corner}_kohm"], alone[corner]["zt_kohm"]
    assert close(predicted, simulated, ZT_TOLERANCE), (corner, predicted, simulated)
    assert catches_a_factor_of_two(predicted, simulated, ZT_TOLERANCE)


@pytest.mark.parametrize("corner", ["ss", "tt"])
def test_threshold_alone_is_near_zero(alone, corner):
    assert abs(alone[corner]["threshold_ua"]) <= THRESHOLD_OFFSET_UA, alone[corner]


@pytest.fixture(scope="module")
def sample_thresholds(tmp_path_factory, committed):
    deck = (CASES / "comparator_match_alone.sp").read_text()
    files = {"comparator.spice": (ROOT / "cells/comparator.spice").read_text()}
    folder = tmp_path_factory.mktemp("comparator_match_alone")
    supply = committed.vdd * size.MISMATCH_SUPPLY_SHARE
    spice.run(deck, folder, kit.CORNERS["tt"], files, vdd=supply, mismatch=True)
    found = []
    for seed in range(1, SAMPLES + 1):
        sweep = measure.read_wrdata(folder / f"threshold_{seed}.txt", 1)
        found.append(measure.threshold([1e6 * value for value in sweep.time], sweep.columns[0], supply / 2))
    return found


def test_threshold_sigma_against_mismatch_samples(committed, sample_thresholds):
    predicted = committed.predicted["comparator_threshold_sigma_ua"]
    simulated = statistics.stdev(sample_thresholds)
    assert len(set(sample_thresholds)) == SAMPLES
    assert within_miss(predicted, simulated), (predicted, simulated)
    assert not within_miss(2 * predicted, simulated) and not within_miss(predicted / 2, simulated)


# size

def test_committed_comparator_holds_gm_rc_at_ss(tables, committed):
    ss = kit.CORNERS["ss"]
    part = committed.comparator
    hot = size._trip(tables, "ss", part.groups, "inverter", ss.vdd)
    rc_kohm = kit.rppd_kohm(part.rc.l_um, part.rc.w_um, ss.passives, ss.temp)
    assert (ss.passives, ss.temp) == ("wcs", 125.0)
    assert hot.gm_us * rc_kohm / 1000 >= size.COMPARATOR_GM_RC >= 3


def test_committed_threshold_sigma_within_budget(committed):
    assert 0 < committed.predicted["comparator_threshold_sigma_ua"] <= size.COMPARATOR_SIGMA_BUDGET_UA


def narrowest_current_ua(tables):
    shape = {name: record.DeviceGroup(model=record.COMPARATOR_GROUPS[name], w_um=w_um, l_um=l_um, fingers=1, units=1)
             for name, (w_um, l_um) in size.COMPARATOR_SHAPE.items()}
    return size._trip(tables, "ss", shape, "inverter", kit.CORNERS["ss"].vdd).current_ua


def test_comparator_current_below_the_narrowest_inverter_is_refused(tables):
    unit = narrowest_current_ua(tables)
    with pytest.raises(size.SizeError, match=rf"^comparator current: .* below the {unit:.3g} uA of the narrowest "):
        size.comparator_inverters(tables, kit.CORNERS["ss"].vdd, 0.9 * unit)


def test_narrowest_inverter_current_is_sized(tables):
    unit = narrowest_current_ua(tables)
    groups = size.comparator_inverters(tables, kit.CORNERS["ss"].vdd, unit)
    assert {name: (group.w_um, group.l_um) for name, group in groups.items()} == size.COMPARATOR_SHAPE
