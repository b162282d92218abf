"""Schematic benches of the CML cells at the signoff corners (tt, ss): levels, bias, function."""
import re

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


@pytest.mark.parametrize("corner", SIGNOFF)
@pytest.mark.parametrize("cell", ["nutile_cml2cmos_1", "nutile_cml_clkentry"])
def test_converter_full_cmos_levels_from_cml_swing(nets, corner, cell, tmp_path):
    r = cml.dc_converter(nets, corner, tmp_path, cell=cell)
    assert r["out_lo"] < 0.1 * r["vdd"] and r["out_hi"] > 0.9 * r["vdd"], r
    assert abs(r["offset"]) < spec.SWING / 4, r      # input-referred, well inside the swing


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
