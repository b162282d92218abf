"""Parasitic extraction with Magic: devices plus every coupling and ground capacitance
(`ext2spice cthresh 0`) into a SPICE subckt that ngspice runs. Port order is read from the
extracted `.subckt` line, never assumed."""
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from nutile.pdk import kit


@dataclass
class Extracted:
    cell: str
    path: str
    text: str
    ports: list[str]


def magic_extract(gds: Path, cell: str, rundir: Path) -> Extracted:
    gds, rundir = Path(gds).resolve(), Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    out = rundir / f"{cell}.pex.spice"
    if out.exists():
        out.unlink()
    tcl = rundir / "extract.tcl"
    tcl.write_text(
        f"gds read {gds}\n"
        f"load {cell}\n"
        "select top cell\n"
        "extract all\n"
        "ext2spice lvs\n"
        "ext2spice cthresh 0\n"
        f"ext2spice -o {out}\n"
        "quit -noprompt\n")
    rc = kit("libs.tech", "magic", "ihp-sg13g2.magicrc")
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)],
                       cwd=rundir, capture_output=True, text=True, timeout=600)
    (rundir / "magic.log").write_text(p.stdout + p.stderr)
    if not out.exists():
        raise RuntimeError(f"Magic wrote no netlist for {cell}; see {rundir}/magic.log")
    text = out.read_text()
    # the .subckt line may go on over '+' continuation lines (ext2spice wraps long port lists)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*(?:\n\+.*)*)$", text, re.M | re.I)
    if not m:
        raise RuntimeError(f"{out}: no .subckt {cell}")
    return Extracted(cell, str(out), text, m.group(1).replace("\n+", " ").split())
