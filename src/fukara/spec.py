import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from fukara.record import write_atomic

TITLE = "Rows of the specification"
HEADER = ("Name", "Figure", "Limit", "Unit", "Corners", "Kind")
WIDTHS = (22, 18, 12, 6, 32, 10)
STATISTICS = {"3sigma": "3 sigma about the mean", "sigma": "sigma", "mean": "mean"}
AT_UNITS = {"vdd": "V", "temp": "C"}
TYPICAL = "tt"


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str | None
    corners: tuple[str, ...]
    at: dict = field(default_factory=dict)
    samples: int | None = None
    statistic: str | None = None
    stretch: bool = False


def _number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _row(path: Path, index: int, entry, corner_names: tuple[str, ...]) -> Row:
    label = f"{path}: spec row {index}"
    if not isinstance(entry, dict):
        raise SpecError(f"{label} is not a table")
    name, figure = entry.get("name"), entry.get("figure")
    if isinstance(name, str) and name:
        label += f" ({name})"
    elif isinstance(figure, str) and figure:
        label += f" (figure {figure})"
    for key, value in (("name", name), ("figure", figure)):
        if not isinstance(value, str) or not value:
            raise SpecError(f"{label} has no {key}")
    low, high = entry.get("min"), entry.get("max")
    if low is None and high is None:
        raise SpecError(f"{label} has neither min nor max")
    for key, value in (("min", low), ("max", high)):
        if value is not None and not _number(value):
            raise SpecError(f"{label}: {key} {value!r} is not a number")
    if low is not None and high is not None and low > high:
        raise SpecError(f"{label}: min {low} lies above max {high}")
    unit = entry.get("unit")
    if unit is not None and (not isinstance(unit, str) or not unit):
        raise SpecError(f"{label}: unit {unit!r} is not a name")
    stretch = entry.get("stretch", False)
    if not isinstance(stretch, bool):
        raise SpecError(f"{label}: stretch {stretch!r} is neither true nor false")
    at = entry.get("at", {})
    if not isinstance(at, dict):
        raise SpecError(f"{label}: at is not a table")
    samples, statistic = entry.get("samples"), entry.get("statistic")
    if samples is not None and (not isinstance(samples, int) or isinstance(samples, bool) or samples < 1):
        raise SpecError(f"{label}: samples {samples!r} is not a positive whole number")
    if statistic is not None and not isinstance(statistic, str):
        raise SpecError(f"{label}: statistic {statistic!r} is not a name")
    if "corners" in entry:
        corners = entry["corners"]
        if not isinstance(corners, list) or not corners or not all(isinstance(name, str) for name in corners):
            raise SpecError(f"{label}: corners is not a list of corner names")
        unknown = [name for name in corners if name not in corner_names]
        if unknown:
            raise SpecError(f"{label}: corner {unknown[0]} is not a [[corner]] of the file")
        corners = tuple(corners)
    elif samples is not None:
        # signoff draws mismatch samples at the typical corner
        corners = (TYPICAL if TYPICAL in corner_names else corner_names[0],)
    else:
        corners = corner_names
    return Row(name, figure, low, high, unit, corners, at, samples, statistic, stretch)


def read_rows(path: str | Path) -> list[Row]:
    """The [[spec]] rows of a limits file, in the file's order, each with the corners it is judged at."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SpecError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: cannot read it, {error}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not TOML, {error}") from None
    corners = data.get("corner", [])
    if not isinstance(corners, list) or not all(isinstance(c, dict) and isinstance(c.get("name"), str)
                                                for c in corners):
        raise SpecError(f"{path}: a [[corner]] has no name")
    corner_names = tuple(corner["name"] for corner in corners)
    if not corner_names:
        raise SpecError(f"{path}: no [[corner]]")
    entries = data.get("spec", [])
    if not isinstance(entries, list):
        raise SpecError(f"{path}: spec is not an array of [[spec]] tables")
    if not entries:
        raise SpecError(f"{path}: no [[spec]] row")
    return [_row(path, index, entry, corner_names) for index, entry in enumerate(entries, start=1)]


def limit_text(row: Row) -> str:
    if row.low is None:
        return f"at most {str(row.high)}"
    if row.high is None:
        return f"at least {str(row.low)}"
    return f"{str(row.low)} to {str(row.high)}"


def _at_text(at: dict) -> str:
    parts = []
    for key, value in at.items():
        unit = AT_UNITS.get(key)
        values = value if isinstance(value, list) else [value]
        shown = [f"{item} {unit}" if unit else f"{key} {item}" for item in values]
        parts.append("at " + (" and ".join(shown) if len(shown) < 3 else ", ".join(shown[:-1]) + " and " + shown[-1]))
    return ", ".join(parts)


def corners_text(row: Row) -> str:
    at = _at_text(row.at)
    text = ", ".join(row.corners)
    if row.samples is not None:
        text += f", {row.samples} mismatch samples"
    if at:
        text += " " + at
    if row.statistic is not None:
        text += ", " + STATISTICS.get(row.statistic, row.statistic)
    return text


def cells(row: Row) -> tuple[str, ...]:
    return (f"``{row.name}``", f"``{row.figure}``", limit_text(row), row.unit or "none", corners_text(row),
            "stretch" if row.stretch else "binding")


def render_table(rows: list[Row], title: str = TITLE) -> str:
    """A reStructuredText list-table of the rows, one line a cell, header first."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", "   :widths: " + " ".join(map(str, WIDTHS)), ""]
    for values in [HEADER] + [cells(row) for row in rows]:
        lines.append(f"   * - {values[0]}")
        lines += [f"     - {value}" for value in values[1:]]
    return "\n".join(lines) + "\n"


def render(rows: list[Row], limits: str, out: str) -> str:
    """The whole file that OUT holds, with the comment that names its generator and command."""
    return (f".. written by python -m fukara.spec {limits} {out}; edit the limits file, not this file\n\n"
            + render_table(rows))


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: python -m fukara.spec LIMITS OUT", file=sys.stderr)
        return 2
    limits, out = args
    try:
        rows = read_rows(limits)
    except SpecError as error:
        print(f"fukara.spec: {error}; nothing written", file=sys.stderr)
        return 2
    try:
        write_atomic(out, render(rows, limits, out))
    except OSError as error:
        print(f"fukara.spec: {out}: cannot write it, {error}; nothing written", file=sys.stderr)
        return 2
    print(f"{out}: {len(rows)} rows of {limits}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
