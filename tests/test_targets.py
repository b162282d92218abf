"""`nutile targets`, the one list of figures not yet met and of cells, features and faults not
yet built: the list is made from the committed reports and views; a figure that becomes met leaves
it, one just short of its limit stays; a report whose own verdict contradicts its numbers, a
missing or garbled report, and a row whose feature is built are errors; the version carries .dev
while the list holds a row. Planted cases are made on copies of the committed files in tmp_path."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nutile import targets as T
from nutile.column import spec

ROOT = Path(__file__).resolve().parents[1]

MISSION = ["SCCER flip-flop", "hardened (interlocked-storage) flip-flop", "HBT (npn13G2) CML front end",
           "shared-pulse column"]
# mission features built: their rows have left the list (each comes back when its build breaks,
# tested where its rows are made)
BUILT = ["guard rings placed by the solver"]


def _root(tmp_path) -> Path:
    """A copy of what the list reads: reports, views, schematics, tests, pyproject."""
    r = tmp_path / "root"
    for d in ("reports", "views", "nutile/netlists", "tests"):
        shutil.copytree(ROOT / d, r / d, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", r / "pyproject.toml")
    return r


def _edit(path: Path, old: str, new: str, count=1):
    t = path.read_text()
    assert t.count(old) == count, (path, old, t.count(old))
    path.write_text(t.replace(old, new))


# ---- the list on the committed files --------------------------------------------------------

def test_list_is_made_and_holds_the_mission_rows():
    rows = T.targets()
    names = [r.name for r in rows]
    for m in MISSION:
        assert any(n.startswith(m) for n in names), (m, names)
    for m in BUILT:
        assert not any(n.startswith(m) for n in names), (m, names)
    assert all(r.kind in ("figure", "cell", "feature", "fault", "miss") for r in rows)
    assert all(r.spec and r.measured and r.command and r.doc for r in rows)


def test_cli_prints_the_list():
    p = subprocess.run([sys.executable, "-m", "nutile.cli", "targets"], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 0, p.stderr
    assert p.stdout.startswith("nutile targets: ") and "| kind | name |" in p.stdout
    assert len(p.stdout.splitlines()) == 4 + len(T.targets())


def test_version_carries_dev_while_rows():
    rows = T.targets()
    T.check_version(T.version(), rows)                  # the committed version
    assert rows and ".dev" in T.version()


@pytest.mark.parametrize("ver, n, ok", [("0.1.0", 1, False), ("0.1.0.dev0", 1, True), ("0.1.0", 0, True),
                                        ("1.0.0rc1", 2, False)])
def test_check_version(ver, n, ok):
    rows = [T.Row("figure", "x", "1", "0", "c", "d")] * n
    if ok:
        T.check_version(ver, rows)
    else:
        with pytest.raises(T.TargetError, match="release"):
            T.check_version(ver, rows)


# ---- the link rate (reports/cml.md) ---------------------------------------------------------

def _claimed_line(text, corner):
    m = re.search(rf"^\| {corner} \| ([^|]+) \| ([^|]+) \| ([^|]+) \|$",
                  T._section(text, "Claimed rate of the slice (post-extraction)", T.CML), re.M)
    return m.group(0), m


def _chain_row(text, corner, rate):
    sec = T._section(text, T.SLICE_CHAIN, T.CML)
    m = re.search(rf"^\| {corner} \| {rate:g} Gb/s \|.*\|$", sec, re.M)
    return m.group(0)


def _set_rate(root, corner, gbps, target_pass):
    p = root / T.CML
    t = p.read_text()
    line, m = _claimed_line(t, corner)
    t = t.replace(line, f"| {corner} | {gbps:g} Gb/s | {m.group(2)} | {m.group(3)} |")
    row = _chain_row(t, corner, spec.TARGET_RATE / 1e9)
    cells = row.strip("|").split("|")
    cells[6:10] = [" 0 ", " 280 ", " 0.60 ", " yes " if target_pass else " no "]
    t = t.replace(row, "|" + "|".join(cells) + "|")
    p.write_text(t)


def test_link_rate_met_leaves_the_list(tmp_path):
    r = _root(tmp_path)
    before = {x.name for x in T.link_rate(r)}
    assert "link rate, slice after extraction, ss" in before
    _set_rate(r, "ss", spec.TARGET_RATE / 1e9, True)
    assert "link rate, slice after extraction, ss" not in {x.name for x in T.link_rate(r)}


def test_link_rate_one_step_short_stays(tmp_path):
    r = _root(tmp_path)
    _set_rate(r, "ss", 2.0, False)               # the listed rate below TARGET_RATE
    rows = [x for x in T.link_rate(r) if x.name.endswith("ss")]
    assert len(rows) == 1 and rows[0].measured.startswith("2 Gb/s"), rows


def test_report_claiming_met_while_listed_fails(tmp_path):
    """The chain table says pass at the target rate while the claimed rate is below it."""
    r = _root(tmp_path)
    _set_rate(r, "ss", 0.75, True)
    with pytest.raises(T.TargetError, match="contradicts"):
        T.link_rate(r)


def test_report_met_rate_without_pass_fails(tmp_path):
    r = _root(tmp_path)
    _set_rate(r, "tt", spec.TARGET_RATE / 1e9, False)
    with pytest.raises(T.TargetError, match="contradicts"):
        T.link_rate(r)


@pytest.mark.parametrize("damage", ["missing", "no section", "garbled rate", "row missing"])
def test_link_rate_unreadable_fails(tmp_path, damage):
    r = _root(tmp_path)
    p = r / T.CML
    if damage == "missing":
        p.unlink()
    elif damage == "no section":
        _edit(p, "## Claimed rate of the slice (post-extraction)", "## Claimed rate")
    elif damage == "garbled rate":
        line, m = _claimed_line(p.read_text(), "ss")
        _edit(p, line, line.replace(m.group(1), "fast"))
    else:
        line, _ = _claimed_line(p.read_text(), "tt")
        _edit(p, line + "\n", "")
    with pytest.raises(T.TargetError):
        T.link_rate(r)


# ---- the flip-flop's CLK pin capacitance (views/*.lib) ---------------------------------------

def _set_clk_cap(root, corner, ff):
    p = root / T.LIBS[corner]
    t = p.read_text()
    cur = T._ff_clk_cap_ff(t) / 1e3
    from nutile.views.liberty import pin_block
    pb = pin_block(t, T.FF, "CLK")
    new_pb = re.sub(r"(\bcapacitance\s*:\s*)[0-9.eE+-]+", lambda m: m.group(1) + f"{ff / 1e3:.6g}", pb, count=1)
    assert new_pb != pb or abs(cur * 1e3 - ff) < 1e-9
    p.write_text(t.replace(pb, new_pb))


@pytest.mark.parametrize("factor, listed", [(1.0, False), (1.09, False), (0.91, False), (1.11, True), (0.89, True)])
def test_clk_cap_limit(tmp_path, factor, listed):
    r = _root(tmp_path)
    want = spec.CLK_PIN_C * 1e15
    _set_clk_cap(r, "slow", want)                     # slow met, typ planted
    _set_clk_cap(r, "typ", want * factor)
    rows = T.clk_pin_cap(r)
    assert [x.name.endswith("typ") for x in rows] == ([True] if listed else []), rows


def test_clk_cap_one_corner_of_two(tmp_path):
    """The committed Liberty meets spec.CLK_PIN_C at typ and slow; slow planted 11 % over with
    typ at the specification's value lists slow alone."""
    assert T.clk_pin_cap() == []
    r = _root(tmp_path)
    _set_clk_cap(r, "typ", spec.CLK_PIN_C * 1e15)
    _set_clk_cap(r, "slow", spec.CLK_PIN_C * 1e15 * 1.11)
    rows = T.clk_pin_cap(r)
    assert [x.name for x in rows] == [f"{T.FF} CLK pin capacitance in the Liberty, slow"]


