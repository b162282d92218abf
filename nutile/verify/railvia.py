"""Row cells under the platform's power grid, for the kit's DRC.

OpenROAD's pdngen lays the platform's own power-grid script (pdn.tcl, with the platform's tech LEF)
on a small floorplan of CoreSite rows (`pdngen`). Where a strap of the layer pdn.tcl connects the
rails to crosses a Metal1 rail, pdngen drops a via stack; `read_stack` reads the DEF with KLayout
(the platform's layer map) and cuts one such stack out, from Metal1 up to the metal below the
strap's own cut (the strap is a long stripe: a piece of it cut out would break its own width rule,
and a row cell holds nothing above Metal3). `build_array` then lays every row cell in abutted rows
(R0 and MX, each row every cell as drawn and mirrored) and drops that stack on both rails at the
strap's phase on the site grid, every site position once per rail kind (a stack stands at least a
site from the next on one rail, and the rows walk through the offsets), for the kit's DRC; a
violation is located in the placed cell it lies in by nutile.verify.abut.locate.

    python -m nutile.verify.railvia --cells build/cells     # exit 0 clean, 1 violations, 2 unreadable
"""
import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from nutile.draw.shapes import write_gds
from nutile.tech import powergrid
from nutile.tech.layers import layer
from nutile.tech.row import row
from nutile.verify.abut import row_trans

# a small floorplan for pdngen (um): big enough for a strap of pdn.tcl's pitch to cross the rows
DIE = (0, 0, 120, 120)
CORE = (20.16, 20.16, 100, 100)
NETLIST = "module rail_probe (input a, output y);\n  sg13g2_inv_1 u0 (.A(a), .Y(y));\nendmodule\n"


class RailViaError(RuntimeError):
    """pdngen did not run, or what it wrote holds no stack nutile can cut out."""


def pdngen(work: Path) -> Path:
    """Run OpenROAD's pdngen with the platform's pdn.tcl on a small floorplan; the DEF it writes.
    RailViaError when openroad is missing, fails, logs an error or writes no DEF."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    pd = powergrid.platform_dir()
    exe = shutil.which("openroad")
    if exe is None:
        raise RailViaError("openroad is not on PATH: the platform's power grid cannot be generated")
    (work / "rail_probe.v").write_text(NETLIST)
    out = work / "rail_probe.def"
    out.unlink(missing_ok=True)
    (work / "pdngen.tcl").write_text("\n".join([
        f"read_lef {pd / 'lef' / 'sg13g2_tech.lef'}",
        f"read_lef {pd / 'lef' / 'sg13g2_stdcell.lef'}",
        "read_verilog rail_probe.v", "link_design rail_probe",
        f"initialize_floorplan -die_area {{{' '.join(map(str, DIE))}}} -core_area {{{' '.join(map(str, CORE))}}} "
        "-site CoreSite",
        f"source {pd / 'pdn.tcl'}", "pdngen", f"write_def {out.name}", ""]))
    p = subprocess.run([exe, "-exit", "-no_init", "-no_splash", "pdngen.tcl"], cwd=work, capture_output=True,
                       text=True)
    log = p.stdout + p.stderr
    (work / "pdngen.log").write_text(log)
    errors = [l for l in log.splitlines() if l.startswith("[ERROR") or "Error:" in l]
    if p.returncode != 0 or errors:
        raise RailViaError(f"openroad pdngen: exit {p.returncode}; {errors[:2] or log.strip().splitlines()[-1:]}")
    if not out.is_file() or out.stat().st_size == 0:
        raise RailViaError(f"openroad pdngen wrote no DEF ({out})")
    return out


@dataclass
class Stack:
    """One rail via stack: shapes per layer in nm, the strap's centre line at x = 0 and the rail's
    at y = 0; `phase`: where the strap's centre falls on the rows' site grid (0 <= phase < site)."""
    shapes: dict
    phase: int

    def reach(self, name: str) -> int:
        """How far (nm) the stack's shapes on `name` reach from the rail's centre line."""
        reg = self.shapes.get(name)
        if reg is None or reg.is_empty():
            raise RailViaError(f"the rail via stack has no {name}")
        b = reg.bbox()
        return max(b.top, -b.bottom)

    def box(self) -> db.Box:
        b = db.Box()
        for reg in self.shapes.values():
            b += reg.bbox()
        return b


def _stack_layers() -> list[str]:
    """Metal1 up to the metal below the strap's cut."""
    return powergrid.stack()[:-2]


