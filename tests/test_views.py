"""Views: LEF and NLDM Liberty of the signed-off combinational row cells.

- the LEF regenerates byte-identical to views/nutile.lef (and views/nutile_cml.lef); the typ, slow
  and fast Liberty regenerate byte-identical from scratch (Magic extraction and every ngspice run,
  no cache), every cell including the flip-flop;
- planted damage: a LEF pin moved off its GDS pin shape is caught by check_lef_against_gds;
- one arc per cell simulated at an off-grid (slew, load) point agrees with the Liberty's bilinear
  interpolation within 10 %, and the same check fails on a Liberty whose delay is halved;
- OpenSTA reads each Liberty with a netlist that uses every cell and times a path through all of
  them; OpenROAD reads the LEF beside the kit's; the writer's flip-flop path (ff group, clock
  pin, setup/hold) is read by OpenSTA as a register.
"""
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, jobs
from liberty_damage import scale_table
from nutile.bench import char as C
from nutile.bench.corners import CORNERS
from nutile.cells.library import SEQ_CELLS, SIGNED_OFF
from nutile.pdk import stdcell
from nutile.views import liberty as L
from nutile.views.lef import check_lef_against_gds, write_lef

VIEWS = ROOT / "views"
CELLS = [c for c in SIGNED_OFF if c not in SEQ_CELLS]      # characterised (combinational)
LEF_CELLS = SIGNED_OFF                                     # in the LEF: the flip-flop too
CHAR_CELLS = SIGNED_OFF                                    # in the Liberty: the flip-flop too
LEF = VIEWS / "nutile.lef"


def lib_path(corner):
    return VIEWS / f"{CORNERS[corner].lib_name}.lib"


def test_lef_regenerates_byte_identical(cells_dir):
    text = write_lef(LEF_CELLS, cells_dir)
    assert text == LEF.read_text(), "views/nutile.lef is stale: run `make lef`"
    for c in LEF_CELLS:
        assert check_lef_against_gds(text, cells_dir / f"{c}.gds", c) == []


def test_cml_leaf_lef_regenerates_byte_identical(cells_dir):
    """The CML leaves' LEF (views/nutile_cml.lef), written from the GDS, checked against it."""
    from nutile.cells import cml_cells
    text = write_lef(cml_cells.CML_CELLS, cells_dir, cml_cells.DIRECTIONS)
    assert text == (VIEWS / "nutile_cml.lef").read_text(), "views/nutile_cml.lef is stale: run `make lef`"
    for c in cml_cells.CML_CELLS:
        assert check_lef_against_gds(text, cells_dir / f"{c}.gds", c) == []


def _move_first_rect(lef: str, cell: str, pin: str, dx: float) -> str:
    m = re.search(rf"^MACRO {cell}$.*?^  PIN {pin}$.*?^\s+RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;$",
                  lef, re.S | re.M)
    x1, y1, x2, y2 = (float(v) for v in m.groups())
    new = f"RECT {x1 + dx:g} {y1:g} {x2 + dx:g} {y2:g} ;"
    return lef[:m.start(1) - len("RECT ")] + new + lef[m.end(4) + len(" ;"):]


@pytest.mark.parametrize("cell,pin", [("nutile_nand2_1", "A"), ("nutile_inv_1", "Y")])
def test_lef_pin_moved_off_its_shape_is_caught(cells_dir, cell, pin):
    good = LEF.read_text()
    gds = cells_dir / f"{cell}.gds"
    assert check_lef_against_gds(good, gds, cell) == []
    bad = _move_first_rect(good, cell, pin, 0.48)          # one site to the right
    assert bad != good
    problems = check_lef_against_gds(bad, gds, cell)
    assert any(p.startswith(f"PIN {pin}: RECT(s) off the GDS pin shape") for p in problems), problems
    assert any(p.startswith(f"PIN {pin}: GDS pin shape not in the LEF") for p in problems), problems


@pytest.fixture(scope="module")
def regenerated(cells_dir, tmp_path_factory):
    """Characterised from scratch (fresh work folder: no cached runs): every cell, flip-flop
    included, at every corner (tt, ss, ff), in one process pool."""
    work = tmp_path_factory.mktemp("char")
    return C.characterize(CHAR_CELLS, tuple(CORNERS), cells_dir, work, jobs())


@pytest.mark.parametrize("corner", tuple(CORNERS))
def test_liberty_regenerates_byte_identical(regenerated, corner):
    assert regenerated[corner] == lib_path(corner).read_text(), \
        f"{lib_path(corner).name} differs from a fresh characterisation: run `make char`"


