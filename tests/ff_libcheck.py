"""An independent ngspice bench for the Liberty entries of the flip-flop nutile_cgcpeff_1, for the
tests (tests/test_ff_liberty.py): decks of its own on the Magic extraction, none of the
characterisation's code (nutile.bench.char*, nutile.bench.ff).

What it measures, per corner, at one input slew (the CONSTRAINT_1x1 index of the Liberty):

  pin capacitance (CLK, D, ENABLE): the charge the pin's source delivers on a rising edge (takes
      back on a falling one) from the start of its ramp until SETTLE_PS after the ramp, / VDD, in
      every state of the pin: every combination of the other two inputs at a rail and the stored
      Q (Q before the edge). One deck per pin, one instance per state.
  CLK internal power: in the six states where a CLK edge changes no output (ENABLE = 0 with
      D = Q, and the four ENABLE = 1 states), the energy drawn from the cell's VDD from the start
      of the CLK rise to the start of the fall (rise) and from the fall to the next rise (fall),
      less the state's leakage over that window (the mean VDD current over the window's last
      LEAK_PS, where the state has settled). Taken from the CLK capacitance deck's instances.
  D and ENABLE internal power: per state, the cell-VDD energy of one input edge over the
      capacitance window, less the leakage of the state it settles to over that window.
  D against CLK: D changes (rises or falls) at an offset tau from CLK's 50 % crossing, with a
      stored Q of 0 and of 1 and D at the other value before the change. A D change early
      enough is captured, one late enough is not: the one boundary gives both constraints, the
      setup as the smallest lead (-tau) still captured, the hold as the smallest delay (tau)
      at which the value D held at the edge is what Q keeps. (Setup and hold of one edge and one
      stored Q are the two sides of that boundary; the Liberty takes the worst over stored Q of
      each, which need not be the same stored Q.)
  CLK minimum pulse width: the shortest CLK high time (50 %-50 %) of a pulse whose rising edge
      still captures D != Q, and the shortest low time before a rising edge that still
      captures D != Q, each for Q going 0 -> 1 and 1 -> 0.

Pass/fail boundaries are bisected by count: BRACKET_PS wide, STEPS halvings (1 ps), every
boundary of a corner in the same decks (one instance per boundary, each with its own sources);
the first deck checks both ends of every bracket (the pass end must pass, the fail end fail, else
SimError). Q is read twice, READ_PS and READ_PS + RECHECK_PS after the measured event, and
compared with VDD/2: readings on opposite sides raise (not settled), and so does a history that
did not store the Q it was meant to.

Ramps are linear 0-100 % over slew / 0.6 (a Liberty slew is 20-80 %). Every run goes through
nutile.bench.ngspice.run (one thread); a failed run or a missing measurement raises there.
"""
import itertools
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from nutile.bench.corners import CORNERS
from nutile.bench.ngspice import SimError, corner_header, run
from nutile.verify.extract import magic_extract

CELL = "nutile_cgcpeff_1"
PORTS = ("D", "CLK", "ENABLE", "Q", "QN", "VDD", "VSS")
INPUTS = ("CLK", "D", "ENABLE")
SLEW_SHARE = 0.6            # 20-80 % of a linear ramp
CONSTRAINT_TEMPLATE = "CONSTRAINT_1x1"

SETTLE_PS = 2000.0          # an edge's charge and energy are integrated until this long after its ramp
TAIL_PS = 200.0             # settled: the source's charge over the window's last TAIL_PS is
TAIL_SHARE = 0.01           # at most this share of the window's charge
LEAK_PS = 1000.0            # leakage: the mean VDD current over the last LEAK_PS of a held state

# history every instance goes through: CLK rises at INIT_PS with ENABLE = 0 and D = the Q to
# store (captured), falls HIGH_PS later unless the state wants it high; the other inputs take
# their state at SET_PS; the measured event comes after MEASURE_PS (time enough at ss)
INIT_PS = 200.0
HIGH_PS = 3000.0
SET_PS = 4000.0
MEASURE_GAP_PS = 2500.0     # from the end of the history's last ramp to the measured event
HOLD_PS = 5000.0            # a state is held this long after a measured edge (charge and leakage windows)

