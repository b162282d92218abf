"""Latch-up ties on a written GDS, row by row (the column: `nutile column`; any GDS whose top cell
places cells with a prBoundary).

The kit's LVS deck cannot stand in for this check: it extracts the ptap1 of nutile_endcap with
both terminals on VSS and drops it, and plain ties are no devices at all (docs/slice-spec.md,
"Taps and latch-up"). So the ties are found on the geometry, with the layers derived as the
kit's decks derive them (flat; DRC deck ihp-sg13g2.drc and LVS rule decks general_derivations.lvs,
tap_derivations.lvs):

- pwell: the layout's extent but NWell, PWell.block and the DigiSub gap (the decks' CHIP, flat);
- n+ diffusion: Activ not under pSD or nSD.block, in pwell (the DRC's nact_fet, gates included:
  LU.b speaks of any portion of N+Activ); p+ diffusion: Activ under pSD, in NWell;
- p-tie: p+ Activ in pwell; n-tie: n+ Activ in NWell (neither under GatPoly or Recog.diode);
- ntap1 (recognised): the n-tie in an NWell polygon touched by a TEXT (63/0) label `well`, not
  under pwell, pSD or the deck's taps_exclude layers; ptap1: the p-tie in a Substrate-and-pwell
  polygon touched by a TEXT label `sub!`, not under NWell or taps_exclude (labels compared
  case-insensitively, as the deck's globs are).

Verdict: every n+ diffusion lies, every lattice point of it (1 nm), within LU.b (`spec.LU_B`, the
kit's LU_b) of a p-tie (any: the substrate is one p body under every well), and every p+
diffusion within LU.b of an n-tie in its own NWell polygon (a tie in another well ties nothing of
it). In a row that holds one of the cells drawn with the kit's ties (`kit_tie_cells()`, the
end-cap) there must be an ntap1 and a ptap1, and the recognised ties alone must meet the same
distances for that row's diffusions.
Distances are Euclidean and exact on the lattice: a diffusion box is covered when one tie box
holds all its corners within LU.b (the distance to a box is convex, so its largest value over a
box is at a corner); otherwise a corner farther than LU.b from every tie is the violation named,
or the box is halved and each half judged again.

What cannot be judged raises TieError, never passes: a missing or unreadable GDS, no or several
top cells, no placed cell with a prBoundary, rows that overlap, no diffusion at all, a shape that
is not a box after decomposition, a search past its bound. A diffusion outside every row fails.

    python -m nutile.verify.ties build/column/nutile_column_N4.gds
"""
import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from nutile.draw.ties import NTAP1_TEXT, PTAP1_TEXT, TIE_TEXT_LAYER
from nutile.tech.layers import layer
# the deck's taps_exclude (tap_derivations.lvs), by the kit's layer names
TAPS_EXCLUDE = ("GatPoly", "GatPoly.filler", "nSD", "TRANS", "EmWind", "EmWiHV", "SalBlock", "PolyRes",
                "EXTBlock", "RES", "Activ.mask", "Recog.diode", "IND", "IND.pin")
SEARCH_LIMIT = 200_000                        # boxes judged per diffusion box before giving up


class TieError(RuntimeError):
    """The check cannot judge the GDS (see the module)."""


def kit_tie_cells() -> list[str]:
    """The cells built with the kit's ntap1/ptap1 (nutile.cells.cml_cells.BUILD_ARGS, kit_ties)."""
    from nutile.cells.cml_cells import BUILD_ARGS
    return sorted(c for c, a in BUILD_ARGS.items() if a.get("kit_ties"))


def lu_b_nm() -> int:
    from nutile.column import spec
    return round(spec.LU_B * 1000)


Box = tuple[int, int, int, int]               # x1, y1, x2, y2 (nm)


