"""Guard rings on the row template: where their bars, tie columns and gate contacts go, derived
from the kit's rule values and the row template (nutile.tech.row), never retyped.

A guard ring closes tie diffusion around the fingers of a run of gate columns in one row:
  * a p ring (p+ Activ under pSD, outside NWell, tied to VSS) around nMOS fingers: the VSS tap
    strip, two tie columns rising from it and a bar above the nMOS row;
  * an n ring (n+ Activ in NWell, tied to VDD) around pMOS fingers: the VDD tap strip, two tie
    columns falling from it and a bar below the pMOS row.
Every piece is one merged Activ polygon with the tap strip, so the ring is tied through its
strip's contacts. A gate poly never crosses a ring: inside a ringed column the two rows have
gate contacts of their own, the ringed row's just inside its bar, the other row's beyond it.

The bar lies in the middle of the row, where the gate contacts and the routing tracks are, and
the well edge moves past it (NW.f from a p+ bar, NW.e from an n+ bar): up over a p ring, down
under an n ring. A raised edge is bounded (well_max, nutile.verify.nbl.well_bound): a block
merges the cell's well with its neighbour's across the shared VDD rail, and the kit's deck
generates nBuLay from the merged well and checks it (NBL.a, NBL.b); above the bound the generated
layer breaks beside a kit flip-flop or another ringed cell. So the p ring's bar sits just above
the ringed nMOS gate contact (Gat.d from its pad), the contact where the row's widest finger
needs it (Cnt.e; off the track grid, its Metal1 pad reaching two tracks), and the bar is as wide
as the tap strip where the bound leaves room for that, narrower (down to Act.a) where it does
not; only past that would the contact move down and cap the ringed row's fingers (cap["p",
"n"]; the placement folds a device on a sensitive net to its ring's cap so that a ring can
enclose it). The other row's gate contact moves outward past the bar, which caps its fingers
(cap[kind, other row]). A tie column stands in the middle of a slot of `slot_cols` grid columns
between two gates, wide enough that the moved well edge keeps NW.c / NW.d from the fingers of
the columns beside it; a ring at the cell's edge adds `edge_cols` columns there. The tie columns
(and the n ring's bar) are as wide as the tap strip (one contact row with its Activ enclosure).

Ring kinds are named by their tie diffusion ("p", "n"), as nutile.verify.rings names them; the
ringed row is the other letter (RINGED_ROW).
"""
from dataclasses import dataclass
from functools import lru_cache

import klayout.db as db

from nutile.tech.row import row, nm
from nutile.tech.rules import R

KINDS = ("p", "n")
RINGED_ROW = {"p": "n", "n": "p"}


@dataclass(frozen=True)
class GuardTemplate:
    tie_w: int                      # tie column width and bar height (nm)
    slot_cols: int                  # grid columns from the gate before a tie column to the gate after it
    edge_cols: int                  # grid columns a ring at the cell's edge adds there
    bar: dict                       # kind -> (y lo, y hi) of the bar
    well_y: dict                    # kind -> the NWell edge over the ring's span (raised / lowered)
    well_reach: int                 # the moved well edge's reach beyond a tie column's centre (x)
    gate_y: dict                    # (kind, row) -> y of that row's gate contact in a ringed column (nm)
    cap: dict                       # (kind, row) -> widest finger of that row in a column the ring encloses (nm)
    well_max: int                   # highest well lower edge a ring may leave (nm above VSS)
    psd_y: dict                     # kind -> pSD edge over the ring's span (p: bottom of the pSD
                                    # that covers bar and pMOS row; n: bottom of the pMOS row's pSD)


