"""The sign-off gates of nutile/verify and the kit lookup, each fed its tool's real output and
damaged copies of it: the intact copy reads as the real result, every damaged copy fails with its
reason named. The damage is done here, on copies under tmp_path; nothing in nutile/ knows of it.

Gates: the kit's DRC (read_drc), the kit's LVS (read_lvs), Magic's extraction (read_magic),
klayout-pex's netlist (read_kpex), the storage-node spacing check (check, check_instances) and
PDK_ROOT (pdk_root, through the command line and run_drc)."""
import os
import re
import shutil
import stat
import subprocess
import sys
import xml.etree.ElementTree as ET
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from nutile import netlists
from nutile.cells.library import STORAGE_NODES, build
from nutile.draw.shapes import write_gds
from nutile.pdk import KIT_FILES
from nutile.tech.layers import layer
from nutile.tech.row import row
from nutile.tech.rules import R
from nutile.verify.drc import DrcError, read_drc, run_drc
from nutile.verify.extract import ExtractError, magic_extract, read_magic
from nutile.verify.kpex import KpexError, name_nets, read_kpex
from nutile.verify.lvs import read_lvs, run_lvs

ROOT = Path(__file__).resolve().parents[1]
INV = "nutile_inv_1"


@pytest.fixture(scope="module")
def inv(tmp_path_factory):
    """nutile_inv_1 built from source (about a second), and two damaged copies: a Metal1 bar
    M1.b minus 50 nm from the VSS rail (tests/test_damage.py's DRC case) and the gate contact
    removed (its LVS case)."""
    d = tmp_path_factory.mktemp("inv")
    build(INV, d)
    gds = d / f"{INV}.gds"
    ly = db.Layout()
    ly.read(str(gds))
    t = row()
    y0 = t.rail_w // 2 + round(R.M1_b * 1000) - 50
    ly.top_cell().shapes(ly.layer(*layer("Metal1"))).insert(db.Box(t.site_w, y0, 2 * t.site_w, y0 + 300))
    write_gds(ly, d / "m1b.gds")
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    cont = ly.layer(*layer("Cont"))
    on_poly = db.Region(top.shapes(cont)) & db.Region(top.shapes(ly.layer(*layer("GatPoly"))))
    assert on_poly.count() == 1
    for s in list(top.shapes(cont).each()):
        if db.Region(s.polygon).interacting(on_poly).count():
            top.shapes(cont).erase(s)
    write_gds(ly, d / "nogate.gds")
    return d


def _copy(src: Path, dst: Path) -> Path:
    shutil.copytree(src, dst, symlinks=True)
    return dst


# ---------------------------------------------------------------- DRC

def _drc(args):
    gds, rundir = args
    return run_drc(Path(gds), Path(rundir))


@pytest.fixture(scope="module")
def drc_runs(inv):
    """The kit's DRC on the intact cell (clean) and on the M1.b copy, in two processes."""
    runs = {"clean": inv / "drc_clean", "m1b": inv / "drc_m1b"}
    with ProcessPoolExecutor(2) as ex:
        res = dict(zip(runs, ex.map(_drc, [(inv / f"{INV}.gds", runs["clean"]), (inv / "m1b.gds", runs["m1b"])])))
    out = {}
    for k, d in runs.items():
        log = (d / "run_drc.log").read_text()
        rc = int(re.search(r"^nutile: run_drc.py exited with code (-?\d+)$", log, re.M).group(1))
        out[k] = (d, rc, log, res[k])
    return out


def test_drc_intact_copies_read_as_the_real_results(drc_runs, tmp_path):
    d, rc, log, res = drc_runs["clean"]
    assert rc == 0 and res.errors == {} and res.retries == []
    assert read_drc(_copy(d, tmp_path / "clean"), rc, log).errors == {}
    d, rc, log, res = drc_runs["m1b"]
    assert rc == 1 and res.errors.get("M1.b", 0) >= 1, res.errors        # the real violation is counted
    assert read_drc(_copy(d, tmp_path / "m1b"), rc, log).errors == res.errors


