"""The strike-time bench (nutile.bench.seu_cycle): its search finds the least upsetting charge where
the upset is not monotone in the charge (the QI case: 17-26 fC upset, 28-50 fC did not), agrees
with a plain sweep on a latch, its verdict reads both checks of each pattern, the patterns change
D as named, and a node between the rails is struck both ways with the lesser charge kept."""
import pytest

from nutile.bench import seu_cycle as C

from test_seu import OUT, assert_matches_sweep, latch_upset


def _counted(fn):
    calls = []

    def f(q):
        calls.append(q)
        return fn(q)
    return f, calls


def test_monotone_threshold_found_within_the_tolerance():
    for thr in (0.8e-15, 4.4e-15, 7.3e-15, 13.1e-15, 49.0e-15):
        q = C.least_upset(lambda x: x >= thr)
        assert q is not None and thr <= q <= thr + max(C.ABS_TOL, C.REL_TOL * q) + 1e-21, (thr, q)


def test_the_qi_case_upset_only_inside_a_band_is_found_at_its_least():
    """Upset for 17-26 fC and not for 28-50 fC: trying the largest charge first reports no upset;
    the upward scan meets 20 fC and bisects 12 .. 20 fC down to 17."""
    band, calls = _counted(lambda x: 17e-15 <= x <= 26e-15)
    q = C.least_upset(band)
    assert q is not None and 17e-15 <= q <= 17e-15 * (1 + C.REL_TOL) + C.ABS_TOL, q
    assert calls[:4] == list(C.QGRID[:4]), calls            # scanned upwards, stopped at the first upset
    assert all(x <= C.QGRID[3] for x in calls), calls        # nothing above the bracket was tried
    assert not band(C.QGRID[-1])                              # the largest charge alone says: no upset


def test_no_level_upsets_is_no_upset():
    assert C.least_upset(lambda x: False) is None


def test_the_grid_is_scanned_upwards_by_count():
    assert list(C.QGRID) == sorted(C.QGRID) and len(set(C.QGRID)) == len(C.QGRID)
    assert C.QGRID[-1] == 50e-15


def test_search_matches_a_plain_sweep_on_a_latch():
    """The same latch and sweep as the single-time bench's test (the same resolution: the two benches
    share ABS_TOL and REL_TOL)."""
    assert_matches_sweep(C.least_upset(lambda q: latch_upset(q, OUT / "cycle_latch" / "search")), n=30)


@pytest.mark.parametrize("pattern, v, e2, late, wrong", [
    ("held", 0, 0.0, 0.0, False), ("held", 0, 1.2, 0.0, True), ("held", 0, 0.0, 1.2, True),
    ("held", 1, 1.2, 1.2, False), ("held", 1, 0.0, 1.2, True), ("held", 1, 1.2, 0.0, True),
    ("hold", 0, 0.0, 1.2, False), ("hold", 0, 1.2, 1.2, True), ("hold", 0, 0.0, 0.0, True),
    ("hold", 1, 1.2, 0.0, False), ("hold", 1, 0.0, 0.0, True), ("hold", 1, 1.2, 1.2, True),
    ("setup", 0, 0.0, 1.2, False), ("setup", 0, 1.2, 1.2, True), ("setup", 0, 0.0, 0.0, True),
    ("setup", 1, 1.2, 0.0, False), ("setup", 1, 0.0, 0.0, True), ("setup", 1, 1.2, 1.2, True),
    ("sleep", 0, 0.0, 0.0, False), ("sleep", 0, 0.0, 1.2, True), ("sleep", 1, 1.2, 0.0, True)])
def test_verdict_reads_both_checks(pattern, v, e2, late, wrong):
    """Q at E2 must be the stored value, and 20 ps before E3 the value D had at E2: each check
    alone, on each side, makes a wrong Q."""
    assert C.wrong({"qe2": e2, "qlate": late}, "tt", pattern, v) is wrong


