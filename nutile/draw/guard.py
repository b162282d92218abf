"""Draw the guard rings a placement chose (solve.place.Ring) on the row template, as
nutile.tech.guard places them: tie columns and a bar on Activ, joined to the cell's tap strip,
with the implant and well around them. A p ring's Activ is under pSD (pSD.c1), and the pSD goes
on over the pMOS row above it, so no narrow pSD gap is left between the two; the NWell is cut back
over the ring's span to guard().well_y["p"] (NW.f from the bar and tie columns). An n ring's Activ
is outside every pSD (pSD.d1), the pMOS row's pSD starts above its bar, and the NWell reaches
down under it to guard().well_y["n"] (NW.e)."""
import klayout.db as db

from nutile.tech.guard import guard, ring_boxes
from nutile.tech.row import row, nm
from nutile.tech.rules import R


def _replace(cv, name: str, reg: db.Region):
    sh = cv.top.shapes(cv.li(name))
    sh.clear()
    sh.insert(reg.merged())


def draw_rings(cv, rings, W: int):
    t, g = row(), guard()
    hw = g.tie_w // 2
    psd = cv.region("pSD")
    nwell = cv.region("NWell")
    for r in rings:
        boxes = ring_boxes(r)
        for b in boxes:
            cv.box("Activ", b.left, b.bottom, b.right, b.top)
        xl, xr = t.col_x(r.left), t.col_x(r.right)
        if r.kind == "p":
            e = nm(R.pSD_c1)
            for b in boxes:
                psd.insert(b.enlarged(e, e))
            psd.insert(db.Box(xl - hw - e, g.psd_y["p"], xr + hw + e, t.psd_top))
            nwell -= db.Region(db.Box(xl - g.well_reach, t.well_y - 1, xr + g.well_reach, g.well_y["p"]))
        else:
            e = nm(R.pSD_d1)
            for b in boxes:
                psd -= db.Region(b.enlarged(e, e))
            psd -= db.Region(db.Box(xl - hw - e, t.well_y - 1, xr + hw + e, g.psd_y["n"]))
            nwell.insert(db.Box(xl - g.well_reach, g.well_y["n"], xr + g.well_reach, t.well_y))
    _replace(cv, "pSD", psd)
    _replace(cv, "NWell", nwell)
