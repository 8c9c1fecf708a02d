from collections import Counter

import pytest

from fukara import netlist, record

SOURCE = "designs/folder4/sized.json"


def parsed(text: str) -> tuple[list[str], Counter]:
    """The ports and the devices of one subcircuit, a device as its terminals, model and sizes."""
    ports, devices = None, Counter()
    for line in text.splitlines():
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0] == ".subckt":
            ports = fields[2:]
        elif fields[0].lower().startswith("x"):
            sizes = dict(field.split("=") for field in fields[6:])
            devices[(*fields[1:6], sizes["w"], sizes["l"], sizes["ng"])] += 1
        elif fields[0] != ".ends":
            raise AssertionError(f"not a line of this netlist: {line!r}")
    assert ports is not None, "no .subckt line"
    return ports, devices


@pytest.fixture
def two_folds(record_data):
    record_data["folds"] = 2
    record_data["groups"]["copier"].update(w_um=6.25, l_um=1.0, fingers=2, units=1)
    record_data["groups"]["copier_cascode"].update(w_um=25.0, l_um=0.5, fingers=4, units=1)
    return record.parse(record_data)


def test_small_copier_against_its_circuit(root, two_folds):
    expected = parsed((root / "tests/cases/copier_2folds_1unit.spice").read_text())
    written = parsed(netlist.copier(two_folds, SOURCE))
    assert written[0] == expected[0]
    assert sorted(written[1].elements()) == sorted(expected[1].elements())


def test_units_are_repeated_instances(committed):
    _, devices = parsed(netlist.copier(committed, SOURCE))
    mirror = [device for device in devices.elements() if device[1] == "iin" and device[2] == "vdd"]
    assert len(mirror) == (committed.folds + 1) * committed.groups["copier"].units
    assert all(count == committed.groups["copier"].units for device, count in devices.items()
               if device[1] == "iin")


def test_generator_line(committed):
    first = netlist.copier(committed, SOURCE).splitlines()[0]
    assert first.startswith("*")
    assert "fukara build" in first
    assert SOURCE in first
