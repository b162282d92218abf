"""A second bench for reports/window.md, for the tests (tests/test_window.py): its own reader, deck
and measurements, nothing from nutile.bench.window or nutile.bench.ff.

  read()        reads reports/window.json and refuses it unless it is whole: the extracted netlist
                at tt, ss and ff, both stored values, a window run (D's two change times at the
                source, two captures) and a hold run (one change time, the three storage nodes) each.
  compare_md()  every number of the report's window and hold tables is the results file's, rounded
                as printed, and every verdict is the one the numbers give under spec.py's limits.
  recheck_window() / recheck_hold()  re-simulate a row with its own deck: the extracted cell (Magic,
                as built) with each input driven by two of the kit's sg13g2_inv_1 (the hold run's
                CLK straight from a source with the results file's sharp ramp), the clock from the
                results file's E0 and period, D changing at the file's source times, largest time step
                2 ps (the bench's 5 ps). A window run must give each capture's CKB fall and CLK fall
                after CLK's rise at the pin, and where captured the settle time, within TOL_REL or
                TOL_ABS of the file, and the same capture verdicts; a hold run the same "captured" and
                each node's move within TOL_V of VDD.
"""
import json
import re
from pathlib import Path

from nutile.bench.corners import CORNERS
from nutile.bench.ngspice import SimError, corner_header, run
from seu_recheck import RecheckError, _pwl, netlist_of

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "reports" / "window.json"
REPORT = ROOT / "reports" / "window.md"
CORNER_SET = ("tt", "ss", "ff")
NODES = ("qi", "x", "z")
TOL_REL, TOL_ABS = 0.10, 15e-12
TOL_V = 0.05
EDGE = 40e-12


def read(path: Path = RESULTS) -> dict:
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as e:
        raise RecheckError(f"{path}: {e}") from None
    for k in ("periods_s", "E0_s", "sharp_edge_s", "rows"):
        if k not in data:
            raise RecheckError(f"{path}: no {k!r}")
    seen = {}
    for r in data["rows"]:
        key = (r.get("kind"), r.get("netlist"), r.get("corner"), r.get("v"))
        if key in seen:
            raise RecheckError(f"{path}: row {key} twice")
        seen[key] = r
        res = r.get("result")
        if not isinstance(res, dict):
            raise RecheckError(f"{path}: row {key} has no result")
        if "error" in res:
            continue
        if r["kind"] == "window":
            caps = res.get("captures", [])
            if len(res.get("d_src", [])) != 2 or [c.get("edge") for c in caps] != [1, 2]:
                raise RecheckError(f"{path}: window row {key}: two D changes and captures E1, E2 expected")
            for c in caps:
                for f in ("clk_rise", "ckb_fall", "clk_fall", "captured", "settle", "setup", "d_edge"):
                    if f not in c:
                        raise RecheckError(f"{path}: window row {key} E{c['edge']}: no {f!r}")
        elif r["kind"] == "hold":
            if len(res.get("d_src", [])) != 1 or set(res.get("disturb", {})) != set(NODES) or "captured" not in res:
                raise RecheckError(f"{path}: hold row {key}: one D change, 'captured' and {NODES} expected")
        else:
            raise RecheckError(f"{path}: row kind {r['kind']!r}")
    for kind in ("window", "hold"):
        for corner in CORNER_SET:
            for v in (0, 1):
                if (kind, "extracted", corner, v) not in seen:
                    raise RecheckError(f"{path}: no {kind} row for extracted {corner} stored {v}")
        if set(data["periods_s"]) != set(CORNER_SET):
            raise RecheckError(f"{path}: periods for {sorted(data['periods_s'])}")
    return data


# ------------------------------------------------------------------ the report is the results file
def _rows(md: str, header_start: str) -> list[list[str]]:
    lines = md.splitlines()
    idx = [i for i, l in enumerate(lines) if l.startswith(header_start)]
    if len(idx) != 1:
        raise RecheckError(f"{len(idx)} tables starting {header_start!r}")
    out = []
    for l in lines[idx[0] + 2:]:
        if not l.startswith("|"):
            break
        out.append([c.strip() for c in l.strip().strip("|").split("|")])
    return out


def _ps(x) -> str:
    return f"{1e12 * x:.0f}"


