"""An independent ngspice bench for the Liberty entries of the flip-flop nutile_cgcpeff_1, for the
tests (tests/test_ff_liberty.py): decks of its own on the Magic extraction, none of the
characterisation's code (nutile.bench.char*, nutile.bench.ff).

Every instance of a transient deck first stores its Q by a clocked capture (history(): CLK rises
with ENABLE = 0 and D = Q), then sets the other inputs to the state, then the measured event
follows. What is measured per corner, at one input slew (the CONSTRAINT_1x1 index of the
Liberty):

  pin capacitance (CLK, D, ENABLE): the charge the pin's source delivers on a rising edge (takes
      back on a falling one) from the start of its ramp until SETTLE_PS after the ramp, / VDD, in
      every state of the pin: every combination of the other two inputs at a rail and the stored
      Q (Q before the edge). One deck per pin, one instance per state.
  CLK internal power: in the six states where a CLK edge changes no output (ENABLE = 0 with
      D = Q, and the four ENABLE = 1 states), the energy drawn from the cell's VDD from the start
      of the CLK rise to the start of the fall (rise) and from the fall to the start of the next
      rise (fall), less the leakage of the state the window holds over the window. Taken from
      the CLK capacitance deck's instances (a fall changes no output in any state: the other two
      states' fall energy is measured too and printed, not compared).
  D and ENABLE internal power: per state, the cell-VDD energy of one input edge over the
      capacitance window, less the leakage of the state it settles to over that window.
  leakage (for the above): the VDD power in each of the 16 static states, from the operating
      point with the storage nodes held at the stored value. (A window's own late current is no
      leakage: 5 ns after a D edge some states still drew -5 nW at tt, against +0.8 nW at their
      operating point; nodes behind off devices settle over microseconds.)
  D against CLK: D changes (rises or falls) at an offset tau from CLK's 50 % crossing, with a
      stored Q of 0 and of 1 and D at the other value before the change. A D change early
      enough is captured, one late enough is not: the one boundary gives both constraints, the
      setup as the smallest lead (-tau) still captured, the hold as the smallest delay (tau)
      at which the value D held at the edge is what Q keeps. (Setup and hold of one edge and one
      stored Q are the two sides of that boundary; the Liberty takes the worst over stored Q of
      each, which need not be the same stored Q.)
  CLK minimum pulse width: the shortest CLK high time (50 %-50 %) of a pulse whose rising edge
      still captures D != Q, and the shortest low time before a rising edge that still
      captures D != Q, each for Q going 0 -> 1 and 1 -> 0, at every CLK slew of the Liberty's
      min_pulse_width table (mpw_slews_ns()). A pulse shorter than the ramp is a triangle
      (levels()): the bisection is not held to the ramp's length. The Liberty's figure does not
      go below the ramp (a pulse that never reaches the rail is not characterised, as in the
      kit's flip-flop, whose figures at slow slews are its ramps): full_swing() applies that to
      the bench's width before the two are compared, so at a slow slew where a triangle still
      captures both give the ramp, and at the fastest slew the cell's own figure is compared.

Pass/fail boundaries are bisected by count: STEPS halvings of a bracket (BRACKETS) to 1 ps, the
boundaries of a group (GROUPS) in the same decks (one instance per boundary, each with its own
sources); the first two decks check the ends of every bracket (the pass end must pass, the fail
end fail, else SimError). Q is read twice, READ_PS and READ_PS + RECHECK_PS after the latest
event, and compared with VDD/2: readings on opposite sides raise (not settled), and so does a
history that did not store the Q it was meant to.

Ramps are linear 0-100 % over slew / 0.6 (a Liberty slew is 20-80 %). Every run goes through
nutile.bench.ngspice.run (one thread); a failed run or a missing measurement raises there.
entries() turns the per-state results into Liberty values (the only place a worst-of, range or
mean is taken); liberty_value() reads the same entries from a Liberty text and compare() puts
the two side by side (TOLERANCE; and a constraint's rise and fall in the bench's order wherever
the bench's two are more than ORDER_NS apart).

`python tests/ff_libcheck.py [GDS] [RUNDIR]` prints every value at tt, ss and ff beside the
committed Liberty's.
"""
import itertools
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from nutile.bench.corners import CORNERS
from nutile.bench.ngspice import SimError, corner_header, run
from nutile.verify.extract import magic_extract
from nutile.views import liberty as L

CELL = "nutile_cgcpeff_1"
PORTS = ("D", "CLK", "ENABLE", "Q", "QN", "VDD", "VSS")
INPUTS = ("CLK", "D", "ENABLE")
SLEW_SHARE = 0.6            # 20-80 % of a linear ramp
CONSTRAINT_TEMPLATE = "CONSTRAINT_1x1"

