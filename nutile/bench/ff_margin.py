"""How far a flip-flop is from failing its function check (nutile.bench.ff.function): for every
edge of that check's sequence at which the expected Q changes, the time from the clock's source
edge to Q crossing VDD/2, and the margin to the sample the check reads (ff.SAMPLE after the
edge); optionally with a capacitor added from one internal node to VSS, to see how much wire a
node can take before the check fails. Same decks as the check (ff.deck, ff.function_waves).

    python -m nutile.bench.ff_margin --gds build/cells/nutile_cgcpeff_1.gds --corner ss [--add X=2]

Prints one line per changing edge and the least margin; exits 1 when a Q crossing is later than
the sample or missing (the check itself would then fail), 2 when it cannot be measured.
"""
import argparse
import sys
from pathlib import Path

from nutile.bench import ff
from nutile.bench.ngspice import SimError, run


def add_caps(text: str, caps: dict[str, float]) -> str:
    """`text` (one subckt) with a capacitor of caps[node] fF from each node to VSS before .ends."""
    i = text.lower().rindex(".ends")
    return text[:i] + "".join(f"Cmargin{k} {n} VSS {c:g}f\n" for k, (n, c) in enumerate(caps.items())) + text[i:]


def crossings(dut: ff.Dut, corner: str, rundir, cycles=None) -> dict[int, tuple[int, float]]:
    """{edge: (expected Q, seconds from the clock's source edge to Q crossing VDD/2)} for every
    edge whose expected Q differs from the one before. SimError when a crossing is missing."""
    cycles = cycles or ff.function_cycles(dut.has_enable)
    exp = ff.expected_q(cycles)
    mid = ff.vmid(corner)
    meas, edges = [], {}
    for k in range(1, len(cycles)):
        if exp[k] != exp[k - 1]:
            e = ff.T0 + k * ff.PERIOD
            meas.append(f".meas tran t{k} WHEN v(q)={mid} {'RISE' if exp[k] else 'FALL'}=1 TD={e:.4e}")
            edges[k] = (exp[k], e)
    r = run(ff.deck(dut, corner, ff.function_waves(cycles), ff.T0 + len(cycles) * ff.PERIOD, meas), rundir)
    return {k: (q, r[f"t{k}"] - e) for k, (q, e) in edges.items()}


def margins(cross: dict[int, tuple[int, float]]) -> dict[int, float]:
    """Seconds from each crossing to the sample (negative: later than the sample)."""
    return {k: ff.SAMPLE - t for k, (_, t) in cross.items()}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    src = ap.add_mutually_exclusive_group(required=True)
    src.add_argument("--gds", help="a built flip-flop (extracted here with Magic)")
    src.add_argument("--netlist", help="an extracted or schematic subckt")
    ap.add_argument("--cell", default="nutile_cgcpeff_1")
    ap.add_argument("--corner", default="ss")
    ap.add_argument("--add", action="append", default=[], metavar="NODE=FF",
                    help="a capacitor (fF) from NODE to VSS; repeatable")
    ap.add_argument("--work", default="build/ff_margin")
    a = ap.parse_args(argv)
    work = Path(a.work)
    if a.gds:
        from nutile.verify.extract import magic_extract
        ex = magic_extract(Path(a.gds), a.cell, work / "pex")
        text, ports = ex.text, tuple(ex.ports)
    else:
        text = Path(a.netlist).read_text()
        ports = tuple(next(l.split()[2:] for l in text.splitlines() if l.lower().startswith(".subckt")))
    caps = {}
    for item in a.add:
        node, _, val = item.partition("=")
        try:
            caps[node] = float(val)
        except ValueError:
            ap.error(f"--add {item!r}: NODE=FF wanted")
    try:
        cross = crossings(ff.cgcpeff(add_caps(text, caps) if caps else text, ports), a.corner,
                          work / f"{a.corner}{''.join(f'_{n}{c:g}' for n, c in caps.items())}")
    except SimError as e:
        print(f"ff_margin: {a.corner}: no crossing measured ({e})", file=sys.stderr)
        return 2
    m = margins(cross)
    for k, (q, t) in cross.items():
        print(f"edge {k:2d}  Q -> {q}  crossing {t * 1e12:7.1f} ps  margin {m[k] * 1e12:7.1f} ps")
    worst = min(m, key=m.get)
    print(f"least margin {m[worst] * 1e12:.1f} ps at edge {worst} ({a.corner}"
          f"{', added ' + ', '.join(f'{n} {c:g} fF' for n, c in caps.items()) if caps else ''})")
    return 0 if m[worst] > 0 else 1


if __name__ == "__main__":
    raise SystemExit(main())
