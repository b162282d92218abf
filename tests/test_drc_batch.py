"""The kit's DRC of many layouts in one run (tests/drc_batch.py: run_batch), as the DRC limit copies
use it: each layout's markers are those its box holds; one copy one grid past its rule among
copies at their rules fails alone, and one at its rule among copies past theirs passes alone; a
layout that cannot be read, a marker outside every box, in two boxes, without geometry or in a
subcell, and a run that cannot be read are errors, never a clean result."""
from concurrent.futures import ProcessPoolExecutor

import klayout.db as kdb
import klayout.rdb as rdb
import pytest

import drc_batch as D
from nutile.verify import drc
from nutile.verify.drc import DrcError, DrcResult

# three cases of three layers; each copy's rule fires alone one grid past it (tests/drc_limits.py)
PLANT = ("M1_b:M1.b", "Act_a:Act.a", "Gat_b:Gat.b")


def _batch(built, variants: dict, tmp):
    return D.run_batch({f"{c}-{v}": built[f"{c}-{v}"].gds for c, v in variants.items()}, tmp)


def _variants(odd: str) -> dict:
    """{case: variant}: the first case of PLANT as `odd`, the others as the other variant."""
    even = "at" if odd == "past" else "past"
    return {c: (odd if c == PLANT[0] else even) for c in PLANT}


@pytest.fixture(scope="module")
def planted(drclim, tmp_path_factory):
    """Two batches run side by side: (1) the first case one grid past its rule among the others at
    theirs, with a file that is no GDS and a missing one; (2) the first case at its rule among the
    others past theirs."""
    built, tmp = drclim[0], tmp_path_factory.mktemp("drcbatch")
    junk = tmp / "junk.gds"
    junk.write_text("not a GDS file\n" * 20)
    one, two = ({f"{c}-{v}": built[f"{c}-{v}"].gds for c, v in _variants(odd).items()} for odd in ("past", "at"))
    one.update(junk=junk, missing=tmp / "missing.gds")
    with ProcessPoolExecutor(2) as ex:
        return list(ex.map(D.run_batch, [one, two], [tmp / "one", tmp / "two"]))


def _each_copy_alone(res: dict, odd: str):
    """Every copy of the batch whose first case is `odd`: the past copies report their own rule,
    the at copies nothing."""
    for c, v in _variants(odd).items():
        r = res[f"{c}-{v}"]
        assert isinstance(r, DrcResult), r
        assert set(r.errors) == ({c.split(":")[1]} if v == "past" else set()), (c, v, r.errors)


def test_one_copy_past_its_rule_among_copies_at_theirs_fails_alone(planted):
    _each_copy_alone(planted[0], "past")


def test_one_copy_at_its_rule_among_copies_past_theirs_passes_alone(planted):
    _each_copy_alone(planted[1], "at")


def test_an_unreadable_layout_gets_no_box_and_its_own_error(planted):
    res = planted[0]
    assert isinstance(res["junk"], DrcError) and "cannot be placed" in str(res["junk"])
    assert isinstance(res["missing"], DrcError) and "not a file" in str(res["missing"])
    assert isinstance(res[f"{PLANT[0]}-past"], DrcResult)


# ---------------------------------------------------------------- the parts, on made-up inputs

B = {"a": kdb.DBox(0, 0, 10, 10), "b": kdb.DBox(100, 0, 110, 10)}


def test_markers_go_to_the_box_that_holds_them():
    got = D.attribute([("M1.b", kdb.DBox(1, 1, 2, 2)), ("M1.b", kdb.DBox(3, 3, 4, 4)),
                       ("Gat.a", kdb.DBox(101, 1, 102, 2))], B, "here")
    assert got == {"a": {"M1.b": 2}, "b": {"Gat.a": 1}}
    assert D.attribute([], B, "here") == {"a": {}, "b": {}}


