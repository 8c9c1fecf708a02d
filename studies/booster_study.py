#!/usr/bin/env python3
"""Runs the booster study on the committed netlists: each booster of the sizing record, and the passive copier
beside them, on the booster benches at the corners, over the spread of rppd and drive, on the edge cases and over
mismatch samples, and prints every figure, one line a run."""
import argparse
import copy
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "src"), str(ROOT / "benches")]

import booster_post  # noqa: E402
from fukara import kit, netlist, record, spice  # noqa: E402

RECORD = ROOT / "designs/folder4/sized.json"
ARRANGEMENTS = ("ratio", "offset")
PASSIVE = "passive"
# the locked corners, ss with res_bcs for the hand-over, ff at the nominal supply for the supply current, and ff
# hot at the nominal supply for the leakage
CORNERS = dict(kit.CORNERS)
CORNERS["ss_bcs"] = kit.Corner("ss_bcs", "ss", 1.08, 125.0, "bcs")
CORNERS["ff_1v2"] = kit.Corner("ff_1v2", "ff", 1.2, -40.0, "bcs")
CORNERS["ff_hot"] = kit.Corner("ff_hot", "ff", 1.2, 125.0, "bcs")
SPREAD_SECTIONS = ("wcs", "typ", "bcs")
EDGE_CORNERS = ("ss", "ff")
MISMATCH_RUNS = {"m40": (1, 40), "m200": (1001, 200)}
EDGE_SAMPLES = (1, 40)
# the edge cases' samples run a few to a deck, so that each deck ends well inside spice's hang guard
EDGE_CHUNK = 4
# the edge stimulus: one window a counted edge, 400 ns apart, and the 5 MHz sine at the end
HOLD_S, EDGE_S, SINE_HZ, SINE_PERIODS = 200e-9, 100e-12, 5e6, 3


def load_record() -> record.FolderRecord:
    return record.load(RECORD)


def drives(rec: record.FolderRecord, topology: str) -> dict[str, tuple[str, int]]:
    """The drive variants of the spread table: the name of each and the group and unit change it makes. A group of
    one unit has no variant with one unit less."""
    groups = ("pull", "limit") if topology == "offset" else ("pull", "pull_up")
    found = {"nominal": ("pull", 0)}
    for group in groups:
        if rec.boosters[topology].groups[group].units > 1:
            found[f"{group}-1"] = (group, -1)
        found[f"{group}+1"] = (group, 1)
    return found


def booster_text(rec: record.FolderRecord, topology: str, change: tuple[str, int] = ("pull", 0)) -> str:
    if change[1] == 0:
        return (ROOT / f"cells/{netlist.booster_cell(rec, topology)}.spice").read_text()
    data = copy.deepcopy(rec.model_dump())
    group = data["boosters"][topology]["groups"][change[0]]
    group["units"] += change[1]
    return netlist.booster(record.parse(data), topology, "the booster study's spread, one drive unit changed")


def instance(rec: record.FolderRecord, topology: str) -> tuple[str, float]:
    """The bench's instance file of one arrangement, and its bias current in A."""
    if topology == PASSIVE:
        # the passive copier: the chosen booster's input device and resistor, and nothing else
        part = rec.boosters[rec.booster]
        device = part.groups["input"]
        lines = [f"XMin_{unit} fast vbn iin 0 {device.model} w={device.w_um:g}u l={device.l_um:g}u ng={device.fingers}"
                 for unit in range(1, device.units + 1)]
        lines.append(f"XRg fast gate 0 rppd w={part.resistor.w_um:g}u l={part.resistor.l_um:g}u")
        lines += ["Rbias bias 0 1meg", ".csparam haspull = 0", ".csparam pullup = 0"]
        return "\n".join(lines) + "\n", 0.0
    part = rec.boosters[topology]
    if part.groups["switch"].units != 1 or (topology == "ratio" and part.groups["switch_up"].units != 1):
        raise SystemExit(f"{topology}: the benches read the current of switch unit 1, so each switch needs one unit")
    ports = " ".join(netlist.booster_ports(topology)).replace("vdd vss", "vb 0", 1)
    lines = [f"Xb {ports} {netlist.booster_cell(rec, topology)}", ".csparam haspull = 1",
             f".csparam pullup = {1 if topology == 'ratio' else 0}"]
    if topology != "offset":
        lines.append("Rbias bias 0 1meg")
    return "\n".join(lines) + "\n", 1e-6 * part.bias_ua


