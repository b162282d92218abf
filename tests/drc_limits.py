"""DRC one manufacturing grid past every rule nutile draws at: the cases and
their runner. Test-only code (tests/ is on sys.path through conftest); tests/test_drc_limits.py
judges the results.

For each rule of nutile.tech.rules.USED but "grid" (its value read from the kit's JSON through R,
never retyped), and for each deck rule it stands for (Mn_a: M2.a and M3.a; deck_names), a real
built cell is copied: the "at" copy has the rule's dimension exactly at the rule and must be clean
in the kit's DRC; the "past" copy has it one manufacturing grid past the rule and must fail under
the deck rule's name (the kit's report names it with a dot: SG13G2 layout rules, M1.b). A case is
named key:deck (Vn_c1:M3.c1). Exact-size rules (Cnt.a, V1.a, V2.a) get a copy one grid smaller
and one one grid larger; area rules a shape one grid shorter than the shortest that meets the area;
the max-distance rule LU.b a tap one grid further. A case is made one of three ways (Case.how):
  AT_CELL  KLayout's own check (width, space, enclosing, separation) finds the real cell drawn at
           the rule: that is where the generator draws at its limit. The at copy is the cell
           unchanged; the past copy moves one edge of that edge pair by one grid (a sliver added or
           removed along the edge), or a whole shape by one grid where its size is fixed.
  SET      the cell is nowhere at the rule: one edge of the nearest place is moved so that the
           dimension is the rule (at copy) and one grid further (past copy).
  PROBE    setting it in the cell breaks other rules: a probe shape is added to the real cell, at
           the rule and one grid past it.
Every copy's dimension is measured back with KLayout's checks (Case.measure) and compared with the
value the case is built for, so a table row says what the copy holds, not what was meant.
"""
import hashlib
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import klayout.db as db

from nutile.draw.shapes import write_gds
from nutile.tech.layers import layer, layer_map
from nutile.tech.rules import R, USED
from drc_batch import run_batch


def nm(um: float) -> int:
    return round(um * 1000)


GRID = nm(R.grid)
FAR = 3000              # nm: how far the checks look when they measure a drawn dimension
AT_CELL, SET, PROBE = "at in cell", "set in copy", "probe"

# The kit's decks name most rules as the JSON key with a dot (M1_b -> M1.b). A key that stands for
# rules of several layers (Mn_a: M2.a and M3.a, "M#{met_no}.a" in 5_17_metaln.drc; Vn_c1: V2.c1, and
# M2.c1, M3.c1 of sg13g2_maximal.drc at the same value) names its deck rules in USED's words, in
# brackets: those names are read from there, so a deck rule added to a key's words needs a case too.
_DECK_NAME = re.compile(r"\b([A-Z][A-Za-z]*\d*\.[a-z]\d*)\b")


def deck_names(key: str) -> tuple[str, ...]:
    """The kit's rule names a USED key stands for: those its words name, else the key with a dot."""
    named = tuple(dict.fromkeys(_DECK_NAME.findall(USED[key])))
    return named or (key.replace("_", ".", 1),)


# ---------------------------------------------------------------- a copy of a cell, edited


class Copy:
    """A flat built cell read into memory: layers as merged regions, edits, GDS out."""

    def __init__(self, gds: Path):
        self.ly = db.Layout()
        self.ly.read(str(gds))
        self.top = self.ly.top_cell()
        if self.top.child_cells():
            raise ValueError(f"{gds}: the cases edit flat cells only")

    def li(self, name: str) -> int:
        return self.ly.layer(*layer(name))

    def r(self, name: str) -> db.Region:
        if name in DERIVED:
            return DERIVED[name](self)
        return db.Region(self.top.shapes(self.li(name))).merged()

    def put(self, name: str, region: db.Region):
        """`name`'s polygons become `region` (its texts stay); a pin purpose drawn on the layer is
        cut back to the new drawing where it would stick out (the kit's Pin.* rules)."""
        self._replace(name, region.merged())
        pin = f"{name}.pin"
        if pin in layer_map():
            p = db.Region(self.top.shapes(self.li(pin)))
            if not (p - region).is_empty():
                self._replace(pin, p & region)

    def _replace(self, name, region):
        sh = self.top.shapes(self.li(name))
        for s in [s for s in sh.each() if not s.is_text()]:
            sh.erase(s)
        sh.insert(region)

    def add(self, name: str, *boxes: db.Box):
        more = db.Region()
        for b in boxes:
            more.insert(b)
        self.put(name, self.r(name) + more)

    def write(self, path: Path):
        write_gds(self.ly, path)


def _tr_act(c):     # Activ of a transistor (Activ under GatPoly)
    return c.r("Activ").interacting(c.r("GatPoly"))


DERIVED: dict[str, Callable[[Copy], db.Region]] = {
    "pact_nw": lambda c: (c.r("Activ") & c.r("pSD")) & c.r("NWell"),          # P+Activ in NWell
    "nact_pw": lambda c: (c.r("Activ") - c.r("pSD")) - c.r("NWell"),          # N+Activ in PWell
    "ntap": lambda c: (c.r("Activ") - c.r("pSD")) & c.r("NWell"),             # N+Activ in NWell
    "ptap": lambda c: (c.r("Activ") & c.r("pSD")) - c.r("NWell"),             # P+Activ in PWell
    "pgate": lambda c: c.r("GatPoly") & ((c.r("Activ") & c.r("pSD")) & c.r("NWell")),
    "ngate": lambda c: c.r("GatPoly") & ((c.r("Activ") - c.r("pSD")) - c.r("NWell")),
    "cont_gp": lambda c: c.r("Cont") & c.r("GatPoly"),                        # Cont on GatPoly
    "cont_sd": lambda c: c.r("Cont") & _tr_act(c),                            # Cont on a source/drain
}


# ---------------------------------------------------------------- edges


def pairs(ep: db.EdgePairs) -> list:
    """Edge pairs in a fixed order: nearest first, then by coordinates."""
    def key(p):
        return (p.distance(), p.first.p1.x, p.first.p1.y, p.first.p2.x, p.first.p2.y,
                p.second.p1.x, p.second.p1.y, p.second.p2.x, p.second.p2.y)
    return sorted(ep.each(), key=key)


def least(ep: db.EdgePairs):
    p = pairs(ep)
    return p[0].distance() if p else None


def full_edge(region: db.Region, e: db.Edge) -> db.Edge:
    """The polygon edge of `region` that holds edge `e` (the checks report the facing part only)."""
    for poly in region.each():
        for pe in poly.each_edge():
            if _holds(pe, e):
                return pe
    raise ValueError(f"no edge of the region holds {e}")


