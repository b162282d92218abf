"""Critical charge against strike time over one whole clock period (reports/seu.md).

A particle can hit at any time of the cycle, and the least charge that upsets a node depends on
that time, on the stored value and on what D does meanwhile. This bench draws that curve for every
node of a target (a cell in one netlist), every stored value v, corner and data pattern.

Clock: the column's clock at the corner (period P = 1 / spec.SLICE_RATE: 1 ns at tt, 2 ns at ss),
50 % duty, rising source edges at E0, E1 = E0 + P, E2 = E0 + 2P and E3 = E0 + 3P (the deck ends
at E3). D = v from t = 0, so E0 stores v and E1 stores it again. Patterns:
  held     D stays v.
  changed  D -> 1-v "just after the hold time" of this netlist at this corner and v: its hold
           boundary (the latest D change, before or after E1, that the cell still takes at E1;
           hold_step, by count) plus HOLD_MARGIN, one strike-grid step (31 ps at tt, 62 ps at ss).
           The same margin for every cell: at the boundary itself any charge tips the capture, and
           the kit cell's boundary lies before its edge.
  sleep    (cells with ENABLE) ENABLE -> 1 and D -> 1-v at E1 - P/2 (the clock low).
Verdict: Q is read at E2 (where the next stage samples it) and at E3 - 20 ps (after the capture at
E2); it must be v at E2 in every pattern, and at E3 - 20 ps v (held, sleep) or 1-v (changed). A
strike that makes the cell capture early, loses the capture at E2, or flips the stored value is
an upset. The strike-free run must pass both checks, or the bench is broken (the point fails).

Strike: the double-exponential current of nutile.bench.seu (rise TAU_R, fall TAU_F, Q = I0 (TAU_F
- TAU_R)) into the node made an extra port of the cell subckt, at N_CYCLE times t_k = E1 + k P /
N_CYCLE over one period, against the node's value at t_k in the strike-free run. The grid is denser
inside the pulse window than the three window strikes of the single-time bench it replaces (32 a
period: 31 ps at tt, 62 ps at ss, against one strike every 100 ps or more).

Runs: largest time step TRAN_MAX = 10 ps (ngspice breaks at the strike and refines there; the
recheck of CI, tests/seu_recheck.py, runs its own deck at 5 ps).

Search (least_upset): the charge is scanned upwards on the fixed grid QGRID (by count) and stops at
the first level that upsets; only the bracket between that level and the one below it (which did
not upset) is bisected, to 1 % or 0.1 fC, the larger. A point that upsets at some charge and not at
a larger one (seen on QI: 17-26 fC upset, 28-50 fC did not) is found at its least level, not
missed by trying the largest first. A point none of QGRID upsets is "no upset" (up to QGRID[-1]).
Any run that fails (ngspice exits non-zero, does not converge, a measurement missing) marks the
point "failed" with the run's error (never a number).
"""
import hashlib
import json
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from nutile.bench import ff, seu
from nutile.bench.corners import CORNERS, SIGNOFF
from nutile.bench.ngspice import SimError, run

BUILD = seu.BUILD / "cycle"
N_CYCLE = 32                                              # strike times a period
QGRID = (3e-15, 6e-15, 12e-15, 20e-15, 32e-15, 50e-15)   # by count: six levels, about 1.6x apart
ABS_TOL, REL_TOL = seu.ABS_TOL, seu.REL_TOL
E0 = 0.3e-9
T_LATE = 20e-12                                           # second check: E3 - T_LATE
HOLD_STEPS = 6                                            # halvings of the hold boundary's grid bracket


def HOLD_MARGIN(corner: str) -> float:
    """How long after its hold boundary D changes in pattern 'changed': one strike-grid step."""
    return period(corner) / N_CYCLE
TRAN_MAX = 10e-12                                       # largest time step (ngspice breaks at the strike)
PATTERNS = ("held", "changed", "sleep")
KIT_WINDOW = (-50e-12, 150e-12)       # the kit cell's edge window around E1 (the flip-flop's starts there too)


def period(corner: str) -> float:
    from nutile.column import spec
    return 1.0 / spec.SLICE_RATE[corner]


def edges(corner: str):
    p = period(corner)
    return [E0 + k * p for k in range(4)]


def strike_times(corner: str) -> list[float]:
    p, e1 = period(corner), edges(corner)[1]
    return [e1 + k * p / N_CYCLE for k in range(N_CYCLE)]


def patterns(t) -> tuple:
    return PATTERNS if t.dut.has_enable else PATTERNS[:2]


