"""Abutment arrays: the cells as a placer would put them, for the kit's DRC.

Rows alternate R0 and MX (rows share rails, as in a block); within a row the cell sequence is an
Eulerian walk of the complete directed graph on the cells (self-loops included), so every ordered
pair of neighbours occurs, and it is laid once as drawn and once mirrored (MY). A last pair of rows
puts each nutile cell between kit cells (sg13g2_inv_1 / sg13g2_nand2_1), read from the kit GDS."""
from dataclasses import dataclass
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


def row_trans(r: int, x: int, w: int, mirror_y: bool) -> db.Trans:
    """Where a cell `w` wide goes at `x` in row `r` of an array: rows alternate R0 and MX (sharing
    rails, as in a block), and a cell laid mirrored (MY) keeps its outline in place."""
    h = row().height
    if r % 2 == 0:
        return db.Trans(db.Trans.M90, x + w, r * h) if mirror_y else db.Trans(x, r * h)
    return db.Trans(db.Trans.R180, x + w, (r + 1) * h) if mirror_y else db.Trans(db.Trans.M0, x, (r + 1) * h)


def _layout_with(cell_gds: dict[str, Path], kit_cells, name: str):
    """A new layout with a top cell `name` and copies of the given cells (each read from its GDS)
    and of the kit's cells `kit_cells` (read from the kit's GDS): (layout, top, {name: cell})."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    cells = {}
    for c, p in sorted(cell_gds.items()):
        src = db.Layout()
        src.read(str(p))
        if src.cell(c) is None:
            raise ValueError(f"{p}: no cell {c}")
        cells[c] = ly.create_cell(c)
        cells[c].copy_tree(src.cell(c))
    kit = db.Layout()
    kit.read(str(stdcell("gds", "sg13g2_stdcell.gds")))
    for k in kit_cells:
        cells[k] = ly.create_cell(k)
        cells[k].copy_tree(kit.cell(k))
    return ly, top, cells


def build_array(cell_gds: dict[str, Path], out: Path, name="nutile_abut") -> Path:
    ly, top, cells = _layout_with(cell_gds, KIT_NEIGHBOURS, name)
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
                top.insert(db.CellInstArray(cells[c].cell_index(), row_trans(r, x, w, my)))
                x += w
            r += 1
    write_gds(ly, out)
    return out


# kit cells tiled under and over one cell (build_kit_rows): the flip-flop a block puts beside
# them, and small cells, whose wells end at different heights
KIT_ROW = ("sg13g2_dfrbpq_1", "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_fill_2", "sg13g2_buf_1", "sg13g2_nor2_1")


def build_kit_rows(cell: str, gds: Path, out: Path, kit_row=KIT_ROW, name="nutile_kit_rows") -> Path:
    """`cell` between rows of kit cells, as a block places it: five rows sharing rails, kit cells
    (KIT_ROW, repeated until the row is as wide as the cell) / the cell (MX: its VDD rail on the
    kit row's) / kit cells (on its VSS rail) / the cell mirrored (MY) / kit cells. Wells merge
    across a shared VDD rail, so this is where a cell's well edge meets the kit's (the kit deck
    generates nBuLay under NWell wider than 3 um and checks it: NBL.a, NBL.b)."""
    ly, top, cells = _layout_with({cell: gds}, kit_row, name)
    width = lambda c: cells[c].bbox_per_layer(ly.layer(189, 4)).width() or cells[c].bbox().width()
    kit_seq, x, i = [], 0, 0
    while x < width(cell):
        kit_seq.append(kit_row[i % len(kit_row)])
        x += width(kit_seq[-1])
        i += 1
    for r, (seq, my) in enumerate([(kit_seq, False), ([cell], False), (kit_seq, False), ([cell], True),
                                   (kit_seq, False)]):
        x = 0
        for c in seq:
            top.insert(db.CellInstArray(cells[c].cell_index(), row_trans(r, x, width(c), my)))
            x += width(c)
    write_gds(ly, out)
    return out


# ---- where a violation of an array lies ------------------------------------------------------

@dataclass(frozen=True)
class Slot:
    """One placed cell of an array: its row (from the bottom), its place in the row (from the
    left), its cell and its outline (prBoundary, else the cell's box) in the array, in um."""
    row: int
    index: int
    cell: str
    box: db.DBox

    @property
    def name(self) -> str:
        return f"row {self.row} place {self.index}: {self.cell}"


def slots(gds: Path, top: str | None = None) -> list[Slot]:
    """The cells placed in an array's top cell, read back from its GDS."""
    ly = db.Layout()
    ly.read(str(gds))
    tc = ly.cell(top) if top else ly.top_cell()
    if tc is None:
        raise ValueError(f"{gds}: no top cell {top!r}")
    bnd = ly.layer(189, 4)
    h = row().height
    placed = []
    for inst in tc.each_inst():
        c = inst.cell
        b = c.bbox_per_layer(bnd)
        b = (b if not b.empty() else c.bbox()).transformed(inst.trans)
        placed.append((b.bottom // h, b.left, c.name, b.to_dtype(ly.dbu)))
    if not placed:
        raise ValueError(f"{gds}: the top cell {tc.name} places no cell")
    out, count = [], {}
    for r, _, name, box in sorted(placed, key=lambda p: (p[0], p[1])):
        out.append(Slot(r, count.get(r, 0), name, box))
        count[r] = count.get(r, 0) + 1
    return out


def locate(res, array: list[Slot]) -> list[tuple[str, list[Slot]]]:
    """Each violation of a finished DRC run (`res`, a nutile.verify.drc.DrcResult: the run was
    read and judged there) with the placed cells it lies in: (rule, [slots]), one entry per
    marker of the run's report. A marker lies in a slot when its box overlaps the slot's outline
    with area, or touches it where it has no area (an edge marker on a cell's edge). Markers kept
    in a child cell (deep mode) are taken to the top through the report's cell references (the
    kit's deck in deep mode reports a violation inside a cell both there and in the top). A marker
    in no slot gives an empty list (the caller judges it). ValueError when the report is not one
    readable database whose counts per rule are the run's, a marker has no geometry, or a cell
    has no path to the top."""
    import klayout.rdb as rdb
    dbs = sorted(Path(res.rundir).glob("*_full.lyrdb"))
    if len(dbs) != 1:
        raise ValueError(f"{res.rundir}: {len(dbs)} DRC reports, one expected")
    rep = rdb.ReportDatabase("")
    try:
        rep.load(str(dbs[0]))
    except Exception as e:              # klayout raises RuntimeError on a garbled database
        raise ValueError(f"{dbs[0].name} is not a KLayout report database ({e})") from None
    out, counts = [], {}
    for it in rep.each_item():
        rule = rep.category_by_id(it.category_id()).name()
        counts[rule] = counts.get(rule, 0) + 1
        boxes = [b for b in (_value_box(v) for v in it.each_value()) if b is not None]
        if not boxes:
            raise ValueError(f"{dbs[0].name}: a {rule} marker with no geometry")
        for tr in _to_top(rep, rep.cell_by_id(it.cell_id())):
            where = set()
            for b in boxes:
                tb = b.transformed(tr)
                for s in array:
                    if tb.overlaps(s.box) or ((tb.width() == 0 or tb.height() == 0) and tb.touches(s.box)):
                        where.add(s)
            out.append((rule, sorted(where, key=lambda s: (s.row, s.index))))
    if counts != dict(res.errors):
        raise ValueError(f"{dbs[0].name} holds {counts or 'no violation'}, the run's result {dict(res.errors) or 'none'}")
    return out


def _value_box(v):
    for kind, get in (("is_box", "box"), ("is_polygon", "polygon"), ("is_edge_pair", "edge_pair"),
                      ("is_edge", "edge"), ("is_path", "path")):
        if getattr(v, kind)():
            return getattr(v, get)().bbox()
    return None


def _to_top(rep, cell, depth=0) -> list:
    """The transformations from `cell` to the report's top cell, one per placement."""
    if cell.name() == rep.top_cell_name:
        return [db.DCplxTrans()]
    refs = list(cell.each_reference())
    if not refs or depth > 64:
        raise ValueError(f"the DRC report's cell {cell.name()} has no path to the top cell {rep.top_cell_name}")
    out = []
    for r in refs:
        parent = rep.cell_by_id(r.parent_cell_id)
        out += [up * r.trans for up in _to_top(rep, parent, depth + 1)]
    return out


def main(argv=None) -> int:
    """`python -m nutile.verify.abut --cells DIR [--out DIR]`: the abutment array of every row
    cell built in DIR under the kit's DRC; each violation printed with the placed cells it lies
    in. Exit 0 when clean, 1 on violations, 2 when the run cannot be read."""
    import argparse
    import sys
    from nutile.cells.library import ALL_CELLS
    from nutile.verify.drc import DrcError, run_drc
    ap = argparse.ArgumentParser(prog="python -m nutile.verify.abut")
    ap.add_argument("--cells", type=Path, required=True)
    ap.add_argument("--out", type=Path, default=None)
    a = ap.parse_args(argv)
    out = a.out or a.cells / "abut"
    out.mkdir(parents=True, exist_ok=True)
    gds = build_array({c: a.cells / f"{c}.gds" for c in ALL_CELLS}, out / "nutile_abut.gds")
    try:
        res = run_drc(gds, out / "drc")
        where = locate(res, slots(gds))
    except (DrcError, ValueError) as e:
        print(f"abutment array: the DRC run cannot be read: {e}", file=sys.stderr)
        return 2
    print(f"abutment array {gds}: {len(slots(gds))} placed cells, DRC {res.total} errors {res.errors or ''}")
    for rule, ss in where:
        print(f"  {rule}: {', '.join(s.name for s in ss) or 'in no placed cell'}")
    return 0 if res.clean else 1


if __name__ == "__main__":
    raise SystemExit(main())
