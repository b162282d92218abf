"""Parasitic extraction with Magic: devices plus every coupling and ground capacitance
(`ext2spice cthresh 0`) into a SPICE subckt that ngspice runs. Port order is read from the
extracted `.subckt` line, never assumed.

Magic writes the capacitors in an order, and with terminals in an order, that change from run to
run (the values do not). ngspice numbers its matrix by first appearance, so the same cell gave
results that differed in the fifth digit between two extractions once the time step follows the
error estimate. The capacitor lines are therefore put in one order (terminals sorted, then lines
sorted, then renumbered): the same layout gives the same netlist text."""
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
    text = canonical_capacitors(out.read_text())
    # the .subckt line may go on over '+' continuation lines (ext2spice wraps long port lists)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*(?:\n\+.*)*)$", text, re.M | re.I)
    if not m:
        raise RuntimeError(f"{out}: no .subckt {cell}")
    return Extracted(cell, str(out), text, m.group(1).replace("\n+", " ").split())


def canonical_capacitors(text: str) -> str:
    """`text` with its two-terminal capacitor lines (Cname n1 n2 value [$ comment]) in one order:
    terminals sorted within a line, lines sorted by (terminals, value, comment) and renamed C0,
    C1, ... in place of the first capacitor line; every other line as it was."""
    lines = text.splitlines()
    caps, first = [], None
    for i, line in enumerate(lines):
        f = line.split()
        if len(f) >= 4 and f[0][0] in "Cc" and (len(f) == 4 or f[4].startswith("$")):
            caps.append((tuple(sorted(f[1:3])), f[3], " ".join(f[4:])))
            first = i if first is None else first
            lines[i] = None
    if first is None:
        return text
    caps.sort()
    lines[first] = "\n".join(f"C{k} {a} {b} {v}" + (f" {c}" if c else "") for k, ((a, b), v, c) in enumerate(caps))
    return "\n".join(l for l in lines if l is not None) + ("\n" if text.endswith("\n") else "")
