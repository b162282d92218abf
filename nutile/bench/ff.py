"""Pre-layout (or post-extraction) benches for edge-triggered flip-flops.

A bench takes a `Dut` (subckt text + its port order, so an extracted netlist can replace the
schematic) and a corner, writes one ngspice deck per run in its own folder and reads `.meas`.
Stimulus: ideal 40 ps PWL edges through a two-inverter driver (kit inv_1 sizes) on every input,
so the cell sees a realistic slew and its pin load is felt; Q and QN carry LOAD_F each.
Timing references are the cell pins (driver outputs), 50 % of VDD.
A run that fails or does not converge raises SimError; callers report it as FAILED.
"""
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from nutile.bench.corners import CORNERS
from nutile.bench.ngspice import SimError, corner_header, run
from nutile.netlists import load, to_ngspice

PERIOD = 2e-9          # 500 MHz, the paper's operating frequency
EDGE = 40e-12          # source edge before the driver
LOAD_F = 5e-15         # on Q and on QN
T0 = 1e-9              # first rising clock edge
SAMPLE = 0.9e-9        # function(): Q and QN read this long after each clock source edge

# bench net for each port name a flip-flop subckt may have ("vdut": the cell's own supply)
PIN_NET = {"D": "d", "CLK": "clk", "ENABLE": "en", "Q": "q", "QN": "qn", "Q_N": "qn",
           "RESET_B": "vdut", "VDD": "vdut", "VSS": "0"}


@dataclass(frozen=True)
class Dut:
    name: str            # subckt name
    text: str            # ngspice text that defines it (subckt or .include)
    ports: tuple         # subckt port order
    z_node: str | None   # internal pulse node (bench b), None if the cell has none
    transistors: int
    state: tuple = ()    # internal (node, polarity) pairs: +1 holds Q, -1 holds QN (leakage DC)

    @property
    def has_enable(self):
        return "ENABLE" in self.ports


def count_transistors(text: str) -> int:
    return sum(1 for l in text.splitlines()
               if l.split() and l.split()[0][0] in "MmXx" and re.search(r"sg13_\w*mos", l.lower()))


def cgcpeff(text: str | None = None, ports=("D", "CLK", "ENABLE", "Q", "QN", "VDD", "VSS"),
            z_node="z", state=(("qi", 1), ("qbi", -1))) -> Dut:
    """The CGCPEFF schematic, or `text` (e.g. an extracted netlist in CDL style; pass the names
    its pulse and storage nets got)."""
    text = text if text is not None else load("nutile_cgcpeff_1")
    name = next(l.split()[1] for l in text.splitlines() if l.lower().startswith(".subckt"))
    return Dut(name, to_ngspice(text), tuple(ports), z_node, count_transistors(text), tuple(state))


def kit_dfrbp() -> Dut:
    """The kit's sg13g2_dfrbp_1, read in place through ngspice's sourcepath (RESET_B tied high)."""
    from nutile.pdk import stdcell
    lib = stdcell("spice", "sg13g2_stdcell.spice").read_text()
    start = lib.index(".subckt sg13g2_dfrbp_1 ")
    body = lib[start:lib.index(".ends", start)]
    ports = tuple(body.splitlines()[0].split()[2:])
    # slave latch net5 (= Q) / net2, master net4 (= Q once Q = D) / net6: kit net names
    state = (("net5", 1), ("net2", -1), ("net4", 1), ("net6", -1))
    return Dut("sg13g2_dfrbp_1", ".include sg13g2_stdcell.spice\n", ports, None,
               count_transistors(body), state)


# ---------------------------------------------------------------- deck building
def pwl(levels, times, vdd):
    """Piecewise-linear source stepping to levels[i] at times[i] with EDGE ramps (driver input)."""
    pts, v = [(0.0, levels[0] * vdd)], levels[0]
    for t, lv in zip(times[1:], levels[1:]):
        if lv != v:
            pts += [(t, v * vdd), (t + EDGE, lv * vdd)]
            v = lv
    return "PWL(" + " ".join(f"{t:.4e} {x:.4g}" for t, x in pts) + ")"