BRACKET_PS = 4096.0         # bisection bracket width; tau in [-2048, 2048], pulse widths in [0, 4096]
STEPS = 12                  # halvings: 4096 ps / 2**12 = 1 ps
READ_PS = 3000.0            # Q read this long after the latest event a trial may hold
RECHECK_PS = 1000.0

# time steps. Charge and energy decks: gear integration (the trapezoidal rule leaves a source's
# current ringing over long steps, and the integrated charge with it) and a short longest step;
# pass/fail decks integrate nothing and only need the final state.
# minbreak and a run that goes on STOP_MARGIN_PS past its last measurement: without them ngspice
# stopped with "timestep too small" (step 1e-24 s) on a PWL corner or at the stop time, depending
# on tmax (seen at tmax 1 and 2 ps, not at 0.5, 1.5 or 5 ps)
CHARGE_TRAN = (".option method=gear reltol=1e-4 chgtol=1e-16 minbreak=1e-16", 1.0, 5.0)   # options, first step, tmax (ps)
CAPTURE_TRAN = (".option method=gear reltol=1e-4 chgtol=1e-16 minbreak=1e-16", 1.0, 20.0)
STOP_MARGIN_PS = 100.0


# ---------------------------------------------------------------------------- netlist and slew

def extracted(gds: Path, rundir: Path) -> tuple[str, list[str]]:
    """(netlist text, ports in .subckt order) of the Magic extraction of the cell's GDS. The ports
    are read here from the .subckt line (with its '+' continuation lines); a port of PORTS
    missing raises."""
    ex = magic_extract(Path(gds), CELL, Path(rundir))
    lines = ex.text.splitlines()
    for i, line in enumerate(lines):
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == CELL:
            ports = f[2:]
            for cont in lines[i + 1:]:
                if not cont.startswith("+"):
                    break
                ports += cont[1:].split()
            break
    else:
        raise SimError(f"{ex.path}: no .subckt {CELL} line")
    missing = [p for p in PORTS if p not in ports]
    if missing:
        raise SimError(f"{ex.path}: the extracted {CELL} lacks port(s) {', '.join(missing)}")
    return ex.text, ports


def constraint_slew_ns(lib_text: str) -> float:
    """The one index of the Liberty's CONSTRAINT_1x1 template (index_1 = index_2), in ns."""
    from nutile.views import liberty as L
    lib = L._library(lib_text)
    m = L._one(rf"\blu_table_template\s*\(\s*{CONSTRAINT_TEMPLATE}\s*\)", lib, f"template {CONSTRAINT_TEMPLATE}")
    block = L._block(lib, m.end())[0]
    idx = []
    for key in ("index_1", "index_2"):
        vals = [L._numbers(v, f"{CONSTRAINT_TEMPLATE} {key}") for v in
                re.findall(rf'\b{key}\s*\(\s*"([^"]*)"\s*\)', block)]
        if len(vals) != 1 or len(vals[0]) != 1:
            raise SimError(f"{CONSTRAINT_TEMPLATE}: {key} is not one value: {vals}")
        idx.append(vals[0][0])
    if idx[0] != idx[1]:
        raise SimError(f"{CONSTRAINT_TEMPLATE}: index_1 {idx[0]} and index_2 {idx[1]} differ")
    return idx[0]


def ramp_ps(slew_ns: float) -> float:
    return slew_ns * 1000.0 / SLEW_SHARE


# ---------------------------------------------------------------------------- stimulus and decks

