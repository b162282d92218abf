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
NOT_STRUCK = "-"          # a direction a point was not struck in (its node sat at that rail)
NOT_RUN = "not run"       # a netlist the report was made without (main's --netlist)


def _q(p: dict | None):
    """One direction's result as written: fC (2 decimals), None for no upset, "failed",
    NOT_STRUCK, or {"lo", "hi"} where the search stopped once the point could no longer set a
    reported figure (lo < q <= hi; hi None: q > lo; nutile.bench.seu_cycle._search)."""
    if p is None:
        return NOT_STRUCK
    if p.get("status") == "ok":
        return round(p["q"], 2)
    if p.get("status") == "bound":
        return {"lo": round(p["lo"], 2), "hi": None if p["hi"] is None else round(p["hi"], 2)}
    return None if p.get("status") == "no upset" else "failed"


def is_bound(q) -> bool:
    return isinstance(q, dict)


def least_ways(entries: dict):
    """(the point's charge, its direction) from {direction: charge as written}: the least over the
    directions struck; a bound where a direction's bracket could still hold a lesser charge."""
    if any(q == "failed" for q in entries.values()):
        return "failed", next(d for d, q in entries.items() if q == "failed")
    bounds = [q for q in entries.values() if is_bound(q)]
    plain = {d: q for d, q in entries.items() if not is_bound(q)}
    best, way = seu_cycle.least_of(plain) if plain else (None, None)
    if not bounds or (best is not None and all(b["lo"] >= best for b in bounds)):
        return best, way
    nums = [best] if best is not None else []
    his = [b["hi"] for b in bounds if b["hi"] is not None] + nums
    return {"lo": min([b["lo"] for b in bounds] + nums), "hi": min(his) if his else None}, None


def compact(curves: list[dict]) -> list[dict]:
    """The results file's records: times after E1 in ps, charges in fC (2 decimals) per direction
    (q_down, q_up) and their least (q, with its direction in dir), None for no upset, "failed" for
    a failed run (its error in "errors"); the D changes with the Liberty times they were placed by."""
    out = []
    for c in curves:
        e1 = seu_cycle.edges(c["corner"])[1]
        pts = c.get("points") or []
        down = [_q(p.get("down")) for p in pts]
        up = [_q(p.get("up")) for p in pts]
        q, way = [], []
        for dq, uq in zip(down, up):
            lq, lw = least_ways({d: x for d, x in (("down", dq), ("up", uq)) if x != NOT_STRUCK})
            q.append(lq)
            way.append(lw)
        errors = {f"{k} {d}": p[d].get("error", "") for k, p in enumerate(pts) for d in p
                  if p[d].get("status") == "failed"}
        n = len(c["times"])
        if c.get("error"):
            q, way, down, up, errors = ["failed"] * n, [None] * n, ["failed"] * n, ["failed"] * n, {"curve": c["error"]}
        ch = c.get("changes")
        out.append({"cell": c["cell"], "netlist": c["netlist"], "corner": c["corner"], "pattern": c["pattern"],
                    "node": c["node"], "v": c["v"], "period_ps": round(seu_cycle.period(c["corner"]) * 1e12, 3),
                    "d_src_ps": None if c.get("d_times") is None else [round((x - e1) * 1e12, 3) for x in c["d_times"]],
                    "d_changes": None if ch is None else [
                        {"kind": x["kind"], "edge": x["edge"], "liberty_ps": round(x["constraint"] * 1e12, 2),
                         "clk_slew_ps": round(x["clk_slew"] * 1e12, 2), "d_slew_ps": round(x["d_slew"] * 1e12, 2)}
                        for x in ch],
                    "liberty_met": c.get("liberty_met"),
                    "shift_ps": None if c.get("shift") is None else round(c["shift"] * 1e12, 2),
                    "boundary_shift_ps": None if c.get("boundary_shift") is None else round(c["boundary_shift"] * 1e12, 2),
                    "window_ps": None if not c["window"] else [round((w - e1) * 1e12, 3) for w in c["window"]],
                    "window_by": c.get("window_by"),
                    "t_ps": [round((t - e1) * 1e12, 3) for t in c["times"]],
                    "v_free": None if c.get("v_free") is None else [round(x, 4) for x in c["v_free"]],
                    "q": q, "dir": way,
                    "q_down": down, "q_up": up, "errors": errors})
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


