from fukara import netlist

SOURCE = "designs/folder4/sized.json"


def test_expected(root, committed):
    expected = (root / "tests" / "cases" / "copier4_expected.spice").read_text()
    assert netlist.copier4(committed, SOURCE) == expected


def test_generator_line(committed):
    first = netlist.copier4(committed, SOURCE).splitlines()[0]
    assert first.startswith("*")
    assert "fukara build" in first
    assert SOURCE in first


def test_committed_cell(root, committed):
    assert (root / "cells" / "copier4.spice").read_text() == netlist.copier4(committed, SOURCE)
