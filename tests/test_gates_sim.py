"""The simulation-side gates fail on missing, empty or garbled tool output, naming the reason, and
pass the intact output:
- the functional check against the Verilog model (iverilog prints nothing, too few rows, or x),
  in the combinational sign-off (simcheck.check) and in the Liberty function check (char);
- ngspice: a non-zero exit, a measurement missing, nan, garbled, printed twice differently;
- wrdata waveform files: missing, empty, a column short, a non-number, truncated;
- the flip-flop function bench: an undefined expected value;
- the SEU table's kit nodes: every node must match one net of the extraction, never a guess.
The intact outputs come from real runs of iverilog, ngspice and Magic on small inputs."""
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from nutile import netlists
from nutile.bench import char, ff, seu
from nutile.bench.ngspice import SimError, exit_status, parse_meas, read_wrdata, run
from nutile.cells.library import verilog
from nutile.verify.simcheck import ModelError, check, verilog_ports, walk

CELL = "nutile_nand2_1"


# ---------------------------------------------------------------- functional check
def _model(tmp_path: Path, name: str, edit) -> Path:
    """A copy of CELL's Verilog model with `edit` applied to its text."""
    text = verilog(CELL).read_text()
    bad = edit(text)
    assert bad != text, "the damage did not apply"
    p = tmp_path / name / f"{CELL}.v"
    p.parent.mkdir(parents=True)
    p.write_text(bad)
    return p


def _finish_at(t):
    return lambda text: text.replace("endmodule", f"  initial #{t} $finish;\nendmodule")


def _x_output(text):
    return re.sub(r"assign Y = .*;", "assign Y = 1'bx;", text)


def _check(vfile, tmp_path):
    sch = netlists.to_ngspice(netlists.load(CELL))
    ports = re.search(rf"^\.subckt {CELL} (.*)$", sch, re.M).group(1).split()
    return check(sch, CELL, ports, vfile, "tt", tmp_path / "run")


def test_functional_check_compares_every_vector_of_the_intact_model(tmp_path):
    sc = _check(verilog(CELL), tmp_path)
    _, ins, _ = verilog_ports(verilog(CELL))
    assert sc.ok, sc.mismatches
    assert sc.vectors == len(walk(len(ins))) == 7
    assert sc.compared == sc.vectors


@pytest.mark.parametrize("damage, why", [
    (_finish_at(0), r"vvp printed 0 model rows for 7 vectors"),      # the model prints nothing
    (_finish_at(3), r"vvp printed [1-6] model rows for 7 vectors"),  # it stops early
    (_x_output, r"not 0 or 1 at .*Y=x"),                             # an output driven x
    (lambda t: t.replace("endmodule", ""), r"iverilog exited with code [1-9]"),
])
def test_functional_check_fails_on_a_damaged_model(tmp_path, damage, why):
    bad = _model(tmp_path, "bad", damage)
    with pytest.raises(ModelError, match=why):
        _check(bad, tmp_path)


def test_liberty_function_check_fails_on_a_damaged_model(tmp_path):
    fns = {"Y": char.liberty_function(verilog(CELL), "Y")}
    assert char.check_function(verilog(CELL), fns, tmp_path / "ok") == 4
    for name, damage, why in [("none", _finish_at(0), "vvp printed 0 model rows for 4 vectors"),
                              ("x", _x_output, r"not 0 or 1 at .*Y=x")]:
        bad = _model(tmp_path, name, damage)
        with pytest.raises(ModelError, match=why):
            char.check_function(bad, fns, tmp_path / f"run_{name}")
    with pytest.raises(ValueError, match="!= model"):          # and a wrong function still fails
        char.check_function(verilog(CELL), {"Y": "!(A+B)"}, tmp_path / "wrong")


# ---------------------------------------------------------------- ngspice
RC = """* rc: one ramp through 1 kOhm into 1 pF
V1 in 0 PWL(0 0 1n 1)
R1 in out 1k
C1 out 0 1p
.meas tran vout FIND v(out) AT=2n
.meas tran tr WHEN v(out)=0.5 RISE=1
.meas tran dly TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=0.5 RISE=1
.tran 10p 3n
.end
"""
NAMES = ["vout", "tr", "dly"]


@pytest.fixture(scope="module")
def rc_log(tmp_path_factory):
    d = tmp_path_factory.mktemp("rc")
    r = run(RC, d, "rc")
    assert set(r) == set(NAMES)
    return (d / "rc.log").read_text(), r


def test_intact_log_parses(rc_log):
    log, r = rc_log
    assert parse_meas(log, "rc", NAMES) == r
    assert 0.7 < r["vout"] < 0.8 and 1.2e-9 < r["tr"] < 1.3e-9 and 0.7e-9 < r["dly"] < 0.8e-9


