"""Column composition: the leaf cells stacked row by row on the kit row
pitch, each row's cell placed along x by CP-SAT, rows alternately mirrored so neighbouring rows
share their rail (VDD with VDD, VSS with VSS), continuous Metal1 rails across the column width.

What is here: placement and tiling (abutment of every leaf with its neighbours, checked by the kit's
DRC) and, with `wire=True` (default), the wiring between the cells on Metal4/Metal5
(nutile/column/route.py) against the column schematic (nutile/column/schematic.py).

A data slice is three rows, bottom to top: the CML-to-CMOS converter, the CGCPEFF, the CMOS-to-CML
driver (the two CML cells are too wide to share a row; docs/cml-layout.md). The column is, bottom
to top: end-cap, bias, clock entry, N data slices, end-cap.
"""
import json
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
from ortools.sat.python import cp_model

from nutile.column import spec
from nutile.draw.shapes import write_gds
from nutile.solve.report import solve
from nutile.tech.layers import layer
from nutile.tech.row import row
from nutile.views.lef import pin_shapes, pin_upper_metal

N_RANGE = (1, 64)
DATA_SLICE = ["nutile_cml2cmos_1", "nutile_cgcpeff_1", "nutile_cmos2cml_1"]
HEAD = ["nutile_endcap", "nutile_cml_bias", "nutile_cml_clkentry", "nutile_clkdrv_20"]
TAIL = ["nutile_endcap"]
# pins of vertically adjacent leaves that are one net: (lower cell, pin, upper cell, pin)
LINKS = [("nutile_cml_clkentry", "CLK", "nutile_clkdrv_20", "A"),
         ("nutile_cml2cmos_1", "OUT", "nutile_cgcpeff_1", "D"),
         ("nutile_cgcpeff_1", "Q", "nutile_cmos2cml_1", "A"),
         ("nutile_cgcpeff_1", "QN", "nutile_cmos2cml_1", "AN")]


class ColumnError(ValueError):
    pass


@dataclass
class Leaf:
    name: str
    width: int                    # nm
    pin_x: dict                   # pin -> centre x of its pin shapes (nm, cell origin)


def rows_of(n: int) -> list[str]:
    if not (isinstance(n, int) and N_RANGE[0] <= n <= N_RANGE[1]):
        raise ColumnError(f"N = {n!r}: the column is built for N = {N_RANGE[0]} .. {N_RANGE[1]} bits")
    return HEAD + DATA_SLICE * n + TAIL


