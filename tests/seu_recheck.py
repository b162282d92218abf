"""A second bench for the critical charge of reports/seu.md, for the tests (tests/test_seu_recheck.py):
its own deck text and its own search, nothing from nutile.bench.seu, seu_cycle or ff.

What it does:
  read()      reads reports/seu-cycle.json and refuses it unless every curve the report stands on
              is there whole: both cells, both netlists, tt and ss, each cell's patterns and
              nodes, both stored values, N strike times each, a charge or "no upset" at each.
  leasts()    takes the least values again from the curves (its own code): over the whole cycle per
              cell, netlist and corner, and per named case (holding / window / sleep, by the
              window the results file gives per curve);
  compare_md()  puts them beside the two tables of reports/seu.md (least over the cycle, named cases):
              every value and where it lies must be the same;
  recheck()   re-simulates a point (cell, netlist, corner, pattern, node, stored value, strike
              time, charge) with its own deck: the cell between two of the kit's sg13g2_inv_1 per
              input, clock at the results file's period from an edge at E0 = 0.4 ns (the sweep's is
              0.3 ns), largest time step 5 ps (the sweep's 10 ps), the strike against the node's
              value in a strike-free run of this deck. Its search: the charge q of the results file
              must not upset at q / BRACKET and must upset at q * BRACKET; the bracket is then
              halved STEPS times; the charge found must lie within TOLERANCE of q.
  points()    the fixed list of points CI re-simulates: the least of each cell, netlist and corner,
              and the least of each named case of each cell on the extracted netlist at tt and ss.

Q is read at the next edge E2 (it must hold the stored value) and 20 ps before E3 (it must hold the
value D had at E2), as the report defines an upset.
"""
import json
import re
from pathlib import Path

from nutile.bench.corners import CORNERS
from nutile.bench.ngspice import SimError, corner_header, run

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "reports" / "seu-cycle.json"
REPORT = ROOT / "reports" / "seu.md"
CELLS = {"CGCPEFF": {"patterns": ("held", "changed", "sleep"), "nodes": 6},
         "dfrbp": {"patterns": ("held", "changed"), "nodes": 4}}
NETLISTS, CORNER_SET = ("schematic", "extracted"), ("tt", "ss")
TOLERANCE = 0.10
BRACKET = 1.25
STEPS = 5
E0 = 0.4e-9
EDGE = 40e-12
TAU_R, TAU_F = 5e-12, 50e-12       # the report's strike (its text gives them)


class RecheckError(RuntimeError):
    pass


# ------------------------------------------------------------------ the results file
def read(path: Path = RESULTS) -> dict:
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as e:
        raise RecheckError(f"{path}: cannot be read as JSON ({e})")
    n = data.get("n_cycle")
    if not isinstance(n, int) or n < 8:
        raise RecheckError(f"{path}: n_cycle {n!r}")
    curves = data.get("curves")
    if not isinstance(curves, list):
        raise RecheckError(f"{path}: no curves")
    seen = {}
    for c in curves:
        key = (c.get("cell"), c.get("netlist"), c.get("corner"), c.get("pattern"), c.get("node"), c.get("v"))
        if key in seen:
            raise RecheckError(f"{path}: curve {key} twice")
        if len(c.get("q", [])) != n or len(c.get("t_ps", [])) != n:
            raise RecheckError(f"{path}: curve {key} holds {len(c.get('q', []))} charges, {n} expected")
        for q in c["q"]:
            if not (q is None or q == "failed" or (isinstance(q, (int, float)) and 0 < q)):
                raise RecheckError(f"{path}: curve {key}: charge {q!r}")
        seen[key] = c
    for cell, spec in CELLS.items():
        for netlist in NETLISTS:
            for corner in CORNER_SET:
                nodes = {k[4] for k in seen if k[:3] == (cell, netlist, corner)}
                if len(nodes) != spec["nodes"]:
                    raise RecheckError(f"{path}: {cell} {netlist} {corner}: {len(nodes)} nodes, "
                                       f"{spec['nodes']} expected")
                for pat in spec["patterns"]:
                    for node in nodes:
                        for v in (0, 1):
                            if (cell, netlist, corner, pat, node, v) not in seen:
                                raise RecheckError(f"{path}: no curve {cell} {netlist} {corner} {pat} "
                                                   f"{node} stored {v}")
    return {"n": n, "curves": curves}


