"""`nutile targets`: the one list of what nutile has not yet met or built.

Three kinds of row:
- a *figure* not yet met: its name, the specification's value, the value measured (read here
  from the committed report or view that holds it, never typed a second time), the command that
  measures it and the document that explains it. Each figure is judged every time the list is
  made, so a figure that becomes met leaves the list by itself, and one that a report stops
  holding (a section or row missing, a number garbled) is an error, not a pass;
- a *cell, feature or fault* of the mission not yet built: what the mission asks, the state now,
  and the artefact whose existence means it is built. The list is declared here; the artefact is
  looked for every time, and a row whose artefact exists (a cell laid out and signed off in
  reports/cells.md, a report or test file written) is an error until the row is removed, so the
  list cannot go stale.

- a *miss*: a test case that does not behave as it should (a damaged copy a check does not
  catch, a copy at a limit that fails), kept in its test and written in tests/misses.json with
  what it should do, what it does and why; its test checks that it still does exactly that, so a
  miss that gets fixed fails its test until its entry is taken off.

A report that claims as met a figure the list holds (its own verdict column says pass where its
numbers do not) is an error too.

    nutile targets            # print the list; exit 0 when everything could be read and judged

The package version carries `.dev` while the list holds a row (`check_version`).
"""
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from nutile.pdk import PdkError

ROOT = Path(__file__).resolve().parents[1]


class TargetError(RuntimeError):
    """A figure that cannot be read or judged, a report that contradicts the list, or a row whose
    feature is built."""


@dataclass(frozen=True)
class Row:
    kind: str          # figure | cell | feature | fault | miss
    name: str
    spec: str          # the specification's value (figures) or what the mission asks
    measured: str      # the value measured now (figures) or the state now
    command: str       # the command that measures or builds it
    doc: str           # where it is explained


# ---- reading the committed reports -----------------------------------------------------------

def _read(root: Path, rel: str) -> str:
    p = root / rel
    if not p.is_file():
        raise TargetError(f"{rel} does not exist: the figure it holds cannot be judged")
    return p.read_text()


def _section(text: str, heading: str, rel: str) -> str:
    """The text under the markdown heading (up to the next heading of any level)."""
    hits = [m for m in re.finditer(r"^(#+) (.*)$", text, re.M) if m.group(2).strip() == heading]
    if len(hits) != 1:
        raise TargetError(f"{rel}: {len(hits)} sections headed {heading!r}, one expected")
    start = hits[0].end()
    nxt = re.search(r"^#+ ", text[start:], re.M)
    return text[start:start + nxt.start()] if nxt else text[start:]


def _table(section: str, header: list[str], rel: str, what: str) -> list[list[str]]:
    """Rows of the one markdown table in `section` whose header is `header` (cells stripped)."""
    lines = [l.strip() for l in section.splitlines()]
    want = "| " + " | ".join(header) + " |"
    idx = [i for i, l in enumerate(lines) if l == want]
    if len(idx) != 1:
        raise TargetError(f"{rel}: {what}: {len(idx)} tables headed {want!r}, one expected")
    i = idx[0] + 1
    if i >= len(lines) or not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[i]):
        raise TargetError(f"{rel}: {what}: the table has no separator line")
    rows = []
    for l in lines[i + 1:]:
        if not l.startswith("|"):
            break
        cells = [c.strip() for c in l.strip("|").split("|")]
        if len(cells) != len(header):
            raise TargetError(f"{rel}: {what}: row {l!r} has {len(cells)} cells, the header {len(header)}")
        rows.append(cells)
    if not rows:
        raise TargetError(f"{rel}: {what}: the table has no rows")
    return rows


def _rate(cell: str, rel: str) -> float:
    """'0.75 Gb/s', 'none', '1 Gb/s (next rate FAILED to simulate)' -> bit/s."""
    m = re.fullmatch(r"(none|([0-9.]+) Gb/s)( \(next rate FAILED to simulate\))?", cell)
    if not m:
        raise TargetError(f"{rel}: rate {cell!r} is not 'N Gb/s' or 'none'")
    return 0.0 if m.group(1) == "none" else float(m.group(2)) * 1e9


# ---- figures ---------------------------------------------------------------------------------

CML = "reports/cml.md"
SEU = "reports/seu.md"
CHAR_TIME = "reports/char-time.md"
LIBS = {"typ": "views/nutile_typ_1p20V_25C.lib", "slow": "views/nutile_slow_1p08V_125C.lib",
        "fast": "views/nutile_fast_1p32V_m40C.lib"}
FF = "nutile_cgcpeff_1"
KIT_FF = "sg13g2_dfrbp_1"
SLICE_CHAIN = ("Chain (the slice: its own flip-flop, ENABLE low): CML data -> nutile_cml2cmos_1 -> "
               "nutile_cgcpeff_1 (CLK from nutile_cml_clkentry and nutile_clkdrv_20) -> nutile_cmos2cml_1")


def link_rate(root: Path = ROOT) -> list[Row]:
    """spec.TARGET_RATE against the post-extraction slice chain's highest passing rate, per
    sign-off corner (reports/cml.md); the chain table's own pass column at the target rate must
    agree."""
    from nutile.column import spec
    text = _read(root, CML)
    claimed = _table(_section(text, "Claimed rate of the slice (post-extraction)", CML),
                     ["corner", "slice (nutile_cgcpeff_1)", "CML cells with sg13g2_dfrbp_1", "limited by"],
                     CML, "claimed rate")
    chain = _table(_section(text, SLICE_CHAIN, CML),
                   ["corner", "rate", "errors pre", "eye height pre [mV]", "eye width pre [UI]", "pass pre",
                    "errors post", "eye height post [mV]", "eye width post [UI]", "pass post"], CML, "slice chain")
    target = spec.TARGET_RATE
    rows = []
    for corner in ("tt", "ss"):
        got = [r for r in claimed if r[0] == corner]
        if len(got) != 1:
            raise TargetError(f"{CML}: claimed rate: {len(got)} rows for corner {corner}, one expected")
        rate = _rate(got[0][1], CML)
        at = [r for r in chain if r[0] == corner and r[1] == f"{target / 1e9:g} Gb/s"]
        if len(at) != 1:
            raise TargetError(f"{CML}: slice chain: {len(at)} rows at {corner} {target / 1e9:g} Gb/s, one expected")
        says_pass = at[0][9] == "yes"
        if rate >= target and not says_pass or says_pass and rate < target:
            raise TargetError(f"{CML}: the slice chain at {corner} {target / 1e9:g} Gb/s says pass post "
                              f"{at[0][9]!r} while the claimed rate is {rate / 1e9:g} Gb/s: the report "
                              "contradicts itself")
        if rate < target:
            why = at[0][6] if at[0][6].startswith("FAILED") else f"{at[0][6]} bit errors, eye {at[0][8]} UI"
            rows.append(Row("figure", f"link rate, slice after extraction, {corner}",
                            f"{target / 1e9:g} Gb/s (spec.TARGET_RATE)",
                            f"{rate / 1e9:g} Gb/s; at {target / 1e9:g} Gb/s: {why}",
                            "make cml-report", f"{CML}; docs/cgcpeff.md (what limits the clock rate)"))
    return rows


