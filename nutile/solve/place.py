"""Transistor placement on the row template, as a CP-SAT model.

Devices are folded into fingers no wider than the row allows, fingers of the two rows that share
a gate net (and gate length) are paired into gate columns, and the model chooses
  * the order of the gate columns (a Hamiltonian path, AddCircuit),
  * the source/drain flip of every finger,
so that neighbouring fingers share diffusion where the touching terminals carry the same net; a
break (two extra grid columns: Activ space Act.b needs more than one column) is inserted
otherwise. Width comes first, lexicographically: one solve finds the fewest breaks (for the
flip-flop OPTIMAL within a second), a second solve keeps that width, starts from the first
answer and minimises the net spans (wire length), optionally rewarding distance between named
storage-node pairs. (One weighted objective, width times a large weight plus the spans, stopped
the flip-flop's model FEASIBLE at 68 sites with its bound far below; the width alone is 64.)

Guard rings (optional, `rings`) are a second stage on the first stage's answer: its order and
flips are kept, and the model chooses which gate columns' fingers a ring of each kind encloses (nutile.tech.guard: a p ring around nMOS, an n ring around pMOS). A run of
ringed columns is one ring; where the path enters or leaves a ring a tie column stands in a
slot of guard().slot_cols grid columns (a break, widened), at the cell's edge guard().edge_cols
more columns. A column is ringed in one row at most, and only if both its fingers fit the
ring's caps (guard().cap: the ringed row's gate contact lies below the bar, the other row's
beyond it); a device on a sensitive net is folded to its ring's cap, so that it can be ringed.
`seg[kind][i]`, the number of that kind's tie columns left of column i, tells
whether a ring stands between two diffusions of a row: a pair is separated when every piece of
one net and every piece of the other lie in different rings, or one inside a ring and the other
outside it (two pieces outside every ring are not, whatever stands between them), which is what
nutile.verify.rings measures on the GDS; each sensitive pair of RingSpec.pairs so separated earns
RingSpec.weight. (One joint model of order and rings, tried on the flip-flop while this module
was written: from scratch at limit 30 it stopped FEASIBLE at 88 sites and the maze start, then
at 100 iterations, found no legal routing on it; started from the ring-less answer it stopped at
96 sites at limit 30, past the column's 94-site pitch, and 90 at limit 60.)
"""
import math
import time
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from nutile.netlists.parse import Mos, Subckt, NetlistError, min_width_nm
from nutile.solve.report import SolveReport, solve
from nutile.tech.guard import KINDS, guard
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
    rings: list = field(default_factory=list)   # [Ring], empty without guard rings
    ringless: dict = field(default_factory=dict)  # with rings: the first stage's width and report
    # every model solved, in order: width (fewest breaks), order (net spans and storage distances
    # at that width), guard rings (on that order); `report` sums them up (summary)
    stages: list = field(default_factory=list)


@dataclass(frozen=True)
class RingSpec:
    """Sensitive diffusion pairs per row ({"n": [(a, b), ...], "p": [...]}: a ring should stand
    between the two nets' source/drain diffusions in that row) and what each separated pair is
    worth in the objective, in units of one break."""
    pairs: dict
    weight: int = 5


@dataclass(frozen=True)
class Ring:
    kind: str                      # "p" (around nMOS) or "n" (around pMOS)
    left: int                      # grid column of its left tie column
    right: int                     # ... and of its right one
    gates: tuple                   # grid columns of the gates it encloses


def _folds_needed(m: Mos, wmax: int | None = None) -> int:
    t = row()
    return max(1, math.ceil(m.w / (wmax or (t.max_n_w if m.kind == "n" else t.max_p_w))))


def fold(m: Mos, nf: int, wmax: int | None = None) -> list[Finger]:
    """Split `m` into `nf` fingers of (nearly) equal width that sum to the schematic width, each
    at most `wmax` (the row's widest finger unless given)."""
    t = row()
    wmax = wmax or (t.max_n_w if m.kind == "n" else t.max_p_w)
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