def compare_md(data: dict, md: str) -> list[str]:
    from nutile.column import spec
    bad = []
    win = _rows(md, "| netlist | corner | stored at E1 | edge |")
    hold = _rows(md, "| netlist | corner | stored | D edge | Liberty hold")
    rows_w = {(r[1], r[2], r[3]): r for r in win}
    rows_h = {(r[1], r[2]): r for r in hold}
    for r in data["rows"]:
        res, c_, v = r["result"], r["corner"], str(r["v"])
        if r["kind"] == "window":
            for c in res.get("captures", []):
                got = rows_w.get((c_, v, f"E{c['edge']}"))
                if got is None:
                    bad.append(f"window {c_} {v} E{c['edge']}: not in the report")
                    continue
                w, h = c["ckb_fall"] - c["clk_rise"], c["clk_fall"] - c["clk_rise"]
                want = [c["d_edge"], _ps(c["setup"]), _ps(w), _ps(h),
                        "lost" if not c["captured"] else _ps(c["settle"])]
                if [got[4], got[5], got[6], got[7], got[9]] != want:
                    bad.append(f"window {c_} {v} E{c['edge']}: report {got[4:10]}, results {want}")
                ended = "CKB" if c["ckb_fall"] < c["clk_fall"] else "CLK"
                if got[11] != ended:
                    bad.append(f"window {c_} {v} E{c['edge']}: ended by {got[11]}, results {ended}")
                over = w > spec.WINDOW_END_MAX * h
                short = (not c["captured"]) or w < (1 + spec.WINDOW_SETTLE_MARGIN) * c["settle"]
                verdict = _rows(md, "| netlist | corner | window (ps) |")
                vr = [x for x in verdict if x[1] == c_]
                if len(vr) != 1 or ((over or short) and vr[0][5] == "pass"):
                    bad.append(f"window verdict {c_}: {vr} (too long {over}, too short {short})")
        else:
            got = rows_h.get((c_, v))
            if got is None:
                bad.append(f"hold {c_} {v}: not in the report")
                continue
            vdd = CORNERS[c_].vdd
            want = [res["d_edge"], _ps(res["hold"]), "yes" if res["captured"] else "no",
                    *(f"{res['disturb'][n] / vdd:.3f}" for n in NODES)]
            if [got[3], got[4], got[6], got[7], got[8], got[9]] != want:
                bad.append(f"hold {c_} {v}: report {got[3:10]}, results {want}")
            fails = res["captured"] or any(res["disturb"][n] > spec.HOLD_DISTURB_MAX * vdd for n in NODES)
            if fails == (got[10] == "pass"):
                bad.append(f"hold {c_} {v}: verdict {got[10]!r} where the numbers {'fail' if fails else 'pass'}")
    if len(rows_w) != 4 * len(CORNER_SET) or len(rows_h) != 2 * len(CORNER_SET):
        bad.append(f"the report has {len(rows_w)} window and {len(rows_h)} hold rows")
    return bad


# ------------------------------------------------------------------ the deck
def netlist(cells_dir: Path, workdir: Path) -> tuple[str, list[str]]:
    """(subckt text, ports) of the flip-flop's Magic extraction as built (seu_recheck.netlist_of)."""
    text, _, ports = netlist_of("CGCPEFF", "extracted", cells_dir, workdir)
    return text, ports


def _deck(data, corner, kind, v, d_src, text, ports, meas) -> str:
    vdd = CORNERS[corner].vdd
    p, e0 = data["periods_s"][corner], data["E0_s"]
    e = [e0 + k * p for k in range(4)]
    clk = [(0.0, 0)]
    for x in e[:3]:
        clk += [(x, 1), (x + p / 2, 0)]
    clk.append((e[3], 1))
    if kind == "window":
        d = [(0.0, 1 - v), (d_src[0], v), (d_src[1], 1 - v)]
    else:
        d = [(0.0, v), (d_src[0], 1 - v)]
    conn = {"D": "d", "CLK": "clk", "ENABLE": "en", "Q": "q", "QN": "qn", "VDD": "vcell", "VSS": "0"}
    lines = [f"* window recheck: {kind} {corner} stored {v}", corner_header(corner), ".include sg13g2_stdcell.spice",
             text, "Vcell vcell 0 {vdd}", "Vsrc vsrc 0 {vdd}", "Ven en 0 0"]
    waves = [("d", d)] + ([("clk", clk)] if kind == "window" else []) + ([("dref", [(0.0, v)])] if kind == "hold" else [])
    for pin, wave in waves:
        lines += [f"V{pin}0 {pin}0 0 {_pwl(wave, vdd, EDGE)}",
                  f"X{pin}a {pin}1 {pin}0 vsrc 0 sg13g2_inv_1", f"X{pin}b {pin} {pin}1 vsrc 0 sg13g2_inv_1"]
    if kind == "hold":
        lines.append(f"Vclk clk 0 {_pwl(clk, vdd, data['sharp_edge_s'])}")
        ref = {**conn, "D": "dref", "Q": "qref", "QN": "qnref"}
        lines += [f"Xref {' '.join(ref[x.upper()] for x in ports)} nutile_cgcpeff_1", "Cqr qref 0 5f", "Cqnr qnref 0 5f"]
    lines += [f"Xcell {' '.join(conn[x.upper()] for x in ports)} nutile_cgcpeff_1", "Cq q 0 5f", "Cqn qn 0 5f",
              f".tran 1p {e[3]:.5e} 0 2p", *meas, ".end"]
    return "\n".join(lines) + "\n", e


