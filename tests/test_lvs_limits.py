"""The kit's LVS one manufacturing grid past its limits, and the port order of a row cell.

Every case is a damaged copy (the GDS edited with klayout.db and written with write_gds, the
schematic edited as text) of a cell built fresh from source; each copy also gets the kit's DRC (the copies of
one cell side by side in one run, tests/drc_batch.py).
The kit's MOS compare has no W or L tolerance and its rppd compare none on w or l, so one grid
(GRID, 5 nm) either way is past the limit: LVS alone must fail the copy, naming the device and
the parameter with both values; the intact cell (at the limit) passes.

- MOS (nutile_nand2_1, MN0: the nMOS under input A, in series with MN1): the layout's W one grid
  wider and one grid narrower than the schematic's, its L one grid longer and one grid shorter.
  A shorter L breaks SG13G2 layout rules Gat.a and Gat.a1 (the drawn L, 0.13 um, is their
  minimum): that copy is not DRC-clean, the test says so, and LVS still runs on it. The other
  copies are DRC-clean.
- rppd (nutile_cmos2cml_1, the load on OUTP: RLP; RLN is left as it is): the body one grid
  longer and one grid shorter in the layout (the body's PolyRes, SalBlock and HeatRes end moves;
  its head, poly and contacts, moves with it: Rppd.c holds the SalBlock to Cont space at exactly
  0.20 um). The cell's LVS is run_lvs (the CML cells have no Verilog model).
- Ports: A and B exchanged in nutile_nand2_1's `.subckt` line, D and ENABLE in
  nutile_cgcpeff_1's (devices unchanged): the flat compare matches ports by name and passes, the
  port-order wrapper of run_cell_lvs fails naming exactly the two ports; the intact schematics
  pass. An order that cannot be read (no Verilog model, a model without a header, a port whose
  Metal1.pin boxes are gone) fails the cell, naming why.
- Planted bug (tests/patches/lvs_wrapper_dropped.patch): run_cell_lvs without the wrapper passes
  the nand2 copy with A and B exchanged, so these tests catch the wrapper's loss.

A case that does not behave as stated stays in, listed in tests/misses.json (the list `nutile
targets` prints) with its reason; its test checks that it still misbehaves the same way. All kit runs go in parallel processes, one per run."""
import json
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from conftest import jobs
from nutile import netlists
from nutile.cells.library import ALL_CELLS, verilog
from nutile.draw.shapes import write_gds
from nutile.tech.layers import layer
from nutile.tech.rules import R
from nutile.verify.lvs import PortOrderError, verilog_port_order

ROOT = Path(__file__).resolve().parents[1]
GRID = round(R.grid * 1000)                 # nm: the kit's manufacturing grid
NAND = "nutile_nand2_1"
FF = "nutile_cgcpeff_1"
CML = "nutile_cmos2cml_1"
MOS_DEV = ("MN0", "A")                      # nand2's device under test and its gate's input
RES_DEV = ("RLP", "OUTP")                   # the rppd under test and its signal net
SWAPS = {NAND: ("A", "B"), FF: ("D", "ENABLE")}

# case: (parameter, layout minus schematic in grids, the DRC rules the copy breaks)
MOS_CASES = {
    "W+1": ("W", +1, set()),
    "W-1": ("W", -1, set()),
    "L+1": ("L", +1, set()),
    # the drawn L is the minimum of Gat.a and Gat.a1: a gate one grid shorter breaks both; LVS
    # runs still
    "L-1": ("L", -1, {"Gat.a", "Gat.a1"}),
}
RES_CASES = {"l+1": ("l", +1, set()), "l-1": ("l", -1, set())}

# case id -> why it does not behave as stated (its test asserts it still misbehaves so): this
# file's entries of tests/misses.json
MISSES: dict[str, str] = {m["case"]: m["why"] for m in
                          json.loads((Path(__file__).parent / "misses.json").read_text())["misses"]
                          if m["test"] == "tests/test_lvs_limits.py"}