def test_clk_cap_garbled_fails(tmp_path):
    r = _root(tmp_path)
    p = r / T.LIBS["typ"]
    from nutile.views.liberty import pin_block
    pb = pin_block(p.read_text(), T.FF, "CLK")
    _edit(p, pb, re.sub(r"(\bcapacitance\s*:\s*)[0-9.eE+-]+", r"\1x0.2", pb, count=1))
    with pytest.raises(ValueError):
        T.clk_pin_cap(r)


# ---- constraint tables and sequential entries ------------------------------------------------

FOUR = ('index_1 ("0.0186, 0.51636, 1.263, 2.5074");\n index_2 ("0.0186, 0.51636, 1.263, 2.5074");\n'
        ' values ("1, 1, 1, 1", "1, 1, 1, 1", "1, 1, 1, 1", "1, 1, 1, 1");')


def _grow_tables(path: Path):
    t = path.read_text()
    t2 = re.sub(r"((?:rise|fall)_constraint\s*\(\s*CONSTRAINT_1x1\s*\)\s*\{)[^{}]*(\})",
                lambda m: m.group(1) + FOUR + m.group(2), t)
    assert t2 != t
    path.write_text(t2)


def test_constraint_tables_one_corner_left(tmp_path):
    r = _root(tmp_path)
    _grow_tables(r / T.LIBS["typ"])
    _grow_tables(r / T.LIBS["fast"])
    assert [x.name for x in T.constraint_tables(r)] == [f"{T.FF} setup/hold tables, slow"]
    _grow_tables(r / T.LIBS["slow"])
    assert T.constraint_tables(r) == []


@pytest.mark.parametrize("dims", [[(1, 1), (4, 4)], [(4, 4), (1, 1)], [(4, 1), (1, 4)], [(1, 4), (4, 1)]])
def test_required_dims_is_the_largest(dims):
    assert T.required_dims(dims) == (4, 4)


def _drop_groups(path: Path, pin: str, kind: str, timing_type: str | None = None):
    """The Liberty copy at `path` without the flip-flop pin's `kind` groups ("timing" of
    `timing_type`, or "internal_power")."""
    from nutile.views.liberty import group_attr, groups, pin_block
    t = path.read_text()
    pb = pin_block(t, T.FF, pin)
    new = pb
    for gb in groups(t, T.FF, pin, kind):
        if timing_type is None or group_attr(gb, "timing_type") == timing_type:
            pos = new.index(gb)
            head = new.rindex(kind, 0, pos)
            new = new[:head] + new[pos + len(gb):]
    assert new != pb
    _edit(path, pb, new)