def _report(d: Path) -> Path:
    (p,) = d.glob("*_full.lyrdb")
    return p


def _drop_maximal_category(d: Path):
    tree = ET.parse(_report(d))
    cats = tree.getroot().find("categories")
    cats.remove(next(c for c in cats.findall("category") if c.find("name").text == "M1.d"))
    tree.write(_report(d), encoding="utf-8", xml_declaration=True)


def _only_maximal_categories(d: Path):
    """The report as if the main table's report had been left out of the merge."""
    maximal = set(re.findall(r"^Rule (\S+): \d+ error\(s\)", (d / "run_drc.log").read_text(), re.M))
    tree = ET.parse(_report(d))
    cats = tree.getroot().find("categories")
    for c in cats.findall("category"):
        if c.find("name").text not in maximal:
            cats.remove(c)
    tree.write(_report(d), encoding="utf-8", xml_declaration=True)


def _other_top_cell(d: Path):
    p = _report(d)
    p.write_text(p.read_text().replace(f"<top-cell>{INV}</top-cell>", "<top-cell>nutile_other</top-cell>"))


REPORT_DAMAGE = {
    "no report": (lambda d: _report(d).unlink(), r"no report \(\*_full\.lyrdb\) written"),
    "empty report": (lambda d: _report(d).write_text(""), r"report \S+ is empty"),
    "truncated report": (lambda d: _report(d).write_text(_report(d).read_text()[:len(_report(d).read_text()) // 2]),
                         r"not a KLayout report database \(XML parser error"),
    "report not XML": (lambda d: _report(d).write_text("M1.b 0\nM1.a 0\n"), r"not a KLayout report database"),
    "report without categories": (
        lambda d: _report(d).write_text(f"<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n"
                                        f" <top-cell>{INV}</top-cell>\n</report-database>\n"),
        r"holds no rule categories"),
    "a maximal rule missing from the report": (_drop_maximal_category, r"rules of sg13g2_maximal missing from the report: \['M1.d'\]"),
    "report of another top cell": (_other_top_cell, r"report \S+ is of top cell 'nutile_other'"),
    "report without the main table": (_only_maximal_categories, r"the report holds no category of the main table"),
    "two reports": (lambda d: shutil.copy(_report(d), d / "stale_full.lyrdb"), r"2 reports \["),
}


@pytest.mark.parametrize("case", REPORT_DAMAGE)
def test_drc_damaged_report_fails_with_its_reason(drc_runs, tmp_path, case):
    d, rc, log, _ = drc_runs["clean"]
    damage, reason = REPORT_DAMAGE[case]
    c = _copy(d, tmp_path / "run")
    damage(c)
    with pytest.raises(DrcError, match=reason):
        read_drc(c, rc, log)


def _cut_table(log: str, table: str) -> str:
    """The log as if the table had never been started: its lines from its start to the next."""
    lines = log.splitlines()
    i = next(k for k, l in enumerate(lines) if f"Running IHP-SG13G2 {table} checks" in l)
    j = next(k for k, l in enumerate(lines) if "Completed running Sg13g2_maximal" in l)
    return "\n".join(lines[:i] + lines[j + 1:])


LOG_DAMAGE = {
    # run_drc.py's parallel mode: a table whose klayout died is only logged, the rest merged
    "a sub-deck exception": (
        lambda log: log + "17-Dec-2026 11:40:32 | ERROR   | sg13g2_maximal generated an exception: Command "
                          "'klayout -b -r sg13g2_maximal.drc' died with <Signals.SIGSEGV: 11>.\n",
        r"a process of the run died: .*sg13g2_maximal generated an exception"),
    "a table started but never ended": (
        lambda log: "\n".join(l for l in log.splitlines() if "KLayout DRC run for tables 'main' completed" not in l),
        r"tables \['main'\] started but their deck never logged its end"),
    "a table never started": (lambda log: _cut_table(log, "sg13g2_maximal"),
                              r"tables \['sg13g2_maximal'\] were never started"),
    "an error line besides the verdict": (
        lambda log: log.replace("| INFO    | ✅ --- KLayout DRC Check Passed",
                                "| ERROR   | Error parsing 'x_main.lyrdb': no element found. Skipping.\n"
                                "17-Dec-2026 11:40:32 | INFO    | ✅ --- KLayout DRC Check Passed"),
        r"the log reports errors: Error parsing"),
    "no verdict": (lambda log: log.replace("KLayout DRC Check Passed", "KLayout DRC Check"), r"no verdict"),
    "a maximal count the report does not hold": (
        lambda log: re.sub(r"^Rule M1\.d: 0 error\(s\)$", "Rule M1.d: 3 error(s)", log, count=1, flags=re.M),
        r"sg13g2_maximal printed other counts than the report holds .*'M1.d': \(3, 0\)"),
}


@pytest.mark.parametrize("case", LOG_DAMAGE)
def test_drc_damaged_log_fails_with_its_reason(drc_runs, tmp_path, case):
    d, rc, log, _ = drc_runs["clean"]
    damage, reason = LOG_DAMAGE[case]
    bad = damage(log)
    assert bad != log
    with pytest.raises(DrcError, match=reason):
        read_drc(_copy(d, tmp_path / "run"), rc, bad)


@pytest.mark.parametrize("rc", [-11, 139, 2])
def test_drc_exit_code_of_a_crash_fails(drc_runs, tmp_path, rc):
    d, _, log, _ = drc_runs["clean"]
    with pytest.raises(DrcError, match=rf"run_drc.py exited with code {rc} \(0 is clean, 1 violations\)") as e:
        read_drc(_copy(d, tmp_path / "run"), rc, log)
    assert e.value.crash


def test_drc_exit_1_with_a_clean_report_fails(drc_runs, tmp_path):
    d, _, log, _ = drc_runs["clean"]
    with pytest.raises(DrcError, match="exit code 1 but the log says passed"):
        read_drc(_copy(d, tmp_path / "a"), 1, log)
    # the violation run's log (exit 1, its verdict and rule list) beside the clean report
    _, rc, bad_log, _ = drc_runs["m1b"]
    with pytest.raises(DrcError, match="exit code 1 but the report holds no violation"):
        read_drc(_copy(d, tmp_path / "b"), rc, bad_log.replace("m1b.gds", f"{INV}.gds"))


def test_drc_exit_0_with_violations_fails(drc_runs, tmp_path):
    d, _, log, _ = drc_runs["m1b"]
    with pytest.raises(DrcError, match="exit code 0 but the log says violations"):
        read_drc(_copy(d, tmp_path / "run"), 0, log)


FAKE_KLAYOUT = """#!/bin/sh
# deliberate test damage: a klayout that dies of SIGSEGV when it runs a deck ({when}); every
# other call (run_drc.py asks `klayout -b -v` first) goes to the real klayout
case " $* " in *" -r "*) {crash} ;; esac
exec {real} "$@"
"""


def _fake_klayout(d: Path, once: bool) -> str:
    d.mkdir()
    mark = d / "crashed"
    crash = f'if [ ! -e {mark} ]; then : > {mark}; kill -SEGV $$; fi' if once else "kill -SEGV $$"
    exe = d / "klayout"
    exe.write_text(FAKE_KLAYOUT.format(when="the first time" if once else "every time", crash=crash,
                                       real=shutil.which("klayout")))
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    return f"{d}{os.pathsep}{os.environ['PATH']}"


def test_drc_crash_retried_once_is_recorded(inv, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", _fake_klayout(tmp_path / "bin", once=True))
    res = run_drc(inv / f"{INV}.gds", tmp_path / "drc")
    assert res.errors == {}
    assert len(res.retries) == 1 and "a process of the run died" in res.retries[0], res.retries
    log = (tmp_path / "drc" / "run_drc.log").read_text()
    assert log.startswith("nutile: attempt 2 of 2: attempt 1 crashed (")
    assert list((tmp_path / "drc" / "attempt1").glob("run_drc.log"))


def test_drc_second_crash_fails(inv, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", _fake_klayout(tmp_path / "bin", once=False))
    with pytest.raises(DrcError, match=r"crashed twice: attempt 1: .*died.*; attempt 2: .*died"):
        run_drc(inv / f"{INV}.gds", tmp_path / "drc")


# ---------------------------------------------------------------- LVS

def _lvs(args):
    gds, schematic, rundir = args
    return run_lvs(Path(gds), schematic, Path(rundir), INV)


# the schematic with the nMOS one grid (5 nm) wider: the kit's MOS compare has no W tolerance
WIDER = netlists.load(INV).replace("sg13_lv_nmos w=0.64u", "sg13_lv_nmos w=0.645u")


@pytest.fixture(scope="module")
def lvs_runs(inv):
    """The kit's LVS on the intact cell (PASS), on the copy without its gate contact and against
    a schematic with one device one grid wider (both FAIL), in two processes."""
    assert WIDER != netlists.load(INV)
    runs = {"pass": (inv / f"{INV}.gds", netlists.load(INV)), "nogate": (inv / "nogate.gds", netlists.load(INV)),
            "wider": (inv / f"{INV}.gds", WIDER)}
    with ProcessPoolExecutor(2) as ex:
        res = dict(zip(runs, ex.map(_lvs, [(g, t, inv / f"lvs_{k}") for k, (g, t) in runs.items()])))
    assert res["pass"].ok, res["pass"].detail
    assert not res["nogate"].ok and "port A only in the schematic" in res["nogate"].detail, res["nogate"].detail
    assert not res["wider"].ok and "NoMatch" in res["wider"].detail, res["wider"].detail
    return {k: (inv / f"lvs_{k}", (inv / f"lvs_{k}" / "run_lvs.out").read_text()) for k in runs}


def _lvsdb(d: Path) -> Path:
    (p,) = d.glob("*.lvsdb")
    return p


def test_lvs_intact_copy_passes(lvs_runs, tmp_path):
    d, log = lvs_runs["pass"]
    r = read_lvs(_copy(d, tmp_path / "run"), INV, 0, log)
    assert r.ok and r.detail == "log PASS; xref match", r.detail


LVS_DAMAGE = {
    "no Status line": (lambda d, log: "\n".join(l for l in log.splitlines() if "| Status" not in l),
                       r"no '\| Status \|' line in the log"),
    "no lvsdb": (lambda d, log: _lvsdb(d).unlink(), r"no lvsdb written"),
    "empty lvsdb": (lambda d, log: _lvsdb(d).write_text(""), r"the lvsdb \S+ is empty"),
    "truncated lvsdb": (lambda d, log: _lvsdb(d).write_text(_lvsdb(d).read_text()[:len(_lvsdb(d).read_text()) // 2]),
                        r"the lvsdb \S+ cannot be read \("),
    "lvsdb not an lvsdb": (lambda d, log: _lvsdb(d).write_text("nutile_inv_1 PASS\n"),
                           r"the lvsdb \S+ holds no cross-reference"),
    "Status PASS with a non-matching xref": (
        lambda d, log: shutil.copy(_lvsdb(d.parent / "wider"), _lvsdb(d)), r"circuit nutile_inv_1: NoMatch"),
    # KLayout's xref calls this cell a match; only its pin pairs show the port A without layout
    "Status PASS with the xref of a port lost": (
        lambda d, log: shutil.copy(_lvsdb(d.parent / "nogate"), _lvsdb(d)), r"port A only in the schematic"),
    "Status FAIL with a matching xref": (lambda d, log: log.replace("| Status           | PASS",
                                                                   "| Status           | FAIL"), r"^log FAIL; xref match$"),
    "two Status lines": (lambda d, log: log + log, r"2 '\| Status \|' lines in the log"),
}


@pytest.mark.parametrize("case", LVS_DAMAGE)
def test_lvs_damaged_output_fails_with_its_reason(lvs_runs, tmp_path, case):
    d, log = lvs_runs["pass"]
    for other in ("nogate", "wider"):
        _copy(lvs_runs[other][0], tmp_path / other)
    c = _copy(d, tmp_path / "run")
    damage, reason = LVS_DAMAGE[case]
    bad = damage(c, log)
    r = read_lvs(c, INV, 0, bad if isinstance(bad, str) else log)
    assert r.status == "FAIL" and not r.ok and re.search(reason, r.detail), r.detail


@pytest.mark.parametrize("rc", [1, -11])
def test_lvs_nonzero_exit_fails(lvs_runs, tmp_path, rc):
    d, log = lvs_runs["pass"]
    r = read_lvs(_copy(d, tmp_path / "run"), INV, rc, log)
    assert not r.ok and f"run_lvs.py exited with code {rc}" in r.detail, r.detail


# ---------------------------------------------------------------- Magic

@pytest.fixture(scope="module")
def magic_run(inv):
    ex = magic_extract(inv / f"{INV}.gds", INV, inv / "pex")
    return Path(ex.path), ex


def test_magic_intact_copy_reads_as_the_real_extraction(magic_run, tmp_path):
    out, ex = magic_run
    c = _copy(out.parent, tmp_path / "pex")
    got = read_magic(c / out.name, INV, 0)
    assert got.text == ex.text and got.ports == ex.ports == ["A", "Y", "VDD", "VSS"]


def _cut_before_ends(p: Path):
    p.write_text(p.read_text()[:p.read_text().lower().index(".ends")])


def _no_devices(p: Path):
    p.write_text("\n".join(l for l in p.read_text().splitlines() if not l.startswith("X")) + "\n")


NETLIST_DAMAGE = {
    "no netlist": (lambda p: p.unlink(), r"no netlist written"),
    "empty netlist": (lambda p: p.write_text(""), r"the netlist \S+ is empty"),
    "no .subckt of the cell": (lambda p: p.write_text(re.sub(rf"(?i)^\.subckt {INV}\b", ".subckt nutile_other",
                                                             p.read_text(), flags=re.M)),
                               rf"no \.subckt {INV} in"),
    "truncated netlist": (_cut_before_ends, rf"\.subckt {INV} in \S+ has no \.ends: the netlist is truncated"),
    "a subckt with no devices": (_no_devices, rf"\.subckt {INV} in \S+ holds no device"),
}


@pytest.mark.parametrize("case", NETLIST_DAMAGE)
def test_magic_damaged_netlist_fails_with_its_reason(magic_run, tmp_path, case):
    out, _ = magic_run
    c = _copy(out.parent, tmp_path / "pex") / out.name
    damage, reason = NETLIST_DAMAGE[case]
    damage(c)
    with pytest.raises(ExtractError, match=reason):
        read_magic(c, INV, 0)


def test_magic_nonzero_exit_fails(magic_run, tmp_path):
    out, _ = magic_run
    c = _copy(out.parent, tmp_path / "pex") / out.name
    with pytest.raises(ExtractError, match="Magic exited with code 1"):
        read_magic(c, INV, 1)


def test_magic_on_a_cell_the_gds_lacks_fails(inv, tmp_path):
    # a real run: Magic makes an empty cell of the name, finds nothing to extract, writes nothing
    with pytest.raises(ExtractError, match="nutile_absent: no netlist written"):
        magic_extract(inv / f"{INV}.gds", "nutile_absent", tmp_path / "pex")


# ---------------------------------------------------------------- klayout-pex

# a small made-up netlist in the form kpex 0.6.12 writes (header, numbered nets and devices,
# '+' continuations, Cext lines, `.ENDS <cell>`): an inverter
KPEX_NETLIST = f"""*********************************************************
*** NGSPICE file created by KLayout-PEX 0.6.12
*********************************************************

.SUBCKT {INV} VDD A Y VSS
X$1 Y A VSS VSS sg13_lv_nmos w=6.4e-07 l=1.3e-07 as=3.6e-13 ad=3.6e-13
+ ps=2.4e-06 pd=2.4e-06
X$2 Y A VDD VDD sg13_lv_pmos w=8.8e-07 l=1.3e-07 as=5e-13 ad=5e-13
+ ps=2.9e-06 pd=2.9e-06
Cext_1 A VDD 0.07f
Cext_2 A VSS 0.18f
Cext_3 VSS Y 0.2f
.ENDS {INV}
"""


@pytest.fixture
def kpex_out(tmp_path):
    d = tmp_path / "kpex"
    p = d / f"{INV}__{INV}" / f"{INV}_k25d_pex_netlist.spice"
    p.parent.mkdir(parents=True)
    p.write_text(KPEX_NETLIST)
    return d, p


def test_kpex_intact_output_reads(kpex_out):
    d, _ = kpex_out
    text, ports = read_kpex(d, INV, 0)
    assert text == KPEX_NETLIST and ports == ["VDD", "A", "Y", "VSS"]
    assert "X$1 Y A VSS VSS sg13_lv_nmos" in name_nets(netlists.load(INV), text, ports)


@pytest.mark.parametrize("case", NETLIST_DAMAGE)
def test_kpex_damaged_netlist_fails_with_its_reason(kpex_out, case):
    d, p = kpex_out
    damage, reason = NETLIST_DAMAGE[case]
    damage(p)
    with pytest.raises(KpexError, match=reason):
        read_kpex(d, INV, 0)


def test_kpex_nonzero_exit_and_two_netlists_fail(kpex_out):
    d, p = kpex_out
    with pytest.raises(KpexError, match="kpex exited with code 1"):
        read_kpex(d, INV, 1)
    other = d / f"other__{INV}" / p.name
    other.parent.mkdir()
    other.write_text(KPEX_NETLIST)
    with pytest.raises(KpexError, match="2 netlists"):
        read_kpex(d, INV, 0)


# ---------------------------------------------------------------- storage-node spacing

FF = "nutile_cgcpeff_1"


def _claimed(cells_dir):
    import json
    return json.loads((cells_dir / f"{FF}.json").read_text())["storage_spacing_claimed_nm"]


def _without_labels(src: Path, dst: Path, net: str, how_many: int = 1) -> Path:
    """A copy of the cell's GDS with `how_many` (0: all) of the net's Activ labels removed."""
    ly = db.Layout()
    ly.read(str(src))
    shapes = ly.cell(FF).shapes(ly.layer(*layer("Activ")))
    mine = [s for s in shapes.each() if s.is_text() and s.text_string == net]
    assert len(mine) >= 2, (net, len(mine))          # the net keeps a labelled piece when one goes
    for s in mine[:how_many or len(mine)]:
        shapes.erase(s)
    write_gds(ly, dst)
    return dst


@pytest.mark.parametrize("net", STORAGE_NODES[FF])
def test_spacing_one_storage_label_removed_fails_naming_the_net(cells_dir, tmp_path, net):
    from nutile.verify.spacing import check
    claimed = _claimed(cells_dir)
    assert check(cells_dir / f"{FF}.gds", FF, claimed) == (True, "measured = claimed")
    ok, msg = check(_without_labels(cells_dir / f"{FF}.gds", tmp_path / "bad.gds", net), FF, claimed)
    assert not ok and re.search(rf"source/drain diffusion without its label: {net} at \(", msg), msg


def test_spacing_all_labels_of_a_storage_net_removed_fails_naming_it(cells_dir, tmp_path):
    from nutile.verify.spacing import check
    ok, msg = check(_without_labels(cells_dir / f"{FF}.gds", tmp_path / "bad.gds", "QI", 0), FF, _claimed(cells_dir))
    assert not ok and "no labelled diffusion for ['QI']" in msg, msg


def _assembly(leaf_gds: Path, dst: Path) -> Path:
    """Two instances of the flip-flop, the second mirrored about x (as a column's odd rows)."""
    ly = db.Layout()
    ly.read(str(leaf_gds))
    top = ly.create_cell("nutile_pair")
    h = row().height
    top.insert(db.CellInstArray(ly.cell(FF).cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(ly.cell(FF).cell_index(), db.Trans(db.Trans.M0, 0, 2 * h)))
    write_gds(ly, dst)
    return dst


def test_spacing_instances_with_a_label_removed_fail_naming_the_net(cells_dir, tmp_path):
    from nutile.verify.spacing import check_instances
    claimed = _claimed(cells_dir)
    ok, msg, got = check_instances(_assembly(cells_dir / f"{FF}.gds", tmp_path / "pair.gds"), "nutile_pair", FF, claimed)
    assert ok and len(got) == 2, msg
    bad = _without_labels(cells_dir / f"{FF}.gds", tmp_path / "leaf.gds", "nk")
    ok, msg, got = check_instances(_assembly(bad, tmp_path / "bad.gds"), "nutile_pair", FF, claimed)
    assert not ok and got == [] and re.search(r"source/drain diffusion without its label: nk at \(", msg), msg


# ---------------------------------------------------------------- PDK_ROOT

def _cli(pdk_root: Path, out: Path):
    env = {**os.environ, "PDK_ROOT": str(pdk_root)}
    return subprocess.run([sys.executable, "-m", "nutile.cli", "cells", "-o", str(out), INV], env=env,
                          capture_output=True, text=True, cwd=ROOT)


def _partial_kit(tmp_path: Path, leave_out: str) -> Path:
    """A PDK_ROOT whose ihp-sg13g2 links every file nutile reads from the real kit but one."""
    from nutile.pdk import pdk_root
    real = pdk_root()
    root = tmp_path / "partial"
    for f in KIT_FILES:
        if f != leave_out:
            (root / "ihp-sg13g2" / f).parent.mkdir(parents=True, exist_ok=True)
            (root / "ihp-sg13g2" / f).symlink_to(real / f)
    return root


def _kits(tmp_path: Path) -> dict:
    n = len(KIT_FILES)
    (tmp_path / "empty").mkdir()
    (tmp_path / "hollow" / "ihp-sg13g2").mkdir(parents=True)
    (tmp_path / "other" / "nokit" / "libs.tech").mkdir(parents=True)
    return {
        "an empty folder": (tmp_path / "empty", r"PDK_ROOT=\S+ holds no ihp-sg13g2 kit \(it holds nothing\)"),
        "no such folder": (tmp_path / "absent", r"holds no ihp-sg13g2 kit \(the folder does not exist\)"),
        "an empty ihp-sg13g2 folder": (tmp_path / "hollow",
                                       rf"is not the ihp-sg13g2 kit nutile reads: {n} of its {n} files missing: "
                                       r"libs.tech/klayout/tech/sg13g2.lyp"),
        "another kit": (tmp_path / "other", r"holds no ihp-sg13g2 kit \(it holds \['nokit'\]\)"),
    }


def test_cli_refuses_a_pdk_root_without_the_kit(tmp_path):
    for case, (root, reason) in _kits(tmp_path).items():
        out = tmp_path / "out" / case.replace(" ", "_")
        p = _cli(root, out)
        assert p.returncode == 2 and re.search(reason, p.stderr), (case, p.returncode, p.stderr)
        assert not out.exists() or not list(out.iterdir()), case


def test_cli_refuses_a_kit_without_a_file_nutile_reads(tmp_path):
    root = _partial_kit(tmp_path, "libs.tech/klayout/tech/sg13g2.lyp")
    p = _cli(root, tmp_path / "out")
    assert p.returncode == 2 and f"1 of its {len(KIT_FILES)} files missing: libs.tech/klayout/tech/sg13g2.lyp" in p.stderr, p.stderr
    assert not (tmp_path / "out").exists()


def test_run_drc_refuses_a_pdk_root_without_the_kit(inv, tmp_path, monkeypatch):
    from nutile.pdk import PdkError
    partial = _partial_kit(tmp_path, "libs.tech/klayout/tech/drc/run_drc.py")
    for case, (root, reason) in _kits(tmp_path).items():
        monkeypatch.setenv("PDK_ROOT", str(root))
        with pytest.raises(PdkError, match=reason):
            run_drc(inv / f"{INV}.gds", tmp_path / "drc")
    monkeypatch.setenv("PDK_ROOT", str(partial))
    with pytest.raises(PdkError, match=f"1 of its {len(KIT_FILES)} files missing: libs.tech/klayout/tech/drc/run_drc.py"):
        run_drc(inv / f"{INV}.gds", tmp_path / "drc")
    assert not list((tmp_path / "drc").glob("*.lyrdb"))
