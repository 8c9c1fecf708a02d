#!/usr/bin/env python3
"""Runs benches/comparator.sp for each clamp arrangement at the comparator study's corners and
benches/comparator_match.sp over 40 mismatch samples, then the trade points of the sense-inverter
clamp at ss, at ff and 1.2 V and over the samples, and prints the study's figures."""
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "src"), str(ROOT / "benches")]

import comparator_post  # noqa: E402
from fukara import kit, netlist, record, size, spice  # noqa: E402

RECORD = ROOT / "designs/folder4/sized.json"
PORTS = "vdd vss in b bn vcu vcd"
SAMPLES = 40
CORNERS = dict(kit.CORNERS)
CORNERS["ss_cold"] = kit.Corner("ss_cold", "ss", 1.08, -40.0, "wcs")
CORNERS["ff_1v2"] = kit.Corner("ff_1v2", "ff", 1.2, -40.0, "bcs")
MISMATCH = "mismatch"
# trade points of the sense-inverter clamp: the first inverter's current at ss in uA, RC as a share of the
# length that the breakpoint budget needs, and the sense inverters' width as a multiple of the record's
TRADE = {
    "i0.85": (0.85, None, 1.0),
    "i1.6": (1.6, None, 1.0),
    "i2.4": (2.4, None, 1.0),
    "i1.6_rc0.5": (1.6, 0.5, 1.0),
    "i1.6_sense2": (1.6, None, 2.0),
    "i2.4_sense2": (2.4, None, 2.0),
}
TRADE_CORNERS = ("ss", "ff_1v2", MISMATCH)


def wrapped(text: str, cell: str, pins: str) -> str:
    return (f"{text}\n.subckt comparator_under_test {PORTS}\n"
            f"Xcandidate {pins} {cell}\n.ends comparator_under_test\n")


def candidates() -> dict[str, str]:
    found = {"sense": wrapped((ROOT / "cells/comparator.spice").read_text(), "comparator", "vdd vss in b bn"),
             "fixed": wrapped((ROOT / "benches/comparator/fixed.spice").read_text(), "comparator_fixed", PORTS)}
    sized = record.load(RECORD)
    request = size.Request(sized.folds, sized.fold_current_ua, sized.vdd, sized.keep_alive_ua)
    tables = size.load_tables(ROOT / "tables")
    for name, (current, rc_share, sense) in TRADE.items():
        part = size.comparator_record(request, tables, current_ua=current, sense_scale=sense)
        if rc_share is not None:
            part = size.comparator_record(request, tables, current_ua=current, sense_scale=sense,
                                          rc_l_um=round(part["rc"]["l_um"] * rc_share))
        variant = sized.model_copy(update={"comparator": record.Comparator.model_validate(part)})
        found[name] = wrapped(netlist.comparator(variant, f"{RECORD.name}, trade point {name}"), "comparator",
                              "vdd vss in b bn")
    return found


def run(candidate: str, text: str, corner: str, build: Path) -> tuple[str, str, dict[str, float], dict[str, str],
                                                                    float]:
    start = time.monotonic()
    folder = build / candidate / corner
    files = {"copier4_core.spice": (ROOT / "cells/copier4_core.spice").read_text(),
             "diode.spice": (ROOT / "benches/regulated/diode.spice").read_text()}
    files["comparator_path.spice"] = (ROOT / "benches/comparator_path.spice").read_text()
    files["comparator_under_test.spice"] = text
    if corner == MISMATCH:
        vdd = kit.CORNERS["ss"].vdd
        spice.run((ROOT / "benches/comparator_match.sp").read_text(), folder, kit.CORNERS["tt"], files, vdd=vdd,
                  mismatch=True)
        try:
            found, failed = comparator_post.match_figures(folder, vdd, SAMPLES), {}
        except comparator_post.measure.MeasureError as error:
            found, failed = {}, {"mismatch": str(error)}
    else:
        found = spice.run((ROOT / "benches/comparator.sp").read_text(), folder, CORNERS[corner], files)
        measured, failed = comparator_post.figures(folder, CORNERS[corner].vdd)
        found.update(measured)
    return candidate, corner, found, failed, time.monotonic() - start


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build/comparator_study")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--candidates", default="sense,fixed")
    parser.add_argument("--corners", default=",".join([*CORNERS, MISMATCH]))
    parser.add_argument("--trade", default=",".join(TRADE))
    arguments = parser.parse_args()
    texts = candidates()
    work = [(name, corner) for name in arguments.candidates.split(",") if name
            for corner in arguments.corners.split(",")]
    work += [(name, corner) for name in arguments.trade.split(",") if name for corner in TRADE_CORNERS]
    start = time.monotonic()
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda item: run(item[0], texts[item[0]], item[1], arguments.build), work))
    for name, corner, found, failed, seconds in results:
        print(f"{name} {corner} ({seconds:.0f} s)")
        for figure, value in found.items():
            print(f"  {figure} = {value:.4g}")
        for part, reason in failed.items():
            print(f"  {part}: not measured, {reason}")
    print(f"wall time {time.monotonic() - start:.0f} s with {arguments.jobs} jobs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
