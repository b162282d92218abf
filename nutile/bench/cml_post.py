"""reports/cml.md with its post-extraction column: every routed CML cell built (if missing),
extracted by Magic (resistor bodies folded onto their heads, nutile.verify.pexres) and handed to
nutile.bench.cml_report beside the schematics.

    python -m nutile.bench.cml_post [CELLS_DIR]      (default build/cells; `make cml-report`)
"""
import sys
from pathlib import Path

from nutile import netlists
from nutile.bench import cml, cml_report
from nutile.cells import cml_cells
from nutile.verify.extract import magic_extract
from nutile.verify.pexres import bench_subckt

ROUTED = ["nutile_cml2cmos_1", "nutile_cml_clkentry", "nutile_clkdrv_20", "nutile_cmos2cml_1",
          "nutile_cml_bias", "nutile_endcap"]


def _bench_netlist(gds: Path, cell: str, schematic: str, work: Path) -> Path:
    """Magic extraction of `cell` as a drop-in for its schematic (nutile.verify.pexres)."""
    d = work / cell
    ex = magic_extract(gds, cell, d)
    p = d / f"{cell}.bench.spice"
    p.write_text(bench_subckt(ex, schematic, d))
    return p


def extracted(cells_dir: Path, work: Path) -> dict[str, Path]:
    out = {}
    nets = cml.schematic_nets()
    for cell in ROUTED:
        gds = cells_dir / f"{cell}.gds"
        if not gds.exists():
            print(f"[cml_post] building {cell}", file=sys.stderr, flush=True)
            cml_cells.build(cell, cells_dir)
        out[cell] = _bench_netlist(gds, cell, nets[cell], work)
    return out


def extracted_flop(cells_dir: Path, work: Path) -> dict[str, Path]:
    """The slice's flip-flop, a row cell (`make cells`), extracted for the chain to capture with."""
    flop = cml.SLICE_FLOP
    gds = cells_dir / f"{flop}.gds"
    if not gds.exists():
        raise SystemExit(f"[cml_post] {gds} missing: build the row cells first (make cells)")
    return {flop: _bench_netlist(gds, flop, netlists.load(flop), work)}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    cells_dir = Path(argv[0] if argv else "build/cells")
    work = cml.BUILD / "post"
    ex = {**extracted(cells_dir, work), **extracted_flop(cells_dir, work)}
    cml_report.main({c: str(p) for c, p in ex.items()})
    return 0


if __name__ == "__main__":
    sys.exit(main())
