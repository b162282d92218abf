"""A second bench for the critical charge of reports/seu.md, for the tests (tests/test_seu_recheck.py):
its own deck text and its own search, nothing from nutile.bench.seu, seu_cycle or ff.

What it does:
  read()      reads reports/seu-cycle.json and refuses it unless every curve the report stands on
              is there whole: both cells, the extracted netlists and the schematic ones unless
              none was run (the report must then say "not run" for them), tt and ss, each cell's
              patterns and nodes, both stored values, N strike times each, per strike direction a charge, "no
              upset" or "-" (not struck that way; at least one way struck at each time), and the D
              changes each pattern needs.
  leasts()    takes the least values again from the curves (its own code, from the charges of
              each direction, not from the file's own least): over the whole cycle per cell,
              netlist and corner, and per named case (holding / window / sleep, by the window the
              results file gives per curve);
  compare_md()  puts them beside the two tables of reports/seu.md (least over the cycle, named cases):
              every value and where it lies must be the same;
  recheck()   re-simulates a point (cell, netlist, corner, pattern, node, stored value, strike
              time, charge) with its own deck: the cell between two of the kit's sg13g2_inv_1 per
              input, clock at the results file's period from an edge at E0 = 0.4 ns (the sweep's is
              0.3 ns), D's changes at the results file's source times after the edge, largest time
              step 5 ps (the sweep's 10 ps). Every direction the file gives a charge for is struck
              on its own; a strike-free run of this deck must put the node clearly at a rail
              (within AT_RAIL of it) where the file struck one way only, away from that rail, and
              clearly between them (LIMBO) where it struck both. Its search, per direction: the
              charge q of the results file must not upset at q / BRACKET and must upset at q *
              BRACKET; the bracket is then halved STEPS times; the charge found must lie within
              TOLERANCE of q. A way whose search stopped early (a bracket lo < q <= hi in the
              file) must not upset at lo less TOLERANCE and must upset at hi plus it.
  points()    the fixed list of points CI re-simulates: the least of each cell, netlist and corner,
              the least of each named case of each cell on the extracted netlist at tt and ss, and
              each cell's least point struck both ways on the extracted netlist at tt and ss.

Q is read at the next edge E2 (it must hold the stored value) and 20 ps before E3 (it must hold the
value D had at E2), as the report defines an upset. D in each pattern (v the stored value): held v;
hold v, then 1-v; setup 1-v, then v, then 1-v; sleep v, then 1-v with ENABLE high, half a period
before E1.
"""
import json
import re
from pathlib import Path

from nutile.bench.corners import CORNERS
from nutile.bench.ngspice import SimError, corner_header, run

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "reports" / "seu-cycle.json"
REPORT = ROOT / "reports" / "seu.md"
CELLS = {"CGCPEFF": {"patterns": ("held", "hold", "setup", "sleep"), "nodes": 6},
         "dfrbp": {"patterns": ("held", "hold", "setup"), "nodes": 4}}
CHANGES = {"held": 0, "hold": 1, "setup": 2, "sleep": 0}     # D changes the file must give per pattern
WAYS = ("down", "up")
NOT_STRUCK = "-"
AT_RAIL, LIMBO = 0.05, (0.15, 0.85)   # of VDD: clearly at a rail, clearly between them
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
        for way in WAYS:
            qs = c.get(f"q_{way}")
            if not isinstance(qs, list) or len(qs) != n:
                raise RecheckError(f"{path}: curve {key}: no {n} charges struck {way}")
            for q in qs:
                if isinstance(q, dict):          # a search stopped early: lo < q <= hi (hi None: q > lo)
                    lo, hi = q.get("lo"), q.get("hi")
                    if set(q) != {"lo", "hi"} or not isinstance(lo, (int, float)) or lo < 0 or not (
                            hi is None or isinstance(hi, (int, float)) and hi > lo):
                        raise RecheckError(f"{path}: curve {key}: bracket {q!r}")
                elif not (q is None or q in ("failed", NOT_STRUCK) or (isinstance(q, (int, float)) and 0 < q)):
                    raise RecheckError(f"{path}: curve {key}: charge {q!r}")
        if any(c["q_down"][k] == c["q_up"][k] == NOT_STRUCK for k in range(n)):
            raise RecheckError(f"{path}: curve {key}: a strike time struck neither way")
        want = CHANGES.get(c.get("pattern"))
        got = c.get("d_src_ps")
        if want is None or (want and (not isinstance(got, list) or len(got) != want)):
            raise RecheckError(f"{path}: curve {key}: D changes {got!r} for pattern {c.get('pattern')!r}")
        seen[key] = c
    ran = tuple(n for n in NETLISTS if any(k[1] == n for k in seen))
    if "extracted" not in ran:
        raise RecheckError(f"{path}: no curve of the extracted netlists")
    for cell, spec in CELLS.items():
        for netlist in ran:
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
    return {"n": n, "curves": curves, "netlists": ran}


