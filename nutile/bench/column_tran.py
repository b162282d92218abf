"""Post-extraction transient of a whole column: CML clock and N CML PRBS7 streams in (distinct
seeds), the N CML outputs decoded and compared bit for bit with the inputs one clock cycle late.

Extraction: the column GDS flattened (leaf labels dropped, except the supplies, so that Magic
names no two nets alike; the column's own Metal4 port labels stay), extracted by Magic with every
coupling capacitance, resistor bodies folded onto their heads (nutile.verify.pexres), wrapped with
the port order of the column schematic (composed from the leaf schematics by `column_netlist`).

Stimulus: CML levels and edges of nutile/column/spec.py; clock rising edges at the column's
specified sampling phase (spec.CLK_PHASE of each input bit; --phase to move them), ENABLE low (active), IREF from the spec, 50 fF on every output.
Decoding: the outputs are sampled at input clock edge j + phase for every phase over -1 .. 3 UI
and compared with bit j (whichever edge captured it, the output is the input delayed by a constant). A phase is good when every bit of every output has the right sign and
|OUTP-OUTN| >= EYE_HEIGHT; the result is the widest run of good phases (eye width, UI), the
errors at its centre (the decision point), and that centre (the column's clock-to-output latency).
Pass = zero errors at the decision point and eye width >= EYE_WIDTH.

    python -m nutile.bench.column_tran build/column/nutile_column_N4.gds [--corners tt,ss] [--rate R]
"""
import argparse
import json
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as db
import numpy as np

from nutile.bench.cml import _clock, _cml_pair, prbs7
from nutile.bench.corners import CORNERS
from nutile.bench.ngspice import SimError, corner_header, read_wrdata, run
from nutile.column import spec
from nutile.verify.extract import magic_extract
from nutile.verify.floating import tie_floating
from nutile.verify.pexres import fold_bodies, resistor_bodies

SEEDS = (0x7F, 0x35, 0x5A, 0x0F, 0x66, 0x21, 0x4B, 0x13)   # PRBS7 start states, bit k uses SEEDS[k % 8]


def seeds(n: int) -> list[int]:
    """Distinct non-zero 7-bit states, one per bit."""
    out = [SEEDS[k] for k in range(min(n, len(SEEDS)))]
    s = 1
    while len(out) < n:
        if s not in out:
            out.append(s)
        s += 1
    return out


def extract(gds: Path, rundir: Path) -> Path:
    """The flattened column extracted by Magic, as a drop-in subckt for its schematic."""
    gds, rundir = Path(gds), Path(rundir)
    cell = gds.stem
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    own = {(li, s.text_string) for li in ly.layer_indexes() for s in top.shapes(li).each() if s.is_text()}
    top.flatten(-1, True)
    # leaf labels name nets of their own row only: prefixed with the row (R<r>_CLK, R<r>_X, ...)
    row_h = round(spec.ROW_H * 1000)
    for li in ly.layer_indexes():
        for s in list(top.shapes(li).each()):
            if s.is_text() and (li, s.text_string) not in own and s.text_string not in ("VDD", "VSS"):
                t = s.text
                s.text = db.Text(f"R{t.y // row_h}_{t.string}", t.trans)
    rundir.mkdir(parents=True, exist_ok=True)
    flat = rundir / f"{cell}.flat.gds"
    opt = db.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    ly.write(str(flat), opt)
    ex = magic_extract(flat, cell, rundir)
    p = rundir / f"{cell}.bench.spice"
    p.write_text(_wrap(ex, gds.with_suffix(".cdl").read_text(), rundir))
    return p


