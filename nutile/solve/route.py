"""Detailed routing of one cell on the column x track grid, as a CP-SAT model.

Layers: Metal1 (preferred horizontal; short vertical jogs allowed at a higher cost, as inside
any standard cell), Metal2 (vertical only) and, for cells that ask for it (the flip-flop, whose
long internal nets the two lower layers cannot carry), Metal3 (preferred horizontal, vertical
jogs at a higher cost); Via1 and Via2 at grid nodes. Each upper layer has its own tracks, those
clear of the rails' keep-out bands (solve.terminals: Metal3 keeps the outer tracks that Metal2
loses, and reaches them by a jog from a Via2). Every net that joins two or more terminals is routed as a single-commodity flow from
its first terminal, so a solution is connected by construction; each net's flow is guarded by an
assumption literal, so an unroutable model names the nets it could not connect.
Exclusivity: one net per node per layer; on Metal2 (Metal3) two nets never take neighbouring
nodes along the layer's direction, where their via end caps would break Mn.b.
"""
import time
from collections import defaultdict
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from nutile.solve.place import Placement
from nutile.solve.report import SolveError, SolveReport, solve
from nutile.solve import terminals as T

# cost per grid step: prefer Metal1 in its direction, then Metal2, Metal3 last; vias are dear
COST = {"m1h": 2, "m1v": 3, "m2": 4, "m3": 6, "m3v": 9, "via1": 8, "via2": 10}
WINDOW = 2          # grid columns a net may stray beyond its outermost terminals


@dataclass
class NetRoute:
    m1_nodes: set = field(default_factory=set)
    m1_edges: set = field(default_factory=set)    # ((x,k),(x',k'))
    m2_edges: set = field(default_factory=set)
    m3_edges: set = field(default_factory=set)
    vias: set = field(default_factory=set)        # Via1 at (x,k)
    vias2: set = field(default_factory=set)


@dataclass
class Routing:
    nets: dict[str, NetRoute]
    gate_pads: dict[int, tuple[list[int], int]]   # gate column x -> (pad tracks, contact track)
    diff: list
    report: SolveReport
    layers: int = 2
    split_pads: dict = field(default_factory=dict)   # (x, "n"/"p") -> (pad tracks, contact y nm)