def levels(start: int, edges, ramp: float):
    """The signal of wave() as (t_ps, level 0..1) corner points. Each edge is a full-swing line,
    from its rail at t to the other at t + ramp; a rise follows the higher of the signal so far
    and its line, a fall the lower. An edge that starts inside the previous ramp therefore turns
    the signal back where the two lines cross: a short pulse is a triangle whose 50 %-50 % width
    is still the time between the two edges' starts."""
    level, last, lines = start, 0.0, []
    for t, new in edges:
        if new == level:
            raise ValueError(f"edge at {t} ps to level {new}: the signal is already there")
        if t < last:
            raise ValueError(f"edge at {t} ps goes back in time")
        lines.append((t, new))
        level, last = new, t

    def v(x):
        y = float(start)
        for t0, new in lines:
            s = min(max((x - t0) / ramp, 0.0), 1.0)
            y = max(y, s) if new else min(y, 1.0 - s)
        return y
    points = {0.0} | {t for t, _ in lines} | {t + ramp for t, _ in lines}
    # where a rising and a falling line cross: (x - a) / ramp = 1 - (x - b) / ramp
    points |= {(ramp + a + b) / 2 for (a, na), (b, nb) in itertools.combinations(lines, 2) if na != nb}
    return [(x, v(x)) for x in sorted(points)]


def wave(start: int, edges, vdd: float, ramp: float) -> str:
    """PWL of a logic signal that starts at level `start` and ramps linearly (0-100 % in `ramp`
    ps) from each (t_ps, level) edge on (see levels()). Edges alternate in level, in time order."""
    return "PWL(" + " ".join(f"{t:.4f}p {round(vdd * y, 9):.6g}" for t, y in levels(start, edges, ramp)) + ")"


@dataclass
class Stimulus:
    """One instance: each input's start level and edges (t_ps, level)."""
    clk: tuple
    d: tuple
    enable: tuple


def instance(k: int, ports, stim: Stimulus, vdd: float, ramp: float) -> list[str]:
    """The sources and the cell of instance k: nodes clk<k>, d<k>, enable<k>, q<k>, qn<k>, vdd<k>
    (its own supply, so its energy is its own); VSS is ground."""
    node = {p: f"{p.lower()}{k}" for p in PORTS}
    node["VSS"] = "0"
    out = [f"Vclk{k} {node['CLK']} 0 {wave(*stim.clk, vdd, ramp)}",
           f"Vd{k} {node['D']} 0 {wave(*stim.d, vdd, ramp)}",
           f"Ven{k} {node['ENABLE']} 0 {wave(*stim.enable, vdd, ramp)}",
           f"Vvdd{k} {node['VDD']} 0 {vdd}"]
    extra = [p for p in ports if p not in node]
    if extra:
        raise SimError(f"{CELL}: extracted port(s) {', '.join(extra)} the bench does not drive")
    out.append(f"X{k} " + " ".join(node[p] for p in ports) + f" {CELL}")
    return out


def deck(title: str, corner: str, netlist: str, body: list[str], tstop: float, tran) -> str:
    options, first, tmax = tran
    return "\n".join([f"* {title}", corner_header(corner), netlist, *body, options,
                      f".tran {first:g}p {tstop + STOP_MARGIN_PS:.4f}p 0 {tmax:g}p", ".end", ""])


def history(q: int, clk_high: bool, set_d: int | None = None, set_en: int = 0):
    """Start levels and first edges of an instance that stores `q` (CLK rises at INIT_PS with
    D = q, ENABLE = 0), leaves CLK high or brings it low, then sets D and ENABLE at SET_PS."""
    clk = [(INIT_PS, 1)] + ([] if clk_high else [(INIT_PS + HIGH_PS, 0)])
    d = [] if set_d is None or set_d == q else [(SET_PS, set_d)]
    en = [(SET_PS, 1)] if set_en else []
    return clk, d, en


def state_name(**levels) -> str:
    """A Liberty 'when' expression of the levels given, in the order given ('!ENABLE*D*!Q')."""
    return "*".join(("" if v else "!") + k for k, v in levels.items())


def q_reading(meas: dict, name: str, vdd: float) -> int:
    return int(meas[name] > vdd / 2)


# ---------------------------------------------------------------------------- charge decks

def _first_event(ramp: float) -> float:
    """When the measured edges start: after the history's edges have ramped and settled."""
    return SET_PS + ramp + MEASURE_GAP_PS


