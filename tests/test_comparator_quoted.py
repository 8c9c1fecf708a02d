from pathlib import Path

import pytest

from doctables import list_table, quantity

ROOT = Path(__file__).resolve().parents[1]
MISS = 1.5


def within_miss(predicted, simulated):
    return predicted * simulated > 0 and 1 / MISS <= predicted / simulated <= MISS


DOC = ROOT / "doc/comparator.rst"
QUOTED = {"Zt at ss (kOhm)": "comparator_zt_ss_kohm", "Zt at tt (kOhm)": "comparator_zt_tt_kohm",
          "threshold sigma at tt and 1.08 V (uA)": "comparator_threshold_sigma_ua",
          "decision delay at ss (ns)": "comparator_delay_ss_ns"}


def quoted_rows():
    rows = list_table(DOC, "Predictions of the record against the schematic")
    assert rows[0] == ["Figure", "Predicted", "ngspice", "Run"]
    return {row[0]: (quantity(row[1]), quantity(row[2])) for row in rows[1:]}


def test_quoted_predictions_are_the_record(committed):
    rows = quoted_rows()
    assert set(rows) == set(QUOTED)
    for label, name in QUOTED.items():
        (shown, half), _ = rows[label]
        assert abs(shown - committed.predicted[name]) <= half * 1.0001, label


@pytest.mark.parametrize("label", [label for label in QUOTED if not label.startswith("decision")])
def test_quoted_prediction_within_a_factor_of_one_and_a_half(label):
    (predicted, _), (bench, _) = quoted_rows()[label]
    assert within_miss(predicted, bench)
    assert not within_miss(2 * predicted, bench) and not within_miss(predicted / 2, bench)


@pytest.mark.xfail(strict=True, reason="listed miss: the estimate slews out1 from vdd at the trip current, 10.9 ns at "
                                       "ss, while out1 rests near 0.9 V with the node at its lower clamp and the "
                                       "node's overshoot drives the first inverter past its trip current, 6.6 ns on "
                                       "the cell bench")
def test_quoted_decision_delay_within_a_factor_of_one_and_a_half():
    (predicted, _), (bench, _) = quoted_rows()["decision delay at ss (ns)"]
    assert within_miss(predicted, bench)
