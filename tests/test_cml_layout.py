"""CML cells through the layout engine (nutile.cells.cml_cells): every cell rebuilt from its
schematic, the kit's DRC (run_drc.py --no_density) with zero errors and the kit's LVS against the
schematic (written as source, never derived from the layout); planted faults, each caught: the converter's differential inputs swapped
in the layout (LVS, and the extracted chain captures inverted data), a load resistor's signal head
cut from its wire (LVS), a load resistor of another length in the schematic (LVS). Matched pairs:
common-centroid A B B A units with dummy poly at both ends, claimed by the build and found in the
GDS (a missing dummy and an off-centre claim are caught; a declared pair that is no pair is refused).
The clock driver, CMOS logic, matches its Verilog model on its extraction at tt and ss; a copy
with its output inverted does not.
Every check runs in its own process (the cores this run may use)."""
import os
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from nutile import netlists
from nutile.bench.corners import SIGNOFF
from nutile.cells.cml_cells import CML_CELLS, MATCHED, build
from nutile.draw.shapes import write_gds
from nutile.tech.layers import layer

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "test" / "cml"
WORK = BUILD / "checks"
CONVERTER = "nutile_cml2cmos_1"
DRIVER = "nutile_cmos2cml_1"
# the differential inputs whose labels the damaged copies exchange
DIFF_INPUTS = {"nutile_cml2cmos_1": ("INP", "INN"), "nutile_cml_clkentry": ("CKP", "CKN")}

def _jobs():
    return len(os.sched_getaffinity(0))


def _load(gds, cell):
    ly = db.Layout()
    ly.read(str(gds))
    return ly, ly.cell(cell)


# ---- planted faults (layout side) ----------------------------------------------------------

def swap_labels(gds: Path, cell: str, a: str, b: str, out: Path) -> int:
    """The layout with the texts of nets a and b exchanged (pins and net labels); returns how many."""
    ly, top = _load(gds, cell)
    n = 0
    for name in ("Metal1.text", "Activ"):
        for s in top.shapes(ly.layer(*layer(name))).each():
            if s.is_text() and s.text_string in (a, b):
                s.text_string = b if s.text_string == a else a
                n += 1
    write_gds(ly, out)
    return n


def cut_resistor_head(gds: Path, cell: str, out: Path) -> int:
    """The layout with the contacts of one signal head (not strapped to VDD) of a resistor removed:
    the leftmost such head. A resistor head is a contact on the resistor's poly; returns how many
    contacts went."""
    ly, top = _load(gds, cell)
    li = {n: ly.layer(*layer(n)) for n in ("Cont", "GatPoly", "Metal1", "PolyRes")}
    m1 = db.Region(top.shapes(li["Metal1"]))
    bb = top.bbox()
    vdd_m1 = m1.interacting(db.Region(db.Box(bb.left, bb.top - 100, bb.right, bb.top)))
    res_poly = db.Region(top.shapes(li["GatPoly"])).interacting(db.Region(top.shapes(li["PolyRes"])))
    heads = (db.Region(top.shapes(li["Cont"])) & res_poly).not_interacting(vdd_m1)
    first = min(heads.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)).bbox()
    col = heads.interacting(db.Region(db.Box(first.left, bb.bottom, first.right, bb.top)))
    n = 0
    for s in list(top.shapes(li["Cont"]).each()):
        if not db.Region(s.polygon).interacting(col).is_empty():
            top.shapes(li["Cont"]).erase(s)
            n += 1
    write_gds(ly, out)
    return n


# ---- the checks, one process each ----------------------------------------------------------

def _drc(cells):
    """The kit's DRC of every CML cell side by side in one run (tests/drc_batch.py): {cell:
    rule counts of the markers its box holds}; a cell that could not be placed or a run that cannot
    be read raises."""
    from drc_batch import errors_of, run_batch
    return errors_of(run_batch({c: BUILD / f"{c}.gds" for c in cells}, WORK / "drc"))


def _lvs(cell, gds=None, text=None, tag="lvs"):
    from nutile.verify.lvs import run_lvs
    r = run_lvs(gds or BUILD / f"{cell}.gds", text or netlists.load(cell), WORK / cell / tag, cell)
    return {"ok": r.ok, "detail": r.detail}


