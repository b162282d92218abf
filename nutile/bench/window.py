"""The capture flip-flop's pulse window and its hold, where a user's clock meets them (reports/window.md).

The window of nutile_cgcpeff_1 is CLK and CKB both above VDD/2 at the cell, from CLK's rise at its
pin to CKB's fall (the schematic's definition; nutile/netlists/nutile_cgcpeff_1.spice). Two benches,
on the flip-flop's Magic extraction as built (`make cells`), at tt, ss and ff (the schematic is not
run: the Liberty whose times they use is the extracted cell's, views/):

Window (run_window): the column's clock at the corner (period 1 / spec.SLICE_RATE; ff at the tt
rate: the column is claimed at no higher rate there), 50 % duty, rising source edges E0 .. E3, CLK
and D through the flip-flop benches' drivers (kit inv_1 sizes, nutile.bench.ff). D starts at 1-v
and changes to v at the Liberty setup before E1's CLK pin edge and back to 1-v at the setup before
E2's (the latest changes static timing allows, nutile.bench.legal at the run's own pin slews,
placed at the pins by calibration runs as in nutile.bench.seu_cycle.legal_times): E1 and E2 each
capture a change, v = 0 and 1 give both edges at both (E2's is a change only if E1's was made: after a
lost E1 it counts as lost). Per capture: CLK's rise at the pin (50 %),
CKB's fall and CLK's fall after it, Q right at the next edge (E1's capture at E2's source edge,
E2's at E3 - 20 ps), and the settle time: CLK's rise to the later of QI's and QBI's first VDD/2
crossings after the source edge. Judged against spec.WINDOW_END_MAX and spec.WINDOW_SETTLE_MARGIN
(judge_window).

Hold (run_hold): CLK straight from a source with a spec.HOLD_SHARP_EDGE ramp at the pin (no
driver), D through its driver. Two copies of the cell on that one CLK net: `Xdut` with D = v that
changes to 1-v at the Liberty hold after E1's CLK pin edge (at the run's pin slews, calibrated),
and `Xref` with D held at v. Judged (judge_hold): Q of Xdut still v at E2's source edge (not
captured), and QI, X and Z of Xdut within spec.HOLD_DISTURB_MAX * VDD of Xref's from E1's source
edge to E2's (MAX of the difference's magnitude).

Runs: largest time step TRAN_MAX; a run that fails (ngspice, a measurement missing) raises
SimError and the row is reported "failed" with its error, never as a number.
"""
import argparse
import json
import re
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from nutile.bench import ff, legal, seu
from nutile.bench.corners import CORNERS
from nutile.bench.ngspice import SimError, run

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "window"
RUN_CORNERS = ("tt", "ss", "ff")
RATE_OF = {"tt": "tt", "ss": "ss", "ff": "tt"}   # the SLICE_RATE corner whose rate clocks each corner
CELL = "nutile_cgcpeff_1"
E0 = 0.3e-9
T_LATE = 20e-12
TRAN_MAX = 5e-12
PIN_TOL = 1e-12            # a calibrated D change reaches its pin within this of the Liberty's time
CAL_RUNS = 4               # runs to place it (by count)
STORAGE = ("qi", "x", "z")  # the nodes a D change at the hold must not move


def period(corner: str) -> float:
    from nutile.column import spec
    return 1.0 / spec.SLICE_RATE[RATE_OF[corner]]


def edges(corner: str) -> list[float]:
    p = period(corner)
    return [E0 + k * p for k in range(4)]


def d_wave(kind: str, v: int, d_times) -> tuple[list, list]:
    """D's (times, levels): 'setup' 1-v -> v -> 1-v; 'hold' v -> 1-v; 'held' v."""
    start, steps = {"setup": (1 - v, [v, 1 - v]), "hold": (v, [1 - v]), "held": (v, [])}[kind]
    if len(d_times) != len(steps) or list(d_times) != sorted(d_times):
        raise ValueError(f"{kind}: {len(steps)} D change time(s) in order expected, got {d_times}")
    return [0.0, *d_times], [start, *steps]


def clock_wave(corner: str) -> tuple[list, list]:
    p = period(corner)
    e = edges(corner)
    t, lv = [0.0], [0]
    for x in e[:3]:
        t += [x, x + p / 2]
        lv += [1, 0]
    return t + [e[3]], lv + [1]