class Undetermined(ValueError):
    """A least that a stopped search's bracket could still undercut: the sweep is incomplete."""


def least(points) -> dict:
    """The least of (q, where) pairs: {"status": ok | no upset | failed, "q", "where"}. Any failed
    point leaves the group without a least (it could be lower); None is no upset; a bracket
    (a search stopped early) must lie above the least, or Undetermined. No points at all:
    ValueError (a group without curves is missing, not safe)."""
    best, n, lows = {"status": "no upset", "q": None, "where": None}, 0, []
    for q, where in points:
        n += 1
        if q == "failed":
            return {"status": "failed", "q": None, "where": where}
        if is_bound(q):
            lows.append((q["lo"], where))
        elif q is not None and (best["q"] is None or q < best["q"]):
            best = {"status": "ok", "q": q, "where": where}
    if not n:
        raise ValueError("no strike points in the group: its curves are missing")
    under = [w for lo, w in lows if best["q"] is None or lo < best["q"]]
    if under:
        raise Undetermined(f"a stopped search could lie below the least {best['q']}: {under[0]}")
    return best


def where(rec: dict, k: int) -> dict:
    return {"node": rec["node"], "v": rec["v"], "pattern": rec["pattern"], "t_ps": rec["t_ps"][k],
            "dir": rec["dir"][k]}


def cycle_least(recs, cell, netlist, corner, node=None, v=None, pattern=None) -> dict:
    """Least over strike times, directions, patterns, nodes and stored values (or one node / value
    / pattern)."""
    return least((r["q"][k], where(r, k)) for r in recs
                 if (r["cell"], r["netlist"], r["corner"]) == (cell, netlist, corner)
                 and (node is None or r["node"] == node) and (v is None or r["v"] == v)
                 and (pattern is None or r["pattern"] == pattern)
                 for k in range(len(r["q"])))


def case_least(recs, cell, netlist, corner, case) -> dict:
    return least((r["q"][k], where(r, k)) for r in recs
                 if (r["cell"], r["netlist"], r["corner"]) == (cell, netlist, corner)
                 for k in range(len(r["q"])) if phase(r, k) == case)


