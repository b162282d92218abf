"""The flip-flop's pulse window and sharp-edge hold (nutile.bench.window, reports/window.md): the
judges one step past and inside each limit, one capture or node failing while the rest pass, the
worst values on unequal inputs in both orders; the decks (the sharp clock at the pin, the reference
copy with D held); nutile targets' two rows read from the report and from planted copies of it;
and the report checked by a second bench (tests/window_recheck.py: its own reader and deck) on
every row, with planted copies of its results that must fail."""
import copy
import json
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

import window_recheck as R
from nutile import targets as T
from nutile.bench import ff
from nutile.bench import window as W
from nutile.bench.corners import CORNERS
from nutile.column import spec

from conftest import BUILD, jobs

WORK = BUILD / "window_recheck"
PS = 1e-12


# ------------------------------------------------------------------ judges
def cap(edge=1, width=300, high=500, settle=200, captured=True, d_edge="rise"):
    return {"edge": edge, "new": 1, "d_edge": d_edge, "setup": 0.0, "clk_rise": 1000 * PS,
            "ckb_fall": (1000 + width) * PS, "clk_fall": (1000 + high) * PS, "captured": captured,
            "settle": settle * PS if captured else None}


def four(**one):
    """Four passing captures, the third with `one`'s changes."""
    return [cap(edge=1 + k % 2, **(one if k == 2 else {})) for k in range(4)]


def test_window_passes_inside_limits():
    j = W.judge_window(four())
    assert j["ok"] and j["reasons"] == []


@pytest.mark.parametrize("width,ok", [(0.8 * 500 * 1.01, False), (0.8 * 500 * 0.99, True)])
def test_window_too_long_one_step(width, ok):
    """CKB falls just past / just inside spec.WINDOW_END_MAX of CLK's high time in one capture."""
    j = W.judge_window(four(width=width, settle=100))
    assert j["ok"] is ok, j
    assert ok or "x CLK high" in j["reasons"][0]


@pytest.mark.parametrize("width,ok", [(1.2 * 200 * 0.99, False), (1.2 * 200 * 1.01, True)])
def test_window_too_short_one_step(width, ok):
    """The window just under / just over (1 + spec.WINDOW_SETTLE_MARGIN) x the settle time."""
    assert spec.WINDOW_SETTLE_MARGIN == 0.2
    j = W.judge_window(four(width=width, settle=200))
    assert j["ok"] is ok, j
    assert ok or "x settle" in j["reasons"][0]


def test_window_capture_lost_fails():
    j = W.judge_window(four(captured=False))
    assert not j["ok"] and j["least_settle"] is None and any("capture lost" in r for r in j["reasons"])


def test_window_limits_are_the_spec():
    assert spec.WINDOW_END_MAX == 0.8
    # the judge reads spec.py unless told otherwise: an explicit looser limit passes what spec fails
    caps = four(width=0.85 * 500, settle=100)
    assert not W.judge_window(caps)["ok"]
    assert W.judge_window(caps, end_max=0.9)["ok"]


@pytest.mark.parametrize("order", [0, 1])
def test_window_worst_values_both_orders(order):
    a, b = cap(edge=1, width=300, settle=200), cap(edge=2, width=350, high=500, settle=150)
    j = W.judge_window([a, b] if order == 0 else [b, a])
    assert j["worst_end"] == pytest.approx(350 / 500)           # the greatest
    assert j["least_settle"] == pytest.approx(300 / 200)        # the least (350/150 = 2.33 is greater)
    assert j["width"] == [pytest.approx(300 * PS), pytest.approx(350 * PS)]


def test_window_bad_input_raises():
    with pytest.raises(ValueError):
        W.judge_window([])
    with pytest.raises(ValueError):
        W.judge_window([cap(width=-1)])


def hold(qi=0.0, x=0.0, z=0.0, captured=False, vdd=1.2):
    return {"d_edge": "rise", "hold": 0.4e-9, "clk_slew": 24e-12, "captured": captured,
            "disturb": {"qi": qi * vdd, "x": x * vdd, "z": z * vdd}}


@pytest.mark.parametrize("node", W.STORAGE)
@pytest.mark.parametrize("f,ok", [(0.1 * 1.11, False), (0.1 * 0.89, True), (0.1 * 1.01, False)])
def test_hold_one_node_one_step(node, f, ok):
    """One node just past / inside spec.HOLD_DISTURB_MAX while the others sit at half of it."""
    vals = {n: 0.05 for n in W.STORAGE}
    vals[node] = f
    j = W.judge_hold(hold(**vals), 1.2)
    assert j["ok"] is ok, j
    assert ok or j["reasons"] == [f"{node.upper()} moved {f:.2f} VDD"]


