"""Single-event-upset critical charge: the smallest charge that, injected into one internal node,
leaves the flip-flop's Q wrong once the event has settled.

Strike: a double-exponential current (ngspice EXP source, rise TAU_R, fall TAU_F), charge
Q = I0 * (TAU_F - TAU_R), injected in the direction that upsets the node's present value: a node
above VDD/2 at the strike time (read from a strike-free run) has current pulled out of it to
ground, a node below VDD/2 gets current pushed into it. The node is made an extra port of the cell
subckt (`seun` in the bench), so schematic and extracted netlists are struck the same way.

Bench (one deck per run, ff.deck stimulus: 40 ps edges through kit inv_1 drivers, 5 fF on Q/QN):
the clock edge at E0 stores the value v (D = v from t = 0); then per case
  hold_high  clock stays high 2 ns; D -> 1-v at E0+0.8 ns (after the hold time); strike E0+1.0 ns;
             Q checked at E0+1.95 ns (just before the falling edge).
  hold_low   clock falls at E0+1 ns; D -> 1-v at E0+1.2 ns; strike E0+1.5 ns; Q checked at
             E0+2.45 ns (just before the next rising edge).
  window     D stays v; a second edge at E1 = E0+2 ns stores v again; strikes swept over the window
             (CGCPEFF: N_WINDOW times across the strike-free pulse at Z, from its rise through 10 % VDD
             to its fall through 10 % VDD or E1+WINDOW_END if earlier; kit cell: N_WINDOW times from E1-50 ps to E1+150 ps of the
             source edge); Q checked at E1+1.45 ns (before the falling edge); minimum reported.
  sleep      (cells with ENABLE) ENABLE high and D -> 1-v at E0+1.2 ns, clock running (edges at
             E0+2, 4 ns); strikes mid clock-high (E0+2.5 ns) and mid clock-low (E0+3.5 ns); Q
             checked at E0+3.95 ns; minimum reported.
In every hold and sleep case D differs from the stored Q, so a strike that makes the cell capture
(e.g. on the pulse node Z) counts as an upset. Q is "wrong" when v(q) at the check time is on the
other side of VDD/2 than v; the strike-free run must leave Q right, or the bench is broken.

Search: Q = 0 must not upset, Q = QMAX is tried next (no upset: reported "no upset <= QMAX"),
then bisection until the bracket is within 1 % or 0.1 fC (the larger); the result is the upper end
(smallest charge seen to upset). Bisection assumes the upset is monotone in the charge.
Any run that fails (ngspice exits non-zero, does not converge, a measurement missing) marks the whole
point "failed", with the run's error kept beside it (never a number).
"""
import hashlib
import json
import os
import re
import sys
from collections import Counter
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from nutile.bench import ff
from nutile.bench.corners import CORNERS, SIGNOFF
from nutile.bench.ngspice import SimError, run

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "seu"
TAU_R, TAU_F = 5e-12, 50e-12
QMAX = 50e-15
ABS_TOL, REL_TOL = 0.1e-15, 0.01
E0 = 0.3e-9
TRAN_MAX = 5e-12     # largest time step (ngspice still breaks at the strike and refines there)
N_WINDOW = 3         # strike times across the pulse window
WINDOW_END = 0.8e-9  # last window strike at most this long after the edge: >= 0.65 ns to settle
CASES = ("hold_low", "hold_high", "window", "sleep")


@dataclass(frozen=True)
class Target:
    """One netlist of one cell and the nodes to strike (report name -> net name in the subckt)."""
    cell: str            # "CGCPEFF" | "dfrbp"
    netlist: str         # "schematic" | "extracted"
    dut: ff.Dut
    nodes: tuple         # ((report name, net), ...)
    z: str | None = None # pulse net (window search), None: window around the clock edge

    @property
    def tag(self):
        # Magic numbers and orders its capacitors differently run to run: hash a canonical form
        lines = sorted(" ".join(sorted(t[1:3]) + t[3:]) if t[0][0] in "Cc" else " ".join(t)
                       for t in map(str.split, self.dut.text.splitlines()) if t and t[0][0] != "*")
        setup = f"{lines}{TAU_R}{TAU_F}{QMAX}{ABS_TOL}{REL_TOL}{TRAN_MAX}{N_WINDOW}"
        return hashlib.sha1(setup.encode()).hexdigest()[:8]


