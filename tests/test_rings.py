"""nutile.verify.rings on drawn rings: a p ring (p+ tie outside NWell) around an n+ diffusion and an
n ring (n+ tie in NWell) around a p+ diffusion, intact, and copies damaged one way each: the ring
opened by one grid (5 nm), one side one grid narrower than claimed, a gap claimed one grid off
either way, a claim around a diffusion the ring does not enclose, the wrong kind; a GDS, a claim
or a label missing cannot be judged. The flip-flop's rings: tests/test_guard_rings.py."""
import json
import re

import klayout.db as db
import pytest

from nutile.draw.shapes import Canvas, write_gds
from nutile.verify import rings

GRID = 5
W, GAP = 300, 700            # the drawn ring's width and its gap to the diffusion (nm)


def _ring(cv, x0, y0, x1, y1, w, implant, right_w=None, slot=0):
    """A rectangular ring of Activ (and `implant` over it, if any), outer box (x0, y0)-(x1, y1);
    `right_w`: another width for the right side; `slot`: a cut of that height in the right side."""
    rw = w if right_w is None else right_w
    sides = [(x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0, x0 + w, y1)]
    ym = (y0 + y1) // 2
    if slot:
        sides += [(x1 - rw, y0, x1, ym), (x1 - rw, ym + slot, x1, y1)]
    else:
        sides.append((x1 - rw, y0, x1, y1))
    for b in sides:
        cv.box("Activ", *b)
        if implant:
            cv.box(implant, *b)


def _draw(path, kind="p", **ring):
    """The cell T: a ring of `kind` around diffusion X (1000..2000 x 1000..1500 nm), and a second
    diffusion Y outside it."""
    cv = Canvas("T")
    if kind == "p":
        _ring(cv, 0, 0, 3000, 2500, W, "pSD", **ring)
        diff_implant = None
    else:
        cv.box("NWell", -600, -600, 3600, 3100)
        _ring(cv, 0, 0, 3000, 2500, W, None, **ring)
        diff_implant = "pSD"
    diffs = (("X", (1000, 1000, 2000, 1500)), ("Y", (4500, 1000, 5500, 1500)))
    for name, box in diffs:
        cv.box("Activ", *box)
        if diff_implant and name == "X":
            cv.box(diff_implant, *box)
    cv.merge("Activ", "pSD")                # (merging clears a layer's texts: labels after it)
    for name, box in diffs:
        cv.text("Activ", name, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
    write_gds(cv.ly, path)
    return path


def _claim(kind="p", net="X", width=W, gap=GAP):
    return [{"net": net, "kind": kind, "width_nm": width, "gap_nm": gap}]


@pytest.mark.parametrize("kind", ["p", "n"])
def test_intact_ring_is_measured_as_drawn(tmp_path, kind):
    g = _draw(tmp_path / "t.gds", kind)
    assert rings.measure(g, "T", _claim(kind)) == {"X": {"kind": kind, "width_nm": W, "gap_nm": GAP}}
    assert rings.check(g, "T", _claim(kind)) == []


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_opened_by_one_grid_fails(tmp_path, kind):
    g = _draw(tmp_path / "t.gds", kind, slot=GRID)
    got = rings.check(g, "T", _claim(kind))
    assert len(got) == 1 and f"no closed {kind} ring" in got[0], got


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_one_grid_narrower_than_claimed_fails(tmp_path, kind):
    g = _draw(tmp_path / "t.gds", kind, right_w=W - GRID)
    got = rings.check(g, "T", _claim(kind))
    assert got == [f"T: X: ring width {W - GRID} nm measured, {W} nm claimed"], got


@pytest.mark.parametrize("delta", [-GRID, GRID])
def test_gap_claimed_one_grid_off_fails(tmp_path, delta):
    g = _draw(tmp_path / "t.gds")
    got = rings.check(g, "T", _claim(gap=GAP + delta))
    assert got == [f"T: X: ring gap {GAP} nm measured, {GAP + delta} nm claimed"], got


@pytest.mark.parametrize("delta", [-GRID, GRID])
def test_width_claimed_one_grid_off_fails(tmp_path, delta):
    g = _draw(tmp_path / "t.gds")
    got = rings.check(g, "T", _claim(width=W + delta))
    assert got == [f"T: X: ring width {W} nm measured, {W + delta} nm claimed"], got


def test_ring_claimed_around_a_diffusion_it_does_not_enclose_fails(tmp_path):
    """Y lies beside the ring; X, which it encloses, still passes beside it."""
    g = _draw(tmp_path / "t.gds")
    got = rings.check(g, "T", _claim() + _claim(net="Y"))
    assert len(got) == 1 and got[0].startswith("T: Y: no closed p ring"), got


@pytest.mark.parametrize("drawn, claimed", [("p", "n"), ("n", "p")])
def test_ring_of_the_other_kind_fails(tmp_path, drawn, claimed):
    """A claim of the other kind looks for the net's diffusion of the other polarity (a p ring
    guards n+, an n ring p+), which the drawing does not have: it cannot be judged."""
    g = _draw(tmp_path / "t.gds", drawn)
    pol = "n+" if claimed == "p" else "p+"
    with pytest.raises(rings.RingError, match=re.escape(f"no {pol} source/drain diffusion labelled 'X'")):
        rings.check(g, "T", _claim(claimed))


def test_least_width_is_bisected_to_the_nm():
    for w in (5, 160, 295, 300, 1001):
        assert rings.least_width(db.Polygon(db.Box(0, 0, w, 4000))) == w


def test_what_cannot_be_judged_raises(tmp_path):
    g = _draw(tmp_path / "t.gds")
    with pytest.raises(rings.RingError, match="no such GDS"):
        rings.check(tmp_path / "none.gds", "T", _claim())
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a layout\x00" * 8)
    with pytest.raises(rings.RingError, match="not a readable GDS"):
        rings.check(bad, "T", _claim())
    with pytest.raises(rings.RingError, match="no cell"):
        rings.check(g, "U", _claim())
    with pytest.raises(rings.RingError, match="no ring claims"):
        rings.check(g, "T", [])
    with pytest.raises(rings.RingError, match="without gap_nm"):
        rings.check(g, "T", [{"net": "X", "kind": "p", "width_nm": W}])
    with pytest.raises(rings.RingError, match="ring kind"):
        rings.check(g, "T", _claim(kind="q"))
    with pytest.raises(rings.RingError, match=re.escape("no n+ source/drain diffusion labelled 'Z'")):
        rings.check(g, "T", _claim(net="Z"))


def test_command_line(tmp_path, capsys):
    g = _draw(tmp_path / "t.gds")
    c = tmp_path / "c.json"
    c.write_text(json.dumps(_claim()))
    assert rings.main([str(g), "T", str(c)]) == 0
    c.write_text(json.dumps(_claim(width=W + GRID)))
    assert rings.main([str(g), "T", str(c)]) == 1
    c.write_text("{not json")
    assert rings.main([str(g), "T", str(c)]) == 1
    assert "cannot judge" in capsys.readouterr().err
