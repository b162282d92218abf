"""nutile command line: `nutile cells -o DIR`, `nutile signoff -o DIR`, `nutile column -n N -o DIR`,
`nutile targets`."""
import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from nutile.pdk import PdkError, pdk_root


def _jobs(n):
    import os
    return n or len(os.sched_getaffinity(0))


def cmd_cells(args) -> int:
    from nutile.cells.library import ALL_CELLS, build
    from nutile.cells import cml_cells
    cells = args.cells or ALL_CELLS + cml_cells.CML_CELLS
    out = Path(args.out)
    failed = 0
    with ProcessPoolExecutor(_jobs(args.jobs)) as ex:
        futs = {ex.submit(cml_cells.build if c in cml_cells.CML_CELLS else build, c, out): c
                for c in cells}
        for i, f in enumerate(as_completed(futs), 1):
            c = futs[f]
            try:
                r = f.result()
                print(f"[{i}/{len(cells)}] {c}: {r['width_sites']} sites, place {r['place']['status']} "
                      f"{r['place']['wall_s']} s, route {r['route']['status']} {r['route']['wall_s']} s "
                      f"-> {out / (c + '.gds')}", flush=True)
            except Exception as e:       # report every cell, fail at the end
                failed += 1
                print(f"[{i}/{len(cells)}] {c}: FAILED: {e}", file=sys.stderr, flush=True)
    return 1 if failed else 0


def cmd_signoff(args) -> int:
    from nutile.verify.signoff import signoff
    from nutile.verify.signoff import STAGES
    stages = args.only.split(",") if args.only else STAGES
    unknown = set(stages) - set(STAGES)
    if unknown:
        print(f"nutile: unknown stage(s) {sorted(unknown)}; stages: {','.join(STAGES)}", file=sys.stderr)
        return 2
    return signoff(Path(args.out), args.cells, _jobs(args.jobs), stages)


def cmd_report(args) -> int:
    from nutile.cells.report import write_cells_report
    p = write_cells_report(Path(args.out), Path(args.to))
    print(f"wrote {p}")
    return 0


