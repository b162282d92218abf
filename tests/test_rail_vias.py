"""Row cells under the platform's power grid: OpenROAD's pdngen lays the ihp-sg13g2 platform's own
pdn.tcl on a small floorplan; the via stack it drops where a strap crosses a Metal1 rail goes on
both rails of every row cell, in abutted R0/MX rows with every cell drawn and mirrored, at every
site position (nutile.verify.railvia), and the kit's DRC finds nothing.

- The stack's pads are the ones nutile.tech.powergrid derives the keep-out band from (Metal2 and
  Metal3 reach from the rail's centre line, the follow-pin width is the row template's rail).
- The CML leaves, on the same template and router, under the same stacks: clean too.
- Planted on copies of the array, one placed nutile_nand2_1 (which draws no Metal2 or Metal3)
  damaged while every other placement stays intact: a Metal2 or a Metal3 bar one manufacturing
  grid inside its band, next to the VSS rail or next to the VDD rail, fails under M2.b / M3.b,
  every marker located in that placed cell and naming it; the same four bars with their edge on
  the band's edge, together in one copy, pass.
- The stack's reader on damaged copies of pdngen's DEF (no strap, no Via1 in the stack, cut short,
  empty) and pdngen on a platform whose pdn.tcl is garbled fail, naming the reason; the band's
  reader fails without FLOW_HOME or the platform's files.
"""
import shutil
from concurrent.futures import ProcessPoolExecutor

import klayout.db as db
import pytest

from array_damage import damage
from conftest import jobs
from nutile.cells.library import ALL_CELLS
from nutile.tech import powergrid
from nutile.tech.row import row
from nutile.tech.rules import R
from nutile.verify.abut import locate, slots
from nutile.verify.drc import run_drc
from nutile.verify.railvia import RailViaError, build_array, pdngen, read_stack

GRID = round(R.grid * 1000)
VICTIM = "nutile_nand2_1"          # no Metal2 or Metal3 of its own: a bar is the only one there
RULE = {"Metal2": "M2.b", "Metal3": "M3.b"}
CASES = [(m, rail) for m in RULE for rail in ("VSS", "VDD")]


