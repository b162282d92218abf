"""Pre-/post-layout benches of the CML cells at the signoff corners.

Every bench takes `nets`, a {cell: CDL text} dict (defaults: the schematics in nutile/netlists),
so an extracted netlist can be dropped in for any cell. Supply and reference current come from
nutile.column.spec and are range-checked there (ValueError outside the spec).
A run that fails or does not converge raises SimError; `run_all` turns it into "FAILED: ...".

Benches:
  dc_driver / dc_converter / dc_bias / dc_endcap : operating point, swing, transfer curve
  dc_common_mode                                 : a converter's input common-mode range
  edges                                          : delay and duty-cycle distortion at TARGET_RATE
  chain                                          : CML data -> nutile_cml2cmos_1 -> the slice's
                                                   flip-flop nutile_cgcpeff_1 (or, for comparison,
                                                   the kit's sg13g2_dfrbp_1), clocked by
                                                   nutile_cml_clkentry + nutile_clkdrv_20 -> nutile_cmos2cml_1, PRBS7;
                                                   bit check and eye
"""
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from nutile import netlists
from nutile.bench.corners import CORNERS
from nutile.bench.ngspice import SimError, corner_header, read_wrdata, run
from nutile.column import spec

CELLS = ("nutile_cmos2cml_1", "nutile_cml2cmos_1", "nutile_cml_clkentry",
         "nutile_cml_bias", "nutile_endcap", "nutile_clkdrv_20")
CLKDRV = "nutile_clkdrv_20"            # the clock entry's CLK drives only this; it drives the column's CLK
BUILD = Path("build/bench/cml")
SLICE_FLOP = "nutile_cgcpeff_1"        # the capture flop of every slice (ENABLE tied low here)
KIT_FLOP = "sg13g2_dfrbp_1"            # the kit's flop, for comparison (RESET_B from RSTB)


def schematic_nets() -> dict:
    return {c: netlists.load(c) for c in CELLS}


def _flop(nets: dict, flop: str, d: str, clk: str, q: str = "Q", qn: str = "QN") -> tuple[dict, str, bool]:
    """(nets with the flop's netlist added, its instance line, whether the kit's cells are needed).
    The slice flop comes from `nets` when given there (an extracted netlist), else the schematic."""
    if flop == SLICE_FLOP:
        nets = {**nets, flop: nets.get(flop) or netlists.load(flop)}
        return nets, f"XFF {d} {clk} VSS {q} {qn} VDD VSS {flop}", False
    if flop == KIT_FLOP:
        return nets, f"XFF {q} {qn} {clk} {d} RSTB VDD VSS {flop}", True
    raise ValueError(f"unknown capture flop {flop!r}")


def _deck(corner, nets, body, vdd=None, iref=None, stdcells=False):
    """Deck text: corner, cells, supplies (VDD, and VDUT for the cell under test), bias cell."""
    c = CORNERS[corner]
    vdd = spec.check_vdd(c.vdd if vdd is None else vdd)
    iref = spec.check_iref(spec.IREF_NOM if iref is None else iref)
    parts = ["* nutile cml bench", corner_header(c)]
    if stdcells:
        parts.append(".include sg13g2_stdcell.spice")
    parts += [netlists.to_ngspice(t) for t in nets.values()]
    parts.append(f"VDD VDD 0 {vdd}\nVDUT VDUT 0 {vdd}\nVSS VSS 0 0\n"
                 f"IREF VDD IREF {iref}\nXBIAS IREF BIAS VDD VSS nutile_cml_bias")
    return "\n".join(parts) + "\n" + body.format(vdd=vdd) + "\n.end\n", vdd, iref


# ---- DC ------------------------------------------------------------------------------------

