"""Matched pairs as written: the common-centroid claim of a cell's build record (cells.library.
matched_record) checked against the GDS. For every pair: both devices' gate x lists have the same
mean (the centroid) and the finger order is the pair's A B B A units; at every claimed gate x the
layout has gate poly crossing Activ in the pair's row; at every claimed dummy x it has gate poly
in that row that touches no Activ (a dummy, not a transistor) and stays Gat.b/2 inside the cell's
prBoundary (so two abutting cells keep Gat.b between their poly). Returns the problems found."""
import klayout.db as db

from nutile.tech.layers import layer
from nutile.tech.row import row, nm
from nutile.tech.rules import R


def _row_band(kind: str) -> db.Box:
    t = row()
    mid = t.height // 2
    return db.Box(0, 0, 10 ** 9, mid) if kind == "n" else db.Box(0, mid, 10 ** 9, t.height)


def check(gds, cell: str, record: dict) -> list[str]:
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    poly = db.Region(top.begin_shapes_rec(ly.layer(*layer("GatPoly")))).merged()
    act = db.Region(top.begin_shapes_rec(ly.layer(*layer("Activ")))).merged()
    inner = db.Region(top.begin_shapes_rec(ly.layer(*layer("prBoundary")))).merged().sized(-(nm(R.Gat_b) // 2))
    bad = []
    for name, p in sorted(record.items()):
        band = db.Region(_row_band(p["row"]))
        xs = p["gate_x_um"]
        devs = sorted(xs)
        if len(devs) != 2 or len(xs[devs[0]]) != len(xs[devs[1]]):
            bad.append(f"{name}: not two devices of equal finger count: {xs}")
            continue
        cen = [sum(xs[d]) / len(xs[d]) for d in devs]
        if abs(cen[0] - cen[1]) > 1e-4:
            bad.append(f"{name}: centroids differ: {devs[0]} {cen[0]:.4f} um, {devs[1]} {cen[1]:.4f} um")
        pat = p["pattern"]
        if len(pat) % 4 or any(pat[k:k + 4] != "ABBA" for k in range(0, len(pat), 4)):
            bad.append(f"{name}: finger order {pat} is not A B B A units")

        def probe(x_um):
            x = round(x_um * 1000)
            return poly.interacting(db.Region(db.Box(x - 1, 0, x + 1, row().height)) & band) & band
        for d in devs:
            for x in xs[d]:
                if (probe(x) & act).is_empty():
                    bad.append(f"{name}: no gate of {d} at x = {x} um")
        for x in p["dummy_x_um"]:
            g = probe(x)
            if g.is_empty():
                bad.append(f"{name}: no dummy poly at x = {x} um")
            elif not g.interacting(act).is_empty():       # overlapping or touching
                bad.append(f"{name}: the dummy poly at x = {x} um touches Activ (a transistor)")
            elif not (g - inner).is_empty():
                bad.append(f"{name}: the dummy poly at x = {x} um is within Gat.b/2 of the cell edge")
    return bad
