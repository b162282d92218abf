"""The end-cap's ties as the kit's ntap1 and ptap1 (nutile.draw.ties) and the latch-up tie check
on the written column (nutile.verify.ties).

On the column `nutile column` writes (N = 1: the top end-cap mirrored, its NWell merged with the
driver row's; N = 2: unmirrored, its NWell its own) every row passes and both end-cap rows hold an
ntap1 and a ptap1. Planted on copies, one end-cap row damaged while the other stays intact: its
ptap1 without its Substrate marker, without its `sub!` label, or without its diffusion; its ntap1
without its `well` label; the N = 2 top end-cap without its n-tie diffusion: each fails, naming
that row alone. Limits on synthetic rows: a diffusion whose farthest point is LU.b from a tie,
straight or on a diagonal (a 12-16-20 triangle), passes, and one grid (5 nm) farther fails, for
n+ to p-tie and for p+ to n-tie; an n-tie in another NWell ties nothing. A missing, garbled or
truncated GDS, one without rows, without diffusion or with two top cells cannot be judged and
raises. The end-cap's schematic must say what its drawn ties are (one ntap1 from VDD to the pMOS
bulks' well, as wide and long as the VDD strip, no ptap1): an ntap1 one grid off in w or l, on
VSS, missing, a ptap1 added or a bulk moved is refused, and so is a schematic tie in a build
without kit_ties; a tie line of the wrong form does not parse. The measured case behind
docs/slice-spec.md ("Taps and latch-up"): the kit's extraction, before its simplification, keeps
the end-cap's ntap1 and drops its ptap1, and keeps a ptap1 that covers the whole VSS strip (no
plain ptap left beside it)."""
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from conftest import jobs
from nutile import netlists
from nutile.cells import cml_cells
from nutile.cells.library import build
from nutile.column import spec
from nutile.column.compose import compose, rows_of
from nutile.draw.shapes import write_gds
from nutile.draw.ties import NTAP1_TEXT, PTAP1_TEXT, check_schematic, kit_ties
from nutile.netlists.parse import NetlistError, parse
from nutile.tech.layers import layer
from nutile.tech.row import row
from nutile.verify.lvs import ExtractError, read_extract, run_extract
from nutile.verify.ties import TieError, check_ties, kit_tie_cells, lu_b_nm

ENDCAP = "nutile_endcap"
DAMAGED = "nutile_endcap_damaged"        # the one end-cap a damaged copy changes
NS = (1, 2)
GRID = 5                                 # nm, the kit's manufacturing grid


def _column(args):
    cells, n, out = args
    compose(Path(cells), n, Path(out) / f"nutile_column_N{n}.gds")
    return n


@pytest.fixture(scope="module")
def columns(cells_dir, tmp_path_factory):
    """The N = 1 and N = 2 columns of the cells (CML leaves included: cells_dir), wired."""
    d = tmp_path_factory.mktemp("ties")
    with ProcessPoolExecutor(min(jobs(), len(NS))) as ex:
        list(ex.map(_column, [(str(cells_dir), n, str(d)) for n in NS]))
    return cells_dir, {n: d / f"nutile_column_N{n}.gds" for n in NS}


def test_endcap_is_the_cell_with_kit_ties():
    assert kit_tie_cells() == [ENDCAP]
    assert lu_b_nm() == round(spec.LU_B * 1000) == 20000


@pytest.mark.parametrize("n", NS)
def test_written_column_passes(columns, n):
    _, gds = columns
    res = check_ties(gds[n])
    assert res.ok, res.summary()
    names = rows_of(n)
    assert [r.cells for r in res.rows] == [[c] for c in names]
    ends = [r for r in res.rows if r.cells == [ENDCAP]]
    assert [r.index for r in ends] == [0, len(names) - 1]
    assert all(r.kit_row and r.ntap1 and r.ptap1 for r in ends)
    assert len(res.ntap1) == 2 and len(res.ptap1) == 2          # one of each per end-cap
    assert all(r.n_diff for r in res.rows)                       # every row was judged
    # a recognised tie reaches no row but an end-cap's and the neighbour it shares a rail with
    assert {r.index for r in res.rows if r.ntap1 or r.ptap1} <= {0, 1, len(names) - 2, len(names) - 1}


