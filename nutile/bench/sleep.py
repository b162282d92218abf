"""The flip-flop's sleep and leakage per static state, for reports/cgcpeff.md.

Every state (ENABLE, CLK, D, stored Q) of nutile_cgcpeff_1, schematic and Magic extraction, by
nutile.bench.static_state: the supply power of the DC operating point and at the end of a 20 ms
transient, from two opposite starts (a state that bench fails is written FAILED with why). Sleep
with the clock stopped low or high is the mean over D and Q of the ENABLE = 1 states with CLK low
or high. Beside it, sg13g2_dfrbp_1 (the kit's cell library netlist, RESET_B held high; it has no
enable) in every state (CLK, D, stored Q), Q != D included, by the same bench and the same
decks; its clock-stopped figure is the mean over D and Q with CLK low or high.

`check(cgcpeff_md, float_md)` compares the section with reports/float.md (the same bench's every
state): each figure within STATE_TOL of the operating point written there, and each end-of-
transient figure (the kit cell's too) within STATE_TOL of its own operating point; each
clock-stopped figure within MEAN_TOL of the mean of the states it is taken over."""
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from nutile.bench import static_state as S
from nutile.bench.corners import CORNERS

CELL = "nutile_cgcpeff_1"
STATES = [(en, clk, d, q) for en in (0, 1) for clk in (0, 1) for d in (0, 1) for q in (0, 1)]
KIT = "sg13g2_dfrbp_1"
KIT_OUTPUTS = ["Q", "Q_N"]        # of the kit's .subckt line Q Q_N CLK D RESET_B VDD VSS
KIT_STATES = [(clk, d, q) for clk in (0, 1) for d in (0, 1) for q in (0, 1)]
HEADING = "Sleep and leakage per state"
STATE_TOL = 0.10
# a clock-stopped figure against the mean of its states' printed figures: each is printed to four
# significant figures (at most 0.05 % off), so the mean of four and the printed mean differ by at
# most 0.1 %
MEAN_TOL = 0.002


def cell_state(en, clk, d, q) -> S.State:
    """The static state of nutile_cgcpeff_1 with ENABLE, CLK, D and stored Q."""
    return S.State((("D", d), ("CLK", clk), ("ENABLE", en)), q)


def kit_state(clk, d, q) -> S.State:
    """The static state of sg13g2_dfrbp_1 with CLK, D and stored Q, RESET_B high."""
    return S.State((("D", d), ("CLK", clk), ("RESET_B", 1)), q)


def kit_text() -> str:
    """The .subckt sg13g2_dfrbp_1 of the kit's cell library netlist, read in place."""
    from nutile.pdk import stdcell
    lib = stdcell("spice", "sg13g2_stdcell.spice").read_text()
    start = lib.index(f".subckt {KIT} ")
    end = lib.index(".ends", start)
    return lib[start:lib.index("\n", end) + 1]


def run_one(text, corner, state, rundir):
    """One state (ENABLE, CLK, D, Q) of nutile_cgcpeff_1 in netlist `text`: run_state's result,
    or {"error": why} when the bench cannot judge it."""
    try:
        return S.run_state(text, CELL, S.cell_pins(CELL)[1], cell_state(*state), corner, rundir)
    except S.BenchError as e:
        return {"error": str(e)}


def run_kit(corner, state, rundir):
    """One state (CLK, D, Q) of sg13g2_dfrbp_1, as run_one."""
    try:
        return S.run_state(kit_text(), KIT, KIT_OUTPUTS, kit_state(*state), corner, rundir)
    except S.BenchError as e:
        return {"error": str(e)}


def measure(netlists: dict, corners, work, workers=None) -> tuple[dict, dict]:
    """({(netlist, corner, state): run_state result} for netlists {name: ngspice text},
    {(corner, state): result} of sg13g2_dfrbp_1), in one pool."""
    jobs = {(n, c, s): (run_one, t, c, s, Path(work) / n / c / "".join(map(str, s)))
            for n, t in netlists.items() for c in corners for s in STATES}
    kit_jobs = {(c, s): (run_kit, c, s, Path(work) / KIT / c / "".join(map(str, s)))
                for c in corners for s in KIT_STATES}
    with ProcessPoolExecutor(max_workers=workers) as ex:
        futs = {k: ex.submit(*a) for k, a in jobs.items()}
        kit_futs = {k: ex.submit(*a) for k, a in kit_jobs.items()}
        return {k: f.result() for k, f in futs.items()}, {k: f.result() for k, f in kit_futs.items()}


