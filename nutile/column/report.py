"""reports/column.md: the column for N = 1, 4, 8 built by `nutile column` (solver statuses and
times, area, kit DRC and LVS, the storage-node spacing claimed and measured on the written GDS)
and the post-extraction transient of the N = 8 column (the clock driver's full load) at tt and ss
(nutile.bench.column_tran) over a list of rates at the specified clock phase, then over the clock
phase at the slice's claimed rate.

    python -m nutile.column.report [--cells build/cells] [--out build/column] [--to reports/column.md]
    (`make column-report`)
"""
import argparse
import json
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from nutile.bench import column_tran
from nutile.column import spec

NS = (1, 4, 8)
TRAN_N = 8
RATES = (1.5e9, 1.25e9, 1e9, 0.75e9, 0.5e9)     # around the slice's claimed rates (spec.SLICE_RATE)
# CKP edge in the bit, at spec.SLICE_RATE: a grid and the specified phase
PHASES = tuple(sorted({0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, spec.CLK_PHASE}))
PHASE_BITS = 63


def _column(args):
    cells, out, n = args
    t = time.time()
    p = subprocess.run([sys.executable, "-m", "nutile.cli", "column", "-n", str(n), "--cells", cells, "-o", out],
                       capture_output=True, text=True)
    print(f"[column-report] N={n}: exit {p.returncode} after {time.time() - t:.0f} s", flush=True)
    return n, p.returncode