@pytest.mark.parametrize("marker,why", [
    (kdb.DBox(50, 1, 51, 2), "outside every box"),                 # between the boxes
    (kdb.DBox(9, 1, 11, 2), "outside every box"),                  # across a box's edge
    (kdb.DBox(1, 1, 105, 2), "outside every box"),                 # across both
    (None, "no geometry"),
])
def test_a_marker_no_box_holds_fails_the_run(marker, why):
    with pytest.raises(DrcError, match=why):
        D.attribute([("M1.b", kdb.DBox(1, 1, 2, 2)), ("M1.b", marker)], B, "here")


def test_a_marker_in_two_boxes_fails_the_run():
    with pytest.raises(DrcError, match="in the boxes of a, b"):
        D.attribute([("M1.b", kdb.DBox(1, 1, 2, 2))], {"a": B["a"], "b": kdb.DBox(0, 0, 5, 5)}, "here")


def _lyrdb(path, in_subcell=False):
    r = rdb.ReportDatabase("t")
    r.top_cell_name = D.BATCH_TOP
    top = r.create_cell(D.BATCH_TOP)
    sub = r.create_cell("layout0")
    cat = r.create_category("M1.b")
    it = r.create_item(sub if in_subcell else top, cat)
    it.add_value(kdb.DEdgePair(kdb.DEdge(1, 1, 1, 2), kdb.DEdge(1.1, 1, 1.1, 2)))
    r.save(str(path))


def test_report_markers_reads_a_marker_and_refuses_one_in_a_subcell(tmp_path):
    (tmp_path / "ok").mkdir()
    _lyrdb(tmp_path / "ok" / "x_full.lyrdb")
    [(rule, box)] = D.report_markers(tmp_path / "ok")
    assert rule == "M1.b" and box == kdb.DBox(1, 1, 1.1, 2)
    (tmp_path / "sub").mkdir()
    _lyrdb(tmp_path / "sub" / "x_full.lyrdb", in_subcell=True)
    with pytest.raises(DrcError, match="held in cell layout0"):
        D.report_markers(tmp_path / "sub")
    (tmp_path / "none").mkdir()
    with pytest.raises(DrcError, match="no report"):
        D.report_markers(tmp_path / "none")


def test_a_run_that_cannot_be_read_fails_every_layout(drclim, tmp_path, monkeypatch):
    built = drclim[0]

    def unreadable(*a, **k):
        raise DrcError("the log holds no verdict of run_drc.py")
    monkeypatch.setattr(drc, "run_drc", unreadable)
    res = _batch(built, {c: "at" for c in PLANT}, tmp_path)
    assert len(res) == len(PLANT)
    assert all(isinstance(r, DrcError) and "no verdict" in str(r) for r in res.values()), res


def test_compose_places_every_layout_apart_and_refuses_a_batch_too_large(drclim, tmp_path, monkeypatch):
    built = drclim[0]
    lay = {f"{c}-{v}": built[f"{c}-{v}"].gds for c in PLANT for v in ("at", "past")}
    b = D.compose(lay, tmp_path / "b.gds")
    assert set(b.boxes) == set(lay) and not b.unread
    gap = D.BATCH_GAP_UM / 3
    for i, (p, q) in enumerate((p, q) for p in b.boxes for q in b.boxes if p < q):
        bp, bq = b.boxes[p], b.boxes[q]
        apart = max(bq.left - bp.right, bp.left - bq.right, bq.bottom - bp.top, bp.bottom - bq.top)
        assert apart >= gap - 1e-6, (p, q, apart)
    # each box holds the shapes of its layout only: the written layout's shapes, box by box
    ly = kdb.Layout()
    ly.read(str(tmp_path / "b.gds"))
    top = ly.top_cell()
    assert top.name == D.BATCH_TOP and not top.child_cells()
    every = kdb.Region(top.begin_shapes_rec(ly.layer(8, 0)))          # Metal1
    held = kdb.Region()
    for box in b.boxes.values():
        held += every & kdb.Region(box.to_itype(ly.dbu))
    assert (every - held).is_empty()
    monkeypatch.setattr(D, "BATCH_AREA_UM2", 100.0)
    with pytest.raises(DrcError, match="split the batch"):
        D.compose(lay, tmp_path / "c.gds")