# ------------------------------------------------------------------ deck
def waves(corner: str, pattern: str, v: int, d_change: float | None = None):
    """Source waves (levels 0/1) and (t_e2, t_late, tstop, expected Q at the two checks)."""
    p = period(corner)
    e0, e1, e2, e3 = edges(corner)
    clk_t, clk_l = [0.0], [0]
    for e in (e0, e1, e2):
        clk_t += [e, e + p / 2]
        clk_l += [1, 0]
    clk_t.append(e3)
    clk_l.append(1)
    nv = 1 - v
    en = ([0.0], [0])
    if pattern == "held":
        d, late = ([0.0], [v]), v
    elif pattern == "changed":
        if d_change is None:
            raise ValueError("pattern 'changed' needs the D-change delay")
        d, late = ([0.0, e1 + d_change], [v, nv]), nv
    elif pattern == "sleep":
        d, en, late = ([0.0, e1 - p / 2], [v, nv]), ([0.0, e1 - p / 2], [0, 1]), v
    else:
        raise ValueError(pattern)
    return {"clk": (clk_t, clk_l), "d": d, "en": en}, (e2, e3 - T_LATE, e3, v, late)


def deck(t, net: str, corner: str, pattern: str, v: int, d_change, t_strike: float | None,
         q: float, down: bool, meas=()) -> str:
    """The cell with `net` as its extra port `seun`; a strike of charge q at t_strike (none if
    t_strike is None or q is 0) pulling the node down if `down`."""
    w, (t1, t2, tstop, _, _) = waves(corner, pattern, v, d_change)
    lines = [f".meas tran qe2 FIND v(q) AT={t1:.6e}", f".meas tran qlate FIND v(q) AT={t2:.6e}", *meas]
    if t_strike is not None and q > 0:
        i0 = q / (seu.TAU_F - seu.TAU_R)
        a, b = ("seun", "0") if down else ("0", "seun")
        lines.insert(0, f"Iseu {a} {b} EXP(0 {i0:.6e} {t_strike:.6e} {seu.TAU_R:.3e} "
                        f"{t_strike:.6e} {seu.TAU_F:.3e})")
    d = ff.deck(seu.with_port(t.dut, net), corner, w, tstop, lines,
                analysis=f".tran 1p {tstop:.4e} 0 {TRAN_MAX:.0e}")
    name = t.dut.name
    return re.sub(rf"^(Xdut .*) {re.escape(name)}$", rf"\1 seun {name}", d, flags=re.M)


def wrong(r: dict, corner: str, pattern: str, v: int) -> bool:
    """Q wrong at either check (see the module doc)."""
    mid = CORNERS[corner].vdd / 2
    _, (_, _, _, at_e2, late) = waves(corner, pattern, v, 0.0)
    return (r["qe2"] > mid) != bool(at_e2) or (r["qlate"] > mid) != bool(late)


# ------------------------------------------------------------------ search
def least_upset(upset, grid=QGRID):
    """(least charge that upsets, by the upward scan of `grid` and a bisection of the first bracket
    whose verdict changes; None if no level of the grid upsets)."""
    prev = 0.0
    for q in grid:
        if upset(q):
            lo, hi = prev, q
            while hi - lo > max(ABS_TOL, REL_TOL * hi):
                mid = (lo + hi) / 2
                if upset(mid):
                    hi = mid
                else:
                    lo = mid
            return hi
        prev = q
    return None