def _damaged(src: Path, dst: Path, row_index: int, edit) -> Path:
    """A copy of the column whose end-cap in row `row_index` alone is a damaged copy (DAMAGED)."""
    ly = db.Layout()
    ly.read(str(src))
    top = ly.top_cell()
    ec = ly.cell(ENDCAP)
    bad = ly.create_cell(DAMAGED)
    bad.copy_tree(ec)
    pr = ly.find_layer(*layer("prBoundary"))
    h = row().height
    hit = [i for i in top.each_inst() if i.cell_index == ec.cell_index() and i.bbox(pr).bottom == row_index * h]
    assert len(hit) == 1, hit
    hit[0].cell_index = bad.cell_index()
    edit(ly, bad)
    write_gds(ly, dst)
    return dst


def _drop_text(text):
    def edit(ly, cell):
        sh = cell.shapes(ly.find_layer(*layer("TEXT")))
        gone = [s for s in sh.each() if s.is_text() and s.text_string == text]
        assert len(gone) == 1
        for s in gone:
            sh.erase(s)
    return edit


def _drop_layer(name):
    def edit(ly, cell):
        sh = cell.shapes(ly.find_layer(*layer(name)))
        assert not sh.is_empty()
        sh.clear()
    return edit


def _cut_activ(which):
    """The end-cap's Activ under its ptap1 or its ntap1 (nutile.draw.ties.kit_ties) cut away."""
    def edit(ly, cell):
        width = cell.bbox(ly.find_layer(*layer("prBoundary"))).width()
        box = db.Box(*getattr(kit_ties(width), which))
        sh = cell.shapes(ly.find_layer(*layer("Activ")))
        kept = db.Region(sh) - db.Region(box)
        assert kept.area() < db.Region(sh).area()
        sh.clear()
        sh.insert(kept)
    return edit


@pytest.mark.parametrize("n, where, edit, missing", [
    (1, "bottom", _drop_layer("Substrate"), "ptap1"),
    (1, "top", _drop_text(PTAP1_TEXT), "ptap1"),
    (1, "bottom", _cut_activ("ptap1"), "ptap1"),
    (1, "top", _drop_text(NTAP1_TEXT), "ntap1"),
    (2, "bottom", _drop_text(NTAP1_TEXT), "ntap1"),
    (2, "top", _cut_activ("ntap1"), "ntap1"),
], ids=["ptap1-marker", "ptap1-label", "ptap1-diffusion", "ntap1-label", "ntap1-label-N2", "ntap1-diffusion-N2"])
def test_one_endcap_tie_removed_fails(columns, tmp_path, n, where, edit, missing):
    """Each copy fails naming the damaged row, and only that row; the same check on the undamaged
    column, with the damaged cell's name among the kit rows' cells, passes."""
    _, gds = columns
    k = 0 if where == "bottom" else len(rows_of(n)) - 1
    bad = _damaged(gds[n], tmp_path / f"bad_N{n}.gds", k, edit)
    res = check_ties(bad, kit_cells=[ENDCAP, DAMAGED])
    assert not res.ok
    assert f"row {k} ({DAMAGED}): no {missing}" in res.problems, res.summary()
    assert all(p.startswith(f"row {k} ") for p in res.problems), res.summary()
    assert check_ties(gds[n], kit_cells=[ENDCAP, DAMAGED]).ok


def test_isolated_endcap_well_without_its_ntie_fails_lu(columns, tmp_path):
    """N = 2: the top end-cap's NWell is its own; with its VDD strip cut away no n-tie is left in
    it, and every p+ diffusion there fails LU.b, whatever ties the other wells hold."""
    _, gds = columns
    k = len(rows_of(2)) - 1
    res = check_ties(_damaged(gds[2], tmp_path / "bad.gds", k, _cut_activ("ntap1")), kit_cells=[ENDCAP, DAMAGED])
    assert any(p.startswith(f"row {k} ({DAMAGED}): p+ diffusion") and "no n-tie in its NWell within LU.b" in p
               for p in res.problems), res.summary()


# ---- the end-cap's schematic against its drawn ties ----------------------------------------------

def _endcap_text(old: str, new: str) -> str:
    text = netlists.load(ENDCAP)
    assert text.count(old) == 1, old
    return text.replace(old, new)


def test_schematic_matches_the_drawn_ties():
    sub = parse(netlists.load(ENDCAP), ENDCAP)
    width = spec.SLICE_SITES * row().site_w
    check_schematic(sub, kit_ties(width))
    assert [(t.model, t.tie, t.w, t.l) for t in sub.taps] == [("ntap1", "VDD", width, row().tap_h)]


RNT = "RNT VDD NW ntap1 w=45.12u l=0.30u"


