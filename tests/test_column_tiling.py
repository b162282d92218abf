"""Column tiling (first part of issue 5): the leaf cells of every slice stacked on the row pitch,
placed along x by CP-SAT and alternately mirrored, must give zero errors in the kit's DRC; a bit
count outside 1..64 is refused before anything is written. (Wiring and column LVS: not yet.)"""
from concurrent.futures import ProcessPoolExecutor

import pytest

from conftest import jobs
from nutile.cells import cml_cells
from nutile.column.compose import N_RANGE, ColumnError, compose, rows_of
from nutile.verify.drc import run_drc


@pytest.fixture(scope="module")
def leaves(cells_dir):
    """The CML cells built beside the row cells and the flip-flop."""
    with ProcessPoolExecutor(jobs()) as ex:
        list(ex.map(cml_cells.build, cml_cells.CML_CELLS, [cells_dir] * len(cml_cells.CML_CELLS)))
    return cells_dir


@pytest.mark.parametrize("n", [1, 2])
def test_column_tiles_drc_clean(leaves, tmp_path, n):
    rec = compose(leaves, n, tmp_path / f"col{n}.gds")
    assert rec["place"]["status"] in ("OPTIMAL", "FEASIBLE")
    assert len(rec["rows"]) == len(rows_of(n))
    res = run_drc(tmp_path / f"col{n}.gds", tmp_path / "drc")
    assert res.clean, res.errors


@pytest.mark.parametrize("n", [0, N_RANGE[1] + 1, 2.5])
def test_bit_count_outside_range_is_refused(leaves, tmp_path, n):
    with pytest.raises(ColumnError):
        compose(leaves, n, tmp_path / "x.gds")
    assert not (tmp_path / "x.gds").exists()
