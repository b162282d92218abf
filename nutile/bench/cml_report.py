"""reports/cml.md: the CML cells' benches at the signoff corners, pre-layout and (when given)
post-extraction, one table per cell and corner.

    python -m nutile.bench.cml_report [cell=extracted.spice ...]
"""
import sys
from pathlib import Path

from nutile.bench import cml
from nutile.bench.corners import SIGNOFF
from nutile.column import spec

REPORT = Path("reports/cml.md")


def _jobs(tag, nets):
    j = {}
    for c in SIGNOFF:
        j[(tag, c, "dc_driver")] = ("dc_driver", nets, c, {})
        j[(tag, c, "dc_cml2cmos")] = ("dc_converter", nets, c, {"cell": "nutile_cml2cmos_1"})
        j[(tag, c, "dc_clkentry")] = ("dc_converter", nets, c, {"cell": "nutile_cml_clkentry"})
        j[(tag, c, "cm_cml2cmos")] = ("dc_common_mode", nets, c, {"cell": "nutile_cml2cmos_1"})
        j[(tag, c, "cm_clkentry")] = ("dc_common_mode", nets, c, {"cell": "nutile_cml_clkentry"})
        j[(tag, c, "dc_bias")] = ("dc_bias", nets, c, {})
        j[(tag, c, "dc_endcap")] = ("dc_endcap", nets, c, {})
        for cell in cml.CELLS[:3]:
            j[(tag, c, "edges_" + cell)] = ("edges", nets, c, {"cell": cell})
        for r in spec.RATES:
            for chain, flop in CHAINS.items():
                j[(tag, c, f"{chain}_{r / 1e9:g}G")] = ("chain", nets, c, {"rate": r, "flop": flop})
    return j


# the slice's chain (its own flip-flop) and the same CML cells around the kit's flop, so the
# report separates what limits the CML cells from what limits the flop
CHAINS = {"chain": cml.SLICE_FLOP, "kitchain": cml.KIT_FLOP}


def _get(res, key, field, scale, fmt):
    r = res.get(key)
    if r is None:
        return "-"
    if isinstance(r, str):
        return _failed(r)
    return fmt.format(r[field] * scale)


def _failed(text: str) -> str:
    """A failed run in a table cell: FAILED with its reason (the run's error, shortened)."""
    reason = " ".join(text.removeprefix("FAILED:").split()).replace("|", "/")
    return f"FAILED ({reason[:200]})"


def _max_rate(res, tag, c, chain="chain") -> tuple[float, bool]:
    """Highest listed rate (bit/s, 0 if none) that passes with every lower listed rate passing
    too, and whether the next rate failed to simulate (no pass/fail known above it)."""
    best = 0.0
    for r in spec.RATES:
        x = res.get((tag, c, f"{chain}_{r / 1e9:g}G"))
        if isinstance(x, str):
            return best, True
        if not x["pass"]:
            break
        best = r
    return best, False


def _rate_text(rate: tuple[float, bool]) -> str:
    best, sim_failed = rate
    text = f"{best / 1e9:g} Gb/s" if best else "none"
    return text + (" (next rate FAILED to simulate)" if sim_failed else "")

# the converters' stated figures (nutile/column/spec.py), as nutile.targets reads them back
SWING_S1P = "internal swing S1P, single-ended [mV]"
SWING_S1N = "internal swing S1N, single-ended [mV]"
CM_LO = "input common mode, lowest resolved [V below VDD]"
CM_HI = "input common mode, highest resolved [V below VDD; -0.100 = the sweep's top]"

