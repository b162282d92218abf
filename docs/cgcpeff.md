# nutile_cgcpeff_1 — schematic notes

Clock-gated conditional-pulse-enhancement pulsed flip-flop, rebuilt from the prose of "Effect of
clock gating in conditional pulse enhancement flip-flop for low power …" (section 2.2, Conditional
pulse enhancement flip-flop, and section 3, Proposed design; the paper's figures are not in its
text). Schematic:
`nutile/netlists/nutile_cgcpeff_1.spice`; model: `nutile/cells/nutile_cgcpeff_1.v`; benches:
`nutile/bench/ff.py`; measured figures: `reports/cgcpeff.md`.

Ports `D CLK ENABLE Q QN VDD VSS`. Behaviour: Q takes D at a rising CLK edge while ENABLE = 0;
ENABLE = 1 holds Q (the internal clock is stopped). No reset.

*Where the figures come from.* A figure quoted from a report (`reports/*.md`) is that report's: its provenance block names the command and the commit of the run that made it, and CI fails the report when its sources change. Figures in sections dated 2026-12-16 come from runs of that day whose commands are named beside them where given and whose commits were not recorded; they explain choices and are not current figures until a report holds them.

## Nets and devices

| net | what it is | driven by |
|---|---|---|
| CK0 | NOR(CLK, ENABLE) — the paper's I1, a NOR instead of an inverter | MI1P_A, MI1P_B (series), MI1N_A, MI1N_B |
| CK1, CKB | CK0 delayed by inverters ID1, ID2; CKB is the inverted, delayed clock | MD1N/P, MD2N/P |
| Z | pulse: n-type pass-transistor AND of CLK and CKB | MN2 (gate CKB, passes CLK), MN3 (gate CLK, passes CKB), MP3; in sleep MZS (gate ENABLE, to VSS) |
| X | conditional discharge node | MP1 ‖ MP1B (pull-up), stack MN1(Z)–MN5(QBI)–MN4(D) |
| QI | storage node, Q polarity | MP2 (gate X) sets, MN6–MN8 (gates CLK, CKB, from D) clear, keeper I3 |
| QBI | inverse of QI, the paper's Qbar feedback to MN5 | I2 (MI2N/P) |
| Q, QN | outputs: Q = not QBI, QN = not QI | I4 (MI4N/P), I5 (MI5N/P) |

The *window* is the time CLK and CKB are both high after a rising edge (ENABLE = 0): the
pass-transistor AND makes Z high only then. Inside it CK0 = CK1 = 0; outside it, and in sleep,
CLK or CKB is low and CK0 or CK1 is high. Devices gated by CLK/CKB or CK0/CK1 therefore know the
window at full swing, while the paper's devices gated by the weak Z (MN1) keep their role.

How it works: at a rising CLK edge with ENABLE = 0, Z rises to a weak 1 (VDD − Vtn) for the window
(delay of I1 + ID1 + ID2). P1 (MP1 ‖ MP1B) is off inside the window. If D = 1 and QBI = 1 (Q = 0),
X discharges through MN1, MN5, MN4; X low turns on MP2 (QI rises) and MP3 (Z goes to full VDD,
which strengthens MN1: the conditional enhancement). When QI flips, QBI falls and MN5 cuts the
stack. When CKB falls the window closes: MP1B pulls X up, MP3 turns off and MN3 pulls Z to 0.
Inside the window MN6–MN8 connect QI to D, so D = 0 clears QI; D = 1 is passed too (up to
VDD − Vtn), which helps MP2 but cannot set QI alone. The keeper I3 is cut inside the window.
ENABLE = 1 keeps CK0 = CKB = 0, so Z never rises and MN1, MN6–MN8 stay off; the keeper and P1 are on.
In sleep with the clock low MN2 and MN3 are both off; MZS (not in the paper) holds Z at VSS then
(see "Static states" below).

## Choices the prose leaves open (made here)

Effects marked *(proxy)* were measured on the Magic extraction of the committed layout with one
device changed in place (width, length or gate net; diffusion scaled with the width), with
`nutile.bench.ff.function` at ss; "worst sample" is the sampled Q/QN value nearest to VDD/2
(the committed cell: 0.50 V away from VDD/2 on its own extraction, 0.45 V on the layout the
proxies used).

1. **Which pass transistor passes what.** MN3 has gate CLK and passes CKB (so MN3 ends the pulse,
   as the prose says); MN2 has gate CKB and passes CLK. MN2 does most of the charging of Z, so it
   is the wide one (2.64u): at 1.76u an extracted layout lost rising captures at ss (Q 0.37 V at
   the sample); 2.64u raised the ss plain Z height from 0.67 to 0.69 V and passed.
2. **Delay chain (ID1, ID2, 4 devices) after the NOR.** Not in the prose. The NOR alone gave a
   ~60 ps pulse at 0.6 V in SG13G2 and X did not move; the chain sets the pulse width. The NOR
   pull-down is fast (L 0.13u) and ID1 is the delay element at L 0.30u, so the window closes
   before CLK falls at ss; with ID1 at L 0.50u the window outlasted the clock high phase at ss and
   Z was left floating high into the low phase (worst sample 0.17 V *(proxy)*; a rising capture
   lost on an earlier layout).
3. **Order and gates of the stack:** X–MN1(Z)–MN5(QBI)–MN4(D)–VSS, the weak-gated device on top.
   With D = 1 and QBI = 1 before the edge the lower nodes are already at 0, so only X is
   discharged. Measured on an earlier variant of this schematic with estimated wiring caps:
   enhanced Z 0.92 V at ss with MN1 on top vs 0.77 V with MN1 at the bottom. Cost: MN1's source is the stack midpoint, so MN4 and
   MN5 must stay wide (at 0.88u rising captures were lost at ss, Q 0.0 V *(proxy)*).
4. **P1 and its gate.** SCCERFF's P1 is always on; an always-on P1 could not be beaten at ss by a
   weak-gated stack. The earlier choice (P1 gated by Z) locked up on the extracted layout: X low →
   P3 holds Z up → P1 off → X stays low. Now P1 is two pMOS in parallel, MP1 (gate CLK) and MP1B
   (gate CKB): off exactly inside the window, full strength outside it, and X recovers when CKB
   falls whatever Z does. With P1 gated by Z (one 0.30u device) the committed layout loses the
   falling capture at edge 3 at tt and ss *(proxy)*. Cost: 1 device and CLK/CKB gate load.
5. **Falling-Q path.** The prose names none. MN6 (gate CLK) and MN8 (gate CKB) in series connect D
   to QI inside the window (a full-swing window instead of the weak Z as gate). With the earlier
   single MN6 gated by Z the committed layout fails tt and ss *(proxy)*. Cost: 1 device; D drives QI
   inside the window (hold time ~ window width).
6. **Output stage and keeper.** QI/QBI with a keeper I3 whose pull-down is cut by MK1N (gate CK0)
   ‖ MK2N (gate CK1) and pull-up by MK1P (gate CLK) ‖ MK2P (gate CKB): the keeper is off inside
   the window and on outside it (QI is never dynamic, also in sleep). Measured alternatives
   *(proxy)*: pull-down cut by X instead (the earlier choice) passes with worst sample 0.28 V;
   pull-up cut by Z passes with 0.44 V; both earlier gates together 0.24 V; an ungated keeper loses
   rising captures at ss (Q 0.49 V). Q is buffered from QBI (I4) and QN from QI (I5), so QN does
   not lag Q by a stage: with QN = not Q, QN was 0.81 V at the ss sample *(proxy)*.
