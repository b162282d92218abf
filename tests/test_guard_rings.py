"""Guard rings placed by the solver (nutile.solve.place, the ring stage), drawn (nutile.draw.guard),
claimed (nutile.cells.rings) and measured on the GDS (nutile.verify.rings, sign-off's
ring_signoff): on nutile_cgcpeff_1 built with rings (as `make rings`), intact and on damaged copies (a ring opened by one
grid, a ring one grid narrower than claimed, a ring claimed around a diffusion it does not
enclose, a pair claimed separated that is not), and on a small latch built here with a ring of
each kind, which the kit's DRC must pass."""
import copy
import json

import klayout.db as db
import pytest

from nutile.cells import library
from nutile.draw.shapes import write_gds
from nutile.tech.guard import guard, ring_boxes
from nutile.tech.layers import layer
from nutile.tech.row import row, nm
from nutile.tech.rules import R
from nutile.verify.drc import run_drc
from nutile.verify.signoff import ring_signoff

CELL = "nutile_cgcpeff_1"
GRID = 5


def _rec(ringed_dir):
    return json.loads((ringed_dir / f"{CELL}.json").read_text())


def _damaged(ringed_dir, tmp_path, cut: db.Box) -> object:
    """A copy of the flip-flop's GDS with Activ removed inside `cut`."""
    ly = db.Layout()
    ly.read(str(ringed_dir / f"{CELL}.gds"))
    top = ly.cell(CELL)
    li = ly.layer(*layer("Activ"))
    reg = db.Region(top.shapes(li)) - db.Region(cut)
    texts = [s.text for s in top.shapes(li).each() if s.is_text()]
    top.shapes(li).clear()
    top.shapes(li).insert(reg)
    for t in texts:
        top.shapes(li).insert(t)
    out = tmp_path / f"{CELL}.gds"
    write_gds(ly, out)
    return out


def _bar(rec):
    """The first ring's kind and its bar box (nm) as the template places it."""
    t, g = row(), guard()
    r = rec["guard_rings"][0]
    left, right = round(r["left_um"] * 1000) // t.site_w, round(r["right_um"] * 1000) // t.site_w

    class Ring:
        kind = r["kind"]
    Ring.left, Ring.right = left, right
    return r["kind"], ring_boxes(Ring)[-1]


# ---- the template --------------------------------------------------------------------------

def test_template_follows_the_rules():
    """Bars and ties as wide as the tap strip; each bar clears the gate pads beside it by Gat.d
    and the moved well edge by NW.f / NW.e; the other row's fingers keep NW.c / NW.d."""
    t, g = row(), guard()
    assert g.tie_w == t.tap_h >= nm(R.Act_a)
    pe = nm(R.Cnt_a) // 2 + nm(R.Cnt_d)
    p_lo, p_hi = g.bar["p"]
    assert p_lo - (t.track_y(g.gate_track["p", "n"]) + pe) >= nm(R.Gat_d)
    assert (t.track_y(g.gate_track["p", "p"]) - pe) - p_hi >= nm(R.Gat_d)
    assert g.well_y["p"] - p_hi >= nm(R.NW_f)
    assert (t.p_top - g.other_cap) - g.well_y["p"] >= nm(R.NW_c)
    n_lo, n_hi = g.bar["n"]
    assert (t.track_y(g.gate_track["n", "p"]) - pe) - n_hi >= nm(R.Gat_d)
    assert n_lo - g.well_y["n"] >= nm(R.NW_e)
    assert g.well_y["n"] - (t.n_bot + g.other_cap) >= nm(R.NW_d)


# ---- the flip-flop as built ----------------------------------------------------------------

def test_flipflop_has_rings_and_every_sensitive_pair_is_claimed(ringed_dir):
    rec = _rec(ringed_dir)
    assert rec["guard_rings"] and rec["guard_ring_claims"]
    assert sorted((p["row"], p["a"], p["b"]) for p in rec["guard_ring_pairs"]) == sorted(
        (r, a, b) for r, prs in library.RING_PAIRS[CELL].items() for a, b in prs)


def test_intact_flipflop_rings_measure_as_claimed(ringed_dir):
    got = ring_signoff(ringed_dir / f"{CELL}.gds", CELL, _rec(ringed_dir))
    assert got["ok"], got["problems"]


def test_ring_opened_by_one_grid_fails(ringed_dir, tmp_path):
    rec = _rec(ringed_dir)
    kind, bar = _bar(rec)
    xm = (bar.left + bar.right) // 2 // GRID * GRID
    g = _damaged(ringed_dir, tmp_path, db.Box(xm, bar.bottom - 1, xm + GRID, bar.top + 1))
    got = ring_signoff(g, CELL, rec)
    assert not got["ok"] and any("no closed" in p for p in got["problems"]), got["problems"]


