"""The flip-flop's Liberty entries against an independent bench (tests/ff_libcheck.py: decks of
its own on the Magic extraction of nutile_cgcpeff_1, none of the characterisation's code).

- per entry kind, at typ, slow and fast: every value of the committed Liberty within 10 % of the
  bench's (pin capacitance with its rise/fall ranges; D setup/hold rising; CLK min_pulse_width;
  CLK internal_power per quiet state; D and ENABLE internal_power), at the slew of the
  Liberty's CONSTRAINT_1x1 template, the min_pulse_width at each CLK slew of its table (the
  bench's width no shorter than the ramp there, as the Liberty states it);
- planted on copies of the Liberty text (never the file): hold rise and fall exchanged, the CLK
  capacitance divided by ten, the CLK internal_power groups dropped, the min pulse width halved:
  each fails its own entry kind's comparison and changes no other. Planted on the committed text
  (which must agree with the bench first) and on a copy into which the bench's own values are
  written (which agrees by construction, so the faults are shown caught whatever the committed
  text holds);
- every worst-of the bench takes (over the stored Q, the direction of Q, a pin's states), the
  range and the mean, on unequal inputs in both orders: taking the least for the largest fails;
  the ramp as the least pulse width, with the width on either side of it;
- the bisection lands within 1 ps of a known boundary in its fixed number of runs and refuses a
  bracket whose ends do not fail and pass; a short pulse keeps its 50 %-50 % width.

Every simulation runs once per session (the `bench` fixture), all corners in parallel processes.
"""
import re

import pytest

import ff_libcheck as B
from conftest import ROOT, jobs
from nutile.bench.corners import CORNERS
from nutile.bench.ngspice import SimError
from nutile.views import liberty as L

CORNERS_RUN = ("tt", "ss", "ff")
FULL = ("tt", "ss")                   # the sign-off corners: faults are planted there


def lib_text(corner: str) -> str:
    return (ROOT / "views" / f"{CORNERS[corner].lib_name}.lib").read_text()


@pytest.fixture(scope="module")
def bench(cells_dir, tmp_path_factory):
    """{corner: {"m": per-state results, "entries": Liberty values, "slew": ns}}, every deck run
    once, on the extraction of the cell as the session built it."""
    work = tmp_path_factory.mktemp("ff_libcheck")
    netlist, ports = B.extracted(cells_dir / f"{B.CELL}.gds", work / "pex")
    slews = {c: B.constraint_slew_ns(lib_text(c)) for c in CORNERS_RUN}
    mpw = {c: B.mpw_slews_ns(lib_text(c)) for c in CORNERS_RUN}
    res = B.measure_all(CORNERS_RUN, netlist, ports, slews, work, jobs(), mpw)
    return {c: {"m": m, "entries": B.entries(m), "slew": slews[c]} for c, m in res.items()}


def problems(bench, corner, text, kind):
    b = bench[corner]
    return B.compare(b["entries"], text, kind, b["slew"])


# ---------------------------------------------------------------------------- the comparisons

@pytest.mark.parametrize("corner", CORNERS_RUN)
def test_pin_capacitance_matches_bench(bench, corner):
    assert problems(bench, corner, lib_text(corner), "capacitance") == []


@pytest.mark.parametrize("corner", CORNERS_RUN)
def test_d_setup_hold_matches_bench(bench, corner):
    assert problems(bench, corner, lib_text(corner), "setup_hold") == []


@pytest.mark.parametrize("corner", CORNERS_RUN)
def test_clk_min_pulse_width_matches_bench(bench, corner):
    assert problems(bench, corner, lib_text(corner), "min_pulse_width") == []


@pytest.mark.parametrize("corner", CORNERS_RUN)
def test_clk_internal_power_matches_bench(bench, corner):
    assert problems(bench, corner, lib_text(corner), "clk_internal_power") == []


@pytest.mark.parametrize("corner", CORNERS_RUN)
def test_d_enable_internal_power_matches_bench(bench, corner):
    assert problems(bench, corner, lib_text(corner), "input_internal_power") == []


# ---------------------------------------------------------------------------- planted faults