ROWS = {   # cell: [(label, bench, field, scale, format)]
    "nutile_cmos2cml_1": [
        ("swing OUTP, single-ended p-p [mV]", "dc_driver", "swing_p", 1e3, "{:.0f}"),
        ("swing OUTN, single-ended p-p [mV]", "dc_driver", "swing_n", 1e3, "{:.0f}"),
        ("output common mode [V]", "dc_driver", "vcm", 1, "{:.3f}"),
        ("tail current (static supply) [uA]", "dc_driver", "itail", 1e6, "{:.0f}"),
        ("supply current, 2.5 Gb/s 1010 [uA]", "edges_nutile_cmos2cml_1", "idd", 1e6, "{:.0f}"),
        ("delay A -> OUTP-OUTN [ps]", "edges_nutile_cmos2cml_1", "delay", 1e12, "{:.1f}"),
        ("DCD, abs(tpLH - tpHL) [ps]", "edges_nutile_cmos2cml_1", "dcd", 1e12, "{:.1f}")],
    "nutile_cml2cmos_1": [
        ("large-signal gain (10-90 %) [V/V]", "dc_cml2cmos", "gain", 1, "{:.0f}"),
        ("input offset (50 % point) [mV]", "dc_cml2cmos", "offset", 1e3, "{:.1f}"),
        (SWING_S1P, "dc_cml2cmos", "swing_s1p", 1e3, "{:.0f}"),
        (SWING_S1N, "dc_cml2cmos", "swing_s1n", 1e3, "{:.0f}"),
        (CM_LO, "cm_cml2cmos", "drop_lo", 1, "{:.3f}"),
        (CM_HI, "cm_cml2cmos", "drop_hi", 1, "{:.3f}"),
        ("tail current (static supply) [uA]", "dc_cml2cmos", "itail", 1e6, "{:.0f}"),
        ("supply current, 2.5 Gb/s 1010 [uA]", "edges_nutile_cml2cmos_1", "idd", 1e6, "{:.0f}"),
        ("delay [ps]", "edges_nutile_cml2cmos_1", "delay", 1e12, "{:.1f}"),
        ("DCD, abs(tpLH - tpHL) [ps]", "edges_nutile_cml2cmos_1", "dcd", 1e12, "{:.1f}"),
        ("output duty, 2.5 Gb/s 1010 [%]", "edges_nutile_cml2cmos_1", "duty", 100, "{:.1f}")],
    "nutile_cml_clkentry": [
        ("large-signal gain (10-90 %) [V/V]", "dc_clkentry", "gain", 1, "{:.0f}"),
        ("input offset (50 % point) [mV]", "dc_clkentry", "offset", 1e3, "{:.1f}"),
        (SWING_S1P, "dc_clkentry", "swing_s1p", 1e3, "{:.0f}"),
        (SWING_S1N, "dc_clkentry", "swing_s1n", 1e3, "{:.0f}"),
        (CM_LO, "cm_clkentry", "drop_lo", 1, "{:.3f}"),
        (CM_HI, "cm_clkentry", "drop_hi", 1, "{:.3f}"),
        ("tail current (static supply) [uA]", "dc_clkentry", "itail", 1e6, "{:.0f}"),
        ("supply current, 1.25 GHz clock [uA]", "edges_nutile_cml_clkentry", "idd", 1e6, "{:.0f}"),
        ("clock path delay CKP-CKN -> nutile_clkdrv_20 X into CLK_LOAD [ps]", "edges_nutile_cml_clkentry",
         "delay", 1e12, "{:.1f}"),
        ("clock path DCD, abs(tpLH - tpHL) [ps]", "edges_nutile_cml_clkentry", "dcd", 1e12, "{:.1f}"),
        ("clock path duty at X, 1.25 GHz clock [%]", "edges_nutile_cml_clkentry", "duty", 100, "{:.1f}"),
        ("CLK 10-90 % rise time [ps]", "edges_nutile_cml_clkentry", "trise", 1e12, "{:.1f}"),
        ("CLK 90-10 % fall time [ps]", "edges_nutile_cml_clkentry", "tfall", 1e12, "{:.1f}")],
    "nutile_cml_bias": [
        ("V(IREF) = V(BIAS) [V]", "dc_bias", "vbias", 1, "{:.3f}"),
        ("VDD current incl. IREF [uA]", "dc_bias", "ivdd", 1e6, "{:.1f}")],
    "nutile_endcap": [("VDD current (leakage) [nA]", "dc_endcap", "idut", 1e9, "{:.3f}"),
                      ("decoupling capacitance VDD-VSS [fF]", "dc_endcap", "cdecap", 1e15, "{:.0f}")],
}


