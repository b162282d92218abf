"""The static-state bench (nutile.bench.static_state) and reports/float.md.

The verdict (`judge`) on planted numbers: each of its items just inside and just past its limit,
on each side, in one start while the other start passes. The readers: a netlist without the cell,
a truncated one, a log with a value missing, doubled or not a number. Real runs (ngspice, tt,
schematic): nutile_inv_1 passes with both starts on one rail; the flip-flop's supply current in two
driven states equals that of the leakage bench (nutile.bench.ff, a deck of its own) within 10 %; a copy of nutile_nand2_1 without the
pMOS of B fails in A = 1, B = 0 alone, naming Y; a copy of the flip-flop without its keeper's pMOS
MI3P loses a stored 1, naming QI, where the flip-flop itself holds it; a netlist whose device calls
an unknown model cannot be judged. The kit's sg13g2_dfrbp_1 (beside the flip-flop in reports/cgcpeff.md): its
master latch is a storage node only while CLK is high (held with CLK low and D != Q it follows D
and is named lost), it keeps Q != D in both clock phases, and with Q = D its supply current
equals that of the leakage bench within 10 %. reports/float.md is made again from CI's own cells and must
equal the committed one; `nutile targets` lists its failing states and refuses a report that
contradicts itself or leaves a state out."""
import re
import shutil
from pathlib import Path

import pytest

from nutile import provenance
from nutile import targets as T
from nutile.bench import static_state as S
from nutile.bench import static_state_report as R
from nutile.netlists import load, to_ngspice

from conftest import BUILD, jobs
from report_compare import compare

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
M = S.MARGIN * VDD
NAND = "nutile_nand2_1"
FF = "nutile_cgcpeff_1"


def _without(cell: str, device: str) -> str:
    """The schematic of `cell` without the line of `device` (a copy; the source is untouched)."""
    lines = load(cell).splitlines()
    kept = [l for l in lines if not l.startswith(device + " ")]
    assert len(kept) == len(lines) - 1, device
    return "\n".join(kept) + "\n"


def _start(volts: dict, i=1e-10) -> dict:
    return {"tran": {**volts, "I": i, "T": S.TSTOP}, "op": {**volts, "I": i}}


def _nand_state(a, b):
    return S.State((("A", a), ("B", b)), None)


# nutile_nand2_1 at rest: A = 1, B = 0 -> Y = VDD (MP1 on), n1 joined to Y through MN0
REST = {"Y": VDD, "n1": 1.03}


def _judge(lo: dict, hi: dict, text=None, state=(1, 0)):
    c = S.read_circuit(text or load(NAND), NAND)
    return S.judge(c, _nand_state(*state), ["Y"], VDD, lo, hi)


def test_judge_passes_a_state_at_rest():
    assert _judge(_start(REST), _start(REST)) == []


def test_stack_midpoint_has_no_rail_margin():
    """n1 is no device's gate: at half VDD in both starts it passes (documented in the module)."""
    v = {**REST, "n1": VDD / 2}
    assert _judge(_start(v), _start(v)) == []


@pytest.mark.parametrize("rail", [0.0, VDD])
@pytest.mark.parametrize("frac, fails", [(0.09, False), (0.11, True)])
@pytest.mark.parametrize("where", ["lo", "hi"])
def test_rail_margin(rail, frac, fails, where):
    """Y off its rail by 9 % / 11 % of VDD, towards the middle, in one start (op and transient)."""
    state = (1, 0) if rail == VDD else (1, 1)
    base = {"Y": rail, "n1": 1.03 if rail == VDD else 0.0}
    y = rail - frac * VDD if rail == VDD else rail + frac * VDD
    bent = {**base, "Y": y}
    lo, hi = (_start(bent), _start(base)) if where == "lo" else (_start(base), _start(bent))
    why = _judge(lo, hi, state=state)
    hit = [w for w in why if w.startswith(f"{where}: off a rail: Y ")]
    assert bool(hit) == fails, why
    if not fails:
        assert why == []


@pytest.mark.parametrize("frac, fails", [(0.09, False), (0.11, True)])
@pytest.mark.parametrize("order", ["lo above", "hi above"])
def test_two_starts_apart(frac, fails, order):
    a, b = {**REST, "n1": 0.5}, {**REST, "n1": 0.5 + frac * VDD}
    lo, hi = (b, a) if order == "lo above" else (a, b)
    why = _judge(_start(lo), _start(hi))
    assert any(w.startswith("starts end apart: n1 ") for w in why) == fails, why


