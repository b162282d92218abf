"""reports/converters.md: the data converter nutile_cml2cmos_1 (two stages, the input stage on rppd
loads) beside the mirror-loaded converter it replaced (cmp_cml2cmos_mirror.spice in this package:
an nMOS pair on a pMOS current mirror, no resistor), both laid out by the same engine, extracted by
Magic and measured in the same run: width, currents, delay, duty and the highest rate of the
extracted slice chain (converter -> nutile_cgcpeff_1 -> nutile_cmos2cml_1, the clock from
nutile_cml_clkentry and nutile_clkdrv_20, every cell extracted), at the sign-off corners.

    python -m nutile.bench.cml_compare [CELLS_DIR]      (default build/cells; `make converter-report`)
"""
import json
import re
import sys
from pathlib import Path

from nutile.bench import cml, cml_post
from nutile.bench.corners import SIGNOFF
from nutile.bench.cml_report import _failed, _max_rate, _rate_text
from nutile.cells import cml_cells
from nutile.column import spec

REPORT = Path("reports/converters.md")
CELL = "nutile_cml2cmos_1"
MIRROR = "cmp_cml2cmos_mirror"
# the mirror-loaded converter's matched pairs, as it was built in the library (input pair, mirror)
MIRROR_MATCHED = (("MN1", "MN2"), ("MP1", "MP2"))
VARIANTS = {"resistor-loaded (nutile_cml2cmos_1)": "rppd", "mirror-loaded (cmp_cml2cmos_mirror)": "mirror"}


def mirror_schematic() -> str:
    return (Path(__file__).parent / f"{MIRROR}.spice").read_text()


def build_mirror(work: Path) -> tuple[Path, dict]:
    """Lay the mirror-loaded converter out with the CML cells' engine settings; (GDS, record)."""
    from nutile.cells.library import build
    d = work / "cells"
    rec = build(MIRROR, d, netlist_text=mirror_schematic(), **{**cml_cells.BUILD_ARGS[CELL], "matched": MIRROR_MATCHED})
    return d / f"{MIRROR}.gds", rec


def as_converter(text: str) -> str:
    """The comparison design's netlist under the library converter's name, for the benches."""
    return re.sub(rf"\b{MIRROR}\b", CELL, text)


def _jobs(nets_by_variant: dict) -> dict:
    j = {}
    for v, nets in nets_by_variant.items():
        for c in SIGNOFF:
            j[(v, c, "dc")] = ("dc_converter", nets, c, {"cell": CELL})
            j[(v, c, "edges")] = ("edges", nets, c, {"cell": CELL})
            for r in spec.RATES:
                j[(v, c, f"chain_{r / 1e9:g}G")] = ("chain", nets, c, {"rate": r, "flop": cml.SLICE_FLOP})
    return j


def _get(r, field, scale, fmt):
    if isinstance(r, str):
        return _failed(r)
    return fmt.format(r[field] * scale)


def render(res: dict, sites: dict) -> str:
    out = ["# Data converter: resistor-loaded input stage beside the mirror-loaded converter", "",
           f"Both laid out by the CML cells' engine (nutile.cells.cml_cells), extracted by Magic and measured "
           f"in one run (nutile.bench.cml_compare, `make converter-report`). Corners: {', '.join(SIGNOFF)}; IREF "
           f"{spec.IREF_NOM * 1e6:g} uA. Tail current: the converter's static supply current with the CML "
           "input fully one way; supply current, delay (input 0-crossing to OUT at VDD/2, mean of 4 rising "
           "and 4 falling edges), DCD and duty: 1010 at 2.5 Gb/s into one flip-flop D pin; highest rate: "
           "the extracted slice chain (PRBS7, CLK_PHASE, the eye criterion of reports/cml.md) at every "
           "rate of spec.RATES up to the first that fails, every other cell the same extraction in both "
           "rows. The mirror-loaded design (nutile/bench/cmp_cml2cmos_mirror.spice) is not a library "
           "cell.", "",
           "| converter | corner | sites | tail current [uA] | supply current, 2.5 Gb/s [uA] | delay [ps] "
           "| DCD [ps] | duty [%] | highest chain rate |",
           "|---|---|---|---|---|---|---|---|---|"]
    for v, key in VARIANTS.items():
        for c in SIGNOFF:
            dc, ed = res[(key, c, "dc")], res[(key, c, "edges")]
            out.append(f"| {v} | {c} | {sites[key]} | {_get(dc, 'itail', 1e6, '{:.0f}')} | "
                       f"{_get(ed, 'idd', 1e6, '{:.0f}')} | {_get(ed, 'delay', 1e12, '{:.1f}')} | "
                       f"{_get(ed, 'dcd', 1e12, '{:.1f}')} | {_get(ed, 'duty', 100, '{:.1f}')} | "
                       f"{_rate_text(_max_rate(res, key, c, 'chain'))} |")
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    cells_dir = Path(argv[0] if argv else "build/cells")
    work = cml.BUILD / "compare"
    ex = {**cml_post.extracted(cells_dir, work), **cml_post.extracted_flop(cells_dir, work)}
    post = cml.schematic_nets()
    post.update({c: Path(p).read_text() for c, p in ex.items()})
    gds, rec = build_mirror(work)
    mirror = cml_post._bench_netlist(gds, MIRROR, mirror_schematic(), work).read_text()
    nets = {"rppd": post, "mirror": {**post, CELL: as_converter(mirror)}}
    sites = {"rppd": json.loads((cells_dir / f"{CELL}.json").read_text())["width_sites"],
             "mirror": rec["width_sites"]}
    res = cml.run_all(_jobs(nets), root=work / "runs")
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(render(res, sites))
    from nutile import provenance
    provenance.stamp(REPORT, str(REPORT))
    print(f"wrote {REPORT}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