# ---- damage, on copies -----------------------------------------------------------------------

def _load(gds: Path, cell: str):
    ly = db.Layout()
    ly.read(str(gds))
    return ly, ly.cell(cell)


def _region(ly, top, name) -> db.Region:
    return db.Region(top.shapes(ly.layer(*layer(name))))


def _add(ly, top, name, box):
    top.shapes(ly.layer(*layer(name))).insert(box)


def _cut(ly, top, name, box):
    """Remove `box` from the polygons of layer `name` (its texts stay)."""
    shapes = top.shapes(ly.layer(*layer(name)))
    hit = [s for s in shapes.each() if not s.is_text() and s.polygon is not None
           and not (db.Region(s.polygon) & db.Region(box)).is_empty()]
    assert hit, (name, box)
    for s in hit:
        rest = db.Region(s.polygon) - db.Region(box)
        shapes.erase(s)
        shapes.insert(rest)


def _mos_site(ly, top, label):
    """(the nMOS gate under input `label`: GatPoly over n-type Activ, its diffusion's bbox, the x
    span of the gate's own side of that diffusion: halfway to the neighbour gates)."""
    ndiff = _region(ly, top, "Activ") - _region(ly, top, "pSD")
    gates = (_region(ly, top, "GatPoly") & ndiff).merged()
    (x,) = [s.text.x for s in top.shapes(ly.layer(*layer("Metal1.text"))).each() if s.text_string == label]
    (gate,) = [g.bbox() for g in gates.each() if g.bbox().left <= x <= g.bbox().right]
    diff = ndiff.interacting(db.Region(gate)).bbox()
    xs = sorted(g.bbox().center().x for g in gates.each() if diff.overlaps(g.bbox()))
    k = xs.index(gate.center().x)
    half = lambda a, b: (a + b) // 2 // GRID * GRID
    lo = diff.left if k == 0 else half(xs[k - 1], gate.center().x)
    hi = diff.right if k == len(xs) - 1 else half(gate.center().x, xs[k + 1])
    return gate, diff, (lo, hi)


def damage_mos(gds: Path, cell: str, label: str, case: str, out: Path) -> Path:
    """The nMOS under input `label`: W one grid wider/narrower (its own side of the diffusion
    grows or loses one grid at the edge toward the cell's middle), L one grid longer/shorter (its
    gate poly one grid wider or narrower on one side, from the end cap to above the diffusion)."""
    ly, top = _load(gds, cell)
    gate, diff, (lo, hi) = _mos_site(ly, top, label)
    if case == "W+1":
        _add(ly, top, "Activ", db.Box(lo, diff.top, hi, diff.top + GRID))
    elif case == "W-1":
        _cut(ly, top, "Activ", db.Box(lo, diff.top - GRID, hi, diff.top))
    else:
        y1 = diff.bottom - round(R.Gat_c * 1000)           # the end cap's end
        if case == "L+1":
            # up into the gate's contact pad: a strip ending below the pad would leave a notch
            # narrower than Gat.b between it and the pad
            poly = _region(ly, top, "GatPoly").interacting(db.Region(gate))
            pad = (_region(ly, top, "Cont") & poly).bbox()
            _add(ly, top, "GatPoly", db.Box(gate.right, y1, gate.right + GRID, pad.center().y))
        else:
            _cut(ly, top, "GatPoly", db.Box(gate.right - GRID, y1, gate.right, diff.top + round(R.Gat_c * 1000)))
    write_gds(ly, out)
    return out