@pytest.mark.parametrize("v", [0, 1])
def test_pattern_waves_change_d_as_named(v):
    """held: D = v; hold: v then 1-v; setup: 1-v, then v before E1 and 1-v before E2 (the times
    given); sleep: 1-v with ENABLE high half a period before E1."""
    e1, e2 = C.edges("tt")[1:3]
    w, _ = C.waves("tt", "held", v)
    assert w["d"] == ([0.0], [v])
    w, _ = C.waves("tt", "hold", v, [e1 + 0.4e-9])
    assert w["d"] == ([0.0, e1 + 0.4e-9], [v, 1 - v])
    w, _ = C.waves("tt", "setup", v, [e1 - 0.1e-9, e2 - 0.1e-9])
    assert w["d"] == ([0.0, e1 - 0.1e-9, e2 - 0.1e-9], [1 - v, v, 1 - v])
    w, _ = C.waves("tt", "sleep", v)
    assert w["d"][1] == [v, 1 - v] and w["en"][1] == [0, 1] and w["d"][0][1] == w["en"][0][1] < e1


def test_strike_times_cover_one_period_from_the_edge():
    for corner in ("tt", "ss"):
        ts, p, e = C.strike_times(corner), C.period(corner), C.edges(corner)
        assert len(ts) == C.N_CYCLE and ts[0] == e[1] and abs(ts[-1] + p / C.N_CYCLE - e[2]) < 1e-15
    assert C.period("ss") == 2 * C.period("tt")                # the column's clock: 1 and 0.5 Gb/s


def test_legal_patterns_need_their_d_times():
    with pytest.raises(ValueError, match="D-change"):
        C.waves("tt", "hold", 0)
    with pytest.raises(ValueError, match="D-change"):
        C.waves("tt", "setup", 0, [1e-9])                  # two changes, one time
    with pytest.raises(ValueError, match="order"):
        C.waves("tt", "setup", 0, [2e-9, 1e-9])
    with pytest.raises(ValueError):
        C.waves("tt", "changed", 0, [1e-9])                # the netlist-boundary pattern is gone


# ------------------------------------------------------------------ strike direction
@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_direction_at_a_rail_away_from_it_between_them_both_ways(vdd):
    """Just inside and just past RAIL on each side: one way at a rail, both ways between."""
    r = C.RAIL * vdd
    assert C.directions(vdd, vdd) == ("down",) and C.directions(0.0, vdd) == ("up",)
    assert C.directions(vdd - 0.99 * r, vdd) == ("down",)
    assert C.directions(vdd - 1.01 * r, vdd) == ("down", "up")
    assert C.directions(0.99 * r, vdd) == ("up",)
    assert C.directions(1.01 * r, vdd) == ("down", "up")
    assert C.directions(0.64, vdd) == ("down", "up")         # Z at VDD - Vtn in the pulse window


@pytest.mark.parametrize("order", [0, 1])
def test_least_of_the_directions_both_orders(order):
    qs = [("down", 7.5), ("up", 2.9)] if order == 0 else [("up", 2.9), ("down", 7.5)]
    assert C.least_of(dict(qs)) == (2.9, "up")
    qs = [("down", 2.9), ("up", 7.5)] if order == 0 else [("up", 7.5), ("down", 2.9)]
    assert C.least_of(dict(qs)) == (2.9, "down")
    assert C.least_of({"down": None, "up": 4.0}) == (4.0, "up")      # no upset one way
    assert C.least_of({"down": None, "up": None}) == (None, None)
    assert C.least_of({"down": 3.0, "up": "failed"})[0] == "failed"   # a failed way fails the point
    with pytest.raises(ValueError):
        C.least_of({})


def test_ammeters_sit_in_series_with_every_finger_on_x():
    from nutile.bench import seu_report as S
    text = "\n".join([".subckt ff D CLK X Z VDD VSS",
                      "XM1 X CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u",
                      "XM2 VDD CKB X VDD sg13_lv_pmos w=0.3u l=0.13u",
                      "XM3 X CKB VDD VDD sg13_lv_pmos w=0.3u l=0.13u",
                      "XM4 X Z n1 VSS sg13_lv_nmos w=0.9u l=0.13u",
                      "XM5 QI X VDD VDD sg13_lv_pmos w=0.9u l=0.13u", ".ends ff"])
    out = S.with_ammeters(text, "ff")
    assert "XM1 am_MP1 CLK VDD VDD" in out and "XM2 VDD CKB am_MP1B VDD" in out
    assert "XM3 am_MP1B CKB VDD VDD" in out and "XM4 am_MN1 Z n1 VSS" in out
    assert "XM5 QI X VDD VDD" in out                        # gated by X: not in series
    assert out.index("Vam_MP1B am_MP1B X 0") < out.index(".ends ff")
    with pytest.raises(ValueError, match="MN1"):
        S.with_ammeters(text.replace("XM4 X Z", "XM4 Y Z"), "ff")


