"""Run one ngspice deck in batch mode in its own folder and read its .meas results.

A deck is written with `corner_header(corner)` at the top (model and resistor corner,
temperature, supply as parameter `vdd`). The run folder gets the kit's .spiceinit, PDK is
forced to ihp-sg13g2 and OMP_NUM_THREADS=1 so parallel runs do not fight for cores.
A failed or non-converging run raises SimError: it is never read as a number. Failed means any of:
a non-zero exit or a signal (named with the log's tail), a convergence message in the log, or a
measurement of the deck that the log reports failed, leaves out, prints as a non-number (nan,
garbage) or prints twice with different values (`parse_meas`).

Waveform files (`wrdata`) are read by `read_wrdata`, which fails on a file that is missing, empty,
has the wrong number of columns or stops before the simulated stop time.

A deck runs its analysis line once: batch mode (-b) runs the netlist's analyses by itself, so a
deck must not also hold a `.control ... run ... .endc` block (that simulated everything twice).

Run statistics: when NUTILE_SIM_STATS names a file, every run appends one JSON line to it (the
caller's tag, wall and CPU seconds, simulated stop time, accepted time points), which
`python -m nutile.bench.charstats` turns into a table (`make bench-char`).
"""
import json
import math
import os
import re
import resource
import signal
import subprocess
import time
from pathlib import Path

