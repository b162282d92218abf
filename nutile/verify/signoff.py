"""Sign-off of every built row cell, one process per cell: kit DRC, kit LVS against the
schematic (written as source; nutile.verify.lvs.run_cell_lvs: the flat compare and the
port-order wrapper, the order read from the Verilog model), Magic extraction, ngspice on the
extraction at tt and ss against the Verilog model, and the delay of one arc beside the kit's cell of the same function.
Results land in DIR/<cell>.signoff.json; the abutment array is checked by nutile.verify.abut."""
import json
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from nutile import netlists
from nutile.bench.arc import arc_delay
from nutile.bench.corners import SIGNOFF
from nutile.cells.library import ALL_CELLS, SEQ_CELLS, verilog
from nutile.verify import rings
from nutile.verify.spacing import measure
from nutile.verify.drc import run_drc
from nutile.verify.extract import magic_extract
from nutile.verify.lvs import run_cell_lvs
from nutile.verify.simcheck import check, verilog_ports
from nutile.views.kitlib import table

# the kit's cell of the same function, for side-by-side figures
KIT_TWIN = {"nutile_inv_1": "sg13g2_inv_1", "nutile_inv_2": "sg13g2_inv_2", "nutile_inv_4": "sg13g2_inv_4",
            "nutile_nand2_1": "sg13g2_nand2_1", "nutile_nor2_1": "sg13g2_nor2_1",
            "nutile_clkbuf_2": "sg13g2_buf_2"}
# the arc reported per cell: the kit twin's table at its second slew and second load point
ARC_POINT = (1, 1)


STAGES = ("drc", "lvs", "pex", "sim")


def signoff_cell(cell: str, d: Path, stages=STAGES) -> dict:
    t0 = time.time()
    gds = d / f"{cell}.gds"
    work = d / "signoff" / cell
    res = {"cell": cell, "stage_s": {}}

    def stamp(stage, t=[t0]):
        now = time.time()
        res["stage_s"][stage] = round(now - t[0], 1)
        t[0] = now

    ok = True
    if "drc" in stages:
        drc = run_drc(gds, work / "drc")
        res["drc"] = drc.errors
        res["drc_retries"] = drc.retries          # a crash retried is written down, never hidden
        ok &= drc.clean
        stamp("drc")
    if "lvs" in stages:
        lvs = run_cell_lvs(gds, netlists.load(cell), work / "lvs", cell, verilog(cell))
        res["lvs"] = {"status": lvs.status, "detail": lvs.detail}
        ok &= lvs.ok
        stamp("lvs")
    if "pex" in stages or "sim" in stages:
        ex = magic_extract(gds, cell, work / "pex")
        res["pex"] = ex.path
        stamp("pex")
    res["sim"], res["arc"] = {}, {}
    if cell in SEQ_CELLS:
        return _sequential(cell, d, gds, work, ex if "sim" in stages else None, res, ok, stamp, stages, t0)
    _, ins, outs = verilog_ports(verilog(cell))
    for corner in (SIGNOFF if "sim" in stages else ()):
        sc = check(ex.text, cell, ex.ports, verilog(cell), corner, work / f"sim_{corner}")
        res["sim"][corner] = {"ok": sc.ok, "vectors": sc.vectors, "compared": sc.compared,
                              "mismatches": sc.mismatches}
        twin = KIT_TWIN[cell]
        kout = "X" if twin.startswith("sg13g2_buf") else "Y"
        kit = {}
        for kind in ("rise", "fall"):
            i1, i2, v = table(corner, twin, kout, "A", f"cell_{kind}")
            kit[kind] = float(v[ARC_POINT])
        slew, load = float(i1[ARC_POINT[0]]), float(i2[ARC_POINT[1]])
        dl = arc_delay(ex.text, cell, ex.ports, verilog(cell), ins[0], outs[0], corner,
                       slew, load, work / f"arc_{corner}")
        res["arc"][corner] = {"pin": ins[0], "out": outs[0], "slew_ns": slew, "load_pf": load,
                              "nutile": dl, "kit": kit, "kit_cell": twin}
        stamp(f"sim+arc {corner}")
    res["ok"] = ok and all(v["ok"] for v in res["sim"].values())
    res["seconds"] = round(time.time() - t0, 1)
    if set(stages) == set(STAGES):
        (d / f"{cell}.signoff.json").write_text(json.dumps(res, indent=1) + "\n")
    return res


