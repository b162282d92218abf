"""The flip-flop's sleep and leakage per static state, for reports/cgcpeff.md.

Every state (ENABLE, CLK, D, stored Q) of nutile_cgcpeff_1, schematic and Magic extraction, by
nutile.bench.static_state: the supply power of the DC operating point and at the end of a 20 ms
transient, from two opposite starts (a state that bench fails is written FAILED with why). Sleep
with the clock stopped low or high is the mean over D and Q of the ENABLE = 1 states with CLK low
or high. Beside it, sg13g2_dfrbp_1 with the clock stopped (RESET_B high, Q = D): its leakage
bench (nutile.bench.ff.leakage, a 20 ns window after .ic on its storage nodes; it has no enable).

`check(cgcpeff_md, float_md)` compares the section with reports/float.md (the same bench's every
state): each figure within STATE_TOL of the operating point written there, and each end-of-
transient figure within STATE_TOL of its own operating point."""
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from nutile.bench import ff
from nutile.bench import static_state as S
from nutile.bench.corners import CORNERS

CELL = "nutile_cgcpeff_1"
STATES = [(en, clk, d, q) for en in (0, 1) for clk in (0, 1) for d in (0, 1) for q in (0, 1)]
HEADING = "Sleep and leakage per state"
STATE_TOL = 0.10


def _state(en, clk, d, q) -> S.State:
    return S.State((("D", d), ("CLK", clk), ("ENABLE", en)), q)


def _one(text, corner, state, rundir):
    try:
        return S.run_state(text, CELL, S.cell_pins(CELL)[1], _state(*state), corner, rundir)
    except S.BenchError as e:
        return {"error": str(e)}


