"""NLDM characterisation of the extracted row cells with ngspice, into Liberty (nutile.views.liberty).

Per cell: Magic extraction of the built GDS (nutile.verify.extract), the Verilog model for the
function and the sensitising side inputs of every arc (nutile.bench.arc.sensitize), the kit twin's
table indices (slews, loads) read from the kit's Liberty of the same corner.

One ngspice run per (corner, cell, arc, input slew) simulates every load of that table row at
once: one instance of the cell per load, each with its own supply and input source, so delays,
output transitions, supply charge (internal energy) and input charge (pin capacitance) of all
points come from one transient. Input rises at t1 and falls at t2; each window is checked to end
settled (output within 1 % of VDD of its rail), else the run is repeated with a longer window.
Leakage: one run per (corner, cell) with one instance per input vector.

Every run goes through nutile.bench.charrun (time-step control by the truncation error, one
cache keyed by deck text). All runs of all cells and corners, the flip-flop's included
(nutile.bench.charseq), go into one process pool, the longest first.

Measured quantities, per point:
  cell_rise/cell_fall      input 50 % -> output 50 %
  rise/fall_transition     output 20 % -> 80 % (the kit's thresholds; slew_derate 1)
  rise/fall_power          supply energy of the window minus the energy delivered into the load
                           (VDD * C_L * dV_out) and the state leakage over the window, pJ
  pin capacitance          input source charge over the window / VDD (Miller included), pF
A failed, non-converging or unsettled simulation raises: it never becomes a number.
Results of finished runs are cached by the hash of their deck text under the cache folder.

    python -m nutile.bench.char -o views --cells-dir build/cells [--corners tt,ss,ff] [CELL ...]
"""
import argparse
import itertools
import json
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nutile.bench import charseq
from nutile.bench.arc import SLEW_FRACTION, sensitize
from nutile.bench.charrun import cached_run, tran
from nutile.bench.corners import CORNERS
from nutile.bench.ngspice import SimError, corner_header, run
from nutile.pdk import stdcell
from nutile.verify.extract import magic_extract
from nutile.verify.simcheck import ModelError, iverilog_expect, verilog_ports
from nutile.views import liberty as L
from nutile.views.kitlib import KIT_LIB

LOW, HIGH = 0.2, 0.8          # output transition thresholds (fractions of VDD)
SETTLED = 0.01                # a window must end with the output within 1 % of VDD of its rail
T1_PS = 100.0                 # first input edge
MAX_TRIES = 4                 # window doubled up to 3 times before an unsettled run raises

# the kit cell whose table indices (slew, load) each nutile cell takes
KIT_TWIN = {"nutile_inv_1": "sg13g2_inv_1", "nutile_inv_2": "sg13g2_inv_2", "nutile_inv_4": "sg13g2_inv_4",
            "nutile_nand2_1": "sg13g2_nand2_1", "nutile_nor2_1": "sg13g2_nor2_1",
            "nutile_clkbuf_2": "sg13g2_buf_2", "nutile_cgcpeff_1": "sg13g2_dfrbp_1"}
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
POWER_TEMPLATE = "POWER_7x7ds1"


# ---------------------------------------------------------------- the kit's indices

def _kit_text(corner: str) -> str:
    return stdcell("lib", KIT_LIB[corner]).read_text()


def kit_template(corner: str, name: str) -> L.Template:
    t = _kit_text(corner)
    m = re.search(rf"\b(lu_table_template|power_lut_template)\s*\(\s*{name}\s*\)", t)
    if not m:
        raise KeyError(f"{KIT_LIB[corner]}: no template {name}")
    b, _ = L._block(t, m.end())
    var = re.findall(r"variable_\d\s*:\s*(\w+)\s*;", b)
    idx = [[float(v) for v in s.split(",")] for s in re.findall(r'index_\d\s*\(\s*"([^"]+)"', b)]
    return L.Template(name, m.group(1), var, idx)


def kit_indices(corner: str, cell: str) -> tuple[list[float], list[float]]:
    """(slews ns, loads pF) of the first delay table of the kit twin of `cell`."""
    twin = KIT_TWIN[cell]
    cb = L.cell_block(_kit_text(corner), twin)
    m = re.search(rf"\bcell_rise\s*\(\s*{DELAY_TEMPLATE}\s*\)", cb)
    i1, i2, _ = L._parse_table(L._block(cb, m.end())[0])
    return [float(v) for v in i1], [float(v) for v in i2]