@pytest.mark.parametrize("frac, fails", [(0.09, False), (0.11, True)])
@pytest.mark.parametrize("order", ["lo above", "hi above"])
def test_two_operating_points(frac, fails, order):
    """The two starts' transients agree; their operating points differ at n1."""
    lo, hi = _start({**REST, "n1": 0.5}), _start({**REST, "n1": 0.5})
    other = lo if order == "lo above" else hi
    other["op"]["n1"] = 0.5 + frac * VDD
    why = _judge(lo, hi)
    assert any(w.startswith("two DC solutions: n1 ") for w in why) == fails, why


@pytest.mark.parametrize("factor, fails", [(1.09, False), (0.91, False), (1.11, True), (0.89, True)])
@pytest.mark.parametrize("where", ["lo", "hi"])
def test_supply_current_against_operating_point(factor, fails, where):
    lo, hi = _start(REST, 2e-10), _start(REST, 2e-10)
    (lo if where == "lo" else hi)["tran"]["I"] = 2e-10 * factor
    why = _judge(lo, hi)
    assert any(w.startswith(f"{where}: supply ") for w in why) == fails, why
    assert len(why) == (1 if fails else 0), why


@pytest.mark.parametrize("frac, fails", [(0.09, False), (0.11, True)])
@pytest.mark.parametrize("sign", [-1, 1])
@pytest.mark.parametrize("where", ["lo", "hi"])
def test_transient_off_its_operating_point(frac, fails, sign, where):
    lo, hi = _start({**REST, "n1": 0.6}), _start({**REST, "n1": 0.6})
    r = lo if where == "lo" else hi
    r["op"]["n1"] = r["tran"]["n1"] + sign * frac * VDD
    why = _judge(lo, hi)
    assert any(w.startswith(f"{where}: transient ends off its operating point: n1 ") for w in why) == fails, why


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
@pytest.mark.parametrize("frac", [0.49, 0.51])
def test_switch_level_on_at_half_vdd(model, frac):
    """A channel counts as on with its gate past VDD / 2: above for an nMOS, below for a pMOS."""
    m = S.Mos("M0", model, "d", "g", "s")
    assert S.on(m, {"g": frac * VDD}, VDD) == ((frac > 0.5) == model.endswith("nmos"))


def test_undriven_output_named_at_its_rail():
    """Without MP1, A = 1, B = 0 leaves Y joined to nothing (MP0 and MN1 off): flagged even when its
    leakage holds it at VDD; the intact cell with the same voltages passes."""
    bad = _judge(_start(REST), _start(REST), text=_without(NAND, "MP1"))
    assert bad == ["lo, hi: undriven: Y"]
    assert _judge(_start(REST), _start(REST)) == []


LATCH = """.subckt tlatch D Q VDD VSS
MN1 QBI QI VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP1 QBI QI VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN2 QI QBI VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP2 QI QBI VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN3 Q QBI VSS VSS sg13_lv_nmos w=0.30u l=0.13u
MP3 Q QBI VDD VDD sg13_lv_pmos w=0.30u l=0.13u
MN4 D D VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends
"""


@pytest.mark.parametrize("stored", [0, 1])
def test_stored_value_lost_in_one_start(monkeypatch, stored):
    """A made-up latch: the hi start ends with the other value (both storage nodes named)."""
    monkeypatch.setitem(S.STATE_NODES, "tlatch", {"QI": 1, "QBI": -1})
    c = S.read_circuit(LATCH, "tlatch")
    st = S.State((("D", 0),), stored)
    keep = {"QI": stored * VDD, "QBI": (1 - stored) * VDD, "Q": stored * VDD}
    flip = {"QI": (1 - stored) * VDD, "QBI": stored * VDD, "Q": (1 - stored) * VDD}
    assert S.judge(c, st, ["Q"], VDD, _start(keep), _start(keep)) == []
    why = S.judge(c, st, ["Q"], VDD, _start(keep), _start(flip))
    assert f"hi: stored value lost: QI {flip['QI']:.2f} V, QBI {flip['QBI']:.2f} V" in why, why
    assert not any(w.startswith("lo:") for w in why), why


