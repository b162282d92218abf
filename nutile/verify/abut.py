"""Abutment arrays: the cells as a placer would put them, for the kit's DRC.

Rows alternate R0 and MX (rows share rails, as in a block); within a row the cell sequence is an
Eulerian walk of the complete directed graph on the cells (self-loops included), so every ordered
pair of neighbours occurs, and it is laid once as drawn and once mirrored (MY). A last pair of rows
puts each nutile cell between kit cells (sg13g2_inv_1 / sg13g2_nand2_1), read from the kit GDS."""
from pathlib import Path

import klayout.db as db

from nutile.draw.shapes import write_gds
from nutile.pdk import stdcell
from nutile.tech.row import row

KIT_NEIGHBOURS = ("sg13g2_inv_1", "sg13g2_nand2_1")


def pair_walk(n: int) -> list[int]:
    """A sequence over 0..n-1 in which every ordered pair (i, j), i == j included, is adjacent once."""
    out_edges = {i: list(range(n)) for i in range(n)}
    stack, walk = [0], []
    while stack:                      # Hierholzer
        v = stack[-1]
        if out_edges[v]:
            stack.append(out_edges[v].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def build_array(cell_gds: dict[str, Path], out: Path, name="nutile_abut") -> Path:
    t = row()
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    cells = {}
    for c, p in sorted(cell_gds.items()):
        src = db.Layout()
        src.read(str(p))
        cells[c] = ly.create_cell(c)
        cells[c].copy_tree(src.cell(c))
    kit = db.Layout()
    kit.read(str(stdcell("gds", "sg13g2_stdcell.gds")))
    for k in KIT_NEIGHBOURS:
        cells[k] = ly.create_cell(k)
        cells[k].copy_tree(kit.cell(k))
    names = sorted(cell_gds)
    seq = [names[i] for i in pair_walk(len(names))]
    kit_rows = []
    for c in names:
        kit_rows += [KIT_NEIGHBOURS[0], c, KIT_NEIGHBOURS[1]]
    rows = [(seq, False), (seq, True), (kit_rows, False), (kit_rows, True)]
    r = 0
    for mirror_x in (False, True):          # R0 cells, then every cell mirrored (MY)
        for s, _ in rows:
            x = 0
            for c in s:
                w = cells[c].bbox_per_layer(ly.layer(189, 4)).width() or cells[c].bbox().width()
                my = mirror_x and not c.startswith("sg13g2")
                if r % 2 == 0:
                    tr = db.Trans(db.Trans.M90, x + w, r * t.height) if my else db.Trans(x, r * t.height)
                else:
                    tr = db.Trans(db.Trans.R180, x + w, (r + 1) * t.height) if my else \
                        db.Trans(db.Trans.M0, x, (r + 1) * t.height)
                top.insert(db.CellInstArray(cells[c].cell_index(), tr))
                x += w
            r += 1
    write_gds(ly, out)
    return out