def pair_columns(fingers: list[Finger], first: set[str] = frozenset(),
                 cap: int | None = None) -> list[tuple[Finger | None, Finger | None]]:
    """(n, p) gate columns: fingers on the same gate net and length are stacked, the rest stand alone.
    The pairing is a deterministic greedy match (sorted by gate net, then name). nMOS fingers
    named in `first` choose their mates first, a pMOS finger no wider than `cap` if there is one
    (a column a p ring may enclose: nutile.tech.guard's cap["p", "p"]); the columns come out in the
    same order either way."""
    ns = sorted((f for f in fingers if f.kind == "n"), key=lambda f: (f.g, f.l, f.name))
    ps = sorted((f for f in fingers if f.kind == "p"), key=lambda f: (f.g, f.l, f.name))
    mates, used = {}, set()
    for fn in sorted(ns, key=lambda f: f.name not in first):
        fit = [fp for fp in ps if fp.name not in used and fp.g == fn.g and fp.l == fn.l]
        if fn.name in first and cap is not None:
            fit = [fp for fp in fit if fp.w <= cap] + [fp for fp in fit if fp.w > cap]
        mates[fn.name] = fit[0] if fit else None
        if fit:
            used.add(fit[0].name)
    cols, used = [], set()
    for fn in ns:
        mate = mates[fn.name]
        if mate:
            used.add(mate.name)
        cols.append((fn, mate))
    cols += [(None, fp) for fp in ps if fp.name not in used]
    return cols


def summary(cell: str, stages: list[SolveReport], wall_s: float) -> SolveReport:
    """One report for a placement solved in stages: OPTIMAL only when every stage is (each
    proven: objective = bound); otherwise the first stage that is not, with its objective and
    bound (a later stage's optimum is optimal only given that stage's answer)."""
    open_ = [r for r in stages if r.status != "OPTIMAL"]
    r = open_[0] if open_ else stages[-1]
    return SolveReport(f"place {cell}: " + ", ".join(f"{x.model.split('(')[-1].rstrip(')')} {x.status}" for x in stages),
                       r.status, r.objective, r.bound, round(wall_s, 3),
                       max(x.variables for x in stages), max(x.constraints for x in stages))


