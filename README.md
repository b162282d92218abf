# nutile

Solver-placed, radiation-aware retiming cells for the IHP SG13G2 130 nm open PDK: transistor
netlists in, DRC- and LVS-clean GDS out, placed and routed by OR-Tools CP-SAT on the kit's own
rule values, signed off with the kit's DRC and LVS decks, Magic extraction and ngspice.

## Set-up (a machine with the tools below and `PDK_ROOT` pointing at the kit)

```sh
make          # build the default job: every cell, then the N=4 column (build/column), DRC+LVS
make test     # rebuild every cell from source and run every check (pytest, one worker per core)
```

Both create `.venv` (`python3`, 3.11 or newer with venv, and the packages nutile imports, from
PyPI: klayout, ortools, numpy, pytest, pytest-xdist, matplotlib) on first use. Tools, each checked before CI's
tests by `.ci/check-tools` (one line per missing item): ngspice, magic, klayout, iverilog, vvp,
yosys, openroad, sta, patch, git, make, time (`/usr/bin/time`: OpenROAD-flow-scripts runs each
step under it); `$FLOW_HOME` (OpenROAD-flow-scripts' `flow` folder, with its ihp-sg13g2 platform);
`$PDK_ROOT` holding `ihp-sg13g2` with every file nutile reads (`nutile.pdk.KIT_FILES`);
`$PYTHON_EXE`, when set, with the klayout module. `.ci/run` runs with `HOME` set to a fresh empty
folder, first `apt-get install`s the Debian packages among these that are missing
(`.ci/install-debian`: patch, git, make, time; python3-venv for a Debian python3), then the check,
then `make test`, then prints `nutile targets`.
`PDK_ROOT` defaults to `/opt/pdk`; the kit's `run_drc.py`/`run_lvs.py` run under `$PYTHON_EXE`
when set (the tools' Python), else under the venv's.
The second extractor, klayout-pex, is served for Python 3.12 only: the first bench or test that
needs it creates `build/kpex-venv` from the Python 3.12 that `nutile/tools/findpy.py` finds
(`$NUTILE_PYTHON312` if set, else `python3.12` on PATH, pyenv's versions, /usr/local/bin,
/usr/bin, /opt; each candidate run to confirm it) and installs `klayout-pex==0.6.12` there.

## What is not yet met or built: `nutile targets`

`.venv/bin/nutile targets` prints one list: every figure not yet met (the specification's value,
the value measured, read from the committed report or view that holds it, the command that
measures it and the document that explains it) and every cell, feature and fault of the mission
not yet built (`nutile/targets.py`). CI prints it at the end of every run, passing or failing.
A figure leaves the list by itself when its report shows it met; a row whose cell is signed off
or whose artefact exists is an error until the row is removed; a report whose own verdict
contradicts its numbers is an error. The version carries `.dev` while the list holds a row (no
release before it is empty).

Every generated report (`reports/*.md` but the two time logs `ci-time.md` and `char-time.md`)
ends with its provenance: the command and commit that made it and one sha256 over its sources
(the code its generator runs, by syntax tree, and the schematics) and inputs (committed views, the
kit's files, the flow's platform for the block); CI fails a report whose sources changed since
(`nutile/provenance.py`, `python -m nutile.provenance` says which are stale and why).

## What is built, and how

```
nutile/tech/      layer map (from the kit's sg13g2.lyp), rule table (from the kit's DRC JSON,
                  names as there: M1_b = DRM rule M1.b), site and pitches (from the kit's LEF),
                  the row template every row cell is drawn on (row.py) and the guard rings on it (guard.py)
nutile/netlists/  schematics written as source, never derived from the layout (CDL-style .spice): the LVS reference and the
                  pre-layout simulation netlist; parse.py reads them for the solvers
nutile/solve/     place.py: CP-SAT placement; route.py: CP-SAT routing; maze.py: the
                  negotiated-congestion start for large cells; terminals.py: geometry for both
nutile/draw/      klayout.db drawing of a placed, routed cell (guard.py: its guard rings);
                  deterministic GDS writing
nutile/cells/     the cell list, the build of one cell, Verilog models, reports/cells.md
nutile/verify/    DRC, LVS, Magic and klayout-pex extraction, functional check (ngspice vs iverilog),
                  abutment arrays, the sign-off of every cell
nutile/bench/     ngspice benches (corners, arcs; the flip-flop and CML benches)
```

**Row template** (`nutile/tech/row.py`): 3.78 um tall (the kit's CoreSite), whole 0.48 um sites
wide; Metal1 rails 0.44 um centred on the bottom (VSS) and top (VDD) edges like the kit's
cells; a ptap strip under VSS and an ntap strip under VDD in every cell (tapped cells: no tap
cell needed, LU.b holds in any row); NWell from the row's mid line. Devices sit on one column
grid at x = c * 0.48 um (the kit's Metal2 track grid), gates and source/drain contacts
alternating; Metal1 tracks at y = k * 0.42 um. Every derived number (where the nMOS start, the
widest finger, …) is computed from the rule values, not typed.

**Rail keep-out** (`nutile/tech/powergrid.py`): OpenROAD-flow-scripts' ihp-sg13g2 power grid drops
a via stack (Metal1 to TopMetal1) on a rail wherever a strap crosses it. Its pad on each upper
metal reaches cut/2 + the via rule's enclosure across the rail from the rail's centre line, read
from the platform's `pdn.tcl` (follow-pin width, the layers it connects) and tech LEF (GENERATE
via rules, each metal's direction): 0.145 um on Metal2, 0.100 um on Metal3. A cell's Metal2 and
Metal3 stay M2.b / M3.b beyond that, 0.355 and 0.310 um from the rail's centre line, so the
router has Metal2 nodes on tracks 2..7 and Metal3 nodes on tracks 1..8. Building a cell therefore
needs `FLOW_HOME` (the band is read there).

**Placement** (`place.py`): devices are folded into fingers that fit a row, fingers of both rows
that share a gate net are paired into gate columns, and CP-SAT chooses the column order (a
circuit constraint) and every finger's source/drain flip. Neighbours share diffusion where the
touching terminals carry one net; otherwise a diffusion break costs two grid columns. Width comes
first, lexicographically: a width stage minimises the breaks alone (the flip-flop's proves its
optimum, no break, within a second), then an order stage keeps that width, starts from the width
stage's answer and minimises net spans (weighted per net, `NET_WEIGHTS`) less, for flip-flops,
the distance between storage-node pairs. A width limit that cannot be met is reported as
INFEASIBLE with the failing constraint.

**Guard rings** (`nutile/tech/guard.py`, `place.py`'s ring stage, `nutile/draw/guard.py`): a p ring
is p+ tie (Activ under pSD, outside NWell) around nMOS fingers, an n ring n+ tie in NWell around
pMOS fingers: the row's tap strip, two tie columns and a bar across the row's middle, one Activ
polygon with the strip. No gate poly crosses a ring: in a ringed column each row has its own gate
contact, the ringed row's just inside the bar; the bar costs the other row (its finger at most
0.55 um there, its contact a track further out) and moves the well edge past the bar (NW.f,
NW.e); a tie column stands in a slot of six grid columns. Every number is derived from the rule
values (`guard()`). A block merges two rows' NWells across a shared VDD rail and the kit's DRC
deck generates nBuLay from the merged well (`sized(-1.495um).sized(0.495um)`, square corners)
and checks it (NBL.a, NBL.b): where a raised well edge and a neighbour's high well edge leave less
than 2 x 1.495 um between them, even across a diagonal, the generated layer is cut and its pieces
stand closer than NBL.b. `nutile.verify.nbl` bounds the highest well lower edge a cell may have
so that the merged well stays 2 NW_NBL + NBL.a = 3.0 um across beside the kit's highest well
edge (2.215 um above VSS, its flip-flops' notch, measured on the kit's library) and beside
another ringed cell: 2.28 um above VSS. The p ring's bar therefore sits just above the ringed
nMOS gate contact, which stays off the track grid where the row's widest finger needs it (1.58 um;
its Metal1 pad covers tracks 3 and 4), and the bar is 0.24 um tall (the tie columns and the n
ring's bar 0.30 um, as the strip), leaving the well edge at 2.28 um (it was 2.44 um with a 0.30 um
bar over a contact on track 4, and the cell broke NBL.b between kit rows). The placement chooses
the rings in a third CP-SAT stage that keeps the order stage's order and flips: which columns each
kind of ring encloses, where tie columns go, trading width and net spans in grid columns (the
first stage's weights) against the sensitive pairs it separates (each worth five breaks). The
flip-flop's sensitive pairs (`RING_PAIRS` in `nutile/cells/library.py`): in the nMOS row (X, QI),
(X, QBI), (QI, QBI); in the pMOS row (QI, QBI). A strike's charge is collected by n+ diffusions in
the p-well and p+ ones in the NWell, so charge is shared within a row. X has the lowest critical
charge of reports/seu.md (in the pulse window, with D just changed) and is precharged high: only its n+ diffusion
moves it the harmful way (X falling turns MP2 on and sets QI), and an n+ strike shared with QBI
(pulled low, the keeper lets QI rise) or QI pushes the same way; QI and QBI hold either value, so
they are sensitive in both rows. A pair counts as separated when no ring holds diffusion of both
nets and they are not both outside every ring. The placement claims each ring's nets, least width
and gap (`nutile/cells/rings.py`); sign-off measures them on the GDS (`nutile.verify.rings`) and
fails unless they are equal to the nm. A lumped current pulse (`make seu`) does not model charge
sharing, so a ring's benefit is stated as geometry (enclosure, separation) only.
`make cells` builds the flip-flop **with** rings: 94 sites (the column's pitch; 70 for the same
order without rings), three rings (a p ring around X's nMOS, one around QI's, an n ring around
QBI's pMOS) separate all four sensitive pairs, the rings measure as claimed, and it is clean in
the kit's DRC and LVS, captures at tt and ss after extraction and is clean between rows of kit
cells (reports/rings.md; `tests/test_guard_rings.py` also cuts a copy's well one grid past the kit
side's limit and the kit's DRC then flags NBL.b there).

The rings cost speed. The 68-site ring-less cell before passed the extracted function check at ss
with 7 ps to spare, and +2 fF on any of X, QI, QBI, Z, CKB, CK0 or CK1 failed it (`python -m
nutile.bench.ff_margin`); four devices were resized (MD1N, MN1, MN2, MI2N), X, QBI and QI weigh
more in placement and routing, and the placement solves width first (docs/cgcpeff.md, "Guard
rings", with every variant tried). With its rings the cell `make cells` builds has 72.5 ps to
spare at ss (+2 fF on X leaves 34.6 ps, +4 fF fails); without them it had 162.8 ps. The extracted
slice chain with it passes 1 Gb/s at tt and 0.5 Gb/s at ss (the ring-less cell: 1.5 and 1 Gb/s;
reports/cml.md, `spec.SLICE_RATE`), and its critical charge at X with the clock high at ss rose
(4.79 fC, was 3.91, by the single-time bench since replaced; docs/cgcpeff.md). Making the ringed
cell faster is the next work.

**Routing** (`route.py`): Metal1 (horizontal, vertical jogs at a cost), Metal2 (vertical) and, for
the flip-flop and the CML leaves, Metal3 (horizontal, vertical jogs at a cost: they reach the
outer tracks that Metal2 loses to the rail keep-out) on the column x track grid, Via1/Via2 at
nodes; each net a single-commodity flow (connected by construction); one net per node; upper-layer
end caps of two nets never adjacent. A cell may weigh the wire of nets whose capacitance it cannot
afford (`ROUTE_WEIGHTS` in `nutile/cells/library.py`). Each net's flow hangs on an assumption
literal, so an unroutable cell names its nets. Cells with more than six nets get a complete start
from negotiated-congestion maze routing (`maze.py`, at most 400 iterations), which CP-SAT first
checks against every constraint and then tries to improve; the JSON says which model's answer was
used.

Every model reports status (OPTIMAL / FEASIBLE / INFEASIBLE), objective, bound and wall time in
`build/cells/<cell>.json`; anything but OPTIMAL/FEASIBLE is an error and nothing is written.
reports/cells.md writes OPTIMAL only where the objective equals the bound (a record that says
OPTIMAL otherwise is refused, `nutile.cells.report.optimality_problems`, tested on every built cell
and on planted records), and a model that stopped FEASIBLE with its objective and bound; each such
gap is a row of `nutile targets`. A placement solved in stages is OPTIMAL only when every stage
is; otherwise reports/cells.md gives the first stage that is not (`nutile.solve.place.summary`;
every stage is in the build record's `place_stages`, and reports/cells.md, "Guard rings", lists
them for every cell with sensitive pairs). The
flip-flop's placement is one: its width stage is OPTIMAL, its order stage stops at its
deterministic-time limit FEASIBLE, far from its bound (reports/cells.md; with rings, the ring
stage on that order is OPTIMAL, reports/rings.md).

## Cells and their status

Figures quoted here come from the reports named beside them; each report's provenance block
names the command and the commit of the run that made it (`make report`, `make block`, ...).

| cell | status |
|---|---|
| nutile_inv_1/2/4, nand2_1, nor2_1, clkbuf_2 | signed off: DRC 0, LVS PASS, extracted sim ok at tt and ss, abut (reports/cells.md); LEF + Liberty (typ/slow/fast) in `views/`; routed in the OpenROAD block (reports/block.md) |
| nutile_cgcpeff_1 (32 devices, 94 sites, guard rings) | signed off: DRC 0, LVS PASS, spacing measured = claimed, rings measured = claimed (reports/rings.md), clean between rows of kit cells, extracted netlist captures on rising edges and holds in sleep at tt and ss, 72.5 ps before the function check's sample at ss (`python -m nutile.bench.ff_margin`, docs/cgcpeff.md); every node driven in every static state at tt/ss/ff, Z held by MZS in sleep (reports/float.md); LEF and Liberty (typ/slow/fast, leakage per state incl. sleep) in `views/`; extracted (Magic) CLK->Q 345 / 343 ps tt, 636 / 570 ps ss, highest clock rate 1.61 GHz tt, 1.07 GHz ss, area 170.55 um^2 (reports/cgcpeff.md, what limits it: docs/cgcpeff.md; without the rings, 70 sites: 304 / 317 ps tt, 540 / 524 ps ss, 1.69 / 1.08 GHz, 127.01 um^2); clean under the platform's rail via stacks at every site (`make railvia` on the ringed cell at 9414889: 168 placed cells, DRC 0; docs/cgcpeff.md) |
| nutile_cml2cmos_1, cmos2cml_1, cml_bias, cml_clkentry, clkdrv_20 | laid out by the block placer; `rppd` resistors (solver-placed in a resistor band) in the driver's loads (`nutile_cmos2cml_1`) and the bias cell's feedback (`nutile_cml_bias`); the data converter and the clock entry are two stages, an input nMOS pair on `rppd` loads (placed beside the pMOS) and an nMOS pair on a pMOS mirror into one node, then two inverters (docs/slice-spec.md, "Converters": their stated swing, gain, tail, common-mode range and duty, and a table beside the mirror-loaded converter they replaced, reports/converters.md); `nutile_clkdrv_20` is two inverters with a Verilog model, matched against it on its extraction at tt and ss: DRC 0, LVS PASS (docs/cml-layout.md); extracted DC at tt and ss in the spec; extracted chain converter -> CGCPEFF (with its guard rings) -> driver 1 Gb/s tt, 0.5 Gb/s ss (with the kit's flop instead: 2 Gb/s tt, 1.5 Gb/s ss; reports/cml.md); input pairs, pMOS mirrors and the driver switch pair placed as common-centroid A B B A blocks with dummy poly (docs/cml-layout.md); every leaf fits the column's 94-site, three-rows-per-slice pitch (docs/slice-spec.md; the widest leaf is now the clock entry, 88 sites) |
| nutile_endcap | one slice wide: tap strips drawn as the kit's ntap1 (VDD strip) and ptap1 (VSS strip), a tie-high/tie-low pair and a MOS decap whose gates hang on the ties: DRC 0, LVS PASS (a decap gate moved onto the rail is caught; the kit's deck keeps the ntap1, whose well carries the pMOS bulks, and drops the ptap1, measured in docs/slice-spec.md, "Taps and latch-up"); decap and leakage at tt and ss in the spec (reports/cml.md, docs/slice-spec.md) |

The column: `make column N=4` (the default job; any N in 1..64) tiles converter / CGCPEFF / driver
slices with the bias, clock-entry and end-cap rows, wires them by CP-SAT on Metal4/Metal5 and
then runs, on the written GDS: the kit's DRC and LVS (deep) against the column schematic composed
from the leaf schematics, the storage-node spacing of every flip-flop instance against the
solver's claim, the latch-up ties of every row (`nutile.verify.ties`: every n+/p+ diffusion within
LU.b of a tie, the end-caps' ntap1 and ptap1), and the macro LEF
(`build/column/nutile_column_N<N>.lef`, checked against the GDS).
The wiring is solved in row groups (the head rows, then one group per data slice, bottom to top),
each group's CP-SAT model holding the Metal4/Metal5 intervals of the groups below it; the shared
nets' trunk columns are chosen first. A slice whose model is identical to one already solved
repeats its answer, so N = 8 solves 6 small models (solve times per N: `make bench`, not a test;
the one flat model of the column that preceded the groups was not run at this commit). N = 1, 4, 8: DRC 0, LVS PASS, spacing measured = claimed (reports/column.md,
`make column-report`). The post-extraction PRBS7 transient of the N = 8 column (8 x 127 bits)
passes at the slice's claimed rate, 1 Gb/s at tt (eye 0.69 UI) and 0.5 Gb/s at ss (eye 0.90
UI) (`spec.SLICE_RATE`, the post-extraction chain of reports/cml.md; reports/column.md, with the
clock-phase sweep behind `spec.CLK_PHASE`); 1.25 Gb/s at tt and 0.75 Gb/s at ss fail. With the
ring-less flip-flop (reports/column.md as committed at 2e26ed7) it passed 1.5 Gb/s at tt and 1.25 Gb/s at ss.
The column's CLK is driven by `nutile_clkdrv_20`, the
clock-entry slice's second row (docs/slice-spec.md). The rate is set by the flip-flop: its
pass-transistor AND leaves the pulse at VDD - Vtn, and the CML cells alone reach 1.5 Gb/s or
more (docs/cgcpeff.md, reports/cml.md).

Benches beside the cells: `make cgcpeff-report`, `make cml-report`, `make converter-report`, `make seu`, `make window` (the flip-flop's pulse window at the column's clock and its Liberty hold at a sharp clock edge, extracted, tt/ss/ff, reports/window.md), `make rings` (the flip-flop built with guard rings beside the product, reports/rings.md) (reports/*.md).

**Critical charge** (`make seu`, `nutile/bench/seu_cycle.py`, reports/seu.md with every point in
reports/seu-cycle.json): both flip-flops, schematic and Magic extraction, tt and ss, every storage
and internal node, both stored values, struck at 32 times a period of the column's clock in the
data patterns static timing allows (D held; D changing at the Liberty hold after the edge; D
changing at the Liberty setup before every edge, both read from each cell's committed Liberty at
the bench's own pin slews by `nutile/bench/legal.py`; ENABLE high). Each strike pushes the node
towards the upset, both ways where the node lies between the rails, and the lesser charge counts.
The charge is scanned upwards on a fixed grid and only the first bracket that upsets bisected, so
a point that upsets only inside a band of charges is found; a point's search stops early only once
its runs prove it can set no figure of the report. Per node, stored value and pattern the least
over the cycle, where it falls and the fraction of the period below the kit cell's least; the
named cases (holding, window, sleep) read from the same curves; the ratio to the kit cell per case
and per pattern. Extracted, the flip-flop's least is 1.97 fC at tt and 1.88 fC at ss against the
kit's 1.41 and 1.50 (both in the setup pattern; docs/cgcpeff.md, "Critical charge over the clock
cycle"); with D changing at the Liberty hold it is below the kit's at ss (2.06 against 4.22 fC, a
row of `nutile targets`), and neither extracted netlist captures D at its own Liberty's setup at
the bench's slews (the flip-flop's miss is a row too).

**Characterisation** (`make char`, `nutile/bench/char.py`, `charseq.py`, `charrun.py`): every run of
every cell and corner goes into one process pool, the longest first. Time steps follow ngspice's
truncation-error control with a charge tolerance sized for fF nodes (`charrun.TIMING`), not a small
largest step everywhere. The flip-flop's setup and hold are found by parallel sweeps (a few
instances per run, each with its own change time, on the grid a bisection visits), and what every
instance of a deck does alike (the clock edge that writes the start state) is simulated once, on one
instance, whose node voltages the others start from. `make bench-char` prints where the time goes
(reports/char-time.md). The flip-flop's entries taken over states (each is in the Liberty's header
comment): every pin's capacitance is the largest charge per edge / VDD over the pin's states (its
`_range` the least and largest; CLK passes charge into the pulse node through MN2), D's setup and
hold the worst over the stored Q, `rise_constraint` naming D's timed transition (hold rise: a 0
captured, D rising after the edge); CLK has `min_pulse_width` (high, low) at the fastest and the
middle slew, and internal power per state where its edge changes no output; D and ENABLE have
internal power, the mean over their states.

## Commands

| command | what it does |
|---|---|
| `make column N=4` | the N-bit column from the cells: DRC, LVS, spacing, macro LEF (`nutile column -n N`) |
| `make column-report` | N = 1, 4, 8 columns and the N = 8 post-extraction transient (tt, ss) over rates and clock phase: `reports/column.md` |
| `make cells` | generate every cell (row cells, flip-flop, CML cells): `build/cells/<cell>.gds` + `.json` |
| `make signoff` | DRC, LVS, extraction and extracted simulation of every row cell and the flip-flop (parallel) |
| `make railvia` | every row cell under the platform's rail via stacks (OpenROAD pdngen with the platform's `pdn.tcl`) at every site, kit DRC, each violation with the placed cell it lies in |
| `make drc` / `make lvs` / `make pex` / `make sim` | one sign-off stage alone |
| `make report` | sign off, then write `reports/cells.md` (with the Liberty beside the kit's) |
| `make lef` / `make char` | `views/nutile.lef` (row cells) and `views/nutile_cml.lef` (CML leaves) from the GDS / `views/*.lib` from ngspice on the extractions |
| `make bench-char` | the three-corner characterisation from scratch with every ngspice run's statistics: runs, CPU s, simulated time and time points per cell, corner and kind (not a test; reports/char-time.md) |
| `make block` | the OpenROAD block of `tests/cases/block`, its DRC/LVS/STA: `reports/block.md` |
| `make cgcpeff-report` / `make cml-report` / `make converter-report` / `make seu` | the flip-flop, CML, converter comparison and SEU benches (reports/*.md) |
| `make window` | the flip-flop's pulse window at the column's clock (D at the Liberty setup) and its Liberty hold at a 40 ps clock edge, Magic extraction, tt/ss/ff (`reports/window.md`, results in `reports/window.json`) |
| `make float` | every static state of every row cell and the flip-flop (schematic and Magic extraction, tt/ss/ff) from two opposite starts, a 20 ms transient and a DC operating point each: nodes without a driver, off a rail or with a second DC solution (`reports/float.md`) |
| `make bench` | solve time per cell, then column generation time against N = 1 .. 64 (not a test) |
| `.venv/bin/python -m nutile.bench.column_tran build/column/nutile_column_N4.gds [--rate 1e9]` | one column's post-extraction PRBS7 transient at tt and ss (default: the slice's claimed rate per corner) |
| `.venv/bin/python -m nutile.bench.fmax [--gds build/cells/nutile_cgcpeff_1.gds [--extractor kpex]] [--corner ss] [--cell dfrbp]` | a flip-flop's highest clock rate (schematic, Magic or klayout-pex extraction, or the kit's dfrbp) |
| `make test` | the CI test suite (below) |
| `.venv/bin/nutile cells -o DIR [CELL …]` | the CLI behind the targets |

## What CI checks (`.ci/run` = `make test`)

- every row cell rebuilt from source; the kit's DRC (`run_drc.py --no_density`) zero errors;
- the kit's LVS against the schematic (written as source): PASS in its log *and* a matching xref
  (ports matched by name) in its lvsdb, since `run_lvs.py` exits 0 either way; a row cell's LVS
  (`nutile.verify.lvs.run_cell_lvs`) also compares, in deep mode, a wrapper that instantiates the
  cell by position in its Verilog model's port order (then VDD VSS), so a `.subckt` line with two
  ports exchanged fails; a device pair off in a parameter is named with both values;
- Magic extraction (devices + all capacitances); ngspice on it at tt (1.20 V, 25 °C) and
  ss (1.08 V, 125 °C) over a walk through every input vector, every output equal to the
  Verilog model's (iverilog) and settled within 10 % of VDD;
- an abutment array (every ordered pair of neighbours, R0 and MY, rows mirrored MX, and every
  cell between kit cells) with zero DRC errors; the same array with one placed cell damaged one
  grid past M1.b fails, every violation located in that cell and naming it (`nutile.verify.abut.locate`,
  `make abut`), and with the damage exactly at M1.b passes (`tests/test_abutment.py`);
- the platform's power grid on every row cell (`tests/test_rail_vias.py`, `make railvia`): OpenROAD's
  pdngen runs the platform's own `pdn.tcl` on a small floorplan, the via stack it drops where a
  strap crosses a rail is cut out of its DEF, and every row cell (R0 and MY, in R0 and MX rows)
  gets it on both rails at every site position: kit DRC 0 (the CML leaves too, in an array of
  their own). The stack's Metal2 and Metal3 pads equal the ones the keep-out band is derived from.
  Planted on copies, one placed nutile_nand2_1 damaged while the rest stay intact: a Metal2 or
  Metal3 bar one manufacturing grid inside its band, beside VSS or beside VDD, fails under M2.b /
  M3.b with every marker in that cell; the four bars at the band's edge pass. The stack's reader
  fails on a DEF without a strap, without the stack's Via1, cut short or empty, pdngen on a garbled
  `pdn.tcl`, and the band's reader without `FLOW_HOME`, the platform's files or a readable
  follow-pin stripe or rail connection;
- each rule of `nutile.tech.rules.USED` (the rules nutile's geometry is drawn from) one
  manufacturing grid past its value, on copies of built cells: the copy at the rule is clean in
  the kit's DRC, the copy one grid past fails under the rule's name and no unlisted other rule
  (both sides for exact sizes; `tests/test_drc_limits.py`, cases made from the table by
  `tests/drc_limits.py`). The copies run side by side, 60 um apart, in one kit DRC run per
  worker, each judged by the markers its own box holds (`tests/drc_batch.py`); one copy past its
  rule among copies at theirs fails alone, one at its rule among copies past theirs passes alone,
  and a layout that cannot be read, a marker outside every box or across two, and a run that
  cannot be read are errors (`tests/test_drc_batch.py`);
- the kit's LVS alone fails a copy with one MOS W or L, or one `rppd` length, one grid off either
  way (naming the device and parameter), and a schematic with two ports exchanged in its `.subckt`
  line (A/B of the nand2, D/ENABLE of the flip-flop), naming the ports (`tests/test_lvs_limits.py`);
- a test case that does not behave stays in its test, listed in `tests/misses.json` (what it
  should do, what it does, why) and printed by `nutile targets`; its test checks it still does
  exactly that;
- planted damage, each caught: a Metal1 space below M1.b (DRC), the input's only contact
  removed (LVS), nand2's inputs swapped (LVS), the inner node of the clock buffer cut (LVS and
  simulation);
- bad input: unknown device, width below the rule, a cell that cannot fit, no `PDK_ROOT`, a
  `PDK_ROOT` without the kit's files (`nutile.pdk.KIT_FILES`; a made-up kit `nokit` among the cases);
- same inputs give a byte-identical GDS;
- a check that cannot run fails: every tool's run is split from the reading of what it left, and
  the reader is fed damaged copies of a real run, each of which must fail with its reason named
  (`tests/test_gates_verify.py`, `test_gates_sim.py`, `test_gates_views.py`): the kit's DRC (exit
  code, crash lines and an unfinished table in the log, no / empty / truncated / non-XML report,
  a maximal-deck count that the report does not hold, exit 1 with a clean report; one crash is run
  again and written into the result as `retries`, a second fails), the kit's LVS (no or two
  `Status` lines, no / empty / garbled lvsdb, a PASS log over a non-matching cross-reference, a
  port paired with nothing), Magic and klayout-pex (no netlist, empty, no `.subckt`, no `.ends`, no
  device), the functional check (iverilog prints nothing, too few rows, `x`; every vector compared
  and counted), ngspice (non-zero exit or signal; a measurement failed, missing, `nan`, garbled,
  printed twice with different values, or asking for a time past the `.tran` stop), waveform files
  (missing, empty, a column short, cut mid-row, ending before the stop time), the storage-node
  spacing (a diffusion label missing), the LEF reader (a MACRO or PIN missing, a garbled RECT, an
  unknown statement), the Liberty reader (a table missing, a file cut anywhere, a row of the wrong
  length, a non-number), the block's STA output (a worst-slack line, an ARC section or a Delay
  line missing, `INF` slack) and its utilisation line;
- no fault switch in the product: a bug a test plants in nutile's code is a patch under
  `tests/patches/` (its first line says it is a deliberate test bug) applied by `tests/patching.py`
  to a copy of `nutile/` and run from there (the column's swapped driver connection; the pulse
  window's judge taking its least ratio for its greatest); damage to
  GDS, netlists and Liberty is done by the tests on copies (`tests/liberty_damage.py` for the
  halved delay); `tests/test_fault_machinery.py` finds no fault words in `nutile/` and checks that
  every patch says what it is and still applies without fuzz.
- before any test, `.ci/check-tools` finds every tool, folder and interpreter CI uses (one line per
  missing item; `tests/test_ci_tools.py` runs it with `FLOW_HOME` unset, `ngspice` off `PATH`, a
  partial kit and a wrong Python 3.12, each failing with its line);
- `nutile targets` (`tests/test_targets.py`): the list is made from the committed reports and
  views; planted on copies: a figure made met leaves the list, one just short of its limit stays
  (the CLK capacitance at ±9 % and ±11 %, a critical-charge ratio of 1.00 and 0.99 in either
  case), one corner or netlist failing while the others pass, a report whose own pass column or
  ratio column contradicts its numbers, a missing or garbled report, a cell row whose cell is laid
  out and signed off, a feature row whose artefact exists, a release version while rows remain; a figure
  reports/cgcpeff.md writes FAILED is a row naming each column (measured again on a copy, it leaves;
  one corner written FAILED while the other is measured lists that corner alone);
- reports do not go stale (`tests/test_provenance.py`): every generated report's provenance hash
  equals the hash of its sources and inputs now; planted on a copy: a code edit in a module a
  generator imports makes the report stale (a docstring or comment edit, or an edit elsewhere,
  does not), a changed view makes reports/cells.md stale, a missing, doubled or garbled block
  fails; `reports/cells.md` is written again from CI's own build and sign-off and must be equal
  line for line (a changed figure is caught);
- no nutile cell is a kit cell: XOR of `Activ`, `GatPoly`, `Metal1` against every cell of the kit's
  `sg13g2_stdcell.gds`, aligned on prBoundary, R0/MX/MY/R180 (`tests/test_not_kit_copy.py`; a
  planted renamed and a mirrored kit cell must be found);
- CGCPEFF: schematic function at tt/ss, sleep, Z enhancement (and each with a planted fault);
  the clock-rate bench passes at 1 GHz and fails at 6 GHz, and fails with MN1 cut from X;
  layout DRC/LVS, storage-node spacing measured = claimed (and a one-track cut caught);
  klayout-pex (2.5D, CC, in its own Python 3.12 venv under build/) on the built cell: internal nets
  named from the schematic, function and sleep at tt and ss; a non-matching schematic is refused;
- CML layouts: DRC 0 and LVS PASS per cell, the converter's swapped inputs and a cut load resistor
  caught by LVS, the extracted converter/flop/driver chain captures (and inverts with swapped inputs);
  every matched pair common-centroid (A B B A units, equal centroids) with dummy poly at both ends,
  found in the GDS (a missing dummy and an off-centre claim caught; a declared pair that is no pair
  refused); the end-cap's LVS (and a planted decap gate on the rail caught); the converters'
  stated figures (swing, gain, tail, common-mode range, duty) at tt and ss on schematic and
  extraction, each limit probed 1 % inside and past; resistors beside pMOS lie outside NWell;
- characterisation method: the setup/hold sweep lands on the bracket a bisection of the same
  interval reaches (sweep widths 1, 3, 7, 15), stops at the resolution (probed at it and just
  past it), refuses a non-monotone test and wrong bracket ends; a stimulus step inside a ramp and
  a fork inside a ramp raise; a deck that would be simulated twice is refused; on the flip-flop's
  extraction a sweep and a table row started from the shared history equal the same runs
  simulated whole; the run statistics name each run; Magic's capacitor lines come out in one order
  whatever order Magic wrote them in (two extractions of a layout give one netlist text);
- views: LEF (row cells, CML leaves) and the typ/slow/fast Liberty regenerate byte-identical, every LEF pin equals
  the GDS pin shapes (a pin moved one site is caught), PINs and OBS together hold every drawn
  Metal1, Via1, Metal2, Via2 and Metal3 shape (a cut layer, or Metal2 of the OBS, dropped from a
  macro is caught, naming the layer), one arc per cell re-simulated off-grid within
  10 % of the Liberty (a halved delay is caught), OpenSTA and OpenROAD read them;
- the column: `nutile column -n N` for N = 1, 4, 8 (in parallel): every CP-SAT model OPTIMAL or
  FEASIBLE, kit DRC 0, LVS PASS (deep) against the column schematic composed from the leaf
  schematics, every flip-flop's storage-node spacing measured = claimed, every row's ties within
  LU.b and the end-caps' ntap1/ptap1 found (a removed ptap1 or ntap1 fails naming its row; a tie
  one grid past LU.b fails), macro LEF = GDS; planted:
  a swapped routed connection (the patched copy) fails LVS, a spacing claim one track long fails, a LEF pin moved one
  track fails (the column LEF holds one PIN per supply, its Metal4 pins and Metal5 trunks); a bit
  count outside 1..64 is refused; the PRBS decoder on made-up waveforms; the
  N = 1 schematic column passes a 1 Gb/s PRBS7 run at tt (swapped data pair: no eye); the N = 8
  column extracted by Magic passes PRBS7 (8 x 31 bits) at the slice's claimed rate at tt and at ss;
- guard rings, measured (`nutile.verify.rings`): the ring around a labelled diffusion of the
  polarity it guards found on the GDS, its least width bisected to the nm and its gap exact; on
  drawn p and n rings, a ring opened by one grid, one side a grid narrower than claimed, a width or
  gap claimed a grid off, a claim around a diffusion it does not enclose and the wrong kind each
  fail, the intact rings pass (tests/test_rings.py); on the flip-flop built with rings
  (tests/test_guard_rings.py), the intact cell passes sign-off's ring check and a copy with a bar
  opened by one grid, a copy with a bar one grid thinner, a claim around a diffusion no ring
  encloses and one pair's separation claimed the other way (first and last pair) each fail; a
  record without claims and a garbled GDS fail; a small latch built with rings in both rows passes
  the kit's DRC and its ring check;
- the flip-flop's Liberty: CLK->Q at an off-grid point within 10 % (and a halved delay caught);
- the OpenROAD block: placed, CTS, routed by OpenROAD-flow-scripts; the merged GDS has 0 kit DRC
  errors and passes the kit LVS against the routed netlist; OpenSTA times every nutile arc;
- CML schematics (swing, bias, converter levels, chain capture, swapped inputs invert) and the SEU
  benches (Qcrit follows load and keeper; bisection = direct sweep on an inverter-pair latch; the
  strike-time bench's upward charge scan finds a point that upsets only inside a band of charges,
  and its verdict reads both checks of each pattern);
- the critical charge of reports/seu.md against a second bench (`tests/seu_recheck.py`, its own
  reader, least values, deck and search): the report's least values are those of
  reports/seu-cycle.json, and a fixed list of points (the least of each cell, netlist and corner;
  the least of each named case on the extracted netlists; each cell's least point upset both ways,
  each way on its own) re-simulated must agree within 10 %; copies with a charge doubled, the least
  point replaced by the greatest, the stored values exchanged, a direction exchanged, the least made
  a bracket below itself or the results cut short each fail; every least value (over strike times,
  directions, nodes and stored values) on unequal inputs in both orders; the data times of the
  patterns are the committed Liberty's at the slews written beside them (`tests/test_seu_legal.py`);
- the flip-flop's pulse window and sharp-edge hold of reports/window.md against a second bench
  (`tests/window_recheck.py`, its own reader and deck): every number of the report is
  reports/window.json's, every row re-simulated agrees (window ends within 10 % or 15 ps, the same
  capture verdicts, each node's move within 0.05 VDD), and copies with a window doubled, a capture
  or hold verdict flipped, the two D edges exchanged or a failing row called pass fail; the judges
  one step past and inside each limit of spec.py, one capture or node failing while the rest pass
  (`tests/test_window.py`);
- floating and bistable nodes (`tests/test_static_state.py`, `nutile.bench.static_state`):
  `reports/float.md` is made again from CI's own cells (every state of every row cell and the
  flip-flop, schematic and extraction, tt/ss/ff) and must be equal line for line; the verdict on
  planted numbers, each item just inside and just past its limit in one start while the other
  passes (a port 9 % / 11 % of VDD off either rail, the two starts or the two operating points
  9 % / 11 % apart in either order, the supply current ±9 % / ±11 % off its operating point's, a
  stored value lost, an output without a driver at its rail); real runs: nutile_inv_1 passes with
  both starts on one rail, nutile_nand2_1 without the pMOS of B fails in A = 1, B = 0 alone naming
  Y, the flip-flop without its keeper's MI3P loses a stored 1 naming QI; a netlist without the
  cell, truncated, with an unknown model, and a log with a value missing, doubled or not a number
  cannot be judged; `nutile targets` lists the failing states and refuses a report that leaves a
  state out, writes one twice, or passes a state with reasons; the flip-flop without its sleep
  driver MZS leaves Z undriven in sleep;
- the flip-flop's sleep and leakage per state in reports/cgcpeff.md (`tests/test_sleep.py`,
  `nutile.bench.sleep`): every figure within 10 % of its operating point and of reports/float.md's;
  planted: one figure doubled, ±9 % (passes) and ±11 % (fails), an end of 20 ms off its operating
  point, the section gone; the Liberty's `cell_leakage_power` is the mean of its 16 states (a test
  on unequal states in both orders).

`make test` runs the test files in one worker process per core (pytest-xdist, `-n $(JOBS) --dist
loadfile`: a file whole in one worker); the cells, their sign-off and the DRC limit copies are made
once for all workers (tests/conftest.py, `shared`). Run one part alone with pytest, e.g.
`.venv/bin/python -m pytest -q tests/test_damage.py`, or one cell's sign-off with `.venv/bin/nutile signoff -o build/cells nutile_nand2_1`.

## Packages

The project imports klayout, ortools (OR-Tools; its CP-SAT solver places and routes every cell and
the column), numpy, matplotlib (the SEU chart), pytest and pytest-xdist (the test files in
parallel workers); all are served by PyPI here, nothing is
substituted. klayout-pex (in its own Python 3.12 venv under build/) is the second extractor. The
kit is read where it lies under `$PDK_ROOT`; nothing of it is copied into the repo.
