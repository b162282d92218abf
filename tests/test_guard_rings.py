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
    and the moved well edge by NW.f / NW.e; every finger within its cap clears its gate contact
    by Cnt.e, the other row's fingers keep NW.c / NW.d from the moved well edge; the raised well
    edge stays within nutile.verify.nbl's bound."""
    from nutile.verify.nbl import well_bound
    t, g = row(), guard()
    assert g.tie_w == t.tap_h >= nm(R.Act_a)
    assert all(nm(R.Act_a) <= hi - lo <= g.tie_w for lo, hi in g.bar.values())
    pe = nm(R.Cnt_a) // 2 + nm(R.Cnt_d)
    clear = nm(R.Cnt_a) // 2 + nm(R.Cnt_e)
    p_lo, p_hi = g.bar["p"]
    assert p_lo - (g.gate_y["p", "n"] + pe) >= nm(R.Gat_d)
    assert (g.gate_y["p", "p"] - pe) - p_hi >= nm(R.Gat_d)
    assert g.well_y["p"] - p_hi >= nm(R.NW_f)
    assert g.well_y["p"] <= g.well_max == well_bound()
    assert g.gate_y["p", "n"] - clear >= t.n_bot + g.cap["p", "n"]
    assert (t.p_top - g.cap["p", "p"]) - max(g.well_y["p"] + nm(R.NW_c), g.gate_y["p", "p"] + clear) >= 0
    n_lo, n_hi = g.bar["n"]
    assert (g.gate_y["n", "p"] - pe) - n_hi >= nm(R.Gat_d)
    assert n_lo - (g.gate_y["n", "n"] + pe) >= nm(R.Gat_d)
    assert n_lo - g.well_y["n"] >= nm(R.NW_e)
    assert t.p_top - g.cap["n", "p"] >= g.gate_y["n", "p"] + clear
    assert min(g.well_y["n"] - nm(R.NW_d), g.gate_y["n", "n"] - clear) >= t.n_bot + g.cap["n", "n"]


def test_ring_pads_cover_their_contact_and_keep_m1_space():
    """Each pad option of a ringed column's gate contacts covers two tracks and the contact, and
    its Metal1 keeps M1.b from every track it does not cover: on the off-grid nMOS contact of a
    p ring too."""
    from nutile.solve.terminals import ring_pads
    t, g = row(), guard()

    class F:
        def __init__(self, w):
            self.w, self.g = w, "A"

    class D:
        def __init__(self, w):
            self.finger = F(w)

    class Col:
        x = 1

    cap = max(t.m1_w // 2, nm(R.Cnt_a) // 2 + nm(R.M1_c1))
    for kind in ("p", "n"):
        Col.n, Col.p = D(g.cap[kind, "n"]), D(g.cap[kind, "p"])
        for r, net, opts, y in ring_pads(Col, kind):
            assert opts and y == g.gate_y[kind, r]
            for a, b in opts:
                lo = min(t.track_y(a) - t.m1_w // 2, y - cap)
                hi = max(t.track_y(b) + t.m1_w // 2, y + cap)
                assert b == a + 1 and lo <= y <= hi
                for j in t.tracks:
                    if j not in (a, b):
                        assert (t.track_y(j) + t.m1_w // 2 + nm(R.M1_b) <= lo
                                or t.track_y(j) - t.m1_w // 2 - nm(R.M1_b) >= hi), (kind, r, (a, b), j)
    # the p ring's ringed nMOS cap is its contact's: one finger 10 nm wider does not clear it
    Col.n, Col.p = D(g.cap["p", "n"] + 10), D(g.cap["p", "p"])
    with pytest.raises(ValueError):
        ring_pads(Col, "p")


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
    w = min(guard().tie_w, bar.height())
    want = f"ring width {w - GRID} nm measured, {w} nm claimed"
    assert not got["ok"] and any(want in p for p in got["problems"]), got["problems"]


def test_ring_claimed_around_a_diffusion_it_does_not_enclose_fails(ringed_dir):
    rec = copy.deepcopy(_rec(ringed_dir))
    claimed = {(c["net"], c["kind"]) for c in rec["guard_ring_claims"]}
    net = next(n for n in ("Z", "CK0", "CKB", "Q", "QN") if (n, "p") not in claimed)
    lo, hi = guard().bar["p"]
    rec["guard_ring_claims"].append({"net": net, "kind": "p", "width_nm": min(guard().tie_w, hi - lo), "gap_nm": 330})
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

def test_ringed_flipflop_between_kit_rows_is_clean(ringed_dir, tmp_path):
    """The kit deck generates nBuLay from NWell (two rows' wells merged across a shared VDD rail)
    and checks it (NBL.a, NBL.b). The p ring's raised well edge stays within nutile.verify.nbl's
    bound, so the flip-flop as `make cells` builds it, with its rings, is clean between rows of
    kit cells (nutile.verify.abut.build_kit_rows: beside sg13g2_dfrbpq_1, the kit's highest well
    edge). The bound itself is tested under the kit's DRC in tests/test_nbl.py."""
    from nutile.verify.abut import build_kit_rows
    g = build_kit_rows(CELL, ringed_dir / f"{CELL}.gds", tmp_path / "kit_rows.gds")
    got = run_drc(g, tmp_path / "drc")
    assert got.clean, got.errors


def test_p_ring_well_edge_past_the_kit_cut_breaks_nbl_between_kit_rows(ringed_dir, tmp_path):
    """A copy of the flip-flop whose NWell over every p ring is cut back one grid past where the
    merged well beside the kit's highest well edge is cut by the deck's generation
    (2 x row height - kit_well_floor - 2 x the deck's shrink + one grid): between rows of kit
    cells the kit's DRC flags NBL.b, and the copy alone is clean (only the neighbour shows it)."""
    from nutile.verify.abut import build_kit_rows
    from nutile.verify.nbl import gen_shrink, kit_well_floor
    t, g = row(), guard()
    edge = 2 * t.height - kit_well_floor() - 2 * gen_shrink() + GRID
    assert edge > g.well_y["p"]
    rec = _rec(ringed_dir)
    ly = db.Layout()
    ly.read(str(ringed_dir / f"{CELL}.gds"))
    top = ly.cell(CELL)
    li = ly.layer(*layer("NWell"))
    well = db.Region(top.shapes(li))
    for r in rec["guard_rings"]:
        if r["kind"] == "p":
            a, b = round(r["left_um"] * 1000), round(r["right_um"] * 1000)
            well -= db.Region(db.Box(a - g.well_reach, t.well_y, b + g.well_reach, edge))
    top.shapes(li).clear()
    top.shapes(li).insert(well.merged())
    copy_gds = tmp_path / "copy" / f"{CELL}.gds"
    copy_gds.parent.mkdir()
    write_gds(ly, copy_gds)
    assert run_drc(copy_gds, tmp_path / "drc_cell").clean
    got = run_drc(build_kit_rows(CELL, copy_gds, tmp_path / "kit_rows.gds"), tmp_path / "drc")
    assert set(got.errors) == {"NBL.b"}, got.errors