def deck(dut: ff.Dut, corner: str, kind: str, v: int, d_times, meas, sharp: bool = False) -> str:
    """One run: `kind` 'setup' (window) or 'hold' (with the reference copy Xref, D held)."""
    waves = {"clk": clock_wave(corner), "d": d_wave(kind, v, d_times), "en": ([0.0], [0])}
    if kind == "hold":
        waves["dref"] = d_wave("held", v, [])
    text = ff.deck(dut, corner, waves, edges(corner)[3], list(meas),
                   analysis=f".tran 1p {edges(corner)[3]:.4e} 0 {TRAN_MAX:.0e}")
    if sharp:       # CLK straight from its source, its ramp spec.HOLD_SHARP_EDGE at the pin
        t, lv = clock_wave(corner)
        vdd = CORNERS[corner].vdd
        pts, cur = [(0.0, lv[0] * vdd)], lv[0]
        for x, y in zip(t[1:], lv[1:]):
            if y != cur:
                pts += [(x, cur * vdd), (x + _sharp(), y * vdd)]
                cur = y
        src = "Vclk clk 0 PWL(" + " ".join(f"{x:.4e} {y:.4g}" for x, y in pts) + ")"
        text, n = re.subn(r"^Vclk clk_src 0 .*$", lambda _: src, text, flags=re.M)
        text, m = re.subn(r"^Xdrv_clk .*\n", "", text, flags=re.M)
        if (n, m) != (1, 1):
            raise ValueError("the deck's clock source or driver not found")
    if kind == "hold":
        xdut = re.search(r"^Xdut .*$", text, re.M).group(0)
        xref = re.sub(r"^Xdut d ", "Xref dref ", xdut)
        xref = re.sub(r" q qn ", " qref qnref ", xref)
        if xref == xdut or " qref qnref " not in xref:
            raise ValueError(f"cannot make the reference copy from {xdut!r}")
        text = text.replace(xdut, f"{xdut}\n{xref}\nCqref qref 0 {ff.LOAD_F}\nCqnref qnref 0 {ff.LOAD_F}")
    return text


def _pin_meas(corner: str, n_changes: int) -> list[str]:
    """The calibration run's pin measurements (nutile.bench.legal.pin_meas) after E1 and E2."""
    from nutile.bench import legal
    e1, e2 = edges(corner)[1:3]
    return legal.pin_meas(e1, e2, CORNERS[corner].vdd, n_changes)


def calibrate(dut, corner: str, kind: str, v: int, rundir, sharp: bool = False, lib: Path | None = None) -> dict:
    """The source times of D's changes that put each at its pin at the Liberty's time ('setup':
    before E1's and E2's CLK pin edges; 'hold': after E1's), read at the run's own pin slews; at
    most CAL_RUNS runs ({"d_times", "changes": [{"edge", "kind", "constraint", "clk_slew",
    "d_slew", "pin_target", "pin_at"}]}; seconds)."""
    e1, e2 = edges(corner)[1:3]
    start, steps = {"setup": (1 - v, [v, 1 - v]), "hold": (v, [1 - v])}[kind]
    d_edges, prev = [], start
    for lv in steps:
        d_edges.append("rise" if lv > prev else "fall")
        prev = lv
    con = "setup" if kind == "setup" else "hold"
    times = []
    for k, edge in enumerate(d_edges):
        w = legal.window(CELL, corner, edge, ff.EDGE, ff.EDGE, lib)
        times.append(e1 + w["hold"] if kind == "hold" else (e1 if k == 0 else e2) - w["setup"])
    meas = _pin_meas(corner, len(steps))
    for i in range(CAL_RUNS):
        r = run(deck(dut, corner, kind, v, times, meas, sharp), Path(rundir) / f"cal{i}")
        got = []
        for k, edge in enumerate(d_edges, 1):
            clk_slew, d_slew = r["cs_hi"] - r["cs_lo"], abs(r[f"ds{k}_hi"] - r[f"ds{k}_lo"])
            c = legal.window(CELL, corner, edge, clk_slew, d_slew, lib)[con]
            target = r["c1"] + c if kind == "hold" else (r["c1"] if k == 1 else r["c2"]) - c
            got.append({"edge": edge, "kind": con, "constraint": c, "clk_slew": clk_slew, "d_slew": d_slew,
                        "pin_target": target, "pin_at": r[f"d{k}"]})
        if all(abs(c["pin_at"] - c["pin_target"]) <= PIN_TOL for c in got):
            return {"d_times": times, "changes": got}
        times = [x + (c["pin_target"] - c["pin_at"]) for x, c in zip(times, got)]
        if times != sorted(times):
            raise SimError(f"{rundir}: the Liberty's D changes fall out of order: {times}")
    miss = max(got, key=lambda c: abs(c["pin_at"] - c["pin_target"]))
    raise SimError(f"{rundir}: after {CAL_RUNS} runs D reaches its pin {1e12 * (miss['pin_at'] - miss['pin_target']):.1f} "
                   f"ps from the Liberty's {miss['kind']} time")