def _cells(r: dict, vdd: float) -> list[str]:
    """operating point, end of 20 ms (nW) and the bench's verdict of one result."""
    if "error" in r:
        return ["FAILED", "FAILED", "error: " + " ".join(r["error"].split())[:120].replace("|", "/")]
    verdict = "pass" if not r["why"] else "fail: " + "; ".join(r["why"])[:200]
    return [f"{r['lo']['op']['I'] * vdd * 1e9:.4g}", f"{r['lo']['tran']['I'] * vdd * 1e9:.4g}", verdict]


def _mean(rs: list[dict], vdd: float) -> str:
    """The mean operating-point power (nW) of results `rs`, FAILED when one failed."""
    if any("error" in r or r["why"] for r in rs):
        return "FAILED"
    return f"{sum(r['lo']['op']['I'] for r in rs) / len(rs) * vdd * 1e9:.4g}"


def section(res: dict, kit: dict, netlists, corners) -> list[str]:
    L = [f"## {HEADING}", "",
         "Supply power of the cell's VDD (nW) in every static state, from nutile.bench.static_state: the DC "
         "operating point (the two starts agree where the state passes) and the end of a 20 ms transient. "
         f"Beside it {KIT} (the kit's cell library netlist; RESET_B held high, CLK and D at a rail, "
         "the stored Q set by holding its latches) by the same bench. "
         "`make cgcpeff-report`; the same states of nutile's cells, every row cell and ff too: reports/float.md.", ""]
    for c in corners:
        vdd = CORNERS[c].vdd
        L += [f"### {c}", "", "| ENABLE CLK D Q | " + " | ".join(
            f"{n}: operating point | {n}: end of 20 ms | {n}: bench" for n in netlists) + " |",
              "|---|" + "---|---|---|" * len(netlists)]
        for s in STATES:
            cells = [x for n in netlists for x in _cells(res[(n, c, s)], vdd)]
            L.append(f"| {' '.join(map(str, s))} | " + " | ".join(cells) + " |")
        L += ["", f"| CLK D Q | {KIT}: operating point | {KIT}: end of 20 ms | {KIT}: bench |",
              "|---|---|---|---|"]
        for s in KIT_STATES:
            L.append(f"| {' '.join(map(str, s))} | " + " | ".join(_cells(kit[(c, s)], vdd)) + " |")
        L += ["", "| clock stopped (nW) | " + " | ".join(f"CGCPEFF {n}, ENABLE = 1, mean over D, Q" for n in netlists)
              + f" | {KIT}, RESET_B = 1, mean over D, Q |",
              "|---|" + "---|" * (len(netlists) + 1)]
        for clk, name in ((0, "low"), (1, "high")):
            vals = [_mean([res[(n, c, s)] for s in STATES if s[0] == 1 and s[1] == clk], vdd) for n in netlists]
            vals.append(_mean([kit[(c, s)] for s in KIT_STATES if s[0] == clk], vdd))
            L.append(f"| CLK {name} | " + " | ".join(vals) + " |")
        L.append("")
    return L


def _rows(text: str, heading: str) -> dict:
    """{(corner, key): [cells]} of the tables under `heading`: key (ENABLE, CLK, D, Q) for the
    flip-flop's states, (CLK, D, Q) for the kit cell's, "CLK low" / "CLK high" for the clock
    stopped. ValueError when the section is not there once or a row is written twice."""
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
        m = re.match(r"\| ((?:[01] ){2,3}[01]|CLK low|CLK high) \| (.*) \|$", line)
        if m and corner:
            key = m.group(1) if m.group(1).startswith("CLK") else tuple(int(x) for x in m.group(1).split())
            if (corner, key) in out:
                raise ValueError(f"{corner} {key}: written twice")
            out[(corner, key)] = [x.strip() for x in m.group(2).split("|")]
    return out


