"""Guard rings on the written GDS, measured without the placement's numbers.

A guard ring is tie diffusion closed around a storage node's source/drain diffusion: a p ring is
p+ Activ (Activ under pSD) outside NWell around nMOS diffusion, an n ring n+ Activ (Activ not
under pSD) inside NWell around pMOS diffusion; gates (GatPoly) cut neither. A claim names the
net whose diffusion the ring encloses, the ring's kind and its least width and gap (nm):

    {"net": "X", "kind": "p", "width_nm": 300, "gap_nm": 400}

and `check` measures each on the GDS with klayout.db region operations:

- the net's diffusion: every source/drain piece (Activ - GatPoly) carrying the net's text on the
  Activ drawing layer, as the drawing labels them (nutile.verify.spacing reads the same labels);
- the ring: the one merged tie polygon of the claimed kind with a hole that holds all of that
  diffusion (the polygon's hull less the polygon); a ring opened anywhere has no hole;
- its width: the least width of that polygon, the largest d for which KLayout's width check
  finds nothing, bisected to the nm (a count of steps, no tolerance);
- its gap: the least distance from the diffusion to the polygon, exact over their boxes.

A claim is met when every measured value equals the claimed one to the nm. A missing or garbled
GDS, a claim without a net, kind, width or gap, or a net without labelled diffusion cannot be
judged and raises RingError; an empty list of claims too (nothing would be checked).

The placement does not claim rings yet (no cell has one: `nutile targets`, "guard rings placed by
the solver"); tests/test_rings.py checks this measurement on drawn rings, intact and damaged.

    python -m nutile.verify.rings GDS CELL CLAIMS.json
"""
import json
import math
import sys
from pathlib import Path

import klayout.db as db

from nutile.tech.layers import layer

KINDS = ("p", "n")
MAX_WIDTH_NM = 1 << 20          # the width bisection's upper end: no ring is a metre wide


class RingError(ValueError):
    """The rings cannot be judged: the GDS, a claim or a labelled diffusion is missing."""


def _load(gds: Path, cell: str):
    gds = Path(gds)
    if not gds.is_file():
        raise RingError(f"{gds}: no such GDS")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise RingError(f"{gds}: not a readable GDS ({e})") from None
    if not ly.has_cell(cell):
        raise RingError(f"{gds}: no cell {cell!r}")
    return ly, ly.cell(cell)


def _region(ly, cell, name: str) -> db.Region:
    li = ly.find_layer(*layer(name))
    return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li)).merged()


def _boxes(region: db.Region) -> list[db.Box]:
    return [p.bbox() for p in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each()]


def _distance(a: list[db.Box], b: list[db.Box]) -> int:
    best = None
    for x in a:
        for y in b:
            dx = max(0, max(x.left, y.left) - min(x.right, y.right))
            dy = max(0, max(x.bottom, y.bottom) - min(x.top, y.top))
            d = math.hypot(dx, dy)
            best = d if best is None or d < best else best
    return round(best)


def least_width(poly: db.Polygon) -> int:
    """The largest d (nm) for which the width check of `poly` finds nothing: its least width."""
    reg = db.Region(poly)
    lo, hi = 0, MAX_WIDTH_NM            # width_check(lo) is empty, width_check(hi) is not
    if reg.width_check(hi).is_empty():
        raise RingError(f"a ring wider than {hi} nm everywhere")
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if reg.width_check(mid).is_empty():
            lo = mid
        else:
            hi = mid
    return lo


def _holes(poly: db.Polygon) -> db.Region:
    return db.Region(db.Polygon([p for p in poly.each_point_hull()])) - db.Region(poly)


def _diffusion(ly, cell, net: str, kind: str) -> db.Region:
    """The source/drain pieces of `net` that a `kind` ring guards: merged Activ - GatPoly pieces
    holding its Activ text, n+ ones (outside pSD and NWell) for a p ring, p+ ones (under pSD in
    NWell) for an n ring."""
    sd = (_region(ly, cell, "Activ") - _region(ly, cell, "GatPoly")).merged()
    psd, nwell = _region(ly, cell, "pSD"), _region(ly, cell, "NWell")
    sd = (sd - psd - nwell) if kind == "p" else (sd & psd & nwell)
    points = [db.Point(s.text.x, s.text.y) for s in cell.shapes(ly.layer(*layer("Activ"))).each()
              if s.is_text() and s.text_string == net]
    out = db.Region()
    for poly in sd.each():
        if any(poly.inside(p) for p in points):
            out.insert(poly)
    return out


