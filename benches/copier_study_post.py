#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[1] / "src"), str(Path(__file__).resolve().parent)]

import copier_post  # noqa: E402
from fukara import measure  # noqa: E402

SMALL_STEP_UA = 0.2
WINDOW_S = copier_post.WINDOW_S
LEVELS = {"0": "0u", "20u": "20u"}
SOURCE_CAPS = {"0": "0pf", "0.5p": "05pf"}


def loop_figures(folder: Path) -> dict[str, float]:
    figures = {}
    for level, level_tag in LEVELS.items():
        for cap, cap_tag in SOURCE_CAPS.items():
            trace = measure.read_ac(folder / f"loop_{level}_{cap}.txt", 1)
            crossover, margin = measure.loop_margin(trace.freq, trace.columns[0])
            figures[f"crossover_{level_tag}_{cap_tag}_mhz"] = crossover / 1e6
            figures[f"margin_{level_tag}_{cap_tag}_deg"] = margin
    return figures


def step_figures(folder: Path) -> dict[str, float]:
    figures = {}
    for cap, tag in SOURCE_CAPS.items():
        figures.update(copier_post.step_figures(folder / f"step_{cap}.txt", tag))
    return figures


def small_step_figures(folder: Path) -> dict[str, float]:
    trace = measure.read_wrdata(folder / "small.txt", 2)
    time = trace.time
    source, ix = ([1e6 * value for value in column] for column in trace.columns)
    rise = measure.crossing(time, source, source[0] + SMALL_STEP_UA / 2, time[0], rising=True)
    share = measure.overshoot(time, ix, rise, time[-1], WINDOW_S)
    if share == 0:
        raise measure.MeasureError("small.txt: ix does not overshoot the small step, so no margin can be read from it")
    return {"small_overshoot_pct": 100 * share, "margin_from_overshoot_deg": measure.margin_from_overshoot(share)}


def figures(folder: Path) -> dict[str, float]:
    found = loop_figures(folder)
    found.update(step_figures(folder))
    found.update(small_step_figures(folder))
    return found


def main() -> int:
    if len(sys.argv) != 2:
        print("usage: copier_study_post.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        found = figures(Path(sys.argv[1]))
    except (measure.MeasureError, OSError) as error:
        print(f"copier_study_post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
