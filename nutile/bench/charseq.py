"""Liberty of the CGCPEFF flip-flop from ngspice on its Magic extraction (the sequential part of
nutile.bench.char).

Measured per corner:
  CLK -> Q and CLK -> QN (rising_edge): cell_rise/fall and rise/fall_transition over the kit twin's
      (sg13g2_dfrbp_1) CLK slew x load grid. One run per CLK slew holds one instance per load, each
      with its own ideal sources: edge A stores 0, D rises in the low phase, edge B captures 1 (Q
      rises), D falls, edge C captures 0 (Q falls). Both outputs carry the load. Each window must
      end settled within 1 % of VDD (else the run is repeated with a longer clock period). Edge A
      is simulated once, on one instance (history()); the loads' instances start 100 ps before
      edge B from its node voltages.
  rise/fall_power of Q related to CLK: supply energy of window B (C) less the load energy and the
      state leakage over the window (pJ).
  setup/hold of D and ENABLE against the rising CLK edge, rise and fall, on capture (D) or on
      blocking (ENABLE: rising = sleep must stop the capture, falling = wake must let it happen), at
      the middle slew of the kit's index for both pins: a 1 x 1 table, stated as such in its
      template (CONSTRAINT_1x1); there is no slew dependence in this Liberty.
      The boundary is found by a parallel sweep, not a serial bisection: each run holds SWEEP
      instances of the cell, each with its own change time, spread evenly inside the bracket the
      previous run left (the first run also checks the bracket's ends); the instance next to the
      pass/fail change gives the next bracket. SWEEP = 2**b - 1, so every offset lies on the
      dyadic grid a bisection visits and the result is the bisection's, found in ROUNDS runs
      instead of one run per halving. A sweep whose outcomes are not one block of fails then one
      block of passes raises (the capture is not monotone there). What every instance does alike
      (edge 1; once the bracket is narrow also the clock's fall and the early input changes) is
      simulated once (history(), sweep_fork()) and the instances start from its node voltages.
  pin capacitance of D, CLK, ENABLE: input charge of their sources over a window / VDD.
  leakage: every (ENABLE, CLK, D, stored Q), the DC operating point of nutile.bench.static_state
    (checked there against a 20 ms transient from two opposite starts); cell_leakage_power is
    the mean over these 16 states (nutile.views.liberty.Cell).
A failed or unsettled simulation raises; nothing becomes a number.
"""
import json
import math
from pathlib import Path

from nutile.bench import ff
from nutile.bench.arc import SLEW_FRACTION
from nutile.bench.charrun import FINE_TMAX_PS, cached_run, capture_tran, pwl, tran
from nutile.bench.corners import CORNERS
from nutile.bench.ngspice import SimError, corner_header
from nutile.bench.sleep import STATES, cell_state as sleep_state, run_one as sleep_run
from nutile.verify.extract import magic_extract
from nutile.views import liberty as L

CELL = "nutile_cgcpeff_1"
SETTLED = 0.01
CONSTRAINT_TEMPLATE = "CONSTRAINT_1x1"
BRACKET_PS = (-1000.0, 1800.0)    # setup: lead of the change; hold: delay of the change
RESOLUTION_PS = 1.0               # the sweep stops once the bracket is this narrow or narrower
SWEEP = 3                         # instances per run; 2**b - 1 keeps the bisection's grid
# hold: D's change to `new` this long before the edge; its ramp has ended when the bracket's
# earliest return (BRACKET_PS[0] after the edge) starts, and it comes after edge 1's fall
HOLD_EARLY_PS = 1600.0
ROUNDS = math.ceil(math.log((BRACKET_PS[1] - BRACKET_PS[0]) / RESOLUTION_PS, SWEEP + 1))


def extracted(cells_dir: Path, work: Path):
    ex = magic_extract(Path(cells_dir) / f"{CELL}.gds", CELL, Path(work) / CELL / "pex")
    for p in ("D", "CLK", "ENABLE", "Q", "QN", "VDD", "VSS"):
        if p not in ex.ports:
            raise ValueError(f"{CELL}: extracted netlist lacks port {p}")
    return ex.text, list(ex.ports)


