"""Transistor placement on the row template, as a CP-SAT model.

Devices are folded into fingers no wider than the row allows, fingers of the two rows that share
a gate net (and gate length) are paired into gate columns, and the model chooses
  * the order of the gate columns (a Hamiltonian path, AddCircuit),
  * the source/drain flip of every finger,
so that neighbouring fingers share diffusion where the touching terminals carry the same net; a
break (two extra grid columns: Activ space Act.b needs more than one column) is inserted
otherwise. It minimises width in grid columns first, then the net spans (wire length), and
optionally rewards distance between named storage-node pairs.
"""
import math
import time
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from nutile.netlists.parse import Mos, Subckt, NetlistError, min_width_nm
from nutile.solve.report import SolveReport, solve
from nutile.tech.row import row

SUPPLIES = ("VDD", "VSS")


@dataclass(frozen=True)
class Finger:
    dev: str           # schematic device name
    idx: int
    kind: str
    d: str
    g: str
    s: str
    w: int
    l: int

    @property
    def name(self):
        return f"{self.dev}.{self.idx}"


@dataclass
class Placed:
    finger: Finger
    flip: bool         # False: source left, drain right

    @property
    def left(self):
        return self.finger.d if self.flip else self.finger.s

    @property
    def right(self):
        return self.finger.s if self.flip else self.finger.d


@dataclass
class GateColumn:
    x: int                         # grid column of the gate
    n: Placed | None
    p: Placed | None

    @property
    def gate_nets(self):
        return {pl.finger.g for pl in (self.n, self.p) if pl}


@dataclass
class Placement:
    cell: str
    ncols: int                     # grid columns 1..ncols are used
    gates: list[GateColumn]
    report: SolveReport
    pair_spacing: dict = field(default_factory=dict)


def _folds_needed(m: Mos) -> int:
    t = row()
    return max(1, math.ceil(m.w / (t.max_n_w if m.kind == "n" else t.max_p_w)))