def read_stack(def_path: Path) -> Stack:
    """The via stack pdngen dropped where the first strap crosses the middle rail of its
    floorplan. RailViaError when the DEF has no strap, rail or row, or no cut of the stack there."""
    text = Path(def_path).read_text()
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    rows = re.findall(r"^ROW \S+ CoreSite (-?\d+) (-?\d+) ", text, re.M)
    top = powergrid.stack_top()
    straps = sorted({(int(x1), int(w)) for w, x1, x2 in re.findall(
        rf"\b{top} (\d+) \+ SHAPE STRIPE \( (-?\d+) -?\d+ \) \( (-?\d+) -?\d+ \)", text) if x1 == x2})
    rails = sorted({int(y) for y1, y in re.findall(
        rf"\b{powergrid.RAIL_LAYER} \d+ \+ SHAPE FOLLOWPIN \( -?\d+ (-?\d+) \) \( -?\d+ (-?\d+) \)", text)
        if y1 == y})
    for what, got in (("UNITS DISTANCE MICRONS", units), ("CoreSite ROW", rows), (f"{top} strap", straps),
                      (f"{powergrid.RAIL_LAYER} follow-pin rail", rails)):
        if not got:
            raise RailViaError(f"{def_path}: no {what}")
    scale = 1000 / int(units.group(1))          # DEF units to nm
    cx, half = round(straps[0][0] * scale), round(straps[0][1] * scale) // 2
    cy = round(rails[len(rails) // 2] * scale)
    x0 = min(round(int(x) * scale) for x, _ in rows)
    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.lef_files = [str(powergrid.platform_dir() / "lef" / "sg13g2_tech.lef")]
    cfg.map_file = str(powergrid.platform_dir() / "sg13g2.map")
    cfg.read_lef_with_def = False
    ly = db.Layout()
    try:
        ly.read(str(def_path), opt)
    except RuntimeError as e:
        raise RailViaError(f"{def_path}: KLayout cannot read it ({e})") from None
    t = row()
    window = db.Box(cx - half - t.site_w, cy - t.height // 2, cx + half + t.site_w, cy + t.height // 2)
    to_origin = db.Trans(-cx, -cy)
    shapes = {}
    for name in _stack_layers():
        li = ly.find_layer(*layer(name))
        reg = db.Region() if li is None else db.Region(ly.top_cell().begin_shapes_rec(li)).merged()
        if name != powergrid.RAIL_LAYER:
            reg = reg.interacting(db.Region(window))
            if not (reg - db.Region(window)).is_empty():
                raise RailViaError(f"{def_path}: the {name} of the stack at ({cx}, {cy}) nm runs out of its window")
        shapes[name] = reg
    cuts = [n for n, kind, _ in powergrid.layers() if kind == "CUT" and n in shapes]
    empty = [n for n in cuts if shapes[n].is_empty()]
    if empty:
        raise RailViaError(f"{def_path}: no {', '.join(empty)} where the strap at x = {cx} nm crosses the rail "
                           f"at y = {cy} nm")
    above = db.Region()
    for n, reg in shapes.items():
        if n != powergrid.RAIL_LAYER:
            above += reg
    span = above.bbox()                          # the rail's Metal1 as far as the stack reaches
    shapes[powergrid.RAIL_LAYER] &= db.Region(db.Box(span.left, window.bottom, span.right, window.top))
    return Stack({n: reg.transformed(to_origin) for n, reg in shapes.items()}, (cx - x0) % t.site_w)


def spacing_sites(stack: Stack) -> int:
    """Sites from one stack to the next on one rail: the stack's width and at least a site clear."""
    return math.ceil(stack.box().width() / row().site_w) + 1


def build_array(cell_gds: dict[str, Path], stack: Stack, out: Path, name="nutile_railvia") -> Path:
    """The row cells in 2 * S abutted rows (S = spacing_sites), R0 and MX in turn, each row every
    cell as drawn and then every cell mirrored (MY); on rail i (y = i * row height) a stack at
    x = phase + (i // 2 + j * S) * site for every j that keeps it inside the rows. Each cell then
    meets, on its VSS rail and on its VDD rail, a stack at every site offset; the stacks go into
    the top cell as shapes (the placed cells are its only instances, for abut.slots)."""
    t = row()
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    cells, widths = {}, {}
    for c, p in sorted(cell_gds.items()):
        src = db.Layout()
        src.read(str(p))
        if src.cell(c) is None:
            raise ValueError(f"{p}: no cell {c}")
        cells[c] = ly.create_cell(c)
        cells[c].copy_tree(src.cell(c))
        widths[c] = cells[c].bbox_per_layer(ly.layer(*layer("prBoundary"))).width()
    names = sorted(cells)
    S = spacing_sites(stack)
    length = 2 * sum(widths.values())
    for r in range(2 * S):
        x = 0
        for my in (False, True):
            for c in names:
                top.insert(db.CellInstArray(cells[c].cell_index(), row_trans(r, x, widths[c], my)))
                x += widths[c]
    sb = stack.box()
    for i in range(2 * S + 1):
        k = i // 2
        while True:
            x = stack.phase + k * t.site_w
            if x + sb.right > length:
                break
            if x + sb.left >= 0:
                for n, reg in stack.shapes.items():
                    top.shapes(ly.layer(*layer(n))).insert(reg.transformed(db.Trans(x, i * t.height)))
            k += S
    write_gds(ly, out)
    return out


def main(argv=None) -> int:
    """`python -m nutile.verify.railvia --cells DIR [--out DIR]`: every row cell built in DIR
    under the platform's rail via stacks, the kit's DRC on it; each violation printed with the
    placed cells it lies in. Exit 0 when clean, 1 on violations, 2 when a run cannot be read."""
    import argparse
    import sys
    from nutile.cells.library import ALL_CELLS
    from nutile.verify.abut import locate, slots
    from nutile.verify.drc import DrcError, run_drc
    ap = argparse.ArgumentParser(prog="python -m nutile.verify.railvia")
    ap.add_argument("--cells", type=Path, required=True)
    ap.add_argument("--out", type=Path, default=None)
    a = ap.parse_args(argv)
    out = a.out or a.cells / "railvia"
    try:
        st = read_stack(pdngen(out / "pdngen"))
        gds = build_array({c: a.cells / f"{c}.gds" for c in ALL_CELLS}, st, out / "nutile_railvia.gds")
        res = run_drc(gds, out / "drc")
        where = locate(res, slots(gds))
    except (RailViaError, powergrid.PlatformError, DrcError, ValueError) as e:
        print(f"rail via array: cannot be judged: {e}", file=sys.stderr)
        return 2
    print(f"rail via array {gds}: {len(slots(gds))} placed cells, stacks every {spacing_sites(st)} sites at phase "
          f"{st.phase} nm; DRC {res.total} errors {res.errors or ''}")
    for rule, ss in where:
        print(f"  {rule}: {', '.join(s.name for s in ss) or 'in no placed cell'}")
    return 0 if res.clean else 1


if __name__ == "__main__":
    raise SystemExit(main())