class _Model:
    """The routing model of a set of nets; `blocked` holds nodes other nets already took:
    {(layer, x, k): net}. Kept as one class so the sequential pass and the joint model are the
    same constraints."""

    def __init__(self, pl, by_net, fixed, nets, layers, blocked=None, net_weights=None):
        blocked = blocked or {}
        self.weight = {n: (net_weights or {}).get(n, 1) for n in nets}
        tracks, up2, up3 = T.routing_tracks(), T.metal2_tracks(), T.metal3_tracks()
        md = self.md = cp_model.CpModel()
        use = {L: defaultdict(list) for L in (1, 2, 3)}
        self.V, self.opt_vars, self.assumptions, cost = {}, {}, {}, []
        for net in nets:
            tl = by_net[net]
            xs = [tm.x for tm in tl]
            cols = range(max(1, min(xs) - WINDOW), min(pl.ncols, max(xs) + WINDOW) + 1)
            free = lambda L, x, k: blocked.get((L, x, k)) in (None, net)
            # Metal1 avoids other nets' fixed shapes; the upper layers run over them and the rails
            nodes = {1: [(x, k) for x in cols for k in tracks if fixed.get((x, k)) in (None, net) and free(1, x, k)],
                     2: [(x, k) for x in cols for k in up2 if free(2, x, k)]}
            if layers >= 3:
                nodes[3] = [(x, k) for x in cols for k in up3 if free(3, x, k)]
            sets = {L: set(v) for L, v in nodes.items()}
            nv = {L: {v: md.NewBoolVar("") for v in nodes[L]} for L in nodes}
            for L in nodes:
                for v in nodes[L]:
                    use[L][v].append((net, nv[L][v]))
            edges = []                  # (a, b, kind); a node is (x, k, layer)
            for (x, k) in nodes[1]:
                if (x + 1, k) in sets[1]:
                    edges.append(((x, k, 1), (x + 1, k, 1), "m1h"))
                if (x, k + 1) in sets[1]:
                    edges.append(((x, k, 1), (x, k + 1, 1), "m1v"))
                if (x, k) in sets[2]:
                    edges.append(((x, k, 1), (x, k, 2), "via1"))
            for (x, k) in nodes[2]:
                if (x, k + 1) in sets[2]:
                    edges.append(((x, k, 2), (x, k + 1, 2), "m2"))
                if 3 in sets and (x, k) in sets[3]:
                    edges.append(((x, k, 2), (x, k, 3), "via2"))
            for (x, k) in nodes.get(3, []):
                if (x + 1, k) in sets[3]:
                    edges.append(((x, k, 3), (x + 1, k, 3), "m3"))
                if (x, k + 1) in sets[3]:
                    edges.append(((x, k, 3), (x, k + 1, 3), "m3v"))
            ev = {}
            wire_at = {2: defaultdict(list), 3: defaultdict(list)}
            touch1 = defaultdict(list)
            for a, b, kind in edges:
                e = md.NewBoolVar("")
                md.AddImplication(e, nv[a[2]][a[:2]])
                md.AddImplication(e, nv[b[2]][b[:2]])
                cost.append(self.weight[net] * COST[kind] * e)
                ev[a, b] = (kind, e)
                if kind in ("m2", "m3", "m3v"):
                    wire_at[a[2]][a[:2]].append(e)
                    wire_at[b[2]][b[:2]].append(e)
                if kind in ("m1h", "m1v"):
                    touch1[a[:2]].append(e)
                    touch1[b[:2]].append(e)
            for L in (2, 3):            # an upper-layer node only where a wire of that layer runs
                for v in nodes.get(L, []):
                    md.AddBoolOr(wire_at[L][v] + [nv[L][v].Not()])
            for L, (dx, dy), kind in ((2, (0, 1), "m2"), (3, (1, 0), "m3")):
                for (x, k) in nodes.get(L, []):  # two ends of one net in a line are one wire (Mn.b notch)
                    a, b = (x, k, L), (x + dx, k + dy, L)
                    if (a, b) in ev:
                        md.AddBoolOr([nv[L][x, k].Not(), nv[L][x + dx, k + dy].Not(), ev[a, b][1]])
            # terminals: virtual nodes joined to the Metal1 nodes of their chosen option
            tvirt = []
            for i, tm in enumerate(tl):
                ch = [md.NewBoolVar("") for _ in tm.options]
                md.AddExactlyOne(ch)
                self.opt_vars[net, i] = (tm, ch)
                for j, opt in enumerate(tm.options):
                    for k in opt:
                        if (tm.x, k) not in sets[1]:
                            md.Add(ch[j] == 0)
                            continue
                        md.AddImplication(ch[j], nv[1][tm.x, k])
                        tvirt.append((("T", i), (tm.x, k, 1), ch[j]))
                        touch1[tm.x, k].append(ch[j])
            for v in nodes[1]:          # no stray Metal1 (M1.d): a node is a terminal's or a wire's
                md.AddBoolOr(touch1[v] + [nv[1][v].Not()])
            self.V[net] = (nv, ev)
            if len(tl) < 2:
                continue
            m = len(tl) - 1
            conn = md.NewBoolVar(f"net {net} connected")
            self.assumptions[conn.Index()] = conn.Name()
            bal = defaultdict(list)
            for a, b, e in [(a, b, e) for (a, b), (_, e) in ev.items()] + tvirt:
                f1, f2 = md.NewIntVar(0, m, ""), md.NewIntVar(0, m, "")
                md.Add(f1 <= m * e)
                md.Add(f2 <= m * e)
                bal[a].append(f2 - f1)   # inflow minus outflow
                bal[b].append(f1 - f2)
            for v, terms_ in bal.items():
                demand = (-m if v[1] == 0 else 1) if v[0] == "T" else 0
                md.Add(sum(terms_) == demand).OnlyEnforceIf(conn)
        for L in use:
            for v, lst in use[L].items():
                md.AddAtMostOne([var for _, var in lst])
        for L, (dx, dy) in ((2, (0, 1)), (3, (1, 0))):   # upper-layer end caps of two nets in a line
            for (x, k), lst in use[L].items():
                for nb in ((x + dx, k + dy), (x - dx, k - dy)):
                    owner = blocked.get((L,) + nb)      # a neighbour an earlier net took
                    for na, va in lst:
                        if owner is not None and owner != na:
                            md.Add(va == 0)
                for na, va in lst:
                    for nb_, vb in use[L].get((x + dx, k + dy), []):
                        if na != nb_:
                            md.AddBoolOr([va.Not(), vb.Not()])
        md.Minimize(sum(cost))
        md.AddAssumptions([md.GetBoolVarFromProtoIndex(i) for i in self.assumptions])

    def taken(self, solver) -> dict:
        """{(layer, x, k): net} of a solution."""
        out = {}
        for net, (nv, _) in self.V.items():
            for L, d in nv.items():
                for v, var in d.items():
                    if solver.Value(var):
                        out[(L,) + v] = net
        return out

    def hint(self, routes: dict):
        """Hint (and return the literals of) a complete routing {net: (nodes, edges, options)}."""
        lits = []
        for net, (nv, ev) in self.V.items():
            used, edges, chosen = routes.get(net, (set(), set(), {}))
            for L, d in nv.items():
                for v, var in d.items():
                    lits.append((var, int((v[0], v[1], L) in used)))
            for (a, b), (_, e) in ev.items():
                lits.append((e, int(frozenset((a, b)) in edges)))
        for (net, i), (tm, ch) in self.opt_vars.items():
            j = routes.get(net, (None, None, {}))[2].get(i, 0)
            for jj, c in enumerate(ch):
                lits.append((c, int(jj == j)))
        for var, val in lits:
            self.md.AddHint(var, val)
        return lits