def test_hold_captured_fails_alone():
    j = W.judge_hold(hold(captured=True), 1.2)
    assert not j["ok"] and j["reasons"] == ["captured"]


@pytest.mark.parametrize("order", [0, 1])
def test_hold_worst_both_orders(order):
    vals = dict(zip(W.STORAGE, (0.02, 0.07) if order == 0 else (0.07, 0.02)))
    vals[W.STORAGE[2]] = 0.01
    j = W.judge_hold(hold(**vals), 1.2)
    assert j["worst"][0] == (W.STORAGE[1] if order == 0 else W.STORAGE[0])
    assert j["worst"][1] == pytest.approx(0.07)


def test_hold_missing_node_raises():
    h = hold()
    del h["disturb"]["z"]
    with pytest.raises(ValueError):
        W.judge_hold(h, 1.2)


# ------------------------------------------------------------------ decks
DUT = ff.cgcpeff()


def test_window_deck_drives_clk_through_its_driver():
    d = W.deck(DUT, "tt", "setup", 0, [1.0e-9, 2.0e-9], [])
    assert re.search(r"^Xdrv_clk clk_src clk vdrv drv$", d, re.M)
    assert re.search(r"^Xdut d clk en q qn vdut 0 nutile_cgcpeff_1$", d, re.M)
    assert "Xref" not in d


@pytest.mark.parametrize("corner", W.RUN_CORNERS)
def test_hold_deck_sharp_clock_and_reference(corner):
    d = W.deck(DUT, corner, "hold", 1, [1.5e-9], [], sharp=True)
    assert not re.search(r"^Xdrv_clk ", d, re.M)
    src = re.search(r"^Vclk clk 0 PWL\((.*)\)$", d, re.M).group(1).split()
    pts = [(float(a), float(b)) for a, b in zip(src[::2], src[1::2])]
    vdd = CORNERS[corner].vdd
    rises = [(t1 - t0) for (t0, v0), (t1, v1) in zip(pts, pts[1:]) if v0 == 0 and v1 == pytest.approx(vdd)]
    assert rises and all(r == pytest.approx(spec.HOLD_SHARP_EDGE) for r in rises)
    assert rises[0] == pytest.approx(spec.HOLD_SHARP_EDGE) and pts[1][0] == pytest.approx(W.edges(corner)[0])
    assert re.search(r"^Xref dref clk en qref qnref vdut 0 nutile_cgcpeff_1$", d, re.M)
    # D of the reference held at v = 1, D of the cell changing once, to 0
    assert re.search(rf"^Vdref dref_src 0 PWL\(0\.0000e\+00 {vdd:.4g}\)$", d, re.M)
    assert re.search(rf"^Vd d_src 0 PWL\(0\.0000e\+00 {vdd:.4g} 1\.5000e-09 {vdd:.4g} \S+ 0\)$", d, re.M)


def test_periods_are_the_column_clock():
    assert W.period("tt") == pytest.approx(1 / spec.SLICE_RATE["tt"])
    assert W.period("ss") == pytest.approx(1 / spec.SLICE_RATE["ss"])
    assert W.period("ff") == pytest.approx(1 / spec.SLICE_RATE["tt"])


# ------------------------------------------------------------------ nutile targets' rows
def synthetic(corner_bad=None, **bad):
    """Results rows of every corner passing, except `corner_bad`, whose first capture / hold row takes `bad`."""
    width, high, settle, disturb = 300, 500, 200, 0.05
    rows = []
    for corner in W.RUN_CORNERS:
        vdd = CORNERS[corner].vdd
        for v in (0, 1):
            caps = [cap(edge=1, width=width, high=high, settle=settle), cap(edge=2, width=width, high=high, settle=settle)]
            h = hold(qi=disturb, x=disturb, z=disturb, vdd=vdd)
            if corner == corner_bad and v == 0:
                params = dict(width=width, high=high, settle=settle)
                params.update({k: bad[k] for k in ("width", "high", "settle", "captured") if k in bad})
                caps[0] = cap(edge=1, **params)
                if "qi" in bad or "hold_captured" in bad:
                    h = hold(qi=bad.get("qi", disturb), x=disturb, z=disturb, captured=bad.get("hold_captured", False),
                             vdd=vdd)
            h["d_src"] = [1e-9]
            rows.append({"kind": "window", "netlist": "extracted", "corner": corner, "v": v,
                         "result": {"d_src": [1e-9, 2e-9], "captures": caps}})
            rows.append({"kind": "hold", "netlist": "extracted", "corner": corner, "v": v, "result": h})
    return rows