def test_sequential_entries(tmp_path):
    """The committed Liberty has both entries at every corner; a copy without CLK's
    min_pulse_width at fast and one without CLK's internal power at slow are each listed, naming
    what is absent."""
    assert T.sequential_entries() == []
    r = _root(tmp_path)
    _drop_groups(r / T.LIBS["fast"], "CLK", "timing", "min_pulse_width")
    _drop_groups(r / T.LIBS["slow"], "CLK", "internal_power")
    rows = T.sequential_entries(r)
    assert [(x.name, x.measured.split(" (")[0]) for x in rows] == [
        (f"{T.FF} Liberty entries, slow", "absent: internal power on CLK"),
        (f"{T.FF} Liberty entries, fast", "absent: min_pulse_width on CLK")], rows


def _shrink_or_grow(path: Path, template: str, points: int):
    """Every table of `template` in the Liberty copy given `points` index_1 points (values alike)."""
    t = path.read_text()

    def one(m):
        idx = ", ".join(f"{0.1 * (k + 1):g}" for k in range(points))
        return m.group(1) + f'index_1 ("{idx}");\n values ("' + ", ".join(["0.05"] * points) + '");\n' + m.group(2)
    t2, n = re.subn(rf"((?:rise|fall)_(?:constraint|power)\s*\(\s*{template}\s*\)\s*\{{)[^{{}}]*(\}})", one, t)
    assert n > 0, template
    path.write_text(t2)


def test_input_slew_tables_listed_until_as_large_as_the_kits(tmp_path):
    """Today min_pulse_width has 2 slews and the input-pin power 1, the kit's flip-flop 4 and 7:
    listed at every corner. Grown to 4 and 7 at typ and fast, only slow is left; one point short
    of either (3, or 6) at slow keeps it listed, naming that table alone."""
    names = [x.name for x in T.input_slew_tables()]
    assert names == [f"{T.FF} input slew tables, {c}" for c in ("typ", "slow", "fast")], names
    r = _root(tmp_path)
    for c in ("typ", "fast"):
        _shrink_or_grow(r / T.LIBS[c], "MPW_CONSTRAINT_2", 4)
        _shrink_or_grow(r / T.LIBS[c], "PASSIVE_POWER_1", 7)
    assert [x.name for x in T.input_slew_tables(r)] == [f"{T.FF} input slew tables, slow"]
    for mpw, pw, short in ((3, 7, "min_pulse_width 3"), (4, 6, "internal power 6"), (4, 7, None)):
        _shrink_or_grow(r / T.LIBS["slow"], "MPW_CONSTRAINT_2", mpw)
        _shrink_or_grow(r / T.LIBS["slow"], "PASSIVE_POWER_1", pw)
        rows = T.input_slew_tables(r)
        if short is None:
            assert rows == []
        else:
            assert len(rows) == 1 and rows[0].measured.startswith(short + " ("), rows


# ---- critical charge (reports/seu.md) ---------------------------------------------------------

def _ratio_table(root, rows):
    p = root / T.SEU
    t = p.read_text()
    sec = T._section(t, "Ratio CGCPEFF / sg13g2_dfrbp_1 (minimum Qcrit)", T.SEU)
    old = "\n".join(l for l in sec.splitlines() if l.startswith("| schematic") or l.startswith("| extracted"))
    new = "\n".join(f"| {n} | {c} | {co} | {a} | {b} | {r} |" for n, c, co, a, b, r in rows)
    _edit(p, old, new)


def _rows(ratios_schematic, ratios_extracted=(1.5, 1.5)):
    out = []
    for netlist, ratios in (("schematic", ratios_schematic), ("extracted", ratios_extracted)):
        for i, q in enumerate(ratios):
            a, b = 10.0 * q, 10.0
            out.append((netlist, f"case{i}", "tt", f"{a:.2f}", f"{b:.2f}", f"{a / b:.2f}"))
    return out


@pytest.mark.parametrize("ratios, listed", [((1.0, 1.3), []), ((0.99, 1.3), ["case0"]), ((1.3, 0.99), ["case1"]),
                                            ((0.5, 0.9), ["case0", "case1"]), ((1.01, 2.0), [])])
def test_qcrit_ratio_limit(tmp_path, ratios, listed):
    r = _root(tmp_path)
    _ratio_table(r, _rows(ratios))
    rows = T.qcrit_ratio(r)
    if not listed:
        assert rows == []
    else:
        assert len(rows) == 1 and rows[0].name.endswith("schematic")
        assert [c for c in ("case0", "case1") if c in rows[0].measured] == listed


def test_qcrit_extracted_alone(tmp_path):
    r = _root(tmp_path)
    _ratio_table(r, _rows((1.2, 1.2), (1.2, 0.95)))
    rows = T.qcrit_ratio(r)
    assert [x.name.rsplit(" ", 1)[1] for x in rows] == ["extracted"] and "case1" in rows[0].measured


def test_qcrit_ratio_column_contradiction_fails(tmp_path):
    r = _root(tmp_path)
    rows = _rows((0.87, 1.2))
    rows[0] = rows[0][:5] + ("1.20",)                 # the report claims met where 8.7 / 10 = 0.87
    _ratio_table(r, rows)
    with pytest.raises(T.TargetError, match="is not"):
        T.qcrit_ratio(r)


