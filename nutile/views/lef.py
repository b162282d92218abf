"""LEF macros of the built cells, read from their GDS (klayout.db), and a checker of a LEF against
the GDS it claims to describe.

Per cell: CLASS CORE on the kit's CoreSite (name and height from the kit's LEF), SIZE from the
prBoundary, SYMMETRY X Y; one PIN per port with a PORT RECT for every Metal1.pin box of that
port's net (the net is found by connectivity: Metal1/Via1/Metal2/Via2/Metal3 with the labels on
Metal1.text); DIRECTION from the Verilog model, VDD/VSS USE POWER/GROUND; ANTENNAGATEAREA of the
inputs from the schematic; a signal PIN also carries its net's Metal2/Metal3 and its Via1/Via2
cuts (as the kit's LEF does); OBS: the rest of Metal1/Metal2/Metal3 and of the Via1/Via2 cuts,
so a router sees every shape it could hit (without the cuts it drops its own Via2 onto a cell's).

Deterministic: rectangles sorted, coordinates printed from integer database units.

    python -m nutile.views.lef -o views/nutile.lef --cells-dir build/cells [CELL ...]
"""
import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from nutile.tech.layers import layer
from nutile.tech.lef import site

SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}
CONDUCTORS = ["Metal1", "Via1", "Metal2", "Via2", "Metal3"]
OBS_LAYERS = ["Metal1", "Via1", "Metal2", "Via2", "Metal3"]
UPPER = ["Via1", "Metal2", "Via2", "Metal3"]   # above the pin layer: a pin's net's cuts and metal
_UPPER: dict = {}


def _um(v: int, dbu: float) -> str:
    s = f"{v * dbu:.4f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def verilog_directions(vfile: Path) -> dict[str, str]:
    """{port: INPUT/OUTPUT} from a Verilog model (ANSI headers and `input A, B;` lists)."""
    text = re.sub(r"//[^\n]*", "", Path(vfile).read_text())
    out = {}
    for kind, names in re.findall(r"\b(input|output|inout)\b\s*(?:wire|reg)?\s*([\w\s,]+?)(?=[;)]|\b(?:input|output|inout)\b)", text):
        for n in re.split(r"[\s,]+", names.strip()):
            if n and n not in ("wire", "reg"):
                out[n] = kind.upper()
    return out


def _load(gds: Path, cell: str):
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"{gds}: no cell {cell}")
    return ly, top


def _region(ly, top, name: str) -> db.Region:
    l, d = layer(name)
    li = ly.find_layer(l, d)
    return db.Region() if li is None else db.Region(top.begin_shapes_rec(li))


