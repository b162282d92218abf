"""Draw a placed and routed row cell with klayout.db on the row template (see nutile.tech.row)."""
import klayout.db as db

from nutile.draw.shapes import Canvas
from nutile.solve.place import Placement, SUPPLIES
from nutile.solve.route import Routing
from nutile.tech.row import row, nm
from nutile.tech.rules import R


def draw(pl: Placement, rt: Routing, ports: list[str]) -> Canvas:
    t = row()
    W = t.width(pl.ncols)
    H = t.height
    cv = Canvas(pl.cell)
    half_cnt = nm(R.Cnt_a) // 2
    enc = nm(R.Cnt_c)
    # frame: boundary, rails, taps, wells and implants
    cv.box("prBoundary", 0, 0, W, H)
    cv.box("Metal1", 0, -t.rail_w // 2, W, t.rail_w // 2)
    cv.box("Metal1", 0, H - t.rail_w // 2, W, H + t.rail_w // 2)
    cv.box("Activ", 0, -t.tap_h // 2, W, t.tap_h // 2)
    cv.box("Activ", 0, H - t.tap_h // 2, W, H + t.tap_h // 2)
    ov = nm(R.pSD_c1)                           # the ptap's pSD encloses its Activ at the cell edges too
    cv.box("pSD", -ov, -t.tap_psd_h // 2, W + ov, t.tap_psd_h // 2)
    cv.box("pSD", 0, t.well_y, W, t.psd_top)
    cv.box("NWell", -t.nwell_overhang, t.well_y, W + t.nwell_overhang, t.nwell_top)
    # tap contacts at the site centres, as the kit's cells have them: on a rail shared by two rows
    # (MX rows) any two cells' tap contacts then coincide or stand a site apart (Cnt.b)
    for x in range(t.site_w // 2, W, t.site_w):
        for y in (0, H):
            cv.box("Cont", x - half_cnt, y - half_cnt, x + half_cnt, y + half_cnt)
    # devices: Activ per finger (shared diffusion merges), gate poly per column
    a_ext = t.site_w + half_cnt + enc           # Activ from gate centre to its outer edge
    for g in pl.gates:
        xg = t.col_x(g.x)
        if (g.x, "n") in rt.split_pads or (g.x, "p") in rt.split_pads:
            _split_gate(cv, g, rt, a_ext)
            continue
        ys = []
        for kind, dev in (("n", g.n), ("p", g.p)):
            if dev is None:
                continue
            w = dev.finger.w
            lo, hi = (t.n_bot, t.n_bot + w) if kind == "n" else (t.p_top - w, t.p_top)
            cv.box("Activ", xg - a_ext, lo, xg + a_ext, hi)
            ys += [lo - nm(R.Gat_c), hi + nm(R.Gat_c)]
            l = dev.finger.l
        pad, kc = rt.gate_pads[g.x]
        yc = t.track_y(kc)
        pe = half_cnt + nm(R.Cnt_d)
        ys += [yc - pe, yc + pe]
        cv.box("GatPoly", xg - l // 2, min(ys), xg + l - l // 2, max(ys))
        cv.box("GatPoly", xg - pe, yc - pe, xg + pe, yc + pe)
        cv.box("Cont", xg - half_cnt, yc - half_cnt, xg + half_cnt, yc + half_cnt)
        y1, y2 = t.track_y(pad[0]), t.track_y(pad[-1])
        cap = max(t.m1_w // 2, half_cnt + nm(R.M1_c1))   # M1.c1 end cap over the gate contact
        cv.box("Metal1", xg - t.stub_w // 2, min(y1 - t.m1_w // 2, yc - cap), xg + t.stub_w // 2,
               max(y2 + t.m1_w // 2, yc + cap))
    # dummy gates beside matched pairs (solve.blockplace): poly over field, as long as the pair's
    # gates (end caps Gat.c included), no contact: it only gives the outer fingers a poly neighbour
    for x, kind, w, l in getattr(pl, "dummies", []):
        lo, hi = (t.n_bot, t.n_bot + w) if kind == "n" else (t.p_top - w, t.p_top)
        xg = t.col_x(x)
        cv.box("GatPoly", xg - l // 2, lo - nm(R.Gat_c), xg + l - l // 2, hi + nm(R.Gat_c))
    # diffusion contacts and their Metal1 stubs
    for dc in rt.diff:
        if dc.stub is None:
            continue
        x = t.col_x(dc.x)
        for y in dc.contacts:
            cv.box("Cont", x - half_cnt, y - half_cnt, x + half_cnt, y + half_cnt)
        cv.box("Metal1", x - t.stub_w // 2, dc.stub[0], x + t.stub_w // 2, dc.stub[1])
    # routing
    hw = t.m1_w // 2
    for net, r in sorted(rt.nets.items()):
        for (x1, k1), (x2, k2) in sorted(r.m1_edges):
            cv.box("Metal1", t.col_x(x1) - hw, t.track_y(k1) - hw, t.col_x(x2) + hw, t.track_y(k2) + hw)
        for (x, k) in sorted(r.vias):
            X, Y = t.col_x(x), t.track_y(k)
            v = nm(R.V1_a) // 2
            cv.box("Via1", X - v, Y - v, X + v, Y + v)
            cv.box("Metal1", X - t.m1_ext, Y - hw, X + t.m1_ext, Y + hw)
        for (x1, k1), (x2, k2) in sorted(r.m2_edges):
            cv.box("Metal2", t.col_x(x1) - t.m2_w // 2, t.track_y(k1) - t.m2_ext,
                   t.col_x(x2) + t.m2_w // 2, t.track_y(k2) + t.m2_ext)
        for (x, k) in sorted(r.vias2):
            X, Y = t.col_x(x), t.track_y(k)
            v = nm(R.Vn_a) // 2
            cv.box("Via2", X - v, Y - v, X + v, Y + v)
            # Metal3 over the cut with its end enclosure (M3.c1) along the track, also where the
            # Metal3 leaves the node by a vertical jog
            cv.box("Metal3", X - t.m2_ext, Y - t.m2_w // 2, X + t.m2_ext, Y + t.m2_w // 2)
        for (x1, k1), (x2, k2) in sorted(r.m3_edges):
            if k1 == k2:                        # along the track
                cv.box("Metal3", t.col_x(x1) - t.m2_ext, t.track_y(k1) - t.m2_w // 2,
                       t.col_x(x2) + t.m2_ext, t.track_y(k2) + t.m2_w // 2)
            else:                               # a jog between neighbouring tracks
                cv.box("Metal3", t.col_x(x1) - t.m2_w // 2, t.track_y(k1) - t.m2_w // 2,
                       t.col_x(x2) + t.m2_w // 2, t.track_y(k2) + t.m2_w // 2)
    band = getattr(pl, "band", None)             # resistors (solve.resistors), block placer only
    if band:
        band.draw(cv)
    if getattr(pl, "rings", None):               # guard rings (solve.place, tech.guard)
        from nutile.draw.guard import draw_rings
        draw_rings(cv, pl.rings, W)
    cv.merge("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "pSD", "NWell")
    # every source/drain piece named on Activ.label, for the storage-node spacing checker
    from nutile.verify.spacing import pieces_from_placement
    for net, _, (x, y) in sorted(set((n, None, p) for n, _, p in pieces_from_placement(pl))):
        cv.text("Activ", net, x, y)
    _pins(cv, pl, rt, ports)
    return cv


def _split_gate(cv: Canvas, g, rt: Routing, a_ext: int):
    """A split gate column (solve.terminals.split_pads, and every column inside a guard ring:
    solve.terminals.ring_pads): each row's gate poly runs from its end cap beyond the Activ to
    its own contact, with its own Metal1 pad."""
    t = row()
    xg = t.col_x(g.x)
    half_cnt = nm(R.Cnt_a) // 2
    pe = half_cnt + nm(R.Cnt_d)
    cap = max(t.m1_w // 2, half_cnt + nm(R.M1_c1))
    for kind, dev in (("n", g.n), ("p", g.p)):
        if dev is None:                         # a ringed column with one row's finger only
            continue
        w, l = dev.finger.w, dev.finger.l
        lo, hi = (t.n_bot, t.n_bot + w) if kind == "n" else (t.p_top - w, t.p_top)
        cv.box("Activ", xg - a_ext, lo, xg + a_ext, hi)
        pad, yc = rt.split_pads[g.x, kind]
        y1, y2 = (lo - nm(R.Gat_c), yc + pe) if kind == "n" else (yc - pe, hi + nm(R.Gat_c))
        cv.box("GatPoly", xg - l // 2, y1, xg + l - l // 2, y2)
        cv.box("GatPoly", xg - pe, yc - pe, xg + pe, yc + pe)
        cv.box("Cont", xg - half_cnt, yc - half_cnt, xg + half_cnt, yc + half_cnt)
        cv.box("Metal1", xg - t.stub_w // 2, min(t.track_y(pad[0]) - t.m1_w // 2, yc - cap),
               xg + t.stub_w // 2, max(t.track_y(pad[-1]) + t.m1_w // 2, yc + cap))


def _pins(cv: Canvas, pl: Placement, rt: Routing, ports: list[str]):
    """Pin shapes (Metal1.pin) over the whole Metal1 of each port net, a label (Metal1.text) on it."""
    t = row()
    m1 = cv.region("Metal1")
    for p in ports:
        if p in SUPPLIES:
            y = 0 if p == "VSS" else t.height
            W = t.width(pl.ncols)
            cv.box("Metal1.pin", 0, y - t.rail_w // 2, W, y + t.rail_w // 2)
            cv.text("Metal1.text", p, W // 2, y)
            continue
        seeds = _net_points(pl, rt, p)
        if not seeds:
            raise ValueError(f"{pl.cell}: port {p} has no Metal1")
        # the pin is every piece of the net's Metal1 (pieces joined on Metal2 included)
        shape = m1.interacting(db.Region([db.Box(x - 1, y - 1, x + 1, y + 1) for x, y in seeds]))
        for tr in shape.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            cv.top.shapes(cv.li("Metal1.pin")).insert(tr.bbox())
        # the label sits on bare Metal1 where there is some (Magic attaches a label over a
        # contact to the contact), else on the largest piece of the pin
        cuts = (cv.region("Cont") + cv.region("Via1")).sized(60)
        for reg in (shape - cuts, shape):
            boxes = sorted((b.bbox() for b in reg.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each()),
                           key=lambda b: (-b.area(), b.left, b.bottom))
            if boxes:
                break
        spot = (boxes[0].center().x, boxes[0].center().y)
        cv.text("Metal1.text", p, *spot)


def _net_points(pl, rt, net):
    t = row()
    pts = []
    for x, (pad, kc) in sorted(rt.gate_pads.items()):
        g = next(g for g in pl.gates if g.x == x)
        if net in g.gate_nets:
            pts.append((t.col_x(x), t.track_y(pad[0])))
    for (x, kind), (pad, _) in sorted(rt.split_pads.items()):
        g = next(g for g in pl.gates if g.x == x)
        if (g.n if kind == "n" else g.p).finger.g == net:
            pts.append((t.col_x(x), t.track_y(pad[0])))
    for dc in rt.diff:
        if dc.net == net and dc.nodes:
            pts.append((t.col_x(dc.x), t.track_y(dc.nodes[0])))
    return pts
