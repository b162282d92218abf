"""Poly resistors as the kit's own device: the rppd PCell of the kit's SG13_dev library
(sg13g2_pycell_lib, loaded from $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python), instantiated with
the schematic's w and l, turned so that its body runs along x, and flattened into the cell.

Only the device is the kit's: its position, its connection to the routing grid (a Metal1 stub from
each head's Metal1 to a grid column) and the strap of a VDD head to the rail are nutile's. The
PCell's text label and pin shapes are not copied (the heads are not ports of the cell; the label is
not on a layer of the LVS deck)."""
import sys
import tempfile
from dataclasses import dataclass
from functools import lru_cache

import klayout.db as db

from nutile.pdk import kit
from nutile.tech.layers import layer

# the PCell layers that make the device (everything else it draws is annotation)
DEVICE_LAYERS = ("GatPoly", "PolyRes", "SalBlock", "pSD", "EXTBlock", "HeatRes", "Cont", "Metal1")


def _load_kit_pcells():
    base = kit("libs.tech", "klayout", "python")
    for p in (base, base / "pycell4klayout-api" / "source" / "python"):
        if str(p) not in sys.path:
            sys.path.append(str(p))
    if db.Library.library_by_name("SG13_dev") is None:
        # The kit's loader preprocesses modules into tempfile.gettempdir()/<module>_pre.py and
        # removes them afterwards: processes loading it at the same time race on those names
        # (CI saw FileNotFoundError on /tmp/via_stack_code_pre.py). Each process gets its own dir.
        saved = tempfile.tempdir
        with tempfile.TemporaryDirectory(prefix="nutile-pycell-") as private:
            tempfile.tempdir = private
            try:
                import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)
            finally:
                tempfile.tempdir = saved
    if db.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("the kit's SG13_dev PCell library did not register (sg13g2_pycell_lib)")


def _um(nm_: int) -> str:
    return f"{nm_ / 1000:.3f}u"


@dataclass(frozen=True)
class RppdShape:
    """The rppd PCell laid along x: the body from x=0 to x=l, centred on y=0; every device shape
    per layer as boxes in that frame; the two heads' contact centres and Metal1 boxes."""
    w: int
    l: int
    shapes: tuple            # ((layer name, (x1, y1, x2, y2)), ...)
    head_x: tuple            # (left, right) contact centre x
    head_m1: tuple           # (left box, right box) of the head Metal1
    extent: tuple            # bbox of all device shapes


@lru_cache(maxsize=None)
def rppd_shape(w: int, l: int) -> RppdShape:
    _load_kit_pcells()
    ly = db.Layout()
    ly.dbu = 0.001
    pc = ly.create_cell("rppd", "SG13_dev", {"w": _um(w), "l": _um(l)})
    if pc is None:
        raise RuntimeError("the kit's rppd PCell could not be instantiated")
    top = ly.create_cell("T")
    # the PCell's body runs along y from 0 to l over x 0..w; R90 turns it along -x
    top.insert(db.CellInstArray(pc.cell_index(), db.Trans(db.Trans.R90, l, -w // 2)))
    top.flatten(True)
    shapes = []
    for name in DEVICE_LAYERS:
        li = ly.find_layer(*layer(name))
        if li is None:
            continue
        reg = db.Region(top.shapes(li))
        for poly in reg.each():
            for b in db.Region(poly).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
                bb = b.bbox()
                shapes.append((name, (bb.left, bb.bottom, bb.right, bb.top)))
    shapes.sort()
    body = [b for n, b in shapes if n == "PolyRes"]
    if len(body) != 1 or body[0] != (0, -w // 2, l, w - w // 2):
        raise RuntimeError(f"rppd PCell body is not where expected: {body}")
    conts = sorted(b for n, b in shapes if n == "Cont")
    m1 = sorted(b for n, b in shapes if n == "Metal1")
    if len(conts) < 2 or len(m1) != 2:
        raise RuntimeError(f"rppd PCell heads not understood: {len(conts)} contacts, {len(m1)} Metal1")
    hx = ((conts[0][0] + conts[0][2]) // 2, (conts[-1][0] + conts[-1][2]) // 2)
    ext = (min(b[0] for _, b in shapes), min(b[1] for _, b in shapes),
           max(b[2] for _, b in shapes), max(b[3] for _, b in shapes))
    return RppdShape(w, l, tuple(shapes), hx, (m1[0], m1[1]), ext)


def draw_rppd(cv, shape: RppdShape, x0: int, yc: int, mirror: bool):
    """Draw the device with its body's left end at x0 (mirror: turned end for end) centred on yc."""
    for name, (x1, y1, x2, y2) in shape.shapes:
        if mirror:
            x1, x2 = shape.l - x2, shape.l - x1
        cv.box(name, x0 + x1, yc + y1, x0 + x2, yc + y2)
