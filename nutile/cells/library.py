"""The row cells nutile builds, and the build of one cell: netlist -> place -> route -> draw -> GDS + JSON."""
import json
import time
from pathlib import Path

from nutile import netlists
from nutile.netlists.parse import NetlistError, parse
from nutile.solve.place import RingSpec, place
from nutile.solve.route import route
from nutile.draw.rowcell import draw
from nutile.draw.shapes import write_gds
from nutile.tech.row import row
from nutile.verify.spacing import claims
from nutile.cells.rings import ring_record

# combinational row cells (Verilog model in nutile/cells/<cell>.v)
ROW_CELLS = ["nutile_inv_1", "nutile_inv_2", "nutile_inv_4", "nutile_nand2_1", "nutile_nor2_1",
             "nutile_clkbuf_2"]

# sequential row cells (signed off with clocked benches, nutile/bench/ff.py)
SEQ_CELLS = ["nutile_cgcpeff_1"]
ALL_CELLS = ROW_CELLS + SEQ_CELLS

# cells that are generated, DRC/LVS-checked and measured, but do not yet pass every sign-off
# check; they do not count as cells until this list drops them (the reason says what fails)
IN_PROGRESS: dict[str, str] = {}
SIGNED_OFF = [c for c in ALL_CELLS if c not in IN_PROGRESS]

# storage nodes per sequential cell (the internal Q, its complement, the conditional-discharge
# node X and the keeper stack nodes); placement keeps every pair's diffusions apart
STORAGE_NODES: dict[str, list[str]] = {"nutile_cgcpeff_1": ["X", "QI", "QBI", "nk", "pk"]}
STORAGE_PAIRS: dict[str, list[tuple[str, str]]] = {
    c: [(a, b) for i, a in enumerate(n) for b in n[i + 1:]] for c, n in STORAGE_NODES.items()}

# sensitive diffusion pairs per row: a guard ring should stand between the two nets' source/drain
# diffusions in that row (solve.place.RingSpec; README "Guard rings" says why these). A strike's
# charge is collected by the n+ diffusions in the p-well and the p+ ones in the NWell, so a pair
# shares charge within one row. X is precharged high and only an n+ strike moves it the harmful
# way (a p+ strike pulls a high X higher), so X is sensitive in the nMOS row only; QI and QBI hold
# either value, so they are sensitive in both rows.
RING_PAIRS: dict[str, dict[str, list[tuple[str, str]]]] = {
    "nutile_cgcpeff_1": {"n": [("X", "QI"), ("X", "QBI"), ("QI", "QBI")], "p": [("QI", "QBI")]}}

# nets whose wire capacitance the circuit cannot afford: their spans weigh more in placement
# (Z is the pulse node the pass-transistor AND charges within one short pulse)
# (Z 10, X 5 since MZS joined Z: with Z 6, X 3 the extracted cell lost rising captures at ss, Z
# 6.8 fF and X 6.6 fF against 3.3 and 4.9 before; of sixteen weightings tried (three found no routing), this one passes the
# extracted function at tt and ss and the extracted slice chain at 1 Gb/s ss; docs/cgcpeff.md)
# With guard rings (the ring stage keeps the order stage's answer) X 8, QBI 4, QI 3 as well: with
# X 5 and QBI, QI at 1 a ringed build of an earlier sizing had 9.3 fF of wire on X and 12.4 fF on
# QBI and lost rising captures at ss after extraction (docs/cgcpeff.md, "Guard rings").
NET_WEIGHTS: dict[str, dict[str, int]] = {"nutile_cgcpeff_1": {"Z": 10, "X": 8, "QBI": 4, "QI": 3, "CKB": 2, "CLK": 2},
                                          # the converters' stage-1 outputs: each charges through a
                                          # 2.7 kohm load, so their wire is their delay
                                          "nutile_cml2cmos_1": {"S1P": 5, "S1N": 5, "Y": 2},
                                          "nutile_cml_clkentry": {"S1P": 5, "S1N": 5, "Y": 2}}

# nets whose wire and vias cost more in routing, for the same reason (the pulse node Z, the
# discharge node X, the keeper stack node pk and the internal clock phases CK0/CK1, on whose
# capacitance the capture of a held 1 at ss depends: docs/cgcpeff.md)
# (QBI 3, QI 2 with the guard rings, for the same reason as their placement weights)
ROUTE_WEIGHTS: dict[str, dict[str, int]] = {"nutile_cgcpeff_1": {"Z": 5, "X": 4, "pk": 3, "CK0": 2, "CK1": 2,
                                                                 "QBI": 3, "QI": 2}}

# routing layers per cell (default 2: Metal1 + Metal2); 3 adds Metal3 for cells whose internal
# nets do not fit two layers
ROUTE_LAYERS: dict[str, int] = {"nutile_cgcpeff_1": 3}

HERE = Path(__file__).parent


def verilog(cell: str) -> Path:
    return HERE / f"{cell}.v"