def clock(n_edges, vdd, high_after=None):
    """Clock with rising edges at T0 + k*PERIOD; stays high after the last edge if high_after."""
    times, levels = [0.0], [0]
    for k in range(n_edges):
        t = T0 + k * PERIOD
        times += [t, t + PERIOD / 2]
        levels += [1, 0 if not (high_after and k == n_edges - 1) else 1]
    return times, levels


DRIVER = """.subckt drv a y vd
* two inverters with the kit's inv_1 sizes: a realistic edge at the cell pin
XMN1 m a 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMP1 m a vd vd sg13_lv_pmos w=1.12u l=0.13u
XMN2 y m 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMP2 y m vd vd sg13_lv_pmos w=1.12u l=0.13u
.ends drv
"""


def deck(dut: Dut | None, corner: str, waves: dict, tstop: float, meas: list[str],
         analysis: str | None = None) -> str:
    """waves: bench net -> (times, levels). dut None: drivers only (to subtract pin power).
    analysis: replaces the default transient (1 ps step, 5 ps largest step)."""
    vdd = CORNERS[corner].vdd
    out = [corner_header(corner), DRIVER]
    if dut:
        out.append(dut.text)
    out += ["Vdut vdut 0 {vdd}", "Vdrv vdrv 0 {vdd}"]
    for net, (times, levels) in waves.items():
        if dut and net == "en" and not dut.has_enable:
            continue
        out += [f"V{net} {net}_src 0 {pwl(levels, times, vdd)}", f"Xdrv_{net} {net}_src {net} vdrv drv"]
    if dut:
        nets = " ".join(PIN_NET[p.upper()] for p in dut.ports)
        out += [f"Xdut {nets} {dut.name}", f"Cq q 0 {LOAD_F}", f"Cqn qn 0 {LOAD_F}"]
    out += [analysis or f".tran 1p {tstop:.4e} 0 5p"] + meas + [".end"]
    return "\n".join(out) + "\n"


def vmid(corner):
    return CORNERS[corner].vdd / 2


# ---------------------------------------------------------------- (a) function
def function_cycles(with_enable: bool):
    """(d, en) per clock edge: every D transition 0->0 0->1 1->1 1->0, then ENABLE high with D
    opposite to Q (nothing may be captured), then normal again."""
    cyc = [(d, 0) for d in (0, 1, 1, 0, 0, 1, 0, 1)]
    if with_enable:
        cyc += [(0, 1), (0, 1), (1, 1), (0, 1), (0, 0), (1, 1), (1, 0)]
    return cyc


def expected_q(cycles):
    """Behaviour of nutile_cgcpeff_1.v: Q <= D at a rising edge when ENABLE is low."""
    q, out = None, []
    for d, en in cycles:
        q = d if not en else q
        out.append(q)
    return out


def verilog_q(cycles, workdir) -> list:
    """Q after each rising edge from the Verilog model under iverilog (cross-check of expected_q).
    ValueError unless iverilog and vvp exit 0 and vvp prints one 0/1 per edge (x, z, too few)."""
    import subprocess
    from importlib.resources import files
    model = files("nutile.cells") / "nutile_cgcpeff_1.v"
    steps = "".join(f"  D={d}; ENABLE={en}; #5 CLK=1; #1 $display(\"q %b\", Q); #4 CLK=0;\n"
                    for d, en in cycles)
    tb = ("`timescale 1ns/1ps\nmodule tb; reg D=0, CLK=0, ENABLE=0; wire Q, QN;\n"
          "nutile_cgcpeff_1 u(D, CLK, ENABLE, Q, QN);\ninitial begin\n" + steps +
          "  $finish;\nend\nendmodule\n")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "tb.v").write_text(tb)
    for cmd in (["iverilog", "-g2012", "-o", "tb.vvp", "tb.v", str(model)], ["vvp", "-n", "tb.vvp"]):
        p = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True)
        if p.returncode != 0:
            raise ValueError(f"{model}: {cmd[0]} exited with code {p.returncode}: {p.stderr.strip()[-300:]}")
    rows = [l.split()[1:] for l in p.stdout.splitlines() if l.split()[:1] == ["q"]]
    if len(rows) != len(cycles) or any(r not in (["0"], ["1"]) for r in rows):
        raise ValueError(f"{model}: vvp printed {rows} for {len(cycles)} edges, wanted one 0 or 1 each")
    return [int(r[0]) for r in rows]