def _float_ops(float_md: str) -> dict:
    """{(netlist, corner, (ENABLE, CLK, D, Q)): operating-point current (A)} of the flip-flop in
    reports/float.md."""
    from nutile.bench.static_state_report import STATES as FLOAT_STATES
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
    return ref


def check(cgcpeff_md: str, float_md: str, netlists=("schematic", "extracted")) -> list[str]:
    """Problems of the per-state section of reports/cgcpeff.md: a row or figure missing or not a
    number, an end-of-transient figure (the flip-flop's or the kit cell's) more than STATE_TOL from
    its operating point, a flip-flop operating point more than STATE_TOL from the one
    reports/float.md holds for that netlist, corner and state, a clock-stopped figure more than
    MEAN_TOL from the mean of the operating points of its states."""
    try:
        mine = _rows(cgcpeff_md, HEADING)
    except ValueError as e:
        return [f"reports/cgcpeff.md: {e}"]
    ref = _float_ops(float_md)
    bad = []
    corners = sorted({c for c, _ in mine})
    if not corners:
        return ["reports/cgcpeff.md: the per-state section holds no state"]
    columns = [(n, 3 * k) for k, n in enumerate(netlists)]

    def pair(c, s, row, n, k):
        """(operating point, end of 20 ms) of netlist n in a row, None (and a problem) if unread."""
        try:
            op, end = float(row[k]), float(row[k + 1])
        except ValueError:
            bad.append(f"{c} {s} {n}: {row[k]!r} / {row[k + 1]!r} is not a number")
            return None
        if abs(end - op) > STATE_TOL * abs(op):
            bad.append(f"{c} {s} {n}: end of 20 ms {end:g} nW is off its operating point {op:g} nW")
        return op

    for c in corners:
        vdd = CORNERS[c].vdd
        ops = {}
        for s in STATES:
            row = mine.get((c, s))
            if row is None or len(row) != 3 * len(netlists):
                bad.append(f"{c} {s}: row missing or of the wrong length")
                continue
            for n, k in columns:
                op = pair(c, s, row, n, k)
                if op is None:
                    continue
                ops[(n, s)] = op
                f = ref.get((n, c, s))
                if f is None:
                    bad.append(f"{c} {s} {n}: not in reports/float.md")
                elif abs(op - f * vdd * 1e9) > STATE_TOL * f * vdd * 1e9:
                    bad.append(f"{c} {s} {n}: operating point {op:g} nW, reports/float.md {f * vdd * 1e9:.4g} nW")
        for s in KIT_STATES:
            row = mine.get((c, s))
            if row is None or len(row) != 3:
                bad.append(f"{c} {KIT} {s}: row missing or of the wrong length")
                continue
            op = pair(c, s, row, KIT, 0)
            if op is not None:
                ops[(KIT, s)] = op
        for clk, name in ((0, "CLK low"), (1, "CLK high")):
            row = mine.get((c, name))
            if row is None or len(row) != len(netlists) + 1:
                bad.append(f"{c} clock stopped, {name}: row missing or of the wrong length")
                continue
            groups = [(n, [(n, s) for s in STATES if s[0] == 1 and s[1] == clk]) for n in netlists] + \
                [(KIT, [(KIT, s) for s in KIT_STATES if s[0] == clk])]
            for (n, keys), cell in zip(groups, row):
                try:
                    got = float(cell)
                except ValueError:
                    bad.append(f"{c} clock stopped, {name}, {n}: {cell!r} is not a number")
                    continue
                if any(k not in ops for k in keys):
                    continue      # a state unread: written above
                mean = sum(ops[k] for k in keys) / len(keys)
                if abs(got - mean) > MEAN_TOL * abs(mean):
                    bad.append(f"{c} clock stopped, {name}, {n}: {got:g} nW, the mean of its states {mean:.4g} nW")
    return bad
