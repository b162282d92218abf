"""Planted damage: each damaged copy of a good cell must be caught by DRC, LVS or simulation."""
import klayout.db as db

from nutile import netlists
from nutile.bench.corners import SIGNOFF
from nutile.cells.library import verilog
from nutile.tech.layers import layer
from nutile.tech.row import row
from nutile.tech.rules import R
from nutile.verify.drc import run_drc
from nutile.verify.extract import magic_extract
from nutile.verify.lvs import run_lvs
from nutile.verify.simcheck import check
from nutile.draw.shapes import write_gds


def _load(path):
    ly = db.Layout()
    ly.read(str(path))
    return ly, ly.top_cell()


def _li(ly, name):
    return ly.layer(*layer(name))


def _good(cells_dir, cell):
    return cells_dir / f"{cell}.gds"          # the session's fresh build; damaged copies go to tmp


def test_metal1_space_below_rule_fails_drc(cells_dir, tmp_path):
    gds = _good(cells_dir, "nutile_inv_1")
    ly, top = _load(gds)
    m1 = _li(ly, "Metal1")
    # a Metal1 bar that stops M1.b minus 0.05 um short of the VSS rail
    t = row()
    gap = round(R.M1_b * 1000) - 50
    y0 = t.rail_w // 2 + gap
    top.shapes(m1).insert(db.Box(t.site_w, y0, 2 * t.site_w, y0 + 300))
    bad = tmp_path / "bad.gds"
    write_gds(ly, bad)
    assert run_drc(bad, tmp_path / "drc").errors.get("M1.b", 0) >= 1


def test_only_gate_contact_removed_fails_lvs(cells_dir, tmp_path):
    cell = "nutile_inv_1"
    gds = _good(cells_dir, cell)
    ly, top = _load(gds)
    cont, poly = _li(ly, "Cont"), _li(ly, "GatPoly")
    on_poly = db.Region(top.shapes(cont)) & db.Region(top.shapes(poly))
    assert on_poly.count() == 1                     # the input's only contact
    for s in list(top.shapes(cont).each()):
        if db.Region(s.polygon).interacting(on_poly).count():
            top.shapes(cont).erase(s)
    bad = tmp_path / "bad.gds"
    write_gds(ly, bad)
    assert not run_lvs(bad, netlists.load(cell), tmp_path / "lvs", cell).ok


def test_nand2_inputs_swapped_fails_lvs(cells_dir, tmp_path):
    cell = "nutile_nand2_1"
    gds = _good(cells_dir, cell)
    ly, top = _load(gds)
    txt = _li(ly, "Metal1.text")
    swap = {"A": "B", "B": "A"}
    for s in list(top.shapes(txt).each()):
        if s.text_string in swap:
            s.text_string = swap[s.text_string]
    bad = tmp_path / "bad.gds"
    write_gds(ly, bad)
    res = run_lvs(bad, netlists.load(cell), tmp_path / "lvs", cell)
    assert not res.ok and "port A" in res.detail


def test_inner_node_cut_fails_lvs_and_simulation(cells_dir, tmp_path):
    cell = "nutile_clkbuf_2"                        # xb: the inner node between the two stages
    gds = _good(cells_dir, cell)
    ly, top = _load(gds)
    act, gate, cont = _li(ly, "Activ"), _li(ly, "GatPoly"), _li(ly, "Cont")
    sd = (db.Region(top.shapes(act)) - db.Region(top.shapes(gate))).merged()
    spots = db.Region([db.Box(s.text.x - 1, s.text.y - 1, s.text.x + 1, s.text.y + 1)
                       for s in top.shapes(act).each() if s.is_text() and s.text_string == "xb"])
    xb_diff = sd.interacting(spots)
    assert xb_diff.count() >= 2                     # the first stage's n and p drains
    # cut the first stage's output from the node: every contact on xb's diffusions goes
    for s in list(top.shapes(cont).each()):
        if not db.Region(s.polygon).interacting(xb_diff).is_empty():
            top.shapes(cont).erase(s)
    bad = tmp_path / "bad.gds"
    write_gds(ly, bad)
    assert not run_lvs(bad, netlists.load(cell), tmp_path / "lvs", cell).ok
    ex = magic_extract(bad, cell, tmp_path / "pex")
    assert not check(ex.text, cell, ex.ports, verilog(cell), SIGNOFF[0], tmp_path / "sim").ok