def _cell_span(text):
    ms = list(re.finditer(rf'\bcell\s*\(\s*"?{B.CELL}"?\s*\)', text))
    if len(ms) != 1:
        raise KeyError(f"{len(ms)} cells {B.CELL}")
    return text.index("{", ms[0].end()), L._block(text, ms[0].end())[1]


def _groups_in(text, span, pattern):
    """(header start, end) in `text` of every group headed by `pattern` directly inside the group
    text[span[0]:span[1]] (header and block; not inside its nested groups)."""
    start, end = text.index("{", span[0]), span[1]
    block = text[start:end]
    return [(start + m.start(), start + L._block(block, m.end())[1])
            for m in re.finditer(pattern, L._own(block))]


def _pin_span(text, pin):
    found = _groups_in(text, _cell_span(text), rf'\bpin\s*\(\s*"?{pin}"?\s*\)')
    if len(found) != 1:
        raise KeyError(f"{B.CELL}: {len(found)} pins {pin}")
    return found[0]


def _timing_span(text, pin, timing_type):
    found = [s for s in _groups_in(text, _pin_span(text, pin), r"\btiming\s*\(\s*\)")
             if re.search(rf"\btiming_type\s*:\s*\"?{timing_type}\"?\s*;", text[s[0]:s[1]])]
    if len(found) != 1:
        raise KeyError(f"{B.CELL}/{pin}: {len(found)} timing groups {timing_type}")
    return found[0]


def _values_span(text, span, kind):
    """(start, end) of the inside of `values (...)` of the one `kind` table in the group at span."""
    (ts, te), = _groups_in(text, span, rf"\b{kind}\s*\([^)]*\)")
    m = re.search(r"\bvalues\s*\((.*?)\)\s*;", text[ts:te], re.S)
    return ts + m.start(1), ts + m.end(1)


def _scaled(values_text, factor):
    return re.sub(r'"([^"]+)"', lambda m: '"' + ", ".join(L.num(float(v) * factor) for v in m.group(1).split(","))
                  + '"', values_text)


def hold_rise_fall_exchanged(text):
    span = _timing_span(text, "D", "hold_rising")
    (a, b), (c, d) = _values_span(text, span, "rise_constraint"), _values_span(text, span, "fall_constraint")
    first, second = sorted([(a, b), (c, d)])
    return (text[:first[0]] + text[second[0]:second[1]] + text[first[1]:second[0]]
            + text[first[0]:first[1]] + text[second[1]:])


def clk_capacitance_tenth(text):
    ps, pe = _pin_span(text, "CLK")
    ps = text.index("{", ps)                 # the pin's own statements: _own of its block
    own = L._own(text[ps:pe])
    ms = list(re.finditer(r"\bcapacitance\s*:\s*([^;]+?)\s*;", own))
    if len(ms) != 1:
        raise KeyError(f"{B.CELL}/CLK: {len(ms)} capacitance statements")
    a, b = ps + ms[0].start(1), ps + ms[0].end(1)
    return text[:a] + L.num(float(text[a:b]) / 10) + text[b:]


def clk_internal_power_dropped(text):
    spans = _groups_in(text, _pin_span(text, "CLK"), r"\binternal_power\s*\(\s*\)")
    if not spans:
        raise KeyError(f"{B.CELL}/CLK: no internal_power group to drop")
    for a, b in reversed(spans):
        text = text[:a] + text[b:]
    return text


def min_pulse_width_halved(text):
    span = _timing_span(text, "CLK", "min_pulse_width")
    tables = [_values_span(text, span, k) for k in ("rise_constraint", "fall_constraint")]
    for a, b in sorted(tables, reverse=True):               # the later table first: offsets hold
        text = text[:a] + _scaled(text[a:b], 0.5) + text[b:]
    return text


FAULTS = {"hold rise and fall exchanged": ("setup_hold", hold_rise_fall_exchanged),
          "CLK capacitance divided by ten": ("capacitance", clk_capacitance_tenth),
          "CLK internal_power groups dropped": ("clk_internal_power", clk_internal_power_dropped),
          "min pulse width halved": ("min_pulse_width", min_pulse_width_halved)}