def _inst(ports, k, conn):
    return f"Xc{k} " + " ".join(conn.get(p, f"n{k}_{p.lower()}") for p in ports) + f" {CELL}"


def _pwl(edges, vdd, ramp_ps, start=0):
    """PWL from (time ps, level 0/1) steps with linear ramps of ramp_ps. A step
    that starts before the previous ramp has ended raises: the waveform would not be the one the
    bench states."""
    pts, v = [(0.0, start * vdd)], start
    for t, lv in edges:
        if lv != v:
            if t < pts[-1][0]:
                raise ValueError(f"PWL step at {t} ps starts before the previous ramp ends ({pts[-1][0]} ps)")
            pts += [(t, v * vdd), (t + ramp_ps, lv * vdd)]
            v = lv
    return pwl(pts)


# ---------------------------------------------------------------- a shared history
# Every instance of a deck goes through the same clock history before anything sets it apart
# (edge A of a table row; edge 1 of a setup/hold sweep). That history is simulated once, on one
# instance, and every instance of the deck starts from its node voltages (.ic on every net of the
# cell): with charge-based (quasi-static) device models the node voltages are the whole state.

def internal_nets(text: str, ports) -> list[str]:
    """Every net of the cell's subckt body that is not a port, in order of first use."""
    body = text[text.lower().index(".subckt"):]
    body = body[:body.lower().index(".ends")]
    seen = {p.lower() for p in ports}
    nets = []
    for line in body.splitlines()[1:]:
        f = line.split()
        if not f or f[0].startswith(("*", "+")):
            continue
        kind = f[0][0].upper()
        if kind in "XM" and len(f) > 5 and f[5].startswith("sg13_"):      # MOS: d g s b
            ends = f[1:5]
        elif kind in "CR":
            ends = f[1:3]
        else:
            raise ValueError(f"{CELL}: cannot read the nets of {line!r}")
        for n in ends:
            if n.lower() not in seen and n != "0":
                seen.add(n.lower())
                nets.append(n)
    return nets


def _after(steps, ramp_ps, t0):
    """(level at t0, steps after t0 shifted to start at t0) of a step list [(t, level)], the
    first at t = 0; a ramp still running at t0 raises."""
    level, later = steps[0][1], []
    for t, lv in steps[1:]:
        if t + ramp_ps <= t0:
            level = lv
        elif t >= t0:
            later.append((t - t0, lv))
        else:
            raise ValueError(f"a ramp runs at the fork time {t0} ps (from {t} ps)")
    return level, later


def history(text, ports, corner, slew, waves: dict, t_ps, work, cache) -> dict:
    """Node voltages of one instance at t_ps under `waves` {pin: (steps, ramp_ps)} (CLK, D,
    ENABLE; 5 fF on Q and QN): {net: V} with the outputs under 'Q' and 'QN'."""
    vdd = CORNERS[corner].vdd
    nets = internal_nets(text, ports)
    L_ = [f"* {CELL} history {corner} slew {slew} ns to {t_ps:.6g} ps", corner_header(corner), text,
          _inst(ports, 0, {"D": "d", "CLK": "c", "ENABLE": "e", "Q": "q", "QN": "qn", "VDD": "v", "VSS": "0"}),
          f"Vv v 0 {vdd}", "Cq q 0 5f", "Cqn qn 0 5f"]
    for pin, node in (("CLK", "c"), ("D", "d"), ("ENABLE", "e")):
        steps, ramp = waves[pin]
        L_.append(f"V{node} {node} 0 {_pwl(steps[1:], vdd, ramp, steps[0][1])}")
    L_ += [f".meas tran s{i} FIND v(xc0.{n}) AT={t_ps:.6g}p" for i, n in enumerate(nets)]
    L_ += [f".meas tran sq FIND v(q) AT={t_ps:.6g}p", f".meas tran sqn FIND v(qn) AT={t_ps:.6g}p"]
    L_ += tran(t_ps + 1) + [".end"]
    r = cached_run("\n".join(L_) + "\n", Path(work) / "runs", Path(cache), f"{corner} {CELL} history")
    out = {n: r[f"s{i}"] for i, n in enumerate(nets)}
    out.update(Q=r["sq"], QN=r["sqn"])
    return out


