"""Liberty of the CGCPEFF flip-flop from ngspice on its Magic extraction (the sequential part of
nutile.bench.char).

Measured per corner:
  CLK -> Q and CLK -> QN (rising_edge): cell_rise/fall and rise/fall_transition over the kit twin's
      (sg13g2_dfrbp_1) CLK slew x load grid. One run per CLK slew holds one instance per load, each
      with its own ideal sources: edge A stores 0, D rises in the low phase, edge B captures 1 (Q
      rises), D falls, edge C captures 0 (Q falls). Both outputs carry the load. Each window must
      end settled within 1 % of VDD (else the run is repeated with a longer clock period).
  rise/fall_power of Q related to CLK: supply energy of window B (C) less the load energy and the
      state leakage over the window (pJ).
  setup/hold of D and ENABLE against the rising CLK edge, rise and fall, by bisection to 1 ps on
      capture (D) or on blocking (ENABLE: rising = sleep must stop the capture, falling = wake must
      let it happen), at the middle slew of the kit's index for both pins: a 1 x 1 table, stated as
      such in its template (CONSTRAINT_1x1); there is no slew dependence in this Liberty.
  pin capacitance of D, CLK, ENABLE: input charge of their sources over a window / VDD.
  leakage: (CLK, D) held, Q = D (nutile.bench.ff.leakage), ENABLE low.
A failed or unsettled simulation raises; nothing becomes a number.
"""
import json
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from nutile.bench import ff
from nutile.bench.arc import SLEW_FRACTION
from nutile.bench.corners import CORNERS
from nutile.bench.ngspice import SimError, corner_header
from nutile.verify.extract import magic_extract
from nutile.views import liberty as L

CELL = "nutile_cgcpeff_1"
SETTLED = 0.01
CONSTRAINT_TEMPLATE = "CONSTRAINT_1x1"
BISECT_PS = 1.0


def extracted(cells_dir: Path, work: Path):
    ex = magic_extract(Path(cells_dir) / f"{CELL}.gds", CELL, Path(work) / CELL / "pex")
    for p in ("D", "CLK", "ENABLE", "Q", "QN", "VDD", "VSS"):
        if p not in ex.ports:
            raise ValueError(f"{CELL}: extracted netlist lacks port {p}")
    return ex.text, list(ex.ports)


def _inst(ports, k, conn):
    return f"Xc{k} " + " ".join(conn.get(p, f"n{k}_{p.lower()}") for p in ports) + f" {CELL}"


def _pwl(edges, vdd, ramp_ps, start=0):
    """PWL from (time ps, level 0/1) steps with linear ramps of ramp_ps."""
    pts, v = [(0.0, start * vdd)], start
    for t, lv in edges:
        if lv != v:
            pts += [(t, v * vdd), (t + ramp_ps, lv * vdd)]
            v = lv
    return "PWL(" + " ".join(f"{t:.6g}p {x:.6g}" for t, x in pts) + ")"


def _cached(deck, rundir: Path, cache: Path):
    from nutile.bench.char import _cached_run      # one deck-hash cache for all characterisation
    return _cached_run(deck, Path(rundir), Path(cache))


# ---------------------------------------------------------------- CLK -> Q table rows
def clkq_deck(text, ports, corner, slew, loads, half_ns):
    vdd = CORNERS[corner].vdd
    ramp = slew / SLEW_FRACTION * 1000.0
    per = 2 * half_ns * 1000.0
    ta, tb, tc = 200.0, 200.0 + per, 200.0 + 2 * per
    clk = [(ta, 1), (ta + per / 2, 0), (tb, 1), (tb + per / 2, 0), (tc, 1), (tc + per / 2, 0)]
    d = [(ta + per * 0.75, 1), (tb + per * 0.75, 0)]
    dramp = 50.0
    L_ = [f"* {CELL} CLK->Q {corner} slew {slew} ns", corner_header(corner), text]
    for k, c in enumerate(loads):
        conn = {"D": f"d{k}", "CLK": f"c{k}", "ENABLE": "0", "Q": f"q{k}", "QN": f"qn{k}",
                "VDD": f"v{k}", "VSS": "0"}
        L_ += [_inst(ports, k, conn), f"Vv{k} v{k} 0 {vdd}",
               f"Vc{k} c{k} 0 {_pwl(clk, vdd, ramp)}", f"Vd{k} d{k} 0 {_pwl(d, vdd, dramp)}",
               f"Cq{k} q{k} 0 {c * 1000:.6g}f", f"Cqn{k} qn{k} 0 {c * 1000:.6g}f"]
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
    L_ += [f".tran 1p {tc + per:.6g}p 0 5p", ".control", "run", ".endc", ".end"]
    return "\n".join(L_) + "\n", (tb, tc, per)


def clkq_row(text, ports, corner, slew, loads, work, cache):
    vdd = CORNERS[corner].vdd
    half = 2.0
    for _ in range(3):
        deck, (tb, tc, per) = clkq_deck(text, ports, corner, slew, loads, half)
        try:
            r = _cached(deck, Path(work) / "runs", Path(cache))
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