def dc_driver(nets, corner, rundir, vdd=None, iref=None, cell="nutile_cmos2cml_1"):
    """CMOS driver: both static input states -> swing, output common mode, tail current."""
    body = ("XDUT A AN OUTP OUTN BIAS VDUT VSS {cell}\nVA A 0 0\nBAN AN 0 V={{vdd}}-V(A)\n"
            ".control\ndc VA 0 {{vdd}} {{vdd}}\n"
            "meas dc outp_lo FIND v(outp) AT=0\nmeas dc outp_hi FIND v(outp) AT={{vdd}}\n"
            "meas dc outn_lo FIND v(outn) AT={{vdd}}\nmeas dc outn_hi FIND v(outn) AT=0\n"
            "meas dc idut FIND i(VDUT) AT={{vdd}}\n.endc").format(cell=cell)
    deck, vdd, iref = _deck(corner, nets, body, vdd, iref)
    m = run(deck, rundir, "dc")
    return {"swing_p": m["outp_hi"] - m["outp_lo"], "swing_n": m["outn_hi"] - m["outn_lo"],
            "vcm": (m["outp_hi"] + m["outp_lo"]) / 2, "vcm_nominal": vdd - spec.CML_VCM_DROP,
            "itail": -m["idut"], "itail_nominal": spec.tail_current(cell, iref)}


def _inside(nets, cell, node):
    """ngspice's name of the internal `node` of instance XDUT of `cell`: one level deeper in an
    extraction wrapped by nutile.verify.pexres.bench_subckt (instance XPEX)."""
    wrapped = f"\nXPEX " in nets[cell]
    return f"xdut.{'xpex.' if wrapped else ''}{node.lower()}"


def dc_converter(nets, corner, rundir, vdd=None, iref=None, cell="nutile_cml2cmos_1"):
    """CML -> CMOS: transfer curve over the differential input (CM = VDD - SWING/2), and the input
    stage's internal single-ended swing on S1P and S1N (stage 1's outputs, spec.RX_SWING_RANGE)
    between the two ends of the sweep (+-SWING differential, the CML input fully one way)."""
    s = spec.SWING
    # stage 1's outputs, where the cell has them (a converter without the resistor-loaded input
    # stage, compared in docs/slice-spec.md, has no S1P/S1N and no internal swing)
    staged = re.search(r"\bS1P\b", nets[cell]) is not None and re.search(r"\bS1N\b", nets[cell]) is not None
    s1p, s1n = _inside(nets, cell, "S1P"), _inside(nets, cell, "S1N")
    inner = (f"meas dc s1p_lo FIND v({s1p}) AT={-s}\nmeas dc s1p_hi FIND v({s1p}) AT={s}\n"
             f"meas dc s1n_lo FIND v({s1n}) AT={s}\nmeas dc s1n_hi FIND v({s1n}) AT={-s}\n") if staged else ""
    body = (f"XDUT INP INN OUT BIAS VDUT VSS {cell}\nVD VD 0 0\n"
            f"BP INP 0 V={{vdd}}-{s / 2}+V(VD)/2\nBN INN 0 V={{vdd}}-{s / 2}-V(VD)/2\n"
            f".control\ndc VD {-s} {s} 0.0005\n"
            "meas dc vd10 WHEN v(out)={p10}\nmeas dc vd50 WHEN v(out)={p50}\n"
            "meas dc vd90 WHEN v(out)={p90}\n"
            f"meas dc out_lo FIND v(out) AT={-s}\nmeas dc out_hi FIND v(out) AT={s}\n"
            + inner + f"meas dc idut FIND i(VDUT) AT={s}\n.endc")
    c = CORNERS[corner]
    v = c.vdd if vdd is None else vdd
    body = body.replace("{p10}", f"{0.1 * v}").replace("{p50}", f"{0.5 * v}") \
               .replace("{p90}", f"{0.9 * v}")
    deck, vdd, iref = _deck(corner, nets, body, vdd, iref)
    m = run(deck, rundir, "dc")
    return {"gain": 0.8 * vdd / (m["vd90"] - m["vd10"]), "offset": m["vd50"],
            "out_lo": m["out_lo"], "out_hi": m["out_hi"], "vdd": vdd,
            **({"swing_s1p": m["s1p_hi"] - m["s1p_lo"], "swing_s1n": m["s1n_hi"] - m["s1n_lo"]}
               if staged else {}),
            "itail": -m["idut"], "itail_nominal": spec.tail_current(cell, iref)}


