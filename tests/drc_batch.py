"""The kit's DRC of many layouts in one run, for the tests (tests/ is on sys.path through conftest):
the DRC limit copies, the LVS copies and the CML leaves. A run of the kit's DRC costs about 12 s on
one core whatever the layout's size (KLayout starts twice and reads both decks), and a small cell's
own checks take a fraction of it. `run_batch` places many layouts side by side in one GDS, each in
its own box, runs the kit's DRC once (nutile.verify.drc.run_drc, read and judged as any run) and
gives each layout the markers its box holds.

Apart: every two layouts stand BATCH_GAP_UM apart, farther than any rule of the two tables measures
between shapes of the layers a cell draws (the largest, LU.b and LU.a, 20 um: a tap of one layout
never stands in for another's; NBL's generated nBuLay grows a well by 0.495 um). The kit's deck
takes the whole layout's extent as the chip (its PWell is the extent less NWell, and above 1 mm^2
its filler rules change mode): a batch larger than BATCH_AREA_UM2 is refused.

A layout's box is its extent grown by a third of the gap on each side (boxes stay a third of the
gap apart). A marker counts for the layout whose box holds it whole. A marker outside every box,
across two, in a cell other than the top or without geometry makes the whole run unreadable: every
layout of the batch gets the DrcError. A layout that cannot be read gets no box and its own
DrcError; the others run."""
import collections
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb

from nutile.draw.shapes import write_gds
from nutile.verify import drc
from nutile.verify.drc import DrcError, DrcResult

BATCH_TOP = "nutile_drc_batch"
BATCH_GAP_UM = 60.0
BATCH_AREA_UM2 = 1.0e6


@dataclass
class Batch:
    gds: Path
    boxes: dict          # layout id -> db.DBox (um) of its markers
    unread: dict         # layout id -> DrcError: not placed


def compose(layouts: dict, out: Path, gap_um: float = BATCH_GAP_UM) -> Batch:
    """One flat GDS `out` (top cell BATCH_TOP) holding every layout of {id: gds path}, in rows,
    `gap_um` apart; each layout's top cell must be flat or is flattened here."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(BATCH_TOP)
    placed, unread = [], {}
    for i, (lid, path) in enumerate(layouts.items()):
        path = Path(path)
        src = kdb.Layout()
        try:
            if not path.is_file():
                raise ValueError("not a file")
            src.read(str(path))
            tops = src.top_cells()
            if len(tops) != 1:
                raise ValueError(f"{len(tops)} top cells, one expected")
            if abs(src.dbu - ly.dbu) > 1e-12:
                raise ValueError(f"database unit {src.dbu}, {ly.dbu} expected")
            c = ly.create_cell(f"layout{i}")
            c.copy_tree(tops[0])
            c.flatten(True)
            if c.bbox().empty():
                raise ValueError("holds no shape")
        except Exception as e:      # klayout raises RuntimeError on a file that is not a layout
            unread[lid] = DrcError(f"DRC batch: layout {lid} ({path}) cannot be placed: {e}")
            continue
        placed.append((lid, c))
    gap = int(round(gap_um / ly.dbu))
    total = sum((c.bbox().width() + gap) * (c.bbox().height() + gap) for _, c in placed)
    row_w = max([int(total ** 0.5)] + [c.bbox().width() + gap for _, c in placed])
    x = y = row_h = 0
    boxes = {}
    grow = gap / 3 * ly.dbu
    for lid, c in placed:
        b = c.bbox()
        if x and x + b.width() > row_w:
            x, y, row_h = 0, y + row_h + gap, 0
        t = kdb.Trans(x - b.left, y - b.bottom)
        top.insert(kdb.CellInstArray(c.cell_index(), t))
        boxes[lid] = b.transformed(t).to_dtype(ly.dbu).enlarged(grow, grow)
        x += b.width() + gap
        row_h = max(row_h, b.height())
    top.flatten(True)
    area = top.dbbox().area() if boxes else 0.0
    if area > BATCH_AREA_UM2:
        raise DrcError(f"DRC batch: {len(boxes)} layouts take {area:.0f} um^2, more than "
                       f"{BATCH_AREA_UM2:.0f} (the kit's deck changes mode above it): split the batch")
    write_gds(ly, out)
    return Batch(Path(out), boxes, unread)


def report_markers(rundir: Path) -> list:
    """[(rule, DBox in um or None)] of every item of the run's merged report; None for an item
    with no geometry. Raises DrcError for an item held in a cell other than the report's top."""
    rundir = Path(rundir)
    where = f"DRC in {rundir}"
    dbs = sorted(rundir.glob("*_full.lyrdb"))
    if len(dbs) != 1:
        raise DrcError(f"{where}: {len(dbs)} reports (*_full.lyrdb): no report, or more than one" if dbs
                       else f"{where}: no report (*_full.lyrdb) written")
    path = dbs[0]
    r = rdb.ReportDatabase("")
    r.load(str(path))
    out = []
    for it in r.each_item():
        rule = r.category_by_id(it.category_id()).name()
        cell = r.cell_by_id(it.cell_id())
        if cell is None or cell.name() != r.top_cell_name:
            raise DrcError(f"DRC in {rundir}: a {rule} marker is held in cell "
                           f"{cell.name() if cell else '?'}, not the top {r.top_cell_name}")
        box = kdb.DBox()
        for v in it.each_value():
            for kind in ("box", "polygon", "path", "edge", "edge_pair"):
                if getattr(v, f"is_{kind}")():
                    g = getattr(v, kind)()
                    box += g if kind == "box" else g.bbox()
            if v.is_text():
                box += kdb.DBox(v.text().position(), v.text().position())
        out.append((rule, None if box.empty() else box))
    return out