def _res_body(ly, top, net):
    """The rppd body (PolyRes bbox) whose head poly lies on `net` (labels on Metal1.text)."""
    from nutile.views.lef import connectivity
    l2n, lays = connectivity(ly, top, ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"], ["Metal1"])
    bodies = [p.bbox() for p in _region(ly, top, "PolyRes").each()]
    heads = _region(ly, top, "GatPoly").interacting(_region(ly, top, "PolyRes"))
    found = []
    for b in bodies:
        for h in heads.interacting(db.Region(b.enlarged(1, 0))).each():
            cont = (_region(ly, top, "Cont") & db.Region(h)).bbox()
            n = l2n.probe_net(lays["Cont"], cont.center())
            if n is not None and n.name == net:
                found.append(b)
    assert len(found) == 1, (net, found, bodies)
    return found[0]


def damage_rppd(gds: Path, cell: str, net: str, case: str, out: Path) -> Path:
    """The rppd body on `net` one grid longer or shorter: one end of its PolyRes, SalBlock and
    HeatRes moves one grid, and the head at that end (its poly and contacts) moves with it, since
    SG13G2 layout rules Rppd.c hold the SalBlock to Cont space at exactly 0.20 um. The end moved
    is the one whose head lies farther inside EXTBlock (Rppd.d: EXTBlock encloses the resistor's
    GatPoly by 0.18 um, which the outer heads meet exactly)."""
    ly, top = _load(gds, cell)
    body = _res_body(ly, top, net)
    poly = top.shapes(ly.layer(*layer("GatPoly")))
    ext = _region(ly, top, "EXTBlock").interacting(db.Region(body)).bbox()
    ends = []
    for x, sign in ((body.left, -1), (body.right, 1)):
        (head,) = [s for s in poly.each() if (s.bbox().right if sign < 0 else s.bbox().left) == x
                   and s.bbox().bottom < body.center().y < s.bbox().top]
        room = head.bbox().left - ext.left if sign < 0 else ext.right - head.bbox().right
        ends.append((room, x, sign, head))
    _, x, sign, head = max(ends, key=lambda e: e[0])
    d = sign * (GRID if case == "l+1" else -GRID)          # outward: longer
    for n in ("PolyRes", "SalBlock", "HeatRes"):
        (m,) = [s.bbox() for s in top.shapes(ly.layer(*layer(n))).each()
                if s.bbox().left == body.left and s.bbox().right == body.right]
        (_add if case == "l+1" else _cut)(ly, top, n, db.Box(min(x, x + d), m.bottom, max(x, x + d), m.top))
    conts = top.shapes(ly.layer(*layer("Cont")))
    moved = [s for s in conts.each() if head.bbox().contains(s.bbox().center())] + [head]
    assert len(moved) >= 2
    for s in moved:
        s.transform(db.Trans(d, 0))
    write_gds(ly, out)
    return out


def swap_subckt_ports(text: str, cell: str, a: str, b: str) -> str:
    """The schematic with ports a and b exchanged in the cell's `.subckt` line only."""
    def swap(m):
        f = m.group(0).split()
        i, j = f.index(a), f.index(b)
        f[i], f[j] = f[j], f[i]
        return " ".join(f)
    out, n = re.subn(rf"^\.subckt\s+{cell}\b.*$", swap, text, flags=re.M | re.I)
    assert n == 1 and out != text
    return out


# ---- the runs, one process each -------------------------------------------------------------

def _verdict(r) -> dict:
    parts = {k: (None if v is None else {"ok": v.ok, "detail": v.detail}) for k, v in r.parts.items()}
    return {"ok": r.ok, "detail": r.detail, "parts": parts}


def _cell_lvs(gds, text, rundir, cell, order):
    from nutile.verify.lvs import run_cell_lvs
    return _verdict(run_cell_lvs(gds, text, rundir, cell, order))


def _flat_lvs(gds, text, rundir, cell):
    from nutile.verify.lvs import run_lvs
    r = run_lvs(gds, text, rundir, cell)
    return {"ok": r.ok, "detail": r.detail}


def _drc(kind, copies, rundir):
    """The kit's DRC of every copy of one kind side by side in one run (tests/drc_batch.py):
    [((kind, case, "drc"), rule counts of the markers the copy's box holds)]; a copy that could not
    be placed or a run that cannot be read raises."""
    from drc_batch import errors_of, run_batch
    return [((kind, case, "drc"), e) for case, e in errors_of(run_batch(copies, rundir)).items()]


def _planted(gds, text, work):
    """run_cell_lvs of the patched copy (the wrapper dropped) on `gds` against `text`."""
    from patching import patched_copy, run_patched
    copy = patched_copy("lvs_wrapper_dropped", Path(work) / "copy")
    code = (f"import json\nfrom nutile.verify.lvs import run_cell_lvs\n"
            f"r = run_cell_lvs({str(gds)!r}, {text!r}, {str(Path(work) / 'lvs')!r}, {NAND!r}, {str(verilog(NAND))!r})\n"
            f"print(json.dumps({{'ok': r.ok, 'detail': r.detail}}))\n")
    p = run_patched(copy, code)
    assert p.returncode == 0, p.stderr
    return json.loads(p.stdout.strip().splitlines()[-1])


def _run(job):
    key, fn, args = job
    return key, fn(*args)


def _batch(batch):
    return [_run(j) for j in batch]


@pytest.fixture(scope="module")
def runs(request, tmp_path_factory):
    """Every kit run of this file, one process each, `jobs()` at a time. The rppd runs need no row
    cell: they go first, one after another on one worker, while the row cells are built (the
    cells_dir fixture: its flip-flop alone keeps one core busy for minutes)."""
    from nutile.cells import cml_cells
    w = tmp_path_factory.mktemp("lvs_limits")
    cml_cells.build(CML, w / "cml")
    cml = w / "cml" / f"{CML}.gds"
    rcopies = {"intact": cml}
    for case in RES_CASES:
        rcopies[case] = damage_rppd(cml, CML, RES_DEV[1], case, w / "res" / case / f"{CML}.gds")
    res_jobs = [(("res", "drc"), _drc, ("res", rcopies, w / "res" / "drc"))]
    for case, g in rcopies.items():
        res_jobs.append((("res", case, "lvs"), _flat_lvs, (g, netlists.load(CML), w / "res" / case / "lvs", CML)))
    with ProcessPoolExecutor(jobs()) as ex:
        first = ex.submit(_batch, res_jobs)
        cells_dir = request.getfixturevalue("cells_dir")
        nand, ff = cells_dir / f"{NAND}.gds", cells_dir / f"{FF}.gds"
        jobs_ = []
        copies = {"intact": nand}
        for case in MOS_CASES:
            copies[case] = damage_mos(nand, NAND, MOS_DEV[1], case, w / "mos" / case / f"{NAND}.gds")
        jobs_.append((("mos", "drc"), _drc, ("mos", copies, w / "mos" / "drc")))
        for case, g in copies.items():
            jobs_.append((("mos", case, "lvs"), _cell_lvs, (g, netlists.load(NAND), w / "mos" / case / "lvs",
                                                           NAND, verilog(NAND))))
        for cell, (a, b) in SWAPS.items():
            g, text = cells_dir / f"{cell}.gds", netlists.load(cell)
            jobs_.append((("swap", cell), _cell_lvs, (g, swap_subckt_ports(text, cell, a, b), w / "swap" / cell,
                                                     cell, verilog(cell))))
        jobs_.append((("intact", FF), _cell_lvs, (ff, netlists.load(FF), w / "intact" / FF, FF, verilog(FF))))
        # orders that cannot be read
        bad_v = w / "order" / "no_header.v"
        bad_v.parent.mkdir(parents=True)
        bad_v.write_text(verilog(NAND).read_text().replace("module", "modul"))
        nopin = _without_pin_boxes(nand, NAND, "B", w / "order" / "nopin" / f"{NAND}.gds")
        for key, g, order in (("no model", nand, w / "order" / "none.v"), ("no header", nand, bad_v),
                              ("no pin box", nopin, verilog(NAND))):
            jobs_.append((("order", key), _cell_lvs, (g, netlists.load(NAND), w / "order" / key.replace(" ", "_"),
                                                      NAND, order)))
        jobs_.append((("planted",), _planted, (nand, swap_subckt_ports(netlists.load(NAND), NAND, *SWAPS[NAND]),
                                               w / "planted")))
        jobs_.sort(key=lambda j: j[0][0] not in ("swap", "intact"))      # the flip-flop's runs first
        out = dict(ex.map(_run, jobs_))
        out.update(first.result())
    for kind in ("res", "mos"):                 # the batches' verdicts, one per copy
        out.update(out.pop((kind, "drc")))
    # every verdict in one file beside the copies, to read after the run
    (w / "verdicts.json").write_text(json.dumps({" / ".join(k): v for k, v in out.items()}, indent=1) + "\n")
    return out


def _without_pin_boxes(gds: Path, cell: str, port: str, out: Path) -> Path:
    """A copy whose Metal1.pin boxes of `port` are gone (its label and wiring stay)."""
    from nutile.views.lef import pin_shapes
    boxes = set(pin_shapes(gds, cell)[0][port])
    ly, top = _load(gds, cell)
    shapes = top.shapes(ly.layer(*layer("Metal1.pin")))
    gone = [s for s in shapes.each() if s.is_box() and s.box in boxes]
    assert len(gone) == len(boxes) >= 1
    for s in gone:
        shapes.erase(s)
    write_gds(ly, out)
    return out


def _check(case: str, cond: bool, got):
    """A listed miss must still misbehave; any other case must behave."""
    if case in MISSES:
        assert not cond, f"{case} is listed as a miss ({MISSES[case]}) but now behaves: {got}"
    else:
        assert cond, got


# ---- the port order itself --------------------------------------------------------------------

def _lef_pins() -> dict[str, list[str]]:
    out, cur = {}, None
    for line in (ROOT / "views" / "nutile.lef").read_text().splitlines():
        w = line.split()
        if w[:1] == ["MACRO"]:
            cur = out.setdefault(w[1], [])
        elif w[:1] == ["PIN"] and cur is not None:
            cur.append(w[1])
    return out


@pytest.mark.parametrize("cell", ALL_CELLS)
def test_reference_order_is_the_header_then_supplies_and_fits_schematic_and_lef(cell):
    order = verilog_port_order(verilog(cell), cell)
    assert order[-2:] == ["VDD", "VSS"]
    header = re.search(r"module\s+\w+\s*\(([^)]*)\)", verilog(cell).read_text()).group(1)
    assert order[:-2] == [re.findall(r"\w+", p)[-1] for p in header.split(",")]
    sub = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", netlists.load(cell), re.M | re.I).group(1).split()
    assert sub == order, (sub, order)
    assert sorted(_lef_pins()[cell]) == sorted(order), _lef_pins()[cell]


def test_header_order_is_read_in_both_styles_and_garbled_headers_refused(tmp_path):
    v = tmp_path / "m.v"
    v.write_text("// m: made up\nmodule m (D, CLK, ENABLE, Q);\n  input D, CLK, ENABLE;\n  output reg Q;\nendmodule\n")
    assert verilog_port_order(v, "m") == ["D", "CLK", "ENABLE", "Q", "VDD", "VSS"]
    v.write_text("module m (input wire B, input A, output [0:0] Y);\nendmodule\n")
    assert verilog_port_order(v) == ["B", "A", "Y", "VDD", "VSS"]
    for text, why in (("modul m (A, Y);\n", "no module header"), ("module m (A, A, Y);\n", "twice"),
                      ("module m (A, VDD, Y);\n", "VDD"), ("module m ();\n", "not one port name"),
                      ("module n (A, Y);\n", "module n, not m")):
        v.write_text(text)
        with pytest.raises(PortOrderError, match=why):
            verilog_port_order(v, "m")
    with pytest.raises(PortOrderError, match="no Verilog model"):
        verilog_port_order(tmp_path / "none.v")


# ---- the verdicts -----------------------------------------------------------------------------

def test_intact_cells_pass(runs):
    for key in (("mos", "intact", "lvs"), ("intact", FF), ("res", "intact", "lvs")):
        assert runs[key]["ok"], (key, runs[key]["detail"])
    for key in (("mos", "intact", "drc"), ("res", "intact", "drc")):
        assert runs[key] == {}, (key, runs[key])


DEVICE_LINE = r"device {dev} \({cls}, layout \$\d+\): {par} {lay:g} \(layout\) vs {sch:g} \(schematic\)"


def schematic_value(cell: str, dev: str, par: str) -> float:
    """A device parameter (um) as the cell's schematic gives it."""
    (v,) = re.findall(rf"^{dev}\s.*\b{par}=([0-9.]+)u\b", netlists.load(cell), re.M | re.I)
    return float(v)


def _device_case(r: dict, detail: str, cell: str, dev: str, cls: str, par: str, grids: int) -> bool:
    """LVS failed; `detail` names `dev` and `par` with the layout's and the schematic's values,
    and no other device or parameter is named (the rest match)."""
    sch = schematic_value(cell, dev, par)
    line = DEVICE_LINE.format(dev=dev, cls=cls, par=par, lay=round(sch + grids * GRID / 1000, 4), sch=sch)
    named = set(re.findall(r"device (\w+) \([^)]*\): (\w+) ", r["detail"]))
    return not r["ok"] and re.search(line, detail) is not None and named == {(dev, par)}


@pytest.mark.parametrize("case", MOS_CASES)
def test_mos_one_grid_off_fails_lvs_naming_device_and_parameter(runs, case):
    par, grids, _ = MOS_CASES[case]
    r = runs["mos", case, "lvs"]
    _check(f"mos {case}", r["parts"]["cell"] is not None and
           _device_case(r, r["parts"]["cell"]["detail"], NAND, MOS_DEV[0], "sg13_lv_nmos", par, grids), r)


@pytest.mark.parametrize("case", MOS_CASES)
def test_mos_copies_drc_clean_where_the_damage_allows(runs, case):
    errors = runs["mos", case, "drc"]
    _check(f"mos {case} drc", set(errors) == MOS_CASES[case][2], errors)


@pytest.mark.parametrize("case", RES_CASES)
def test_rppd_one_grid_off_fails_lvs_naming_resistor_and_length(runs, case):
    par, grids, _ = RES_CASES[case]
    r = runs["res", case, "lvs"]
    _check(f"res {case}", _device_case(r, r["detail"], CML, RES_DEV[0], "rppd", par, grids), r)


@pytest.mark.parametrize("case", RES_CASES)
def test_rppd_copies_drc_clean(runs, case):
    errors = runs["res", case, "drc"]
    _check(f"res {case} drc", set(errors) == RES_CASES[case][2], errors)


@pytest.mark.parametrize("cell", list(SWAPS))
def test_ports_exchanged_in_subckt_line_fail_naming_them(runs, cell):
    a, b = SWAPS[cell]
    r = runs["swap", cell]
    named = re.findall(r"port (\w+) \(layout\) matched to (\w+) \(schematic\)", r["detail"])
    # the flat compare meets ports by name and passes; the wrapper names exactly the two ports
    _check(f"swap {cell}", not r["ok"] and r["parts"]["cell"]["ok"] and r["parts"]["ports"] is not None
           and not r["parts"]["ports"]["ok"] and sorted(named) == sorted([(a, b), (b, a)]), r)


@pytest.mark.parametrize("key,why", [("no model", r"port order: no Verilog model"),
                                     ("no header", r"port order: no_header\.v: no module header"),
                                     ("no pin box", r"port order: port B without a Metal1\.pin box")])
def test_order_that_cannot_be_read_fails(runs, key, why):
    r = runs["order", key]
    _check(f"order {key}", not r["ok"] and r["parts"] == {"cell": None, "ports": None}
           and re.search(why, r["detail"]) is not None, r)


def test_planted_bug_wrapper_dropped_passes_the_swapped_ports(runs):
    """With the wrapper compare gone (the patched copy), nand2 with A and B exchanged passes: the
    port-order tests above would catch the loss."""
    r = runs["planted",]
    _check("planted", r["ok"] and not runs["swap", NAND]["ok"], r)