def test_states_every_combination_and_stored_value():
    got = [s.name for s in S.states(["D", "CLK"], True)]
    assert got == ["D=0 CLK=0 Q=0", "D=0 CLK=0 Q=1", "D=0 CLK=1 Q=0", "D=0 CLK=1 Q=1",
                   "D=1 CLK=0 Q=0", "D=1 CLK=0 Q=1", "D=1 CLK=1 Q=0", "D=1 CLK=1 Q=1"]
    assert [s.name for s in S.states(["A"], False)] == ["A=0", "A=1"]


# ---- readers -----------------------------------------------------------------------------------

def test_netlist_without_the_cell():
    with pytest.raises(S.BenchError, match=r"holds no \.subckt nutile_inv_1 \(it holds: nutile_nand2_1\)"):
        S.read_circuit(load(NAND), "nutile_inv_1")


def test_netlist_truncated_or_without_devices():
    text = load(NAND)
    with pytest.raises(S.BenchError, match="no .ends"):
        S.read_circuit(text[:text.index(".ends")], NAND)
    empty = "\n".join(l for l in text.splitlines() if not l.startswith("M")) + "\n"
    with pytest.raises(S.BenchError, match="no MOS device"):
        S.read_circuit(empty, NAND)


def test_netlist_with_a_line_the_bench_does_not_read():
    text = load(NAND)
    cont = text.replace("MN1 n1 B VSS VSS sg13_lv_nmos w=0.84u l=0.13u", "MN1 n1 B VSS VSS sg13_lv_nmos\n+ w=0.84u l=0.13u")
    with pytest.raises(S.BenchError, match="continuation line"):
        S.read_circuit(cont, NAND)
    diode = text.replace(".ends", "D1 n1 VSS dnwell\n.ends")
    with pytest.raises(S.BenchError, match="element D1 of a kind the bench does not read"):
        S.read_circuit(diode, NAND)


def test_resistor_drives_a_node():
    """A resistor is a path: Y of the nand2 without MP1, tied to VDD through one, is driven."""
    text = _without(NAND, "MP1").replace(".ends", "RT Y VDD rppd w=0.5u l=1u\n.ends")
    assert _judge(_start(REST), _start(REST), text=text) == []


LOG = "NUTILE tran T 0.02\nNUTILE tran I 3.1E-11\nNUTILE tran Y 1.2\nNUTILE tran n1 1.03\n"


@pytest.mark.parametrize("damage, match", [
    (lambda t: t.replace("NUTILE tran n1 1.03\n", ""), "no tran value of n1"),
    (lambda t: t.replace("n1 1.03", "n1 nan"), "not a finite number"),
    (lambda t: t.replace("n1 1.03", "n1 1.0x3"), "not a number"),
    (lambda t: t + "NUTILE tran Y 0.2\n", "printed twice"),
])
def test_log_damaged(damage, match):
    assert S.read_values(LOG, "tran", ["Y", "n1", "I", "T"], "log")["n1"] == 1.03
    with pytest.raises(S.BenchError, match=match):
        S.read_values(damage(LOG), "tran", ["Y", "n1", "I", "T"], "log")


# ---- real runs (ngspice, schematic, tt) ------------------------------------------------------------

RUNS = BUILD / "static_state"


def _run(text, cell, state, tag):
    _, outputs = S.cell_pins(cell)
    return S.run_state(to_ngspice(text), cell, outputs, state, "tt", RUNS / tag / state.name.replace(" ", "_"))


@pytest.mark.parametrize("a", [0, 1])
def test_inverter_passes_both_starts_on_one_rail(a):
    r = _run(load("nutile_inv_1"), "nutile_inv_1", S.State((("A", a),), None), "inv")
    assert r["why"] == []
    for start in ("lo", "hi"):
        assert abs(r[start]["tran"]["Y"] - (1 - a) * VDD) < 0.01


def test_nand2_without_pullup_fails_one_state_alone():
    text = _without(NAND, "MP1")
    got = {st.name: _run(text, NAND, st, "nand_noMP1")["why"] for st in S.states(["A", "B"], False)}
    assert [k for k, v in got.items() if v] == ["A=1 B=0"], got
    assert any("undriven: Y" in w for w in got["A=1 B=0"]), got


def test_flip_flop_without_its_sleep_driver_floats_z():
    """MZS holds Z in sleep; a copy without it leaves Z undriven with ENABLE = 1, CLK = 0."""
    st = S.State((("D", 1), ("CLK", 0), ("ENABLE", 1)), 0)
    assert _run(load(FF), FF, st, "ff_sleep")["why"] == []
    why = _run(_without(FF, "MZS"), FF, st, "ff_noMZS")["why"]
    assert any(w.endswith("undriven: Z") for w in why), why


