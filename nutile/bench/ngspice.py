"""Run one ngspice deck in batch mode in its own folder and read its .meas results.

A deck is written with `corner_header(corner)` at the top (model and resistor corner,
temperature, supply as parameter `vdd`). The run folder gets the kit's .spiceinit, PDK is
forced to ihp-sg13g2 and OMP_NUM_THREADS=1 so parallel runs do not fight for cores.
A failed or non-converging run raises SimError: it is never read as a number.
"""
import os
import re
import subprocess
from pathlib import Path

from nutile.pdk import kit
from nutile.bench.corners import CORNERS, Corner


class SimError(RuntimeError):
    pass


def corner_header(corner: Corner | str) -> str:
    c = CORNERS[corner] if isinstance(corner, str) else corner
    return (
        f"* corner {c.name}: {c.mos} {c.res} {c.vdd} V {c.temp} C\n"
        f".lib cornerMOSlv.lib {c.mos}\n"
        f".lib cornerRES.lib {c.res}\n"
        f".temp {c.temp}\n"
        f".param vdd={c.vdd}\n"
        f".option savecurrents=0\n"
    )


def run(deck: str, rundir: Path, name: str = "deck", timeout: float = 600) -> dict:
    """Run `deck` (full text incl. .end) and return {meas_name: float}.

    Measurements that ngspice reports as failed raise SimError naming them."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    # the kit's .spiceinit, plus one thread per simulator: ngspice otherwise starts a second
    # (OpenMP) thread that spins, and parallel runs on few cores then crawl (seen: 1 s -> 3 min)
    init = kit("libs.tech", "ngspice", ".spiceinit").read_text()
    (rundir / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    cir = rundir / f"{name}.cir"
    cir.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    env["PDK_ROOT"] = str(kit().parent)
    try:
        p = subprocess.run(["ngspice", "-b", cir.name], cwd=rundir, env=env, stdin=subprocess.DEVNULL,
                           capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimError(f"{cir}: ngspice did not finish in {timeout} s")
    log = p.stdout + p.stderr
    (rundir / f"{name}.log").write_text(log)
    if re.search(r"(timestep too small|singular matrix|no convergence|Transient solution failed)", log, re.I):
        raise SimError(f"{cir}: simulation did not converge (see {name}.log)")
    if p.returncode != 0 and "error" in log.lower():
        raise SimError(f"{cir}: ngspice failed (rc {p.returncode}, see {name}.log)")
    names = re.findall(r"^\s*\.?meas\w*\s+\w+\s+(\w+)", deck, re.I | re.M)
    return parse_meas(log, cir, [n.lower() for n in names])


_MEAS = re.compile(r"^\s*([a-z_][\w]*)\s*=\s*([-+0-9.eE]+)", re.I | re.M)


def parse_meas(log: str, where="deck", names=None) -> dict:
    failed = re.findall(r"meas\w*\s+(\w+)\s+failed", log, re.I) + \
        re.findall(r"Error: measure\s+(\w+)", log, re.I)
    res = {}
    for m in _MEAS.finditer(log):
        try:
            if names is None or m.group(1).lower() in names:
                res[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    missing = [n for n in (names or []) if n not in res]
    failed += missing
    if failed:
        raise SimError(f"{where}: measurement(s) failed: {', '.join(sorted(set(failed)))}")
    return res
