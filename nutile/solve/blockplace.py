"""Block placement on the row template, as a CP-SAT model, for analog cells (the CML cells).

The row-cell placer (place.py) orders single gate columns; it pairs an nMOS and a pMOS finger in
one column only when they share a gate net. The CML cells have long runs of devices that cannot
pair (a tail of 12..18 unit devices, a differential pair, a pMOS mirror), so here each row is
ordered on its own, in blocks:
  * a block is one device folded into fingers, or a group of devices on the same nets and size
    (the tail units; the parallel MOS capacitors), its fingers alternating source/drain so that
    the whole block is one shared diffusion strip;
  * an nMOS and a pMOS block on the same gate net with the same finger count (an inverter) form
    one block that spans both rows (shared gate poly);
  * the model chooses every block's grid position and orientation (flip): neighbouring blocks
    of a row share diffusion where the touching nets agree, otherwise they stand a diffusion
    break apart; blocks of the two rows may overlap, and a gate column whose nMOS and pMOS gates
    carry different nets gets a split gate (terminals.split_pads).
It minimises width first, then the split gate columns (they close the middle Metal1 tracks) and
the net spans. Cells with resistors get a resistor band above the nMOS row (solve.resistors):
the resistors are blocks of that band, ordered by the same model.
The result is a place.Placement, so the router and the drawing are the row cells' own."""
import math
import time
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from nutile.netlists.parse import Mos, Subckt, NetlistError, min_width_nm
from nutile.solve.place import Finger, GateColumn, Placed, Placement, SUPPLIES, fold
from nutile.solve.report import solve
from nutile.tech.row import row


@dataclass
class Part:
    """One row's share of a block: fingers alternating around the diffusion nets (a, b), or, for
    a matched pair, the fixed diffusion sequence `seq` (a palindrome, so the block never flips)."""
    kind: str
    fingers: list[Finger]
    a: str                  # net of the block's first diffusion when not flipped
    b: str
    g: str
    l: int
    seq: list[str] | None = None

    @property
    def nf(self):
        return len(self.fingers)

    @property
    def gates(self) -> frozenset:
        return frozenset(f.g for f in self.fingers)

    @property
    def nets(self) -> set:
        return set(self.seq or (self.a, self.b)) | set(self.gates)

    def diffusions(self, flip: bool) -> list[str]:
        if self.seq is not None:
            return list(self.seq)
        first, second = (self.b, self.a) if flip else (self.a, self.b)
        return [first if k % 2 == 0 else second for k in range(self.nf + 1)]


@dataclass
class Block:
    name: str
    n: Part | None = None
    p: Part | None = None
    res: object = None      # a resistor of the band (solve.resistors.ResBlock)
    dummies: bool = False   # a matched pair: dummy gate poly one gate pitch beyond both ends

    def part(self, r):
        return {"n": self.n, "p": self.p}[r]

    @property
    def row(self) -> str:
        """The row of a single-row MOS block (a matched pair's)."""
        return "n" if self.n else "p"

    @staticmethod
    def gate_col(x0: int, k: int) -> int:
        """Grid column of finger k's gate, the block's first diffusion at column x0."""
        return x0 + 2 * k + 1

    def dummy_cols(self, x0: int) -> tuple[int, int]:
        """Grid columns of a matched pair's dummy gates: one gate pitch beyond each end."""
        return x0 - 1, x0 + self.cols + 1

    @property
    def cols(self) -> int:
        """Grid columns from the first to the last diffusion (or the resistor's span)."""
        if self.res is not None:
            return self.res.cols
        return 2 * (self.n or self.p).nf

    @property
    def nets(self) -> set:
        s = set()
        for pt in (self.n, self.p):
            if pt:
                s |= pt.nets
        if self.res is not None:
            s |= {self.res.a, self.res.b}
        return s


def _nf(m: Mos) -> int:
    t = row()
    return max(1, math.ceil(m.w / (t.max_n_w if m.kind == "n" else t.max_p_w)))


def _part(devs: list[Mos], nf: int) -> Part:
    m0 = devs[0]
    fingers = [f for m in devs for f in fold(m, nf)]
    return Part(m0.kind, fingers, m0.s, m0.d, m0.g, m0.l)