def test_flip_flop_without_keeper_pullup_loses_its_one():
    st = S.State((("D", 0), ("CLK", 0), ("ENABLE", 0)), 1)
    assert _run(load(FF), FF, st, "ff")["why"] == []
    why = _run(_without(FF, "MI3P"), FF, st, "ff_noMI3P")["why"]
    assert any(w.startswith("lo, hi: stored value lost: QI ") for w in why), why


def test_bench_given_a_netlist_without_the_cell():
    with pytest.raises(S.BenchError, match=r"holds no \.subckt nutile_inv_1 \(it holds: nutile_nand2_1\)"):
        S.run_state(to_ngspice(load(NAND)), "nutile_inv_1", ["Y"], S.State((("A", 0),), None), "tt",
                    RUNS / "no_cell")


@pytest.mark.parametrize("clk, d", [(0, 0), (1, 1)])
def test_supply_current_against_the_leakage_bench(clk, d):
    """The operating point's supply current of a driven state against nutile.bench.ff.leakage, a deck
    of its own (input drivers, .ic on the storage nodes, a 20 ns window): within 10 %."""
    from nutile.bench import ff
    st = S.State((("D", d), ("CLK", clk), ("ENABLE", 0)), d)
    r = _run(load(FF), FF, st, f"ff_leak{clk}{d}")
    assert r["why"] == []
    p_leak = ff.leakage(ff.cgcpeff(), "tt", RUNS / f"ff_leakage{clk}{d}", clk, d)
    for start in ("lo", "hi"):
        p_op = r[start]["op"]["I"] * VDD
        assert abs(p_op / p_leak - 1) < 0.10, (start, p_op, p_leak)


KIT = "sg13g2_dfrbp_1"


def test_kit_cell_storage_nodes_follow_the_clock():
    """sg13g2_dfrbp_1: the slave latch holds Q in every state, the master only while CLK is high."""
    from nutile.bench import sleep
    assert S.storage(KIT, sleep.kit_state(0, 1, 0)) == {"net5": 1, "net2": -1}
    assert S.storage(KIT, sleep.kit_state(1, 1, 0)) == {"net5": 1, "net2": -1, "net4": 1, "net6": -1}
    assert S.storage(NAND, _nand_state(1, 0)) == {}


@pytest.mark.parametrize("clk, d, q", [(0, 0, 1), (0, 1, 0), (1, 0, 1), (1, 1, 0)])
def test_kit_cell_keeps_q_other_than_d(clk, d, q):
    """sg13g2_dfrbp_1 (the kit's netlist, RESET_B high) with Q != D: both starts keep Q on Q and
    Q_N, and the state passes."""
    from nutile.bench import sleep
    r = S.run_state(sleep.kit_text(), KIT, sleep.KIT_OUTPUTS, sleep.kit_state(clk, d, q), "tt",
                    RUNS / f"kit{clk}{d}{q}")
    assert r["why"] == [], r["why"]
    for start in ("lo", "hi"):
        assert abs(r[start]["tran"]["Q"] - q * VDD) < M and abs(r[start]["tran"]["Q_N"] - (1 - q) * VDD) < M


def test_kit_master_held_with_the_clock_low_is_lost(monkeypatch):
    """Why the master is held only while CLK is high: held at Q with CLK low and D != Q, it follows
    D once let go, and the bench names it."""
    from nutile.bench import sleep
    monkeypatch.setitem(S.HELD_WHEN, KIT, [({}, {"net4": 1, "net6": -1})])
    r = S.run_state(sleep.kit_text(), KIT, sleep.KIT_OUTPUTS, sleep.kit_state(0, 0, 1), "tt", RUNS / "kit_master")
    assert any(w.startswith("lo, hi: stored value lost: net4 ") for w in r["why"]), r["why"]


@pytest.mark.parametrize("clk, d", [(0, 1), (1, 0)])
def test_kit_supply_current_against_the_leakage_bench(clk, d):
    """sg13g2_dfrbp_1 with Q = D: the operating point's supply current against
    nutile.bench.ff.leakage's own deck, within 10 %."""
    from nutile.bench import ff, sleep
    r = S.run_state(sleep.kit_text(), KIT, sleep.KIT_OUTPUTS, sleep.kit_state(clk, d, d), "tt",
                    RUNS / f"kit_leak{clk}{d}")
    assert r["why"] == []
    p_leak = ff.leakage(ff.kit_dfrbp(), "tt", RUNS / f"kit_leakage{clk}{d}", clk, d)
    for start in ("lo", "hi"):
        assert abs(r[start]["op"]["I"] * VDD / p_leak - 1) < 0.10, (start, r[start]["op"]["I"] * VDD, p_leak)