def charge_deck(pin: str, corner: str, netlist: str, ports, slew_ns: float, rundir: Path) -> dict:
    """Per state of `pin`: its rise and fall capacitance (charge / VDD, pF) and the cell's VDD
    energy of each of its edges less leakage (pJ); for CLK also the internal power of its
    quiet states (rise: rise to fall, fall: fall to the next rise). Returns
    {"rise_cap": {state: pF}, "fall_cap": {...}, "rise_energy": {state: pJ}, "fall_energy": {...}}
    (CLK: "rise_power"/"fall_power" over its quiet states as well)."""
    vdd, ramp = CORNERS[corner].vdd, ramp_ps(slew_ns)
    t1 = _first_event(ramp)
    body, meas, plan = [], [], []
    win = ramp + SETTLE_PS

    def window(name, src, t0, t1_, avg=False):
        kind = "AVG" if avg else "INTEG"
        meas.append(f".meas tran {name} {kind} i({src}) FROM={t0:.4f}p TO={t1_:.4f}p")

    if pin == "CLK":
        # instance (ENABLE e, D d, Q q): CLK rises at t1 (state before: e, d, q), D takes d2 in the
        # high phase, CLK falls at tf (state before: e, d2, q'), the fall window ends at tn
        tf, tn = t1 + HOLD_PS + 1000.0, t1 + 2 * (HOLD_PS + 1000.0)
        for k, (e, d, q) in enumerate(itertools.product((0, 1), repeat=3)):
            q2 = q if e else d
            d2 = d if (e or d == q) else q
            clk, dd, en = history(q, clk_high=False, set_d=d, set_en=e)
            clk += [(t1, 1), (tf, 0)]
            if d2 != d:
                dd.append((t1 + HOLD_PS / 2, d2))
            body += instance(k, ports, Stimulus((0, clk), (q, dd), (0, en)), vdd, ramp)
            for tag, t0, tend in (("r", t1, tf), ("f", tf, tn)):
                window(f"c{tag}{k}", f"Vclk{k}", t0, t0 + win)
                window(f"t{tag}{k}", f"Vclk{k}", t0 + win - TAIL_PS, t0 + win)
                window(f"e{tag}{k}", f"Vvdd{k}", t0, tend)
                window(f"l{tag}{k}", f"Vvdd{k}", tend - LEAK_PS, tend, avg=True)
            for tag, t, want in (("a", t1 - 100, q), ("b", tf - 100, q2), ("c", tn - 100, q2)):
                meas.append(f".meas tran q{tag}{k} FIND v(q{k}) AT={t:.4f}p")
                plan.append((f"q{tag}{k}", want))
            rise_state = state_name(ENABLE=e, D=d, Q=q)
            fall_state = state_name(ENABLE=e, D=d2, Q=q2)
            quiet = e == 1 or d == q
            rows = [(k, "r", rise_state, tf - t1, quiet), (k, "f", fall_state, tn - tf, quiet)]
            plan.append(("rows", rows))
        tstop = tn
    else:
        # instance (other input o, other input p, Q q): the pin toggles at t1 and back at t2, the
        # state held meanwhile; leakage of the state after each edge read before the next
        t2, tstop = t1 + HOLD_PS, t1 + 2 * HOLD_PS
        others = [p for p in INPUTS if p != pin]
        for k, (a, b, q) in enumerate(itertools.product((0, 1), repeat=3)):
            lv = dict(zip(others, (a, b)))
            clk, dd, en = history(q, clk_high=bool(lv["CLK"]), set_d=lv.get("D"), set_en=lv.get("ENABLE", 0))
            if pin == "D":
                start, dd = q, [(t1, 1 - q), (t2, q)]
                first_rise = q == 0
            else:
                start, en = 0, [(t1, 1), (t2, 0)]
                first_rise = True
            stim = Stimulus((0, clk), (start if pin == "D" else q, dd), (0, en))
            body += instance(k, ports, stim, vdd, ramp)
            src = {"D": f"Vd{k}", "ENABLE": f"Ven{k}"}[pin]
            for tag, t0, tend in (("r", t1, t2), ("f", t2, tstop)):
                window(f"c{tag}{k}", src, t0, t0 + win)
                window(f"t{tag}{k}", src, t0 + win - TAIL_PS, t0 + win)
                window(f"e{tag}{k}", f"Vvdd{k}", t0, t0 + win)
                window(f"l{tag}{k}", f"Vvdd{k}", tend - LEAK_PS, tend, avg=True)
            for tag, t in (("a", t1 - 100), ("b", t2 - 100), ("c", tstop - 100)):
                meas.append(f".meas tran q{tag}{k} FIND v(q{k}) AT={t:.4f}p")
                plan.append((f"q{tag}{k}", q))
            state = state_name(**{o: lv[o] for o in others}, Q=q)
            # "r"/"f" name the first/second edge here; which one rises is first_rise
            plan.append(("rows", [(k, "r", state, win, first_rise), (k, "f", state, win, not first_rise)]))
    r = run(deck(f"{CELL} {pin} charge and energy, {corner}", corner, netlist, body + meas, tstop, CHARGE_TRAN),
            Path(rundir), f"charge_{pin}_{corner}")
    return _charges(pin, r, plan, vdd, win)