def route(pl: Placement, ports, time_limit: float = 60.0, layers: int = 2,
          improve_limit: float | None = None, maze_from: int | None = None,
          net_weights: dict[str, int] | None = None) -> Routing:
    """Route all nets jointly. For a cell with many nets the joint model is first given a
    complete solution of a sequential pass (nets one at a time, longest first, each an exact
    CP-SAT model on what the earlier nets left; a net that fails goes first next round) as a hint.
    `improve_limit`: deterministic seconds for that improvement (default IMPROVE_LIMIT; 0: none,
    the checked start is the answer); `maze_from`: nets above which the start is used (default
    MAZE_FROM); `net_weights`: {net: factor} on the cost of that net's wire and vias (nets whose
    capacitance the circuit cannot afford; 1 for the others)."""
    t0 = time.time()
    dcs, terms, fixed = T.build(pl, ports)
    by_net = defaultdict(list)
    for tm in terms:
        by_net[tm.net].append(tm)
    nets = sorted(by_net)
    joint = _Model(pl, by_net, fixed, nets, layers, net_weights=net_weights)
    limit = time_limit
    if len(nets) > (MAZE_FROM if maze_from is None else maze_from):
        from nutile.solve.maze import pathfinder
        start = pathfinder(joint, by_net, nets)
        if start is None:
            raise SolveError(f"route {pl.cell}: the negotiated-congestion start found no legal routing")
        # the start, checked by CP-SAT against every constraint of the model ...
        check = _Model(pl, by_net, fixed, nets, layers, net_weights=net_weights)
        for var, val in check.hint(start):
            check.md.Add(var == val)
        s0, rep0 = solve(check.md, f"route {pl.cell} (start checked)", time_limit,
                         assumptions=check.assumptions)
        # ... then the joint model, hinted with it, for a short improvement; the better one is kept
        solver, rep = s0, rep0
        limit = IMPROVE_LIMIT if improve_limit is None else improve_limit
        if limit <= 0:
            joint = check
        else:
            joint.hint(start)
            try:
                s1, rep1 = solve(joint.md, f"route {pl.cell} (improved)", limit,
                                 assumptions=joint.assumptions)
                if rep1.objective < rep0.objective:
                    solver, rep = s1, rep1
                else:
                    joint = check
            except SolveError:
                joint = check
    else:
        solver, rep = solve(joint.md, f"route {pl.cell}", limit, assumptions=joint.assumptions)
    out = {}
    for net in nets:
        nv, ev = joint.V[net]
        r = NetRoute()
        r.m1_nodes = {v for v, var in nv[1].items() if solver.Value(var)}
        for (a, b), (kind, e) in ev.items():
            if solver.Value(e):
                {"via1": r.vias, "via2": r.vias2}.get(kind, set()).add(a[:2])
                if kind == "m2":
                    r.m2_edges.add((a[:2], b[:2]))
                elif kind in ("m3", "m3v"):
                    r.m3_edges.add((a[:2], b[:2]))
                elif kind in ("m1h", "m1v"):
                    r.m1_edges.add((a[:2], b[:2]))
        out[net] = r
    pads, split = {}, {}
    for (net, i), (tm, ch) in joint.opt_vars.items():
        if tm.kind == "gate":
            j = next(j for j, c in enumerate(ch) if solver.Value(c))
            pads[tm.x] = (tm.options[j], tm.gate_contact[j])
        elif tm.kind in ("gate_n", "gate_p"):
            j = next(j for j, c in enumerate(ch) if solver.Value(c))
            split[tm.x, tm.kind[-1]] = (tm.options[j], tm.gate_contact[j])
    rep.wall_s = round(time.time() - t0, 3)
    return Routing(out, pads, dcs, rep, layers, split)


MAZE_FROM = 6      # nets; below this the joint model alone is quick
IMPROVE_LIMIT = 10.0  # deterministic seconds the joint model may spend improving the start