@dataclass
class TieRow:
    index: int
    y: tuple[int, int]                        # band of the row (nm)
    cells: list[str]
    n_diff: int = 0                           # n+ diffusion boxes in the row
    p_diff: int = 0
    ntap1: list[Box] = field(default_factory=list)   # recognised ties that reach into the row
    ptap1: list[Box] = field(default_factory=list)
    far_n_nm: int | None = None               # farthest n+ diffusion corner from its nearest p-tie
    far_p_nm: int | None = None
    kit_row: bool = False                     # holds a cell drawn with the kit's ties

    def line(self) -> str:
        um = lambda v: "-" if v is None else f"{v / 1000:.3f}"
        kit = f", ntap1 {len(self.ntap1)}, ptap1 {len(self.ptap1)}" if self.kit_row or self.ntap1 or self.ptap1 else ""
        return (f"row {self.index} ({', '.join(self.cells)}): n+ boxes {self.n_diff}, farthest corner "
                f"{um(self.far_n_nm)} um from a p-tie; p+ boxes {self.p_diff}, farthest corner "
                f"{um(self.far_p_nm)} um from an n-tie of its NWell{kit}")


@dataclass
class TieResult:
    gds: str
    top: str
    lu_b_nm: int
    rows: list[TieRow]
    ntap1: list[Box]                          # every recognised tie in the layout
    ptap1: list[Box]
    problems: list[str]

    @property
    def ok(self) -> bool:
        return not self.problems

    def summary(self) -> str:
        head = (f"{self.top}: {len(self.rows)} rows, LU.b {self.lu_b_nm / 1000:g} um; recognised ties: "
                f"{len(self.ntap1)} ntap1, {len(self.ptap1)} ptap1 (rows "
                f"{', '.join(str(r.index) for r in self.rows if r.ntap1 or r.ptap1) or 'none'}); "
                + ("ok" if self.ok else f"{len(self.problems)} problem(s)"))
        return "\n".join([head, *self.problems, *(r.line() for r in self.rows)])

    def as_dict(self) -> dict:
        return {"ok": self.ok, "lu_b_um": self.lu_b_nm / 1000, "problems": self.problems,
                "ntap1_um": [[v / 1000 for v in b] for b in self.ntap1],
                "ptap1_um": [[v / 1000 for v in b] for b in self.ptap1],
                "rows": [r.line() for r in self.rows]}


# ---- reading the layout -------------------------------------------------------------------------

def _load(gds: Path, top: str | None):
    gds = Path(gds)
    if not gds.is_file():
        raise TieError(f"{gds}: no such file")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except Exception as e:                    # klayout raises RuntimeError on a garbled stream
        raise TieError(f"{gds}: cannot be read ({(str(e).splitlines() or [type(e).__name__])[0]})") from None
    if top is not None:
        cell = ly.cell(top)
        if cell is None:
            raise TieError(f"{gds}: no cell {top}")
        return ly, cell
    tops = list(ly.each_top_cell())
    if len(tops) != 1:
        raise TieError(f"{gds}: {len(tops)} top cells, one expected")
    return ly, ly.cell(tops[0])


class _Layers:
    def __init__(self, ly: db.Layout, top: db.Cell):
        self.ly, self.top = ly, top

    def region(self, *names) -> db.Region:
        r = db.Region()
        for n in names:
            li = self.ly.find_layer(*layer(n))      # a name the kit's layer map lacks raises
            if li is not None:
                r += db.Region(self.top.begin_shapes_rec(li))
        return r.merged()

    def labels(self, text: str) -> db.Texts:
        li = self.ly.find_layer(*layer(TIE_TEXT_LAYER))
        out = db.Texts()
        if li is None:
            return out
        for t in db.Texts(self.top.begin_shapes_rec(li)).each():
            if t.string.lower() == text:
                out.insert(t)
        return out


def _rows(ly: db.Layout, top: db.Cell) -> list[TieRow]:
    li = ly.find_layer(*layer("prBoundary"))
    bands: dict[tuple[int, int], list[str]] = {}
    if li is not None:
        it = top.begin_shapes_rec(li)
        it.max_depth = 1
        while not it.at_end():
            if it.cell().cell_index() != top.cell_index():
                b = it.shape().bbox().transformed(it.trans())
                bands.setdefault((b.bottom, b.top), []).append(it.cell().name)
            it.next()
    if not bands:
        raise TieError(f"{top.name}: no placed cell with a prBoundary: no rows to judge")
    keys = sorted(bands)
    for (a0, a1), (b0, b1) in zip(keys, keys[1:]):
        if b0 < a1:
            raise TieError(f"{top.name}: rows {a0}..{a1} and {b0}..{b1} nm overlap")
    return [TieRow(i, k, sorted(bands[k])) for i, k in enumerate(keys)]


