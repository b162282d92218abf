"""Column generation time against N (not a test): `make bench`.

For each N the column is composed and wired from built cells (no DRC/LVS), and the wall time of
each stage printed: tiling (row placement by CP-SAT and instance placement), pin-access geometry,
routing solve (all CP-SAT models), routing draw, GDS write.

    python -m nutile.column.bench [--cells build/cells] [--ns 1,2,4,8,16,32,64]
"""
import argparse
import sys
import tempfile
import time
from pathlib import Path

from nutile.column.compose import compose


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m nutile.column.bench")
    ap.add_argument("--cells", default="build/cells")
    ap.add_argument("--ns", default="1,2,4,8,16,32,64")
    a = ap.parse_args(argv)
    print("| N | tile [s] | pin access [s] | route solve [s] | CP-SAT models solved / groups repeated "
          "| route draw [s] | GDS write [s] | total [s] |")
    print("|---|---|---|---|---|---|---|---|", flush=True)
    with tempfile.TemporaryDirectory() as d:
        for n in (int(v) for v in a.ns.split(",")):
            t = time.time()
            rec = compose(Path(a.cells), n, Path(d) / f"c{n}.gds")
            ts = rec["times_s"]
            print(f"| {n} | {ts['tile_s']:.1f} | {ts['access_s']:.1f} | {ts['route_solve_s']:.1f} | "
                  f"{len(rec['route_models'])} / {rec['route_repeated_groups']} | {ts['route_draw_s']:.1f} | "
                  f"{ts['gds_write_s']:.1f} | {time.time() - t:.1f} |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