def _offgrid(cell, corner="tt"):
    """A point inside the table, off both grids: geometric means of neighbouring indices."""
    slews, loads = C.kit_indices(corner, cell)
    return float(np.sqrt(slews[2] * slews[3])), float(np.sqrt(loads[3] * loads[4]))


@pytest.mark.parametrize("cell", CELLS)
def test_offgrid_arc_matches_liberty_and_halved_delay_fails(cells_dir, tmp_path, cell):
    spec = C.cell_spec(cell, cells_dir, tmp_path)
    arc = spec.arcs[-1]
    slew, load = _offgrid(cell)
    measured = C.point(spec, arc, "tt", slew, load, tmp_path / "point")
    assert {"cell_rise", "cell_fall"} <= set(measured)
    text = lib_path("tt").read_text()
    assert C.check_point(text, cell, arc, slew, load, measured) == []
    halved = scale_table(text, cell, arc.out, arc.pin, "cell_rise", 0.5)
    assert halved != text
    bad = C.check_point(halved, cell, arc, slew, load, measured)
    assert len(bad) == 1 and "cell_rise" in bad[0], bad


def _sta(script: str, cwd: Path) -> str:
    (cwd / "script.tcl").write_text(script)
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "script.tcl"], cwd=cwd, capture_output=True,
                       text=True, timeout=120, stdin=subprocess.DEVNULL)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    return out


CHAIN_V = """module chain (input a, input b, output y);
  wire n1, n2, n3, n4, n5;
  nutile_inv_1 u1 (.A(a), .Y(n1));
  nutile_inv_2 u2 (.A(n1), .Y(n2));
  nutile_nand2_1 u3 (.A(n2), .B(b), .Y(n3));
  nutile_nor2_1 u4 (.A(n3), .B(b), .Y(n4));
  nutile_clkbuf_2 u5 (.A(n4), .X(n5));
  nutile_inv_4 u6 (.A(n5), .Y(y));
endmodule
"""


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_opensta_times_a_path_through_every_cell(tmp_path, corner):
    assert sorted(CELLS) == sorted(re.findall(r"(nutile_\w+) u\d", CHAIN_V))
    (tmp_path / "chain.v").write_text(CHAIN_V)
    out = _sta(f"read_liberty {lib_path(corner)}\nread_verilog chain.v\nlink_design chain\n"
               "create_clock -name v -period 10\nset_input_delay 0 -clock v [all_inputs]\n"
               "set_output_delay 0 -clock v [all_outputs]\nset_input_transition 0.1 [all_inputs]\n"
               "set_load 0.01 [all_outputs]\nreport_checks -digits 4\n", tmp_path)
    assert not re.search(r"warning|error", out, re.I), out
    for i in range(1, 7):
        assert f"u{i}/" in out, out
    arrival = float(re.search(r"([\d.]+)\s+data arrival time", out).group(1))
    assert 0 < arrival < 10, out


def test_openroad_reads_lef_with_the_kit(tmp_path):
    lef = stdcell("lef")
    masters = " ".join(CELLS)
    (tmp_path / "chain.v").write_text(CHAIN_V)
    (tmp_path / "or.tcl").write_text(
        f"read_lef {lef / 'sg13g2_tech.lef'}\nread_lef {lef / 'sg13g2_stdcell.lef'}\nread_lef {LEF}\n"
        f"read_liberty {lib_path('tt')}\nread_verilog chain.v\nlink_design chain\n"
        f"foreach m {{{masters}}} {{\n  set x [[ord::get_db] findMaster $m]\n"
        "  puts \"M $m [$x getWidth] [$x getHeight] [[$x getSite] getName] [llength [$x getMTerms]]\"\n}\n")
    p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "or.tcl"], cwd=tmp_path,
                       capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and not re.search(r"\[(WARNING|ERROR)", out), out
    rows = re.findall(r"^M (\w+) (\d+) (\d+) (\w+) (\d+)$", out, re.M)
    assert [r[0] for r in rows] == CELLS, out
    for name, w, h, s, nterm in rows:
        assert s == "CoreSite" and int(h) == 3780 and int(w) % 480 == 0
        assert int(nterm) == len(re.findall(r"\bpin \(", L.cell_block(lib_path("tt").read_text(), name))) + 2


