"""Schematic benches of the CML cells at the signoff corners (tt, ss): levels, bias, function."""
import json
import re
from pathlib import Path

import pytest

from nutile.bench import cml
from nutile.bench.corners import SIGNOFF
from nutile.column import spec


@pytest.fixture(scope="module")
def nets():
    return cml.schematic_nets()


@pytest.mark.parametrize("corner", SIGNOFF)
def test_driver_reaches_swing(nets, corner, tmp_path):
    r = cml.dc_driver(nets, corner, tmp_path)
    lo, hi = spec.SWING_RANGE
    assert lo <= r["swing_p"] <= hi and lo <= r["swing_n"] <= hi, r
    assert abs(r["vcm"] - r["vcm_nominal"]) < 0.03, r


def _listed_misses() -> dict[str, set]:
    """{case id: the stated figures it is listed as missing}: this file's entries of
    tests/misses.json, the list `nutile targets` prints."""
    doc = json.loads((Path(__file__).parent / "misses.json").read_text())
    return {m["case"]: set(m["data"]["terms"]) for m in doc["misses"] if m["test"] == "tests/test_cml_schematic.py"}


@pytest.mark.parametrize("corner", SIGNOFF)
@pytest.mark.parametrize("cell", ["nutile_cml2cmos_1", "nutile_cml_clkentry"])
def test_converter_meets_its_stated_figures(nets, corner, cell, tmp_path):
    """Schematic DC and transient of each converter against every stated figure
    (nutile.bench.cml.converter_misses: full CMOS levels, gain, internal swing of S1P and S1N, tail,
    input common-mode range, output duty at the target rate). A case listed in tests/misses.json
    must miss exactly the figures listed there (and comes off the list when it meets them)."""
    r = cml.dc_converter(nets, corner, tmp_path / "dc", cell=cell)
    cm = cml.dc_common_mode(nets, corner, tmp_path / "cm", cell=cell)
    ed = cml.edges(nets, corner, tmp_path / "edges", cell)
    missed = cml.converter_misses(cell, r, cm, ed, extracted=False)
    listed = _listed_misses().get(f"test_converter_meets_its_stated_figures[{cell}-{corner}]")
    if listed is not None:
        assert {term for term, _ in missed} == listed, (
            f"listed miss now misses {missed} (listed: {sorted(listed)}): take it off tests/misses.json if it meets them")
    else:
        assert missed == [], (r, cm, ed)
    assert abs(r["offset"]) < spec.SWING / 4, r      # input-referred, well inside the swing


def _inside():
    """Results of one corner just inside every limit of converter_misses (1 % within)."""
    lo, hi = spec.RX_SWING_RANGE
    dc = {"out_lo": 0.0, "out_hi": 1.2, "vdd": 1.2, "gain": spec.RX_GAIN_MIN * 1.01,
          "swing_s1p": lo * 1.01, "swing_s1n": hi * 0.99, "itail": 200e-6 * (1 + spec.TAIL_TOL * 0.99),
          "itail_nominal": 200e-6}
    cm = {"drop_lo": spec.RX_CM_DROP[0] * 1.01, "drop_hi": spec.RX_CM_DROP[1] * 0.99}
    ed = {"duty": spec.DUTY_RANGE[0] * 1.01, "trise": spec.CLK_EDGE_MAX * 0.99, "tfall": spec.CLK_EDGE_MAX * 0.99}
    return dc, cm, ed


