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


class ExtractError(RuntimeError):
    """An extraction whose output cannot be used, with the reason."""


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
    return read_magic(out, cell, p.returncode)


def read_magic(out: Path, cell: str, returncode: int) -> Extracted:
    """Magic's finished extraction of `cell` into `out` (Magic exited with `returncode`; its log is
    magic.log beside `out`); ExtractError naming the reason when it cannot be used."""
    out = Path(out)
    see = f"see {out.parent / 'magic.log'}"
    if returncode != 0:
        raise ExtractError(f"Magic exited with code {returncode} extracting {cell}; {see}")
    text = read_netlist(out, cell, f"Magic's netlist of {cell}", see)
    text = canonical_capacitors(text)
    return Extracted(cell, str(out), text, subckt_ports(text, cell))


def read_netlist(path: Path, cell: str, what: str, see: str = "") -> str:
    """The text of an extracted SPICE netlist that holds `.subckt <cell>` with its `.ends` and at
    least one device in between; ExtractError naming what is missing otherwise."""
    path = Path(path)
    see = f"; {see}" if see else ""
    if not path.exists():
        raise ExtractError(f"{what}: no netlist written ({path}){see}")
    text = path.read_text()
    if not text.strip():
        raise ExtractError(f"{what}: the netlist {path} is empty{see}")
    body = subckt_body(text, cell)
    if body is None:
        raise ExtractError(f"{what}: no .subckt {cell} in {path}{see}")
    lines, ended = body
    if not ended:
        raise ExtractError(f"{what}: .subckt {cell} in {path} has no .ends: the netlist is truncated{see}")
    if not any(l[:1].upper() in DEVICES for l in lines):
        raise ExtractError(f"{what}: .subckt {cell} in {path} holds no device{see}")
    return text


# SPICE element letters of devices (MOS, their subcircuit models, bipolars, diodes, resistors);
# C lines are the extracted parasitics, not devices
DEVICES = "XMQDR"


def _subckt_re(cell: str):
    # the .subckt line may go on over '+' continuation lines (ext2spice wraps long port lists)
    return re.compile(rf"^\.subckt\s+{re.escape(cell)}(?:[ \t]+(.*(?:\n\+.*)*))?$", re.M | re.I)


def subckt_ports(text: str, cell: str) -> list[str]:
    m = _subckt_re(cell).search(text)
    return (m.group(1) or "").replace("\n+", " ").split()


def subckt_body(text: str, cell: str):
    """(element lines, ended) of the first `.subckt cell`, or None if there is none; `ended`: a
    `.ends` closes it."""
    m = _subckt_re(cell).search(text)
    if not m:
        return None
    lines = []
    for l in text[m.end():].splitlines():
        s = l.strip()
        if s.lower().startswith(".ends"):
            return lines, True
        if s.lower().startswith(".subckt"):
            return lines, False
        if s and s[0] not in "*+":
            lines.append(s)
    return lines, False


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
