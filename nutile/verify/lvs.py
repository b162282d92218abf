"""The kit's KLayout LVS (run_lvs.py) of one GDS against its schematic (written as source, never derived from the layout).

run_lvs.py exits 0 whether the netlists match or not (it exits non-zero only when its klayout
process fails), so the verdict is read from what the run left, by `read_lvs`, apart from running
it: the exit code must be 0, the log must hold one `| Status | PASS` line, and the .lvsdb must
exist, load, and hold a cross-reference in which the cell's circuit and each of its ports are
paired on both sides and every circuit, net and device pair matches (ports by their own names).
Anything missing, empty or unreadable gives FAIL with the reason in the detail, never PASS and
never an exception."""
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from nutile.pdk import kit
from nutile.verify.drc import kit_python

LOG = "run_lvs.out"                 # run_lvs.py's stdout and stderr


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
    (rundir / LOG).write_text(log)
    res = read_lvs(rundir, cell, p.returncode, log)
    res.gds = str(gds)
    return res


def read_lvs(rundir: Path, cell: str, returncode: int, log: str) -> LvsResult:
    """The verdict of a finished run_lvs.py run of `cell` in `rundir` (see the module)."""
    rundir = Path(rundir)
    m = re.search(r"on design (\S+) on cell", log)
    gds = m.group(1) if m else "?"
    why = []
    if returncode != 0:
        why.append(f"run_lvs.py exited with code {returncode}")
    said = re.findall(r"\|\s*Status\s*\|\s*(\w+)", log)
    if not said:
        why.append("no '| Status |' line in the log")
    elif len(said) > 1:
        why.append(f"{len(said)} '| Status |' lines in the log {said}")
    xref_ok, detail = _lvsdb(rundir, cell)
    ok = not why and said == ["PASS"] and xref_ok
    head = f"log {said[0] if len(said) == 1 else 'NONE' if not said else 'AMBIGUOUS'}"
    return LvsResult(gds, "PASS" if ok else "FAIL", "; ".join([head, *why, detail]), str(rundir))


def _lvsdb(rundir: Path, cell: str) -> tuple[bool, str]:
    dbs = sorted(rundir.glob("*.lvsdb"))
    if not dbs:
        return False, "no lvsdb written"
    if len(dbs) > 1:
        return False, f"{len(dbs)} lvsdb files {[d.name for d in dbs]}, one expected"
    path = dbs[0]
    if path.stat().st_size == 0:
        return False, f"the lvsdb {path.name} is empty"
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except Exception as e:              # klayout raises RuntimeError on a garbled database
        return False, f"the lvsdb {path.name} cannot be read ({(str(e).splitlines() or [type(e).__name__])[0]})"
    xref = lvs.xref()
    if xref is None or lvs.netlist() is None or lvs.reference is None:
        return False, f"the lvsdb {path.name} holds no {'cross-reference' if xref is None else 'netlists'}"
    return _xref(xref, cell, path.name)


def _xref(xref, cell: str, name: str) -> tuple[bool, str]:
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        return False, f"the lvsdb {name} cross-references no circuit"
    top = [cp for cp in pairs if any(c and c.name.upper() == cell.upper() for c in (cp.first(), cp.second()))]
    bad = []
    if not top:
        bad.append(f"no circuit {cell} in the cross-reference")
    elif not (top[0].first() and top[0].second()):
        bad.append(f"circuit {cell} only in the {'layout' if top[0].first() else 'schematic'}")
    else:
        # the cell's ports: KLayout pairs a schematic pin with nothing and still calls it a match
        # (a port whose label lost its wiring); the kit's compare fails such a cell, so does this
        for pp in xref.each_pin_pair(top[0]):
            a, b = pp.first(), pp.second()
            if not (a and b):
                bad.append(f"port {(a or b).expanded_name()} only in the {'layout' if a else 'schematic'}")
    for cp in pairs:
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
            for dp in xref.each_device_pair(cp):
                if dp.status() not in (db.NetlistCrossReference.Match,):
                    d = dp.first() or dp.second()
                    bad.append(f"  device {d.expanded_name()}: {dp.status()}")
    return (not bad, "xref match" if not bad else "; ".join(bad[:8]))
