"""Every row cell: kit DRC zero, kit LVS PASS, extracted netlist matches its Verilog model at tt and ss;
and every cell abuts every cell (and kit cells) in R0/MY/MX rows with DRC zero."""

import pytest

from nutile.cells.library import ALL_CELLS, IN_PROGRESS, SEQ_CELLS, SIGNED_OFF
from nutile.verify.abut import build_array
from nutile.verify.drc import run_drc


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


def test_abutment_array(cells_dir, tmp_path):
    gds = build_array({c: cells_dir / f"{c}.gds" for c in ALL_CELLS}, tmp_path / "abut.gds")
    # one KLayout thread: the kit deck segfaulted (exit 11 in sg13g2_maximal, deep mode) in about
    # one run in four with 8 threads on KLayout 0.30.8, and was no faster
    res = run_drc(gds, tmp_path / "drc")
    assert res.errors == {}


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
