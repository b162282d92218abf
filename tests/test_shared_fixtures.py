"""conftest.shared: a value several test workers use is made once per run (by the first worker to
ask, under a lock) and read by the others; a value that could not be made is never read as made."""
import multiprocessing as mp

import pytest

import conftest


def _count(path):
    n = int(path.read_text()) if path.exists() else 0
    path.write_text(str(n + 1))
    return {"made": n + 1}


def _ask(name, path, run):
    import os
    os.environ["PYTEST_XDIST_TESTRUNUID"] = run
    return conftest.shared(name, lambda: _count(path))


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setattr(conftest, "BUILD", tmp_path / "build")
    return tmp_path


def test_made_once_per_run_by_whichever_worker_asks_first(build):
    counter = build / "count"
    with mp.get_context("fork").Pool(4) as pool:
        got = pool.starmap(_ask, [("thing", counter, "run1")] * 8)
    assert got == [{"made": 1}] * 8 and counter.read_text() == "1"
    # a new run makes it again, and the old run's value is gone
    assert _ask("thing", counter, "run2") == {"made": 2}
    assert [p.name for p in (build / "build").glob(".thing.*.pkl")] == [".thing.run2.pkl"]


def test_without_xdist_made_in_the_process(build, monkeypatch):
    monkeypatch.delenv("PYTEST_XDIST_TESTRUNUID", raising=False)
    counter = build / "count"
    assert conftest.shared("thing", lambda: _count(counter)) == {"made": 1}
    assert conftest.shared("thing", lambda: _count(counter)) == {"made": 2}
    assert not (build / "build").exists() or not list((build / "build").glob(".thing.*.pkl"))


def test_a_value_that_could_not_be_made_is_never_read(build, monkeypatch):
    monkeypatch.setenv("PYTEST_XDIST_TESTRUNUID", "run3")

    def fails():
        raise RuntimeError("the build failed")
    for _ in range(2):                    # each worker that asks tries, and fails, itself
        with pytest.raises(RuntimeError, match="the build failed"):
            conftest.shared("broken", fails)
    assert not list((build / "build").glob(".broken.*.pkl"))


def test_the_files_taken_first_exist():
    """A file of conftest.FIRST renamed or gone would drop out of the order unnoticed."""
    assert len(set(conftest.FIRST)) == len(conftest.FIRST)
    assert [f for f in conftest.FIRST if not (conftest.ROOT / "tests" / f).is_file()] == []


def test_the_files_run_while_the_cells_build_need_no_row_cell():
    """conftest.WHILE_CELLS_BUILD runs on the second worker while the first builds the cells: none
    of its files may ask for them (cells_dir, or a fixture that uses it), and they come right after
    the first file of conftest.FIRST."""
    w = conftest.WHILE_CELLS_BUILD
    assert conftest.FIRST[1:1 + len(w)] == w
    asking = [f for f in w if any(x in (conftest.ROOT / "tests" / f).read_text()
                                  for x in ("cells_dir", "signed_off", "ringed_dir", "drclim"))]
    assert asking == []
