"""Damage to one placed cell of an array, done on a copy: the placement's master is copied (the
other placements of that cell keep the intact master) and the copy gets extra shapes, so a DRC
violation it causes lies in that one placed cell (nutile.verify.abut.locate)."""
import klayout.db as db

from nutile.draw.shapes import write_gds
from nutile.tech.layers import layer


def _outline(ly, inst):
    b = inst.cell.bbox_per_layer(ly.layer(*layer("prBoundary")))
    return b.transformed(inst.trans).to_dtype(ly.dbu)


def damage(array_gds, slot, shapes: dict, out):
    """A copy of the array whose placement `slot` (a nutile.verify.abut.Slot) holds a copy of its
    master with `shapes` ({layer name: [db.Box in the master's coordinates]}) added."""
    ly = db.Layout()
    ly.read(str(array_gds))
    top = ly.top_cell()
    insts = [i for i in top.each_inst() if i.cell.name == slot.cell and _outline(ly, i) == slot.box]
    assert len(insts) == 1, (slot, len(insts))
    copy = ly.create_cell(slot.cell + "_damaged")
    copy.copy_tree(insts[0].cell)
    for name, boxes in shapes.items():
        for b in boxes:
            copy.shapes(ly.layer(*layer(name))).insert(b)
    insts[0].cell_index = copy.cell_index()
    write_gds(ly, out)
    return out
