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
  rise/fall_power of Q related to CLK: supply energy of window B (C) from the rising CLK edge to
      the falling one, less the load energy and the state leakage over it (pJ); Q and QN must have
      settled before the fall (the falling edge's energy is CLK's own internal power).
  setup/hold of D and ENABLE against the rising CLK edge, rise and fall, on capture (D) or on
      blocking (ENABLE: rising = sleep must stop the capture, falling = wake must let it happen), at
      the middle slew of the kit's index for both pins: a 1 x 1 table, stated as such in its
      template (CONSTRAINT_1x1); there is no slew dependence in this Liberty. rise_constraint is
      for the data pin rising: D's setup, D moving to the captured value; D's hold, D leaving the
      captured value after the edge (hold rise: a 0 captured, D rising after the edge). D's are the
      worst (largest) over the stored Q before the edge (both values, q0); ENABLE's with Q = 0.
      The boundary is found by a parallel sweep, not a serial bisection: each run holds SWEEP
      instances of the cell, each with its own change time, spread evenly inside the bracket the
      previous run left (the first run also checks the bracket's ends); the instance next to the
      pass/fail change gives the next bracket. SWEEP = 2**b - 1, so every offset lies on the
      dyadic grid a bisection visits and the result is the bisection's, found in ROUNDS runs
      instead of one run per halving. A sweep whose outcomes are not one block of fails then one
      block of passes raises (the capture is not monotone there). What every instance does alike
      (edge 1; once the bracket is narrow also the clock's fall and the early input changes) is
      simulated once (history(), sweep_fork()) and the instances start from its node voltages.
  pin capacitance of CLK, D, ENABLE (edge_deck, pin_edges): every state of the other two inputs
      and the stored Q, a rising and a falling edge of the pin at the middle slew, each its own
      instance; the charge of the pin's source from the edge until settled (WINDOW_PS) / VDD.
      rise/fall_capacitance are the largest over the states, their ranges (least, largest), and
      capacitance the larger of the two (CLK passes charge into the pulse node Z through MN2).
  internal power of the inputs, from the same runs: the cell's VDD energy over the window less
      the state's static power over it. CLK: one group per state (ENABLE, D, Q) before the rising
      edge, rise_power where the edge changes no output and 0 where it captures (ENABLE = 0,
      D != Q: Q's internal power holds that energy), fall_power of the falling edge in the same
      state with CLK high. D and ENABLE: one group, the mean over their states.
  min_pulse_width of CLK (high: rise_constraint, low: fall_constraint) at the index's fastest and
      middle slew: the shortest pulse after which the rising edge still captures D != Q, for both
      stored values, by the same parallel sweep; a pulse shorter than the ramp does not reach the
      rail and is not tried (where the shortest full-swing pulse passes, the figure is the ramp).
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
            # the edge's energy: from the rising CLK edge to the falling one (the falling edge's is
            # CLK's own internal power); Q must have settled before the fall
            L_ += [f"{m} e{w}{k} INTEG i(Vv{k}) FROM={t0 - 10:.6g}p TO={t0 + per / 2 - 10:.6g}p",
                   f"{m} h{w}{k} FIND v(q{k}) AT={t0 + per / 2 - 20:.6g}p",
                   f"{m} g{w}{k} FIND v(qn{k}) AT={t0 + per / 2 - 20:.6g}p",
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
        if all(abs(r[f"{x}b{k}"] - vdd) < SETTLED * vdd and abs(r[f"{x}c{k}"]) < SETTLED * vdd
               for k in range(len(loads)) for x in ("v", "h")) and \
                all(abs(r[f"gb{k}"]) < SETTLED * vdd and abs(r[f"gc{k}"] - vdd) < SETTLED * vdd for k in range(len(loads))):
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
            p[f"{eq}_window_ns"] = per / 2 * 1e-3
        pts.append(p)
    return pts


# ---------------------------------------------------------------- setup / hold by parallel sweep
def _waves(pin, kind, new, offset_ps, t1, t2, q0=None):
    """(D, ENABLE) steps of one instance: edge 1 at t1 stores q0 (pin D: the stored Q before edge
    2, 1-new when None) or 0 (ENABLE), edge 2 at t2. pin D: D goes to `new` at t2-offset (setup),
    or is `new` at edge 2 and goes to 1-new at t2+offset (hold); with q0 = new, D leaves `new` in
    edge 1's low phase (setup; at D_AWAY_PS) or never before edge 2 (hold). pin ENABLE: D = 1 (in
    the low phase) for edge 2; ENABLE rises (sleep, new = 1) or falls (wake, new = 0; high since
    edge 1) at t2-offset (setup) / t2+offset (hold)."""
    if pin == "D":
        q0 = 1 - new if q0 is None else q0
        if kind == "setup":
            away = [] if q0 != new else [(D_AWAY_PS, 1 - new)]
            return [(0, q0)] + away + [(t2 - offset_ps, new)], [(0, 0)]
        early = [(t2 - HOLD_EARLY_PS, new)] if q0 != new else []
        return [(0, q0)] + early + [(t2 + offset_ps, 1 - new)], [(0, 0)]
    t = t2 - offset_ps if kind == "setup" else t2 + offset_ps
    return [(0, 0), (t1 + 2500, 1)], ([(0, 0), (t, 1)] if new else [(0, 0), (t1 + 1500, 1), (t, 0)])


# edge 1 (stores the start state; high for 2 ns), edge 2 (the one tested). The low phase between
# holds D's move away from the stored value (D_AWAY_PS, its ramp ended) before the earliest
# setup change (T2_PS - BRACKET_PS[1])
T1_PS, T2_PS = 200.0, 5200.0
D_AWAY_PS = T1_PS + 2600.0
# the times a sweep's instances may start from a shared history: after edge 1, before any input
# moves; and, once the bracket is narrow, after the clock's fall and every input change that all
# instances make alike (what is left per instance: its own change and edge 2)
FORKS_PS = (T1_PS + 1450.0, T2_PS - 800.0)


def sweep_clock(ramp):
    return [(0, 0), (T1_PS, 1), (T1_PS + 2000, 0), (T2_PS, 1), (T2_PS + 2000, 0)], ramp


def _common(lists):
    """The steps every instance's step list has, in order."""
    return [st for st in lists[0] if all(st in other for other in lists[1:])]


def sweep_fork(pin, kind, new, q0, offsets_ps, ramp) -> tuple[float, list, list]:
    """(fork time, D steps, ENABLE steps) shared by every instance of the sweep: the latest of
    FORKS_PS before which they all move alike and no ramp runs."""
    waves = [_waves(pin, kind, new, off, T1_PS, T2_PS, q0) for off in offsets_ps]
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


def sweep_deck(text, ports, corner, slew, pin, kind, new, q0, offsets_ps, work, cache, fork=True):
    """One instance per offset, each with its own D and ENABLE sources, one shared ideal CLK; the
    clock history of every instance is the same (edge 1, 2 ns high, 2 ns low, edge 2). The
    instances start at the sweep's fork time from one shared history (fork False: at t = 0)."""
    vdd = CORNERS[corner].vdd
    ramp = slew / SLEW_FRACTION * 1000.0
    state, f = None, 0.0
    if fork:
        f, d_common, en_common = sweep_fork(pin, kind, new, q0, offsets_ps, ramp)
        state = history(text, ports, corner, slew, {"CLK": sweep_clock(ramp), "D": (d_common, ramp),
                                                     "ENABLE": (en_common, ramp)}, f, work, cache)
    c0, clk = _after(*sweep_clock(ramp), f)
    L_ = [f"* {CELL} {pin} {kind} new={new} q0={q0} sweep of {len(offsets_ps)}", corner_header(corner), text,
          f"Vv v 0 {vdd}", f"Vc c 0 {_pwl(clk, vdd, ramp, c0)}"]
    for k, off in enumerate(offsets_ps):
        d, en = _waves(pin, kind, new, off, T1_PS, T2_PS, q0)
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


def _passes(q_before, q_after, vdd, pin, kind, new, q0=None) -> bool:
    start = ((1 - new) if q0 is None else q0) if pin == "D" else 0
    if (q_before > vdd / 2) != bool(start):
        raise SimError(f"{CELL} {pin} {kind} new={new} q0={q0}: Q was not {start} before the edge "
                       f"(v = {q_before:.3f} V): the bench did not set its start state")
    q = q_after > vdd / 2
    if pin == "D":
        return q == bool(new)
    # ENABLE setup: a rise before the edge must block (Q stays 0), a fall must let D = 1 in;
    # ENABLE hold: a rise after the edge must not undo the capture, a fall must not let one happen
    return q == (not new) if kind == "setup" else q == bool(new)


def sweep(text, ports, corner, slew, pin, kind, new, q0, offsets_ps, work, cache, fork=True) -> list[bool]:
    """Pass/fail of every offset, from one run (and its shared history)."""
    vdd = CORNERS[corner].vdd
    r = cached_run(sweep_deck(text, ports, corner, slew, pin, kind, new, q0, offsets_ps, work, cache, fork),
                Path(work) / "runs", Path(cache), f"{corner} {CELL} constraint")
    return [_passes(r[f"qa{k}"], r[f"qb{k}"], vdd, pin, kind, new, q0) for k in range(len(offsets_ps))]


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


def constraint(text, ports, corner, slew, pin, kind, new, q0, work, cache) -> float:
    """Smallest passing offset (ns) on the bisection grid of BRACKET_PS, to RESOLUTION_PS, in
    ROUNDS runs of SWEEP instances (nutile.bench.charseq.boundary)."""
    try:
        _, ok, _ = boundary(lambda xs: sweep(text, ports, corner, slew, pin, kind, new, q0, xs, work, cache))
    except SimError as e:
        raise SimError(f"{CELL} {pin} {kind} new={new} q0={q0} {corner}: {e}") from None
    return ok * 1e-3


# (pin, kind, new, stored Q before the edge): D over both stored values, ENABLE with Q = 0 stored
CONSTRAINTS = [("D", kind, new, q0) for kind in ("setup", "hold") for new in (1, 0) for q0 in (0, 1)] + \
    [("ENABLE", kind, new, 0) for kind in ("setup", "hold") for new in (1, 0)]
# (ENABLE, CLK, D, stored Q): every static state, sleep and Q != D included (the states of the
# sleep table in reports/cgcpeff.md)
LEAK_STATES = STATES


def leak_when(state) -> str:
    """The Liberty `when` of a leakage state, e.g. "ENABLE*!CLK*D*!Q"."""
    return when_of(dict(zip(("ENABLE", "CLK", "D", "Q"), state)))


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


# ---------------------------------------------------------------- one input edge in every state
# Each instance stores q0 at edge 0 (CLK rises at EDGE0_PS with ENABLE = 0 and D = q0; high for
# 2 ns, or on for good where the state wants CLK high), sets the state's other inputs at SET_PS,
# and its pin moves at EDGE_PS; the charge of the pin's source and the energy of the cell's VDD
# are integrated over WINDOW_PS from 10 ps before that edge (everything has settled by its end)
EDGE0_PS, SET_PS, EDGE_PS, WINDOW_PS = 200.0, 3000.0, 6000.0, 2000.0
PINS = ("CLK", "D", "ENABLE")


def pin_states(pin) -> list[dict]:
    """Every state of the other inputs and the stored Q ({input: level, "Q": q0}) for `pin`'s edges."""
    others = [p for p in PINS if p != pin]
    return [{others[0]: a, others[1]: b, "Q": q} for a in (0, 1) for b in (0, 1) for q in (0, 1)]


def edge_waves(pin, state, edge) -> dict:
    """{input: [(t ps, level)]} of one instance: `pin` rises (edge 'rise') or falls at EDGE_PS
    from the state (its other inputs and stored Q), having stood at the other level before."""
    q0, start = state["Q"], 0 if edge == "rise" else 1
    level = {**{p: v for p, v in state.items() if p != "Q"}, pin: start}
    clk = [(0, 0), (EDGE0_PS, 1)] + ([] if level["CLK"] else [(EDGE0_PS + 2000.0, 0)])
    w = {"CLK": clk, "D": [(0, q0), (SET_PS, level["D"])], "ENABLE": [(0, 0), (SET_PS, level["ENABLE"])]}
    w[pin] = (w[pin] if pin != "CLK" else clk) + [(EDGE_PS, 1 - start)]
    return w


def edge_deck(text, ports, corner, slew, pin) -> tuple[str, list]:
    """One instance per (state, edge) of `pin`, each with its own sources; the pin's source charge
    (q<k>) and the cell's VDD charge (e<k>) over the window, Q before (qa<k>) and after (qb<k>)."""
    vdd = CORNERS[corner].vdd
    ramp = slew / SLEW_FRACTION * 1000.0
    cases = [(st, e) for st in pin_states(pin) for e in ("rise", "fall")]
    L_ = [f"* {CELL} {pin} edges in every state {corner} slew {slew} ns", corner_header(corner), text]
    t0, t1 = EDGE_PS - 10.0, EDGE_PS - 10.0 + WINDOW_PS
    for k, (st, e) in enumerate(cases):
        w = edge_waves(pin, st, e)
        L_ += [f"* {pin} {e}, " + " ".join(f"{p}={v}" for p, v in st.items()),
               _inst(ports, k, {"D": f"d{k}", "CLK": f"c{k}", "ENABLE": f"e{k}", "Q": f"q{k}", "QN": f"qn{k}",
                                "VDD": f"v{k}", "VSS": "0"}),
               f"Vv{k} v{k} 0 {vdd}", f"Cq{k} q{k} 0 5f", f"Cqn{k} qn{k} 0 5f"]
        for p_, node in (("CLK", "c"), ("D", "d"), ("ENABLE", "e")):
            L_.append(f"V{node}{k} {node}{k} 0 {_pwl(w[p_][1:], vdd, ramp, w[p_][0][1])}")
        src = {"CLK": "c", "D": "d", "ENABLE": "e"}[pin]
        L_ += [f".meas tran pq{k} INTEG i(V{src}{k}) FROM={t0:.6g}p TO={t1:.6g}p",
               f".meas tran pe{k} INTEG i(Vv{k}) FROM={t0:.6g}p TO={t1:.6g}p",
               f".meas tran qa{k} FIND v(q{k}) AT={t0:.6g}p", f".meas tran qb{k} FIND v(q{k}) AT={t1:.6g}p"]
    L_ += tran(EDGE_PS + WINDOW_PS, tmax_ps=FINE_TMAX_PS) + [".end"]
    return "\n".join(L_) + "\n", cases


def pin_edges(text, ports, corner, slew, pin, work, cache) -> list[dict]:
    """Every (state, edge) of `pin`: {"state", "edge", "cap" (pF: source charge / VDD), "energy"
    (pJ drawn from the cell's VDD over the window)}. Q must hold q0 before the edge and, after
    it, the value the function gives (q0, or D for a rising CLK with ENABLE = 0)."""
    vdd = CORNERS[corner].vdd
    deck, cases = edge_deck(text, ports, corner, slew, pin)
    r = cached_run(deck, Path(work) / "runs", Path(cache), f"{corner} {CELL} {pin} edges")
    out = []
    for k, (st, e) in enumerate(cases):
        q_after = st["D"] if (pin == "CLK" and e == "rise" and not st["ENABLE"]) else st["Q"]
        for when, v, want in (("before", r[f"qa{k}"], st["Q"]), ("after", r[f"qb{k}"], q_after)):
            if abs(v - want * vdd) > SETTLED * vdd:
                raise SimError(f"{CELL} {pin} {e} {corner} {st}: Q {when} the edge is {v:.3f} V, not {want}")
        out.append({"state": st, "edge": e, "cap": abs(r[f"pq{k}"]) / vdd * 1e12,
                    "energy": -vdd * r[f"pe{k}"] * 1e12})
    return out


# ---------------------------------------------------------------- the clock's shortest pulses
MPW_BRACKET_PS = 2000.0     # the widest pulse tried (the bracket's passing end)


def mpw_waves(level, width_ps, q0) -> dict:
    """One instance: q0 stored at edge 0, D set to 1-q0 at SET_PS; level 'high': CLK low, then
    high from EDGE_PS for width_ps; 'low': CLK high since edge 0, low for width_ps before it
    rises at EDGE_PS. The rising edge in the pulse must capture 1-q0."""
    if level == "high":
        clk = [(0, 0), (EDGE0_PS, 1), (EDGE0_PS + 2000.0, 0), (EDGE_PS, 1), (EDGE_PS + width_ps, 0)]
    else:
        clk = [(0, 0), (EDGE0_PS, 1), (EDGE_PS - width_ps, 0), (EDGE_PS, 1)]
    return {"CLK": clk, "D": [(0, q0), (SET_PS, 1 - q0)], "ENABLE": [(0, 0)]}


def mpw_sweep(text, ports, corner, slew, level, widths_ps, work, cache) -> list[bool]:
    """Per width: True when the rising edge in (or ending) the pulse captures 1-q0 for both
    stored values q0 (the worse of the two states decides: mpw_pass)."""
    vdd = CORNERS[corner].vdd
    ramp = slew / SLEW_FRACTION * 1000.0
    L_ = [f"* {CELL} CLK {level} pulse sweep {corner} slew {slew} ns", corner_header(corner), text,
          f"Vv v 0 {vdd}"]
    cases = [(w, q0) for w in widths_ps for q0 in (0, 1)]
    t_end = EDGE_PS + MPW_BRACKET_PS + 2000.0
    for k, (w, q0) in enumerate(cases):
        wv = mpw_waves(level, w, q0)
        L_ += [f"* width {w:.6g} ps, stored {q0}",
               _inst(ports, k, {"D": f"d{k}", "CLK": f"c{k}", "ENABLE": "0", "Q": f"q{k}", "QN": f"qn{k}",
                                "VDD": "v", "VSS": "0"}),
               f"Vc{k} c{k} 0 {_pwl(wv['CLK'][1:], vdd, ramp, 0)}", f"Vd{k} d{k} 0 {_pwl(wv['D'][1:], vdd, ramp, q0)}",
               f"Cq{k} q{k} 0 5f", f"Cqn{k} qn{k} 0 5f",
               f".meas tran qa{k} FIND v(q{k}) AT={SET_PS - 10:.6g}p", f".meas tran qb{k} FIND v(q{k}) AT={t_end - 10:.6g}p"]
    L_ += capture_tran(t_end) + [".end"]
    r = cached_run("\n".join(L_) + "\n", Path(work) / "runs", Path(cache), f"{corner} {CELL} mpw")
    got = {}
    for k, (w, q0) in enumerate(cases):
        if (r[f"qa{k}"] > vdd / 2) != bool(q0):
            raise SimError(f"{CELL} CLK {level} pulse {corner}: edge 0 did not store {q0} (Q = {r[f'qa{k}']:.3f} V)")
        got.setdefault(w, {})[q0] = (r[f"qb{k}"] > vdd / 2) == bool(1 - q0)
    return [mpw_pass(got[w]) for w in widths_ps]


def mpw_pass(by_state: dict) -> bool:
    """A pulse width passes when it passes in every stored state: the worst state decides."""
    return all(by_state.values())


def min_pulse_width(text, ports, corner, slew, level, work, cache) -> float:
    """The shortest CLK pulse (ns, 50 % to 50 %) of `level` after which the rising edge still
    captures, to RESOLUTION_PS by parallel sweeps (boundary). A pulse shorter than the ramp does
    not reach the rail and is not tried: when the shortest full-swing pulse (width = ramp)
    passes, that is the figure."""
    ramp = slew / SLEW_FRACTION * 1000.0
    fn = lambda xs: mpw_sweep(text, ports, corner, slew, level, xs, work, cache)
    if fn([ramp])[0]:
        return ramp * 1e-3
    try:
        _, ok, _ = boundary(fn, (ramp, MPW_BRACKET_PS))
    except SimError as e:
        raise SimError(f"{CELL} CLK {level} pulse {corner} slew {slew}: {e}") from None
    return ok * 1e-3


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
    out.update({("edges", pin): (pin_edges, (text, ports, corner, mid, pin, str(work), cache)) for pin in PINS})
    out.update({("mpw", level, i): (min_pulse_width, (text, ports, corner, s, level, str(work), cache))
                for level in ("high", "low") for i, s in enumerate(mpw_slews(slews))})
    return out


def mpw_slews(slews) -> list[float]:
    """The CLK slews of the min_pulse_width table: the index's fastest and its middle."""
    return [slews[0], slews[len(slews) // 2]]


def worst(values) -> float:
    """The worst of a constraint's values over states: the largest (the latest a setup or hold
    lets the data move is the earliest over every state)."""
    return max(values)


# the `new` of a constraint run whose timed transition is a rise (else a fall): D's setup moves D
# to `new`; D's hold captures `new` and then moves D away from it (hold rise: a 0 captured, D
# rising after the edge); ENABLE moves to `new` in both
RISE_NEW = {("D", "setup"): 1, ("D", "hold"): 0, ("ENABLE", "setup"): 1, ("ENABLE", "hold"): 1}


def constraint_value(cons: dict, pin: str, kind: str, edge: str) -> float:
    """The Liberty figure of `pin`'s `kind` (setup, hold) for its `edge` (rise, fall) transition:
    the worst over the stored states of the runs {(pin, kind, new, q0): ns} that time it."""
    new = RISE_NEW[(pin, kind)] if edge == "rise" else 1 - RISE_NEW[(pin, kind)]
    vals = [v for (p_, kd, n, _), v in cons.items() if (p_, kd, n) == (pin, kind, new)]
    if not vals:
        raise KeyError(f"no {pin} {kind} run for a {edge}")
    return worst(vals)


def when_of(levels: dict) -> str:
    """A Liberty `when` of {pin: level}, e.g. {"ENABLE": 0, "D": 1, "Q": 0} -> "!ENABLE*D*!Q"."""
    return "*".join(("" if v else "!") + p for p, v in levels.items())


def pin_tables(res, pin) -> dict:
    """{edge: [per-state figures]} of `pin`'s edges: caps (pF) and internal energies (pJ, the
    cell's VDD energy over the window less the state's static power over it)."""
    out = {"rise": [], "fall": []}
    for r in res[("edges", pin)]:
        st = r["state"]
        lv = {**{p: v for p, v in st.items() if p != "Q"}, pin: 0 if r["edge"] == "rise" else 1}
        leak_pj = res[("leakage", lv["ENABLE"], lv["CLK"], lv["D"], st["Q"])] * WINDOW_PS * 1e-12 * 1e12
        out[r["edge"]].append({**r, "internal": r["energy"] - leak_pj})
    return out


def capacitance_attrs(t: dict) -> dict:
    """Pin attributes from the per-state caps: rise/fall_capacitance the largest over the states,
    their ranges (least, largest), capacitance the larger of the two."""
    rise, fall = [x["cap"] for x in t["rise"]], [x["cap"] for x in t["fall"]]
    return {"capacitance": max(max(rise), max(fall)), "rise_capacitance": max(rise), "fall_capacitance": max(fall),
            "rise_capacitance_range": (min(rise), max(rise)), "fall_capacitance_range": (min(fall), max(fall))}


def clock_powers(t: dict, template: str, mid: float) -> list:
    """CLK's internal_power, one group per state (ENABLE, D, stored Q) before the rising edge:
    rise_power the rising edge's internal energy where it changes no output, 0 where it captures
    (ENABLE = 0, D != Q: that energy is Q's internal power); fall_power the falling edge's in the
    same (ENABLE, D, Q) with CLK high."""
    fall = {tuple(sorted(x["state"].items())): x["internal"] for x in t["fall"]}
    out = []
    for x in t["rise"]:
        st = x["state"]
        captures = not st["ENABLE"] and st["D"] != st["Q"]
        one = lambda v: L.Table(template, [mid], None, [[v]])
        out.append(L.Power(None, {"rise_power": one(0.0 if captures else x["internal"]),
                                  "fall_power": one(fall[tuple(sorted(st.items()))])},
                           when=when_of({"ENABLE": st["ENABLE"], "D": st["D"], "Q": st["Q"]})))
    return out


def mean_power(t: dict, template: str, mid: float) -> L.Power:
    """An input pin's internal_power: the mean over its states of each edge's internal energy."""
    one = lambda xs: L.Table(template, [mid], None, [[sum(x["internal"] for x in xs) / len(xs)]])
    return L.Power(None, {"rise_power": one(t["rise"]), "fall_power": one(t["fall"])})


POWER_1_TEMPLATE = "PASSIVE_POWER_1"
MPW_TEMPLATE = "MPW_CONSTRAINT_2"
COMMENT = ("nutile_cgcpeff_1: each pin capacitance is the largest over the pin's states (other inputs, stored Q) "
           "of its source's charge per edge / VDD (CLK passes charge into the pulse node through MN2), the "
           "ranges the least and largest; setup and hold of D the worst (largest) over the stored Q, at one "
           "slew; min_pulse_width at the index's fastest and middle CLK slew, no shorter than the ramp; "
           "CLK internal_power per state where the edge changes no output (0 where it captures: Q's "
           "internal power holds that edge, from CLK rise to CLK fall), D and ENABLE internal_power the "
           "mean over their states; cell_leakage_power the mean over the 16 states")


def cell(corner, cells_dir, slews, loads, delay_t, power_t, res: dict) -> tuple[L.Cell, list[L.Template]]:
    """The Liberty cell from the results of jobs() (same keys), and the templates it adds."""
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
    pt = L.Template(POWER_1_TEMPLATE, "power_lut_template", ["input_transition_time"], [[mid]])
    mslews = mpw_slews(slews)
    mt = L.Template(MPW_TEMPLATE, "lu_table_template", ["related_pin_transition"], [mslews])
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
    def checks(pin):
        return [L.Timing("CLK", "non_unate", f"{kind}_rising",
                         {f"{e}_constraint": one(constraint_value(cons, pin, kind, e)) for e in ("rise", "fall")})
                for kind in ("setup", "hold")]
    t = {pin: pin_tables(res, pin) for pin in PINS}
    mpw = L.Timing("CLK", None, "min_pulse_width", {
        f"{e}_constraint": L.Table(MPW_TEMPLATE, mslews, None, [[res[("mpw", level, i)] for i in range(len(mslews))]])
        for e, level in (("rise", "high"), ("fall", "low"))})
    dpin = L.Pin("D", "input", max_transition=slews[-1], timings=checks("D"),
                 powers=[mean_power(t["D"], POWER_1_TEMPLATE, mid)], **capacitance_attrs(t["D"]))
    clkpin = L.Pin("CLK", "input", clock=True, max_transition=slews[-1], timings=[mpw],
                   powers=clock_powers(t["CLK"], POWER_1_TEMPLATE, mid), **capacitance_attrs(t["CLK"]))
    enpin = L.Pin("ENABLE", "input", max_transition=slews[-1], timings=checks("ENABLE"),
                  powers=[mean_power(t["ENABLE"], POWER_1_TEMPLATE, mid)], **capacitance_attrs(t["ENABLE"]))
    area = json.loads((Path(cells_dir) / f"{CELL}.json").read_text())["area_um2"]
    c = L.Cell(CELL, float(area), leak, [q, qn, clkpin, dpin, enpin],
               ff=L.FF("IQ", "IQN", "CLK", "(D*!ENABLE)+(IQ*ENABLE)"))
    return c, [ct, pt, mt]