def dc_common_mode(nets, corner, rundir, vdd=None, iref=None, cell="nutile_cml2cmos_1",
                   span=(1.0, -0.1), step=0.005):
    """The converter's input common-mode range: two instances, one with the CML input +SWING
    differential, one with -SWING, swept together over the input common mode from VDD - span[0]
    to VDD - span[1]; the range is the run of common modes around the column's own (VDD -
    SWING/2) where the first gives OUT >= 0.9 VDD and the second OUT <= 0.1 VDD. Returns its ends
    `cm_lo`, `cm_hi` (V) and their drops below VDD. The low end must lie inside the sweep (an error
    otherwise: the range is then not known); the sweep's top (VDD - span[1], inputs above VDD) may be
    inside the range, and `cm_hi` is then that top, a lower bound (`hi_open` True)."""
    s = spec.SWING
    body = (f"XDUT INP INN OUTA BIAS VDUT VSS {cell}\nXDUT2 INN INP OUTB BIAS VDUT VSS {cell}\n"
            f"VC VC 0 0\nBP INP 0 V=V(VC)+{s / 2}\nBN INN 0 V=V(VC)-{s / 2}\n"
            f".control\ndc VC {{lo}} {{hi}} {step}\nwrdata cm.dat v(outa) v(outb)\n.endc")
    c = CORNERS[corner]
    v = c.vdd if vdd is None else vdd
    lo, hi = v - span[0], v - span[1]
    body = body.replace("{lo}", f"{lo:.4f}").replace("{hi}", f"{hi:.4f}")
    deck, vdd, _ = _deck(corner, nets, body, vdd, iref)
    rundir = Path(rundir)
    (rundir / "cm.dat").unlink(missing_ok=True)
    run(deck, rundir, "cm")
    d = read_wrdata(rundir / "cm.dat", 2, hi - step / 2)
    cm, a, b = d[:, 0], d[:, 1], d[:, 3]
    ok = (a >= 0.9 * vdd) & (b <= 0.1 * vdd)
    k = int(np.argmin(np.abs(cm - (vdd - s / 2))))
    if not ok[k]:
        raise SimError(f"{rundir}: {cell} does not resolve its own common mode {vdd - s / 2:.3f} V")
    i = j = k
    while i > 0 and ok[i - 1]:
        i -= 1
    while j < len(ok) - 1 and ok[j + 1]:
        j += 1
    if i == 0:
        raise SimError(f"{rundir}: the common-mode range reaches the sweep's low end "
                       f"{cm[0]:.3f} V: widen `span`")
    return {"cm_lo": float(cm[i]), "cm_hi": float(cm[j]), "drop_lo": float(vdd - cm[i]),
            "drop_hi": float(vdd - cm[j]), "hi_open": j == len(ok) - 1, "vdd": vdd}


def dc_bias(nets, corner, rundir, vdd=None, iref=None):
    # meas needs a sweep: a two-point dc sweep of a dummy source is the operating point
    body = ("VX X 0 0\n.control\ndc VX 0 1 1\nmeas dc viref FIND v(iref) AT=0\n"
            "meas dc vbias FIND v(bias) AT=0\nmeas dc ivdd FIND i(VDD) AT=0\n.endc")
    deck, vdd, iref = _deck(corner, nets, body, vdd, iref)
    m = run(deck, rundir, "dc")
    return {"viref": m["viref"], "vbias": m["vbias"], "ivdd": -m["ivdd"], "iref": iref}


def dc_endcap(nets, corner, rundir, vdd=None):
    """The end-cap between its rails: static current (leakage) and decoupling capacitance, the
    charge drawn by a 10 mV step of its supply over 2 ns (the static current taken out)."""
    step, t1, t2 = 0.01, 1e-9, 3e-9
    body = (f"VE VE VDUT PWL(0 0 {t1:.3e} 0 {t1 + 0.1e-9:.3e} {step})\nXDUT VE VSS nutile_endcap\n"
            f".control\ntran 1p {t2 + 0.5e-9:.3e}\nmeas tran idut FIND i(VE) AT={t1 - 0.1e-9:.3e}\n"
            f"meas tran qc INTEG i(VE) FROM={t1 - 0.1e-9:.3e} TO={t2:.3e}\n.endc")
    deck, vdd, _ = _deck(corner, nets, body, vdd)
    m = run(deck, rundir, "dc")
    return {"idut": -m["idut"], "cdecap": -(m["qc"] - m["idut"] * (t2 - t1 + 0.1e-9)) / step}