def _holds(a: db.Edge, b: db.Edge) -> bool:
    if a.dx() == 0 and b.dx() == 0 and a.p1.x == b.p1.x:
        return min(a.p1.y, a.p2.y) <= min(b.p1.y, b.p2.y) and max(a.p1.y, a.p2.y) >= max(b.p1.y, b.p2.y)
    if a.dy() == 0 and b.dy() == 0 and a.p1.y == b.p1.y:
        return min(a.p1.x, a.p2.x) <= min(b.p1.x, b.p2.x) and max(a.p1.x, a.p2.x) >= max(b.p1.x, b.p2.x)
    return False


def outward(region: db.Region, e: db.Edge) -> tuple[int, int]:
    """Unit normal of axis-parallel edge `e` pointing out of `region`."""
    if e.dx() and e.dy():
        raise ValueError(f"{e} is not axis-parallel")
    mx, my = (e.p1.x + e.p2.x) // 2, (e.p1.y + e.p2.y) // 2
    if e.dy() == 0:
        n, plus_side = (0, 1), db.Box(mx - 1, my, mx + 1, my + 1)
    else:
        n, plus_side = (1, 0), db.Box(mx, my - 1, mx + 1, my + 1)
    inside = not (db.Region(plus_side) & region).is_empty()
    return (-n[0], -n[1]) if inside else n


def sliver(e: db.Edge, n: tuple[int, int], d: int, span: tuple[int, int] | None = None) -> db.Box:
    """The box between edge `e` and `e` shifted by d along n (limited to `span` along the edge)."""
    if e.dy() == 0:
        x1, x2 = sorted((e.p1.x, e.p2.x))
        if span:
            x1, x2 = max(x1, span[0]), min(x2, span[1])
        return db.Box(x1, e.p1.y, x2, e.p1.y + n[1] * d)
    y1, y2 = sorted((e.p1.y, e.p2.y))
    if span:
        y1, y2 = max(y1, span[0]), min(y2, span[1])
    return db.Box(e.p1.x, y1, e.p1.x + n[0] * d, y2)


def move_edge(c: Copy, name: str, e: db.Edge, d: int, span=None) -> db.Edge:
    """Move the edge of drawn layer `name` that holds `e` by d nm: d > 0 grows the shape outward,
    d < 0 pulls the edge in. Returns the full edge that was moved."""
    reg = c.r(name)
    fe = full_edge(reg, e)
    n = outward(reg, fe)
    if d > 0:
        c.put(name, reg + db.Region(sliver(fe, n, d, span)))
    elif d < 0:
        c.put(name, reg - db.Region(sliver(fe, (-n[0], -n[1]), -d, span)))
    return fe


def free_span(e: db.Edge, keepout: db.Region) -> tuple[int, int]:
    """The longest part of edge `e` outside `keepout`, as a (from, to) span along the edge."""
    parts = sorted(db.Edges([e]).outside_part(keepout).each(), key=lambda p: (-p.length(), p.p1.x, p.p1.y))
    if not parts:
        raise ValueError(f"{e} lies all inside the keep-out")
    p = parts[0]
    return tuple(sorted((p.p1.y, p.p2.y) if p.dx() == 0 else (p.p1.x, p.p2.x)))


def move_shape(c: Copy, name: str, poly: db.Polygon, dx: int, dy: int):
    reg = c.r(name)
    one = db.Region(poly)
    c.put(name, (reg - one) + one.moved(dx, dy))


def toward(frm: db.Edge, to: db.Edge, d: int) -> tuple[int, int]:
    """A shift of d nm across parallel edges, from edge `frm` toward edge `to`."""
    if frm.dy() == 0:
        return 0, d if to.p1.y > frm.p1.y else -d
    return (d if to.p1.x > frm.p1.x else -d), 0


def longest(c: Copy, name: str, ps: list, side: str = "first"):
    """The pair whose `side` edge lies on the longest edge of `name` (a whole side of a shape moves)."""
    return max(ps, key=lambda p: (full_edge(c.r(name), getattr(p, side)).length(), -ps.index(p)))


# ---------------------------------------------------------------- enclosure of a cut on each side


def sides(outer: db.Region, box: db.Box, limit: int = FAR) -> dict[str, int]:
    """How far `outer` reaches past each side of `box` (projection), up to `limit` nm."""
    def fits(b):
        return (db.Region(b) - outer).is_empty()
    if not fits(box):
        return dict(left=-1, right=-1, bottom=-1, top=-1)
    grow = dict(left=lambda k: db.Box(box.left - k, box.bottom, box.right, box.top),
                right=lambda k: db.Box(box.left, box.bottom, box.right + k, box.top),
                bottom=lambda k: db.Box(box.left, box.bottom - k, box.right, box.top),
                top=lambda k: db.Box(box.left, box.bottom, box.right, box.top + k))
    out = {}
    for s, g in grow.items():
        lo, hi = 0, limit
        while lo < hi:
            mid = (lo + hi + 1) // 2
            lo, hi = (mid, hi) if fits(g(mid)) else (lo, mid - 1)
        out[s] = lo
    return out


def endcap_of(e: dict) -> int:
    """The rule's reading of M1.c1, V1.c1, M2.c1: one pair of opposite sides holds the endcap."""
    return max(min(e["left"], e["right"]), min(e["bottom"], e["top"]))


def least_endcap(outer: db.Region, cuts: db.Region) -> int:
    return min(endcap_of(sides(outer, p.bbox())) for p in cuts.each())