def _ties(ly, cell, kind: str) -> db.Region:
    act = _region(ly, cell, "Activ") - _region(ly, cell, "GatPoly")
    psd, nwell = _region(ly, cell, "pSD"), _region(ly, cell, "NWell")
    return ((act & psd) - nwell).merged() if kind == "p" else ((act - psd) & nwell).merged()


def measure(gds: Path, cell: str, claims: list[dict]) -> dict:
    """{net: {"kind", "width_nm", "gap_nm"} or {"kind", "problem"}} for every claimed net: the ring
    of the claimed kind whose hole holds the net's diffusion, measured on the GDS."""
    if not claims:
        raise RingError(f"{cell}: no ring claims: nothing to judge")
    ly, top = _load(gds, cell)
    out = {}
    for c in claims:
        miss = [k for k in ("net", "kind", "width_nm", "gap_nm") if k not in c]
        if miss:
            raise RingError(f"{cell}: a ring claim without {', '.join(miss)}: {c}")
        if c["kind"] not in KINDS:
            raise RingError(f"{cell}: ring kind {c['kind']!r} is not one of {KINDS}")
        diff = _diffusion(ly, top, c["net"], c["kind"])
        if diff.is_empty():
            raise RingError(f"{cell}: no {'n+' if c['kind'] == 'p' else 'p+'} source/drain diffusion "
                            f"labelled {c['net']!r}")
        rings = [p for p in _ties(ly, top, c["kind"]).each() if (diff - _holes(p)).is_empty()]
        if len(rings) != 1:
            out[c["net"]] = {"kind": c["kind"], "problem": f"no closed {c['kind']} ring around its diffusion"
                             if not rings else f"{len(rings)} {c['kind']} rings around its diffusion"}
            continue
        ring = rings[0]
        out[c["net"]] = {"kind": c["kind"], "width_nm": least_width(ring),
                         "gap_nm": _distance(_boxes(diff), _boxes(db.Region(ring)))}
    return out


def separated(gds: Path, cell: str, a: str, b: str, kind: str) -> bool:
    """Whether a `kind` ring stands between the two nets' diffusions that it guards: no region
    the rings bound (a ring's hole, or everything outside the holes) holds pieces of both."""
    ly, top = _load(gds, cell)
    da, db_ = _diffusion(ly, top, a, kind), _diffusion(ly, top, b, kind)
    for net, d in ((a, da), (b, db_)):
        if d.is_empty():
            raise RingError(f"{cell}: no {'n+' if kind == 'p' else 'p+'} source/drain diffusion labelled {net!r}")
    holes = [h for p in _ties(ly, top, kind).each() for h in _holes(p).each()]

    def where(d: db.Region) -> set:
        out = set()
        for piece in d.each():
            home = [i for i, h in enumerate(holes) if (db.Region(piece) - db.Region(h)).is_empty()]
            out.add(home[0] if home else "outside")
        return out

    return not (where(da) & where(db_))


def check(gds: Path, cell: str, claims: list[dict]) -> list[str]:
    """Every way the GDS differs from the claims ([] if it meets them to the nm)."""
    got = measure(gds, cell, claims)
    problems = []
    for c in claims:
        m = got[c["net"]]
        if "problem" in m:
            problems.append(f"{cell}: {c['net']}: {m['problem']}")
            continue
        for k in ("width_nm", "gap_nm"):
            if m[k] != c[k]:
                problems.append(f"{cell}: {c['net']}: ring {k[:-3]} {m[k]} nm measured, {c[k]} nm claimed")
    return problems


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    gds, cell, claims = argv
    try:
        problems = check(Path(gds), cell, json.loads(Path(claims).read_text()))
    except (RingError, OSError, json.JSONDecodeError) as e:
        print(f"rings: cannot judge: {e}", file=sys.stderr)
        return 1
    print("\n".join(problems) if problems else f"{cell}: every claimed ring measured as claimed")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