def test_qcrit_failed_run_is_not_measured(tmp_path):
    r = _root(tmp_path)
    rows = _rows((1.2, 1.2))
    rows[1] = rows[1][:3] + ("FAILED (ngspice exited with code 1)", "10.00", "n/a")
    _ratio_table(r, rows)
    got = T.qcrit_ratio(r)
    assert len(got) == 1 and "not measured: case1" in got[0].measured


def _legal_table(root, met: dict):
    """The legal data times table of a copy of reports/seu.md with the flip-flop's rows set:
    {(netlist, corner, pattern): "yes" | "no" | other}, the rest "yes"."""
    p = root / T.SEU
    sec = T._section(p.read_text(), "The legal data times", T.SEU)
    old = "\n".join(l for l in sec.splitlines() if l.startswith("| CGCPEFF") or l.startswith("| dfrbp"))
    rows = []
    for cell in ("CGCPEFF", "dfrbp"):
        for netlist in ("schematic", "extracted"):
            for corner in ("tt", "ss"):
                for v in (0, 1):
                    for pat in ("hold", "setup"):
                        m = met.get((netlist, corner, pat), "yes") if cell == "CGCPEFF" else "no"
                        rows.append(f"| {cell} | {netlist} | {corner} | {v} | {pat} | rise | -100.0 | 70 / 40 | {m} | "
                                    f"100.0 | {'0.0' if m == 'yes' else '-150.0'} | {'-' if m == 'yes' else '-120.0'} |")
    _edit(p, old, "\n".join(rows))


@pytest.mark.parametrize("met, listed", [
    ({}, []),
    ({("extracted", "ss", "setup"): "no"}, ["extracted"]),
    ({("schematic", "tt", "hold"): "no"}, ["schematic"]),
    ({("schematic", "tt", "setup"): "no", ("extracted", "tt", "setup"): "no"}, ["schematic", "extracted"])])
def test_liberty_times_one_pattern_missed_is_listed(tmp_path, met, listed):
    """One pattern of one netlist missed, the rest met: that netlist's row alone (the kit cell's
    misses are its own Liberty's, not listed)."""
    r = _root(tmp_path)
    _legal_table(r, met)
    rows = T.liberty_times(r)
    assert [x.name.rsplit(" ", 1)[1] for x in rows] == listed
    for (netlist, corner, pat), m in met.items():
        row = next(x for x in rows if x.name.endswith(netlist))
        assert f"{corner} stored 0 {pat}" in row.measured and f"{corner} stored 1 {pat}" in row.measured


def test_liberty_times_unreadable_verdict_is_not_measured(tmp_path):
    r = _root(tmp_path)
    _legal_table(r, {("extracted", "tt", "hold"): "FAILED"})
    rows = T.liberty_times(r)
    assert len(rows) == 1 and "not measured: tt stored 0 hold (FAILED)" in rows[0].measured


def test_liberty_times_section_missing_fails(tmp_path):
    r = _root(tmp_path)
    p = r / T.SEU
    _edit(p, "## The legal data times", "## Legal times")
    with pytest.raises(T.TargetError):
        T.liberty_times(r)


# ---- cells, features and faults --------------------------------------------------------------

def _cells_row(root, cell, drc="0", lvs="PASS", sim="ok/ok"):
    p = root / T.CELLS_REPORT
    t = p.read_text()
    lines = t.splitlines()
    end = next(k for k, l in enumerate(lines) if l.startswith("<!-- liberty-compare") or l == "## Guard rings")
    i = max(k for k, l in enumerate(lines[:end]) if l.startswith("| nutile_"))
    lines.insert(i + 1, f"| {cell} | 40 | 19.20 | 72.576 | OPTIMAL | OPTIMAL | {drc} | {lvs} | {sim} | "
                        "see reports/cgcpeff.md | | | | | |")
    p.write_text("\n".join(lines) + "\n")


def test_feature_rows_on_the_committed_files():
    rows = T.feature_rows()
    assert len(rows) == len(T.FEATURES)
    sccer = next(r for r in rows if r.name.startswith("SCCER"))
    assert sccer.measured == "no schematic"


def test_built_and_signed_off_cell_row_fails(tmp_path):
    r = _root(tmp_path)
    _cells_row(r, "nutile_sccer_1")
    with pytest.raises(T.TargetError, match="SCCER.*remove its row"):
        T.feature_rows(r)


@pytest.mark.parametrize("drc, lvs, sim", [("1", "PASS", "ok/ok"), ("0", "FAIL", "ok/ok"), ("0", "PASS", "ok/FAIL")])
def test_laid_out_not_signed_off_cell_stays(tmp_path, drc, lvs, sim):
    r = _root(tmp_path)
    _cells_row(r, "nutile_cgcpeffh_1", drc, lvs, sim)
    row = next(x for x in T.feature_rows(r) if "nutile_cgcpeffh_1" in x.name)
    assert row.measured.startswith("laid out, not signed off")


def test_schematic_only_cell_stays(tmp_path):
    r = _root(tmp_path)
    (r / "nutile/netlists/nutile_sccer_1.spice").write_text(".subckt nutile_sccer_1 D CLK Q VDD VSS\n.ends\n")
    row = next(x for x in T.feature_rows(r) if x.name.startswith("SCCER"))
    assert row.measured.startswith("schematic only")