def _ic(k, state) -> str:
    """Instance k (outputs on q<k>, qn<k>) starts from `state` (history()); None: from t = 0."""
    if state is None:
        return "* starts at t = 0 with the whole history"
    nodes = [f"v(xc{k}.{n})={v:.9g}" for n, v in state.items() if n not in ("Q", "QN")]
    return ".ic " + " ".join(nodes + [f"v(q{k})={state['Q']:.9g}", f"v(qn{k})={state['QN']:.9g}"])


# ---------------------------------------------------------------- CLK -> Q table rows
def clkq_waves(slew, half_ns):
    """The row's stimulus from t = 0: edge A stores 0, D rises in the low phase, edge B captures 1
    (Q rises), D falls, edge C captures 0 (Q falls); and (tb, tc, per, fork time) in ps. The
    instances start at the fork, 100 ps before edge B, from one shared history of edge A."""
    ramp = slew / SLEW_FRACTION * 1000.0
    per = 2 * half_ns * 1000.0
    ta, tb, tc = 200.0, 200.0 + per, 200.0 + 2 * per
    clk = [(0, 0), (ta, 1), (ta + per / 2, 0), (tb, 1), (tb + per / 2, 0), (tc, 1), (tc + per / 2, 0)]
    d = [(0, 0), (ta + per * 0.75, 1), (tb + per * 0.75, 0)]
    return {"CLK": (clk, ramp), "D": (d, 50.0), "ENABLE": ([(0, 0)], 50.0)}, (tb, tc, per, tb - 100.0)


def clkq_deck(text, ports, corner, slew, loads, half_ns, state):
    """Windows B and C each run one clock period from just before the edge; t = 0 is the fork
    (state None: no fork, every instance simulates edge A itself)."""
    vdd = CORNERS[corner].vdd
    waves, (tb, tc, per, fork) = clkq_waves(slew, half_ns)
    fork = fork if state is not None else 0.0
    (c0, clk), (d0, d) = (_after(*waves["CLK"], fork), _after(*waves["D"], fork))
    tb, tc = tb - fork, tc - fork
    L_ = [f"* {CELL} CLK->Q {corner} slew {slew} ns", corner_header(corner), text]
    for k, c in enumerate(loads):
        conn = {"D": f"d{k}", "CLK": f"c{k}", "ENABLE": "0", "Q": f"q{k}", "QN": f"qn{k}",
                "VDD": f"v{k}", "VSS": "0"}
        L_ += [_inst(ports, k, conn), f"Vv{k} v{k} 0 {vdd}",
               f"Vc{k} c{k} 0 {_pwl(clk, vdd, waves['CLK'][1], c0)}", f"Vd{k} d{k} 0 {_pwl(d, vdd, waves['D'][1], d0)}",
               f"Cq{k} q{k} 0 {c * 1000:.6g}f", f"Cqn{k} qn{k} 0 {c * 1000:.6g}f", _ic(k, state)]
        m = ".meas tran"
        for w, (t0, e_q, e_qn) in {"b": (tb, "RISE", "FALL"), "c": (tc, "FALL", "RISE")}.items():
            td = f"TD={t0 - 10:.6g}p"
            for o, e in ((f"q{k}", e_q), (f"qn{k}", e_qn)):
                lo, hi = (0.2, 0.8) if e == "RISE" else (0.8, 0.2)
                L_ += [f"{m} d{w}{o} TRIG v(c{k}) VAL={vdd / 2} {td} RISE=1 TARG v({o}) VAL={vdd / 2} {td} {e}=1",
                       f"{m} t{w}{o} TRIG v({o}) VAL={lo * vdd} {td} {e}=1 TARG v({o}) VAL={hi * vdd} {td} {e}=1"]
            L_ += [f"{m} e{w}{k} INTEG i(Vv{k}) FROM={t0 - 10:.6g}p TO={t0 + per - 10:.6g}p",
                   f"{m} cc{w}{k} INTEG i(Vc{k}) FROM={t0 - 10:.6g}p TO={t0 + per - 10:.6g}p",
                   f"{m} dd{w}{k} INTEG i(Vd{k}) FROM={t0 - 10:.6g}p TO={t0 + per - 10:.6g}p",
                   f"{m} v{w}{k} FIND v(q{k}) AT={t0 + per * 0.7:.6g}p"]
    L_ += tran(tc + per) + [".end"]
    return "\n".join(L_) + "\n", (tb, tc, per)


