import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "designs/folder4/sized.json"


def patched_sources(patch: Path, folder: Path) -> Path:
    """A copy of src with one deliberate test bug applied, for patch -p1."""
    shutil.copytree(ROOT / "src", folder / "src", ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(patch)],
                          cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "src"


def build_copier4(src: Path, folder: Path) -> Path:
    """The copier4 GDS that fukara build writes from the committed record with the sources in src."""
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "-m", "fukara", "build", "folder", str(RECORD),
               "--cells", str(folder), "--build", str(folder)]
    done = subprocess.run(command, env=dict(os.environ, PYTHONPATH=str(src)), capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return folder / "copier4.gds"