def stimulus(handover_ua: float) -> tuple[str, list[booster_post.Window], booster_post.Window, float]:
    """The edge stimulus: steps of 1.2 and 2 times the hand-over error up from 0 and down from 20 uA, ramps of
    0.1 and 0.3 uA/ns, and the 5 MHz sine, with the windows in which the booster's on intervals are counted."""
    points, windows = [(0.0, 0.0)], []
    now = 0.0

    def go(level, at, ramp=EDGE_S):
        points.append((at, points[-1][1]))
        points.append((at + ramp, level))

    for name, base, sense in (("up", 0.0, 1), ("down", 20.0, -1)):
        if base != points[-1][1]:
            go(base, now + 50e-9)
            now += 2 * HOLD_S
        for share in (1.2, 2.0):
            start = now + 50e-9
            go(base + sense * share * handover_ua, start)
            windows.append(booster_post.Window(f"{name}{share:g}", start, start + HOLD_S))
            go(base, start + HOLD_S)
            windows.append(booster_post.Window(f"{name}back{share:g}", start + HOLD_S, start + 2 * HOLD_S - 50e-9))
            now += 2 * HOLD_S
    go(0.0, now + 50e-9)
    now += 2 * HOLD_S
    for slope in (0.1, 0.3):
        ramp = 20.0 / slope * 1e-9
        start = now + 50e-9
        go(20.0, start, ramp)
        windows.append(booster_post.Window(f"ramp{slope:g}", start, start + ramp + HOLD_S, start + ramp))
        go(0.0, start + ramp + HOLD_S, ramp)
        windows.append(booster_post.Window(f"rampback{slope:g}", start + ramp + HOLD_S,
                                           start + 2 * ramp + 2 * HOLD_S, start + 2 * ramp + HOLD_S))
        now = start + 2 * ramp + 2 * HOLD_S
    sine_start = now + 100e-9
    stop = sine_start + SINE_PERIODS / SINE_HZ
    pwl = " ".join(f"{t:.6g} {1e-6 * value:.6g}" for t, value in points)
    # the run lasts 20 ns past the sine's last half period, so that its window lies inside the trace
    text = (f"Isig isrc 0 pwl({pwl})\n"
            f"Isine isrc 0 dc 0 sin(10u 10u {SINE_HZ:g} {sine_start:.6g} 0 -90)\n"
            f".csparam stop = {stop + 20e-9:.6g}\n")
    return text, windows, booster_post.Window("sine", sine_start, stop), 0.5 / SINE_HZ


POST_ONLY = False


def run_folder(build: Path, *parts: str) -> Path:
    return build.joinpath(*parts)


def simulate(deck: str, folder: Path, corner: kit.Corner, files: dict[str, str], **options) -> dict[str, float]:
    """spice.run, or with --post-only the figures that an earlier run printed into the folder's deck.out."""
    if POST_ONLY:
        log = folder / "deck.out"
        if not log.exists():
            raise SystemExit(f"--post-only: {folder} holds no earlier run")
        return spice.figures_of(log.read_text(), folder)
    return spice.run(deck, folder, corner, files, **options)


def main_run(rec, topology, corner, build):
    folder = run_folder(build, topology, corner)
    text, bias = instance(rec, topology)
    files = {"copier4_core.spice": (ROOT / "cells/copier4_core.spice").read_text(),
             "booster.spice": booster_text(rec, topology) if topology != PASSIVE else "* no booster\n",
             "booster_instance.spice": text}
    deck = (ROOT / "benches/booster.sp").read_text().replace("ibias=0", f"ibias={bias:g}", 1)
    found = simulate(deck, folder, CORNERS[corner], files)
    for cap, tag in booster_post.SOURCE_CAPS.items():
        found.update(booster_post.step_figures(folder / f"step_{cap}.txt", tag))
        found.update(booster_post.load_figures(folder / f"load_{cap}.txt", tag))
        for base in ("2u", "20u"):
            pull = folder / f"small_pull_{cap}_{base}.txt" if topology != PASSIVE else None
            found.update(booster_post.small_figures(folder / f"small_{cap}_{base}.txt", pull, f"{tag}_{base}"))
        if topology != PASSIVE:
            found.update(booster_post.handover_figures(folder / f"ramp_{cap}.txt", folder / f"ramp_pull_{cap}.txt",
                                                       tag))
    found.update(booster_post.tail_figures(folder / "tail.txt", found["ix_err_20u_ua"]))
    if topology != PASSIVE and corner == "ss":
        fast = (ROOT / "benches/booster_fast.sp").read_text().replace("ibias=0", f"ibias={bias:g}", 1)
        fast = fast.replace("vfast=0.5", f"vfast={found['fast_20u_mv'] / 1000:.6g}", 1)
        found.update(simulate(fast, run_folder(build, topology, "fast"), CORNERS[corner], files))
    return found