SETTLE_PS = 2000.0          # an edge's charge and energy are integrated until this long after its ramp
TAIL_PS = 200.0             # settled: the source's charge over the window's last TAIL_PS is
TAIL_SHARE = 0.01           # at most this share of the window's charge
# leakage: a transient of LEAK_RUN_PS from the storage nodes' operating point; the VDD current is
# read as its mean over the two halves of the run's second half, which must agree within
# LEAK_SETTLED (the release of the held nodes takes nanoseconds to fade: the mean over 0.25-0.75 ns
# was 20-30 % low at tt)
LEAK_RUN_PS = 6000.0
LEAK_SETTLED = 0.01

# history every instance goes through: CLK rises at INIT_PS with ENABLE = 0 and D = the Q to
# store (captured), falls HIGH_PS later unless the state wants it high; the other inputs take
# their state at SET_PS; the measured event comes MEASURE_GAP_PS after their ramp (at ss the
# enhanced pulse after a captured 1 lasts ~1.7 ns from the rise: docs/cgcpeff.md)
INIT_PS = 200.0
HIGH_PS = 2000.0
SET_PS = 3000.0
MEASURE_GAP_PS = 1500.0
CLK_HALF_PS = 4500.0        # CLK deck: rise to fall and fall to the next rise
HOLD_PS = 3500.0            # D and ENABLE decks: a state held this long after each measured edge
GAP_PS = 250.0              # a D change in the CLK deck comes this long after the rise's charge window

# bisection brackets (pass end, fail end), ps: tau of D's change from CLK's 50 % crossing, and
# the pulse width; STEPS halvings of their 2048 ps: 1 ps
BRACKETS = {"capture": (-512.0, 1536.0), "pulse": (2048.0, 0.0)}
STEPS = 11
RESOLUTION_PS = 1.0
READ_PS = 3000.0            # Q read this long after the latest event a trial may hold
RECHECK_PS = 1000.0

# time steps. Charge and energy decks: gear integration (the trapezoidal rule leaves a source's
# current ringing over long steps, and the integrated charge with it), so the step follows the
# error estimate and tmax only caps the idle stretches; pass/fail decks (and the leakage deck)
# integrate no edge and only need the final state, at reltol 1e-3.
# Measured against the earlier settings (charge: reltol 1e-4, tmax 5 ps; pass/fail and leakage:
# reltol 1e-4, tmax 100 ps), every entry at tt, ss and ff on the flip-flop of 2026-12-21: the
# boundaries within one bisection resolution (1 ps), capacitances within 0.2 %, internal powers
# within 0.5 %, every comparison with the Liberty the same; 338 s of ngspice CPU against 684 s.
# minbreak and a run that goes on STOP_MARGIN_PS past its last measurement: without them ngspice
# stopped with "timestep too small" (step 1e-24 s) on a PWL corner or at the stop time, depending
# on tmax (seen at tmax 1 and 2 ps, not at 0.5, 1.5 or 5 ps)
CHARGE_TRAN = (".option method=gear reltol=1e-4 chgtol=1e-16 minbreak=1e-16", 1.0, 100.0)   # options, first step, tmax (ps)
CAPTURE_TRAN = (".option method=gear reltol=1e-3 chgtol=1e-16 minbreak=1e-16", 1.0, 500.0)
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
    lib = L._library(lib_text)
    m = L._one(rf"\blu_table_template\s*\(\s*{CONSTRAINT_TEMPLATE}\s*\)", lib, f"template {CONSTRAINT_TEMPLATE}")
    block = L._block(lib, m.end())[0]
    idx = []
    for key in ("index_1", "index_2"):
        vals = [L._numbers(v, f"{CONSTRAINT_TEMPLATE} {key}")
                for v in re.findall(rf'\b{key}\s*\(\s*"([^"]*)"\s*\)', block)]
        if len(vals) != 1 or len(vals[0]) != 1:
            raise L.LibertyError(f"{CONSTRAINT_TEMPLATE}: {key} is not one value: {vals}")
        idx.append(vals[0][0])
    if idx[0] != idx[1]:
        raise L.LibertyError(f"{CONSTRAINT_TEMPLATE}: index_1 {idx[0]} and index_2 {idx[1]} differ")
    return idx[0]


def ramp_ps(slew_ns: float) -> float:
    return slew_ns * 1000.0 / SLEW_SHARE


def mpw_slews_ns(lib_text: str) -> list[float]:
    """The CLK slews (ns) of the flip-flop's min_pulse_width table (index_1 of its high pulse)."""
    tables = L.group_tables(_timing_group(lib_text, "CLK", "min_pulse_width"), "rise_constraint",
                            f"{CELL}/CLK min_pulse_width")
    if len(tables) != 1:
        raise KeyError(f"{CELL}/CLK min_pulse_width: {len(tables)} rise_constraint tables, one expected")
    return [float(x) for x in tables[0][1][0]]


def full_swing(width_ns: float, slew_ns: float) -> float:
    """A minimum pulse width as the Liberty states it: no shorter than the ramp at that slew."""
    return max(width_ns, ramp_ps(slew_ns) / 1000.0)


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


