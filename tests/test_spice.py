import re
import tomllib
from pathlib import Path

import pytest

from fukara import kit, spice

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


@pytest.mark.parametrize("line", ["ix_ua = 1.2.3", "ix_ua = nan", "ix_ua = 1.5e", "ix_ua = -"])
def test_garbled_figure_fails_naming_the_line(tmp_path, line):
    deck = DIVIDER.replace("print half_mv", f"print half_mv\necho {line}")
    with pytest.raises(spice.SpiceError, match=re.escape(repr(line))):
        spice.run(deck, tmp_path, kit.CORNERS["tt"])


def test_meas_window_is_read():
    text = "top                 =  2.199503e-05 from=  2.001500e-07 to=  2.201700e-07\nCircuit: divider\n"
    assert spice.figures_of(text, Path(".")) == {"top": pytest.approx(2.199503e-05)}


def test_meas_window_must_parse():
    with pytest.raises(spice.SpiceError, match="top"):
        spice.figures_of("top = 2.2e-05 from= 2.0.1e-07\n", Path("."))


def locked_corners():
    limits = tomllib.loads((Path(__file__).resolve().parents[1] / "signoff/folder4.limits.toml").read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def library_sections(name):
    text = (kit.ngspice_models() / name).read_text()
    return set(re.findall(r"^\.lib\s+(\w+)\s*$", text, re.M | re.I))


def test_every_locked_corner_has_its_own_header():
    corners = locked_corners()
    assert sorted(kit.CORNERS) == sorted(corners)
    for name, locked in corners.items():
        lines = spice.header(kit.CORNERS[name]).splitlines()
        libraries = dict(line.split()[1:] for line in lines if line.startswith(".lib "))
        assert libraries == {
            "cornerMOSlv.lib": f"mos_{locked['process']}",
            "cornerRES.lib": f"res_{locked.get('res', 'typ')}",
            "cornerCAP.lib": f"cap_{locked.get('cap', 'typ')}",
        }, name
        for library, section in libraries.items():
            assert section.lower() in {s.lower() for s in library_sections(library)}, (name, section)
        assert f".temp {locked['temp']:g}" in lines, name
        assert f".param vsupply={locked['vdd']:g} vdd={locked['vdd']:g}" in lines, name


def test_mismatch_header_loads_the_mismatch_section():
    lines = spice.header(kit.CORNERS["tt"], vdd=1.08, mismatch=True).splitlines()
    assert ".lib cornerMOSlv.lib mos_tt_mismatch" in lines
    assert "mos_tt_mismatch" in {s.lower() for s in library_sections("cornerMOSlv.lib")}
    assert ".param vsupply=1.08 vdd=1.08" in lines