def _lvs_swapped(cell):
    a, b = DIFF_INPUTS[cell]
    bad = WORK / cell / "swapped" / f"{cell}.gds"
    n = swap_labels(BUILD / f"{cell}.gds", cell, a, b, bad)
    return dict(_lvs(cell, bad, tag="lvs_swapped"), labels=n)


def _lvs_head_cut(cell):
    bad = WORK / cell / "head_cut" / f"{cell}.gds"
    n = cut_resistor_head(BUILD / f"{cell}.gds", cell, bad)
    return dict(_lvs(cell, bad, tag="lvs_head_cut"), contacts=n)


def _lvs_other_length(cell, dev):
    import re
    text = netlists.load(cell)
    bad, n = re.subn(rf"^({dev}\s.*\bl=)([0-9.]+)u", lambda m: f"{m.group(1)}{float(m.group(2)) + 0.4:.2f}u",
                     text, flags=re.M)
    assert n == 1
    return _lvs(cell, text=bad, tag="lvs_other_length")


def _chain(swapped: bool):
    """The chain bench (nutile.bench.cml) with every routed CML cell replaced by its Magic
    extraction; `swapped`: the converter's extraction comes from the label-swapped layout."""
    from nutile.bench import cml
    from nutile.verify.extract import magic_extract
    from nutile.verify.pexres import bench_subckt
    tag = "swapped" if swapped else "good"
    nets = cml.schematic_nets()
    for cell in ("nutile_cml2cmos_1", "nutile_cml_clkentry", "nutile_clkdrv_20", "nutile_cmos2cml_1",
                 "nutile_cml_bias"):
        gds = BUILD / f"{cell}.gds"
        if swapped and cell == CONVERTER:
            gds = WORK / cell / "swapped_pex" / f"{cell}.gds"
            swap_labels(BUILD / f"{cell}.gds", cell, *DIFF_INPUTS[cell], gds)
        d = WORK / "chain" / tag / cell
        ex = magic_extract(gds, cell, d)
        nets[cell] = bench_subckt(ex, nets[cell], d)
    r = cml.chain(nets, "tt", WORK / "chain" / tag / "sim", 1e9, nbits=31)
    return {k: r[k] for k in ("errors", "inverted", "pass", "eye_width")}


def _run(job):
    name, fn, args = job
    return name, fn(*args)


@pytest.fixture(scope="module")
def checks():
    with ProcessPoolExecutor(_jobs()) as ex:
        recs = list(ex.map(build, CML_CELLS, [BUILD] * len(CML_CELLS)))
    jobs = [("drc", _drc, (CML_CELLS,))]
    jobs += [(("lvs", c), _lvs, (c,)) for c in CML_CELLS]
    jobs += [(("swapped", c), _lvs_swapped, (c,)) for c in DIFF_INPUTS]
    jobs += [(("head_cut", DRIVER), _lvs_head_cut, (DRIVER,)),
             (("other_length", DRIVER), _lvs_other_length, (DRIVER, "RLP")),
             (("chain", "good"), _chain, (False,)), (("chain", "swapped"), _chain, (True,)),
             ("endcap_gate", _lvs, ("nutile_endcap", None, netlists.load("nutile_endcap").replace(
                 "MNC VSS HI VSS VSS", "MNC VSS VSS VSS VSS"), "lvs_endcap_gate"))]
    jobs.sort(key=lambda j: j[0][0] != "chain")          # the longest first
    with ProcessPoolExecutor(_jobs()) as ex:
        res = dict(ex.map(_run, jobs))
    res["build"] = {r["cell"]: r for r in recs}
    return res


@pytest.mark.parametrize("cell", CML_CELLS)
def test_drc_clean(checks, cell):
    assert checks["drc"][cell] == {}, checks["drc"][cell]


@pytest.mark.parametrize("cell", CML_CELLS)
def test_lvs_pass(checks, cell):
    assert checks["lvs", cell]["ok"], checks["lvs", cell]["detail"]


def test_solver_answers(checks):
    for cell, r in checks["build"].items():
        assert r["place"]["status"] in ("OPTIMAL", "FEASIBLE") and r["route"]["status"] in ("OPTIMAL", "FEASIBLE"), r