# ------------------------------------------------------------------ the window
def run_window(dut, corner: str, v: int, rundir, lib: Path | None = None) -> dict:
    """The window run (E1 stores v, E2 stores 1-v): {"d_src" (D's change times at the source),
    "captures": per capture {"edge" (1, 2), "new" (the value stored), "d_edge", "setup", "clk_slew",
    "d_slew", "clk_rise", "ckb_fall", "clk_fall", "captured", "settle" (None if not captured)}};
    seconds from t = 0."""
    cal = calibrate(dut, corner, "setup", v, Path(rundir) / "cal", lib=lib)
    vdd = CORNERS[corner].vdd
    mid = vdd / 2
    e = edges(corner)
    checks = {1: e[2], 2: e[3] - T_LATE}
    m = []
    for k in (1, 2):
        m += [f".meas tran cr{k} WHEN v(clk)={mid:.4f} TD={e[k] - 0.1e-9:.4e} RISE=1",
              f".meas tran kf{k} WHEN v(xdut.ckb)={mid:.4f} TD={e[k] - 0.1e-9:.4e} FALL=1",
              f".meas tran cf{k} WHEN v(clk)={mid:.4f} TD={e[k]:.4e} FALL=1",
              f".meas tran q{k} FIND v(q) AT={checks[k]:.6e}"]
    r = run(deck(dut, corner, "setup", v, cal["d_times"], m), Path(rundir) / "win")
    new = {1: v, 2: 1 - v}
    # E2's capture is a change only if E1's was made: after a lost E1 it is lost too
    captured = {1: (r["q1"] > mid) == bool(new[1])}
    captured[2] = captured[1] and (r["q2"] > mid) == bool(new[2])
    settle = {1: None, 2: None}
    done = [k for k in (1, 2) if captured[k]]
    if done:
        # the first VDD/2 crossing of QI and QBI after each source edge (each changes once a capture)
        sm = []
        for k in done:
            qi_dir, qbi_dir = ("RISE", "FALL") if new[k] else ("FALL", "RISE")
            sm += [f".meas tran qi{k} WHEN v(xdut.qi)={mid:.4f} TD={e[k]:.4e} {qi_dir}=1",
                   f".meas tran qbi{k} WHEN v(xdut.qbi)={mid:.4f} TD={e[k]:.4e} {qbi_dir}=1"]
        s = run(deck(dut, corner, "setup", v, cal["d_times"], m + sm), Path(rundir) / "settle")
        settle.update({k: max(s[f"qi{k}"], s[f"qbi{k}"]) - s[f"cr{k}"] for k in done})
    ch = cal["changes"]
    return {"d_src": cal["d_times"],
            "captures": [{"edge": k, "new": new[k], "d_edge": ch[k - 1]["edge"], "setup": ch[k - 1]["constraint"],
                          "clk_slew": ch[k - 1]["clk_slew"], "d_slew": ch[k - 1]["d_slew"], "clk_rise": r[f"cr{k}"],
                          "ckb_fall": r[f"kf{k}"], "clk_fall": r[f"cf{k}"], "captured": captured[k],
                          "settle": settle[k]} for k in (1, 2)]}