def root_with(tmp_path, text):
    (tmp_path / "reports").mkdir(exist_ok=True)
    (tmp_path / "reports" / "window.md").write_text(text)
    return tmp_path


def test_targets_read_the_committed_report():
    """The rows name exactly the corners reports/window.md gives as failing (none: no row)."""
    md = R.REPORT.read_text()
    verdict = {r[1]: r[5] for r in R._rows(md, "| netlist | corner | window (ps) |")}
    hold_bad = sorted({r[1] for r in R._rows(md, "| netlist | corner | stored | D edge | Liberty hold") if r[10] != "pass"})
    win = T.pulse_window()
    assert len(win) == (1 if any(v != "pass" for v in verdict.values()) else 0)
    if win:
        assert sorted(c for c in W.RUN_CORNERS if f"{c}: " in win[0].measured) == \
            sorted(c for c, v in verdict.items() if v != "pass")
    hold = T.sharp_hold()
    assert len(hold) == (1 if hold_bad else 0)
    if hold:
        assert sorted({c for c in W.RUN_CORNERS if re.search(rf"(^|; ){c} stored", hold[0].measured)}) == hold_bad


def test_targets_all_pass_no_row(tmp_path):
    root = root_with(tmp_path, W.report(synthetic()))
    assert T.pulse_window(root) == [] and T.sharp_hold(root) == []


@pytest.mark.parametrize("corner", W.RUN_CORNERS)
@pytest.mark.parametrize("bad,term", [({"width": 401}, "x CLK high"), ({"width": 239, "settle": 200}, "x settle"),
                                      ({"captured": False}, "capture lost")])
def test_targets_window_one_corner_fails(tmp_path, corner, bad, term):
    """One capture of one corner one ps past a limit (the report's integer ps), the rest passing."""
    root = root_with(tmp_path, W.report(synthetic(corner_bad=corner, **bad)))
    rows = T.pulse_window(root)
    assert len(rows) == 1 and rows[0].measured.startswith(f"{corner}: ") and term in rows[0].measured
    assert [c for c in W.RUN_CORNERS if f"{c}:" in rows[0].measured] == [corner]
    assert T.sharp_hold(root) == []


@pytest.mark.parametrize("bad", [{"width": 400}, {"width": 240, "settle": 200}])
def test_targets_window_at_the_limit_passes(tmp_path, bad):
    root = root_with(tmp_path, W.report(synthetic(corner_bad="ss", **bad)))
    assert T.pulse_window(root) == []


@pytest.mark.parametrize("corner", W.RUN_CORNERS)
@pytest.mark.parametrize("bad,ok", [({"qi": 0.111}, False), ({"qi": 0.089}, True), ({"qi": 0.101}, False),
                                    ({"hold_captured": True}, False)])
def test_targets_hold_one_corner(tmp_path, corner, bad, ok):
    root = root_with(tmp_path, W.report(synthetic(corner_bad=corner, **bad)))
    rows = T.sharp_hold(root)
    assert (rows == []) is ok
    if not ok:
        assert rows[0].measured.startswith(f"{corner} stored 0")
    assert T.pulse_window(root) == []


def test_targets_report_claiming_pass_is_an_error(tmp_path):
    text = W.report(synthetic(corner_bad="tt", width=450))
    text = re.sub(r"^(\| extracted \| tt \| [^|]*\| [^|]*\| [^|]*\| )FAIL: [^|]*\|$", r"\1pass |", text, flags=re.M)
    with pytest.raises(T.TargetError, match="reported pass"):
        T.pulse_window(root_with(tmp_path, text))
    text = W.report(synthetic(corner_bad="ff", qi=0.2))
    text = re.sub(r"FAIL: QI moved 0.20 VDD \|$", "pass |", text, flags=re.M)
    with pytest.raises(T.TargetError, match="reported pass"):
        T.sharp_hold(root_with(tmp_path, text))


