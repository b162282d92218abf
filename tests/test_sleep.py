"""The flip-flop's sleep and leakage per state in reports/cgcpeff.md (nutile.bench.sleep): every
figure within 10 % of its own operating point (end of 20 ms) and of the operating point the
static-state report (reports/float.md) holds for that netlist, corner and state; the kit cell's
every state within 10 % of its own operating point; each clock-stopped figure within 0.2 % of the
mean of its states. Planted on copies: one figure doubled, one at +-9 % (passes) and +-11 %
(fails), an end-of-transient figure off its operating point, a clock-stopped figure doubled and
at +-0.19 % (passes) and +-0.21 % (fails) of its mean, a row gone or written twice, the section
gone."""
from pathlib import Path

import pytest

from nutile.bench import sleep

ROOT = Path(__file__).resolve().parents[1]
CG = (ROOT / "reports" / "cgcpeff.md").read_text()
FLOAT = (ROOT / "reports" / "float.md").read_text()


def _row(text, corner, state):
    """The row of `state` ("1 0 1 0" the flip-flop's, "0 1 1" the kit cell's, "CLK low") at `corner`."""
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
    """Operating point and end of 20 ms scaled together in a state no clock-stopped figure is taken
    over (ENABLE = 0): only the comparison with reports/float.md can see it."""
    bad = _scaled(_scaled(CG, "ss", "0 1 0 1", column, factor), "ss", "0 1 0 1", column + 1, factor)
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


@pytest.mark.parametrize("factor, fails", [(1.09, False), (0.91, False), (1.11, True), (0.89, True)])
@pytest.mark.parametrize("corner, state", [("tt", "0 1 1"), ("ss", "1 0 1")])
def test_kit_end_of_transient_against_its_operating_point(factor, fails, corner, state):
    bad = _scaled(CG, corner, state, 1, factor)
    got = sleep.check(bad, FLOAT)
    assert bool(got) == fails, got
    if fails:
        assert len(got) == 1 and "end of 20 ms" in got[0], got


def _mean(text, corner, clk, column):
    """The mean of the operating points of the states a clock-stopped figure is taken over
    (column 0, 1: the flip-flop's schematic, extraction; 2: the kit cell), read here."""
    if column < 2:
        states = [f"1 {clk} {d} {q}" for d in (0, 1) for q in (0, 1)]
        k = 1 + 3 * column
    else:
        states = [f"{clk} {d} {q}" for d in (0, 1) for q in (0, 1)]
        k = 1
    return sum(float(_row(text, corner, s).split(" | ")[k]) for s in states) / 4


def _stopped(text, corner, clk, column, value):
    line = _row(text, corner, f"CLK {('low', 'high')[clk]}")
    cells = line.split(" | ")
    cells[column + 1] = f"{value:.6g}" + (" |" if column == len(cells) - 2 else "")
    return text.replace(line, " | ".join(cells), 1)


def test_clock_stopped_figures_are_the_means_written():
    for corner in ("tt", "ss"):
        for clk in (0, 1):
            line = _row(CG, corner, f"CLK {('low', 'high')[clk]}")
            figs = [float(x) for x in line.strip(" |").split(" | ")[1:]]
            assert len(figs) == 3, line
            for column, f in enumerate(figs):
                assert abs(f / _mean(CG, corner, clk, column) - 1) < sleep.MEAN_TOL, (corner, clk, column)


@pytest.mark.parametrize("column", [0, 1, 2])
@pytest.mark.parametrize("clk", [0, 1])
def test_doubled_clock_stopped_figure_fails(column, clk):
    bad = _stopped(CG, "tt", clk, column, 2 * _mean(CG, "tt", clk, column))
    got = sleep.check(bad, FLOAT)
    assert len(got) == 1 and "clock stopped" in got[0], got


@pytest.mark.parametrize("factor, fails", [(1.0019, False), (0.9981, False), (1.0021, True), (0.9979, True)])
@pytest.mark.parametrize("column", [1, 2])
def test_clock_stopped_figure_against_its_mean(factor, fails, column):
    bad = _stopped(CG, "ss", 0, column, factor * _mean(CG, "ss", 0, column))
    got = sleep.check(bad, FLOAT)
    assert bool(got) == fails, got


def test_kit_row_missing_or_twice_fails():
    line = _row(CG, "ss", "1 1 0")
    assert any("sg13g2_dfrbp_1 (1, 1, 0): row missing" in g for g in sleep.check(CG.replace(line + "\n", ""), FLOAT))
    assert any("written twice" in g for g in sleep.check(CG.replace(line + "\n", line + "\n" + line + "\n"), FLOAT))
    stop = _row(CG, "tt", "CLK high")
    assert any("CLK high: row missing" in g for g in sleep.check(CG.replace(stop + "\n", ""), FLOAT))