def _case(c: dict, k: int) -> str:
    if c["pattern"] == "sleep":
        return "sleep"
    w, t, p = c.get("window_ps"), c["t_ps"][k], c["period_ps"]
    if w and (w[0] <= t <= w[1] or w[0] <= t - p <= w[1]):
        return "window"
    return "holding"


def _lowest(items):
    """(q, point) of the least charge; "failed" anywhere: ("failed", point); none: (None, None)."""
    low, at = None, None
    for q, pt in items:
        if q == "failed":
            return "failed", pt
        if q is not None and (low is None or q < low):
            low, at = q, pt
    return low, at


def _pt(c, k):
    return {"cell": c["cell"], "netlist": c["netlist"], "corner": c["corner"], "pattern": c["pattern"],
            "node": c["node"], "v": c["v"], "k": k, "t_ps": c["t_ps"][k], "q": c["q"][k],
            "period_ps": c["period_ps"], "d_change_ps": c["d_change_ps"]}


def leasts(data: dict) -> dict:
    """{(cell, netlist, corner, case): (q, point)}; case "cycle" is the whole cycle."""
    out = {}
    for cell in CELLS:
        for netlist in NETLISTS:
            for corner in CORNER_SET:
                mine = [c for c in data["curves"] if (c["cell"], c["netlist"], c["corner"]) == (cell, netlist, corner)]
                out[(cell, netlist, corner, "cycle")] = _lowest(
                    (c["q"][k], _pt(c, k)) for c in mine for k in range(data["n"]))
                for case in ("holding", "window", "sleep"):
                    if case == "sleep" and "sleep" not in CELLS[cell]["patterns"]:
                        continue
                    out[(cell, netlist, corner, case)] = _lowest(
                        (c["q"][k], _pt(c, k)) for c in mine for k in range(data["n"]) if _case(c, k) == case)
    return out


# ------------------------------------------------------------------ the report's tables
def _rows(md: str, title: str, ncol: int) -> list[list[str]]:
    m = re.search(rf"^## {re.escape(title)}\n(.*?)(?=^## |\Z)", md, re.M | re.S)
    if not m:
        raise RecheckError(f"reports/seu.md: no section '{title}'")
    rows = [[x.strip() for x in l.strip().strip("|").split("|")] for l in m.group(1).splitlines()
            if l.startswith("| ") and not l.startswith("| cell")]
    if not rows or any(len(r) != ncol for r in rows):
        raise RecheckError(f"reports/seu.md: section '{title}' has no table of {ncol} columns")
    return rows


def _said(q, pt) -> tuple:
    if q == "failed":
        return ("FAILED", "")
    if q is None:
        return ("no upset", "-")
    return (f"{q:.2f}", f"{pt['node']}, stored {pt['v']}, {pt['pattern']}, {pt['t_ps']:.1f} ps")


def compare_md(data: dict, md: str) -> list[str]:
    """Differences between the report's two least tables and the values taken here."""
    got = leasts(data)
    bad, want = [], {}
    for r in _rows(md, "Least over the cycle", 5):
        want[(r[0], r[1], r[2], "cycle")] = (r[3], r[4])
    for r in _rows(md, "The named cases, read from the curves", 6):
        want[(r[0], r[1], r[2], r[3])] = (r[4], r[5])
    for key, (q, pt) in got.items():
        if key not in want:
            bad.append(f"{key}: not in the report")
            continue
        said = want.pop(key)
        mine = _said(q, pt)
        value_ok = said[0].startswith("no upset") if mine[0] == "no upset" else said[0] == mine[0]
        if not value_ok or (mine[0] not in ("no upset", "FAILED") and said[1] != mine[1]):
            bad.append(f"{key}: report {said}, results file {mine}")
    bad += [f"{k}: in the report, not taken from the results" for k in want]
    return bad


# ------------------------------------------------------------------ its own deck
def _kit_lib() -> Path:
    from nutile.pdk import stdcell
    return stdcell("spice", "sg13g2_stdcell.spice")