def kit_settle_ns(corner: str, cell: str, slew_i: int) -> float:
    """A first guess at how long an output takes to settle: 3x the twin's slowest transition in
    the table row (the run is repeated longer when the guess is short)."""
    cb = L.cell_block(_kit_text(corner), KIT_TWIN[cell])
    worst = 0.0
    for m in re.finditer(r"\b(rise|fall)_transition\s*\(\s*\w+\s*\)", cb):
        _, _, v = L._parse_table(L._block(cb, m.end())[0])
        worst = max(worst, float(v[slew_i].max()))
    return 3.0 * worst + 0.5


# ---------------------------------------------------------------- cell description

@dataclass
class Arc:
    pin: str
    out: str
    side: dict            # side input -> 0/1
    inverting: bool


@dataclass
class CellSpec:
    cell: str
    netlist: str          # extracted subckt text
    ports: list[str]      # extracted port order
    ins: list[str]
    outs: list[str]
    functions: dict       # out -> Liberty function
    arcs: list[Arc]
    area: float


def liberty_function(vfile: Path, out: str) -> str:
    """`assign OUT = expr;` of the Verilog model in Liberty syntax (! * + ^)."""
    m = re.search(rf"\bassign\s+{out}\s*=\s*([^;]+);", Path(vfile).read_text())
    if not m:
        raise ValueError(f"{vfile}: no 'assign {out} = ...;'")
    expr = m.group(1).strip()
    if re.search(r"[^\w\s~&|^()]", expr):
        raise ValueError(f"{vfile}: cannot translate {expr!r}")
    return re.sub(r"\s+", "", expr.replace("~", "!").replace("&", "*").replace("|", "+"))


def eval_function(fn: str, values: dict) -> int:
    py = fn.replace("!", " not ").replace("*", " and ").replace("+", " or ")
    py = re.sub(r"\b([A-Za-z_]\w*)\b", lambda m: m.group(1) if m.group(1) in ("not", "and", "or")
                else str(bool(values[m.group(1)])), py)
    return int(bool(eval(py, {"__builtins__": {}})))


def check_function(vfile: Path, fns: dict, rundir: Path) -> int:
    """The Liberty function of every output ({output: function}) must equal the Verilog model on
    every input vector. The model's rows come from iverilog_expect (one 0/1 row per vector, or
    ModelError); returns the number of vectors compared, which is every vector."""
    _, ins, outs = verilog_ports(vfile)
    vecs = list(itertools.product((0, 1), repeat=len(ins)))
    model = iverilog_expect(vfile, Path(rundir), vecs)
    if len(model) != len(vecs):
        raise ModelError(f"{vfile}: {len(model)} model rows for {len(vecs)} vectors")
    compared = 0
    for v, r in zip(vecs, model):
        for o in outs:
            if eval_function(fns[o], dict(zip(ins, v))) != r[o]:
                raise ValueError(f"{vfile}: function {fns[o]} != model at {dict(zip(ins, v))}")
        compared += 1
    return compared


def cell_spec(cell: str, cells_dir: Path, work: Path) -> CellSpec:
    from nutile.cells.library import verilog
    vf = verilog(cell)
    _, ins, outs = verilog_ports(vf)
    ex = magic_extract(Path(cells_dir) / f"{cell}.gds", cell, work / cell / "pex")
    missing = set(ins + outs + ["VDD", "VSS"]) - set(ex.ports)
    if missing:
        raise ValueError(f"{cell}: extracted netlist lacks port(s) {sorted(missing)}")
    fns = {o: liberty_function(vf, o) for o in outs}
    check_function(vf, fns, work / cell / "iv")
    arcs = []
    for o in outs:
        for p in ins:
            side, inv = sensitize(vf, p, o, work / cell / f"sens_{p}_{o}")
            arcs.append(Arc(p, o, side, inv))
    area = json.loads((Path(cells_dir) / f"{cell}.json").read_text())["area_um2"]
    return CellSpec(cell, ex.text, ex.ports, ins, outs, fns, arcs, float(area))