7. **No Z clamp.** A pull-down on Z gated by CK0 (tried against the lock-up) fights Z's rise while
   CK0 is still falling: rising captures lost at ss (Q 0.0 V) *(proxy)*. Not used; the lock-up is
   removed by choice 4 instead. What remains: after a captured 1 at ss, Z can float high into the
   low phase until CKB rises (width of the enhanced pulse ~1.7 ns at ss); MN1 is on then but MN5
   is off (QBI = 0), MN6–MN8 and P1 do not use Z, so nothing is disturbed.
8. **Pulse height reference.** Z height/width in the report: plain = a pulse with D = 0 held;
   data rise = the pulse after D went 0 → 1 with Q = 0.

## Transistor count

32 here vs the paper's 21: the same core (NOR 4, MN1–MN6, MP1–MP3, I2, I3, I4, I5 = 21) plus the
delay chain (4), the window-gated second P1 (MP1B) and falling-path device (MN8) (2), the
keeper cut (MK1N, MK2N, MK1P, MK2P: 4) and Z's sleep driver MZS (1). The paper's own split of its 21 is not in the prose.

## Sizing (SG13G2 LV, 1.2 V; engine limits W ≥ 0.30u, 0.13u ≤ L ≤ 0.50u)

Sizes were set on the Magic extraction at ss (1.08 V, 125 °C), where the pass-transistor AND
leaves Z at ~0.69 V. The row draws nMOS fingers up to 0.88u and pMOS up to 0.92u, and devices on
one gate net get the same finger count, so widths are 0.88/0.92 multiples where a device is wide;
the layout is 94 sites with its guard rings (68 before them, 62 before Z's sleep driver MZS;
the column pitch allows 94; it was 64 when most of these sizes were set). Every size is commented
in the netlist:

- MN2 3.52u (2.64u before the guard rings), MN3 0.88u (choice 1); MP3 0.90u (0.50u: enhanced Z
  1.03 V vs 1.05 V at ss);
- stack MN1 2.64u (1.76u before the guard rings), MN5/MN4 1.76u each (choice 3); MP1/MP1B 0.60u
  (0.90u lost rising captures at ss on an earlier layout, Q 0.47 V);
- MP2 1.84u (0.92u: rising captures lost at ss, Q 0.43 V *(proxy)*); MN6/MN8 0.88u (0.50u: an
  extracted layout lost falling captures at ss, Q 0.61 V);
- I2 n 1.10u (0.88u before the guard rings) / p 1.84u (p at 0.88u left Q at 0.46–0.48 V at the ss
  sample after a falling capture on an earlier layout); I4 n 0.88u / p 1.84u; I5 n 0.74u / p 1.12u
  like the kit's _1 outputs;
- keeper MI3N/P 0.30u/0.30u (weak), its cut devices 0.30u; NOR pull-up 0.60u, pull-down 0.30u;
  ID1 p 0.30u/0.30u (the delay), n 0.60u/0.13u (0.30u/0.30u before the guard rings), ID2 0.60u
  (the four changes: "Guard rings" below).

