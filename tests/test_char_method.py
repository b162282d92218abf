"""How characterisation runs: the parallel setup/hold sweep, the shared history a deck's
instances start from, the stimulus guards, one analysis per ngspice run, and the run statistics.

- the sweep (charseq.boundary) lands on the very bracket a serial bisection of the same interval
  reaches, in ROUNDS runs, for any sweep width 2**b - 1; it stops at the resolution and not one
  run later or earlier (the resolution gate, probed at and just past it); a non-monotone test,
  a bracket whose ends do not fail and pass, each raise;
- a stimulus step that starts inside the previous ramp raises (one picosecond inside), at the
  ramp's end it is taken; a fork inside a ramp raises, at its end it is taken;
- a deck with an analysis line and a .control 'run' (simulated twice in batch mode) is refused;
- on the flip-flop's extraction, a sweep started from the shared history (.ic of every net)
  gives the same capture outcomes as the same sweep simulated from t = 0, and a table row the
  same delays within 0.5 %;
- the statistics of a run (NUTILE_SIM_STATS) name its kind, time points and stop time.
- the flip-flop's Liberty figures taken over states, on unequal inputs in both orders: a setup or
  hold is the largest over the stored Q (and hold rise is the run that captures 0 and lets D rise
  after the edge, hold fall the one that captures 1); a pin's rise/fall_capacitance the largest
  over its states, their ranges (least, largest), capacitance the larger of rise and fall; a
  clock pulse width passes only where every stored state passes; CLK's rise_power is 0 in the two
  capturing states and the edge's own energy elsewhere, its fall_power that of the same state.
"""
import json
import random

import pytest

from nutile.bench import char as C
from nutile.bench import charseq as S
from nutile.bench.charstats import kind_of, table
from nutile.bench.ngspice import SimError, run
from nutile.netlists import load


def _bisect(threshold, lo, hi, resolution):
    while hi - lo > resolution:
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if mid >= threshold else (mid, hi)
    return lo, hi


@pytest.mark.parametrize("sweep", [1, 3, 7, 15])
def test_sweep_lands_on_the_bisection_bracket(sweep):
    rng = random.Random(13)
    lo, hi = S.BRACKET_PS
    for _ in range(300):
        th = rng.uniform(lo + 0.01, hi - 0.01)
        runs = []
        fail, ok, rounds = S.boundary(lambda xs: runs.append(xs) or [x >= th for x in xs], sweep=sweep)
        assert (fail, ok) == _bisect(th, lo, hi, S.RESOLUTION_PS)
        assert len(runs) == rounds and all(len(r) == sweep for r in runs[1:]) and len(runs[0]) == sweep + 2
    assert S.boundary(lambda xs: [x >= 0 for x in xs])[2] == S.ROUNDS


def test_sweep_stops_at_the_resolution():
    calls = []
    passes = lambda xs: calls.append(xs) or [x >= 0.3 for x in xs]
    # a bracket exactly the resolution wide needs no run; one just wider needs one
    assert S.boundary(passes, bracket=(0.0, 1.0), resolution=1.0) == (0.0, 1.0, 0) and not calls
    fail, ok, n = S.boundary(passes, bracket=(0.0, 1.001), resolution=1.0)
    assert n == 1 and ok - fail <= 1.0 and len(calls) == 1


def test_sweep_refuses_a_non_monotone_test_and_wrong_ends():
    with pytest.raises(SimError, match="not monotone"):
        S.boundary(lambda xs: [x >= 0 and not 1000 < x < 1200 for x in xs])      # 1100 is sampled
    with pytest.raises(SimError, match="no pass even"):
        S.boundary(lambda xs: [False for _ in xs])
    with pytest.raises(SimError, match="passes even"):
        S.boundary(lambda xs: [True for _ in xs])


def test_stimulus_step_inside_a_ramp_raises():
    assert "PWL(" in S._pwl([(100, 1), (150, 0)], 1.2, 50.0)          # starts as the ramp ends
    with pytest.raises(ValueError, match="before the previous ramp ends"):
        S._pwl([(100, 1), (149, 0)], 1.2, 50.0)
    assert S._after([(0, 0), (100, 1), (500, 0)], 50.0, 150.0) == (1, [(350.0, 0)])
    with pytest.raises(ValueError, match="ramp runs at the fork"):
        S._after([(0, 0), (100, 1)], 50.0, 149.0)


def test_leakage_static_gate():
    # 9 % apart passes, 11 % apart (either way) raises
    assert S.static_power(-1.09e-9, -1.0e-9, 1.2, "x") == pytest.approx(1.2e-9)
    assert S.static_power(-0.91e-9, -1.0e-9, 1.2, "x") == pytest.approx(1.2e-9)
    for early in (-1.11e-9, -0.89e-9):
        with pytest.raises(SimError, match="not static"):
            S.static_power(early, -1.0e-9, 1.2, "x")