def vulnerable(recs, cell, netlist, corner, node, v, pattern, limit) -> float | None:
    """Fraction of the period's strike times at which the node's charge (least over the
    directions) in `pattern` is below `limit` (fC); None if a point failed or there is no limit."""
    mine = [r for r in recs if (r["cell"], r["netlist"], r["corner"], r["node"], r["v"], r["pattern"]) ==
            (cell, netlist, corner, node, v, pattern)]
    if limit is None or len(mine) != 1:
        return None
    qs = mine[0]["q"]
    if "failed" in qs:
        return None
    below = 0
    for q in qs:
        if is_bound(q):
            if q["hi"] is not None and q["hi"] < limit:
                below += 1
            elif q["lo"] < limit:
                raise Undetermined(f"a stopped search's bracket {q} holds the limit {limit}")
        elif q is not None and q < limit:
            below += 1
    return below / len(qs)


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
    return f"{w['node']}, stored {w['v']}, {w['pattern']}, {w['t_ps']:.1f} ps, {w['dir']}"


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
    without a strike, and with 0.9x and 1.1x its charge in the least's direction
    (nutile.bench.seu_cycle's deck, ammeters on X's pull-ups and stack)."""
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
        dc = None if rec["d_src_ps"] is None else [e1 + x * 1e-12 for x in rec["d_src_ps"]]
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
               "d_src_ps": rec["d_src_ps"], "dir": w["dir"], "runs": []}
        free = run(seu_cycle.deck(tm, "X", corner, w["pattern"], v, dc, None, 0.0, True, m), rd / "free")
        down = w["dir"] == "down"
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
         "| netlist | pattern | D changes at the source (ps) | strike (ps), direction | window end, CKB < VDD/2 (ps) | Z < 10 % (ps) | "
         "charge (fC) | X at the strike, no strike (V) | X least after it (V) | X 200 ps later (V) | QI highest (V) | "
         "into X, most and least: MP1 / MP1B / MN1 (uA) | Q wrong |", "|" + "---|" * 13]
    for r in rows:
        if r["status"] != "ok":
            L.append(f"| {r['netlist']} | no least point of X ({r['status']}) |" + " |" * 11)
            continue
        for x in r["runs"]:
            dcp = "-" if r["d_src_ps"] is None else ", ".join(f"{x:.1f}" for x in r["d_src_ps"])
            L.append(f"| {r['netlist']} | {r['pattern']} | {dcp} | {r['t_ps']:.1f}, {r['dir']} | {(x['ckbf'] - e1) * 1e12:.0f} | "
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
                    ys = [q if isinstance(q, (int, float)) else None for q in r["q"]]      # brackets: gaps
                    if all(y is None for y in ys):
                        continue
                    ax.plot(r["t_ps"], [y if y is not None else float("nan") for y in ys],
                            "-" if r["netlist"] == "extracted" else "--", marker=".",
                            color=colour[(r["node"], r["v"])],
                            label=f"{r['node'].split(' ')[0]} v={r['v']} {r['netlist'][:3]}")
                    if r["window_ps"] and r["netlist"] == "extracted":
                        ax.axvspan(*r["window_ps"], color="0.9", zorder=0)
                for netlist, ls in (("extracted", "-"), ("schematic", "--")):
                    if not any(x["netlist"] == netlist for x in recs):
                        continue
                    k = cycle_least(recs, KIT, netlist, corner)
                    if k["status"] == "ok":
                        ax.axhline(k["q"], color="k", ls=ls, lw=0.8)
                ax.set_ylim(0, top * 1.05)
                ax.set_ylabel("Qcrit (fC)")
                ax.set_title(f"{cell} {corner}, pattern {pat} (solid: extracted, dashed: schematic; black: the "
                             f"kit cell's least; grey: extracted window; gaps: no upset <= {top:.0f} fC, or a search stopped "
                             "above every least it could set)",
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
PREVIOUS = ("Before this definition (reports/seu.md at 9b83541): D changed one strike-grid step after each "
            "netlist's own pass/fail hold boundary (inside the window the kit cell's Liberty forbids) and every "
            "strike against the node's voltage at the strike time. The extracted least over the cycle was then "
            "CGCPEFF 1.97 / 1.69 fC against the kit cell's 1.41 / 1.50 fC at tt / ss (ratio 1.40 / 1.13), the "
            "holding case 4.03 / 3.94 against 6.38 / 4.78 fC (0.63 / 0.82). Those figures are not comparable "
            "with the ones above and are not judged.")


def against_voltage(rec: dict, k: int, vdd: float):
    """The point's charge under the previous rule (one strike, against the node's voltage in the
    strike-free run): q_down above VDD/2, q_up below."""
    q = rec["q_down"][k] if rec["v_free"][k] > vdd / 2 else rec["q_up"][k]
    return "failed" if rec["q"][k] == "failed" else q


def _both(rec: dict, k: int) -> bool:
    return rec["q_down"][k] != NOT_STRUCK and rec["q_up"][k] != NOT_STRUCK


def write(recs: list[dict], explain: str = "", command: str = "python -m nutile.bench.seu_report") -> str:
    from nutile.bench.corners import CORNERS
    g = seu_cycle
    netlists = ("extracted", "schematic")
    ran = {r["netlist"] for r in recs}
    L = ["# Single-event-upset critical charge over the clock cycle", "",
         f"Double-exponential current (ngspice EXP, rise {seu.TAU_R * 1e12:.0f} ps, fall {seu.TAU_F * 1e12:.0f} ps, "
         "Q = I0 (tau_f - tau_r)) into one node at a time; the critical charge at a strike time is the least "
         "charge that leaves Q wrong at the next edge or after the capture there. Each strike pushes the node "
         "towards the value that would be an upset: a node within "
         f"{100 * g.RAIL:.0f} % of VDD of a rail in the strike-free run is struck towards the other rail, a node "
         "between the rails (mid-swing, or Z at VDD - Vtn in the pulse window) both ways, and the point's charge "
         f"is the least of the two. {g.N_CYCLE} strike times a period over the column's clock (period 1 / "
         "spec.SLICE_RATE: " + ", ".join(f"{c} {g.period(c) * 1e12:.0f} ps" for c in g.SIGNOFF) + "). "
         "Data patterns at the times static timing allows, read from each cell's committed Liberty "
         "(views/ for CGCPEFF, the kit's for sg13g2_dfrbp_1) at the bench's own pin slews: D held; D changing "
         "at the Liberty hold after the edge (the earliest legal change); D changing at the Liberty setup "
         "before every edge (the latest legal change); ENABLE high (CGCPEFF only). Where a netlist fails a "
         "pattern at its Liberty's times with no strike at all, the changes move into the legal window to one "
         "strike-grid step inside the netlist's own boundary, and the table of legal data times says so. "
         "Every node, both stored values. Search: an upward scan of "
         + ", ".join(f"{q * 1e15:g}" for q in g.QGRID) + " fC, then a bisection of the first bracket "
         f"that upsets to 1 % or {g.ABS_TOL * 1e15:.1f} fC; a point's search stops early only once its "
         "runs prove it cannot set any figure of this report (every least of its curve and case, of the "
         "previous rule's strikes, and whether it lies below the kit cell's least), and the results file "
         "gives it as the bracket its runs prove, never as a value. Method, checks and times: the docstring of "
         "nutile/bench/seu_cycle.py. Corners tt (1.20 V, 25 C) and ss (1.08 V, 125 C).", "",
         "Every point is in reports/seu-cycle.json, each direction struck on its own; the least values below "
         "are taken from it by nutile.bench.seu_report, and tests/seu_recheck.py takes them again and "
         "re-simulates a fixed list of them, both directions, with a deck and search of its own. A group "
         "holding a failed run has no least (FAILED).", "",
         f"Generated by `{command}`; numbers are measured, nothing edited.", ""]
    if set(netlists) - ran:
        L += ["Not run for this report: the " + " and ".join(sorted(set(netlists) - ran)) + " netlists (their rows "
              "below say \"not run\"; `make seu` runs both).", ""]
    # least over the cycle, per cell, netlist, corner
    L += ["## Least over the cycle", "",
          "| cell | netlist | corner | least Qcrit (fC) | where (node, stored, pattern, after the edge, direction) |",
          "|---|---|---|---|---|"]
    for cell in (MINE, KIT):
        for n in netlists:
            for co in g.SIGNOFF:
                if n not in ran:
                    L.append(f"| {cell} | {n} | {co} | {NOT_RUN} | - |")
                    continue
                r = cycle_least(recs, cell, n, co)
                L.append(f"| {cell} | {n} | {co} | {fmt(r)} | {fmt_where(r)} |")
    # the legal data times
    L += ["", "## The legal data times", "",
          "Per cell, netlist, corner, stored value and pattern: each D change's Liberty constraint (hold after, "
          "setup before the CLK pin's 50 % rise; D pin at 50 %) at the CLK and D pin slews (20-80 %) measured in "
          "the bench, whether the netlist passes that pattern with no strike at those times, and where the "
          "changes were put (source times after the clock's source edge E1; moved: how far into the legal "
          "window, and the netlist's own boundary, both from the Liberty's times).", "",
          "| cell | netlist | corner | stored | pattern | D edges | Liberty (ps) | CLK / D slew (ps) | "
          "met with no strike | D changes at the source (ps) | moved (ps) | own boundary (ps) |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    seen = set()
    for r in recs:
        key = (r["cell"], r["netlist"], r["corner"], r["v"], r["pattern"])
        if r["pattern"] not in g.LEGAL or key in seen:
            continue
        seen.add(key)
        if not r["d_changes"]:
            L.append(f"| {' | '.join(map(str, key))} | FAILED | - | - | - | - | - | - |")
            continue
        ch = r["d_changes"]
        lib = ", ".join(f"{x['liberty_ps']:.1f}" for x in ch)
        slews = ", ".join(f"{x['clk_slew_ps']:.0f} / {x['d_slew_ps']:.0f}" for x in ch)
        src = ", ".join(f"{x:.1f}" for x in r["d_src_ps"])
        own = "-" if r["boundary_shift_ps"] is None else f"{r['boundary_shift_ps']:.1f}"
        L.append(f"| {' | '.join(map(str, key))} | {', '.join(x['edge'] for x in ch)} | {lib} | {slews} | "
                 f"{'yes' if r['liberty_met'] else 'no'} | {src} | {r['shift_ps']:.1f} | {own} |")
    for cell in (MINE, KIT):
        for n in sorted(set(netlists) - ran):
            for co in g.SIGNOFF:
                for v in (0, 1):
                    for pat in g.LEGAL:
                        L.append(f"| {cell} | {n} | {co} | {v} | {pat} | - | - | - | {NOT_RUN} | - | - | - |")
    # per node, stored value and pattern
    L += ["", "## Per node, stored value and pattern", "",
          "Least over the cycle; both ways: the strike times at which the node lay between the rails (struck "
          "down and up); vulnerable: the fraction of the period's strike times at which the charge is below "
          "the kit cell's least (same netlist and corner).", "",
          "| cell | netlist | corner | node | stored | pattern | least Qcrit (fC) | after the edge, direction | "
          "both ways | vulnerable |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for cell in (MINE, KIT):
        nodes = list(dict.fromkeys(r["node"] for r in recs if r["cell"] == cell))
        for n in (x for x in netlists if x in ran):
            for co in g.SIGNOFF:
                k = cycle_least(recs, KIT, n, co)
                for node in nodes:
                    for v in (0, 1):
                        for pat in g.PATTERNS:
                            mine = [x for x in recs if (x["cell"], x["netlist"], x["corner"], x["node"], x["v"],
                                                        x["pattern"]) == (cell, n, co, node, v, pat)]
                            if not mine:
                                continue     # the kit's extracted nodes are named with their nets; no sleep
                            r = cycle_least(recs, cell, n, co, node, v, pat)
                            f = vulnerable(recs, cell, n, co, node, v, pat, k["q"] if k["status"] == "ok" else None)
                            wt = f"{r['where']['t_ps']:.1f} ps, {r['where']['dir']}" if r["status"] == "ok" else "-"
                            both = sum(_both(mine[0], i) for i in range(len(mine[0]["q"])))
                            L.append(f"| {cell} | {n} | {co} | {node} | {v} | {pat} | {fmt(r)} | {wt} | {both} | "
                                     f"{'n/a' if f is None else f'{100 * f:.0f} %'} |")
    # strike direction
    L += ["", "## What the direction rule changes", "",
          "The least over the cycle as measured (both ways where the node is between the rails) beside the "
          "least of the same points struck only against the node's voltage at the strike time (the previous "
          "rule), and how many points were struck both ways.", "",
          "| cell | netlist | corner | least, both ways (fC) | least, against the voltage only (fC) | "
          "points struck both ways | of them, up the lesser |", "|---|---|---|---|---|---|---|"]
    for cell in (MINE, KIT):
        for n in (x for x in netlists if x in ran):
            for co in g.SIGNOFF:
                vdd = CORNERS[co].vdd
                mine = [r for r in recs if (r["cell"], r["netlist"], r["corner"]) == (cell, n, co)]
                if not mine:
                    continue
                old = least((against_voltage(r, i, vdd), where(r, i)) for r in mine for i in range(len(r["q"])))
                pts = [(r, i) for r in mine for i in range(len(r["q"])) if _both(r, i)]
                up = sum(1 for r, i in pts if r["dir"][i] == "up")
                L.append(f"| {cell} | {n} | {co} | {fmt(cycle_least(recs, cell, n, co))} | {fmt(old)} | "
                         f"{len(pts)} | {up} |")
    # named cases
    L += ["", "## The named cases, read from the curves", "",
          "holding: D held or changing at a legal time, strikes outside the window; window: from "
          f"{-g.KIT_WINDOW_START * 1e12:.0f} ps before the clock's source edge until the later of CKB's and CLK's "
          "fall below VDD/2 at CGCPEFF's pins in the strike-free run of the same netlist, corner, pattern and "
          "stored value (the kit cell has no pulse window: its window case covers the same times as CGCPEFF's "
          "of the same netlist, corner, pattern and stored value); sleep: ENABLE high (CGCPEFF only).", "",
          "| cell | netlist | corner | case | least Qcrit (fC) | where (node, stored, pattern, after the edge, direction) |",
          "|---|---|---|---|---|---|"]
    for cell in (MINE, KIT):
        for n in netlists:
            for co in g.SIGNOFF:
                for case in CASES:
                    if case == "sleep" and cell == KIT:
                        continue
                    if n not in ran:
                        L.append(f"| {cell} | {n} | {co} | {case} | {NOT_RUN} | - |")
                        continue
                    r = case_least(recs, cell, n, co, case)
                    L.append(f"| {cell} | {n} | {co} | {case} | {fmt(r)} | {fmt_where(r)} |")
    L += ["", "## The pulse window", "",
          "The window of each netlist, corner, pattern and stored value (ps after E1; CGCPEFF's strike-free run; "
          "ended by: the later of CKB's and CLK's fall below VDD/2 at the cell):", "",
          "| netlist | corner | pattern | stored | window (ps) | ended by |", "|---|---|---|---|---|---|"]
    seen = set()
    for r in recs:
        key = (r["netlist"], r["corner"], r["pattern"], r["v"])
        if r["cell"] != MINE or r["pattern"] == "sleep" or key in seen:
            continue
        seen.add(key)
        w = r["window_ps"]
        L.append(f"| {' | '.join(map(str, key))} | {'FAILED' if not w else f'{w[0]:.1f} .. {w[1]:.1f}'} | "
                 f"{r['window_by'] or '-'} |")
    # ratio, read by nutile targets
    L += ["", "## Ratio CGCPEFF / sg13g2_dfrbp_1 (minimum Qcrit)", "",
          "The least over the cycle (every legal pattern), the named cases, and each data pattern both cells "
          "meet on its own (sleep is the flip-flop's alone); every row is judged by `nutile targets` "
          "(spec.QCRIT_RATIO_MIN).", "",
          "| netlist | case | corner | CGCPEFF | dfrbp | ratio |", "|---|---|---|---|---|---|"]
    for n in netlists:
        for case in ("least over the cycle",) + CASES[:2] + tuple(f"pattern {x}" for x in g.PATTERNS[:3]):
            for co in g.SIGNOFF:
                if n not in ran:
                    L.append(f"| {n} | {case} | {co} | {NOT_RUN} | {NOT_RUN} | n/a |")
                    continue
                if case == "least over the cycle":
                    a, b = cycle_least(recs, MINE, n, co), cycle_least(recs, KIT, n, co)
                elif case.startswith("pattern "):
                    pat = case.split(" ", 1)[1]
                    a, b = cycle_least(recs, MINE, n, co, pattern=pat), cycle_least(recs, KIT, n, co, pattern=pat)
                else:
                    a, b = case_least(recs, MINE, n, co, case), case_least(recs, KIT, n, co, case)
                # from the two charges as written (2 decimals), as a reader recomputes it
                ratio = f"{float(fmt(a)) / float(fmt(b)):.2f}" if a["status"] == b["status"] == "ok" else "n/a"
                L.append(f"| {n} | {case} | {co} | {fmt(a)} | {fmt(b)} | {ratio} |")
    L += ["", PREVIOUS]
    if explain:
        L += ["", explain]
    L += ["", "Curves: " + ", ".join(charts(recs)) + " (one per cell and corner; gaps: no upset, or a search "
          "stopped above every least it could set).", ""]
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
    only = [argv[i + 1] for i, a in enumerate(argv) if a == "--netlist"]      # default: both
    ts = [t for t in seu.targets(extracted="--schematic" not in argv, cells_dir=cells)
          if not only or t.netlist in only]
    recs = compact(seu_cycle.run_all(ts))
    write_results(recs)
    path = write(recs, x_case_text(x_case(ts, recs)), " ".join(["python -m nutile.bench.seu_report", *argv]))
    provenance.stamp(Path(path), "reports/seu.md")
    print(path)


if __name__ == "__main__":
    main()
