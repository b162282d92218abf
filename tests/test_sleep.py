"""The flip-flop's sleep and leakage per state in reports/cgcpeff.md (nutile.bench.sleep): every
figure within 10 % of its own operating point (end of 20 ms) and of the operating point the
static-state report (reports/float.md) holds for that netlist, corner and state. Planted on
copies: one figure doubled, one at +-9 % (passes) and +-11 % (fails), an end-of-transient figure
off its operating point, the section gone."""
from pathlib import Path

import pytest

from nutile.bench import sleep

ROOT = Path(__file__).resolve().parents[1]
CG = (ROOT / "reports" / "cgcpeff.md").read_text()
FLOAT = (ROOT / "reports" / "float.md").read_text()


def _row(text, corner, state):
    part = text[text.index(f"## {sleep.HEADING}\n"):]
    part = part[part.index(f"### {corner}\n"):]
    return next(l for l in part.splitlines() if l.startswith(f"| {state} |"))


def _scaled(text, corner, state, column, factor):
    """`text` with one figure of one state row multiplied by `factor` (column 0: schematic
    operating point, 1: its end of 20 ms, 3: extracted operating point, 4: its end)."""
    line = _row(text, corner, state)
    cells = line.split(" | ")
    k = column + 1
    cells[k] = f"{float(cells[k]) * factor:.6g}"
    return text.replace(line, " | ".join(cells), 1)


def test_committed_section_agrees():
    assert sleep.check(CG, FLOAT) == []


def test_doubled_sleep_figure_fails():
    bad = _scaled(CG, "tt", "1 0 1 0", 3, 2.0)
    got = sleep.check(bad, FLOAT)
    assert any(g.startswith("tt (1, 0, 1, 0) extracted: operating point") for g in got), got


@pytest.mark.parametrize("factor, fails", [(1.09, False), (0.91, False), (1.11, True), (0.89, True)])
@pytest.mark.parametrize("column", [0, 3])
def test_operating_point_against_float_report(factor, fails, column):
    """Operating point and end of 20 ms scaled together: only the comparison with reports/float.md
    can see it."""
    bad = _scaled(_scaled(CG, "ss", "1 1 0 1", column, factor), "ss", "1 1 0 1", column + 1, factor)
    got = sleep.check(bad, FLOAT)
    assert bool(got) == fails, got


@pytest.mark.parametrize("factor, fails", [(1.09, False), (0.91, False), (1.11, True), (0.89, True)])
def test_end_of_transient_against_its_operating_point(factor, fails):
    bad = _scaled(CG, "tt", "0 0 1 1", 1, factor)
    got = sleep.check(bad, FLOAT)
    assert any("end of 20 ms" in g for g in got) == fails, got


def test_section_missing_or_garbled_fails():
    assert sleep.check(CG.replace(f"## {sleep.HEADING}", "## Sleep"), FLOAT)
    line = _row(CG, "tt", "0 1 0 1")
    assert sleep.check(CG.replace(line, line.replace(" | pass |", " | x | pass |", 1)), FLOAT)
    assert sleep.check(CG.replace(line + "\n", ""), FLOAT)