@dataclass(frozen=True)
class Edge:
    """A measured edge of instance k: the pin's charge over [t0, t0 + ramp + SETTLE_PS] and the
    cell's VDD energy over [t0, energy_end]. `state`: the state before the edge; `after`: the
    state the window holds after it (all four inputs and Q: its leakage is subtracted);
    `quiet`: a CLK edge that changes no output."""
    k: int
    rising: bool
    t0: float
    energy_end: float
    state: str
    after: str
    quiet: bool = False


def charge_deck(pin: str, corner: str, netlist: str, ports, slew_ns: float, rundir: Path) -> dict:
    """Per state of `pin` (before the edge): {"rise_cap"/"fall_cap": {state: pF}, "edges": [one
    dict per edge: "edge", "state", "after" (the state the energy window holds), "quiet",
    "energy_pj" (drawn from the cell's VDD over the window), "window_ps"]}. The energy windows:
    D and ENABLE, the capacitance window; CLK, rise to fall and fall to the next rise.
    internal_energies() takes the leakage off."""
    vdd, ramp = CORNERS[corner].vdd, ramp_ps(slew_ns)
    t1 = _first_event(ramp)
    body, checks, edges = [], [], []
    if pin == "CLK":
        # instance (ENABLE e, D d, Q q): CLK rises at t1 (state before: e, d, q), D takes d2 in the
        # high phase, CLK falls at tf (state before: e, d2, q2), the fall window ends at tn where
        # the next rise would start. The quiet states (e = 1 or d = q) keep d2 = d, so both
        # windows of one instance belong to the same state.
        tf, tn = t1 + CLK_HALF_PS, t1 + 2 * CLK_HALF_PS
        t_d2 = t1 + ramp + SETTLE_PS + GAP_PS           # after the rise's charge window
        for k, (e, d, q) in enumerate(itertools.product((0, 1), repeat=3)):
            q2 = q if e else d
            d2 = d if (e or d == q) else q
            clk, dd, en = history(q, clk_high=False, set_d=d, set_en=e)
            clk += [(t1, 1), (tf, 0)]
            if d2 != d:
                dd.append((t_d2, d2))
            body += instance(k, ports, Stimulus((0, clk), (q, dd), (0, en)), vdd, ramp)
            quiet = e == 1 or d == q
            # a falling CLK edge changes no output in any state: every fall window is quiet
            edges += [Edge(k, True, t1, tf, state_name(ENABLE=e, D=d, Q=q),
                           state_name(ENABLE=e, CLK=1, D=d2, Q=q2), quiet),
                      Edge(k, False, tf, tn, state_name(ENABLE=e, D=d2, Q=q2),
                           state_name(ENABLE=e, CLK=0, D=d2, Q=q2), True)]
            checks += [(k, t1 - 100, q), (k, tf - 100, q2), (k, tn - 100, q2)]
        tstop = tn
    else:
        # instance (the other two inputs, Q q): the pin toggles at t1 and back at t2 with the
        # state held
        t2, tstop = t1 + HOLD_PS, t1 + 2 * HOLD_PS
        others = [p for p in INPUTS if p != pin]
        for k, (a, b, q) in enumerate(itertools.product((0, 1), repeat=3)):
            lv = dict(zip(others, (a, b)))
            clk, dd, en = history(q, clk_high=bool(lv["CLK"]), set_d=lv.get("D"),
                                  set_en=lv.get("ENABLE", 0))
            if pin == "D":
                first = 1 - q                  # D leaves the stored value and comes back
                dd = [(t1, first), (t2, q)]
            else:
                first = 1
                en = [(t1, 1), (t2, 0)]
            body += instance(k, ports, Stimulus((0, clk), (q, dd), (0, en)), vdd, ramp)
            state = state_name(**{o: lv[o] for o in others}, Q=q)
            win = ramp + SETTLE_PS
            for t0, level in ((t1, first), (t2, 1 - first)):
                after = state_name(**{"ENABLE": lv.get("ENABLE", level), "CLK": lv["CLK"],
                                      "D": lv.get("D", level), "Q": q})
                edges.append(Edge(k, bool(level), t0, t0 + win, state, after))
            checks += [(k, t1 - 100, q), (k, t2 - 100, q), (k, tstop - 100, q)]
    src = {"CLK": "Vclk", "D": "Vd", "ENABLE": "Ven"}[pin]
    meas = []
    for n, g in enumerate(edges):
        end = g.t0 + ramp + SETTLE_PS
        meas += [f".meas tran c{n} INTEG i({src}{g.k}) FROM={g.t0:.4f}p TO={end:.4f}p",
                 f".meas tran t{n} INTEG i({src}{g.k}) FROM={end - TAIL_PS:.4f}p TO={end:.4f}p",
                 f".meas tran e{n} INTEG i(Vvdd{g.k}) FROM={g.t0:.4f}p TO={g.energy_end:.4f}p"]
    meas += [f".meas tran q{n} FIND v(q{k}) AT={t:.4f}p" for n, (k, t, _) in enumerate(checks)]
    r = run(deck(f"{CELL} {pin} charge and energy, {corner}", corner, netlist, body + meas, tstop,
                 CHARGE_TRAN), Path(rundir), f"charge_{pin}_{corner}")

    out = {"rise_cap": {}, "fall_cap": {}, "edges": []}
    bad = [f"instance {k} at {t:g} ps: Q {r[f'q{n}']:.3f} V, the history meant Q = {want}"
           for n, (k, t, want) in enumerate(checks) if q_reading(r, f"q{n}", vdd) != want]
    for n, g in enumerate(edges):
        c, tail = r[f"c{n}"], r[f"t{n}"]
        if abs(tail) > TAIL_SHARE * abs(c):
            bad.append(f"{pin} {'rise' if g.rising else 'fall'} at {g.state}: not settled {SETTLE_PS:g} ps "
                       f"after the ramp (last {TAIL_PS:g} ps {tail:.3e} C of {c:.3e} C)")
        edge = "rise" if g.rising else "fall"
        # a rising edge's source delivers charge (its current is negative), a falling one's takes it
        out[f"{edge}_cap"][g.state] = (-c if g.rising else c) / vdd * 1e12
        out["edges"].append({"edge": edge, "state": g.state, "after": g.after, "quiet": g.quiet,
                             "energy_pj": -vdd * r[f"e{n}"] * 1e12, "window_ps": g.energy_end - g.t0})
    if bad:
        raise SimError(f"{CELL} {pin} charge deck ({corner}): " + "; ".join(bad))
    return out


