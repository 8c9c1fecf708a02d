#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from fukara import measure  # noqa: E402

STEP_UA = 20.0
BAND_UA = 0.16
WINDOW_S = 20e-9
FALL_PROBE_S = 8e-9
KEEP_ALIVE = {"0": "ka0", "2u": "ka2", "4u": "ka4"}
OUT_VOLTAGES = ("0.54", "0.58", "0.62", "0.66")


def step_figures(path: Path, tag: str) -> dict[str, float]:
    trace = measure.read_wrdata(path, 2)
    time = trace.time
    source, ix = ([1e6 * value for value in column] for column in trace.columns)
    low, high = source[0], source[0] + STEP_UA
    middle = (low + high) / 2
    rise = measure.crossing(time, source, middle, time[0], rising=True)
    fall = measure.crossing(time, source, middle, rise, rising=False)
    top = measure.final_value(time, ix, fall, WINDOW_S)
    bottom = measure.final_value(time, ix, rise, WINDOW_S)
    if top - bottom < STEP_UA / 2:
        raise measure.MeasureError(
            f"{path.name}: ix steps by {top - bottom:.3g} uA for a {STEP_UA:g} uA input")
    probe = fall + FALL_PROBE_S
    return {
        f"settle_rise_{tag}_ns": 1e9 * measure.settling_time(time, ix, rise, fall, BAND_UA, WINDOW_S),
        f"settle_fall_{tag}_ns": 1e9 * measure.settling_time(time, ix, fall, time[-1], BAND_UA, WINDOW_S),
        f"ix_fall8_{tag}_ua": measure.value_at(time, ix, probe) - measure.value_at(time, source, probe),
    }


def headroom_figures(log: str, netlist: str) -> dict[str, float]:
    sections = measure.show_sections(log, "headroom")
    devices = measure.subckt_mos(netlist, "copier4")
    figures = {}
    for out in OUT_VOLTAGES:
        if out not in sections:
            raise measure.MeasureError(f"the log has no show table for out at {out} V")
        tag = f"out{round(1000 * float(out))}"
        table = sections[out]
        figures[f"cas_margin_{tag}_mv"] = measure.least_margin_mv(devices, table, "vcp", {"dix", "ix"})
        figures[f"cop_margin_{tag}_mv"] = measure.least_margin_mv(devices, table, "iin", {"vdd", "dix"})
    return figures


def main() -> int:
    try:
        folder, netlist = Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"copier_post: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        figures = {}
        for value, tag in KEEP_ALIVE.items():
            figures.update(step_figures(folder / f"step_ka{value}.txt", tag))
        log = (folder / "run.log").read_text()
        figures.update(headroom_figures(log, netlist.read_text()))
    except (measure.MeasureError, OSError) as error:
        print(f"copier_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
