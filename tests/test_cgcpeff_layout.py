"""Planted faults in the CGCPEFF layout: each must be caught."""
import klayout.db as db
import pytest

from nutile.bench import ff
from nutile.bench.seu import devices
from nutile.draw.shapes import write_gds
from nutile.tech.layers import layer
from nutile.tech.row import row
from nutile.verify.extract import magic_extract
from nutile.verify.floating import LEAK
from nutile.verify.spacing import check, measure
import json

from nutile.cells.library import IN_PROGRESS

CELL = "nutile_cgcpeff_1"


def _load(path):
    ly = db.Layout()
    ly.read(str(path))
    return ly, ly.cell(CELL)


def test_spacing_one_track_short_fails_the_check(cells_dir, tmp_path):
    claimed = json.loads((cells_dir / f"{CELL}.json").read_text())["storage_spacing_claimed_nm"]
    pairs = [tuple(k.split("-")) for k in claimed]
    assert measure(cells_dir / f"{CELL}.gds", CELL, pairs) == claimed
    # write one diffusion piece of X one track nearer to QI than placed: one diffusion column (two
    # grid columns) sideways, or one Metal1 track up/down, whichever lands clear of other
    # diffusions. The piece leaves its place and takes its label along; the other pieces of X keep
    # theirs (the check refuses a source/drain piece without its label).
    t = row()
    tries = [(2 * t.site_w, 0), (-2 * t.site_w, 0), (0, t.m1_pitch), (0, -t.m1_pitch)]
    ly, top = _load(cells_dir / f"{CELL}.gds")
    x_labels = [(s.text.x, s.text.y) for s in top.shapes(ly.layer(*layer("Activ"))).each()
                if s.is_text() and s.text_string == "X"]
    for (x0, y0), (dx, dy) in ((p, d) for p in x_labels for d in tries):
        ly, top = _load(cells_dir / f"{CELL}.gds")
        act, gate = ly.layer(*layer("Activ")), ly.layer(*layer("GatPoly"))
        sd = (db.Region(top.shapes(act)) - db.Region(top.shapes(gate))).merged()
        piece = sd.interacting(db.Region(db.Box(x0 - 1, y0 - 1, x0 + 1, y0 + 1)))
        rest = db.Region(top.shapes(act)) - piece
        for s in list(top.shapes(act).each()):
            if not s.is_text() or (s.text_string == "X" and (s.text.x, s.text.y) == (x0, y0)):
                top.shapes(act).erase(s)
        top.shapes(act).insert(rest + piece.moved(dx, dy))
        top.shapes(act).insert(db.Text("X", db.Trans(x0 + dx, y0 + dy)))
        bad = tmp_path / f"bad_{x0}_{y0}_{dx}_{dy}.gds"
        write_gds(ly, bad)
        try:
            got = measure(bad, CELL, pairs)
        except ValueError:
            continue                       # landed on another net's diffusion: try another way
        if got["X-QI"] < claimed["X-QI"]:
            ok, detail = check(bad, CELL, claimed)
            assert not ok and "X-QI" in detail, detail
            return
    pytest.fail("no one-track move of X toward QI found clear of other diffusions")