def leakage_deck(corner: str, netlist: str, ports, rundir: Path) -> dict:
    """{state: pW}: the cell's VDD power in every static state (ENABLE, CLK, D, Q): a transient of
    LEAK_RUN_PS from the operating point with the storage nodes and outputs held at the stored
    value (.ic: a .nodeset was lost to ngspice's gmin stepping, every state landed on Q = 0).
    Q not on the stored side, or a current that still moves (see LEAK_SETTLED), raises."""
    vdd = CORNERS[corner].vdd
    body, meas, states = [], [], []
    for k, (e, c, d, q) in enumerate(itertools.product((0, 1), repeat=4)):
        body += instance(k, ports, Stimulus((c, ()), (d, ()), (e, ())), vdd, 1.0)
        # QI holds Q's polarity, QBI its inverse (the schematic's names, kept by the extraction)
        body.append(f".ic v(x{k}.qi)={vdd * q} v(x{k}.qbi)={vdd * (1 - q)} v(q{k})={vdd * q} "
                    f"v(qn{k})={vdd * (1 - q)}")
        half, three = LEAK_RUN_PS / 2, LEAK_RUN_PS * 3 / 4
        meas += [f".meas tran la{k} AVG i(Vvdd{k}) FROM={half:g}p TO={three:g}p",
                 f".meas tran lb{k} AVG i(Vvdd{k}) FROM={three:g}p TO={LEAK_RUN_PS:g}p",
                 f".meas tran q{k} FIND v(q{k}) AT={LEAK_RUN_PS:g}p",
                 f".meas tran qn{k} FIND v(qn{k}) AT={LEAK_RUN_PS:g}p"]
        states.append((k, state_name(ENABLE=e, CLK=c, D=d, Q=q), q))
    r = run(deck(f"{CELL} leakage per state, {corner}", corner, netlist, body + meas, LEAK_RUN_PS,
                 CAPTURE_TRAN), Path(rundir), f"leakage_{corner}")
    bad = [f"{s}: Q {r[f'q{k}']:.3f} V, QN {r[f'qn{k}']:.3f} V, stored Q = {q}" for k, s, q in states
           if q_reading(r, f"q{k}", vdd) != q or q_reading(r, f"qn{k}", vdd) != 1 - q]
    bad += [f"{s}: VDD current {r[f'la{k}']:.4e} A then {r[f'lb{k}']:.4e} A, not settled" for k, s, _ in states
            if abs(r[f"la{k}"] - r[f"lb{k}"]) > LEAK_SETTLED * abs(r[f"lb{k}"])]
    if bad:
        raise SimError(f"{CELL} leakage deck ({corner}): " + "; ".join(bad))
    return {s: -vdd * r[f"lb{k}"] * 1e12 for k, s, _ in states}