def test_unknown_model_cannot_be_judged():
    text = load(NAND).replace("MN1 n1 B VSS VSS sg13_lv_nmos", "MN1 n1 B VSS VSS sg13_lv_nmoz")
    with pytest.raises(S.BenchError, match="nutile_nand2_1 A=0 B=0 tt start lo"):
        _run(text, NAND, _nand_state(0, 0), "nand_garbled")


# ---- reports/float.md ----------------------------------------------------------------------------

def test_float_report_equals_a_fresh_one(cells_dir, tmp_path):
    """reports/float.md made again from CI's own cells (every cell, netlist, corner and state)."""
    out = tmp_path / "float.md"
    assert R.main(["--cells", str(cells_dir), "--out", str(BUILD / "float"), "--to", str(out),
                   "-j", str(jobs())]) == 0
    provenance.stamp(out, "reports/float.md")
    compare(out.read_text(), (ROOT / "reports" / "float.md").read_text(), "reports/float.md")


def _root(tmp_path) -> Path:
    r = tmp_path / "root"
    (r / "reports").mkdir(parents=True)
    shutil.copy(ROOT / T.FLOAT, r / T.FLOAT)
    return r


def test_targets_list_a_failing_state(tmp_path):
    """The committed report: no state fails, no row. A copy with one of the flip-flop's states
    written failing: that state is a row, with its netlist, corner and reason."""
    assert T.static_states() == []
    r = _root(tmp_path)
    p = r / T.FLOAT
    text = p.read_text()
    line = next(l for l in _state_rows(text) if l.startswith(f"| {FF} | extracted | ss | D=1 CLK=0 ENABLE=1 Q=0 |"))
    cells = line.split(" | ")
    cells[4], cells[-1] = "fail", "lo, hi: undriven: Z |"
    p.write_text(text.replace(line, " | ".join(cells)))
    rows = T.static_states(r)
    assert [x.name for x in rows] == [f"{FF} with D=1 CLK=0 ENABLE=1 Q=0: every node driven, one DC solution"]
    assert rows[0].measured == "extracted ss: lo, hi: undriven: Z"


def _state_rows(text):
    return [l for l in text.splitlines() if re.match(r"\| nutile_\w+ \| (schematic|extracted) \| ", l)
            and l.count("|") == len(R.STATES_HEADER) + 1]


@pytest.mark.parametrize("damage, match", [
    ("pass-with-reason", "verdict pass with reasons"),
    ("fail-without", "verdict fail with reasons '-'"),
    ("error", "could not be judged"),
    ("verdict", "is not pass, fail or error"),
    ("drop", "does not hold every cell"),
    ("twice", "written twice"),
    ("cells", "cells, the header"),
    ("section", "sections headed"),
])
def test_targets_refuse_a_damaged_report(tmp_path, damage, match):
    r = _root(tmp_path)
    p = r / T.FLOAT
    text = p.read_text()
    rows = _state_rows(text)
    good = next(l for l in rows if l.split(" | ")[4] == "pass")
    cells = good.split(" | ")
    cells[4], cells[-1] = "fail", "lo, hi: undriven: Z |"
    fail = " | ".join(cells)
    text = text.replace(good, fail, 1)
    good = next(l for l in _state_rows(text) if l.split(" | ")[4] == "pass")
    new = {
        "pass-with-reason": lambda: text.replace(fail, fail.replace(" | fail | ", " | pass | ")),
        "fail-without": lambda: text.replace(good, good.replace(" | pass | ", " | fail | ")),
        "error": lambda: text.replace(fail, fail.replace(" | fail | ", " | error | ")),
        "verdict": lambda: text.replace(good, good.replace(" | pass | ", " | ok | ")),
        "drop": lambda: text.replace(good + "\n", ""),
        "twice": lambda: text.replace(good + "\n", good + "\n" + good + "\n"),
        "cells": lambda: text.replace(good, good[:-2] + "| x |"),
        "section": lambda: text.replace(f"## {R.STATES}", "## States"),
    }[damage]()
    assert new != text
    p.write_text(new)
    with pytest.raises(T.TargetError, match=match):
        T.static_states(r)
