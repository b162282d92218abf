"""Column tiling and wiring (issue 5). Tiling: the leaf cells of every slice stacked on the row
pitch, placed along x by CP-SAT and alternately mirrored, must give zero errors in the kit's DRC;
a bit count outside 1..64 is refused before anything is written. Wiring: the routed column
(Metal4/Metal5 by CP-SAT, nutile/column/route.py) must be DRC-clean and pass the kit's LVS (deep)
against the hand-composed column schematic, and a column routed with two connections swapped
must fail that LVS."""
from concurrent.futures import ProcessPoolExecutor
import json
from pathlib import Path

import pytest

from conftest import jobs
from nutile.cells import cml_cells
from nutile.column.compose import N_RANGE, ColumnError, compose, rows_of
from nutile.verify.drc import run_drc
from nutile.verify.lvs import run_lvs


@pytest.fixture(scope="module")
def leaves(cells_dir):
    """The CML cells built beside the row cells and the flip-flop."""
    with ProcessPoolExecutor(jobs()) as ex:
        list(ex.map(cml_cells.build, cml_cells.CML_CELLS, [cells_dir] * len(cml_cells.CML_CELLS)))
    return cells_dir


@pytest.mark.parametrize("n", [1, 2])
def test_column_tiles_drc_clean(leaves, tmp_path, n):
    rec = compose(leaves, n, tmp_path / f"col{n}.gds", wire=False)
    assert rec["place"]["status"] in ("OPTIMAL", "FEASIBLE")
    assert len(rec["rows"]) == len(rows_of(n))
    res = run_drc(tmp_path / f"col{n}.gds", tmp_path / "drc")
    assert res.clean, res.errors


@pytest.mark.parametrize("n", [0, N_RANGE[1] + 1, 2.5])
def test_bit_count_outside_range_is_refused(leaves, tmp_path, n):
    with pytest.raises(ColumnError):
        compose(leaves, n, tmp_path / "x.gds")
    assert not (tmp_path / "x.gds").exists()


DRIVER_ROW = rows_of(1).index("nutile_cmos2cml_1")


def _compose(args):
    cells, out, swap = args
    return compose(Path(cells), 1, Path(out), swap=swap)


@pytest.fixture(scope="module")
def wired(leaves, tmp_path_factory):
    """The N = 1 column routed right and routed with the driver's A/AN nets swapped (Q0 <-> QN0),
    both composed in parallel."""
    d = tmp_path_factory.mktemp("colw")
    args = [(str(leaves), str(d / "good.gds"), None),
            (str(leaves), str(d / "swap.gds"), (DRIVER_ROW, "A", "AN"))]
    with ProcessPoolExecutor(2) as ex:
        good, bad = ex.map(_compose, args)
    return d, good, bad


def test_wired_column_drc_clean_and_lvs_pass(wired):
    d, rec, _ = wired
    assert rec["route"]["status"] in ("OPTIMAL", "FEASIBLE")
    assert json.loads((d / "good.json").read_text())["route"]["status"] == rec["route"]["status"]
    lvs = run_lvs(d / "good.gds", (d / "good.cdl").read_text(), d / "lvs_good", rec["cell"], run_mode="deep")
    assert lvs.ok, lvs.detail
    drc = run_drc(d / "good.gds", d / "drc_good")
    assert drc.clean, drc.errors


def test_swapped_connection_fails_lvs(wired):
    d, _, rec = wired
    lvs = run_lvs(d / "swap.gds", (d / "swap.cdl").read_text(), d / "lvs_swap", rec["cell"], run_mode="deep")
    assert not lvs.ok, lvs.detail