def internal_energies(charge: dict, leak: dict, pin: str) -> dict:
    """The cell-VDD energy of each measured edge less the leakage of the state its window holds
    over the window (pJ): {"rise_energy"/"fall_energy": {state: pJ}} for D and ENABLE (every
    state), {"rise_power"/"fall_power": {state: pJ}} for CLK (quiet edges only)."""
    kind = "power" if pin == "CLK" else "energy"
    out = {f"rise_{kind}": {}, f"fall_{kind}": {}}
    for g in charge["edges"]:
        if pin == "CLK" and not g["quiet"]:
            continue
        out[f"{g['edge']}_{kind}"][g["state"]] = g["energy_pj"] - leak[g["after"]] * g["window_ps"] * 1e-12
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
    the change: pass = the new value captured. BRACKETS["capture"]: the early end must pass,
    the late one fail."""
    early, late = BRACKETS["capture"]
    t50 = SET_PS + ramp + MEASURE_GAP_PS - early + ramp / 2     # the measured CLK edge's 50 % point
    out = []
    for new, q in itertools.product((1, 0), (0, 1)):
        def stim(tau, new=new, q=q):
            clk, dd, en = history(q, clk_high=False, set_d=1 - new)
            return Stimulus((0, clk + [(t50 - ramp / 2, 1)]), (q, dd + [(t50 + tau - ramp / 2, new)]), (0, en))
        out.append(Trial(f"{'rise' if new else 'fall'}_q{q}", stim, q, t50 + early - ramp, new,
                         t50 + late + ramp, early, late))
    return out


def pulse_trials(ramp: float) -> list[Trial]:
    """Minimum pulse width: Q stored, D = 1 - Q set before the measured pulse; pass = captured.
    high: CLK (low) rises and falls w later (50 %-50 %); low: CLK (high since the history's
    capture) falls and rises w later. BRACKETS["pulse"]: the long end must pass, 0 fail."""
    t0 = SET_PS + ramp + MEASURE_GAP_PS      # start of the measured pulse's first ramp
    longest, shortest = BRACKETS["pulse"]
    out = []
    for high, q in itertools.product((True, False), (0, 1)):
        def stim(w, high=high, q=q):
            clk, dd, en = history(q, clk_high=not high, set_d=1 - q)
            clk += [(t0, 1), (t0 + w, 0)] if high else [(t0, 0), (t0 + w, 1)]
            return Stimulus((0, clk), (q, dd), (0, en))
        out.append(Trial(f"{'high' if high else 'low'}_q{q}", stim, q, t0 - 100, 1 - q,
                         t0 + longest + ramp, longest, shortest))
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
    the same runs. The first two runs check the ends: a pass end that fails or a fail end that
    passes raises, and so does a bracket that `steps` halvings leave wider than RESOLUTION_PS."""
    wide = [t.name for t in trials if abs(t.pass_end - t.fail_end) / 2 ** steps > RESOLUTION_PS]
    if wide:
        raise ValueError(f"{steps} halvings leave the bracket of {', '.join(wide)} wider than {RESOLUTION_PS} ps")
    # the ends in two runs, not one deck of twice the instances: CPU time grows faster than the
    # instance count
    ok_pass = runner([(t, t.pass_end) for t in trials], "pass_ends")
    ok_fail = runner([(t, t.fail_end) for t in trials], "fail_ends")
    wrong = [f"{t.name}: pass end {t.pass_end:g} ps fails" for t, ok in zip(trials, ok_pass) if not ok]
    wrong += [f"{t.name}: fail end {t.fail_end:g} ps passes" for t, ok in zip(trials, ok_fail) if ok]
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
    """The Liberty values the bench gives, from one corner's per-state results m (measure_all()):
    {(kind, ...): value} (pF, ns, pJ; a range as (min, max)). The worst-of, range and mean over
    states are taken here and nowhere else."""
    out = {}
    for pin in INPUTS:
        c = m["charge"][pin]
        rise, fall = worst(c["rise_cap"].values()), worst(c["fall_cap"].values())
        out[("capacitance", pin, "capacitance")] = worst((rise, fall))
        out[("capacitance", pin, "rise_capacitance")] = rise
        out[("capacitance", pin, "fall_capacitance")] = fall
        out[("capacitance", pin, "rise_capacitance_range")] = span(c["rise_cap"].values())
        out[("capacitance", pin, "fall_capacitance_range")] = span(c["fall_cap"].values())
    for edge in ("rise", "fall"):
        setup, hold = setup_hold(m["bounds"], edge)
        out[("setup_hold", "setup_rising", edge)] = setup
        out[("setup_hold", "hold_rising", edge)] = hold
    for slew, bounds in m["pulse"].items():
        for level, edge in (("high", "rise"), ("low", "fall")):
            out[("min_pulse_width", edge, slew)] = full_swing(pulse_width(bounds, level), slew)
    c = m["charge"]["CLK"]
    for state in c["rise_power"]:           # the states in which neither CLK edge changes an output
        out[("clk_internal_power", state, "rise")] = c["rise_power"][state]
        out[("clk_internal_power", state, "fall")] = c["fall_power"][state]
    for pin in ("D", "ENABLE"):
        c = m["charge"][pin]
        out[("input_internal_power", pin, "rise")] = mean(c["rise_energy"].values())
        out[("input_internal_power", pin, "fall")] = mean(c["fall_energy"].values())
    return out