def netlist_of(cell: str, netlist: str, cells_dir: Path, workdir: Path) -> tuple[str, str, list[str]]:
    """(subckt text, subckt name, ports) of the cell as struck."""
    from nutile.netlists import load, to_ngspice
    from nutile.verify.extract import magic_extract
    if cell == "CGCPEFF":
        if netlist == "schematic":
            text = to_ngspice(load("nutile_cgcpeff_1"))
        else:
            gds = Path(cells_dir) / "nutile_cgcpeff_1.gds"
            if not gds.exists():
                raise RecheckError(f"{gds} missing (make cells)")
            text = to_ngspice(magic_extract(gds, "nutile_cgcpeff_1", Path(workdir) / "ext_cgcpeff").text)
        name = "nutile_cgcpeff_1"
    else:
        if netlist == "schematic":
            lib = _kit_lib().read_text()
            s = lib.index(".subckt sg13g2_dfrbp_1 ")
            text = lib[s:lib.index(".ends", s)] + ".ends\n"
        else:
            from nutile.pdk import stdcell
            text = to_ngspice(magic_extract(stdcell("gds", "sg13g2_stdcell.gds"), "sg13g2_dfrbp_1",
                                            Path(workdir) / "ext_dfrbp").text)
        # renamed: the drivers come from the kit's library, which defines sg13g2_dfrbp_1 too
        text = re.sub(r"(?im)^(\.subckt\s+)sg13g2_dfrbp_1\b", r"\1rk_dfrbp", text)
        text = re.sub(r"(?im)^(\.ends)\s+sg13g2_dfrbp_1\b", r"\1", text)
        name = "rk_dfrbp"
    head = next(l for l in text.splitlines() if l.lower().startswith(".subckt"))
    return text, name, head.split()[2:]


def _pwl(points, vdd):
    """points: (time, level 0/1) in order, from t = 0; EDGE ramps."""
    out, lv = [(0.0, points[0][1] * vdd)], points[0][1]
    for t, x in points[1:]:
        if x != lv:
            out += [(t, lv * vdd), (t + EDGE, x * vdd)]
            lv = x
    return "PWL(" + " ".join(f"{t:.5e} {x:.4g}" for t, x in out) + ")"


def deck(pt: dict, text: str, name: str, ports: list[str], net: str, q: float | None, down: bool,
         probe: bool = False) -> str:
    """The point's run; q None: no strike. probe: also read the node at the strike time."""
    corner = pt["corner"]
    vdd = CORNERS[corner].vdd
    p = pt["period_ps"] * 1e-12
    e = [E0 + k * p for k in range(4)]
    v, nv = pt["v"], 1 - pt["v"]
    clk = [(0.0, 0)]
    for x in e[:3]:
        clk += [(x, 1), (x + p / 2, 0)]
    clk.append((e[3], 1))
    d, en = [(0.0, v)], [(0.0, 0)]
    late = v
    if pt["pattern"] == "changed":
        d.append((e[1] + pt["d_change_ps"] * 1e-12, nv))
        late = nv
    elif pt["pattern"] == "sleep":
        d.append((e[1] - p / 2, nv))
        en.append((e[1] - p / 2, 1))
    t_hit = e[1] + pt["t_ps"] * 1e-12
    conn = {"D": "d", "CLK": "clk", "ENABLE": "en", "Q": "q", "QN": "qn", "Q_N": "qn", "RESET_B": "vcell",
            "VDD": "vcell", "VSS": "0"}
    lines = [f"* seu recheck: {pt['cell']} {pt['netlist']} {corner} {pt['pattern']} {pt['node']} stored {v}",
             corner_header(corner), ".include sg13g2_stdcell.spice"]
    lines += [re.sub(rf"(?im)^(\.subckt\s+{re.escape(name)}\s.*?)\s*$", rf"\1 {net}", text, count=1)]
    lines += ["Vcell vcell 0 {vdd}", "Vsrc vsrc 0 {vdd}"]
    for pin, wave in (("clk", clk), ("d", d), ("en", en)):
        if pin == "en" and "ENABLE" not in [x.upper() for x in ports]:
            continue
        lines += [f"V{pin}0 {pin}0 0 {_pwl(wave, vdd)}",
                  f"X{pin}a {pin}1 {pin}0 vsrc 0 sg13g2_inv_1", f"X{pin}b {pin} {pin}1 vsrc 0 sg13g2_inv_1"]
    lines += [f"Xcell {' '.join(conn[x.upper()] for x in ports)} hit {name}", "Cq q 0 5f", "Cqn qn 0 5f"]
    if q:
        i0 = q * 1e-15 / (TAU_F - TAU_R)
        a, b = ("hit", "0") if down else ("0", "hit")
        lines.append(f"Ihit {a} {b} EXP(0 {i0:.6e} {t_hit:.6e} {TAU_R:.1e} {t_hit:.6e} {TAU_F:.1e})")
    lines += [f".tran 1p {e[3]:.5e} 0 5p",
              f".meas tran at_e2 FIND v(q) AT={e[2]:.5e}", f".meas tran at_late FIND v(q) AT={e[3] - 20e-12:.5e}"]
    if probe:
        lines.append(f".meas tran at_hit FIND v(hit) AT={t_hit:.5e}")
    lines.append(".end")
    return "\n".join(lines) + "\n", (v, late)