def _fault_fails_only_its_kind(bench, corner, text, fault):
    kind, plant = FAULTS[fault]
    before = {k: problems(bench, corner, text, k) for k in B.KINDS}
    assert before[kind] == [], f"the text disagrees with the bench before the fault: {before[kind]}"
    damaged = plant(text)
    assert damaged != text
    after = {k: problems(bench, corner, damaged, k) for k in B.KINDS}
    assert after[kind] != [], f"{fault}: not caught"
    assert {k: v for k, v in after.items() if k != kind} == {k: v for k, v in before.items() if k != kind}


@pytest.mark.parametrize("fault", FAULTS)
@pytest.mark.parametrize("corner", FULL)
def test_planted_fault_in_committed_liberty_fails_only_its_entry(bench, corner, fault):
    _fault_fails_only_its_kind(bench, corner, lib_text(corner), fault)


def bench_written(text, entries, slew):
    """`text` with the flip-flop's CLK, D and ENABLE pins written again from the bench's entries
    (only what the comparisons read), so that it agrees with the bench by construction."""
    num = L.num

    def table(kind, value, two_d):
        idx = f'index_1 ("{num(slew)}"); ' + (f'index_2 ("{num(slew)}"); ' if two_d else "")
        return f'{kind} (T) {{ {idx}values ("{num(value)}"); }}'

    def mpw(edge):
        pts = sorted((k[2], v) for k, v in entries.items() if k[:2] == ("min_pulse_width", edge))
        return (f'{edge}_constraint (T) {{ index_1 ("{", ".join(num(x) for x, _ in pts)}"); '
                f'values ("{", ".join(num(v) for _, v in pts)}"); }}')

    def caps(pin):
        g = lambda a: entries[("capacitance", pin, a)]
        return [f"capacitance : {num(g('capacitance'))};", f"rise_capacitance : {num(g('rise_capacitance'))};",
                f"fall_capacitance : {num(g('fall_capacitance'))};"] + [
            f"{e}_capacitance_range ({num(g(f'{e}_capacitance_range')[0])}, {num(g(f'{e}_capacitance_range')[1])});"
            for e in ("rise", "fall")]

    def power(key, when=None):
        head = [f'when : "{when}";'] if when else []
        return ["internal_power () {", *head, table("rise_power", entries[key + ("rise",)], False),
                table("fall_power", entries[key + ("fall",)], False), "}"]

    clk = ['direction : "input";', "clock : true;", *caps("CLK"),
           "timing () {", 'related_pin : "CLK";', "timing_type : min_pulse_width;",
           mpw("rise"), mpw("fall"), "}"]
    for key in entries:
        if key[0] == "clk_internal_power" and key[2] == "rise":
            clk += power(("clk_internal_power", key[1]), key[1])
    d = ['direction : "input";', *caps("D")]
    for tt in ("setup_rising", "hold_rising"):
        d += ["timing () {", 'related_pin : "CLK";', f"timing_type : {tt};",
              table("rise_constraint", entries[("setup_hold", tt, "rise")], True),
              table("fall_constraint", entries[("setup_hold", tt, "fall")], True), "}"]
    d += power(("input_internal_power", "D"))
    en = ['direction : "input";', *caps("ENABLE"), *power(("input_internal_power", "ENABLE"))]
    for pin, body in sorted((("CLK", clk), ("D", d), ("ENABLE", en)), key=lambda p: -_pin_span(text, p[0])[0]):
        a, b = _pin_span(text, pin)
        text = text[:a] + f"pin ({pin}) {{\n" + "\n".join(body) + "\n}" + text[b:]
    return text


@pytest.mark.parametrize("fault", FAULTS)
@pytest.mark.parametrize("corner", FULL)
def test_planted_fault_in_bench_written_liberty_fails_only_its_entry(bench, corner, fault):
    b = bench[corner]
    text = bench_written(lib_text(corner), b["entries"], b["slew"])
    assert all(problems(bench, corner, text, k) == [] for k in B.KINDS)
    _fault_fails_only_its_kind(bench, corner, text, fault)


# ---------------------------------------------------------------------------- worst-of, range, mean

