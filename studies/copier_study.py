#!/usr/bin/env python3
"""Runs benches/copier_study.sp for each regulated input candidate at the corners of the copier study,
and benches/copier_study_match.sp over 40 mismatch samples,
and prints the study's figures, one line a candidate and corner."""
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "src"), str(ROOT / "benches")]

import copier_study_post  # noqa: E402
from fukara import kit, spice  # noqa: E402

CANDIDATES = {
    "diode": (ROOT / "benches/regulated/diode.spice", "diode_stage"),
    "fvf": (ROOT / "benches/regulated/fvf.spice", "fvf_stage"),
}
PORTS = "vdd vss gate fast iin ibias vbn vcn vbx vcpu"
# the locked corners, ff at the nominal supply for the supply current, and ff hot at the nominal supply,
# where a follower device can fall out of saturation
CORNERS = dict(kit.CORNERS)
CORNERS["ff_1v2"] = kit.Corner("ff_1v2", "ff", 1.2, -40.0, "bcs")
CORNERS["ff_hot"] = kit.Corner("ff_hot", "ff", 1.2, 125.0, "bcs")
MISMATCH = "mismatch"


def stage_file(candidate: str) -> str:
    path, cell = CANDIDATES[candidate]
    return (f"{path.read_text()}\n.subckt regulated_stage {PORTS}\n"
            f"Xcandidate {PORTS} {cell}\n.ends regulated_stage\n")


def run(candidate: str, corner: str, build: Path) -> tuple[str, str, dict[str, float], float]:
    start = time.monotonic()
    folder = build / candidate / corner
    files = {"copier4_core.spice": (ROOT / "cells/copier4_core.spice").read_text(),
             "regulated_stage.spice": stage_file(candidate)}
    if corner == MISMATCH:
        # the mismatch rows' conditions, tt at the lowest supply
        deck = (ROOT / "benches/copier_study_match.sp").read_text()
        found = spice.run(deck, folder, kit.CORNERS["tt"], files, vdd=kit.CORNERS["ss"].vdd, mismatch=True)
    else:
        found = spice.run((ROOT / "benches/copier_study.sp").read_text(), folder, CORNERS[corner], files)
        found.update(copier_study_post.figures(folder))
    return candidate, corner, found, time.monotonic() - start


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build/copier_study")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--candidates", default=",".join(CANDIDATES))
    parser.add_argument("--corners", default=",".join([*CORNERS, MISMATCH]))
    arguments = parser.parse_args()
    work = [(candidate, corner) for candidate in arguments.candidates.split(",")
            for corner in arguments.corners.split(",")]
    start = time.monotonic()
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda item: run(*item, arguments.build), work))
    for candidate, corner, found, seconds in results:
        print(f"{candidate} {corner} ({seconds:.0f} s)")
        for name, value in found.items():
            print(f"  {name} = {value:.4g}")
    print(f"wall time {time.monotonic() - start:.0f} s with {arguments.jobs} jobs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