@pytest.mark.parametrize("old, new, match", [
    (RNT, "RNT VDD NW ntap1 w=45.115u l=0.30u", "w=45115 nm"),           # one grid narrower
    (RNT, "RNT VDD NW ntap1 w=45.12u l=0.305u", "l=305 nm"),             # one grid longer
    (RNT, "RNT VSS NW ntap1 w=45.12u l=0.30u", "ties VSS to NW"),
    (RNT, "", "0 ntap1"),
    (RNT, RNT + "\nRPT VSS VSS ptap1 w=44.16u l=0.30u", "RPT: a ptap1"),
    ("MPC VDD LO VDD NW", "MPC VDD LO VDD VDD", "MPC bulk VDD"),
    ("MNC VSS HI VSS VSS", "MNC VSS HI VSS NW", "MNC bulk NW"),
])
def test_schematic_off_the_drawn_ties_is_refused(old, new, match):
    with pytest.raises(NetlistError, match=match):
        check_schematic(parse(_endcap_text(old, new), ENDCAP), kit_ties(spec.SLICE_SITES * row().site_w))


def test_build_without_kit_ties_refuses_a_schematic_tie(tmp_path):
    """The end-cap's schematic built without kit_ties: refused, nothing written."""
    args = {k: v for k, v in cml_cells.BUILD_ARGS[ENDCAP].items() if k != "kit_ties"}
    with pytest.raises(NetlistError, match="RNT would be drawn by kit_ties"):
        build(ENDCAP, tmp_path, **args)
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("line, match", [
    ("RNT VDD NW X ntap1 w=1u l=1u", "a tie is R<name> tie well ntap1"),
    ("MNT VDD NW ntap1 w=1u l=1u", "a tie is R<name> tie well ntap1"),
    ("RNT VDD NW ntap1 w=1u l=1u m=2", "a tie takes w and l"),
    ("RNT VDD NW ntap1 w=1u", "a tie takes w and l"),
])
def test_tie_lines_that_do_not_parse(line, match):
    with pytest.raises(NetlistError, match=re.escape(match)):
        parse(f".subckt c VDD VSS\n{line}\n.ends c\n", "c")


# ---- limits on synthetic rows ---------------------------------------------------------------------

def _synthetic(path: Path, boxes, texts=(), cell="R", band=(0, 0, 60000, 40000)) -> Path:
    """One row cell with a prBoundary `band`, the given boxes [(layer, (x1, y1, x2, y2))] and texts
    [(layer, string, x, y)], placed in a top cell T."""
    ly = db.Layout()
    ly.dbu = 0.001
    top, c = ly.create_cell("T"), ly.create_cell(cell)
    L = lambda n: ly.layer(*layer(n))
    c.shapes(L("prBoundary")).insert(db.Box(*band))
    for name, b in boxes:
        c.shapes(L(name)).insert(db.Box(*b))
    for name, s, x, y in texts:
        c.shapes(L(name)).insert(db.Text(s, db.Trans(x, y)))
    top.insert(db.CellInstArray(c.cell_index(), db.Trans()))
    write_gds(ly, path)
    return path


def _pair(kind: str, dx: int, dy: int):
    """A tie at (0, 0)-(2000, 300) and a 500 x 500 diffusion whose farthest corner lies (dx, dy)
    beyond the tie's upper right corner (dx = 0: straight above the tie)."""
    tie, far = (0, 0, 2000, 300), (2000 + dx, 300 + dy)
    diff = (far[0] - 500, far[1] - 500, far[0], far[1]) if dx else (0, far[1] - 500, 2000, far[1])
    if kind == "n+":                       # p-tie and n+ diffusion in pwell
        return [("Activ", tie), ("pSD", tie), ("Activ", diff)]
    well = (-1000, -1000, 40000, 40000)   # n-tie and p+ diffusion in one NWell
    return [("NWell", well), ("Activ", tie), ("Activ", diff), ("pSD", diff)]


LU = 20000


@pytest.mark.parametrize("kind", ["n+", "p+"])
@pytest.mark.parametrize("dx, dy, ok", [
    (0, LU - GRID, True), (0, LU, True), (0, LU + GRID, False),
    (12000, 16000, True), (12000, 16000 + GRID, False),
])
def test_lu_b_limit(tmp_path, kind, dx, dy, ok):
    res = check_ties(_synthetic(tmp_path / "s.gds", _pair(kind, dx, dy)), kit_cells=[])
    assert res.ok == ok, res.summary()
    if not ok:
        tie = "p-tie" if kind == "n+" else "n-tie in its NWell"
        assert len(res.problems) == 1 and f"{kind} diffusion" in res.problems[0] and f"no {tie}" in res.problems[0]


