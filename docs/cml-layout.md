# CML cell layout

The CML cells (`nutile/cells/cml_cells.py`: `CML_CELLS`, `BUILD_ARGS`) go through the same
engine as the row cells — row template, router, drawing — with two additions: a block placer and
a resistor band. `nutile.cells.library.build(cell, outdir, **BUILD_ARGS[cell])` builds one;
`nutile.cells.cml_cells.build(cell, outdir)` is the short form. Checks: `tests/test_cml_layout.py`.

*Where the figures come from.* A figure quoted from a report (`reports/*.md`) is that report's: its provenance block names the command and the commit of the run that made it, and CI fails the report when its sources change. Figures in sections dated 2026-12-16 come from runs of that day whose commands are named beside them where given and whose commits were not recorded; they explain choices and are not current figures until a report holds them.

## Block placement (`nutile/solve/blockplace.py`)

The column placer pairs an nMOS and a pMOS finger in a gate column only when they share a gate
net. The CML cells are mostly devices that cannot pair (12..18 tail units on BIAS, the input pair,
the pMOS mirror), so the block placer orders each row on its own:

- a *block* is one device folded into fingers, or a group of devices on the same nets and size (the
  tail units, the MOS capacitors), fingers alternating source/drain so the block is one diffusion
  strip; an nMOS and a pMOS device on one gate net that fold to one finger count (an inverter)
  form one block over both rows;
- CP-SAT chooses each block's column and orientation; neighbours in a row share diffusion where
  the touching nets agree, otherwise they stand a diffusion break apart;
- objective: width first, then the columns where an nMOS block lies under a pMOS block of
  another gate net (split gate columns), then the net spans. The model has a few dozen variables
  and solves to OPTIMAL in under a second.

A **split gate column** (`terminals.is_split`, `terminals.split_pads`) carries two gate polys cut
between the rows: the nMOS contact on the middle track k (pad k-1..k), the pMOS contact Gat.b plus
two poly pads above it (pad k+1..k+2), checked against Cnt.e, Gat.b and M1.b for the column's
finger widths. Split columns close the middle Metal1 tracks, so the converters route on Metal1,
Metal2 and Metal3 (on two layers the maze start finds no legal routing for them, nor for the
driver); the bias cell routes on Metal1 and Metal2. Routing uses the
negotiated-congestion start checked by CP-SAT (`maze_from=0`), without the improvement pass
(`improve_limit=0`): on these cells the hinted joint model found nothing within 10 deterministic
seconds (~50 s wall), and the joint model without a start needed ~600 s.

## Matched pairs (`blockplace.matched_pair`, `cml_cells.MATCHED`)

Until 2026-12-16 the block placer treated the two halves of a differential pair as unrelated
blocks, and the converter's MN1 and MN2 stood ~10 um apart with the tail between them: any
gradient across the cell became input offset. Each cell now names its matched pairs
(`cml_cells.MATCHED`): the input pair, the second-stage pair and its pMOS mirror of the converter
and of the clock entry, the switch pair of the driver. A pair (one kind, w and l, exactly one shared diffusion net: the
tail, or the supply of a mirror; anything else is refused) is one block:

- each device folded into an even number of fingers (the converter's 4 um devices: 6 of 0.66 um,
  where 5 would do unmatched), ordered in units A B B A with diffusions dA c dB c dA, so both
  devices have the same centroid, each has as many fingers with the source left as right, and the
  shared net sits between every A and B finger;
- the sequence is a palindrome, so the block never flips;
- a dummy gate poly one gate pitch beyond each end, over field (no channel, no contact, not a
  device for LVS): the outer fingers then see the same poly neighbourhood as the inner ones. The
  dummy column is a diffusion break for the block's neighbours, and CP-SAT keeps every gate of the
  other row off it. The kit's deck asks for no dummies; matching does.

The build record (`build/cells/<cell>.json`, `matched_pairs`) states the finger order, every
finger's gate x, the centroids and the dummy positions; `nutile.verify.matching` checks the record
against the GDS (a real gate at every finger, dummy poly touching no Activ at both ends), and
tests/test_cml_layout.py plants a missing dummy and an off-centre claim. In the converter and the
clock entry the nMOS pair lies under the pMOS mirror, column for column.