def test_ring_one_grid_narrower_than_claimed_fails(ringed_dir, tmp_path):
    rec = _rec(ringed_dir)
    kind, bar = _bar(rec)
    # the bar's side away from the ringed row, one grid thinner along its whole length
    cut = (db.Box(bar.left - 1, bar.top - GRID, bar.right + 1, bar.top + 1) if kind == "p"
           else db.Box(bar.left - 1, bar.bottom - 1, bar.right + 1, bar.bottom + GRID))
    got = ring_signoff(_damaged(ringed_dir, tmp_path, cut), CELL, rec)
    want = f"ring width {guard().tie_w - GRID} nm measured, {guard().tie_w} nm claimed"
    assert not got["ok"] and any(want in p for p in got["problems"]), got["problems"]


def test_ring_claimed_around_a_diffusion_it_does_not_enclose_fails(ringed_dir):
    rec = copy.deepcopy(_rec(ringed_dir))
    claimed = {(c["net"], c["kind"]) for c in rec["guard_ring_claims"]}
    net = next(n for n in ("Z", "CK0", "CKB", "Q", "QN") if (n, "p") not in claimed)
    rec["guard_ring_claims"].append({"net": net, "kind": "p", "width_nm": guard().tie_w, "gap_nm": 330})
    got = ring_signoff(ringed_dir / f"{CELL}.gds", CELL, rec)
    assert not got["ok"] and any(f"{net}: no closed p ring" in p for p in got["problems"]), got["problems"]


@pytest.mark.parametrize("which", [0, -1])
def test_pair_claimed_the_other_way_fails(ringed_dir, which):
    """One pair's claim turned over (the first and the last, in turn) fails; the others pass."""
    rec = copy.deepcopy(_rec(ringed_dir))
    p = rec["guard_ring_pairs"][which]
    p["separated"] = not p["separated"]
    got = ring_signoff(ringed_dir / f"{CELL}.gds", CELL, rec)
    assert not got["ok"] and len(got["problems"]) == 1 and f"({p['a']}, {p['b']})" in got["problems"][0], got


def test_record_without_claims_fails(ringed_dir):
    rec = copy.deepcopy(_rec(ringed_dir))
    del rec["guard_ring_claims"]
    assert not ring_signoff(ringed_dir / f"{CELL}.gds", CELL, rec)["ok"]


def test_garbled_gds_cannot_be_judged(ringed_dir, tmp_path):
    bad = tmp_path / f"{CELL}.gds"
    bad.write_bytes(b"not a gds")
    got = ring_signoff(bad, CELL, _rec(ringed_dir))
    assert not got["ok"] and got["problems"][0].startswith("cannot judge"), got


# ---- a latch built here: the rings pass the kit's DRC --------------------------------------

LATCH = """.subckt t_latch D G Q QB VDD VSS
MPA Q QB VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MNA Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MPB QB Q VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MNB QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MT Q G D VSS sg13_lv_nmos w=0.30u l=0.13u
.ends t_latch
"""


@pytest.mark.parametrize("row, kind", [("n", "p"), ("p", "n")])
def test_latch_ring_passes_drc_and_measures_as_claimed(tmp_path, monkeypatch, row, kind):
    """A latch whose (Q, QB) pair is sensitive in one row gets a ring of that row's kind around one
    of them; the kit's DRC passes it and its ring measures as claimed. (The routing limit is short:
    only the rings are judged here.)"""
    monkeypatch.setitem(library.RING_PAIRS, "t_latch", {row: [("Q", "QB")]})
    rec = library.build("t_latch", tmp_path, netlist_text=LATCH, place_limit=5, route_limit=10, rings=True)
    assert [r["kind"] for r in rec["guard_rings"]] == [kind], rec["guard_rings"]
    assert [p["separated"] for p in rec["guard_ring_pairs"]] == [True], rec["guard_ring_pairs"]
    got = ring_signoff(tmp_path / "t_latch.gds", "t_latch", rec)
    assert got["ok"], got["problems"]
    drc = run_drc(tmp_path / "t_latch.gds", tmp_path / "drc")
    assert drc.clean, drc.errors


# ---- between rows of kit cells: the rings' moved well edge and the kit's generated nBuLay ----

def test_ringed_flipflop_between_kit_rows_breaks_nbl_and_the_product_does_not(ringed_dir, cells_dir, tmp_path):
    """The kit deck generates nBuLay under NWell wider than 3 um (two rows' wells merged across a
    shared VDD rail) and checks it (NBL.a, NBL.b). The rings move the flip-flop's well edge, so
    between rows of kit cells (nutile.verify.abut.build_kit_rows) the ringed cell breaks those
    rules (the reason `make cells` builds it without rings, reports/rings.md), and the cell as
    `make cells` builds it, with a straight well edge, is clean there."""
    from nutile.verify.abut import build_kit_rows
    got = {}
    for name, d in (("ringed", ringed_dir), ("product", cells_dir)):
        g = build_kit_rows(CELL, d / f"{CELL}.gds", tmp_path / name / "kit_rows.gds")
        got[name] = run_drc(g, tmp_path / name / "drc")
    assert got["product"].clean, got["product"].errors
    assert not got["ringed"].clean and set(got["ringed"].errors) <= {"NBL.a", "NBL.b"}, got["ringed"].errors
