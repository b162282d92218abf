"""reports/seu.md, reports/seu-cycle.json and build/seu/cycle_<cell>_<corner>.png: critical charge of
CGCPEFF and sg13g2_dfrbp_1 against strike time over one clock period (nutile.bench.seu_cycle;
python -m nutile.bench.seu_report; finished runs are cached, a rerun resumes).

The least values of the report are taken here from the curves, by the functions below, and the
recheck of CI (tests/seu_recheck.py) takes them again from reports/seu-cycle.json with its own code.
"""
import json
import sys
from pathlib import Path

from nutile.bench import seu, seu_cycle

REPORT = seu.ROOT / "reports" / "seu.md"
RESULTS = seu.ROOT / "reports" / "seu-cycle.json"
CHARTS = seu.BUILD
KIT, MINE = "dfrbp", "CGCPEFF"
CASES = ("holding", "window", "sleep")


# ------------------------------------------------------------------ the curves as written
def compact(curves: list[dict]) -> list[dict]:
    """The results file's records: times after E1 in ps, charges in fC (2 decimals), None for no
    upset, "failed" for a failed run (its error in "errors")."""
    out = []
    for c in curves:
        e1 = seu_cycle.edges(c["corner"])[1]
        pts = c.get("points") or []
        q = [round(p["q"], 2) if p.get("status") == "ok" else (None if p.get("status") == "no upset" else "failed")
             for p in pts]
        errors = {str(k): p.get("error", "") for k, p in enumerate(pts) if p.get("status") == "failed"}
        if c.get("error"):
            q, errors = ["failed"] * len(c["times"]), {"curve": c["error"]}
        out.append({"cell": c["cell"], "netlist": c["netlist"], "corner": c["corner"], "pattern": c["pattern"],
                    "node": c["node"], "v": c["v"], "period_ps": round(seu_cycle.period(c["corner"]) * 1e12, 3),
                    "d_change_ps": None if c["d_change"] is None else round(c["d_change"] * 1e12, 3),
                    "window_ps": None if not c["window"] else [round((w - e1) * 1e12, 3) for w in c["window"]],
                    "t_ps": [round((t - e1) * 1e12, 3) for t in c["times"]], "q": q, "errors": errors})
    return out


# ------------------------------------------------------------------ least values
def in_window(t_ps: float, window_ps, period_ps: float) -> bool:
    """Whether a strike time (ps after E1) lies in the window (ps after E1; a window that starts
    before E1 is read a period later, as the cycle repeats)."""
    if not window_ps:
        return False
    a, b = window_ps
    return a <= t_ps <= b or a <= t_ps - period_ps <= b


def phase(rec: dict, k: int) -> str:
    """The named case a point of a curve belongs to."""
    if rec["pattern"] == "sleep":
        return "sleep"
    if in_window(rec["t_ps"][k], rec["window_ps"], rec["period_ps"]):
        return "window"
    return "holding"


def least(points) -> dict:
    """The least of (q, where) pairs: {"status": ok | no upset | failed, "q", "where"}. Any failed
    point leaves the group without a least (it could be lower); None is no upset. No points at
    all: ValueError (a group without curves is missing, not safe)."""
    best, n = {"status": "no upset", "q": None, "where": None}, 0
    for q, where in points:
        n += 1
        if q == "failed":
            return {"status": "failed", "q": None, "where": where}
        if q is not None and (best["q"] is None or q < best["q"]):
            best = {"status": "ok", "q": q, "where": where}
    if not n:
        raise ValueError("no strike points in the group: its curves are missing")
    return best


def where(rec: dict, k: int) -> dict:
    return {"node": rec["node"], "v": rec["v"], "pattern": rec["pattern"], "t_ps": rec["t_ps"][k]}


def cycle_least(recs, cell, netlist, corner, node=None, v=None) -> dict:
    """Least over strike times, patterns, nodes and stored values (or one node / value)."""
    return least((r["q"][k], where(r, k)) for r in recs
                 if (r["cell"], r["netlist"], r["corner"]) == (cell, netlist, corner)
                 and (node is None or r["node"] == node) and (v is None or r["v"] == v)
                 for k in range(len(r["q"])))


def case_least(recs, cell, netlist, corner, case) -> dict:
    return least((r["q"][k], where(r, k)) for r in recs
                 if (r["cell"], r["netlist"], r["corner"]) == (cell, netlist, corner)
                 for k in range(len(r["q"])) if phase(r, k) == case)