def _ff_clk_cap_ff(text: str) -> float:
    from nutile.views.liberty import pin_attr
    return float(pin_attr(text, FF, "CLK", "capacitance")) * 1e3       # pF -> fF


def clk_pin_cap(root: Path = ROOT) -> list[Row]:
    """The flip-flop's Liberty CLK capacitance against spec.CLK_PIN_C (the charge it draws per
    edge over VDD), within 10 %, at typ and slow (the corners spec.CLK_PIN_C was measured at)."""
    from nutile.column import spec
    want = spec.CLK_PIN_C * 1e15
    rows = []
    for corner in ("typ", "slow"):
        got = _ff_clk_cap_ff(_read(root, LIBS[corner]))
        if abs(got - want) > 0.10 * want:
            rows.append(Row("figure", f"{FF} CLK pin capacitance in the Liberty, {corner}",
                            f"{want:g} fF within 10 % (spec.CLK_PIN_C: charge per CLK edge over VDD)",
                            f"{got:.2f} fF ({LIBS[corner]})", "make char", "nutile/column/spec.py (CLK_PIN_C)"))
    return rows


def _constraint_dims(text: str, cell: str) -> dict[tuple[str, str, str], tuple[int, int]]:
    """{(pin, timing_type, rise|fall): (len index_1, len index_2)} of every setup/hold table."""
    from nutile.views.liberty import group_attr, group_tables, groups, pins
    out = {}
    for pin in pins(text, cell):
        for gb in groups(text, cell, pin):
            tt = group_attr(gb, "timing_type") or ""
            if not tt.startswith(("setup", "hold")):
                continue
            for kind, (i1, i2, _v) in group_tables(gb, "(?:rise|fall)_constraint", f"{cell}/{pin} {tt}"):
                out[(pin, tt, kind.split("_")[0])] = (len(i1), 1 if i2 is None else len(i2))
    return out


def required_dims(kit_dims: list[tuple[int, int]]) -> tuple[int, int]:
    """The largest constraint table of the kit's flip-flop (index_1 and index_2 sizes), which the
    flip-flop's tables must reach."""
    return (max(a for a, _ in kit_dims), max(b for _, b in kit_dims))


def constraint_tables(root: Path = ROOT) -> list[Row]:
    """Setup and hold of the flip-flop as tables as large as the kit's flip-flop's (its
    constraint template, read from the kit's Liberty), at every corner."""
    from nutile.pdk import stdcell
    kit = _constraint_dims(stdcell("lib", "sg13g2_stdcell_typ_1p20V_25C.lib").read_text(), KIT_FF)
    if not kit:
        raise TargetError(f"the kit's Liberty holds no setup/hold table for {KIT_FF}")
    want = required_dims(list(kit.values()))
    rows = []
    for corner, rel in LIBS.items():
        dims = _constraint_dims(_read(root, rel), FF)
        if not dims:
            raise TargetError(f"{rel}: {FF} has no setup/hold table")
        small = sorted({f"{a}x{b}" for a, b in dims.values() if a < want[0] or b < want[1]})
        if small:
            rows.append(Row("figure", f"{FF} setup/hold tables, {corner}",
                            f"{want[0]}x{want[1]} over CLK and data slew (the kit's {KIT_FF})",
                            f"{', '.join(small)} ({rel})", "make char", "README (Characterisation)"))
    return rows


def sequential_entries(root: Path = ROOT) -> list[Row]:
    """Entries a sequential cell's Liberty needs that the flip-flop's lacks: min_pulse_width on
    CLK and internal power related to CLK on a pin other than the outputs (cycles without an
    output change)."""
    from nutile.views.liberty import pin_block
    rows = []
    for corner, rel in LIBS.items():
        text = _read(root, rel)
        clk = pin_block(text, FF, "CLK")
        missing = []
        if not re.search(r"timing_type\s*:\s*\"?min_pulse_width", clk):
            missing.append("min_pulse_width on CLK")
        if not re.search(r"\binternal_power\s*\(", clk):
            missing.append("internal power on CLK")
        if missing:
            rows.append(Row("figure", f"{FF} Liberty entries, {corner}", "min_pulse_width and internal power on CLK",
                            "absent: " + ", ".join(missing) + f" ({rel})", "make char", "README (Characterisation)"))
    return rows


def _slew_points(text: str, cell: str) -> dict[str, int]:
    """{"min_pulse_width": n, "internal power": n}: the most index_1 points of the CLK pin's
    min_pulse_width tables and of the input pins' own internal_power tables (0 when absent)."""
    from nutile.views.liberty import _block, _own, group_attr, groups, pin_attr, pins

    def points(gb, kind):
        """index_1 points of each `kind` table of a group (a scalar table, without one: 1)."""
        out = []
        for km in re.finditer(rf"\b{kind}\s*\([^)]*\)", _own(gb)):
            m = re.search(r'index_1\s*\(\s*"([^"]*)"', _block(gb, km.end())[0])
            out.append(len(m.group(1).split(",")) if m else 1)
        return out
    got = {"min_pulse_width": [0], "internal power": [0]}
    for pin in pins(text, cell):
        if pin_attr(text, cell, pin, "direction") != "input":
            continue
        for gb in groups(text, cell, pin):
            if group_attr(gb, "timing_type") == "min_pulse_width":
                got["min_pulse_width"] += points(gb, "(?:rise|fall)_constraint")
        for gb in groups(text, cell, pin, "internal_power"):
            got["internal power"] += points(gb, "(?:rise|fall)_power")
    return {k: max(v) for k, v in got.items()}


def input_slew_tables(root: Path = ROOT) -> list[Row]:
    """The flip-flop's min_pulse_width and input-pin internal power over as many input slews as the
    kit's flip-flop has them (read from the kit's Liberty), at every corner."""
    from nutile.pdk import stdcell
    kit = _slew_points(stdcell("lib", "sg13g2_stdcell_typ_1p20V_25C.lib").read_text(), KIT_FF)
    if not all(kit.values()):
        raise TargetError(f"the kit's Liberty holds no min_pulse_width or input internal power table for {KIT_FF}")
    rows = []
    for corner, rel in LIBS.items():
        got = _slew_points(_read(root, rel), FF)
        short = [f"{k} {got[k]}" for k in kit if got[k] < kit[k]]
        if short:
            rows.append(Row("figure", f"{FF} input slew tables, {corner}",
                            ", ".join(f"{k} over {n} slews" for k, n in kit.items()) + f" (the kit's {KIT_FF})",
                            f"{', '.join(short)} ({rel})", "make char", "README (Characterisation)"))
    return rows


