"""Detailed routing of one cell on the column x track grid, as a CP-SAT model.

Layers: Metal1 (preferred horizontal; short vertical jogs allowed at a higher cost, as inside
any standard cell) and Metal2 (vertical only), joined by Via1 at grid nodes. Every net that
joins two or more terminals is routed as a single-commodity flow from its first terminal, so a
solution is connected by construction. Exclusivity: one net per node per layer; Metal2 of two
nets never on neighbouring nodes of one column (their via end caps would break Mn.b).
"""
import time
from collections import defaultdict
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from nutile.solve.place import Placement
from nutile.solve.report import SolveReport, solve
from nutile.solve import terminals as T

COST = {"m1h": 2, "m1v": 3, "m2": 4, "via": 8}


@dataclass
class NetRoute:
    m1_nodes: set = field(default_factory=set)
    m1_edges: set = field(default_factory=set)    # ((x,k),(x',k'))
    m2_edges: set = field(default_factory=set)
    vias: set = field(default_factory=set)


@dataclass
class Routing:
    nets: dict[str, NetRoute]
    gate_pads: dict[int, tuple[list[int], int]]   # gate column x -> (pad tracks, contact track)
    diff: list
    report: SolveReport


def route(pl: Placement, ports, time_limit: float = 60.0) -> Routing:
    t0 = time.time()
    dcs, terms, fixed = T.build(pl, ports)
    tracks = T.routing_tracks()
    by_net = defaultdict(list)
    for tm in terms:
        by_net[tm.net].append(tm)
    md = cp_model.CpModel()
    use1 = defaultdict(list)     # node -> [(net, var)]
    use2 = defaultdict(list)
    nets = sorted(by_net)
    V = {}
    cost = []
    opt_vars = {}
    for net in nets:
        tl = by_net[net]
        xs = [tm.x for tm in tl]
        lo, hi = max(1, min(xs) - 1), min(pl.ncols, max(xs) + 1)
        nodes = [(x, k) for x in range(lo, hi + 1) for k in tracks
                 if fixed.get((x, k)) in (None, net)]
        nodeset = set(nodes)
        n1 = {v: md.NewBoolVar(f"m1[{net},{v}]") for v in nodes}
        n2 = {v: md.NewBoolVar(f"m2[{net},{v}]") for v in nodes}
        for v in nodes:
            use1[v].append((net, n1[v]))
            use2[v].append((net, n2[v]))
        edges = []                      # (a, b, layer_a, layer_b, kind)
        for (x, k) in nodes:
            if (x + 1, k) in nodeset:
                edges.append(((x, k, 1), (x + 1, k, 1), "m1h"))
            if (x, k + 1) in nodeset:
                edges.append(((x, k, 1), (x, k + 1, 1), "m1v"))
                edges.append(((x, k, 2), (x, k + 1, 2), "m2"))
            edges.append(((x, k, 1), (x, k, 2), "via"))
        node_var = lambda a: n1[a[:2]] if a[2] == 1 else n2[a[:2]]
        ev = []
        m2_touch = defaultdict(list)
        for a, b, kind in edges:
            e = md.NewBoolVar(f"e[{net},{a},{b}]")
            md.AddImplication(e, node_var(a))
            md.AddImplication(e, node_var(b))
            cost.append(COST[kind] * e)
            ev.append((a, b, kind, e))
            if kind == "m2":
                m2_touch[a[:2]].append(e)
                m2_touch[b[:2]].append(e)
        for v in nodes:                 # Metal2 only where a Metal2 wire runs
            md.AddBoolOr(m2_touch[v] + [n2[v].Not()])
        # terminals: virtual nodes joined to the Metal1 nodes of their chosen option
        tvirt = []
        for i, tm in enumerate(tl):
            ch = [md.NewBoolVar(f"opt[{net},{tm.x},{j}]") for j in range(len(tm.options))]
            md.AddExactlyOne(ch)
            opt_vars[net, tm.x, tm.kind] = (tm, ch)
            links = []
            for j, opt in enumerate(tm.options):
                for k in opt:
                    if (tm.x, k) not in nodeset:
                        md.Add(ch[j] == 0)
                        continue
                    md.AddImplication(ch[j], n1[tm.x, k])
                    links.append((("T", i), (tm.x, k, 1), ch[j]))
            tvirt.append(links)
        if len(tl) < 2:
            V[net] = (n1, n2, ev, [])
            continue
        # single-commodity flow from terminal 0 to each other terminal
        m = len(tl) - 1
        bal = defaultdict(list)
        arcs = [(a, b, e) for a, b, kind, e in ev] + [(a, b, e) for links in tvirt for (a, b, e) in links]
        for a, b, e in arcs:
            f1 = md.NewIntVar(0, m, "")
            f2 = md.NewIntVar(0, m, "")
            md.Add(f1 <= m * e)
            md.Add(f2 <= m * e)
            bal[a].append(f2 - f1)       # inflow minus outflow
            bal[b].append(f1 - f2)
        for v, terms_ in bal.items():
            if v[0] == "T":
                demand = -m if v[1] == 0 else 1
                md.Add(sum(terms_) == demand)
            else:
                md.Add(sum(terms_) == 0)
        V[net] = (n1, n2, ev, tvirt)
    for v in set(use1) | set(use2):
        md.AddAtMostOne([var for _, var in use1[v]])
        md.AddAtMostOne([var for _, var in use2[v]])
    for (x, k), lst in list(use2.items()):        # Metal2 end caps of two nets on neighbours
        up = use2.get((x, k + 1), [])
        for na, va in lst:
            for nb, vb in up:
                if na != nb:
                    md.AddBoolOr([va.Not(), vb.Not()])
    md.Minimize(sum(cost))
    solver, rep = solve(md, f"route {pl.cell}", time_limit)
    out = {}
    for net in nets:
        n1, n2, ev, _ = V[net]
        r = NetRoute()
        r.m1_nodes = {v for v, var in n1.items() if solver.Value(var)}
        for a, b, kind, e in ev:
            if solver.Value(e):
                if kind == "via":
                    r.vias.add(a[:2])
                elif kind == "m2":
                    r.m2_edges.add((a[:2], b[:2]))
                else:
                    r.m1_edges.add((a[:2], b[:2]))
        out[net] = r
    pads = {}
    for (net, x, kind), (tm, ch) in opt_vars.items():
        if kind == "gate":
            j = next(j for j, c in enumerate(ch) if solver.Value(c))
            pads[x] = (tm.options[j], tm.gate_contact[j])
    rep.wall_s = round(time.time() - t0, 3)
    return Routing(out, pads, dcs, rep)