@pytest.mark.parametrize("artefact", ["reports/libcheck.md", "tests/test_minmax.py"])
def test_built_feature_row_fails(tmp_path, artefact):
    r = _root(tmp_path)
    (r / artefact).write_text("# made\n")
    with pytest.raises(T.TargetError, match="remove its row"):
        T.feature_rows(r)


def _converter_row(r: Path, cell: str, corner: str, label: str, pre: str, post: str):
    """Write one row of a converter table of the copied reports/cml.md."""
    p = r / T.CML
    text = p.read_text()
    head = f"## {cell} @ {corner}\n"
    a = text.index(head)
    b = text.index("\n## ", a + len(head))
    sec = text[a:b]
    new, n = re.subn(rf"^\| {re.escape(label)} \| [^|]* \| [^|]* \|$", f"| {label} | {pre} | {post} |", sec, flags=re.M)
    assert n == 1, (cell, corner, label)
    p.write_text(text[:a] + new + text[b:])


def _good_converters(r: Path):
    """Every converter figure of the copy set just inside its limits (the swing, gain, common mode,
    tail and duty), so that a case can move one figure alone."""
    from nutile.bench import cml_report as CR
    from nutile.column import spec
    lo, hi = spec.RX_SWING_RANGE
    for cell in T.CONVERTERS:
        tail = spec.tail_current(cell) * 1e6
        for corner in ("tt", "ss"):
            for label, v in ((CR.SWING_S1P, f"{lo * 1e3 * 1.01:.1f}"), (CR.SWING_S1N, f"{hi * 1e3 * 0.99:.1f}"),
                             ("large-signal gain (10-90 %) [V/V]", f"{spec.RX_GAIN_MIN * 1.01:.1f}"),
                             (CR.CM_LO, f"{spec.RX_CM_DROP[0] * 1.01:.4f}"), (CR.CM_HI, f"{spec.RX_CM_DROP[1] * 0.99:.4f}"),
                             ("tail current (static supply) [uA]", f"{tail * (1 + spec.TAIL_TOL * 0.99):.2f}"),
                             (T.DUTY_ROW[cell], f"{spec.DUTY_RANGE[1] * 100 * 0.99:.2f}")):
                _converter_row(r, cell, corner, label, v, v)


def test_converter_figures_inside_their_limits_give_no_row(tmp_path):
    r = _root(tmp_path)
    _good_converters(r)
    assert T.converter_figures(r) == []


def _past_cases():
    """(label key, value just past its limit) for every limit of every stated converter figure,
    each side: 1 % beyond the limit (the inside cases above sit 1 % within)."""
    from nutile.bench import cml_report as CR
    from nutile.column import spec
    lo, hi = spec.RX_SWING_RANGE
    return [("S1P low", CR.SWING_S1P, lo * 1e3 * 0.99), ("S1P high", CR.SWING_S1P, hi * 1e3 * 1.01),
            ("S1N low", CR.SWING_S1N, lo * 1e3 * 0.99), ("S1N high", CR.SWING_S1N, hi * 1e3 * 1.01),
            ("gain low", "large-signal gain (10-90 %) [V/V]", spec.RX_GAIN_MIN * 0.99),
            ("cm low end", CR.CM_LO, spec.RX_CM_DROP[0] * 0.99), ("cm high end", CR.CM_HI, spec.RX_CM_DROP[1] * 1.01),
            ("tail high", "tail current (static supply) [uA]", None), ("tail low", "tail current (static supply) [uA]", None),
            ("duty low", "duty", spec.DUTY_RANGE[0] * 100 * 0.99), ("duty high", "duty", spec.DUTY_RANGE[1] * 100 * 1.01)]


@pytest.mark.parametrize("case", [c[0] for c in _past_cases()])
@pytest.mark.parametrize("cell", ["nutile_cml2cmos_1", "nutile_cml_clkentry"])
@pytest.mark.parametrize("column", ["pre", "post"])
def test_converter_figure_just_past_a_limit_is_a_row(tmp_path, case, cell, column):
    """One figure of one converter, one corner (ss) and one column just past one limit, every other
    figure just inside: exactly that row is listed."""
    from nutile.column import spec
    r = _root(tmp_path)
    _good_converters(r)
    _, label, v = next(c for c in _past_cases() if c[0] == case)
    if label == "duty":
        label = T.DUTY_ROW[cell]
    if v is None:
        tail = spec.tail_current(cell) * 1e6
        v = tail * (1 + spec.TAIL_TOL * 1.01) if case == "tail high" else tail * (1 - spec.TAIL_TOL * 1.01)
    text = (r / T.CML).read_text()
    inside = re.search(rf"^\| {re.escape(label)} \| ([^|]*) \| ([^|]*) \|$",
                       text[text.index(f"## {cell} @ ss"):], re.M)
    keep = inside.group(1).strip()
    _converter_row(r, cell, "ss", label, f"{v:.4f}" if column == "pre" else keep,
                   f"{v:.4f}" if column == "post" else keep)
    rows = T.converter_figures(r)
    stage = "pre-layout" if column == "pre" else "post-extraction"
    assert [x.name for x in rows] == [f"{cell} {label.split(' [')[0]}, {stage}, ss"], rows