@pytest.mark.parametrize("damage", ["no report", "no section", "garbled number", "corner missing", "hold row missing"])
def test_targets_damaged_report_fails(tmp_path, damage):
    text = W.report(synthetic())
    if damage == "no report":
        root = tmp_path
    else:
        if damage == "no section":
            text = text.replace("## Window verdict per corner", "## Verdicts")
        elif damage == "garbled number":
            text = re.sub(r"^(\| extracted \| ss \| 0 \| E1 \| rise \| 0 \| )300 ", r"\1three hundred ", text, flags=re.M)
        elif damage == "corner missing":
            text, n = re.subn(r"^\| extracted \| ff \| \d+ \.\. \d+ \|[^\n]*\n", "", text, flags=re.M)
            assert n == 1
        elif damage == "hold row missing":
            text = re.sub(r"^\| extracted \| tt \| 1 \| rise [^\n]*\n", "", text, flags=re.M)
        root = root_with(tmp_path, text)
    fn = T.sharp_hold if damage == "hold row missing" else T.pulse_window
    with pytest.raises(T.TargetError):
        fn(root)


def test_targets_failed_run_is_not_measured(tmp_path):
    rows = synthetic()
    rows[4]["result"] = {"error": "ngspice did not converge"}      # window ss 0
    out = T.pulse_window(root_with(tmp_path, W.report(rows)))
    assert len(out) == 1 and "not measured: ss" in out[0].measured


# ------------------------------------------------------------------ the second bench
@pytest.fixture(scope="module")
def data():
    return R.read()


def test_report_is_the_results_file(data):
    assert R.compare_md(data, R.REPORT.read_text()) == []


@pytest.mark.parametrize("damage", ["row missing", "capture missing", "settle missing", "garbled"])
def test_results_damaged_fail(tmp_path, damage):
    raw = json.loads(R.RESULTS.read_text())
    if damage == "row missing":
        raw["rows"] = raw["rows"][1:]
    elif damage == "capture missing":
        w = next(r for r in raw["rows"] if r["kind"] == "window")
        w["result"]["captures"] = w["result"]["captures"][:1]
    elif damage == "settle missing":
        w = next(r for r in raw["rows"] if r["kind"] == "window")
        del w["result"]["captures"][0]["settle"]
    p = tmp_path / "window.json"
    p.write_text("{not json" if damage == "garbled" else json.dumps(raw))
    with pytest.raises(R.RecheckError):
        R.read(p)


@pytest.mark.parametrize("damage", ["window doubled", "edges exchanged", "hold moved halved", "verdict pass"])
def test_report_damage_is_caught(data, damage):
    md = R.REPORT.read_text()
    d = copy.deepcopy(data)
    w = next(r for r in d["rows"] if r["kind"] == "window" and r["corner"] == "tt")
    h = next(r for r in d["rows"] if r["kind"] == "hold" and r["corner"] == "ss")
    if damage == "window doubled":
        c = w["result"]["captures"][0]
        c["ckb_fall"] = c["clk_rise"] + 2 * (c["ckb_fall"] - c["clk_rise"])
    elif damage == "edges exchanged":
        a, b = w["result"]["captures"]
        a["d_edge"], b["d_edge"] = b["d_edge"], a["d_edge"]
    elif damage == "hold moved halved":
        h["result"]["disturb"]["qi"] /= 2
    elif damage == "verdict pass":
        md = re.sub(r"^(\| extracted \| ss \| 1 \| fall \|.*\| )FAIL: [^|]*\|$", r"\1pass |", md, flags=re.M)
    assert R.compare_md(d, md) != []


def test_every_row_rechecked(data, cells_dir):
    """Every row of the results file re-simulated by the second bench agrees with it."""
    net = R.netlist(cells_dir, WORK)
    with ProcessPoolExecutor(jobs()) as ex:
        bad = list(ex.map(R.recheck, [data] * len(data["rows"]), data["rows"], [cells_dir] * len(data["rows"]),
                          [WORK] * len(data["rows"]), [net] * len(data["rows"])))
    assert [b for b in bad if b] == []