# ------------------------------------------------------------------ deck
def stimulus(case: str, v: int):
    """waves, check time, stop time; levels are 0/1 (ff.pwl scales them by VDD)."""
    nv = 1 - v
    if case == "hold_high":
        clk = ([0, E0, E0 + 2e-9], [0, 1, 0])
        d, en, t_obs = ([0, E0 + 0.8e-9], [v, nv]), ([0], [0]), E0 + 1.95e-9
    elif case == "hold_low":
        clk = ([0, E0, E0 + 1e-9], [0, 1, 0])
        d, en, t_obs = ([0, E0 + 1.2e-9], [v, nv]), ([0], [0]), E0 + 2.45e-9
    elif case == "window":
        clk = ([0, E0, E0 + 1e-9, E0 + 2e-9, E0 + 3.5e-9], [0, 1, 0, 1, 0])
        d, en, t_obs = ([0], [v]), ([0], [0]), E0 + 3.45e-9
    elif case == "sleep":
        clk = ([0, E0, E0 + 1e-9, E0 + 2e-9, E0 + 3e-9, E0 + 4e-9], [0, 1, 0, 1, 0, 1])
        d, en, t_obs = ([0, E0 + 1.2e-9], [v, nv]), ([0, E0 + 1.2e-9], [0, 1]), E0 + 3.95e-9
    else:
        raise ValueError(case)
    return {"clk": clk, "d": d, "en": en}, t_obs, t_obs + 0.02e-9


def fixed_strikes(case: str):
    return {"hold_high": [E0 + 1.0e-9], "hold_low": [E0 + 1.5e-9],
            "sleep": [E0 + 2.5e-9, E0 + 3.5e-9]}.get(case)


def with_port(dut: ff.Dut, net: str) -> ff.Dut:
    """dut whose subckt has `net` appended as its last port."""
    pat = re.compile(rf"^(\.subckt\s+{re.escape(dut.name)}\s.*?)\s*$", re.I | re.M)
    text, n = pat.subn(lambda m: m.group(1) + " " + net, dut.text, count=1)
    if not n:
        raise ValueError(f"{dut.name}: no .subckt line in its text")
    return ff.Dut(dut.name, text, dut.ports, dut.z_node, dut.transistors, dut.state)


def seu_deck(dut: ff.Dut, net: str, corner: str, case: str, v: int, t_strike: float,
             q: float, down: bool, extra: str = "", meas=()) -> str:
    """Deck with the strike (charge q, pulling down if `down`) into `net` of the cell.
    extra: more top-level lines (e.g. a load on `seun`)."""
    waves, t_obs, tstop = stimulus(case, v)
    i0 = q / (TAU_F - TAU_R)
    a, b = ("seun", "0") if down else ("0", "seun")
    lines = [f"Iseu {a} {b} EXP(0 {i0:.6e} {t_strike:.6e} {TAU_R:.3e} {t_strike:.6e} {TAU_F:.3e})",
             extra,
             f".meas tran qobs FIND v(q) AT={t_obs:.6e}",
             f".meas tran vn FIND v(seun) AT={t_strike:.6e}", *meas]
    d = ff.deck(with_port(dut, net), corner, waves, tstop, lines,
                analysis=f".tran 1p {tstop:.4e} 0 {TRAN_MAX:.0e}")
    return re.sub(rf"^(Xdut .*) {re.escape(dut.name)}$", rf"\1 seun {dut.name}", d, flags=re.M)


# ------------------------------------------------------------------ search
def bisect(upset, qmax=QMAX):
    """Smallest upsetting charge of a monotone `upset(q) -> bool`: (q or None if none <= qmax, runs)."""
    if not upset(qmax):
        return None
    lo, hi = 0.0, qmax
    while hi - lo > max(ABS_TOL, REL_TOL * hi):
        mid = (lo + hi) / 2
        if upset(mid):
            hi = mid
        else:
            lo = mid
    return hi


def qcrit(dut, net, corner, case, v, t_strike, rundir, extra="") -> dict:
    """One point: {"q": fC | None, "status": ok | no upset | failed, "dir", "runs"}."""
    vdd, runs = CORNERS[corner].vdd, [0]

    def sim(q, down):
        runs[0] += 1
        return run(seu_deck(dut, net, corner, case, v, t_strike, q, down, extra), rundir)

    try:
        r0 = sim(0.0, True)
        if (r0["qobs"] > vdd / 2) != bool(v):
            raise SimError(f"{rundir}: Q wrong without any strike (bench broken)")
        down = r0["vn"] > vdd / 2
        q = bisect(lambda q: (sim(q, down)["qobs"] > vdd / 2) != bool(v))
    except SimError as e:
        return {"q": None, "status": "failed", "error": str(e)[:300], "runs": runs[0]}
    return {"q": None if q is None else q * 1e15, "status": "ok" if q is not None else "no upset",
            "dir": "down" if down else "up", "runs": runs[0]}


