"""The critical charge of reports/seu.md checked by a second bench (tests/seu_recheck.py: its own
reader, least values, deck and search): the results file whole, the report's least values the
results file's, a fixed list of points re-simulated within 10 %, each direction on its own;
planted copies (a charge doubled, the least point replaced by the greatest, stored values
exchanged, a direction exchanged, the results cut short) fail. The least values of
nutile.bench.seu_report and of the recheck over strike times, directions, nodes and stored values on
unequal inputs in both orders."""
import copy
import json
from concurrent.futures import ProcessPoolExecutor

import pytest

import seu_recheck as R
from nutile.bench import seu_cycle
from nutile.bench import seu_report as S

from conftest import BUILD, jobs

WORK = BUILD / "seu_recheck"


@pytest.fixture(scope="module")
def data():
    return R.read()


# ------------------------------------------------------------------ the results file and the report
def test_report_is_the_results_file(data):
    assert R.compare_md(data, R.REPORT.read_text()) == []


def _write(tmp_path, obj):
    p = tmp_path / "seu-cycle.json"
    p.write_text(json.dumps(obj) if not isinstance(obj, str) else obj)
    return p


def test_results_cut_short_fail(tmp_path):
    raw = json.loads(R.RESULTS.read_text())
    short = dict(raw, curves=raw["curves"][:-1])                       # one curve missing
    with pytest.raises(R.RecheckError, match="no curve|nodes"):
        R.read(_write(tmp_path, short))
    one = copy.deepcopy(raw)
    one["curves"][0]["q_up"] = one["curves"][0]["q_up"][:-1]            # one charge missing
    with pytest.raises(R.RecheckError, match="charges"):
        R.read(_write(tmp_path, one))
    text = R.RESULTS.read_text()
    with pytest.raises(R.RecheckError, match="JSON"):
        R.read(_write(tmp_path, text[: len(text) // 2]))                # the file cut in half
    with pytest.raises(R.RecheckError):
        R.read(tmp_path / "none.json")


def test_results_without_the_extracted_netlists_fail(tmp_path):
    raw = json.loads(R.RESULTS.read_text())
    raw["curves"] = [c for c in raw["curves"] if c["netlist"] != "extracted"]
    with pytest.raises(R.RecheckError, match="extracted"):
        R.read(_write(tmp_path, raw))


def test_a_netlist_not_run_must_be_said_so(data):
    """Where the results hold a netlist, a report row saying "not run" for it fails; where they do
    not, a row with a charge for it fails."""
    md = R.REPORT.read_text()
    low, pt = R.leasts(data)[("CGCPEFF", "extracted", "tt", "cycle")]
    old = f"| CGCPEFF | extracted | tt | {low:.2f} | {R._said(low, pt)[1]} |"
    assert md.count(old) == 1
    assert R.compare_md(data, md.replace(old, "| CGCPEFF | extracted | tt | not run | - |")) != []
    if "schematic" not in data["netlists"]:
        bad = md.replace("| CGCPEFF | schematic | tt | not run | - |", "| CGCPEFF | schematic | tt | 9.99 | - |")
        assert bad != md and R.compare_md(data, bad) != []


def test_a_garbled_charge_fails(tmp_path):
    raw = json.loads(R.RESULTS.read_text())
    for bad in (-1.0, 0, "12 fC"):
        one = copy.deepcopy(raw)
        one["curves"][3]["q_down"][5] = bad
        with pytest.raises(R.RecheckError, match="charge"):
            R.read(_write(tmp_path, one))


def _greatest(data, cell, netlist, corner):
    best = None
    for c in data["curves"]:
        if (c["cell"], c["netlist"], c["corner"]) != (cell, netlist, corner):
            continue
        for k in range(len(c["q"])):
            for way in R.WAYS:
                q = c[f"q_{way}"][k]
                if isinstance(q, (int, float)) and (best is None or q > best[0]):
                    best = (q, c, k, way)
    return best


def test_least_replaced_by_greatest_fails(data):
    md = R.REPORT.read_text()
    low, pt = R.leasts(data)[("CGCPEFF", "extracted", "ss", "cycle")]
    q, c, k, way = _greatest(data, "CGCPEFF", "extracted", "ss")
    assert q > low
    old = f"| CGCPEFF | extracted | ss | {low:.2f} | "
    new = f"| CGCPEFF | extracted | ss | {q:.2f} | "
    where_old = R._said(low, pt)[1]
    assert md.count(old + where_old) == 1
    where_new = f"{c['node']}, stored {c['v']}, {c['pattern']}, {c['t_ps'][k]:.1f} ps, {way}"
    bad = md.replace(old + where_old, new + where_new)
    assert bad != md
    assert any("CGCPEFF', 'extracted', 'ss', 'cycle'" in d for d in R.compare_md(data, bad))


def _curve_of(d, pt):
    return next(x for x in d["curves"] if all(x[f] == pt[f] for f in ("cell", "netlist", "corner", "pattern",
                                                                      "node", "v")))


def test_a_charge_doubled_in_the_results_fails(data):
    """The least point's charge doubled in a copy of the results: the report no longer agrees."""
    low, pt = R.leasts(data)[("CGCPEFF", "extracted", "tt", "cycle")]
    d2 = copy.deepcopy(data)
    _curve_of(d2, pt)[f"q_{pt['way']}"][pt["k"]] = 2 * low
    assert R.compare_md(d2, R.REPORT.read_text()) != []


def test_stored_values_exchanged_in_the_results_fail(data):
    d2 = copy.deepcopy(data)
    for c in d2["curves"]:
        if (c["cell"], c["netlist"]) == ("dfrbp", "extracted"):
            c["v"] = 1 - c["v"]
    assert R.compare_md(d2, R.REPORT.read_text()) != []


def test_directions_exchanged_in_the_results_fail(data):
    """The least point's two directions exchanged in a copy (its lesser charge now written for the
    other way): the report's least no longer agrees."""
    low, pt = R.leasts(data)[("CGCPEFF", "extracted", "ss", "cycle")]
    d2 = copy.deepcopy(data)
    c = _curve_of(d2, pt)
    c["q_down"][pt["k"]], c["q_up"][pt["k"]] = c["q_up"][pt["k"]], c["q_down"][pt["k"]]
    assert R.compare_md(d2, R.REPORT.read_text()) != []


# ------------------------------------------------------------------ re-simulated
@pytest.fixture(scope="module")
def rechecked(data, cells_dir):
    pts = R.points(data)
    planted = []
    first = next(p for p in pts if (p["cell"], p["netlist"]) == ("CGCPEFF", "extracted"))
    planted.append(("doubled", dict(first, q=2 * first["q"])))
    planted.append(("stored exchanged", dict(first, v=1 - first["v"])))
    # the direction of a point struck one way only, exchanged: struck towards the rail it holds
    one = next(p for p in pts if (p["cell"], p["netlist"]) == ("CGCPEFF", "extracted") and len(p["ways"]) == 1)
    other = {"down": "up", "up": "down"}[one["way"]]
    planted.append(("direction exchanged", dict(one, way=other, ways={other: one["q"]})))
    # a point struck both ways: its charge written for the other way (whose search proved no upset
    # up to a charge more than BRACKET above it)
    def gap(p):
        o = p["ways"][{"down": "up", "up": "down"}[p["way"]]]
        lo = o["lo"] if isinstance(o, dict) else (float("inf") if o is None else o)
        return lo / p["q"]
    two = [p for p in pts if len(p["ways"]) == 2 and isinstance(p["q"], (int, float))]
    p2 = max(two, key=gap)
    assert gap(p2) > R.BRACKET * (1 + R.TOLERANCE), p2          # far enough apart to tell
    planted.append(("the two ways exchanged", dict(p2, way={"down": "up", "up": "down"}[p2["way"]])))
    allp = [("point", p) for p in pts] + planted
    # each netlist extracted once, here, before the runs share it
    nets = {k: R.netlist_of(*k, cells_dir, WORK) for k in {(p["cell"], p["netlist"]) for _, p in allp}}
    with ProcessPoolExecutor(jobs()) as ex:
        res = list(ex.map(_one, [p for _, p in allp], [cells_dir] * len(allp), [nets] * len(allp)))
    return list(zip(allp, res))


def _one(pt, cells_dir, nets):
    return R.recheck(pt, cells_dir, WORK, dict(nets))


def test_fixed_points_agree_within_ten_percent(rechecked):
    pts = [(p, r) for (kind, p), r in rechecked if kind == "point"]
    assert len(pts) >= 8
    both = {(p["cell"], p["corner"]) for p, _ in pts if len(p["ways"]) == 2}
    assert both, "no point struck both ways among the rechecked"
    bad = [f"{p['cell']} {p['netlist']} {p['corner']} {p['pattern']} {p['node']} stored {p['v']} "
           f"{p['t_ps']} ps: {r}" for p, r in pts if not r["ok"]]
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("kind", ["doubled", "stored exchanged", "direction exchanged",
                                  "the two ways exchanged"])
def test_planted_point_fails_the_recheck(rechecked, kind):
    (r,) = [r for (k, _), r in rechecked if k == kind]
    assert not r["ok"], r


# ------------------------------------------------------------------ least values, both orders
def _rec(node="X", v=0, pattern="held", q=(), window=None, t=None, period=1000.0, cell="CGCPEFF",
         netlist="extracted", corner="tt", up=None):
    """A results record struck down at every time (and up where `up` gives a charge); q and dir
    are the least over the two, as seu_report.compact writes them."""
    t = t or [i * period / len(q) for i in range(len(q))]
    up = list(up) if up is not None else [R.NOT_STRUCK] * len(q)
    least = [seu_cycle.least_of({w: x for w, x in (("down", a), ("up", b)) if x != R.NOT_STRUCK})
             for a, b in zip(q, up)]
    return {"cell": cell, "netlist": netlist, "corner": corner, "pattern": pattern, "node": node, "v": v,
            "period_ps": period, "d_src_ps": None, "window_ps": window, "t_ps": t,
            "q": [x[0] for x in least], "dir": [x[1] for x in least], "q_down": list(q), "q_up": up,
            "v_free": [0.6] * len(q), "errors": {}}


@pytest.mark.parametrize("order", [0, 1])
def test_least_over_directions_both_orders(order):
    """At one strike time the node struck both ways: the lesser charge is the point's, whichever
    way it lies, in the report's least and the recheck's."""
    down, up = ([7.0, 9.0], [2.5, 9.5]) if order == 0 else ([2.5, 9.5], [7.0, 9.0])
    recs = [_rec(q=down, up=up)]
    r = S.cycle_least(recs, "CGCPEFF", "extracted", "tt")
    assert (r["q"], r["where"]["t_ps"], r["where"]["dir"]) == (2.5, 0.0, "up" if order == 0 else "down")
    low, pt = R._lowest(x for k in range(2) for x in R._items(recs[0], k))
    assert (low, pt["k"], pt["way"]) == (2.5, 0, "up" if order == 0 else "down")


@pytest.mark.parametrize("order", [0, 1])
def test_least_over_times_both_orders(order):
    q = [7.0, 3.0] if order == 0 else [3.0, 7.0]
    recs = [_rec(q=q)]
    r = S.cycle_least(recs, "CGCPEFF", "extracted", "tt")
    assert r["q"] == 3.0 and r["where"]["t_ps"] == (500.0 if order == 0 else 0.0)
    low, pt = R._lowest((x, {"k": i}) for i, x in enumerate(q))
    assert low == 3.0 and pt["k"] == q.index(3.0)


@pytest.mark.parametrize("order", [0, 1])
def test_least_over_nodes_and_stored_values_both_orders(order):
    a, b = _rec(node="X", v=0, q=[9.0, None]), _rec(node="QI", v=1, q=[None, 4.0])
    recs = [a, b] if order == 0 else [b, a]
    r = S.cycle_least(recs, "CGCPEFF", "extracted", "tt")
    assert (r["q"], r["where"]["node"], r["where"]["v"]) == (4.0, "QI", 1)
    low, pt = R._lowest((c["q"][k], R._pt(c, k)) for c in recs for k in range(2))
    assert (low, pt["node"], pt["v"]) == (4.0, "QI", 1)
    assert S.cycle_least(recs, "CGCPEFF", "extracted", "tt", node="X")["q"] == 9.0
    assert S.cycle_least(recs, "CGCPEFF", "extracted", "tt", v=0)["q"] == 9.0


@pytest.mark.parametrize("order", [0, 1])
def test_named_cases_split_by_the_window_both_orders(order):
    # four strikes 0, 250, 500, 750 ps; the window 0 .. 300 ps holds the first two
    q = [2.0, 5.0, 8.0, 11.0] if order == 0 else [11.0, 8.0, 5.0, 2.0]
    recs = [_rec(q=q, window=[0.0, 300.0])]
    w, h = S.case_least(recs, "CGCPEFF", "extracted", "tt", "window"), \
        S.case_least(recs, "CGCPEFF", "extracted", "tt", "holding")
    assert (w["q"], h["q"]) == ((2.0, 8.0) if order == 0 else (8.0, 2.0))
    cases = [R._case(recs[0], k) for k in range(4)]
    assert cases == ["window", "window", "holding", "holding"]


def test_a_window_before_the_edge_is_read_a_period_later():
    rec = _rec(q=[1.0] * 4, window=[-50.0, 150.0])
    assert [S.phase(rec, k) for k in range(4)] == ["window", "holding", "holding", "holding"]
    rec["t_ps"] = [0.0, 250.0, 500.0, 960.0]
    assert [S.phase(rec, k) for k in range(4)] == ["window", "holding", "holding", "window"]
    assert [R._case(rec, k) for k in range(4)] == ["window", "holding", "holding", "window"]


def test_a_failed_point_leaves_no_least():
    recs = [_rec(q=[3.0, "failed"])]
    assert S.cycle_least(recs, "CGCPEFF", "extracted", "tt")["status"] == "failed"
    recs = [_rec(q=[3.0, 4.0], up=[R.NOT_STRUCK, "failed"])]          # one way failed, the other upset
    assert S.cycle_least(recs, "CGCPEFF", "extracted", "tt")["status"] == "failed"
    assert R._lowest(x for k in range(2) for x in R._items(recs[0], k))[0] == "failed"
    assert R._lowest([(3.0, 1), ("failed", 2)])[0] == "failed"


@pytest.mark.parametrize("order", [0, 1])
def test_vulnerable_window_counts_times_below_the_kit_both_orders(order):
    held, hold = _rec(q=[9.0, 2.0, None, 9.0]), _rec(pattern="hold", q=[9.0, 9.0, 3.0, None])
    recs = [held, hold] if order == 0 else [hold, held]
    assert S.vulnerable(recs, "CGCPEFF", "extracted", "tt", "X", 0, "held", 5.0) == 0.25
    assert S.vulnerable(recs, "CGCPEFF", "extracted", "tt", "X", 0, "hold", 5.0) == 0.25
    assert S.vulnerable(recs, "CGCPEFF", "extracted", "tt", "X", 0, "held", 2.0) == 0.0
    assert S.vulnerable(recs, "CGCPEFF", "extracted", "tt", "X", 0, "hold", 9.5) == 0.75
    assert S.vulnerable(recs, "CGCPEFF", "extracted", "tt", "X", 0, "sleep", 9.5) is None


@pytest.mark.parametrize("order", [0, 1])
def test_against_the_voltage_takes_the_way_the_node_is_not(order):
    """The previous rule's charge at a point struck both ways: down above VDD/2, up below."""
    down, up = ([7.0], [2.5]) if order == 0 else ([2.5], [7.0])
    rec = _rec(q=down, up=up)
    rec["v_free"] = [0.9]
    assert S.against_voltage(rec, 0, 1.2) == down[0]
    rec["v_free"] = [0.3]
    assert S.against_voltage(rec, 0, 1.2) == up[0]


# ------------------------------------------------------------------ searches stopped early
@pytest.mark.parametrize("order", [0, 1])
def test_a_bracket_above_the_least_is_no_value_both_orders(order):
    """A point written as a bracket that lies above the group's least does not change it; one
    whose lower end lies below it leaves the least undetermined (the report refuses, the recheck
    too)."""
    above, below = {"lo": 6.0, "hi": 12.0}, {"lo": 3.0, "hi": None}
    q = [4.0, above] if order == 0 else [above, 4.0]
    recs = [_rec(q=q)]
    assert S.cycle_least(recs, "CGCPEFF", "extracted", "tt")["q"] == 4.0
    assert R._lowest(x for k in range(2) for x in R._items(recs[0], k))[0] == 4.0
    q = [4.0, below] if order == 0 else [below, 4.0]
    recs = [_rec(q=q)]
    with pytest.raises(S.Undetermined):
        S.cycle_least(recs, "CGCPEFF", "extracted", "tt")
    with pytest.raises(R.RecheckError, match="below the least"):
        R._lowest(x for k in range(2) for x in R._items(recs[0], k))


@pytest.mark.parametrize("order", [0, 1])
def test_least_over_ways_with_a_bracket_both_orders(order):
    """Both ways struck, one stopped early: its bracket above the other's charge gives that charge;
    a bracket reaching below it gives a bracket, never a value."""
    ways = [("down", 5.0), ("up", {"lo": 6.0, "hi": None})]
    assert S.least_ways(dict(ways if order == 0 else ways[::-1])) == (5.0, "down")
    ways = [("down", 5.0), ("up", {"lo": 3.0, "hi": 6.0})]
    q, way = S.least_ways(dict(ways if order == 0 else ways[::-1]))
    assert q == {"lo": 3.0, "hi": 5.0} and way is None


def test_vulnerable_reads_a_bracket_only_when_it_decides():
    recs = [_rec(q=[{"lo": 1.0, "hi": 2.0}, {"lo": 6.0, "hi": None}, 9.0, None])]
    assert S.vulnerable(recs, "CGCPEFF", "extracted", "tt", "X", 0, "held", 5.0) == 0.25
    with pytest.raises(S.Undetermined):
        S.vulnerable(recs, "CGCPEFF", "extracted", "tt", "X", 0, "held", 1.5)


def test_the_least_made_a_bracket_below_itself_fails(data):
    """The least point of a copy of the results written as a search stopped below its charge."""
    low, pt = R.leasts(data)[("CGCPEFF", "extracted", "ss", "cycle")]
    d2 = copy.deepcopy(data)
    _curve_of(d2, pt)[f"q_{pt['way']}"][pt["k"]] = {"lo": round(0.8 * low, 2), "hi": None}
    with pytest.raises(R.RecheckError, match="below the least"):
        R.leasts(d2)


@pytest.mark.parametrize("bad", [{"lo": -1.0, "hi": None}, {"lo": 5.0, "hi": 4.0}, {"lo": 5.0}, {"lo": "3", "hi": None}])
def test_a_garbled_bracket_fails(tmp_path, bad):
    raw = json.loads(R.RESULTS.read_text())
    raw["curves"][3]["q_down"][5] = bad
    with pytest.raises(R.RecheckError, match="bracket"):
        R.read(_write(tmp_path, raw))