def _upset(r: dict, want, vdd) -> bool:
    return (r["at_e2"] > vdd / 2) != bool(want[0]) or (r["at_late"] > vdd / 2) != bool(want[1])


def recheck(pt: dict, cells_dir: Path, workdir: Path, netlists: dict | None = None) -> dict:
    """{"q_file", "q_here" (None: outside the bracket or not run), "ok", "why"} for one point; a run
    that fails (or a strike-free run with Q wrong) is a failed recheck, with its error."""
    try:
        return _recheck(pt, cells_dir, workdir, netlists)
    except SimError as e:
        return {"q_file": pt["q"], "q_here": None, "ok": False, "why": str(e)[:300]}


def _recheck(pt, cells_dir, workdir, netlists):
    netlists = {} if netlists is None else netlists
    key = (pt["cell"], pt["netlist"])
    if key not in netlists:
        netlists[key] = netlist_of(pt["cell"], pt["netlist"], cells_dir, workdir)
    text, name, ports = netlists[key]
    net = pt["node"].split(" = ")[-1].split(" ")[0]
    vdd = CORNERS[pt["corner"]].vdd
    rd = Path(workdir) / re.sub(r"\W+", "_", f"{pt['cell']}_{pt['netlist']}_{pt['corner']}_{pt['pattern']}_"
                                              f"{pt['node']}_{pt['v']}_{pt['k']}_{pt['q']}")
    d0, want = deck(pt, text, name, ports, net, None, True, probe=True)
    r0 = run(d0, rd / "free")
    if _upset(r0, want, vdd):
        raise SimError(f"{rd}: Q wrong without a strike")
    down = r0["at_hit"] > vdd / 2
    q0 = pt["q"]

    def upset(q):
        return _upset(run(deck(pt, text, name, ports, net, q, down)[0], rd / "s"), want, vdd)
    lo, hi = q0 / BRACKET, q0 * BRACKET
    if upset(lo):
        return {"q_file": q0, "q_here": None, "ok": False, "why": f"{lo:.2f} fC already upsets"}
    if not upset(hi):
        return {"q_file": q0, "q_here": None, "ok": False, "why": f"{hi:.2f} fC does not upset"}
    for _ in range(STEPS):
        mid = (lo + hi) / 2
        if upset(mid):
            hi = mid
        else:
            lo = mid
    ok = abs(hi - q0) <= TOLERANCE * q0
    return {"q_file": q0, "q_here": hi, "ok": ok, "why": "" if ok else f"{hi:.2f} fC here"}


def points(data: dict) -> list[dict]:
    """The fixed list: each cell, netlist and corner's least over the cycle; each named case's least
    of each cell on the extracted netlist at tt and ss (no two the same)."""
    got, out, seen = leasts(data), [], set()
    for (cell, netlist, corner, case), (q, pt) in sorted(got.items()):
        if case != "cycle" and netlist != "extracted":
            continue
        if q == "failed":
            raise RecheckError(f"{cell} {netlist} {corner} {case}: a failed run, nothing to recheck")
        if q is None:
            continue
        k = tuple(pt[x] for x in ("cell", "netlist", "corner", "pattern", "node", "v", "k"))
        if k not in seen:
            seen.add(k)
            out.append(pt)
    return out