def _charges(pin, r, plan, vdd, win) -> dict:
    out = {"rise_cap": {}, "fall_cap": {}, "rise_energy": {}, "fall_energy": {}}
    if pin == "CLK":
        out.update(rise_power={}, fall_power={})
    bad = []
    for item in plan:
        if item[0] != "rows":
            name, want = item
            if q_reading(r, name, vdd) != want:
                bad.append(f"{name}: Q {r[name]:.3f} V, the history meant Q = {want}")
            continue
        for k, tag, state, length, flag in item[1]:
            c, tail = r[f"c{tag}{k}"], r[f"t{tag}{k}"]
            if abs(tail) > TAIL_SHARE * abs(c):
                bad.append(f"c{tag}{k} ({state}): not settled {SETTLE_PS:g} ps after the ramp "
                           f"(last {TAIL_PS:g} ps {tail:.3e} C of {c:.3e} C)")
            # energy drawn from VDD less the state's leakage over the window, pJ
            energy = -vdd * (r[f"e{tag}{k}"] - r[f"l{tag}{k}"] * length * 1e-12) * 1e12
            if pin == "CLK":
                rising = tag == "r"
                if flag:
                    out["rise_power" if rising else "fall_power"][state] = energy
            else:
                rising = flag
                out["rise_energy" if rising else "fall_energy"][state] = energy
            # a rising edge delivers charge (source current negative), a falling one takes it back
            out["rise_cap" if rising else "fall_cap"][state] = (-c if rising else c) / vdd * 1e12
    if bad:
        raise SimError(f"{CELL} {pin} charge deck: " + "; ".join(bad))
    return out


# ---------------------------------------------------------------------------- pass/fail decks

@dataclass(frozen=True)
class Trial:
    """A pass/fail experiment on one instance, as a function of x (ps): the stimulus, when the
    history has stored `stored` (checked at `check_at`), the Q a pass leaves, and when the
    measured event is over (Q read READ_PS later)."""
    name: str
    stimulus: Callable[[float], Stimulus]
    stored: int
    check_at: float
    want: int
    last_event: float          # the latest the measured event can end, over the bracket
    pass_end: float
    fail_end: float


def capture_trials(ramp: float) -> list[Trial]:
    """D changes to `new` at tau (ps) from CLK's 50 % crossing, Q stored before, D = 1 - new before
    the change: pass = the new value captured. tau = -2048 must pass, +2048 fail."""
    half = BRACKET_PS / 2
    t50 = SET_PS + ramp + MEASURE_GAP_PS + half + ramp / 2     # the measured CLK edge's 50 % point
    out = []
    for new, q in itertools.product((1, 0), (0, 1)):
        def stim(tau, new=new, q=q):
            clk, dd, en = history(q, clk_high=False, set_d=1 - new)
            return Stimulus((0, clk + [(t50 - ramp / 2, 1)]), (q, dd + [(t50 + tau - ramp / 2, new)]), (0, en))
        out.append(Trial(f"{'rise' if new else 'fall'}_q{q}", stim, q, t50 - half - ramp, new,
                         t50 + half + ramp, -half, half))
    return out


