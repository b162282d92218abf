"""What a placement claims about its guard rings, from the placement alone (solve.place.Ring,
tech.guard, the diffusion pieces of verify.spacing.pieces_from_placement); nutile.verify.rings
measures the same on the written GDS, and sign-off needs the two equal to the nm.

For each ring kind, a net's diffusion in the row that kind guards (nMOS for a p ring, pMOS for
an n ring) is claimed enclosed when every piece of it lies inside one of the kind's rings; the
claim's width is the least width of the kind's tie polygon (strip, tie columns and bars: all
as wide as the tap strip), its gap the least distance from the net's pieces to that polygon.
Each sensitive pair is claimed separated when no ring holds pieces of both nets and they are
not both outside every ring."""
from nutile.solve.place import SUPPLIES
from nutile.tech.guard import RINGED_ROW, guard, ring_boxes, strip_box
from nutile.tech.row import row
from nutile.verify.spacing import box_distance, pieces_from_placement


def _pieces(pl, kind: str) -> dict:
    """{net: [box]} of the source/drain pieces in the row a `kind` ring guards."""
    t = row()
    out = {}
    for net, box, _ in pieces_from_placement(pl):
        in_n = box.top <= t.well_y
        if in_n == (RINGED_ROW[kind] == "n"):
            out.setdefault(net, []).append(box)
    return out


def _home(box, rings) -> int | None:
    """The index of the ring whose inside holds `box` (between its tie columns), else None."""
    t, hw = row(), guard().tie_w // 2
    for i, r in enumerate(rings):
        if t.col_x(r.left) + hw <= box.left and box.right <= t.col_x(r.right) - hw:
            return i
    return None


def ring_record(pl, pairs: dict) -> dict:
    """The record's guard-ring part: the rings with the nets inside each, the claims that
    nutile.verify.rings checks on the GDS, and each sensitive pair with whether a ring stands
    between its two nets' diffusions."""
    t, g = row(), guard()
    W = t.width(pl.ncols)
    rings = list(getattr(pl, "rings", []))
    out_rings, claims, seps = [], [], []
    for kind in ("p", "n"):
        mine = [r for r in rings if r.kind == kind]
        pieces = _pieces(pl, kind)
        tie = [strip_box(kind, W)] + [b for r in mine for b in ring_boxes(r)]
        for r in mine:
            inside = sorted(n for n, bs in pieces.items() if n not in SUPPLIES
                            and any(_home(b, [r]) is not None for b in bs))
            out_rings.append({"kind": kind, "row": RINGED_ROW[kind], "left_um": t.col_x(r.left) / 1000,
                              "right_um": t.col_x(r.right) / 1000,
                              "gates_um": [t.col_x(x) / 1000 for x in r.gates], "nets": inside})
        for net, bs in sorted(pieces.items()):
            if net in SUPPLIES or not mine or any(_home(b, mine) is None for b in bs):
                continue
            claims.append({"net": net, "kind": kind, "width_nm": min(g.tie_w, t.tap_h, g.bar[kind][1] - g.bar[kind][0]),
                           "gap_nm": min(box_distance(b, c) for b in bs for c in tie)})
        for a, b in pairs.get(RINGED_ROW[kind], []):
            sa = {_home(x, mine) for x in pieces.get(a, [])}      # None: outside every ring
            sb = {_home(x, mine) for x in pieces.get(b, [])}
            seps.append({"row": RINGED_ROW[kind], "kind": kind, "a": a, "b": b, "separated": not (sa & sb)})
    return {"guard_rings": out_rings, "guard_ring_claims": claims, "guard_ring_pairs": seps}