def test_enable_cut_from_the_nor_fails_the_sleep_test(cells_dir, tmp_path):
    """Only meaningful on a cell whose healthy layout sleeps (see IN_PROGRESS)."""
    assert CELL not in IN_PROGRESS, f"{CELL} is in progress ({IN_PROGRESS.get(CELL)}): its healthy layout does not sleep"
    ly, top = _load(cells_dir / f"{CELL}.gds")
    cont, poly = ly.layer(*layer("Cont")), ly.layer(*layer("GatPoly"))
    m1 = db.Region(top.shapes(ly.layer(*layer("Metal1"))))
    en = next(s.text for s in top.shapes(ly.layer(*layer("Metal1.text"))).each() if s.text_string == "ENABLE")
    en_m1 = m1.interacting(db.Region(db.Box(en.x - 1, en.y - 1, en.x + 1, en.y + 1)))
    gate_cuts = db.Region(top.shapes(cont)) & db.Region(top.shapes(poly))
    # the NOR's ENABLE input gates a pMOS too (MI1P_B); MZS, also on ENABLE, is an nMOS alone
    pch = db.Region(top.shapes(ly.layer(*layer("Activ")))) & db.Region(top.shapes(ly.layer(*layer("NWell"))))
    nor_poly = db.Region(top.shapes(poly)).merged().interacting(pch)
    cut = gate_cuts.interacting(en_m1).interacting(nor_poly)
    assert cut.count() >= 1
    for s in list(top.shapes(cont).each()):
        if db.Region(s.polygon).interacting(cut).count():
            top.shapes(cont).erase(s)
    bad = tmp_path / "bad.gds"
    write_gds(ly, bad)
    ex = magic_extract(bad, CELL, tmp_path / "pex")
    # the cut gate: the one net that only MOS gates touch (no source, drain or port); it floats
    devs = devices(ex.text)
    driven = {n for _, d, _, s in devs for n in (d, s)} | {p.lower() for p in ex.ports}
    floating = sorted({g for _, _, g, _ in devs} - driven)
    assert len(floating) == 1, f"the cut left {floating} floating, wanted one gate net"
    # caught only by a simulation that runs to the end (a SimError fails this test) and gives a
    # result the function bench rejects: at the level ngspice's operating point leaves the
    # floating gate at, and with the gate held (1 Tohm, as nutile.verify.floating does) at each
    # rail. At VSS the NOR passes the clock: the cell must fail by capturing while ENABLE is high.
    cycles = ff.function_cycles(True)
    for level in (None, "VSS", "VDD"):
        text = ex.text if level is None else \
            ex.text.replace(".ends", f"Rtie {floating[0]} {level} {LEAK}\n.ends", 1)
        dut = ff.cgcpeff(text, tuple(ex.ports))
        r = ff.function(dut, "tt", tmp_path / f"sim_{level}", cycles)
        assert r["compared"] == r["edges"] == len(cycles)
        assert not r["pass"], f"the cell still works with ENABLE cut from its NOR (gate at {level})"
        if level == "VSS":
            bad_edges = {int(e.split()[1]) for e in r["errors"]}
            assert all(cycles[k][1] == 1 for k in bad_edges), (r["errors"], cycles)



@pytest.fixture(scope="module")
def kpex_run(cells_dir, tmp_path_factory):
    """klayout-pex (2.5D, CC) on the built cell, internal nets named from the schematic."""
    from nutile.netlists import load
    from nutile.verify.kpex import kpex_extract
    d = tmp_path_factory.mktemp("kpex")
    return kpex_extract(cells_dir / f"{CELL}.gds", CELL, d, load(CELL)), d


def test_kpex_extraction_names_nets_and_works_at_tt_and_ss(kpex_run, tmp_path):
    """The second extractor: its netlist captures at rising edges and sleeps at tt and ss."""
    from concurrent.futures import ProcessPoolExecutor
    ex, _ = kpex_run
    for net in ("Z", "X", "QI", "QBI", "CKB", "n1"):
        assert f" {net} " in ex.text, net
    assert sum(1 for l in ex.text.splitlines() if l.startswith("C")) > 50     # coupling caps kept
    dut = ff.cgcpeff(ex.text, tuple(ex.ports))
    with ProcessPoolExecutor(2) as p:
        res = list(p.map(ff.function, [dut, dut], ["tt", "ss"], [tmp_path / "tt", tmp_path / "ss"]))
    for r in res:
        assert r["pass"], r["errors"]


def test_kpex_naming_refuses_a_netlist_that_is_not_the_schematic(kpex_run):
    # the raw kpex netlist named against a schematic with MN1's gate moved from Z to CLK: Z no
    # longer matches uniquely, and the naming must refuse rather than guess
    import re
    from nutile.netlists import load
    from nutile.verify.kpex import KpexError, name_nets
    _, d = kpex_run
    raw = next((d / "kpex").glob(f"*/{CELL}_k25d_pex_netlist.spice")).read_text()
    ports = re.search(r"^\.SUBCKT \S+ (.*)$", raw, re.M).group(1).split()
    assert name_nets(load(CELL), raw, ports)                   # the real schematic names it
    bad = re.sub(r"^MN1 X Z n1 ", "MN1 X CLK n1 ", load(CELL), flags=re.M)
    assert bad != load(CELL)
    with pytest.raises(KpexError):
        name_nets(bad, raw, ports)
