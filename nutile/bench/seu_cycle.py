"""Critical charge against strike time over one whole clock period (reports/seu.md).

A particle can hit at any time of the cycle, and the least charge that upsets a node depends on
that time, on the stored value and on what D does meanwhile. This bench draws that curve for every
node of a target (a cell in one netlist), every stored value v, corner and data pattern.

Clock: the column's clock at the corner (period P = 1 / spec.SLICE_RATE: 1 ns at tt, 2 ns at ss),
50 % duty, rising source edges at E0, E1 = E0 + P, E2 = E0 + 2P and E3 = E0 + 3P (the deck ends
at E3). E1 stores v. Patterns, each a D wave static timing allows (nutile.bench.legal: the times
read from the cell's committed Liberty at the bench's own pin slews, placed at the pins by a
calibration run, see legal_times):
  held     D = v throughout (E0 and E1 store v).
  hold     D = v, then 1-v at the Liberty hold after E1's CLK pin edge: the earliest legal change.
  setup    D = 1-v, then v at the Liberty setup before E1's CLK pin edge and 1-v at the setup before
           E2's: the latest legal change, every cycle (E0 stores 1-v, E1 v, E2 1-v; for a negative
           setup the change comes after the edge).
  sleep    (cells with ENABLE) ENABLE -> 1 and D -> 1-v at E1 - P/2 (the clock low).
A change earlier than the setup time or later than the hold time is legal too. Where a netlist does
not pass a pattern at its Liberty's times without any strike (the Liberty is optimistic for that
netlist at the bench's slews: a finding, recorded per curve and reported), the changes move into
the legal window to one strike-grid step inside the netlist's own boundary (legal_times).
The netlist's own pass/fail hold boundary is not a pattern: a D change just after it lies inside the
window static timing forbids (the kit cell's boundary lies 150 ps before its edge, its Liberty hold
after it), so its figures would say nothing a user meets.
Verdict: Q is read at E2 (where the next stage samples it) and at E3 - 20 ps (after the capture at
E2); it must be v at E2 in every pattern, and at E3 - 20 ps v (held, sleep) or 1-v (hold, setup).
A strike that makes the cell capture early, loses the capture at E2, or flips the stored value is
an upset. The strike-free run must pass both checks, or the bench is broken (the point fails): a
pattern at the Liberty's own times that the cell does not pass is a finding about its Liberty.

Strike: the double-exponential current of nutile.bench.seu (rise TAU_R, fall TAU_F, Q = I0 (TAU_F
- TAU_R)) into the node made an extra port of the cell subckt, at N_CYCLE times t_k = E1 + k P /
N_CYCLE over one period. Direction: towards the value that would be an upset. A node within RAIL of
a rail at t_k in the strike-free run holds that rail's logic value there and is struck towards the
other rail; a node between the rails (mid-swing, or a pass-transistor node such as Z at VDD - Vtn)
is struck both ways, and the point's charge is the least of the two (directions()). The grid is
32 a period: 31 ps at tt, 62 ps at ss.

Runs: largest time step TRAN_MAX = 10 ps (ngspice breaks at the strike and refines there; the
recheck of CI, tests/seu_recheck.py, runs its own deck at 5 ps).

Search (least_upset): the charge is scanned upwards on the fixed grid QGRID (by count) and stops at
the first level that upsets; only the bracket between that level and the one below it (which did
not upset) is bisected, to 1 % or 0.1 fC, the larger. A point that upsets at some charge and not at
a larger one (seen on QI: 17-26 fC upset, 28-50 fC did not) is found at its least level, not
missed by trying the largest first. A point none of QGRID upsets is "no upset" (up to QGRID[-1]).
Any run that fails (ngspice exits non-zero, does not converge, a measurement missing) marks the
point "failed" with the run's error (never a number).

Every point's search runs one step a round, all points in parallel, and stops early only when its
runs prove it cannot set a reported figure (_search): such a point is written as the bracket its
runs prove. A search that runs to its end takes exactly least_upset's runs (replay), so every
reported least is least_upset's value. On the extracted netlists (2026-12-21) the 5352 points (both
cells, tt and ss, every pattern and way) took 28083 runs, 5.2 a point; 2648 searches ran to their
end; the whole search of the first 200 points had taken 8.7 runs a point.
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
RAIL = 0.1                  # a node within RAIL * VDD of a rail holds that rail's value (else: both ways)
TRAN_MAX = 10e-12                                       # largest time step (ngspice breaks at the strike)
PATTERNS = ("held", "hold", "setup", "sleep")
LEGAL = ("hold", "setup")                     # the patterns whose D times come from the Liberty
LIB_CELL = {"CGCPEFF": "nutile_cgcpeff_1", "dfrbp": "sg13g2_dfrbp_1"}   # the Liberty cell of each target
PIN_TOL = 1e-12             # a calibrated D change must reach its pin within this of the Liberty's time
CAL_RUNS = 4                # runs to place it (each moves every change by its pin's miss)
SHIFT_STEPS = 12            # grid steps a pattern may move into the legal window where the netlist misses its Liberty
SHIFT_BISECT = 6            # halvings of that step to the netlist's own boundary
KIT_WINDOW_START = -50e-12  # every window starts this long before the clock's source edge E1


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
    return PATTERNS if t.dut.has_enable else PATTERNS[:3]


def directions(vn: float, vdd: float) -> tuple:
    """The ways a node at vn is struck (towards the upset): away from the rail it holds, or both
    ways between the rails."""
    if vn > (1 - RAIL) * vdd:
        return ("down",)
    if vn < RAIL * vdd:
        return ("up",)
    return ("down", "up")


def least_of(qs: dict):
    """The least charge over the directions struck ({"down": q, "up": q}, q in fC, None for no
    upset, "failed"): (q, direction); any failed direction fails the point; none upsets: (None, None)."""
    if not qs:
        raise ValueError("no direction struck")
    if any(q == "failed" for q in qs.values()):
        return "failed", next(d for d, q in qs.items() if q == "failed")
    best = (None, None)
    for d, q in sorted(qs.items()):
        if q is not None and (best[0] is None or q < best[0]):
            best = (q, d)
    return best


# ------------------------------------------------------------------ deck
def d_levels(pattern: str, v: int) -> tuple[int, list[int]]:
    """(D's level from t = 0, the levels it takes at its changes in order)."""
    nv = 1 - v
    return {"held": (v, []), "hold": (v, [nv]), "setup": (nv, [v, nv]), "sleep": (v, [nv])}[pattern]


def waves(corner: str, pattern: str, v: int, d_times=None):
    """Source waves (levels 0/1) and (t_e2, t_late, tstop, expected Q at the two checks).
    d_times: the source times of D's changes in patterns hold and setup (legal_times)."""
    p = period(corner)
    e0, e1, e2, e3 = edges(corner)
    clk_t, clk_l = [0.0], [0]
    for e in (e0, e1, e2):
        clk_t += [e, e + p / 2]
        clk_l += [1, 0]
    clk_t.append(e3)
    clk_l.append(1)
    if pattern not in PATTERNS:
        raise ValueError(pattern)
    d0, steps = d_levels(pattern, v)
    en = ([0.0], [0])
    if pattern == "sleep":
        d_times = [e1 - p / 2]
        en = ([0.0, e1 - p / 2], [0, 1])
    elif pattern in LEGAL:
        if d_times is None or len(d_times) != len(steps):
            raise ValueError(f"pattern '{pattern}' needs the D-change times of its {len(steps)} change(s)")
        if list(d_times) != sorted(d_times):
            raise ValueError(f"pattern '{pattern}': D-change times out of order: {d_times}")
    else:
        d_times = []
    d = ([0.0, *d_times], [d0, *steps])
    late = v if pattern in ("held", "sleep") else 1 - v
    return {"clk": (clk_t, clk_l), "d": d, "en": en}, (e2, e3 - T_LATE, e3, v, late)


def deck(t, net: str, corner: str, pattern: str, v: int, d_times, t_strike: float | None,
         q: float, down: bool, meas=()) -> str:
    """The cell with `net` as its extra port `seun`; a strike of charge q at t_strike (none if
    t_strike is None or q is 0) pulling the node down if `down`."""
    w, (t1, t2, tstop, _, _) = waves(corner, pattern, v, d_times)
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
    _, (_, _, _, at_e2, late) = waves(corner, pattern, v, [0.0] * len(d_levels(pattern, v)[1])
                                      if pattern in LEGAL else None)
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
def _pin_meas(corner: str, n_changes: int) -> list[str]:
    """The calibration run's pin measurements (nutile.bench.legal.pin_meas) after E1 and E2."""
    from nutile.bench import legal
    e1, e2 = edges(corner)[1:3]
    return legal.pin_meas(e1, e2, CORNERS[corner].vdd, n_changes)


def _targets_at_pins(t, corner, pattern, v, r) -> list[dict]:
    """Per D change of a pattern run `r`: the Liberty's pin time it must meet ({"kind", "edge",
    "clk_slew", "d_slew", "constraint", "pin_target", "pin_at"})."""
    from nutile.bench import legal
    _, steps = d_levels(pattern, v)
    prev = d_levels(pattern, v)[0]
    out = []
    for k, lv in enumerate(steps, 1):
        edge = "rise" if lv > prev else "fall"
        prev = lv
        clk_slew = (r["cs_hi"] - r["cs_lo"])
        d_slew = abs(r[f"ds{k}_hi"] - r[f"ds{k}_lo"])
        w = legal.window(LIB_CELL[t.cell], corner, edge, clk_slew, d_slew)
        if pattern == "hold":
            kind, target = "hold", r["c1"] + w["hold"]
        else:                                # setup: before E1's pin edge, then before E2's
            kind, target = "setup", (r["c1"] if k == 1 else r["c2"]) - w["setup"]
        out.append({"kind": kind, "edge": edge, "clk_slew": clk_slew, "d_slew": d_slew,
                    "constraint": w[kind], "pin_target": target, "pin_at": r[f"d{k}"]})
    return out


def legal_times(t, corner: str, pattern: str, v: int, rundir) -> dict:
    """The source times of D's changes in pattern hold or setup that put each change at its pin
    at the Liberty's time: a first run at the Liberty's times taken at the source, then each change
    moved by its pin's miss and run again, until every pin time is met within PIN_TOL (at most
    CAL_RUNS runs, by count; the pin's delay depends a little on the cell's state, so one move may
    not do). Where the netlist fails that pattern with no strike, see the comment below ({"d_times",
    "changes", "liberty_met", "shift", "boundary_shift"}; seconds)."""
    from nutile.bench import legal
    e1, e2 = edges(corner)[1:3]
    _, steps = d_levels(pattern, v)
    prev, guess = d_levels(pattern, v)[0], []
    for k, lv in enumerate(steps):
        edge = "rise" if lv > prev else "fall"
        prev = lv
        w = legal.window(LIB_CELL[t.cell], corner, edge, ff.EDGE, ff.EDGE)      # first guess: the source
        guess.append(e1 + w["hold"] if pattern == "hold" else (e1 if k == 0 else e2) - w["setup"])
    meas = _pin_meas(corner, len(steps))
    net, times = t.nodes[0][1], guess
    for i in range(CAL_RUNS):
        r = run(deck(t, net, corner, pattern, v, times, None, 0.0, True, meas), Path(rundir) / f"cal{i}")
        got = _targets_at_pins(t, corner, pattern, v, r)
        if all(abs(c["pin_at"] - c["pin_target"]) <= PIN_TOL for c in got):
            break
        times = [x + (c["pin_target"] - c["pin_at"]) for x, c in zip(times, got)]
        if times != sorted(times):
            raise SimError(f"{rundir}: the Liberty's D changes fall out of order: {times}")
    else:
        miss = max(got, key=lambda c: abs(c["pin_at"] - c["pin_target"]))
        raise SimError(f"{rundir}: after {CAL_RUNS} runs D reaches its pin {1e12 * (miss['pin_at'] - miss['pin_target']):.1f} "
                       f"ps from the Liberty's {miss['kind']} time")
    out = {"d_times": times, "changes": got, "liberty_met": True, "shift": 0.0, "boundary_shift": None}
    if not wrong(r, corner, pattern, v):
        return out
    # The netlist does not pass at the Liberty's time: a finding about the Liberty (recorded, and
    # reported as such). The pattern moves into the legal window (earlier for setup, later for
    # hold) by whole strike-grid steps until the strike-free run passes both checks, the bracket
    # is halved SHIFT_BISECT times to the netlist's own boundary, and the changes are placed one
    # strike-grid step inside it, the same margin for both cells.
    step, sign = period(corner) / N_CYCLE, (-1 if pattern == "setup" else 1)

    def passes(shift, name):
        rr = run(deck(t, net, corner, pattern, v, [x + sign * shift for x in times], None, 0.0, True),
                 Path(rundir) / name)
        return not wrong(rr, corner, pattern, v)
    k = next((k for k in range(1, SHIFT_STEPS + 1) if passes(k * step, f"sh{k}")), None)
    if k is None:
        raise SimError(f"{rundir}: Q wrong with no strike even {SHIFT_STEPS} grid steps inside the Liberty's "
                       f"{pattern} time")
    lo, hi = (k - 1) * step, k * step
    for i in range(SHIFT_BISECT):
        m = (lo + hi) / 2
        if passes(m, f"sb{i}"):
            hi = m
        else:
            lo = m
    shift = hi + step
    final = [x + sign * shift for x in times]
    if not passes(shift, "shifted"):
        raise SimError(f"{rundir}: Q wrong with no strike one grid step inside the netlist's own {pattern} boundary")
    return dict(out, d_times=final, liberty_met=False, shift=sign * shift, boundary_shift=sign * hi)


def levels(t, net, corner, pattern, v, d_times, rundir) -> dict:
    """Strike-free run: the node's voltage at every strike time, both checks passed."""
    ts = strike_times(corner)
    m = [f".meas tran vn{k} FIND v(seun) AT={s:.6e}" for k, s in enumerate(ts)]
    r = run(deck(t, net, corner, pattern, v, d_times, None, 0.0, True, m), rundir)
    if wrong(r, corner, pattern, v):
        raise SimError(f"{rundir}: Q wrong without any strike (bench broken, or the Liberty's times not met)")
    return {"v": [r[f"vn{k}"] for k in range(len(ts))]}


def window(t, corner, pattern, v, d_times, rundir) -> dict:
    """The pulse window after E1 in a strike-free run: CLK and CKB both above VDD/2 (the
    schematic's definition) from CLK's rise at the cell pin; its end read as the later of CKB's
    and CLK's falls ({"window": [start, end], "ckb_fall", "clk_fall", "ended_by"}, seconds)."""
    mid, e1 = CORNERS[corner].vdd / 2, edges(corner)[1]
    m = [f".meas tran ws WHEN v(clk)={mid:.4f} TD={e1 - 0.1e-9:.4e} RISE=1",
         f".meas tran wckb WHEN v(xdut.ckb)={mid:.4f} TD={e1 - 0.1e-9:.4e} FALL=1",
         f".meas tran wclk WHEN v(clk)={mid:.4f} TD={e1:.4e} FALL=1"]
    r = run(deck(t, t.nodes[0][1], corner, pattern, v, d_times, None, 0.0, True, m), rundir)
    return {"window": [r["ws"], max(r["wckb"], r["wclk"])], "ckb_fall": r["wckb"], "clk_fall": r["wclk"],
            "ended_by": "CKB" if r["wckb"] >= r["wclk"] else "CLK"}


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


def _pk(pattern: str, d_times) -> str:
    """A pattern in a cache key, with its D-change times (new Liberty times, new points)."""
    return f"{pattern}@{','.join(f'{x * 1e12:.3f}' for x in d_times)}ps" if d_times else pattern


def _dir(t, *parts) -> Path:
    return BUILD / "runs" / t.cell / t.netlist / "_".join(re.sub(r"\W+", "_", str(p)) for p in parts)


def run_all(ts: list, corners=SIGNOFF, workers=None) -> list[dict]:
    """One curve per (target, corner, pattern, node, v): {"cell", "netlist", "corner", "pattern",
    "node", "v", "d_times", "changes", "liberty_met", "shift", "boundary_shift", "window", "window_by",
    "times", "points" (per strike time {direction: point})};
    finished runs are cached in build/seu/cycle/cache.json (a failed one is run again)."""
    BUILD.mkdir(parents=True, exist_ok=True)
    cache_path = BUILD / "cache.json"
    cache = json.loads(cache_path.read_text()) if cache_path.exists() else {}
    combos = [(t, corner, v) for t in ts for corner in corners for v in (0, 1)]
    lkey = lambda t, corner, v, pat: f"legal|{t.cell}|{t.netlist}|{tag(t)}|{corner}|{pat}|{v}"
    _pool({lkey(t, corner, v, pat): (legal_times, t, corner, pat, v, _dir(t, "legal", corner, pat, v))
           for t, corner, v in combos for pat in LEGAL}, cache, cache_path, "legal times", workers)

    def dtimes(t, corner, v, pat):
        """(D-change times or None, error or None)"""
        if pat not in LEGAL:
            return None, None
        h = cache[lkey(t, corner, v, pat)]
        return (h.get("d_times"), h.get("error") if h.get("status") == "failed" else None)

    jobs = {}
    for t, corner, v in combos:
        for pat in patterns(t):
            dt, err = dtimes(t, corner, v, pat)
            if err:
                continue
            for name, net in t.nodes:
                jobs[f"lev|{t.cell}|{t.netlist}|{tag(t)}|{corner}|{_pk(pat, dt)}|{name}|{v}"] = (
                    levels, t, net, corner, pat, v, dt, _dir(t, "lev", corner, pat, name, v))
            if t.z and pat != "sleep":
                jobs[f"win|{t.cell}|{t.netlist}|{tag(t)}|{corner}|{_pk(pat, dt)}|{v}"] = (
                    window, t, corner, pat, v, dt, _dir(t, "win", corner, pat, v))
    _pool(jobs, cache, cache_path, "levels", workers)

    curves = []
    for t, corner, v in combos:
        for pat in patterns(t):
            dt, err = dtimes(t, corner, v, pat)
            for name, net in t.nodes:
                c = {"cell": t.cell, "netlist": t.netlist, "corner": corner, "pattern": pat, "node": name,
                     "v": v, "d_times": dt, "changes": None, "liberty_met": None, "shift": None,
                     "boundary_shift": None, "window": None, "window_by": None,
                     "times": strike_times(corner), "v_free": None, "error": None,
                     "_t": t, "_net": net, "_pk": _pk(pat, dt)}
                curves.append(c)
                if err:
                    c["error"] = err
                    continue
                if pat in LEGAL:
                    h = cache[lkey(t, corner, v, pat)]
                    c.update(changes=h["changes"], liberty_met=h["liberty_met"], shift=h["shift"],
                             boundary_shift=h["boundary_shift"])
                lev = cache[f"lev|{t.cell}|{t.netlist}|{tag(t)}|{corner}|{_pk(pat, dt)}|{name}|{v}"]
                if lev.get("status") == "failed":
                    c["error"] = lev["error"]
                    continue
                c["v_free"] = lev["v"]
    # the window of a target, corner, pattern and v: its pulse nodes' (the kit: the flip-flop's of
    # the same netlist, corner, pattern and v, so that both cells are read over the same times)
    wins = {}
    for t in ts:
        if not t.z:
            continue
        for corner in corners:
            for v in (0, 1):
                for pat in patterns(t):
                    dt, err = dtimes(t, corner, v, pat)
                    if pat == "sleep" or err:
                        continue
                    w = cache[f"win|{t.cell}|{t.netlist}|{tag(t)}|{corner}|{_pk(pat, dt)}|{v}"]
                    wins[(t.netlist, corner, pat, v)] = w
    for c in curves:
        if c["pattern"] == "sleep" or c["error"]:
            continue
        w = wins.get((c["netlist"], c["corner"], c["pattern"], c["v"]))
        if w is None:
            c["error"] = f"no pulse window of the flip-flop's {c['netlist']} netlist to read the case by"
        elif w.get("status") == "failed":
            c["error"] = w["error"]
        else:      # from 50 ps before the source edge, for both cells
            c["window"] = [edges(c["corner"])[1] + KIT_WINDOW_START, w["window"][1]]
            c["window_by"] = w["ended_by"]
    _search(curves, cache, cache_path, workers)
    for c in curves:
        for x in ("_t", "_net", "_pk", "_keys"):
            c.pop(x, None)
    return curves


# ------------------------------------------------------------------ every point's search, bounded
# The least of every reported group is the least of its points' searches (least_upset). A point
# whose search has not upset at any level below the least found so far in each of its groups
# cannot be that least, whatever it would give further up; so every search advances one run a
# round, in parallel, only while it can still set a reported figure: the least of its curve in
# its named case (every per-node, per-case and per-cycle least is a least over such groups), the
# least of its cell, netlist and corner among the strikes the previous rule would have made
# (against the node's voltage), and, for the vulnerable fraction, whether it lies below the kit
# cell's least (same netlist and corner). A point that stops early is written as the bracket its
# runs prove (lo < q <= hi, or q > lo), never as a value; a search that runs to its end gives
# exactly least_upset's value (the same runs in the same order).
def _tol(hi: float) -> float:
    return max(ABS_TOL, REL_TOL * hi)


def search_state(runs) -> tuple:
    """(lo, hi, done) of least_upset's search after `runs` ([q, upset] in order): hi the least
    charge seen to upset (None: none yet), lo the greatest below it seen not to."""
    lo, hi = 0.0, None
    for q, up in runs:
        if up:
            hi = q
        else:
            lo = q
    done = (hi is None and len(runs) >= len(QGRID)) or (hi is not None and hi - lo <= _tol(hi))
    return lo, hi, done


def next_charge(runs) -> float:
    """The charge least_upset tries next: the next level of the scan, or the bracket's middle."""
    lo, hi, done = search_state(runs)
    if done:
        raise ValueError("the search is over")
    return QGRID[len(runs)] if hi is None else (lo + hi) / 2


def replay(q) -> list:
    """The runs of a whole least_upset search that found `q` (C; None: no upset), in its order."""
    runs = []
    if q is None:
        return [[x, False] for x in QGRID]
    for x in QGRID:
        runs.append([x, x >= q - 1e-21])
        if runs[-1][1]:
            break
    while not search_state(runs)[2]:
        m = next_charge(runs)
        runs.append([m, m >= q - 1e-21])
    return runs


def strike(t, net, corner, pattern, v, d_times, t_strike, q, down, rundir) -> dict:
    """One run: {"upset": bool}."""
    return {"upset": wrong(run(deck(t, net, corner, pattern, v, d_times, t_strike, q, down), rundir),
                           corner, pattern, v)}


def point_result(entry) -> dict:
    """A point's result from its cached runs: {"status": ok | no upset | failed | bound, "q" (fC),
    "lo", "hi" (fC; bound: lo < q <= hi, hi None: q > lo), "runs"}."""
    runs = entry.get("runs", [])
    if entry.get("error"):
        return {"status": "failed", "error": entry["error"], "runs": len(runs)}
    lo, hi, done = search_state(runs)
    if done:
        return ({"status": "no upset", "q": None, "runs": len(runs)} if hi is None else
                {"status": "ok", "q": round(hi * 1e15, 4), "runs": len(runs)})
    return {"status": "bound", "lo": round(lo * 1e15, 4), "hi": None if hi is None else round(hi * 1e15, 4),
            "runs": len(runs)}


def _phase(c, k) -> str:
    """The named case of strike time k of curve c (seconds; the window a period later too)."""
    if c["pattern"] == "sleep":
        return "sleep"
    w, t, p = c["window"], c["times"][k], period(c["corner"])
    if w and (w[0] <= t <= w[1] or w[0] <= t - p <= w[1]):
        return "window"
    return "holding"


def _search(curves, cache, cache_path, workers=None, runner=None):
    items = {}                       # key -> (curve, k, way, groups)
    for c in curves:
        c["_keys"] = []
        if c["error"]:
            continue
        t, vdd = c["_t"], CORNERS[c["corner"]].vdd
        for k, vn in enumerate(c["v_free"]):
            keys = {}
            old_way = "down" if vn > vdd / 2 else "up"
            for way in directions(vn, vdd):
                key = (f"st|{t.cell}|{t.netlist}|{tag(t)}|{c['corner']}|{c['_pk']}|{c['node']}|{c['v']}|{k}|{way}")
                groups = [("case", t.cell, t.netlist, c["corner"], c["pattern"], c["node"], c["v"], _phase(c, k))]
                if way == old_way:
                    groups.append(("against", t.cell, t.netlist, c["corner"]))
                items[key] = (c, k, way, groups)
                keys[way] = key
                full = cache.get(key.replace("st|", "pt|", 1))      # a whole search of an earlier run
                if key not in cache and isinstance(full, dict) and full.get("status") in ("ok", "no upset"):
                    cache[key] = {"runs": replay(None if full["q"] is None else full["q"] * 1e-15)}
                cache.setdefault(key, {"runs": []}).pop("error", None)        # a failed run: tried again
            c["_keys"].append(keys)
    rnd = 0
    while True:
        state = {key: search_state(cache[key]["runs"]) for key in items}
        least_hi = {}
        for key, (c, k, way, groups) in items.items():
            hi = state[key][1]
            if hi is not None and not cache[key].get("error"):
                for g in groups + [("kit", c["cell"], c["netlist"], c["corner"])]:
                    least_hi[g] = min(least_hi.get(g, hi), hi)
        jobs = {}
        for key, (c, k, way, groups) in items.items():
            lo, hi, done = state[key]
            if done or cache[key].get("error"):
                continue
            inf = float("inf")
            kit = least_hi.get(("kit", "dfrbp", c["netlist"], c["corner"]), inf)
            if any(lo < least_hi.get(g, inf) for g in groups) or lo < kit:
                t = c["_t"]
                q = next_charge(cache[key]["runs"])
                jobs[key] = (strike, t, c["_net"], c["corner"], c["pattern"], c["v"], c["d_times"], c["times"][k], q,
                             way == "down", _dir(t, c["corner"], c["pattern"], c["node"], c["v"], k, way))
        if not jobs:
            break
        rnd += 1
        out = {}
        (runner or _pool)(jobs, out, cache_path.with_suffix(".round.json"), f"search round {rnd}", workers)
        for key, r in out.items():
            q = jobs[key][8]
            if r.get("status") == "failed":
                cache[key]["error"] = r["error"]
            else:
                cache[key]["runs"].append([q, r["upset"]])
        cache_path.write_text(json.dumps(cache, sort_keys=True))
    for c in curves:
        c["points"] = [{way: point_result(cache[key]) for way, key in keys.items()} for keys in c["_keys"]]


if __name__ == "__main__":
    from nutile.bench.seu import targets
    cells = Path(sys.argv[sys.argv.index("--cells") + 1]) if "--cells" in sys.argv else Path("build/cells")
    for c in run_all(targets(cells_dir=cells)):
        print(c["cell"], c["netlist"], c["corner"], c["pattern"], c["node"], c["v"],
              [{w: p.get("q") for w, p in pt.items()} for pt in c["points"]])
