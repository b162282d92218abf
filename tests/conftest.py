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