QCRIT_HEADER = ["netlist", "case", "corner", "CGCPEFF", "dfrbp", "ratio"]


def qcrit_ratio(root: Path = ROOT) -> list[Row]:
    """The slice's flip-flop's critical charge against the kit's sg13g2_dfrbp_1's, per netlist,
    case and corner (reports/seu.md): at least spec.QCRIT_RATIO_MIN. The ratio is recomputed from
    the two charges, and the report's ratio column must agree with it."""
    from nutile.column import spec
    text = _read(root, SEU)
    rows_in = _table(_section(text, "Ratio CGCPEFF / sg13g2_dfrbp_1 (minimum Qcrit)", SEU), QCRIT_HEADER,
                     SEU, "ratio table")
    out = []
    for netlist in ("schematic", "extracted"):
        mine = [r for r in rows_in if r[0] == netlist]
        if not mine:
            raise TargetError(f"{SEU}: ratio table has no {netlist} row")
        low, unmeasured = [], []
        for r in mine:
            try:
                a, b = float(r[3]), float(r[4])
            except ValueError:
                unmeasured.append(f"{r[1]} {r[2]} ({r[3]} / {r[4]})")
                continue
            ratio = a / b
            if r[5] != f"{ratio:.2f}":
                raise TargetError(f"{SEU}: ratio {r[5]} for {netlist} {r[1]} {r[2]} is not {a} / {b} = {ratio:.2f}")
            if ratio < spec.QCRIT_RATIO_MIN:
                low.append((ratio, f"{r[1]} {r[2]}: {ratio:.2f} ({a:g} / {b:g} fC)"))
        if low or unmeasured:
            parts = [t for _, t in sorted(low)] + [f"not measured: {u}" for u in unmeasured]
            out.append(Row("figure", f"critical charge of {FF} against {KIT_FF}, {netlist}",
                           f"ratio >= {spec.QCRIT_RATIO_MIN:g} in every case and corner (spec.QCRIT_RATIO_MIN)",
                           "; ".join(parts), "make seu", f"{SEU}; docs/cgcpeff.md (Critical charge over the clock cycle)"))
    return out


LEGAL_HEADER = ["cell", "netlist", "corner", "stored", "pattern", "D edges", "Liberty (ps)", "CLK / D slew (ps)",
                "met with no strike", "D changes at the source (ps)", "moved (ps)", "own boundary (ps)"]


def liberty_times(root: Path = ROOT) -> list[Row]:
    """The flip-flop passes, with no strike, D changing at its own Liberty's hold and setup times
    at the bench's pin slews (reports/seu.md, The legal data times): a pattern it fails there is
    a Liberty that static timing would trust and the cell does not meet. One row per netlist."""
    text = _read(root, SEU)
    rows_in = _table(_section(text, "The legal data times", SEU), LEGAL_HEADER, SEU, "legal data times table")
    out = []
    for netlist in ("schematic", "extracted"):
        mine = [r for r in rows_in if r[0] == "CGCPEFF" and r[1] == netlist]
        if not mine:
            raise TargetError(f"{SEU}: legal data times table has no CGCPEFF {netlist} row")
        missed, unmeasured = [], []
        for r in mine:
            if r[8] == "no":
                missed.append(f"{r[2]} stored {r[3]} {r[4]}: Liberty {r[6]} ps at CLK / D {r[7]} ps, passes "
                              f"moved {r[10]} ps (own boundary {r[11]} ps)")
            elif r[8] != "yes":
                unmeasured.append(f"{r[2]} stored {r[3]} {r[4]} ({r[8]})")
        if missed or unmeasured:
            out.append(Row("figure", f"{FF} meets its Liberty's setup and hold at the bench's slews, {netlist}",
                           "Q right with no strike with D changing at the Liberty's hold and setup times (the legal "
                           "data times static timing allows)",
                           "; ".join(missed + [f"not measured: {u}" for u in unmeasured]), "make seu",
                           f"{SEU} (The legal data times); docs/cgcpeff.md (Critical charge over the clock cycle)"))
    return out


WINDOW = "reports/window.md"


def _window_tables(root: Path):
    from nutile.bench import window as w
    text = _read(root, WINDOW)
    caps = _table(_section(text, "The window", WINDOW), w.WINDOW_HEADER, WINDOW, "window table")
    verdict = _table(_section(text, "Window verdict per corner", WINDOW), w.VERDICT_HEADER, WINDOW, "verdict table")
    hold = _table(_section(text, "The hold with a sharp clock edge", WINDOW), w.HOLD_HEADER, WINDOW, "hold table")
    return w, caps, verdict, hold


def _num(cell: str, rel: str, what: str) -> float:
    try:
        return float(cell)
    except ValueError:
        raise TargetError(f"{rel}: {what}: {cell!r} is not a number") from None


def pulse_window(root: Path = ROOT) -> list[Row]:
    """The flip-flop's pulse window after extraction ends by design and outlasts the capture at
    every corner (reports/window.md): judged here again from each capture's numbers against
    spec.WINDOW_END_MAX and spec.WINDOW_SETTLE_MARGIN; a corner the report calls pass whose numbers
    fail is an error. One row for all corners."""
    from nutile.column import spec
    w, caps, verdict, _ = _window_tables(root)
    fails, unmeasured = [], []
    for corner in w.RUN_CORNERS:
        v = [r for r in verdict if r[0] == "extracted" and r[1] == corner]
        if len(v) != 1:
            raise TargetError(f"{WINDOW}: {len(v)} verdict rows for extracted {corner}, one expected")
        mine = [r for r in caps if r[0] == "extracted" and r[1] == corner]
        if v[0][5].startswith("failed") or any(r[5] == "failed" for r in mine):
            unmeasured.append(f"{corner} ({v[0][5]})")
            continue
        if len(mine) != 4:
            raise TargetError(f"{WINDOW}: {len(mine)} captures for extracted {corner}, four expected")
        why = []
        for r in mine:
            what = f"{corner} stored {r[2]} {r[3]}"
            width, high = _num(r[6], WINDOW, what), _num(r[7], WINDOW, what)
            if width > spec.WINDOW_END_MAX * high:
                why.append(f"{r[3]} D {r[4]} window {r[6]} ps > {spec.WINDOW_END_MAX:g} x CLK high {r[7]} ps")
            if r[9] == "lost":
                why.append(f"{r[3]} D {r[4]} capture lost at the Liberty setup {r[5]} ps")
            elif width < (1 + spec.WINDOW_SETTLE_MARGIN) * _num(r[9], WINDOW, what):
                why.append(f"{r[3]} D {r[4]} window {r[6]} ps < {1 + spec.WINDOW_SETTLE_MARGIN:g} x settle {r[9]} ps")
        if why and v[0][5] == "pass":
            raise TargetError(f"{WINDOW}: extracted {corner} reported pass, its numbers fail: {'; '.join(why)}")
        if why or v[0][5] != "pass":
            fails.append(f"{corner}: " + ("; ".join(sorted(set(why), key=why.index)) or v[0][5]))
    if not fails and not unmeasured:
        return []
    return [Row("figure", f"{FF}: the pulse window ends by design and outlasts the capture, extracted",
                f"CKB falls within {spec.WINDOW_END_MAX:g} of CLK's high time and at least "
                f"{1 + spec.WINDOW_SETTLE_MARGIN:g} x the capture's settle time after CLK rises, D at the Liberty "
                "setup, tt, ss and ff (spec.WINDOW_END_MAX, spec.WINDOW_SETTLE_MARGIN)",
                "; ".join(fails + [f"not measured: {u}" for u in unmeasured]), "make window",
                f"{WINDOW}; docs/cgcpeff.md (The pulse window and the hold)")]