def test_endcap_fills_the_slice_and_keeps_gates_off_the_rails(checks):
    """The end-cap is one slice wide (it closes the column edge to edge) and no MOS gate of it is
    a supply: the decap's gates hang on the tie-high/tie-low pair."""
    from nutile.column import spec
    from nutile.netlists.parse import parse
    cell = "nutile_endcap"
    assert checks["build"][cell]["width_sites"] == spec.SLICE_SITES, checks["build"][cell]
    sub = parse(netlists.load(cell), cell)
    assert sub.mos and all(m.g not in ("VDD", "VSS") for m in sub.mos), sub.mos


def test_endcap_decap_gate_on_the_rail_fails_lvs(checks):
    """Planted: the schematic's nMOS decap gate on VSS instead of HI; the layout is right."""
    assert not checks["endcap_gate"]["ok"], checks["endcap_gate"]["detail"]


@pytest.mark.parametrize("cell", [DRIVER, CONVERTER, "nutile_cml_clkentry"])
def test_matched_loads_side_by_side(checks, cell):
    """The load pair (the driver's RLP and RLN, the converters' RL1 and RL2): equal bodies on one
    line, less than a body apart, the same way round (their VDD heads on the same side)."""
    ly, top = _load(BUILD / f"{cell}.gds", cell)
    bodies = sorted((p.bbox() for p in db.Region(top.shapes(ly.layer(*layer("PolyRes")))).each()),
                    key=lambda b: b.left)
    assert len(bodies) == 2
    a, b = bodies
    assert (a.width(), a.height(), a.bottom) == (b.width(), b.height(), b.bottom)
    assert 0 < b.left - a.right < a.width()
    # the VDD straps (Metal1 from a head to the rail) stand at the same end of both bodies
    m1 = db.Region(top.shapes(ly.layer(*layer("Metal1"))))
    rail = db.Region(db.Box(top.bbox().left, top.bbox().top - 300, top.bbox().right, top.bbox().top))
    vdd_m1 = m1.interacting(rail)
    ends = []
    for body in (a, b):
        left = db.Region(db.Box(body.left - 700, body.bottom, body.left, body.top))
        right = db.Region(db.Box(body.right, body.bottom, body.right + 700, body.top))
        ends.append(("left" if not (vdd_m1 & left).is_empty() else "") +
                    ("right" if not (vdd_m1 & right).is_empty() else ""))
    assert ends[0] == ends[1] and ends[0] in ("left", "right"), ends


@pytest.mark.parametrize("cell", list(DIFF_INPUTS))
def test_swapped_inputs_fail_lvs(checks, cell):
    r = checks["swapped", cell]
    a, b = DIFF_INPUTS[cell]
    assert r["labels"] >= 2
    assert not r["ok"] and f"port {a}" in r["detail"], r


def test_resistor_head_cut_fails_lvs(checks):
    r = checks["head_cut", DRIVER]
    assert r["contacts"] >= 1 and not r["ok"], r


def test_resistor_length_is_compared(checks):
    assert not checks["other_length", DRIVER]["ok"]


def test_extracted_chain_captures_and_swapped_inputs_invert(checks):
    good, bad = checks["chain", "good"], checks["chain", "swapped"]
    assert good["errors"] == 0 and good["pass"], good
    assert bad["inverted"], bad


def test_same_inputs_same_gds(checks, tmp_path):
    build(DRIVER, tmp_path)
    assert (tmp_path / f"{DRIVER}.gds").read_bytes() == (BUILD / f"{DRIVER}.gds").read_bytes()


def test_width_limit_names_the_constraint(checks, tmp_path):
    from nutile.solve.report import SolveError
    w = checks["build"][DRIVER]["width_sites"]
    with pytest.raises(SolveError, match=rf"INFEASIBLE.*failing constraint set: width <= {w - 1} sites"):
        build(DRIVER, tmp_path / "o", max_sites=w - 1)
    assert not (tmp_path / "o").exists()
    assert build(DRIVER, tmp_path / "o", max_sites=w)["width_sites"] == w