# ---------------------------------------------------------------- decks

def _inst(spec: CellSpec, k: int, conn: dict) -> str:
    nets = []
    for p in spec.ports:
        nets.append(conn.get(p, f"n{k}_{p.lower()}"))
    return f"Xc{k} {' '.join(nets)} {spec.cell}"


def row_deck(spec: CellSpec, arc: Arc, corner: str, slew: float, loads: list[float], settle_ns: float):
    """Deck of one table row (one input slew, every load), and its time marks."""
    vdd = CORNERS[corner].vdd
    ramp = slew / SLEW_FRACTION * 1000.0            # ps, 0 -> 100 %
    t1 = T1_PS
    t2 = t1 + ramp + settle_ns * 1000.0
    t3 = t2 + ramp + settle_ns * 1000.0
    L_ = [f"* {spec.cell} {arc.pin}->{arc.out} {corner} slew {slew} ns", corner_header(corner), spec.netlist,
          f"Vhi hi 0 {vdd}"]
    out_a = "FALL" if arc.inverting else "RISE"     # output edge in window a (input rising)
    out_b = "RISE" if arc.inverting else "FALL"
    for k, c in enumerate(loads):
        conn = {arc.pin: f"i{k}", arc.out: f"o{k}", "VDD": f"d{k}", "VSS": "0"}
        conn.update({p: ("hi" if b else "0") for p, b in arc.side.items()})
        L_ += [_inst(spec, k, conn), f"Vd{k} d{k} 0 {vdd}",
               f"Vi{k} i{k} 0 PWL(0 0 {t1}p 0 {t1 + ramp}p {vdd} {t2}p {vdd} {t2 + ramp}p 0)",
               f"Cl{k} o{k} 0 {c * 1000.0:.6g}f"]
        m = ".meas tran"
        for w, (ein, eout, ta, tb) in {"a": ("RISE", out_a, t1, t2), "b": ("FALL", out_b, t2, t3)}.items():
            lo, hi = (LOW, HIGH) if eout == "RISE" else (HIGH, LOW)
            L_ += [f"{m} d{w}{k} TRIG v(i{k}) VAL={vdd / 2} {ein}=1 TARG v(o{k}) VAL={vdd / 2} {eout}=1",
                   f"{m} t{w}{k} TRIG v(o{k}) VAL={lo * vdd} {eout}=1 TARG v(o{k}) VAL={hi * vdd} {eout}=1",
                   f"{m} q{w}{k} INTEG i(Vd{k}) FROM={ta}p TO={tb}p",
                   f"{m} c{w}{k} INTEG i(Vi{k}) FROM={ta}p TO={tb}p",
                   f"{m} v{w}{k} FIND v(o{k}) AT={tb}p"]
        L_.append(f"{m} vs{k} FIND v(o{k}) AT={t1}p")
    L_ += tran(t3 + 10) + [".end"]
    return "\n".join(L_) + "\n", (t1, t2, t3)


def leak_deck(spec: CellSpec, corner: str, vectors) -> str:
    vdd = CORNERS[corner].vdd
    L_ = [f"* {spec.cell} leakage {corner}", corner_header(corner), spec.netlist, f"Vhi hi 0 {vdd}"]
    for k, v in enumerate(vectors):
        conn = {"VDD": f"d{k}", "VSS": "0"}
        conn.update({p: ("hi" if b else "0") for p, b in zip(spec.ins, v)})
        L_ += [_inst(spec, k, conn), f"Vd{k} d{k} 0 {vdd}",
               f".meas tran l{k} FIND i(Vd{k}) AT=5n"]
    L_ += [".tran 10p 5n", ".end"]
    return "\n".join(L_) + "\n"


# ---------------------------------------------------------------- jobs (run in worker processes)

