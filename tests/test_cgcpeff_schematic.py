"""CGCPEFF schematic: function at tt and ss, clock gating, pulse enhancement at Z.
Each check is paired with a planted fault that must make it fail, so the check can fail."""
import re
import shutil

import pytest

from nutile.bench import ff
from nutile.netlists import load

SLEEP_CYCLES = [(0, 0), (1, 1), (1, 1), (1, 1), (1, 0), (0, 1), (0, 1), (0, 0), (1, 1)]
ENHANCEMENT_V = 0.15     # Z must rise this much higher after a data rise (P3 at work)


def plant(old: str, new: str, line_re: str) -> ff.Dut:
    """The schematic with net `old` renamed to `new` on the transistor lines matching line_re."""
    out = []
    for line in load("nutile_cgcpeff_1").splitlines():
        if re.match(line_re, line):
            line = " ".join(new if t == old else t for t in line.split())
        out.append(line)
    text = "\n".join(out) + "\n"
    assert text != load("nutile_cgcpeff_1"), "fault not planted"
    return ff.cgcpeff(text)


def test_verilog_model_matches_bench_expectation(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not on PATH: the Verilog model cannot be checked"
    for cyc in (ff.function_cycles(True), SLEEP_CYCLES):
        assert ff.verilog_q(cyc, tmp_path) == ff.expected_q(cyc)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_function(corner, tmp_path):
    r = ff.function(ff.cgcpeff(), corner, tmp_path)
    assert r["pass"], r["errors"]


def test_sleep_holds(tmp_path):
    r = ff.function(ff.cgcpeff(), "tt", tmp_path, cycles=SLEEP_CYCLES)
    assert r["pass"], r["errors"]


def test_sleep_fails_with_enable_cut_from_nor(tmp_path):
    # ENABLE no longer reaches the NOR: its two devices see a grounded net instead
    dut = plant("ENABLE", "VSS", r"^MI1[NP]_B ")
    r = ff.function(dut, "tt", tmp_path, cycles=SLEEP_CYCLES)
    assert not r["pass"]


def _enhancement(dut, tmp_path):
    z = ff.z_pulse(dut, "tt", tmp_path)
    return z["height_rise"] - z["height_plain"], z


def test_z_enhanced_by_data_rise(tmp_path):
    gain, z = _enhancement(ff.cgcpeff(), tmp_path)
    assert gain > ENHANCEMENT_V, z


def test_z_enhancement_gone_without_p3(tmp_path):
    # the check of test_z_enhanced_by_data_rise must fail (measured: -78 mV left vs 369 mV)
    gain, z = _enhancement(plant("Z", "Z_P3_CUT", r"^MP3 "), tmp_path)
    assert gain <= ENHANCEMENT_V, z


def test_rate_bench_passes_slow_and_fails_fast(tmp_path):
    """nutile.bench.fmax at tt: the schematic captures every bit of the pattern at 1 GHz and not
    at 6 GHz (measured fmax of the schematic: ~3.0 GHz, reports/cgcpeff.md)."""
    from nutile.bench.fmax import at_rate
    dut = ff.cgcpeff()
    assert at_rate(dut, "tt", tmp_path / "1G", 1e9)["pass"]
    fast = at_rate(dut, "tt", tmp_path / "6G", 6e9)
    assert not fast["pass"] and fast["errors"], fast


def test_rate_bench_fails_without_discharge_path(tmp_path):
    # MN1 cut from X: no rising capture at any rate, so the rate bench must fail at 1 GHz
    from nutile.bench.fmax import at_rate
    r = at_rate(plant("X", "X_MN1_CUT", r"^MN1 "), "tt", tmp_path, 1e9)
    assert not r["pass"] and any("want 1" in e for e in r["errors"]), r
