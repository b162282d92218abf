"""Where characterisation time goes: the Liberty regenerated from scratch (fresh work folder, no
cached run) with every ngspice run's statistics recorded (NUTILE_SIM_STATS, nutile.bench.ngspice),
then one line per cell, corner and kind of run: runs, CPU seconds, simulated time, time points.
A benchmark, not a test (`make bench-char`); it writes no view.

    python -m nutile.bench.charstats [--corners tt,ss,ff] [-j N] [--cells-dir build/cells] [CELL ...]
"""
import argparse
import json
import os
import shutil
import sys
import time
from collections import defaultdict
from pathlib import Path


def kind_of(rec: dict) -> tuple[str, str, str]:
    """(corner, cell, kind) of one run record, from its tag ("<corner> <cell> <kind>"); an
    untagged run is listed under its deck's title line."""
    if rec["tag"]:
        corner, cell, kind = rec["tag"].split(" ", 2)
        return corner, cell, kind
    return "?", "?", rec["deck"]


def table(records: list[dict]) -> list[str]:
    agg = defaultdict(lambda: [0, 0.0, 0.0, 0])
    for r in records:
        a = agg[kind_of(r)]
        a[0] += 1
        a[1] += r["cpu"]
        a[2] += (r["tstop"] or 0.0) * 1e9
        a[3] += r["points"]
    out = [f"| corner | cell | kind | runs | CPU s | simulated ns | time points |", "|---|---|---|---|---|---|---|"]
    tot = [0, 0.0, 0.0, 0]
    for key in sorted(agg, key=lambda k: (k[0], k[1], k[2])):
        a = agg[key]
        out.append(f"| {key[0]} | {key[1]} | {key[2]} | {a[0]} | {a[1]:.1f} | {a[2]:.0f} | {a[3]} |")
        tot = [t + v for t, v in zip(tot, a)]
    out.append(f"| all | | | {tot[0]} | {tot[1]:.1f} | {tot[2]:.0f} | {tot[3]} |")
    return out


def main(argv=None) -> int:
    from nutile.bench.char import characterize
    from nutile.bench.corners import CORNERS
    from nutile.cells.library import SIGNED_OFF
    ap = argparse.ArgumentParser(prog="python -m nutile.bench.charstats")
    ap.add_argument("--cells-dir", default="build/cells")
    ap.add_argument("--work", default="build/charstats")
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("-j", "--jobs", type=int, default=0)
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    work = Path(a.work).resolve()
    shutil.rmtree(work, ignore_errors=True)          # from scratch: no cached run counts
    work.mkdir(parents=True)
    sink = work / "runs.jsonl"
    os.environ["NUTILE_SIM_STATS"] = str(sink)
    jobs = a.jobs or len(os.sched_getaffinity(0))
    t0 = time.time()
    characterize(a.cells or list(SIGNED_OFF), a.corners.split(","), Path(a.cells_dir), work, jobs,
                 log=lambda s: print(s, flush=True))
    wall = time.time() - t0
    records = [json.loads(l) for l in sink.read_text().splitlines()]
    print("\n".join(table(records)))
    print(f"wall {wall:.0f} s on {jobs} processes (extraction, runs and Liberty writing)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
