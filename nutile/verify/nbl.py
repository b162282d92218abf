"""How high a guard ring may raise a cell's well edge before the kit's generated nBuLay breaks.

The kit's DRC deck (ihp-sg13g2.drc, "nBulay") generates nBuLay from NWell as
`nwell_drw.sized(-1.495.um).sized(0.495.um)`: the well less NW_NBL (1.0 um) on each side, and
nothing where the well is not wider than 2 x 1.495 um. KLayout sizes with square corners, so the
shrink keeps a point only when the well holds the square of half-side 1.495 um around it: where
the well's upper edge steps down and, less than 2 x 1.495 um away along the row, its lower edge
steps up, the shrink cuts the well across that diagonal neck even where the well is taller than
2 x 1.495 um at every x. The growth after it leaves the two pieces less than NBL.b (1.5 um)
apart, and the deck flags NBL.b (space or notch, same net). A block merges two rows' wells across
a shared VDD rail, so a cell's raised well edge meets whatever the neighbour's lower edge does.

The generated layer stays whole, and at least NBL.a wide, when the lowest upper edge and the
highest lower edge of the merged well are at least 2 NW_NBL + NBL.a apart (nbl_height), wherever
they lie. Beside the kit's cells (their highest lower edge measured on the kit's library,
kit_well_floor) and beside a copy of the cell itself (mirrored, as a block places rows), that
bounds the highest well lower edge a cell may have: well_bound. The guard-ring template
(nutile.tech.guard) places the p ring's bar so that its raised edge stays within it, `nutile
targets` lists the raised edge (guard().well_y["p"]) if it is ever above, and the ringed
flip-flop between rows of kit cells is judged by the kit's DRC itself (reports/rings.md).
"""
from functools import lru_cache

import klayout.db as db

from nutile.tech.layers import layer
from nutile.tech.row import nm, row
from nutile.tech.rules import R



@lru_cache(maxsize=None)
def gen_shrink() -> int:
    """The shrink (nm) of the deck's nBuLay generation, read from ihp-sg13g2.drc
    (`nwell_drw.sized(-S.um).sized(G.um)`); S - G is NW_NBL. ValueError when the deck has no such
    line or its numbers disagree with NW_NBL."""
    import re
    from nutile.pdk import kit
    text = kit("libs.tech", "klayout", "tech", "drc", "ihp-sg13g2.drc").read_text()
    m = re.findall(r"nwell_drw\.sized\(-([0-9.]+)\.um\)\.sized\(([0-9.]+)\.um\)", text)
    if len(m) != 1:
        raise ValueError(f"ihp-sg13g2.drc: {len(m)} nBuLay generation lines, one expected")
    shrink, grow = (nm(float(v)) for v in m[0])
    if shrink - grow != nm(R.NW_NBL):
        raise ValueError(f"ihp-sg13g2.drc: generation {shrink} - {grow} nm is not NW_NBL {nm(R.NW_NBL)} nm")
    return shrink


def well_floor(ly: db.Layout, prefix: str = "") -> int:
    """The highest lower edge of NWell (nm above the cell's origin) of any cell of `ly` whose name
    starts with `prefix`, over every x of the cell: where a cell's well is shortest. ValueError
    when no such cell has NWell."""
    li = ly.layer(*layer("NWell"))
    worst = None
    for c in ly.each_cell():
        if not c.name.startswith(prefix):
            continue
        reg = db.Region(c.begin_shapes_rec(li)).merged()
        if reg.is_empty():
            continue
        bb = reg.bbox()
        xs = sorted({e.p1.x for e in reg.edges()} | {e.p2.x for e in reg.edges()})
        for x0, x1 in zip(xs, xs[1:]):
            col = reg & db.Region(db.Box(x0, bb.bottom - 1, x1, bb.top + 1))
            if not col.is_empty():
                y = col.bbox().bottom
                worst = y if worst is None else max(worst, y)
    if worst is None:
        raise ValueError(f"no cell named {prefix}* has NWell")
    return round(worst * ly.dbu * 1000)


@lru_cache(maxsize=None)
def kit_well_floor() -> int:
    """well_floor of the kit's standard cells (sg13g2_*), measured on the kit's library GDS."""
    from nutile.pdk import stdcell
    ly = db.Layout()
    ly.read(str(stdcell("gds", "sg13g2_stdcell.gds")))
    return well_floor(ly, "sg13g2_")


def nbl_height() -> int:
    """The least distance (nm) between a merged well's upper and lower edges for which the
    generated nBuLay is whole and at least NBL.a wide: 2 NW_NBL + NBL.a."""
    return 2 * nm(R.NW_NBL) + nm(R.NBL_a)


def well_bound(floor: int | None = None) -> int:
    """The highest well lower edge (nm above VSS) a nutile cell may have anywhere: two rows' wells
    merged across the shared VDD rail stay nbl_height() apart beside the kit's highest lower edge
    (`floor`, default kit_well_floor) and beside the same edge of a copy of the cell."""
    h, H = row().height, nbl_height()
    f = kit_well_floor() if floor is None else floor
    return min(2 * h - f - H, h - H // 2)
