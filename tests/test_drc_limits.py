"""DRC one manufacturing grid past every rule nutile draws at.

The cases come from nutile.tech.rules.USED (tests/drc_limits.py: one maker per deck rule, its value
read from the kit's JSON): for each rule, and for each deck rule it stands for (Mn_a: M2.a and M3.a),
a copy of a real built cell with the rule's dimension exactly at the rule must be clean in the kit's
DRC, and a copy one manufacturing grid past it must fail under the deck rule's name, with no other
rule than those its case lists (and why). Cases are named key:deck (Vn_c1:M3.c1). How each case is
made (Case.how: the cell drawn at the rule, set in a copy, or a probe shape) and where (Case.note)
is in tests/drc_limits.py. One session fixture (`drclim`, tests/conftest.py) builds every copy and
runs the kit's DRC on them side by side, one batch per worker process (one run, one KLayout thread
each; tests/drc_batch.py, tested in tests/test_drc_batch.py); the tests judge the results.

A case that does not behave stays in, listed in tests/misses.json with what it does and why; its test checks
that it still does exactly that, so a miss that gets fixed fails until it is taken off the list."""
import json
from pathlib import Path

import klayout.rdb as rdb
import pytest

from conftest import jobs
from drc_limits import AT_CELL, deck_names, judge, make_cases, run_copies
from nutile.tech.rules import USED
from nutile.verify.drc import DrcError, DrcResult

CASES = make_cases()
IDS = [cid for case in CASES.values() for cid in case.ids()]

# deck rules of USED's keys for which no copy can be made: {key:deck: why}
NO_CASE: dict[str, str] = {}

def _misses() -> dict[str, tuple[frozenset, str]]:
    """{copy id: (the rules the kit's report holds for it, why)}: this file's entries of
    tests/misses.json, the list `nutile targets` prints."""
    doc = json.loads((Path(__file__).parent / "misses.json").read_text())
    return {m["case"]: (frozenset(m["data"]["rules"]), m["why"]) for m in doc["misses"]
            if m["test"] == "tests/test_drc_limits.py"}


# copies that do not behave, each with what it does and why (kept in tests/misses.json)
MISSES = _misses()


def test_every_rule_of_used_has_a_case_or_a_reason():
    """Each deck rule of each USED key (but grid) has a case or a written reason."""
    want = {f"{k}:{d}" for k in USED if k != "grid" for d in deck_names(k)}
    assert not set(CASES) & set(NO_CASE), set(CASES) & set(NO_CASE)
    assert set(CASES) | set(NO_CASE) == want, (
        f"no case and no reason: {sorted(want - set(CASES) - set(NO_CASE))}; "
        f"not a deck rule of USED: {sorted((set(CASES) | set(NO_CASE)) - want)}")
    assert all(NO_CASE.values())
    assert {c.key for c in CASES.values()} | {n.split(":")[0] for n in NO_CASE} == set(USED) - {"grid"}


def test_misses_are_cases_with_reasons():
    assert set(MISSES) <= set(IDS), sorted(set(MISSES) - set(IDS))
    assert all(why for _, why in MISSES.values())


def test_every_case_has_an_at_and_a_past_copy():
    for case in CASES.values():
        assert "at" in case.edits and any(v.startswith("past") for v in case.edits), case.key
        assert set(case.edits) == set(case.expect), case.key
        assert set(case.extras) <= set(case.edits) - {"at"}, case.key


def test_deck_names():
    """A key's deck rules: those USED's words name in brackets, else the key with a dot."""
    assert deck_names("M1_b") == ("M1.b",) and deck_names("pSD_c1") == ("pSD.c1",)
    assert deck_names("LU_b") == ("LU.b",) and deck_names("Gat_d") == ("Gat.d",)
    assert deck_names("Mn_a") == ("M2.a", "M3.a") and deck_names("Mn_b") == ("M2.b", "M3.b")
    assert deck_names("Mn_c") == ("M2.c", "M3.c") and deck_names("Mn_d") == ("M2.d", "M3.d")
    assert deck_names("Vn_a") == ("V2.a",) and deck_names("Vn_b") == ("V2.b",)
    assert deck_names("Vn_c") == ("V2.c",)
    assert deck_names("Vn_c1") == ("V2.c1", "M2.c1", "M3.c1")
    # one case per deck rule, each rule under one key only, its value the key's
    decks = [c.deck for c in CASES.values()]
    assert len(decks) == len(set(decks)), decks
    assert CASES["Mn_c:M2.c"].key == "Mn_c" and CASES["Vn_c1:M2.c1"].key == "Vn_c1"