def vulnerable(recs, cell, netlist, corner, node, v, limit) -> float | None:
    """Fraction of the period's strike times at which the least over the patterns is below
    `limit` (fC); None if a point failed or there is no limit."""
    mine = [r for r in recs if (r["cell"], r["netlist"], r["corner"], r["node"], r["v"]) ==
            (cell, netlist, corner, node, v)]
    if limit is None or not mine:
        return None
    n = len(mine[0]["q"])
    below = 0
    for k in range(n):
        qs = [r["q"][k] for r in mine]
        if "failed" in qs:
            return None
        if any(q is not None and q < limit for q in qs):
            below += 1
    return below / n


def fmt(r: dict) -> str:
    if r["status"] == "ok":
        return f"{r['q']:.2f}"
    if r["status"] == "no upset":
        return f"no upset <= {seu_cycle.QGRID[-1] * 1e15:.0f}"
    return "FAILED"


def fmt_where(r: dict) -> str:
    w = r.get("where")
    if not w:
        return "-"
    return f"{w['node']}, stored {w['v']}, {w['pattern']}, {w['t_ps']:.1f} ps"


# ------------------------------------------------------------------ the X case, from the runs
AMMETERS = (("MP1", "pmos", "CLK"), ("MP1B", "pmos", "CKB"), ("MN1", "nmos", "Z"))


def with_ammeters(text: str, name: str, node: str = "X") -> str:
    """Subckt `name` with a 0 V source per AMMETERS group in series with every MOS of that kind and
    gate whose drain or source is `node` (each finger of an extraction): I(v.xdut.vam_<group>) is
    the current the group drives into the node."""
    out, found, inside = [], {g: 0 for g, _, _ in AMMETERS}, False
    for line in text.splitlines():
        t = line.split()
        if t and t[0].lower() == ".subckt":
            inside = t[1] == name
        if inside and len(t) > 5 and t[0][0] in "Xx" and node in (t[1], t[3]):
            for g, kind, gate in AMMETERS:
                if t[5] == f"sg13_lv_{kind}" and t[2] == gate:
                    t = [f"am_{g}" if i in (1, 3) and x == node else x for i, x in enumerate(t)]
                    line, found[g] = " ".join(t), found[g] + 1
        if inside and t and t[0].lower() == ".ends":
            out += [f"Vam_{g} am_{g} {node} 0" for g, _, _ in AMMETERS]
            inside = False
        out.append(line)
    missing = [g for g, n in found.items() if not n]
    if missing:
        raise ValueError(f"{name}: no device of {missing} on {node}")
    return "\n".join(out) + "\n"


def x_case(ts, recs, corner="ss", v=0) -> list[dict]:
    """The least point of X with stored v at `corner` in each netlist of the flip-flop, run again:
    without a strike, and with 0.9x and 1.1x its charge (nutile.bench.seu_cycle's deck, ammeters
    on X's pull-ups and stack)."""
    from dataclasses import replace
    from nutile.bench.corners import CORNERS
    from nutile.bench.ngspice import run
    vdd, e1 = CORNERS[corner].vdd, seu_cycle.edges(corner)[1]
    e2 = seu_cycle.edges(corner)[2]
    rows = []
    for t in ts:
        if t.cell != MINE:
            continue
        r = cycle_least(recs, MINE, t.netlist, corner, node="X", v=v)
        if r["status"] != "ok":
            rows.append({"netlist": t.netlist, "status": r["status"]})
            continue
        w = r["where"]
        rec = next(x for x in recs if (x["cell"], x["netlist"], x["corner"], x["pattern"], x["node"], x["v"]) ==
                   (MINE, t.netlist, corner, w["pattern"], "X", v))
        dc = None if rec["d_change_ps"] is None else rec["d_change_ps"] * 1e-12
        hit = e1 + w["t_ps"] * 1e-12
        tm = replace(t, dut=seu.ff.Dut(t.dut.name, with_ammeters(t.dut.text, t.dut.name), t.dut.ports,
                                       t.dut.z_node, t.dut.transistors, t.dut.state))
        m = [f".meas tran ckbf WHEN v(xdut.ckb)={vdd / 2:.4f} TD={e1:.4e} FALL=1",
             f".meas tran zf WHEN v(xdut.z)={0.1 * vdd:.4f} TD={e1:.4e} FALL=1",
             f".meas tran xhit FIND v(seun) AT={hit:.5e}",
             f".meas tran xmin MIN v(seun) FROM={hit:.5e} TO={e2:.5e}",
             f".meas tran x200 FIND v(seun) AT={hit + 200e-12:.5e}",
             f".meas tran qimax MAX v(xdut.qi) FROM={hit:.5e} TO={e2:.5e}"]
        m += [f".meas tran i_{g.lower()}_{k} {k.upper()} i(v.xdut.vam_{g}) FROM={hit:.5e} TO={hit + 300e-12:.5e}"
              for g, _, _ in AMMETERS for k in ("max", "min")]
        rd = seu_cycle.BUILD / "xcase" / t.netlist
        out = {"netlist": t.netlist, "status": "ok", "pattern": w["pattern"], "t_ps": w["t_ps"], "q": r["q"],
               "d_change_ps": rec["d_change_ps"], "runs": []}
        free = run(seu_cycle.deck(tm, "X", corner, w["pattern"], v, dc, None, 0.0, True, m), rd / "free")
        down = free["xhit"] > vdd / 2
        for f in (0.0, 0.9, 1.1):
            res = free if f == 0 else run(seu_cycle.deck(tm, "X", corner, w["pattern"], v, dc, hit, f * r["q"] * 1e-15,
                                                         down, m), rd / f"q{f}")
            res = dict(res, q=f * r["q"], upset=seu_cycle.wrong(res, corner, w["pattern"], v))
            out["runs"].append(res)
        rows.append(out)
    return rows