def function_waves(cycles) -> dict:
    """The stimulus of function(): a rising clock edge every PERIOD from T0; D and ENABLE take
    each cycle's (d, en) 1.2 ns after the edge before it (clock low)."""
    t_chg = [0.0] + [T0 + k * PERIOD + 1.2e-9 for k in range(len(cycles) - 1)]
    return {"clk": clock(len(cycles), 1), "d": (t_chg, [c[0] for c in cycles]),
            "en": (t_chg, [c[1] for c in cycles])}


def function(dut: Dut, corner: str, rundir, cycles=None) -> dict:
    """Q one ns after each rising edge and just before the next one, against the model.
    D and ENABLE change 1.2 ns after an edge (clock low), so a falling edge sees them settled.
    Every edge must have a defined expected Q (cycles that leave Q unknown, e.g. ENABLE high
    before anything was captured, are a bench error: ValueError); 'compared' counts the edges
    whose three samples were compared."""
    cycles = cycles or function_cycles(dut.has_enable)
    exp = expected_q(cycles)
    undefined = [k for k, q in enumerate(exp) if q is None]
    if undefined:
        raise ValueError(f"function bench: expected Q undefined after edge(s) {undefined} of cycles "
                         f"{cycles} (nothing captured yet): those samples could not be compared")
    waves = function_waves(cycles)
    meas = []
    for k in range(len(cycles)):
        e = T0 + k * PERIOD
        meas += [f".meas tran qa{k} FIND v(q) AT={e + SAMPLE:.4e}",
                 f".meas tran qb{k} FIND v(q) AT={e + PERIOD - 0.05e-9:.4e}",
                 f".meas tran qn{k} FIND v(qn) AT={e + SAMPLE:.4e}"]
    tstop = T0 + len(cycles) * PERIOD
    r = run(deck(dut, corner, waves, tstop, meas), rundir)
    mid, errors, compared = vmid(corner), [], 0
    for k, q in enumerate(exp):
        for key, want in ((f"qa{k}", q), (f"qb{k}", q), (f"qn{k}", 1 - q)):
            got = int(r[key] > mid)
            if got != want:
                errors.append(f"edge {k} {key[:2]}: want {want} got {r[key]:.3f} V")
        compared += 1
    return {"pass": not errors, "errors": errors, "edges": len(cycles), "compared": compared}


# ---------------------------------------------------------------- (b) pulse at node Z
def z_pulse(dut: Dut, corner: str, rundir) -> dict:
    """Edge 1 captures 0; edge 2 keeps D=0 (plain pulse); edge 3 follows a 0->1 data change
    (pulse with P3 enhancement). Height = max v(Z) in the high clock phase; width at 50 % VDD."""
    z = f"v(xdut.{dut.z_node})"
    edges = [T0 + k * PERIOD for k in range(3)]
    waves = {"clk": clock(3, 1), "d": ([0.0, edges[1] + 1.2e-9], [0, 1]), "en": ([0.0], [0])}
    win = {"plain": edges[1], "rise": edges[2]}
    meas = [f".meas tran h_{k} MAX {z} FROM={e - 0.1e-9:.4e} TO={e + 1.0e-9:.4e}" for k, e in win.items()]
    tstop = edges[2] + PERIOD
    res = {f"height_{k}": v for k, v in
           ((k, run(deck(dut, corner, waves, tstop, meas), Path(rundir) / "h")[f"h_{k}"]) for k in win)}
    mid = vmid(corner)
    wmeas = [f".meas tran w_{k} TRIG {z} VAL={mid} TD={e - 0.1e-9:.4e} RISE=1 "
             f"TARG {z} VAL={mid} TD={e - 0.1e-9:.4e} FALL=1" for k, e in win.items()
             if res[f"height_{k}"] > mid]
    w = run(deck(dut, corner, waves, tstop, wmeas), Path(rundir) / "w") if wmeas else {}
    for k in win:   # below 50 % VDD the width is undefined: None, reported as such
        res[f"width_{k}"] = w.get(f"w_{k}")
    return res


