# The flip-flop's pulse window and hold

`nutile_cgcpeff_1`, its Magic extraction as built (`make window`; nutile.bench.window has the benches). The window is CLK and CKB both above VDD/2 at the cell, from CLK's rise at its pin to CKB's fall. Clock: the column's (1 / spec.SLICE_RATE, ff at the tt rate: tt 1000 ps, ss 2000 ps, ff 1000 ps), CLK and D through kit inv_1 sizes, D changing at the flip-flop's Liberty setup (views/) before E1 and E2 at the run's own pin slews.

## The window

Limits (spec.py): the window at most 0.8 of CLK's high time at the pin (it ends by the delay chain, before the clock's fall), and at least 1.2 times the capture's settle time (CLK's rise to the later of QI's and QBI's VDD/2 crossings). "ended by": the earlier of CKB's and CLK's falls at the cell.

| netlist | corner | stored at E1 | edge | D edge | Liberty setup (ps) | window (ps) | CLK high (ps) | window / CLK high | settle (ps) | window / settle | ended by |
|---|---|---|---|---|---|---|---|---|---|---|---|
| extracted | tt | 0 | E1 | fall | -135 | 602 | 518 | 1.16 | 421 | 1.43 | CLK |
| extracted | tt | 0 | E2 | rise | -317 | 520 | 499 | 1.04 | lost | - | CLK |
| extracted | tt | 1 | E1 | rise | -317 | 521 | 486 | 1.07 | lost | - | CLK |
| extracted | tt | 1 | E2 | fall | -135 | 604 | 509 | 1.19 | lost | - | CLK |
| extracted | ss | 0 | E1 | fall | -249 | 1004 | 972 | 1.03 | 715 | 1.40 | CLK |
| extracted | ss | 0 | E2 | rise | -407 | 911 | 955 | 0.95 | lost | - | CKB |
| extracted | ss | 1 | E1 | rise | -407 | 916 | 957 | 0.96 | lost | - | CKB |
| extracted | ss | 1 | E2 | fall | -249 | 1007 | 967 | 1.04 | lost | - | CLK |
| extracted | ff | 0 | E1 | fall | -48 | 410 | 479 | 0.86 | 236 | 1.74 | CKB |
| extracted | ff | 0 | E2 | rise | -274 | 375 | 478 | 0.78 | lost | - | CKB |
| extracted | ff | 1 | E1 | rise | -274 | 375 | 478 | 0.79 | lost | - | CKB |
| extracted | ff | 1 | E2 | fall | -48 | 412 | 476 | 0.87 | lost | - | CKB |

## Window verdict per corner

Each corner's row is a figure of nutile targets until it passes.

| netlist | corner | window (ps) | greatest window / CLK high | least window / settle | verdict |
|---|---|---|---|---|---|
| extracted | tt | 520 .. 604 | 1.19 | - | FAIL: E1 D fall: window 602 ps > 0.8 x CLK high 518 ps; E2 D rise: window 520 ps > 0.8 x CLK high 499 ps; E2 D rise: capture lost; E1 D rise: window 521 ps > 0.8 x CLK high 486 ps; E1 D rise: capture lost; E2 D fall: window 604 ps > 0.8 x CLK high 509 ps; E2 D fall: capture lost |
| extracted | ss | 911 .. 1007 | 1.04 | - | FAIL: E1 D fall: window 1004 ps > 0.8 x CLK high 972 ps; E2 D rise: window 911 ps > 0.8 x CLK high 955 ps; E2 D rise: capture lost; E1 D rise: window 916 ps > 0.8 x CLK high 957 ps; E1 D rise: capture lost; E2 D fall: window 1007 ps > 0.8 x CLK high 967 ps; E2 D fall: capture lost |
| extracted | ff | 375 .. 412 | 0.87 | - | FAIL: E1 D fall: window 410 ps > 0.8 x CLK high 479 ps; E2 D rise: capture lost; E1 D rise: capture lost; E2 D fall: window 412 ps > 0.8 x CLK high 476 ps; E2 D fall: capture lost |

## The hold with a sharp clock edge

CLK from its source with a 40 ps ramp at the pin (no driver); D through its driver changes from the stored value at the Liberty hold after E1's CLK pin edge, read at the run's own pin slews (below the table's least slew the table is extrapolated linearly, as static timing reads it). Moved: the greatest |V - V with D held| of QI, X and Z from E1's source edge to E2's, as a fraction of VDD; the limit is 0.1 (spec.HOLD_DISTURB_MAX), and Q must not change.

| netlist | corner | stored | D edge | Liberty hold (ps) | CLK slew (ps) | captured | QI moved (VDD) | X moved (VDD) | Z moved (VDD) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| extracted | tt | 0 | rise | 412 | 24 | no | 0.232 | 0.085 | 0.126 | FAIL: QI moved 0.23 VDD, Z moved 0.13 VDD |
| extracted | tt | 1 | fall | 390 | 24 | no | 0.293 | 0.038 | 0.127 | FAIL: QI moved 0.29 VDD, Z moved 0.13 VDD |
| extracted | ss | 0 | rise | 497 | 24 | no | 0.313 | 0.451 | 0.184 | FAIL: QI moved 0.31 VDD, X moved 0.45 VDD, Z moved 0.18 VDD |
| extracted | ss | 1 | fall | 647 | 24 | no | 0.422 | 0.033 | 0.052 | FAIL: QI moved 0.42 VDD |
| extracted | ff | 0 | rise | 354 | 24 | no | 0.093 | 0.033 | 0.084 | pass |
| extracted | ff | 1 | fall | 233 | 24 | yes | 1.000 | 0.046 | 0.149 | FAIL: captured; QI moved 1.00 VDD, Z moved 0.15 VDD |

<!-- provenance: begin -->
## Provenance

Made by `make window` at commit 382be0ceb999 with uncommitted changes under nutile/, Python 3.11.
sources and inputs: sha256 e4ead9eeb37f90bf3705bb29cbfe087c8a4f35187eebaf0d381ffbdfb6caf9a6 over 401 files
(`python -m nutile.provenance reports/window.md` lists the files and checks the hash; tests/test_provenance.py fails when they changed and this report did not.)
<!-- provenance: end -->
