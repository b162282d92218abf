"""Abutment arrays under the kit's DRC: every cell beside every cell (and beside kit cells) in
R0/MX rows, drawn and mirrored, is clean; the same array with one placed cell damaged one
manufacturing grid past Metal1 space (M1.b) fails, and every violation lies in that placed cell
and names it; the same damage at exactly M1.b passes.

The damage: the placed cell's master is copied (the other placements of the cell keep the
intact master) and the copy gets a Metal1 bar one site wide and 0.3 um tall above its VSS rail,
its lower edge M1.b (or M1.b minus one grid) from the rail's edge. The placed cell sits in a
mirrored (MX) row, so a violation found inside the copy is taken to the array through the
report's cell references."""
from concurrent.futures import ProcessPoolExecutor

import klayout.db as db
import pytest

from array_damage import damage
from conftest import jobs
from nutile.cells.library import ALL_CELLS
from nutile.tech.row import row
from nutile.tech.rules import R
from nutile.verify.abut import build_array, locate, slots
from nutile.verify.drc import run_drc

DAMAGED = ("nutile_inv_1", 1)           # the cell damaged, in this row (mirrored), first place > 0
GRID = round(R.grid * 1000)


def metal1_bar(gap_nm):
    """A Metal1 bar one site wide and 0.3 um tall, `gap_nm` above the VSS rail's edge."""
    t = row()
    y0 = t.rail_w // 2 + gap_nm
    return {"Metal1": [db.Box(t.site_w, y0, 2 * t.site_w, y0 + 300)]}


@pytest.fixture(scope="module")
def arrays(cells_dir, tmp_path_factory):
    d = tmp_path_factory.mktemp("abut")
    intact = build_array({c: cells_dir / f"{c}.gds" for c in ALL_CELLS}, d / "abut.gds")
    placed = slots(intact)
    cell, r = DAMAGED
    slot = [s for s in placed if s.cell == cell and s.row == r and s.index > 0][0]
    rule = round(R.M1_b * 1000)
    gds = {"intact": intact, "at": damage(intact, slot, metal1_bar(rule), d / "at.gds"),
           "past": damage(intact, slot, metal1_bar(rule - GRID), d / "past.gds")}
    # one KLayout thread per run: the kit deck segfaulted (exit 11 in sg13g2_maximal, deep mode) in
    # about one run in four with 8 threads on KLayout 0.30.8, and was no faster
    with ProcessPoolExecutor(min(jobs(), len(gds))) as ex:
        res = dict(zip(gds, ex.map(run_drc, gds.values(), [d / f"drc_{k}" for k in gds])))
    return {"slots": placed, "slot": slot, "gds": gds, "res": res}


def test_abutment_array(arrays):
    assert len(arrays["slots"]) > 2 * len(ALL_CELLS)
    assert arrays["res"]["intact"].errors == {}


def test_damage_at_the_rule_passes(arrays):
    assert arrays["res"]["at"].errors == {}


def test_one_cell_one_grid_past_fails_naming_it(arrays):
    res, slot = arrays["res"]["past"], arrays["slot"]
    assert set(res.errors) == {"M1.b"}, res.errors
    where = locate(res, slots(arrays["gds"]["past"]))
    assert len(where) == res.total          # the damaged copy is placed once: one place per marker
    named = {(s.row, s.index) for _, ss in where for s in ss}
    assert named == {(slot.row, slot.index)}, [(rule, [s.name for s in ss]) for rule, ss in where]
    assert all(rule == "M1.b" and len(ss) == 1 and ss[0].cell == slot.cell + "_damaged" for rule, ss in where)


def _copy_run(res, to):
    import dataclasses
    import shutil
    shutil.copytree(res.rundir, to)
    return dataclasses.replace(res, rundir=str(to))


def test_locate_refuses_what_it_cannot_read(arrays, tmp_path):
    """locate on copies of the past run: the report removed, garbled, or not the run's counts."""
    placed, res = arrays["slots"], arrays["res"]["past"]
    gone = _copy_run(res, tmp_path / "gone")
    for f in (tmp_path / "gone").glob("*_full.lyrdb"):
        f.unlink()
    with pytest.raises(ValueError, match="0 DRC reports"):
        locate(gone, placed)
    garbled = _copy_run(res, tmp_path / "garbled")
    for f in (tmp_path / "garbled").glob("*_full.lyrdb"):
        f.write_text("M1.b 1\n")
    with pytest.raises(ValueError, match="not a KLayout report database|holds no violation"):
        locate(garbled, placed)
    import dataclasses
    with pytest.raises(ValueError, match="the run's result"):
        locate(dataclasses.replace(res, errors={"M1.b": res.errors["M1.b"] + 1}), placed)


def test_locate_leaves_a_marker_outside_every_cell_unplaced(arrays):
    """A marker in no placed cell comes back with an empty list (the caller fails on it), never
    moved into a cell: the past array's markers judged against an array with that cell removed."""
    res, slot = arrays["res"]["past"], arrays["slot"]
    rest = [s for s in slots(arrays["gds"]["past"]) if (s.row, s.index) != (slot.row, slot.index)]
    where = locate(res, rest)
    assert where and all(ss == [] for _, ss in where)


def test_planted_bug_unfollowed_references_names_another_cell(arrays, tmp_path):
    """With the cell references of the report not followed (tests/patches/
    abut_markers_not_moved_to_top.patch, applied to a copy), the marker kept inside the damaged
    copy is read in the array's coordinates and lands in another placed cell: the naming test
    above would fail."""
    import json
    from patching import patched_copy, run_patched
    res, slot = arrays["res"]["past"], arrays["slot"]
    copy = patched_copy("abut_markers_not_moved_to_top", tmp_path / "copy")
    p = run_patched(copy, "import json\nfrom nutile.verify.abut import locate, slots\n"
                          "from nutile.verify.drc import DrcResult\n"
                          f"res = DrcResult({res.gds!r}, {dict(res.errors)!r}, {res.rundir!r})\n"
                          f"w = locate(res, slots({str(arrays['gds']['past'])!r}))\n"
                          "print(json.dumps([[s.row, s.index] for _, ss in w for s in ss]))\n")
    assert p.returncode == 0, p.stderr
    named = {tuple(x) for x in json.loads(p.stdout.splitlines()[-1])}
    assert named != {(slot.row, slot.index)}, named