def window_width(root: Path = ROOT) -> list[Row]:
    """The window's designed width per corner (spec.WINDOW_WIDTH, tt / ss / ff, seconds) and the
    extracted window within spec.WINDOW_WIDTH_TOL of it at every capture of reports/window.md. Until
    spec.py states them, a row saying so."""
    from nutile.column import spec
    width, tol = getattr(spec, "WINDOW_WIDTH", None), getattr(spec, "WINDOW_WIDTH_TOL", None)
    name = f"{FF}: the pulse window's designed width, extracted"
    if width is None or tol is None:
        return [Row("figure", name, "a width per corner in spec.py (WINDOW_WIDTH, WINDOW_WIDTH_TOL), the extracted "
                    "window within it at tt, ss and ff", "not stated: the pulse generator is not yet sized for it",
                    "make window", "docs/cgcpeff.md (The pulse window and the hold)")]
    w, caps, _, _ = _window_tables(root)
    out = []
    for corner in w.RUN_CORNERS:
        if corner not in width:
            raise TargetError(f"spec.WINDOW_WIDTH has no {corner}")
        mine = [r for r in caps if r[0] == "extracted" and r[1] == corner and r[5] != "failed"]
        if not mine:
            out.append(f"{corner}: not measured")
            continue
        got = [_num(r[6], WINDOW, f"{corner} window") for r in mine]
        lo, hi = min(got), max(got)
        want = 1e12 * width[corner]
        if lo < (1 - tol) * want or hi > (1 + tol) * want:
            out.append(f"{corner}: {lo:.0f} .. {hi:.0f} ps against {want:.0f} ps +- {100 * tol:g} %")
    if not out:
        return []
    return [Row("figure", name, f"spec.WINDOW_WIDTH +- {100 * tol:g} % at tt, ss and ff", "; ".join(out), "make window",
                f"{WINDOW}; docs/cgcpeff.md (The pulse window and the hold)")]


def sharp_hold(root: Path = ROOT) -> list[Row]:
    """A D change at the flip-flop's Liberty hold after a sharp clock edge is not captured and moves
    QI, X and Z by at most spec.HOLD_DISTURB_MAX of VDD (reports/window.md), judged here again from
    the report's numbers; a row the report calls pass whose numbers fail is an error."""
    from nutile.column import spec
    w, _, _, hold = _window_tables(root)
    fails, unmeasured = [], []
    for corner in w.RUN_CORNERS:
        mine = [r for r in hold if r[0] == "extracted" and r[1] == corner]
        if len(mine) != 2:
            raise TargetError(f"{WINDOW}: {len(mine)} hold rows for extracted {corner}, two expected")
        for r in mine:
            if r[10].startswith("failed"):
                unmeasured.append(f"{corner} stored {r[2]} ({r[10]})")
                continue
            what = f"hold {corner} stored {r[2]}"
            if r[6] not in ("yes", "no"):
                raise TargetError(f"{WINDOW}: {what}: captured {r[6]!r}")
            why = ["captured"] if r[6] == "yes" else []
            for node, cell in zip(w.STORAGE, r[7:10]):
                if _num(cell, WINDOW, what) > spec.HOLD_DISTURB_MAX:
                    why.append(f"{node.upper()} moved {cell} VDD")
            if why and r[10] == "pass":
                raise TargetError(f"{WINDOW}: {what} reported pass, its numbers fail: {', '.join(why)}")
            if why or r[10] != "pass":
                fails.append(f"{corner} stored {r[2]} D {r[3]} at the hold {r[4]} ps: " + (", ".join(why) or r[10]))
    if not fails and not unmeasured:
        return []
    return [Row("figure", f"{FF}: the Liberty hold is a margin at a sharp clock edge, extracted",
                f"D changing at the Liberty hold after a {1e12 * spec.HOLD_SHARP_EDGE:.0f} ps clock edge: not captured, "
                f"QI, X and Z within {spec.HOLD_DISTURB_MAX:g} VDD of D held, tt, ss and ff (spec.HOLD_DISTURB_MAX)",
                "; ".join(fails + [f"not measured: {u}" for u in unmeasured]), "make window",
                f"{WINDOW}; docs/cgcpeff.md (The pulse window and the hold)")]


CI_TIME = "reports/ci-time.md"
CI_BUDGET_S = 3600    # .ci/run on a clean clone, two cores (taskset -c 0,1): the brief's budget


def ci_time(root: Path = ROOT) -> list[Row]:
    """The latest clean-clone CI run of reports/ci-time.md (its 'Latest:' paragraph, the first wall
    time in it) against CI_BUDGET_S."""
    text = _read(root, CI_TIME)
    m = re.search(r"^Latest:(.*?)(?:\n\n|\Z)", text, re.M | re.S)
    if not m:
        raise TargetError(f"{CI_TIME}: no 'Latest:' paragraph")
    w = re.search(r"(\d+)m(\d+(?:\.\d+)?)s wall", m.group(1))
    if not w:
        raise TargetError(f"{CI_TIME}: the 'Latest:' paragraph gives no wall time (NNmSS.Ss wall)")
    s = int(w.group(1)) * 60 + float(w.group(2))
    if s <= CI_BUDGET_S:
        return []
    return [Row("figure", ".ci/run on a clean clone, two cores", f"at most {CI_BUDGET_S // 60} min",
                f"{w.group(1)}m{w.group(2)}s wall ({CI_TIME})", "git clone . $T && cd $T && taskset -c 0,1 bash .ci/run",
                CI_TIME)]