def test_converter_figure_failed_or_missing_is_a_row_or_an_error(tmp_path):
    """A run that FAILED or was not made ('-') is a figure not met; a figure's row missing from
    the report, or a value that is no number, is an error (the list cannot be made)."""
    from nutile.bench import cml_report as CR
    r = _root(tmp_path)
    _good_converters(r)
    _converter_row(r, "nutile_cml_clkentry", "tt", CR.CM_LO, "FAILED (no convergence)", "-")
    rows = T.converter_figures(r)
    assert len(rows) == 2 and all(x.measured.startswith("not measured") for x in rows), rows
    _converter_row(r, "nutile_cml_clkentry", "tt", CR.CM_LO, "0.3x", "0.5")
    with pytest.raises(T.TargetError, match="not a number"):
        T.converter_figures(r)
    p = r / T.CML
    p.write_text(re.sub(rf"^\| {re.escape(CR.SWING_S1N)} \|.*\n", "", p.read_text(), count=1, flags=re.M))
    with pytest.raises(T.TargetError, match="no row"):
        T.converter_figures(r)


def test_cells_report_missing_fails(tmp_path):
    r = _root(tmp_path)
    (r / T.CELLS_REPORT).unlink()
    with pytest.raises(T.TargetError, match="does not exist"):
        T.feature_rows(r)


def test_char_time_row(tmp_path):
    r = _root(tmp_path)
    p = r / T.CHAR_TIME
    m = re.search(r"^\| `taskset -c 0,1 [^|]*\| [^|]*\| (\d+m\d+s) \|", p.read_text(), re.M)
    assert m, "the two-core row of reports/char-time.md"
    _edit(p, f"| {m.group(1)} |", "| 5m00s |")
    assert T.char_time(r) == []
    _edit(p, "| 5m00s |", "| 5m01s |")
    assert len(T.char_time(r)) == 1


@pytest.mark.parametrize("wall, listed", [("60m00.0s", False), ("60m00.1s", True), ("59m59.9s", False),
                                          ("68m05.9s", True)])
def test_ci_time_row(tmp_path, wall, listed):
    r = _root(tmp_path)
    p = r / T.CI_TIME
    m = re.search(r"^Latest:.*?(\d+m\d+(?:\.\d+)?s) wall", p.read_text(), re.M | re.S)
    assert m, "the wall time of the latest run in reports/ci-time.md"
    _edit(p, f"{m.group(1)} wall", f"{wall} wall")
    assert len(T.ci_time(r)) == int(listed)


def test_ci_time_without_its_figure_fails(tmp_path):
    r = _root(tmp_path)
    p = r / T.CI_TIME
    t = p.read_text()
    p.write_text(t.replace("Latest:", "Last:", 1))
    with pytest.raises(T.TargetError, match="Latest"):
        T.ci_time(r)
    m = re.search(r"^Latest:.*?(\d+m\d+(?:\.\d+)?s) wall", t, re.M | re.S)
    p.write_text(t.replace(f"{m.group(1)} wall", "a long time", 1))
    with pytest.raises(T.TargetError, match="wall time"):
        T.ci_time(r)


# ---- test cases that do not behave (tests/misses.json) -------------------------------------

def test_misses_are_rows():
    rows = T.miss_rows()
    entries = T.read_misses()
    assert len(rows) == len(entries)
    assert all(r.kind == "miss" and r.name == f"{m['test']}::{m['case']}" for r, m in zip(rows, entries))
    assert {r.name for r in rows} <= {r.name for r in T.targets()}


def _misses(root):
    import json
    p = root / T.MISSES
    return p, json.loads(p.read_text())


def _one_miss(root):
    """A made-up miss added to the copy, so the damage below has an entry to work on."""
    import json
    p, doc = _misses(root)
    doc["misses"].append({"test": "tests/test_targets.py", "case": "made-up", "expects": "fails",
                          "does": "passes", "why": "a planted entry"})
    p.write_text(json.dumps(doc))
    return p, doc


@pytest.mark.parametrize("damage, match", [
    ("remove", "does not exist"),
    ("garble", "is not JSON"),
    ("no list", "no list"),
    ("no why", "has no why"),
    ("empty does", "has no does"),
    ("no test file", "does not exist"),
    ("twice", "listed twice"),
])
def test_misses_file_damaged_fails(tmp_path, damage, match):
    import json
    r = _root(tmp_path)
    p, doc = _one_miss(r)
    m = doc["misses"][-1]
    if damage == "remove":
        p.unlink()
    elif damage == "garble":
        p.write_text(p.read_text()[:-7])
    elif damage == "no list":
        p.write_text(json.dumps({"miss": doc["misses"]}))
    else:
        if damage == "no why":
            del m["why"]
        elif damage == "empty does":
            m["does"] = " "
        elif damage == "no test file":
            m["test"] = "tests/test_nothing_here.py"
        elif damage == "twice":
            doc["misses"].append(dict(m))
        p.write_text(json.dumps(doc))
    with pytest.raises(T.TargetError, match=match):
        T.miss_rows(r)


def test_a_miss_added_is_listed(tmp_path):
    r = _root(tmp_path)
    _one_miss(r)
    assert "tests/test_targets.py::made-up" in {x.name for x in T.miss_rows(r)}


# ---- figures reports/cgcpeff.md could not measure --------------------------------------------