def z_window(dut, z, corner, v, rundir, n=N_WINDOW):
    """n strike times across the strike-free pulse at net z after the window edge E1."""
    vdd, e1 = CORNERS[corner].vdd, E0 + 2e-9
    m = [f".meas tran zr WHEN v(seun)={0.1 * vdd:.4f} TD={e1 - 0.1e-9:.4e} RISE=1",
         f".meas tran zf WHEN v(seun)={0.1 * vdd:.4f} TD={e1 - 0.1e-9:.4e} FALL=1"]
    r = run(seu_deck(dut, z, corner, "window", v, e1, 0.0, True, meas=m), rundir)
    end = min(r["zf"], e1 + WINDOW_END)
    return [r["zr"] + k * (end - r["zr"]) / (n - 1) for k in range(n)]


def strikes(t: Target, case, corner, v, rundir):
    fixed = fixed_strikes(case)
    if fixed:
        return fixed
    if t.z:
        return z_window(t.dut, t.z, corner, v, rundir)
    e1 = E0 + 2e-9
    return [e1 - 50e-12 + k * 200e-12 / (N_WINDOW - 1) for k in range(N_WINDOW)]


# ------------------------------------------------------------------ targets
def kit_text() -> str:
    """sg13g2_dfrbp_1 read in place from the kit (put only into decks under build/)."""
    from nutile.pdk import stdcell
    lib = stdcell("spice", "sg13g2_stdcell.spice").read_text()
    s = lib.index(".subckt sg13g2_dfrbp_1 ")
    e = lib.index(".ends", s)
    return lib[s:e] + ".ends\n"


# sg13g2_dfrbp_1 latch nodes, found from the kit netlist's connections (clkneg = !CLK,
# clkpos = !clkneg; Db = !D gated by RESET_B):
#   master: Db -> transmission gate XN4/XP4 (on while CLK low) -> net6 -> inverter XN8/XP8 -> net4;
#           net4 -> clocked inverter XP5/XP6, XN5/XN6 (on while CLK high) -> net6 closes the loop.
#           net4 = D captured, net6 its complement.
#   slave:  net4 -> transmission gate XN9/XP9 (on while CLK high) -> net5; net5 -> NAND XN12/XP12
#           (with RESET_B) -> net2; net2 -> clocked inverter XP10/XP11, XN11/XN10 (on while CLK
#           low) -> net5. net5 = Q (Q = !net1 = !!net5, Q_N = !net5), net2 its complement.
KIT_NODES = (("net4 (master)", "net4"), ("net6 (master_b)", "net6"),
             ("net5 (slave=Q)", "net5"), ("net2 (slave_b)", "net2"))
CGCPEFF_NODES = tuple((n, n) for n in ("X", "QI", "QBI", "nk", "pk", "Z"))


def devices(text: str):
    """(model, d, g, s) of every MOS line of a netlist (CDL 'M' or ngspice 'X' instance)."""
    out = []
    for line in text.splitlines():
        t = line.split()
        if len(t) > 5 and t[0][0] in "MmXx" and re.fullmatch(r"sg13_lv_[np]mos", t[5].lower()):
            out.append((t[5].lower(), t[1].lower(), t[2].lower(), t[3].lower()))
    return out


def match_devices(ref_devs, ext_devs, ports, rounds=10) -> dict:
    """Map nets of device list `ref_devs` to those of `ext_devs` ((model, d, g, s) each): both
    start labelled by port name (others unknown) and every round a net's label becomes its old
    label plus the multiset of (device label, terminal) it touches, a device's label its model,
    gate label and the unordered source/drain labels. A ref net is mapped only if its final label
    is unique in both lists: a net that cannot be told apart is left out, never guessed."""
    ports = {p.lower() for p in ports}

    def labels(devs):
        nets = {n for d in devs for n in d[1:]}
        lab = {n: hash(n if n in ports else "?") for n in nets}
        for _ in range(rounds):
            dl = [hash((m, lab[g], tuple(sorted((lab[d], lab[s]))))) for m, d, g, s in devs]
            touch = {n: [] for n in nets}
            for h, (m, d, g, s) in zip(dl, devs):
                touch[g].append((h, "g"))
                touch[d].append((h, "sd"))
                touch[s].append((h, "sd"))
            lab = {n: hash((lab[n], tuple(sorted(touch[n])))) for n in nets}
        return lab

    a, b = labels(ref_devs), labels(ext_devs)
    out = {}
    for n, h in a.items():
        ha = [m for m, k in a.items() if k == h]
        hb = [m for m, k in b.items() if k == h]
        if len(ha) == 1 and len(hb) == 1:
            out[n] = hb[0]
    return out


