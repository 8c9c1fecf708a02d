#!/usr/bin/env python3
"""Runs the points of one length and corner of fukara chars with one ngspice process per VGS sweep,
for the benchmark in doc/chars.rst."""
import argparse
import sys
from pathlib import Path

from fukara import chars, kit, spice

DEVICE = "sg13_lv_pmos"
LENGTH_UM = 1.0
CORNER = kit.CORNERS["tt"]


def deck(vds: float) -> str:
    sense = -1 if kit.DEVICES[DEVICE].pcell == "pmos" else 1
    probes = [f"@n.xm0.n{DEVICE}[{opvar}]" for opvar in chars.OPVARS]
    lines = [
        f"{DEVICE} at {CORNER.name}: one dc sweep of VGS at VDS {vds:g} V, bulk at source",
        "vg g 0 0",
        f"vd d 0 {sense * vds:g}",
        f"xm0 d g 0 0 {DEVICE} w={chars.WIDTH_UM:g}u l={LENGTH_UM:g}u ng=1",
        ".control",
        "save " + " ".join(["v(g)"] + probes),
        f"dc vg 0 {sense * CORNER.vdd:g} {sense * chars.VGS_STEP_V:g}",
        "set wr_vecnames",
        "set wr_singlescale",
        "wrdata sweep.txt " + " ".join(probes),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def points_of(path: Path) -> int:
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise chars.CharsError(f"{path}: no such file, the sweep wrote no data") from None
    return max(len(lines) - 1, 0)


def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=Path("build/chars_per_sweep"),
                        help="folder of the ngspice runs, one folder a run")
    build = parser.parse_args().build
    planned = len(chars.vgs_values(CORNER.vdd))

    total = 0
    for vds in chars.vds_values():
        folder = build / f"vds_{vds:g}"
        try:
            spice.run(deck(vds), folder, CORNER)
            points = points_of(folder / "sweep.txt")
        except (spice.SpiceError, chars.CharsError, kit.KitError) as error:
            sys.exit(f"chars_per_sweep: {error}")
        if points != planned:
            sys.exit(f"chars_per_sweep: {folder / 'sweep.txt'}: {points} points where {planned} were planned")
        total += points

    print(f"{total} points")


if __name__ == "__main__":
    main()
