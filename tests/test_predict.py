import pytest

from fukara import predict


def test_vdsat():
    assert predict.vdsat_v(12.0) == pytest.approx(2 / 12, abs=1e-9)


@pytest.mark.parametrize("gm_id", [0, -1])
def test_vdsat_refused(gm_id):
    with pytest.raises(predict.PredictError, match="gm_id"):
        predict.vdsat_v(gm_id)


def test_gate_cap(committed):
    assert predict.copier_gate_cap_ff(committed) == pytest.approx(5 * 25 * 7.5)


def test_ix_stack():
    expected = 2 / (0.8 * 12) + 2 / (0.8 * 15) + 0.05
    assert predict.ix_stack_ss_v(12, 15) == pytest.approx(expected, abs=1e-9)
    assert predict.ix_stack_ss_v(15, 12) == pytest.approx(expected, abs=1e-9)
    assert abs(predict.ix_stack_ss_v(12, 15) - predict.ix_stack_ss_v(12, 7.5)) > 0.1