def x_case_text(rows, corner="ss", v=0) -> str:
    e1 = seu_cycle.edges(corner)[1]
    L = [f"## X with the clock high at {corner}, stored {v}, from the runs", "",
         f"The least point of X (stored {v}, {corner}) in each netlist, run again without a strike and with "
         "0.9x and 1.1x its charge, with 0 V sources in series with X's pull-ups (MP1, gate CLK; MP1B, gate "
         "CKB) and its discharge stack (MN1, gate Z): the window ends when CKB falls through VDD/2 (MP1B "
         "turns on; MP1 is off while CLK is high); currents into X, the most and the least (negative: out "
         "of X) in the 300 ps after the strike. Times after the clock source edge E1.", "",
         "| netlist | pattern | D change (ps) | strike (ps) | window end, CKB < VDD/2 (ps) | Z < 10 % (ps) | "
         "charge (fC) | X at the strike, no strike (V) | X least after it (V) | X 200 ps later (V) | QI highest (V) | "
         "into X, most and least: MP1 / MP1B / MN1 (uA) | Q wrong |", "|" + "---|" * 13]
    for r in rows:
        if r["status"] != "ok":
            L.append(f"| {r['netlist']} | no least point of X ({r['status']}) |" + " |" * 11)
            continue
        for x in r["runs"]:
            dcp = "-" if r["d_change_ps"] is None else f"{r['d_change_ps']:.1f}"
            L.append(f"| {r['netlist']} | {r['pattern']} | {dcp} | {r['t_ps']:.1f} | {(x['ckbf'] - e1) * 1e12:.0f} | "
                     f"{(x['zf'] - e1) * 1e12:.0f} | {x['q']:.2f} | {x['xhit'] if not x['q'] else '-':{'.3f' if not x['q'] else ''}} | {x['xmin']:.3f} | "
                     f"{x['x200']:.3f} | {x['qimax']:.3f} | "
                     + " / ".join(f"{x[f'i_{g.lower()}_max'] * 1e6:.1f}, {x[f'i_{g.lower()}_min'] * 1e6:.1f}"
                                  for g, _, _ in AMMETERS) + f" | {'yes' if x['upset'] else 'no'} |")
    return "\n".join(L)


