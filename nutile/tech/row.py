"""The row template every nutile row cell is drawn on, derived from the kit's rules, site and pitches.

All numbers are integers in database units (nm). The template fixes, for every cell:
  * height = CoreSite height (3.78 um); width = whole sites (0.48 um); origin at the lower-left;
  * Metal1 rails as wide as the kit's (0.44 um) centred on the bottom (VSS) and top (VDD) edges,
    so nutile cells abut the kit's cells;
  * a ptap strip under VSS and an ntap strip under VDD in every cell (tapped cells: no tap cell
    is needed, LU.b holds for any row of nutile cells whatever its length);
  * NWell over the upper half, from the row's mid line to beyond the top edge;
  * one column grid for everything: column c at x = c * site width, c = 1 .. n, which is the kit's
    Metal2 track grid (pitch 0.48, offset 0), so an outside router reaches every pin from Metal2.
    Gate columns and diffusion (source/drain contact) columns alternate on it, so every contact,
    gate contact and Metal2 wire sits on a column and neighbouring columns never interact under
    the rules. Columns 0 and n+1 lie on the cell edges and stay empty: an edge Activ then clears
    a neighbour's by more than Act.b, so the cell is n + 1 sites wide;
  * Metal1 tracks at the kit's horizontal pitch (0.42 um): y = k * pitch, k = 0..9; k = 0 and 9
    are the rails.
"""
from dataclasses import dataclass
from functools import lru_cache

from nutile.tech.lef import site, track
from nutile.tech.rules import R


def nm(um: float) -> int:
    return round(um * 1000)


@dataclass(frozen=True)
class RowTemplate:
    site_w: int
    height: int
    m1_pitch: int
    rail_w: int
    tap_h: int              # tap Activ strip height, centred on the rail
    tap_psd_h: int          # pSD strip over the ptap, centred on VSS
    n_bot: int              # nMOS Activ bottom (all nMOS bottom-aligned)
    n_top_max: int
    p_top: int              # pMOS Activ top (all pMOS top-aligned)
    p_bot_min: int
    well_y: int             # NWell and the pMOS pSD start here
    psd_top: int
    nwell_top: int
    nwell_overhang: int     # NWell beyond the left/right edges, merges with neighbours
    # Metal1 / Via1 / Metal2 shapes on the grid
    m1_w: int               # Metal1 wire width (Via1 + 2 * V1.c)
    m1_ext: int             # Metal1 beyond a node along a wire (V1.a/2 + V1.c1)
    stub_w: int             # Metal1 over a contact column
    m2_w: int
    m2_ext: int             # Metal2 beyond its end node (min area Mn.d holds for a 2-node wire)

    def col_x(self, c: int) -> int:
        return c * self.site_w

    def width(self, ncols: int) -> int:
        return (ncols + 1) * self.site_w

    def track_y(self, k: int) -> int:
        return k * self.m1_pitch

    @property
    def tracks(self) -> range:
        """Routing tracks (rails excluded)."""
        return range(1, self.height // self.m1_pitch)

    @property
    def max_n_w(self) -> int:
        return self.n_top_max - self.n_bot

    @property
    def max_p_w(self) -> int:
        return self.p_top - self.p_bot_min


def _down(v: int, g: int = 20) -> int:
    return v // g * g


def _up(v: int, g: int = 20) -> int:
    return -(-v // g) * g


@lru_cache(maxsize=None)
def row() -> RowTemplate:
    sw, h = (nm(v) for v in site())
    pitch = nm(track("Metal1").pitch)
    rail_w = nm(0.44)                       # the kit cells' rail width: abutment with sg13g2_* cells
    tap_h = nm(R.Cnt_a + 2 * R.Cnt_c)       # one contact row with its Activ enclosure
    tap_psd_h = tap_h + 2 * nm(R.pSD_c1)
    m1_w = nm(R.V1_a + 2 * R.V1_c)
    stub_lift = nm(R.Cnt_c) - nm(R.M1_c1)   # Activ edge to the end of the Metal1 over its contacts
    # nMOS Activ bottom: its Metal1 clears the VSS rail (M1.b), its gate the ptap pSD (pSD.j),
    # its poly end cap (Gat.c) the ptap Activ (Gat.d).
    n_bot = _up(max(rail_w // 2 + nm(R.M1_b) - stub_lift, tap_psd_h // 2 + nm(R.pSD_j),
                    tap_h // 2 + nm(R.Gat_d) + nm(R.Gat_c)))
    # pMOS Activ top: the same against VDD, and the pSD that encloses its gate (pSD.i) stops short
    # of the ntap's n+ Activ (pSD.d1, the NWell case).
    p_top = h - _up(max(rail_w // 2 + nm(R.M1_b) - stub_lift, tap_h // 2 + nm(R.pSD_d1) + nm(R.pSD_i),
                        tap_h // 2 + nm(R.Gat_d) + nm(R.Gat_c)))
    # The two middle tracks stay free of diffusion Metal1 and can hold gate contacts (Cnt.e):
    # this bounds the widest finger of each row (wider devices are folded).
    n_tracks = h // pitch
    y_lo, y_hi = (n_tracks // 2) * pitch, (n_tracks // 2 + 1) * pitch
    n_top_max = _down(min(y_lo - nm(R.Cnt_a) // 2 - nm(R.Cnt_e), y_lo - m1_w // 2 - nm(R.M1_b) - stub_lift))
    p_bot_min = _up(max(y_hi + nm(R.Cnt_a) // 2 + nm(R.Cnt_e), y_hi + m1_w // 2 + nm(R.M1_b) - stub_lift))
    well_y = h // 2
    assert n_top_max + nm(R.NW_d) <= well_y <= p_bot_min - nm(R.NW_c), "well edge cannot sit between the rows"
    return RowTemplate(
        site_w=sw, height=h, m1_pitch=pitch, rail_w=rail_w, tap_h=tap_h, tap_psd_h=tap_psd_h,
        n_bot=n_bot, n_top_max=n_top_max, p_top=p_top, p_bot_min=p_bot_min, well_y=well_y,
        psd_top=p_top + nm(R.pSD_i), nwell_top=h + tap_h // 2 + nm(R.NW_e),
        nwell_overhang=nm(R.NW_e),
        m1_w=m1_w, m1_ext=nm(R.V1_a) // 2 + nm(R.V1_c1),
        stub_w=nm(R.Cnt_a) + 2 * 10,
        m2_w=max(nm(R.Mn_a), nm(R.V1_a) + 2 * max(nm(R.Mn_c), nm(R.Vn_c))),   # Metal2 on Via1 and Via2
        m2_ext=nm(R.V1_a) // 2 + nm(R.Vn_c1) + 10,   # +10: a two-node wire meets Mn.d
    )