def test_ntie_in_another_well_ties_nothing(tmp_path):
    """A p+ diffusion 2 um from an n-tie that lies in another NWell (NW.b apart) fails."""
    boxes = [("NWell", (0, 0, 3000, 3000)), ("Activ", (500, 500, 2500, 800)),
             ("NWell", (3620, 0, 8000, 3000)), ("Activ", (4500, 500, 5000, 1000)), ("pSD", (4500, 500, 5000, 1000))]
    res = check_ties(_synthetic(tmp_path / "s.gds", boxes), kit_cells=[])
    assert not res.ok and "no n-tie in its NWell" in res.problems[0], res.summary()


def _kit_row(ntap1_text=NTAP1_TEXT, ptap1_text=PTAP1_TEXT, ptap1_text_at=(1000, 150)):
    """A row with both of the kit's ties, recognised by their markers, and a diffusion of each
    kind 2 um from them."""
    boxes = [("Activ", (0, 0, 2000, 300)), ("pSD", (0, 0, 2000, 300)), ("Substrate", (0, 0, 2000, 300)),
             ("Activ", (0, 2300, 2000, 2800)),
             ("NWell", (0, 10000, 4000, 14000)), ("Activ", (500, 13000, 3500, 13300)),
             ("Activ", (500, 10500, 3500, 11000)), ("pSD", (500, 10500, 3500, 11000))]
    texts = [("TEXT", ptap1_text, *ptap1_text_at), ("TEXT", ntap1_text, 2000, 13150)]
    return boxes, texts


@pytest.mark.parametrize("ntext, ptext, at, missing", [
    (NTAP1_TEXT, PTAP1_TEXT, (1000, 150), None),
    ("WELL", "SUB!", (1000, 150), None),               # the deck's globs ignore case
    ("well1", PTAP1_TEXT, (1000, 150), "ntap1"),
    (NTAP1_TEXT, "sub", (1000, 150), "ptap1"),
    (NTAP1_TEXT, PTAP1_TEXT, (1000, 5000), "ptap1"),   # the label off its Substrate marker
])
def test_kit_ties_recognised_by_their_markers(tmp_path, ntext, ptext, at, missing):
    boxes, texts = _kit_row(ntext, ptext, at)
    res = check_ties(_synthetic(tmp_path / "k.gds", boxes, texts), kit_cells=["R"])
    if missing is None:
        assert res.ok and len(res.ntap1) == 1 and len(res.ptap1) == 1, res.summary()
    else:
        assert res.problems == [f"row 0 (R): no {missing}"], res.summary()
    assert check_ties(tmp_path / "k.gds", kit_cells=[]).ok     # the distances hold by plain ties


# ---- what cannot be judged ------------------------------------------------------------------------

def test_missing_gds_raises(tmp_path):
    with pytest.raises(TieError, match="no such file"):
        check_ties(tmp_path / "none.gds")


def test_garbled_gds_raises(tmp_path):
    p = tmp_path / "g.gds"
    p.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(TieError, match="cannot be read"):
        check_ties(p)