def pulse_trials(ramp: float) -> list[Trial]:
    """Minimum pulse width: Q stored, D = 1 - Q set before the measured pulse; pass = captured.
    high: CLK (low) rises and falls w later (50 %-50 %); low: CLK (high since the history's
    capture) falls and rises w later. w = BRACKET_PS must pass, w = 0 fail."""
    t0 = SET_PS + ramp + MEASURE_GAP_PS      # start of the measured pulse's first ramp
    out = []
    for high, q in itertools.product((True, False), (0, 1)):
        def stim(w, high=high, q=q):
            clk, dd, en = history(q, clk_high=not high, set_d=1 - q)
            clk += [(t0, 1), (t0 + w, 0)] if high else [(t0, 0), (t0 + w, 1)]
            return Stimulus((0, clk), (q, dd), (0, en))
        out.append(Trial(f"{'high' if high else 'low'}_q{q}", stim, q, t0 - 100, 1 - q,
                         t0 + BRACKET_PS + ramp, BRACKET_PS, 0.0))
    return out


def run_trials(corner: str, netlist: str, ports, ramp: float, cases, rundir: Path, name: str) -> list[bool]:
    """One deck holding one instance per (trial, x): whether each passed. A history that did not
    store its Q, or a Q not settled on one side of VDD/2, raises."""
    vdd = CORNERS[corner].vdd
    body, meas = [], []
    read = max(t.last_event for t, _ in cases) + READ_PS
    for k, (t, x) in enumerate(cases):
        body += instance(k, ports, t.stimulus(x), vdd, ramp)
        meas += [f".meas tran s{k} FIND v(q{k}) AT={t.check_at:.4f}p",
                 f".meas tran a{k} FIND v(q{k}) AT={read:.4f}p",
                 f".meas tran b{k} FIND v(q{k}) AT={read + RECHECK_PS:.4f}p"]
    r = run(deck(f"{CELL} pass/fail {name}, {corner}", corner, netlist, body + meas, read + RECHECK_PS,
                 CAPTURE_TRAN), Path(rundir), name)
    out, bad = [], []
    for k, (t, x) in enumerate(cases):
        if q_reading(r, f"s{k}", vdd) != t.stored:
            bad.append(f"{t.name} at {x:g} ps: the history left Q {r[f's{k}']:.3f} V, not {t.stored}")
        a, b = q_reading(r, f"a{k}", vdd), q_reading(r, f"b{k}", vdd)
        if a != b:
            bad.append(f"{t.name} at {x:g} ps: Q {r[f'a{k}']:.3f} V then {r[f'b{k}']:.3f} V, not settled")
        out.append(a == t.want)
    if bad:
        raise SimError(f"{CELL} {name} ({corner}): " + "; ".join(bad))
    return out


def bisect(trials: list[Trial], runner: Callable[[list, str], list[bool]], steps: int = STEPS) -> dict:
    """{trial name: (pass x, fail x)} after `steps` halvings of every trial's bracket, every trial in
    the same runs. The first run checks both ends: a pass end that fails or a fail end that
    passes raises."""
    ends = runner([(t, t.pass_end) for t in trials] + [(t, t.fail_end) for t in trials], "ends")
    n = len(trials)
    wrong = [f"{t.name}: pass end {t.pass_end:g} ps fails" for t, ok in zip(trials, ends[:n]) if not ok]
    wrong += [f"{t.name}: fail end {t.fail_end:g} ps passes" for t, ok in zip(trials, ends[n:]) if ok]
    if wrong:
        raise SimError("bracket ends wrong: " + "; ".join(wrong))
    br = {t.name: (t.pass_end, t.fail_end) for t in trials}
    for s in range(steps):
        mids = {t.name: sum(br[t.name]) / 2 for t in trials}
        res = runner([(t, mids[t.name]) for t in trials], f"step{s + 1:02d}")
        for t, ok in zip(trials, res):
            p, f = br[t.name]
            br[t.name] = (mids[t.name], f) if ok else (p, mids[t.name])
    return br