def connectivity(ly, top, conductors: list[str], labelled: list[str]):
    """Nets of `top` over `conductors` (bottom to top, each joined to the next), named by the
    `<metal>.text` labels of the `labelled` metals. Returns (extracted LayoutToNetlist, {layer:
    its l2n layer})."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    lays = {}
    for n in conductors:
        li = ly.find_layer(*layer(n))
        lays[n] = l2n.make_layer(li, n) if li is not None else l2n.make_layer(n)
    for n in conductors:
        l2n.connect(lays[n])
    for a, b in zip(conductors, conductors[1:]):
        l2n.connect(lays[a], lays[b])
    for m in labelled:
        li = ly.find_layer(*layer(f"{m}.text"))
        if li is not None:
            l2n.connect(lays[m], l2n.make_text_layer(li, f"{m}txt"))
    l2n.extract_netlist()
    return l2n, lays


def pin_shapes(gds: Path, cell: str) -> tuple[dict[str, list[db.Box]], db.Box, db.Layout, db.Cell]:
    """({port: [Metal1.pin boxes]}, prBoundary box, layout, cell) of a built cell. Every pin box
    must sit on Metal1 of a labelled net, else ValueError."""
    ly, top = _load(gds, cell)
    bnd = _region(ly, top, "prBoundary")
    if bnd.is_empty():
        raise ValueError(f"{cell}: no prBoundary")
    l2n, lays = connectivity(ly, top, CONDUCTORS, ["Metal1"])
    pins: dict[str, list[db.Box]] = {}
    upper: dict[str, dict[str, db.Region]] = {}
    for sh in _region(ly, top, "Metal1.pin").each():
        box = sh.bbox()
        if not sh.is_box():
            raise ValueError(f"{cell}: Metal1.pin shape {sh} is not a rectangle")
        net = l2n.probe_net(lays["Metal1"], box.center())
        name = net.expanded_name() if net is not None else None
        if net is None or not net.name:
            raise ValueError(f"{cell}: Metal1.pin box {box} is on no labelled Metal1 net")
        pins.setdefault(name, []).append(box)
        if name not in upper:     # the net's Metal2/Metal3 belong to the pin too (a router may land there)
            upper[name] = {n: l2n.shapes_of_net(net, lays[n], True).merged() for n in UPPER}
    _UPPER[(str(gds), cell)] = upper
    return {k: sorted(v, key=lambda b: (b.bottom, b.left, b.top, b.right)) for k, v in pins.items()}, bnd.bbox(), ly, top


def pin_upper_metal(gds: Path, cell: str) -> dict[str, dict[str, db.Region]]:
    """{port: {layer: Region}} over UPPER: the cuts and upper metal of each port's net. Without it
    in the PIN a router sees a pin whose only Metal1 lies under the cell's own Metal2 (an OBS) and
    finds no access point (OpenROAD DRT-0073 on nutile_inv_1/Y, measured)."""
    if (str(gds), cell) not in _UPPER:
        pin_shapes(gds, cell)
    return _UPPER[(str(gds), cell)]


def _rects(reg: db.Region) -> list[db.Box]:
    reg = reg.merged()
    boxes = [p.bbox() for p in reg.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each()]
    for p in reg.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not p.is_box():
            raise ValueError(f"non-rectangular shape {p}")
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def macro(gds: Path, cell: str, directions: dict[str, str], gate_area: dict[str, float]) -> str:
    pins, bnd, ly, top = pin_shapes(gds, cell)
    upper = pin_upper_metal(gds, cell)
    dbu = ly.dbu
    u = lambda v: _um(v, dbu)
    rect = lambda b: f"        RECT {u(b.left - bnd.left)} {u(b.bottom - bnd.bottom)} {u(b.right - bnd.left)} {u(b.top - bnd.bottom)} ;"
    site_w, site_h = site()
    if abs(bnd.height() * dbu - site_h) > 1e-6 or round(bnd.width() * dbu / site_w, 6) % 1:
        raise ValueError(f"{cell}: boundary {bnd} is not whole CoreSites ({site_w} x {site_h})")
    ports = list(directions) + [s for s in SUPPLY_USE if s not in directions]
    missing = [p for p in ports if p not in pins]
    extra = [p for p in pins if p not in ports]
    if missing or extra:
        raise ValueError(f"{cell}: pins in GDS {sorted(pins)} != ports {ports}")
    o = [f"MACRO {cell}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell} 0 0 ;",
         f"  SIZE {u(bnd.width())} BY {u(bnd.height())} ;", "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    for p in ports:
        o.append(f"  PIN {p}")
        if p in SUPPLY_USE:
            o += ["    DIRECTION INOUT ;", f"    USE {SUPPLY_USE[p]} ;", "    SHAPE ABUTMENT ;"]
        else:
            o += [f"    DIRECTION {directions[p]} ;", "    USE SIGNAL ;"]
            if directions[p] == "INPUT" and gate_area.get(p):
                o += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {gate_area[p]:.4f} LAYER Metal1 ;"]
        o += ["    PORT", "      LAYER Metal1 ;"] + [rect(b) for b in pins[p]]
        if p not in SUPPLY_USE:
            for n in UPPER:
                rs = _rects(upper[p][n])
                if rs:
                    o += [f"      LAYER {n} ;"] + [rect(b) for b in rs]
        o += ["    END", f"  END {p}"]
    allpins = {"Metal1": db.Region([b for v in pins.values() for b in v])}
    for n in UPPER:
        allpins[n] = db.Region()
        for p in pins:
            if p not in SUPPLY_USE:
                allpins[n] += upper[p][n]
    obs = []
    for name in OBS_LAYERS:
        reg = _region(ly, top, name) - allpins[name]
        rs = _rects(reg)
        if rs:
            obs += [f"      LAYER {name} ;"] + [rect(b) for b in rs]
    if obs:
        o += ["  OBS"] + obs + ["  END"]
    o.append(f"END {cell}")
    return "\n".join(o) + "\n"


def gate_areas(cell: str) -> dict[str, float]:
    """um^2 of gate (W*L) on each net of the schematic."""
    from nutile import netlists
    from nutile.netlists.parse import parse
    sub = parse(netlists.load(cell), cell)
    out: dict[str, float] = {}
    for m in sub.mos:
        out[m.g] = out.get(m.g, 0.0) + m.w * m.l / 1e6
    return out


def write_lef(cells: list[str], cells_dir: Path, directions: dict | None = None) -> str:
    """`directions`: {cell: {pin: INPUT/OUTPUT}} for cells without a Verilog model (CML cells)."""
    from nutile.cells.library import verilog
    o = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    for c in cells:
        dirs = (directions or {}).get(c)
        if dirs is None:
            dirs = verilog_directions(verilog(c))
        o.append(macro(Path(cells_dir) / f"{c}.gds", c, dirs, gate_areas(c)))
    o.append("END LIBRARY")
    return "\n".join(o) + "\n"


# ---------------------------------------------------------------- checking a LEF against a GDS

class LefError(ValueError):
    """A LEF that cannot be read as written: the MACRO is missing, or a statement in it is not one
    this reader knows (the message names the line)."""


_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
_NAME = re.compile(r"[A-Za-z_][\w\[\]/.$<>-]*")
# the statements of a MACRO, by the group they sit in; `keyword: (argument patterns)` where "N" is a
# number, "W" a name, "|"-joined words a choice; a statement is its keyword, the arguments and ";"
_STATEMENTS = {
    "MACRO": {"CLASS": [("CORE|BLOCK|PAD|COVER|RING|ENDCAP",), ("CORE|BLOCK|PAD|COVER|RING|ENDCAP", "W")],
              "ORIGIN": [("N", "N")], "FOREIGN": [("W",), ("W", "N", "N")],
              "SIZE": [("N", "BY", "N")], "SYMMETRY": [("X|Y|R90",), ("X|Y|R90",) * 2, ("X|Y|R90",) * 3],
              "SITE": [("W",)]},
    "PIN": {"DIRECTION": [("INPUT|OUTPUT|INOUT|FEEDTHRU",), ("OUTPUT", "TRISTATE")],
            "USE": [("SIGNAL|ANALOG|POWER|GROUND|CLOCK",)], "SHAPE": [("ABUTMENT|RING|FEEDTHRU",)],
            "ANTENNAMODEL": [("OXIDE1|OXIDE2|OXIDE3|OXIDE4",)],
            "ANTENNAGATEAREA": [("N", "LAYER", "W")], "ANTENNADIFFAREA": [("N", "LAYER", "W")]},
    "PORT": {"LAYER": [("W",)], "RECT": [("N", "N", "N", "N")]},
    "OBS": {"LAYER": [("W",)], "RECT": [("N", "N", "N", "N")]},
}


def _args_match(args: list[str], pattern: tuple) -> bool:
    if len(args) != len(pattern):
        return False
    for a, p in zip(args, pattern):
        if p == "N":
            if not _NUMBER.fullmatch(a):
                return False
        elif p == "W":
            if not _NAME.fullmatch(a):
                return False
        elif a not in p.split("|"):
            return False
    return True


def _statement(group: str, toks: list[str], where: str) -> list[str]:
    """The arguments of one statement of `group`, or LefError naming what is wrong with it."""
    key = toks[0]
    forms = _STATEMENTS[group].get(key)
    if forms is None:
        raise LefError(f"{where}: unknown statement {key!r} in {group} "
                       f"(known: {', '.join(sorted(_STATEMENTS[group]))}, PIN/OBS/PORT/END)")
    if toks[-1] != ";":
        raise LefError(f"{where}: {key} does not end with ' ;'")
    args = toks[1:-1]
    if ";" in args:
        raise LefError(f"{where}: more than one statement on the line")
    if any(_args_match(args, f) for f in forms):
        return args
    if key == "RECT":
        if len(args) != 4:
            raise LefError(f"{where}: RECT needs 4 numbers, has {len(args)}")
        bad = [a for a in args if not _NUMBER.fullmatch(a)]
        raise LefError(f"{where}: RECT value(s) {bad} not a number")
    want = " or ".join(" ".join({"N": "<number>", "W": "<name>"}.get(p, p) for p in f) for f in forms)
    raise LefError(f"{where}: {key} takes {want}")


def parse_macro(lef_text: str, cell: str) -> dict:
    """{'size': (w, h), 'pins': {name: {layer: [(x1,y1,x2,y2)]}}, 'obs': {layer: [...]}} in um, of
    MACRO `cell`. Strict: every line from `MACRO cell` to `END cell` must be a statement this reader
    knows, well formed (keyword, arguments of the right kind and number, ' ;'), in the group it may
    sit in; a RECT has x1 < x2 and y1 < y2 and follows a LAYER; no PIN twice; SIZE given. Anything
    else, a missing MACRO or a MACRO without its END raises LefError naming the line."""
    lines = lef_text.splitlines()
    starts = [i for i, l in enumerate(lines) if l.split("#", 1)[0].split() == ["MACRO", cell]]
    if not starts:
        raise LefError(f"no MACRO {cell} in the LEF")
    if len(starts) > 1:
        raise LefError(f"MACRO {cell} appears {len(starts)} times (lines {[i + 1 for i in starts]})")
    res = {"size": None, "pins": {}, "obs": {}}
    stack = ["MACRO"]               # the open groups; PIN/PORT/OBS push, END pops
    pin = None                      # the open PIN's name
    shapes = None                   # {layer: [rects]} the open PORT/OBS writes into
    layer_ = None                   # the open LAYER and whether a RECT followed it
    layer_used = True
    layer_where = where = ""

    def close_layer():
        if not layer_used:
            raise LefError(f"{layer_where}: LAYER {layer_} has no RECT")

    for i in range(starts[0] + 1, len(lines)):
        text = lines[i].split("#", 1)[0]
        toks = text.split()
        if not toks:
            continue
        where = f"MACRO {cell}, line {i + 1} {lines[i].strip()!r}"
        group = stack[-1]
        if toks[0] == "END":
            close_layer()
            if group == "MACRO":
                if toks != ["END", cell]:
                    raise LefError(f"{where}: expected END {cell}")
                if res["size"] is None:
                    raise LefError(f"MACRO {cell}: no SIZE")
                return res
            if group == "PIN" and toks != ["END", pin]:
                raise LefError(f"{where}: expected END {pin} (closing PIN {pin})")
            if group in ("PORT", "OBS") and toks != ["END"]:
                raise LefError(f"{where}: expected END (closing {group})")
            stack.pop()
            layer_, layer_used = None, True
            continue
        if group == "MACRO" and toks[0] == "PIN":
            if len(toks) != 2 or not _NAME.fullmatch(toks[1]):
                raise LefError(f"{where}: PIN takes one name")
            pin = toks[1]
            if pin in res["pins"]:
                raise LefError(f"{where}: PIN {pin} given twice")
            res["pins"][pin] = {}
            stack.append("PIN")
            continue
        if group == "MACRO" and toks[0] == "OBS":
            if toks != ["OBS"]:
                raise LefError(f"{where}: OBS takes nothing")
            if res["obs"]:
                raise LefError(f"{where}: a second OBS")
            shapes = res["obs"]
            stack.append("OBS")
            continue
        if group == "PIN" and toks[0] == "PORT":
            if toks != ["PORT"]:
                raise LefError(f"{where}: PORT takes nothing")
            shapes = res["pins"][pin]
            stack.append("PORT")
            continue
        args = _statement(group, toks, where)
        if toks[0] == "SIZE":
            res["size"] = (float(args[0]), float(args[2]))
        elif toks[0] == "LAYER":
            close_layer()
            layer_, layer_used, layer_where = args[0], False, where
        elif toks[0] == "RECT":
            if layer_ is None:
                raise LefError(f"{where}: RECT before any LAYER")
            x1, y1, x2, y2 = (float(v) for v in args)
            if not (x1 < x2 and y1 < y2):
                raise LefError(f"{where}: RECT is not (x1 y1 x2 y2) with x1 < x2 and y1 < y2")
            shapes.setdefault(layer_, []).append((x1, y1, x2, y2))
            layer_used = True
    raise LefError(f"MACRO {cell} (line {starts[0] + 1}) has no END {cell}: the file ends inside "
                   f"{' > '.join(stack)}")


def check_lef_against_gds(lef_text: str, gds: Path, cell: str) -> list[str]:
    """Problems of the MACRO `cell` against its GDS (empty list: consistent). Checked: SIZE is the
    prBoundary; every port of the GDS has a PIN and no PIN is extra; every PIN's RECTs cover
    exactly that net's Metal1.pin shapes (nothing off them, nothing of them left out) and its
    Via1/Metal2/Via2/Metal3 exactly the net's drawn shapes of those layers; every OBS RECT lies on
    drawn shapes of its layer and no Metal1 OBS overlaps a pin shape; and layer by layer (Metal1,
    Via1, Metal2, Via2, Metal3) the PINs and the OBS together cover all the GDS draws there. A
    MACRO that is missing or cannot be read (LefError) is the one problem returned: nothing else
    is checked."""
    pins, bnd, ly, top = pin_shapes(gds, cell)
    dbu = ly.dbu
    try:
        mac = parse_macro(lef_text, cell)
    except LefError as e:
        return [f"LEF unreadable: {e}"]
    bad = []
    to_box = lambda r: db.Box(round(r[0] / dbu) + bnd.left, round(r[1] / dbu) + bnd.bottom,
                              round(r[2] / dbu) + bnd.left, round(r[3] / dbu) + bnd.bottom)
    if (round(mac["size"][0] / dbu), round(mac["size"][1] / dbu)) != (bnd.width(), bnd.height()):
        bad.append(f"SIZE {mac['size']} != prBoundary {bnd.width() * dbu} x {bnd.height() * dbu}")
    for p in sorted(set(pins) - set(mac["pins"])):
        bad.append(f"port {p} has no PIN")
    for p in sorted(set(mac["pins"]) - set(pins)):
        bad.append(f"PIN {p} is no port of the GDS")
    for p in sorted(set(pins) & set(mac["pins"])):
        layers = mac["pins"][p]
        if set(layers) - {"Metal1", *UPPER}:
            bad.append(f"PIN {p}: shapes on {sorted(set(layers) - {'Metal1', *UPPER})}")
        for n in UPPER:                 # cuts and upper metal of the pin: exactly the net's drawn shapes
            want = pin_upper_metal(gds, cell)[p][n] if p not in SUPPLY_USE else db.Region()
            got = db.Region([to_box(r) for r in layers.get(n, [])])
            if not (got - want).is_empty():
                bad.append(f"PIN {p}: {n} RECT(s) off the net's {n} in the GDS")
            if not (want - got).is_empty():
                bad.append(f"PIN {p}: the net's {n} in the GDS is not in the PIN")
        lef = db.Region([to_box(r) for r in layers.get("Metal1", [])])
        gds_p = db.Region(pins[p])
        off = lef - gds_p
        left = gds_p - lef
        if not off.is_empty():
            bad.append(f"PIN {p}: RECT(s) off the GDS pin shape: {[str(b.bbox()) for b in off.each()]}")
        if not left.is_empty():
            bad.append(f"PIN {p}: GDS pin shape not in the LEF: {[str(b.bbox()) for b in left.each()]}")
    allpins = db.Region([b for v in pins.values() for b in v])
    for lay, rects in mac["obs"].items():
        reg = db.Region([to_box(r) for r in rects])
        drawn = _region(ly, top, lay) if lay in OBS_LAYERS else db.Region()
        if not (reg - drawn).is_empty():
            bad.append(f"OBS {lay}: RECT(s) where the GDS has no {lay}")
        if lay == "Metal1" and not (reg & allpins).is_empty():
            bad.append("OBS Metal1 overlaps a pin shape")
    for lay in OBS_LAYERS:              # what a router could hit: every drawn shape, in a PIN or in OBS
        covered = db.Region([to_box(r) for r in mac["obs"].get(lay, [])])
        for shapes in mac["pins"].values():
            covered += db.Region([to_box(r) for r in shapes.get(lay, [])])
        left = _region(ly, top, lay) - covered
        if not left.is_empty():
            bad.append(f"{lay}: the GDS's {lay} in neither a PIN nor OBS: "
                       f"{[str(p.bbox()) for p in list(left.each())[:3]]}{' ...' if left.count() > 3 else ''}")
    return bad


def main(argv=None) -> int:
    from nutile.cells.library import SIGNED_OFF
    ap = argparse.ArgumentParser(prog="python -m nutile.views.lef")
    ap.add_argument("-o", "--out", default="views/nutile.lef")
    ap.add_argument("--cells-dir", default="build/cells")
    ap.add_argument("--cml", action="store_true", help="the CML leaf cells (views/nutile_cml.lef)")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    if a.cml:
        from nutile.cells.cml_cells import CML_CELLS, DIRECTIONS
        cells, dirs = a.cells or CML_CELLS, DIRECTIONS
    else:
        cells, dirs = a.cells or SIGNED_OFF, None
    text = write_lef(cells, Path(a.cells_dir), dirs)
    for c in cells:
        bad = check_lef_against_gds(text, Path(a.cells_dir) / f"{c}.gds", c)
        if bad:
            print(f"{c}: LEF does not match GDS: {bad}", file=sys.stderr)
            return 1
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(text)
    print(f"wrote {a.out} ({len(cells)} macros, each checked against its GDS)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