def _case(c: dict, k: int) -> str:
    if c["pattern"] == "sleep":
        return "sleep"
    w, t, p = c.get("window_ps"), c["t_ps"][k], c["period_ps"]
    if w and (w[0] <= t <= w[1] or w[0] <= t - p <= w[1]):
        return "window"
    return "holding"


def _lowest(items):
    """(q, point) of the least charge; "failed" anywhere: ("failed", point); none: (None, None).
    A bracket (a search stopped early) whose lower end lies below the least found: RecheckError
    (the results cannot give that least)."""
    low, at, lows = None, None, []
    for q, pt in items:
        if q == "failed":
            return "failed", pt
        if isinstance(q, dict):
            lows.append((q["lo"], pt))
        elif q is not None and (low is None or q < low):
            low, at = q, pt
    under = [pt for lo, pt in lows if low is None or lo < low]
    if under:
        raise RecheckError(f"a search stopped at {under[0]} could lie below the least {low}")
    return low, at


def _ways(c: dict, k: int) -> dict:
    """{direction: charge} of the directions struck at strike time k."""
    return {w: c[f"q_{w}"][k] for w in WAYS if c[f"q_{w}"][k] != NOT_STRUCK}


def _pt(c, k, way=None):
    return {"cell": c["cell"], "netlist": c["netlist"], "corner": c["corner"], "pattern": c["pattern"],
            "node": c["node"], "v": c["v"], "k": k, "t_ps": c["t_ps"][k], "way": way,
            "ways": _ways(c, k), "q": c[f"q_{way}"][k] if way else None,
            "period_ps": c["period_ps"], "d_src_ps": c["d_src_ps"]}


def _items(c, k):
    """(charge, point) per direction struck at strike time k."""
    return [(q, _pt(c, k, w)) for w, q in _ways(c, k).items()]


def leasts(data: dict) -> dict:
    """{(cell, netlist, corner, case): (q, point)}; case "cycle" is the whole cycle."""
    out = {}
    for cell in CELLS:
        for netlist in data["netlists"]:
            for corner in CORNER_SET:
                mine = [c for c in data["curves"] if (c["cell"], c["netlist"], c["corner"]) == (cell, netlist, corner)]
                out[(cell, netlist, corner, "cycle")] = _lowest(
                    x for c in mine for k in range(data["n"]) for x in _items(c, k))
                for case in ("holding", "window", "sleep"):
                    if case == "sleep" and "sleep" not in CELLS[cell]["patterns"]:
                        continue
                    out[(cell, netlist, corner, case)] = _lowest(
                        x for c in mine for k in range(data["n"]) if _case(c, k) == case for x in _items(c, k))
    return out


# ------------------------------------------------------------------ the report's tables
def _rows(md: str, title: str, ncol: int) -> list[list[str]]:
    """The rows of the first table of section `title` (its header starts "| cell |")."""
    m = re.search(rf"^## {re.escape(title)}\n(.*?)(?=^## |\Z)", md, re.M | re.S)
    if not m:
        raise RecheckError(f"reports/seu.md: no section '{title}'")
    lines = m.group(1).splitlines()
    head = next((i for i, l in enumerate(lines) if l.startswith("| cell |")), None)
    rows = []
    for l in lines[head + 2:] if head is not None else []:
        if not l.startswith("| "):
            break
        rows.append([x.strip() for x in l.strip().strip("|").split("|")])
    if not rows or any(len(r) != ncol for r in rows):
        raise RecheckError(f"reports/seu.md: section '{title}' has no table of {ncol} columns")
    return rows


def _said(q, pt) -> tuple:
    if q == "failed":
        return ("FAILED", "")
    if q is None:
        return ("no upset", "-")
    return (f"{q:.2f}", f"{pt['node']}, stored {pt['v']}, {pt['pattern']}, {pt['t_ps']:.1f} ps, {pt['way']}")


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
    for k, said in want.items():          # a netlist without curves: the report must say so
        if k[1] in data["netlists"] or said[0] != "not run":
            bad.append(f"{k}: in the report, not taken from the results")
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