def judge_window(caps: list[dict], end_max: float | None = None, settle_margin: float | None = None) -> dict:
    """The verdict over a corner's captures: {"ok", "worst_end" (the greatest CKB-fall / CLK-high
    ratio), "least_settle" (the least window / settle ratio; None if a capture was lost), "width"
    ([least, greatest] window, s), "reasons"}."""
    from nutile.column import spec
    end_max = spec.WINDOW_END_MAX if end_max is None else end_max
    settle_margin = spec.WINDOW_SETTLE_MARGIN if settle_margin is None else settle_margin
    if not caps:
        raise ValueError("no captures to judge")
    reasons = []
    ends, settles, widths = [], [], []
    for c in caps:
        width, high = c["ckb_fall"] - c["clk_rise"], c["clk_fall"] - c["clk_rise"]
        if high <= 0 or width <= 0:
            raise ValueError(f"edge {c['edge']}: window {width} s, CLK high {high} s")
        widths.append(width)
        ends.append(width / high)
        if width > end_max * high:
            reasons.append(f"E{c['edge']} D {c['d_edge']}: window {1e12 * width:.0f} ps > {end_max:g} x CLK high "
                           f"{1e12 * high:.0f} ps")
        if not c["captured"] or c["settle"] is None:
            reasons.append(f"E{c['edge']} D {c['d_edge']}: capture lost")
            settles.append(None)
            continue
        settles.append(width / c["settle"])
        if width < (1 + settle_margin) * c["settle"]:
            reasons.append(f"E{c['edge']} D {c['d_edge']}: window {1e12 * width:.0f} ps < {1 + settle_margin:g} x "
                           f"settle {1e12 * c['settle']:.0f} ps")
    least = None if any(s is None for s in settles) else min(settles)
    return {"ok": not reasons, "worst_end": max(ends), "least_settle": least,
            "width": [min(widths), max(widths)], "reasons": reasons}


# ------------------------------------------------------------------ the hold
def run_hold(dut, corner: str, v: int, rundir, lib: Path | None = None) -> dict:
    """{"d_src" (D's change time at the source), "d_edge", "hold", "clk_slew", "d_slew", "captured" (Q
    of Xdut at E2's source edge is 1-v), "disturb": {node: greatest |V(Xdut) - V(Xref)| from E1's
    source edge to E2's, V}}."""
    cal = calibrate(dut, corner, "hold", v, Path(rundir) / "cal", sharp=True, lib=lib)
    mid = CORNERS[corner].vdd / 2
    e1, e2 = edges(corner)[1:3]
    m = [f".meas tran qe2 FIND v(q) AT={e2:.6e}"]
    m += [f".meas tran dv_{n} MAX par('abs(v(xdut.{n})-v(xref.{n}))') FROM={e1:.6e} TO={e2:.6e}" for n in STORAGE]
    r = run(deck(dut, corner, "hold", v, cal["d_times"], m, sharp=True), Path(rundir) / "hold")
    c = cal["changes"][0]
    return {"d_src": cal["d_times"], "d_edge": c["edge"], "hold": c["constraint"], "clk_slew": c["clk_slew"],
            "d_slew": c["d_slew"],
            "captured": (r["qe2"] > mid) != bool(v), "disturb": {n: r[f"dv_{n}"] for n in STORAGE}}


def judge_hold(h: dict, vdd: float, limit: float | None = None) -> dict:
    """{"ok", "worst" (node, fraction of VDD: the greatest), "reasons"}."""
    from nutile.column import spec
    limit = spec.HOLD_DISTURB_MAX if limit is None else limit
    if set(h["disturb"]) != set(STORAGE):
        raise ValueError(f"disturbance of {sorted(h['disturb'])}, {list(STORAGE)} expected")
    worst = max(STORAGE, key=lambda n: h["disturb"][n])
    reasons = []
    if h["captured"]:
        reasons.append("captured")
    over = [n for n in STORAGE if h["disturb"][n] > limit * vdd]
    if over:
        reasons.append(", ".join(f"{n.upper()} moved {h['disturb'][n] / vdd:.2f} VDD" for n in over))
    return {"ok": not reasons, "worst": (worst, h["disturb"][worst] / vdd), "reasons": reasons}


def _sharp() -> float:
    from nutile.column import spec
    return spec.HOLD_SHARP_EDGE