# ------------------------------------------------------------------ charts
def charts(recs) -> list[str]:
    import matplotlib                    # a dependency of the project: missing, the report fails
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    out = []
    top = seu_cycle.QGRID[-1] * 1e15
    for cell in (MINE, KIT):
        for corner in seu_cycle.SIGNOFF:
            mine = [r for r in recs if (r["cell"], r["corner"]) == (cell, corner)]
            pats = [p for p in seu_cycle.PATTERNS if any(r["pattern"] == p for r in mine)]
            if not pats:
                continue
            fig, axs = plt.subplots(len(pats), 1, figsize=(10, 3.2 * len(pats)), sharex=True, squeeze=False)
            keys = list(dict.fromkeys((r["node"], r["v"]) for r in mine))
            colour = {k: plt.get_cmap("tab20")(i % 20) for i, k in enumerate(keys)}
            for ax, pat in zip(axs[:, 0], pats):
                for r in (x for x in mine if x["pattern"] == pat):
                    ys = [q if isinstance(q, (int, float)) else None for q in r["q"]]
                    if all(y is None for y in ys):
                        continue
                    ax.plot(r["t_ps"], [y if y is not None else float("nan") for y in ys],
                            "-" if r["netlist"] == "extracted" else "--", marker=".",
                            color=colour[(r["node"], r["v"])],
                            label=f"{r['node'].split(' ')[0]} v={r['v']} {r['netlist'][:3]}")
                    if r["window_ps"] and r["netlist"] == "extracted":
                        ax.axvspan(*r["window_ps"], color="0.9", zorder=0)
                for netlist, ls in (("extracted", "-"), ("schematic", "--")):
                    k = cycle_least(recs, KIT, netlist, corner)
                    if k["status"] == "ok":
                        ax.axhline(k["q"], color="k", ls=ls, lw=0.8)
                ax.set_ylim(0, top * 1.05)
                ax.set_ylabel("Qcrit (fC)")
                ax.set_title(f"{cell} {corner}, pattern {pat} (solid: extracted, dashed: schematic; black: the "
                             f"kit cell's least; grey: extracted window; gaps: no upset <= {top:.0f} fC)",
                             fontsize=9)
                ax.legend(fontsize=6, ncol=4)
            axs[-1, 0].set_xlabel("strike time after the clock edge E1 (ps)")
            fig.tight_layout()
            path = CHARTS / f"cycle_{cell}_{corner}.png"
            path.parent.mkdir(parents=True, exist_ok=True)
            fig.savefig(path, dpi=110)
            plt.close(fig)
            out.append(str(path.relative_to(seu.ROOT)))
    return out


