"""`make bench`: solve time per row cell (placement and routing separately), not a timed test."""
import tempfile
import time
from pathlib import Path

from nutile.cells.library import ALL_CELLS, build


def main():
    print(f"{'cell':18} {'sites':>5} {'place s':>8} {'route s':>8} {'total s':>8}  status")
    with tempfile.TemporaryDirectory() as d:
        for c in ALL_CELLS:
            t0 = time.time()
            r = build(c, Path(d))
            print(f"{c:18} {r['width_sites']:5d} {r['place']['wall_s']:8.3f} {r['route']['wall_s']:8.3f} "
                  f"{time.time() - t0:8.3f}  {r['place']['status']}/{r['route']['status']}", flush=True)


if __name__ == "__main__":
    main()