PAST = {   # case: (result, key, value 1 % past the limit, term)
    "levels low": ("dc", "out_lo", 0.1 * 1.2 * 1.01, "levels"),
    "levels high": ("dc", "out_hi", 0.9 * 1.2 * 0.99, "levels"),
    "gain": ("dc", "gain", spec.RX_GAIN_MIN * 0.99, "gain"),
    "S1P low": ("dc", "swing_s1p", spec.RX_SWING_RANGE[0] * 0.99, "swing"),
    "S1P high": ("dc", "swing_s1p", spec.RX_SWING_RANGE[1] * 1.01, "swing"),
    "S1N low": ("dc", "swing_s1n", spec.RX_SWING_RANGE[0] * 0.99, "swing"),
    "S1N high": ("dc", "swing_s1n", spec.RX_SWING_RANGE[1] * 1.01, "swing"),
    "tail high": ("dc", "itail", 200e-6 * (1 + spec.TAIL_TOL * 1.01), "tail"),
    "tail low": ("dc", "itail", 200e-6 * (1 - spec.TAIL_TOL * 1.01), "tail"),
    "cm low end": ("cm", "drop_lo", spec.RX_CM_DROP[0] * 0.99, "cm"),
    "cm high end": ("cm", "drop_hi", spec.RX_CM_DROP[1] * 1.01, "cm"),
    "duty low": ("ed", "duty", spec.DUTY_RANGE[0] * 0.99, "duty"),
    "duty high": ("ed", "duty", spec.DUTY_RANGE[1] * 1.01, "duty"),
    "edge rise": ("ed", "trise", spec.CLK_EDGE_MAX * 1.01, "edge"),
    "edge fall": ("ed", "tfall", spec.CLK_EDGE_MAX * 1.01, "edge"),
}


@pytest.mark.parametrize("cell", ["nutile_cml2cmos_1", "nutile_cml_clkentry"])
def test_converter_judge_passes_just_inside_every_limit(cell):
    dc, cm, ed = _inside()
    assert cml.converter_misses(cell, dc, cm, ed, extracted=True) == []
    ed["duty"] = spec.DUTY_RANGE[1] * 0.99
    assert cml.converter_misses(cell, dc, cm, ed, extracted=True) == []


@pytest.mark.parametrize("case", sorted(PAST))
@pytest.mark.parametrize("cell", ["nutile_cml2cmos_1", "nutile_cml_clkentry"])
def test_converter_judge_fails_one_figure_just_past_its_limit(cell, case):
    """One figure 1 % past one limit, every other one just inside: that term alone is missed (the
    clock path's edges are judged for the clock entry, after extraction only)."""
    dc, cm, ed = _inside()
    where, key, value, term = PAST[case]
    {"dc": dc, "cm": cm, "ed": ed}[where][key] = value
    got = cml.converter_misses(cell, dc, cm, ed, extracted=True)
    if term == "edge" and cell != "nutile_cml_clkentry":
        assert got == []
    else:
        assert [t for t, _ in got] == [term], got
    if term == "edge":
        assert cml.converter_misses(cell, dc, cm, ed, extracted=False) == []


def test_converter_judge_refuses_missing_or_failed_results():
    """A failed run, a missing result or a figure not measured is a miss, never a pass."""
    dc, cm, ed = _inside()
    cell = "nutile_cml2cmos_1"
    assert {t for t, _ in cml.converter_misses(cell, "FAILED: x", cm, ed, extracted=True)} == \
        {"levels", "gain", "swing", "tail"}
    assert [t for t, _ in cml.converter_misses(cell, dc, None, ed, extracted=True)] == ["cm"]
    del dc["swing_s1n"]
    assert [t for t, _ in cml.converter_misses(cell, dc, cm, ed, extracted=True)] == ["swing"]
    dc, cm, ed = _inside()
    ed["duty"] = float("nan")
    assert [t for t, _ in cml.converter_misses(cell, dc, cm, ed, extracted=True)] == ["duty"]


def test_common_mode_range_that_reaches_the_sweep_bottom_is_an_error(nets, tmp_path):
    """dc_common_mode refuses to report a low end it did not find (the range reaching the sweep's
    bottom): a sweep cut short below the converter's own range raises."""
    with pytest.raises(cml.SimError, match="low end"):
        cml.dc_common_mode(nets, "tt", tmp_path, cell="nutile_cml2cmos_1", span=(0.3, -0.1))