def _boxes(reg: db.Region, what: str) -> list[Box]:
    out = []
    for p in reg.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not p.is_box():
            raise TieError(f"{what}: a piece at {p.bbox()} is not a box (only rectilinear shapes are judged)")
        b = p.bbox()
        out.append((b.left, b.bottom, b.right, b.top))
    return sorted(out)


# ---- distances ----------------------------------------------------------------------------------

def _d2_point(x: int, y: int, t: Box) -> int:
    dx = max(t[0] - x, 0, x - t[2])
    dy = max(t[1] - y, 0, y - t[3])
    return dx * dx + dy * dy


def _d2_boxes(a: Box, t: Box) -> int:
    dx = max(t[0] - a[2], 0, a[0] - t[2])
    dy = max(t[1] - a[3], 0, a[1] - t[3])
    return dx * dx + dy * dy


def uncovered(box: Box, ties: list[Box], reach: int) -> tuple[int, int] | None:
    """A lattice point of `box` farther than `reach` (nm) from every box of `ties`, or None when
    every lattice point of it is within reach (see the module for the method)."""
    r2 = reach * reach
    cand = [t for t in ties if _d2_boxes(box, t) <= r2]
    if not cand:
        return box[0], box[1]
    stack, seen = [box], 0
    while stack:
        b = stack.pop()
        seen += 1
        if seen > SEARCH_LIMIT:
            raise TieError(f"diffusion box {b}: no verdict after {SEARCH_LIMIT} boxes")
        corners = ((b[0], b[1]), (b[2], b[1]), (b[0], b[3]), (b[2], b[3]))
        near = [t for t in cand if _d2_boxes(b, t) <= r2]
        if any(all(_d2_point(x, y, t) <= r2 for x, y in corners) for t in near):
            continue
        for x, y in corners:
            if all(_d2_point(x, y, t) > r2 for t in near):
                return x, y
        w, h = b[2] - b[0], b[3] - b[1]
        if w < 2 and h < 2:
            continue                          # its lattice points are its corners, each within reach
        if w >= h:
            m = (b[0] + b[2]) // 2
            stack += [(b[0], b[1], m, b[3]), (m, b[1], b[2], b[3])]
        else:
            m = (b[1] + b[3]) // 2
            stack += [(b[0], b[1], b[2], m), (b[0], m, b[2], b[3])]
    return None


def _farthest_corner(box: Box, ties: list[Box]) -> int | None:
    if not ties:
        return None
    corners = ((box[0], box[1]), (box[2], box[1]), (box[0], box[3]), (box[2], box[3]))
    return max(round(min(_d2_point(x, y, t) for t in ties) ** 0.5) for x, y in corners)


# ---- the check ----------------------------------------------------------------------------------

