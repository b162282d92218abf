"""Storage-node spacing: what placement claims, and what the written GDS measures.

The spacing of a net pair is the minimum distance between their source/drain diffusions (the
layout quantity that sets charge sharing after a strike). A net's diffusion is the set of
Activ pieces outside the gates (Activ - GatPoly) carrying it. The claim is computed from the
placement alone; the measurement reads the GDS: pieces are found with KLayout and named by the
text that the drawing puts in each piece on the Activ drawing layer (1/0). DRC and the KLayout
LVS deck read only polygons there; Magic reads such text as the name of the diffusion's net, so
extracted netlists carry the schematic's internal names (X, Z, QI, ...). The drawing labels every
source/drain piece, so a piece without a label fails the measurement (it would otherwise drop
out of the distances unseen), named by the labelled pieces its wiring reaches."""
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
    channel = act & gate
    by, unlabelled = {}, []
    for poly in sd.each():
        names = {n for n, x, y in labels if poly.inside(db.Point(x, y))}
        if len(names) > 1:
            raise ValueError(f"{what}: one diffusion piece carries labels {sorted(names)}")
        if not names and not db.Region(poly).interacting(channel).is_empty():
            unlabelled.append(poly)
        for n in names:
            by.setdefault(n, []).extend(
                b.bbox() for b in db.Region(poly).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each())
    problems = []
    if unlabelled:
        # the drawing labels every source/drain piece: one without its label would drop out of
        # the measurement unseen, so it fails, named by the labelled pieces its wiring reaches
        said = []
        for poly in unlabelled:
            c = poly.bbox().center()
            nets = _nets_by_wiring(ly, cell, tr, sd, labels, poly)
            said.append(f"{'/'.join(nets) or 'a net with no other labelled piece'} at ({c.x}, {c.y})")
        problems.append(f"source/drain diffusion without its label: {'; '.join(said)}")
    missing = {n for p in pairs for n in p} - set(by)
    if missing:
        problems.append(f"no labelled diffusion for {sorted(missing)}")
    if problems:
        raise ValueError(f"{what}: {'; '.join(problems)}")
    return {f"{a}-{b}": _min_distance(by[a], by[b]) for a, b in pairs}


WIRING = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")


def _nets_by_wiring(ly, cell, tr, sd: db.Region, labels, piece: db.Polygon) -> list[str]:
    """The labels of the source/drain pieces that `piece` reaches through the contacts, metals
    and vias of `cell` (all in the coordinates of `tr`)."""
    chain = [sd] + [db.Region(cell.begin_shapes_rec(ly.layer(*layer(n)))).transformed(tr).merged()
                    for n in WIRING]
    reached = [db.Region(piece)] + [db.Region() for _ in WIRING]
    while True:                       # flood along sd - Cont - Metal1 - Via1 - Metal2 - ...
        grown = []
        for i, shapes in enumerate(chain):
            seed = reached[i] + (reached[i - 1] if i else db.Region()) + \
                (reached[i + 1] if i + 1 < len(chain) else db.Region())
            grown.append(shapes.interacting(seed))
        if [g.count() for g in grown] == [r.count() for r in reached]:
            break
        reached = [g.merged() for g in grown]
    return sorted({n for n, x, y in labels if any(p.inside(db.Point(x, y)) for p in reached[0].each())})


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
