# Slice and column specification

Every number here is defined once in `nutile/column/spec.py` (names in `code`); other modules
import them. Values marked *kit* are read from the IHP SG13G2 kit at import time.

*Where the figures come from.* A figure quoted from a report (`reports/*.md`) is that report's: its provenance block names the command and the commit of the run that made it, and CI fails the report when its sources change. Figures in sections dated 2026-12-16 come from runs of that day whose commands are named beside them where given and whose commits were not recorded; they explain choices and are not current figures until a report holds them.

## Pitch

| quantity | value | source |
|---|---|---|
| site | 0.48 x 3.78 um | *kit*: `SITE CoreSite` in `libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef` (`SITE_W`, `ROW_H`); `sg13g2_tech.lef` has no SITE statement, so spec.py falls back to the cell LEF |
| rows per slice | 3, bottom to top: converter (CML in), flip-flop, driver (CML out); rows alternately mirrored | `ROWS_PER_SLICE` |
| slice height | 11.34 um | `SLICE_H` |
| slice (column) width | 94 sites = 45.12 um: set by the mirror-loaded clock entry (94 sites) until the converters got their resistor-loaded input stage; every leaf fits (clock entry 88, converter 80, driver 66, flip-flop 62, clock driver 50, bias 28) and `nutile.column.compose` refuses a wider one; the end-cap is drawn to it. The pitch was kept at 94 when the widest leaf became 88 sites: narrowing it means a new end-cap decap and new column reports, not done yet | `SLICE_SITES`, `SLICE_W` |
| slices per column | 1 .. 64 (`nutile column -n N`); the clock load below assumes 8 | `SLICES_PER_COLUMN` |
| head rows | end-cap, bias, clock entry, clock driver (the clock-entry slice is two rows: `nutile_cml_clkentry`, `nutile_clkdrv_20`); one end-cap row closes the top | `compose.HEAD`, `compose.TAIL` |

## Rails, tracks, wells, mirroring (fixed by the layout engine)

- Metal1 rails 0.44 um wide (`RAIL_W`) centred on row edges; in an unmirrored row VSS at y=0,
  VDD at y=3.78, nwell in the upper half, ptap strip under VSS and ntap strip under VDD in every cell.
- Rows alternate mirroring up the whole column (end-cap, bias, clock entry, clock driver, then
  converter, flip-flop, driver per slice, end-cap): neighbouring rows share their rail, VDD with VDD (the two
  nwells merge across it) or VSS with VSS (pwell on both sides, no well edge). With three rows per
  slice, consecutive slices start on opposite rails; the router and LVS handle both.
- Metal1 horizontal tracks at 0.42 um pitch (`M1_PITCH`), Metal2 vertical at 0.48 um (`M2_PITCH`,
  on the site grid). Cell widths are whole sites.
- Crossing slices: Metal1 rails run horizontally along each row (VDD, VSS). The leaves use
  Metal1..Metal3 only; everything that crosses rows is Metal5 vertical trunks reached by Metal4
  stubs ("Column wiring" below): VDD and VSS (joining every rail), CLK (CMOS, from
  `nutile_clkdrv_20` to every flop CLK pin; `nutile_cml_clkentry` drives only the clock driver's
  input, net CLKE), BIAS (from `nutile_cml_bias` to every tail) and ENABLE (every flip-flop's
  clock gate: low = capture, high = sleep). The CML cells have no enable device: IREF = 0
  switches every tail off.

## Taps and latch-up

Every cell carries its own tap strips (ptap under VSS, ntap under VDD), so no device is further
than half a row (< 1.9 um) from a tie. The kit's latch-up rule LU.b (max distance from N+Activ in
pwell to a pSD-pwell tie) is 20 um (*kit*: `LU_b` in
`libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json`, `LU_B`); the per-cell taps meet
it by a factor of ten and do not depend on the column height.