CHAR_AIM_S = 300      # the three-corner Liberty from scratch on two cores (reports/char-time.md)


def char_time(root: Path = ROOT) -> list[Row]:
    text = _read(root, CHAR_TIME)
    m = re.findall(r"^\| `taskset -c 0,1 [^|]*\| [^|]*\| (\d+)m(\d+)s \|", text, re.M)
    if len(m) != 1:
        raise TargetError(f"{CHAR_TIME}: {len(m)} rows of a two-core run (`taskset -c 0,1 ...`), one expected")
    s = int(m[0][0]) * 60 + int(m[0][1])
    if s <= CHAR_AIM_S:
        return []
    return [Row("figure", "three-corner Liberty from scratch on two cores", f"{CHAR_AIM_S // 60} min",
                f"{s // 60}m{s % 60:02d}s ({CHAR_TIME})", "make bench-char (on taskset -c 0,1)", CHAR_TIME)]


def in_progress(root: Path = ROOT) -> list[Row]:
    """Cells the library lists as not passing their extracted simulation."""
    from nutile.cells.library import IN_PROGRESS
    return [Row("figure", f"{c}: extracted simulation", "matches its Verilog model at tt and ss", why,
                "make signoff", "README (Cells and their status)") for c, why in IN_PROGRESS.items()]


CGCPEFF_REPORT = "reports/cgcpeff.md"


def unmeasured_ff_figures(root: Path = ROOT) -> list[Row]:
    """Figures of reports/cgcpeff.md that a run could not measure (a cell written FAILED, with its
    reason): one row per quantity and corner, naming each column that failed."""
    lines = _read(root, CGCPEFF_REPORT).splitlines()
    rows, corner, header = [], None, None
    for i, l in enumerate(lines):
        m = re.match(r"#+ (\w+)", l)
        if m:
            corner, header = m.group(1), None
            continue
        if not l.startswith("|"):
            continue
        cells = [c.strip() for c in l.strip().strip("|").split("|")]
        if i + 1 < len(lines) and re.fullmatch(r"\|(\s*-+\s*\|)+", lines[i + 1].strip()):
            header = cells
            continue
        if "FAILED" not in l:
            continue
        if header is None or len(cells) != len(header):
            raise TargetError(f"{CGCPEFF_REPORT}: a FAILED line outside a table or of the wrong length: {l!r}")
        bad = [f"{header[k]}: {c}" for k, c in enumerate(cells) if "FAILED" in c]
        rows.append(Row("figure", f"{FF} {cells[0]}, {corner}: measured", "a value from every netlist of the report",
                        "; ".join(bad), "make cgcpeff-report", CGCPEFF_REPORT))
    return rows


FLOAT = "reports/float.md"


def static_states(root: Path = ROOT) -> list[Row]:
    """States in which a cell has a node without a driver, off a rail or with a second DC solution
    (reports/float.md, nutile.bench.static_state): one row per cell and state, with what failed at
    each netlist and corner. The report must hold every cell, netlist, corner and state once; a
    state written `error` (not judged), a pass with reasons or a fail without one is an error."""
    from nutile.bench.static_state import STATE_NODES, cell_pins, states
    from nutile.bench.static_state_report import CORNER_LIST, NETLISTS, STATES, STATES_HEADER
    from nutile.cells.library import ROW_CELLS, SEQ_CELLS
    text = _read(root, FLOAT)
    rows_in = _table(_section(text, STATES, FLOAT), STATES_HEADER, FLOAT, "state table")
    want = {(c, n, k, st.name) for c in ROW_CELLS + SEQ_CELLS for n in NETLISTS for k in CORNER_LIST
            for st in states(cell_pins(c)[0], c in STATE_NODES)}
    seen, failing = set(), {}
    for r in rows_in:
        key, verdict, why = tuple(r[:4]), r[4], r[-1]
        if key in seen:
            raise TargetError(f"{FLOAT}: {' '.join(key)} written twice")
        seen.add(key)
        if verdict == "error":
            raise TargetError(f"{FLOAT}: {' '.join(key)} could not be judged ({why})")
        if verdict not in ("pass", "fail"):
            raise TargetError(f"{FLOAT}: {' '.join(key)}: verdict {verdict!r} is not pass, fail or error")
        if (verdict == "pass") != (why == "-"):
            raise TargetError(f"{FLOAT}: {' '.join(key)}: verdict {verdict} with reasons {why!r}")
        if verdict == "fail":
            failing.setdefault((key[0], key[3]), []).append(f"{key[1]} {key[2]}: {why}")
    if seen != want:
        gone, extra = sorted(want - seen), sorted(seen - want)
        raise TargetError(f"{FLOAT}: the state table does not hold every cell, netlist, corner and state once "
                          f"(missing: {[' '.join(k) for k in gone[:4]]}{' ...' if len(gone) > 4 else ''}; "
                          f"not expected: {[' '.join(k) for k in extra[:4]]})")
    return [Row("figure", f"{cell} with {state}: every node driven, one DC solution",
                "every port and gate node driven and within 10 % of VDD of a rail, both starts and both "
                "operating points one state, each transient on its operating point (nutile.bench.static_state)",
                "; ".join(what), "make float", f"{FLOAT}; docs/cgcpeff.md")
            for (cell, state), what in failing.items()]


# the converters' stated figures in reports/cml.md: (cell, report row label, kind of check)
CONVERTERS = ("nutile_cml2cmos_1", "nutile_cml_clkentry")
DUTY_ROW = {"nutile_cml2cmos_1": "output duty, 2.5 Gb/s 1010 [%]",
            "nutile_cml_clkentry": "clock path duty at X, 1.25 GHz clock [%]"}


def _number(cell: str, rel: str, what: str) -> float | None:
    """A report cell as a number; None where the run failed or was not made ('FAILED ...', '-');
    anything else that is not a number is an error."""
    if cell == "-" or cell.startswith("FAILED"):
        return None
    try:
        return float(cell)
    except ValueError:
        raise TargetError(f"{rel}: {what}: {cell!r} is not a number") from None