# ------------------------------------------------------------------ all of it
def duts(cells_dir: Path) -> dict:
    """netlist -> the flip-flop's Dut: its Magic extraction as built in cells_dir (the schematic is
    not run: the Liberty whose times the benches use is the extracted cell's)."""
    return {t.netlist: t.dut for t in seu.targets(extracted=True, cells_dir=cells_dir)
            if t.cell == "CGCPEFF" and t.netlist == "extracted"}


def _call(fn, *args):
    try:
        return fn(*args)
    except (SimError, ValueError) as e:
        return {"error": str(e)}


def run_all(dut_of: dict, corners=RUN_CORNERS, workers=None) -> list[dict]:
    jobs = {}
    with ProcessPoolExecutor(workers) as ex:
        for netlist, dut in dut_of.items():
            for corner in corners:
                for v in (0, 1):
                    jobs[ex.submit(_call, run_window, dut, corner, v, BUILD / netlist / corner / f"win{v}")] = \
                        ("window", netlist, corner, v)
                    jobs[ex.submit(_call, run_hold, dut, corner, v, BUILD / netlist / corner / f"hold{v}")] = \
                        ("hold", netlist, corner, v)
        out = []
        for f in as_completed(jobs):
            kind, netlist, corner, v = jobs[f]
            out.append({"kind": kind, "netlist": netlist, "corner": corner, "v": v, "result": f.result()})
            print(f"window: {kind} {netlist} {corner} v={v} done", file=sys.stderr, flush=True)
    order = {n: i for i, n in enumerate(dut_of)}
    return sorted(out, key=lambda r: (r["kind"], order[r["netlist"]], RUN_CORNERS.index(r["corner"]), r["v"]))


WINDOW_HEADER = ["netlist", "corner", "stored at E1", "edge", "D edge", "Liberty setup (ps)", "window (ps)",
                 "CLK high (ps)", "window / CLK high", "settle (ps)", "window / settle", "ended by"]
VERDICT_HEADER = ["netlist", "corner", "window (ps)", "greatest window / CLK high", "least window / settle",
                  "verdict"]
HOLD_HEADER = ["netlist", "corner", "stored", "D edge", "Liberty hold (ps)", "CLK slew (ps)", "captured",
               "QI moved (VDD)", "X moved (VDD)", "Z moved (VDD)", "verdict"]


def _ps(x):
    return "-" if x is None else f"{1e12 * x:.0f}"


def tables(rows: list[dict]) -> dict:
    """The report's three tables as lists of cells (window, verdict per corner, hold)."""
    win, verdict, hold = [], [], []
    by = {}
    for r in rows:
        if r["kind"] == "window":
            by.setdefault((r["netlist"], r["corner"]), []).append(r)
    for (netlist, corner), rs in by.items():
        caps, failed = [], [x["result"]["error"] for x in rs if "error" in x["result"]]
        for x in rs:
            if "error" in x["result"]:
                win.append([netlist, corner, str(x["v"]), "-", "-", "failed", "-", "-", "-", "-", "-", "-"])
                continue
            for c in x["result"]["captures"]:
                w, h = c["ckb_fall"] - c["clk_rise"], c["clk_fall"] - c["clk_rise"]
                win.append([netlist, corner, str(x["v"]), f"E{c['edge']}", c["d_edge"], _ps(c["setup"]), _ps(w),
                            _ps(h), f"{w / h:.2f}", _ps(c["settle"]) if c["captured"] else "lost",
                            "-" if c["settle"] is None else f"{w / c['settle']:.2f}",
                            "CKB" if c["ckb_fall"] < c["clk_fall"] else "CLK"])
                caps.append(c)
        if failed:
            verdict.append([netlist, corner, "-", "-", "-", "failed: " + "; ".join(failed)])
            continue
        j = judge_window(caps)
        verdict.append([netlist, corner, f"{_ps(j['width'][0])} .. {_ps(j['width'][1])}", f"{j['worst_end']:.2f}",
                        "-" if j["least_settle"] is None else f"{j['least_settle']:.2f}",
                        "pass" if j["ok"] else "FAIL: " + "; ".join(j["reasons"])])
    for r in rows:
        if r["kind"] != "hold":
            continue
        h = r["result"]
        if "error" in h:
            hold.append([r["netlist"], r["corner"], str(r["v"]), "-", "-", "-", "-", "-", "-", "-", "failed: " + h["error"]])
            continue
        vdd = CORNERS[r["corner"]].vdd
        j = judge_hold(h, vdd)
        hold.append([r["netlist"], r["corner"], str(r["v"]), h["d_edge"], _ps(h["hold"]), _ps(h["clk_slew"]),
                     "yes" if h["captured"] else "no", *(f"{h['disturb'][n] / vdd:.3f}" for n in STORAGE),
                     "pass" if j["ok"] else "FAIL: " + "; ".join(j["reasons"])])
    return {"window": win, "verdict": verdict, "hold": hold}