Magic extracts the dummy poly as a node that touches no device (capacitors only, "**FLOATING");
ngspice has no DC solution for it, so the bench netlists give such nodes a 1 Tohm leak to VSS
(`nutile.verify.floating`), which keeps every coupling at the benches' rates.

Cost, measured (`make cells`, `make cml-report`, before -> after, post-extraction):

- width: converter 56 -> 62 sites, driver 58 -> 66, clock entry 88 -> 94 (and with it the column
  width, `spec.SLICE_SITES`);
- the converter's delay 187.8 -> 210.1 ps at tt, 258.7 -> 289.5 ps at ss, its gain 1058 -> 1022
  (tt): 6 fingers per device instead of 5 and the pair under the mirror put more wire on X and Y;
- unchanged: the slice's claimed rate then (1.25 Gb/s tt, 0.75 Gb/s ss, reports/cml.md; 1 Gb/s ss since the rail keep-out), the driver's
  swing (277 -> 276 mV tt) and the converter's systematic offset (21.5 -> 21.8 mV tt; that offset
  is the 5-T amplifier's single-ended output, not a mismatch, which no bench here models).

## Resistor band (`nutile/solve/resistors.py`, `nutile/draw/resistor.py`)

The upper half of the row holds the resistors, laid along x: the whole of it in the cells without
pMOS (driver, bias), beside the pMOS blocks in the converters (the input stage's loads):

- the device is the kit's `rppd` PCell (SG13_dev, `sg13g2_pycell_lib`), instantiated with the
  schematic's w and l, turned and flattened into the cell (its text label and pin shapes are not
  copied);
- each resistor is a block of the band for the same CP-SAT model (column and orientation); two
  resistors of one size that share a net (the load pair RLP/RLN) stand side by side, one pitch
  apart, the same way round;
- the band's height follows from the rules: SalBlock Sal.d above the highest gate poly the row
  may draw, and gate contacts in a band cell are held to the middle track (`gate_ok`);
- the left head's contact sits on a grid column, the right head reaches the nearest grid column
  with a Metal1 stub; a signal head is a router terminal owning the tracks it covers, a VDD head
  is strapped to the rail, and grid nodes within M1.b of a head are closed to other nets;
- the band lies in the p-substrate (the resistor's bulk is VSS in the schematic): NWell is drawn
  around the ntap strip under VDD and, in a cell with pMOS, over the pMOS blocks: the row's NWell
  less each resistor's columns, keeping only the pieces that hold pMOS Activ;
- a resistor and a pMOS block stand `resistors.pmos_gap` grid columns apart (2 for the kit's rppd
  at w=0.5u): the pMOS Activ NW.c inside an NWell edge that clears every shape of the resistor
  (tests/test_cml_layout.py checks no resistor shape in NWell and every pMOS Activ NW.c inside);
- a matched load pair stands the fewest columns apart that keeps the rules and lets both start on
  an odd grid column, as every block does (a pair of even span, the converters' 12-column
  resistors, had no placement at all before: 2026-12-18).
- No dummy resistors: the schematics have none, and the LVS compares device for device.

## Extraction

Magic extracts rppd as a subcircuit between its heads and gives the body a node of its own that
carries the coupling capacitance to the wires above it and nothing else; ngspice then has no DC
solution. `nutile/verify/pexres.py` folds every body capacitance half onto each head (the pi model
of the distributed line) and wraps the extraction in the schematic's port order for the CML
benches (`bench_subckt`).

## End-cap

`nutile_endcap` is built like the other leaves (block placer, Metal1 + Metal2): the row template's
tap strips, drawn as the kit's ntap1 and ptap1 (`kit_ties`, nutile/draw/ties.py: the recognition
layers of the kit's LVS deck; docs/slice-spec.md, "Taps and latch-up"), a tie-high/tie-low pair and
two MOS decoupling capacitors whose 45 + 45 fingers fill
one slice (`spec.SLICE_SITES`, a test checks the width). Until 2026-12-16 it was the frame alone,
and the kit's LVS, which simplifies away circuits without devices, had nothing to compare (the
test was an expected failure). With devices its LVS passes, and a planted fault (the schematic's
nMOS capacitor gate on VSS instead of HI) fails it. docs/slice-spec.md gives the reasons and the
stated DC test.