@pytest.mark.parametrize("corner", SIGNOFF)
def test_bias_sets_every_tail(nets, corner, tmp_path):
    b = cml.dc_bias(nets, corner, tmp_path / "bias")
    assert abs(b["vbias"] - b["viref"]) < 1e-3 and 0.3 < b["vbias"] < 0.9, b
    for cell, bench in (("nutile_cmos2cml_1", cml.dc_driver), ("nutile_cml2cmos_1", cml.dc_converter),
                        ("nutile_cml_clkentry", cml.dc_converter)):
        r = bench(nets, corner, tmp_path / cell, cell=cell)
        assert abs(r["itail"] / r["itail_nominal"] - 1) <= spec.TAIL_TOL, (cell, r)


@pytest.mark.parametrize("corner", SIGNOFF)
def test_endcap_decouples_and_barely_leaks(nets, corner, tmp_path):
    """The end-cap's stated DC test (spec.ENDCAP_*): at least ENDCAP_C_MIN between the rails,
    at most ENDCAP_LEAK_MAX through it; with its capacitors cut out the capacitance test fails."""
    r = cml.dc_endcap(nets, corner, tmp_path / "good")
    assert r["cdecap"] >= spec.ENDCAP_C_MIN and 0 <= r["idut"] <= spec.ENDCAP_LEAK_MAX, r
    cut = re.sub(r"^M[NP]C .*$", "", nets["nutile_endcap"], flags=re.M)
    bad = cml.dc_endcap({**nets, "nutile_endcap": cut}, corner, tmp_path / "cut")
    assert bad["cdecap"] < spec.ENDCAP_C_MIN, bad


def _swap_inputs(text):
    """Planted fault: INP and INN exchanged on the devices (the ports stay as they are)."""
    swap = {"INP": "INN", "INN": "INP"}
    return "\n".join(line if not line.startswith("M") else
                     re.sub(r"\b(INP|INN)\b", lambda m: swap[m.group(1)], line)
                     for line in text.splitlines())


def test_chain_captures_and_swapped_inputs_invert(nets, tmp_path):
    good = cml.chain(nets, "tt", tmp_path / "good", 1e9, nbits=31)
    assert good["errors"] == 0 and good["pass"], good
    bad_nets = dict(nets, nutile_cml2cmos_1=_swap_inputs(nets["nutile_cml2cmos_1"]))
    assert bad_nets["nutile_cml2cmos_1"] != nets["nutile_cml2cmos_1"]
    bad = cml.chain(bad_nets, "tt", tmp_path / "bad", 1e9, nbits=31)
    assert bad["captured"] == [1 - b for b in bad["sent"]], bad


def test_out_of_range_supply_and_bias_raise(nets, tmp_path):
    with pytest.raises(ValueError, match="supply VDD"):
        cml.dc_driver(nets, "tt", tmp_path, vdd=1.5)
    with pytest.raises(ValueError, match="bias IREF"):
        cml.dc_driver(nets, "tt", tmp_path, iref=100e-6)
    with pytest.raises(ValueError, match="bias IREF"):
        spec.tail_current("nutile_cmos2cml_1", 10e-6)


def test_claimed_slice_rate_is_the_reports():
    """spec.SLICE_RATE (what the column transient runs at) is the post-extraction claim of
    reports/cml.md, `make cml-report`: a regenerated report with another rate fails this."""
    from pathlib import Path
    text = (Path(__file__).resolve().parents[1] / "reports" / "cml.md").read_text()
    table = text.split("## Claimed rate of the slice (post-extraction)", 1)[1]
    got = {m.group(1): float(m.group(2)) * 1e9
           for m in re.finditer(r"^\| (\w+) \| ([\d.]+) Gb/s \|", table, re.M)}
    assert got == spec.SLICE_RATE, got
