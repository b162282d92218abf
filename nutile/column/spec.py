"""The slice and column specification: every number of the retiming column lives here, once.

A slice is one bit: three rows, the CML data converter in, the capture flip-flop, the CML driver
out. Slices stack into a column that shares one clock entry and one bias (the clock load below
assumes eight).
The site is read from the kit's LEF at import time; the layout facts below are fixed by the
layout engine; the electrical numbers are the design targets the benches check.
"""
import json
import re

from nutile.pdk import kit, stdcell


def _core_site() -> tuple[float, float]:
    # The kit defines CoreSite in the cell LEF (sg13g2_tech.lef has no SITE statement).
    for lef in ("sg13g2_tech.lef", "sg13g2_stdcell.lef"):
        text = stdcell("lef", lef).read_text()
        m = re.search(r"SITE\s+CoreSite\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
        if m:
            return float(m.group(1)), float(m.group(2))
    raise RuntimeError("no SITE CoreSite in the kit's sg13g2_stdcell LEF files")


def _drc_rule(name: str) -> float:
    p = kit("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
    rules = json.loads(p.read_text())["drc_rules"]
    if name not in rules:
        raise RuntimeError(f"rule {name} not in {p}")
    return float(rules[name])


# ---- geometry (um) -------------------------------------------------------------------------
SITE_W, ROW_H = _core_site()             # 0.48 x 3.78 from the kit
# a data slice is three rows, bottom to top: converter (CML in), flip-flop, driver (CML out); the
# two CML leaves are too wide to share a row (docs/cml-layout.md). Rows alternate mirroring.
ROWS_PER_SLICE = 3
SLICE_H = ROWS_PER_SLICE * ROW_H
# the column width: the widest leaf, nutile_cml_clkentry (94 sites); every leaf must fit in it
# (nutile.column.compose refuses one that does not) and the end-cap is drawn to it
SLICE_SITES = 94
SLICE_W = SLICE_SITES * SITE_W
SLICES_PER_COLUMN = 8

# layout facts fixed by the engine (read here, never changed here)
RAIL_W = 0.44                            # Metal1 VSS/VDD rails centred on the row edges
M1_PITCH = 0.42                          # Metal1 horizontal tracks
M2_PITCH = 0.48                          # Metal2 vertical tracks (= site width)
LU_B = _drc_rule("LU_b")                 # max NMOS active to p-tap distance, um

# ---- supply and bias -----------------------------------------------------------------------
VDD_NOM = 1.20
VDD_RANGE = (1.08, 1.32)                 # the ss..ff corners; outside, nothing is verified
IREF_NOM = 50e-6                         # external reference current into nutile_cml_bias
IREF_RANGE = (40e-6, 60e-6)
REF_UNITS = 3                            # diode-connected units in nutile_cml_bias
UNIT_W, UNIT_L = 0.75, 0.30              # um, the one mirror unit (unfolded, see the bias cell)
TAIL_UNITS = {                           # units per cell: tail = units / REF_UNITS x IREF
    "nutile_cmos2cml_1": 18,             # 300 uA: SWING = 300 uA x RLOAD
    "nutile_cml2cmos_1": 15,             # 250 uA: RX_STAGE_UNITS, both stages
    "nutile_cml_clkentry": 15,           # 250 uA: RX_STAGE_UNITS, both stages
}
TAIL_TOL = 0.20                          # tail vs units/REF_UNITS x IREF: short-l units lose
                                         # current at the low tail drain voltage at ss

# ---- CML levels ----------------------------------------------------------------------------
RLOAD = 1000.0                           # ohm, rppd w=1u l=3.6u (measured 995 ohm at res_typ)
SWING = 0.30                             # V, single-ended peak-to-peak (= Itail * RLOAD)
SWING_RANGE = (0.24, 0.36)               # V, accepted at every signoff corner
CML_VCM_DROP = SWING / 2                 # output common mode = VDD - SWING/2
INPUT_EDGE = 50e-12                      # s, 0-100 % edge of the bench's CML sources

# ---- the CML-to-CMOS converters (nutile_cml2cmos_1, nutile_cml_clkentry) ---------------------
# Two stages each (docs/slice-spec.md, "Converters"): stage 1, the CML input stage, an nMOS pair on
# rppd loads (a limiting amplifier); stage 2 an nMOS pair on a pMOS mirror into one node, then two
# inverters to full CMOS levels. rppd, not rsil: at the kit's 260 ohm/sq (rsil 7 ohm/sq) a 2.7 kohm
# load is 10.4 squares, 5.2 um long at the 0.5 um minimum width, where rsil needs ~390 squares.
RX_STAGE_UNITS = {                       # (stage 1, stage 2) tail units; their sum is TAIL_UNITS
    "nutile_cml2cmos_1": (9, 6),         # 150 + 100 uA
    "nutile_cml_clkentry": (9, 6),       # 150 + 100 uA
}
RX_LOAD = {                              # ohm, stage 1's rppd loads: the internal swing ~ 400 mV
    "nutile_cml2cmos_1": 2700.0,         # rppd w=0.5u l=5.2u, 10.4 squares
    "nutile_cml_clkentry": 2700.0,       # the same
}
# stage 1's single-ended swing on S1P and S1N (the CML input +-SWING differential), accepted at tt
# and ss, schematic and extraction: at least 300 mV so that stage 2's pair switches its whole tail
# (the stage-2 pair needs ~250 mV at ss), at most 500 mV so that stage 1's low level (VDD - swing)
# keeps stage 2's tail unit in saturation at ss (VDD 1.08 V)
RX_SWING_RANGE = (0.30, 0.50)
# large-signal gain (the output's 10-90 % over the differential input, nutile.bench.cml.dc_converter):
# at least 200 V/V, so a CML input of 600 mV differential p-p is over 100x what full CMOS levels need
RX_GAIN_MIN = 200.0
# input common-mode range: the converter must resolve +-SWING differential at every input common
# mode from VDD - 0.25 V to VDD - 0.05 V: the column's own CML common mode (VDD - SWING/2) with
# 0.1 V either way for the supply difference between a far driver and this receiver
RX_CM_DROP = (0.25, 0.05)                # V below VDD: (lowest, highest) common mode required
# output duty at the target rate (1010 data at TARGET_RATE; the clock path's X at the clock of
# the same edges, TARGET_RATE / 2 Hz), at tt and ss, schematic and extraction
DUTY_RANGE = (0.45, 0.55)

# ---- loads (F) -----------------------------------------------------------------------------
CML_LOAD = 50e-15                        # per CML output: on-chip wire + next stage's input
# the column's CLK net, driven by nutile_clkdrv_20 (the clock entry drives only that driver's input)
CLK_PIN_C = 32e-15                       # one flip-flop CLK pin: the largest charge drawn from CLK
                                         # per edge over VDD, over every state (ENABLE, D, stored
                                         # Q), on the Magic-extracted nutile_cgcpeff_1: the
                                         # Liberty's CLK capacitance (nutile.bench.charseq; typ
                                         # 32.16 fF, slow 31.70 fF with MN2 at 3.52u; 31.25 /
                                         # 30.81 fF with MN2 at 2.64u). More than its gates, since
                                         # MN2 passes CLK into the pulse node Z. It was 24 fF (24.1
                                         # rising at tt) before the sleep driver MZS and in one
                                         # state only
# CLK wiring (Magic, flat column, every capacitance on the net of nutile_clkdrv_20's X): 17.3,
# 41.6, 73.8 fF at N = 1, 4, 8 (94-site column) = 8.1 fF per slice (Metal4 stub, access stack, the
# trunk's share, the flop's own CLK wiring) + 9.2 fF in the head rows (the driver's output, the trunk
# down to the first slice)
CLK_WIRE_SLICE = 8.1e-15
CLK_WIRE_HEAD = 9.2e-15
CLK_LOAD = SLICES_PER_COLUMN * (CLK_PIN_C + CLK_WIRE_SLICE) + CLK_WIRE_HEAD
# CLK 10-90 % rise and fall into CLK_LOAD at a 1.25 GHz clock, tt and ss: the pulse window opens
# when CLK is high enough for MN2 to pass it. The clock entry alone (before nutile_clkdrv_20)
# gave 310 / 255 ps at tt after extraction and no full swing at ss; with the driver, into the
# 330 fF of 32 fF pins, 151.8 / 126.0 ps (tt) and 232.9 / 209.4 ps (ss) (reports/cml.md,
# post-extraction; the schematic's ss rise is 255.0 ps: the limit is judged after extraction)
CLK_EDGE_MAX = 250e-12

# ---- end-cap (nutile_endcap: taps and a supply decap at both column ends) ----------------------
ENDCAP_C_MIN = 100e-15                   # F between VDD and VSS, at least (schematic: 151 fF tt)
ENDCAP_LEAK_MAX = 20e-9                  # A from VDD to VSS, at most (schematic: 2.2 nA tt)

# ---- the flip-flop's pulse window and hold (nutile_cgcpeff_1 after Magic extraction) -----------
# The window is CLK and CKB both above VDD/2 at the cell: from CLK's rise at its pin to CKB's fall.
# Inside it the keeper of QI is cut (MK1P, MK2P; MK1N, MK2N) and X's pull-up is off, so it must end by
# design, by the delay chain and not by the clock's own fall, and it must outlast the capture. Judged
# by nutile.bench.window at the column's clock (1 / SLICE_RATE; ff at the tt rate), CLK and D through
# kit inv_1 sizes, D changing at the flip-flop's Liberty setup before every edge, tt, ss and ff:
# - too long: CKB falls later than WINDOW_END_MAX of CLK's high time at the pin;
# - too short: the capture is lost, or CKB falls earlier than (1 + WINDOW_SETTLE_MARGIN) times the
#   capture's settle time (CLK's rise at the pin to the later of QI's and QBI's VDD/2 crossings:
#   past both, the keeper restores the new value once the window ends).
WINDOW_END_MAX = 0.8
WINDOW_SETTLE_MARGIN = 0.2
# The hold is a margin, not the capture's pass/fail boundary: D changing at the Liberty hold after
# a sharp clock edge at the pin (HOLD_SHARP_EDGE, 0-100 %, no driver) is not captured and moves none
# of QI, X and Z by more than HOLD_DISTURB_MAX of VDD from the same cell with D held (tt, ss, ff)
HOLD_SHARP_EDGE = 40e-12
HOLD_DISTURB_MAX = 0.1

# ---- particle strikes ------------------------------------------------------------------------
# The slice's flip-flop is to survive strikes at least as well as the kit's sg13g2_dfrbp_1: its
# smallest critical charge (over nodes, stored values, strike times, strike directions and the
# data patterns static timing allows; reports/seu.md) divided by the kit flip-flop's, per netlist
# (schematic, Magic extraction), case and corner, at least this.
QCRIT_RATIO_MIN = 1.0

# ---- link ----------------------------------------------------------------------------------
TARGET_RATE = 2.5e9                      # bit/s, must pass at ss
RATES = (0.5e9, 0.75e9, 1.0e9, 1.25e9, 1.5e9, 2.0e9, 2.5e9, 3.0e9)   # searched for the max rate
# the rate the slice (converter -> nutile_cgcpeff_1 -> driver) is claimed at, per corner: the
# post-extraction "Claimed rate of the slice" of reports/cml.md (tests/test_views checks they agree);
# the flip-flop limits it (the CML cells with the kit's flop reach 2 Gb/s at tt and 1.5 Gb/s at ss,
# same report). With guard rings in the flip-flop (b78102c) the chain passes 1 Gb/s at tt and
# 0.5 Gb/s at ss after extraction; the ring-less flip-flop before it passed 1.5 and 1 Gb/s
SLICE_RATE = {"tt": 1e9, "ss": 0.5e9}
# where in each input bit the CKP/CKN rising edge comes (the CDR's job, outside the column), as a
# fraction of the UI after the bit starts at the column's DINP/DINN. Not 0.5 (the bit centre): the
# clock path (nutile_cml_clkentry + nutile_clkdrv_20 into CLK_LOAD) is slower than the data path
# (nutile_cml2cmos_1 into one D pin) by about 0.3 UI at SLICE_RATE after extraction (reports/cml.md
# has both delays), and with edges at the bit centres the pulsed flip-flop's window reaches into the
# next bit (hold). The extracted N = 8 column at SLICE_RATE passes at 0.1 .. 0.3 UI at tt (0.7 ..
# 0.9 too) and 0.1 .. 0.5 at ss, failing at 0.4 .. 0.6 (tt) and 0.6 .. 0.9 (ss) (reports/column.md
# has the sweep): 0.15 sits inside the overlap, 0.25 UI from its tt edge and 0.45 UI from its ss
# edge.
CLK_PHASE = 0.15
EYE_HEIGHT = 0.5 * SWING                 # V, |OUTP-OUTN| needed with the right sign ...
EYE_WIDTH = 0.4                          # ... over at least this fraction of a UI


def _check(name, value, lo, hi, unit, scale=1.0):
    if not lo <= value <= hi:
        raise ValueError(f"{name} = {value * scale:g} {unit} is outside the specified range "
                         f"{lo * scale:g} .. {hi * scale:g} {unit} (nutile/column/spec.py)")
    return value


def check_vdd(vdd: float) -> float:
    return _check("supply VDD", vdd, *VDD_RANGE, "V")


def check_iref(iref: float) -> float:
    return _check("bias IREF", iref, *IREF_RANGE, "uA", 1e6)


def tail_current(cell: str, iref: float = IREF_NOM) -> float:
    """Nominal tail current of a CML cell (A) from the reference."""
    return TAIL_UNITS[cell] / REF_UNITS * check_iref(iref)
