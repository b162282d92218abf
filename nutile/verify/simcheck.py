"""Functional sign-off of a combinational cell: ngspice on a netlist (schematic or extracted)
against the cell's Verilog model simulated in iverilog, over a walk through every input vector.

Every input toggles both ways (Gray-code walk up and back down); each vector is held one period,
and each output is sampled at the end of the period. A sample must equal the model's value and
be settled: within 10 % of VDD of its rail.

The model's values must be whole: iverilog and vvp must exit 0, vvp must print exactly one row
per vector (each row carries its vector's index) and every value must be 0 or 1; otherwise
ModelError names the reason. Every vector is compared, and the result says how many were."""
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from nutile.bench.corners import CORNERS
from nutile.bench.ngspice import corner_header, run

PERIOD_PS = 1000
SLEW_PS = 50
LOAD_FF = 5.0


class ModelError(RuntimeError):
    """The Verilog model could not give a 0 or 1 for every vector."""


@dataclass
class SimCheck:
    corner: str
    vectors: int         # vectors sent
    compared: int        # vectors whose every output was compared with the model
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
    """{output: 0 or 1} per vector, from the model simulated in iverilog. Raises ModelError if
    iverilog or vvp fails, if vvp prints a row count other than the vector count (rows out of
    order count as wrong) or if any value is not 0 or 1 (x, z, ...)."""
    mod, ins, outs = verilog_ports(vfile)
    rundir.mkdir(parents=True, exist_ok=True)
    tb = [f"module tb; reg {', '.join(ins)}; wire {', '.join(outs)};",
          f"{mod} dut({', '.join(f'.{p}({p})' for p in ins + outs)});", "initial begin"]
    for j, v in enumerate(vectors):
        tb.append("  " + " ".join(f"{p}={b};" for p, b in zip(ins, v)) +
                  f" #1 $display(\"row {j} " + " ".join("%b" for _ in outs) + f"\", {', '.join(outs)});")
    tb += ["end", "endmodule"]
    (rundir / "tb.v").write_text("\n".join(tb) + "\n")
    exe = rundir / "tb.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(rundir / "tb.v"), str(vfile)],
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise ModelError(f"{vfile}: iverilog exited with code {p.returncode}: {_tail(p.stdout + p.stderr)}")
    p = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
    if p.returncode != 0:
        raise ModelError(f"{vfile}: vvp exited with code {p.returncode}: {_tail(p.stdout + p.stderr)}")
    rows = [l.split()[1:] for l in p.stdout.splitlines() if l.split()[:1] == ["row"]]
    if len(rows) != len(vectors):
        raise ModelError(f"{vfile}: vvp printed {len(rows)} model rows for {len(vectors)} vectors: "
                         f"{_tail(p.stdout + p.stderr)}")
    out = []
    for j, (v, r) in enumerate(zip(vectors, rows)):
        if r[:1] != [str(j)] or len(r) != 1 + len(outs):
            raise ModelError(f"{vfile}: model row {j} reads {' '.join(r)!r}, wanted the index {j} "
                             f"and {len(outs)} value(s)")
        bad = {o: x for o, x in zip(outs, r[1:]) if x not in ("0", "1")}
        if bad:
            raise ModelError(f"{vfile}: model output(s) not 0 or 1 at {dict(zip(ins, v))}: "
                             f"{', '.join(f'{o}={x}' for o, x in bad.items())}")
        out.append({o: int(x) for o, x in zip(outs, r[1:])})
    return out


def _tail(text: str, lines: int = 5) -> str:
    tail = [l for l in text.splitlines() if l.strip()][-lines:]
    return " | ".join(tail) if tail else "(no output)"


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
    if not len(expect) == len(got) == len(vectors):
        raise ModelError(f"{cell} {corner}: {len(vectors)} vectors, {len(expect)} model rows, "
                         f"{len(got)} simulated samples")
    bad, compared = [], 0
    for j, v in enumerate(vectors):
        for o in outs:
            if abs(got[j][o] - expect[j][o] * vdd) > 0.1 * vdd:
                bad.append(f"vector {dict(zip(ins, v))}: {o}={got[j][o]:.3f} V, model {expect[j][o]}")
        compared += 1
    return SimCheck(corner, len(vectors), compared, bad)