# ------------------------------------------------------------------ the runs of one point
def hold_step(t, corner: str, v: int, rundir) -> dict:
    """The D-change delay of pattern 'changed' (after E1; negative: before it): the netlist's own
    hold boundary plus HOLD_MARGIN. Delays on the strike grid from -P/4 to 3P/4 are run without a
    strike; the boundary lies between the latest delay at which the new D is already at Q at E2
    (taken at E1) and the next one, and that bracket is halved HOLD_STEPS times ({"d_change",
    "boundary", "latest_taken"}, seconds). A change late in the period that misses E2's setup
    leaves Q at v after E2: no capture at E1, so not taken; the run of the delay chosen must still
    pass both checks (levels)."""
    p, mid = period(corner), CORNERS[corner].vdd / 2
    step = p / N_CYCLE

    def taken(d, name):
        r = run(deck(t, t.nodes[0][1], corner, "changed", v, d, None, 0.0, True), Path(rundir) / name)
        return (r["qe2"] > mid) != bool(v)

    ks = range(-N_CYCLE // 4, 3 * N_CYCLE // 4)
    took = [k for k in ks if taken(k * step, f"h{k}")]
    if not took:
        raise SimError(f"{rundir}: no D change from -P/4 on is taken at E1: no hold boundary found")
    last = max(took)
    if last == ks[-1]:
        raise SimError(f"{rundir}: the cell takes a D that changes {last} / {N_CYCLE} of a period after "
                       "the edge: no hold boundary within the period")
    lo, hi = last * step, (last + 1) * step
    for i in range(HOLD_STEPS):
        m = (lo + hi) / 2
        if taken(m, f"b{i}"):
            lo = m
        else:
            hi = m
    return {"d_change": hi + HOLD_MARGIN(corner), "boundary": hi, "latest_taken": last * step}


def levels(t, net, corner, pattern, v, d_change, rundir) -> dict:
    """Strike-free run: the node's voltage at every strike time, both checks passed."""
    ts = strike_times(corner)
    m = [f".meas tran vn{k} FIND v(seun) AT={s:.6e}" for k, s in enumerate(ts)]
    r = run(deck(t, net, corner, pattern, v, d_change, None, 0.0, True, m), rundir)
    if wrong(r, corner, pattern, v):
        raise SimError(f"{rundir}: Q wrong without any strike (bench broken)")
    return {"v": [r[f"vn{k}"] for k in range(len(ts))]}


def window(t, corner, pattern, v, d_change, rundir) -> dict:
    """The pulse window after E1 in a strike-free run: CLK and CKB both above VDD/2 (the
    schematic's definition), from CLK's rise at the cell pin to CKB's fall or CLK's, the earlier
    ({"window": [start, end]}, seconds)."""
    mid, e1 = CORNERS[corner].vdd / 2, edges(corner)[1]
    m = [f".meas tran ws WHEN v(clk)={mid:.4f} TD={e1 - 0.1e-9:.4e} RISE=1",
         f".meas tran wckb WHEN v(xdut.ckb)={mid:.4f} TD={e1 - 0.1e-9:.4e} FALL=1",
         f".meas tran wclk WHEN v(clk)={mid:.4f} TD={e1:.4e} FALL=1"]
    r = run(deck(t, t.nodes[0][1], corner, pattern, v, d_change, None, 0.0, True, m), rundir)
    return {"window": [r["ws"], min(r["wckb"], r["wclk"])]}


def point(t, net, corner, pattern, v, d_change, t_strike, down, rundir) -> dict:
    """{"q": fC | None, "status": ok | no upset | failed, "runs"}"""
    runs = [0]

    def upset(q):
        runs[0] += 1
        return wrong(run(deck(t, net, corner, pattern, v, d_change, t_strike, q, down), rundir),
                     corner, pattern, v)
    try:
        q = least_upset(upset)
    except SimError as e:
        return {"q": None, "status": "failed", "error": str(e)[:300], "runs": runs[0]}
    return {"q": None if q is None else round(q * 1e15, 4), "status": "ok" if q is not None else "no upset",
            "runs": runs[0]}


# ------------------------------------------------------------------ all points, in parallel
def tag(t) -> str:
    lines = t.tag      # the netlist's canonical hash (nutile.bench.seu.Target.tag)
    setup = f"{lines}{N_CYCLE}{QGRID}{ABS_TOL}{REL_TOL}{E0}{T_LATE}{TRAN_MAX}{seu.TAU_R}{seu.TAU_F}"
    return hashlib.sha1(setup.encode()).hexdigest()[:10]


def _call(fn, *args):
    try:
        return fn(*args)
    except SimError as e:
        return {"status": "failed", "error": str(e)[:300]}


def _pool(jobs: dict, cache: dict, cache_path: Path, label: str, workers=None):
    todo = {k: j for k, j in jobs.items()
            if k not in cache or (isinstance(cache[k], dict) and cache[k].get("status") == "failed")}
    if not todo:
        return
    with ProcessPoolExecutor(max_workers=workers or os.cpu_count() or 2) as ex:
        futs = {ex.submit(_call, *j): k for k, j in todo.items()}
        for i, f in enumerate(as_completed(futs), 1):
            cache[futs[f]] = f.result()
            if i % 100 == 0 or i == len(todo):
                cache_path.write_text(json.dumps(cache, sort_keys=True))
                print(f"[seu cycle {label}] {i}/{len(todo)}", file=sys.stderr, flush=True)


def _pk(pattern: str, d_change) -> str:
    """A pattern in a cache key: 'changed' with its D-change delay (a new hold, new points)."""
    return f"{pattern}@{d_change * 1e12:.3f}ps" if pattern == "changed" else pattern


def _dir(t, *parts) -> Path:
    return BUILD / "runs" / t.cell / t.netlist / "_".join(re.sub(r"\W+", "_", str(p)) for p in parts)


def run_all(ts: list, corners=SIGNOFF, workers=None) -> list[dict]:
    """One curve per (target, corner, pattern, node, v): {"cell", "netlist", "corner", "pattern",
    "node", "v", "d_change", "window", "times", "points"}; finished runs are cached in
    build/seu/cycle/cache.json (a failed one is run again)."""
    BUILD.mkdir(parents=True, exist_ok=True)
    cache_path = BUILD / "cache.json"
    cache = json.loads(cache_path.read_text()) if cache_path.exists() else {}
    combos = [(t, corner, v) for t in ts for corner in corners for v in (0, 1)]
    _pool({f"hold2|{t.cell}|{t.netlist}|{tag(t)}|{corner}|{v}":
           (hold_step, t, corner, v, _dir(t, "hold", corner, v)) for t, corner, v in combos},
          cache, cache_path, "hold", workers)

    def dchg(t, corner, v):
        h = cache[f"hold2|{t.cell}|{t.netlist}|{tag(t)}|{corner}|{v}"]
        return h.get("d_change"), h

    jobs = {}
    for t, corner, v in combos:
        dc, _ = dchg(t, corner, v)
        for pat in patterns(t):
            if pat == "changed" and dc is None:
                continue
            for name, net in t.nodes:
                jobs[f"lev|{t.cell}|{t.netlist}|{tag(t)}|{corner}|{_pk(pat, dc)}|{name}|{v}"] = (
                    levels, t, net, corner, pat, v, dc, _dir(t, "lev", corner, pat, name, v))
            if t.z and pat != "sleep":
                jobs[f"win|{t.cell}|{t.netlist}|{tag(t)}|{corner}|{_pk(pat, dc)}|{v}"] = (
                    window, t, corner, pat, v, dc, _dir(t, "win", corner, pat, v))
    _pool(jobs, cache, cache_path, "levels", workers)

    jobs, curves = {}, []
    for t, corner, v in combos:
        dc, h = dchg(t, corner, v)
        vdd = CORNERS[corner].vdd
        for pat in patterns(t):
            for name, net in t.nodes:
                c = {"cell": t.cell, "netlist": t.netlist, "corner": corner, "pattern": pat, "node": name,
                     "v": v, "d_change": dc if pat == "changed" else None, "window": None,
                     "times": strike_times(corner), "keys": [], "error": None}
                curves.append(c)
                if pat == "changed" and dc is None:
                    c["error"] = h.get("error", "no hold step")
                    continue
                lev = cache[f"lev|{t.cell}|{t.netlist}|{tag(t)}|{corner}|{_pk(pat, dc)}|{name}|{v}"]
                if lev.get("status") == "failed":
                    c["error"] = lev["error"]
                    continue
                for k, (ts_, vn) in enumerate(zip(c["times"], lev["v"])):
                    key = f"pt|{t.cell}|{t.netlist}|{tag(t)}|{corner}|{_pk(pat, dc)}|{name}|{v}|{k}"
                    jobs[key] = (point, t, net, corner, pat, v, dc, ts_, vn > vdd / 2,
                                 _dir(t, corner, pat, name, v, k))
                    c["keys"].append(key)
    _pool(jobs, cache, cache_path, "points", workers)
    # the window of a target, corner, pattern and v: its pulse node's (the kit: KIT_WINDOW about E1)
    for c in curves:
        t = next(x for x in ts if (x.cell, x.netlist) == (c["cell"], c["netlist"]))
        if t.z:
            if c["pattern"] != "sleep" and not c["error"]:
                w = cache[f"win|{t.cell}|{t.netlist}|{tag(t)}|{c['corner']}|{_pk(c['pattern'], c['d_change'])}|{c['v']}"]
                if w.get("status") == "failed":
                    c["error"] = w["error"]
                else:      # from 50 ps before the source edge, as the kit cell's (KIT_WINDOW)
                    c["window"] = [edges(c["corner"])[1] + KIT_WINDOW[0], w["window"][1]]
        elif c["pattern"] != "sleep":
            e1 = edges(c["corner"])[1]
            c["window"] = [e1 + KIT_WINDOW[0], e1 + KIT_WINDOW[1]]
        c["points"] = [cache[k] for k in c.pop("keys")]
    return curves


if __name__ == "__main__":
    from nutile.bench.seu import targets
    cells = Path(sys.argv[sys.argv.index("--cells") + 1]) if "--cells" in sys.argv else Path("build/cells")
    for c in run_all(targets(cells_dir=cells)):
        print(c["cell"], c["netlist"], c["corner"], c["pattern"], c["node"], c["v"],
              [p.get("q") for p in c["points"]])