@pytest.mark.parametrize("cid", IDS)
def test_copy(drclim, cid):
    built, drawn, results = drclim
    name, variant = cid.split("-", 1)
    case, b = CASES[name], built[cid]
    # the copy holds what its case says: measured back from the written GDS
    assert b.measured == b.expect, f"{cid}: the copy measures {b.measured}, it is built for {b.expect}"
    at = built[f"{name}-at"].expect
    if case.how == AT_CELL:
        assert drawn[name] == at, f"{name}: the cell is no longer drawn at the rule ({drawn[name]}, rule {at})"
    else:
        assert drawn[name] != at, f"{name}: the cell is now drawn at the rule ({at}); make the case {AT_CELL!r}"
    ok, fired = judge(case, variant, results[cid])
    want = "no violation" if variant == "at" else sorted({case.deck} | set(case.extras.get(variant, {})))
    if cid in MISSES:
        was, why = MISSES[cid]
        assert not ok and fired == set(was), (
            f"listed miss {cid} now gives {sorted(fired)} (listed: {sorted(was)}; wanted: {want}): "
            f"take it off tests/misses.json if it behaves")
    else:
        assert ok, f"{cid}: the kit's DRC reports {sorted(fired)}; wanted {want} ({case.note})"


def test_rule_names_are_categories_of_the_kits_report(drclim):
    """Every case's rule name is a rule the kit's merged report holds (a name the decks never
    write could not fail)."""
    _, _, results = drclim
    res = results["Gat_a:Gat.a-at"]                 # nutile_inv_1 unchanged
    assert not isinstance(res, BaseException), res
    db = rdb.ReportDatabase("")
    db.load(str(next(Path(res.rundir).glob("*_full.lyrdb"))))
    cats = {c.name() for c in db.each_category()}
    assert sorted(c.deck for c in CASES.values() if c.deck not in cats) == []


# ---------------------------------------------------------------- the machinery itself


def test_runner_never_counts_an_unreadable_run_as_a_pass(tmp_path):
    """An empty file, a file that is no GDS, and a missing file: each run is an error that the
    judge raises, for an at copy and a past copy alike, never a clean result."""
    empty, junk, missing = tmp_path / "empty.gds", tmp_path / "junk.gds", tmp_path / "missing.gds"
    empty.write_bytes(b"")
    junk.write_text("not a GDS file\n" * 20)
    res = run_copies({"empty": empty, "junk": junk, "missing": missing}, tmp_path / "drc", jobs())
    assert set(res) == {"empty", "junk", "missing"}
    case = CASES["M1_b:M1.b"]
    for cid, r in res.items():
        assert isinstance(r, DrcError), f"{cid}: {r}"
        for variant in ("at", "past"):
            with pytest.raises(DrcError):
                judge(case, variant, r)


def _res(errors):
    return DrcResult("copy.gds", errors, "rundir")


def test_judge_on_made_up_reports():
    """The verdicts on reports written here: Cnt_e's past copy lists Gat.d as its one extra."""
    case = CASES["Cnt_e:Cnt.e"]
    assert case.extras["past"].keys() == {"Gat.d"}
    assert judge(case, "at", _res({})) == (True, set())
    assert judge(case, "at", _res({"M1.b": 1}))[0] is False                       # at copy not clean
    assert judge(case, "past", _res({"Cnt.e": 1, "Gat.d": 2})) == (True, {"Cnt.e", "Gat.d"})
    assert judge(case, "past", _res({}))[0] is False                              # past copy clean
    assert judge(case, "past", _res({"Gat.d": 1}))[0] is False                    # only the extra
    assert judge(case, "past", _res({"Cnt.e": 1}))[0] is False                    # a listed extra missing
    assert judge(case, "past", _res({"Cnt.e": 1, "Gat.d": 1, "M1.b": 1}))[0] is False   # an unlisted one