def attribute(markers: list, boxes: dict, where: str) -> dict:
    """{layout id: {rule: markers}} from [(rule, DBox or None)] and {id: DBox}; DrcError for a
    marker without geometry, outside every box or inside more than one."""
    errors = {lid: collections.Counter() for lid in boxes}
    for rule, g in markers:
        if g is None:
            raise DrcError(f"{where}: a {rule} marker has no geometry: no layout can be given it")
        holders = [lid for lid, b in boxes.items() if b.contains(g.p1) and b.contains(g.p2)]
        if len(holders) != 1:
            raise DrcError(f"{where}: a {rule} marker at {g} lies "
                           f"{'outside every box' if not holders else 'in the boxes of ' + ', '.join(map(str, holders))}")
        errors[holders[0]][rule] += 1
    return {lid: dict(sorted(c.items())) for lid, c in errors.items()}


def run_batch(layouts: dict, rundir: Path, threads: int = 1) -> dict:
    """The kit's DRC of every layout of {id: gds path} in one run: {id: DrcResult with the rules
    of the markers its box holds, or the DrcError of a layout that cannot be placed or a run that
    cannot be read}."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    try:
        batch = compose(layouts, rundir / f"{BATCH_TOP}.gds")
    except DrcError as e:
        return {lid: e for lid in layouts}
    out: dict = dict(batch.unread)
    if not batch.boxes:
        return out
    try:
        run = drc.run_drc(batch.gds, rundir / "drc", BATCH_TOP, threads)
        per = attribute(report_markers(run.rundir), batch.boxes, f"DRC in {run.rundir}")
    except DrcError as e:
        return {**out, **{lid: e for lid in batch.boxes}}
    given = sum(n for d in per.values() for n in d.values())
    if given != run.total:
        e = DrcError(f"DRC in {run.rundir}: {run.total} markers, {given} given to layouts")
        return {**out, **{lid: e for lid in batch.boxes}}
    for lid in batch.boxes:
        out[lid] = DrcResult(str(layouts[lid]), per[lid], run.rundir, run.retries)
    return out


def errors_of(results: dict) -> dict:
    """{id: rule counts} of run_batch's results; the first DrcError among them raised."""
    for r in results.values():
        if isinstance(r, BaseException):
            raise r
    return {lid: r.errors for lid, r in results.items()}
