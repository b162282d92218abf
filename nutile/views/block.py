"""A real block: tests/cases/block (Verilog using every signed-off nutile cell and kit cells)
taken through OpenROAD-flow-scripts (the kit's ihp-sg13g2 platform plus nutile's LEF, Liberty and
GDS), then signed off outside the flow: the kit's DRC (--no_density) on the merged GDS, the kit's
LVS against the routed netlist (OpenROAD write_cdl + the kit's and nutile's cell netlists), and
OpenSTA reading nutile's Liberty, with every nutile instance's arcs reported.

    python -m nutile.views.block [--cells DIR] [--out DIR] [--report reports/block.md]
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from nutile import netlists
from nutile.cells.library import ROW_CELLS, SEQ_CELLS, SIGNED_OFF
from nutile.pdk import stdcell
from nutile.verify.drc import run_drc
from nutile.verify.lvs import run_lvs

ROOT = Path(__file__).resolve().parents[2]
CASE = ROOT / "tests" / "cases" / "block"
DESIGN = "nutile_block"
PLATFORM_CDL = "platforms/ihp-sg13g2/cdl/sg13g2_stdcell.cdl"


class BlockError(RuntimeError):
    pass


def flow_home() -> Path:
    fh = os.environ.get("FLOW_HOME")
    if not fh or not (Path(fh) / "Makefile").exists():
        raise BlockError("FLOW_HOME is not set to OpenROAD-flow-scripts' flow folder")
    return Path(fh)


def block_cells() -> list[str]:
    """The nutile cells the block instantiates (all signed-off row cells)."""
    text = (CASE / f"{DESIGN}.v").read_text()
    used = sorted(set(re.findall(r"^\s*(nutile_\w+)\s+\w+\s*\(", text, re.M)))
    missing = [c for c in ROW_CELLS + SEQ_CELLS if c in SIGNED_OFF and c not in used]
    if missing:
        raise BlockError(f"the block does not use signed-off row cells {missing}")
    return used


def _progress(msg):
    print(f"[block] {msg}", file=sys.stderr, flush=True)


def run_flow(cells_dir: Path, work: Path) -> dict:
    """ORFS from Verilog to the final GDS and CDL; returns {stage: seconds} from its own table."""
    fh = flow_home()
    cdl = work / "nutile_cells.cdl"                      # nutile's masters for write_cdl and LVS
    cdl.write_text("".join(netlists.load(c) + "\n" for c in block_cells()))
    env = dict(os.environ, NUTILE_ROOT=str(ROOT), NUTILE_CELLS=str(cells_dir.resolve()),
               CDL_FILE=f"{fh / PLATFORM_CDL} {cdl}")
    args = ["make", "-C", str(fh), f"DESIGN_CONFIG={CASE / 'config.mk'}", f"WORK_HOME={work / 'orfs'}"]
    log = work / "orfs.log"
    with open(log, "w") as f:
        for target in ([], [str(results(work) / "6_final.cdl")]):
            _progress(f"ORFS {' '.join(target) or 'flow'} (log {log})")
            p = subprocess.run(args + target, env=env, stdout=f, stderr=subprocess.STDOUT)
            if p.returncode:
                tail = "\n".join(log.read_text().splitlines()[-15:])
                raise BlockError(f"OpenROAD-flow-scripts failed (rc {p.returncode}); see {log}\n{tail}")
    stages = {}
    for m in re.finditer(r"^(\d_\d?_?\w+)\s+(\d+)\s+\d+\s+\S+\s*$", log.read_text(), re.M):
        stages[m.group(1)] = int(m.group(2))
    return stages


def results(work: Path) -> Path:
    return work / "orfs" / "results" / "ihp-sg13g2" / DESIGN / "base"


def lvs_netlist(work: Path) -> str:
    """The routed netlist (write_cdl) with the masters it refers to."""
    fh = flow_home()
    parts = [(results(work) / "6_final.cdl").read_text(), (fh / PLATFORM_CDL).read_text(),
             (work / "nutile_cells.cdl").read_text()]
    return "\n".join(parts)


def sta_script(netlist: Path, sdc: Path, spef: Path | None, design: str = DESIGN,
               libs: list[Path] | None = None) -> tuple[str, list[tuple[str, str, str, str]]]:
    """The OpenSTA Tcl that times `netlist` (top `design`) with the kit's and nutile's typ Liberty
    (or `libs`), `sdc` and `spef` (None: no parasitics): worst setup and hold slack, then, for
    every input-to-output arc of every nutile instance, an `ARC inst master in out` line and its
    report_dcalc. Returns (script, [(inst, master, in, out)] asked, in the order asked)."""
    from nutile.cells.library import verilog
    from nutile.views.lef import verilog_directions
    if libs is None:
        libs = [stdcell("lib", "sg13g2_stdcell_typ_1p20V_25C.lib"), ROOT / "views" / "nutile_typ_1p20V_25C.lib"]
    insts = re.findall(r"^\s*(nutile_\w+)\s+(\S+)\s*\(", Path(netlist).read_text(), re.M)
    tcl = [f"read_liberty {lib}" for lib in libs]
    tcl += [f"read_verilog {netlist}", f"link_design {design}", f"read_sdc {sdc}"]
    if spef is not None:
        tcl.append(f"read_spef {spef}")
    tcl += ["report_worst_slack -max -digits 4", "report_worst_slack -min -digits 4"]
    arcs_asked = []
    for master, inst in insts:          # every input -> output arc of every nutile instance
        d = verilog_directions(verilog(master))
        # a flip-flop's arcs start at its clock (D and ENABLE have constraints, not arcs)
        ins = ["CLK"] if master in SEQ_CELLS else [p for p, k in d.items() if k == "INPUT"]
        for i in ins:
            for o in (p for p, k in d.items() if k == "OUTPUT"):
                tcl += [f"puts \"ARC {inst} {master} {i} {o}\"",
                        f"report_dcalc -from {{{inst}/{i}}} -to {{{inst}/{o}}} -max"]
                arcs_asked.append((inst, master, i, o))
    tcl.append("exit")
    return "\n".join(tcl) + "\n", arcs_asked


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _number(s: str, what: str) -> float:
    if not re.fullmatch(_NUM, s):
        raise BlockError(f"sta output: {what} {s!r} is not a number")
    return float(s)


def parse_sta(stdout: str, arcs_asked: list[tuple[str, str, str, str]]) -> dict:
    """What the block's STA script (sta_script) printed: worst setup (max) and hold (min) slack in
    ns, the arcs timed and those the Liberty has no delay for. BlockError naming what is missing
    or garbled: a worst-slack line (max or min; one each), an ARC section asked for (or one not
    asked, or twice), a report_dcalc that prints the arc but no `Delay = <number>` line, an
    unparsable number. An ARC section with no report at all is an arc the Liberty lacks
    (OpenSTA prints nothing for it): listed as unannotated, for the caller to judge."""
    slack = {}
    for kind in ("max", "min"):
        lines = re.findall(rf"^worst slack {kind}\b(.*)$", stdout, re.M)
        if not lines:
            raise BlockError(f"sta output: no 'worst slack {kind}' line")
        if len(lines) > 1:
            raise BlockError(f"sta output: {len(lines)} 'worst slack {kind}' lines")
        v = lines[0].strip()
        if v.upper() in ("INF", "-INF"):
            raise BlockError(f"sta output: worst slack {kind} is {v}: no constrained path")
        slack[kind] = _number(v, f"worst slack {kind}")
    head, *blocks = re.split(r"^(?=ARC )", stdout, flags=re.M)
    arcs = {}
    for blk in blocks:
        first, _, body = blk.partition("\n")
        f = first.split()
        if len(f) != 5:
            raise BlockError(f"sta output: ARC line {first!r} is not 'ARC inst master in out'")
        inst, master, i, o = f[1:]
        if (inst, master, i, o) in arcs:
            raise BlockError(f"sta output: ARC {inst} {i}->{o} twice")
        if not body.strip():
            arcs[(inst, master, i, o)] = None                 # no arc in the Liberty
            continue
        name = f"ARC {inst} ({master}) {i}->{o}"
        cells = re.findall(r"^Cell:\s*(\S+)\s*$", body, re.M)
        if cells != [master]:
            raise BlockError(f"sta output: {name}: report names cell(s) {cells}, not {master}")
        # one part per edge (`A ^ -> Y v`), each with its own `Delay = <number>`
        parts = re.split(r"^(?=\S+ [\^v] -> \S+ [\^v]\s*$)", body, flags=re.M)[1:]
        if not parts:
            raise BlockError(f"sta output: {name}: report without an edge line ('{i} ^ -> {o} v')")
        delays = []
        for part in parts:
            edge = part.partition("\n")[0].strip()
            found = re.findall(r"^Delay\s*=\s*(\S*)", part, re.M)
            if len(found) != 1:
                raise BlockError(f"sta output: {name}, edge {edge}: {len(found)} 'Delay =' lines, one expected")
            delays.append(_number(found[0], f"{name}, edge {edge}: Delay"))
        arcs[(inst, master, i, o)] = delays
    asked = set(arcs_asked)
    missing = [a for a in arcs_asked if a not in arcs]
    if missing:
        raise BlockError(f"sta output: no ARC section for {len(missing)} arc(s) asked, first "
                         f"{' '.join(missing[0])}")
    extra = sorted(set(arcs) - asked)
    if extra:
        raise BlockError(f"sta output: ARC section(s) not asked for: {extra[:3]}")
    return {"wns_ns": slack["max"], "whs_ns": slack["min"],          # the Liberty's time unit is ns
            "arcs": len(arcs),
            "unannotated": sorted(f"{inst}/{i}->{o}" for (inst, _, i, o), d in arcs.items() if d is None)}


def sta(work: Path) -> dict:
    """OpenSTA on the routed netlist with nutile's typ Liberty and the kit's, with the routed
    SPEF: see sta_script and parse_sta."""
    res = results(work)
    tcl, arcs_asked = sta_script(res / "6_final.v", res / "6_final.sdc", res / "6_final.spef")
    script = work / "sta.tcl"
    script.write_text(tcl)
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                       capture_output=True, text=True)
    (work / "sta.log").write_text(p.stdout + p.stderr)
    if p.returncode:
        raise BlockError(f"sta failed (rc {p.returncode}); see {work / 'sta.log'}")
    try:
        return parse_sta(p.stdout, arcs_asked)
    except BlockError as e:
        raise BlockError(f"{e}; see {work / 'sta.log'}") from None


def cell_usage(work: Path) -> dict[str, int]:
    v = (results(work) / "6_final.v").read_text()
    use: dict[str, int] = {}
    for m in re.finditer(r"^\s*((?:sg13g2|nutile)_\w+)\s+\S+\s*\(", v, re.M):
        use[m.group(1)] = use.get(m.group(1), 0) + 1
    return dict(sorted(use.items()))


def run(cells_dir: Path, out: Path) -> dict:
    out.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    cells = block_cells()
    for c in cells:
        if not (cells_dir / f"{c}.gds").exists():
            raise BlockError(f"{cells_dir / (c + '.gds')} missing: run `make cells` first")
    stages = run_flow(cells_dir, out)
    gds = results(out) / "6_final.gds"
    _progress("kit DRC on the merged GDS")
    t = time.time()
    drc = run_drc(gds, out / "drc", topcell=DESIGN)
    stages["signoff_drc"] = round(time.time() - t)
    _progress("kit LVS against the routed netlist")
    t = time.time()
    lvs = run_lvs(gds, lvs_netlist(out), out / "lvs", DESIGN, run_mode="deep")
    stages["signoff_lvs"] = round(time.time() - t)
    _progress("OpenSTA with nutile's Liberty")
    timing = sta(out)
    return {"cells": cell_usage(out), "drc": drc.errors, "drc_total": drc.total, "drc_retries": drc.retries,
            "lvs": lvs.status, "lvs_detail": lvs.detail, "timing": timing, "stages_s": stages,
            "area": area(out), "total_s": round(time.time() - t0)}


def report_log(work: Path) -> Path:
    """The flow's final report (report_design_area's line is in it)."""
    return work / "orfs" / "logs" / "ihp-sg13g2" / DESIGN / "base" / "6_report.log"


def utilisation(log: Path) -> tuple[str, str]:
    """(design area um^2, utilisation %) as printed in the last `Design area <a> um^2 <u>%
    utilization` line of `log`. BlockError if the log is missing, has no such line, or a figure
    in it is not a number."""
    if not log.exists():
        raise BlockError(f"{log} missing: the flow wrote no final report")
    lines = re.findall(r"^Design area (\S+) um\^2 (\S+)% utilization\.?\s*$", log.read_text(), re.M)
    if not lines:
        raise BlockError(f"{log}: no 'Design area <a> um^2 <u>% utilization' line")
    a, u = lines[-1]
    _number(a, "design area")
    _number(u, "utilisation")
    return a, u


def area(work: Path) -> dict:
    cfg = (CASE / "config.mk").read_text()

    def box(key):
        m = re.search(rf"^export {key}\s*=\s*(.+)$", cfg, re.M)
        v = m.group(1).split() if m else []
        if len(v) != 4:
            raise BlockError(f"{CASE / 'config.mk'}: no '{key} = x1 y1 x2 y2'")
        return [_number(x, key) for x in v]
    die, core = box("DIE_AREA"), box("CORE_AREA")
    a, u = utilisation(report_log(work))
    return {"die_um2": (die[2] - die[0]) * (die[3] - die[1]),
            "core_um2": (core[2] - core[0]) * (core[3] - core[1]),
            "design_um2_util": f"{a} um² ({u} % of the core)"}


def report(r: dict) -> str:
    t = r["timing"]
    retried = f" (after crashed run(s): {r['drc_retries']})" if r["drc_retries"] else ""
    lines = ["# nutile block through OpenROAD", "",
             "Generated by `make block` (`python -m nutile.views.block`): tests/cases/block/nutile_block.v "
             "through OpenROAD-flow-scripts (ihp-sg13g2 platform + views/nutile.lef, views/*.lib, nutile GDS), "
             "then the kit's DRC (--no_density) and LVS on the merged GDS and OpenSTA with nutile's typ "
             "Liberty. Numbers are measured, nothing edited.", "",
             "| quantity | value |", "|---|---|",
             f"| clock | 4.0 ns (tests/cases/block/constraint.sdc) |",
             f"| worst setup slack (typ, SPEF) | {t['wns_ns']:.3f} ns |",
             f"| worst hold slack (typ, SPEF) | {t['whs_ns']:.3f} ns |",
             f"| nutile arcs (input to output; a flip-flop's CLK to Q and QN) | {t['arcs']}, of which without a Liberty delay: {len(t['unannotated'])} {t['unannotated'] or ''} |",
             f"| die / core area | {r['area']['die_um2']:.0f} / {r['area']['core_um2']:.0f} um² |",
             f"| design area, utilisation | {r['area']['design_um2_util']} |",
             f"| kit DRC (--no_density) | {r['drc_total']} errors {r['drc'] or ''}{retried} |",
             f"| kit LVS | {r['lvs']} ({r['lvs_detail']}) |",
             f"| total time | {r['total_s']} s |", "",
             "## Cells used", "", "| cell | instances |", "|---|---|"]
    lines += [f"| {c} | {n} |" for c, n in r["cells"].items()]
    lines += ["", "## Time per stage (s)", "", "| stage | s |", "|---|---|"]
    lines += [f"| {s} | {v} |" for s, v in r["stages_s"].items()]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m nutile.views.block")
    ap.add_argument("--cells", default="build/cells")
    ap.add_argument("--out", default="build/block")
    ap.add_argument("--report", default=None)
    a = ap.parse_args(argv)
    out = Path(a.out).resolve()        # ORFS runs in its own folder
    if (out / "orfs").exists():
        shutil.rmtree(out / "orfs")          # ORFS resumes from stale results otherwise
    r = run(Path(a.cells).resolve(), out)
    text = report(r)
    if a.report:
        from nutile import provenance
        Path(a.report).write_text(text)
        provenance.stamp(Path(a.report), "reports/block.md")
    print(text)
    ok = r["drc_total"] == 0 and r["lvs"] == "PASS" and not r["timing"]["unannotated"]
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