def spread_run(rec, topology, drive, corner_name, section, build):
    base = kit.CORNERS[corner_name]
    corner = kit.Corner(f"{corner_name}_{section}", base.process, base.vdd, base.temp, section)
    folder = run_folder(build, topology, "spread", drive, corner.name)
    text, bias = instance(rec, topology)
    files = {"copier4_core.spice": (ROOT / "cells/copier4_core.spice").read_text(),
             "booster.spice": booster_text(rec, topology, drives(rec, topology)[drive]), "booster_instance.spice": text}
    deck = (ROOT / "benches/booster_spread.sp").read_text().replace("ibias=0", f"ibias={bias:g}", 1)
    simulate(deck, folder, corner, files)
    trace = booster_post.measure.read_wrdata(folder / "step.txt", 2)
    time_s = trace.time
    source, ix = booster_post.microamps(trace.columns)
    rise, fall = booster_post.step_edges(time_s, source)
    settle = booster_post.measure.settling_time(time_s, ix, rise, fall, booster_post.BAND_UA, booster_post.WINDOW_S)
    return {"rise_ns": 1e9 * settle}


def edge_run(rec, topology, corner, build, edges):
    text_stimulus, windows, sine, half = edges
    folder = run_folder(build, topology, f"edges_{corner}")
    text, bias = instance(rec, topology)
    files = {"copier4_core.spice": (ROOT / "cells/copier4_core.spice").read_text(),
             "booster.spice": booster_text(rec, topology), "booster_instance.spice": text,
             "booster_stimulus.spice": text_stimulus}
    deck = (ROOT / "benches/booster_edges.sp").read_text().replace("ibias=0", f"ibias={bias:g}", 1)
    deck = deck.replace("{stop}", "$&stop")
    simulate(deck, folder, CORNERS[corner], files)
    found = {}
    for cap, tag in booster_post.SOURCE_CAPS.items():
        up = folder / f"edges_up_{cap}.txt" if topology == "ratio" else None
        found.update(booster_post.edge_figures(folder / f"edges_{cap}.txt", up, windows, sine, half, tag))
    return found


def edge_match_run(rec, topology, build, edges, first, samples):
    text_stimulus, windows, sine, half = edges
    folder = run_folder(build, topology, f"edges_match_{first}")
    text, bias = instance(rec, topology)
    files = {"copier4_core.spice": (ROOT / "cells/copier4_core.spice").read_text(),
             "booster.spice": booster_text(rec, topology), "booster_instance.spice": text + (
                 f".csparam samples = {samples}\n.csparam first = {first}\n"),
             "booster_stimulus.spice": text_stimulus}
    deck = (ROOT / "benches/booster_edges_match.sp").read_text().replace("ibias=0", f"ibias={bias:g}", 1)
    deck = deck.replace("{stop}", "$&stop")
    simulate(deck, folder, kit.CORNERS["tt"], files, vdd=kit.CORNERS["ss"].vdd, mismatch=True)
    return [booster_post.edge_figures(folder / f"edges_seed{seed}.txt",
                                      folder / f"edges_up_seed{seed}.txt" if topology == "ratio" else None,
                                      windows, sine, half, "m")
            for seed in range(first, first + samples)]


def merged(samples: list[dict[str, float]]) -> dict[str, float]:
    """The worst of each edge figure over the samples, and how many samples toggle."""
    found = {"toggling_samples_m": sum(sample["toggling_m"] > 0 for sample in samples)}
    for sample in samples:
        for name, value in sample.items():
            if name != "toggling_m":
                found[name] = max(found.get(name, value), value)
    return found


