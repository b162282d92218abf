"""The kit's KLayout LVS (run_lvs.py) of one GDS against its hand-written schematic.

run_lvs.py always exits 0, so the verdict is read twice: the `| Status | PASS` line of its log
and the cross-reference of the .lvsdb (every circuit, net and device pair must match)."""
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from nutile.pdk import kit
from nutile.verify.drc import kit_python


@dataclass
class LvsResult:
    gds: str
    status: str           # "PASS" or "FAIL"
    detail: str
    rundir: str

    @property
    def ok(self) -> bool:
        return self.status == "PASS"


def run_lvs(gds: Path, netlist_text: str, rundir: Path, cell: str, run_mode: str = "flat") -> LvsResult:
    """run_mode "deep" keeps the layout's cell hierarchy (a routed block: each cell is compared as
    its own circuit, and labels inside cells do not become top-level ports)."""
    gds, rundir = Path(gds).resolve(), Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    for old in list(rundir.glob("*.lvsdb")) + list(rundir.glob("*.log")):
        old.unlink()
    cdl = rundir / f"{cell}.cdl"
    cdl.write_text(netlist_text)
    cmd = [kit_python(), str(kit("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")),
           f"--layout={gds}", f"--netlist={cdl}", f"--run_dir={rundir}", f"--topcell={cell}", f"--run_mode={run_mode}"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (rundir / "run_lvs.out").write_text(log)
    m = re.search(r"\|\s*Status\s*\|\s*(\w+)", log)
    log_status = m.group(1) if m else "NONE"
    dbs = sorted(rundir.glob("*.lvsdb"))
    xref_ok, detail = (False, "no lvsdb written") if not dbs else _xref(dbs[0])
    ok = log_status == "PASS" and xref_ok
    return LvsResult(str(gds), "PASS" if ok else "FAIL", f"log {log_status}; {detail}", str(rundir))


def _xref(path: Path) -> tuple[bool, str]:
    lvs = db.LayoutVsSchematic()
    lvs.read(str(path))
    xref = lvs.xref()
    bad = []
    for cp in xref.each_circuit_pair():
        for np_ in xref.each_net_pair(cp):          # a port must meet the port of its own name
            a, b = np_.first(), np_.second()
            if a and b and a.pin_count() and a.name.upper() != b.name.upper():   # SPICE ignores case
                bad.append(f"port {a.name} (layout) matched to {b.name} (schematic)")
        if cp.status() not in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning):
            a, b = cp.first(), cp.second()
            bad.append(f"circuit {(a or b).name}: {cp.status()}")
            for np_ in xref.each_net_pair(cp):
                if np_.status() not in (db.NetlistCrossReference.Match,):
                    n = np_.first() or np_.second()
                    bad.append(f"  net {n.expanded_name()}: {np_.status()}")
    return (not bad, "xref match" if not bad else "; ".join(bad[:8]))