def clkq_row(text, ports, corner, slew, loads, settle_ns, work, cache):
    """Every load of one CLK slew. The half period starts at the kit twin's settling guess (idle
    time costs few steps, a repeated run a whole one) and doubles while Q has not settled."""
    vdd = CORNERS[corner].vdd
    # the clock must reach its level before it turns: the high phase holds the whole ramp
    half = max(2.0, slew / SLEW_FRACTION + settle_ns)
    for _ in range(3):
        waves, (_, _, _, fork) = clkq_waves(slew, half)
        state = history(text, ports, corner, slew, waves, fork, work, cache)
        if abs(state["Q"]) > SETTLED * vdd:
            raise SimError(f"{CELL} CLK->Q {corner} slew {slew}: edge A did not store 0 (Q = {state['Q']:.3f} V)")
        deck, (tb, tc, per) = clkq_deck(text, ports, corner, slew, loads, half, state)
        try:
            r = cached_run(deck, Path(work) / "runs", Path(cache), f"{corner} {CELL} clkq")
        except SimError as e:           # an output edge not finished inside its window
            if "measurement(s) failed" not in str(e):
                raise
            half *= 2
            continue
        if all(abs(r[f"vb{k}"] - vdd) < SETTLED * vdd and abs(r[f"vc{k}"]) < SETTLED * vdd
               for k in range(len(loads))):
            break
        half *= 2
    else:
        raise SimError(f"{CELL} CLK->Q {corner} slew {slew}: Q not settled with a {half / 2} ns half period")
    pts = []
    for k, c in enumerate(loads):
        p = {}
        for w, eq in (("b", "rise"), ("c", "fall")):
            en = "fall" if eq == "rise" else "rise"
            p[f"q_cell_{eq}"] = r[f"d{w}q{k}"] * 1e9
            p[f"q_{eq}_transition"] = r[f"t{w}q{k}"] * 1e9
            p[f"qn_cell_{en}"] = r[f"d{w}qn{k}"] * 1e9
            p[f"qn_{en}_transition"] = r[f"t{w}qn{k}"] * 1e9
            load_e = vdd * vdd * c * 1e-12          # one of Q/QN rises in every window
            p[f"{eq}_energy"] = (-vdd * r[f"e{w}{k}"] - load_e) * 1e12
            p[f"{eq}_window_ns"] = per * 1e-3
            p[f"clk_cap_{w}"] = abs(r[f"cc{w}{k}"]) / vdd * 1e12 / 2     # two CLK edges per window
            p[f"d_cap_{w}"] = abs(r[f"dd{w}{k}"]) / vdd * 1e12
        pts.append(p)
    return pts