def _synthetic(cap=None, bounds=None, energy=None):
    """Per-state results of the shape measure_all() gives, every value 1 unless given."""
    cap = cap or {}
    m = {"charge": {}, "bounds": {n: (100.0, 101.0) for n in B.GROUPS["capture"]},
         "pulse": {0.0186: {n: (100.0, 99.0) for n in B.GROUPS["pulse"]}}}
    for pin in B.INPUTS:
        rise, fall = cap.get(pin, ({"a": 1e-3, "b": 1e-3}, {"a": 1e-3, "b": 1e-3}))
        m["charge"][pin] = {"rise_cap": rise, "fall_cap": fall}
    m["charge"]["CLK"].update(rise_power={"ENABLE*D*Q": 1e-3}, fall_power={"ENABLE*D*Q": 1e-3})
    for pin in ("D", "ENABLE"):
        rise, fall = (energy or {}).get(pin, ({"a": 1e-3}, {"a": 1e-3}))
        m["charge"][pin].update(rise_energy=rise, fall_energy=fall)
    m["bounds"].update({k: v for k, v in (bounds or {}).items() if k in B.GROUPS["capture"]})
    m["pulse"][0.0186].update({k: v for k, v in (bounds or {}).items() if k in B.GROUPS["pulse"]})
    return m


@pytest.mark.parametrize("order", [0, 1])
def test_setup_and_hold_take_the_worse_stored_q(order):
    # D rising: q0 captured up to 344 ps after the edge, q1 up to 405 ps; falling: 153 and 333 ps
    rise, fall = [(344.0, 345.0), (405.0, 406.0)], [(153.0, 154.0), (333.0, 334.0)]
    if order:
        rise, fall = rise[::-1], fall[::-1]
    e = B.entries(_synthetic(bounds={"rise_q0": rise[0], "rise_q1": rise[1],
                                     "fall_q0": fall[0], "fall_q1": fall[1]}))
    assert e[("setup_hold", "setup_rising", "rise")] == pytest.approx(-0.344)   # the least negative lead
    assert e[("setup_hold", "hold_rising", "rise")] == pytest.approx(0.406)
    assert e[("setup_hold", "setup_rising", "fall")] == pytest.approx(-0.153)
    assert e[("setup_hold", "hold_rising", "fall")] == pytest.approx(0.334)


@pytest.mark.parametrize("order", [0, 1])
def test_min_pulse_width_takes_the_worse_direction(order):
    high, low = [(240.0, 239.0), (310.0, 309.0)], [(437.0, 436.0), (415.0, 414.0)]
    if order:
        high, low = high[::-1], low[::-1]
    e = B.entries(_synthetic(bounds={"high_q0": high[0], "high_q1": high[1], "low_q0": low[0], "low_q1": low[1]}))
    assert e[("min_pulse_width", "rise", 0.0186)] == pytest.approx(0.310)
    assert e[("min_pulse_width", "fall", 0.0186)] == pytest.approx(0.437)


@pytest.mark.parametrize("width, slew, want", [(0.310, 0.0186, 0.310), (0.310, 0.3294, 0.549),
                                               (0.700, 0.3294, 0.700), (0.548, 0.3294, 0.549),
                                               (0.550, 0.3294, 0.550)])
def test_pulse_width_no_shorter_than_the_ramp(width, slew, want):
    """The Liberty's convention, on either side of the ramp (549 ps at 0.3294 ns)."""
    assert B.full_swing(width, slew) == pytest.approx(want)


@pytest.mark.parametrize("order", [0, 1])
def test_capacitance_takes_the_largest_state_and_edge(order):
    rise, fall = {"a": 1e-3, "b": 3e-3}, {"a": 4e-3, "b": 2e-3}     # CLK: fall larger than rise
    d_rise, d_fall = {"a": 5e-3, "b": 2e-3}, {"a": 1e-3, "b": 3e-3}   # D: rise larger
    if order:
        rise, fall, d_rise, d_fall = ({k: v for k, v in zip(x, reversed(list(x.values())))}
                                      for x in (rise, fall, d_rise, d_fall))
    e = B.entries(_synthetic(cap={"CLK": (rise, fall), "D": (d_rise, d_fall)}))
    assert e[("capacitance", "CLK", "rise_capacitance")] == 3e-3
    assert e[("capacitance", "CLK", "fall_capacitance")] == 4e-3
    assert e[("capacitance", "CLK", "capacitance")] == 4e-3
    assert e[("capacitance", "CLK", "rise_capacitance_range")] == (1e-3, 3e-3)
    assert e[("capacitance", "CLK", "fall_capacitance_range")] == (2e-3, 4e-3)
    assert e[("capacitance", "D", "capacitance")] == 5e-3
    assert e[("capacitance", "D", "rise_capacitance_range")] == (2e-3, 5e-3)


