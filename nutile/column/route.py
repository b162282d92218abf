"""Column router (the wiring): every column net gets one Metal5 vertical trunk at a column
(0.48 um pitch, on the site centres) and, per terminal, a Metal4 horizontal stub on a row track
(0.42 um pitch, the cells' own Metal1 track grid) from the terminal's pin-access stack to the trunk.

Pin access: a stack Via1 / Metal2 pad / Via2 / Metal3 pad / Via3 centred on a track, with the
Via1 inside the pin's Metal1 (side enclosure V1.c, end enclosure V1.c1). The pads are 0.72 x 0.20
um bars along the track (width Mn.a, area Mn.d, via end enclosure Vn.c1); a candidate access point
is kept only if its pads clear every leaf Metal2/Metal3 shape by Mn.b and its vias every leaf via
of the same layer by Vn.b / V1.b. Supplies: every rail is a terminal of VDD or VSS (the same stack
on the rail), so the rails are joined by a Metal5 trunk. Ports: a Metal4 stub from the column's
left edge to the net's trunk, with a Metal4.pin box and a Metal4.text label.

CP-SAT chooses, for every terminal, one access point (and so its track), and for every net its
trunk column; Metal4 stubs (with their pads, which lie under the stub's extent) are NoOverlap per
track and Metal5 trunks NoOverlap per column, each interval widened by half the rule space;
objective: total wire length."""
from dataclasses import dataclass, field

import klayout.db as db
from ortools.sat.python import cp_model

from nutile.solve.report import SolveReport, solve
from nutile.tech.layers import layer
from nutile.tech.rules import R

