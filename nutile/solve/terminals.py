"""What the router must connect: the Metal1 shapes that placement fixes (contact stubs on
diffusion columns), the gate-contact options of every gate column, and the grid nodes each
fixed shape forbids to other nets. Pure geometry on the row template; no solver here."""
from dataclasses import dataclass, field

from nutile.solve.place import Placement, SUPPLIES
from nutile.tech.powergrid import keepout
from nutile.tech.row import row, nm
from nutile.tech.rules import R


@dataclass
class DiffColumn:
    x: int                    # grid column
    kind: str                 # "n" / "p"
    net: str
    act_lo: int               # Activ y range at this column (nm)
    act_hi: int
    contacts: list[int] = field(default_factory=list)   # contact centre ys
    stub: tuple[int, int] | None = None                  # Metal1 y range over the contacts
    nodes: list[int] = field(default_factory=list)       # grid tracks the stub owns


@dataclass
class Terminal:
    net: str
    x: int
    options: list[list[int]]      # each option: the tracks (at column x) the terminal's Metal1 owns
    kind: str                     # "diff" or "gate"
    gate_contact: list[int] = field(default_factory=list)   # per option: track of the poly contact


def routing_tracks() -> list[int]:
    """Tracks whose wire clears both rails by M1.b."""
    t = row()
    half = t.m1_w // 2
    lo = t.rail_w // 2 + nm(R.M1_b)
    hi = t.height - t.rail_w // 2 - nm(R.M1_b)
    return [k for k in t.tracks if t.track_y(k) - half >= lo and t.track_y(k) + half <= hi]


def metal2_tracks() -> list[int]:
    """Metal2 nodes (and so Via1 and Via2): every track where a Metal2 via end cap stays out of
    the rails' Metal2 keep-out band (nutile.tech.powergrid: the platform's rail via stack plus
    M2.b), so the cell takes a power-grid via stack anywhere along either rail."""
    t = row()
    band = keepout("Metal2")
    return [k for k in t.tracks if t.track_y(k) - t.m2_ext >= band and t.track_y(k) + t.m2_ext <= t.height - band]


def metal3_tracks() -> list[int]:
    """Metal3 nodes: every track where a Metal3 wire stays out of the rails' Metal3 keep-out band.
    The stack's Metal3 pad is thinner than its Metal2 one, so Metal3 keeps tracks that Metal2
    loses; it reaches them by vertical jogs from a Via2 on a Metal2 track (solve.route)."""
    t = row()
    band, half = keepout("Metal3"), t.m2_w // 2
    return [k for k in t.tracks if t.track_y(k) - half >= band and t.track_y(k) + half <= t.height - band]


def diff_columns(pl: Placement) -> list[DiffColumn]:
    t = row()
    cols: dict[tuple[int, str], DiffColumn] = {}
    for g in pl.gates:
        for kind, dev in (("n", g.n), ("p", g.p)):
            if dev is None:
                continue
            w = dev.finger.w
            lo, hi = (t.n_bot, t.n_bot + w) if kind == "n" else (t.p_top - w, t.p_top)
            for x, net in ((g.x - 1, dev.left), (g.x + 1, dev.right)):
                c = cols.get((x, kind))
                if c is None:
                    cols[x, kind] = DiffColumn(x, kind, net, lo, hi)
                else:
                    assert c.net == net, f"placement shares diffusion between nets {c.net} and {net}"
                    c.act_lo, c.act_hi = min(c.act_lo, lo), max(c.act_hi, hi)
    return [cols[k] for k in sorted(cols)]


def needs_contact(dc: DiffColumn, pl: Placement, all_cols: list[DiffColumn], ports) -> bool:
    """A diffusion node seen nowhere else (a series-stack node inside one shared diffusion) needs no contact."""
    if dc.net in SUPPLIES or dc.net in ports:
        return True
    if any(dc.net in g.gate_nets for g in pl.gates):
        return True
    return sum(1 for c in all_cols if c.net == dc.net) > 1


