import pytest

from doctables import TableError, list_table, quantity

TABLE = """Text before.

.. list-table:: Figures
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - gate capacitance of the
       copier node
     - 875 fF
   * - copier Vdsat
     - 208.3 mV

Text after.
"""


def write(tmp_path, text):
    path = tmp_path / "doc.rst"
    path.write_text(text)
    return path


def test_rows_with_continued_cells(tmp_path):
    rows = list_table(write(tmp_path, TABLE), "Figures")
    assert rows == [["Figure", "Value"], ["gate capacitance of the copier node", "875 fF"],
                    ["copier Vdsat", "208.3 mV"]]


@pytest.mark.parametrize("text, message", [
    (TABLE.replace("Figures", "Other"), "0 list-tables"),
    (TABLE + TABLE, "2 list-tables"),
    (TABLE.replace("     - 208.3 mV\n", ""), "differ in length"),
    (TABLE.replace("   * - copier Vdsat", "   *  - copier Vdsat"), "not a list-table row"),
])
def test_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(TableError, match=message):
        list_table(write(tmp_path, text), "Figures")


@pytest.mark.parametrize("cell, value, half_digit", [
    ("875 fF", 875.0, 0.5), ("208.3 mV", 208.3, 0.05), ("-1.5 %", -1.5, 0.05), ("+2.3 %", 2.3, 0.05),
    ("0.888 %", 0.888, 0.0005), ("1.03", 1.03, 0.005), ("31.4 um2", 31.4, 0.05)])
def test_quantity(cell, value, half_digit):
    number, half = quantity(cell)
    assert number == pytest.approx(value)
    assert half == pytest.approx(half_digit)


@pytest.mark.parametrize("cell", ["4250 mV extra", "about 875 fF", "875fF", "1.2.3 mV", "", "31.4 um22"])
def test_garbled_quantity_fails(cell):
    with pytest.raises(TableError):
        quantity(cell)