def _line(log, name):
    return re.search(rf"^{name}\s*=.*$", log, re.M).group(0)


@pytest.mark.parametrize("damage, why", [
    (lambda l: l.replace(_line(l, "tr") + "\n", ""), r"missing from the log: tr$"),
    (lambda l: re.sub(r"^(vout\s*=\s*)\S+", r"\1nan", l, flags=re.M), r"not a number: vout = 'nan'"),
    (lambda l: re.sub(r"^(vout\s*=\s*)\S+", r"\g<1>7.67e-0x1", l, flags=re.M),
     r"not a number: vout = '7.67e-0x1'"),
    (lambda l: re.sub(r"^(dly\s*=\s*)\S+", r"\1####", l, flags=re.M), r"not a number: dly = '####'"),
    (lambda l: l.replace(_line(l, "tr"), _line(l, "tr") + "\ntr = 2.0e-09"),
     r"printed more than once with different values: tr"),
    (lambda l: l.replace(_line(l, "dly"), "Error: measure  dly  trig(TARG) : out of interval\n"
                         " .meas tran dly trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1 failed!"),
     r"measurement\(s\) failed: dly$"),
    (lambda l: "", r"missing from the log: dly, tr, vout"),
])
def test_damaged_log_raises_naming_the_measurement(rc_log, damage, why):
    log, _ = rc_log
    bad = damage(log)
    assert bad != log
    with pytest.raises(SimError, match=why):
        parse_meas(bad, "rc", NAMES)


def test_ngspice_failed_measurement_raises(tmp_path):
    deck = RC.replace(".tran", ".meas tran never WHEN v(out)=5 RISE=1\n.tran")
    with pytest.raises(SimError, match=r"measurement\(s\) failed: never$"):
        run(deck, tmp_path, "rc")
    # a FIND past the stop time: ngspice exits 0 and says so on stderr only; the deck is refused
    # before it runs (meas_inside_run), and the log reader would catch it too
    deck = RC.replace("AT=2n", "AT=20n")
    with pytest.raises(SimError, match=r"past the stop time 3n: vout AT=20n$"):
        run(deck, tmp_path, "rc2")


@pytest.mark.parametrize("line, why", [
    # ngspice clips a window past the stop time and prints a value (measured: AVG FROM=1n TO=20n
    # on a 5 ns run gave to=5e-09): refused before the run
    (".meas tran vavg AVG v(out) FROM=1n TO=3.001n", r"past the stop time 3n: vavg TO=3.001n$"),
    (".meas tran vmax MAX v(out) FROM=3.1n TO=4n", r"past the stop time 3n: vmax FROM=3.1n, vmax TO=4n$"),
    (".meas tran d2 TRIG v(in) VAL=0.5 TD=3.2n RISE=1 TARG v(out) VAL=0.5 RISE=1", r"d2 TD=3.2n$"),
    (".meas tran vx FIND v(out) AT=late", r"vx: AT=late is not a time"),
])
def test_measurement_window_past_the_run_is_refused(tmp_path, line, why):
    with pytest.raises(SimError, match=why):
        run(RC.replace(".tran", line + "\n.tran"), tmp_path, "win")


def test_measurement_window_at_the_stop_time_runs(tmp_path):
    r = run(RC.replace(".tran", ".meas tran vavg AVG v(out) FROM=1n TO=3n\n.tran"), tmp_path, "win")
    assert 0.3 < r["vavg"] < r["vout"] + 0.2, r


def test_ngspice_nonzero_exit_raises_with_code_and_log_tail(tmp_path):
    deck = RC.replace("C1 out 0 1p", "X1 out 0 nosuch_subckt")
    with pytest.raises(SimError, match=r"(?s)exited with code 1.*unknown subckt"):
        run(deck, tmp_path, "bad")
    assert exit_status(-11) == "killed by signal 11 (SIGSEGV)"
    assert exit_status(-6) == "killed by signal 6 (SIGABRT)"


# ---------------------------------------------------------------- wrdata
WAVE = """* rc waveform
V1 in 0 PWL(0 0 1n 1)
R1 in out 1k
C1 out 0 1p
.control
tran 7p 3n
linearize
let d = v(in) - v(out)
wrdata w.dat v(out) d
.endc
.end
"""


@pytest.fixture(scope="module")
def wave(tmp_path_factory):
    d = tmp_path_factory.mktemp("wave")
    run(WAVE, d, "wave")
    return d / "w.dat"


def test_intact_waveform_reads(wave):
    d = read_wrdata(wave, 2, 3e-9, 7e-12)
    assert d.shape[1] == 4 and d.shape[0] > 400
    assert abs(d[-1, 0] - 3e-9) <= 3.5e-12
    np.testing.assert_allclose(d[:, 1] + d[:, 3], np.interp(d[:, 0], [0, 1e-9, 3e-9], [0, 1, 1]),
                               atol=1e-6)           # v(out) + (v(in) - v(out)) = v(in)


