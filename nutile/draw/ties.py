"""The kit's tie devices, ntap1 and ptap1, on the row template's tap strips (nutile.tech.row).

The kit's LVS deck (libs.tech/klayout/tech/lvs/rule_decks, general_derivations.lvs and
tap_derivations.lvs) recognises them by two markers, not by a shape of their own:

- ntap1: an NWell polygon that a TEXT (63/0) label `well` touches; its tie is every n+ Activ in
  that polygon (not under pSD, nSD, GatPoly, ...), its WELL terminal the whole NWell polygon;
- ptap1: a Substrate (40/0) polygon in pwell that a TEXT label `sub!` touches; its tie is the p+
  Activ under it, its SUB terminal the Substrate polygon.

So a cell draws them with its own strips: the `well` label on the VDD strip makes the whole strip
the ntap1 (the deck leaves no plain ntap in a labelled NWell), and a Substrate box with the `sub!`
label over the cell's own half of the VSS strip, but its outermost site at each end, makes the
ptap1. The strip's other half belongs to the row that abuts the cell there (the strip is shared
across the row boundary): a box over the whole strip made that row's tie a ptap1 too, and where
that row's cell lay wholly under the box (nutile_cmos2cml_1 at x = 11.76 um in the N = 2 column
with the guard-ringed flip-flop, 2026-12-19) the deck's hierarchical extraction left the cell's
substrate without a tie in the cell and the column failed LVS. Those two end
sites stay plain ptap: they tie the substrate to VSS in the cell's own LVS, as every other cell's
strip does in the column, and the deck then extracts the ptap1 with both terminals on VSS and
drops it (measured: docs/slice-spec.md, "Taps and latch-up"). The ntap1 stays in the extracted
netlist, between VDD and the well, so the schematic holds it and every pMOS bulk on that well;
`check_schematic` refuses a schematic that says otherwise before anything is written.

The strips are one contact row tall (tap_h = 0.30 um), below the 0.78 um the kit's ntap1/ptap1
PCells take as their least w and l (sg13g2_tech.json, ntap1_minLW): the kit's DRC and LVS decks
do not check that size, and its ngspice models take w and l without using them.
"""
from dataclasses import dataclass

from nutile.netlists.parse import NetlistError, Subckt
from nutile.tech.row import row

NTAP1_TEXT = "well"          # the deck's glob for an ntap1 label (matched case-insensitively)
PTAP1_TEXT = "sub!"          # and for a ptap1 label
TIE_TEXT_LAYER = "TEXT"      # the deck's text_drw, 63/0 (nutile.verify.ties reads them too)


@dataclass(frozen=True)
class KitTies:
    """Tie Activ of each device in the cell's frame (nm, x1 y1 x2 y2)."""
    ntap1: tuple[int, int, int, int]
    ptap1: tuple[int, int, int, int]

    def as_dict(self) -> dict:
        return {k: [v / 1000 for v in getattr(self, k)] for k in ("ntap1", "ptap1")}


def kit_ties(width: int) -> KitTies:
    """Where a cell `width` nm wide has its ntap1 (the whole VDD strip) and its ptap1 (the VSS
    strip but one site at each end, and only the strip's half inside the cell: see the module text)."""
    t = row()
    if width < 3 * t.site_w:
        raise ValueError(f"a cell {width} nm wide has no room for a ptap1 between two plain sites")
    h = t.tap_h // 2
    return KitTies(ntap1=(0, t.height - h, width, t.height + h), ptap1=(t.site_w, 0, width - t.site_w, h))


def draw_kit_ties(cv, width: int) -> KitTies:
    """The markers on the strips the row template drew (nutile.draw.rowcell)."""
    ties = kit_ties(width)
    x1, y1, x2, y2 = ties.ntap1
    cv.text(TIE_TEXT_LAYER, NTAP1_TEXT, (x1 + x2) // 2, (y1 + y2) // 2)
    x1, y1, x2, y2 = ties.ptap1
    cv.box("Substrate", x1, y1, x2, y2)
    cv.text(TIE_TEXT_LAYER, PTAP1_TEXT, (x1 + x2) // 2, (y1 + y2) // 2)
    return ties


def check_schematic(sub: Subckt, ties: KitTies):
    """The schematic must say what the deck extracts from `ties`: one ntap1 from VDD to an inner
    well net, as wide and long as the VDD strip, every pMOS bulk on that well, every nMOS bulk on
    VSS, and no ptap1 (the deck drops the drawn one; a schematic one would be left unmatched)."""
    where = f"{sub.name} (schematic)"
    nt = [p for p in sub.taps if p.model == "ntap1"]
    pt = [p for p in sub.taps if p.model == "ptap1"]
    if pt:
        raise NetlistError(f"{where}: {', '.join(p.name for p in pt)}: a ptap1 beside the strip's plain ptap has "
                           "both terminals on VSS; the kit's LVS drops the drawn one and would leave this one unmatched")
    if len(nt) != 1:
        raise NetlistError(f"{where}: {len(nt)} ntap1 devices; the cell draws one (its whole VDD strip)")
    tap = nt[0]
    x1, y1, x2, y2 = ties.ntap1
    if tap.tie != "VDD" or tap.well in ("VDD", "VSS") or tap.well in sub.ports:
        raise NetlistError(f"{where}: {tap.name} ties {tap.tie} to {tap.well}; the drawn ntap1 ties VDD to the "
                           "cell's NWell, an inner net")
    if (tap.w, tap.l) != (x2 - x1, y2 - y1):
        raise NetlistError(f"{where}: {tap.name} w={tap.w} nm l={tap.l} nm; the drawn ntap1 is "
                           f"w={x2 - x1} nm l={y2 - y1} nm")
    for m in sub.mos:
        want = tap.well if m.kind == "p" else "VSS"
        if m.b != want:
            raise NetlistError(f"{where}: {m.name} bulk {m.b}; the drawn ties put it on {want}")
