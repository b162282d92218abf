"""The critical charge of reports/seu.md checked by a second bench (tests/seu_recheck.py: its own
reader, least values, deck and search): the results file whole, the report's least values the
results file's, a fixed list of points re-simulated within 10 %; planted copies (a charge doubled,
the least point replaced by the greatest, stored values exchanged, the results cut short) fail.
The least values of nutile.bench.seu_report and of the recheck on unequal inputs in both orders."""
import copy
import json
from concurrent.futures import ProcessPoolExecutor

import pytest

import seu_recheck as R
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
    one["curves"][0]["q"] = one["curves"][0]["q"][:-1]                  # one charge missing
    with pytest.raises(R.RecheckError, match="charges"):
        R.read(_write(tmp_path, one))
    text = R.RESULTS.read_text()
    with pytest.raises(R.RecheckError, match="JSON"):
        R.read(_write(tmp_path, text[: len(text) // 2]))                # the file cut in half
    with pytest.raises(R.RecheckError):
        R.read(tmp_path / "none.json")


def test_a_garbled_charge_fails(tmp_path):
    raw = json.loads(R.RESULTS.read_text())
    for bad in (-1.0, 0, "12 fC"):
        one = copy.deepcopy(raw)
        one["curves"][3]["q"][5] = bad
        with pytest.raises(R.RecheckError, match="charge"):
            R.read(_write(tmp_path, one))


def _greatest(data, cell, netlist, corner):
    best = None
    for c in data["curves"]:
        if (c["cell"], c["netlist"], c["corner"]) != (cell, netlist, corner):
            continue
        for k, q in enumerate(c["q"]):
            if isinstance(q, (int, float)) and (best is None or q > best[0]):
                best = (q, c, k)
    return best


def test_least_replaced_by_greatest_fails(data):
    md = R.REPORT.read_text()
    low, pt = R.leasts(data)[("CGCPEFF", "extracted", "ss", "cycle")]
    q, c, k = _greatest(data, "CGCPEFF", "extracted", "ss")
    assert q > low
    old = f"| CGCPEFF | extracted | ss | {low:.2f} | "
    new = f"| CGCPEFF | extracted | ss | {q:.2f} | "
    assert md.count(old) == 1
    where_old = R._said(low, pt)[1]
    where_new = f"{c['node']}, stored {c['v']}, {c['pattern']}, {c['t_ps'][k]:.1f} ps"
    bad = md.replace(old + where_old, new + where_new)
    assert bad != md
    assert any("CGCPEFF', 'extracted', 'ss', 'cycle'" in d for d in R.compare_md(data, bad))


def test_a_charge_doubled_in_the_results_fails(data):
    """The least point's charge doubled in a copy of the results: the report no longer agrees."""
    low, pt = R.leasts(data)[("CGCPEFF", "extracted", "tt", "cycle")]
    d2 = copy.deepcopy(data)
    c = next(x for x in d2["curves"] if all(x[f] == pt[f] for f in ("cell", "netlist", "corner", "pattern",
                                                                       "node", "v")))
    c["q"][pt["k"]] = 2 * low
    assert R.compare_md(d2, R.REPORT.read_text()) != []


def test_stored_values_exchanged_in_the_results_fail(data):
    d2 = copy.deepcopy(data)
    for c in d2["curves"]:
        if (c["cell"], c["netlist"]) == ("dfrbp", "extracted"):
            c["v"] = 1 - c["v"]
    assert R.compare_md(d2, R.REPORT.read_text()) != []


# ------------------------------------------------------------------ re-simulated
@pytest.fixture(scope="module")
def rechecked(data, cells_dir):
    pts = R.points(data)
    planted = []
    first = next(p for p in pts if (p["cell"], p["netlist"]) == ("CGCPEFF", "extracted"))
    planted.append(("doubled", dict(first, q=2 * first["q"])))
    planted.append(("stored exchanged", dict(first, v=1 - first["v"])))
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
    bad = [f"{p['cell']} {p['netlist']} {p['corner']} {p['pattern']} {p['node']} stored {p['v']} "
           f"{p['t_ps']} ps: {r}" for p, r in pts if not r["ok"]]
    assert not bad, "\n".join(bad)


@pytest.mark.parametrize("kind", ["doubled", "stored exchanged"])
def test_planted_point_fails_the_recheck(rechecked, kind):
    (r,) = [r for (k, _), r in rechecked if k == kind]
    assert not r["ok"], r


# ------------------------------------------------------------------ least values, both orders
def _rec(node="X", v=0, pattern="held", q=(), window=None, t=None, period=1000.0, cell="CGCPEFF",
         netlist="extracted", corner="tt"):
    t = t or [i * period / len(q) for i in range(len(q))]
    return {"cell": cell, "netlist": netlist, "corner": corner, "pattern": pattern, "node": node, "v": v,
            "period_ps": period, "d_change_ps": None, "window_ps": window, "t_ps": t, "q": list(q), "errors": {}}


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
    assert R._lowest([(3.0, 1), ("failed", 2)])[0] == "failed"


@pytest.mark.parametrize("order", [0, 1])
def test_vulnerable_window_counts_times_below_the_kit_both_orders(order):
    held, changed = _rec(q=[9.0, 2.0, None, 9.0]), _rec(pattern="changed", q=[9.0, 9.0, 3.0, None])
    recs = [held, changed] if order == 0 else [changed, held]
    assert S.vulnerable(recs, "CGCPEFF", "extracted", "tt", "X", 0, 5.0) == 0.5
    assert S.vulnerable(recs, "CGCPEFF", "extracted", "tt", "X", 0, 2.0) == 0.0
    assert S.vulnerable(recs, "CGCPEFF", "extracted", "tt", "X", 0, 9.5) == 1.0
