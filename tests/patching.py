"""Deliberate test bugs: a patch under tests/patches/ applied to a copy of the nutile package.

A bug that a test plants in the project's code is never a switch in the product: the test copies
nutile/ into its own folder, applies the patch there (`patch -p1`, which skips the patch's
free-text head) and runs the copy in a subprocess with that folder first on PYTHONPATH. A patch
that no longer applies fails the test: the product moved, and the patch must follow it."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCHES = Path(__file__).resolve().parent / "patches"


def patched_copy(name: str, dest: Path, patches: Path = PATCHES) -> Path:
    """nutile/ copied into `dest` with <patches>/<name>.patch applied; returns `dest`."""
    patch = Path(patches) / f"{name}.patch"
    head = patch.read_text().splitlines()[0]
    if not head.startswith("Deliberate test bug"):
        raise ValueError(f"{patch}: its first line must say it is a deliberate test bug")
    dest = Path(dest)
    shutil.copytree(ROOT / "nutile", dest / "nutile", ignore=shutil.ignore_patterns("__pycache__"))
    p = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch", "-d", str(dest),
                        "-i", str(patch)], capture_output=True, text=True)
    if p.returncode:
        raise RuntimeError(f"{patch.name} does not apply to nutile/ (rc {p.returncode}):\n{p.stdout}{p.stderr}")
    return dest


def run_patched(copy: Path, code: str) -> subprocess.CompletedProcess:
    """`code` run by this Python with the patched copy first on the path; the copy's nutile must be
    the one imported (checked in the child)."""
    env = dict(os.environ, PYTHONPATH=os.pathsep.join([str(copy), os.environ.get("PYTHONPATH", "")]).rstrip(os.pathsep))
    guard = (f"import nutile, pathlib\nassert pathlib.Path(nutile.__file__).resolve().parent == "
             f"pathlib.Path({str(Path(copy) / 'nutile')!r}).resolve(), nutile.__file__\n")
    # run in the copy's folder: `python -c` puts the working folder first on sys.path, and the
    # work tree's own nutile/ would win there
    return subprocess.run([sys.executable, "-c", guard + code], env=env, cwd=copy, capture_output=True, text=True)