def converter_figures(root: Path = ROOT) -> list[Row]:
    """The converters' stated figures (nutile/column/spec.py: RX_SWING_RANGE for the internal swing
    of S1P and of S1N, RX_GAIN_MIN, RX_CM_DROP, TAIL_TOL, DUTY_RANGE) against reports/cml.md, in
    each of its columns (pre-layout, post-extraction) at each sign-off corner: one row per figure
    not met; a figure whose run failed or was not made is not met."""
    from nutile.bench import cml_report as CR
    from nutile.column import spec
    text = _read(root, CML)
    rows = []
    for cell in CONVERTERS:
        for corner in ("tt", "ss"):
            head = f"{cell} @ {corner}"
            table = {r[0]: r[1:] for r in _table(_section(text, head, CML), ["quantity", "pre-layout", "post-extraction"],
                                                 CML, head)}
            lo, hi = spec.RX_SWING_RANGE
            tail = spec.tail_current(cell) * 1e6
            checks = [(CR.SWING_S1P, lambda v: lo * 1e3 <= v <= hi * 1e3, f"{lo * 1e3:g} .. {hi * 1e3:g} mV (spec.RX_SWING_RANGE)"),
                      (CR.SWING_S1N, lambda v: lo * 1e3 <= v <= hi * 1e3, f"{lo * 1e3:g} .. {hi * 1e3:g} mV (spec.RX_SWING_RANGE)"),
                      ("large-signal gain (10-90 %) [V/V]", lambda v: v >= spec.RX_GAIN_MIN,
                       f">= {spec.RX_GAIN_MIN:g} (spec.RX_GAIN_MIN)"),
                      (CR.CM_LO, lambda v: v >= spec.RX_CM_DROP[0], f">= {spec.RX_CM_DROP[0]:g} V below VDD (spec.RX_CM_DROP)"),
                      (CR.CM_HI, lambda v: v <= spec.RX_CM_DROP[1], f"<= {spec.RX_CM_DROP[1]:g} V below VDD (spec.RX_CM_DROP)"),
                      ("tail current (static supply) [uA]", lambda v: abs(v / tail - 1) <= spec.TAIL_TOL,
                       f"{tail:.0f} uA +-{spec.TAIL_TOL * 100:g} % (spec.TAIL_UNITS, TAIL_TOL)"),
                      (DUTY_ROW[cell], lambda v: spec.DUTY_RANGE[0] * 100 <= v <= spec.DUTY_RANGE[1] * 100,
                       f"{spec.DUTY_RANGE[0] * 100:g} .. {spec.DUTY_RANGE[1] * 100:g} % (spec.DUTY_RANGE)")]
            for label, ok, want in checks:
                if label not in table:
                    raise TargetError(f"{CML}: {head}: no row {label!r}")
                for col, stage in zip(table[label], ("pre-layout", "post-extraction")):
                    v = _number(col, CML, f"{head}: {label}")
                    if v is None or not ok(v):
                        rows.append(Row("figure", f"{cell} {label.split(' [')[0]}, {stage}, {corner}", want,
                                        "not measured: " + col if v is None else col,
                                        "make cml-report", f"{CML}; docs/slice-spec.md (Converters)"))
    return rows


def solver_gaps(root: Path = ROOT) -> list[Row]:
    """Every row cell's placement and routing model proven optimal (reports/cells.md: OPTIMAL,
    objective = bound, which nutile.cells.report.status_text checks when it writes the report):
    one row per model that stopped FEASIBLE, with its objective and bound; any other entry is an
    error."""
    text = _read(root, CELLS_REPORT)
    rows = []
    for r in _table(_section(text, "Row cells", CELLS_REPORT), CELLS_HEADER, CELLS_REPORT, "cells"):
        for col, model in ((4, "placement"), (5, "routing")):
            v = r[col].removesuffix(" (checked start)")
            if v == "OPTIMAL":
                continue
            if not re.fullmatch(r"FEASIBLE \(objective -?[0-9.e+]+, bound -?[0-9.e+]+\)", v):
                raise TargetError(f"{CELLS_REPORT}: {r[0]}: {model} status {r[col]!r} is neither OPTIMAL nor "
                                  "FEASIBLE with its objective and bound")
            rows.append(Row("figure", f"{r[0]} {model} proven optimal",
                            "OPTIMAL: objective = bound, within the cell's CP-SAT deterministic-time limit",
                            v, "make report", f"{CELLS_REPORT}; README (Placement)"))
    return rows


RINGS = "reports/rings.md"
RING_PAIR_HEADER = ["row", "pair", "ring between, claimed", "ring between, measured"]
RING_SIGNOFF_HEADER = ["cell", "sites", "sites without rings (same order)", "sites as `make cells`", "width stage",
                       "order stage", "ring stage", "DRC errors", "LVS", "rings as claimed", "sim tt", "sim ss",
                       "DRC errors between kit rows"]
# the sign-off terms of RING_SIGNOFF_HEADER and what each must read
RING_TERMS = [("DRC errors", 7, "0"), ("LVS", 8, "PASS"), ("rings as claimed", 9, "yes"),
              ("extracted function at tt", 10, "ok"), ("extracted function at ss", 11, "ok"),
              ("kit DRC between rows of kit cells", 12, "0")]
CELLS_RINGED_HEADER = ["cell", "rings", "sites", "sites without rings (same order)", "placement stages"]


def _ring_signoff(root: Path) -> list[str]:
    rows = _table(_section(_read(root, RINGS), "Sign-off", RINGS), RING_SIGNOFF_HEADER, RINGS, "sign-off")
    if len(rows) != 1:
        raise TargetError(f"{RINGS}: {len(rows)} sign-off rows, one expected")
    return rows[0]


def guard_rings(root: Path = ROOT) -> list[Row]:
    """reports/rings.md (the flip-flop as `make cells` builds it, with guard rings): one row per
    sensitive pair without a ring between its two nets' diffusions on the GDS (measured "no"),
    one for a ring stage short of OPTIMAL, one per sign-off term that fails (DRC, LVS, the rings
    as claimed, the extracted function at tt and at ss, the kit's DRC of the cell between rows of
    kit cells: RING_TERMS), and the feature's row when the rings are
    not signed off or `make cells` builds the flip-flop without them (rings_signed_off). A pair
    whose claim and measurement differ, or an entry other than yes / no, is an error (sign-off
    fails such a cell)."""
    rows = []
    for r, pair, claimed, measured in _table(_section(_read(root, RINGS), "Sensitive pairs", RINGS),
                                             RING_PAIR_HEADER, RINGS, "sensitive pairs"):
        if claimed not in ("yes", "no") or measured not in ("yes", "no"):
            raise TargetError(f"{RINGS}: ({pair}): entries {claimed!r} / {measured!r}, not yes / no")
        if claimed != measured:
            raise TargetError(f"{RINGS}: {r} row ({pair}): a ring between claimed {claimed}, measured {measured}")
        if measured == "no":
            rows.append(Row("figure", f"nutile_cgcpeff_1: a guard ring between {pair} ({r}MOS row)",
                            "every sensitive pair of nutile.cells.library.RING_PAIRS separated by a ring",
                            "no ring between them on the GDS", "make rings", f"{RINGS}; README (Guard rings)"))
    c = _ring_signoff(root)
    if c[6] != "OPTIMAL":
        rows.append(Row("figure", f"{c[0]} ring stage proven optimal", "OPTIMAL: objective = bound",
                        c[6], "make rings", f"{RINGS}; README (Placement)"))
    built, state = rings_signed_off(root)
    if not built:                   # built once (f22418f); a build without them is a row again
        rows.append(Row("feature", "guard rings placed by the solver around storage nodes",
                        f"nutile_cgcpeff_1 with rings signed off ({RINGS}) and built so by `make cells`",
                        state, "make rings", "README (Guard rings)"))
    for what, k, want in RING_TERMS:
        got = c[k]
        if got != want:
            rows.append(Row("figure", f"{c[0]} with guard rings: {what}", want, got, "make rings",
                            f"{RINGS}; README (Guard rings)"))
    return rows