def converter_misses(cell, dc, cm, ed, extracted: bool) -> list[tuple[str, str]]:
    """What a converter's results at one corner miss of its specification (nutile/column/spec.py),
    as [(term, why)], [] if nothing. Terms: "levels" (full CMOS levels at +-SWING), "gain"
    (RX_GAIN_MIN), "swing" (stage 1's internal swing on S1P and on S1N, each in RX_SWING_RANGE),
    "tail" (within TAIL_TOL of TAIL_UNITS), "cm" (dc_common_mode's range covers RX_CM_DROP), "duty"
    (edges, DUTY_RANGE) and, for the clock entry after extraction, "edge" (the clock path's 10-90 %
    rise and fall within CLK_EDGE_MAX, a limit judged after extraction). `dc`, `cm`, `ed`: the
    results of dc_converter, dc_common_mode and edges. A result that is missing, failed or lacks a
    figure is a miss of every term it holds, never a pass."""
    out = []
    holds = {"dc": ("levels", "gain", "swing", "tail"), "common mode": ("cm",), "edges": ("duty", "edge")}
    for name, r in (("dc", dc), ("common mode", cm), ("edges", ed)):
        if not isinstance(r, dict):
            out += [(term, f"{cell}: no {name} result ({r!r})") for term in holds[name]]
    if out:
        return out

    def need(term, r, *keys):
        miss = [k for k in keys if not isinstance(r.get(k), float)]
        if miss:
            out.append((term, f"{cell}: no {', '.join(miss)} measured"))
        return not miss

    if need("levels", dc, "out_lo", "out_hi", "vdd"):
        if not (dc["out_lo"] < 0.1 * dc["vdd"] and dc["out_hi"] > 0.9 * dc["vdd"]):
            out.append(("levels", f"{cell}: output {dc['out_lo']:.3f} .. {dc['out_hi']:.3f} V is not "
                                  "full CMOS levels"))
    if need("gain", dc, "gain") and not dc["gain"] >= spec.RX_GAIN_MIN:
        out.append(("gain", f"{cell}: gain {dc['gain']:.0f} below RX_GAIN_MIN {spec.RX_GAIN_MIN:g}"))
    lo, hi = spec.RX_SWING_RANGE
    for k in ("swing_s1p", "swing_s1n"):
        if need("swing", dc, k) and not lo <= dc[k] <= hi:
            out.append(("swing", f"{cell}: internal {k[6:].upper()} swing {dc[k] * 1e3:.0f} mV outside "
                                 f"RX_SWING_RANGE {lo * 1e3:g} .. {hi * 1e3:g} mV"))
    if need("tail", dc, "itail", "itail_nominal") and \
            not abs(dc["itail"] / dc["itail_nominal"] - 1) <= spec.TAIL_TOL:
        out.append(("tail", f"{cell}: tail {dc['itail'] * 1e6:.0f} uA off {dc['itail_nominal'] * 1e6:.0f} uA "
                            "by more than TAIL_TOL"))
    if need("cm", cm, "drop_lo", "drop_hi"):
        if not cm["drop_lo"] >= spec.RX_CM_DROP[0]:
            out.append(("cm", f"{cell}: lowest input common mode VDD - {cm['drop_lo']:.3f} V, "
                              f"VDD - {spec.RX_CM_DROP[0]:g} V required"))
        if not cm["drop_hi"] <= spec.RX_CM_DROP[1]:
            out.append(("cm", f"{cell}: highest input common mode VDD - {cm['drop_hi']:.3f} V, "
                              f"VDD - {spec.RX_CM_DROP[1]:g} V required"))
    if need("duty", ed, "duty") and not spec.DUTY_RANGE[0] <= ed["duty"] <= spec.DUTY_RANGE[1]:
        out.append(("duty", f"{cell}: duty {ed['duty'] * 100:.1f} % outside DUTY_RANGE "
                            f"{spec.DUTY_RANGE[0] * 100:g} .. {spec.DUTY_RANGE[1] * 100:g} %"))
    if cell == "nutile_cml_clkentry" and extracted and need("edge", ed, "trise", "tfall"):
        for k in ("trise", "tfall"):
            if not ed[k] <= spec.CLK_EDGE_MAX:
                out.append(("edge", f"{cell}: clock path {k} {ed[k] * 1e12:.1f} ps above CLK_EDGE_MAX"))
    return out