# ---------------------------------------------------------------- setup / hold by parallel sweep
def _waves(pin, kind, new, offset_ps, t1, t2):
    """(D, ENABLE) steps of one instance: edge 1 at t1 stores Q = 1-new (D) or 0 (ENABLE), edge 2
    at t2. pin D: D goes to `new` at t2-offset (setup) or goes to `new` early and back at
    t2+offset (hold). pin ENABLE: D = 1 (in the low phase) for edge 2; ENABLE rises (sleep,
    new = 1) or falls (wake, new = 0; high since edge 1) at t2-offset (setup) / t2+offset (hold)."""
    if pin == "D":
        if kind == "setup":
            return [(0, 1 - new), (t2 - offset_ps, new)], [(0, 0)]
        return [(0, 1 - new), (t2 - HOLD_EARLY_PS, new), (t2 + offset_ps, 1 - new)], [(0, 0)]
    t = t2 - offset_ps if kind == "setup" else t2 + offset_ps
    return [(0, 0), (t1 + 2500, 1)], ([(0, 0), (t, 1)] if new else [(0, 0), (t1 + 1500, 1), (t, 0)])


T1_PS, T2_PS = 200.0, 4200.0      # edge 1 (stores the start state), edge 2 (the one tested)
# the times a sweep's instances may start from a shared history: after edge 1, before any input
# moves; and, once the bracket is narrow, after the clock's fall and every input change that all
# instances make alike (what is left per instance: its own change and edge 2)
FORKS_PS = (T1_PS + 1450.0, T2_PS - 800.0)


def sweep_clock(ramp):
    return [(0, 0), (T1_PS, 1), (T1_PS + 2000, 0), (T2_PS, 1), (T2_PS + 2000, 0)], ramp


def _common(lists):
    """The steps every instance's step list has, in order."""
    return [st for st in lists[0] if all(st in other for other in lists[1:])]


def sweep_fork(pin, kind, new, offsets_ps, ramp) -> tuple[float, list, list]:
    """(fork time, D steps, ENABLE steps) shared by every instance of the sweep: the latest of
    FORKS_PS before which they all move alike and no ramp runs."""
    waves = [_waves(pin, kind, new, off, T1_PS, T2_PS) for off in offsets_ps]
    d_all, en_all = [w[0] for w in waves], [w[1] for w in waves]
    own = [st for lists in (d_all, en_all) for steps in lists for st in steps[1:] if st not in _common(lists)]
    first_own = min((t for t, _ in own), default=float("inf"))
    for fork in sorted(FORKS_PS, reverse=True):
        shared = [st for lists in (d_all, en_all) for st in _common(lists)[1:] if st[0] < fork]
        if first_own >= fork and all(t + ramp <= fork for t, _ in shared):
            d = [st for st in _common(d_all) if st[0] < fork]
            en = [st for st in _common(en_all) if st[0] < fork]
            return fork, d, en
    raise ValueError(f"no fork time in {FORKS_PS} before the sweep's first own change ({first_own} ps)")


def sweep_deck(text, ports, corner, slew, pin, kind, new, offsets_ps, work, cache, fork=True):
    """One instance per offset, each with its own D and ENABLE sources, one shared ideal CLK; the
    clock history of every instance is the same (edge 1, 2 ns high, 2 ns low, edge 2). The
    instances start at the sweep's fork time from one shared history (fork False: at t = 0)."""
    vdd = CORNERS[corner].vdd
    ramp = slew / SLEW_FRACTION * 1000.0
    state, f = None, 0.0
    if fork:
        f, d_common, en_common = sweep_fork(pin, kind, new, offsets_ps, ramp)
        state = history(text, ports, corner, slew, {"CLK": sweep_clock(ramp), "D": (d_common, ramp),
                                                     "ENABLE": (en_common, ramp)}, f, work, cache)
    c0, clk = _after(*sweep_clock(ramp), f)
    L_ = [f"* {CELL} {pin} {kind} new={new} sweep of {len(offsets_ps)}", corner_header(corner), text,
          f"Vv v 0 {vdd}", f"Vc c 0 {_pwl(clk, vdd, ramp, c0)}"]
    for k, off in enumerate(offsets_ps):
        d, en = _waves(pin, kind, new, off, T1_PS, T2_PS)
        (d0, d), (e0, en) = _after(d, ramp, f), _after(en, ramp, f)
        L_ += [f"* offset {off:.6g} ps",
               _inst(ports, k, {"D": f"d{k}", "CLK": "c", "ENABLE": f"e{k}", "Q": f"q{k}", "QN": f"qn{k}",
                                "VDD": "v", "VSS": "0"}),
               f"Vd{k} d{k} 0 {_pwl(d, vdd, ramp, d0)}", f"Ve{k} e{k} 0 {_pwl(en, vdd, ramp, e0)}",
               f"Cq{k} q{k} 0 5f", f"Cqn{k} qn{k} 0 5f", _ic(k, state),
               f".meas tran qa{k} FIND v(q{k}) AT={T2_PS - 300 - f:.6g}p",
               f".meas tran qb{k} FIND v(q{k}) AT={T2_PS + 1900 - f:.6g}p"]
    L_ += capture_tran(T2_PS + 2000 - f) + [".end"]
    return "\n".join(L_) + "\n"