`nutile_endcap` closes the column at both ends: the row template's tap strips and a supply
decoupling capacitor, one slice (94 sites) wide. Its strips are the kit's tie devices ntap1 and
ptap1, drawn as the kit's LVS deck recognises them (`nutile/draw/ties.py`; *kit*:
`libs.tech/klayout/tech/lvs/rule_decks/general_derivations.lvs`, `tap_derivations.lvs`): a TEXT
(63/0) label `well` on the VDD strip makes the NWell it touches an ntap1 whose tie is every n+
Activ in that NWell, here the whole strip; a Substrate (40/0) box with a TEXT label `sub!` over the
end-cap's own half of the VSS strip, all but one site of plain ptap at each end, makes a ptap1. The
strip's other half belongs to the row that abuts the end-cap (the strip is shared across the row
boundary): until 2026-12-19 the box covered the whole strip, which made that row's tie part of the
ptap1, and once the column placed the slice's driver (`nutile_cmos2cml_1`, 66 sites) wholly under
the box (x = 11.76 um, with the 94-site guard-ringed flip-flop) the deck's deep extraction left the
driver's substrate with no tie inside the cell and the N = 2, 4 and 8 columns failed LVS (N = 1
passed: there the driver abuts the end-cap's VDD strip, not its VSS strip). The strips are one contact
row (0.30 um) tall, below the 0.78 um the kit's ntap1/ptap1 PCells take as their least w and l
(`ntap1_minLW`, `ptap1_minLW` in `libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json`);
the kit's DRC and LVS decks do not check that size. Kit DRC (`run_drc.py --no_density`): 0 on the
end-cap and on the columns N = 1, 4, 8; kit LVS: PASS on all four.

What the kit's deck makes of them, measured on the end-cap built by
`nutile cells -o build_ties/cells nutile_endcap`, its extraction before any simplification:

```
$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build_ties/cells/nutile_endcap.gds \
    --topcell=nutile_endcap --run_dir=build_ties/endcap_net --net_only --no_simplify
```

gives the 92 MOS fingers and one tie, `R$93 VDD \$4 ntap1 A=13.536p P=90.84u`, every pMOS bulk on
`$4`, and no ptap1 (`nutile.verify.lvs.run_extract`; tests/test_tap_ties.py repeats it):

- the ptap1 is dropped: its SUB terminal is the pwell, tied to VSS by the plain ptap beside it (in
  the column also by every other cell's strip), so both its terminals are VSS. Control: the same
  cell with the Substrate box over the whole VSS strip (no plain ptap left) extracts
  `R$94 VSS \$1 ptap1 A=13.536p P=90.84u` with every nMOS bulk on `$1`. The deck drops it on the
  layout side only: `RPT VSS VSS ptap1 w=44.16u l=0.30u` written into the end-cap's schematic
  fails its LVS ("device RPT (PTAP1) only in the schematic"), so the schematic holds no ptap1;
- the ntap1 is not dropped: the deck takes the whole NWell its label touches as the WELL terminal
  and leaves no plain ntap in that NWell, so the well is a net of its own, tied to VDD through the
  ntap1. The schematic says so: `RNT VDD NW ntap1 w=45.12u l=0.30u` and the pMOS bulks (MPT, MPC)
  on NW (`nutile/netlists/nutile_endcap.spice`; the build refuses a schematic that says otherwise,
  `nutile.draw.ties.check_schematic`). In ngspice the kit's ntap1 model is a resistor of its
  default 262.8 ohm (it takes w and l without using them);
- in the column (`--run_mode=deep`) the deck derives both ties from pwell, which there is a layer
  of the whole layout, and extracts the ntap1 in the column's own circuit, the end-cap's circuit
  getting its well as a pin of its own. The column schematic therefore writes each end-cap device
  by device into the column's circuit (`nutile/column/schematic.py`), and the deck's alignment
  flattens the end-cap's layout circuit to meet it. The end-cap's NWell merges with its
  neighbour's across a shared VDD rail (the bias row at the bottom; the driver row at the top
  when N is odd), whose strip then joins the ntap1's tie; neither neighbour holds a pMOS.

