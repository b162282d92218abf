"""The resistor band: poly resistors (the kit's rppd) in the upper half of a row cell, laid along
x: the whole upper half where the cell has no pMOS (the CML driver's loads, the bias filter), else
beside the pMOS blocks (the converters' input-stage loads), never over one.

Placement: every resistor is a block of the band for the block placer (solve.blockplace), which
chooses its grid column and its orientation with the transistors'; resistors of the same size that
share a net (a matched load pair) stand side by side in the same orientation. A resistor and a
pMOS block stand apart by `pmos_gap` grid columns: the NWell, which encloses the pMOS Activ by
NW.c, stops short of the resistor's shapes, so every resistor lies in the p-substrate. A resistor's left
head contact sits on a grid column; its right head reaches the nearest grid column with a Metal1
stub. The band's height is fixed by the rules: its SalBlock stays Sal.d clear of the highest gate
poly the transistor rows may draw (a gate contact on the middle track), which this module also
imposes on the gate contacts (gate_ok).

Routing: a head on a signal net is a terminal whose Metal1 owns the tracks it covers; a VDD head
is strapped straight up to the VDD rail; grid nodes within M1.b of a head's Metal1 are closed to
other nets. No dummy resistors: the schematic has none, and LVS compares device for device."""
from dataclasses import dataclass, field

import klayout.db as db

from nutile.draw.resistor import RppdShape, draw_rppd, rppd_shape
from nutile.netlists.parse import NetlistError, Res
from nutile.tech.row import row, nm
from nutile.tech.rules import R


@dataclass
class ResDev:
    """One resistor as a block of the band."""
    dev: Res
    shape: RppdShape
    cols: int          # grid columns from the left head's column to the right head's
    gap: int           # grid columns to the next resistor's left head

    @property
    def a(self):
        return self.dev.a

    @property
    def b(self):
        return self.dev.b