def bar(metal: str, rail: str, gap_nm: int, width_nm: int) -> dict:
    """A bar on `metal`, Mn_a tall, a site in from both cell edges, its edge `gap_nm` from the
    centre line of the `rail` rail (in the cell's own coordinates)."""
    t = row()
    h = round(R.Mn_a * 1000)
    y0 = gap_nm if rail == "VSS" else t.height - gap_nm - h
    return {metal: [db.Box(t.site_w // 2, y0, width_nm - t.site_w // 2, y0 + h)]}


@pytest.fixture(scope="module")
def stack(tmp_path_factory):
    return read_stack(pdngen(tmp_path_factory.mktemp("pdngen")))


def _victims(placed, n):
    """n placements of VICTIM as drawn (R0 rows' first half), in different rows."""
    out, rows = [], set()
    for s in placed:
        if s.cell == VICTIM and s.row not in rows and s.index < len(ALL_CELLS):
            out.append(s)
            rows.add(s.row)
    assert len(out) >= n, out
    return out[:n]


@pytest.fixture(scope="module")
def arrays(cells_dir, stack, tmp_path_factory):
    d = tmp_path_factory.mktemp("railvia")
    intact = build_array({c: cells_dir / f"{c}.gds" for c in ALL_CELLS}, stack, d / "intact.gds")
    placed = slots(intact)
    w = round(placed[[s.cell for s in placed].index(VICTIM)].box.width() * 1000)
    band = {m: powergrid.keepout(m) for m in RULE}
    at = _victims(placed, len(CASES))
    gds = {"intact": intact}
    for (metal, rail), slot in zip(CASES, at):
        gds[metal, rail] = damage(intact, slot, bar(metal, rail, band[metal] - GRID, w), d / f"in_{metal}_{rail}.gds")
    edge = intact
    for (metal, rail), slot in zip(CASES, at):           # the four bars at the band's edge, one copy
        edge = damage(edge, slot, bar(metal, rail, band[metal], w), d / f"edge_{metal}_{rail}.gds")
    gds["edge"] = edge
    # one KLayout thread per run (as the abutment test: the kit deck crashed now and then with more)
    with ProcessPoolExecutor(min(jobs(), len(gds))) as ex:
        res = dict(zip(gds, ex.map(run_drc, gds.values(), [d / f"drc_{i}" for i in range(len(gds))])))
    return {"slots": placed, "victims": dict(zip(CASES, at)), "gds": gds, "res": res}


def test_stack_pads_are_the_bands_derivation(stack):
    t = row()
    assert powergrid.followpin_width() == t.rail_w
    for metal in RULE:
        assert stack.reach(metal) == powergrid.pad_half(metal), metal
        assert powergrid.keepout(metal) == stack.reach(metal) + round(R.Mn_b * 1000), metal
    assert stack.reach("Metal2") > stack.reach("Metal3")   # the two pads differ: each band is its own
    assert 0 <= stack.phase < t.site_w


def test_every_row_cell_clean_under_the_rail_vias(arrays):
    placed = arrays["slots"]
    for c in ALL_CELLS:
        assert sum(s.cell == c for s in placed) >= 2 * 2 * 2, c      # R0 and MY, in R0 and MX rows
    res = arrays["res"]["intact"]
    assert res.errors == {}, res.errors


@pytest.mark.parametrize("metal,rail", CASES)
def test_one_grid_inside_the_band_fails_naming_the_cell(arrays, metal, rail):
    res, slot = arrays["res"][metal, rail], arrays["victims"][metal, rail]
    assert set(res.errors) == {RULE[metal]}, res.errors
    where = locate(res, slots(arrays["gds"][metal, rail]))
    assert len(where) == res.total
    assert all(rule == RULE[metal] and [(s.row, s.index, s.cell) for s in ss] ==
               [(slot.row, slot.index, VICTIM + "_damaged")] for rule, ss in where), \
        [(rule, [s.name for s in ss]) for rule, ss in where]


def test_at_the_band_edge_passes(arrays):
    assert arrays["res"]["edge"].errors == {}


def test_every_cml_leaf_clean_under_the_rail_vias(cells_dir, stack, tmp_path):
    """The CML leaves are drawn on the same row template and routed by the same router: under the
    same stacks they are clean too (their LEF, views/nutile_cml.lef, lets a block place them)."""
    from nutile.cells import cml_cells
    gds = build_array({c: cells_dir / f"{c}.gds" for c in cml_cells.CML_CELLS}, stack, tmp_path / "cml.gds")
    assert {s.cell for s in slots(gds)} == set(cml_cells.CML_CELLS)
    res = run_drc(gds, tmp_path / "drc")
    assert res.errors == {}, res.errors


# ---- the stack's reader and the band's reader on damaged input ---------------------------------

@pytest.fixture(scope="module")
def def_file(tmp_path_factory):
    return pdngen(tmp_path_factory.mktemp("pdngen_def"))


def _without(text, word):
    return "\n".join(l for l in text.splitlines() if word not in l) + "\n"


def _without_placements(text, via):
    """The DEF with every placement of the vias named `via`* taken out of its special net (the
    via definitions stay; a statement's closing ';' stays on the line before)."""
    out = []
    for l in text.splitlines():
        if l.strip().startswith("NEW") and f" {via}" in l:
            if l.rstrip().endswith(";"):
                out[-1] += " ;"
            continue
        out.append(l)
    return "\n".join(out) + "\n"


@pytest.mark.parametrize("name,edit,reason", [
    ("no_strap", lambda t: _without(t, "SHAPE STRIPE ( "), r"no TopMetal1 strap"),
    ("no_via1", lambda t: _without_placements(t, "via1_2_"), r"no Via1 where the strap"),
    ("cut_short", lambda t: t[:len(t) // 3], r"no (TopMetal1 strap|Metal1 follow-pin rail)|cannot read"),
    ("empty", lambda t: "", r"no UNITS"),
])
def test_stack_reader_refuses_a_damaged_def(def_file, tmp_path, name, edit, reason):
    assert read_stack(def_file).shapes["Via1"].count() > 0
    bad = tmp_path / f"{name}.def"
    bad.write_text(edit(def_file.read_text()))
    with pytest.raises(RailViaError, match=reason):
        read_stack(bad)


def _platform_copy(tmp_path, pdn_text):
    src = powergrid.platform_dir()
    dst = tmp_path / powergrid.PLATFORM
    (dst / "lef").mkdir(parents=True)
    for f in ("lef/sg13g2_tech.lef", "lef/sg13g2_stdcell.lef", "sg13g2.map"):
        shutil.copy(src / f, dst / f)
    (dst / "pdn.tcl").write_text(pdn_text)
    return tmp_path


def test_pdngen_fails_on_a_garbled_pdn(tmp_path, monkeypatch):
    good = (powergrid.platform_dir() / "pdn.tcl").read_text()
    flow = _platform_copy(tmp_path, good.replace("add_pdn_stripe", "add_pdn_stripes", 1))
    monkeypatch.setenv("FLOW_HOME", str(flow))
    with pytest.raises(RailViaError, match=r"openroad pdngen: exit"):
        pdngen(tmp_path / "run")


def test_band_reader_needs_the_platform(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(powergrid.PlatformError, match="FLOW_HOME is not set"):
        powergrid.platform_dir()
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(powergrid.PlatformError, match="lacks pdn.tcl, lef/sg13g2_tech.lef"):
        powergrid.platform_dir()


@pytest.mark.parametrize("name,edit,reason", [
    ("no_followpin", lambda t: t.replace("-followpins", ""), r"0 Metal1 follow-pin stripes"),
    ("no_width", lambda t: t.replace("-width {0.44}", "-width {}"), r"no readable -width"),
    ("no_connect", lambda t: t.replace("add_pdn_connect -grid {grid} -layers {Metal1", "add_pdn_connect -grid {grid} -layers {Metal2"),
     r"0 add_pdn_connect from Metal1"),
])
def test_band_reader_refuses_a_garbled_pdn(tmp_path, monkeypatch, name, edit, reason):
    good = (powergrid.platform_dir() / "pdn.tcl").read_text()
    bad = edit(good)
    assert bad != good
    monkeypatch.setenv("FLOW_HOME", str(_platform_copy(tmp_path, bad)))
    powergrid._pdn_text.cache_clear()
    try:
        with pytest.raises(powergrid.PlatformError, match=reason):
            powergrid.followpin_width()
            powergrid.stack_top()
    finally:
        powergrid._pdn_text.cache_clear()
