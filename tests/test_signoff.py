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