def fold(m: Mos, nf: int) -> list[Finger]:
    """Split `m` into `nf` fingers of (nearly) equal width that sum to the schematic width."""
    t = row()
    wmax = t.max_n_w if m.kind == "n" else t.max_p_w
    base = m.w // nf // 10 * 10
    widths = [base] * nf
    widths[-1] += m.w - base * nf          # fingers sum to the schematic width exactly
    if widths[-1] > wmax:                  # remainder too large for one finger: 10 nm to each
        extra = (m.w - base * nf) // 10
        widths = [base + 10 * (i < extra % nf) + 10 * (extra // nf) for i in range(nf)]
        widths[-1] += m.w - sum(widths)
    if max(widths) > wmax:
        raise NetlistError(f"{m.name}: cannot fold w={m.w} nm into fingers of at most {wmax} nm")
    return [Finger(m.name, i, m.kind, m.d, m.g, m.s, w, m.l) for i, w in enumerate(widths)]


def pair_columns(fingers: list[Finger]) -> list[tuple[Finger | None, Finger | None]]:
    """(n, p) gate columns: fingers on the same gate net and length are stacked, the rest stand alone.
    The pairing is a deterministic greedy match (sorted by gate net, then name)."""
    ns = sorted((f for f in fingers if f.kind == "n"), key=lambda f: (f.g, f.l, f.name))
    ps = sorted((f for f in fingers if f.kind == "p"), key=lambda f: (f.g, f.l, f.name))
    cols, used = [], set()
    for fn in ns:
        mate = next((fp for fp in ps if fp.name not in used and fp.g == fn.g and fp.l == fn.l), None)
        if mate:
            used.add(mate.name)
        cols.append((fn, mate))
    cols += [(None, fp) for fp in ps if fp.name not in used]
    return cols


def place(sub: Subckt, time_limit: float = 30.0, pairs: list[tuple[str, str]] = (),
          pair_weight: int = 0, max_sites: int | None = None,
          net_weights: dict[str, int] | None = None) -> Placement:
    """Solve the placement of `sub`. `pairs` are storage-node net pairs whose diffusions the
    model pushes apart (in grid columns) with `pair_weight` per column of distance."""
    t0 = time.time()
    if not sub.mos:
        raise NetlistError(f"{sub.name}: no transistors to place")
    # devices on one gate net get the same finger count, so their fingers pair into columns
    need = {}
    for m in sub.mos:
        need[m.g, m.l] = max(need.get((m.g, m.l), 1), _folds_needed(m))
    # ... but never narrower than a contact allows
    fingers = [f for m in sub.mos
               for f in fold(m, max(_folds_needed(m), min(need[m.g, m.l], m.w // min_width_nm())))]
    cols = pair_columns(fingers)
    K = len(cols)
    md = cp_model.CpModel()
    flip = {f.name: md.NewBoolVar(f"flip[{f.name}]") for f in fingers}
    arc = {}
    arcs = []
    for i in range(K + 1):                   # node K is the path's start/end
        for j in range(K + 1):
            if i != j:
                arc[i, j] = md.NewBoolVar(f"arc[{i},{j}]")
                arcs.append((i, j, arc[i, j]))
    md.AddCircuit(arcs)
    pos = [md.NewIntVar(0, K - 1, f"pos[{i}]") for i in range(K)]
    brk = {}
    for i in range(K):
        md.Add(pos[i] == 0).OnlyEnforceIf(arc[K, i])
        for j in range(K):
            if i == j:
                continue
            md.Add(pos[j] == pos[i] + 1).OnlyEnforceIf(arc[i, j])
            b = md.NewBoolVar(f"brk[{i},{j}]")
            brk[i, j] = b
            md.AddImplication(b, arc[i, j])
            for r in (0, 1):
                fi, fj = cols[i][r], cols[j][r]
                if fi is None or fj is None:
                    continue
                for xi in (False, True):
                    for xj in (False, True):
                        right = fi.s if xi else fi.d
                        left = fj.d if xj else fj.s
                        if right != left:
                            lit_i = flip[fi.name] if xi else flip[fi.name].Not()
                            lit_j = flip[fj.name] if xj else flip[fj.name].Not()
                            md.AddBoolOr([arc[i, j].Not(), lit_i.Not(), lit_j.Not(), b])
    nbrk = sum(brk.values())
    assumptions = {}
    if max_sites is not None:           # width = 2K+1 grid columns + 2 per break, + 1 site of edges
        fit = md.NewBoolVar(f"width <= {max_sites} sites")
        md.Add(2 * K + 2 + 2 * nbrk <= max_sites).OnlyEnforceIf(fit)
        assumptions[fit.Index()] = fit.Name()
        md.AddAssumptions([fit])
    # net spans in gate-column positions: a proxy for wire length
    span_terms = []
    nets = sorted(n for n in sub.nets if n not in SUPPLIES)
    col_nets = [{x for f in c if f for x in (f.d, f.g, f.s)} for c in cols]
    for net in nets:
        members = [i for i in range(K) if net in col_nets[i]]
        if len(members) < 2:
            continue
        lo = md.NewIntVar(0, K - 1, f"lo[{net}]")
        hi = md.NewIntVar(0, K - 1, f"hi[{net}]")
        md.AddMinEquality(lo, [pos[i] for i in members])
        md.AddMaxEquality(hi, [pos[i] for i in members])
        span_terms.append((net_weights or {}).get(net, 1) * (hi - lo))
    dist_terms = []
    for a, b in pairs:
        ia = [i for i in range(K) if any(f and a in (f.d, f.s) for f in cols[i])]
        ib = [i for i in range(K) if any(f and b in (f.d, f.s) for f in cols[i])]
        if not ia or not ib:
            raise NetlistError(f"{sub.name}: storage pair ({a}, {b}) names a net with no diffusion")
        dmin = md.NewIntVar(0, K, f"dist[{a},{b}]")
        for i in ia:
            for j in ib:
                if i != j:
                    dij = md.NewIntVar(0, K, "")
                    md.AddAbsEquality(dij, pos[i] - pos[j])
                    md.Add(dmin <= dij)
                else:
                    md.Add(dmin == 0)
        dist_terms.append(dmin)
    wmax = max([1] + list((net_weights or {}).values()))
    width_weight = 10 * (K * max(1, len(span_terms)) * wmax + 1) + pair_weight * K * max(1, len(pairs))
    md.Minimize(width_weight * nbrk + sum(span_terms) - pair_weight * sum(dist_terms))
    solver, rep = solve(md, f"place {sub.name}", time_limit, assumptions=assumptions)
    # read the order back and lay it onto grid columns
    order = sorted(range(K), key=lambda i: solver.Value(pos[i]))
    gates, x = [], 1                         # x: grid column of the current left diffusion
    prev = None
    for i in order:
        if prev is not None:
            x += 4 if solver.Value(brk[prev, i]) else 2
        n, p = cols[i]
        gates.append(GateColumn(x + 1, n and Placed(n, bool(solver.Value(flip[n.name]))),
                                p and Placed(p, bool(solver.Value(flip[p.name])))))
        prev = i
    rep.wall_s = round(time.time() - t0, 3)
    return Placement(sub.name, x + 2, gates, rep)
