"""Delay of one timing arc (input -> output) at a given input slew (20-80 %) and load, by ngspice.

Side inputs are set from the Verilog model to values that let the input through (found by
simulating the model's truth table in iverilog), so the arc is the one a Liberty table describes."""
import itertools
from pathlib import Path

from nutile.bench.corners import CORNERS
from nutile.bench.ngspice import corner_header, run
from nutile.verify.simcheck import iverilog_expect, verilog_ports

SLEW_FRACTION = 0.6      # 20 % to 80 %: the kit Liberty's slew thresholds


def sensitize(vfile: Path, pin: str, out: str, rundir: Path) -> tuple[dict, bool]:
    """(side-input values, inverting?) for the arc pin -> out."""
    _, ins, outs = verilog_ports(vfile)
    vecs = list(itertools.product((0, 1), repeat=len(ins)))
    res = iverilog_expect(vfile, Path(rundir), vecs)
    table = {v: r[out] for v, r in zip(vecs, res)}
    k = ins.index(pin)
    for v in vecs:
        if v[k] == 0:
            hi = v[:k] + (1,) + v[k + 1:]
            if table[v] != table[hi]:
                return {p: b for p, b in zip(ins, v) if p != pin}, table[hi] == 0
    raise ValueError(f"{pin} never reaches {out}")


def arc_delay(netlist: str, cell: str, ports: list[str], vfile: Path, pin: str, out: str,
              corner: str, slew_ns: float, load_pf: float, rundir: Path) -> dict:
    """{'rise': output-rise delay ns, 'fall': output-fall delay ns} at 50 % thresholds."""
    rundir = Path(rundir)
    side, inverting = sensitize(vfile, pin, out, rundir)
    vdd = CORNERS[corner].vdd
    ramp = slew_ns / SLEW_FRACTION * 1000      # ps, 0 -> 100 %
    t1, t2 = 200.0, 1200.0
    lines = [f"* {cell} arc {pin}->{out} {corner}", corner_header(corner), netlist,
             f"Xdut {' '.join(ports)} {cell}", "Vvdd VDD 0 {vdd}", "Vvss VSS 0 0",
             f"V{pin} {pin} 0 PWL(0 0 {t1}p 0 {t1 + ramp}p {vdd} {t2}p {vdd} {t2 + ramp}p 0)",
             f"C{out} {out} 0 {load_pf * 1000}f"]
    for p, b in side.items():
        lines.append(f"V{p} {p} 0 {b * vdd}")
    e_in_r, e_in_f = ("rise", "fall")
    out_on_in_rise = "fall" if inverting else "rise"
    out_on_in_fall = "rise" if inverting else "fall"
    lines += [f".meas tran d_a TRIG v({pin}) VAL={vdd / 2} RISE=1 TARG v({out}) VAL={vdd / 2} {out_on_in_rise.upper()}=1",
              f".meas tran d_b TRIG v({pin}) VAL={vdd / 2} FALL=1 TARG v({out}) VAL={vdd / 2} {out_on_in_fall.upper()}=1",
              f".tran 1p {t2 + ramp + 1000}p", ".end"]
    r = run("\n".join(lines) + "\n", rundir, f"arc_{corner}")
    return {out_on_in_rise: r["d_a"] * 1e9, out_on_in_fall: r["d_b"] * 1e9}
