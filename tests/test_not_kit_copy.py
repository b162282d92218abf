"""No nutile cell equals a kit cell: XOR of Activ, GatPoly, Metal1 against every cell of the kit's
sg13g2_stdcell.gds, aligned on prBoundary, in four orientations. The detector is proven on planted
copies of a kit cell (renamed, and mirrored) which it must find."""
import klayout.db as kdb
import pytest

from nutile.cells.library import ALL_CELLS
from nutile.pdk import stdcell
from nutile.verify.kitxor import copies, kit_cells, load_cells


@pytest.fixture(scope="module")
def kit():
    k = kit_cells()
    assert len(k) > 50, "kit library not read"
    return k


def test_no_nutile_cell_is_a_kit_cell(cells_dir, kit):
    """Row cells and the column's leaves (the end-cap is a decap, as some kit cells are)."""
    from nutile.cells import cml_cells
    ours = {}
    for c in ALL_CELLS + cml_cells.CML_CELLS:
        ours.update(load_cells(cells_dir / f"{c}.gds"))
    assert set(ours) >= set(ALL_CELLS + cml_cells.CML_CELLS)
    assert copies(ours, kit) == []


@pytest.mark.parametrize("mirror", [False, True])
def test_planted_kit_copy_is_found(tmp_path, kit, mirror):
    src = kdb.Layout()
    src.read(str(stdcell("gds", "sg13g2_stdcell.gds")))
    ly = kdb.Layout()
    ly.dbu = src.dbu
    fake = ly.create_cell("nutile_fake_1")
    fake.copy_tree(src.cell("sg13g2_nand2_1"))          # a kit cell under a nutile name
    if mirror:
        fake.transform(kdb.Trans(kdb.Trans.M90, 0, 0))   # mirrored about the y axis
    gds = tmp_path / "fake.gds"
    ly.write(str(gds))
    found = copies(load_cells(gds), kit)
    assert ("nutile_fake_1", "sg13g2_nand2_1") in {(a, b) for a, b, _ in found}, found