def _passes(q_before, q_after, vdd, pin, kind, new) -> bool:
    start = (1 - new) if pin == "D" else 0
    if (q_before > vdd / 2) != bool(start):
        raise SimError(f"{CELL} {pin} {kind} new={new}: Q was not {start} before the edge "
                       f"(v = {q_before:.3f} V): the bench did not set its start state")
    q = q_after > vdd / 2
    if pin == "D":
        return q == bool(new)
    # ENABLE setup: a rise before the edge must block (Q stays 0), a fall must let D = 1 in;
    # ENABLE hold: a rise after the edge must not undo the capture, a fall must not let one happen
    return q == (not new) if kind == "setup" else q == bool(new)


def sweep(text, ports, corner, slew, pin, kind, new, offsets_ps, work, cache, fork=True) -> list[bool]:
    """Pass/fail of every offset, from one run (and its shared history)."""
    vdd = CORNERS[corner].vdd
    r = cached_run(sweep_deck(text, ports, corner, slew, pin, kind, new, offsets_ps, work, cache, fork),
                Path(work) / "runs", Path(cache), f"{corner} {CELL} constraint")
    return [_passes(r[f"qa{k}"], r[f"qb{k}"], vdd, pin, kind, new) for k in range(len(offsets_ps))]


def boundary(passes, bracket=BRACKET_PS, resolution=RESOLUTION_PS, sweep=SWEEP) -> tuple[float, float, int]:
    """(last failing, first passing offset, runs) of a monotone pass/fail test, by parallel sweeps.

    passes(offsets) -> one bool per offset, from one run. Each run holds `sweep` offsets evenly
    inside the current bracket (the first run also its two ends, which must fail and pass); the
    pass/fail change among them is the next bracket. Stops once the bracket is `resolution` or
    narrower, after at most ceil(log(width / resolution) / log(sweep + 1)) runs: a limit by count."""
    fail, ok = bracket
    rounds = math.ceil(math.log((ok - fail) / resolution, sweep + 1)) if ok - fail > resolution else 0
    ends = [fail, ok]
    for n in range(rounds):
        xs = sorted([fail + (ok - fail) * j / (sweep + 1) for j in range(1, sweep + 1)] + ends)
        got = dict(zip(xs, passes(xs)))
        if ends:
            if not got[ok]:
                raise SimError(f"no pass even at {ok} ps")
            if got[fail]:
                raise SimError(f"passes even at {fail} ps")
            ends = []
        got.update({fail: False, ok: True})
        xs = sorted(got)
        row = [got[x] for x in xs]
        first = row.index(True)
        if not all(row[first:]):
            raise SimError(f"capture is not monotone over {xs} ps: {row}")
        fail, ok = xs[first - 1], xs[first]
    return fail, ok, rounds