def contact_ys(lo: int, hi: int) -> list[int]:
    """As many contacts as fit in Activ [lo, hi] (Cnt.a, Cnt.b, Cnt.c), centred."""
    a, b, c = nm(R.Cnt_a), nm(R.Cnt_b), nm(R.Cnt_c)
    n = max(1, (hi - lo - 2 * c + b) // (a + b))
    span = n * a + (n - 1) * b
    y0 = (lo + hi - span) // 2 // 5 * 5 + a // 2
    return [y0 + i * (a + b) for i in range(n)]


def build(pl: Placement, ports) -> tuple[list[DiffColumn], list[Terminal], dict]:
    """Diffusion columns with their stubs, the terminals to route, and per grid node the net that
    owns it through a fixed shape or the set of nets it is forbidden to ({(x, k): owner-or-'#'})."""
    t = row()
    tracks = routing_tracks()
    half = t.m1_w // 2
    space = nm(R.M1_b)
    dcs = diff_columns(pl)
    terms: list[Terminal] = []
    fixed: dict[tuple[int, int], str] = {}      # node -> owning net, or "#" (blocked for all)
    band = getattr(pl, "band", None)            # a resistor band (solve.resistors), block placer only
    for dc in dcs:
        if not (needs_contact(dc, pl, dcs, ports) or (band and dc.net in band.nets)):
            continue
        dc.contacts = contact_ys(dc.act_lo, dc.act_hi)
        c_lo = dc.contacts[0] - nm(R.Cnt_a) // 2 - nm(R.M1_c1)
        c_hi = dc.contacts[-1] + nm(R.Cnt_a) // 2 + nm(R.M1_c1)
        if dc.net in SUPPLIES:            # straight to its rail
            dc.stub = (0, c_hi) if dc.net == "VSS" else (c_lo, t.height)
            if (dc.net == "VSS") != (dc.kind == "n"):
                raise ValueError(f"{pl.cell}: {dc.net} on a {dc.kind}MOS diffusion is not supported")
        else:
            short = -(-round(R.M1_d * 1e6) // t.stub_w) - (c_hi - c_lo)   # M1.d: stretch toward the channel
            if short > 0:
                if dc.kind == "n":
                    c_hi += short
                else:
                    c_lo -= short
            nodes = [k for k in tracks if c_lo <= t.track_y(k) <= c_hi]
            if not nodes:                 # stretch toward the channel to reach one track
                mid = (c_lo + c_hi) // 2
                nodes = [min(tracks, key=lambda k: abs(t.track_y(k) - mid))]
            dc.nodes = nodes
            dc.stub = (min(c_lo, t.track_y(nodes[0]) - half), max(c_hi, t.track_y(nodes[-1]) + half))
            terms.append(Terminal(dc.net, dc.x, [nodes], "diff"))
            for k in nodes:
                fixed[dc.x, k] = dc.net
        for k in tracks:                  # nodes too close to the stub are lost to other nets
            y = t.track_y(k)
            if (dc.x, k) not in fixed and y + half + space > dc.stub[0] and y - half - space < dc.stub[1]:
                fixed[dc.x, k] = "#"
    if band:
        band.terminals(terms, fixed, tracks, Terminal)
    ringed = ring_columns(pl)
    for g in pl.gates:
        if g.x in ringed:
            for kind, net, opts, y in ring_pads(g, ringed[g.x]):
                opts = [o for o in opts if all(k in tracks and fixed.get((g.x, k)) is None for k in o)]
                if not opts:
                    raise ValueError(f"{pl.cell}: no room for the {kind}MOS gate contact of ringed column {g.x}")
                terms.append(Terminal(net, g.x, opts, "gate_" + kind, [y] * len(opts)))
            continue
        if is_split(g):
            for kind, net, pad, y in split_pads(pl, g):
                terms.append(Terminal(net, g.x, [pad], "gate_" + kind, [y]))
            continue
        nets = g.gate_nets
        if len(nets) != 1:
            raise AssertionError("a gate column carries one gate net")
        net = next(iter(nets))
        if net in SUPPLIES:
            raise ValueError(f"{pl.cell}: gate tied to {net} is not supported by the row template")
        acts = []
        if g.n:
            acts.append((t.n_bot, t.n_bot + g.n.finger.w))
        if g.p:
            acts.append((t.p_top - g.p.finger.w, t.p_top))
        clear = nm(R.Cnt_a) // 2 + nm(R.Cnt_e)
        ok = [k for k in tracks if all(t.track_y(k) + clear <= lo or t.track_y(k) - clear >= hi
                                       for lo, hi in acts)]
        if band and not g.p:                # a column with pMOS stands beside the band
            from nutile.solve.resistors import gate_ok
            ok = [k for k in ok if gate_ok(t.track_y(k))]
        opts, contact = [], []
        for k in ok:
            for pad in ((k, k + 1), (k - 1, k)):
                if all(p in tracks and fixed.get((g.x, p)) is None for p in pad):
                    opts.append(sorted(pad))
                    contact.append(k)
        if not opts:
            raise ValueError(f"{pl.cell}: no room for the gate contact of column {g.x} ({net})")
        terms.append(Terminal(net, g.x, opts, "gate", contact))
    return dcs, terms, fixed


def is_split(g) -> bool:
    """A gate column whose nMOS and pMOS gates differ in net or length: two gate polys, cut
    between the rows (only the block placer makes such columns)."""
    return bool(g.n and g.p and (g.n.finger.g, g.n.finger.l) != (g.p.finger.g, g.p.finger.l))


def split_pads(pl: Placement, g) -> list[tuple[str, str, list[int], int]]:
    """The two gate contacts of a split column: [(row, net, pad tracks, contact y nm)].
    The nMOS pad owns the middle track k and the one below, the pMOS pad k+1 and the one above;
    the two contacts stand the poly pads' size plus Gat.b apart, either the nMOS contact on track k
    or the pMOS contact on track k+1. Checked: Cnt.e (contact on poly to Activ), Gat.b (poly pads),
    M1.b (pad bars), and no contact end cap beyond its pad's outer track."""
    t = row()
    half = nm(R.Cnt_a) // 2
    pe = half + nm(R.Cnt_d)                       # poly pad half size
    cap = max(t.m1_w // 2, half + nm(R.M1_c1))    # Metal1 end cap over the contact
    hw = t.m1_w // 2
    k = t.height // t.m1_pitch // 2
    n_top = t.n_bot + g.n.finger.w
    p_bot = t.p_top - g.p.finger.w
    apart = -(-(2 * pe + nm(R.Gat_b)) // 5) * 5
    for yn, yp in ((t.track_y(k), t.track_y(k) + apart), (t.track_y(k + 1) - apart, t.track_y(k + 1))):
        pn, pp = [k - 1, k], [k + 1, k + 2]
        n_bar = (min(t.track_y(pn[0]) - hw, yn - cap), max(t.track_y(pn[1]) + hw, yn + cap))
        p_bar = (min(t.track_y(pp[0]) - hw, yp - cap), max(t.track_y(pp[1]) + hw, yp + cap))
        ok = (yn - half - nm(R.Cnt_e) >= n_top and yp + half + nm(R.Cnt_e) <= p_bot
              and (yp - pe) - (yn + pe) >= nm(R.Gat_b) and p_bar[0] - n_bar[1] >= nm(R.M1_b)
              and n_bar[0] >= t.track_y(pn[0]) - hw and p_bar[1] <= t.track_y(pp[1]) + hw)
        if ok:
            return [("n", g.n.finger.g, pn, yn), ("p", g.p.finger.g, pp, yp)]
    raise ValueError(f"{pl.cell}: no room for the split gate contacts of column {g.x} "
                     f"({g.n.finger.g} / {g.p.finger.g})")


def ring_columns(pl: Placement) -> dict[int, str]:
    """{gate column x: ring kind} of every gate column a guard ring encloses (solve.place)."""
    return {x: r.kind for r in getattr(pl, "rings", []) for x in r.gates}


def ring_pads(g, kind: str) -> list[tuple[str, str, list[list[int]], int]]:
    """The two gate contacts of a column inside a `kind` ring (nutile.tech.guard): per row with a
    finger, (row, gate net, pad options [tracks], contact y nm). The contact sits where the guard
    template puts it (guard().gate_y, on a track or, for the ringed nMOS of a p ring, between two);
    a pad covers two neighbouring tracks and the contact, and is an option only when its Metal1,
    stretched to the contact, keeps M1.b from the tracks it does not cover. The ringed and the
    other row's fingers clear their contacts by Cnt.e up to guard().cap, which the placement
    keeps to."""
    from nutile.tech.guard import guard
    t, gd = row(), guard()
    clear = nm(R.Cnt_a) // 2 + nm(R.Cnt_e)
    cap = max(t.m1_w // 2, nm(R.Cnt_a) // 2 + nm(R.M1_c1))   # Metal1 around the contact (draw.rowcell)
    tracks = list(t.tracks)
    out = []
    for r, dev in (("n", g.n), ("p", g.p)):
        if dev is None:
            continue
        y = gd.gate_y[kind, r]
        lo, hi = (t.n_bot, t.n_bot + dev.finger.w) if r == "n" else (t.p_top - dev.finger.w, t.p_top)
        if not (y - clear >= hi or y + clear <= lo):
            raise ValueError(f"column {g.x}: the {r}MOS gate contact at y = {y} nm does not clear its "
                             f"{dev.finger.w} nm finger (Cnt.e)")
        opts = []
        for k in tracks:
            if k + 1 not in tracks:
                continue
            m_lo = min(t.track_y(k) - t.m1_w // 2, y - cap)
            m_hi = max(t.track_y(k + 1) + t.m1_w // 2, y + cap)
            if all(t.track_y(j) + t.m1_w // 2 + nm(R.M1_b) <= m_lo or t.track_y(j) - t.m1_w // 2 - nm(R.M1_b) >= m_hi
                   for j in tracks if j not in (k, k + 1)):
                opts.append([k, k + 1])
        out.append((r, dev.finger.g, opts, y))
    return out
