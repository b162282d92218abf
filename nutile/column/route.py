"""Column router (issue 5, wiring): every column net gets one Metal5 vertical trunk at a column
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

from nutile.solve.report import solve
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


@dataclass
class Term:
    net: str
    where: str                          # "row r pin P" / "rail r" / "port"
    cands: list = field(default_factory=list)
    # (x, track y, Metal1 pad|None, Metal2 shape|None, Metal3 pad|None, blocked track offsets,
    #  Via1 y|None, access layer "Metal1"/"Metal2"/"Metal3"|None for a port)
    port: bool = False


def _reg(ly, top, name):
    li = ly.find_layer(*layer(name))
    return db.Region() if li is None else db.Region(top.begin_shapes_rec(li))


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
    def __init__(self, ly, top, own=None):
        own = own or {}
        self.m2 = _Lay(_reg(ly, top, "Metal2"), own.get("Metal2", db.Region()), SPACE)
        self.m3 = _Lay(_reg(ly, top, "Metal3"), own.get("Metal3", db.Region()), SPACE)
        self.v1 = _bloat(_reg(ly, top, "Via1"), VSP)
        self.v2 = _bloat(_reg(ly, top, "Via2"), VSP)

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
    ob = _Obst(ly, top)
    m1all = _reg(ly, top, "Metal1").merged()
    terms = []
    for r, tr, nets, pins, upper in rows:
        for p, net in sorted(nets.items()):
            if net in ("VDD", "VSS"):
                continue
            reg = db.Region([b.transformed(tr) for b in pins[p]]).merged()
            near = m1all & db.Region(reg.bbox().enlarged(2000, 2000))
            own1 = near.interacting(reg)
            m1 = _Lay(near, own1, NM(R.M1_b), NM(R.M1_a))
            own = {k: v.transformed(tr) for k, v in upper.get(p, {}).items()}
            obp = _Obst(ly, top, own) if any(not v.is_empty() for v in own.values()) else ob
            bb = reg.bbox()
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


def route(terms, width, height, time_limit=20.0):
    cols = list(range(M5_PITCH // 2, width, M5_PITCH))
    nets = sorted({t.net for t in terms})
    md = cp_model.CpModel()
    H = height + 2 * HALF_LEN + 2 * SPACE
    X, LO, HI, trunk_b = {}, {}, {}, {}
    col_iv = {c: [] for c in cols}
    for n in nets:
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
    for n in nets:
        md.AddMinEquality(LO[n], ys[n])
        md.AddMaxEquality(HI[n], ys[n])
        cost.append(HI[n] - LO[n])
        for b, c in zip(trunk_b[n], cols):
            sz = md.NewIntVar(0, H, "")
            md.Add(sz == HI[n] - LO[n] + 2 * HALF_LEN + SPACE)
            col_iv[c].append(md.NewOptionalIntervalVar(LO[n] - HALF_LEN - SPACE // 2, sz,
                                                       HI[n] + HALF_LEN + SPACE - SPACE // 2, b, ""))
    for ivs in list(track_iv.values()) + list(col_iv.values()):
        if len(ivs) > 1:
            md.AddNoOverlap(ivs)
    md.Minimize(sum(cost))
    solver, rep = solve(md, "column route", time_limit)
    out = {"nets": {}, "terms": []}
    for n in nets:
        out["nets"][n] = (solver.Value(X[n]), solver.Value(LO[n]), solver.Value(HI[n]))
    for i, t in enumerate(terms):
        j = next(j for j, l in enumerate(pick[i]) if solver.Value(l))
        out["terms"].append((t, t.cands[j]))
    return out, rep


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