# ------------------------------------------------------------------ the report
def write(recs: list[dict], explain: str = "") -> str:
    g = seu_cycle
    netlists = ("extracted", "schematic")
    L = ["# Single-event-upset critical charge over the clock cycle", "",
         f"Double-exponential current (ngspice EXP, rise {seu.TAU_R * 1e12:.0f} ps, fall {seu.TAU_F * 1e12:.0f} ps, "
         "Q = I0 (tau_f - tau_r)) into one node against its value at the strike; the critical charge at a "
         f"strike time is the least charge that leaves Q wrong at the next edge or after the capture there. "
         f"{g.N_CYCLE} strike times a period over the column's clock (period 1 / spec.SLICE_RATE: "
         + ", ".join(f"{c} {g.period(c) * 1e12:.0f} ps" for c in g.SIGNOFF) + "), three data patterns "
         "(D held at the stored value; D changed one strike-grid step after the netlist's own hold "
         "time; ENABLE high with D changed), every node, both stored values. Search: an upward scan of "
         + ", ".join(f"{q * 1e15:g}" for q in g.QGRID) + " fC, then a bisection of the first bracket "
         f"that upsets to 1 % or {g.ABS_TOL * 1e15:.1f} fC. Method, checks and times: the docstring of "
         "nutile/bench/seu_cycle.py. Corners tt (1.20 V, 25 C) and ss (1.08 V, 125 C).", "",
         "Every point is in reports/seu-cycle.json; the least values below are taken from it by "
         "nutile.bench.seu_report, and tests/seu_recheck.py takes them again and re-simulates a fixed "
         "list of them with a deck and search of its own. A group holding a failed run has no least "
         "(FAILED).", "",
         "Generated by `python -m nutile.bench.seu_report`; numbers are measured, nothing edited.", ""]
    # least over the cycle, per cell, netlist, corner
    L += ["## Least over the cycle", "",
          "| cell | netlist | corner | least Qcrit (fC) | where (node, stored, pattern, after the edge) |",
          "|---|---|---|---|---|"]
    for cell in (MINE, KIT):
        for n in netlists:
            for co in g.SIGNOFF:
                r = cycle_least(recs, cell, n, co)
                L.append(f"| {cell} | {n} | {co} | {fmt(r)} | {fmt_where(r)} |")
    # per node
    L += ["", "## Per node and stored value", "",
          "Least over the cycle and the three patterns; vulnerable: the fraction of the period's strike "
          "times at which the charge is below the kit cell's least (same netlist and corner).", "",
          "| cell | netlist | corner | node | stored | least Qcrit (fC) | pattern, after the edge | vulnerable |",
          "|---|---|---|---|---|---|---|---|"]
    for cell in (MINE, KIT):
        nodes = list(dict.fromkeys(r["node"] for r in recs if r["cell"] == cell))
        for n in netlists:
            for co in g.SIGNOFF:
                k = cycle_least(recs, KIT, n, co)
                for node in nodes:
                    if not any((x["cell"], x["netlist"], x["node"]) == (cell, n, node) for x in recs):
                        continue             # the kit's extracted nodes are named with their nets
                    for v in (0, 1):
                        r = cycle_least(recs, cell, n, co, node, v)
                        f = vulnerable(recs, cell, n, co, node, v, k["q"] if k["status"] == "ok" else None)
                        wt = f"{r['where']['pattern']}, {r['where']['t_ps']:.1f} ps" if r["status"] == "ok" else "-"
                        L.append(f"| {cell} | {n} | {co} | {node} | {v} | {fmt(r)} | {wt} | "
                                 f"{'n/a' if f is None else f'{100 * f:.0f} %'} |")
    # named cases
    L += ["", "## The named cases, read from the curves", "",
          "holding: D held or changed, strikes outside the window; window: from "
          f"{-g.KIT_WINDOW[0] * 1e12:.0f} ps before the clock's source edge until, for CGCPEFF, CLK or CKB falls "
          "below VDD/2 in the strike-free run of the curve's netlist, corner, pattern and stored value (the "
          f"pulse window), and for the kit cell +{g.KIT_WINDOW[1] * 1e12:.0f} ps; "
          "sleep: ENABLE high (CGCPEFF only).", "",
          "| cell | netlist | corner | case | least Qcrit (fC) | where (node, stored, pattern, after the edge) |",
          "|---|---|---|---|---|---|"]
    for cell in (MINE, KIT):
        for n in netlists:
            for co in g.SIGNOFF:
                for case in CASES:
                    if case == "sleep" and cell == KIT:
                        continue
                    r = case_least(recs, cell, n, co, case)
                    L.append(f"| {cell} | {n} | {co} | {case} | {fmt(r)} | {fmt_where(r)} |")
    # ratio, read by nutile targets
    L += ["", "## Ratio CGCPEFF / sg13g2_dfrbp_1 (minimum Qcrit)", "",
          "| netlist | case | corner | CGCPEFF | dfrbp | ratio |", "|---|---|---|---|---|---|"]
    for n in netlists:
        for case in ("least over the cycle",) + CASES[:2]:
            for co in g.SIGNOFF:
                if case == "least over the cycle":
                    a, b = cycle_least(recs, MINE, n, co), cycle_least(recs, KIT, n, co)
                else:
                    a, b = case_least(recs, MINE, n, co, case), case_least(recs, KIT, n, co, case)
                # from the two charges as written (2 decimals), as a reader recomputes it
                ratio = f"{float(fmt(a)) / float(fmt(b)):.2f}" if a["status"] == b["status"] == "ok" else "n/a"
                L.append(f"| {n} | {case} | {co} | {fmt(a)} | {fmt(b)} | {ratio} |")
    if explain:
        L += ["", explain]
    L += ["", "Curves: " + ", ".join(charts(recs)) + " (one per cell and corner; gaps: no upset).", ""]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(L) + "\n")
    return str(REPORT)


def write_results(recs: list[dict]) -> str:
    RESULTS.write_text(json.dumps({"n_cycle": seu_cycle.N_CYCLE, "qgrid_fC": [q * 1e15 for q in seu_cycle.QGRID],
                                   "curves": recs}, separators=(",", ":")) + "\n")
    return str(RESULTS)


def main(argv=None):
    from nutile import provenance
    argv = sys.argv[1:] if argv is None else argv
    cells = Path(argv[argv.index("--cells") + 1]) if "--cells" in argv else Path("build/cells")
    ts = seu.targets(extracted="--schematic" not in argv, cells_dir=cells)
    recs = compact(seu_cycle.run_all(ts))
    write_results(recs)
    path = write(recs, x_case_text(x_case(ts, recs)))
    provenance.stamp(Path(path), "reports/seu.md")
    print(path)


if __name__ == "__main__":
    main()