def constraint(text, ports, corner, slew, pin, kind, new, work, cache) -> float:
    """Smallest passing offset (ns) on the bisection grid of BRACKET_PS, to RESOLUTION_PS, in
    ROUNDS runs of SWEEP instances (nutile.bench.charseq.boundary)."""
    try:
        _, ok, _ = boundary(lambda xs: sweep(text, ports, corner, slew, pin, kind, new, xs, work, cache))
    except SimError as e:
        raise SimError(f"{CELL} {pin} {kind} new={new} {corner}: {e}") from None
    return ok * 1e-3


CONSTRAINTS = [(pin, kind, new) for pin in ("D", "ENABLE") for kind in ("setup", "hold") for new in (1, 0)]
# (ENABLE, CLK, D, stored Q): every static state, sleep and Q != D included (the states of the
# sleep table in reports/cgcpeff.md)
LEAK_STATES = STATES


def leak_when(state) -> str:
    """The Liberty `when` of a leakage state, e.g. "ENABLE*!CLK*D*!Q"."""
    return "*".join(("" if v else "!") + p for p, v in zip(("ENABLE", "CLK", "D", "Q"), state))


def leakage(text, ports, corner, work, state) -> float:
    """Static power (W) of one state (ENABLE, CLK, D, stored Q): the supply current of the DC
    operating point (nutile.bench.static_state), which that bench checks against the end of a
    20 ms transient from each of two opposite starts. A state the bench fails (a node without a
    driver, a second DC solution, a stored value lost) has no leakage figure and raises."""
    st = sleep_state(*state)
    r = sleep_run(text, corner, state, Path(work) / "leakage" / corner / "".join(map(str, state)))
    if "error" in r:
        raise SimError(f"{CELL} leakage {corner} {st.name}: {r['error']}")
    if r["why"]:
        raise SimError(f"{CELL} leakage {corner} {st.name}: not a static state: {'; '.join(r['why'])}")
    return r["lo"]["op"]["I"] * CORNERS[corner].vdd


STATIC = 0.10      # the supply current of 2..5 ns and of 10..20 ns may differ by this fraction


def static_power(i_early: float, i_late: float, vdd: float, what: str) -> float:
    """Static power (W) from two windows' mean supply currents (A, source convention); currents
    that differ by more than STATIC of the later one are not static and raise."""
    if abs(i_early - i_late) > STATIC * abs(i_late):
        raise SimError(f"{what}: supply current not static ({i_early:.3e} vs {i_late:.3e} A)")
    return -i_late * vdd


