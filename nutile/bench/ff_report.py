"""reports/cgcpeff.md: CGCPEFF beside the kit's sg13g2_dfrbp_1, from the benches in ff.py.

Every figure is measured here, except the column of the paper's 1.5 V figures ("Effect of clock gating in
conditional pulse enhancement flip-flop for low power …", section 4, Table 1 and Table 2), which
is shown for comparison only, never as a pass mark. A failed run prints FAILED with its error.
"""
import re
import sys
from pathlib import Path

from nutile.bench import ff
from nutile.bench.corners import CORNERS
from nutile.bench.ngspice import SimError
from nutile.pdk import stdcell

# the paper's 1.5 V figures (section 4: Table 1, Table 2 and the text), CGCPEFF column (1.5 V, 500 MHz, 298 K)
PAPER = {
    "transistors": "21", "area": "335.87", "dq": "350.32", "clkq": "151.04",
    "setup": "-129.60", "hold": "277.90", "p_active": "58.36", "p_sleep": "0.930",
    "leak": "0.82 / 0.89 / 1.09 / 1.16 µW (avg 0.99)", "pdp": "20.44",
    "z_plain": "970 mV / 2.4 ns", "z_rise": "1.25 V / 2.92 ns",
}


def kit_area_um2(cell="sg13g2_dfrbp_1") -> float:
    lef = stdcell("lef", "sg13g2_stdcell.lef").read_text()
    m = re.search(rf"MACRO {cell}\s.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef, re.S)
    return float(m.group(1)) * float(m.group(2))


def _fail(e) -> str:
    """A failed run in a table cell: FAILED with its error, shortened."""
    reason = " ".join(str(e).split()).replace("|", "/")
    return f"FAILED ({reason[:160]})"


def _f(v, scale, fmt="{:.1f}"):
    if isinstance(v, SimError):
        return _fail(v)
    if v is None:
        return "—"
    return fmt.format(v * scale)


def _pair(r, key, scale, fmt="{:.1f}"):
    return f"{_f(r.get(f'{key}_rise'), scale, fmt)} / {_f(r.get(f'{key}_fall'), scale, fmt)}"


def _worst(r, key):
    vals = [r.get(f"{key}_rise"), r.get(f"{key}_fall")]
    if any(isinstance(v, SimError) or v is None for v in vals):
        return next((v for v in vals if isinstance(v, SimError)), None)
    return max(vals)


def _power(p, part="total"):
    if isinstance(p, SimError) or p is None:
        return p
    return p["cell"] + p["pins"] if part == "total" else p[part]


def _leak(r):
    lk = r.get("leakage") or {}
    vals = [lk.get(s) for s in ((0, 0), (0, 1), (1, 0), (1, 1))]
    err = next((v for v in vals if isinstance(v, SimError)), None)
    if err is not None:
        return _fail(err)
    if None in vals:
        return "FAILED (a leakage state was not measured)"
    return " / ".join(f"{v * 1e9:.2f}" for v in vals) + f" (avg {sum(vals) / 4 * 1e9:.2f})"


def _z(r, case):
    z = r.get("z")
    if z is None:
        return "n/a (no pulse node)"
    if isinstance(z, SimError):
        return _fail(z)
    w = z[f"width_{case}"]
    return f"{z[f'height_{case}'] * 1e3:.0f} mV / " + (f"{w * 1e12:.0f} ps" if w else "< 50 % VDD")


def _pdp(r):
    p, d = _power(r.get("active_a0.5")), _worst(r, "dq")
    for v in (p, d):
        if isinstance(v, SimError):
            return _fail(v)
    if p is None or d is None:
        return "FAILED (" + ("power" if p is None else "D→Q delay") + " not measured)"
    return f"{p * d * 1e15:.2f}"


def rows(r, dut_transistors, area):
    """(label, value) for one characterised cell; r None gives placeholders."""
    if r is None:
        return None
    fn = r["function"]
    return [
        ("function (every transition, gating)", _fail(fn) if isinstance(fn, SimError)
         else ("pass" if fn["pass"] else "FAIL: " + "; ".join(fn["errors"][:3]))),
        ("transistors", str(dut_transistors)),
        ("area (µm²)", f"{area:.2f}" if area else "— (from layout)"),
        ("min D→Q rise / fall (ps)", _pair(r, "dq", 1e12)),
        ("CLK→Q rise / fall (ps)", _pair(r, "clkq", 1e12)),
        ("setup rise / fall (ps)", _pair(r, "setup", 1e12)),
        ("max clock rate, every bit of a pattern captured (GHz)", _f(r.get("fmax"), 1e-9, "{:.2f}")),
        ("hold rise / fall (ps)", _pair(r, "hold", 1e12)),
        ("active power α=0.5, cell + pins (µW)", _f(_power(r.get("active_a0.5")), 1e6, "{:.2f}")),
        ("  of which cell VDD (µW)", _f(_power(r.get("active_a0.5"), "cell"), 1e6, "{:.2f}")),
        ("active power α=0, cell + pins (µW)", _f(_power(r.get("active_a0")), 1e6, "{:.2f}")),
        ("sleep power, ENABLE=1, clock running, D held, cell + pins (µW)",
         _f(_power(r.get("sleep_a0")), 1e6, "{:.3f}") if "sleep_a0" in r else "n/a (no enable)"),
        ("  of which cell VDD / CLK pin (µW)",
         f"{_f(_power(r.get('sleep_a0'), 'cell'), 1e6, '{:.3f}')} / {_f(_power(r.get('sleep_a0'), 'pins'), 1e6, '{:.3f}')}"
         if "sleep_a0" in r else "n/a (no enable)"),
        ("sleep power, ENABLE=1, clock running, α=0.5 (µW)",
         _f(_power(r.get("sleep_a0.5")), 1e6, "{:.3f}") if "sleep_a0.5" in r else "n/a (no enable)"),
        ("leakage (CLK,D)=00/01/10/11, cell VDD (nW)", _leak(r)),
        ("PDP = active α=0.5 × worst min D→Q (fJ)", _pdp(r)),
        ("Z height / width, no data rise", _z(r, "plain")),
        ("Z height / width, data rise (P3)", _z(r, "rise")),
    ]


PAPER_ROWS = ["—", PAPER["transistors"], PAPER["area"], PAPER["dq"], PAPER["clkq"], PAPER["setup"], "—",
              PAPER["hold"], PAPER["p_active"], "—", "—", PAPER["p_sleep"], "—", "—",
              PAPER["leak"], PAPER["pdp"], PAPER["z_plain"], PAPER["z_rise"]]


def table(corner, cg, kit, post, cg_dut, kit_dut, post_dut, area_um2, kpost=None, kpost_dut=None,
          xpost=None, xpost_dut=None):
    c = CORNERS[corner]
    head = (f"### {corner}: {c.mos}, {c.vdd:.2f} V, {c.temp:g} °C\n\n"
            "| quantity | CGCPEFF schematic | CGCPEFF post-extraction (Magic) | "
            "CGCPEFF post-extraction (klayout-pex 2.5D, CC) | sg13g2_dfrbp_1 | "
            "sg13g2_dfrbp_1 post-extraction (Magic, kit GDS) | "
            "the paper's 1.5 V figures, CGCPEFF (for comparison only) |\n|---|---|---|---|---|---|---|\n")
    a = rows(cg, cg_dut.transistors, area_um2)
    b = rows(kit, kit_dut.transistors, kit_area_um2())
    p = rows(post, post_dut.transistors, area_um2) if post else None
    k = rows(kpost, kpost_dut.transistors, kit_area_um2()) if kpost else None
    x = rows(xpost, xpost_dut.transistors, area_um2) if xpost else None
    lines = []
    for i, (label, v) in enumerate(a):
        pv = p[i][1] if p else "(not run: no extracted netlist given)"
        xv = x[i][1] if x else "(not run)"
        kv = k[i][1] if k else "(not run)"
        lines.append(f"| {label} | {v} | {pv} | {xv} | {b[i][1]} | {kv} | {PAPER_ROWS[i]} |")
    return head + "\n".join(lines) + "\n"


NOTES = """
Conditions. 500 MHz clock, 50 % duty. Every input is driven from an ideal 40 ps edge through two
inverters with the kit's inv_1 sizes; times are taken at the cell pins at 50 % VDD. Q and QN carry
5 fF each. The kit cell has RESET_B tied high. Pin power = input-driver supply with the cell
minus the same drivers without it (the energy the cell draws through its inputs; CGCPEFF's CLK
pin feeds the pass transistor MN2 and so delivers charge to node Z). Leakage: cell supply only,
CLK and D held, Q = D set by .ic on the storage nodes, checked static (2-5 ns = 10-20 ns).

Definitions. Setup: smallest lead of D before the rising CLK edge for which the new value is
captured (negative: D may arrive after the edge). Hold: smallest delay after the edge at which D
may return to the old value without losing the capture. Both by bisection to 1 ps from a 50 ps
grid, on capture failure (Q at 1.5 ns after the edge). Min D→Q: smallest D→Q over every passing
grid and bisection point. CLK→Q: with D settled 600 ps before the edge. α: fraction of clock
cycles in which Q changes (α=0.5: D toggles every second cycle; α=0: D held at 0). The kit cell
has no enable: its "sleep" rows are n/a; its α=0 row is the clock-running idle power, the
condition beside CGCPEFF's sleep with the clock running. In sleep with the clock running and D and
ENABLE held, the pin power is the CLK pin's alone. Sleep with the clock stopped, and the leakage of
every state with ENABLE and Q != D included: "Sleep and leakage per state" below.
Max clock rate (nutile.bench.fmax): the clock period is bisected (2 %) on the capture of every
bit of a 12-bit pattern with every D transition; D changes 3/4 of a period after each rising edge
and Q is read just before the next one. It is the one figure not taken at 500 MHz.
Z width is measured at 50 % VDD; a pulse that stays below it is reported as "< 50 % VDD".
"""


def kit_extracted(workdir: Path) -> ff.Dut:
    """sg13g2_dfrbp_1 extracted by Magic from the kit's GDS (read in place, extracted under build/),
    its latch nets found from the kit netlist by connectivity (nutile.bench.seu.matched_nodes:
    every latch net matched uniquely, in an extraction that is the kit's circuit, or ValueError)."""
    from nutile.bench.seu import devices, kit_gds, kit_text, matched_nodes
    from nutile.verify.extract import magic_extract
    ex = magic_extract(kit_gds(), "sg13g2_dfrbp_1", Path(workdir))
    kit = kit_text()
    kports = tuple(kit.splitlines()[0].split()[2:])
    latch = ff.kit_dfrbp().state
    nodes = matched_nodes(devices(kit), devices(ex.text), kports, [(n, n) for n, _ in latch])
    state = tuple((net, pol) for (_, net), (_, pol) in zip(nodes, latch))
    return ff.Dut("sg13g2_dfrbp_1", ff.to_ngspice(ex.text), tuple(ex.ports), None,
                  ff.count_transistors(ex.text), state)


def main(corners=("tt", "ss"), extracted: dict | None = None, area_um2: float | None = None,
         out="reports/cgcpeff.md", root="build/bench/ff", workers=None, kpex: dict | None = None) -> Path:
    """extracted / kpex: {corner: (subckt_text, ports)} of the CGCPEFF extracted by Magic / by
    klayout-pex, filling the post-extraction columns. area_um2: the CGCPEFF layout area."""
    cg_dut, kit_dut = ff.cgcpeff(), ff.kit_dfrbp()
    parts = ["# CGCPEFF vs sg13g2_dfrbp_1 (IHP SG13G2)\n",
             "Generated by `python -m nutile.bench.ff_report`; schematic in "
             "`nutile/netlists/nutile_cgcpeff_1.spice`, notes in `docs/cgcpeff.md`.\n"]
    for corner in corners:
        print(f"== {corner}", file=sys.stderr)
        cg = ff.characterise(cg_dut, corner, root, workers)
        kit = ff.characterise(kit_dut, corner, root, workers)
        post, post_dut = None, None
        if extracted and corner in extracted:
            text, ports = extracted[corner]
            post_dut = ff.cgcpeff(text, ports)
            post = ff.characterise(post_dut, corner, Path(root) / "extracted", workers)
        xpost, xpost_dut = None, None
        if kpex and corner in kpex:
            text, ports = kpex[corner]
            xpost_dut = ff.cgcpeff(text, ports)
            xpost = ff.characterise(xpost_dut, corner, Path(root) / "kpex", workers)
        kpost, kpost_dut = None, None
        if extracted:
            kpost_dut = kit_extracted(Path(root) / "kit_pex")
            kpost = ff.characterise(kpost_dut, corner, Path(root) / "kit_extracted", workers)
        parts.append(table(corner, cg, kit, post, cg_dut, kit_dut, post_dut, area_um2, kpost, kpost_dut,
                           xpost, xpost_dut))
    parts.append(NOTES)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(parts))
    print(f"wrote {out}", file=sys.stderr)
    return out


if __name__ == "__main__":
    main()