@pytest.mark.parametrize("order", [(1.0, 3.0, 8.0), (8.0, 3.0, 1.0)])
def test_cell_leakage_power_is_the_mean_of_the_states(order):
    """Unequal state leakages in either order: cell_leakage_power is their mean (4 pW), neither
    the largest (8) nor the smallest (1)."""
    from nutile.views import liberty as L
    c = L.Cell("x", 1.0, [(f"s{k}", v) for k, v in enumerate(order)], [])
    assert c.cell_leakage_power == pytest.approx(4.0)


def test_leakage_when_of_every_state():
    assert len(S.LEAK_STATES) == 16 and len(set(S.LEAK_STATES)) == 16
    assert S.leak_when((1, 0, 1, 0)) == "ENABLE*!CLK*D*!Q"
    assert S.leak_when((0, 1, 0, 1)) == "!ENABLE*CLK*!D*Q"


def test_deck_simulated_twice_is_refused(tmp_path):
    deck = "* twice\nV1 a 0 1\nR1 a 0 1k\n.tran 1p 10p\n.control\nrun\n.endc\n.end\n"
    with pytest.raises(SimError, match="twice"):
        run(deck, tmp_path / "twice")
    once = run("* once\nV1 a 0 1\nR1 a 0 1k\n.tran 1p 10p\n.meas tran va FIND v(a) AT=5p\n.end\n", tmp_path / "once")
    assert once["va"] == pytest.approx(1.0)


def test_capacitor_lines_in_one_order():
    from nutile.verify.extract import canonical_capacitors
    a = ("* x\n.subckt c A B\nX0 A B VSS VSS sg13_lv_nmos w=1u l=0.13u\nC0 B A 1f\nC1 A VSS 2f\n"
         "C2 n1 VSS 0.5f $ **FLOATING\n.ends\n")
    b = ("* x\n.subckt c A B\nX0 A B VSS VSS sg13_lv_nmos w=1u l=0.13u\nC7 n1 VSS 0.5f $ **FLOATING\n"
         "C3 VSS A 2f\nC9 A B 1f\n.ends\n")
    ca, cb = canonical_capacitors(a), canonical_capacitors(b)
    assert ca == cb and ca.count("\nC") == 3 and "C2 VSS n1 0.5f $ **FLOATING" in ca
    assert len({l.split()[0] for l in ca.splitlines() if l.startswith("C")}) == 3    # names unique
    assert canonical_capacitors(a.replace("2f", "3f")) != ca                          # values kept


def test_internal_nets_of_the_schematic():
    text = load(S.CELL)
    nets = S.internal_nets(text, ["D", "CLK", "ENABLE", "Q", "QN", "VDD", "VSS"])
    assert {"X", "Z", "QI", "QBI"} <= set(nets)
    assert not {"D", "CLK", "Q", "VDD", "VSS"} & {n.upper() for n in nets}


@pytest.fixture(scope="module")
def flop(cells_dir, tmp_path_factory):
    work = tmp_path_factory.mktemp("fork")
    text, ports = S.extracted(cells_dir, work)
    return text, ports, work


