"""The data times static timing allows a flip-flop, read from its committed Liberty.

A D change is legal when its pin crosses 50 % of VDD no earlier than the hold time after the CLK
pin's rising 50 % crossing and no later than the setup time before the next one (the Liberty's own
thresholds: input_threshold_pct 50, constraint tables indexed by the 20-80 % pin slews). The
nutile flip-flop's constraints come from views/<corner lib>.lib (cell nutile_cgcpeff_1), the kit
cell's from the kit's Liberty (sg13g2_dfrbp_1); the table is read at the bench's own measured pin
slews (bilinear, and beyond the grid's edge linearly from its outer cells, as static timing reads
it; a 1x1 table holds for every slew, as in static timing).
"""
import re
from pathlib import Path

import numpy as np

from nutile.bench.corners import CORNERS
from nutile.views import liberty

ROOT = Path(__file__).resolve().parents[2]
KIND = {"hold": "hold_rising", "setup": "setup_rising"}


def liberty_path(cell: str, corner: str) -> Path:
    """The committed Liberty that times `cell` ("nutile_cgcpeff_1" or a kit cell) at `corner`."""
    if cell.startswith("sg13g2_"):
        from nutile.pdk import stdcell
        from nutile.views.kitlib import KIT_LIB
        return stdcell("lib", KIT_LIB[corner])
    return ROOT / "views" / f"{CORNERS[corner].lib_name}.lib"


def _template_vars(text: str, name: str) -> tuple[str, str]:
    m = re.search(rf"\blu_table_template\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{([^}}]*)\}}", text)
    if not m:
        raise liberty.LibertyError(f"no lu_table_template {name}")
    v = dict(re.findall(r"\b(variable_[12])\s*:\s*(\w+)\s*;", m.group(1)))
    if set(v) != {"variable_1", "variable_2"}:
        raise liberty.LibertyError(f"lu_table_template {name}: variable_1 and variable_2 expected, got {v}")
    return v["variable_1"], v["variable_2"]


def constraint(text: str, cell: str, kind: str, d_edge: str, clk_slew_ns: float, d_slew_ns: float) -> float:
    """The `kind` ("hold" / "setup") constraint of D against CLK's rise for a D `d_edge` ("rise" /
    "fall") at the given pin slews, in ns (the Liberty's time unit, checked)."""
    if not re.search(r'\btime_unit\s*:\s*"1ns"\s*;', text):
        raise liberty.LibertyError(f"{cell}: time_unit is not 1ns")
    want = KIND[kind]
    found = []
    for gb in liberty.groups(text, cell, "D"):
        if liberty.group_attr(gb, "related_pin") == "CLK" and liberty.group_attr(gb, "timing_type") == want:
            m = re.search(rf"\b{d_edge}_constraint\s*\(\s*\"?(\w+)\"?\s*\)", liberty._own(gb))
            if m:
                found.append((m.group(1), liberty.group_tables(gb, f"{d_edge}_constraint", f"{cell}/D {want}")))
    if len(found) != 1 or len(found[0][1]) != 1:
        raise liberty.LibertyError(f"{cell}/D: {len(found)} {want} groups with {d_edge}_constraint, one expected")
    template, [(_, (i1, i2, v))] = found[0]
    if i2 is None:
        raise liberty.LibertyError(f"{cell}/D {want} {d_edge}_constraint: a 1-D table")
    if v.shape == (1, 1):
        return float(v[0, 0])
    var1, var2 = _template_vars(text, template)
    at = {"related_pin_transition": clk_slew_ns, "constrained_pin_transition": d_slew_ns}
    if {var1, var2} != set(at):
        raise liberty.LibertyError(f"{template}: variables {var1}, {var2}")
    return bilinear(i1, i2, v, at[var1], at[var2])


def bilinear(i1, i2, v, x: float, y: float) -> float:
    """Table v (rows i1, columns i2) at (x, y): bilinear in the grid cell that holds the point, or
    in the outermost cell towards it for a point beyond the grid (linear extrapolation, never a
    clamp to the edge)."""
    i1, i2, v = np.asarray(i1, float), np.asarray(i2, float), np.asarray(v, float)
    if len(i1) < 2 or len(i2) < 2:
        raise liberty.LibertyError("a table of one row or column is read as one value, not interpolated")
    a = min(max(int(np.searchsorted(i1, x, side="right")) - 1, 0), len(i1) - 2)
    b = min(max(int(np.searchsorted(i2, y, side="right")) - 1, 0), len(i2) - 2)
    u = (x - i1[a]) / (i1[a + 1] - i1[a])
    w = (y - i2[b]) / (i2[b + 1] - i2[b])
    return float((1 - u) * (1 - w) * v[a, b] + u * (1 - w) * v[a + 1, b]
                 + (1 - u) * w * v[a, b + 1] + u * w * v[a + 1, b + 1])


def window(cell: str, corner: str, d_edge: str, clk_slew_s: float, d_slew_s: float,
           path: Path | None = None) -> dict:
    """{"hold", "setup"} in seconds for a D `d_edge` at these pin slews (seconds)."""
    text = Path(path or liberty_path(cell, corner)).read_text()
    return {k: 1e-9 * constraint(text, cell, k, d_edge, clk_slew_s * 1e9, d_slew_s * 1e9)
            for k in ("hold", "setup")}


def pin_meas(e1: float, e2: float, vdd: float, n_changes: int) -> list[str]:
    """The .meas lines a calibration run reads: CLK pin's rising 50 % crossings after the source
    edges e1 and e2 (c1, c2) and its 20-80 % rise after e1 (cs_lo, cs_hi); D pin's 50 % crossings
    and 20-80 % slews of each change (d<k>, ds<k>_lo, ds<k>_hi; CROSS=k from t = 0)."""
    lo, mid, hi = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    m = [f".meas tran c1 WHEN v(clk)={mid:.4f} TD={e1:.4e} RISE=1",
         f".meas tran c2 WHEN v(clk)={mid:.4f} TD={e2:.4e} RISE=1",
         f".meas tran cs_lo WHEN v(clk)={lo:.4f} TD={e1:.4e} RISE=1",
         f".meas tran cs_hi WHEN v(clk)={hi:.4f} TD={e1:.4e} RISE=1"]
    for k in range(1, n_changes + 1):
        m += [f".meas tran d{k} WHEN v(d)={mid:.4f} CROSS={k}",
              f".meas tran ds{k}_lo WHEN v(d)={lo:.4f} CROSS={k}",
              f".meas tran ds{k}_hi WHEN v(d)={hi:.4f} CROSS={k}"]
    return m