def _table_columns(recs: dict) -> list[str]:
    o = ["| N | size [um] | area [um^2] | place | route models (repeated groups) | route wall [s] | "
         "compose / DRC / LVS [s] | kit DRC | kit LVS (deep) | spacing | macro LEF |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for n, r in sorted(recs.items()):
        st = {m["status"] for m in r["route_models"]}
        s = r["stages"]
        o.append(f"| {n} | {r['width_um']} x {r['height_um']:.2f} | {r['width_um'] * r['height_um']:.0f} | "
                 f"{r['place']['status']} | {len(r['route_models'])} {'/'.join(sorted(st))} "
                 f"({r['route_repeated_groups']}) | {r['route']['wall_s']} | "
                 f"{s['compose_s']} / {s['drc_s']} / {s['lvs_s']} | {r['drc_total']} | {r['lvs']} | "
                 f"{'ok' if r['spacing_ok'] else 'FAIL'} ({len(r['spacing_measured_nm'])} flops) | "
                 f"{'ok' if not r['lef_problems'] else 'FAIL'} |")
    return o


def _table_spacing(rec: dict) -> list[str]:
    o = ["| pair | claimed [um] | measured, min over the flops [um] | measured, max [um] |", "|---|---|---|---|"]
    for k, c in rec["spacing_claimed_nm"].items():
        ms = [m[k] for m in rec["spacing_measured_nm"].values()]
        o.append(f"| {k} | {c / 1000:.3f} | {min(ms) / 1000:.3f} | {max(ms) / 1000:.3f} |")
    return o


def _table_tran(res: list[dict]) -> list[str]:
    o = ["| corner | rate [Gb/s] | bits compared | errors | eye width [UI] | eye height, worst bit at the best phase "
         "[mV] | clock-to-output latency [ps] | pass |", "|---|---|---|---|---|---|---|---|"]
    for r in sorted(res, key=lambda r: (r["corner"], -r["rate"])):
        if "failed" in r:
            o.append(f"| {r['corner']} | {r['rate'] / 1e9:g} | - | FAILED: {r['failed'][:80]} | - | - | - | no |")
            continue
        o.append(f"| {r['corner']} | {r['rate'] / 1e9:g} | {r['bits']} | {r['total_errors']} | "
                 f"{r['eye_width_ui']:.2f} | {r['eye_height_v'] * 1e3:.0f} | {r['latency_s'] * 1e12:.0f} | "
                 f"{'yes' if r['pass'] else 'no'} |")
    return o


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m nutile.column.report")
    ap.add_argument("--cells", default="build/cells")
    ap.add_argument("--out", default="build/column")
    ap.add_argument("--to", default="reports/column.md")
    ap.add_argument("--bits", type=int, default=127)
    ap.add_argument("-j", "--jobs", type=int, default=0)
    a = ap.parse_args(argv)
    import os
    jobs = a.jobs or len(os.sched_getaffinity(0))
    out = Path(a.out)
    with ProcessPoolExecutor(min(jobs, len(NS))) as ex:
        rcs = dict(ex.map(_column, [(a.cells, str(out), n) for n in NS]))
    recs = {n: json.loads((out / f"nutile_column_N{n}.json").read_text()) for n in NS}
    gds = out / f"nutile_column_N{TRAN_N}.gds"
    work = out / f"tran_N{TRAN_N}"
    print(f"[column-report] extracting N={TRAN_N} (Magic, flat) and simulating {len(RATES)} rates x tt, ss", flush=True)
    sub = column_tran.extract(gds, work / "pex")
    args = [(TRAN_N, sub, c, work / f"{c}_{r / 1e9:g}G", r, a.bits) for c in ("tt", "ss") for r in RATES]
    args += [(TRAN_N, sub, c, work / f"{c}_phase{p:g}", spec.SLICE_RATE[c], PHASE_BITS, p)
             for c in ("tt", "ss") for p in PHASES]
    with ProcessPoolExecutor(jobs) as ex:
        allres = list(ex.map(column_tran._sim, args))
    res, sweep = allres[:2 * len(RATES)], allres[2 * len(RATES):]
    for r in res:
        print(f"[column-report] {r['corner']} {r['rate'] / 1e9:g} Gb/s: {'pass' if r['pass'] else 'FAIL'}", flush=True)
    (work / "tran.json").write_text(json.dumps(res, indent=1, default=column_tran._plain) + "\n")
    passing = {c: [r["rate"] for r in res if r["corner"] == c and r["pass"]] for c in ("tt", "ss")}
    o = ["# The N-bit column", "",
         f"Generated by `python -m nutile.column.report` (`make column-report`) from the cells in "
         f"`{a.cells}`. Each N is `nutile column -n N`: tiling placed by CP-SAT, wiring by CP-SAT in "
         "row groups (nutile/column/route.py), the kit's DRC (`--no_density`) and LVS (deep) against "
         "the column schematic composed from the leaf schematics by `column_netlist`, the storage-node spacing of every flip-flop measured on the "
         "written GDS, and the macro LEF checked against the GDS.", ""]
    o += _table_columns(recs) + [""]
    o += [f"Exit status of `nutile column`: " + ", ".join(f"N={n}: {rcs[n]}" for n in NS) + ".", ""]
    o += [f"## Storage-node spacing (N = {max(NS)}, every nutile_cgcpeff_1 instance, mirrored or not)", ""]
    o += _table_spacing(recs[max(NS)]) + [""]
    o += [f"## Post-extraction transient, N = {TRAN_N}", "",
          "Magic extraction of the flattened column (every coupling capacitance, rppd bodies folded "
          "onto their heads). CML clock (full rate, rising edges at the specified phase, "
          f"spec.CLK_PHASE = {spec.CLK_PHASE:g} UI after each input bit starts) and "
          f"{TRAN_N} PRBS7 streams with distinct seeds, {a.bits} bits each, ENABLE low, IREF 50 uA, 50 fF on "
          "every output. The outputs are sampled at clock edge j + a phase swept over 3 UI and compared "
          "with bit j (the inputs one cycle late plus the column's latency); pass = no error at the "
          "centre of the widest run of phases where every bit of every output has the right sign and "
          "|OUTP-OUTN| >= 150 mV, and that run >= 0.4 UI.", ""]
    o += _table_tran(res) + [""]
    o += ["Highest passing rate: " + "; ".join(
        f"{c}: {max(v) / 1e9:g} Gb/s" if v else f"{c}: none of {', '.join(f'{r / 1e9:g}' for r in RATES)} Gb/s"
        for c, v in passing.items()) + ".", ""]
    o += [f"## Clock phase, N = {TRAN_N}, at the slice's claimed rate", "",
          f"The same deck with the CKP rising edge moved through the bit ({PHASE_BITS} bits per output). "
          f"spec.CLK_PHASE = {spec.CLK_PHASE:g}.", "",
          "| corner | rate [Gb/s] | phase [UI] | errors | eye width [UI] | pass |", "|---|---|---|---|---|---|"]
    for r in sweep:
        o.append(f"| {r['corner']} | {r['rate'] / 1e9:g} | {r['phase']:g} | "
                 + (f"FAILED to simulate ({' '.join(str(r['failed']).split())[:160].replace('|', '/')}) | - | no |"
                    if "failed" in r else
                    f"{r['total_errors']} | {r['eye_width_ui']:.2f} | {'yes' if r['pass'] else 'no'} |"))
    o.append("")
    claim = {c: next((r for r in res if r["corner"] == c and r["rate"] == spec.SLICE_RATE[c]), None)
             for c in ("tt", "ss")}
    o += ["At the slice's claimed rate (reports/cml.md, post-extraction chain; `spec.SLICE_RATE`): " + "; ".join(
        f"{c} {spec.SLICE_RATE[c] / 1e9:g} Gb/s: " + ("not run" if r is None else "pass" if r["pass"] else "FAIL")
        for c, r in claim.items()) + ".", ""]
    Path(a.to).write_text("\n".join(o) + "\n")
    from nutile import provenance
    provenance.stamp(Path(a.to), "reports/column.md")
    print(f"wrote {a.to}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