def place(sub: Subckt, time_limit: float = 30.0, pairs: list[tuple[str, str]] = (),
          pair_weight: int = 0, max_sites: int | None = None,
          net_weights: dict[str, int] | None = None, rings: RingSpec | None = None) -> Placement:
    """Solve the placement of `sub`. `pairs` are storage-node net pairs whose diffusions the
    model pushes apart (in grid columns) with `pair_weight` per column of distance; `rings`
    asks for guard rings (see the module text)."""
    t0 = time.time()
    if not sub.mos:
        raise NetlistError(f"{sub.name}: no transistors to place")
    # with rings, a device on a sensitive net folds to the widest finger its ring allows
    # (nutile.tech.guard: cap[kind, ringed row]), so that a ring can enclose it
    sens = {r: {x for a, b in rings.pairs.get(r, ()) for x in (a, b)} for r in ("n", "p")} if rings else {}

    def wmax(m: Mos) -> int | None:
        if rings and {m.d, m.s} & sens[m.kind]:
            return guard().cap[{"n": "p", "p": "n"}[m.kind], m.kind]
        return None
    # devices on one gate net get the same finger count, so their fingers pair into columns (a
    # device folded further for its ring does not fold the others)
    need = {}
    for m in sub.mos:
        need[m.g, m.l] = max(need.get((m.g, m.l), 1), _folds_needed(m))
    # ... but never narrower than a contact allows
    fingers = [f for m in sub.mos
               for f in fold(m, max(_folds_needed(m, wmax(m)), min(need[m.g, m.l], m.w // min_width_nm())),
                             wmax(m))]
    if rings:                          # nMOS fingers on a sensitive net pair with small pMOS first
        cols = pair_columns(fingers, {f.name for f in fingers if f.kind == "n" and {f.d, f.s} & sens["n"]},
                            guard().cap["p", "p"])
    else:
        cols = pair_columns(fingers)
    K = len(cols)

    def solve_once(spec, order=None):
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
        rm = _RingModel(md, cols, arc, brk, K, spec) if spec else None
        extra = rm.extra_pairs if rm else 0      # extra width in units of one break (2 grid columns)
        assumptions = {}
        if max_sites is not None:           # width = 2K+1 grid columns + 2 per break, + 1 site of edges
            fit = md.NewBoolVar(f"width <= {max_sites} sites")
            md.Add(2 * K + 2 + 2 * nbrk + 2 * extra <= max_sites).OnlyEnforceIf(fit)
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
        ring_terms = rm.objective(width_weight) if rm else 0
        if rm:                          # net spans in grid columns, slots included
            ring_terms += rm.column_spans(md, brk, col_nets, nets, net_weights or {})
        reports = []
        if order:                       # the ring-less answer's order and flips, kept
            for key, v in arc.items():
                md.Add(v == order["arc"][key])
            for key, v in flip.items():
                md.Add(v == order["flip"][key])
            for i, v in enumerate(pos):
                md.Add(v == order["pos"][i])
            md.Minimize(width_weight * (nbrk + extra) + sum(span_terms) - pair_weight * sum(dist_terms) + ring_terms)
        else:                           # lexicographic: the fewest breaks first, then spans and distances
            md.Minimize(nbrk)
            s1, r1 = solve(md, f"place {sub.name} (width)", time_limit / 3, assumptions=assumptions)
            reports.append(r1)
            md.Add(nbrk <= round(s1.ObjectiveValue()))
            for k in range(len(md.Proto().variables)):   # the width answer is the next model's start
                v = md.GetIntVarFromProtoIndex(k)
                md.AddHint(v, s1.Value(v))
            md.ClearObjective()
            md.Minimize(sum(span_terms) - pair_weight * sum(dist_terms))
        stage = "guard rings" if spec else "order"
        solver, rep = solve(md, f"place {sub.name} ({stage})", time_limit, assumptions=assumptions)
        return solver, reports + [rep], pos, flip, brk, arc, rm

    solver, stages, pos, flip, brk, arc, rm = solve_once(None)
    ringless = 2 * K + 2 + 2 * sum(solver.Value(v) for v in brk.values())
    if rings:                          # the rings on the ring-less answer's order
        kept = {"arc": {k: solver.Value(v) for k, v in arc.items()},
                "flip": {k: solver.Value(v) for k, v in flip.items()},
                "pos": [solver.Value(v) for v in pos]}
        first = stages[-1]
        solver, more, pos, flip, brk, arc, rm = solve_once(rings, kept)
        stages += more
    # read the order back and lay it onto grid columns
    order = sorted(range(K), key=lambda i: solver.Value(pos[i]))
    g = guard()
    slot = {(i, j) for (i, j) in brk if rm and solver.Value(rm.slot[i, j])}
    edge_l = bool(rm and solver.Value(rm.edge["l"]))
    edge_r = bool(rm and solver.Value(rm.edge["r"]))
    gates, x = [], 1 + (g.edge_cols if edge_l else 0)   # x: grid column of the current left diffusion
    prev, gx = None, {}
    for i in order:
        if prev is not None:
            x += g.slot_cols if (prev, i) in slot else 4 if solver.Value(brk[prev, i]) else 2
        n, p = cols[i]
        gates.append(GateColumn(x + 1, n and Placed(n, bool(solver.Value(flip[n.name]))),
                                p and Placed(p, bool(solver.Value(flip[p.name])))))
        gx[i] = x + 1
        prev = i
    ncols = x + 2 + (g.edge_cols if edge_r else 0)
    pl = Placement(sub.name, ncols, gates, summary(sub.name, stages, time.time() - t0), stages=stages)
    if rm:
        pl.rings = rm.read(solver, order, gx)
        pl.ringless = {"sites": ringless, "place": first.as_dict()}
    return pl


class _RingModel:
    """The guard-ring part of the placement model (see the module text)."""

    def __init__(self, md, cols, arc, brk, K, spec: RingSpec):
        g = guard()
        self.md, self.cols, self.arc, self.K = md, cols, arc, K
        self.rg = {k: [md.NewBoolVar(f"ring{k}[{i}]") for i in range(K)] for k in KINDS}
        for i, (fn, fp) in enumerate(cols):
            for k in KINDS:
                if any(f is not None and f.w > g.cap[k, r] for r, f in (("n", fn), ("p", fp))):
                    md.Add(self.rg[k][i] == 0)
            md.AddBoolOr([self.rg["p"][i].Not(), self.rg["n"][i].Not()])
        self.tie, self.slot = {k: {} for k in KINDS}, {}
        for (i, j), b in brk.items():
            s = self.slot[i, j] = md.NewBoolVar(f"slot[{i},{j}]")
            md.AddImplication(s, b)
            for k in KINDS:
                t = self.tie[k][i, j] = md.NewBoolVar(f"tie{k}[{i},{j}]")
                ri, rj = self.rg[k][i], self.rg[k][j]
                md.AddImplication(t, s)
                md.AddBoolOr([arc[i, j].Not(), ri.Not(), rj, t])     # leaving a ring
                md.AddBoolOr([arc[i, j].Not(), ri, rj.Not(), t])     # entering one
                md.AddBoolOr([t.Not(), ri, rj])                      # a tie belongs to a ring
            md.AddBoolOr([self.tie["p"][i, j].Not(), self.tie["n"][i, j].Not()])   # one tie per slot
            md.AddBoolOr([s.Not(), self.tie["p"][i, j], self.tie["n"][i, j]])
        self.edge = {e: md.NewBoolVar(f"edge_{e}") for e in "lr"}
        side = {"l": lambda i: arc[K, i], "r": lambda i: arc[i, K]}
        for e, lit in side.items():
            kinds = []
            for k in KINDS:
                ek = md.NewBoolVar(f"edge_{e}{k}")
                kinds.append(ek)
                for i in range(K):
                    md.AddBoolOr([lit(i).Not(), self.rg[k][i].Not(), ek])
                md.AddImplication(ek, self.edge[e])
            md.AddBoolOr([kinds[0].Not(), kinds[1].Not()])          # one tie column per edge slot
        # seg[k][i]: tie columns of kind k left of column i (the left edge's included)
        self.seg = {k: [md.NewIntVar(0, K + 1, f"seg{k}[{i}]") for i in range(K)] for k in KINDS}
        for k in KINDS:
            for i in range(K):
                md.Add(self.seg[k][i] == self.rg[k][i]).OnlyEnforceIf(arc[K, i])
                for j in range(K):
                    if i != j:
                        md.Add(self.seg[k][j] == self.seg[k][i] + self.tie[k][i, j]).OnlyEnforceIf(arc[i, j])
        self.sep = {}
        for r, prs in spec.pairs.items():
            k = {"n": "p", "p": "n"}[r]
            idx = 0 if r == "n" else 1
            for a, b in prs:
                ia = [i for i in range(K) if cols[i][idx] and a in (cols[i][idx].d, cols[i][idx].s)]
                ib = [i for i in range(K) if cols[i][idx] and b in (cols[i][idx].d, cols[i][idx].s)]
                if not ia or not ib:
                    raise NetlistError(f"sensitive pair ({a}, {b}) has no {r}MOS diffusion of both nets")
                s = self.sep[r, a, b] = md.NewBoolVar(f"sep{r}[{a},{b}]")
                for i in ia:
                    for j in ib:
                        if i == j:
                            md.Add(s == 0)
                        else:           # apart, and not both outside every ring
                            md.Add(self.seg[k][i] != self.seg[k][j]).OnlyEnforceIf(s)
                            md.AddBoolOr([s.Not(), self.rg[k][i], self.rg[k][j]])
        self.weight = spec.weight
        assert g.slot_cols % 2 == 0 and g.slot_cols >= 4 and g.edge_cols % 2 == 0
        self.extra_pairs = ((g.slot_cols - 4) // 2) * sum(self.slot.values()) + (g.edge_cols // 2) * sum(self.edge.values())

    def column_spans(self, md, brk, col_nets, nets, weights):
        """Net spans in grid columns (breaks and slots counted), weighted as the first stage's."""
        g, K, arc = guard(), self.K, self.arc
        hi_x = 2 * K * (g.slot_cols + 2) + 2 * g.edge_cols
        xc = [md.NewIntVar(0, hi_x, f"xcol[{i}]") for i in range(K)]
        for i in range(K):
            md.Add(xc[i] == g.edge_cols * self.edge["l"]).OnlyEnforceIf(arc[K, i])
            for j in range(K):
                if i != j:
                    md.Add(xc[j] == xc[i] + 2 + 2 * brk[i, j] + (g.slot_cols - 4) * self.slot[i, j]).OnlyEnforceIf(arc[i, j])
        terms = []
        for net in nets:
            members = [i for i in range(K) if net in col_nets[i]]
            if len(members) < 2:
                continue
            lo, hi = md.NewIntVar(0, hi_x, ""), md.NewIntVar(0, hi_x, "")
            md.AddMinEquality(lo, [xc[i] for i in members])
            md.AddMaxEquality(hi, [xc[i] for i in members])
            terms.append(weights.get(net, 1) * (hi - lo))
        return sum(terms)

    def objective(self, width_weight: int):
        """Separated pairs earn weight breaks each; a ringed column costs one unit (it splits the
        column's gate in two), so no column is ringed for nothing."""
        return (-self.weight * width_weight * sum(self.sep.values())
                + sum(sum(v) for v in self.rg.values()))

    def read(self, solver, order, gx) -> list[Ring]:
        g = guard()
        out = []
        for k in KINDS:
            run = []
            for n, i in enumerate(order):
                on = solver.Value(self.rg[k][i])
                cut = n > 0 and solver.Value(self.tie[k][order[n - 1], i]) and run
                if run and (not on or cut):
                    out.append(Ring(k, gx[run[0]] - g.slot_cols // 2, gx[run[-1]] + g.slot_cols // 2,
                                    tuple(gx[j] for j in run)))
                    run = []
                if on:
                    run.append(i)
            if run:
                out.append(Ring(k, gx[run[0]] - g.slot_cols // 2, gx[run[-1]] + g.slot_cols // 2,
                                tuple(gx[j] for j in run)))
        return sorted(out, key=lambda r: (r.left, r.kind))