def row_job(spec: CellSpec, arc: Arc, corner: str, slew_i: int, slews, loads, work: str, cache: str) -> dict:
    """Every load point of one table row; retried with a longer window until settled."""
    vdd = CORNERS[corner].vdd
    settle = kit_settle_ns(corner, spec.cell, slew_i)
    for attempt in range(MAX_TRIES):
        deck, (t1, t2, t3) = row_deck(spec, arc, corner, slews[slew_i], loads, settle)
        r = cached_run(deck, Path(work) / "runs", Path(cache), f"{corner} {spec.cell} row")
        ok = True
        for k in range(len(loads)):
            rail_a = 0.0 if arc.inverting else vdd
            rail_b = vdd - rail_a
            ok &= abs(r[f"va{k}"] - rail_a) < SETTLED * vdd and abs(r[f"vb{k}"] - rail_b) < SETTLED * vdd
            ok &= abs(r[f"vs{k}"] - rail_b) < SETTLED * vdd
        if ok:
            break
        settle *= 2
    else:
        raise SimError(f"{spec.cell} {arc.pin}->{arc.out} {corner} slew {slews[slew_i]}: output not "
                       f"settled within {settle / 2:.3g} ns")
    pts = []
    for k, c in enumerate(loads):
        res = {}
        for w, (ta, tb, v0, v1) in {"a": (t1, t2, r[f"vs{k}"], r[f"va{k}"]), "b": (t2, t3, r[f"va{k}"], r[f"vb{k}"])}.items():
            out_rises = v1 > v0
            e = "rise" if out_rises else "fall"
            e_supply = -vdd * r[f"q{w}{k}"]                       # J (source current is negative)
            e_load = vdd * c * 1e-12 * (v1 - v0) if out_rises else 0.0
            res[f"cell_{e}"] = r[f"d{w}{k}"] * 1e9
            res[f"{e}_transition"] = r[f"t{w}{k}"] * 1e9
            # leakage over the window is taken off when the cell is assembled (leak_job)
            res[f"{e}_energy"] = (e_supply - e_load) * 1e12                    # pJ
            res[f"{e}_window_ns"] = (tb - ta) * 1e-3
            res["rise_cap" if w == "a" else "fall_cap"] = abs(r[f"c{w}{k}"]) / vdd * 1e12   # pF
        pts.append(res)
    return {"points": pts, "settle_ns": settle}


def point(spec: CellSpec, arc: Arc, corner: str, slew: float, load: float, work: Path) -> dict:
    """One (slew, load) point of an arc, off the table grid: {cell_rise, cell_fall, ...}. The window
    starts at the kit twin's guess for the next table slew and doubles until settled."""
    slews, _ = kit_indices(corner, spec.cell)
    si = min(int(np.searchsorted(slews, slew)), len(slews) - 1)
    vdd = CORNERS[corner].vdd
    settle = kit_settle_ns(corner, spec.cell, si)
    for _ in range(MAX_TRIES):
        deck, (t1, t2, t3) = row_deck(spec, arc, corner, slew, [load], settle)
        r = run(deck, Path(work), "point", tag=f"{corner} {spec.cell} point")
        rail_a = 0.0 if arc.inverting else vdd
        if abs(r["va0"] - rail_a) < SETTLED * vdd and abs(r["vb0"] - (vdd - rail_a)) < SETTLED * vdd:
            e_a, e_b = ("fall", "rise") if arc.inverting else ("rise", "fall")
            return {f"cell_{e_a}": r["da0"] * 1e9, f"cell_{e_b}": r["db0"] * 1e9,
                    f"{e_a}_transition": r["ta0"] * 1e9, f"{e_b}_transition": r["tb0"] * 1e9}
        settle *= 2
    raise SimError(f"{spec.cell} {arc.pin}->{arc.out} {corner} ({slew}, {load}): output not settled")


def check_point(lib_text: str, cell: str, arc: Arc, slew: float, load: float, measured: dict,
                tol: float = 0.10) -> list[str]:
    """Problems where the Liberty's bilinear interpolation at (slew, load) differs from a measured
    point by more than `tol` (relative), for every table kind in `measured`."""
    bad = []
    for kind, m in sorted(measured.items()):
        i1, i2, v = L.read_table(lib_text, cell, arc.out, arc.pin, kind)
        lib = L.bilinear(i1, i2, v, slew, load)
        if abs(lib - m) > tol * abs(m):
            bad.append(f"{cell} {arc.pin}->{arc.out} {kind} at ({slew} ns, {load} pF): Liberty "
                       f"{lib:.5g} ns, simulated {m:.5g} ns ({(lib - m) / m:+.1%})")
    return bad


