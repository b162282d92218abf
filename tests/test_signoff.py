"""Every row cell: kit DRC zero, kit LVS PASS, extracted netlist matches its Verilog model at tt and ss;
abutment arrays are in tests/test_abutment.py."""

import pytest

from pathlib import Path

from nutile import provenance
from report_compare import compare
from nutile.cells.library import ALL_CELLS, IN_PROGRESS, SEQ_CELLS, SIGNED_OFF


@pytest.mark.parametrize("cell", ALL_CELLS)
def test_drc_clean(signed_off, cell):
    assert signed_off[cell]["drc"] == {}


@pytest.mark.parametrize("cell", ALL_CELLS)
def test_lvs_pass(signed_off, cell):
    assert signed_off[cell]["lvs"]["status"] == "PASS", signed_off[cell]["lvs"]["detail"]


@pytest.mark.parametrize("cell", SIGNED_OFF)
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_extracted_matches_model(signed_off, cell, corner):
    sim = signed_off[cell]["sim"][corner]
    assert sim["ok"], sim["mismatches"]
    assert sim["vectors"] >= 3
    assert sim["compared"] == sim["vectors"], f"{sim['compared']} of {sim['vectors']} vectors compared"


@pytest.mark.parametrize("cell", SEQ_CELLS)
def test_storage_spacing_measured_equals_claimed(signed_off, cell):
    sp = signed_off[cell]["spacing"]
    assert sp["claimed_nm"] and sp["measured_nm"] == sp["claimed_nm"]


def test_in_progress_list_is_what_the_simulations_say(signed_off):
    """IN_PROGRESS holds exactly the cells whose extracted simulation fails: a listed cell that
    passes, or an unlisted one that fails, fails this test, so the list cannot go stale."""
    assert set(IN_PROGRESS) <= set(ALL_CELLS), sorted(set(IN_PROGRESS) - set(ALL_CELLS))
    for cell in ALL_CELLS:
        passes = all(v["ok"] for v in signed_off[cell]["sim"].values())
        assert passes == (cell not in IN_PROGRESS), (cell, IN_PROGRESS.get(cell), signed_off[cell]["sim"])


def _fresh_cells_report(cells_dir, tmp_path) -> str:
    from nutile.cells.report import write_cells_report
    from nutile.views import libcompare
    p = tmp_path / "cells.md"
    write_cells_report(cells_dir, p)
    assert libcompare.main(["--to", str(p)]) == 0
    return p.read_text()


def test_cells_report_equals_a_fresh_one(signed_off, cells_dir, tmp_path):
    """reports/cells.md is cheap to make from CI's own build and sign-off: it must be equal, line
    for line and in its provenance hash, to what this run writes (so it cannot go stale)."""
    committed = (Path(__file__).resolve().parents[1] / "reports" / "cells.md").read_text()
    compare(_fresh_cells_report(cells_dir, tmp_path), committed, "reports/cells.md")


def test_cells_report_compare_catches_a_changed_figure(signed_off, cells_dir, tmp_path):
    fresh = _fresh_cells_report(cells_dir, tmp_path)
    stale = fresh.replace("| nutile_inv_1 | 4 |", "| nutile_inv_1 | 5 |", 1)
    assert stale != fresh
    with pytest.raises(provenance.ProvenanceError, match="line .* differs"):
        compare(fresh, stale, "reports/cells.md")
    cut = fresh[:fresh.index(provenance.BEGIN)].rsplit("\n", 3)[0] + "\n" + fresh[fresh.index(provenance.BEGIN):]
    with pytest.raises(provenance.ProvenanceError):
        compare(fresh, cut, "reports/cells.md")


def test_every_solver_record_is_what_it_says(cells_dir):
    """Every row cell's placement and routing record: OPTIMAL only where its objective equals its
    bound, else FEASIBLE with both written (nutile.cells.report.optimality_problems)."""
    import json
    from nutile.cells.library import ALL_CELLS
    from nutile.cells.report import optimality_problems
    bad = []
    for c in ALL_CELLS:
        b = json.loads((cells_dir / f"{c}.json").read_text())
        bad += optimality_problems(b["place"], f"{c} place") + optimality_problems(b["route"], f"{c} route")
    assert bad == [], bad


@pytest.mark.parametrize("rec, problem", [
    ({"status": "OPTIMAL", "objective": 221.0, "bound": -159.0}, "differs from its bound"),
    ({"status": "OPTIMAL", "objective": 3.0, "bound": 2.0}, "differs from its bound"),
    ({"status": "OPTIMAL", "objective": 3.0}, "no bound"),
    ({"status": "FEASIBLE", "objective": float("nan"), "bound": 2.0}, "no objective"),
    ({"status": "UNKNOWN", "objective": 3.0, "bound": 3.0}, "not OPTIMAL or FEASIBLE"),
    ({"objective": 3.0, "bound": 3.0}, "not OPTIMAL or FEASIBLE"),
])
def test_a_record_that_claims_too_much_is_refused(rec, problem):
    """Planted records: OPTIMAL with its objective off its bound (either side), a missing bound or
    objective, a status that is no answer: each is a problem, and the report refuses to write it."""
    from nutile.cells.report import optimality_problems, status_text
    got = optimality_problems(rec, "x place")
    assert len(got) == 1 and problem in got[0], got
    with pytest.raises(ValueError, match=problem):
        status_text(rec, "x place")


def test_record_texts():
    from nutile.cells.report import status_text
    assert status_text({"status": "OPTIMAL", "objective": 2.0, "bound": 2.0}, "x") == "OPTIMAL"
    assert status_text({"status": "FEASIBLE", "objective": 112539.0, "bound": -165.0}, "x") == \
        "FEASIBLE (objective 112539, bound -165)"