def matched_pair(sub: Subckt, names: tuple[str, str]) -> Block:
    """The common-centroid block of two matched devices (see the module doc). Refuses a pair that
    is not one: other kind, size or length, or not exactly one shared diffusion net."""
    devs = {m.name: m for m in sub.mos}
    missing = [n for n in names if n not in devs]
    if missing:
        raise NetlistError(f"{sub.name}: matched pair {names}: no device {', '.join(missing)}")
    A, B = (devs[n] for n in names)
    if (A.kind, A.w, A.l) != (B.kind, B.w, B.l):
        raise NetlistError(f"{sub.name}: matched pair {names} differ in kind, w or l")
    common = {A.d, A.s} & {B.d, B.s}
    if len(common) != 1 or A.d == A.s or B.d == B.s:
        raise NetlistError(f"{sub.name}: matched pair {names} must share exactly one diffusion net "
                           f"(shared: {sorted(common) or 'none'})")
    c = common.pop()
    da, db = ({A.d, A.s} - {c}).pop(), ({B.d, B.s} - {c}).pop()
    if da == db:
        raise NetlistError(f"{sub.name}: matched pair {names} are parallel, not a pair")
    nf = _nf(A) + _nf(A) % 2                      # even: whole A B B A units
    if A.w // nf < min_width_nm():
        raise NetlistError(f"{sub.name}: matched pair {names}: w={A.w} nm is too narrow for "
                           f"{nf} fingers")
    fa, fb = fold(A, nf), fold(B, nf)
    fingers = [f for u in range(nf // 2) for f in (fa[2 * u], fb[2 * u], fb[2 * u + 1], fa[2 * u + 1])]
    seq = [da, c, db, c] * (nf // 2) + [da]
    part = Part(A.kind, fingers, da, da, A.g, A.l, seq=seq)
    return Block(f"{A.name}~{B.name}", dummies=True, **{A.kind: part})


def blocks(sub: Subckt, matched: tuple = ()) -> list[Block]:
    """Group, fold and pair the devices of `sub` into blocks (deterministic); `matched`: pairs of
    device names, each placed as one common-centroid block (matched_pair)."""
    out = [matched_pair(sub, tuple(pr)) for pr in matched]
    in_pairs = {n for pr in matched for n in pr}
    if len(in_pairs) != 2 * len(matched):
        raise NetlistError(f"{sub.name}: a device is in two matched pairs: {matched}")
    groups: dict[tuple, list[Mos]] = {}
    for m in sub.mos:
        if m.name in in_pairs:
            continue
        key = (m.kind, frozenset((m.d, m.s)), m.g, m.w, m.l)
        groups.setdefault(key, []).append(m)
    parts = []
    for key, devs in groups.items():
        devs = [devs[0]] + [m if (m.s, m.d) == (devs[0].s, devs[0].d) else
                            Mos(m.name, m.kind, m.s, m.g, m.d, m.b, m.w, m.l, m.model) for m in devs[1:]]
        parts.append((devs, _nf(devs[0])))
    used = set()
    # an inverter: one nMOS and one pMOS part on a gate net, foldable to one finger count
    by_gate: dict[tuple, list[int]] = {}
    for i, (devs, nf) in enumerate(parts):
        by_gate.setdefault((devs[0].g, devs[0].l), []).append(i)
    for (g, l), idx in sorted(by_gate.items()):
        ns = [i for i in idx if parts[i][0][0].kind == "n"]
        ps = [i for i in idx if parts[i][0][0].kind == "p"]
        if len(ns) == 1 and len(ps) == 1 and len(parts[ns[0]][0]) == 1 and len(parts[ps[0]][0]) == 1:
            (dn,), nfn = parts[ns[0]]
            (dp,), nfp = parts[ps[0]]
            nf = max(nfn, nfp)
            if min(dn.w, dp.w) // nf >= min_width_nm():
                out.append(Block(f"{dn.name}+{dp.name}", n=_part([dn], nf), p=_part([dp], nf)))
                used |= {ns[0], ps[0]}
    for i, (devs, nf) in enumerate(parts):
        if i not in used:
            name = devs[0].name if len(devs) == 1 else f"{devs[0].name}..{devs[-1].name}"
            pt = _part(devs, nf)
            out.append(Block(name, **{devs[0].kind: pt}))
    return sorted(out, key=lambda b: b.name)


@dataclass
class BlockPlacement(Placement):
    blocks: list = field(default_factory=list)      # [(Block, start column, {row: flip})]
    band: object = None                             # solve.resistors.Band, or None
    dummies: list = field(default_factory=list)     # [(grid column, row, width, length)] nm


def place_blocks(sub: Subckt, time_limit: float = 20.0, resistors=None,
                 max_sites: int | None = None, net_weights: dict[str, int] | None = None,
                 matched: tuple = ()) -> BlockPlacement:
    """Solve the block placement of `sub`. `resistors`: the resistor band's blocks (solve.resistors),
    placed in the upper half beside the pMOS blocks, never over one. `net_weights`: span weight per net
    (default 1), for the nodes whose wire capacitance the circuit feels most. `matched`: device
    name pairs placed as common-centroid blocks with end dummies."""
    t0 = time.time()
    if not sub.mos:
        raise NetlistError(f"{sub.name}: no transistors to place")
    bl = blocks(sub, matched)
    res_blocks = list(resistors or [])
    allb = bl + res_blocks
    rows = {"n": [i for i, b in enumerate(allb) if b.n], "p": [i for i, b in enumerate(allb) if b.p],
            "r": [i for i, b in enumerate(allb) if b.res is not None]}
    total = sum(b.cols + 2 for b in allb) + 2
    md = cp_model.CpModel()
    u = [md.NewIntVar(0, total, f"u[{b.name}]") for b in allb]       # first diffusion = 2u + 1
    s = [2 * u[i] + 1 for i in range(len(allb))]
    e = [s[i] + allb[i].cols for i in range(len(allb))]
    flip = {(i, r): md.NewBoolVar(f"flip[{allb[i].name},{r}]") for r in ("n", "p", "r") for i in rows[r]}
    W = md.NewIntVar(0, 2 * total + 2, "width")
    for i in range(len(allb)):
        md.Add(W >= e[i])
    # matched pairs: never flipped (their diffusion sequence is a palindrome); a dummy gate column
    # at s - 1 and e + 1, inside the cell as far from its edge as any gate, and no gate of the other
    # row there (a gate of block j lies strictly between s[j] and e[j])
    for i, b in enumerate(allb):
        if not b.dummies:
            continue
        r = b.row
        md.Add(flip[i, r] == 0)
        md.Add(s[i] >= 3)
        md.Add(W >= e[i] + 2)
        other = "p" if r == "n" else "n"
        for j in rows[other]:
            for d in (s[i] - 1, e[i] + 1):
                left_of = md.NewBoolVar("")
                md.Add(d < s[j]).OnlyEnforceIf(left_of)
                md.Add(d > e[j]).OnlyEnforceIf(left_of.Not())
    for r, idx in rows.items():
        for a in range(len(idx)):
            for c in range(a + 1, len(idx)):
                i, j = idx[a], idx[c]
                o = md.NewBoolVar("")
                for (L, R_, lit) in ((i, j, o), (j, i, o.Not())):
                    # L left of R_: they may share the touching diffusion only if its nets agree
                    if r == "r":
                        md.Add(s[R_] >= e[L] + allb[L].res.gap).OnlyEnforceIf(lit)
                        continue
                    md.Add(s[R_] >= e[L]).OnlyEnforceIf(lit)
                    for fl in (False, True):
                        for fr in (False, True):
                            if _right(allb[L], r, fl) != _left(allb[R_], r, fr):
                                md.Add(s[R_] >= e[L] + 2).OnlyEnforceIf(
                                    [lit, flip[L, r] if fl else flip[L, r].Not(),
                                     flip[R_, r] if fr else flip[R_, r].Not()])
    extra_cost = []
    if res_blocks:                  # the band's own constraints and costs (solve.resistors)
        from nutile.solve.resistors import constrain
        extra_cost = constrain(md, allb, s, e, flip, W)
    # split gate columns: an nMOS block under a pMOS block of another gate net
    split_terms = []
    for i in rows["n"]:
        for j in rows["p"]:
            gi, gj = allb[i].n.gates, allb[j].p.gates
            if i == j or (len(gi) == 1 and gi == gj and allb[i].n.l == allb[j].p.l):
                continue
            lo = md.NewIntVar(0, 2 * total + 2, "")
            hi = md.NewIntVar(0, 2 * total + 2, "")
            md.AddMaxEquality(lo, [s[i], s[j]])
            md.AddMinEquality(hi, [e[i], e[j]])
            ov = md.NewIntVar(0, 2 * total + 2, "")
            md.AddMaxEquality(ov, [0, hi - lo])
            split_terms.append(ov)
    span_terms = []
    nets = sorted({n for b in allb for n in b.nets} - set(SUPPLIES))
    for net in nets:
        members = [i for i, b in enumerate(allb) if net in b.nets]
        if len(members) < 2:
            continue
        lo = md.NewIntVar(0, 2 * total + 2, f"lo[{net}]")
        hi = md.NewIntVar(0, 2 * total + 2, f"hi[{net}]")
        md.AddMinEquality(lo, [s[i] for i in members])
        md.AddMaxEquality(hi, [e[i] for i in members])
        span_terms.append((net_weights or {}).get(net, 1) * (hi - lo))
    assumptions = {}
    if max_sites is not None:
        fit = md.NewBoolVar(f"width <= {max_sites} sites")
        md.Add(W + 1 <= max_sites).OnlyEnforceIf(fit)        # width = W + 1 sites
        assumptions[fit.Index()] = fit.Name()
        md.AddAssumptions([fit])
    md.AddDecisionStrategy(u, cp_model.CHOOSE_FIRST, cp_model.SELECT_MIN_VALUE)
    wmax = max([1] + list((net_weights or {}).values()))
    bound = (2 * total + 2) * (len(split_terms) + wmax * len(span_terms) + 1)
    md.Minimize((bound + 1) * W + sum(split_terms) + sum(span_terms) + sum(extra_cost))
    solver, rep = solve(md, f"place {sub.name} (blocks)", time_limit, assumptions=assumptions)
    placed, gates = [], {}
    for i, b in enumerate(allb):
        x0 = solver.Value(s[i])
        fl = {r: bool(solver.Value(flip[i, r])) for r in ("n", "p", "r") if (i, r) in flip}
        placed.append((b, x0, fl))
        for r in ("n", "p"):
            pt = b.part(r) if b.res is None else None
            if pt is None:
                continue
            diff = pt.diffusions(fl[r])
            for k, f in enumerate(pt.fingers):
                xg = Block.gate_col(x0, k)
                left = diff[k]
                pl_ = Placed(f, f.s != left if f.s != f.d else False)
                assert pl_.left == left and pl_.right == diff[k + 1]
                gn, gp = gates.get(xg, (None, None))
                gates[xg] = (pl_, gp) if r == "n" else (gn, pl_)
    # the last used column: a block's last diffusion, or two beyond a dummy gate (the dummy stands
    # as far from the cell edge as any gate)
    ncols = max(solver.Value(e[i]) + (2 if allb[i].dummies else 0) for i in range(len(allb)))
    gl = [GateColumn(x, n, p) for x, (n, p) in sorted(gates.items())]
    rep.wall_s = round(time.time() - t0, 3)
    band = None
    if res_blocks:
        from nutile.solve.resistors import Band
        band = Band([(b.res, x0, fl["r"]) for b, x0, fl in placed if b.res is not None])
    dummies = {}
    for b, x0, _ in placed:
        if b.dummies:
            for x in b.dummy_cols(x0):
                dummies[x, b.row] = max(f.w for f in b.part(b.row).fingers), b.part(b.row).l
    dummies = [(x, r, w, l) for (x, r), (w, l) in sorted(dummies.items())]
    return BlockPlacement(sub.name, ncols, gl, rep, blocks=placed, band=band, dummies=dummies)


def _left(b: Block, r: str, flip: bool) -> str:
    # a block with dummies shares its end diffusions with nothing: the dummy gate stands there
    return f"#dummy:{b.name}" if b.dummies else b.part(r).diffusions(flip)[0]


def _right(b: Block, r: str, flip: bool) -> str:
    return f"#dummy:{b.name}" if b.dummies else b.part(r).diffusions(flip)[-1]