So the kit's LVS cannot see a missing ptap1, nor any plain tie. `nutile.verify.ties` checks the
ties on the written GDS instead (`nutile column` runs it on every column;
`python -m nutile.verify.ties GDS`), the layers derived as the kit's decks derive them: every n+
diffusion within LU.b of a p-tie, every p+ diffusion within LU.b of an n-tie in its own NWell,
and in every end-cap row an ntap1 and a ptap1 that alone meet LU.b for that row's diffusions.
Columns N = 1, 4, 8: ok, the farthest diffusion corner 1.25 um from its nearest tie. A copy with
one end-cap's ptap1 marker, label or diffusion, or its ntap1 label or strip, removed fails naming
that row; synthetic rows pass at LU.b and fail 5 nm past it (tests/test_tap_ties.py).

Until 2026-12-16 the end-cap was ties alone, an empty circuit the kit's LVS could not compare. It
now carries a tie-high/tie-low pair (MPT, MNT) and two MOS capacitors whose gates hang on that pair
(MNC gate HI, MPC gate LO; no gate on a rail), so its LVS compares a real circuit, VDD and VSS pins
included. Stated DC test (`ENDCAP_C_MIN`, `ENDCAP_LEAK_MAX`): at least 100 fF between the rails, at
most 20 nA through it, at tt and ss, schematic and extraction (reports/cml.md: 151/143 fF
schematic, 176/169 fF extracted, tt/ss, with the pMOS bulks on the ntap1's well).

## Supply and bias

| quantity | value | name |
|---|---|---|
| supply | 1.20 V nominal, allowed 1.08 .. 1.32 V (outside: `ValueError`) | `VDD_NOM`, `VDD_RANGE`, `check_vdd` |
| reference | 50 uA sunk into the IREF pin of `nutile_cml_bias`, allowed 40 .. 60 uA | `IREF_NOM`, `IREF_RANGE`, `check_iref` |
| mirror unit | nmos w=0.75u l=0.30u, one device line per unit, 3 units in the reference | `UNIT_W`, `UNIT_L`, `REF_UNITS` |
| tails | driver 18 units (300 uA); data converter and clock entry 15 each (250 uA: 9 units in the input stage, 6 in the second stage, `RX_STAGE_UNITS`), +-20 % | `TAIL_UNITS`, `TAIL_TOL`, `tail_current` |

Tails are built from identical unfolded units because the kit's MOS model is strongly width
dependent: at ss a w=18u device carries 7.9x, not 6x, the current of a w=3u device at the same
bias, so a ratio is only a count of equal devices.

## CML levels and loads

| quantity | value | name |
|---|---|---|
| load resistor | rppd w=1u l=3.6u, 995 ohm at res_typ | `RLOAD` |
| swing | 300 mV single-ended peak-to-peak (600 mV differential p-p), accepted 240 .. 360 mV at tt and ss | `SWING`, `SWING_RANGE` |
| output common mode | VDD - SWING/2 (1.05 V at tt) | `CML_VCM_DROP` |
| CML output load | 50 fF per output: on-chip wire plus the next stage's input; no 100-ohm termination (off-chip drivers are outside the column) | `CML_LOAD` |
| CLK load of `nutile_clkdrv_20` | 8 x (32 fF flip-flop CLK pin + 8.1 fF wiring per slice) + 9.2 fF wiring in the head rows = 330 fF; the pin is the largest charge drawn per CLK edge over every state by the Magic-extracted flip-flop, the Liberty's CLK capacitance (typ 32.16 fF, slow 31.70 fF since MN2 is 3.52u; 31.25 / 30.81 fF before; the falling edge 26.2 fF typ: MN2 passes CLK into the pulse node), the wiring the CLK net of the extracted columns (below) | `CLK_PIN_C`, `CLK_WIRE_SLICE`, `CLK_WIRE_HEAD`, `CLK_LOAD` |
| bench input edges | 50 ps (0-100 %) | `INPUT_EDGE` |
| target rate | 2.5 Gb/s (the CML cells' edge benches run at it); searched rates `RATES` | `TARGET_RATE` |
| claimed slice rate | 1 Gb/s tt, 0.5 Gb/s ss: the post-extraction chain with the slice's own flip-flop, guard rings in it (reports/cml.md; 1.5 and 1 Gb/s without the rings); the flip-flop limits it | `SLICE_RATE` |
| clock phase at the column input | CKP rising edge 0.15 UI after each data bit starts (the CDR's job); the clock path is ~0.2 UI slower than the data path, see "Clock phase" below | `CLK_PHASE` |
| eye criterion | |OUTP-OUTN| >= SWING/2 with the right sign over >= 0.4 UI, no bit error | `EYE_HEIGHT`, `EYE_WIDTH` |

## Resistor

`rppd` (p+ poly, silicide-blocked, 260 ohm/sq at res_typ, 234/286 at bcs/wcs; min w = min l =
0.5 um, *kit* `sg13g2_tech.json`). `rsil` (7 ohm/sq) would need ~140 squares for the driver's
1 kohm and ~390 for the converters' 2.7 kohm; rppd needs 3.6 and 10.4, and its tc1 (170 ppm/K)
is small. The driver's loads are w=1u l=3.6u (300 uA through 1 um); the converters' are w=0.5u
l=5.2u (at most 150 uA through the 0.5 um minimum width). Netlist form, accepted by both the kit's LVS
reader (3-terminal poly form `R n1 n2 sub model params`, rewritten by `custom_reader.lvs` to
`MODEL=rppd`; compared parameters w, l, ps, b) and ngspice after `nutile.netlists.to_ngspice`
(becomes the kit subckt call `XR.. a b VSS rppd w=.. l=..`):

    RLP VDD OUTP VSS rppd w=1.00u l=3.60u

## Cells

| cell | ports | circuit |
|---|---|---|
| `nutile_cml2cmos_1` | INP INN OUT BIAS VDD VSS | two stages ("Converters" below): the CML input stage, an nMOS pair (2u) on rppd loads (2.7 kohm), tail 9 units; an nMOS pair (2u) on a pMOS mirror (2u) into one node, tail 6 units; two inverters (0.7u/1.5u, 1u/2u) into the flip-flop's D |
| `nutile_cml_clkentry` | CKP CKN CLK BIAS VDD VSS | the same two stages, input pair 3u, mirror 3u, then two inverters (1u/2.8u, 4u/6u); its CLK drives only `nutile_clkdrv_20` |
| `nutile_clkdrv_20` | A X VDD VSS | CMOS clock driver: two inverters, inv_4 sizes then 12.8u/17.6u (20 x nutile_inv_1), into `CLK_LOAD`; Verilog model `nutile/cells/nutile_clkdrv_20.v` (X = A), matched on its Magic extraction at tt and ss by nutile.verify.simcheck (tests/test_cml_layout.py; a copy with its output inverted fails) |
| `nutile_cmos2cml_1` | A AN OUTP OUTN BIAS VDD VSS | NMOS switch pair, unit-mirror tail, rppd loads; A/AN from flop Q/Q_N |
| `nutile_cml_bias` | IREF BIAS VDD VSS | 3 diode units, RC filter (rppd 5 k + 2 nmos caps) on BIAS |
| `nutile_endcap` | VDD VSS | tap strips, tie-high/tie-low pair and MOS decap (45 + 45 fingers) |

Measured values: `reports/cml.md` (`make cml-report`).

## Converters

`nutile_cml2cmos_1` (data) and `nutile_cml_clkentry` (clock) are MOS CML-to-CMOS converters on
`sg13_lv_nmos` and `sg13_lv_pmos` at 1.2 V with rppd loads, in two stages, every tail a count of
BIAS mirror units:

1. the CML input stage: an nMOS pair on two rppd loads (w=0.5u l=5.2u, 2.7 kohm), tail 9 units
   (150 uA): a limiting amplifier whose outputs S1N/S1P swing tail x load ~ 400 mV single-ended
   below VDD, at low impedance;
2. the conversion to one node: an nMOS pair on a pMOS current mirror (tail 6 units, 100 uA) into
   Y, which rests near the trip point of the first inverter; two inverters give full CMOS levels.

Stated figures (`nutile/column/spec.py`), judged at tt and ss on the schematic and on the Magic
extraction by `nutile.bench.cml.converter_misses` (tests/test_cml_schematic.py,
tests/test_cml_layout.py) and, from `reports/cml.md`, by `nutile targets` (a figure not met is a
row of the list):

| figure | accepted | why | name |
|---|---|---|---|
| internal swing, S1P and S1N each, single-ended | 300 .. 500 mV | at least what switches stage 2's whole tail at ss (~250 mV), at most what keeps stage 2's tail unit saturated at ss (the low level VDD - swing) | `RX_SWING_RANGE` |
| large-signal gain (output 10-90 % over the differential input) | >= 200 V/V | the 600 mV differential CML input is then over 100x what full CMOS levels need | `RX_GAIN_MIN` |
| tail current (both stages) | 250 uA +-20 % | the units counted (9 + 6) at IREF = 50 uA | `TAIL_UNITS`, `RX_STAGE_UNITS`, `TAIL_TOL` |
| input common-mode range (+-SWING differential resolved) | from VDD - 0.25 V to VDD - 0.05 V at least | the column's own CML common mode (VDD - SWING/2) +-0.1 V of supply difference between a far driver and this receiver | `RX_CM_DROP` |
| output duty | 45 .. 55 %: data OUT with 1010 at 2.5 Gb/s; clock entry, the clock path's X (through `nutile_clkdrv_20` into `CLK_LOAD`) at the 1.25 GHz clock | the duty-cycle distortion eats into the flip-flop's setup and hold windows | `DUTY_RANGE` |
| clock path edges (clock entry) | 10-90 % rise and fall <= 250 ps, judged after extraction | the pulse window opens when CLK passes MN2 | `CLK_EDGE_MAX` |

`dc_common_mode` sweeps the input common mode from VDD - 1.0 V to VDD + 0.1 V; the range's top
is that sweep's top (inputs above VDD are not a CML level), so the report gives -0.100 there.
Measured: `reports/cml.md` (`make cml-report`; the converter tables hold every figure, pre-layout
and post-extraction). The clock path's duty after extraction at tt is above 55 % (a row of
`nutile targets`): across tt and ss its duty moves by ~8 points, since the mirror-loaded stage's
rise and fall on Y do not scale alike with the corner; no sizing of the inverters after it and of
the pMOS mirror (22 variants, each laid out, extracted and run at tt and ss by a scratch script on
2026-12-18, not kept) put tt and ss, schematic and extraction, all within 45 .. 55 %. The chosen one
(mirror 3u, inverters 1u/2.8u and 4u/6u) misses at one point only, by 0.2 % at tt after extraction.

Why two stages: the specification asks for rppd or rsil loads. A resistor-loaded pair alone gives
a CML-level output (its common mode VDD - swing/2, its swing a fraction of VDD), which no CMOS
gate takes to full levels at every corner; the second stage converts it to one node that an
inverter can take. The input stage sets the swing that stage 2 sees (tail x rppd, independent of
the input's own amplitude) and the common-mode range (its tail sits low, so the input may fall to
~VDD - 0.6 V at ss).

### Side by side with the mirror-loaded converter

The mirror-loaded converter (an nMOS pair on a pMOS current mirror into one node, two inverters;
`nutile_cml2cmos_1` until 2026-12-18) is no library cell any more: it would stay only if signed
off like every cell. Its schematic is kept as the comparison design
(`nutile/bench/cmp_cml2cmos_mirror.spice`); `make converter-report` lays it out with the same
engine, extracts both and runs both in the same extracted slice chain (`reports/converters.md`,
which names its command and commit):

| converter | corner | sites | tail current [uA] | supply current, 2.5 Gb/s [uA] | delay [ps] | DCD [ps] | duty [%] | highest chain rate |
|---|---|---|---|---|---|---|---|---|
| resistor-loaded (nutile_cml2cmos_1) | tt | 80 | 229 | 264 | 262.1 | 29.7 | 53.7 | 1 Gb/s |
| resistor-loaded (nutile_cml2cmos_1) | ss | 80 | 204 | 231 | 344.9 | 14.5 | 48.2 | 0.5 Gb/s |
| mirror-loaded (cmp_cml2cmos_mirror) | tt | 62 | 183 | 221 | 207.3 | 3.4 | 50.4 | 1 Gb/s |
| mirror-loaded (cmp_cml2cmos_mirror) | ss | 62 | 163 | 190 | 286.7 | 49.7 | 43.8 | 0.5 Gb/s |

(`make converter-report` at commit 9414889, 2026-12-20, the flip-flop with its guard rings in the
chain; reports/converters.md. At 2a7dcef, with the ring-less flip-flop, both chains reached 1.5
Gb/s at tt and 1 Gb/s at ss; at 441d4b6 1.25 and 1 Gb/s: the chain rate is the flip-flop's.)

What the resistor-loaded input stage costs: 18 more sites (80 against 62), ~25 % more current
(3 more tail units), ~55 ps more delay at tt and ss (stage 1's 2.7 kohm loads charge the wiring
of S1N/S1P, ~10 fF each after extraction, and the wires they couple to). What it buys: a defined
internal swing and common-mode range set by a resistor and a tail, the duty inside 45 .. 55 % at
ss (the mirror-loaded converter is at 43.8 %), and a systematic offset of 11.8 mV at tt after
extraction (reports/cml.md) where the mirror-loaded converter had 21.8 mV (reports/cml.md as
committed at 1f8a428). Both reach the same chain rate, which the flip-flop limits (reports/cml.md).

## Measured against this page (2026-12-16, converters 2026-12-18)

Leaf widths (`nutile cells`, JSON `width_sites`) against the 94-site pitch:

| leaf | sites | row |
|---|---|---|
| nutile_cgcpeff_1 | 62 | flip-flop |
| nutile_cml2cmos_1 | 80 (62 mirror-loaded, until 2026-12-18) | converter |
| nutile_cmos2cml_1 | 66 | driver |
| nutile_cml_clkentry | 88 (94 mirror-loaded, until 2026-12-18) | head |
| nutile_cml_bias | 28 | head |
| nutile_clkdrv_20 | 50 | head |
| nutile_endcap | 94 (the decap sized to fill `SLICE_SITES`; a test checks the width) | both ends |

The converter, driver and clock entry grew (56, 58, 88 sites before) when their matched pairs
became common-centroid blocks with end dummies (docs/cml-layout.md, "Matched pairs"), and the
column with them: 88 sites until then.

Until 2026-12-16 this page specified two rows of 64 sites, which the CML leaves never fit (the
converter and driver, 114 sites together, cannot share a row); the page now states the pitch the
column is built on. Each leaf sits inside the width where CP-SAT puts it (shortest vertical links
converter OUT -> flop D, flop Q/QN -> driver A/AN). Wiring, column schematic and column LVS:
see "Column wiring" below.

## Column wiring

`nutile/column/route.py` (called by `compose`, wire=True) wires the tiled column above the leaves,
which use Metal1..Metal3 only; the column schematic is `nutile/column/schematic.py`
(`.subckt nutile_column_N<n>`, ports DINP<k> DINN<k> DOUTP<k> DOUTN<k> written `DINP0` .., then
CKP CKN IREF ENABLE VDD VSS; the leaf pin -> column net table `pin_nets` is read by both the
schematic and the router).

| layer | use | grid |
|---|---|---|
| Metal4 | horizontal stubs, one per terminal, from its access stack to its net's trunk; port stubs from the left edge | tracks every 0.42 um from the column origin (= the cells' Metal1 track grid, 9 per row; rails on tracks 0, 9, ..) |
| Metal5 | one vertical trunk per net (BIAS, CLK, ENABLE, supplies, and the slice-local nets D<k>, Q<k>, QN<k>, ports) | columns at the site centres, 0.48 um pitch |
| Via1/Metal2/Via2/Metal3/Via3 | pin access stack on a pin's Metal1 (or Via2+Metal3 pad on the net's own Metal2, or Via3 on its own Metal3) | Metal2/Metal3 pads 0.72 x 0.20 along the track, else 0.39 square, else 0.20 x 0.72 across; Metal2 may strap the Via1 track to another track of the row |

Every rail is a terminal of VSS (even rails) or VDD (odd rails); each supply trunk joins all of
them. Ports: Metal4 stub from x = 0, Metal4.pin (50/2) 0.48 um long and a Metal4.text (50/25)
label; the kit LVS takes them as the top circuit's pins (checked in the extracted netlist).

Access points are filtered geometrically (pads clear other-net leaf Metal2/Metal3 by Mn.b, or
join the own net's metal without a new width/space error; vias clear leaf vias by Vn.b/V1.b;
Via1 enclosure in Metal1 by the pin or a Metal1 pad clearing other Metal1 by M1.b). CP-SAT picks
one access point per terminal and one column per net: stub and trunk intervals NoOverlap per
track/column (widened by half the space; pads off their track reserve the tracks they reach),
objective total wire length.

The model is solved in row groups, bottom to top: the head rows (end-cap, bias, clock entry), then
one group per data slice (the top end-cap joins the last). First a small CP-SAT model gives every
net that reaches more than one group (VDD, VSS, BIAS, CLK, ENABLE) its own trunk column, close to
its terminals' access points; those columns are reserved over the whole height. Then each group
is one model of the kind above over its own terminals, with the Metal4 intervals (stubs, pads) and
Metal5 intervals (trunks of slice-local nets) of the groups routed before it as fixed intervals in
the same NoOverlap constraints, so the union obeys every constraint of the flat model. A group
whose model is identical (access points shifted in y, the same occupied neighbourhood, the same
fixed trunks, local net names in order) to one already solved repeats its answer shifted; slices
alternate mirroring, so slices 2, 3, ... repeat slices 0 and 1 once the neighbourhood repeats.

Measured 2026-12-16 (one CP-SAT worker, deterministic limit 20 per model; the command and commit
of that run were not recorded, so these are no current figures: `make bench` measures them again):
N = 1 in 6.6 s (the same GDS as the flat model, which took 36 s), N = 8 in 27 s with every model
OPTIMAL (the flat model of N = 4 was FEASIBLE after about 290 s in an earlier run). Pin-access geometry is computed in a window around each pin, so
it grows linearly with N. Kit DRC, LVS, spacing and LEF per N: reports/column.md.

## CLK load measured on the wired column (2026-12-16)

Magic extraction of the flattened column (`nutile.bench.column_tran.extract`), every capacitance
on the CLK net, the output X of `nutile_clkdrv_20` (Metal5 trunk, Metal4 stubs, access stacks,
the driver's output wiring, each flop's own CLK wiring, couplings); gate and junction capacitance
are in the device models, not here:

| N | CLK net capacitance |
|---|---|
| 1 | 17.3 fF |
| 4 | 41.6 fF |
| 8 | 73.8 fF |

That is 8.1 fF per slice and 9.2 fF in the head rows (`CLK_WIRE_SLICE`, `CLK_WIRE_HEAD`), on the
94-site column. The previous column (88 sites, CLK driven by the clock entry's own 4u/6u output
stage) measured 11.9 / 36.9 / 69.6 fF, 8.2 fF per slice; there the N = 8 column decoded every bit
at the claimed rates but its eye was 0.02 UI at tt and 0.38 UI at ss, because the CGCPEFF's pulse
window opens only when CLK is high enough for MN2 to pass it, and a slow CLK edge shortens it. The
clock-entry slice therefore has a second row, `nutile_clkdrv_20` (drive 20), which takes CLKE
from the clock entry and drives CLK: into `CLK_LOAD` (330 fF since `CLK_PIN_C` is the flip-flop's
largest CLK charge over its states, 32 fF) its edges are 10-90 % 151.8 / 126.0 ps (tt) and
232.9 / 209.4 ps (ss) after extraction (reports/cml.md, `make cml-report`, its provenance names
the commit; `CLK_EDGE_MAX` = 250 ps, a CI test on the extraction). The schematic's ss rise is past
250 ps (255.0 ps into the 322 fF of 31 fF pins); the limit is judged after extraction only. Into
322 fF they were 149.0 / 124.2 ps (tt) and 228.8 / 205.3 ps (ss); with the 266 fF of 24 fF pins
129.1 / 111.1 ps (tt) and 200.1 / 178.1 ps (ss).

The N = 8 column, extracted, at the slice's claimed rates (reports/column.md, `make column-report`
made at 80c4274 on the 94-site flip-flop with its guard rings, 1016 bits, clock phase
`CLK_PHASE`): 1 Gb/s tt, 0 errors, eye 0.69 UI; 0.5 Gb/s ss, 0 errors, eye 0.90 UI; both pass
(0.4 UI needed). 1.25 Gb/s tt and 0.75 Gb/s ss fail, as the slice's own chain does (reports/cml.md,
`spec.SLICE_RATE`): the flip-flop sets the rate, not the column. (As committed at 2e26ed7, on the 70-site
ring-less flip-flop: 1.25 Gb/s tt eye 0.85 UI, 1 Gb/s ss eye 0.83 UI, and one step higher, 1.5 Gb/s
tt and 1.25 Gb/s ss; made at 79d48fa: 1.25 Gb/s tt eye 0.65 UI, 1 Gb/s ss eye 0.77 UI; with the
mirror-loaded converters, at 5150bad, the eyes were 0.46 and 0.72 UI; the ss claim was 0.75 Gb/s
before the flip-flop was routed under the rail keep-out.)