@pytest.mark.parametrize("q0", [0, 1])
def test_sweep_from_the_shared_history_equals_the_whole_run(flop, q0):
    """With either stored Q before the edge (q0 = 1 in setup: D moves away from it in the low
    phase, a step every instance shares)."""
    text, ports, work = flop
    slews, _ = C.kit_indices("tt", S.CELL)
    mid = slews[len(slews) // 2]
    ramp = mid / C.SLEW_FRACTION * 1000.0
    # D setup, capture of a 1, offsets across the boundary (about -0.3 ns at tt): every instance
    # changes D after the late fork; D hold of a 0 from the early one (the bracket's ends)
    for kind, new, xs, fork in (("setup", 1, [-600.0, -350.0, -340.0, 0.0], S.FORKS_PS[1]),
                                ("hold", 0, [-1000.0, 100.0, 700.0, 1800.0], S.FORKS_PS[0])):
        assert S.sweep_fork("D", kind, new, q0, xs, ramp)[0] == fork
        forked = S.sweep(text, ports, "tt", mid, "D", kind, new, q0, xs, work, work / "cache")
        whole = S.sweep(text, ports, "tt", mid, "D", kind, new, q0, xs, work, work / "cache", fork=False)
        assert forked == whole and forked[0] is False and forked[-1] is True, (kind, forked, whole)


def test_table_row_from_the_shared_history_equals_the_whole_run(flop, tmp_path):
    text, ports, work = flop
    slews, loads = C.kit_indices("tt", S.CELL)
    state_runs = []
    for state in ("fork", None):
        waves, (_, _, _, fork) = S.clkq_waves(slews[1], 2.0)
        st = S.history(text, ports, "tt", slews[1], waves, fork, work, work / "cache") if state else None
        deck, _ = S.clkq_deck(text, ports, "tt", slews[1], [loads[0]], 2.0, st)
        state_runs.append(run(deck, tmp_path / str(state), "row"))
    a, b = state_runs
    for key in ("dbq0", "dcq0", "tbq0", "tcq0"):
        assert a[key] == pytest.approx(b[key], rel=0.005), (key, a[key], b[key])


def test_run_statistics_name_the_run(tmp_path, monkeypatch):
    sink = tmp_path / "stats.jsonl"
    monkeypatch.setenv("NUTILE_SIM_STATS", str(sink))
    run("* s\nV1 a 0 1\nR1 a 0 1k\n.tran 1p 10p\n.meas tran va FIND v(a) AT=5p\n.end\n", tmp_path / "s",
        tag="tt nutile_inv_1 row")
    rec = [json.loads(l) for l in sink.read_text().splitlines()]
    assert len(rec) == 1 and kind_of(rec[0]) == ("tt", "nutile_inv_1", "row")
    assert rec[0]["tstop"] == pytest.approx(10e-12) and rec[0]["points"] > 0
    assert "| tt | nutile_inv_1 | row | 1 |" in "\n".join(table(rec))


# ---- figures taken over states (nutile.bench.charseq) ----------------------------------------------

@pytest.mark.parametrize("order", [(0.10, 0.30), (0.30, 0.10)])
def test_constraint_is_the_worst_over_the_stored_q(order):
    """Unequal values for the two stored states, in both orders: the largest is written; hold
    rise is the 'captures 0, D rises after' run (new = 0), hold fall the 'captures 1' run."""
    a, b = order
    cons = {("D", "hold", 0, 0): a, ("D", "hold", 0, 1): b,
            ("D", "hold", 1, 0): a + 1, ("D", "hold", 1, 1): b + 1,
            ("D", "setup", 1, 0): -a, ("D", "setup", 1, 1): -b,
            ("D", "setup", 0, 0): a - 1, ("D", "setup", 0, 1): b - 1}
    assert S.constraint_value(cons, "D", "hold", "rise") == pytest.approx(0.30)
    assert S.constraint_value(cons, "D", "hold", "fall") == pytest.approx(1.30)
    assert S.constraint_value(cons, "D", "setup", "rise") == pytest.approx(-0.10)
    assert S.constraint_value(cons, "D", "setup", "fall") == pytest.approx(-0.70)
    assert S.worst(list(order)) == 0.30


def _edges(rise, fall):
    return {"rise": [{"cap": c} for c in rise], "fall": [{"cap": c} for c in fall]}


@pytest.mark.parametrize("order", [1, -1])
def test_capacitance_is_the_largest_over_states(order):
    rise, fall = [0.020, 0.031, 0.018][::order], [0.024, 0.019][::order]
    a = S.capacitance_attrs(_edges(rise, fall))
    assert a["rise_capacitance"] == 0.031 and a["fall_capacitance"] == 0.024 and a["capacitance"] == 0.031
    assert a["rise_capacitance_range"] == (0.018, 0.031) and a["fall_capacitance_range"] == (0.019, 0.024)
    b = S.capacitance_attrs(_edges([0.010, 0.012][::order], fall))
    assert b["capacitance"] == 0.024                      # the larger of rise and fall: here fall


@pytest.mark.parametrize("order", [(True, False), (False, True)])
def test_pulse_width_passes_only_in_every_state(order):
    assert S.mpw_pass(dict(zip((0, 1), order))) is False
    assert S.mpw_pass({0: True, 1: True}) is True


def test_clock_power_zero_where_the_edge_captures():
    st = [{"ENABLE": e, "D": d, "Q": q} for e in (0, 1) for d in (0, 1) for q in (0, 1)]
    t = {"rise": [{"state": x, "internal": 1.0 + k} for k, x in enumerate(st)],
         "fall": [{"state": x, "internal": 20.0 + k} for k, x in enumerate(st)]}
    got = {p.when: (p.tables["rise_power"].values[0][0], p.tables["fall_power"].values[0][0])
           for p in S.clock_powers(t, "T", 0.3)}
    assert len(got) == 8
    assert got["!ENABLE*!D*Q"] == (0.0, 21.0) and got["!ENABLE*D*!Q"] == (0.0, 22.0)
    assert got["!ENABLE*!D*!Q"] == (1.0, 20.0) and got["ENABLE*D*Q"] == (8.0, 27.0)