def _pwl(points, vdd, edge=EDGE):
    """points: (time, level 0/1) in order, from t = 0; ramps of `edge`."""
    out, lv = [(0.0, points[0][1] * vdd)], points[0][1]
    for t, x in points[1:]:
        if x != lv:
            out += [(t, lv * vdd), (t + edge, x * vdd)]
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
    src = [e[1] + x * 1e-12 for x in (pt["d_src_ps"] or [])]
    if pt["pattern"] == "hold":
        d.append((src[0], nv))
        late = nv
    elif pt["pattern"] == "setup":
        d = [(0.0, nv), (src[0], v), (src[1], nv)]
        late = nv
    elif pt["pattern"] == "sleep":
        d.append((e[1] - p / 2, nv))
        en.append((e[1] - p / 2, 1))
    elif pt["pattern"] != "held":
        raise RecheckError(f"pattern {pt['pattern']!r}")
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
    """{"q_file", "q_here" (None: outside the bracket or not run), "ok", "why"} for one point and
    one direction (pt["way"]); a run that fails (or a strike-free run with Q wrong) is a failed
    recheck, with its error."""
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
                                              f"{pt['node']}_{pt['v']}_{pt['k']}_{pt['way']}_{pt['q']}")
    d0, want = deck(pt, text, name, ports, net, None, True, probe=True)
    r0 = run(d0, rd / "free")
    if _upset(r0, want, vdd):
        raise SimError(f"{rd}: Q wrong without a strike")
    q0, ways, x = pt["q"], set(pt["ways"]), r0["at_hit"] / vdd
    if not isinstance(q0, (int, float, dict)):
        return {"q_file": q0, "q_here": None, "ok": False, "why": f"no charge to recheck ({q0!r})"}
    # the directions the file struck, against where this deck's strike-free run has the node
    if x > 1 - AT_RAIL and ways != {"down"} or x < AT_RAIL and ways != {"up"}:
        return {"q_file": q0, "q_here": None, "ok": False,
                "why": f"node at {x:.2f} VDD here, struck {sorted(ways)} in the file"}
    if LIMBO[0] < x < LIMBO[1] and ways != set(WAYS):
        return {"q_file": q0, "q_here": None, "ok": False,
                "why": f"node at {x:.2f} VDD here (between the rails), struck only {sorted(ways)} in the file"}
    down = pt["way"] == "down"

    def upset(q):
        return _upset(run(deck(pt, text, name, ports, net, q, down)[0], rd / "s"), want, vdd)
    if isinstance(q0, dict):          # a way whose search stopped: its bracket must hold here too
        if q0["lo"] > 0 and upset(q0["lo"] * (1 - TOLERANCE)):
            return {"q_file": q0, "q_here": None, "ok": False, "why": f"{q0['lo'] * (1 - TOLERANCE):.2f} fC already upsets"}
        if q0["hi"] is not None and not upset(q0["hi"] * (1 + TOLERANCE)):
            return {"q_file": q0, "q_here": None, "ok": False, "why": f"{q0['hi'] * (1 + TOLERANCE):.2f} fC does not upset"}
        return {"q_file": q0, "q_here": None, "ok": True, "why": ""}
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
    of each cell on the extracted netlist at tt and ss; each cell's least point among those struck
    both ways on the extracted netlist at tt and ss, once per direction (its charge, or the bracket
    the search of a way that stopped early proved) (no two the same)."""
    got, out, seen = leasts(data), [], set()
    picks = []
    for (cell, netlist, corner, case), (q, pt) in sorted(got.items()):
        if case != "cycle" and netlist != "extracted":
            continue
        if q == "failed":
            raise RecheckError(f"{cell} {netlist} {corner} {case}: a failed run, nothing to recheck")
        if q is not None:
            picks.append(pt)
    for cell in CELLS:
        for corner in CORNER_SET:
            both = [(c, k) for c in data["curves"] if (c["cell"], c["netlist"], c["corner"]) == (cell, "extracted", corner)
                    for k in range(data["n"]) if len(_ways(c, k)) == 2]
            q, pt = _lowest(x for c, k in both for x in _items(c, k) if isinstance(x[0], (int, float)) or x[0] is None)
            if q == "failed":
                raise RecheckError(f"{cell} extracted {corner}: a failed run among the points struck both ways")
            if q is None:
                continue
            c = next(c for c, k in both if (c["pattern"], c["node"], c["v"], k) ==
                     (pt["pattern"], pt["node"], pt["v"], pt["k"]))
            picks += [p for _, p in _items(c, pt["k"])]          # each way: a charge, or the bracket its search proved
    for pt in picks:
        k = tuple(pt[x] for x in ("cell", "netlist", "corner", "pattern", "node", "v", "k", "way"))
        if k not in seen and (isinstance(pt["q"], (int, float)) or isinstance(pt["q"], dict)):
            seen.add(k)
            out.append(pt)
    return out
