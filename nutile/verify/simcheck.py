"""Functional sign-off of a combinational cell: ngspice on a netlist (schematic or extracted)
against the cell's Verilog model simulated in iverilog, over a walk through every input vector.

Every input toggles both ways (Gray-code walk up and back down); each vector is held one period,
and each output is sampled at the end of the period. A sample must equal the model's value and
be settled: within 10 % of VDD of its rail."""
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from nutile.bench.corners import CORNERS
from nutile.bench.ngspice import corner_header, run

PERIOD_PS = 1000
SLEW_PS = 50
LOAD_FF = 5.0


@dataclass
class SimCheck:
    corner: str
    vectors: int
    mismatches: list

    @property
    def ok(self):
        return not self.mismatches


def verilog_ports(vfile: Path) -> tuple[str, list[str], list[str]]:
    text = Path(vfile).read_text()
    mod = re.search(r"module\s+(\w+)", text).group(1)
    ins = re.findall(r"\binput\s+(?:wire\s+)?(\w+)", text)
    outs = re.findall(r"\boutput\s+(?:wire\s+|reg\s+)?(\w+)", text)
    return mod, ins, outs


def walk(n: int) -> list[tuple[int, ...]]:
    gray = [i ^ (i >> 1) for i in range(2 ** n)]
    seq = gray + gray[-2::-1]
    return [tuple((g >> (n - 1 - b)) & 1 for b in range(n)) for g in seq]


def iverilog_expect(vfile: Path, rundir: Path, vectors) -> list[dict]:
    mod, ins, outs = verilog_ports(vfile)
    rundir.mkdir(parents=True, exist_ok=True)
    tb = [f"module tb; reg {', '.join(ins)}; wire {', '.join(outs)};",
          f"{mod} dut({', '.join(f'.{p}({p})' for p in ins + outs)});", "initial begin"]
    for v in vectors:
        tb.append("  " + " ".join(f"{p}={b};" for p, b in zip(ins, v)) +
                  " #1 $display(\"" + " ".join("%b" for _ in outs) + f"\", {', '.join(outs)});")
    tb += ["end", "endmodule"]
    (rundir / "tb.v").write_text("\n".join(tb) + "\n")
    exe = rundir / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(rundir / "tb.v"), str(vfile)], check=True,
                   capture_output=True, text=True)
    p = subprocess.run(["vvp", "-n", str(exe)], check=True, capture_output=True, text=True)
    rows = [l.split() for l in p.stdout.splitlines() if l.strip()]
    return [dict(zip(outs, (int(x) for x in r))) for r in rows]


def spice_samples(netlist: str, cell: str, ports: list[str], ins, outs, vectors, corner: str,
                  rundir: Path) -> list[dict]:
    vdd = CORNERS[corner].vdd
    lines = [f"* {cell} functional check, corner {corner}", corner_header(corner), netlist,
             f"Xdut {' '.join(ports)} {cell}", "Vvdd VDD 0 {vdd}", "Vvss VSS 0 0"]
    for i, p in enumerate(ins):
        pts = []
        for j, v in enumerate(vectors):
            prev = vectors[j - 1][i] if j else v[i]
            t = j * PERIOD_PS
            pts += [f"{t}p {prev * vdd}", f"{t + SLEW_PS}p {v[i] * vdd}"]
        lines.append(f"V{p} {p} 0 PWL({' '.join(pts)})")
    for o in outs:
        lines.append(f"C{o} {o} 0 {LOAD_FF}f")
    for j in range(len(vectors)):
        for o in outs:
            lines.append(f".meas tran s{j}_{o.lower()} FIND v({o}) AT={(j + 1) * PERIOD_PS - 20}p")
    lines += [f".tran 2p {len(vectors) * PERIOD_PS}p", ".end"]
    res = run("\n".join(lines) + "\n", rundir, f"{cell}_{corner}")
    return [{o: res[f"s{j}_{o.lower()}"] for o in outs} for j in range(len(vectors))]


def check(netlist: str, cell: str, ports: list[str], vfile: Path, corner: str, rundir: Path) -> SimCheck:
    _, ins, outs = verilog_ports(vfile)
    vectors = walk(len(ins))
    rundir = Path(rundir)
    expect = iverilog_expect(vfile, rundir, vectors)
    got = spice_samples(netlist, cell, ports, ins, outs, vectors, corner, rundir)
    vdd = CORNERS[corner].vdd
    bad = []
    for j, (e, g) in enumerate(zip(expect, got)):
        for o in outs:
            if abs(g[o] - e[o] * vdd) > 0.1 * vdd:
                bad.append(f"vector {dict(zip(ins, vectors[j]))}: {o}={g[o]:.3f} V, model {e[o]}")
    return SimCheck(corner, len(vectors), bad)