def test_unmeasured_flip_flop_figure_is_a_row():
    """The rows hold as many FAILED cells as the committed report, each under its column's
    netlist."""
    text = (T.ROOT / T.CGCPEFF_REPORT).read_text()
    failed = len(re.findall(r"\bFAILED\b", text))
    rows = T.unmeasured_ff_figures()
    assert sum(r.measured.count("FAILED") for r in rows) == failed > 0, [r.measured for r in rows]
    for r in rows:                     # each FAILED named under its column's netlist
        assert all(part.split(": ", 1)[0].startswith(("CGCPEFF", "sg13g2_dfrbp_1"))
                   for part in r.measured.split("; ")), r.measured


def test_unmeasured_figure_measured_leaves_the_list(tmp_path):
    r = _root(tmp_path)
    p = r / T.CGCPEFF_REPORT
    p.write_text(re.sub(r"FAILED \(capture is not monotone over the grid \(3 pass/fail changes\)\)", "140.0",
                        p.read_text()))
    assert T.unmeasured_ff_figures(r) == []


def test_unmeasured_figure_one_corner_of_two(tmp_path):
    """ss's CLK->Q written FAILED in one column while tt's stays measured: the ss row alone."""
    r = _root(tmp_path)
    p = r / T.CGCPEFF_REPORT
    text = re.sub(r"FAILED \(capture is not monotone over the grid \(3 pass/fail changes\)\)", "140.0", p.read_text())
    ss = text.index("### ss:")
    line = next(l for l in text[ss:].splitlines() if l.startswith("| CLK→Q rise / fall (ps) |"))
    cells = line.split(" | ")
    cells[2] = "FAILED (run killed)"
    p.write_text(text[:ss] + text[ss:].replace(line, " | ".join(cells), 1))
    assert [x.name for x in T.unmeasured_ff_figures(r)] == [f"{T.FF} CLK→Q rise / fall (ps), ss: measured"]


def test_unmeasured_figure_garbled_line_fails(tmp_path):
    r = _root(tmp_path)
    p = r / T.CGCPEFF_REPORT
    text = p.read_text()
    line = next(l for l in text.splitlines() if "FAILED" in l)
    p.write_text(text.replace(line, line + " extra |", 1))
    with pytest.raises(T.TargetError, match="wrong length"):
        T.unmeasured_ff_figures(r)
    p.unlink()
    with pytest.raises(T.TargetError, match="does not exist"):
        T.unmeasured_ff_figures(r)


def _set_cells_cell(r: Path, cell: str, col: int, text: str):
    p = r / T.CELLS_REPORT
    lines = p.read_text().splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith(f"| {cell} |"))
    cells = lines[k].strip("|").split("|")
    cells[col] = f" {text} "
    lines[k] = "|" + "|".join(cells) + "|"
    p.write_text("\n".join(lines) + "\n")


def test_solver_gaps_rows(tmp_path):
    """A model that stopped FEASIBLE is a row naming its objective and bound, the placement and
    the routing alike (with or without the checked-start note); OPTIMAL is none; any other entry
    is an error."""
    r = _root(tmp_path)
    _set_cells_cell(r, "nutile_cgcpeff_1", 4, "OPTIMAL")
    _set_cells_cell(r, "nutile_cgcpeff_1", 5, "OPTIMAL (checked start)")
    assert T.solver_gaps(r) == []
    _set_cells_cell(r, "nutile_inv_2", 4, "FEASIBLE (objective 5, bound 3)")
    _set_cells_cell(r, "nutile_nor2_1", 5, "FEASIBLE (objective 40, bound 38) (checked start)")
    rows = T.solver_gaps(r)
    assert [(x.name, x.measured) for x in rows] == [
        ("nutile_inv_2 placement proven optimal", "FEASIBLE (objective 5, bound 3)"),
        ("nutile_nor2_1 routing proven optimal", "FEASIBLE (objective 40, bound 38)")], rows
    for bad in ("FEASIBLE", "UNKNOWN", "OPTIMAL, probably"):
        _set_cells_cell(r, "nutile_inv_2", 4, bad)
        with pytest.raises(T.TargetError, match="neither OPTIMAL nor FEASIBLE"):
            T.solver_gaps(r)


# ---- guard rings ----------------------------------------------------------------------------

def _ring_pair_line(r: Path, row: str, pair: str, claimed: str, measured: str):
    p = r / T.RINGS
    lines = p.read_text().splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith(f"| {row} | {pair} |"))
    lines[k] = f"| {row} | {pair} | {claimed} | {measured} |"
    p.write_text("\n".join(lines) + "\n")


def _ring_signoff_cell(r: Path, col: int, text: str):
    p = r / T.RINGS
    lines = p.read_text().splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith("| nutile_cgcpeff_1 |"))
    cells = [c.strip() for c in lines[k].strip("|").split("|")]
    cells[col] = text
    lines[k] = "| " + " | ".join(cells) + " |"
    p.write_text("\n".join(lines) + "\n")


def _pair_rows(r):
    return [x.name for x in T.guard_rings(r) if "between" in x.name]