def render(res, post):
    out = ["# CML cells: benches pre-layout and (when given) post-extraction", "",
           f"Corners: {', '.join(SIGNOFF)} (nutile.bench.corners). IREF {spec.IREF_NOM * 1e6:g} uA, "
           f"CML load {spec.CML_LOAD * 1e15:g} fF per output, CLK load {spec.CLK_LOAD * 1e15:g} fF, "
           f"input edges {spec.INPUT_EDGE * 1e12:g} ps, target swing {spec.SWING * 1e3:g} mV "
           f"(nutile/column/spec.py). Generated by nutile.bench.cml_report (`make cml-report`); "
           "a run that failed is written FAILED with its error.", ""]
    for cell, rows in ROWS.items():
        for c in SIGNOFF:
            out += [f"## {cell} @ {c}", "", "| quantity | pre-layout | post-extraction |",
                    "|---|---|---|"]
            for label, bench, field, scale, fmt in rows:
                pre = _get(res, ("pre", c, bench), field, scale, fmt)
                pst = _get(res, ("post", c, bench), field, scale, fmt) if post else "-"
                out.append(f"| {label} | {pre} | {pst} |")
            out.append("")
    for chain, flop in CHAINS.items():
        out += chain_table(res, post, chain, flop)
    tag = "post" if post else "pre"
    out += [f"## Claimed rate of the slice ({'post-extraction' if post else 'pre-layout'})", "",
            "The slice's rate is its own chain's; the kit-flop chain shows what the CML cells alone "
            "reach, so where it is higher the slice is limited by its flip-flop.", "",
            "| corner | slice (nutile_cgcpeff_1) | CML cells with sg13g2_dfrbp_1 | limited by |",
            "|---|---|---|---|"]
    for c in SIGNOFF:
        a, b = _max_rate(res, tag, c, "chain"), _max_rate(res, tag, c, "kitchain")
        lim = "the flip-flop" if a[0] < b[0] else "the CML cells"
        out.append(f"| {c} | {_rate_text(a)} | {_rate_text(b)} | {lim} |")
    return "\n".join(out) + "\n"


def chain_table(res, post, chain, flop):
    role = ("the slice: its own flip-flop, ENABLE low" if flop == cml.SLICE_FLOP else
            "the same CML cells around the kit's flip-flop (RESET_B high), for comparison")
    post_flop = (f"; post-extraction: every CML cell and {flop} extracted" if flop == cml.SLICE_FLOP
                 else f"; post-extraction: every CML cell extracted, {flop} its kit schematic")
    out = [f"## Chain ({role}): CML data -> nutile_cml2cmos_1 -> {flop} (CLK from "
           "nutile_cml_clkentry and nutile_clkdrv_20) -> nutile_cmos2cml_1", "",
           f"PRBS7 (127 bits), full-rate clock, CKP rising edges spec.CLK_PHASE = {spec.CLK_PHASE:g} UI "
           f"after each input bit starts (the column's sampling phase). Pass = every bit "
           f"captured and |OUTP-OUTN| >= {spec.EYE_HEIGHT * 1e3:g} mV with the right sign over "
           f">= {spec.EYE_WIDTH:g} UI. Max rate = highest listed rate passing with all lower ones"
           f"{post_flop}.",
           "", "| corner | rate | errors pre | eye height pre [mV] | eye width pre [UI] | pass pre "
           "| errors post | eye height post [mV] | eye width post [UI] | pass post |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for c in SIGNOFF:
        for r in spec.RATES:
            k = f"{chain}_{r / 1e9:g}G"
            cols = []
            for tag in ("pre", "post"):
                x = res.get((tag, c, k))
                if x is None:
                    cols += ["-"] * 4
                elif isinstance(x, str):
                    cols += [_failed(x)] + ["-"] * 3
                else:
                    cols += [str(x["errors"]), f"{x['eye_height'] * 1e3:.0f}",
                             f"{x['eye_width']:.2f}", "yes" if x["pass"] else "no"]
            out.append(f"| {c} | {r / 1e9:g} Gb/s | " + " | ".join(cols) + " |")
    out += ["", "| corner | max rate pre | max rate post |", "|---|---|---|"]
    for c in SIGNOFF:
        out.append(f"| {c} | {_rate_text(_max_rate(res, 'pre', c, chain))} | "
                   f"{_rate_text(_max_rate(res, 'post', c, chain)) if post else '-'} |")
    return out + [""]


def main(extracted: dict | None = None):
    """extracted: {cell: path to an extracted CDL netlist} for the post-extraction column."""
    jobs = _jobs("pre", cml.schematic_nets())
    if extracted:
        post = cml.schematic_nets()
        post.update({c: Path(p).read_text() for c, p in extracted.items()})
        jobs.update(_jobs("post", post))
    res = cml.run_all(jobs)
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(render(res, bool(extracted)))
    from nutile import provenance
    provenance.stamp(REPORT, "reports/cml.md")
    print(f"wrote {REPORT}", file=sys.stderr)


if __name__ == "__main__":
    main(dict(a.split("=", 1) for a in sys.argv[1:]) or None)