def test_liberty_writer_flip_flop_is_a_register_in_opensta(tmp_path):
    """The sequential path of the writer (for nutile_cgcpeff_1 later): ff group, clock pin,
    rising_edge arc, setup/hold constraints. The tables are placeholders of the right shape; this
    checks the format only, not any characterisation."""
    d = C.kit_template("tt", C.DELAY_TEMPLATE)
    k = C.kit_template("tt", "CONSTRAINT_4x4")
    s, c = d.indices
    delay = L.Table(d.name, s, c, [[0.1 + 0.5 * x + 2 * y for y in c] for x in s])
    cons = L.Table(k.name, k.indices[0], k.indices[1], [[0.05] * 4] * 4)
    q = L.Pin("Q", "output", function="IQ", max_capacitance=c[-1], timings=[
        L.Timing("CLK", "non_unate", "rising_edge", {"cell_rise": delay, "rise_transition": delay,
                                                     "cell_fall": delay, "fall_transition": delay})])
    dpin = L.Pin("D", "input", capacitance=0.002, timings=[
        L.Timing("CLK", "non_unate", "setup_rising", {"rise_constraint": cons, "fall_constraint": cons}),
        L.Timing("CLK", "non_unate", "hold_rising", {"rise_constraint": cons, "fall_constraint": cons})])
    clk = L.Pin("CLK", "input", clock=True, capacitance=0.002)
    cell = L.Cell("demo_dff", 10.0, [("!CLK", 1.0), ("CLK", 1.0)], [q, dpin, clk],
                  ff=L.FF("IQ", "IQN", "CLK", "D"))
    lib = L.Library("demo", 1.2, 25, "writer format check", [d, k], [cell])
    text = L.write(lib)
    assert text == L.write(lib)
    (tmp_path / "demo.lib").write_text(text)
    (tmp_path / "top.v").write_text("module top (input clk, input d, output q);\n"
                                    "  wire q1;\n  demo_dff r1 (.CLK(clk), .D(d), .Q(q1));\n"
                                    "  demo_dff r2 (.CLK(clk), .D(q1), .Q(q));\nendmodule\n")
    out = _sta("read_liberty demo.lib\nread_verilog top.v\nlink_design top\n"
               "create_clock -name clk -period 5 [get_ports clk]\n"
               "report_checks -from [get_pins r1/CLK] -to [get_pins r2/D] -digits 4\n", tmp_path)
    assert not re.search(r"warning|error", out, re.I), out
    assert "library setup time" in out and "r2/D (demo_dff)" in out, out


def test_failed_simulation_raises_never_a_number(cells_dir, tmp_path):
    """inv_1's extraction without its nMOS: the output never falls, the run must raise."""
    spec = C.cell_spec("nutile_inv_1", cells_dir, tmp_path)
    lines = spec.netlist.splitlines()
    nmos = [l for l in lines if "sg13_lv_nmos" in l]
    assert len(nmos) == 1
    spec.netlist = "\n".join(l for l in lines if l not in nmos) + "\n"
    slews, loads = C.kit_indices("tt", spec.cell)
    with pytest.raises(C.SimError):
        C.row_job(spec, spec.arcs[0], "tt", 0, slews, loads, str(tmp_path), str(tmp_path / "cache"))
    assert not list((tmp_path / "cache").glob("*.json"))


def test_flipflop_offgrid_clk_to_q_matches_liberty_and_halved_delay_fails(cells_dir, tmp_path):
    """CLK->Q of nutile_cgcpeff_1 re-simulated on its extraction at an off-grid (slew, load):
    within 10 % of the Liberty's bilinear value for Q rise/fall delay and transition; the same
    check fails once the Liberty's Q cell_rise is halved."""
    from nutile.bench import charseq as S
    cell = S.CELL
    slew, load = _offgrid(cell)
    text, ports = S.extracted(cells_dir, tmp_path)
    pt = S.clkq_row(text, ports, "tt", slew, [load], 2.0, str(tmp_path), str(tmp_path / "cache"))[0]
    lib = lib_path("tt").read_text()

    def problems(lib_text):
        bad = []
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            i1, i2, v = L.read_table(lib_text, cell, "Q", "CLK", kind)
            want, got = L.bilinear(i1, i2, v, slew, load), pt[f"q_{kind}"]
            if abs(want - got) > 0.10 * abs(got):
                bad.append(f"{kind}: Liberty {want:.5g} ns, simulated {got:.5g} ns")
        return bad
    assert problems(lib) == []
    halved = scale_table(lib, cell, "Q", "CLK", "cell_rise", 0.5)
    assert halved != lib
    bad = problems(halved)
    assert len(bad) == 1 and bad[0].startswith("cell_rise"), bad