## Clock phase

The column samples each input bit where the CKP rising edge falls in it (the CDR outside the
column places it). The clock path (CML clock entry, then the clock driver into `CLK_LOAD`) is
slower than the data path (converter into one D pin) by about 0.3 UI at the claimed rates, and the
CGCPEFF's capture window follows the CLK edge; with the CKP edge at the bit centre the window
reaches into the next bit. `CLK_PHASE` = 0.15 UI after the bit starts. Measured on the extracted
N = 8 column at the claimed rates (reports/column.md made at 80c4274, `make column-report`, 63 bits
per output; the 94-site flip-flop with its guard rings, the converters with their rppd input stage):

| corner | passing phases [UI] | failing phases [UI] |
|---|---|---|
| tt, 1 Gb/s | 0.1 .. 0.3, 0.7 .. 0.9 | 0.4, 0.5 (0 errors, eye under 0.4 UI), 0.6 (4 errors) |
| ss, 0.5 Gb/s | 0.1 .. 0.5 | 0.6 (eye 0.17 UI) .. 0.9 |

0.15 lies in both passing ranges, 0.25 UI from the tt failure and 0.45 UI from the ss failure. (As
committed at 2e26ed7, the ring-less flip-flop at 1.25 / 1 Gb/s: tt passed 0.1 .. 0.4 and 0.6 .. 0.9, ss 0.1 ..
0.3 and 0.7 .. 0.9. In the report before, made at 79d48fa: tt passed 0.1 .. 0.2 and 0.7 .. 0.9,
failing 0.3 .. 0.6, ss 0.1 .. 0.3 and 0.7 .. 0.9. With the mirror-loaded converters, made at
5150bad: the same at tt, ss passing 0.1 .. 0.3, 0.8, 0.9. With the 62-site flip-flop before MZS,
made at a37e978: tt passed 0.1 .. 0.3 and ss at 1 Gb/s 0.1 .. 0.2;
at the ss claim of 0.75 Gb/s before that, ss passed 0.1 .. 0.4.)
