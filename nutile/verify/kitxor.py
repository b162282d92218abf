"""Proof that no nutile cell is a kit cell: a KLayout XOR of Activ, GatPoly and Metal1 of every nutile
cell against every cell of the kit's sg13g2_stdcell.gds, aligned on their prBoundary origin, in all
four orientations (R0, MX, MY, R180). A nutile cell equal to a kit cell on all three layers (empty
XOR) is a copy, whatever its name."""
from pathlib import Path

import klayout.db as kdb

from nutile.pdk import stdcell
from nutile.tech.layers import layer

LAYERS = ("Activ", "GatPoly", "Metal1")
ORIENTATIONS = {"R0": kdb.Trans.R0, "MX": kdb.Trans.M0, "MY": kdb.Trans.M90, "R180": kdb.Trans.R180}


def _shapes(ly: kdb.Layout, cell: kdb.Cell) -> tuple[kdb.Box, dict]:
    """prBoundary box (nm) and the merged regions of LAYERS (nm) of one cell, flattened."""
    def region(name):
        ln, dt = layer(name)
        li = ly.find_layer(ln, dt)
        r = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li))
        return r.transformed(kdb.ICplxTrans(ly.dbu / 0.001)).merged()   # to nm whatever the dbu
    bnd = region("prBoundary").bbox()
    return bnd, {n: region(n) for n in LAYERS}


def _normalised(bnd: kdb.Box, regs: dict, orient: str) -> tuple[kdb.Box, dict]:
    """Shapes mirrored/rotated as `orient`, then moved so the prBoundary's lower left is (0, 0)."""
    t = kdb.Trans(ORIENTATIONS[orient], 0, 0)
    b = bnd.transformed(t)
    move = kdb.Trans(-b.left, -b.bottom)
    return b.transformed(move), {n: r.transformed(t).transformed(move) for n, r in regs.items()}


def load_cells(gds: Path) -> dict:
    ly = kdb.Layout()
    ly.read(str(gds))
    return {c.name: _shapes(ly, c) for c in ly.each_cell() if c.name.startswith(("sg13g2_", "nutile_"))}


def kit_cells() -> dict:
    return load_cells(stdcell("gds", "sg13g2_stdcell.gds"))


def copies(ours: dict, kit: dict) -> list[tuple[str, str, str]]:
    """(nutile cell, kit cell, orientation) for every empty XOR on all LAYERS."""
    found = []
    for name, (bnd, regs) in ours.items():
        if bnd.empty():
            raise ValueError(f"{name}: no prBoundary, cannot be aligned")
        for orient in ORIENTATIONS:
            b, r = _normalised(bnd, regs, orient)
            for kname, (kb, kr) in kit.items():
                _, k0 = _normalised(kb, kr, "R0")
                if all((r[n] ^ k0[n]).is_empty() for n in LAYERS):
                    found.append((name, kname, orient))
    return found