# ------------------------------------------------------------------ the bounded search
def test_replay_gives_the_runs_of_the_whole_search():
    for thr in (0.8e-15, 4.4e-15, 13.1e-15, 49.0e-15, None):
        runs = C.replay(thr)
        seen = []
        q = C.least_upset(lambda x: seen.append(x) or (thr is not None and x >= thr))
        assert [r[0] for r in runs] == seen
        assert C.search_state(runs)[2] and C.search_state(runs)[1] == q


class _T:
    def __init__(self, cell):
        self.cell, self.netlist = cell, "extracted"


def _curves(thresholds: dict):
    """Fake curves for _search: {(cell, node, v, pattern): [threshold per strike time (C) or None]};
    every node at a rail (one way), the window the first quarter of the period."""
    out = []
    for (cell, node, v, pat), th in thresholds.items():
        e1 = C.edges("tt")[1]
        ts = [e1 + k * 1e-12 for k in range(len(th))]
        out.append({"cell": cell, "netlist": "extracted", "corner": "tt", "pattern": pat, "node": node, "v": v,
                    "d_times": None, "times": ts, "v_free": [1.2] * len(th), "error": None,
                    "window": [e1 - 50e-12, e1 + 1.5e-12], "_t": _T(cell), "_net": node, "_pk": pat,
                    "_th": th})
    return out


def _serial(curves):
    """A runner for _search that answers each strike from the fake curves' thresholds (the key:
    st|cell|netlist|tag|corner|pattern|node|v|k|way; the job's charge is its ninth item)."""
    def runner(jobs, out, path, label, workers):
        for key, job in jobs.items():
            _, cell, _, _, _, pk, node, v, k, _ = key.split("|")
            c = next(c for c in curves if (c["cell"], c["_pk"], c["node"], c["v"]) == (cell, pk, node, int(v)))
            thr = c["_th"][int(k)]
            out[key] = {"upset": thr is not None and job[8] >= thr}
    return runner


@pytest.mark.parametrize("order", [0, 1])
def test_bounded_search_keeps_every_reported_least_exact(tmp_path, monkeypatch, order):
    """Every group's least (curve and case, the kit's cycle) is the whole search's; points that
    stopped early are brackets that lie above it; fewer runs than searching every point to the end."""
    monkeypatch.setattr(C, "tag", lambda t: "x")
    a = [3.7e-15, 25e-15, 9.1e-15, None]              # window: the first two strike times
    b = [None, None, 14e-15, 2.2e-15]
    th = {("CGCPEFF", "QI", 1, "held"): a if order == 0 else b, ("CGCPEFF", "X", 0, "held"): b if order == 0 else a,
          ("dfrbp", "net6", 1, "held"): [8e-15, 30e-15, None, 5.5e-15]}
    curves = _curves(th)
    cache = {}
    C._search(curves, cache, tmp_path / "cache.json", runner=_serial(curves))
    whole = lambda x: C.least_upset(lambda q: x is not None and q >= x)
    runs = 0
    for c in curves:
        got = [p["down"] for p in c["points"]]
        runs += sum(p["runs"] for p in got)
        for case in ("window", "holding"):
            ks = [k for k in range(len(c["times"])) if C._phase(c, k) == case]
            want = min((whole(c["_th"][k]) for k in ks if c["_th"][k] is not None), default=None)
            exact = [got[k]["q"] for k in ks if got[k]["status"] == "ok"]
            assert (min(exact) if exact else None) == (None if want is None else round(want * 1e15, 4))
            for k in ks:
                if got[k]["status"] == "bound":
                    assert want is not None and got[k]["lo"] >= round(want * 1e15, 4) - 1e-9
    assert runs < sum(len(C.replay(x)) for c in curves for x in c["_th"])