def _gate_top() -> int:
    """Highest gate poly a transistor row may draw in a band cell: a contact on the middle track."""
    t = row()
    return t.track_y(t.height // t.m1_pitch // 2) + nm(R.Cnt_a) // 2 + nm(R.Cnt_d)


def gate_ok(y: int) -> bool:
    """May a gate contact of a band cell sit at y (a gate column without pMOS: with one, it stands
    beside the band, never under it)?"""
    return y + nm(R.Cnt_a) // 2 + nm(R.Cnt_d) <= _gate_top()


def band_y(shape: RppdShape) -> int:
    """Body centre of a resistor in the band: SalBlock Sal.d above the highest gate poly."""
    sal_lo = min(b[1] for n, b in shape.shapes if n == "SalBlock")
    y = _gate_top() + nm(R.Sal_d) - sal_lo
    return -(-y // 10) * 10


def _head_boxes(shape: RppdShape, col_l: int, col_r: int, mirror: bool, yc: int):
    """Absolute Metal1 of the two heads, each joined to its grid column: [(column, box)]."""
    t = row()
    x0 = t.col_x(col_l) - shape.head_x[0]
    out = []
    for col, (x1, y1, x2, y2) in zip((col_l, col_r), shape.head_m1 if not mirror else shape.head_m1[::-1]):
        if mirror:
            x1, x2 = shape.l - x2, shape.l - x1
        X = t.col_x(col)
        bx = (min(x0 + x1, X - t.stub_w // 2), yc + y1, max(x0 + x2, X + t.stub_w // 2), yc + y2)
        out.append((col, bx))
    return out


def res_blocks(sub) -> list:
    """The resistors of `sub` as band blocks (deterministic order)."""
    from nutile.solve.blockplace import Block
    t = row()
    out = []
    for r in sorted(sub.res, key=lambda r: r.name):
        if r.model != "rppd":
            raise NetlistError(f"{sub.name}: {r.name}: only rppd resistors are placed ({r.model})")
        if r.bulk != "VSS":
            raise NetlistError(f"{sub.name}: {r.name}: the band lies in the p-substrate; bulk must be VSS")
        if "VSS" in (r.a, r.b):
            raise NetlistError(f"{sub.name}: {r.name}: a resistor head on VSS is not supported")
        sh = rppd_shape(r.w, r.l)
        cols = round((sh.head_x[1] - sh.head_x[0]) / t.site_w)
        out.append(Block(r.name, res=ResDev(r, sh, cols, _gap(sh, cols))))
    return out


def _gap(sh: RppdShape, cols: int, parity: int | None = None) -> int:
    """Fewest grid columns from one resistor's right head column to the next one's left head column
    (same size, either orientation) that keep M1.b, Gat.b, and EXTBlock/pSD merged or EXTB.b apart;
    with `parity`, the fewest with (cols + gap) % 2 == parity."""
    t = row()
    for g in range(1, 20):
        if parity is not None and (cols + g) % 2 != parity:
            continue
        ok = True
        for m1 in (False, True):
            for m2 in (False, True):
                a = _head_boxes(sh, 0, cols, m1, 0)[1][1]
                b = _head_boxes(sh, cols + g, 2 * cols + g, m2, 0)[0][1]
                x0a, x0b = t.col_x(0) - sh.head_x[0], t.col_x(cols + g) - sh.head_x[0]
                ext_a = x0a + sh.extent[2]
                ext_b = x0b + sh.extent[0]
                poly_a = x0a + max(bx[2] for n, bx in sh.shapes if n == "GatPoly")
                poly_b = x0b + min(bx[0] for n, bx in sh.shapes if n == "GatPoly")
                ok &= b[0] - a[2] >= nm(R.M1_b) and poly_b - poly_a >= nm(R.Gat_b)
                ok &= ext_b <= ext_a or ext_b - ext_a >= nm(R.EXTB_b)
        if ok:
            return g
    raise RuntimeError("no resistor spacing found")


def pmos_gap(sh: RppdShape) -> int:
    """Fewest grid columns from a resistor's head column to the nearest diffusion column of a pMOS
    block (either side, either orientation) that keep the pMOS Activ NW.c inside an NWell edge which
    clears every shape of the resistor. A matched pair's dummy gate stands one column further in."""
    t = row()
    act = nm(R.Cnt_a) // 2 + nm(R.Cnt_c)            # Activ beyond a diffusion column's centre
    over = max(sh.head_x[0] - sh.extent[0], sh.extent[2] - sh.head_x[1])
    return -(-(over + nm(R.NW_c) + act) // t.site_w)


def constrain(md, allb, s, e, flip, W) -> list:
    """Band constraints for the block model: a column of margin to the cell edges; matched pairs
    (same w and l, a shared net) side by side and in the same orientation; every resistor
    `pmos_gap` columns clear of every pMOS block (its dummy gates included). Returns cost terms."""
    idx = [i for i, b in enumerate(allb) if b.res is not None]
    for i in idx:
        md.Add(s[i] >= 2)
        md.Add(e[i] + 1 <= W)
        g = pmos_gap(allb[i].res.shape)
        for j, b in enumerate(allb):
            if b.p is None:
                continue
            d = 1 if b.dummies else 0
            left = md.NewBoolVar("")
            md.Add(s[j] - d >= e[i] + g).OnlyEnforceIf(left)
            md.Add(s[i] >= e[j] + d + g).OnlyEnforceIf(left.Not())
    for a in range(len(idx)):
        for c in range(a + 1, len(idx)):
            i, j = idx[a], idx[c]
            ri, rj = allb[i].res, allb[j].res
            if (ri.dev.w, ri.dev.l) == (rj.dev.w, rj.dev.l) and {ri.a, ri.b} & {rj.a, rj.b}:
                # a block starts on an odd grid column (solve.blockplace: s = 2u + 1), so the pair
                # stands the fewest columns apart that keeps the rules and that parity (span plus
                # gap even; without it, a pair of even span had no placement at all)
                g = _gap(ri.shape, ri.cols, parity=0)
                left = md.NewBoolVar("")
                md.Add(s[j] == e[i] + g).OnlyEnforceIf(left)
                md.Add(s[i] == e[j] + g).OnlyEnforceIf(left.Not())
                md.Add(flip[i, "r"] == flip[j, "r"])
    return []


@dataclass
class Band:
    """The placed resistors of a cell: [(ResDev, left head column, mirror)]."""
    placed: list
    nets: set = field(default_factory=set)

    def __post_init__(self):
        self.nets = {n for rd, _, _ in self.placed for n in (rd.a, rd.b)}

    def heads(self):
        """[(net, column, Metal1 box)] of every head."""
        out = []
        for rd, col, mirror in self.placed:
            yc = band_y(rd.shape)
            nets = (rd.b, rd.a) if mirror else (rd.a, rd.b)
            for net, (c, bx) in zip(nets, _head_boxes(rd.shape, col, col + rd.cols, mirror, yc)):
                out.append((net, c, bx))
        return out

    def terminals(self, terms: list, fixed: dict, tracks: list, Terminal):
        """Add the heads' terminals and close the grid nodes next to their Metal1."""
        t = row()
        hw, ext, space = t.m1_w // 2, t.m1_ext, nm(R.M1_b)
        heads = self.heads()
        metal = [(net, c, self._metal(net, c, bx)) for net, c, bx in heads]
        owned = {}
        for net, c, bx in heads:
            nodes = [k for k in tracks if bx[1] <= t.track_y(k) - hw and t.track_y(k) + hw <= bx[3]]
            if not nodes:
                raise ValueError(f"resistor head of {net} at column {c} covers no routing track")
            for k in nodes:
                owned[c, k] = net if net != "VDD" else "#"
            if net != "VDD":
                terms.append(Terminal(net, c, [nodes], "res"))
        xs = sorted({c for _, c, _ in heads})
        for x in range(max(1, xs[0] - 2), xs[-1] + 3):
            for k in tracks:
                X, Y = t.col_x(x), t.track_y(k)
                node = (X - ext, Y - hw, X + ext, Y + hw)
                if (x, k) in owned:
                    owner = owned[x, k]
                elif any(_dist(node, bx) < space for _, _, bx in metal):
                    owner = "#"
                else:
                    continue
                if fixed.get((x, k)) not in (None, owner, "#"):
                    raise ValueError(f"resistor head Metal1 meets the {fixed[x, k]} stub at ({x}, {k})")
                fixed[x, k] = owner if fixed.get((x, k)) != "#" else "#"

    def _metal(self, net, c, bx):
        if net != "VDD":
            return bx
        t = row()
        return (bx[0], bx[1], bx[2], t.height)

    def draw(self, cv):
        t = row()
        for rd, col, mirror in self.placed:
            yc = band_y(rd.shape)
            draw_rppd(cv, rd.shape, t.col_x(col) - rd.shape.head_x[0], yc, mirror)
        for net, c, bx in self.heads():
            cv.box("Metal1", *bx)
            if net == "VDD":                      # strap to the VDD rail
                X = t.col_x(c)
                cv.box("Metal1", X - t.stub_w // 2, bx[1], X + t.stub_w // 2, t.height)
        # the band lies in the p-substrate: NWell around the ntap strip under VDD and, in a cell
        # with pMOS, over the pMOS blocks beside the band (the row's NWell less the resistors'
        # columns, only its pieces that hold pMOS Activ)
        nw = cv.region("NWell")
        box = nw.bbox()
        strip_lo = t.height - t.tap_h // 2 - nm(R.NW_e)
        cut = db.Region()
        for rd, col, mirror in self.placed:
            x0 = t.col_x(col) - rd.shape.head_x[0]
            x1, x2 = (x0 + rd.shape.extent[0], x0 + rd.shape.extent[2]) if not mirror else \
                     (x0 + rd.shape.l - rd.shape.extent[2], x0 + rd.shape.l - rd.shape.extent[0])
            cut.insert(db.Box(x1, box.bottom, x2, strip_lo))
        pact = cv.region("Activ") & db.Region(db.Box(box.left, t.well_y, box.right, t.p_top))
        below = nw & db.Region(db.Box(box.left, box.bottom, box.right, strip_lo))
        keep = (below - cut).merged().interacting(pact)
        cv.top.shapes(cv.li("NWell")).clear()
        cv.box("NWell", box.left, strip_lo, box.right, box.top)
        cv.top.shapes(cv.li("NWell")).insert(keep)
        cv.merge("EXTBlock", "SalBlock", "PolyRes", "HeatRes")


def _dist(a, b) -> int:
    dx = max(0, max(a[0], b[0]) - min(a[2], b[2]))
    dy = max(0, max(a[1], b[1]) - min(a[3], b[3]))
    return max(dx, dy) if dx == 0 or dy == 0 else int((dx * dx + dy * dy) ** 0.5)
