"""Macro LEF of a built column, read from its GDS (klayout.db), and its checker.

CLASS BLOCK, SIZE from the prBoundary. Signal PINs: the Metal4.pin boxes at the left edge, each
named by the Metal4.text on it (the shapes the kit's LVS takes as the column's pins); DIRECTION
from the port name (DOUT* are outputs); IREF is USE ANALOG (a current sink, not a logic level).
VDD/VSS: one PIN each, USE POWER/GROUND, with the supply's Metal4.pin boxes at the left edge and
the Metal5 trunks of the supply net (found by connectivity Metal1..Metal5 with the leaves' supply
labels). OBS: Metal1..Metal3 as one rectangle over the whole
column (the leaves fill it; a router must not enter the cells' own layers), and every other
Metal4/Metal5 shape exactly.

    python -m nutile.views.column_lef build/column/nutile_column_N4.gds [-o FILE]
"""
import argparse
import sys
from pathlib import Path

import klayout.db as db

from nutile.views.lef import LefError, _load, _rects, _region, _um, connectivity, parse_macro

CONDUCTORS = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]
SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}
COVERED = ["Metal1", "Metal2", "Metal3"]


def direction(port: str) -> str:
    return "OUTPUT" if port.startswith("DOUT") else "INPUT"


def column_pins(gds: Path, cell: str):
    """({signal port: [Metal4.pin boxes]}, {supply: [Metal5 boxes]}, prBoundary, layout, cell)."""
    ly, top = _load(gds, cell)
    bnd = _region(ly, top, "prBoundary")
    if bnd.is_empty():
        raise ValueError(f"{cell}: no prBoundary")
    l2n, lays = connectivity(ly, top, CONDUCTORS, ["Metal1", "Metal4"])
    sig = {}
    for sh in _region(ly, top, "Metal4.pin").each():
        if not sh.is_box():
            raise ValueError(f"{cell}: Metal4.pin shape {sh} is not a rectangle")
        box = sh.bbox()
        net = l2n.probe_net(lays["Metal4"], box.center())
        if net is None or not net.name:
            raise ValueError(f"{cell}: Metal4.pin box {box} is on no labelled Metal4 net")
        sig.setdefault(net.expanded_name(), []).append(box)
    sup = {}
    for c in l2n.netlist().each_circuit():
        if c.name != cell:
            continue
        for net in c.each_net():
            if net.name in SUPPLY_USE:
                sup[net.name] = _rects(l2n.shapes_of_net(net, lays["Metal5"], True))
    for s in SUPPLY_USE:
        if not sup.get(s):
            raise ValueError(f"{cell}: no Metal5 on supply net {s}")
    return sig, sup, bnd.bbox(), ly, top


def macro(gds: Path, cell: str) -> str:
    sig, sup, bnd, ly, top = column_pins(gds, cell)
    u = lambda v: _um(v, ly.dbu)
    rect = lambda b: (f"        RECT {u(b.left - bnd.left)} {u(b.bottom - bnd.bottom)} "
                      f"{u(b.right - bnd.left)} {u(b.top - bnd.bottom)} ;")
    o = [f"MACRO {cell}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell} 0 0 ;",
         f"  SIZE {u(bnd.width())} BY {u(bnd.height())} ;", "  SYMMETRY X Y ;"]
    by_pos = lambda bs: sorted(bs, key=lambda b: (b.bottom, b.left))
    for p in sorted((p for p in sig if p not in SUPPLY_USE), key=_port_key):
        use = "ANALOG" if p == "IREF" else "SIGNAL"
        o += [f"  PIN {p}", f"    DIRECTION {direction(p)} ;", f"    USE {use} ;", "    PORT",
              "      LAYER Metal4 ;"] + [rect(b) for b in by_pos(sig[p])]
        o += ["    END", f"  END {p}"]
    for s in SUPPLY_USE:               # one PIN per supply: its Metal4.pin boxes (if any) and Metal5 trunks
        m4 = ["      LAYER Metal4 ;"] + [rect(b) for b in by_pos(sig[s])] if sig.get(s) else []
        o += [f"  PIN {s}", "    DIRECTION INOUT ;", f"    USE {SUPPLY_USE[s]} ;", "    PORT"] + m4 + \
             ["      LAYER Metal5 ;"] + [rect(b) for b in sup[s]] + ["    END", f"  END {s}"]
    o += ["  OBS"]
    for n in COVERED:
        o += [f"      LAYER {n} ;", rect(bnd)]
    pins = {"Metal4": db.Region([b for v in sig.values() for b in v]),
            "Metal5": db.Region([b for v in sup.values() for b in v])}
    for n in ("Metal4", "Metal5"):
        rs = _rects(_region(ly, top, n) - pins[n])
        if rs:
            o += [f"      LAYER {n} ;"] + [rect(b) for b in rs]
    o += ["  END", f"END {cell}"]
    return "\n".join(o) + "\n"