# ---- edges: delay and DCD ------------------------------------------------------------------

def _cml_pair(p, n, bits, ui, t0, vdd):
    """Two PWL sources: CML levels (spec swing below VDD) of `bits`, bit k from t0 + k*UI."""
    lvl = {1: vdd, 0: vdd - spec.SWING}
    tr = spec.INPUT_EDGE
    pts = [(0.0, bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = t0 + k * ui
            pts += [(t - tr / 2, bits[k - 1]), (t + tr / 2, bits[k])]
    wave = lambda inv: " ".join(f"{t:.4e} {lvl[b ^ inv]:.4f}" for t, b in pts)
    return f"V{p} {p} 0 PWL({wave(0)})\nV{n} {n} 0 PWL({wave(1)})"


def _clock(p, n, ui, first, vdd):
    """CML clock, period UI, rising (p - n) edges at first + k*UI."""
    hi, lo, tr = vdd, vdd - spec.SWING, spec.INPUT_EDGE
    d = first - tr / 2
    return (f"VCKP {p} 0 PULSE({lo} {hi} {d:.4e} {tr:.4e} {tr:.4e} {ui / 2 - tr:.4e} {ui:.4e})\n"
            f"VCKN {n} 0 PULSE({hi} {lo} {d:.4e} {tr:.4e} {tr:.4e} {ui / 2 - tr:.4e} {ui:.4e})")


def edges(nets, corner, rundir, cell, vdd=None, iref=None, rate=spec.TARGET_RATE, flop=SLICE_FLOP):
    """1010 pattern at `rate`: mean rise/fall propagation delay (input 0-crossing -> output
    mid-level) over 4 edges each, DCD = |tpLH - tpHL|, plus the DUT supply current.
    The clock entry is measured as the column's clock path: its CLK drives nutile_clkdrv_20 (on
    the DUT supply too), whose X carries the column's CLK load (spec.CLK_LOAD); the output is X,
    and the 10-90 % rise and fall times there are returned as well."""
    ui, t0 = 1 / rate, 2e-9
    bits = [0, 0] + [1, 0] * 6
    v = CORNERS[corner].vdd if vdd is None else vdd
    if cell == "nutile_cmos2cml_1":
        tr = spec.INPUT_EDGE
        pts = [(0.0, 0)] + [p for k in range(1, len(bits)) if bits[k] != bits[k - 1]
                            for p in ((t0 + k * ui - tr / 2, bits[k - 1]), (t0 + k * ui + tr / 2, bits[k]))]
        wave = lambda inv: " ".join(f"{t:.4e} {v * (b ^ inv)}" for t, b in pts)
        src = f"VA A 0 PWL({wave(0)})\nVAN AN 0 PWL({wave(1)})"
        dut = (f"XDUT A AN OUTP OUTN BIAS VDUT VSS {cell}\n"
               f"CLP OUTP 0 {spec.CML_LOAD}\nCLN OUTN 0 {spec.CML_LOAD}")
        vin, vin_mid, vout, vout_mid = "v(a)", v / 2, "vo", 0
        stdcells = False
    else:
        src = _cml_pair("INP", "INN", bits, ui, t0, v)
        if cell == "nutile_cml_clkentry":
            load = f"XDRV OUT CLK VDUT VSS {CLKDRV}\nCL CLK 0 {spec.CLK_LOAD}"
            stdcells = False
        else:   # the converter drives one capture flop's D pin
            nets, ff, stdcells = _flop(nets, flop, "OUT", "CKL")
            load = f"{ff}\nVCKL CKL 0 0\nVRSTB RSTB 0 {v}"
        dut = f"XDUT INP INN OUT BIAS VDUT VSS {cell}\n{load}"
        vin, vin_mid, vout, vout_mid = "vi", 0, "v(out)", v / 2
        if cell == "nutile_cml_clkentry":
            vout = "v(clk)"
    meas = []
    for k in range(1, 5):
        meas.append(f"meas tran tr{k} TRIG {vin} VAL={vin_mid} RISE={k + 1} "
                    f"TARG {vout} VAL={vout_mid} RISE={k + 1}")
        meas.append(f"meas tran tf{k} TRIG {vin} VAL={vin_mid} FALL={k + 1} "
                    f"TARG {vout} VAL={vout_mid} FALL={k + 1}")
    meas.append(f"meas tran iavg AVG i(VDUT) FROM={t0:.4e} TO={t0 + (len(bits) - 1) * ui:.4e}")
    if vout != "vo":                      # a CMOS output: its 10-90 % edges (the third of each)
        meas.append(f"meas tran trise TRIG {vout} VAL={0.1 * v} RISE=3 TARG {vout} VAL={0.9 * v} RISE=3")
        meas.append(f"meas tran tfall TRIG {vout} VAL={0.9 * v} FALL=3 TARG {vout} VAL={0.1 * v} FALL=3")
    tstop = t0 + (len(bits) + 1) * ui
    body = (f"{src}\n{dut}\n.control\ntran {ui / 100:.4e} {tstop:.4e}\n"
            + ("let vo = v(outp) - v(outn)\n" if vout == "vo" else "let vi = v(inp) - v(inn)\n")
            + "\n".join(meas) + "\n.endc")
    deck, _, _ = _deck(corner, nets, body, vdd, iref, stdcells)
    m = run(deck, rundir, "edges")
    tplh = float(np.mean([m[f"tr{k}"] for k in range(1, 5)]))
    tphl = float(np.mean([m[f"tf{k}"] for k in range(1, 5)]))
    # duty of the output for the 1010 input: high from a rising input edge + tpLH to the next
    # falling one (one UI later) + tpHL, over the two-UI period
    out = {"tplh": tplh, "tphl": tphl, "delay": (tplh + tphl) / 2, "dcd": abs(tplh - tphl),
           "duty": (ui + tphl - tplh) / (2 * ui), "idd": -m["iavg"], "rate": rate}
    if "trise" in m:
        out.update(trise=m["trise"], tfall=m["tfall"])
    return out


# ---- chain: capture and re-drive PRBS7 -----------------------------------------------------

def prbs7(n=127, seed=0x7F):
    """x^7 + x^6 + 1."""
    s, out = seed, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        out.append(b)
        s = ((s << 1) | b) & 0x7F
    return out


def chain(nets, corner, rundir, rate, vdd=None, iref=None, nbits=127, flop=SLICE_FLOP,
          phase=spec.CLK_PHASE):
    """PRBS7 at `rate`, clock rising edges at bit start + `phase` UI (the column's specified
    sampling phase, spec.CLK_PHASE).

    Returns captured bits (flop Q just before the next clock edge), the error count against
    the sent bits, and the output eye: for a phase p after each CMOS clock edge, the worst
    (sign-corrected) OUTP-OUTN over all bits; eye width = longest run of phases where that is
    >= EYE_HEIGHT, as a fraction of a UI. pass = no bit error and eye width >= EYE_WIDTH."""
    ui, t0 = 1 / rate, 2e-9
    v = CORNERS[corner].vdd if vdd is None else vdd
    sent = prbs7(nbits)
    first_edge = t0 + phase * ui - (int(t0 / ui) - 1) * ui    # clock runs during the reset
    nets, ff, stdcells = _flop(nets, flop, "D", "CLK")
    tstop, step = f"{t0 + (nbits + 3) * ui:.4e}", f"{ui / 50:.4e}"
    body = "\n".join([
        _cml_pair("DINP", "DINN", [0] + sent + [0, 0], ui, t0 - ui, v),
        _clock("CKP", "CKN", ui, first_edge, v),
        "XCK CKP CKN CLKE BIAS VDD VSS nutile_cml_clkentry",
        f"XDRV CLKE CLK VDD VSS {CLKDRV}",
        f"CCLK CLK 0 {spec.CLK_LOAD - spec.CLK_PIN_C}",          # the other flops + the wire
        "XRX DINP DINN D BIAS VDD VSS nutile_cml2cmos_1",
        ff,
        f"VRST RSTB 0 PWL(0 0 {t0 - 0.6e-9:.4e} 0 {t0 - 0.55e-9:.4e} {v})",
        "XTX Q QN OUTP OUTN BIAS VDD VSS nutile_cmos2cml_1",
        f"CLP OUTP 0 {spec.CML_LOAD}\nCLN OUTN 0 {spec.CML_LOAD}",
        f".control\ntran {step} {tstop}\nlinearize\n"
        "let vo = v(outp) - v(outn)\nwrdata chain.dat v(clk) v(q) vo\n.endc"])
    deck, vdd, _ = _deck(corner, nets, body, vdd, iref, stdcells=stdcells)
    rundir = Path(rundir)
    (rundir / "chain.dat").unlink(missing_ok=True)       # never read an earlier run's waveform
    run(deck, rundir, "chain")
    d = read_wrdata(rundir / "chain.dat", 3, float(tstop), float(step))
    t, clk, q, vo = d[:, 0], d[:, 1], d[:, 3], d[:, 5]
    up = np.nonzero((clk[:-1] < vdd / 2) & (clk[1:] >= vdd / 2))[0]
    tclk = t[up] + (vdd / 2 - clk[up]) / (clk[up + 1] - clk[up]) * (t[up + 1] - t[up])
    if len(tclk) == 0:
        raise SimError(f"{rundir}: CMOS clock never rises")
    d_ck = tclk[0] - first_edge                  # clock entry delay, first edge
    want = t0 + (np.arange(nbits + 1) + phase) * ui + d_ck
    idx = np.abs(tclk[None, :] - want[:, None]).argmin(axis=1)
    edge = tclk[idx]                             # the CMOS edge that captures bit k
    captured = [int(x > vdd / 2) for x in np.interp(edge[1:] - 1e-12, t, q)]
    sign = np.where(np.array(sent) == 1, 1.0, -1.0)
    phases = np.linspace(0, 2 * ui, 201)
    worst = np.array([np.min(sign * np.interp(edge[:-1] + p, t, vo)) for p in phases])
    good = worst >= spec.EYE_HEIGHT
    run_len = best = 0
    for g in good:
        run_len = run_len + 1 if g else 0
        best = max(best, run_len)
    width = best * (phases[1] - phases[0]) / ui
    errors = sum(a != b for a, b in zip(captured, sent))
    return {"rate": rate, "errors": errors, "inverted": errors == nbits, "captured": captured,
            "sent": sent, "eye_height": float(worst.max()), "eye_width": width, "d_ck": d_ck,
            "pass": errors == 0 and width >= spec.EYE_WIDTH}


# ---- parallel runner -----------------------------------------------------------------------

BENCHES = {"dc_driver": dc_driver, "dc_converter": dc_converter, "dc_common_mode": dc_common_mode,
           "dc_bias": dc_bias,
           "dc_endcap": dc_endcap, "edges": edges, "chain": chain}


def _job(bench, nets, corner, rundir, kw):
    try:
        return BENCHES[bench](nets, corner, rundir, **kw)
    except SimError as e:
        return f"FAILED: {e}"


def run_all(jobs, root=BUILD, workers=None):
    """jobs: {key: (bench, nets, corner, kwargs)} -> {key: result dict or 'FAILED: ...'}.

    Each job runs in root/<key parts>; progress goes to stderr."""
    out = {}
    workers = workers or len(os.sched_getaffinity(0))
    with ProcessPoolExecutor(max_workers=workers) as ex:
        fut = {ex.submit(_job, b, n, c, Path(root, *map(str, key)), kw): key
               for key, (b, n, c, kw) in jobs.items()}
        for i, f in enumerate(as_completed(fut), 1):
            key = fut[f]
            out[key] = f.result()
            state = "FAILED" if isinstance(out[key], str) else "ok"
            print(f"[cml {i}/{len(fut)}] {'/'.join(map(str, key))}: {state}", file=sys.stderr)
    return out