@pytest.mark.parametrize("plant", ["window doubled", "capture flipped", "hold moved doubled", "hold captured flipped"])
def test_recheck_catches_planted_results(data, cells_dir, plant):
    """A row of the results file planted wrong: the second bench's run differs from it."""
    d = copy.deepcopy(data)
    kind = "window" if plant.startswith(("window", "capture")) else "hold"
    row = next(r for r in d["rows"] if r["kind"] == kind and r["corner"] == "tt" and r["v"] == 0)
    res = row["result"]
    if plant == "window doubled":
        c = res["captures"][0]
        c["ckb_fall"] = c["clk_rise"] + 2 * (c["ckb_fall"] - c["clk_rise"])
    elif plant == "capture flipped":
        res["captures"][0]["captured"] = not res["captures"][0]["captured"]
    elif plant == "hold moved doubled":
        res["disturb"]["qi"] = 2 * res["disturb"]["qi"] + 0.1 * CORNERS["tt"].vdd
    else:
        res["captured"] = not res["captured"]
    bad = R.recheck(d, row, cells_dir, WORK / plant.replace(" ", "_"))
    assert bad and not any("did not" in b or "failed" in b for b in bad), bad


# ------------------------------------------------------------------ the designed width
def test_width_not_stated_is_a_row(monkeypatch):
    monkeypatch.delattr(spec, "WINDOW_WIDTH", raising=False)
    rows = T.window_width()
    assert len(rows) == 1 and rows[0].measured.startswith("not stated")


@pytest.mark.parametrize("corner", W.RUN_CORNERS)
@pytest.mark.parametrize("width,ok", [(300 * 1.11, False), (300 * 0.89, False), (300 * 1.09, True), (300 * 0.91, True)])
def test_width_one_corner_one_step(tmp_path, monkeypatch, corner, width, ok):
    """One capture of one corner 11 % past the stated width +- 10 % on each side fails, 9 % passes
    (the report's integer ps)."""
    monkeypatch.setattr(spec, "WINDOW_WIDTH", {c: 300e-12 for c in W.RUN_CORNERS}, raising=False)
    monkeypatch.setattr(spec, "WINDOW_WIDTH_TOL", 0.10, raising=False)
    root = root_with(tmp_path, W.report(synthetic(corner_bad=corner, width=round(width))))
    rows = T.window_width(root)
    assert (rows == []) is ok
    if not ok:
        assert rows[0].measured.startswith(f"{corner}: ") and rows[0].measured.count("ps against") == 1


@pytest.mark.parametrize("order", [0, 1])
def test_width_least_and_greatest_both_orders(tmp_path, monkeypatch, order):
    """A corner with one capture short and one long: both ends reported in their places."""
    monkeypatch.setattr(spec, "WINDOW_WIDTH", {c: 300e-12 for c in W.RUN_CORNERS}, raising=False)
    monkeypatch.setattr(spec, "WINDOW_WIDTH_TOL", 0.10, raising=False)
    rows = synthetic()
    caps = rows[0]["result"]["captures"]
    caps[0], caps[1] = (cap(edge=1, width=250), cap(edge=2, width=350)) if order == 0 else \
        (cap(edge=1, width=350), cap(edge=2, width=250))
    out = T.window_width(root_with(tmp_path, W.report(rows)))
    assert out[0].measured == "tt: 250 .. 350 ps against 300 ps +- 10 %"


# ------------------------------------------------------------------ a deliberate bug in a copy
WORST_CHECK = """
from nutile.bench import window as W
def c(edge, width, high, settle):
    return {"edge": edge, "d_edge": "rise", "clk_rise": 0.0, "ckb_fall": width * 1e-12, "clk_fall": high * 1e-12,
            "captured": True, "settle": settle * 1e-12}
for caps in ([c(1, 300, 500, 200), c(2, 350, 500, 150)], [c(2, 350, 500, 150), c(1, 300, 500, 200)]):
    j = W.judge_window(caps)
    assert abs(j["worst_end"] - 0.7) < 1e-9, ("worst_end", j["worst_end"])
    assert abs(j["least_settle"] - 1.5) < 1e-9, ("least_settle", j["least_settle"])
"""


def test_worst_check_passes_on_the_product():
    exec(WORST_CHECK, {})


def test_worst_check_catches_least_for_greatest(tmp_path):
    """tests/patches/window_worst_end_least.patch (the greatest ratio taken as the least) on a copy:
    the same check fails there."""
    from patching import patched_copy, run_patched
    copy = patched_copy("window_worst_end_least", tmp_path / "copy")
    p = run_patched(copy, WORST_CHECK)
    assert p.returncode != 0 and "AssertionError: ('worst_end', 0.6" in p.stderr, p.stderr