@pytest.mark.parametrize("cell", [CONVERTER, "nutile_cml_clkentry"])
def test_resistors_beside_the_pmos_lie_in_the_substrate(checks, cell):
    """A cell with resistors and pMOS (the converters): no resistor shape within NWell, every pMOS
    Activ inside NWell by NW.c (solve.resistors.pmos_gap), the NWell pieces over the pMOS joined to
    the ntap strip's."""
    from nutile.tech.rules import R
    ly, top = _load(BUILD / f"{cell}.gds", cell)
    reg = {n: db.Region(top.shapes(ly.layer(*layer(n)))) for n in ("NWell", "PolyRes", "EXTBlock", "SalBlock",
                                                                   "Activ", "pSD", "GatPoly")}
    nw = reg["NWell"].merged()
    assert len(list(nw.each())) == 1, "one NWell: the pMOS pieces join the ntap strip's"
    for n in ("PolyRes", "EXTBlock", "SalBlock"):
        assert (reg[n] & nw).is_empty(), n
    h = top.bbox().top
    p_act = (reg["Activ"] & reg["pSD"]) & db.Region(db.Box(top.bbox().left, h // 2, top.bbox().right, h - 400))
    p_act = p_act - reg["GatPoly"]
    assert not p_act.is_empty()
    assert (p_act - nw.sized(-round(R.NW_c * 1000))).is_empty(), "pMOS Activ closer than NW.c to the NWell edge"


def test_resistor_off_the_band_is_refused(tmp_path):
    from nutile.netlists.parse import NetlistError
    text = netlists.load(DRIVER)
    bad = {"bulk": text.replace("RLP VDD OUTP VSS rppd", "RLP VDD OUTP VDD rppd"),
           "model": text.replace("RLP VDD OUTP VSS rppd", "RLP VDD OUTP VSS rsil"),
           "head on VSS": text.replace("RLP VDD OUTP VSS rppd", "RLP VSS OUTP VSS rppd")}
    for why, t in bad.items():
        with pytest.raises(NetlistError):
            build(DRIVER, tmp_path / why, netlist_text=t)
        assert not (tmp_path / why).exists(), why


@pytest.fixture(scope="module")
def extracted_nets(checks, tmp_path_factory):
    """Every CML leaf extracted by Magic (resistor bodies folded), dropped in for its schematic."""
    from nutile.bench import cml, cml_post
    nets = cml.schematic_nets()
    for cell, p in cml_post.extracted(BUILD, tmp_path_factory.mktemp("cml_pex")).items():
        nets[cell] = Path(p).read_text()
    return nets


@pytest.mark.parametrize("corner", SIGNOFF)
def test_extracted_cml_cells_reach_the_spec(extracted_nets, corner, tmp_path):
    """After extraction, at tt and ss: the driver's swing in SWING_RANGE and its common mode; both
    converters meet their stated figures (nutile.bench.cml.converter_misses: full CMOS levels,
    gain, internal swing, tail within TAIL_TOL, input common-mode range; the clock path's edges
    within CLK_EDGE_MAX; the duty is judged from the report by nutile targets); the bias cell sets
    every tail; the end-cap decouples (ENDCAP_C_MIN) and barely leaks."""
    from nutile.bench import cml
    from nutile.column import spec
    nets = extracted_nets
    assert all("_pex" in nets[c] for c in ("nutile_cmos2cml_1", "nutile_cml2cmos_1", "nutile_cml_clkentry",
                                          "nutile_clkdrv_20", "nutile_cml_bias", "nutile_endcap"))
    r = cml.dc_driver(nets, corner, tmp_path / "drv")
    lo, hi = spec.SWING_RANGE
    assert lo <= r["swing_p"] <= hi and lo <= r["swing_n"] <= hi, r
    assert abs(r["vcm"] - r["vcm_nominal"]) < 0.03, r
    assert abs(r["itail"] / r["itail_nominal"] - 1) <= spec.TAIL_TOL, r
    for cell in ("nutile_cml2cmos_1", "nutile_cml_clkentry"):
        c = cml.dc_converter(nets, corner, tmp_path / cell, cell=cell)
        cm = cml.dc_common_mode(nets, corner, tmp_path / cell / "cm", cell=cell)
        ed = cml.edges(nets, corner, tmp_path / cell / "edges", cell)
        # every stated figure but the duty, which nutile targets judges from reports/cml.md (the
        # clock path's is a listed figure not met)
        misses = [m for m in cml.converter_misses(cell, c, cm, ed, extracted=True) if m[0] != "duty"]
        assert misses == [], (cell, c, cm, ed)
    b = cml.dc_bias(nets, corner, tmp_path / "bias")
    assert abs(b["vbias"] - b["viref"]) < 1e-3 and 0.3 < b["vbias"] < 0.9, b
    e = cml.dc_endcap(nets, corner, tmp_path / "endcap")
    assert e["cdecap"] >= spec.ENDCAP_C_MIN and 0 <= e["idut"] <= spec.ENDCAP_LEAK_MAX, e


CLKDRV = "nutile_clkdrv_20"


def _output_inverted(text: str, cell: str) -> str:
    """A copy of the extracted netlist whose `cell` drives its output through one more inverter."""
    head = f".subckt {cell} "
    assert text.count(head) == 1 and text.count(f".ends {cell}") == 1
    text = text.replace(head, f".subckt {cell}_kept ").replace(f".ends {cell}", f".ends {cell}_kept")
    return text + (f"\n.subckt {cell} A X VDD VSS\nXkept A n VDD VSS {cell}_kept\n"
                   "XNI X n VSS VSS sg13_lv_nmos w=2.56u l=0.13u\nXPI X n VDD VDD sg13_lv_pmos w=3.52u l=0.13u\n"
                   f".ends {cell}\n")


@pytest.mark.parametrize("corner", SIGNOFF)
def test_clock_driver_matches_its_model_after_extraction(extracted_nets, corner, tmp_path):
    """nutile_clkdrv_20, CMOS logic, against its Verilog model (nutile.verify.simcheck, every
    input vector both ways) on its Magic extraction at tt and ss; a copy with its output inverted
    differs from the model in every vector. Its leaf-LEF directions are the model's."""
    from nutile.cells.cml_cells import DIRECTIONS
    from nutile.cells.library import verilog
    from nutile.verify.simcheck import check, verilog_ports
    _, ins, outs = verilog_ports(verilog(CLKDRV))
    assert DIRECTIONS[CLKDRV] == {**{p: "INPUT" for p in ins}, **{p: "OUTPUT" for p in outs}}
    text = extracted_nets[CLKDRV]
    ports = next(l.split()[2:] for l in text.splitlines() if l.startswith(f".subckt {CLKDRV} "))
    r = check(text, CLKDRV, ports, verilog(CLKDRV), corner, tmp_path / "ok")
    assert r.ok and r.compared == r.vectors == 3, r
    bad = check(_output_inverted(text, CLKDRV), CLKDRV, ports, verilog(CLKDRV), corner, tmp_path / "inv")
    assert len(bad.mismatches) == bad.vectors == 3, bad


# ---- matched pairs (solve.blockplace.matched_pair) -----------------------------------------

@pytest.mark.parametrize("cell", sorted(MATCHED))
def test_matched_pairs_are_common_centroid_with_dummies(checks, cell):
    """Every declared pair of the cell: in its build record and found in the GDS, A B B A units
    with equal centroids, a real gate at every claimed finger, a dummy poly at both ends."""
    from nutile.verify import matching
    rec = checks["build"][cell]["matched_pairs"]
    assert sorted(rec) == sorted(f"{a}~{b}" for a, b in MATCHED[cell]), rec
    assert matching.check(BUILD / f"{cell}.gds", cell, rec) == []


def test_matching_check_finds_a_missing_dummy_and_a_moved_finger(checks, tmp_path):
    """Planted: the converter's GDS with one dummy poly erased; its record with one finger of MN1
    moved one gate pitch (an off-centre claim). Each is reported."""
    import copy
    from nutile.verify import matching
    rec = checks["build"][CONVERTER]["matched_pairs"]
    pair = rec["MN1~MN2"]
    ly, top = _load(BUILD / f"{CONVERTER}.gds", CONVERTER)
    x = round(pair["dummy_x_um"][0] * 1000)
    li = ly.layer(*layer("GatPoly"))
    gone = 0
    for s in list(top.shapes(li).each()):
        b = s.bbox()
        if b.left < x < b.right and b.top < 3780 // 2:
            top.shapes(li).erase(s)
            gone += 1
    assert gone == 1
    write_gds(ly, tmp_path / "no_dummy.gds")
    found = matching.check(tmp_path / "no_dummy.gds", CONVERTER, rec)
    assert any("no dummy poly" in p for p in found), found
    moved = copy.deepcopy(rec)
    moved["MN1~MN2"]["gate_x_um"]["MN1"][0] -= 0.96
    found = matching.check(BUILD / f"{CONVERTER}.gds", CONVERTER, moved)
    assert any("centroids differ" in p for p in found), found


def test_a_pair_that_is_not_a_pair_is_refused(tmp_path):
    """Declared pairs must be one kind, size and length and share exactly one diffusion net."""
    from nutile.netlists.parse import NetlistError
    text = netlists.load(CONVERTER)
    bad = {"size": (text.replace("MN2 S1P INN TAIL1 VSS sg13_lv_nmos w=2.00u", "MN2 S1P INN TAIL1 VSS sg13_lv_nmos w=3.00u"),
                    (("MN1", "MN2"),)),
           "no_shared_net": (text.replace("MN2 S1P INN TAIL1 VSS", "MN2 S1P INN VSS VSS"), (("MN1", "MN2"),)),
           "kind": (text, (("MN1", "MP2"),)),
           "unknown": (text, (("MN1", "MN9"),)),
           "twice": (text, (("MN1", "MN2"), ("MN2", "MN1")))}
    assert bad["size"][0] != text and bad["no_shared_net"][0] != text, "the planted edits found no line"
    for why, (t, pairs) in bad.items():
        with pytest.raises(NetlistError):
            build(CONVERTER, tmp_path / why, netlist_text=t, matched=pairs)
        assert not (tmp_path / why).exists(), why


def test_floating_conductors_get_a_leak_and_nothing_else_does():
    """nutile.verify.floating on a made-up extraction: the node reached only by capacitors gets a
    1 Tohm leak to VSS; ports, device terminals and ground get none; a subckt without a VSS port
    leaks to ground."""
    from nutile.verify.floating import floating_nodes, tie_floating
    text = """.subckt a IN OUT VDD VSS
X0 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u
C0 a_10_20# IN 0.01f
C1 a_10_20# VSS 0.1f $ **FLOATING
C2 OUT VSS 1f
.ends
.subckt b P Q
C0 P n1 1f
C1 n1 0 1f
R0 P Q 1k
.ends
"""
    assert floating_nodes(text) == {"a": ["a_10_20#"], "b": ["n1"]}
    out = tie_floating(text)
    assert "Rfloat0 a_10_20# VSS 1e12" in out and "Rfloat0 n1 0 1e12" in out
    assert out.count("Rfloat") == 2
    assert floating_nodes(out) == {"a": [], "b": []}


def test_resistor_bodies_fold_onto_their_heads():
    """nutile.verify.pexres.fold_bodies on a made-up extraction: a capacitor from a body to a wire
    becomes two halves, one at each head; one between two bodies four quarters, one between each
    pair of heads (a share between two ends on one net left out); a body left in the netlist or a
    capacitor from a body to itself is an error."""
    from nutile.verify.pexres import fold_bodies
    bodies = {"a_1#": ("VDD", "P"), "a_2#": ("VDD", "N")}
    text = ("C1 a_1# W 4f\nC2 a_1# a_2# 8f\nR9 x y 1\n")
    got = fold_bodies(text, bodies).splitlines()
    caps = {tuple(sorted(l.split()[1:3])): float(l.split()[3].rstrip("f")) for l in got if l.startswith("C")}
    assert caps == {("VDD", "W"): 2.0, ("P", "W"): 2.0, ("N", "VDD"): 2.0, ("P", "VDD"): 2.0,
                    ("N", "P"): 2.0}, caps
    assert "R9 x y 1" in got
    with pytest.raises(ValueError, match="to itself"):
        fold_bodies("C1 a_1# a_1# 1f\n", bodies)
    with pytest.raises(ValueError, match="still in the netlist"):
        fold_bodies("R1 a_1# Q 1\n", bodies)
