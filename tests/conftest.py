"""Fixtures shared by the test files, and how two test processes share them.

`make test` runs the files in `jobs()` worker processes (pytest-xdist, `--dist loadfile`: each file
whole in one worker). A session fixture is then made once per worker; the costly ones that several
files use (the cells, their sign-off, the DRC limit copies) are made once for the whole run by
`shared`: the first worker to ask makes the value under a file lock and leaves it pickled beside
the build, the others wait for the lock and read it. Outside xdist (`pytest tests/x.py`) they are
made in the process as before."""
import contextlib
import fcntl
import os
import pickle
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "test"


# The files the workers take first (make test: --no-loadscope-reorder), longest first as measured in
# the clean-clone runs of reports/ci-time.md (seconds on two cores, one file at a time, at
# df27ba9): the Liberty regenerated (789), its independent bench (460), the column (332), the float
# report (285), the abutment arrays (221), the guard rings (210), the rail vias (205), the
# flip-flop's margin (173), the block (155), the LVS limits (137); then the others in collection
# order. A long file started last would leave the other worker idle.
# While the first worker builds the cells (153 s on two free cores, `nutile cells -j 2`; 262 s in
# the clean-clone run at 27dd620, beside the second worker's files), the second runs files that
# need no row cell: the CML leaves (146 s there), then four short ones (the provenance checks 56 s,
# the CML schematics 26 s, the kit's nBuLay deck 18 s and the flip-flop's schematic 17 s in the run
# at f5854a8), instead of waiting for the cells with one core idle.
WHILE_CELLS_BUILD = ("test_cml_layout.py", "test_provenance.py", "test_cml_schematic.py", "test_nbl.py",
                     "test_cgcpeff_schematic.py")
FIRST = ("test_views.py",) + WHILE_CELLS_BUILD + (
    "test_ff_liberty.py", "test_column_tiling.py", "test_static_state.py", "test_abutment.py",
    "test_guard_rings.py", "test_rail_vias.py", "test_ff_margin.py", "test_block.py", "test_lvs_limits.py")


def pytest_collection_modifyitems(items):
    rank = {f: i for i, f in enumerate(FIRST)}
    items.sort(key=lambda it: rank.get(it.path.name, len(FIRST)))      # stable: a file's own order kept


def jobs():
    return len(os.sched_getaffinity(0))        # the cores this run may use (taskset), not the machine's


@contextlib.contextmanager
def locked(name: str):
    """An exclusive lock held across the run's processes (build/test/.<name>.lock)."""
    BUILD.mkdir(parents=True, exist_ok=True)
    with open(BUILD / f".{name}.lock", "w") as f:
        fcntl.flock(f, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(f, fcntl.LOCK_UN)


def shared(name: str, make):
    """make(), once per test run: under xdist the first worker makes it and pickles it
    (build/test/.<name>.<run id>.pkl), the others read that; without xdist, make() here. A value
    that could not be made raises in every worker that asks for it (nothing is left to read)."""
    run = os.environ.get("PYTEST_XDIST_TESTRUNUID")
    if not run:
        return make()
    with locked(name):
        f = BUILD / f".{name}.{run}.pkl"
        if f.exists():
            return pickle.loads(f.read_bytes())
        for old in BUILD.glob(f".{name}.*.pkl"):       # an earlier run's
            old.unlink()
        value = make()
        tmp = f.with_suffix(".tmp")
        tmp.write_bytes(pickle.dumps(value))
        tmp.replace(f)
        return value


def _build_cells() -> Path:
    from nutile.cells.cml_cells import CML_CELLS, build as build_cml
    from nutile.cells.library import ALL_CELLS, build
    d = BUILD / "cells"
    with ProcessPoolExecutor(jobs()) as ex:
        done = [ex.submit(build, c, d) for c in ALL_CELLS] + [ex.submit(build_cml, c, d) for c in CML_CELLS]
        for f in done:
            f.result()
    return d


@pytest.fixture(scope="session")
def cells_dir():
    """Every row cell and CML leaf rebuilt from source into build/test/cells, once per run."""
    return shared("cells", _build_cells)


@pytest.fixture(scope="session")
def ringed_dir(cells_dir):
    """The flip-flop with guard rings: as `make cells` builds it (nutile.cells.library.RING_PAIRS)."""
    import json
    assert json.loads((cells_dir / "nutile_cgcpeff_1.json").read_text()).get("guard_rings"), \
        "make cells built nutile_cgcpeff_1 without guard rings"
    return cells_dir


def _signoff() -> dict:
    from nutile.cells.library import ALL_CELLS
    from nutile.verify.signoff import signoff_cell
    d = BUILD / "cells"
    with ProcessPoolExecutor(jobs()) as ex:
        res = list(ex.map(signoff_cell, ALL_CELLS, [d] * len(ALL_CELLS)))
    return {r["cell"]: r for r in res}


@pytest.fixture(scope="session")
def signed_off(cells_dir):
    """Sign-off results of every row cell, run in parallel processes, once per run."""
    return shared("signed_off", _signoff)


def _drclim():
    from drc_limits import build_copies, make_cases, run_copies
    root = BUILD / "drclim"
    built, drawn = build_copies(make_cases(), BUILD / "cells", root / "copies")
    results = run_copies({cid: b.gds for cid, b in built.items()}, root / "drc", jobs())
    return built, drawn, results


@pytest.fixture(scope="session")
def drclim(cells_dir):
    """Every DRC limit copy built (build/test/drclim/copies/<key>/<deck rule>/<variant>.gds) and its
    DRC result, from batches run side by side (tests/drc_limits.py: copies with equal bytes, such
    as the at copies that are the cell unchanged, run once), once per run. Used by
    tests/test_drc_limits.py and tests/test_drc_batch.py."""
    return shared("drclim", _drclim)