def matched_nodes(ref_devs, ext_devs, ports, nodes) -> tuple:
    """((f"{report name} = {net}", net), ...): every (report name, ref net) of `nodes` with its net
    in `ext_devs` (match_devices). Raises ValueError naming the nodes without a unique match (a
    node left out would be missing from the SEU table), and when the two lists are not the same
    circuit (every net matched one to one, each device's nets mapped onto a device of the same
    kind): a label unique in both lists of two different circuits could name different roles."""
    m = match_devices(ref_devs, ext_devs, ports)
    unmatched = [f"{name} ({net})" for name, net in nodes if net.lower() not in m]
    if unmatched:
        raise ValueError(f"no unique net match in the extracted netlist for node(s) "
                         f"{', '.join(unmatched)}: they cannot be struck")
    ref_nets = {n for d in ref_devs for n in d[1:]}
    ext_nets = {n for d in ext_devs for n in d[1:]}
    same = len(m) == len(ref_nets) == len(ext_nets) == len(set(m.values())) and \
        Counter((k, m[g], frozenset((m[d], m[s]))) for k, d, g, s in ref_devs) == \
        Counter((k, g, frozenset((d, s))) for k, d, g, s in ext_devs)
    if not same:
        raise ValueError(f"the extracted netlist is not the reference circuit ({len(ref_devs)} vs "
                         f"{len(ext_devs)} MOS, {len(ref_nets)} vs {len(ext_nets)} nets, "
                         f"{len(m)} matched one to one): its node names would be guesses")
    return tuple((f"{name} = {m[net.lower()]}", m[net.lower()]) for name, net in nodes)


def extracted_dut(ex, state=()) -> ff.Dut:
    return ff.Dut(ex.cell, ff.to_ngspice(ex.text), tuple(ex.ports), None,
                  ff.count_transistors(ex.text), tuple(state))


def targets(extracted=True, cells_dir: Path | None = None) -> list[Target]:
    """The schematic targets, and with `extracted` the Magic extraction of the flip-flop as built
    in `cells_dir` (`make cells`; required, never built here: a layout left from an older
    schematic would be struck instead of the current one) and of the kit's cell."""
    from nutile.netlists import load
    kit = kit_text()
    kports = tuple(kit.splitlines()[0].split()[2:])
    out = [Target("CGCPEFF", "schematic", ff.cgcpeff(), CGCPEFF_NODES, "Z"),
           Target("dfrbp", "schematic", ff.Dut("sg13g2_dfrbp_1", kit, kports, None,
                                               ff.count_transistors(kit)), KIT_NODES)]
    if not extracted:
        return out
    from nutile.verify.extract import magic_extract
    if cells_dir is None:
        raise ValueError("the extracted targets need the built cells (cells_dir, `make cells`)")
    gds = Path(cells_dir) / "nutile_cgcpeff_1.gds"
    if not gds.exists():
        raise FileNotFoundError(f"{gds} missing: build the cells first (make cells)")
    built = json.loads(gds.with_suffix(".json").read_text())["transistors"]
    drawn = ff.count_transistors(load("nutile_cgcpeff_1"))
    if built != drawn:
        raise RuntimeError(f"{gds} holds {built} transistors, the schematic {drawn}: a layout of another "
                           "schematic (build the cells again)")
    ex = magic_extract(gds, "nutile_cgcpeff_1", BUILD / "extract" / "cgcpeff")
    names = {n.lower() for d in devices(ex.text) for n in d[1:]}
    missing = [n for n, _ in CGCPEFF_NODES if n.lower() not in names]
    if missing:
        raise RuntimeError(f"extracted CGCPEFF lacks nets {missing}")
    out.append(Target("CGCPEFF", "extracted", extracted_dut(ex), CGCPEFF_NODES, "Z"))
    kex = magic_extract(kit_gds(), "sg13g2_dfrbp_1", BUILD / "extract" / "dfrbp")
    nodes = matched_nodes(devices(kit), devices(kex.text), kports, KIT_NODES)
    out.append(Target("dfrbp", "extracted", extracted_dut(kex), nodes))
    return out