def jobs(corner, text, ports, slews, loads, settle_ns, work) -> dict:
    """{key: (function, args)}: every run of the flip-flop at one corner, each independent of the
    others, for one process pool. settle_ns[i]: the first settling guess for CLK slew i."""
    work = Path(work)
    cache = str(work / "cache_seq")
    mid = slews[len(slews) // 2]
    out = {("clkq", i): (clkq_row, (text, ports, corner, s, loads, settle_ns[i], str(work), cache))
           for i, s in enumerate(slews)}
    out.update({("constraint",) + c: (constraint, (text, ports, corner, mid, *c, str(work), cache))
                for c in CONSTRAINTS})
    out.update({("leakage",) + st: (leakage, (text, ports, corner, str(work), st)) for st in LEAK_STATES})
    out[("enable_cap",)] = (_enable_cap, (text, ports, corner, str(work), cache))
    return out


def cell(corner, cells_dir, slews, loads, delay_t, power_t, res: dict) -> tuple[L.Cell, L.Template]:
    """The Liberty cell from the results of jobs() (same keys)."""
    mid = slews[len(slews) // 2]
    rows = [res[("clkq", i)] for i in range(len(slews))]
    cons = {c: res[("constraint",) + c] for c in CONSTRAINTS}
    leak = [(leak_when(st), res[("leakage",) + st] * 1e12) for st in LEAK_STATES]      # pW
    # the leakage taken off a clocked window's energy: the mean over the states a capture passes
    # through (ENABLE low, Q = D), not over sleep
    awake = [v for st, (_, v) in zip(LEAK_STATES, leak) if st[0] == 0 and st[2] == st[3]]
    mean_leak = sum(awake) / len(awake)

    def tab(key, template=delay_t.name):
        return L.Table(template, slews, loads, [[rows[i][j][key] for j in range(len(loads))] for i in range(len(slews))])

    def ptab(e):
        return L.Table(power_t.name, slews, loads,
                       [[rows[i][j][f"{e}_energy"] - mean_leak * rows[i][j][f"{e}_window_ns"] * 1e-9
                         for j in range(len(loads))] for i in range(len(slews))])

    ct = L.Template(CONSTRAINT_TEMPLATE, "lu_table_template",
                    ["related_pin_transition", "constrained_pin_transition"], [[mid], [mid]])
    one = lambda v: L.Table(CONSTRAINT_TEMPLATE, [mid], [mid], [[v]])
    q = L.Pin("Q", "output", function="IQ", min_capacitance=loads[0], max_capacitance=loads[-1], timings=[
        L.Timing("CLK", "non_unate", "rising_edge", {
            "cell_rise": tab("q_cell_rise"), "rise_transition": tab("q_rise_transition"),
            "cell_fall": tab("q_cell_fall"), "fall_transition": tab("q_fall_transition")})],
        powers=[L.Power("CLK", {"rise_power": ptab("rise"), "fall_power": ptab("fall")})])
    qn = L.Pin("QN", "output", function="IQN", min_capacitance=loads[0], max_capacitance=loads[-1], timings=[
        L.Timing("CLK", "non_unate", "rising_edge", {
            "cell_rise": tab("qn_cell_rise"), "rise_transition": tab("qn_rise_transition"),
            "cell_fall": tab("qn_cell_fall"), "fall_transition": tab("qn_fall_transition")})])
    allpts = [p for r in rows for p in r]
    cap = lambda key: sum(p[f"{key}_b"] + p[f"{key}_c"] for p in allpts) / (2 * len(allpts))

    def checks(pin):
        return [L.Timing("CLK", "non_unate", f"{kind}_rising",
                         {"rise_constraint": one(cons[(pin, kind, 1)]), "fall_constraint": one(cons[(pin, kind, 0)])})
                for kind in ("setup", "hold")]
    dpin = L.Pin("D", "input", capacitance=cap("d_cap"), max_transition=slews[-1], timings=checks("D"))
    clkpin = L.Pin("CLK", "input", clock=True, capacitance=cap("clk_cap"), max_transition=slews[-1])
    enpin = L.Pin("ENABLE", "input", capacitance=res[("enable_cap",)],
                  max_transition=slews[-1], timings=checks("ENABLE"))
    area = json.loads((Path(cells_dir) / f"{CELL}.json").read_text())["area_um2"]
    c = L.Cell(CELL, float(area), leak, [q, qn, clkpin, dpin, enpin],
               ff=L.FF("IQ", "IQN", "CLK", "(D*!ENABLE)+(IQ*ENABLE)"))
    return c, ct


def _enable_cap(text, ports, corner, work, cache) -> float:
    """ENABLE toggled up and down with CLK low: input charge per edge / VDD (pF)."""
    vdd = CORNERS[corner].vdd
    en = [(1000, 1), (3000, 0)]
    deck = "\n".join([f"* {CELL} ENABLE cap {corner}", corner_header(corner), text,
                      _inst(ports, 0, {"D": "0", "CLK": "0", "ENABLE": "e", "Q": "q", "QN": "qn", "VDD": "v", "VSS": "0"}),
                      f"Vv v 0 {vdd}", f"Ve e 0 {_pwl(en, vdd, 50.0)}",
                      ".meas tran qr INTEG i(Ve) FROM=900p TO=2900p", ".meas tran qf INTEG i(Ve) FROM=2900p TO=4900p",
                      *tran(5000, tmax_ps=FINE_TMAX_PS), ".end"]) + "\n"
    r = cached_run(deck, Path(work) / "runs", Path(cache), f"{corner} {CELL} enable cap")
    return (abs(r["qr"]) + abs(r["qf"])) / 2 / vdd * 1e12