# ---------------------------------------------------------------------------- the Liberty beside it

KINDS = ("capacitance", "setup_hold", "min_pulse_width", "clk_internal_power", "input_internal_power")
TOLERANCE = 0.10            # the Liberty within 10 % of the bench
# a constraint's rise and fall in the bench's order wherever the bench's two stand further apart
# than this (ns: ten of its bisection's resolutions): a swapped edge is caught even where the two
# lie within TOLERANCE of each other
ORDER_NS = 10 * RESOLUTION_PS / 1000


def _timing_group(text: str, pin: str, timing_type: str) -> str:
    gs = [g for g in L.groups(text, CELL, pin, "timing")
          if L.group_attr(g, "timing_type") == timing_type and L.group_attr(g, "related_pin") == "CLK"]
    if len(gs) != 1:
        raise KeyError(f"{CELL}/{pin}: {len(gs)} timing groups {timing_type} related to CLK, one expected")
    return gs[0]


def when_terms(expr: str) -> frozenset:
    """A 'when' product as its set of literals ('!ENABLE*D*Q' == 'D*!ENABLE*Q')."""
    return frozenset(t for t in re.split(r"[\s*&]+", expr) if t)


def _power_group(text: str, pin: str, state: str | None) -> str:
    """The pin's one internal_power group with `when` equal to state (None: the one without)."""
    gs = L.groups(text, CELL, pin, "internal_power")
    gs = [g for g in gs if (L.group_attr(g, "when") is None if state is None
                            else when_terms(L.group_attr(g, "when") or "") == when_terms(state))]
    if len(gs) != 1:
        what = f"when {state}" if state else "without when"
        raise KeyError(f"{CELL}/{pin}: {len(gs)} internal_power groups {what}, one expected")
    return gs[0]


def _one_point(group: str, kind: str, name: str, slew_ns: float) -> float:
    """The value of table `kind` in `group` at the bench's slew: a 1-point table (1 x 1 for a
    constraint) whose index is that slew, or the point of a larger table whose index holds it."""
    tables = L.group_tables(group, re.escape(kind), name)
    if len(tables) != 1:
        raise KeyError(f"{name}: {len(tables)} {kind} tables, one expected")
    i1, i2, v = tables[0][1]
    at = []
    for idx in (i1, i2):
        if idx is None:
            continue
        hit = [j for j, x in enumerate(idx) if abs(x - slew_ns) <= 1e-9]
        if not hit:
            raise L.LibertyError(f"{name}: {kind} index ({', '.join(map(str, idx))}) lacks the bench's slew {slew_ns}")
        at.append(hit[0])
    return float(v[at[0], at[1]] if len(at) == 2 else v[0, at[0]])


def liberty_value(text: str, key: tuple, slew_ns: float):
    """The Liberty's value for a bench entry `key` (see entries()). KeyError when the Liberty lacks
    it, LibertyError (a ValueError) when it cannot be read."""
    kind = key[0]
    if kind == "capacitance":
        _, pin, attr = key
        if attr.endswith("_range"):
            own = L._own(L.pin_block(text, CELL, pin))
            ms = re.findall(rf"\b{attr}\s*\(([^)]*)\)\s*;", own)
            if len(ms) != 1:
                raise KeyError(f"{CELL}/{pin}: {len(ms)} {attr} statements, one expected")
            lo_hi = L._numbers(ms[0], f"{CELL}/{pin} {attr}")
            if len(lo_hi) != 2:
                raise L.LibertyError(f"{CELL}/{pin} {attr}: {len(lo_hi)} numbers, (min, max) expected")
            return tuple(lo_hi)
        return float(L.pin_attr(text, CELL, pin, attr))
    if kind == "setup_hold":
        _, timing_type, edge = key
        return _one_point(_timing_group(text, "D", timing_type), f"{edge}_constraint",
                          f"{CELL}/D {timing_type}", slew_ns)
    if kind == "min_pulse_width":
        _, edge, slew = key
        return _one_point(_timing_group(text, "CLK", "min_pulse_width"), f"{edge}_constraint",
                          f"{CELL}/CLK min_pulse_width", slew)
    if kind == "clk_internal_power":
        _, state, edge = key
        return _one_point(_power_group(text, "CLK", state), f"{edge}_power",
                          f"{CELL}/CLK internal_power when {state}", slew_ns)
    if kind == "input_internal_power":
        _, pin, edge = key
        return _one_point(_power_group(text, pin, None), f"{edge}_power", f"{CELL}/{pin} internal_power", slew_ns)
    raise ValueError(f"no such entry kind: {kind}")