def cmd_column(args) -> int:
    """Tile and wire the N-bit column from built cells, then the kit's DRC and LVS (deep), the
    storage-node spacing of every flip-flop measured on the written GDS against the solver's
    claim, the latch-up ties of every row (nutile.verify.ties: LU.b, the end-caps' ntap1 and
    ptap1) and the macro LEF (written from the GDS and checked against it)."""
    import time
    from nutile.column.compose import ColumnError, compose, rows_of
    from nutile.column.schematic import ports
    from nutile.verify.drc import run_drc
    from nutile.verify.lvs import run_lvs
    from nutile.verify.spacing import check_instances
    from nutile.verify.ties import TieError, check_ties
    from nutile.views import column_lef
    try:
        rows_of(args.n)                          # refuse a bad N before anything is written
    except ColumnError as e:
        print(f"nutile: {e}", file=sys.stderr)
        return 2
    out = Path(args.out)
    gds = out / f"nutile_column_N{args.n}.gds"
    t0 = time.time()
    stages = {}
    say = lambda m: print(f"[column N={args.n} {time.time() - t0:6.1f}s] {m}", flush=True)
    say(f"placing and routing (CP-SAT) from {args.cells}")
    rec = compose(Path(args.cells), args.n, gds,
                  progress=lambda k, m, what: say(f"route group {k}/{m}: {what}"))
    stages["compose_s"] = round(time.time() - t0, 1)
    say(f"wrote {gds} ({rec['width_um']} x {rec['height_um']} um); kit DRC ...")
    t = time.time()
    drc = run_drc(gds, out / f"drc_N{args.n}")
    stages["drc_s"] = round(time.time() - t, 1)
    say(f"DRC: {drc.total} errors {drc.errors or ''}"
        f"{f' (after crashed run(s): {drc.retries})' if drc.retries else ''}; kit LVS (deep) ...")
    t = time.time()
    lvs = run_lvs(gds, gds.with_suffix(".cdl").read_text(), out / f"lvs_N{args.n}", gds.stem, run_mode="deep")
    stages["lvs_s"] = round(time.time() - t, 1)
    say(f"LVS: {lvs.status} ({lvs.detail})")
    t = time.time()
    sp_ok, sp_msg, got = check_instances(gds, gds.stem, "nutile_cgcpeff_1", rec["spacing_claimed_nm"])
    stages["spacing_s"] = round(time.time() - t, 1)
    say(f"storage-node spacing: {'ok' if sp_ok else 'FAILED'}: {sp_msg}")
    t = time.time()
    try:
        ties = check_ties(gds, gds.stem)
        ties_ok, ties_rec, ties_msg = ties.ok, ties.as_dict(), ties.summary().splitlines()
    except TieError as e:
        ties_ok, ties_rec, ties_msg = False, {"ok": False, "problems": [f"cannot judge: {e}"]}, [f"cannot judge: {e}"]
    stages["ties_s"] = round(time.time() - t, 1)
    say(f"ties: {'ok' if ties_ok else 'FAILED'}: " + "; ".join(ties_msg[:1 if ties_ok else 4]))
    t = time.time()
    lef = column_lef.write(gds, gds.stem)
    bad = column_lef.check(lef, gds, gds.stem, ports(args.n))
    gds.with_suffix(".lef").write_text(lef)
    stages["lef_s"] = round(time.time() - t, 1)
    say(f"macro LEF {gds.with_suffix('.lef')}: {'checked against the GDS' if not bad else bad}")
    rec.update(drc=drc.errors, drc_total=drc.total, drc_retries=drc.retries, lvs=lvs.status, spacing_ok=sp_ok, spacing=sp_msg,
               spacing_measured_nm={name: m for name, m in got}, ties_ok=ties_ok, ties=ties_rec,
               lef=str(gds.with_suffix(".lef")),
               lef_problems=bad, stages=stages, total_s=round(time.time() - t0, 1))
    gds.with_suffix(".json").write_text(json.dumps(rec, indent=1, default=str) + "\n")
    ok = drc.clean and lvs.ok and sp_ok and ties_ok and not bad
    say(f"{'PASS' if ok else 'FAIL'}: report {gds.with_suffix('.json')}")
    return 0 if ok else 1


def cmd_targets(args) -> int:
    from nutile.targets import main as targets_main
    return targets_main([])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="nutile")
    sub = ap.add_subparsers(dest="cmd", required=True)
    a = sub.add_parser("cells", help="generate the row cells (GDS + JSON)")
    a.add_argument("-o", "--out", default="build/cells")
    a.add_argument("-j", "--jobs", type=int, default=0)
    a.add_argument("cells", nargs="*")
    a.set_defaults(fn=cmd_cells)
    s = sub.add_parser("signoff", help="DRC, LVS, extraction and simulation of built cells")
    s.add_argument("-o", "--out", default="build/cells")
    s.add_argument("-j", "--jobs", type=int, default=0)
    s.add_argument("--only", help="comma-separated stages: drc,lvs,pex,sim (default: all)")
    s.add_argument("cells", nargs="*")
    s.set_defaults(fn=cmd_signoff)
    r = sub.add_parser("report", help="write reports/cells.md from a signed-off build")
    r.add_argument("-o", "--out", default="build/cells")
    r.add_argument("--to", default="reports/cells.md")
    r.set_defaults(fn=cmd_report)
    g = sub.add_parser("targets", help="the list of figures not yet met and of cells, features and "
                                      "faults not yet built")
    g.set_defaults(fn=cmd_targets)
    c = sub.add_parser("column", help="tile and wire the N-bit column, then DRC and LVS it")
    c.add_argument("-n", type=int, default=4)
    c.add_argument("--cells", default="build/cells")
    c.add_argument("-o", "--out", default="build/column")
    c.set_defaults(fn=cmd_column)
    args = ap.parse_args(argv)
    try:
        pdk_root()
    except PdkError as e:
        print(f"nutile: {e}", file=sys.stderr)
        return 2
    return args.fn(args)


if __name__ == "__main__":
    sys.exit(main())