def _close(a, b) -> bool:
    return abs(a - b) <= max(TOL_ABS, TOL_REL * abs(b))


def recheck_window(data, row, text, ports, workdir) -> list[str]:
    """Differences between this deck and the results file for one window row ([] if none)."""
    corner, v, res = row["corner"], row["v"], row["result"]
    mid = CORNERS[corner].vdd / 2
    p, e0 = data["periods_s"][corner], data["E0_s"]
    e = [e0 + k * p for k in range(4)]
    m = []
    for k in (1, 2):
        m += [f".meas tran cr{k} WHEN v(clk)={mid:.4f} TD={e[k] - 0.1e-9:.4e} RISE=1",
              f".meas tran kf{k} WHEN v(xcell.ckb)={mid:.4f} TD={e[k] - 0.1e-9:.4e} FALL=1",
              f".meas tran cf{k} WHEN v(clk)={mid:.4f} TD={e[k]:.4e} FALL=1"]
    m += [f".meas tran q1 FIND v(q) AT={e[2]:.5e}", f".meas tran q2 FIND v(q) AT={e[3] - 20e-12:.5e}"]
    deck, _ = _deck(data, corner, "window", v, res["d_src"], text, ports, m)
    r = run(deck, Path(workdir) / f"win_{corner}_{v}")
    new = {1: v, 2: 1 - v}
    cap = {1: (r["q1"] > mid) == bool(new[1])}
    cap[2] = cap[1] and (r["q2"] > mid) == bool(new[2])
    bad = []
    sm = []
    for c in res["captures"]:
        k = c["edge"]
        if cap[k] != c["captured"]:
            bad.append(f"{corner} {v} E{k}: captured {cap[k]} here, {c['captured']} in the file")
        for name, here, there in (("CKB fall", r[f"kf{k}"] - r[f"cr{k}"], c["ckb_fall"] - c["clk_rise"]),
                                  ("CLK fall", r[f"cf{k}"] - r[f"cr{k}"], c["clk_fall"] - c["clk_rise"])):
            if not _close(here, there):
                bad.append(f"{corner} {v} E{k}: {name} {_ps(here)} ps after CLK's rise here, {_ps(there)} in the file")
        if cap[k] and c["captured"]:
            a, b = ("RISE", "FALL") if new[k] else ("FALL", "RISE")
            sm += [f".meas tran qi{k} WHEN v(xcell.qi)={mid:.4f} TD={e[k]:.4e} {a}=1",
                   f".meas tran qbi{k} WHEN v(xcell.qbi)={mid:.4f} TD={e[k]:.4e} {b}=1"]
    if sm:
        deck, _ = _deck(data, corner, "window", v, res["d_src"], text, ports, m + sm)
        s = run(deck, Path(workdir) / f"settle_{corner}_{v}")
        for c in res["captures"]:
            k = c["edge"]
            if f"qi{k}" in s:
                here = max(s[f"qi{k}"], s[f"qbi{k}"]) - s[f"cr{k}"]
                if not _close(here, c["settle"]):
                    bad.append(f"{corner} {v} E{k}: settle {_ps(here)} ps here, {_ps(c['settle'])} in the file")
    return bad


def recheck_hold(data, row, text, ports, workdir) -> list[str]:
    corner, v, res = row["corner"], row["v"], row["result"]
    vdd = CORNERS[corner].vdd
    p, e0 = data["periods_s"][corner], data["E0_s"]
    e1, e2 = e0 + p, e0 + 2 * p
    m = [f".meas tran qe2 FIND v(q) AT={e2:.5e}"]
    m += [f".meas tran m_{n} MAX par('abs(v(xcell.{n})-v(xref.{n}))') FROM={e1:.5e} TO={e2:.5e}" for n in NODES]
    deck, _ = _deck(data, corner, "hold", v, res["d_src"], text, ports, m)
    r = run(deck, Path(workdir) / f"hold_{corner}_{v}")
    bad = []
    cap = (r["qe2"] > vdd / 2) != bool(v)
    if cap != res["captured"]:
        bad.append(f"hold {corner} {v}: captured {cap} here, {res['captured']} in the file")
    for n in NODES:
        if abs(r[f"m_{n}"] - res["disturb"][n]) > TOL_V * vdd:
            bad.append(f"hold {corner} {v}: {n.upper()} moved {r[f'm_{n}'] / vdd:.3f} VDD here, "
                       f"{res['disturb'][n] / vdd:.3f} in the file")
    return bad


def recheck(data, row, cells_dir, workdir, net=None) -> list[str]:
    """A row re-simulated; a run that fails is a difference (its error), never a pass."""
    try:
        text, ports = net or netlist(cells_dir, workdir)
        fn = recheck_window if row["kind"] == "window" else recheck_hold
        return fn(data, row, text, ports, workdir)
    except (SimError, RecheckError) as e:
        return [f"{row['kind']} {row['corner']} {row['v']}: {str(e)[:300]}"]
