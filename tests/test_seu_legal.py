"""The data times of the critical-charge patterns come from each cell's committed Liberty
(nutile.bench.legal): the kit cell's first table point as the kit's Liberty gives it, the flip-flop's
one-point tables, a slew past the grid read on the line (never clamped), hold and setup not
exchanged, a damaged Liberty refused; and every Liberty time written in reports/seu-cycle.json is the
committed Liberty's at the slews written beside it."""
import json
import re
import pytest

from nutile.bench import legal, seu_cycle
from nutile.views.liberty import LibertyError

from seu_recheck import RESULTS


@pytest.mark.parametrize("kind, edge, want", [
    ("hold", "rise", -0.0929172), ("hold", "fall", -0.0464586),
    ("setup", "rise", 0.18828), ("setup", "fall", 0.183389)])
def test_kit_cell_first_table_point_at_slow(kind, edge, want):
    """sg13g2_dfrbp_1, slow, both slews at the table's first index (18.6 ps): the kit Liberty's
    corner value (the handbook quotes -0.093 / -0.046 ns hold, +0.188 / +0.183 ns setup)."""
    w = legal.window("sg13g2_dfrbp_1", "ss", edge, 18.6e-12, 18.6e-12)
    assert w[kind] == pytest.approx(want * 1e-9, abs=1e-15)


def test_kit_table_axes_are_read_from_its_template():
    """The kit's CONSTRAINT_4x4 has the D slew first; at D slew 18.6 ps and CLK slew 516.36 ps the
    hold for a D rise is the first row's second value, not the second row's first."""
    w = legal.window("sg13g2_dfrbp_1", "ss", "rise", 516.36e-12, 18.6e-12)
    assert w["hold"] == pytest.approx(-0.0177173e-9, abs=1e-15)
    w = legal.window("sg13g2_dfrbp_1", "ss", "rise", 18.6e-12, 516.36e-12)
    assert w["hold"] == pytest.approx(-0.271798e-9, abs=1e-15)


def _ours(corner):
    return legal.liberty_path("nutile_cgcpeff_1", corner).read_text()


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_flip_flop_one_point_tables_hold_for_every_slew(corner):
    text = _ours(corner)
    blk = text[text.index("cell (nutile_cgcpeff_1)"):]
    pin_d = blk[blk.index("pin (D)"):blk.index("pin (ENABLE)")]
    hold = pin_d[pin_d.index("hold_rising"):]
    rise = float(re.search(r'rise_constraint.*?values \( \\\s*"([-\d.]+)"', hold, re.S).group(1))
    for slews in ((20e-12, 20e-12), (150e-12, 60e-12), (2e-9, 2e-9)):
        assert legal.window("nutile_cgcpeff_1", corner, "rise", *slews)["hold"] == pytest.approx(rise * 1e-9)


@pytest.mark.parametrize("x, y, want", [
    (0.5, 0.5, 2.0),        # inside
    (-0.5, 0.0, -1.0),      # below the first row: on the line through the first two rows
    (0.0, 3.0, 6.0),        # past the last column
    (2.0, 2.0, 8.0)])       # past both
def test_beyond_the_grid_is_extrapolated_never_clamped(x, y, want):
    """v = 2 x + 2 y on a 2x2 grid (0, 1) x (0, 1)."""
    v = [[0.0, 2.0], [2.0, 4.0]]
    assert legal.bilinear([0.0, 1.0], [0.0, 1.0], v, x, y) == pytest.approx(want)


def test_hold_and_setup_are_not_exchanged(tmp_path):
    """A copy of the flip-flop's ss Liberty with its D hold_rising and setup_rising labels swapped
    gives the two values exchanged."""
    text = _ours("ss")
    path = tmp_path / "swapped.lib"
    a = text.index("cell (nutile_cgcpeff_1)")
    head, cell = text[:a], text[a:]
    d = cell.index("pin (D)")
    cut = cell.index("pin (ENABLE)")
    pin = cell[d:cut].replace("setup_rising", "@@").replace("hold_rising", "setup_rising").replace("@@", "hold_rising")
    path.write_text(head + cell[:d] + pin + cell[cut:])
    right = legal.window("nutile_cgcpeff_1", "ss", "fall", 1e-10, 1e-10)
    swapped = legal.window("nutile_cgcpeff_1", "ss", "fall", 1e-10, 1e-10, path=path)
    assert right["hold"] != right["setup"]
    assert (swapped["hold"], swapped["setup"]) == (right["setup"], right["hold"])


@pytest.mark.parametrize("damage", ["no hold", "garbled", "unit"])
def test_a_damaged_liberty_is_refused(tmp_path, damage):
    text = _ours("tt")
    if damage == "no hold":
        bad = text.replace("timing_type : hold_rising;", "timing_type : nohold;")
    elif damage == "garbled":
        i = text.index("hold_rising", text.index("cell (nutile_cgcpeff_1)"))
        j = text.index("values", i)
        bad = text[:j] + "values ( \\\n \"x0.41\" \\\n );" + text[text.index(";", j) + 1:]
    else:
        bad = text.replace('time_unit : "1ns"', 'time_unit : "1ps"')
    assert bad != text
    path = tmp_path / "bad.lib"
    path.write_text(bad)
    with pytest.raises(LibertyError):
        legal.window("nutile_cgcpeff_1", "tt", "rise", 1e-10, 1e-10, path=path)


def _mismatches(curves) -> tuple[list, int]:
    """(the D changes whose written Liberty time is not the committed Liberty's at the written slews,
    how many were read)."""
    bad, n = [], 0
    for c in curves:
        if c["pattern"] not in seu_cycle.LEGAL:
            continue
        if not c["d_changes"]:
            bad.append((c["cell"], c["netlist"], c["corner"], c["pattern"], c["v"], "no D changes"))
            continue
        if len(c["d_changes"]) != {"hold": 1, "setup": 2}[c["pattern"]]:
            bad.append((c["cell"], c["netlist"], c["corner"], c["pattern"], c["v"], "D changes", len(c["d_changes"])))
        for ch in c["d_changes"]:
            w = legal.window(seu_cycle.LIB_CELL[c["cell"]], c["corner"], ch["edge"], ch["clk_slew_ps"] * 1e-12,
                             ch["d_slew_ps"] * 1e-12)
            n += 1
            if abs(ch["liberty_ps"] - w[ch["kind"]] * 1e12) > 0.2:
                bad.append((c["cell"], c["netlist"], c["corner"], c["pattern"], c["v"], ch, w))
    return bad, n


def test_results_file_times_are_the_committed_liberty_at_its_slews():
    """Every D change of reports/seu-cycle.json: the Liberty value written beside it is the
    committed Liberty's at the slews written beside it (a changed Liberty or an edited value fails)."""
    bad, n = _mismatches(json.loads(RESULTS.read_text())["curves"])
    assert not bad, bad
    assert n >= 2 * 2 * 2 * 3 * 4             # cells x corners x stored x (1 + 2 changes) x nodes (4 or 6), a netlist


@pytest.mark.parametrize("factor", [1.11, 0.89])
def test_an_edited_liberty_time_in_the_results_fails(factor):
    """One hold time written 11 % larger or smaller in a copy of the results: that change alone fails."""
    curves = json.loads(RESULTS.read_text())["curves"]
    c = next(c for c in curves if c["pattern"] == "hold" and abs(c["d_changes"][0]["liberty_ps"]) > 20)
    c["d_changes"][0]["liberty_ps"] *= factor
    bad, _ = _mismatches(curves)
    assert len(bad) == 1 and bad[0][:5] == (c["cell"], c["netlist"], c["corner"], "hold", c["v"])