import numpy as np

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

    A non-zero exit, a signal, a convergence message or a measurement that is failed, missing,
    not a number or printed twice with different values raises SimError naming it (see
    `parse_meas`). `tag` labels the run in the statistics file (see the module doc)."""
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
    meas_inside_run(deck, cir)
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
    if p.returncode != 0:
        raise SimError(f"{cir}: ngspice {exit_status(p.returncode)} (see {name}.log); log ends:\n"
                       f"{log_tail(log)}")
    names = re.findall(r"^\s*\.?meas\w*\s+\w+\s+(\w+)", deck, re.I | re.M)
    return parse_meas(log, cir, [n.lower() for n in names])


def meas_inside_run(deck: str, where) -> None:
    """Every time a `.meas tran` line names (AT, FROM, TO, TD) must lie inside the `.tran` run:
    ngspice clips a window that runs past the stop time without a word (measured: AVG FROM=1n
    TO=20n on a 5 ns run printed to=5e-09 and a value), so the deck is refused before it runs."""
    tran = re.search(r"^\s*\.tran\s+\S+\s+(\S+)", deck, re.I | re.M)
    if not tran:
        return
    tstop = spice_number(tran.group(1))
    bad = []
    for line in re.findall(r"^\s*\.meas\w*\s+tran\s+.*$", deck, re.I | re.M):
        name = line.split()[2]
        for key, val in re.findall(r"\b(AT|FROM|TO|TD)\s*=\s*(\S+)", line, re.I):
            try:
                t = spice_number(val)
            except ValueError:
                raise SimError(f"{where}: measurement {name}: {key}={val} is not a time") from None
            if t > tstop * (1 + 1e-9):
                bad.append(f"{name} {key}={val}")
    if bad:
        raise SimError(f"{where}: measurement(s) past the stop time {tran.group(1)}: {', '.join(bad)}")


def exit_status(rc: int) -> str:
    """'exited with code 1' or 'killed by signal 11 (SIGSEGV)' (subprocess gives a signal as -N)."""
    if rc < 0:
        try:
            sig = signal.Signals(-rc).name
        except ValueError:
            sig = "unknown"
        return f"killed by signal {-rc} ({sig})"
    return f"exited with code {rc}"


def log_tail(log: str, lines: int = 8) -> str:
    tail = [l for l in log.splitlines() if l.strip()][-lines:]
    return "\n".join("  | " + l for l in tail) if tail else "  (the log is empty)"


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


def parse_meas(log: str, where, names) -> dict:
    """{name: value} of every measurement in `names` (lower case) from an ngspice log.

    Raises SimError naming each measurement that ngspice reports failed ('measurement(s) failed',
    the wording charseq reads to widen a window), that the log leaves out, whose value is not a
    finite number (nan, inf, garbage) or that the log prints more than once with different values.
    (ngspice reports a failed measurement on stderr, which `run` appends to the log.)"""
    failed = {n.lower() for n in re.findall(r"^\s*Error: measure\s+(\w+)", log, re.I | re.M)}
    failed |= {n.lower() for n in re.findall(r"^\s*\.?meas\w*\s+\w+\s+(\w+)\b.*\bfailed!?\s*$",
                                             log, re.I | re.M)}
    res, missing, garbled, twice = {}, [], [], []
    for n in dict.fromkeys(names):
        tokens = re.findall(rf"^\s*{re.escape(n)}\s*=\s*(\S*)", log, re.I | re.M)
        if not tokens:
            if n not in failed:
                missing.append(n)
            continue
        values = []
        for tok in tokens:
            if tok.lower().startswith("failed"):
                failed.add(n)
                continue
            try:
                x = float(tok)
            except ValueError:
                x = math.nan
            if not math.isfinite(x):
                garbled.append(f"{n} = {tok!r}")
            else:
                values.append(x)
        if len(set(values)) > 1:
            twice.append(f"{n} ({', '.join(map(str, values))})")
        elif values and n not in failed:
            res[n] = values[0]
    why = []
    if failed & set(names):
        why.append(f"measurement(s) failed: {', '.join(sorted(failed & set(names)))}")
    if missing:
        why.append(f"measurement(s) missing from the log: {', '.join(sorted(missing))}")
    if garbled:
        why.append(f"measurement(s) not a number: {'; '.join(garbled)}")
    if twice:
        why.append(f"measurement(s) printed more than once with different values: {'; '.join(twice)}")
    if why:
        raise SimError(f"{where}: {'; '.join(why)}")
    return res


def read_wrdata(path: Path, vectors: int, tstop: float, step: float = 0.0) -> np.ndarray:
    """The table ngspice's `wrdata FILE v1 .. vN` wrote: one row per time point, each vector
    preceded by its time column (2N columns). Raises SimError when the file is missing or empty,
    a row has another number of columns or a non-number, the time columns differ or go back, or
    the last time point is short of the stop time `tstop` (a run or a file that stopped early).
    `step`: the `linearize` step, if any: its last point is the multiple of the step nearest
    `tstop` (measured: tran 7p 100p ends at 98p, tran 6p 100p at 102p), so half a step short is
    whole."""
    path = Path(path)
    if not path.exists():
        raise SimError(f"{path}: waveform file missing (ngspice wrote no wrdata file)")
    rows = [l.split() for l in path.read_text().splitlines() if l.strip()]
    if not rows:
        raise SimError(f"{path}: waveform file empty")
    want = 2 * vectors
    for i, r in enumerate(rows):
        if len(r) != want:
            raise SimError(f"{path}: row {i + 1} has {len(r)} columns, wanted {want} "
                           f"({vectors} vectors, each with its time column)")
    try:
        d = np.array(rows, dtype=float)
    except ValueError as e:
        raise SimError(f"{path}: waveform file holds a non-number ({e})") from None
    if not np.all(np.isfinite(d)):
        i = int(np.argwhere(~np.isfinite(d))[0][0])
        raise SimError(f"{path}: row {i + 1} holds a value that is not a finite number")
    t = d[:, 0]
    if not np.array_equal(d[:, 0::2], np.repeat(t[:, None], vectors, axis=1)):
        raise SimError(f"{path}: the time columns differ from one another")
    if len(t) > 1 and np.any(np.diff(t) <= 0):
        raise SimError(f"{path}: time does not increase (row {int(np.argmax(np.diff(t) <= 0)) + 2})")
    # wrdata prints 9 digits: 1e-6 of tstop is far above its rounding and far below one step
    if t[-1] < tstop - 0.5 * step - 1e-6 * tstop:
        raise SimError(f"{path}: waveform stops at {t[-1]:.6e} s, before the stop time {tstop:.6e} s "
                       "(truncated)")
    return d