def test_guard_ring_pairs_rows(tmp_path):
    """A sensitive pair measured without a ring between its nets is a row, that one pair of the
    four (the rest stay out); claim and measurement that differ, or an entry other than yes / no,
    are errors; a missing section or report is an error."""
    r = _root(tmp_path)
    before = _pair_rows(r)
    _ring_pair_line(r, "n", "X, QBI", "no", "no")
    after = _pair_rows(r)
    assert "nutile_cgcpeff_1: a guard ring between X, QBI (nMOS row)" in after and len(after) == len(before) + 1
    _ring_pair_line(r, "n", "X, QBI", "yes", "yes")
    assert "nutile_cgcpeff_1: a guard ring between X, QBI (nMOS row)" not in _pair_rows(r)
    for claimed, measured in (("yes", "no"), ("no", "yes"), ("yes", "maybe")):
        _ring_pair_line(r, "n", "X, QBI", claimed, measured)
        with pytest.raises(T.TargetError):
            T.guard_rings(r)
    _ring_pair_line(r, "n", "X, QBI", "yes", "yes")
    _edit(r / T.RINGS, "## Sensitive pairs", "## Pairs")
    with pytest.raises(T.TargetError, match="Sensitive pairs"):
        T.guard_rings(r)
    (r / T.RINGS).unlink()
    with pytest.raises(T.TargetError, match="does not exist"):
        T.guard_rings(r)


CLEAN_RING_SIGNOFF = ((6, "OPTIMAL"), (7, "0"), (8, "PASS"), (9, "yes"), (10, "ok"), (11, "ok"), (12, "0"))
RINGS_FEATURE = "guard rings placed by the solver around storage nodes"


def _term_rows(r):
    """guard_rings' rows but the pairs' (tested above)."""
    return [x.name for x in T.guard_rings(r) if not x.name.startswith("nutile_cgcpeff_1: a guard ring between")]


@pytest.mark.parametrize("col, text, name", [
    (6, "FEASIBLE (objective -5, bound -9)", "nutile_cgcpeff_1 ring stage proven optimal"),
    (7, "1", "nutile_cgcpeff_1 with guard rings: DRC errors"),
    (8, "FAIL", "nutile_cgcpeff_1 with guard rings: LVS"),
    (9, "no", "nutile_cgcpeff_1 with guard rings: rings as claimed"),
    (10, "FAIL: edge 1 qa", "nutile_cgcpeff_1 with guard rings: extracted function at tt"),
    (11, "FAIL: edge 1 qa", "nutile_cgcpeff_1 with guard rings: extracted function at ss"),
    (12, "1 (NBL.b: 1)", "nutile_cgcpeff_1 with guard rings: kit DRC between rows of kit cells")])
def test_guard_ring_signoff_term_failing_is_a_row(tmp_path, col, text, name):
    """With the flip-flop built with rings by `make cells` (reports/cells.md) and every sign-off
    term clean there is no row; each term failing alone while the others pass is its own row and
    the feature's row comes back; a ring stage short of OPTIMAL is its own row (a gap, like every
    model's), and the rings still count as built."""
    r = _root(tmp_path)
    _cells_ring_line(r, "| nutile_cgcpeff_1 | 3 | 94 | 70 | width OPTIMAL |")
    for c, ok in CLEAN_RING_SIGNOFF:
        _ring_signoff_cell(r, c, ok)
    assert _term_rows(r) == [] and T.rings_signed_off(r)[0]
    _ring_signoff_cell(r, col, text)
    assert _term_rows(r) == ([] if col == 6 else [RINGS_FEATURE]) + [name]
    assert T.rings_signed_off(r)[0] is (col == 6)


def _cells_ring_line(r: Path, text: str | None):
    """Replace (None: drop) the flip-flop's row of reports/cells.md's Guard rings table."""
    p = r / T.CELLS_REPORT
    lines = p.read_text().splitlines()
    sec = lines.index("## Guard rings")
    k = next(i for i, l in enumerate(lines) if i > sec and l.startswith("| nutile_cgcpeff_1 |"))
    if text is None:
        del lines[k]
    else:
        lines[k] = text
    p.write_text("\n".join(lines) + "\n")


def test_guard_ring_feature_needs_the_cells_build_too(tmp_path):
    """Signed off clean with rings is not enough: reports/cells.md (Guard rings) must list the
    flip-flop as built with at least one ring; at 0 rings (as `make cells` built it from 34dc495
    to b78102c) the feature is unbuilt and a row; its row gone, a ring count that is not a number, or
    no such section is an error."""
    r = _root(tmp_path)
    for c, ok in CLEAN_RING_SIGNOFF:
        _ring_signoff_cell(r, c, ok)
    _cells_ring_line(r, "| nutile_cgcpeff_1 | 0 | 70 | - | width OPTIMAL |")
    assert not T.rings_signed_off(r)[0] and RINGS_FEATURE in _term_rows(r)
    _cells_ring_line(r, "| nutile_cgcpeff_1 | 3 | 94 | 70 | width OPTIMAL |")
    assert T.rings_signed_off(r)[0] and RINGS_FEATURE not in _term_rows(r)
    _cells_ring_line(r, "| nutile_cgcpeff_1 | three | 94 | 70 | width OPTIMAL |")
    with pytest.raises(T.TargetError, match="not a number"):
        T.rings_signed_off(r)
    _cells_ring_line(r, None)
    with pytest.raises(T.TargetError, match="no row"):
        T.rings_signed_off(r)
    _edit(r / T.CELLS_REPORT, "## Guard rings", "## Rings")
    with pytest.raises(T.TargetError, match="Guard rings"):
        T.rings_signed_off(r)