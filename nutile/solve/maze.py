"""Negotiated-congestion maze routing (PathFinder) on the same grid graph as the CP-SAT model.

It gives the joint CP-SAT routing model of a large cell a complete starting solution: every net
is grown as a Steiner tree by repeated Dijkstra from its tree to the nearest unreached terminal;
nodes shared by nets (or Metal2/Metal3 nodes next to another net's along the layer's direction)
get a present-congestion cost and, when still shared after an iteration, a history cost, until
no node is shared. The present cost grows each iteration up to PRESENT_MAX, after which the
history (HISTORY_STEP per iteration a place stays shared) decides: left to grow, the present cost
swamps the history and two nets trade a place back and forth for ever (the flip-flop under the
rails' keep-out band: three Metal1 nodes traded for 300 iterations). The flip-flop with guard
rings needs more than 100 iterations (found no routing at 100, one at 400: its ringed columns
hold two gate pads each). The result is only a hint: the CP-SAT model checks and improves it."""
import heapq
from collections import defaultdict

from nutile.solve.route import COST


def _graph(model, net):
    """Adjacency {node: [(node, kind)]} of one net's part of a routing _Model; nodes are (x, k, L)."""
    nv, ev = model.V[net]
    adj = defaultdict(list)
    for (a, b), (kind, _) in ev.items():
        adj[a].append((b, kind))
        adj[b].append((a, kind))
    nodes = {(x, k, L) for L, d in nv.items() for (x, k) in d}
    return adj, nodes


def _conflict_keys(node):
    """Grid places a node claims: itself, and for Metal2 / Metal3 its end-cap neighbours."""
    x, k, L = node
    if L == 2:
        return [(x, k, 2), (x, k + 1, 2), (x, k - 1, 2)]
    if L == 3:
        return [(x, k, 3), (x + 1, k, 3), (x - 1, k, 3)]
    return [node]


PRESENT_MAX = 4.0        # the present-congestion factor stops growing here
HISTORY_STEP = 20.0      # history cost added to a place per iteration it stays shared


def pathfinder(model, by_net, nets, iterations=400):
    """{net: (set of used (x,k,L) nodes, set of used edges (a,b), {terminal_index: option_index})} or None."""
    graphs = {n: _graph(model, n) for n in nets}
    hist = defaultdict(float)
    routes = {}
    pres = 0.5
    for it in range(iterations):
        occ = defaultdict(set)                   # place -> nets
        for n, (used, _, _) in routes.items():
            for v in used:
                occ[v].add(n)
        for net in sorted(nets, key=lambda n: -len(by_net[n])):
            if net in routes:                    # rip up
                for v in routes[net][0]:
                    occ[v].discard(net)
            adj, nodes = graphs[net]

            def node_cost(v):
                c = hist[v]
                for key in _conflict_keys(v):
                    others = len(occ[key] - {net})
                    c += pres * others * 10
                return c
            routes[net] = _route_net(net, by_net[net], adj, nodes, node_cost, model.weight[net])
            if routes[net] is None:
                return None
            for v in routes[net][0]:
                occ[v].add(net)
        # conflicts: a place claimed by two nets
        claims = defaultdict(set)
        for n, (used, _, _) in routes.items():
            for v in used:
                for key in _conflict_keys(v):
                    claims[key].add((n, key == v))
        bad = [p for p, s in claims.items() if len({n for n, _ in s}) > 1 and any(own for _, own in s)]
        if not bad:
            return {n: _join_neighbours(r) for n, r in routes.items()}
        for p in bad:
            hist[p] += HISTORY_STEP
        pres = min(pres * 1.6, PRESENT_MAX)
    return None


def _route_net(net, terms, adj, nodes, node_cost, weight=1):
    opt_nodes = [[[(t.x, k, 1) for k in o] for o in t.options] for t in terms]
    target = {}
    for i, opts in enumerate(opt_nodes):
        for j, o in enumerate(opts):
            if all(v in nodes for v in o):
                for v in o:
                    target.setdefault(v, []).append((i, j))
    # root: the first terminal with a single option (a diffusion stub), else terminal 0's first option
    root = next((i for i, t in enumerate(terms) if len(t.options) == 1), 0)
    j0 = next((j for j, o in enumerate(opt_nodes[root]) if all(v in nodes for v in o)), None)
    if j0 is None:
        return None
    chosen = {root: j0}
    tree = set(opt_nodes[root][j0])
    edges = set()
    while len(chosen) < len(terms):
        # Dijkstra over (node, need): a Metal2/Metal3 node entered through a via must be left
        # along its own layer, since the model allows an upper-layer node only under a wire
        dist = {(v, 0): 0.0 for v in tree}
        prev = {}
        pq = [(0.0, v, 0) for v in sorted(tree)]
        heapq.heapify(pq)
        hit = None
        while pq:
            d, v, need = heapq.heappop(pq)
            if d > dist.get((v, need), 1e18):
                continue
            if need == 0 and v not in tree and any(i not in chosen for i, _ in target.get(v, [])):
                hit = (v, need)
                break
            for w, kind in adj.get(v, []):
                if need == 2 and kind != "m2" or need == 3 and kind not in ("m3", "m3v"):
                    continue
                wneed = w[2] if kind in ("via1", "via2") and w[2] > 1 else 0
                nd = d + COST[kind] * weight + node_cost(w)
                if nd < dist.get((w, wneed), 1e18):
                    dist[w, wneed] = nd
                    prev[w, wneed] = (v, need)
                    heapq.heappush(pq, (nd, w, wneed))
        if hit is None:
            return None
        i, j = min((ij for ij in target[hit[0]] if ij[0] not in chosen),
                   key=lambda ij: sum(node_cost(v) for v in opt_nodes[ij[0]][ij[1]]))
        chosen[i] = j
        st = hit
        while not (st[1] == 0 and st[0] in tree):
            p = prev[st]
            edges.add(frozenset((p[0], st[0])))
            tree.add(st[0])
            st = p
        tree |= set(opt_nodes[i][j])
    return tree, edges, chosen



def _join_neighbours(r):
    """Two Metal2 (Metal3) nodes of one net next to each other along the layer are joined by a
    wire: left apart their end caps would leave a notch below Mn.b."""
    used, edges, chosen = r
    for (x, k, L) in list(used):
        nb = {2: (x, k + 1, 2), 3: (x + 1, k, 3)}.get(L)
        if nb in used:
            edges.add(frozenset(((x, k, L), nb)))
    return used, edges, chosen