def leak_job(spec: CellSpec, corner: str, work: str, cache: str) -> dict:
    vdd = CORNERS[corner].vdd
    vecs = list(itertools.product((0, 1), repeat=len(spec.ins)))
    r = cached_run(leak_deck(spec, corner, vecs), Path(work) / "runs", Path(cache), f"{corner} {spec.cell} leakage")
    return {"leak": [(v, -r[f"l{k}"] * vdd * 1e12) for k, v in enumerate(vecs)]}     # pW


# ---------------------------------------------------------------- assembling the Liberty

def _when(ins, v) -> str:
    return "&".join(p if b else f"!{p}" for p, b in zip(ins, v))


def _sense(arc: Arc) -> str:
    return "negative_unate" if arc.inverting else "positive_unate"


def combinational_cell(spec: CellSpec, slews, loads, rows: dict, leak: dict) -> L.Cell:
    """rows[(arc index, slew index)] = row_job result; leak = leak_job result."""
    pleak = {tuple(v): p for v, p in leak["leak"]}         # pW per input vector

    def state(arc: Arc, b: int) -> tuple:
        return tuple(b if p == arc.pin else arc.side[p] for p in spec.ins)

    def value(ai, pt, key):
        if not key.endswith("_power"):
            return pt[key]
        # internal energy: the window's supply energy less the load's, less the leakage over the
        # window (mean of the states before and after the edge; pW * ns = 1e-9 pJ)
        e = key[:-len("_power")]
        a = spec.arcs[ai]
        p = (pleak[state(a, 0)] + pleak[state(a, 1)]) / 2
        return pt[f"{e}_energy"] - p * pt[f"{e}_window_ns"] * 1e-9

    def table(ai, key, template):
        vals = [[value(ai, rows[(ai, i)]["points"][j], key) for j in range(len(loads))] for i in range(len(slews))]
        return L.Table(template, slews, loads, vals)

    pins = []
    for o in spec.outs:
        p = L.Pin(o, "output", function=spec.functions[o], min_capacitance=loads[0], max_capacitance=loads[-1])
        for ai, a in enumerate(spec.arcs):
            if a.out != o:
                continue
            p.timings.append(L.Timing(a.pin, _sense(a), "combinational", {
                k: table(ai, k, DELAY_TEMPLATE) for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}))
            p.powers.append(L.Power(a.pin, {k: table(ai, k, POWER_TEMPLATE) for k in ("rise_power", "fall_power")}))
        pins.append(p)
    for i in spec.ins:
        rc = [pt["rise_cap"] for ai, a in enumerate(spec.arcs) if a.pin == i
              for s in range(len(slews)) for pt in rows[(ai, s)]["points"]]
        fc = [pt["fall_cap"] for ai, a in enumerate(spec.arcs) if a.pin == i
              for s in range(len(slews)) for pt in rows[(ai, s)]["points"]]
        r, f = float(np.mean(rc)), float(np.mean(fc))
        pins.append(L.Pin(i, "input", capacitance=(r + f) / 2, rise_capacitance=r, fall_capacitance=f,
                          rise_capacitance_range=(min(rc), max(rc)), fall_capacitance_range=(min(fc), max(fc)),
                          max_transition=slews[-1]))
    lk = [(_when(spec.ins, v), p) for v, p in leak["leak"]]
    return L.Cell(spec.cell, spec.area, lk, pins)


def _call(fn, *args):
    return fn(*args)