def leaf(cells_dir: Path, name: str) -> Leaf:
    gds = cells_dir / f"{name}.gds"
    if not gds.exists():
        raise ColumnError(f"{gds} missing: build the cells first (`make cells`)")
    pins, bnd, ly, _ = pin_shapes(gds, name)
    px = {p: sum(b.center().x for b in bs) // len(bs) - bnd.left for p, bs in pins.items()}
    return Leaf(name, bnd.width(), px)


def place_rows(leaves: list[Leaf], time_limit: float = 10.0):
    """x offset (whole sites) of every row's cell inside the column width (spec.SLICE_SITES):
    minimise the x distance of the linked pins of neighbouring rows. Returns (xs, width, report).
    A leaf wider than the column is refused: the pitch is fixed by the spec, not by the leaves."""
    site = row().site_w
    width = spec.SLICE_SITES * site
    wide = sorted({f"{l.name} ({l.width // site} sites)" for l in leaves if l.width > width})
    if wide:
        raise ColumnError(f"wider than the column's {spec.SLICE_SITES} sites (spec.SLICE_SITES): {', '.join(wide)}")
    md = cp_model.CpModel()
    xs = [md.NewIntVar(0, (width - l.width) // site, f"x{i}") for i, l in enumerate(leaves)]
    cost = []
    for i in range(len(leaves) - 1):
        a, b = leaves[i], leaves[i + 1]
        for la, pa, lb, pb in LINKS:
            if (a.name, b.name) == (la, lb):
                d = md.NewIntVar(0, width, f"d{i}{pa}")
                ea = xs[i] * site + a.pin_x[pa]
                eb = xs[i + 1] * site + b.pin_x[pb]
                md.Add(d >= ea - eb)
                md.Add(d >= eb - ea)
                cost.append(d)
    md.Minimize(sum(cost) if cost else 0)
    solver, rep = solve(md, "column rows", time_limit)
    return [solver.Value(x) * site for x in xs], width, rep


def compose(cells_dir: Path, n: int, out: Path, wire: bool = True, progress=None) -> dict:
    """Tile (and with `wire`, route) the column; writes `out` (GDS) and, when wired, the column
    schematic `<out stem>.cdl` and the report `<out stem>.json`."""
    names = rows_of(n)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    cache = {}
    leaves = [cache.setdefault(nm, leaf(cells_dir, nm)) for nm in names]
    clock = [time.time()]
    times = {}

    def lap(stage):                                  # wall time per stage, for `make bench`
        now = time.time()
        times[stage] = round(now - clock[0], 3)
        clock[0] = now
    xs, width, rep = place_rows(leaves)
    t = row()
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(f"nutile_column_N{n}")
    cells = {}
    for nm in sorted(set(names)):
        src = db.Layout()
        src.read(str(cells_dir / f"{nm}.gds"))
        cells[nm] = ly.create_cell(nm)
        cells[nm].copy_tree(src.cell(nm))
    trans = []
    for r, (nm, x) in enumerate(zip(names, xs)):
        if r % 2 == 0:
            tr = db.Trans(x, r * t.height)                       # VSS below, VDD above
        else:
            tr = db.Trans(db.Trans.M0, x, (r + 1) * t.height)    # mirrored: shares the rail below
        top.insert(db.CellInstArray(cells[nm].cell_index(), tr))
        trans.append(tr)
    m1 = ly.layer(*layer("Metal1"))
    for r in range(len(names) + 1):                 # rails over the whole width, gaps included
        y = r * t.height
        top.shapes(m1).insert(db.Box(0, y - t.rail_w // 2, width, y + t.rail_w // 2))
    top.shapes(ly.layer(*layer("prBoundary"))).insert(db.Box(0, 0, width, len(names) * t.height))
    flop = json.loads((cells_dir / "nutile_cgcpeff_1.json").read_text())
    rec = {"cell": top.name, "n": n, "rows": names, "x_nm": xs, "width_um": width / 1000,
           "spacing_claimed_nm": flop["storage_spacing_claimed_nm"],   # per flip-flop instance
           "height_um": len(names) * t.height / 1000, "place": rep.as_dict(), "gds": str(out)}
    if wire:
        from nutile.column import route, schematic
        rows, leaf_pins = [], {}
        for nm in sorted(set(names)):          # each leaf read once, not once per row
            leaf_pins[nm] = (pin_shapes(cells_dir / f"{nm}.gds", nm)[0], pin_upper_metal(cells_dir / f"{nm}.gds", nm))
        for r, (nm, tr, nets) in enumerate(zip(names, trans, schematic.pin_nets(names))):
            rows.append((r, tr, nets) + leaf_pins[nm])
        lap("tile_s")
        terms = route.terminals(ly, top, rows, t.height, width, schematic.ports(n))
        lap("access_s")
        # routed bottom to top in groups of rows: the head, then one group per data slice (the
        # top end-cap joins the last); a slice identical to one routed before repeats its answer
        nh, ns = len(HEAD), len(DATA_SLICE)
        row_groups = [list(range(nh))] + [list(range(nh + ns * k, nh + ns * (k + 1))) for k in range(n)]
        row_groups[-1] += list(range(nh + ns * n, len(names)))
        groups = route.groups_of(terms, row_groups, t.height)
        sol, rrep = route.route(terms, width, len(names) * t.height, groups=groups, progress=progress)
        lap("route_solve_s")
        route.draw(ly, top, sol, width)
        lap("route_draw_s")
        rec["route"] = rrep.as_dict()
        rec["route_models"] = sol["models"]              # every CP-SAT model's own report
        rec["route_repeated_groups"] = sol["repeated_groups"]
        rec["trunks_nm"] = {k: list(v) for k, v in sol["nets"].items()}
        cdl = Path(out).with_suffix(".cdl")
        cdl.write_text(schematic.column_netlist(n, names))
        rec["cdl"] = str(cdl)
    write_gds(ly, out)
    lap("gds_write_s")
    rec["times_s"] = times
    if wire:
        Path(out).with_suffix(".json").write_text(json.dumps(rec, indent=1, default=str) + "\n")
    return rec