def _md(header, rows) -> list[str]:
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)] + \
        ["| " + " | ".join(c.replace("|", "/") for c in r) + " |" for r in rows]


def report(rows: list[dict]) -> str:
    from nutile.column import spec
    t = tables(rows)
    rates = ", ".join(f"{c} {1e12 * period(c):.0f} ps" for c in RUN_CORNERS)
    o = ["# The flip-flop's pulse window and hold", "",
         f"`{CELL}`, its Magic extraction as built (`make window`; nutile.bench.window has the "
         f"benches). The window is CLK and CKB both above VDD/2 at the cell, from CLK's rise at its pin to CKB's "
         f"fall. Clock: the column's (1 / spec.SLICE_RATE, ff at the tt rate: {rates}), CLK and D through kit "
         f"inv_1 sizes, D changing at the flip-flop's Liberty setup (views/) before E1 and E2 at the run's own pin "
         f"slews.", "",
         "## The window", "",
         f"Limits (spec.py): the window at most {spec.WINDOW_END_MAX:g} of CLK's high time at the pin (it ends by "
         f"the delay chain, before the clock's fall), and at least {1 + spec.WINDOW_SETTLE_MARGIN:g} times the "
         f"capture's settle time (CLK's rise to the later of QI's and QBI's VDD/2 crossings). \"ended by\": the "
         f"earlier of CKB's and CLK's falls at the cell.", "",
         *_md(WINDOW_HEADER, t["window"]), "",
         "## Window verdict per corner", "",
         "Each corner's row is a figure of nutile targets until it passes.", "",
         *_md(VERDICT_HEADER, t["verdict"]), "",
         "## The hold with a sharp clock edge", "",
         f"CLK from its source with a {1e12 * spec.HOLD_SHARP_EDGE:.0f} ps ramp at the pin (no driver); D through its "
         f"driver changes from the stored value at the Liberty hold after E1's CLK pin edge, read at the run's own "
         f"pin slews (below the table's least slew the table is extrapolated linearly, as static timing reads it). "
         f"Moved: the greatest |V - V with D held| of QI, X and Z from E1's source edge to E2's, as a fraction of "
         f"VDD; the limit is {spec.HOLD_DISTURB_MAX:g} (spec.HOLD_DISTURB_MAX), and Q must not change.", "",
         *_md(HOLD_HEADER, t["hold"]), ""]
    return "\n".join(o) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cells", type=Path, required=True, help="the built cells (make cells)")
    ap.add_argument("--to", type=Path, default=ROOT / "reports" / "window.md")
    ap.add_argument("-j", type=int, default=None)
    ap.add_argument("--json", type=Path, default=ROOT / "reports" / "window.json",
                    help="the results the report is made from (the recheck's input, tests/window_recheck.py)")
    a = ap.parse_args(argv)
    rows = run_all(duts(a.cells), workers=a.j)
    a.json.parent.mkdir(parents=True, exist_ok=True)
    a.json.write_text(json.dumps({"periods_s": {c: period(c) for c in RUN_CORNERS}, "E0_s": E0,
                                  "sharp_edge_s": _sharp(), "rows": rows}, indent=1) + "\n")
    a.to.write_text(report(rows))
    from nutile import provenance
    provenance.stamp(a.to, "reports/window.md")
    bad = [r for r in rows if "error" in r["result"]]
    print(f"window: {len(rows)} runs' rows, {len(bad)} failed; wrote {a.to}", file=sys.stderr)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