def _port_key(p):
    import re
    m = re.fullmatch(r"([A-Z]+)(\d+)", p)
    return (0, int(m.group(2)), m.group(1)) if m else (1, 0, p)


def write(gds: Path, cell: str) -> str:
    return "\n".join(["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
                      macro(gds, cell), "END LIBRARY"]) + "\n"


def check(lef_text: str, gds: Path, cell: str, ports: list[str]) -> list[str]:
    """Problems of the column's LEF against its GDS and its schematic's ports (empty: consistent):
    SIZE is the prBoundary; every schematic port has a PIN and no PIN is extra; every PIN's Metal4
    rectangles are exactly that port's Metal4.pin boxes, and a supply PIN's Metal5 exactly its
    net's Metal5 (nothing on other layers). A
    MACRO that is missing or cannot be read (LefError) is the one problem returned."""
    sig, sup, bnd, ly, _ = column_pins(gds, cell)
    try:
        mac = parse_macro(lef_text, cell)
    except LefError as e:
        return [f"LEF unreadable: {e}"]
    dbu = ly.dbu
    to_box = lambda r: db.Box(round(r[0] / dbu) + bnd.left, round(r[1] / dbu) + bnd.bottom,
                              round(r[2] / dbu) + bnd.left, round(r[3] / dbu) + bnd.bottom)
    bad = []
    if (round(mac["size"][0] / dbu), round(mac["size"][1] / dbu)) != (bnd.width(), bnd.height()):
        bad.append(f"SIZE {mac['size']} != prBoundary")
    for p in sorted(set(ports) - set(mac["pins"])):
        bad.append(f"port {p} has no PIN")
    for p in sorted(set(mac["pins"]) - set(ports)):
        bad.append(f"PIN {p} is no port of the schematic")
    for p, layers in mac["pins"].items():
        want = {"Metal4": sig.get(p, [])}
        if p in SUPPLY_USE:
            want["Metal5"] = sup.get(p, [])
        if set(layers) - set(want):
            bad.append(f"PIN {p}: shapes on {sorted(set(layers) - set(want))}")
        for n, boxes in want.items():
            got = db.Region([to_box(r) for r in layers.get(n, [])])
            if not (got ^ db.Region(boxes)).is_empty():
                bad.append(f"PIN {p}: {n} RECTs differ from the GDS pin shapes")
    return bad


def main(argv=None) -> int:
    from nutile.column.schematic import ports
    ap = argparse.ArgumentParser(prog="python -m nutile.views.column_lef")
    ap.add_argument("gds")
    ap.add_argument("-o", "--out")
    a = ap.parse_args(argv)
    gds = Path(a.gds)
    cell = gds.stem
    text = write(gds, cell)
    bad = check(text, gds, cell, ports(int(cell.rsplit("N", 1)[1])))
    if bad:
        print(f"{cell}: LEF does not match GDS: {bad}", file=sys.stderr)
        return 1
    out = Path(a.out) if a.out else gds.with_suffix(".lef")
    out.write_text(text)
    print(f"wrote {out} (checked against {gds})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
