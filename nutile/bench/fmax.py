"""Highest clock rate at which a flip-flop still captures every bit of a data pattern.

The column runs the flop at the link's bit rate, so the rate, not only setup and hold at 500 MHz,
is what the slice needs. Bench: the ff.py drivers and loads, a clock of period T (50 % duty),
D changing at 3/4 T after each rising edge (the middle of the clock's low phase, where the column's
clock entry places it), Q sampled just before the next rising edge. The pattern is every D
transition twice (0->0 0->1 1->1 1->0) so a rate passes only when rise and fall captures both work.
The rate is bisected on pass/fail of the whole pattern; a failed simulation is SimError, never a
pass or a fail.
"""
import argparse
import sys
from pathlib import Path

from nutile.bench import ff
from nutile.bench.corners import CORNERS
from nutile.bench.ngspice import SimError, run

PATTERN = (0, 1, 1, 0, 0, 1, 0, 1, 1, 0, 1, 0)
WARMUP = 2          # edges with D = 0 before the pattern (the flop starts unknown)


def at_rate(dut: ff.Dut, corner: str, rundir, rate_hz: float, pattern=PATTERN) -> dict:
    """Run the pattern at clock frequency rate_hz. Returns pass flag and the failing samples."""
    T = 1.0 / rate_hz
    bits = (0,) * WARMUP + tuple(pattern)
    n = len(bits)
    t0 = ff.T0
    ck_t, ck_l = [0.0], [0]
    for k in range(n + 1):
        ck_t += [t0 + k * T, t0 + k * T + T / 2]
        ck_l += [1, 0]
    # D for edge k is set 3/4 T after edge k-1 (before edge 0: from the start)
    d_t = [0.0] + [t0 + (k - 1) * T + 0.75 * T for k in range(1, n)]
    waves = {"clk": (ck_t, ck_l), "d": (d_t, list(bits)), "en": ([0.0], [0])}
    meas = [f".meas tran q{k} FIND v(q) AT={t0 + (k + 1) * T - 0.02 * T:.5e}" for k in range(n)]
    tstop = t0 + (n + 1) * T
    deck = ff.deck(dut, corner, waves, tstop, meas,
                   analysis=f".tran {min(1e-12, T / 400):.3e} {tstop:.5e} 0 {min(5e-12, T / 50):.3e}")
    r = run(deck, rundir)
    mid = ff.vmid(corner)
    errors = [f"bit {k - WARMUP}: want {b} got {r[f'q{k}']:.3f} V"
              for k, b in enumerate(bits) if k >= WARMUP and (r[f"q{k}"] > mid) != bool(b)]
    return {"pass": not errors, "errors": errors, "rate": rate_hz}


def fmax(dut: ff.Dut, corner: str, rundir, lo=0.25e9, hi=6e9, rel_tol=0.02, progress=True) -> dict:
    """Bisect the highest passing rate between lo (must pass) and hi (must fail), to rel_tol.
    Returns {'fmax': Hz, 'first_fail': Hz, 'runs': [...]}; SimError if lo fails or hi passes."""
    rundir = Path(rundir)
    runs = []

    def probe(f):
        r = at_rate(dut, corner, rundir / f"{f / 1e6:.0f}MHz", f)
        runs.append(r)
        if progress:
            print(f"[fmax {dut.name} {corner}] {f / 1e9:.3f} GHz {'pass' if r['pass'] else 'FAIL'}",
                  file=sys.stderr, flush=True)
        return r["pass"]

    if not probe(lo):
        raise SimError(f"{dut.name} {corner}: fails already at {lo / 1e9:.3f} GHz")
    if probe(hi):
        raise SimError(f"{dut.name} {corner}: still passes at {hi / 1e9:.3f} GHz (raise hi)")
    while hi / lo - 1 > rel_tol:
        mid = (lo * hi) ** 0.5
        if probe(mid):
            lo = mid
        else:
            hi = mid
    return {"fmax": lo, "first_fail": hi, "runs": runs}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", choices=("cgcpeff", "dfrbp"), default="cgcpeff")
    ap.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    ap.add_argument("--rate", type=float, help="one rate in GHz instead of the bisection")
    ap.add_argument("--netlist", help="a netlist file to use instead of the schematic (cgcpeff)")
    ap.add_argument("--gds", help="extract this layout and bench the extraction (cgcpeff)")
    ap.add_argument("--extractor", choices=("magic", "kpex"), default="magic",
                    help="with --gds: Magic (default) or klayout-pex 2.5D CC")
    ap.add_argument("-o", "--out", default="build/fmax")
    a = ap.parse_args(argv)
    tag = "schematic"
    if a.cell == "dfrbp":
        dut = ff.kit_dfrbp()
    elif a.gds:
        from nutile.verify.extract import magic_extract
        from nutile.verify.kpex import kpex_extract
        from nutile.netlists import load
        cell = "nutile_cgcpeff_1"
        ex = (magic_extract(Path(a.gds), cell, Path(a.out) / "pex") if a.extractor == "magic" else
              kpex_extract(Path(a.gds), cell, Path(a.out) / "kpex", load(cell)))
        dut, tag = ff.cgcpeff(ex.text, ports=tuple(ex.ports)), a.extractor
    else:
        dut = ff.cgcpeff(Path(a.netlist).read_text() if a.netlist else None)
        tag = "netlist" if a.netlist else tag
    rundir = Path(a.out) / dut.name / tag / a.corner
    if a.rate:
        r = at_rate(dut, a.corner, rundir / "one", a.rate * 1e9)
        print(("pass" if r["pass"] else "FAIL") + "".join("\n  " + e for e in r["errors"]))
        return 0 if r["pass"] else 1
    r = fmax(dut, a.corner, rundir)
    print(f"{dut.name} ({tag}) {a.corner}: fmax {r['fmax'] / 1e9:.3f} GHz (fails at {r['first_fail'] / 1e9:.3f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