def test_truncated_column_raises(columns, tmp_path):
    _, gds = columns
    data = gds[1].read_bytes()
    p = tmp_path / "cut.gds"
    p.write_bytes(data[: len(data) // 2])
    with pytest.raises(TieError, match="cannot be read"):
        check_ties(p)


def test_no_rows_raises(tmp_path):
    ly = db.Layout()
    top = ly.create_cell("T")
    top.shapes(ly.layer(*layer("Activ"))).insert(db.Box(0, 0, 1000, 1000))
    write_gds(ly, tmp_path / "r.gds")
    with pytest.raises(TieError, match="no rows"):
        check_ties(tmp_path / "r.gds")


def test_no_diffusion_raises(tmp_path):
    with pytest.raises(TieError, match="nothing to judge"):
        check_ties(_synthetic(tmp_path / "e.gds", [("Metal1", (0, 0, 1000, 1000))]), kit_cells=[])


def test_two_top_cells_raise(tmp_path):
    p = _synthetic(tmp_path / "t.gds", _pair("n+", 0, 1000))
    ly = db.Layout()
    ly.read(str(p))
    ly.create_cell("T2")
    write_gds(ly, p)
    with pytest.raises(TieError, match="2 top cells"):
        check_ties(p)


# ---- the kit's deck on the end-cap's ties: the measured case ------------------------------------

def _widened_ptap1(src: Path, dst: Path) -> Path:
    """The end-cap with its Substrate marker over the whole VSS strip, both halves and end to
    end: no plain ptap left."""
    ly = db.Layout()
    ly.read(str(src))
    c = ly.cell(ENDCAP)
    width = c.bbox(ly.find_layer(*layer("prBoundary"))).width()
    h = row().tap_h // 2
    sh = c.shapes(ly.find_layer(*layer("Substrate")))
    sh.clear()
    sh.insert(db.Box(0, -h, width, h))
    write_gds(ly, dst)
    return dst


def _extract(args):
    gds, rundir = args
    return run_extract(Path(gds), Path(rundir), ENDCAP)


def test_kit_deck_keeps_the_ntap1_and_drops_the_ptap1(columns, tmp_path):
    """Before any simplification the deck extracts the end-cap's ntap1 from VDD to the pMOS bulk
    net and no ptap1 (its substrate is VSS through the plain ptap beside it); with the marker over
    the whole strip the ptap1 is extracted, its SUB on the nMOS bulk net, apart from VSS."""
    cells, _ = columns
    built = cells / f"{ENDCAP}.gds"
    wide = _widened_ptap1(built, tmp_path / f"{ENDCAP}.gds")
    with ProcessPoolExecutor(2) as ex:
        as_built, widened = ex.map(_extract, [(built, tmp_path / "x_built"), (wide, tmp_path / "x_wide")])
    x1, y1, x2, y2 = kit_ties(spec.SLICE_SITES * row().site_w).ntap1       # the whole VDD strip
    area, perim = (x2 - x1) * (y2 - y1) / 1e6, 2 * (x2 - x1 + y2 - y1) / 1000   # um2, um
    nt = re.findall(r"^R\S* VDD (\S+) ntap1 A=([\d.]+)p P=([\d.]+)u", as_built, re.M)
    assert len(nt) == 1 and float(nt[0][1]) == pytest.approx(area) and float(nt[0][2]) == pytest.approx(perim), as_built
    pbulk = set(re.findall(r"^M\S* \S+ \S+ \S+ (\S+) sg13_lv_pmos", as_built, re.M))
    assert pbulk == {nt[0][0]}, as_built
    assert "ptap1" not in as_built, as_built
    pt = re.findall(r"^R\S* VSS (\S+) ptap1 ", widened, re.M)
    nbulk = set(re.findall(r"^M\S* \S+ \S+ \S+ (\S+) sg13_lv_nmos", widened, re.M))
    assert len(pt) == 1 and pt[0] != "VSS" and nbulk == {pt[0]}, widened


def _markers_outside(gds: Path) -> int:
    """Area (nm^2) of the end-cap's Substrate markers outside its own outline (prBoundary)."""
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(ENDCAP)
    outline = db.Region(c.bbox(ly.find_layer(*layer("prBoundary"))))
    return (db.Region(c.shapes(ly.find_layer(*layer("Substrate")))) - outline).area()


def test_ptap1_marker_stays_on_the_endcaps_half_of_the_strip(columns, tmp_path):
    """The VSS strip is shared with the row that abuts the end-cap: the ptap1 marker covers the
    end-cap's half only, so that row's half stays plain ptap (over the whole strip it swallowed a
    driver's only tie and the N = 2 column failed LVS, docs/slice-spec.md); the old drawing, the
    marker over the whole strip, is caught."""
    cells, _ = columns
    built = cells / f"{ENDCAP}.gds"
    assert _markers_outside(built) == 0
    assert _markers_outside(_widened_ptap1(built, tmp_path / f"{ENDCAP}.gds")) > 0


def test_extraction_reader_refuses_what_is_not_a_netlist(tmp_path):
    with pytest.raises(ExtractError, match="exited with code 1"):
        read_extract(tmp_path, "x", 1)
    with pytest.raises(ExtractError, match="no extracted netlist"):
        read_extract(tmp_path, "x", 0)
    (tmp_path / "x_extracted.cir").write_text("* nothing\n")
    with pytest.raises(ExtractError, match="no .SUBCKT"):
        read_extract(tmp_path, "x", 0)
    (tmp_path / "x_extracted.cir").write_text(".SUBCKT x A\nR1 A B ntap1 A=1p P=4u\n")
    with pytest.raises(ExtractError, match="no .SUBCKT"):
        read_extract(tmp_path, "x", 0)