def compare(bench: dict, text: str, kind: str, slew_ns: float) -> list[str]:
    """Every disagreement of the Liberty `text` with the bench's entries of `kind`: a value more
    than TOLERANCE of the bench's away, or one the Liberty lacks or garbles. [] = agreement."""
    out = []
    keys = [k for k in bench if k[0] == kind]
    if not keys:
        return [f"{kind}: the bench has no entries"]
    for key in keys:
        name = " ".join(map(str, key[1:]))
        try:
            lib = liberty_value(text, key, slew_ns)
        except (KeyError, ValueError) as e:
            out.append(f"{name}: {e}")
            continue
        want = bench[key]
        pairs = zip(lib, want) if isinstance(want, tuple) else [(lib, want)]
        if any(abs(a - b) > TOLERANCE * abs(b) for a, b in pairs):
            out.append(f"{name}: Liberty {lib}, bench {want}")
    if kind == "setup_hold":
        out += _edge_order(bench, text, slew_ns)
    return out


def _edge_order(bench: dict, text: str, slew_ns: float) -> list[str]:
    """Each constraint whose bench rise and fall stand more than ORDER_NS apart: the Liberty's rise
    and fall in the same order (a value the Liberty lacks is reported by compare())."""
    out = []
    for timing_type in sorted({k[1] for k in bench if k[0] == "setup_hold"}):
        b = {e: bench.get(("setup_hold", timing_type, e)) for e in ("rise", "fall")}
        if None in b.values() or abs(b["rise"] - b["fall"]) <= ORDER_NS:
            continue
        try:
            lib = {e: liberty_value(text, ("setup_hold", timing_type, e), slew_ns) for e in ("rise", "fall")}
        except (KeyError, ValueError):
            continue
        if (lib["rise"] > lib["fall"]) != (b["rise"] > b["fall"]):
            out.append(f"{timing_type}: Liberty rise {lib['rise']} / fall {lib['fall']} in the other order than "
                       f"the bench's {b['rise']} / {b['fall']}")
    return out


# ---------------------------------------------------------------------------- corners, whole

# the pass/fail boundaries in two groups of four instances a deck: a deck's CPU time grew faster
# than its instance count (tt: 11 s for one boundary, 45 s for four, 107 s for all eight)
GROUPS = {"capture": ("rise_q0", "rise_q1", "fall_q0", "fall_q1"),
          "pulse": ("high_q0", "high_q1", "low_q0", "low_q1")}


def tasks(corners, netlist: str, ports, slews: dict, rundir: Path, mpw_slews: dict) -> list[tuple]:
    """The independent pieces of every corner's measurement, for task(): the capture boundaries,
    charges and leakage at the corner's slew (slews[c], ns), the pulse boundaries at each of
    mpw_slews[c]."""
    return [(kind, what, c, netlist, ports, slews[c], str(rundir)) for c in corners
            for kind, what in [("bounds", "capture")] + [("charge", p) for p in INPUTS] + [("leakage", None)]] + \
        [("bounds", "pulse", c, netlist, ports, s, str(rundir)) for c in corners for s in mpw_slews[c]]


def task(args):
    """One piece: ("charge", pin) -> charge_deck(), ("bounds", group) -> boundaries(),
    ("leakage", None) -> leakage_deck()."""
    kind, what, corner, netlist, ports, slew_ns, rundir = args
    rundir = Path(rundir) / corner
    if kind == "leakage":
        return leakage_deck(corner, netlist, ports, rundir / "leakage")
    if kind == "charge":
        return charge_deck(what, corner, netlist, ports, slew_ns, rundir / f"charge_{what}")
    return boundaries(corner, netlist, ports, slew_ns, rundir / f"trials_{what}_{slew_ns:g}", GROUPS[what])


def measure_all(corners, netlist: str, ports, slews: dict, rundir: Path, workers: int, mpw_slews: dict) -> dict:
    """{corner: {"corner", "vdd", "slew_ns", "leak_pw": leakage_deck(), "charge": {pin:
    charge_deck() with internal_energies()}, "bounds": {capture trial: (pass, fail)}, "pulse":
    {CLK slew: {pulse trial: (pass, fail)}}}}, each corner at its slew (slews[corner], ns) and the
    pulses at mpw_slews[corner], the pieces run in `workers` processes (each ngspice run
    single-threaded)."""
    from concurrent.futures import ProcessPoolExecutor
    todo = tasks(corners, netlist, ports, slews, rundir, mpw_slews)
    with ProcessPoolExecutor(workers) as ex:
        done = list(ex.map(task, todo))
    out = {c: {"corner": c, "vdd": CORNERS[c].vdd, "slew_ns": slews[c], "charge": {}, "bounds": {}, "pulse": {}}
           for c in corners}
    for (kind, what, c, _n, _p, slew, _r), r in zip(todo, done):
        if kind == "charge":
            out[c]["charge"][what] = r
        elif kind == "leakage":
            out[c]["leak_pw"] = r
        elif what == "pulse":
            out[c]["pulse"][slew] = r
        else:
            out[c]["bounds"].update(r)
    for m in out.values():
        for pin, charge in m["charge"].items():
            charge.update(internal_energies(charge, m["leak_pw"], pin))
    return out