def _grid(v: int, up: bool) -> int:
    g = round(R.grid * 1000) if hasattr(R, "grid") else 5
    return -(-v // g) * g if up else v // g * g


@lru_cache(maxsize=None)
def guard() -> GuardTemplate:
    from nutile.verify.nbl import well_bound
    t = row()
    half = nm(R.Cnt_a) // 2
    pe = half + nm(R.Cnt_d)                       # gate contact's poly pad half size
    clear = half + nm(R.Cnt_e)                    # gate contact centre to Activ (Cnt.e)
    tie_w = t.tap_h
    tracks = list(t.tracks)
    bound = well_bound()
    # p ring (around nMOS): the well edge (NW.f above the bar) at most at the bound, the bar above
    # the ringed nMOS gate contact's pad (Gat.d), the contact where the row's widest finger needs
    # it (Cnt.e; off the track grid: its Metal1 pad reaches the tracks, nutile.solve.terminals.
    # ring_pads). The bar is as wide as the strip where the bound leaves room, narrower (down to
    # Act.a) where it does not, and only past that does the contact move down and cap the fingers.
    yn = t.n_bot + t.max_n_w + clear
    room = _grid(bound - nm(R.NW_f), False) - (yn + pe + nm(R.Gat_d))
    bar_p = min(tie_w, room)
    if bar_p < nm(R.Act_a):
        bar_p = nm(R.Act_a)
        yn = (_grid(bound - nm(R.NW_f), False) - bar_p - nm(R.Gat_d) - pe) // 10 * 10
    if yn - clear < t.n_bot + nm(R.Act_a):
        raise ValueError(f"a p ring's well edge within {bound} nm leaves its nMOS no finger (nutile.verify.nbl)")
    p_lo = yn + pe + nm(R.Gat_d)
    p_hi = p_lo + bar_p
    p_well = _grid(p_hi + nm(R.NW_f), True)
    kp_other = min(k for k in tracks if t.track_y(k) - pe >= p_hi + nm(R.Gat_d))
    cap = {("p", "n"): min(t.max_n_w, yn - clear - t.n_bot),
           ("p", "p"): min(t.max_p_w, t.p_top - max(t.track_y(kp_other) + clear, p_well + nm(R.NW_c)))}
    # n ring (around pMOS): the mirror image; its well edge moves down, away from the bound
    kp = max(k for k in tracks if t.track_y(k) + clear <= t.p_bot_min)
    n_hi = t.track_y(kp) - pe - nm(R.Gat_d)
    n_lo = n_hi - tie_w
    n_well = _grid(n_lo - nm(R.NW_e), False)
    kn_other = max(k for k in tracks if t.track_y(k) + pe <= n_lo - nm(R.Gat_d))
    cap["n", "p"] = min(t.max_p_w, t.p_top - (t.track_y(kp) + clear))
    cap["n", "n"] = min(t.max_n_w, min(t.track_y(kn_other) - clear, n_well - nm(R.NW_d)) - t.n_bot)
    # the other row's cap is one number for both kinds, the smaller (a p ring's pMOS alone would
    # allow 10 nm more: docs/cgcpeff.md, "Guard rings", what that did to the flip-flop)
    cap["p", "p"] = cap["n", "n"] = min(cap["p", "p"], cap["n", "n"])
    cap = {k: v // 10 * 10 for k, v in cap.items()}
    assert p_well > t.well_y and n_well < t.well_y, "a bar does not reach past the row's well edge"
    # the slot: a finger beside it keeps NW.c / NW.d from the moved well edge, Act.b from the tie
    a_ext = t.site_w + half + nm(R.Cnt_c)         # Activ edge from its gate's centre (draw.rowcell)
    reach = tie_w // 2 + max(nm(R.NW_f), nm(R.NW_e))
    need = max(reach + max(nm(R.NW_c), nm(R.NW_d)), tie_w // 2 + nm(R.Act_b)) + a_ext
    side = -(-need // t.site_w)                   # grid columns from the tie column to each gate
    return GuardTemplate(
        tie_w=tie_w, slot_cols=2 * side, edge_cols=2 * side - 2,
        bar={"p": (p_lo, p_hi), "n": (n_lo, n_hi)},
        well_y={"p": p_well, "n": n_well}, well_reach=reach,
        gate_y={("p", "n"): yn, ("p", "p"): t.track_y(kp_other), ("n", "p"): t.track_y(kp),
                ("n", "n"): t.track_y(kn_other)},
        cap=cap, well_max=bound,
        psd_y={"p": p_lo - nm(R.pSD_c1), "n": n_hi + nm(R.pSD_d1)},
    )


def ring_boxes(ring) -> list:
    """A ring's own Activ (its two tie columns and its bar) as boxes (nm), without the tap strip
    it hangs from; `ring` has kind, left and right (grid columns of the tie columns)."""
    t, g = row(), guard()
    hw = g.tie_w // 2
    xl, xr = t.col_x(ring.left), t.col_x(ring.right)
    lo, hi = g.bar[ring.kind]
    if ring.kind == "p":
        cols = [db.Box(x - hw, 0, x + hw, hi) for x in (xl, xr)]
    else:
        cols = [db.Box(x - hw, lo, x + hw, t.height) for x in (xl, xr)]
    return cols + [db.Box(xl - hw, lo, xr + hw, hi)]


def strip_box(kind: str, width: int):
    """The tap strip a `kind` ring hangs from: the ptap under VSS, the ntap under VDD."""
    t = row()
    y = 0 if kind == "p" else t.height
    return db.Box(0, y - t.tap_h // 2, width, y + t.tap_h // 2)
