import re
from pathlib import Path

ROW = re.compile(r"^   \* - (.*)$")
CELL = re.compile(r"^     - (.*)$")
MORE = re.compile(r"^       (\S.*)$")
QUANTITY = re.compile(r"^([-+]?\d+(?:\.(\d+))?)(?: (?:%|[a-zA-Z]+[23]?))?$")


class TableError(ValueError):
    pass


def list_table(path: Path, title: str) -> list[list[str]]:
    """The rows of the reStructuredText list-table of this title, header first."""
    lines = path.read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if line == f".. list-table:: {title}"]
    if len(starts) != 1:
        raise TableError(f"{path.name}: {len(starts)} list-tables titled {title!r}")
    rows = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("   :") or (not line.strip() and not rows):
            continue
        if not line.strip():
            break
        if match := ROW.match(line):
            rows.append([match.group(1)])
        elif (match := CELL.match(line)) and rows:
            rows[-1].append(match.group(1))
        elif (match := MORE.match(line)) and rows:
            rows[-1][-1] += " " + match.group(1)
        else:
            raise TableError(f"{path.name}: table {title!r} has a line that is not a list-table row: {line!r}")
    if not rows or len({len(row) for row in rows}) != 1:
        raise TableError(f"{path.name}: table {title!r} is empty or its rows differ in length")
    return rows


def quantity(cell: str) -> tuple[float, float]:
    """The number of a cell such as '208.3 mV' or '+5.6 %', and half of its last shown digit."""
    match = QUANTITY.match(cell.strip())
    if match is None:
        raise TableError(f"not a number with a unit: {cell!r}")
    decimals = len(match.group(2) or "")
    return float(match.group(1)), 0.5 * 10 ** -decimals