# ---------------------------------------------------------------- (c) timing
def capture(dut, corner, rundir, new: int, d_at: float, d_back: float | None = None) -> dict:
    """Edge 1 stores 1-new; D goes to `new` at edge2 + d_at (negative: before the edge) and,
    if d_back is given, back to 1-new at edge2 + d_back. Returns captured flag, CLK->Q, D->Q."""
    e2 = T0 + PERIOD
    times, levels = [0.0, e2 + d_at], [1 - new, new]
    if d_back is not None:
        times, levels = times + [e2 + d_back], levels + [1 - new]
    waves = {"clk": clock(2, 1), "d": (times, levels), "en": ([0.0], [0])}
    mid, edge = vmid(corner), ("RISE" if new else "FALL")
    t_end = e2 + 1.5e-9
    meas = [f".meas tran qend FIND v(q) AT={t_end:.4e}"]
    r = run(deck(dut, corner, waves, t_end + 0.05e-9, meas), rundir)
    ok = (r["qend"] > mid) == bool(new)
    out = {"captured": ok, "cq": None, "dq": None}
    if ok and d_back is None:
        td = min(e2, e2 + d_at) - 0.05e-9     # Q cannot move before both D and CLK did
        m = [f".meas tran cq TRIG v(clk) VAL={mid} TD={e2 - 0.2e-9:.4e} RISE=1 "
             f"TARG v(q) VAL={mid} TD={td:.4e} {edge}=1",
             f".meas tran dq TRIG v(d) VAL={mid} TD={e2 + d_at - 0.1e-9:.4e} {edge}=1 "
             f"TARG v(q) VAL={mid} TD={td:.4e} {edge}=1"]
        t = run(deck(dut, corner, waves, t_end + 0.05e-9, m), Path(rundir) / "t")
        out.update(cq=t["cq"], dq=t["dq"])
    return out


SETUP_GRID = [i * 50e-12 for i in range(-16, 13)]      # D lead before the edge: -800..+600 ps
HOLD_GRID = [i * 50e-12 for i in range(-6, 17)]        # D return after the edge: -300..+800 ps


def bisect(fn, passing: float, failing: float, tol=1e-12):
    """Boundary between a passing and a failing value of a monotone capture test (last passing
    value), and every result fn returned on the way (fn -> dict with 'captured')."""
    seen = []
    while abs(passing - failing) > tol:
        mid = (passing + failing) / 2
        r = fn(mid)
        seen.append(r)
        if r["captured"]:
            passing = mid
        else:
            failing = mid
    return passing, seen


def boundary(results: dict):
    """From a grid {x: captured}: (last pass, first fail) next to the single pass/fail edge."""
    xs = sorted(results)
    flips = [(a, b) for a, b in zip(xs, xs[1:]) if results[a] != results[b]]
    if len(flips) != 1:
        raise SimError(f"capture is not monotone over the grid ({len(flips)} pass/fail changes)")
    a, b = flips[0]
    return (a, b) if results[a] else (b, a)