def kit_gds() -> Path:
    from nutile.pdk import stdcell
    return stdcell("gds", "sg13g2_stdcell.gds")


# ------------------------------------------------------------------ all points, in parallel
def _key(t: Target, node, case, corner, v, ts=None):
    k = f"{t.cell}|{t.netlist}|{t.tag}|{node}|{case}|{corner}|{v}"
    return k if ts is None else f"{k}|{ts * 1e12:.1f}ps"


def _call(fn, *args):
    try:
        return fn(*args)
    except SimError as e:
        return {"q": None, "status": "failed", "error": str(e)[:300]}


def _pool(jobs: dict, cache: dict, cache_path: Path, label: str, workers=None):
    # "failed" is retried on a rerun: a killed run (Ctrl-C) fails the same way
    todo = {k: j for k, j in jobs.items()
            if k not in cache or (isinstance(cache[k], dict) and cache[k]["status"] == "failed")}
    if not todo:
        return
    with ProcessPoolExecutor(max_workers=workers or os.cpu_count() or 2) as ex:
        futs = {ex.submit(_call, *j): k for k, j in todo.items()}
        for i, f in enumerate(as_completed(futs), 1):
            k = futs[f]
            cache[k] = f.result()
            cache_path.write_text(json.dumps(cache, indent=0, sort_keys=True))
            r = cache[k]
            val = r.get("status") if isinstance(r, dict) and r.get("q") is None else r
            if isinstance(r, dict) and r.get("q") is not None:
                val = f"{r['q']:.2f} fC"
            print(f"[seu {label}] {i}/{len(todo)} {k}: {val}", file=sys.stderr, flush=True)


def _times(t, case, corner, v, rundir):
    try:
        return strikes(t, case, corner, v, rundir)
    except SimError as e:
        return {"status": "failed", "error": str(e)[:300]}


def run_all(ts: list[Target] | None = None, corners=SIGNOFF, workers=None) -> list[dict]:
    """Every point of every target; finished points are cached in build/seu/cache.json."""
    ts = ts if ts is not None else targets()
    BUILD.mkdir(parents=True, exist_ok=True)
    cache_path = BUILD / "cache.json"
    cache = json.loads(cache_path.read_text()) if cache_path.exists() else {}
    combos = [(t, c, corner, v) for t in ts for c in CASES for corner in corners for v in (0, 1)
              if c != "sleep" or t.dut.has_enable]
    # stage 1: strike times (the window needs a strike-free run)
    jobs = {"times|" + _key(t, "-", c, corner, v): (_times, t, c, corner, v,
                                                       BUILD / "runs" / t.cell / t.netlist / f"win_{corner}_{v}")
            for t, c, corner, v in combos}
    _pool(jobs, cache, cache_path, "strike times", workers)
    # stage 2: one bisection per node and strike time
    jobs, rows = {}, []
    for t, c, corner, v in combos:
        times = cache["times|" + _key(t, "-", c, corner, v)]
        for name, net in t.nodes:
            keys = []
            for ts_ in (times if isinstance(times, list) else []):
                k = _key(t, name, c, corner, v, ts_)
                rd = BUILD / "runs" / t.cell / t.netlist / re.sub(r"\W+", "_", k.split("|", 3)[3])
                jobs[k] = (qcrit, t.dut, net, corner, c, v, ts_, rd)
                keys.append(k)
            rows.append({"cell": t.cell, "netlist": t.netlist, "node": name, "case": c,
                         "corner": corner, "v": v, "keys": keys, "times_error": None if keys else times})
    _pool(jobs, cache, cache_path, "qcrit", workers)
    return [aggregate(r, cache) for r in rows]


def aggregate(row: dict, cache: dict) -> dict:
    """Minimum over the strike times of a case; any failed strike time: failed."""
    res = [cache[k] for k in row.pop("keys")]
    err = row.pop("times_error")
    failed = [r.get("error", "") for r in res if r["status"] == "failed"]
    if err or failed:
        row.update(q=None, status="failed", error=str(err) if err else failed[0])
    elif all(r["status"] == "no upset" for r in res):
        row.update(q=None, status="no upset")
    else:
        row.update(q=min(r["q"] for r in res if r["q"] is not None), status="ok")
    row["strikes"] = len(res)
    return row


if __name__ == "__main__":
    for r in run_all():
        print(r)