def endcap_edge(outer: db.Region, cuts: db.Region, value: int, ok=None) -> db.Edge:
    """The outer edge that holds the endcap of the first cut whose endcap is `value` (and whose
    edge passes `ok`, if given): the nearer side of its endcap pair."""
    for p in sorted(cuts.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        b, e = p.bbox(), sides(outer, p.bbox())
        if endcap_of(e) != value:
            continue
        pair = ("left", "right") if min(e["left"], e["right"]) == value else ("bottom", "top")
        s = min(pair, key=lambda k: e[k])
        if s == "left":
            edge = full_edge(outer, db.Edge(b.left - value, b.bottom, b.left - value, b.top))
        elif s == "right":
            edge = full_edge(outer, db.Edge(b.right + value, b.bottom, b.right + value, b.top))
        elif s == "bottom":
            edge = full_edge(outer, db.Edge(b.left, b.bottom - value, b.right, b.bottom - value))
        else:
            edge = full_edge(outer, db.Edge(b.left, b.top + value, b.right, b.top + value))
        if ok is None or ok(edge):
            return edge
    raise ValueError(f"no cut with endcap {value}" + (" that may be moved" if ok else ""))


# ---------------------------------------------------------------- measures


def width(name):
    return lambda c: least(c.r(name).width_check(FAR))


def space(name):
    return lambda c: least(c.r(name).space_check(FAR))


def enclosure(outer, inner):
    return lambda c: least(c.r(outer).enclosing_check(c.r(inner), FAR))


def separation(a, b, far=FAR):
    return lambda c: least(c.r(a).separation_check(c.r(b), far))


def min_area(name):
    return lambda c: min(p.area() for p in c.r(name).each())


def endcap(outer, inner):
    return lambda c: least_endcap(c.r(outer), c.r(inner))


def sizes(name):
    """The (width, height) pairs of the shapes on `name`, each once, in order."""
    return lambda c: tuple(sorted({(p.bbox().width(), p.bbox().height()) for p in c.r(name).each()}))


# ---------------------------------------------------------------- the case table


@dataclass
class Case:
    key: str                                   # the USED key; R's value is the rule
    cell: str
    how: str                                   # AT_CELL, SET or PROBE
    note: str                                  # where and what is moved, in words
    measure: Callable[[Copy], object]          # the dimension, read back with KLayout's checks
    edits: dict                                # variant -> edit of a Copy (None: the cell unchanged)
    expect: dict                               # variant -> the measure the copy is built to have
    extras: dict = field(default_factory=dict)   # variant -> {other rule that fires too: why}
    deck: str = ""                             # the kit's rule name the case fails under (make_cases)

    @property
    def name(self) -> str:
        """key:deck, e.g. Vn_c1:M3.c1 (one case per deck rule a key stands for)."""
        return f"{self.key}:{self.deck}"

    def ids(self) -> list[str]:
        return [f"{self.name}-{v}" for v in self.edits]


INV = "nutile_inv_1"        # the smallest row cell
FF = "nutile_cgcpeff_1"     # the one row cell with Metal3 and Via2
g = GRID                    # one manufacturing grid, nm


def _rule(key):
    return nm(getattr(R, key))


def _min_case(key, cell, how, note, measure, at, past, extras=None):
    """A minimum rule: at = the rule, past = one grid under it."""
    r = _rule(key)
    return Case(key, cell, how, note, measure, {"at": at, "past": past}, {"at": r, "past": r - g},
                {"past": extras} if extras else {})


def _at_pair(check, pick=None):
    """The edge pairs at the rule in the copy (pick: which one; default the first)."""
    def find(c, r):
        ps = pairs(check(c, r + 1))
        ps = [p for p in ps if p.distance() == r]
        if not ps:
            raise ValueError(f"the cell is not drawn at {r} nm here")
        return pick(c, ps) if pick else ps[0]
    return find


# -- rules the cell is drawn at: the at copy is the cell, the past copy moves one edge by one grid

def _width_at(key, name, cell=INV, keepout=None, margin=0, extras=None, note=""):
    r = _rule(key)
    find = _at_pair(lambda c, d: c.r(name).width_check(d), lambda c, ps: longest(c, name, ps, "second"))

    def past(c):
        e = full_edge(c.r(name), find(c, r).second)
        span = free_span(e, c.r(keepout).sized(margin)) if keepout else None
        move_edge(c, name, e, -g, span)
    return _min_case(key, cell, AT_CELL, note, width(name), None, past, extras)


def _encl_at(key, outer, inner, cell=INV, extras=None, note=""):
    r = _rule(key)
    find = _at_pair(lambda c, d: c.r(outer).enclosing_check(c.r(inner), d),
                    lambda c, ps: longest(c, outer, ps))

    def past(c):
        move_edge(c, outer, find(c, r).first, -g)
    return _min_case(key, cell, AT_CELL, note, enclosure(outer, inner), None, past, extras)


def _sep_at(key, a, b, cell=INV, extras=None, note=""):
    """Separation of drawn layer `a` from `b`: a's edge moves toward b."""
    r = _rule(key)
    find = _at_pair(lambda c, d: c.r(a).separation_check(c.r(b), d), lambda c, ps: longest(c, a, ps))

    def past(c):
        move_edge(c, a, find(c, r).first, g)
    return _min_case(key, cell, AT_CELL, note, separation(a, b), None, past, extras)


def _endcap_at(key, outer, cuts, cell=INV, extras=None, note=""):
    r = _rule(key)

    def past(c):
        move_edge(c, outer, endcap_edge(c.r(outer), c.r(cuts), r), -g)
    return _min_case(key, cell, AT_CELL, note, endcap(outer, cuts), None, past, extras)


# -- rules the cell is not drawn at: the nearest place is set to the rule

def _sep_set(key, a, b, mover, cell=INV, extras=None, note=""):
    """The nearest pair of a (first) and b (second) apart; drawn layer `mover` ("first" or
    "second" edge) moves toward the other to the rule (at) and one grid further (past)."""
    r = _rule(key)
    meas = separation(a, b)

    def edit(extra):
        def f(c):
            p = pairs(c.r(a).separation_check(c.r(b), FAR))[0]
            name = a if mover == "first" else b
            move_edge(c, name, getattr(p, mover), p.distance() - r + extra)
        return f
    return _min_case(key, cell, SET, note, meas, edit(0), edit(g), extras)


# ---------------------------------------------------------------- the cases, rule by rule


def c_Act_a(key):
    """A probe Activ strip of the rule's width beside the cell (n+ Activ in PWell), long enough
    for Act.d (the kit's min Activ area) at both widths."""
    r = _rule(key)

    def edit(w):
        def f(c):
            nmos = c.r("nact_pw").interacting(c.r("GatPoly")).bbox()
            x0 = c.top.bbox().right + 500
            length = -(-round(R.Act_d * 1e6) // (r - g) // g) * g + 10 * g     # Act.d at r - g
            c.add("Activ", db.Box(x0, nmos.bottom, x0 + w, nmos.bottom + length))
        return f
    return _min_case(key, INV, PROBE,
                     "no Activ narrower than a contact row is drawn (Act.a only bounds a netlist's w): "
                     "a probe n+ Activ strip right of the cell, rule wide / one grid narrower",
                     width("Activ"), edit(r), edit(r - g))


def c_Act_b(key):
    """A probe Activ beside the nMOS Activ, rule apart."""
    r = _rule(key)

    def edit(s):
        def f(c):
            nmos = c.r("nact_pw").interacting(c.r("GatPoly")).bbox()
            c.add("Activ", db.Box(nmos.right + s, nmos.bottom, nmos.right + s + 300, nmos.top))
        return f
    return _min_case(key, INV, PROBE,
                     "the closest Activ are a tap row and a transistor (their space set by pSD.j), and moving "
                     "either breaks Gat.c or pSD.c1: a probe n+ Activ beside the nMOS Activ",
                     space("Activ"), edit(r), edit(r - g))


def c_Gat_a(key):
    return _width_at(key, "GatPoly", extras={"Gat.a2": "the sliver runs along the pMOS channel too: its "
                                             "gate length is one grid under Gat.a2, the same 0.13 um"},
                     note="the pMOS gate stem (the longest GatPoly edge at the rule): one side pulled in")


def c_Gat_b(key):
    """A probe GatPoly pad beside the gate pad (the cell has one GatPoly, or pads 660 nm apart)."""
    r = _rule(key)

    def edit(s):
        def f(c):
            gp = c.r("GatPoly")
            right = max((e for p in gp.each() for e in p.each_edge() if e.dx() == 0), key=lambda e: e.p1.x)
            y1, y2 = sorted((right.p1.y, right.p2.y))
            ym = (y1 + y2) // 2
            c.add("GatPoly", db.Box(right.p1.x + s, ym - 200, right.p1.x + s + 300, ym + 200))
        return f
    return _min_case(key, INV, PROBE,
                     "nutile_inv_1 has one GatPoly shape (the other row cells' are far apart): a probe "
                     "GatPoly pad right of the input's contact pad", space("GatPoly"), edit(r), edit(r - g))


def c_Gat_c(key):
    return _encl_at(key, "GatPoly", "Activ", note="a gate's end cap past its Activ: the GatPoly end pulled in")


def c_Gat_d(key):
    return _sep_set(key, "GatPoly", "Activ", "first",
                    note="Gat.d is GatPoly space to Activ: the gate end nearest the tap Activ is "
                         "stretched toward it")


def c_Gat_e(key):
    """Gat.e is the GatPoly min area (the JSON's 0.09 is um^2): a probe GatPoly line of Gat.a
    width, the shortest that meets the area and one grid shorter."""
    area = round(getattr(R, key) * 1e6)               # um^2 -> nm^2
    w = _rule("Gat_a")
    length = -(-area // w // g) * g
    length += g * (w * length < area)

    def edit(ln):
        def f(c):
            gp = c.r("GatPoly")
            right = max((e for p in gp.each() for e in p.each_edge() if e.dx() == 0), key=lambda e: e.p1.x)
            x0 = right.p1.x + 300
            y0 = min(right.p1.y, right.p2.y) - 50
            c.add("GatPoly", db.Box(x0, y0, x0 + w, y0 + ln))
        return f
    return Case(key, INV, PROBE,
                f"Gat.e is GatPoly area; no row "
                f"cell draws GatPoly that small: a probe line {w} nm wide, {length} nm long (the "
                f"shortest that meets the area) and {length - g} nm",
                min_area("GatPoly"), {"at": edit(length), "past": edit(length - g)},
                {"at": w * length, "past": w * (length - g)})


def _exact_case(key, name, cell, note, pick, variants, extras=None):
    """Exact-size rules (min and max size of a cut): the cell's cuts are all the rule's size; the
    cut pick(c) gets its sides moved by variants[v] = (right, top) nm (+ grows, - shrinks)."""
    r = _rule(key)

    def edit(dr, dt):
        def f(c):
            if dr:
                b = pick(c).bbox()
                move_edge(c, name, db.Edge(b.right, b.bottom, b.right, b.top), dr)
            if dt:
                b = pick(c).bbox()
                move_edge(c, name, db.Edge(b.left, b.top, b.right, b.top), dt)
        return f
    edits, expect = {"at": None}, {"at": ((r, r),)}
    for v, (dr, dt) in variants.items():
        edits[v] = edit(dr, dt)
        expect[v] = tuple(sorted({(r, r), (r + dr, r + dt)}))
    return Case(key, cell, AT_CELL, note, sizes(name), edits, expect, extras or {})


def _tap_cont(c):
    """The first contact of the VSS tap row (320 nm to the next: room to grow sideways)."""
    return min(c.r("Cont").interacting(c.r("ptap")).each(), key=lambda p: (p.bbox().left, p.bbox().bottom))


def c_Cnt_a(key):
    return _exact_case(
        key, "Cont", INV, "every Cont is the rule's size; a VSS tap contact's right side moved in or out "
        "one grid (a rectangle), and its right and top sides (a square one grid smaller or larger)",
        _tap_cont, {"past_small": (-g, 0), "past_large": (g, 0),
                    "past_small_square": (-g, -g), "past_large_square": (g, g)},
        {"past_large_square": {
            "Cnt.c": "the tap row's Activ encloses its contacts by Cnt.c above and below (every contact of "
                     "the cell sits at Cnt.b, Cnt.c or Cnt.d on two opposite sides): one grid taller leaves 65 nm",
            "CntB.a": "sg13g2_maximal.drc takes a Cont of area over 0.16 x 0.16 um^2 for a ContBar; its "
                      "CntB.a (min and max width 0.16 um) sees the 165 nm width",
            "CntB.a1": "as a ContBar it is shorter than CntB.a1 (0.34 um)",
            "CntB.c": "as a ContBar its Activ enclosure (CntB.c, 0.07 um) is the 65 nm of Cnt.c"}})


def c_Cnt_b(key):
    r = _rule(key)
    find = _at_pair(lambda c, d: c.r("Cont").space_check(d))

    def past(c):
        p = find(c, r)
        cont = next(q for q in c.r("Cont").each() if _holds_any(q, p.second))
        move_shape(c, "Cont", cont, *toward(p.second, p.first, g))
    return _min_case(key, INV, AT_CELL, "two source/drain contacts at the rule; one contact (a fixed-size "
                     "cut) moved one grid toward the other", space("Cont"), None, past)


def _holds_any(poly, e):
    return any(_holds(pe, e) for pe in poly.each_edge())


def c_Cnt_c(key):
    return _encl_at(key, "Activ", "Cont", note="the VSS tap row's Activ edge pulled in")


def c_Cnt_d(key):
    return _encl_at(key, "GatPoly", "Cont", note="a side of the input's GatPoly contact pad pulled in")


def c_Cnt_e(key):
    return _sep_set(key, "cont_gp", "Activ", "second",
                    extras={"Gat.d": "the pad encloses its contact by Cnt.d (0.07) and Cnt.e = Cnt.d + "
                            "Gat.d, so Activ one grid nearer the contact is one grid nearer the pad"},
                    note="the nMOS Activ edge facing the input contact stretched toward it")


def c_Cnt_f(key):
    return _sep_set(key, "cont_sd", "GatPoly", "second",
                    note="the nearest gate side widened toward a contact on its source/drain (a tap row's "
                         "contact cannot be neared: its Activ meets Gat.d first)")


def c_M1_a(key):
    """The input's Metal1 (a 180 nm wide box) narrowed where it holds no contact."""
    r = _rule(key)

    def edit(d):
        def f(c):
            m1 = c.r("Metal1")
            box = _first_box(m1)
            e = max((e for e in box.each_edge() if e.dx() == 0), key=lambda e: e.p1.x)
            span = free_span(e, (c.r("Cont") + c.r("Via1")).sized(2 * _rule("M1_c1")))
            move_edge(c, "Metal1", e, -(box.bbox().width() - d), span)
        return f
    return _min_case(key, INV, SET, "Metal1 is drawn no narrower than a contact plus 10 nm a side; the input's "
                     "Metal1 box narrowed along its stretch without a contact",
                     width("Metal1"), edit(r), edit(r - g))


def c_M1_b(key):
    def pick(c, ps):      # of the nearest pairs, move the shorter shape edge
        p = ps[0]
        m1 = c.r("Metal1")
        if full_edge(m1, p.first).length() > full_edge(m1, p.second).length():
            return p
        return db.EdgePair(p.second, p.first)
    r = _rule(key)

    def edit(extra):
        def f(c):
            p = pick(c, pairs(c.r("Metal1").space_check(FAR)))
            move_edge(c, "Metal1", p.second, p.distance() - r + extra)
        return f
    return _min_case(key, "nutile_clkbuf_2", SET,
                     "the closest Metal1 of the small row cells (nutile_clkbuf_2: its input's Metal1 above a "
                     "horizontal wire), the shorter edge (the input's end) moved toward the other",
                     space("Metal1"), edit(0), edit(g))


def c_M1_c1(key):
    return _endcap_at(key, "Metal1", "Cont", note="a drain stub's end over its last contact pulled in")


def _area_case(key, name, cell, note, rect):
    """Area rules: a rectangle of `name` cut to the shortest length that meets the area (at) and
    one grid shorter (past). rect(c) gives the rectangle and the end to cut ("both": both ends,
    the lower/left one first)."""
    area = round(getattr(R, key) * 1e6)               # um^2 -> nm^2

    def length_for(w):
        ln = -(-area // w // g) * g
        return ln + g * (w * ln < area)

    def wl(c):
        b = rect(c)[0].bbox()
        return min(b.width(), b.height()), max(b.width(), b.height())

    def edit(short):
        def f(c):
            box, end = rect(c)
            w, ln = wl(c)
            cut = ln - (length_for(w) - short)
            ends = sorted((e for e in box.each_edge() if e.length() == w), key=lambda e: (e.p1.x, e.p1.y))
            if isinstance(end, str):          # "both"
                first = cut // 2 // g * g
                move_edge(c, name, ends[0], -first)
                move_edge(c, name, ends[1], -(cut - first))
            else:
                move_edge(c, name, end, -cut)
        return f

    def expect(short):
        return lambda c: wl(c)[0] * (length_for(wl(c)[0]) - short)
    return Case(key, cell, SET, note, min_area(name), {"at": edit(0), "past": edit(g)},
                {"at": expect(0), "past": expect(g)})


def _first_box(region):
    return min((p for p in region.each() if p.is_box()), key=lambda p: (p.area(), p.bbox().left, p.bbox().bottom))


def c_M1_d(key):
    def rect(c):
        box = _first_box(c.r("Metal1"))
        b = box.bbox()
        cuts = (c.r("Cont") + c.r("Via1")) & db.Region(b)
        ends = [e for e in box.each_edge() if e.length() == min(b.width(), b.height())]
        inner = cuts.bbox()
        def gap(e):      # how far an end lies from the cuts inside the rectangle
            return min(abs(e.p1.y - inner.bottom), abs(e.p1.y - inner.top)) if e.dy() == 0 else \
                min(abs(e.p1.x - inner.left), abs(e.p1.x - inner.right))
        return box, max(ends, key=gap)
    return _area_case(key, "Metal1", INV, "the input's Metal1 box shortened from its end away from the contact "
                      "to the shortest that meets the area, and one grid shorter", rect)


def c_V1_a(key):
    def lowest(c):
        return min(c.r("Via1").each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
    return _exact_case(
        key, "Via1", INV, "every Via1 is the rule's size; the lowest via's top side moved in (one grid "
        "smaller) or out (one grid larger)", lowest, {"past_small": (0, -g), "past_large": (0, g)},
        {"past_large": {"V1.c": "the Metal1 pad encloses the via's ends by V1.c (10 nm): one grid longer "
                        "leaves 5 nm"}})


def c_V1_b(key):
    """A second Via1 on the output's Metal2 wire, above the n-drain via, on a Metal1 pad joined to
    the drain stub: a redundant cut on one net, the rule apart from the first."""
    r = _rule(key)
    v, c1, mb = _rule("V1_a"), _rule("V1_c1"), _rule("M1_b")

    def edit(s):
        def f(c):
            via = min(c.r("Via1").each(), key=lambda p: (p.bbox().bottom, p.bbox().left)).bbox()
            m1 = c.r("Metal1")
            stub = m1.interacting(db.Region(via))
            pad_top_of_old = via.top + _rule("V1_c")          # the pad around the old via ends here
            top_edge = max((e for p in stub.each() for e in p.each_edge() if e.dy() == 0), key=lambda e: e.p1.y)
            xs = sorted((top_edge.p1.x, top_edge.p2.x))
            at_bottom = via.top + r                          # the new via's bottom at the rule
            pad = db.Box(via.left - c1, pad_top_of_old + mb, via.right + c1, at_bottom + v + _rule("V1_c"))
            assert pad.bottom <= at_bottom - _rule("V1_c"), "no room for the pad"
            c.add("Metal1", db.Box(xs[0], top_edge.p1.y, xs[1], pad.bottom), pad)
            c.add("Via1", db.Box(via.left, via.top + s, via.right, via.top + s + v))
        return f
    return _min_case(key, INV, SET, "nutile_inv_1's two Via1 are far apart (no row cell has two at the rule); "
                     "a second via on the output's Metal2 wire, on a Metal1 pad joined to the drain stub, the "
                     "rule from the first",
                     space("Via1"), edit(r), edit(r - g))


def c_V1_c(key):
    return _encl_at(key, "Metal1", "Via1",
                    extras={"V1.c1": "the maximal deck's V1.c1 check flags any side under 0.01 too "
                            "(its if_any holds enclosed < 0.01)"},
                    note="the Metal1 pad's side over the via pulled in")


def c_V1_c1(key):
    return _endcap_at(key, "Metal1", "Via1", note="the Metal1 pad's end past the via pulled in")


# -- Metal2, Metal3 and Via2. Mn_* stand for Metal2 and Metal3 (M2.*, M3.*; Mn_c: Metal2 around Via1,
# Metal3 around Via2), Vn_* for Via2 in Metal2 (V2.*); Vn_c1's value is also M2.c1 (Metal2 end past
# Via1) and M3.c1 (Metal3 end past Via2). Metal3 and Via2 are drawn in nutile_cgcpeff_1 only: its
# Metal2 runs as vertical wires, its Metal3 as horizontal ones, each enclosing its vias' sides by 5 nm
# and ending 60 nm past its last via.

def c_M2_a(key):
    return _width_at(key, "Metal2", keepout="Via1", margin=2 * _rule("Vn_c1"),
                     note="the output's Metal2 wire: one side pulled in between the vias")


def c_M3_a(key):
    return _width_at(key, "Metal3", cell=FF, keepout="Via2", margin=2 * _rule("Vn_c1"),
                     note="the longest Metal3 edge at the rule: one side of that wire pulled in along its "
                          "longest stretch clear of Via2")


def _space_set(key, name, note):
    r = _rule(key)

    def edit(extra):
        def f(c):
            m = c.r(name)
            p = pairs(m.space_check(FAR))[0]
            shorter = min((p.first, p.second), key=lambda e: full_edge(m, e).length())
            move_edge(c, name, shorter, p.distance() - r + extra)
        return f
    return _min_case(key, FF, SET, note, space(name), edit(0), edit(g))


def c_M2_b(key):
    return _space_set(key, "Metal2", "the closest Metal2 of the row cells (nutile_cgcpeff_1, two vertical "
                      "wires; the smaller cells have one or two far apart): the shorter wire's side moved "
                      "toward the other")


def c_M3_b(key):
    return _space_set(key, "Metal3", "the closest Metal3 (two horizontal wires on tracks 220 nm apart): the "
                      "shorter wire's side moved toward the other (every wire of the other track it faces "
                      "comes as near)")


def c_M2_d(key):
    def rect(c):
        return _first_box(c.r("Metal2")), "both"
    return _area_case(key, "Metal2", FF,
                      "nutile_cgcpeff_1's smallest Metal2 (a two-via stub drawn 10 nm longer than Mn.d needs) "
                      "shortened at both ends to the shortest that meets the area, and one grid shorter", rect)


def c_M3_d(key):
    """A probe Metal3 line of Mn.a width above the cell's Metal3, the shortest that meets the area
    and one grid shorter."""
    area = round(getattr(R, key) * 1e6)               # um^2 -> nm^2
    w = _rule("Mn_a")
    length = -(-area // w // g) * g
    length += g * (w * length < area)

    def edit(ln):
        def f(c):
            m3 = c.r("Metal3").bbox()
            y0 = m3.top + 2 * _rule("Mn_b")
            assert y0 + w <= c.top.bbox().top, "no room for the probe in the cell"
            c.add("Metal3", db.Box(m3.left, y0, m3.left + ln, y0 + w))
        return f
    return Case(key, FF, PROBE,
                f"every Metal3 of nutile_cgcpeff_1 ends 60 nm past a Via2 at both ends (the shortest, 1270 "
                f"nm, has its two vias 960 nm apart centre to centre): cut to the area it would lose a via; "
                f"a probe line {w} nm wide above the Metal3, {length} nm long (the shortest that meets the "
                f"area) and {length - g} nm",
                min_area("Metal3"), {"at": edit(length), "past": edit(length - g)},
                {"at": w * length, "past": w * (length - g)})


def _shift_wire(key, outer, inner, cell, note, extras=None):
    """A wire that encloses its cuts' sides by the rule moved one grid across toward the cut: one
    side comes to 0 (the width stays)."""
    r = _rule(key)
    find = _at_pair(lambda c, d: c.r(outer).enclosing_check(c.r(inner), d))

    def past(c):
        p = find(c, r)
        m = c.r(outer)
        wire = next(q for q in m.each() if _holds_any(q, full_edge(m, p.first)))
        move_shape(c, outer, wire, *toward(p.first, p.second, g))
    return _min_case(key, cell, AT_CELL, note, enclosure(outer, inner), None, past, extras)


def c_M2_c(key):
    return _shift_wire(key, "Metal2", "Via1", INV, "the output's Metal2 wire encloses its vias' sides by the "
                       "rule; the wire moved one grid across (its width stays Mn.a, so one side comes to 0)")


def c_M3_c(key):
    return _shift_wire(key, "Metal3", "Via2", FF, "a Metal3 wire encloses its Via2's sides by the rule; the wire "
                       "moved one grid across (its width stays Mn.a, so one side comes to 0; the next track "
                       "stays over Mn.b away)")


def _lowest(name):
    return lambda c: min(c.r(name).each(), key=lambda p: (p.bbox().bottom, p.bbox().left))


def c_V2_a(key):
    return _exact_case(
        key, "Via2", FF, "every Via2 is the rule's size; the lowest via's top side moved in (one grid "
        "smaller) or out (one grid larger)", _lowest("Via2"), {"past_small": (0, -g), "past_large": (0, g)},
        {"past_large": {"M3.c": "the Metal3 wire encloses the via's top and bottom by Mn.c (5 nm) and the Metal2 "
                        "wire its sides (every side of a Via2 is at 5 nm in one of them): one grid taller "
                        "leaves 0"}})


def c_V2_b(key):
    """A second Via2 right of the lowest one, on the same Metal3 wire, the rule apart; the Metal2
    wire gets a pad under it (enclosing it by Vn.c above and the wire's own end enclosure below
    and right): a redundant cut on one net."""
    r = _rule(key)
    v, vc = _rule("Vn_a"), _rule("Vn_c")

    def edit(s):
        def f(c):
            via = _lowest("Via2")(c).bbox()
            new = db.Box(via.right + s, via.bottom, via.right + s + v, via.top)
            assert (db.Region(new) - c.r("Metal3")).is_empty(), "the Metal3 wire does not reach the new via"
            wire = c.r("Metal2").interacting(db.Region(via)).bbox()
            cap = via.bottom - wire.bottom
            assert cap >= _rule("Vn_c1"), "the Metal2 wire does not end below the via"
            c.add("Metal2", db.Box(wire.left, wire.bottom, new.right + cap, via.top + vc))
            c.add("Via2", new)
        return f
    return _min_case(key, FF, PROBE, "the nearest Via2 (230 nm) sit on one Metal2 wire and two Metal3 tracks 220 "
                     "nm apart, so one cannot move without breaking M3.b: a second Via2 on the lowest via's "
                     "Metal3 wire, the rule right of it, on a Metal2 pad joined to that via's wire",
                     space("Via2"), edit(r), edit(r - g))


def c_V2_c(key):
    """One Via2 side brought to 0 in its Metal2 wire with the wire nowhere narrower than Mn.a: the
    wire's side over the via pulled in one grid along the via's extent and Vn.c1 each way, its
    opposite side pushed out one grid along twice that margin (a wire shifted sideways in one piece
    would narrow at its corners under M2.a's euclidean check). The first via at the rule whose
    stretch of wire holds no Via1 (each wire's Via1 are at the rule too)."""
    r, m = _rule(key), _rule("Vn_c1")

    def spot(c):
        m2, v1, v2 = c.r("Metal2"), c.r("Via1"), c.r("Via2")
        for p in pairs(m2.enclosing_check(v2, r + 1)):
            if p.distance() != r:
                continue
            near = full_edge(m2, p.first)
            via = next(q for q in v2.each() if _holds_any(q, p.second)).bbox()
            wire = next(q for q in m2.each() if _holds_any(q, near)).bbox()
            if near.dx() == 0:
                x = wire.right if near.p1.x == wire.left else wire.left
                far = full_edge(m2, db.Edge(x, via.bottom, x, via.top))
                lo, hi = via.bottom, via.top
                band = db.Box(wire.left, lo - 2 * m, wire.right, hi + 2 * m)
            else:
                y = wire.top if near.p1.y == wire.bottom else wire.bottom
                far = full_edge(m2, db.Edge(via.left, y, via.right, y))
                lo, hi = via.left, via.right
                band = db.Box(lo - 2 * m, wire.bottom, hi + 2 * m, wire.top)
            if v1.interacting(m2 & db.Region(band)).is_empty():
                return near, far, _to_end(near, (lo - m, hi + m)), _to_end(far, (lo - 2 * m, hi + 2 * m))
        raise ValueError("no Via2 at the rule with its stretch of wire clear of Via1")

    def _to_end(e, span):
        """`span` along edge `e`, run on to the edge's end where less than Mn.a of it would be left
        (a stub that short would be a Metal2 piece under M2.a: a wire end 10 nm past the span)."""
        a, b = (min(e.p1.y, e.p2.y), max(e.p1.y, e.p2.y)) if e.dx() == 0 else \
            (min(e.p1.x, e.p2.x), max(e.p1.x, e.p2.x))
        lo, hi = span
        return (a if lo - a < _rule("Mn_a") else lo, b if b - hi < _rule("Mn_a") else hi)

    def past(c):
        near, far, span_near, span_far = spot(c)
        move_edge(c, "Metal2", far, g, span_far)
        move_edge(c, "Metal2", near, -g, span_near)
        thin = c.r("Metal2").width_check(_rule("Mn_a"))
        assert thin.is_empty(), f"the case's copy narrows a Metal2 wire below Mn.a: {list(pairs(thin))[:2]}"
    return _min_case(key, FF, AT_CELL, "a Metal2 wire encloses its Via2's sides by the rule; over one via the "
                     "wire's side pulled in one grid (the via's extent and Vn.c1 each way) and its other side "
                     "pushed out one grid (twice that): the via's side comes to 0, the wire stays Mn.a wide",
                     enclosure("Metal2", "Via2"), None, past,
                     {"V2.c1": "the maximal deck's V2.c1 check flags any side under 0.005 too (its if_any "
                      "holds enclosed < 0.005)"})


def _endcap_set(key, outer, cuts, cell, note, keep=(), area_key=None):
    """The least end enclosure of `cuts` in `outer` (drawn over the rule) pulled in to the rule
    (at) and one grid further (past): the end edge of the first cut at that end enclosure whose
    pull leaves `outer` no polygon under R[area_key] and the end enclosures of the cuts on the
    `keep` layers as they are."""
    r = _rule(key)

    def edit(extra):
        def f(c):
            o, k = c.r(outer), c.r(cuts)
            now = least_endcap(o, k)
            d = now - r + extra

            def ok(e):
                n = outward(o, e)
                after = (o - db.Region(sliver(e, (-n[0], -n[1]), d))).merged()
                if area_key and min(p.area() for p in after.each()) < round(getattr(R, area_key) * 1e6):
                    return False
                return all(least_endcap(after, c.r(x)) == least_endcap(o, c.r(x)) for x in keep)
            move_edge(c, outer, endcap_edge(o, k, now, ok), -d)
        return f
    return _min_case(key, cell, SET, note, endcap(outer, cuts), edit(0), edit(g))


def c_V2_c1(key):
    return _endcap_set(key, "Metal2", "Via2", FF, "the Metal2 wires end 10 nm further past their Via2 than "
                       "Vn.c1; the first wire end over a Via2 whose wire keeps Mn.d and whose Via1 keep their "
                       "end enclosure pulled in to the rule", keep=("Via1",), area_key="Mn_d")


def c_M2_c1(key):
    return _endcap_set(key, "Metal2", "Via1", INV, "the Metal2 wire ends 10 nm further past its vias than Vn.c1 "
                       "(row.m2_ext, for Mn.d); its lower end pulled in to the rule")


def c_M3_c1(key):
    return _endcap_set(key, "Metal3", "Via2", FF, "the Metal3 wires end 10 nm further past their Via2 than "
                       "Vn.c1; the first wire end pulled in to the rule", area_key="Mn_d")


def c_NW_a(key):
    """A probe tab on the cell's NWell, the rule wide."""
    r = _rule(key)

    def edit(w):
        def f(c):
            nw = c.r("NWell").bbox()
            c.add("NWell", db.Box(nw.right, nw.bottom, nw.right + 4 * r, nw.bottom + w))
        return f
    return _min_case(key, INV, PROBE, "a row's NWell spans the cell's upper half, far wider than the rule: a "
                     "probe tab off its right side, the rule wide", width("NWell"), edit(r), edit(r - g))


def c_NW_c(key):
    return _sep_set_encl(key, "NWell", "pact_nw",
                         note="NW.c is NWell enclosure of P+Activ: the NWell's lower edge pulled in toward the "
                              "pMOS Activ")


def _sep_set_encl(key, outer, inner, note):
    r = _rule(key)

    def edit(extra):
        def f(c):
            p = pairs(c.r(outer).enclosing_check(c.r(inner), FAR))[0]
            move_edge(c, outer, p.first, -(p.distance() - r + extra))
        return f
    return _min_case(key, INV, SET, note, enclosure(outer, inner), edit(0), edit(g))


def c_NW_d(key):
    return _sep_set(key, "NWell", "nact_pw", "first",
                    note="the kit's NW.d is NWell space to N+Activ: the NWell's lower edge pushed toward "
                         "the nMOS Activ")


def c_NW_e(key):
    return _encl_at(key, "NWell", "ntap", note="the NWell's edge past the VDD tap row pulled in")


def c_pSD_c1(key):
    return _encl_at(key, "pSD", "ptap", note="the VSS tap row's pSD edge pulled in")


def c_pSD_d1(key):
    return _sep_at(key, "pSD", "ntap", note="the pMOS pSD's edge pushed toward the VDD tap row")


def c_pSD_i(key):
    return _encl_at(key, "pSD", "pgate", note="the pMOS pSD's edge pulled in toward the gate")


def c_pSD_j(key):
    return _sep_at(key, "pSD", "ngate", note="the VSS tap row's pSD edge pushed toward the nMOS gate")


def c_LU_b(key):
    """The cell's VSS tap row taken out (its Activ and contacts) and one probe tap (Activ, pSD, a
    contact, a Metal1 pad) put the rule right of the nMOS Activ, level with it."""
    r = _rule(key)
    side_act, side_psd, side_m1 = 440, 600, 400
    assert side_act ** 2 >= nm(R.Act_d * 1000) and side_psd ** 2 > nm(R.pSD_k * 1000) \
        and side_m1 ** 2 > round(R.M1_d * 1e6)

    def edit(d):
        def f(c):
            taps = c.r("ptap")
            nmos = c.r("nact_pw").interacting(c.r("GatPoly")).bbox()
            c.put("Cont", c.r("Cont").not_interacting(taps))
            c.put("Activ", c.r("Activ") - c.r("Activ").interacting(taps))
            x0, ym = nmos.right + d, nmos.center().y
            box = lambda s: db.Box(x0 + side_act // 2 - s // 2, ym - s // 2, x0 + side_act // 2 + s // 2, ym + s // 2)
            c.add("Activ", box(side_act))
            c.add("pSD", box(side_psd))
            c.add("Cont", box(_rule("Cnt_a")))
            c.add("Metal1", box(side_m1))
        return f
    return Case(key, INV, PROBE, "the cell's own VSS tap row removed; a probe tap (Activ in pSD with a contact) "
                "the rule right of the nMOS Activ, and one grid further", separation("nact_pw", "ptap", 2 * r),
                {"at": edit(r), "past": edit(r + g)}, {"at": r, "past": r + g})


# one maker per deck rule: c_M3_c1 makes the case of M3.c1
MAKERS = {name[2:].replace("_", ".", 1): f for name, f in list(globals().items())
          if name.startswith("c_") and callable(f)}


def make_cases() -> dict[str, Case]:
    """One case for each deck rule of each USED key that has a maker, in USED's order, named
    key:deck (Mn_a:M3.a); the rule's value is the key's."""
    cases = {}
    for key in USED:
        if key == "grid":
            continue
        for deck in deck_names(key):
            if deck in MAKERS:
                case = MAKERS[deck](key)
                case.deck = deck
                cases[case.name] = case
    return cases


# ---------------------------------------------------------------- building and running the copies


@dataclass
class Built:
    gds: Path
    measured: object      # the copy's dimension, read back from the written GDS
    expect: object        # the dimension the copy is built to have


def build_copies(cases: dict, cells: Path, out: Path) -> tuple[dict, dict]:
    """Write every copy as out/<key>/<deck rule>/<variant>.gds. Returns ({copy id: Built},
    {case name: the measure of the cell as built})."""
    built, drawn = {}, {}
    for name, case in cases.items():
        src = cells / f"{case.cell}.gds"
        drawn[name] = case.measure(Copy(src))
        for variant, edit in case.edits.items():
            c = Copy(src)
            if edit:
                edit(c)
            gds = out / case.key / case.deck / f"{variant}.gds"
            c.write(gds)
            exp = case.expect[variant]
            built[f"{name}-{variant}"] = Built(gds, case.measure(Copy(gds)), exp(Copy(src)) if callable(exp) else exp)
    return built, drawn


def run_copies(copies: dict[str, Path], root: Path, workers: int) -> dict:
    """The kit's DRC of every copy: copies with the same bytes run once; the others side by side
    in `workers` batches (tests/drc_batch.py: one kit DRC run, one KLayout thread, per
    batch and worker process), each copy judged by the markers of its own box.
    {copy id: DrcResult, or the DrcError of a copy that cannot be placed or a run that cannot be
    read}."""
    groups: dict[str, list[str]] = {}
    for cid, gds in sorted(copies.items()):
        gds = Path(gds)
        key = hashlib.sha256(gds.read_bytes()).hexdigest() if gds.is_file() else f"not a file: {gds}"
        groups.setdefault(key, []).append(cid)
    firsts = [ids[0] for ids in groups.values()]
    n = max(1, min(workers, len(firsts)))
    parts = [{cid: Path(copies[cid]) for cid in firsts[i::n]} for i in range(n)]
    with ProcessPoolExecutor(n) as ex:
        outs = list(ex.map(run_batch, parts, [root / f"batch{i}" for i in range(n)]))
    res = {cid: r for out in outs for cid, r in out.items()}
    return {cid: res[ids[0]] for ids in groups.values() for cid in ids}


def judge(case: Case, variant: str, res) -> tuple[bool, set]:
    """(behaves, the rules the report holds). An at copy behaves when the report is empty; a past
    copy when it holds the case's rule and exactly the extras listed for it. A run that cannot be
    read raises: it is never a pass."""
    if isinstance(res, BaseException):
        raise res
    fired = set(res.errors)
    if variant == "at":
        return not fired, fired
    return fired == {case.deck} | set(case.extras.get(variant, {})), fired
