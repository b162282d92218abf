"""The bound on a cell's well lower edge that keeps the kit's generated nBuLay whole
(nutile.verify.nbl): the kit's highest well edge taken as the highest (cells and x in both
orders), the bound's arithmetic, its premise under the kit's own DRC (a diagonal neck exactly
nbl_height() across passes, one 2 x shrink less one grid is flagged NBL.b there and only
there), and the guard-ring template judged against it in `nutile targets`."""
import klayout.db as db
import pytest

from nutile import targets as T
from nutile.draw.shapes import write_gds
from nutile.tech.layers import layer
from nutile.tech.row import nm, row
from nutile.tech.rules import R
from nutile.verify import nbl
from nutile.verify.drc import run_drc

GRID = 5


def _wells(cells: list[list[tuple[int, int]]]) -> db.Layout:
    """Cells k0, k1, ..., each with NWell boxes (x0, bottom) .. (x0 + 500, 4000), in nm."""
    ly = db.Layout()
    ly.dbu = 0.001
    li = ly.layer(*layer("NWell"))
    for i, boxes in enumerate(cells):
        c = ly.create_cell(f"k{i}")
        for x0, y in boxes:
            c.shapes(li).insert(db.Box(x0, y, x0 + 500, 4000))
    return ly


@pytest.mark.parametrize("cells", [
    [[(0, 1750)], [(0, 1750), (500, 2215), (1000, 1650)]],     # the highest in the middle of a cell
    [[(0, 1650), (500, 2215), (1000, 1750)], [(0, 1750)]],     # ... in the first cell
    [[(0, 2215)], [(0, 1750)]], [[(0, 1750)], [(0, 2215)]],   # over cells, both orders
    [[(0, 2215), (500, 1650)]], [[(0, 1650), (500, 2215)]],   # over x, both orders
])
def test_well_floor_is_the_highest_lower_edge(cells):
    assert nbl.well_floor(_wells(cells), "k") == 2215


def test_well_floor_reads_only_the_named_cells():
    ly = _wells([[(0, 1750)], [(0, 2500)]])
    ly.cell("k1").name = "other"
    assert nbl.well_floor(ly, "k") == 1750


def test_well_floor_of_no_well_cannot_be_judged():
    with pytest.raises(ValueError):
        nbl.well_floor(_wells([[]]), "k")


def test_kit_floor_is_the_kit_flip_flops():
    """The kit's highest well lower edge lies in its flip-flops' notch, above its plain cells'."""
    from nutile.pdk import stdcell
    ly = db.Layout()
    ly.read(str(stdcell("gds", "sg13g2_stdcell.gds")))
    plain = nbl.well_floor(ly, "sg13g2_inv_1")
    ff = nbl.well_floor(ly, "sg13g2_dfrbpq_1")
    assert nbl.kit_well_floor() == ff > plain


def test_bound_is_the_tighter_of_kit_and_self():
    """The bound takes the tighter (lower) of the two neighbours: a floor that makes the kit
    side tighter moves it, one that leaves the self side tighter does not."""
    h, H = row().height, nbl.nbl_height()
    assert H == 2 * nm(R.NW_NBL) + nm(R.NBL_a)
    self_side = h - H // 2
    kit_floor_tie = 2 * h - H - self_side
    assert nbl.well_bound(kit_floor_tie + 100) == self_side - 100
    assert nbl.well_bound(kit_floor_tie - 100) == self_side
    b = nbl.well_bound()
    assert 2 * h - nbl.kit_well_floor() - b >= H and 2 * h - 2 * b >= H


def _neck(top: db.Cell, li: int, x0: int, gap: int, b: int = 400, step: int = 600, run: int = 1400):
    """A well whose upper edge steps up at x0 + 10 um and whose lower edge steps up `run` nm further
    on: across the diagonal between the two steps the edges are `gap` apart (the square metric)."""
    t = b + gap
    pts = [(0, 0), (10000 + run, 0), (10000 + run, b), (22000, b), (22000, t + step), (10000, t + step),
           (10000, t), (0, t)]
    top.shapes(li).insert(db.Polygon([db.Point(x0 + x, y) for x, y in pts]))


def test_kit_deck_keeps_a_neck_nbl_height_wide_and_cuts_a_narrower_one(tmp_path):
    """Two such wells far apart, under the kit's DRC: across nbl_height() nothing is flagged,
    across 2 x the deck's shrink less one grid NBL.b is flagged, at that well only."""
    from nutile.verify.abut import Slot, locate
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t_nbl")
    li = ly.layer(*layer("NWell"))
    _neck(top, li, 0, nbl.nbl_height())
    _neck(top, li, 40000, 2 * nbl.gen_shrink() - GRID)
    gds = tmp_path / "t_nbl.gds"
    write_gds(ly, gds)
    res = run_drc(gds, tmp_path / "drc")
    assert set(res.errors) == {"NBL.b"}, res.errors
    wells = [Slot(0, i, name, db.DBox(x0, 0, x0 + 22, 6)) for i, (x0, name) in enumerate(((0, "whole"), (40, "cut")))]
    assert {tuple(s.cell for s in where) for _, where in locate(res, wells)} == {("cut",)}


# ---- the guard-ring template against the bound, in `nutile targets` ----------------------------

class _G:
    def __init__(self, p):
        self.well_y = {"p": p, "n": 1340}


@pytest.mark.parametrize("delta, listed", [(GRID, True), (0, False), (-GRID, False)])
def test_ring_well_edge_row_is_listed_past_the_bound_only(monkeypatch, delta, listed):
    b = nbl.well_bound()
    monkeypatch.setattr(T, "_guard", lambda: _G(b + delta))
    rows = T.ring_well_edge()
    assert bool(rows) == listed, rows
    if listed:
        assert f"{(b + delta) / 1000:.3f}" in rows[0].measured and f"{b / 1000:.3f}" in rows[0].spec


def test_ring_well_edge_cannot_be_judged_without_the_kit(monkeypatch):
    def broken():
        raise ValueError("no cell named sg13g2_* has NWell")
    monkeypatch.setattr(nbl, "kit_well_floor", broken)
    with pytest.raises(T.TargetError):
        T.ring_well_edge()
