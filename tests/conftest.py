import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "test"


def jobs():
    return len(os.sched_getaffinity(0))        # the cores this run may use (taskset), not the machine's


@pytest.fixture(scope="session")
def cells_dir():
    """Every row cell rebuilt from source into build/test/cells."""
    from nutile.cells.library import ALL_CELLS, build
    d = BUILD / "cells"
    with ProcessPoolExecutor(jobs()) as ex:
        list(ex.map(build, ALL_CELLS, [d] * len(ALL_CELLS)))
    return d


@pytest.fixture(scope="session")
def ringed_dir(cells_dir):
    """The flip-flop with guard rings: as `make cells` builds it (nutile.cells.library.RING_PAIRS)."""
    import json
    assert json.loads((cells_dir / "nutile_cgcpeff_1.json").read_text()).get("guard_rings"), \
        "make cells built nutile_cgcpeff_1 without guard rings"
    return cells_dir


@pytest.fixture(scope="session")
def signed_off(cells_dir):
    """Sign-off results of every row cell, run in parallel processes."""
    from nutile.cells.library import ALL_CELLS
    from nutile.verify.signoff import signoff_cell
    with ProcessPoolExecutor(jobs()) as ex:
        res = list(ex.map(signoff_cell, ALL_CELLS, [cells_dir] * len(ALL_CELLS)))
    return {r["cell"]: r for r in res}


@pytest.fixture(scope="session")
def drclim(cells_dir):
    """Every DRC limit copy built (build/test/drclim/copies/<key>/<deck rule>/<variant>.gds) and its
    DRC result, from batches run side by side (tests/drc_limits.py: copies with equal bytes, such
    as the at copies that are the cell unchanged, run once). Used by tests/test_drc_limits.py and
    tests/test_drc_batch.py."""
    from drc_limits import build_copies, make_cases, run_copies
    root = BUILD / "drclim"
    built, drawn = build_copies(make_cases(), cells_dir, root / "copies")
    results = run_copies({cid: b.gds for cid, b in built.items()}, root / "drc", jobs())
    return built, drawn, results