# ---------------------------------------------------------------- setup / hold by bisection
def _capture_deck(text, ports, corner, slew, pin, kind, new, offset_ps):
    """Q starts at 1-new (edge 1); edge 2 at t2. pin D: D goes to `new` at t2-offset (setup) or
    goes to `new` early and back at t2+offset (hold). pin ENABLE: D = new throughout edge 2;
    ENABLE rises (sleep, new_en=1) or falls (wake) at t2-offset (setup) / t2+offset (hold)."""
    vdd = CORNERS[corner].vdd
    ramp = slew / SLEW_FRACTION * 1000.0
    t1, t2 = 200.0, 4200.0
    clk = [(t1, 1), (t1 + 2000, 0), (t2, 1), (t2 + 2000, 0)]
    if pin == "D":
        if kind == "setup":
            d, en = [(0, 1 - new), (t2 - offset_ps, new)], [(0, 0)]
        else:
            d, en = [(0, 1 - new), (t2 - 1500, new), (t2 + offset_ps, 1 - new)], [(0, 0)]
    else:                                 # edge 1 stores 0; D = 1 (in the low phase) for edge 2
        d = [(0, 0), (t1 + 2500, 1)]
        t = t2 - offset_ps if kind == "setup" else t2 + offset_ps
        # new = 1: ENABLE rises (sleep); new = 0: ENABLE was high since edge 1 and falls (wake)
        en = [(0, 0), (t, 1)] if new else [(0, 0), (t1 + 1500, 1), (t, 0)]
    L_ = [f"* {CELL} {pin} {kind} new={new} offset {offset_ps} ps", corner_header(corner), text,
          _inst(ports, 0, {"D": "d", "CLK": "c", "ENABLE": "e", "Q": "q", "QN": "qn", "VDD": "v", "VSS": "0"}),
          f"Vv v 0 {vdd}", f"Vc c 0 {_pwl(clk, vdd, ramp)}",
          f"Vd d 0 {_pwl(d[1:], vdd, ramp, d[0][1])}", f"Ve e 0 {_pwl(en[1:], vdd, ramp, en[0][1])}",
          "Cq q 0 5f", "Cqn qn 0 5f",
          f".meas tran q1 FIND v(q) AT={t2 - 300:.6g}p", f".meas tran q2 FIND v(q) AT={t2 + 1900:.6g}p",
          f".tran 1p {t2 + 2000:.6g}p 0 5p", ".control", "run", ".endc", ".end"]
    return "\n".join(L_) + "\n"


def _passes(text, ports, corner, slew, pin, kind, new, off, work, cache) -> bool:
    vdd = CORNERS[corner].vdd
    r = _cached(_capture_deck(text, ports, corner, slew, pin, kind, new, off), Path(work) / "runs", Path(cache))
    start = (1 - new) if pin == "D" else 0
    if (r["q1"] > vdd / 2) != bool(start):
        raise SimError(f"{CELL} {pin} {kind} new={new} offset {off} ps {corner}: Q was not {start} "
                       f"before the edge (v = {r['q1']:.3f} V): the bench did not set its start state")
    q = r["q2"] > vdd / 2
    if pin == "D":
        return q == bool(new)
    # ENABLE setup: a rise before the edge must block (Q stays 0), a fall must let D = 1 in;
    # ENABLE hold: a rise after the edge must not undo the capture, a fall must not let one happen
    return q == (not new) if kind == "setup" else q == bool(new)


def constraint(text, ports, corner, slew, pin, kind, new, work, cache) -> float:
    """Smallest offset (ns) that passes, by bisection between a failing and a passing offset."""
    lo, hi = -1000.0, 1800.0            # ps; setup: lead of the change; hold: delay of the change
    if not _passes(text, ports, corner, slew, pin, kind, new, hi, work, cache):
        raise SimError(f"{CELL} {pin} {kind} new={new} {corner}: no pass even at {hi} ps")
    if _passes(text, ports, corner, slew, pin, kind, new, lo, work, cache):
        raise SimError(f"{CELL} {pin} {kind} new={new} {corner}: passes even at {lo} ps")
    while hi - lo > BISECT_PS:
        mid = (lo + hi) / 2
        if _passes(text, ports, corner, slew, pin, kind, new, mid, work, cache):
            hi = mid
        else:
            lo = mid
    return hi * 1e-3


def _job(args):
    fn, a = args
    return fn(*a)


def cell(corner, cells_dir, work, slews, loads, delay_t, power_t, jobs) -> tuple[L.Cell, L.Template]:
    work = Path(work)
    cache = work / "cache_seq"
    text, ports = extracted(cells_dir, work)
    mid = slews[len(slews) // 2]
    rows_args = [(clkq_row, (text, ports, corner, s, loads, str(work), str(cache))) for s in slews]
    cons_keys = [(pin, kind, new) for pin in ("D", "ENABLE") for kind in ("setup", "hold") for new in (1, 0)]
    cons_args = [(constraint, (text, ports, corner, mid, p, k, n, str(work), str(cache))) for p, k, n in cons_keys]
    with ProcessPoolExecutor(jobs) as ex:
        res = list(ex.map(_job, rows_args + cons_args))
    rows, cons = res[:len(slews)], dict(zip(cons_keys, res[len(slews):]))
    dut = ff.cgcpeff(text, tuple(ports))
    leak = []
    for clk in (0, 1):
        for d in (0, 1):
            w = ff.leakage(dut, corner, work / "leak" / f"{corner}_{clk}{d}", clk, d)
            leak.append((f"!ENABLE&{'' if clk else '!'}CLK&{'' if d else '!'}D".replace("&", "*"), w * 1e12))
    mean_leak = sum(v for _, v in leak) / len(leak)        # pW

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
    enpin = L.Pin("ENABLE", "input", capacitance=_enable_cap(text, ports, corner, work, cache),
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
                      ".tran 1p 5000p 0 5p", ".control", "run", ".endc", ".end"]) + "\n"
    r = _cached(deck, Path(work) / "runs", Path(cache))
    return (abs(r["qr"]) + abs(r["qf"])) / 2 / vdd * 1e12