def matched_record(pl) -> dict:
    """Where the placer put each matched pair (solve.blockplace): the finger order, every finger's
    gate x and each device's centroid, and the dummy gates' x (um). tests/test_cml_layout.py checks
    the centroids and finds these gates and dummies in the written GDS."""
    t = row()
    out = {}
    for b, x0, _ in pl.blocks:
        if not b.dummies:
            continue
        fingers = b.part(b.row).fingers
        devs = sorted({f.dev for f in fingers})
        xs = {d: [t.col_x(b.gate_col(x0, k)) / 1000 for k, f in enumerate(fingers) if f.dev == d]
              for d in devs}
        out[b.name] = {
            "row": b.row,
            "pattern": "".join("AB"[devs.index(f.dev)] for f in fingers),
            "gate_x_um": xs,
            "centroid_um": {d: round(sum(v) / len(v), 4) for d, v in xs.items()},
            "dummy_x_um": [t.col_x(x) / 1000 for x in b.dummy_cols(x0)],
        }
    return out


def build(cell: str, outdir: Path, netlist_text: str | None = None, place_limit=30.0,
          route_limit=120.0, max_sites: int | None = None, placer: str = "columns",
          layers: int | None = None, improve_limit: float | None = None,
          maze_from: int | None = None, matched: tuple = (), kit_ties: bool = False,
          rings: bool | None = None) -> dict:
    """Build `cell` into outdir/<cell>.gds and outdir/<cell>.json; returns the JSON record.
    Nothing is written unless every stage succeeds.
    placer: "columns" (place.py, the row cells), "blocks" (solve.blockplace: device blocks per row
    and a resistor band, the CML cells);
    layers / improve_limit / maze_from: routing options (solve.route; default as for the row cells);
    matched: device name pairs placed as common-centroid blocks with dummy gates (block placer only);
    kit_ties: the tap strips drawn as the kit's ntap1 and ptap1 (nutile.draw.ties), the schematic's
    ties checked against them; without it a schematic tie is refused;
    rings: guard rings around the cell's sensitive pairs (RING_PAIRS; solve.place's ring stage),
    claimed in the record (nutile.cells.rings); None (the default): with rings for every cell of
    RING_PAIRS, as `make cells` builds them; False: without (reports/rings.md's ring-less width)."""
    t0 = time.time()
    if rings is None:
        rings = cell in RING_PAIRS
    sub = parse(netlist_text if netlist_text is not None else netlists.load(cell), cell)
    pairs = STORAGE_PAIRS.get(cell, [])
    if placer == "blocks":
        from nutile.solve.blockplace import place_blocks
        from nutile.solve.resistors import res_blocks
        pl = place_blocks(sub, time_limit=place_limit, resistors=res_blocks(sub), max_sites=max_sites,
                          net_weights=NET_WEIGHTS.get(cell), matched=matched)
    elif placer == "columns":
        if matched:
            raise ValueError("matched pairs need the block placer (placer='blocks')")
        pl = place(sub, time_limit=place_limit, pairs=pairs, pair_weight=1 if pairs else 0,
                   max_sites=max_sites, net_weights=NET_WEIGHTS.get(cell),
                   rings=RingSpec(RING_PAIRS[cell]) if rings else None)
    else:
        raise ValueError(f"unknown placer {placer!r}")
    rt = route(pl, sub.ports, time_limit=route_limit,
               layers=layers if layers is not None else ROUTE_LAYERS.get(cell, 2),
               improve_limit=improve_limit, maze_from=maze_from, net_weights=ROUTE_WEIGHTS.get(cell))
    t1 = time.time()
    cv = draw(pl, rt, sub.ports)
    t = row()
    ties = None
    if kit_ties:
        from nutile.draw.ties import check_schematic, draw_kit_ties
        ties = draw_kit_ties(cv, t.width(pl.ncols))
        check_schematic(sub, ties)
    elif sub.taps:
        raise NetlistError(f"{cell}: the schematic's {', '.join(p.name for p in sub.taps)} would be drawn by "
                           "kit_ties, which this build does not ask for")
    rec = {
        "cell": cell,
        "ports": sub.ports,
        "transistors": len(sub.mos),
        **({"resistors": len(sub.res)} if sub.res else {}),
        "fingers": sum(1 for g in pl.gates for d in (g.n, g.p) if d),
        "width_sites": t.width(pl.ncols) // t.site_w,
        "width_um": t.width(pl.ncols) / 1000,
        "height_um": t.height / 1000,
        "area_um2": round(t.width(pl.ncols) * t.height / 1e6, 4),
        "place": pl.report.as_dict(),
        **({"place_stages": [r.as_dict() for r in pl.stages]} if pl.stages else {}),
        "route": rt.report.as_dict(),
        "route_layers": ["Metal1", "Metal2", "Metal3"][:rt.layers],
        "draw_s": round(time.time() - t1, 3),
        "storage_spacing_claimed_nm": claims(pl, pairs) if pairs else {},
        **(ring_record(pl, RING_PAIRS[cell]) if rings else {}),
        **({"ringless": pl.ringless} if pl.ringless else {}),
        **({"matched_pairs": matched_record(pl)} if matched else {}),
        **({"kit_ties_um": ties.as_dict()} if ties else {}),
        "total_s": round(time.time() - t0, 3),
    }
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    write_gds(cv.ly, outdir / f"{cell}.gds")
    (outdir / f"{cell}.json").write_text(json.dumps(rec, indent=1) + "\n")
    return rec