Known weaknesses: CLK→Q is slower than the kit flip-flop's (weak pulse, 3-high stack); hold time
is about the window width (D drives QI through MN6–MN8 inside it); the CLK pin drives MN2's
source (Z's charge) as well as gates. `reports/cgcpeff.md` is regenerated from the committed
netlist and layout by `make cgcpeff-report`.

## Extracted layout (2026-12-16)

The committed netlist builds (`nutile.cells.library.build`) to 62 sites, 46 fingers; DRC 0, LVS
PASS, storage-node spacing measured = claimed (`nutile.verify.signoff.signoff_cell`). On its
Magic extraction (`ff.function`, Q sampled 0.9 ns after each rising edge, 15 edges with sleep):

| corner | function | Z plain height / width | Z data-rise height / width | worst sample vs VDD/2 |
|---|---|---|---|---|
| tt (1.20 V, 25 °C) | pass | 779 mV / 467 ps | 1177 mV / 741 ps | 0.60 V |
| ss (1.08 V, 125 °C) | pass | 686 mV / 744 ps | 1053 mV / 1699 ps | 0.50 V |

Extracted wiring (Magic, cthresh 0, coupling counted on both nets): CKB 9.8 fF, QI 8.5, n1 7.9,
CLK 7.1, QBI 5.7, X 5.3, Z 3.5 fF (Z was 8.0 fF on the 27-device layout, where it also fed MN6 and
MK1P). Schematic Z heights: plain / data rise 788 / 1157 mV at tt, 700 / 1041 mV at ss; with P3's
drain cut the data-rise pulse is 78 mV *below* the plain one at tt (the enhancement test's fault).

What failed on the way (all on extracted layouts unless marked):
- The 27-device schematic (60 sites): lost captures at tt and ss (P1-by-Z lock-up, weak Z on MN6).
  Sizing only, heavier Z/X placement weights, and a CK1-gated Z clamp did not fix it (76 and 127
  sites for the wider trials).
- Window-gated P1 and falling path with a CK0-gated Z clamp and a slow NOR (two layouts, keeper
  pull-down cut by CK0/CK1 or by X): tt passed, ss lost rising captures (Q 0.0 V) and falling ones
  (Q 0.92–1.09 V); the clamp held Z down while the slow NOR output fell.
- Without the clamp and with a fast NOR, keeper cut by CK0/CK1 and CLK/CKB, MN2 1.76u: ss rising
  captures lost (Q 0.37 V at the sample). MN2 2.64u passed (k1 layout, falling Q 0.46–0.48 V:
  within 80 mV of mid), I2 p 1.84u gave the committed margin.
- MP1/MP1B and MN6/MN8 at 0.50u on one layout: falling captures lost at ss (Q 0.61 V).

## Under the platform's power grid (2026-12-18)

OpenROAD-flow-scripts' ihp-sg13g2 grid drops a via stack on the Metal1 rails wherever a TopMetal1
strap crosses them; its Metal2 pad reaches 0.145 um from the rail's centre line. The layout above
had Metal2 from 0.265 um and Metal3 from 0.320 um off the rails (tracks 1 and 8), so a block with
the flip-flop under a strap failed M2.b. The row template now keeps Metal2 0.355 um and Metal3
0.310 um from the rail's centre line (README, Rail keep-out): Metal2 loses tracks 1 and 8, Metal3
keeps them and reaches them by vertical jogs. Before and after (same placement: the placement model
does not see the band):

| layout | sites | rail via array (`make railvia`) | Magic extraction: function tt / ss |
|---|---|---|---|
| before (Metal2/Metal3 on tracks 1..8) | 62 | 240 M2.b markers, all in the flip-flop | pass / pass |
| band, unweighted routing | 62 | 0 | pass / fail: edge 14 (a held 1 captured after sleep) Q 0.288 V |
| band, `ROUTE_WEIGHTS` (committed) | 62 | 0 | pass / pass |

Extracted wiring capacitance per net (Magic, cthresh 0, coupling counted on both nets, fF):

| net | before | band, unweighted | band, weighted (committed) |
|---|---|---|---|
| Z | 3.5 | 3.8 | 3.3 |
| X | 5.3 | 6.8 | 4.9 |
| pk | 1.8 | 3.8 | 4.1 |
| CK0 | 3.5 | 4.8 | 2.4 |
| CK1 | 4.5 | 6.2 | 7.3 |
| CKB | 9.8 | 7.5 | 12.1 |
| CLK | 7.1 | 6.2 | 7.5 |
| QI | 8.5 | 9.3 | 10.0 |

The unweighted routing lost the capture of a held 1 at ss: that capture runs on the plain pulse
(no data rise), which discharges X through MN1 with Z at VDD − Vtn, and X grew by 1.5 fF. Routing
weights (Z and X 3, pk, CK0 and CK1 2) bring X below its old value and the ss function back; the
CP-SAT improvement pass never beat the maze start in 10 or 40 deterministic seconds, so the weights
act through the negotiated-congestion start (its present cost capped so that the history decides:
nutile/solve/maze.py). CLK→Q and the clock rate after extraction, before (reports/cgcpeff.md made at
b5dd61a) and after (made at 31e0da7): see the table below.

| post-extraction (Magic), from reports/cgcpeff.md | before | after |
|---|---|---|
| CLK→Q rise / fall, tt (ps) | 372.1 / 302.8 | 351.7 / 331.3 |
| CLK→Q rise / fall, ss (ps) | 672.8 / 509.7 | 639.8 / 567.2 |
| highest clock rate, every bit captured, tt / ss (GHz) | 1.73 / 0.82 | 1.99 / 1.11 |
| critical charge, extracted, hold_low ss (reports/seu.md, fC) | 11.43 | 7.71 (below the kit flip-flop's 8.89: a row of `nutile targets`) |

The clock rate rose with the lighter X and CK0; the critical charge of Z with the clock low at ss
fell with Z's lighter wiring (3.5 to 3.3 fF) and the new neighbourhood of its diffusions.

With Z's sleep driver MZS (68 sites, reports/cgcpeff.md and seu.md made after 5150bad, see "Static
states" below): CLK→Q after Magic extraction tt 364.0 / 341.4 ps, ss 656.5 / 567.8 ps; klayout-pex
tt 323.7 / 285.6 ps; highest clock rate tt / ss 1.80 / 1.10 GHz. The critical charges after
extraction that reports/seu.md held then (hold_low ss 13.96 fC) were not this layout's: the SEU
bench struck build/seu/cells/nutile_cgcpeff_1.gds, built once when missing, a 62-site,
31-transistor layout from before MZS. It now strikes the layout `make cells` builds and refuses a
build of another schematic. This layout's (`make seu` at 49e68e7, 2026-12-18): hold_low ss 8.01
fC at Z (the kit flip-flop's 8.89: ratio 0.90), hold_high ss 3.12 fC at X with Q = 0 (the kit's
8.30: ratio 0.38), window ss 14.55, tt 12.11 to 20.12 fC; both ss cases below the kit's are rows
of `nutile targets`. Why X holds so little charge with the clock high at ss is not looked into yet.

## Static states: Z driven in sleep (measured 2026-12-18)

`make float` (nutile.bench.static_state, reports/float.md) holds the cell in each of its 16 static
states (D, CLK, ENABLE at a rail, each stored value) from two opposite starts, a 20 ms transient
and a DC operating point each, schematic and Magic extraction, tt/ss/ff.

**Before** (31 devices; reports/float.md made at 3cea8a3): 12 states passed everywhere; the four
sleep states with the clock low (ENABLE = 1, CLK = 0) failed at every netlist and corner. CK0 = 0
and CKB = 0, so MN2 (gate CKB) and MN3 (gate CLK) were both off, MP3 (gate X, high) too, and
nothing drove the pulse node Z. It drifted on leakage to:

| Z in sleep, CLK = 0, before (V) | tt | ss | ff |
|---|---|---|---|
| schematic | 0.20 | 0.20 | 0.56 |
| extracted | 0.33 | 0.28 | 0.77 |

With D = 1 and Q = 0 the stack under X (MN1 gate Z, MN5 gate QBI = 1, MN4 gate D = 1) is open
below MN1, so Z's level was what stood between X and VSS:

| D = 1, CLK = 0, ENABLE = 1, Q = 0, before | tt | ss | ff |
|---|---|---|---|
| schematic: supply at the end of 20 ms | 14.3 nA | 38.1 nA | 500 uA (Z high, X 0.62 V, QI 0.60 V) |
| schematic: the DC solution from the same starts | 290 uA | 162 uA | 500 uA |
| extracted: supply at the end of 20 ms | 356 nA | 203 nA | 429 uA (X 0.67 V, QI 0.32 V) |
| extracted: the DC solutions from the two starts | 284 uA / 284 uA | 147 uA / 203 nA | 429 uA / 429 uA |

A second DC solution (Z high, X part-discharged through MN1, MP3 holding Z up against MP1/MP1B)
existed at tt and ss, and at ff both starts ended in it, about half a milliampere with QI at a
middle level. The Liberty's leakage then came from runs of 20 ns and saw none of it.

**The driver.** MZS, an nMOS from Z to VSS with its gate on ENABLE (0.30u / 0.13u, the engine's
minimum), holds Z low whenever the cell sleeps, with the clock low or high. It is off whenever the
cell can capture (ENABLE = 0), so the pulse sees only its drain: Z's plain height on the schematic
went 0.788 -> 0.786 V at tt and 0.700 -> 0.695 V at ss, widths 226 -> 228 ps and 355 -> 357 ps,
the enhanced height 1.157 -> 1.156 V (tt). When ENABLE falls with the clock low, Z keeps its 0 as
charge for the delay of ID1 and ID2 until CKB rises and MN2 holds it at CLK = 0 (a dynamic moment
of about a hundred picoseconds, not a static state); ENABLE falling with the clock high leaves MN3
passing CKB = 0. Under the old weights the new device cost Z and X their short
wiring (Z 6.8 fF, X 6.6 fF, 64 sites; rising captures lost at ss after extraction). Of sixteen
placement and routing weightings tried (Z, X, pk, CK0, CK1, CKB; three found no routing), Z 10 / 5
and X 5 / 4 with pk 3 in routing (nutile.cells.library) gave 68 sites (62 before), Z 3.9 fF and X
4.2 fF, the extracted function at tt and ss, and the extracted slice chain at 1 Gb/s ss with an
eye of 0.75 UI (one at 66 sites passed the function but lost the chain at 1 Gb/s ss with 25 bit
errors; the claimed ss rate, spec.SLICE_RATE, stays 1 Gb/s).

**After** (32 devices; reports/float.md made at 5150bad): every state passes at every netlist and corner; Z ends
at 0.00 V in all 96 flip-flop states. The worst sleep state (D = 1, CLK = 0, ENABLE = 1, Q = 0),
extracted, draws 583 pA (tt), 3.25 nA (ss) and 1.01 nA (ff) from VDD, operating point and end of
20 ms alike. The Liberty's `leakage_power` now has one `when` per state (ENABLE, CLK, D, Q: 16),
each from these operating points (nutile.bench.charseq), and `cell_leakage_power` is their mean;
reports/cgcpeff.md has the table per state and corner ("Sleep and leakage per state") beside
sg13g2_dfrbp_1 in its every state (CLK, D, stored Q, RESET_B high), Q != D included, by the same
bench: its slave latch is held at Q while the driven nodes settle, its master too while CLK is high
(then it holds Q; with CLK low it follows D and is let be). With the clock stopped, mean over D
and Q (`make cgcpeff-report` at ff71152):

| clock stopped (nW) | CGCPEFF extracted, ENABLE = 1 | sg13g2_dfrbp_1 |
|---|---|---|
| tt, CLK low / high | 0.598 / 0.552 | 0.528 / 0.497 |
| ss, CLK low / high | 3.28 / 3.17 | 2.85 / 2.71 |

The kit cell's figures before, from its 20 ns leakage bench with Q = D only, were 0.528 / 0.514
(tt) and 2.63 / 2.63 nW (ss): its Q != D states draw more at ss (3.14 nW with CLK low, D = 0,
Q = 1).

## The Liberty's pins, constraints and pulse widths (measured 2026-12-18)

`make char` (nutile.bench.charseq; views/*.lib at f537437) against the independent bench of
tests/ff_libcheck.py (decks of its own on a fresh Magic extraction; `python tests/ff_libcheck.py`,
run at 3abc38f plus the bench's min_pulse_width slews; tests/test_ff_liberty.py compares every
value within 10 % at typ, slow and fast):

| entry (typ / slow) | Liberty | independent bench | before (typ) |
|---|---|---|---|
| CLK capacitance, largest over states: rising / falling (fF) | 31.25 / 24.32; 30.81 / 23.67 | 31.26 / 24.33; 30.80 / 23.68 | 2.59 (net charge of a whole clock period) |
| CLK capacitance with ENABLE = 1 (fF) | 17.7 .. 18.8 | 17.7 .. 18.8 | — |
| D capacitance (fF) | 8.89; 8.88 | 8.90; 8.87 | 16.2 |
| D setup rise / fall (ns), worst over stored Q | -0.344 / -0.151; -0.462 / -0.273 | -0.344 / -0.153; -0.462 / -0.274 | -0.344 / -0.334 (one stored Q) |
| D hold rise / fall (ns), worst over stored Q | 0.405 / 0.335; 0.487 / 0.546 | 0.406 / 0.334; 0.485 / 0.553 | 0.152 / 0.405 (edges exchanged, one stored Q) |
| CLK min_pulse_width high / low at 0.0186 ns (ns) | 0.171 / 0.364; 0.338 / 0.646 | 0.173 / 0.363; 0.340 / 0.646 | none |
| CLK internal power, no capture, ENABLE = 0, rise / fall (fJ) | 9.3 / 42.8 (D = Q = 0) | 9.3 / 42.8 | none |
| CLK internal power, sleep, rise / fall (fJ) | -7.2 / 7.6 (D = Q = 0) | -7.2 / 7.2 | none |
| ENABLE internal power rise / fall, mean over states (fJ) | 6.7 / 22.8 | 6.7 / 22.8 | none |

The CLK pin draws the most on a rising edge that captures a 0 (D = 0, Q = 1): MN2 passes CLK
into Z, and the enhanced pulse holds it longer. Its falling edge costs the cell 43 fJ awake and
7 fJ asleep; a cycle without a capture costs 52 fJ awake and 0.4 fJ asleep from the cell's VDD,
plus the CLK driver's 31 + 24 fF of pin charge. Q's internal power now runs from the CLK rise to
its fall (43 to 49 fJ less than before, the falling edge's energy, which is CLK's own group in the
state after the capture); in the two capturing states CLK's rise_power is 0. The D hold rise
(a 0 captured, D rising after the edge) is the longer one at typ: 0.405 ns with Q = 1 stored, where
the old Liberty gave 0.152 ns for it (the fall's run with Q = 0). spec.CLK_PIN_C follows the
Liberty: 31 fF then (was 24 fF, measured in one state before MZS; 32 fF since MN2 is 3.52u, "Guard
rings" below); the column's CLK load was 322 fF and the clock driver's extracted edges 149 / 124
ps (tt), 231 / 201 ps (ss) (reports/cml.md then; into 330 fF now 151.8 / 126.0 and 232.9 / 209.4 ps).

At the middle slew (0.3294 ns, a 549 ps ramp) the pulse width is the ramp itself: a pulse shorter
than its ramp never reaches the rail and is not characterised (the kit's flip-flop states its
ramps at slow slews likewise); the bench's triangles capture down to 0.31 / 0.44 ns (typ).

## Clock rate: what limits it (measured 2026-12-16)

`python -m nutile.bench.fmax` bisects the clock frequency on the capture of every bit of a pattern
with every D transition (D changes 3/4 of a period after each edge, Q read just before the next):

| netlist | tt | ss |
|---|---|---|
| CGCPEFF schematic | 3.03 GHz | 1.84 GHz |
| CGCPEFF Magic extraction (`--gds build/cells/nutile_cgcpeff_1.gds`) | 1.73 GHz | 0.82 GHz |
| sg13g2_dfrbp_1 schematic / extraction of the kit GDS | 2.61 / 1.80 GHz | 1.61 / 1.11 GHz |

Where the time goes (extraction, ss, 500 MHz, rising capture; times from the source edge):
CLK is at the pin after ~150 ps and Z reaches only 0.56–0.62 V (VDD − Vtn of the pass AND). X then
takes ~450 ps to fall through MN1: with its gate at 0.6 V, MN1 (1.76u) carries 31 µA at ss, 125 °C,
against 280 µA at 1.0 V (ngspice DC, `sg13_lv_nmos`, Vds 0.5 V). P3 lifts Z to VDD only once X is
below VDD − |Vtp|, late in the window. The recovery after the falling clock edge (NOR pull-up, the
L = 0.30u delay inverter, MD2 driving CKB's 9.8 fF of wire and MN2's gate) takes another ~800 ps,
so above ~0.8 GHz CKB never completes its swing and the window is the clock's high phase.

Variants tried (2026-12-16), each built by `nutile.cells.library.build` from a modified netlist,
extracted with Magic and bisected by the bench above (sites: the cell width; the pitch was 64 sites when these were run, 88 later and 94 since the matched pairs, docs/slice-spec.md):

| variant | sites | tt | ss | note |
|---|---|---|---|---|
| committed | 62 | 1.73 | 0.82 | |
| NOR pull-up 0.92u, MD1N 0.60u/0.13u, MD2P 0.92u, heavier Z/X/CKB/n1/CK1/QI span weights | 64 | 1.69 | 0.93 | |
| NOR pull-up 0.92u, MD1N 0.60u/0.13u, MD2P 1.84u | 66 | 1.66 | 0.91 | wider than 64 |
| the same, MD1P L 0.40u | 66 | 1.66 | 0.92 | wider than 64 |
| NOR pull-up 0.92u, MD1N 0.60u/0.30u, MD2P 1.84u, MN1 3.52u | 68 | 1.56 | 0.87 | wider than 64 |
| the same, MN1 2.64u | 68 | 1.61 | 0.89 | wider than 64 |
| the same, MD1N 0.88u/0.30u, MN1 3.52u | 68 | 1.69 | 0.95 | wider than 64; its extracted chain (reports/cml.md bench) passes 1.5 Gb/s tt and 0.75 Gb/s ss (1 Gb/s ss: no error, eye 0.30 UI), but the 500 MHz function check fails at ss (rising capture 0.33 V at the 0.9 ns sample) |
| MP1, MP1B 0.92u (for SEU, below) | 64 | 1.43 | 0.79 | ss function at 500 MHz fails |
| MP1 0.92u | 62 | 1.68 | 0.82 | |
| MP1, MP1B 0.92u, MN2 3.52u | 68 | 1.64 | 0.89 | wider than 64 |

The router found no legal routing for: the committed netlist with the heavier span weights; MN1,
MN4, MN5 2.64u with MP3 1.84u; a CK0/CK1-gated Z clamp; MP1/MP1B 0.92u with the faster chain.
No variant gains more than 16 % at ss (those within 64 sites at most 13 %), because none lifts Z above VDD − Vtn: the
N-type pass-transistor AND that the paper relies on is the limit at 1.08 V. The slice's claimed
rate (reports/cml.md) is therefore set by this flip-flop, not by the CML cells.

MP1/MP1B at 0.92u (the SEU variant) raised the extracted ss critical charge of Z with the clock low
from 11.4 fC to no upset up to 50 fC, of Z with the clock high from 14.2 to 28.5 fC and of X in the
window from 10.6 to 15.2 fC (`nutile.bench.seu.qcrit`, same strike times as reports/seu.md), but
the extracted cell then failed the 500 MHz function check at ss: rising captures reach only
0.26 V 0.9 ns after the edge. MP1 (gate CLK) is still on while the slow CLK edge is already
passing into Z, and fights the weak-Z discharge of X. It was not adopted. Three gentler variants,
each with the same function check on its own extraction (`ff.function`, Q sampled 0.9 ns after the
edge), failed it at ss too:

| variant | sites | fmax tt | ss function at 500 MHz |
|---|---|---|---|
| MP1B 0.92u (gate CKB: off in the window, so no fight at the edge) | 64 | 1.44 GHz | rising captures 0.43 V at the sample |
| MN1 2.64u (X held low harder in the window) | 66 | 1.75 GHz | rising captures 0.31–0.33 V |
| both | 66 | 1.64 GHz | rising captures 0.02 V |

The committed layout passes that check at ss, but its extracted CLK→Q rise there is 673 ps
(reports/cgcpeff.md) against a sample ~0.85 ns after the pin edge, and each of these changes (with
the re-placement it causes) pushed the rising capture past the sample. Raising the weakest critical charges (X in the window, Z with the clock low, 10.6 and
11.4 fC at ss) needs P1 stronger or MN1 wider; both need a faster pulse first.

The specification asks the cell's smallest critical charge to be at least the kit flip-flop's in
every case, netlist and corner (`spec.QCRIT_RATIO_MIN` = 1, judged on reports/seu.md); a case below
it is a row of `nutile targets` with its numbers, and so is the link rate `spec.TARGET_RATE` that
the clock rate above does not reach.

## Critical charge over the clock cycle (measured 2026-12-21, legal data times)

`make seu` (nutile.bench.seu_cycle; reports/seu.md, every point in reports/seu-cycle.json, curves in
build/seu/cycle_*.png) strikes every node of both flip-flops at 32 times a period of the column's
clock (1 ns at tt, 2 ns at ss), both stored values, in the data patterns static timing allows:
D held; D changing at the Liberty hold after the edge (the earliest legal change); D changing at
the Liberty setup before every edge (the latest legal change); ENABLE high. The hold and setup come
from each cell's committed Liberty (views/ for CGCPEFF, the kit's for sg13g2_dfrbp_1) at the pin
slews the bench itself measures (`nutile.bench.legal`), and a calibration run puts each D change at
its pin within 1 ps of the Liberty's time. Each strike pushes the node towards the upset: a node
within 10 % of VDD of a rail is struck towards the other rail, a node between the rails (QI pulled
half-way by a D change, Z at VDD - Vtn in the window) both ways, and the lesser charge counts. The
charge is scanned upwards (3, 6, 12, 20, 32, 50 fC) and the first bracket that upsets bisected to
1 % or 0.1 fC; a point's search stops early only once its runs prove it can set no figure of the
report (nutile.bench.seu_cycle._search), and is then written as the bracket its runs prove.

What the report holds (`python -m nutile.bench.seu_report --cells build/cells`, both netlists, at
the commit its provenance names):

- **Neither netlist meets its Liberty's setup at the bench's slews.** With D at the Liberty setup
  and no strike at all, Q is wrong. The kit cell's Magic extraction needs 21 ps (tt) and 33 to 35 ps
  (ss) more than the kit's Liberty gives (113 / 111 ps tt, 181 / 188 ps ss at 16 to 25 ps slews).
  The flip-flop's extraction needs 150 ps (tt) and 87 to 119 ps (ss) more than its own Liberty's
  negative setup (-317 / -135 ps tt, -407 / -249 ps ss): that Liberty is a 1x1 table at a
  329 ps slew, and the bench's CLK pin slews are 70 to 93 ps (tt) and 153 to 158 ps (ss); a sharper
  clock shortens the time after the edge in which the pulse still captures. The setup pattern is
  therefore run one strike-grid step (31 ps tt, 62 ps ss) inside each netlist's own boundary, the
  same margin for both cells, and the table "The legal data times" says so per case. The flip-flop's
  schematic misses it by 227 to 283 ps (its window is shorter than the extracted one); the kit
  cell's schematic meets the kit's Liberty. The
  flip-flop's miss is a row of `nutile targets` (its Liberty would let static timing accept a D
  change the cell does not capture); the constraint-table issue (2-D setup and hold over slew)
  is where it is fixed. Every hold pattern passes at the Liberty's time.
- **Least over the cycle, extracted:** CGCPEFF 1.97 fC (tt) and 1.88 fC (ss), at Z with 1 stored in
  the setup pattern, struck down inside the window: the late D is still being captured and a
  strike that pulls Z low ends the pulse before QI has flipped. The kit cell 1.41 and 1.50 fC at
  its master node net6 in the setup pattern at the edge. Ratio 1.40 (tt) and 1.25 (ss), at least
  spec.QCRIT_RATIO_MIN.
- **Schematic:** CGCPEFF 3.09 / 3.28 fC (Z, setup pattern) against the kit's 1.03 / 0.84 fC (net6,
  setup pattern at its Liberty's time): ratio 3.00 / 3.90; the holding case at tt is 10.03 against
  10.12 fC (0.99, a row of `nutile targets`: Z with 0 stored struck up after D rises at the hold).
- **Per pattern** (the ratio table's pattern rows): held 16.25 against 9.00 fC (tt), hold pattern
  9.38 against 5.34 fC (tt) and **2.06 against 4.22 fC (ss, ratio 0.49)**: at ss, with D rising at
  the Liberty hold (497 ps after the edge, still inside the 1.13 to 1.16 ns window), Z sits at
  VDD - Vtn and a strike pushing it up completes an early capture. QI with 1 stored and D falling at
  the hold is next (3.47 fC at ss: the D change pulls QI to 0.58 V with no strike, and its keeper
  has no supply inside the window). Both are the next issue's (the pulse window ends by design,
  the hold a margin); the hold-pattern ratio is a row of `nutile targets`.
- **Named cases:** holding (outside the window) 12.38 / 3.94 fC against the kit's 11.72 / 1.88 fC;
  window 1.97 / 1.88 against 1.41 / 1.50 (the kit's window case covers the same times after the
  edge as the flip-flop's, 50 ps before the source edge to the later of CKB's and CLK's fall:
  635 to 679 ps at tt, 1131 to 1155 ps at ss, ended by CKB or by CLK as the table says); sleep
  15.00 / 13.62 fC.
- **Strike direction:** 298 / 294 of the flip-flop's points (tt / ss) and 86 / 66 of the kit's lie
  between the rails and were struck both ways; struck up gave the lesser charge at 7 / 8 and 1 / 5
  of them; on the extracted netlists the least over the cycle is the same as the previous rule's
  (against the node's voltage) for both cells at both corners; on the kit cell's schematic at tt it
  is 1.03 fC against 1.22 fC with the previous rule alone (net6 struck the other way while mid-swing).

Before (reports/seu.md at 9b83541, D changed one grid step after each netlist's own pass/fail hold
boundary, inside the window the kit's Liberty forbids, every strike against the node's voltage):
CGCPEFF 1.97 / 1.69 fC against 1.41 / 1.50 fC (1.40 / 1.13), holding 4.03 / 3.94 against 6.38 /
4.78 (0.63 / 0.82). Those figures are not comparable with the ones above and are not judged.

The sweep's time on this machine: the extracted netlists took 5171 s on eight cores (the legal
times and strike-free runs included), the schematic ones 4422 s on six (after one round of 4927
runs on eight that an earlier start had saved), against about 250 minutes on seven cores for the
whole search of every extracted point (measured on its first 200 points: 8.7 runs a point, 12.7 s
a point a core).
CI does not run the sweep; it re-simulates a fixed list of the report's points (tests/seu_recheck.py;
its time is in reports/ci-time.md).

**The X case.** The table "X with the clock high at ss" of reports/seu.md runs X's least point again
with 0 V sources in series with X's pull-ups and stack. In the pulse window nothing restores X:
MP1 (gate CLK) and MP1B (gate CKB) are both off, and the window lasts until CKB falls about 1.1 ns
after the clock's source edge after extraction (the wiring on CK0, CK1 and CKB slows the delay
chain). The current that brings X back after a strike is the stack's (through MN1 from the
precharged node n1), not the pull-ups.

**Next work.** Shorten the extracted pulse window and make the hold a margin (Z struck up at the
hold, QI's keeper without a supply in the window), and setup and hold tables over slew so the
Liberty is met at a sharp clock.

## The pulse window and the hold (measured 2026-12-21)

The window is CLK and CKB both above VDD/2 at the cell: from CLK's rise at its pin to CKB's fall.
Inside it QI's keeper is cut (MK1P and MK2P off, MK1N and MK2N off) and X's pull-up is off, so the
window is meant to end by the delay chain (CK0 -> CK1 -> CKB), not by the clock's own fall, and to
last just longer than a capture. spec.py states both limits and the hold criterion:

| limit | value (spec.py) | meaning |
|---|---|---|
| too long | `WINDOW_END_MAX` = 0.8 | CKB falls within 0.8 of CLK's high time at the pin, at the column's clock |
| too short | `WINDOW_SETTLE_MARGIN` = 0.2 | CKB falls at least 1.2 x the capture's settle time after CLK's rise (settle: CLK's rise to the later of QI's and QBI's VDD/2 crossings; past both, the keeper restores the new value once the window ends), and the capture is made |
| hold | `HOLD_DISTURB_MAX` = 0.1, `HOLD_SHARP_EDGE` = 40 ps | D changing at the Liberty hold after a 40 ps clock edge at the pin is not captured and moves none of QI, X and Z by more than 0.1 VDD from the same cell with D held |

The designed window width at each corner is not stated yet: it comes with the resized pulse
generator, and until then the row of `nutile targets` holds it.

`make window` (nutile.bench.window; reports/window.md, the results in reports/window.json) runs
the Magic extraction as built at tt, ss and ff: the window at the column's clock (1 / spec.SLICE_RATE,
ff at the tt rate) with CLK and D through kit inv_1 sizes and D changing at the Liberty setup before
two edges (a rising and a falling capture for each stored value), and the hold with CLK straight
from a 40 ps ramp at the pin and a second copy of the cell with D held on the same CLK net. What
`python -m nutile.bench.window --cells build/cells` gave (the code of the commit that adds this
section; reports/window.md's provenance names the run):

- **The window is ended by the clock, not by the chain**, at every capture at tt and at two of four
  at ss. CKB falls 520-604 ps after CLK's rise at tt (CLK high 486-518 ps at the pin), 911-1007 ps
  at ss (CLK high 955-972 ps) and 375-412 ps at ff (CLK high 476-479 ps): at most 1.19, 1.04 and 0.87
  of CLK's high time, against 0.8.
- **The captures at the Liberty setup are lost** at every corner except the falling capture at E1
  (D falling, E1 storing 0 over a stored 1: settle 421 ps tt, 715 ps ss, 236 ps ff): the Liberty's setup is negative
  (-135 / -317 ps at tt for a D fall / rise) and the cell does not capture D that late. The SEU
  bench found the same (reports/seu.md, "The legal data times").
- **A D change at the Liberty hold after a sharp clock edge** moves QI by 0.23-0.29 VDD at tt and
  0.31-0.42 VDD at ss, X by 0.45 VDD at ss (stored 0), Z by 0.13-0.18 VDD; at ff a D fall at the
  hold (233 ps) is captured. Only ff with stored 0 passes (QI 0.093 VDD).

These are rows of `nutile targets` (the pulse window; the Liberty hold at a sharp clock edge). CI
checks the report against a second bench (tests/window_recheck.py: its own reader and deck, the
kit's sg13g2_inv_1 as drivers, a 2 ps time step) on every row, and the judges one step past and
inside each limit (tests/test_window.py).

What probes on the extracted netlist say about the fix. Device widths (and MD1P's length) were
changed in a copy of the Magic netlist, the wiring left as extracted: not a layout, and not run by
`make window`. The window at the column's clock, D through its driver changing 50 ps before each
clock source edge (not at the Liberty setup), tt / ss / ff; settle as above; each cell the worst of
the four captures (scripts kept out of the repository, run 2026-12-21 at 382be0c):

| change from today's cell | window / CLK high | window / settle | captures lost |
|---|---|---|---|
| none | 1.20 / 1.01 / 0.86 | 1.60 / 1.65 / 2.16 | 0 |
| MD1P 0.60/0.13 um | 0.72 / 0.64 / 0.51 | 0.93 / 1.05 / 1.25 | 0 |
| MD1P 0.60/0.13, MI1N_A x2, MD2N x1.47 | 0.56 / 0.48 / 0.39 | lost / 0.64 / 0.92 | 3 at tt |
| MD1P 0.60/0.13, MN1, MN5, MN4 x2 (tt, ss only) | 0.75 / 0.66 | 1.12 / 1.21 | 0 |
| MD1P 0.60/0.13, MN6, MN8 x2 (tt, ss only) | 0.72 / 0.65 | 0.92 / 1.08 | 0 |
| MD1P 0.45/0.13, MN1, MN5, MN4, MN6, MN8 x2 | 0.78 / 0.71 / 0.57 | 1.26 / 1.44 / 1.75 | 0 |
| MD1P 0.60/0.13, MN1, MN5, MN4, MN6, MN8 x2 | 0.73 / 0.67 / 0.53 | 1.15 / 1.34 / 1.64 | 0 |

The capture is the slow part: 287-364 ps at tt and 469-585 ps at ss on today's cell with D 50 ps
before the edge. A rising capture waits for X to fall through the three-high stack under a gate
(Z) at VDD - Vtn, from about 1.39 V (X is lifted above VDD when CLK, CKB and Z rise); a falling one
for MN6 and MN8 in series to pull QI down. With the chain alone made fast (row three) captures are
lost at tt: at tt a falling capture leaves QI at 0.45 V when CKB falls, a rising one X at 0.60 V.
Doubling the stack and the falling path (rows six and seven) brings the settle to 236-321 ps at
tt and 380-464 ps at ss, and with MD1P at 0.45/0.13 um both limits hold at every corner in this
probe, with 0.02 of CLK's high time to spare at tt. At 1.5 Gb/s (CLK high about 330 ps at tt) the
window would have to end by 265 ps and the capture settle by 220 ps: not reached by any row. CK0's
and CKB's reset after CLK falls (CKB back above VDD/2 about 520 ps after CLK's fall at tt, row
three) sets a floor on the clock period too.

## Guard rings (measured 2026-12-19)

The flip-flop built with guard rings (`make rings`, reports/rings.md; README, "Guard rings") is 94
sites, the column's pitch, separates all four sensitive pairs and captures at tt and ss after
extraction since f22418f; before that it (88 sites, `make rings` at 79d48fa) lost rising captures
at ss. `make cells` still builds the cell without rings (70 sites since 34dc495): beside kit cells
the rings' moved well edge breaks the kit's generated-nBuLay rules (below). The ring-less cell
before had almost no margin to lose: `python -m nutile.bench.ff_margin` reads, on the extraction
of the cell `make cells` built at 6880902 (68 sites), when Q crosses VDD/2 after each changing
edge of the function check (`ff.function`, Q sampled 0.9 ns after the clock's source edge):

| corner | rising captures | falling captures | least margin |
|---|---|---|---|
| ss | 834.4 .. 834.8 ps, and 892.7 ps at edge 14 | 722.6 .. 738.7 ps | 7.3 ps (edge 14) |
| tt | 495.8 .. 496.2 ps | 473.0 .. 473.2 ps | 403.8 ps |

Edge 14 is the first edge after ENABLE fell with the clock low: ID1's nMOS (then 0.30u/0.30u) had
not reset CK1, so CKB was at 0.40 V when CLK rose (0.92 V at edge 1) and the pulse came late. With a
capacitor added to one node of that extraction (`--add NODE=FF`, ss) the check failed at +2 fF on
X (edge 14 at 938.1 ps), QBI (903.7 ps), QI, Z, CKB, CK0 or CK1 (each by the function check's own
run); n1 took +8 fF (891.3 ps). Rings lengthen wires by design, so this had to change first.

Where the time went (the same extraction, ss, edge 1, from the clock's source edge): Z at VDD/2
after 206 ps, X at 487 ps (MN1's gate at VDD - Vtn), QI 624 ps, QBI 763 ps, Q 835 ps. Device widths
changed in that extracted netlist (channel only, diffusion areas kept: a first look, not a layout),
worst rise / fall at ss:

| change | rise ps | fall ps |
|---|---|---|
| none | 892.7 | 738.7 |
| MD1N 0.60u/0.13u (CK1 reset fast) | 842.6 | 752.7 |
| that, and the NOR's pull-ups 0.90u | 848.5 | 759.5 |
| that, and MD2P 0.90u | 877.2 | 763.7 |
| MI2N x2 | 843.4 | 766.0 |
| MN1 x1.5 | 836.4 | 740.9 |
| MP3 x2 | 915.9 | 739.6 |
| MP2 x1.5 | 892.1 | 744.0 |
| MD1N fast, MI2N x2 | 792.8 | 780.4 |
| MD1N fast, MI2N x2, MN1 x1.5 | 744.4 | 782.6 |

Every variant below was built by `nutile.cells.library.build` and signed off by
`nutile.verify.signoff.signoff_cell` (kit DRC, LVS, Magic extraction, the function check at tt and
ss) from scratch scripts that are not kept; "lexicographic" is the placement f22418f commits (width,
then spans), "weighted" the one before it (one objective, width times a large weight). Every built
variant was DRC 0 and LVS PASS; tt passed wherever ss was run.

| schematic | placement, weights | rings | sites | pairs separated | ss function |
|---|---|---|---|---|---|
| as at 6880902 | lexicographic, as before | no | 64 | - | fails (rising Q 0.08 V at the sample) |
| as at 6880902 | lexicographic, as before | yes | 88 | 4 of 4 | fails (rising Q -0.02 V) |
| as at 6880902 | lexicographic, X 10, CKB 4 | yes | - | - | no routing |
| MD1N fast, MN1 2.64u, MI2N 1.76u | weighted, as before | no | - | - | no routing |
| the same | weighted, as before | yes | 80 | 3 of 4 | fails (rising Q -0.02 V, falling 0.69 V) |
| the same | lexicographic, as before | no | - | - | no routing |
| the same | lexicographic, as before | yes | 84 | 3 of 4 | fails (rising capture 933.6 ps) |
| the same | lexicographic, QBI 3, QI 2; routing QBI 3 | yes | 76 | 2 of 4 | fails (edge 14, Q 0.33 V) |
| the same | weighted, QBI 3, QI 2; routing QBI 3 | yes | - | - | no routing |
| the same | lexicographic, X 8, QBI 4, QI 3; routing QBI 3, QI 2 | yes | 84 | 3 of 4 | passes (rising 877.3 ps) |
| the same | the same, each pair worth 8 or 10 breaks | yes | 84 | 3 of 4 | passes |
| MI2N 1.10u instead | the same | yes | 92 | 4 of 4 | passes (rising 897.8 ps: 2 ps to spare) |
| and MN1 3.52u | the same | yes | - | - | no routing |
| and MN2 3.52u (committed) | the same | yes | 94 | 4 of 4 | passes (rising 812.8 ps) |

With MI2N at 1.76u (two fingers of 0.88u) no n ring could stand above it (a ringed column's other
row is at most 0.55u wide, nutile.tech.guard), so QBI's p+ diffusion stayed outside every ring and
(QI, QBI) in the pMOS row was not separated; at 1.10u (two fingers of 0.55u) it is. A joint model
of order and rings, started from the two-stage answer (30 units of deterministic time, eight
interleaved workers), moved the objective by 0.04 % and the cell still failed ss; it is not kept.

The ringed cell (`python -m nutile.bench.ff_margin --gds build/rings/nutile_cgcpeff_1.gds` after
`make rings` at 34dc495; the same GDS as `make cells` built at f22418f): rising captures 782.7 ..
812.8 ps at ss (least margin 87.2 ps, edge 14), 465.6 .. 465.8 ps at tt; falling 740.2 .. 745.9 ps
at ss, 477.1 .. 478.5 ps at tt. With a capacitor added to one node of its extraction
(`--netlist` on the sign-off's extraction, ss): +2 fF leaves 51.0 ps (X), 78.3 (QBI), 78.2 (QI),
71.2 (Z), 62.1 (CKB), 49.4 (CK0) and 73.0 ps (CK1) to spare; +6 fF on X fails (-18.0 ps).

The cell `make cells` builds with the same sizes and weights, without rings (70 sites; the same
command on build/cells at 34dc495): least margin 162.8 ps at ss (edge 5), 445.3 ps at tt; +2 fF on
X leaves 127.8 ps, on CK0 163.8, on Z 145.5, on QBI 153.9 ps (ss).

**The rings in the product again (2026-12-20, b78102c).** `make cells` builds the flip-flop
with rings again. The kit's deck generates nBuLay from NWell as `sized(-1.495um).sized(0.495um)`
(ihp-sg13g2.drc), and KLayout sizes with square corners: the shrink keeps a point only where the
well holds the square of half-side 1.495 um around it, so a well whose upper edge steps down less
than 2 x 1.495 um (along the row) from where its lower edge steps up is cut across that diagonal
even when it is taller than 2 x 1.495 um at every x, and the growth leaves the two pieces less than
NBL.b apart. That is what broke the ringed cell beside sg13g2_dfrbpq_1: in the merged well (the
kit cell's lower edge 2.215 um above its VSS in its notch, measured on the kit's library; the p
ring's edge 2.44 um above the flip-flop's) the edges stood 2.905 um apart. `nutile.verify.nbl`
bounds a cell's well lower edge so that the merged well stays 2 NW_NBL + NBL.a = 3.0 um across
beside the kit's highest edge (2.345 um) and beside a mirrored copy of the cell (2.28 um, the
tighter). A region model of the deck's generation (KLayout `sized` on a merged well, the two
edges' steps swept 0 .. 3.5 um apart, run here while the bound was chosen, not kept) flagged
nothing at 2.28 um and a space or width below NBL.b / NBL.a at 2.29 um. tests/test_nbl.py
checks the premise under the kit's DRC (a diagonal neck 3.0 um across passes, one 2.985 um across
is flagged NBL.b, only there); tests/test_guard_rings.py cuts a copy of the product's well over its
p rings to one grid past the kit side's limit (2.36 um) and the kit's DRC flags NBL.b between kit
rows, the copy alone clean; cut to 2.345 um (the same cut, `nutile.verify.abut.build_kit_rows` and `nutile.verify.drc.run_drc` on
it) the array was clean; that case is not among the tests.

The template meets the bound without folding anything: the p ring's ringed nMOS gate contact is
off the track grid, 1.58 um (Cnt.e above the row's widest finger, 0.88 um), its Metal1 pad on
tracks 3 and 4; the bar above it is 0.24 um tall (Gat.d from the pad) and the well edge NW.f
above it at 2.28 um. Tried before it, with the contact on track 3 (the bar 0.30 um): the ringed
nMOS fingers were capped at 0.56 um, X's and QI's devices folded further (70 -> 78 sites without
rings, 76 with only the sensitive devices folded), and the negotiated-congestion start found no
legal routing in its 400 iterations (a longer run, stopped after 500, still had 8 places claimed
by two nets); with the contact
at 1.52 um and fingers capped at 0.82 um, 74 sites, the same. With the contact at 1.58 um and the
other row's cap 0.56 um (a p ring's own bound, 10 nm above the n ring's), the order stage paired
the columns differently and the start found no routing; with the one cap of both kinds, 0.55 um,
as before, the placement is the one reports/rings.md had (objective 404, bound -221) and routes.

The product (94 sites; `python -m nutile.bench.ff_margin --gds build/cells/nutile_cgcpeff_1.gds`
at b78102c): least margin 72.5 ps at ss (edge 14; rising captures 807.8 .. 827.5 ps, falling 737.1
.. 748.1 ps), 418.2 ps at tt (edge 5). With a capacitor on X at ss: +2 fF leaves 34.6 ps, +4 fF
fails (-2.0 ps), +6 fF fails (-37.4 ps). The ring-less cell (70 sites) had 162.8 ps at ss and
took +2 fF on X with 127.8 ps to spare: the rings cost 90 ps of margin at ss and 24 sites.

**Why `make cells` built it without rings (2026-12-19 .. 20).** With the ringed flip-flop as the product (f22418f,
7427e4a), `make block` (the OpenROAD block beside kit cells) gave kit DRC 3 errors, NBL.a 2 and
NBL.b 1, at the flip-flop's VDD edge over a row of sg13g2_dfrbpq_1. The kit's DRC deck generates
nBuLay from NWell (sized down 1.5 um and up 0.5 um: NWell wider than 3 um, as two rows' wells
merged across a shared VDD rail are) and checks it. A p ring raises the flip-flop's well edge by
0.55 um over its span and an n ring lowers it, so the merged well steps there; beside the kit
cell's own well notches the generated layer came apart into pieces 0.12 um apart (NBL.b, 1.5 um
wanted) and slivers 0.07 um wide (NBL.a, 1.0 um). The ring-less cell's well edge is straight and
the same block was clean. `nutile.verify.abut.build_kit_rows` puts a cell between rows of kit
cells sharing its rails; reports/rings.md runs it on the ringed cell (tests/test_guard_rings.py:
the ringed cell fails it under NBL, the product passes). A ring whose well edge stays straight
needs the p bar NW.f below the row's well edge (1.35 .. 1.65 um) and the ringed row's gate contact
below the bar (Gat.d): the highest such track leaves an nMOS finger of 0.14 um under it, and the n
ring mirrored leaves a pMOS finger of 0.14 um, both under the engine's 0.30 um (the rule values
nutile.tech.guard reads, computed 2026-12-19).

**Critical charge.** With the rings in the product again (`make seu` on the cells of b78102c, reports/seu.md) against the ring-less cell (the report made at 386ab83), minimum over nodes, extracted: hold_high ss 4.79 fC at X (3.91), hold_low ss 8.59 at Z (9.86), window ss 17.38 (12.60), window tt 15.72 (13.38), sleep ss 15.33 (14.45), sleep tt 17.68 (16.41), hold_high tt 25.98 (25.00), hold_low tt 17.29 (16.41): every case but hold_low ss rose, X the most (its wire is longer). What follows is the history. `make seu` strikes the cell `make cells` builds, one node at a time with a
lumped current pulse; it does not model charge shared between neighbouring diffusions, which is
what a ring acts on, so the rings' benefit is stated as geometry (enclosure and separation,
reports/rings.md) and the critical charge only says whether a node got weaker. On the ringed cell
(`make seu` at f22418f, when `make cells` built it with rings; that report has since been made
again on the ring-less cell) against the cell before (6880902), minimum over nodes, extracted:
hold_high ss 2.34 fC at X (3.12 before), hold_low ss 7.71 at Z (8.01), window ss 16.11 (14.55),
window tt 14.16 (12.11), sleep ss 15.43 (16.89), sleep tt 17.77 (18.26), hold_high tt 25.98
(20.12), hold_low tt 17.38 (17.97): X with the clock high at ss got weaker. That case moves D 0.8 ns
after the edge and strikes at 1.0 ns, and at ss the window is still open then (CKB falls about
1.15 to 1.23 ns after the clock's source edge on these layouts), so it strikes X while it floats
in the window; the next issue on the list (critical charge over the whole clock cycle) takes this
case up. On the ring-less cell `make cells` builds now, reports/seu.md: hold_high ss 3.91 fC at X,
hold_low ss 9.86 fC at Z (above the kit flip-flop's 8.89), window ss 12.60, sleep ss 14.45.

**The end-cap's ptap1.** On the way the N = 2, 4 and 8 columns with the ringed flip-flop failed
LVS: the column's placer put the slice's driver where it lay wholly under the end-cap's ptap1
marker, which covered the whole shared VSS strip, and the deck's deep extraction left the
driver's substrate without a tie in the cell. The marker now covers the end-cap's own half of the
strip (nutile/draw/ties.py; docs/slice-spec.md, "Taps and latch-up").