def boundaries(corner: str, netlist: str, ports, slew_ns: float, rundir: Path, which=None) -> dict:
    """{trial name: (pass ps, fail ps)} of the capture trials (rise/fall_q0/q1, x = tau) and the
    pulse trials (high/low_q0/q1, x = width), `which` (names) or all."""
    ramp = ramp_ps(slew_ns)
    trials = capture_trials(ramp) + pulse_trials(ramp)
    if which is not None:
        trials = [t for t in trials if t.name in which]
    rundir = Path(rundir)
    return bisect(trials, lambda cases, tag: run_trials(corner, netlist, ports, ramp, cases,
                                                        rundir / tag, f"trials_{corner}_{tag}"))


# ---------------------------------------------------------------------------- Liberty values

def worst(values) -> float:
    """The worst (largest) of a constraint or capacitance over states."""
    values = list(values)
    if not values:
        raise SimError("worst of no values")
    return max(values)


def mean(values) -> float:
    values = list(values)
    if not values:
        raise SimError("mean of no values")
    return sum(values) / len(values)


def span(values) -> tuple[float, float]:
    values = list(values)
    if not values:
        raise SimError("range of no values")
    return min(values), max(values)


def setup_hold(bounds: dict, edge: str) -> tuple[float, float]:
    """(setup, hold) in ns of D's `edge` ("rise"/"fall"), each the worst over the stored Q:
    setup = the lead (-tau) at the captured end, hold = tau at the kept end."""
    qs = [bounds[f"{edge}_q{q}"] for q in (0, 1)]
    return worst(-p / 1000 for p, _ in qs), worst(f / 1000 for _, f in qs)


def pulse_width(bounds: dict, level: str) -> float:
    """Minimum CLK `level` ("high"/"low") time in ns, the worst over both directions of Q."""
    return worst(bounds[f"{level}_q{q}"][0] / 1000 for q in (0, 1))


def entries(m: dict) -> dict:
    """The Liberty values the bench gives, from measure()'s per-state results m:
    {(kind, ...): value} (pF, ns, pJ)."""
    out = {}
    for pin in INPUTS:
        c = m["charge"][pin]
        rise, fall = worst(c["rise_cap"].values()), worst(c["fall_cap"].values())
        out[("capacitance", pin, "capacitance")] = max(rise, fall)
        out[("capacitance", pin, "rise_capacitance")] = rise
        out[("capacitance", pin, "fall_capacitance")] = fall
        out[("capacitance", pin, "rise_capacitance_range")] = span(c["rise_cap"].values())
        out[("capacitance", pin, "fall_capacitance_range")] = span(c["fall_cap"].values())
    if "bounds" in m:
        for edge in ("rise", "fall"):
            if all(f"{edge}_q{q}" in m["bounds"] for q in (0, 1)):
                setup, hold = setup_hold(m["bounds"], edge)
                out[("setup_hold", "setup_rising", edge)] = setup
                out[("setup_hold", "hold_rising", edge)] = hold
        for level, kind in (("high", "rise"), ("low", "fall")):
            if all(f"{level}_q{q}" in m["bounds"] for q in (0, 1)):
                out[("min_pulse_width", kind)] = pulse_width(m["bounds"], level)
    c = m["charge"]["CLK"]
    for state in c["rise_power"]:
        out[("clk_internal_power", state, "rise")] = c["rise_power"][state]
        out[("clk_internal_power", state, "fall")] = c["fall_power"][state]
    for pin in ("D", "ENABLE"):
        c = m["charge"][pin]
        out[("input_internal_power", pin, "rise")] = mean(c["rise_energy"].values())
        out[("input_internal_power", pin, "fall")] = mean(c["fall_energy"].values())
    return out


# ---------------------------------------------------------------------------- a corner, whole

def measure(corner: str, netlist: str, ports, slew_ns: float, rundir: Path) -> dict:
    """Every per-state measurement at `corner`, serially: {"corner", "vdd", "slew_ns",
    "charge": {pin: charge_deck(...)}, "bounds": boundaries(...)}."""
    rundir = Path(rundir) / corner
    return {"corner": corner, "vdd": CORNERS[corner].vdd, "slew_ns": slew_ns,
            "charge": {pin: charge_deck(pin, corner, netlist, ports, slew_ns, rundir / f"charge_{pin}")
                       for pin in INPUTS},
            "bounds": boundaries(corner, netlist, ports, slew_ns, rundir / "trials")}