NM = lambda um: int(round(um * 1000))
M4_PITCH = 420          # Metal4 horizontal tracks (= the cells' Metal1 track grid, 9 per row)
M5_PITCH = 480          # Metal5 vertical tracks (= the site width), at the site centres
VIA = NM(R.V1_a)        # 190, Via1..Via4 size
WIRE = NM(R.Mn_a)       # 200, Metal2..Metal5 wire width
SPACE = NM(R.Mn_b)      # 210
HALF_LEN = max(NM(R.Mn_d / R.Mn_a) // 2, VIA // 2 + NM(R.Vn_c1))   # 360: pads/stub ends
VSP = NM(R.Vn_b)        # 220
V1_SIDE, V1_END = NM(R.V1_c), NM(R.V1_c1)
MAX_CAND = 24
WINDOW = 6000         # nm around a pin whose leaf shapes can matter to its access points


@dataclass
class Term:
    net: str
    where: str                          # "row r pin P" / "rail r" / "port"
    cands: list = field(default_factory=list)
    # (x, track y, Metal1 pad|None, Metal2 shape|None, Metal3 pad|None, blocked track offsets,
    #  Via1 y|None, access layer "Metal1"/"Metal2"/"Metal3"|None for a port)
    port: bool = False


def _reg(ly, top, name, window=None):
    li = ly.find_layer(*layer(name))
    if li is None:
        return db.Region()
    if window is None:
        return db.Region(top.begin_shapes_rec(li))
    return db.Region(top.begin_shapes_rec_overlapping(li, window)) & db.Region(window)


def _pads(x, y):
    return db.Box(x - HALF_LEN, y - WIRE // 2, x + HALF_LEN, y + WIRE // 2)


def _square(x, y):
    a = -(-NM(R.Mn_d ** 0.5 / 2 + 0.0005) // 5) * 5 + 5   # 0.39 um square: area > Mn.d, 5 nm grid
    return db.Box(x - a, y - a, x + a, y + a)


def _vpad(x, y):
    return db.Box(x - WIRE // 2, y - HALF_LEN, x + WIRE // 2, y + HALF_LEN)


def _via(x, y):
    return db.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)


def _bloat(reg, d):
    """Everything closer than d (Euclidean) to reg lies inside: square-cornered bloat by d - 1."""
    return reg.merged().minkowski_sum(db.Box(-(d - 1), -(d - 1), d - 1, d - 1)).merged()


def _errs(reg, w, d):
    reg = reg.merged()
    return reg.width_check(w).count() + reg.space_check(d).count()


class _Lay:
    """One metal layer's leaf shapes around a terminal: other-net metal must be cleared by the
    rule space; the terminal's own-net metal must be overlapped or cleared (no notch)."""
    def __init__(self, allm, own, d, w=WIRE):
        own = own.merged()
        self.d, self.w = d, w
        self.other = _bloat(allm - own, d)
        self.own, self.own_b = own, _bloat(own, d)

    def ok(self, box):
        r = db.Region(box)
        if not (r & self.other).is_empty():
            return False
        if (r & self.own_b).is_empty():
            return True
        if (r & self.own).is_empty():
            return False
        win = self.own & db.Region(box.enlarged(4 * self.d, 4 * self.d))   # joined: no new width/notch error
        return _errs(win + r, self.w, self.d) <= _errs(win, self.w, self.d)


class _Obst:
    """Leaf Metal2/Metal3 (less `own`, the terminal's own net metal, which a pad may join) and
    leaf Via1/Via2, bloated by the rule space less 1 nm."""
    def __init__(self, ly, top, own=None, window=None):
        """`window`: only the leaf shapes inside this box count (a pin's neighbourhood; the
        access points tried for it lie well inside), so the cost does not grow with N."""
        own = own or {}
        reg = lambda n: _reg(ly, top, n, window)
        self.m2 = _Lay(reg("Metal2"), own.get("Metal2", db.Region()), SPACE)
        self.m3 = _Lay(reg("Metal3"), own.get("Metal3", db.Region()), SPACE)
        self.v1 = _bloat(reg("Via1"), VSP)
        self.v2 = _bloat(reg("Via2"), VSP)

    def free(self, x, y1, y2=None):
        """Access at x: Via1 at track y1, Via2/Metal3 pad/Via3 at track y2 (default y1), joined
        by Metal2. Returns (Metal2 shape, Metal3 pad, offsets of the tracks near y2 that these
        reach into) or None. Pads tried in order: the bar along the track (reaches no other
        track), the 0.38 um square (the next track each side), the bar across (two each side);
        a Metal2 strap y1 -> y2 reaches every track it spans and one beyond."""
        y2 = y1 if y2 is None else y2
        if not ((db.Region(_via(x, y1)) & self.v1).is_empty() and (db.Region(_via(x, y2)) & self.v2).is_empty()):
            return None
        blk = set()
        if y1 == y2:
            m2 = self._pick(self.m2, x, y2, blk)
        else:
            lo, hi = min(y1, y2), max(y1, y2)
            m2 = db.Box(x - WIRE // 2, lo - VIA // 2 - NM(R.Vn_c1), x + WIRE // 2, hi + VIA // 2 + NM(R.Vn_c1))
            if m2.width() * m2.height() < NM(R.Mn_d) * 1000 or not self.m2.ok(m2):
                return None
            blk |= {y - y2 for y in range(lo - M4_PITCH, hi + M4_PITCH + 1, M4_PITCH)}
        if m2 is None:
            return None
        m3 = self._pick(self.m3, x, y2, blk)
        if m3 is None:
            return None
        blk.discard(0)
        return m2, m3, tuple(sorted(blk))

    @staticmethod
    def _pick(obs, x, y, blk):
        for k, box in ((0, _pads(x, y)), (1, _square(x, y)), (2, _vpad(x, y))):
            if obs.ok(box):
                blk |= {d * M4_PITCH for d in range(-k, k + 1)}
                return box
        return None


def _m1pad(v, reg, m1):
    """Via1 enclosure in Metal1: None when the pin's Metal1 encloses the via already (side V1.c,
    end V1.c1), else a Metal1 pad box that does, clears other-net Metal1 by M1.b and joins the
    net's own Metal1 without a new width/space error (`m1`: a _Lay), else False."""
    encs = [v.enlarged(V1_END, V1_SIDE), v.enlarged(V1_SIDE, V1_END)]
    if any((db.Region(e) - reg).is_empty() for e in encs):
        return None
    if (db.Region(db.Box(v.center().x - 1, v.center().y - 1, v.center().x + 1, v.center().y + 1)) - reg).area():
        return False                      # via centre not on the pin
    for e in encs:
        if m1.ok(e):
            return e
    return False


def _upper_access(ob, own, r, row_h):
    """Access points on the net's own Metal3 (Via3 only) or own Metal2 (Via2 + Metal3 pad + Via3),
    the via enclosed by that metal (side Vn.c, end Vn.c1)."""
    c = []
    for lay in ("Metal3", "Metal2"):
        reg = own.get(lay, db.Region()).merged()
        if reg.is_empty():
            continue
        bb = reg.bbox()
        for j in range(1, row_h // M4_PITCH):
            y = r * row_h + j * M4_PITCH
            if not (bb.bottom <= y <= bb.top):
                continue
            for x in range((bb.left // 40) * 40, bb.right + 1, 40):
                v = _via(x, y)
                if not any((db.Region(e) - reg).is_empty() for e in
                           (v.enlarged(NM(R.Vn_c1), NM(R.Vn_c)), v.enlarged(NM(R.Vn_c), NM(R.Vn_c1)))):
                    continue
                if lay == "Metal3":
                    c.append((x, y, None, None, None, (), None, "Metal3"))
                elif (db.Region(v) & ob.v2).is_empty():
                    blk = set()
                    m3 = ob._pick(ob.m3, x, y, blk)
                    if m3 is not None:
                        blk.discard(0)
                        c.append((x, y, None, None, m3, tuple(sorted(blk)), None, "Metal2"))
    return c


def _thin(c):
    if len(c) <= MAX_CAND:
        return c
    return [c[round(i * (len(c) - 1) / (MAX_CAND - 1))] for i in range(MAX_CAND)]


def terminals(ly, top, rows, row_h, width, port_nets):
    """rows: [(r, trans, {pin: column net}, {pin: [Metal1 boxes]}, {pin: {layer: Region}})]."""
    terms = []
    for r, tr, nets, pins, upper in rows:
        for p, net in sorted(nets.items()):
            if net in ("VDD", "VSS"):
                continue
            reg = db.Region([b.transformed(tr) for b in pins[p]]).merged()
            near = _reg(ly, top, "Metal1", reg.bbox().enlarged(2000, 2000)).merged()
            own1 = near.interacting(reg)
            m1 = _Lay(near, own1, NM(R.M1_b), NM(R.M1_a))
            own = {k: v.transformed(tr) for k, v in upper.get(p, {}).items()}
            bb = reg.bbox()
            # pads reach at most 4 tracks + a pad from the pin, and _Lay.ok looks 4 spaces further
            obp = _Obst(ly, top, own, bb.enlarged(WINDOW, WINDOW))
            c = []
            for j in range(1, row_h // M4_PITCH):
                y = r * row_h + j * M4_PITCH
                if not (bb.bottom <= y <= bb.top):
                    continue
                for x in range((bb.left // 40) * 40, bb.right + 1, 40):
                    pad = _m1pad(_via(x, y), reg, m1)
                    if pad is False:
                        continue
                    for j2 in sorted(range(1, row_h // M4_PITCH), key=lambda q: (abs(q - j), q)):
                        if abs(j2 - j) > 4:
                            break
                        y2 = r * row_h + j2 * M4_PITCH
                        f = obp.free(x, y, y2)
                        if f:
                            c.append((x, y2, pad) + f + (y, "Metal1"))
                            break
            c += _upper_access(obp, own, r, row_h)
            if not c:
                raise RuntimeError(f"row {r} pin {p} ({net}): no free pin access point")
            terms.append(Term(net, f"row {r} pin {p}", _thin(c)))
    nrows = len(rows)
    for k in range(nrows + 1):                       # rails: even VSS, odd VDD (compose's mirroring)
        y = k * row_h
        ob = _Obst(ly, top, window=db.Box(-WINDOW, y - WINDOW, width + WINDOW, y + WINDOW))
        c = [(x, y, None) + ob.free(x, y) + (y, "Metal1") for x in range(M5_PITCH // 2, width - HALF_LEN, M5_PITCH)
             if ob.free(x, y)]
        if not c:
            raise RuntimeError(f"rail {k}: no free access point")
        terms.append(Term("VSS" if k % 2 == 0 else "VDD", f"rail {k}", _thin(c)))
    for net in port_nets:
        ys = sorted({c[1] for t in terms if t.net == net for c in t.cands})
        rws = sorted({min(y // row_h, nrows - 1) for y in ys})
        c = [(0, r * row_h + j * M4_PITCH, None, None, None, (), None, None) for r in rws for j in range(1, row_h // M4_PITCH)]
        terms.append(Term(net, "port", c, port=True))
    return terms


def _ivs(t, c, s, e):
    """Metal4 track occupancy of terminal t routed through candidate c with stub [s, e]:
    [(track y, lo, hi)], each widened by half the rule space (as in the model)."""
    xx, yy, blk = c[0], c[1], c[5]
    out = [(yy + dy, xx - HALF_LEN - SPACE // 2, xx + HALF_LEN + SPACE - SPACE // 2) for dy in blk]
    return out + [(yy, s - SPACE // 2, e + SPACE - SPACE // 2)]


def _shifted(c, dy):
    """A candidate access point moved by dy (for comparing groups at different heights)."""
    mv = lambda b: None if b is None else b.moved(0, dy)
    return (c[0], c[1] + dy, mv(c[2]), mv(c[3]), mv(c[4]), c[5], None if c[6] is None else c[6] + dy, c[7])


def _route_group(terms, width, height, fixed_x, busy_tracks, busy_cols, name, time_limit):
    """One CP-SAT model over `terms`: every terminal picks an access point, every net whose trunk
    column is not in `fixed_x` picks one (never a column of `fixed_x`). `busy_tracks` {y: [(lo,
    hi)]} and `busy_cols` {x: [(lo, hi)]} are occupied intervals (already widened) of terminals and
    trunks routed before: the NoOverlap constraints include them as fixed intervals."""
    cols = [c for c in range(M5_PITCH // 2, width, M5_PITCH) if c not in set(fixed_x.values())]
    nets = sorted({t.net for t in terms})
    md = cp_model.CpModel()
    H = height + 2 * HALF_LEN + 2 * SPACE
    X, LO, HI, trunk_b = {}, {}, {}, {}
    col_iv = {c: [md.NewIntervalVar(lo, hi - lo, hi, "") for lo, hi in busy_cols.get(c, [])] for c in cols}
    for n in nets:
        if n in fixed_x:
            X[n] = fixed_x[n]
        else:
            bs = [md.NewBoolVar(f"b_{n}_{c}") for c in cols]
            md.AddExactlyOne(bs)
            trunk_b[n] = bs
            X[n] = md.NewIntVar(cols[0], cols[-1], f"X_{n}")
            md.Add(X[n] == sum(b * c for b, c in zip(bs, cols)))
        LO[n] = md.NewIntVar(-HALF_LEN, height + HALF_LEN, f"lo_{n}")
        HI[n] = md.NewIntVar(-HALF_LEN, height + HALF_LEN, f"hi_{n}")
    track_iv = {}
    pick, cost, ys = {}, [], {n: [] for n in nets}
    for i, t in enumerate(terms):
        ls = [md.NewBoolVar(f"t{i}c{j}") for j in range(len(t.cands))]
        md.AddExactlyOne(ls)
        pick[i] = ls
        xa = md.NewIntVar(0, width, f"xa{i}")
        md.Add(xa == sum(l * c[0] for l, c in zip(ls, t.cands)))
        y = md.NewIntVar(-HALF_LEN, height + HALF_LEN, f"y{i}")
        md.Add(y == sum(l * c[1] for l, c in zip(ls, t.cands)))
        ys[t.net].append(y)
        s = md.NewIntVar(-HALF_LEN, width + HALF_LEN, f"s{i}")
        e = md.NewIntVar(-HALF_LEN, width + HALF_LEN, f"e{i}")
        if t.port:
            md.Add(s == 0)
            md.AddMaxEquality(e, [X[t.net] + HALF_LEN, 2 * HALF_LEN])     # area Mn.d
        else:
            md.AddMinEquality(s, [xa - HALF_LEN, X[t.net] - HALF_LEN])
            md.AddMaxEquality(e, [xa + HALF_LEN, X[t.net] + HALF_LEN])
        cost.append(e - s)
        for l, (xx, yy, _, _, _, blk, _, _) in zip(ls, t.cands):
            for dy in blk:                        # pads/straps off the track keep others away
                track_iv.setdefault(yy + dy, []).append(md.NewOptionalFixedSizeIntervalVar(
                    xx - HALF_LEN - SPACE // 2, 2 * HALF_LEN + SPACE, l, ""))
            sz = md.NewIntVar(0, width + 2 * HALF_LEN + SPACE, "")
            md.Add(sz == e - s + SPACE)
            iv = md.NewOptionalIntervalVar(s - SPACE // 2, sz, e + SPACE - SPACE // 2, l, "")
            track_iv.setdefault(yy, []).append(iv)
    for y, ivs in track_iv.items():
        ivs += [md.NewIntervalVar(lo, hi - lo, hi, "") for lo, hi in busy_tracks.get(y, [])]
    for n in nets:
        md.AddMinEquality(LO[n], ys[n])
        md.AddMaxEquality(HI[n], ys[n])
        cost.append(HI[n] - LO[n])
        for b, c in zip(trunk_b.get(n, []), cols):
            sz = md.NewIntVar(0, H, "")
            md.Add(sz == HI[n] - LO[n] + 2 * HALF_LEN + SPACE)
            col_iv[c].append(md.NewOptionalIntervalVar(LO[n] - HALF_LEN - SPACE // 2, sz,
                                                       HI[n] + HALF_LEN + SPACE - SPACE // 2, b, ""))
    for ivs in list(track_iv.values()) + list(col_iv.values()):
        if len(ivs) > 1:
            md.AddNoOverlap(ivs)
    md.Minimize(sum(cost))
    solver, rep = solve(md, name, time_limit)
    picks = [next(j for j, l in enumerate(pick[i]) if solver.Value(l)) for i in range(len(terms))]
    xs = {n: solver.Value(X[n]) if n not in fixed_x else fixed_x[n] for n in nets}
    return picks, xs, rep


def _global_columns(terms, groups, width, time_limit):
    """Trunk columns of the nets that reach more than one group (supplies, CLK, BIAS, ENABLE, ...):
    all different, each as close as it can be to the x range of every terminal's access points
    (a small CP-SAT model). These trunks are reserved over the whole column height."""
    cols = list(range(M5_PITCH // 2, width, M5_PITCH))
    seen = {}
    for g, members in enumerate(groups):
        for i in members:
            seen.setdefault(terms[i].net, set()).add(g)
    nets = sorted(n for n, gs in seen.items() if len(gs) > 1)
    md = cp_model.CpModel()
    X = {n: md.NewIntVarFromDomain(cp_model.Domain.FromValues(cols), f"X_{n}") for n in nets}
    if len(nets) > 1:
        md.AddAllDifferent(list(X.values()))
    cost = []
    for t in terms:
        if t.net in X and not t.port:
            lo, hi = min(c[0] for c in t.cands), max(c[0] for c in t.cands)
            d = md.NewIntVar(0, width, "")
            md.Add(d >= lo - X[t.net])
            md.Add(d >= X[t.net] - hi)
            cost.append(d)
    md.Minimize(sum(cost))
    solver, rep = solve(md, "column route: shared trunks", time_limit)
    return {n: solver.Value(x) for n, x in X.items()}, rep


def route(terms, width, height, groups=None, time_limit=20.0, progress=None):
    """Route the column in y-groups (the head rows, each data slice, ...), bottom to top.

    `groups`: lists of terminal indices (default: one group, the whole column in one model).
    Nets that reach more than one group get their trunk column first (`_global_columns`); then
    each group is one CP-SAT model (`_route_group`) whose NoOverlap constraints also hold the
    Metal4/Metal5 intervals of the groups routed before it, so the union is legal by
    construction. A group whose model is identical to one solved before (same access points
    shifted in y, same occupied neighbourhood, same fixed trunks, local nets renamed in order)
    takes that answer shifted: slices 2, 3, ... repeat slices 0 and 1."""
    groups = groups or [list(range(len(terms)))]
    fixed, grep = _global_columns(terms, groups, width, time_limit) if len(groups) > 1 else ({}, None)
    reps = [grep] if grep else []
    busy_tracks, busy_cols = {}, {}
    chosen = [None] * len(terms)
    xs_all, cache, cached = dict(fixed), {}, 0
    for g, members in enumerate(groups):
        gt = [terms[i] for i in members]
        y0 = min(c[1] for t in gt for c in t.cands)
        tracks = {c[1] + dy for t in gt for c in t.cands for dy in (0,) + tuple(c[5])}
        ylo, yhi = min(tracks) - 2 * HALF_LEN - SPACE, max(tracks) + 2 * HALF_LEN + SPACE
        bt = {y: sorted(v) for y, v in busy_tracks.items() if y in tracks}
        bc = {x: sorted((lo, hi) for lo, hi in v if hi > ylo and lo < yhi) for x, v in busy_cols.items()}
        bc = {x: v for x, v in bc.items() if v}
        local = {}
        for t in gt:
            if t.net not in fixed and t.net not in local:
                local[t.net] = f"L{len(local)}"
        key = (tuple((local.get(t.net, t.net), t.port, tuple(_shifted(c, -y0) for c in t.cands)) for t in gt),
               tuple(sorted((y - y0, tuple(v)) for y, v in bt.items())),
               tuple(sorted((x, tuple((lo - y0, hi - y0) for lo, hi in v)) for x, v in bc.items())),
               tuple(sorted((n, x) for n, x in fixed.items() if any(t.net == n for t in gt))),
               width)
        key = repr(key)   # boxes print their coordinates: a plain, comparable key
        repeated = key in cache
        if repeated:
            picks, lxs = cache[key]
            xs = {n: lxs[local[n]] for n in local}
            cached += 1
        else:
            picks, xs, rep = _route_group(gt, width, height, fixed, bt, bc,
                                          f"column route: group {g}", time_limit)
            reps.append(rep)
            cache[key] = (picks, {local[n]: xs[n] for n in local})
        xs_all.update({n: xs[n] for n in local})
        # what this group occupies, for the groups above it
        lo_hi = {}
        for i, p in zip(members, picks):
            chosen[i] = p
            t, c = terms[i], terms[i].cands[p]
            lo_hi.setdefault(t.net, []).append(c[1])
            X = xs_all[t.net]
            s, e = (0, max(X + HALF_LEN, 2 * HALF_LEN)) if t.port else (min(c[0], X) - HALF_LEN, max(c[0], X) + HALF_LEN)
            for y, a, b in _ivs(t, c, s, e):
                busy_tracks.setdefault(y, []).append((a, b))
        for n in local:
            lo, hi = min(lo_hi[n]), max(lo_hi[n])
            busy_cols.setdefault(xs_all[n], []).append((lo - HALF_LEN - SPACE // 2, hi + HALF_LEN + SPACE - SPACE // 2))
        if progress:
            progress(g + 1, len(groups), "repeated" if repeated else f"{rep.status} {rep.wall_s} s")
    out = {"nets": {}, "terms": [], "models": [r.as_dict() for r in reps], "repeated_groups": cached}
    ys = {}
    for i, t in enumerate(terms):
        c = t.cands[chosen[i]]
        ys.setdefault(t.net, []).append(c[1])
        out["terms"].append((t, c))
    for n, v in ys.items():
        out["nets"][n] = (xs_all[n], min(v), max(v))
    return out, _merge(reps, cached, len(groups))


def groups_of(terms, row_groups, row_h):
    """Terminal indices per group of rows (`row_groups`: lists of row indices, bottom to top).
    A pin belongs to its row's group, rail k to row k's (the top rail to the last row's), a port
    to the group of its lowest candidate track (its access points are kept to that group)."""
    nrows = max(r for g in row_groups for r in g) + 1
    where = {r: g for g, rows in enumerate(row_groups) for r in rows}
    out = [[] for _ in row_groups]
    for i, t in enumerate(terms):
        if t.port:
            g = where[min(c[1] // row_h for c in t.cands)]
            t.cands = [c for c in t.cands if where[c[1] // row_h] == g]
        elif t.where.startswith("rail"):
            g = where[min(int(t.where.split()[1]), nrows - 1)]
        else:
            g = where[int(t.where.split()[1])]
        out[g].append(i)
    return out


def _merge(reps, cached, ngroups):
    if len(reps) == 1:
        return reps[0]
    worst = "FEASIBLE" if any(r.status == "FEASIBLE" for r in reps) else "OPTIMAL"
    return SolveReport(f"column route ({ngroups} groups, {cached} repeated, {len(reps)} models)", worst,
                       sum(r.objective for r in reps), sum(r.bound for r in reps),
                       round(sum(r.wall_s for r in reps), 3), sum(r.variables for r in reps),
                       sum(r.constraints for r in reps))


def draw(ly, top, sol, width):
    L = {n: ly.layer(*layer(n)) for n in ["Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
                                          "Via4", "Metal5", "Metal4.pin", "Metal4.text"]}
    for t, (x, y, m1pad, m2pad, m3pad, _, y1, start) in sol["terms"]:
        if m1pad is not None:
            top.shapes(ly.layer(*layer("Metal1"))).insert(m1pad)
        X = sol["nets"][t.net][0]
        if t.port:
            top.shapes(L["Metal4"]).insert(db.Box(0, y - WIRE // 2, max(X + HALF_LEN, 2 * HALF_LEN), y + WIRE // 2))
            top.shapes(L["Metal4.pin"]).insert(db.Box(0, y - WIRE // 2, M5_PITCH, y + WIRE // 2))
            top.shapes(L["Metal4.text"]).insert(db.Text(t.net, db.Trans(M5_PITCH // 2, y)))
        else:
            if start == "Metal1":
                top.shapes(L["Via1"]).insert(_via(x, y1))
            if start in ("Metal1", "Metal2"):
                top.shapes(L["Via2"]).insert(_via(x, y))
            top.shapes(L["Via3"]).insert(_via(x, y))
            for n, box in (("Metal2", m2pad), ("Metal3", m3pad)):
                if box is not None:
                    top.shapes(L[n]).insert(box)
            top.shapes(L["Metal4"]).insert(db.Box(min(x, X) - HALF_LEN, y - WIRE // 2,
                                                  max(x, X) + HALF_LEN, y + WIRE // 2))
        top.shapes(L["Via4"]).insert(_via(X, y))
    for n, (X, lo, hi) in sol["nets"].items():
        top.shapes(L["Metal5"]).insert(db.Box(X - WIRE // 2, lo - HALF_LEN, X + WIRE // 2, hi + HALF_LEN))