def rings_signed_off(root: Path) -> tuple[bool, str]:
    """The guard-ring feature is built when the flip-flop with rings signs off clean
    (reports/rings.md) and `make cells` builds it so (reports/cells.md, "Guard rings", holds a row
    for it with at least one ring)."""
    c = _ring_signoff(root)
    clean = all(c[k] == want for _, k, want in RING_TERMS)
    ringed = {r[0]: r for r in _table(_section(_read(root, CELLS_REPORT), "Guard rings", CELLS_REPORT),
                                      CELLS_RINGED_HEADER, CELLS_REPORT, "guard rings")}
    r = ringed.get(c[0])
    if r is None:
        raise TargetError(f"{CELLS_REPORT}: guard rings: no row for {c[0]} (every cell of RING_PAIRS has one)")
    if not re.fullmatch(r"[0-9]+", r[1]):
        raise TargetError(f"{CELLS_REPORT}: {c[0]}: ring count {r[1]!r} is not a number")
    in_cells = int(r[1]) > 0
    if clean and in_cells:
        return True, "signed off with rings and built so by make cells"
    return False, (f"{c[0]} with rings: {c[1]} sites, DRC {c[7]}, LVS {c[8]}, rings as claimed {c[9]}, "
                   f"sim tt {c[10][:40]}, sim ss {c[11][:40]}, between kit rows DRC {c[12][:40]} ({RINGS}); "
                   + ("`make cells` builds it with rings" if in_cells else
                      "`make cells` builds it without rings (reports/cells.md, Guard rings)"))


def _guard():
    from nutile.tech.guard import guard
    return guard()


def ring_well_edge(root: Path = ROOT) -> list[Row]:
    """The guard-ring template's raised well edge (over a p ring) against the highest one that
    keeps the kit's generated nBuLay whole beside kit cells and beside a copy of the cell
    (nutile.verify.nbl.well_bound): a row while it is above. The bound cannot be judged without
    the kit's cell library and deck (TargetError)."""
    from nutile.pdk import PdkError
    from nutile.verify import nbl
    try:
        bound = nbl.well_bound()
    except (ValueError, OSError, PdkError) as e:
        raise TargetError(f"the well-edge bound cannot be judged: {e}") from None
    got = _guard().well_y["p"]
    if got <= bound:
        return []
    return [Row("figure", "guard ring: the p ring's raised NWell edge (nutile.tech.guard)",
                f"at most {bound / 1000:.3f} um above VSS (nutile.verify.nbl: the generated nBuLay whole beside "
                f"kit cells and another ringed cell)", f"{got / 1000:.3f} um above VSS", "pytest tests/test_nbl.py",
                "README (Guard rings); docs/cgcpeff.md (Guard rings)")]


FIGURES: list[Callable[[Path], list[Row]]] = [link_rate, clk_pin_cap, constraint_tables, sequential_entries,
                                              input_slew_tables, converter_figures, solver_gaps, guard_rings, ring_well_edge,
                                             qcrit_ratio, liberty_times, pulse_window, window_width, sharp_hold,
                                             char_time, ci_time, in_progress, static_states, unmeasured_ff_figures]


# ---- cells, features and faults not yet built ------------------------------------------------

CELLS_REPORT = "reports/cells.md"
CELLS_HEADER = ["cell", "sites", "width um", "area um2", "place", "route", "DRC errors", "LVS", "sim tt/ss", "arc",
                "tt rise/fall ns", "kit tt", "ss rise/fall ns", "kit ss", "kit twin (area um2)"]


def cell_state(root: Path, cell: str) -> tuple[bool, str]:
    """(signed off, state): signed off = a row of reports/cells.md with DRC 0, LVS PASS and the
    extracted simulation ok at tt and ss."""
    rows = [r for r in _table(_section(_read(root, CELLS_REPORT), "Row cells", CELLS_REPORT), CELLS_HEADER,
                              CELLS_REPORT, "cells") if r[0] == cell]
    if len(rows) > 1:
        raise TargetError(f"{CELLS_REPORT}: {len(rows)} rows for {cell}")
    if rows:
        r = rows[0]
        if r[6] == "0" and r[7] == "PASS" and r[8] == "ok/ok":
            return True, "signed off in " + CELLS_REPORT
        return False, f"laid out, not signed off: DRC {r[6]}, LVS {r[7]}, sim {r[8]} ({CELLS_REPORT})"
    if (root / "nutile" / "netlists" / f"{cell}.spice").exists():
        return False, f"schematic only (nutile/netlists/{cell}.spice), not laid out"
    return False, "no schematic"


def _exists(rel: str, what: str) -> Callable[[Path], tuple[bool, str]]:
    def probe(root: Path):
        return (root / rel).exists(), (f"{rel} exists" if (root / rel).exists() else f"none ({what})")
    return probe


def _cell(cell: str) -> Callable[[Path], tuple[bool, str]]:
    return lambda root: cell_state(root, cell)


@dataclass(frozen=True)
class Feature:
    kind: str                                     # cell | feature | fault
    name: str
    asks: str                                     # what the mission asks
    built_when: str                               # the artefact that means it is built
    probe: Callable[[Path], tuple[bool, str]]     # (built, state now)
    doc: str