def _sequential(cell, d, gds, work, ex, res, ok, stamp, stages, t0):
    """Flip-flops: the storage-node spacing measured on the GDS must equal the placement's claim
    to the nm, and so must its guard rings (ring_signoff); the extracted netlist must capture on rising edges only and hold while ENABLE is
    high (nutile.bench.ff.function, checked against the Verilog model) at every sign-off corner."""
    from nutile.bench import ff
    claimed = json.loads((d / f"{cell}.json").read_text())["storage_spacing_claimed_nm"]
    pairs = [tuple(k.split("-")) for k in claimed]
    measured = measure(gds, cell, pairs)
    res["spacing"] = {"claimed_nm": claimed, "measured_nm": measured, "ok": measured == claimed}
    ok &= res["spacing"]["ok"]
    rec = json.loads((d / f"{cell}.json").read_text())
    if "guard_rings" in rec:                   # built with guard rings (library.build rings=True)
        res["rings"] = ring_signoff(gds, cell, rec)
        ok &= res["rings"]["ok"]
    if ex is not None:
        dut = ff.cgcpeff(ex.text, tuple(ex.ports))
        for corner in SIGNOFF:
            r = ff.function(dut, corner, work / f"sim_{corner}")
            res["sim"][corner] = {"ok": r["pass"], "vectors": r["edges"], "compared": r["compared"],
                                  "mismatches": r["errors"]}
        stamp("sim")
    res["ok"] = ok and all(v["ok"] for v in res["sim"].values())
    res["seconds"] = round(time.time() - t0, 1)
    if set(stages) == set(STAGES):
        (d / f"{cell}.signoff.json").write_text(json.dumps(res, indent=1) + "\n")
    return res


def ring_signoff(gds: Path, cell: str, rec: dict) -> dict:
    """The guard rings the placement claims (nutile.cells.rings), measured on the GDS
    (nutile.verify.rings): every claim's width and gap equal to the nm, and each sensitive pair
    separated on the GDS exactly when the placement says so. A record without claims or pairs,
    or a claim that cannot be judged, fails."""
    claims, pairs = rec.get("guard_ring_claims"), rec.get("guard_ring_pairs")
    if not claims or not pairs:
        return {"ok": False, "problems": [f"{cell}: the record holds no guard-ring claims or pairs"]}
    try:
        problems = rings.check(gds, cell, claims)
        got = []
        for p in pairs:
            sep = rings.separated(gds, cell, p["a"], p["b"], p["kind"])
            got.append({**p, "measured": sep})
            if sep != p["separated"]:
                problems.append(f"{cell}: {p['row']} row ({p['a']}, {p['b']}): separated "
                                f"{p['separated']} claimed, {sep} measured")
    except rings.RingError as e:
        return {"ok": False, "problems": [f"cannot judge: {e}"]}
    return {"ok": not problems, "problems": problems, "measured": rings.measure(gds, cell, claims), "pairs": got}


def signoff(d: Path, cells=None, jobs: int = 2, stages=STAGES) -> int:
    cells = cells or ALL_CELLS
    bad = 0
    with ProcessPoolExecutor(jobs) as ex:
        futs = {ex.submit(signoff_cell, c, Path(d), tuple(stages)): c for c in cells}
        for i, f in enumerate(as_completed(futs), 1):
            c = futs[f]
            try:
                r = f.result()
                said = []
                if "drc" in r:
                    said.append(f"DRC {sum(r['drc'].values())} errors" +
                                (f" (after {len(r['drc_retries'])} crashed run(s))" if r["drc_retries"] else ""))
                if "lvs" in r:
                    said.append(f"LVS {r['lvs']['status']}")
                if "pex" in r:
                    said.append(f"extracted {r['pex']}")
                said += [f"sim {k} {'ok' if v['ok'] else 'FAIL'}" for k, v in r["sim"].items()]
                print(f"[{i}/{len(cells)}] {c}: {', '.join(said)} ({r['seconds']} s)", flush=True)
                bad += not r["ok"]
            except Exception as e:
                bad += 1
                print(f"[{i}/{len(cells)}] {c}: FAILED: {e}", file=sys.stderr, flush=True)
    return 1 if bad else 0
