"""The strike-time bench (nutile.bench.seu_cycle): its search finds the least upsetting charge where
the upset is not monotone in the charge (the QI case: 17-26 fC upset, 28-50 fC did not), agrees
with a plain sweep on a latch, and its verdict reads both checks of each pattern."""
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
    ("changed", 0, 0.0, 1.2, False), ("changed", 0, 1.2, 1.2, True), ("changed", 0, 0.0, 0.0, True),
    ("changed", 1, 1.2, 0.0, False), ("changed", 1, 0.0, 0.0, True), ("changed", 1, 1.2, 1.2, True),
    ("sleep", 0, 0.0, 0.0, False), ("sleep", 0, 0.0, 1.2, True), ("sleep", 1, 1.2, 0.0, True)])
def test_verdict_reads_both_checks(pattern, v, e2, late, wrong):
    """Q at E2 must be the stored value, and 20 ps before E3 the value D had at E2: each check
    alone, on each side, makes a wrong Q."""
    assert C.wrong({"qe2": e2, "qlate": late}, "tt", pattern, v) is wrong


def test_strike_times_cover_one_period_from_the_edge():
    for corner in ("tt", "ss"):
        ts, p, e = C.strike_times(corner), C.period(corner), C.edges(corner)
        assert len(ts) == C.N_CYCLE and ts[0] == e[1] and abs(ts[-1] + p / C.N_CYCLE - e[2]) < 1e-15
    assert C.period("ss") == 2 * C.period("tt")                # the column's clock: 1 and 0.5 Gb/s


def test_changed_pattern_needs_its_hold_step():
    with pytest.raises(ValueError, match="D-change"):
        C.waves("tt", "changed", 0)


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