FEATURES = [
    Feature("cell", "SCCER flip-flop (nutile_sccer_1), for comparison",
            "the single-ended conditional-capturing energy-recovery flip-flop beside CGCPEFF at 1.2 V",
            f"nutile_sccer_1 signed off in {CELLS_REPORT}", _cell("nutile_sccer_1"),
            "\"Effect of clock gating in conditional pulse enhancement flip-flop for low power …\", section 2.1"),
    Feature("cell", "hardened (interlocked-storage) flip-flop (nutile_cgcpeffh_1)",
            "CGCPEFF front end writing into an interlocked storage cell; single- and pair-node critical charge",
            f"nutile_cgcpeffh_1 signed off in {CELLS_REPORT}", _cell("nutile_cgcpeffh_1"), "docs/cgcpeff.md"),
    Feature("cell", "HBT (npn13G2) CML front end (nutile_hbt_cml_1)",
            "a CML front end on npn13G2 with a stated supply and headroom at every corner",
            f"nutile_hbt_cml_1 signed off in {CELLS_REPORT}", _cell("nutile_hbt_cml_1"), "docs/slice-spec.md"),
    *[Feature("cell", f"{c}", "buffer and clock-buffer drives a block's clock tree and fanout need",
              f"{c} signed off in {CELLS_REPORT}", _cell(c), "README (Cells and their status)")
      for c in ("nutile_buf_1", "nutile_buf_2", "nutile_buf_4", "nutile_buf_8",
                "nutile_clkbuf_4", "nutile_clkbuf_8", "nutile_clkbuf_16")],
    Feature("feature", "shared-pulse column (one pulse generator per column)",
            "one pulse generator per column feeding every slice's flip-flop",
            "nutile/netlists/nutile_pulsegen_1.spice (the column's pulse generator)",
            _exists("nutile/netlists/nutile_pulsegen_1.spice", "no pulse-generator cell; every flip-flop makes its own pulse"),
            "docs/slice-spec.md"),
    Feature("feature", "independent check of every Liberty entry type",
            "each Liberty entry type of every cell and corner compared with a simulation of its own deck",
            "reports/libcheck.md", _exists("reports/libcheck.md", "one arc per cell re-simulated with the "
                                           "characterisation's own deck code"), "README (What CI checks)"),
    Feature("feature", "the N-bit column placed and routed as a macro in an OpenROAD block",
            "the column's CML leaves route in a real block (the block of tests/cases/block holds row cells only)",
            "tests/cases/column_block/config.mk",
            _exists("tests/cases/column_block/config.mk", "the column is signed off alone (reports/column.md)"),
            "docs/slice-spec.md"),
    Feature("feature", "the block's SDC, derates, limits and corner-RC pairs against the specification",
            "a test compares them with the specification's values, at the slow and fast corners too",
            "tests/test_block_constraints.py",
            _exists("tests/test_block_constraints.py", "tests/cases/block/constraint.sdc: one clock, IO budgets "
                    "and a load, no derate, timed at typ only; no specification values to compare with"),
            "reports/block.md"),
    Feature("fault", "a random fault draw scored at review",
            "faults drawn with a new seed at each review, a score (never a gate); survivors join the fixed list",
            "nutile/tools/faultdraw.py", _exists("nutile/tools/faultdraw.py", "only the fixed list of faults the tests apply"),
            "README (What CI checks)"),
    Feature("fault", "min and max exchanged in every worst-of value",
            "each worst, least or greatest value judged, reported or written to Liberty tested on unequal inputs in both orders",
            "tests/test_minmax.py", _exists("tests/test_minmax.py", "only the setup/hold boundary and the SEU bisection"),
            "README (What CI checks)"),
]


def feature_rows(root: Path = ROOT) -> list[Row]:
    rows = []
    for f in FEATURES:
        built, state = f.probe(root)
        if built:
            raise TargetError(f"'{f.name}' is listed as not built, but {f.built_when} ({state}): "
                              "remove its row from nutile.targets.FEATURES")
        rows.append(Row(f.kind, f.name, f.asks, state, f"built when: {f.built_when}", f.doc))
    return rows


# ---- test cases that do not behave -------------------------------------------------------------

MISSES = "tests/misses.json"
MISS_FIELDS = ("test", "case", "expects", "does", "why")


def read_misses(root: Path = ROOT) -> list[dict]:
    """The entries of tests/misses.json: {"misses": [{test, case, expects, does, why, data?}]}.
    A missing or garbled file, an entry without one of its fields, a test file that does not
    exist or a case listed twice is an error."""
    import json
    try:
        doc = json.loads(_read(root, MISSES))
    except json.JSONDecodeError as e:
        raise TargetError(f"{MISSES} is not JSON ({e})") from None
    if not isinstance(doc, dict) or not isinstance(doc.get("misses"), list):
        raise TargetError(f"{MISSES}: no list under \"misses\"")
    seen = set()
    for k, m in enumerate(doc["misses"]):
        if not isinstance(m, dict):
            raise TargetError(f"{MISSES}: entry {k} is not an object")
        empty = [f for f in MISS_FIELDS if not isinstance(m.get(f), str) or not m[f].strip()]
        if empty:
            raise TargetError(f"{MISSES}: entry {k} ({m.get('case', '?')}) has no {', '.join(empty)}")
        if not (root / m["test"]).is_file():
            raise TargetError(f"{MISSES}: entry {m['case']}: its test {m['test']} does not exist")
        key = (m["test"], m["case"])
        if key in seen:
            raise TargetError(f"{MISSES}: {m['test']}::{m['case']} listed twice")
        seen.add(key)
    return doc["misses"]


def miss_rows(root: Path = ROOT) -> list[Row]:
    return [Row("miss", f"{m['test']}::{m['case']}", m["expects"], f"{m['does']} ({m['why']})",
                f"pytest {m['test']}", m["test"]) for m in read_misses(root)]


# ---- the list --------------------------------------------------------------------------------

def targets(root: Path = ROOT, figures=None, features=None, misses=None) -> list[Row]:
    rows = []
    for fn in FIGURES if figures is None else figures:
        rows += fn(root)
    rows += feature_rows(root) if features is None else features(root)
    rows += miss_rows(root) if misses is None else misses(root)
    return rows


def version(root: Path = ROOT) -> str:
    return tomllib.loads((root / "pyproject.toml").read_text())["project"]["version"]


def check_version(ver: str, rows: list[Row]) -> None:
    """A version without `.dev` is a release: none while the list holds a row."""
    if rows and ".dev" not in ver:
        raise TargetError(f"version {ver} is a release, but nutile targets holds {len(rows)} rows: "
                          "a release waits until the list is empty (use a .devN version)")


def render(rows: list[Row]) -> str:
    out = [f"nutile targets: {len(rows)} rows (figures not yet met; cells, features and faults not yet built; test cases that do not behave)", "",
           "| kind | name | specification / asks | measured / state | command | doc |", "|---|---|---|---|---|---|"]
    for r in rows:
        out.append("| " + " | ".join(x.replace("|", "/") for x in (r.kind, r.name, r.spec, r.measured,
                                                                     r.command, r.doc)) + " |")
    return "\n".join(out) + "\n"


def main(argv=None) -> int:
    try:
        rows = targets()
        check_version(version(), rows)
    except (TargetError, KeyError, ValueError, PdkError) as e:
        print(f"nutile targets: cannot make the list: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    print(render(rows), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
