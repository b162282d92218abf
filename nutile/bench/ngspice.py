"""Run one ngspice deck in batch mode in its own folder and read its .meas results.

A deck is written with `corner_header(corner)` at the top (model and resistor corner,
temperature, supply as parameter `vdd`). The run folder gets the kit's .spiceinit, PDK is
forced to ihp-sg13g2 and OMP_NUM_THREADS=1 so parallel runs do not fight for cores.
A failed or non-converging run raises SimError: it is never read as a number.

A deck runs its analysis line once: batch mode (-b) runs the netlist's analyses by itself, so a
deck must not also hold a `.control ... run ... .endc` block (that simulated everything twice).

Run statistics: when NUTILE_SIM_STATS names a file, every run appends one JSON line to it (the
caller's tag, wall and CPU seconds, simulated stop time, accepted time points), which
`python -m nutile.bench.charstats` turns into a table (`make bench-char`).
"""
import json
import os
import re
import resource
import subprocess
import time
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


def run(deck: str, rundir: Path, name: str = "deck", timeout: float = 600, tag: str = "") -> dict:
    """Run `deck` (full text incl. .end) and return {meas_name: float}.

    Measurements that ngspice reports as failed raise SimError naming them. `tag` labels the
    run in the statistics file (see the module doc)."""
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
    if re.search(r"^\s*\.control\b(?:(?!^\s*\.endc).)*^\s*run\b", deck, re.I | re.M | re.S) and \
            re.search(r"^\s*\.tran\b", deck, re.I | re.M):
        raise SimError(f"{cir}: deck has an analysis line and a .control 'run': batch mode would "
                       "simulate it twice")
    t0, c0 = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        p = subprocess.run(["ngspice", "-b", cir.name], cwd=rundir, env=env, stdin=subprocess.DEVNULL,
                           capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimError(f"{cir}: ngspice did not finish in {timeout} s")
    log = p.stdout + p.stderr
    (rundir / f"{name}.log").write_text(log)
    _record(deck, log, tag, time.time() - t0, c0)
    if re.search(r"(timestep too small|singular matrix|no convergence|Transient solution failed)", log, re.I):
        raise SimError(f"{cir}: simulation did not converge (see {name}.log)")
    if p.returncode != 0 and "error" in log.lower():
        raise SimError(f"{cir}: ngspice failed (rc {p.returncode}, see {name}.log)")
    names = re.findall(r"^\s*\.?meas\w*\s+\w+\s+(\w+)", deck, re.I | re.M)
    return parse_meas(log, cir, [n.lower() for n in names])


def _record(deck: str, log: str, tag: str, wall: float, c0) -> None:
    sink = os.environ.get("NUTILE_SIM_STATS")
    if not sink:
        return
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    tran = re.search(r"^\s*\.tran\s+\S+\s+(\S+)", deck, re.I | re.M)
    rec = {"tag": tag, "deck": deck.splitlines()[0].lstrip("* "), "wall": round(wall, 3),
           "cpu": round(c1.ru_utime - c0.ru_utime + c1.ru_stime - c0.ru_stime, 3),
           "tstop": spice_number(tran.group(1)) if tran else None,
           "points": sum(int(n) for n in re.findall(r"No\. of Data Rows\s*:\s*(\d+)", log))}
    with open(sink, "a") as f:          # one short line per run: appends from many workers stay whole
        f.write(json.dumps(rec) + "\n")


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text: str) -> float:
    """A SPICE number with its scale suffix ('5p', '1.2n', '3meg') as a float."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SCALE.get(m.group(2), 1.0)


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