def match_run(rec, topology, name, build):
    first, samples = MISMATCH_RUNS[name]
    folder = run_folder(build, topology, name)
    text, bias = instance(rec, topology)
    files = {"copier4_core.spice": (ROOT / "cells/copier4_core.spice").read_text(),
             "booster.spice": booster_text(rec, topology) if topology != PASSIVE else "* no booster\n",
             "booster_instance.spice": text + f".csparam samples = {samples}\n.csparam first = {first}\n"}
    deck = (ROOT / "benches/booster_match.sp").read_text().replace("ibias=0", f"ibias={bias:g}", 1)
    if not POST_ONLY:
        (folder / "samples.txt").unlink(missing_ok=True)
    simulate(deck, folder, kit.CORNERS["tt"], files, vdd=kit.CORNERS["ss"].vdd, mismatch=True)
    return booster_post.read_samples(folder / "samples.txt")


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build/booster_study")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--arrangements", default=",".join(ARRANGEMENTS))
    parser.add_argument("--parts", default="main,spread,edges,match")
    parser.add_argument("--corners", default=",".join(CORNERS), help="the corners of the main runs")
    parser.add_argument("--post-only", action="store_true",
                        help="compute the figures from the run folders of an earlier run, without simulating")
    arguments = parser.parse_args()
    global POST_ONLY
    POST_ONLY = arguments.post_only
    rec = load_record()
    arrangements = arguments.arrangements.split(",")
    parts = arguments.parts.split(",")
    build = arguments.build
    start = time.monotonic()
    work = []
    if "main" in parts:
        work += [(f"{t} {c}", main_run, (rec, t, c, build)) for t in [*arrangements, PASSIVE]
                 for c in arguments.corners.split(",")]
    if "spread" in parts:
        work += [(f"{t} spread {d} {c}_{s}", spread_run, (rec, t, d, c, s, build)) for t in arrangements
                 for d in drives(rec, t) for c in kit.CORNERS for s in SPREAD_SECTIONS]
    if "edges" in parts:
        for t in arrangements:
            edges = stimulus(rec.predicted[f"booster_{t}_release_ss_bcs_ua"])
            work += [(f"{t} edges {c}", edge_run, (rec, t, c, build, edges)) for c in EDGE_CORNERS]
            first, count = EDGE_SAMPLES
            work += [(f"{t} edges mismatch {seed}", edge_match_run,
                      (rec, t, build, edges, seed, min(EDGE_CHUNK, first + count - seed)))
                     for seed in range(first, first + count, EDGE_CHUNK)]
    if "match" in parts:
        work += [(f"{t} {n}", match_run, (rec, t, n, build)) for t in [*arrangements, PASSIVE]
                 for n in MISMATCH_RUNS]

    def one(item):
        name, function, args = item
        begun = time.monotonic()
        return name, function(*args), time.monotonic() - begun

    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(one, work))
    figures = {}
    # the edge cases' samples come in chunks, one list of figures a chunk
    chunks = {}
    for name, value, _ in results:
        if " edges mismatch " in name:
            chunks.setdefault(name.rsplit(" ", 1)[0], []).extend(value)
    results = [item for item in results if " edges mismatch " not in item[0]]
    samples = {name: value for name, value, _ in results if isinstance(value, list)}
    results += [(name, merged(found), 0.0) for name, found in chunks.items()]
    for name, value, seconds in results:
        if isinstance(value, list):
            continue
        figures[name] = value
        print(f"{name} ({seconds:.0f} s)")
        for key, number in value.items():
            print(f"  {key} = {number:.4g}")
    for name in samples:
        topology, run = name.split()
        if topology == PASSIVE:
            continue
        found = booster_post.match_figures(samples[name], samples[f"{PASSIVE} {run}"], run)
        figures[name] = found
        print(name)
        for key, number in found.items():
            print(f"  {key} = {number:.4g}")
    for topology in arrangements:
        table = {name.split()[2] + " " + name.split()[3]: value["rise_ns"] for name, value in figures.items()
                 if name.startswith(f"{topology} spread ")}
        if table:
            (worst, worst_ns), (best, best_ns) = booster_post.measure.spread_extremes(table)
            print(f"{topology} spread: worst {worst} {worst_ns:.4g} ns, best {best} {best_ns:.4g} ns")
    build.mkdir(parents=True, exist_ok=True)
    (build / f"figures_{'_'.join(parts)}.json").write_text(json.dumps(figures, indent=1) + "\n")
    print(f"wall time {time.monotonic() - start:.0f} s with {arguments.jobs} jobs for {len(work)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