def task(args):
    """One piece of measure() for a process pool: ("charge", pin) or ("bounds", names or None)."""
    kind, what, corner, netlist, ports, slew_ns, rundir = args
    rundir = Path(rundir) / corner
    if kind == "charge":
        return charge_deck(what, corner, netlist, ports, slew_ns, rundir / f"charge_{what}")
    return boundaries(corner, netlist, ports, slew_ns, rundir / f"trials_{'_'.join(what or ['all'])}", what)


def report(m: dict) -> str:
    """Every measured value of one corner, per state, and the Liberty values they give."""
    out = [f"== {CELL} at {m['corner']} ({m['vdd']} V), slew {m['slew_ns']} ns"]
    for pin in INPUTS:
        c = m["charge"][pin]
        out.append(f"-- pin {pin}: capacitance fF (rise / fall) and cell-VDD energy fJ less leakage")
        for s in c["rise_cap"]:
            line = f"   {s:<22} cap {c['rise_cap'][s] * 1e3:8.3f} / {c['fall_cap'].get(s, math.nan) * 1e3:8.3f}"
            if pin != "CLK":
                line += f"   energy {c['rise_energy'][s] * 1e3:8.3f} / {c['fall_energy'][s] * 1e3:8.3f}"
            out.append(line)
        if pin == "CLK":
            out.append("   fall capacitance states: " + ", ".join(
                f"{s} {v * 1e3:.3f}" for s, v in c["fall_cap"].items()))
            out.append("-- CLK internal power fJ (rise / fall), quiet states")
            for s in c["rise_power"]:
                out.append(f"   {s:<22} {c['rise_power'][s] * 1e3:8.3f} / {c['fall_power'][s] * 1e3:8.3f}")
    if "bounds" in m:
        out.append("-- pass/fail boundaries, ps (pass end, fail end)")
        for k, (p, f) in m["bounds"].items():
            out.append(f"   {k:<10} {p:9.2f} {f:9.2f}")
    out.append("-- Liberty values (pF, ns, pJ)")
    for k, v in entries(m).items():
        out.append(f"   {' / '.join(k):<52} {v if isinstance(v, tuple) else f'{v:.6g}'}")
    return "\n".join(out)


def main(argv=None):
    """python tests/ff_libcheck.py [GDS] [RUNDIR]: every value at tt and ss, and at ff, printed."""
    from concurrent.futures import ProcessPoolExecutor
    import os
    argv = sys.argv[1:] if argv is None else argv
    root = Path(__file__).resolve().parents[1]
    gds = Path(argv[0]) if argv else root / "build" / "cells" / f"{CELL}.gds"
    rundir = Path(argv[1]) if len(argv) > 1 else root / "build" / "ff_libcheck"
    netlist, ports = extracted(gds, rundir / "pex")
    slew = constraint_slew_ns((root / "views" / f"{CORNERS['tt'].lib_name}.lib").read_text())
    corners = ("tt", "ss", "ff")
    tasks = [(k, w, c, netlist, ports, slew, str(rundir)) for c in corners
             for k, w in [("bounds", None)] + [("charge", p) for p in INPUTS]]
    with ProcessPoolExecutor(len(os.sched_getaffinity(0))) as ex:
        res = list(ex.map(task, tasks))
    for c in corners:
        m = {"corner": c, "vdd": CORNERS[c].vdd, "slew_ns": slew, "charge": {}}
        for t, r in zip(tasks, res):
            if t[2] == c:
                if t[0] == "charge":
                    m["charge"][t[1]] = r
                else:
                    m["bounds"] = r
        print(report(m))
        (rundir / f"{c}.json").write_text(json.dumps(
            {**m, "bounds": {k: list(v) for k, v in m["bounds"].items()}}, indent=1))


if __name__ == "__main__":
    main()