def _wrap(ex, schematic: str, rundir: Path) -> str:
    """Resistor bodies folded; floating conductors (dummy poly) leaked to VSS; the extraction renamed <cell>_pex; a <cell> wrapper in the
    schematic's port order. Magic also makes ports of some prefixed leaf labels (R<r>_...): in
    the wrapper they go to internal nodes, which the bench can probe."""
    import re
    cell = ex.cell
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", schematic, re.M | re.I)
    ports = m.group(1).split()
    missing = set(ports) - set(ex.ports)
    if missing or any(p not in ports and not re.fullmatch(r"R\d+_\w+", p) for p in ex.ports):
        raise ValueError(f"{cell}: extracted ports {ex.ports} do not cover the schematic's {ports}")
    # Magic keeps every labelled name of a net as a port and writes "Ports A and B are
    # electrically shorted" for the extra ones, which it does not connect inside the subckt: the
    # wrapper joins them (one node per group), else they float
    parent = {}
    find = lambda a: a if parent.get(a, a) == a else find(parent[a])
    log = (Path(rundir) / "magic.log").read_text()
    for a, b in re.findall(r'Ports "([^"]+)" and "([^"]+)" are electrically shorted', log):
        ra, rb = find(a), find(b)
        if ra != rb:
            keep, drop = (ra, rb) if (ra in ports, ra) >= (rb in ports, rb) else (rb, ra)
            parent[drop] = keep
    if len({find(p) for p in ports}) != len(ports):
        raise ValueError(f"{cell}: Magic shorts two ports of the schematic")
    nodes = [find(p) for p in ex.ports]
    # the .ext file may name a resistor head by another label of its net than the one ext2spice
    # wrote: each head becomes the one name of its group that the SPICE text uses
    words = set(re.findall(r"[^\s=]+", ex.text))
    groups = {}
    for a in set(parent) | set(parent.values()):
        groups.setdefault(find(a), set()).add(a)

    def spice_name(n):
        if n in words:
            return n
        alt = [a for a in groups.get(find(n), ()) if a in words]
        if len(alt) != 1:
            raise ValueError(f"{cell}: resistor head {n} has no single name in the extraction ({alt})")
        return alt[0]
    bodies = {b: tuple(spice_name(h) for h in hs)
              for b, hs in resistor_bodies(Path(rundir) / f"{cell}.ext").items()}
    text = tie_floating(fold_bodies(ex.text, bodies))
    text = re.sub(rf"^(\.subckt\s+){re.escape(cell)}(\s)", rf"\g<1>{cell}_pex\g<2>", text, count=1, flags=re.M | re.I)
    text = re.sub(rf"^(\.ends\s+){re.escape(cell)}\b", rf"\g<1>{cell}_pex", text, flags=re.M | re.I)
    return text + f"\n.subckt {cell} {' '.join(ports)}\nXPEX {' '.join(nodes)} {cell}_pex\n.ends {cell}\n"


def deck(n: int, subckt: Path, corner: str, rate: float, nbits: int,
         phase: float = spec.CLK_PHASE) -> tuple[str, dict]:
    """`phase`: the input clock's rising edges at bit start + phase * UI (default: the column's
    specified sampling phase, spec.CLK_PHASE; 0.5 would be the bit centres)."""
    if not 0 < phase < 1:
        raise ValueError(f"clock phase {phase} outside the bit (0 .. 1 UI)")
    c = CORNERS[corner]
    v = spec.check_vdd(c.vdd)
    iref = spec.check_iref(spec.IREF_NOM)
    ui, t0 = 1 / rate, 2e-9
    first_edge = t0 + phase * ui - (int(t0 / ui) - 1) * ui   # the clock runs from the start
    sent = {k: prbs7(nbits, s) for k, s in enumerate(seeds(n))}
    pins = []
    for k in range(n):
        pins += [f"DINP{k}", f"DINN{k}", f"DOUTP{k}", f"DOUTN{k}"]
    lines = ["* nutile column transient", corner_header(c), f".include {Path(subckt).resolve()}",
             f"VDD VDD 0 {v}", "VSS VSS 0 0", f"IREF VDD IREF {iref}", "VEN ENABLE 0 0",
             _clock("CKP", "CKN", ui, first_edge, v)]
    for k in range(n):
        lines.append(_cml_pair(f"DINP{k}", f"DINN{k}", [0] + sent[k] + [0, 0], ui, t0 - ui, v))
        lines.append(f"CLP{k} DOUTP{k} 0 {spec.CML_LOAD}\nCLN{k} DOUTN{k} 0 {spec.CML_LOAD}")
    lines.append(f"XCOL {' '.join(pins)} CKP CKN IREF ENABLE VDD VSS nutile_column_N{n}")
    outs = " ".join(f"v(DOUTP{k})-v(DOUTN{k})" for k in range(n))
    tstop, step = f"{t0 + (nbits + 4) * ui:.4e}", f"{ui / 50:.4e}"
    lines.append(f".control\ntran {step} {tstop}\nlinearize\nwrdata column.dat {outs}\n.endc\n.end\n")
    return "\n".join(lines), {"sent": sent, "ui": ui, "t0": t0, "v": v, "phase": phase,
                               "tstop": float(tstop), "step": float(step)}