def test_input_internal_power_is_the_mean_over_states():
    e = B.entries(_synthetic(energy={"D": ({"a": 1e-3, "b": -3e-3}, {"a": 2e-3, "b": 4e-3})}))
    assert e[("input_internal_power", "D", "rise")] == pytest.approx(-1e-3)
    assert e[("input_internal_power", "D", "fall")] == pytest.approx(3e-3)


def test_a_worst_of_no_states_raises():
    with pytest.raises(SimError):
        B.entries(_synthetic(cap={"CLK": ({}, {"a": 1e-3})}))


# ---------------------------------------------------------------------------- bisection, stimulus

def _trials(*names, bracket=(-512.0, 1536.0)):
    return [B.Trial(n, None, 0, 0.0, 1, 0.0, *bracket) for n in names]


def test_bisection_lands_within_one_ps_in_its_count_of_runs():
    for th in (-511.3, -100.0, 0.5, 344.4, 1535.9):
        runs = []

        def runner(cases, tag):
            runs.append(tag)
            return [x <= th for _, x in cases]        # the pass end is the low one
        (p, f), = B.bisect(_trials("x"), runner).values()
        assert p <= th < f and f - p == pytest.approx(1.0)
        assert len(runs) == 2 + B.STEPS


def test_bisection_refuses_a_bracket_its_steps_leave_wider_than_a_ps():
    with pytest.raises(ValueError, match="wider than"):
        B.bisect(_trials("x", bracket=(-2048.0, 2048.0)), lambda cases, tag: [x < 0 for _, x in cases])


def test_bisection_refuses_ends_that_do_not_fail_and_pass():
    with pytest.raises(SimError, match="fail end"):
        B.bisect(_trials("x"), lambda cases, tag: [True for _ in cases])
    with pytest.raises(SimError, match="pass end"):
        B.bisect(_trials("x"), lambda cases, tag: [False for _ in cases])


@pytest.mark.parametrize("width", [0.0, 120.0, 548.0, 700.0])
def test_pulse_keeps_its_50_percent_width(width):
    ramp, t0 = 549.0, 1000.0
    pts = B.levels(0, [(t0, 1), (t0 + width, 0)], ramp)

    def crossings():
        out = []
        for (ta, ya), (tb, yb) in zip(pts, pts[1:]):
            if (ya - 0.5) * (yb - 0.5) < 0 or (yb == 0.5 and ya != 0.5):
                out.append(ta + (0.5 - ya) * (tb - ta) / (yb - ya))
        return out
    c = crossings()
    if width == 0.0:
        assert max(y for _, y in pts) == pytest.approx(0.5)     # touches the middle, no pulse
    else:
        assert len(c) == 2 and c[1] - c[0] == pytest.approx(width)
        assert c[0] == pytest.approx(t0 + ramp / 2)


@pytest.mark.parametrize("gap, swapped, flagged", [(1.1, False, False), (1.1, True, True),
                                                   (-1.1, False, False), (-1.1, True, True),
                                                   (0.9, True, False), (-0.9, True, False)])
def test_edge_order_is_judged_past_order_ns(monkeypatch, gap, swapped, flagged):
    """A constraint's Liberty rise and fall in the other order than the bench's is a problem where
    the bench's two are more than ORDER_NS apart (either edge the larger), and is not judged
    within it."""
    key = lambda e: ("setup_hold", "hold_rising", e)
    bench = {key("rise"): 0.4, key("fall"): 0.4 - gap * B.ORDER_NS}
    lib = dict(bench)
    if swapped:
        lib[key("rise")], lib[key("fall")] = bench[key("fall")], bench[key("rise")]
    monkeypatch.setattr(B, "liberty_value", lambda text, k, slew: lib[k])
    got = B._edge_order(bench, "", 0.3)
    assert bool(got) == flagged, got
