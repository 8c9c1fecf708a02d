import os
import re
import shutil
import subprocess
from pathlib import Path

from fukara import kit

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# meas prints its window or crossing after the value, as in "top = 2.2e-05 from= 2e-07 to= 2.2e-07"
FIGURE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})(?:\s+(?:from|to|at|targ|trig)=\s*{NUMBER})*\s*$")
LOOKS_LIKE_FIGURE = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=\s*(?:[-+.\d]|nan|inf)", re.I)
# a hang guard only: every deck bounds its work by counts (points, samples, trials), and the
# longest run of the tests takes a few seconds on 2 cores
TIMEOUT_S = 300


class SpiceError(RuntimeError):
    pass


def header(corner: kit.Corner, vdd: float | None = None, mismatch: bool = False) -> str:
    supply = corner.vdd if vdd is None else vdd
    section = f"mos_{corner.process}_mismatch" if mismatch else f"mos_{corner.process}"
    return "\n".join([
        f".lib cornerMOSlv.lib {section}",
        f".lib cornerRES.lib res_{corner.passives}",
        f".lib cornerCAP.lib cap_{corner.passives}",
        f".temp {corner.temp:g}",
        f".param vsupply={supply:g} vdd={supply:g}",
        ".option noinit",
    ])


def spiceinit(folder: Path) -> None:
    models, osdi = kit.ngspice_models(), kit.ngspice_osdi()
    lines = [f"setcs sourcepath = ( $sourcepath {models} )", "set ngbehavior=hsa", "set num_threads=1"]
    lines += [f"osdi '{osdi / name}'" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck: str, folder: Path, corner: kit.Corner, files: dict[str, str] | None = None,
        vdd: float | None = None, mismatch: bool = False) -> dict[str, float]:
    """Runs one batch ngspice deck in its own folder and returns its "name = number" lines."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice: not found on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    title, _, body = deck.partition("\n")
    (folder / "deck.sp").write_text(f"{title}\n{header(corner, vdd, mismatch)}\n{body}")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S, env=environment)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice: no result after {TIMEOUT_S} s in {folder}") from None
    (folder / "deck.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M | re.I):
        raise SpiceError(f"ngspice: the run in {folder} failed, see deck.out")
    return figures_of(result.stdout, folder)


def figures_of(text: str, folder: Path) -> dict[str, float]:
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match is None:
            if LOOKS_LIKE_FIGURE.match(line):
                raise SpiceError(f"ngspice: a figure line of the run in {folder} does not parse: {line.strip()!r}")
            continue
        figures[match.group(1)] = float(match.group(2))
    return figures