def report(m: dict, lib_text: str | None = None) -> str:
    """Every measured value of one corner, per state, and the Liberty values they give (beside
    the Liberty's own, if given)."""
    ff = lambda v: f"{v * 1e3:8.3f}"
    out = [f"== {CELL} at {m['corner']} ({m['vdd']} V), slew {m['slew_ns']} ns (ramp {ramp_ps(m['slew_ns']):.1f} ps)"]
    for pin in INPUTS:
        c = m["charge"][pin]
        out.append(f"-- pin {pin}, per state before the edge: capacitance fF rise / fall"
                   + ("" if pin == "CLK" else ", cell-VDD energy less leakage fJ rise / fall"))
        for s in c["rise_cap"]:
            line = f"   {s:<16} {ff(c['rise_cap'][s])} / {ff(c['fall_cap'][s])}"
            if pin != "CLK":
                line += f"   {ff(c['rise_energy'][s])} / {ff(c['fall_energy'][s])}"
            out.append(line)
        if pin == "CLK":
            out.append("-- CLK internal power fJ rise / fall per state (rise: quiet states only)")
            out += [f"   {s:<16} {ff(c['rise_power'][s]) if s in c['rise_power'] else '       -'} / "
                    f"{ff(c['fall_power'][s])}" for s in c["fall_power"]]
    out.append("-- pass/fail boundaries ps: pass end, fail end (rise/fall: tau of D's change; high/low: width)")
    out += [f"   {k:<8} {p:8.1f} {f:8.1f}" for k, (p, f) in m["bounds"].items()]
    for slew, b in m["pulse"].items():
        out.append(f"   CLK slew {slew} ns (ramp {ramp_ps(slew):.1f} ps):")
        out += [f"   {k:<8} {p:8.1f} {f:8.1f}" for k, (p, f) in b.items()]
    leak = m["leak_pw"]
    out.append("-- leakage pW (VDD power at the operating point)" + ("   | Liberty leakage_power" if lib_text else ""))
    for s in sorted(leak):
        line = f"   {s:<22} {leak[s]:10.1f}"
        if lib_text:
            try:
                line += f"   | {_leakage(lib_text, s):10.1f}"
            except (KeyError, ValueError) as e:
                line += f"   ({e})"
        out.append(line)
    out.append("-- Liberty entries (pF, ns, pJ): bench" + ("   | Liberty" if lib_text else ""))
    for k, v in entries(m).items():
        line = f"   {' '.join(map(str, k)):<44} {_fmt(v):<24}"
        if lib_text:
            try:
                line += f" | {_fmt(liberty_value(lib_text, k, m['slew_ns']))}"
            except (KeyError, ValueError) as e:
                line += f" | ({e})"
        out.append(line)
    return "\n".join(out)


def _fmt(v) -> str:
    return f"({v[0]:.6g}, {v[1]:.6g})" if isinstance(v, tuple) else f"{v:.6g}"


def _leakage(lib_text: str, state: str) -> float:
    """The cell's leakage_power value for `state` (a 'when' product)."""
    cb = L.cell_block(lib_text, CELL)
    own = L._own(cb)
    for gm in re.finditer(r"\bleakage_power\s*\(\s*\)", own):
        g = L._block(cb, gm.end())[0]
        if when_terms(L.group_attr(g, "when") or "") == when_terms(state):
            return float(L.group_attr(g, "value"))
    raise KeyError(f"no leakage_power when {state}")


def main(argv=None):
    """python tests/ff_libcheck.py [GDS] [RUNDIR]: every value at tt, ss and ff beside the
    committed Liberty's, printed (run it under taskset: one process per core it may use)."""
    import os
    import time
    argv = sys.argv[1:] if argv is None else argv
    root = Path(__file__).resolve().parents[1]
    gds = Path(argv[0]) if argv else root / "build" / "cells" / f"{CELL}.gds"
    rundir = Path(argv[1]) if len(argv) > 1 else root / "build" / "ff_libcheck"
    netlist, ports = extracted(gds, rundir / "pex")
    corners = ("tt", "ss", "ff")
    libs = {c: (root / "views" / f"{CORNERS[c].lib_name}.lib").read_text() for c in corners}
    slews = {c: constraint_slew_ns(libs[c]) for c in corners}
    mpw = {c: mpw_slews_ns(libs[c]) for c in corners}
    t0 = time.time()
    res = measure_all(corners, netlist, ports, slews, rundir, len(os.sched_getaffinity(0)), mpw)
    for c, m in res.items():
        print(report(m, libs[c]))
        for kind in KINDS:
            bad = compare(entries(m), libs[c], kind, slews[c])
            print(f"   {kind}: {'agrees' if not bad else f'{len(bad)} disagreement(s)'}")
        (rundir / f"{c}.json").write_text(json.dumps(m, indent=1))
    print(f"({time.time() - t0:.0f} s)")


if __name__ == "__main__":
    main()