# ---------------------------------------------------------------- (d, e) power and leakage
def power(dut: Dut | None, corner: str, rundir, activity: float, enable: int = 0, cycles=16) -> dict:
    """Average power of the cell supply and of the input drivers over `cycles` periods at 500 MHz,
    after 2 warm-up cycles. activity 0.5: D toggles every second cycle; 0: D held at 0."""
    n = cycles + 2
    dv = [((k // 2) % 2 if activity else 0) for k in range(n + 1)]
    t_chg = [0.0] + [T0 + k * PERIOD + 1.2e-9 for k in range(n)]
    waves = {"clk": clock(n, 1), "d": (t_chg, dv), "en": ([0.0], [enable])}
    a, b = T0 + 2 * PERIOD - 0.2e-9, T0 + n * PERIOD - 0.2e-9
    meas = [f".meas tran idrv AVG i(vdrv) FROM={a:.4e} TO={b:.4e}"]
    if dut:
        meas.append(f".meas tran idut AVG i(vdut) FROM={a:.4e} TO={b:.4e}")
    r = run(deck(dut, corner, waves, b + 0.1e-9, meas), rundir)
    vdd = CORNERS[corner].vdd
    return {"p_cell": -r.get("idut", 0.0) * vdd, "p_drv": -r["idrv"] * vdd}


def leakage(dut: Dut, corner: str, rundir, clk: int, d: int) -> float:
    """Static power of the cell supply with CLK and D held and Q = D.
    The state is set with .ic on the storage nodes (Dut.state), so the run starts from a DC
    solution and nothing switches: a clocked transient leaves floating-node tails that decay
    for microseconds. Two windows must agree (static) and Q must equal D."""
    vdd = CORNERS[corner].vdd
    waves = {"clk": ([0.0], [clk]), "d": ([0.0], [d]), "en": ([0.0], [0])}
    q = {1: d * vdd, -1: (1 - d) * vdd}
    meas = [".ic " + " ".join(f"v(xdut.{n})={q[pol]}" for n, pol in dut.state),
            ".meas tran iearly AVG i(vdut) FROM=2e-9 TO=5e-9",
            ".meas tran ileak AVG i(vdut) FROM=10e-9 TO=20e-9",
            ".meas tran qend FIND v(q) AT=20e-9"]
    r = run(deck(dut, corner, waves, 20e-9, meas, analysis=".tran 10p 20n"), rundir)
    if (r["qend"] > vdd / 2) != bool(d):
        raise SimError(f"{rundir}: static state has Q={r['qend']:.2f} V, wanted Q=D={d}")
    if abs(r["iearly"] - r["ileak"]) > 0.1 * abs(r["ileak"]):
        raise SimError(f"{rundir}: supply current not static ({r['iearly']:.3e} vs {r['ileak']:.3e} A)")
    return -r["ileak"] * vdd


# ---------------------------------------------------------------- all benches, in parallel
def _timing_search(dut, corner, rundir, kind, new, grid_result):
    """Bisect setup (kind 's') or hold ('h') to 1 ps from the grid's pass/fail pair.
    Returns (time, min D->Q over the passing bisection points or None)."""
    p, f = boundary(grid_result)
    if kind == "s":
        fn = lambda x: capture(dut, corner, Path(rundir) / f"b{x * 1e12:.2f}", new, -x)
    else:
        fn = lambda x: capture(dut, corner, Path(rundir) / f"b{x * 1e12:.2f}", new, -1e-9, x)
    t, seen = bisect(fn, p, f)
    dqs = [r["dq"] for r in seen if r["dq"] is not None]
    return t, (min(dqs) if dqs else None)


def _call(fn, *args):
    try:
        return fn(*args)
    except SimError as e:
        return e


def _fmax(dut, corner, rundir):
    from nutile.bench.fmax import fmax
    return fmax(dut, corner, rundir, progress=False)["fmax"]


def characterise(dut: Dut, corner: str, root, workers: int | None = None) -> dict:
    """Every bench for one cell at one corner. Values are floats (SI units), dicts, or SimError."""
    root = Path(root) / dut.name / corner
    jobs = {"function": (function, dut, corner, root / "function")}
    if dut.z_node:
        jobs["z"] = (z_pulse, dut, corner, root / "z")
    for new in (0, 1):
        for s in SETUP_GRID:
            jobs[("s", new, s)] = (capture, dut, corner, root / f"setup{new}" / f"{s * 1e12:+.0f}", new, -s)
        for h in HOLD_GRID:
            jobs[("h", new, h)] = (capture, dut, corner, root / f"hold{new}" / f"{h * 1e12:+.0f}", new, -1e-9, h)
    for act in (0.5, 0):
        jobs[("p", act, 0)] = (power, dut, corner, root / f"power{act}", act, 0)
        jobs[("p0", act, 0)] = (power, None, corner, root / f"power{act}_nodut", act, 0)
    if dut.has_enable:
        for act in (0.5, 0):
            jobs[("p", act, 1)] = (power, dut, corner, root / f"sleep{act}", act, 1)
            jobs[("p0", act, 1)] = (power, None, corner, root / f"sleep{act}_nodut", act, 1)
    jobs["fmax"] = (_fmax, dut, corner, root / "fmax")
    for c in (0, 1):
        for d in (0, 1):
            jobs[("l", c, d)] = (leakage, dut, corner, root / f"leak{c}{d}", c, d)
    res = _pool(jobs, f"{dut.name} {corner}", workers)

    out = {k: res[k] for k in ("function", "z", "fmax") if k in res}
    searches = {}
    for kind, grid in (("s", SETUP_GRID), ("h", HOLD_GRID)):
        for new in (0, 1):
            g = {x: res[(kind, new, x)] for x in grid}
            bad = [v for v in g.values() if isinstance(v, SimError)]
            key = f"{'setup' if kind == 's' else 'hold'}_{'rise' if new else 'fall'}"
            if bad:
                out[key] = bad[0]
                continue
            searches[key] = (_timing_search, dut, corner, root / key, kind, new,
                             {x: g[x]["captured"] for x in grid})
            if kind == "s":   # CLK->Q at the largest setup; min D->Q over every passing point
                out[f"clkq_{'rise' if new else 'fall'}"] = g[max(grid)]["cq"]
                dqs = [v["dq"] for v in g.values() if v["captured"] and v["dq"] is not None]
                out[f"dq_{'rise' if new else 'fall'}"] = min(dqs) if dqs else SimError("no capture")
    for key, r in _pool(searches, f"{dut.name} {corner} bisection", workers).items():
        if isinstance(r, SimError):
            out[key] = r
            continue
        out[key] = r[0]
        dq = f"dq_{key.split('_')[1]}"
        if r[1] is not None and not isinstance(out.get(dq), SimError):
            out[dq] = min(out[dq], r[1])
    for (tag, act, en) in [k for k in jobs if isinstance(k, tuple) and k[0] == "p"]:
        p, p0 = res[("p", act, en)], res[("p0", act, en)]
        name = f"{'sleep' if en else 'active'}_a{act}"
        if isinstance(p, SimError) or isinstance(p0, SimError):
            out[name] = p if isinstance(p, SimError) else p0
        else:
            out[name] = {"cell": p["p_cell"], "pins": p["p_drv"] - p0["p_drv"]}
    out["leakage"] = {(c, d): res[("l", c, d)] for c in (0, 1) for d in (0, 1)}
    return out


def _pool(jobs: dict, label: str, workers=None) -> dict:
    workers = workers or len(os.sched_getaffinity(0))
    res = {}
    with ProcessPoolExecutor(max_workers=workers) as ex:
        futs = {ex.submit(_call, *job): key for key, job in jobs.items()}
        for i, f in enumerate(as_completed(futs), 1):
            res[futs[f]] = f.result()
            bad = " FAILED" if isinstance(res[futs[f]], SimError) else ""
            print(f"[{label}] {i}/{len(jobs)} {futs[f]}{bad}", file=sys.stderr, flush=True)
    return res