def decode(t, vo: dict, sent: dict, ui: float, t0: float, phase: float = 0.5) -> dict:
    nbits = len(next(iter(sent.values())))
    edge = t0 + (np.arange(nbits) + phase) * ui             # input clock edge j captures bit j
    # from one UI before the edge: with the CKP edge late in the bit, edge j - 1 (its insertion
    # delay added) is the one that captures bit j, and bit j then leaves before edge j
    phases = np.linspace(-ui, 3 * ui, 401)
    worst = np.full(len(phases), np.inf)
    for k, bits in sent.items():
        sign = np.where(np.array(bits) == 1, 1.0, -1.0)
        for i, p in enumerate(phases):
            worst[i] = min(worst[i], np.min(sign * np.interp(edge + p, t, vo[k])))
    good = worst >= spec.EYE_HEIGHT
    best, start, run_len = 0, 0, 0
    for i, g in enumerate(good):
        run_len = run_len + 1 if g else 0
        if run_len > best:
            best, start = run_len, i - run_len + 1
    if best:
        centre = phases[start + (best - 1) // 2]
    else:
        centre = phases[int(np.argmax(worst))]
    errors = {k: int(sum((np.interp(edge + centre, t, vo[k]) > 0).astype(int) != np.array(bits)))
              for k, bits in sent.items()}
    width = best * (phases[1] - phases[0]) / ui
    return {"errors": errors, "total_errors": sum(errors.values()), "eye_width_ui": round(width, 3),
            "eye_height_v": float(worst.max()), "latency_s": float(centre), "bits": nbits * len(sent),
            "pass": sum(errors.values()) == 0 and width >= spec.EYE_WIDTH}


def simulate(n: int, subckt: Path, corner: str, rundir: Path, rate: float | None = None, nbits: int = 127,
             phase: float = spec.CLK_PHASE) -> dict:
    """rate None: the slice's claimed rate at this corner (spec.SLICE_RATE)."""
    rundir = Path(rundir)
    rate = rate or spec.SLICE_RATE[corner]
    text, st = deck(n, subckt, corner, rate, nbits, phase)
    t = time.time()
    (rundir / "column.dat").unlink(missing_ok=True)      # never read an earlier run's waveform
    run(text, rundir, "column", timeout=3600)
    d = read_wrdata(rundir / "column.dat", n, st["tstop"], st["step"])
    tt = d[:, 0]
    vo = {k: d[:, 2 * k + 1] for k in range(n)}
    res = decode(tt, vo, st["sent"], st["ui"], st["t0"], phase)
    res.update(corner=corner, rate=rate, n=n, phase=phase, sim_s=round(time.time() - t, 1))
    return res


def _plain(o):
    """numpy scalars (the decoder's flags and figures) as the JSON number or bool they hold."""
    if hasattr(o, "item"):
        return o.item()
    raise TypeError(f"{type(o).__name__} is not JSON serializable")


def _sim(args):
    n, subckt, corner, rundir, rate, nbits = args[:6]
    phase = args[6] if len(args) > 6 else spec.CLK_PHASE
    try:
        return simulate(n, subckt, corner, rundir, rate, nbits, phase)
    except SimError as e:
        return {"corner": corner, "rate": rate, "n": n, "phase": phase, "pass": False, "failed": str(e)}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m nutile.bench.column_tran")
    ap.add_argument("gds")
    ap.add_argument("--corners", default="tt,ss")
    ap.add_argument("--rate", type=float, default=None,
                    help="bit/s (default: the slice's claimed rate at each corner, spec.SLICE_RATE)")
    ap.add_argument("--bits", type=int, default=127)
    ap.add_argument("--phase", type=float, default=spec.CLK_PHASE,
                    help="CKP rising edge at bit start + PHASE UI (default spec.CLK_PHASE)")
    ap.add_argument("--work", default=None)
    a = ap.parse_args(argv)
    gds = Path(a.gds)
    n = int(gds.stem.rsplit("N", 1)[1])
    work = Path(a.work) if a.work else gds.parent / f"tran_N{n}"
    print(f"[column_tran] extracting {gds} (Magic, flat)", flush=True)
    sub = extract(gds, work / "pex")
    corners = a.corners.split(",")
    rates = {c: a.rate or spec.SLICE_RATE[c] for c in corners}
    print(f"[column_tran] simulating " + ", ".join(f"{c} at {r / 1e9:g} Gb/s" for c, r in rates.items())
          + f", {a.bits} bits x {n}, clock phase {a.phase:g} UI", flush=True)
    with ProcessPoolExecutor(len(corners)) as ex:
        res = list(ex.map(_sim, [(n, sub, c, work / c, rates[c], a.bits, a.phase) for c in corners]))
    for r in res:
        print(f"[column_tran] {r['corner']}: {'PASS' if r['pass'] else 'FAIL'} "
              + (r.get("failed") or f"errors {r['total_errors']}/{r['bits']}, eye {r['eye_width_ui']} UI, "
                 f"{r['eye_height_v'] * 1e3:.0f} mV, latency {r['latency_s'] * 1e12:.0f} ps, sim {r['sim_s']} s"),
              flush=True)
    (work / "tran.json").write_text(json.dumps(res, indent=1, default=_plain) + "\n")
    return 0 if all(r["pass"] for r in res) else 1


if __name__ == "__main__":
    sys.exit(main())
