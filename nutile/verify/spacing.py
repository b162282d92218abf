"""Storage-node spacing: what placement claims, and what the written GDS measures.

The spacing of a net pair is the minimum distance between their source/drain diffusions (the
layout quantity that sets charge sharing after a strike). A net's diffusion is the set of
Activ pieces outside the gates (Activ - GatPoly) carrying it. The claim is computed from the
placement alone; the measurement reads the GDS: pieces are found with KLayout and named by the
text that the drawing puts in each piece on the Activ drawing layer (1/0). DRC and the KLayout
LVS deck read only polygons there; Magic reads such text as the name of the diffusion's net, so
extracted netlists carry the schematic's internal names (X, Z, QI, ...)."""
import math

import klayout.db as db

from nutile.solve.place import Placement
from nutile.tech.layers import layer
from nutile.tech.row import row


def box_distance(a: db.Box, b: db.Box) -> int:
    dx = max(0, max(a.left, b.left) - min(a.right, b.right))
    dy = max(0, max(a.bottom, b.bottom) - min(a.top, b.top))
    return round(math.hypot(dx, dy))


def _min_distance(pa, pb) -> int:
    return min(box_distance(a, b) for a in pa for b in pb)


def pieces_from_placement(pl: Placement) -> list[tuple[str, db.Box, tuple[int, int]]]:
    """[(net, box, label point)] of every source/drain piece, from the placement."""
    t = row()
    a_ext = t.site_w + 150                       # see draw.rowcell: contact half + Cnt.c
    out = []
    for kind in ("n", "p"):
        gates = {g.x: (g.n if kind == "n" else g.p) for g in pl.gates}
        gates = {x: d for x, d in gates.items() if d}
        cols = {}
        for xg, d in gates.items():
            w = d.finger.w
            lo, hi = (t.n_bot, t.n_bot + w) if kind == "n" else (t.p_top - w, t.p_top)
            for xc, net in ((xg - 1, d.left), (xg + 1, d.right)):
                cols.setdefault((xc, net), []).append((xg, lo, hi))
        for (xc, net), fingers in sorted(cols.items()):
            X = t.col_x(xc)
            left = gates.get(xc - 1)
            right = gates.get(xc + 1)
            x1 = t.col_x(xc - 1) + left.finger.l - left.finger.l // 2 if left else -10 ** 9
            x2 = t.col_x(xc + 1) - right.finger.l // 2 if right else 10 ** 9
            boxes = []
            for xg, lo, hi in fingers:
                bx = db.Box(t.col_x(xg) - a_ext, lo, t.col_x(xg) + a_ext, hi) & db.Box(x1, lo, x2, hi)
                boxes.append(bx)
            lo_in = max(b.bottom for b in boxes)
            hi_in = min(b.top for b in boxes)
            for b in boxes:
                out.append((net, b, (X, (lo_in + hi_in) // 2)))
    return out


def claims(pl: Placement, pairs) -> dict:
    pcs = pieces_from_placement(pl)
    by = {}
    for net, b, _ in pcs:
        by.setdefault(net, []).append(b)
    return {f"{a}-{b}": _min_distance(by[a], by[b]) for a, b in pairs}


def measure(gds, cell: str, pairs) -> dict:
    """{pair: distance nm} measured on the GDS."""
    ly = db.Layout()
    ly.read(str(gds))
    return _measure_in(ly, ly.cell(cell), db.Trans(), pairs, cell)


def _measure_in(ly, cell, tr, pairs, what) -> dict:
    """The pairs measured in `cell` as placed by `tr` (its own shapes and labels, transformed)."""
    act = db.Region(cell.begin_shapes_rec(ly.layer(*layer("Activ")))).transformed(tr)
    gate = db.Region(cell.begin_shapes_rec(ly.layer(*layer("GatPoly")))).transformed(tr)
    sd = (act - gate).merged()
    labels = []
    for s in cell.shapes(ly.layer(*layer("Activ"))).each():
        if s.is_text():
            p = tr * db.Point(s.text.x, s.text.y)
            labels.append((s.text_string, p.x, p.y))
    by = {}
    for poly in sd.each():
        names = {n for n, x, y in labels if poly.inside(db.Point(x, y))}
        if len(names) > 1:
            raise ValueError(f"{what}: one diffusion piece carries labels {sorted(names)}")
        for n in names:
            by.setdefault(n, []).extend(
                b.bbox() for b in db.Region(poly).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each())
    missing = {n for p in pairs for n in p} - set(by)
    if missing:
        raise ValueError(f"{what}: no labelled diffusion for {sorted(missing)}")
    return {f"{a}-{b}": _min_distance(by[a], by[b]) for a, b in pairs}


def measure_instances(gds, top: str, leaf: str, pairs) -> list[tuple[str, dict]]:
    """The pairs measured in every instance of `leaf` placed in `top` (read from the written
    GDS of the assembly, each instance through its own transformation, mirrored or not):
    [(instance name "leaf@x,y", {pair: nm})], bottom to top."""
    ly = db.Layout()
    ly.read(str(gds))
    out = []
    for inst in ly.cell(top).each_inst():
        if inst.cell.name != leaf:
            continue
        for tr in inst.cell_inst.each_trans():
            out.append((tr.disp.y, f"{leaf}@{tr.disp.x},{tr.disp.y}{' mirrored' if tr.is_mirror() else ''}",
                        _measure_in(ly, inst.cell, tr, pairs, f"{top}/{leaf}")))
    return [(n, d) for _, n, d in sorted(out, key=lambda t: t[0])]


def check(gds, cell: str, claimed: dict) -> tuple[bool, str]:
    """The measured-versus-claimed check: (ok, what differs). Unreadable labelling fails too."""
    pairs = [tuple(k.split("-")) for k in claimed]
    try:
        got = measure(gds, cell, pairs)
    except ValueError as e:
        return False, str(e)
    bad = {k: (claimed[k], got[k]) for k in claimed if got[k] != claimed[k]}
    return not bad, ("measured = claimed" if not bad else
                     "; ".join(f"{k}: claimed {c} nm, measured {m} nm" for k, (c, m) in bad.items()))


def check_instances(gds, top: str, leaf: str, claimed: dict) -> tuple[bool, str, list]:
    """The measured-versus-claimed check on every instance of `leaf` in an assembly."""
    pairs = [tuple(k.split("-")) for k in claimed]
    try:
        got = measure_instances(gds, top, leaf, pairs)
    except ValueError as e:
        return False, str(e), []
    if not got:
        return False, f"{top}: no instance of {leaf}", []
    bad = [f"{name} {k}: claimed {claimed[k]} nm, measured {m[k]} nm"
           for name, m in got for k in claimed if m[k] != claimed[k]]
    return not bad, ("measured = claimed in %d instances" % len(got) if not bad else "; ".join(bad)), got
