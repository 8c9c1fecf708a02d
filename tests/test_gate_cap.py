from pathlib import Path

import pytest

from doctables import list_table, quantity
from fukara import chars, kit, spice

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc/copier.rst"
POINT_DECK = (ROOT / "tests/cases/gate_ac.sp").read_text()
# the second method must agree with the tables within this share
TOLERANCE = 0.02
# a gate line 10 % low, as the tables were before the overlaps, must fail the comparison
LOW = 0.9
GATE_LINES = {"tt": "copier_gate_cap_tt_ff", "ss": "copier_gate_cap_ss_ff"}


def agree(value: float, reference: float) -> bool:
    return abs(value - reference) <= TOLERANCE * abs(reference)


def test_agree_at_and_past_the_tolerance():
    assert agree(102.0, 100.0) and agree(98.0, 100.0)
    assert not agree(102.01, 100.0) and not agree(97.99, 100.0)


def gate_ac(folder: Path, device: str, section: str, length: float, vds: float, vgs: float) -> float:
    sense = -1 if kit.DEVICES[device].pcell == "pmos" else 1
    title, _, body = POINT_DECK.replace("sg13_lv_pmos", device).split("\n", 2)
    params = f".param length={length:g} vgs={vgs:g} vds={vds:g} sense={sense}"
    corner = kit.CORNERS[section.removeprefix("mos_")]
    return spice.run(f"{title}\n{params}\n{body}", folder, corner)["cgg_ac_per_w_ff_um"]


@pytest.mark.parametrize("device, section, length, vds, vgs", [
    ("sg13_lv_pmos", "mos_ss", 1.0, 0.3, 0.6),
    ("sg13_lv_nmos", "mos_tt", 0.5, 0.6, 0.7),
])
def test_table_point_against_the_ac_gate_current(tmp_path, device, section, length, vds, vgs):
    table = chars.load(ROOT / "tables" / chars.file_name(device, section))
    tabulated = table.at_vgs(length, vds, vgs).cgg_per_w_ff_um
    measured = gate_ac(tmp_path, device, section, length, vds, vgs)
    print(f"{device} at {section}, L {length:g} um, VDS {vds:g} V, VGS {vgs:g} V: table {tabulated:.4g} fF/um, "
          f"ac gate current {measured:.4g} fF/um")
    assert agree(tabulated, measured), (tabulated, measured)
    assert not agree(LOW * tabulated, measured)


@pytest.fixture(scope="module")
def gate_line_ac(tmp_path_factory):
    deck = (ROOT / "tests/cases/copier4_gate_ac.sp").read_text()
    cell = {"copier4.spice": (ROOT / "cells/copier4.spice").read_text()}
    folder = tmp_path_factory.mktemp("copier4_gate_ac")
    return {name: spice.run(deck, folder / name, kit.CORNERS[name], cell) for name in GATE_LINES}


@pytest.mark.parametrize("corner", list(GATE_LINES))
def test_gate_line_against_the_ac_current_into_iin(committed, gate_line_ac, corner):
    run = gate_line_ac[corner]
    # the ac source must join iin without moving its bias
    assert run["force_na"] < 1.0
    recorded = committed.predicted[GATE_LINES[corner]]
    assert agree(recorded, run["gate_ac_ff"]), (recorded, run["gate_ac_ff"])
    assert not agree(LOW * recorded, run["gate_ac_ff"])


def test_doc_gate_line_table_is_this_run(committed, gate_line_ac):
    header, *rows = list_table(DOC, "Gate line from the tables against the ac current into iin")
    assert header == ["Corner", "Record", "AC, inner drains held", "Difference", "AC, diode as it is"]
    assert [row[0] for row in rows] == list(GATE_LINES)
    for corner, recorded, gate, difference, diode in rows:
        run = gate_line_ac[corner]
        predicted = committed.predicted[GATE_LINES[corner]]
        for cell, value in ((recorded, predicted), (gate, run["gate_ac_ff"]), (diode, run["diode_ac_ff"]),
                            (difference, 100 * (predicted - run["gate_ac_ff"]) / run["gate_ac_ff"])):
            number, half_digit = quantity(cell)
            assert abs(number - value) <= half_digit * 1.001, (corner, cell, value)


def test_quoted_gate_lines(committed, gate_line_ac):
    """Prints the figures of the gate-line comparison; make predictions shows them."""
    for corner, name in GATE_LINES.items():
        run = gate_line_ac[corner]
        predicted = committed.predicted[name]
        print(f"gate line at {corner}: record {predicted:g} fF, ac with the inner drains held "
              f"{run['gate_ac_ff']:.1f} fF ({100 * (predicted - run['gate_ac_ff']) / run['gate_ac_ff']:+.1f} %), "
              f"ac of the diode as it is {run['diode_ac_ff']:.1f} fF, iin at {run['viin_mv']:.1f} mV")
