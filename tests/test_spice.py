from fukara import kit, spice

import pytest

DIVIDER = """divider
v1 a 0 {vsupply}
r1 a b 1k
r2 b 0 1k
.control
op
let half_mv = 1000 * v(b)
print half_mv
.endc
.end
"""


def test_figures_are_read(tmp_path):
    figures = spice.run(DIVIDER, tmp_path, kit.CORNERS["ss"])
    assert figures == {"half_mv": pytest.approx(540.0)}


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="failed"):
        spice.run(DIVIDER.replace("let half_mv = 1000 * v(b)", "let half_mv = 1000 * v(nowhere)"),
                  tmp_path, kit.CORNERS["tt"])


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice"):
        spice.run(DIVIDER, tmp_path, kit.CORNERS["tt"])