def check_ties(gds: Path, top: str | None = None, kit_cells: list[str] | None = None,
               reach_nm: int | None = None) -> TieResult:
    """The verdict on `gds` (see the module). kit_cells: the cells whose rows must hold the kit's
    ties (default: kit_tie_cells()); reach_nm: LU.b (default: the kit's, spec.LU_B)."""
    ly, cell = _load(gds, top)
    kit_cells = kit_tie_cells() if kit_cells is None else kit_cells
    reach = lu_b_nm() if reach_nm is None else reach_nm
    rows = _rows(ly, cell)
    L = _Layers(ly, cell)
    nwell = L.region("NWell")
    chip = db.Region(cell.bbox())
    digisub = L.region("DigiSub")
    pwell = chip - L.region("PWell.block") - nwell - (digisub - digisub.sized(-1))
    activ = L.region("Activ", "Activ.filler")
    psd = L.region("pSD")
    nactiv = activ - (psd + L.region("nSD.block"))
    pactiv = activ & psd
    no_tie = L.region("GatPoly", "GatPoly.filler", "Recog.diode")
    excl = L.region(*TAPS_EXCLUDE)
    ntap1_mk = nwell.interacting(L.labels(NTAP1_TEXT))
    ptap1_mk = (L.region("Substrate") & pwell).interacting(L.labels(PTAP1_TEXT))
    ntap1_reg = (nactiv & ntap1_mk) - (pwell + psd + excl)
    ptap1_reg = (pactiv & ptap1_mk) - (nwell + excl)
    ntap1, ptap1 = _boxes(ntap1_reg, "ntap1"), _boxes(ptap1_reg, "ptap1")
    # what each diffusion box is judged against: the substrate is one p body under every well, so
    # any p-tie ties an n+ diffusion; a p+ diffusion only by an n-tie in its own NWell polygon
    ptie = _boxes((pactiv & pwell) - no_tie, "p-tie")
    jobs = [("n+", b, ptie, ptap1, "p-tie", "ptap1") for b in _boxes(nactiv & pwell, "n+ diffusion")]
    for poly in nwell.each():
        well = db.Region(poly)
        ntie = _boxes((nactiv & well) - no_tie, "n-tie")
        kit = _boxes(ntap1_reg & well, "ntap1")
        jobs += [("p+", b, ntie, kit, "n-tie in its NWell", "ntap1 in its NWell")
                 for b in _boxes(pactiv & well, "p+ diffusion")]
    if not jobs:
        raise TieError(f"{cell.name}: no n+ or p+ diffusion found: nothing to judge")

    problems = []
    um = lambda p: f"({p[0] / 1000:.3f}, {p[1] / 1000:.3f})"
    for r in rows:
        r.kit_row = any(c in kit_cells for c in r.cells)
        reaches = lambda t: t[3] > r.y[0] and t[1] < r.y[1]
        r.ntap1 = [t for t in ntap1 if reaches(t)]
        r.ptap1 = [t for t in ptap1 if reaches(t)]
        if r.kit_row:
            problems += [f"row {r.index} ({', '.join(r.cells)}): no {name}"
                         for name, got in (("ntap1", r.ntap1), ("ptap1", r.ptap1)) if not got]
    for kind, b, ties, kit, tie_name, kit_name in jobs:
        cy2 = b[1] + b[3]                     # twice the centre, to stay on integers
        r = next((r for r in rows if 2 * r.y[0] <= cy2 <= 2 * r.y[1]), None)
        if r is None:
            problems.append(f"{kind} diffusion {um(b[:2])}-{um(b[2:])} um lies in no row")
            continue
        attr = "n_diff" if kind == "n+" else "p_diff"
        setattr(r, attr, getattr(r, attr) + 1)
        far, attr = _farthest_corner(b, ties), "far_n_nm" if kind == "n+" else "far_p_nm"
        if far is not None and (getattr(r, attr) is None or far > getattr(r, attr)):
            setattr(r, attr, far)
        judged = [(tie_name, ties)]
        if r.kit_row and (r.ptap1 if kind == "n+" else r.ntap1):     # none at all is named above
            judged.append((kit_name, kit))
        for name, against in judged:
            pt = uncovered(b, against, reach)
            if pt is not None:
                problems.append(f"row {r.index} ({', '.join(r.cells)}): {kind} diffusion at {um(pt)} um has no "
                                f"{name} within LU.b ({reach / 1000:g} um)")
    return TieResult(str(gds), cell.name, reach, rows, ntap1, ptap1, problems)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m nutile.verify.ties", description=__doc__.split("\n\n")[0])
    ap.add_argument("gds")
    ap.add_argument("--top", help="top cell (default: the layout's one top cell)")
    a = ap.parse_args(argv)
    try:
        res = check_ties(Path(a.gds), a.top)
    except TieError as e:
        print(f"ties: cannot judge: {e}", file=sys.stderr)
        return 2
    print(res.summary())
    return 0 if res.ok else 1


if __name__ == "__main__":
    sys.exit(main())