def characterize(cells, corners, cells_dir: Path, work: Path, jobs: int, log=print) -> dict[str, str]:
    """{corner: Liberty text}: every cell at every corner. The extractions and every run of every
    corner share one pool of `jobs` processes; the flip-flop's runs and the slow corner go first,
    so the longest runs do not start last."""
    os.environ["OMP_NUM_THREADS"] = "1"
    from nutile.cells.library import SEQ_CELLS
    seq = [c for c in cells if c in SEQ_CELLS]
    if [c for c in seq if c != charseq.CELL]:
        raise ValueError(f"no sequential characterisation for {seq}")
    cells = [c for c in cells if c not in SEQ_CELLS]
    work = Path(work).resolve()
    cache = work / "cache"
    t0 = time.time()
    order = sorted(corners, key=lambda k: ("ss", "tt", "ff").index(k) if k in ("ss", "tt", "ff") else 9)
    with ProcessPoolExecutor(jobs) as ex:
        def gather(futs, label):
            res = {}
            for n, f in enumerate(as_completed(futs), 1):
                key = futs[f]
                try:
                    res[key] = f.result()        # a failed simulation raises here and stops the run
                except BaseException:
                    ex.shutdown(wait=True, cancel_futures=True)
                    raise
                log(f"[{n}/{len(futs)}] {label(key)} ({time.time() - t0:.0f} s)")
            return res

        # extraction, function and arcs of every cell, once for all corners
        prep = {ex.submit(cell_spec, c, cells_dir, work): c for c in cells}
        if seq:
            prep[ex.submit(charseq.extracted, cells_dir, work)] = charseq.CELL
        got = gather(prep, lambda c: f"{c}: extracted")
        specs = {c: got[c] for c in cells}
        idx = {(k, c): kit_indices(k, c) for k in corners for c in cells + seq}
        todo = {}
        for k in order:
            for c in seq:
                text, ports = got[c]
                slews, loads = idx[(k, c)]
                settle = [kit_settle_ns(k, c, i) for i in range(len(slews))]
                for key, job in charseq.jobs(k, text, ports, slews, loads, settle, work).items():
                    todo[(k, c, key)] = job
        for k in order:
            for c in cells:
                s = specs[c]
                slews, loads = idx[(k, c)]
                for ai in range(len(s.arcs)):
                    for si in reversed(range(len(slews))):
                        todo[(k, c, (ai, si))] = (row_job, (s, s.arcs[ai], k, si, slews, loads, str(work), str(cache)))
                todo[(k, c, "leak")] = (leak_job, (s, k, str(work), str(cache)))

        def label(key):
            k, c, what = key
            if c in seq:
                return f"{k} {c} {' '.join(map(str, what))}"
            if what == "leak":
                return f"{k} {c} leakage"
            return f"{k} {c} {specs[c].arcs[what[0]].pin}->{specs[c].arcs[what[0]].out} slew {what[1]}"
        res = gather({ex.submit(_call, fn, *args): key for key, (fn, args) in todo.items()}, label)
    out = {}
    for k in corners:
        cor = CORNERS[k]
        lib_cells = []
        for c in cells:
            slews, loads = idx[(k, c)]
            rows = {w: r for (kk, cc, w), r in res.items() if kk == k and cc == c and w != "leak"}
            lib_cells.append(combinational_cell(specs[c], slews, loads, rows, res[(k, c, "leak")]))
        templates = [kit_template(k, DELAY_TEMPLATE), kit_template(k, POWER_TEMPLATE)]
        for c in seq:                    # the flip-flop: nutile.bench.charseq
            slews, loads = idx[(k, c)]
            fres = {key: r for (kk, cc, key), r in res.items() if kk == k and cc == c}
            cell, cts = charseq.cell(k, cells_dir, slews, loads, templates[0], templates[1], fres)
            lib_cells.append(cell)
            templates += cts
        lib = L.Library(cor.lib_name, cor.vdd, cor.temp,
                        f"nutile: ngspice on Magic-extracted layouts, {cor.mos} {cor.res}"
                        + (f"; {charseq.COMMENT}" if seq else ""), templates, lib_cells)
        out[k] = L.write(lib)
    return out


def main(argv=None) -> int:
    from nutile.cells.library import SIGNED_OFF
    ap = argparse.ArgumentParser(prog="python -m nutile.bench.char")
    ap.add_argument("-o", "--out", default="views")
    ap.add_argument("--cells-dir", default="build/cells")
    ap.add_argument("--work", default="build/char")
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("-j", "--jobs", type=int, default=0)
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    cells = a.cells or list(SIGNED_OFF)
    corners = a.corners.split(",")
    libs = characterize(cells, corners, Path(a.cells_dir), Path(a.work),
                        a.jobs or len(os.sched_getaffinity(0)), log=lambda s: print(s, flush=True))
    Path(a.out).mkdir(parents=True, exist_ok=True)
    for k, text in libs.items():
        p = Path(a.out) / f"{CORNERS[k].lib_name}.lib"
        p.write_text(text)
        print(f"wrote {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