def measure(netlists: dict, corners, work, workers=None) -> dict:
    """{(netlist, corner, state): run_state result} for netlists {name: ngspice text}."""
    jobs = {(n, c, s): (t, c, s, Path(work) / n / c / "".join(map(str, s)))
            for n, t in netlists.items() for c in corners for s in STATES}
    with ProcessPoolExecutor(max_workers=workers) as ex:
        futs = {k: ex.submit(_one, *a) for k, a in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


def kit_stopped(corner, work) -> dict:
    """{clk: mean static power (W) of sg13g2_dfrbp_1 over D with Q = D} with CLK held at clk."""
    dut = ff.kit_dfrbp()
    return {clk: sum(ff.leakage(dut, corner, Path(work) / f"kit_{corner}_{clk}{d}", clk, d) for d in (0, 1)) / 2
            for clk in (0, 1)}


def section(res: dict, kit: dict, netlists, corners) -> list[str]:
    L = [f"## {HEADING}", "",
         "Supply power of the cell's VDD (nW) in every static state, from nutile.bench.static_state: the DC "
         "operating point (the two starts agree where the state passes) and the end of a 20 ms transient. "
         "`make cgcpeff-report`; the same states, every row cell and ff too: reports/float.md.", ""]
    for c in corners:
        vdd = CORNERS[c].vdd
        L += [f"### {c}", "", "| ENABLE CLK D Q | " + " | ".join(
            f"{n}: operating point | {n}: end of 20 ms | {n}: bench" for n in netlists) + " |",
              "|---|" + "---|---|---|" * len(netlists)]
        for s in STATES:
            cells = []
            for n in netlists:
                r = res[(n, c, s)]
                verdict = "error: " + " ".join(r["error"].split())[:120].replace("|", "/") if "error" in r \
                    else ("pass" if not r["why"] else "fail: " + "; ".join(r["why"])[:200])
                if "error" in r:
                    cells += ["FAILED", "FAILED", verdict]
                else:
                    cells += [f"{r['lo']['op']['I'] * vdd * 1e9:.4g}", f"{r['lo']['tran']['I'] * vdd * 1e9:.4g}", verdict]
            L.append(f"| {' '.join(map(str, s))} | " + " | ".join(cells) + " |")
        L += ["", "| clock stopped (nW) | " + " | ".join(f"CGCPEFF {n}, ENABLE = 1, mean over D, Q" for n in netlists)
              + " | sg13g2_dfrbp_1, mean over D, Q = D (20 ns leakage bench) |",
              "|---|" + "---|" * (len(netlists) + 1)]
        for clk, name in ((0, "low"), (1, "high")):
            vals = []
            for n in netlists:
                rs = [res[(n, c, s)] for s in STATES if s[0] == 1 and s[1] == clk]
                vals.append("FAILED" if any("error" in r or r["why"] for r in rs)
                            else f"{sum(r['lo']['op']['I'] for r in rs) / len(rs) * vdd * 1e9:.4g}")
            L.append(f"| CLK {name} | " + " | ".join(vals) + f" | {kit[c][clk] * 1e9:.4g} |")
        L.append("")
    return L


def _rows(text: str, heading: str) -> dict:
    """{(corner, state): [cells]} of the per-state tables under `heading`."""
    if text.count(f"## {heading}\n") != 1:
        raise ValueError(f"no single section '## {heading}'")
    part = text[text.index(f"## {heading}\n"):]
    out, corner = {}, None
    for line in part.splitlines()[1:]:
        if line.startswith("## "):
            break
        m = re.match(r"### (\w+)$", line)
        if m:
            corner = m.group(1)
        m = re.match(r"\| ([01]) ([01]) ([01]) ([01]) \| (.*) \|$", line)
        if m and corner:
            out[(corner, tuple(int(x) for x in m.groups()[:4]))] = [x.strip() for x in m.group(5).split("|")]
    return out


def check(cgcpeff_md: str, float_md: str, netlists=("schematic", "extracted")) -> list[str]:
    """Problems of the per-state section of reports/cgcpeff.md: a figure missing or not a number,
    an end-of-transient figure more than STATE_TOL from its operating point, an operating point
    more than STATE_TOL from the one reports/float.md holds for that netlist, corner and state."""
    from nutile.bench.static_state_report import STATES as FLOAT_STATES
    try:
        mine = _rows(cgcpeff_md, HEADING)
    except ValueError as e:
        return [f"reports/cgcpeff.md: {e}"]
    ref = {}
    for line in float_md[float_md.index(f"## {FLOAT_STATES}"):].splitlines():
        t = [x.strip() for x in line.strip("|").split("|")]
        if len(t) > 6 and t[0] == CELL:
            m = re.fullmatch(r"([\d.e+-]+) (\w)A / .*", t[5])
            if m:
                scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[m.group(2)]
                st = dict(kv.split("=") for kv in t[3].split())
                ref[(t[1], t[2], (int(st["ENABLE"]), int(st["CLK"]), int(st["D"]), int(st["Q"])))] = \
                    float(m.group(1)) * scale
    bad = []
    corners = sorted({c for c, _ in mine})
    if not corners:
        return ["reports/cgcpeff.md: the per-state section holds no state"]
    for c in corners:
        vdd = CORNERS[c].vdd
        for s in STATES:
            row = mine.get((c, s))
            if row is None or len(row) != 3 * len(netlists):
                bad.append(f"{c} {s}: row missing or of the wrong length")
                continue
            for k, n in enumerate(netlists):
                try:
                    op, end = float(row[3 * k]), float(row[3 * k + 1])
                except ValueError:
                    bad.append(f"{c} {s} {n}: {row[3 * k]!r} / {row[3 * k + 1]!r} is not a number")
                    continue
                if abs(end - op) > STATE_TOL * abs(op):
                    bad.append(f"{c} {s} {n}: end of 20 ms {end:g} nW is off its operating point {op:g} nW")
                f = ref.get((n, c, s))
                if f is None:
                    bad.append(f"{c} {s} {n}: not in reports/float.md")
                elif abs(op - f * vdd * 1e9) > STATE_TOL * f * vdd * 1e9:
                    bad.append(f"{c} {s} {n}: operating point {op:g} nW, reports/float.md {f * vdd * 1e9:.4g} nW")
    return bad