def _rows(p):
    return p.read_text().splitlines()


@pytest.mark.parametrize("damage, why", [
    (None, r"waveform file missing"),
    (lambda r: [], r"waveform file empty"),
    (lambda r: ["  ".join(l.split()[:3]) for l in r], r"row 1 has 3 columns, wanted 4"),
    (lambda r: r[:-1] + [r[-1][:len(r[-1]) // 2]], r"row \d+ has [0-3] columns, wanted 4"),
    (lambda r: r[:len(r) // 2], r"stops at .* before the stop time .*truncated"),
    (lambda r: r[:5] + [r[5].replace("e", "x", 1)] + r[6:], r"non-number"),
    (lambda r: r[:5] + [re.sub(r"^(\s*\S+\s+)\S+", r"\1nan", r[5])] + r[6:], r"row 6 .*not a finite"),
])
def test_damaged_waveform_raises(wave, tmp_path, damage, why):
    bad = tmp_path / "w.dat"
    if damage is not None:
        bad.write_text("\n".join(damage(_rows(wave))) + "\n")
    with pytest.raises(SimError, match=why):
        read_wrdata(bad, 2, 3e-9, 7e-12)


def test_waveform_one_step_short_is_truncated(wave):
    # the file ends within half a step of the stop time; one step more is short
    with pytest.raises(SimError, match="truncated"):
        read_wrdata(wave, 2, 3e-9 + 7e-12, 7e-12)
    with pytest.raises(SimError, match="row 1 has 4 columns, wanted 6"):
        read_wrdata(wave, 3, 3e-9, 7e-12)


# ---------------------------------------------------------------- flip-flop function bench
def test_undefined_expected_value_is_a_bench_error(tmp_path):
    dut = ff.cgcpeff()
    # ENABLE high at the first edge: nothing captured, Q unknown there
    with pytest.raises(ValueError, match=r"expected Q undefined after edge\(s\) \[0\]"):
        ff.function(dut, "tt", tmp_path, cycles=[(0, 1), (1, 0), (0, 0)])
    assert not (tmp_path / "deck.cir").exists()           # refused before any simulation


# ---------------------------------------------------------------- SEU kit nodes
def _inv(a, y):
    return [("sg13_lv_nmos", y, a, "vss"), ("sg13_lv_pmos", y, a, "vdd")]


LATCH_PORTS = ("d", "vdd", "vss")
# a latch: d drives m through an inverter, m and n cross-coupled
LATCH = _inv("d", "m") + _inv("m", "n") + _inv("n", "m")


def test_kit_nodes_match_on_a_made_up_latch():
    nodes = (("m (store)", "m"), ("n (store_b)", "n"))
    ext = [(k, {"m": "a_1#", "n": "a_2#"}.get(d, d), {"m": "a_1#", "n": "a_2#"}.get(g, g),
            {"m": "a_1#", "n": "a_2#"}.get(s, s)) for k, d, g, s in reversed(LATCH)]
    assert seu.matched_nodes(LATCH, ext, LATCH_PORTS, nodes) == (("m (store) = a_1#", "a_1#"),
                                                                ("n (store_b) = a_2#", "a_2#"))


def test_ambiguous_kit_node_raises_naming_it():
    # no input: the two cross-coupled nodes look alike, either could be either
    sym = _inv("m", "n") + _inv("n", "m")
    with pytest.raises(ValueError, match=r"no unique net match .*m \(store\) \(m\), n \(store_b\) \(n\)"):
        seu.matched_nodes(sym, sym, ("vdd", "vss"), (("m (store)", "m"), ("n (store_b)", "n")))


def test_node_matched_in_another_circuit_raises():
    # one device more, on nets of its own: m and n still look unique, but the circuits differ
    ext = LATCH + [("sg13_lv_nmos", "x1", "x2", "x3")]
    with pytest.raises(ValueError, match="not the reference circuit"):
        seu.matched_nodes(LATCH, ext, LATCH_PORTS, (("m (store)", "m"),))


def test_every_kit_node_matches_in_the_kit_cell_extraction(tmp_path):
    from nutile.verify.extract import magic_extract
    kit = seu.kit_text()
    kports = tuple(kit.splitlines()[0].split()[2:])
    kex = magic_extract(seu.kit_gds(), "sg13g2_dfrbp_1", tmp_path)
    nodes = seu.matched_nodes(seu.devices(kit), seu.devices(kex.text), kports, seu.KIT_NODES)
    assert [n.split(" = ")[0] for n, _ in nodes] == [n for n, _ in seu.KIT_NODES]
    assert len({net for _, net in nodes}) == len(seu.KIT_NODES)
