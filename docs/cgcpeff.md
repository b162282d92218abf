# nutile_cgcpeff_1 — schematic notes

Clock-gated conditional-pulse-enhancement pulsed flip-flop, rebuilt from the prose of the source
paper (refs `000_…`, sections on CPEFF and CGCPEFF; its figures are not available). Schematic:
`nutile/netlists/nutile_cgcpeff_1.spice`; model: `nutile/cells/nutile_cgcpeff_1.v`; benches:
`nutile/bench/ff.py`; measured figures: `reports/cgcpeff.md`.

Ports `D CLK ENABLE Q QN VDD VSS`. Behaviour: Q takes D at a rising CLK edge while ENABLE = 0;
ENABLE = 1 holds Q (the internal clock is stopped). No reset.

## Nets and devices

| net | what it is | driven by |
|---|---|---|
| CK0 | NOR(CLK, ENABLE) — the paper's I1, a NOR instead of an inverter | MI1P_A, MI1P_B (series), MI1N_A, MI1N_B |
| CK1, CKB | CK0 delayed by inverters ID1, ID2; CKB is the inverted, delayed clock | MD1N/P, MD2N/P |
| Z | pulse: n-type pass-transistor AND of CLK and CKB | MN2 (gate CKB, passes CLK), MN3 (gate CLK, passes CKB), MP3 |
| X | conditional discharge node | MP1 (pull-up), stack MN4(D)–MN5(QBI)–MN1(Z) |
| QI | storage node, Q polarity | MP2 (gate X) sets, MN6 (gate Z, source D) clears, keeper I3 |
| QBI | inverse of QI, the paper's Qbar feedback to MN5 | I2 (MI2N/P) |
| Q, QN | outputs: Q = not QBI, QN = not Q | I4 (MI4N/P), I5 (MI5N/P) |

How it works: at a rising CLK edge with ENABLE = 0, CLK and CKB are both high for the delay of
I1 + ID1 + ID2, and Z rises to a weak 1 (VDD − Vtn). If D = 1 and QBI = 1 (Q = 0), X discharges
through MN4, MN5, MN1; X low turns on MP2 (QI rises) and MP3 (Z goes to full VDD, which strengthens
MN1 and widens the pulse: the conditional enhancement). When QI flips, QBI falls, MN5 cuts the
stack. When CKB falls, MN3 pulls Z to 0, MP1 turns on and X returns high. If D = 0 while Z is
high, MN6 pulls QI to 0. ENABLE = 1 keeps CK0 = CKB = 0, so Z never rises and MN1, MN6 stay off.

## Choices the prose leaves open (made here)

1. **Which pass transistor passes what.** MN3 has gate CLK and passes CKB (so MN3 ends the pulse,
   as the prose says); MN2 has gate CKB and passes CLK.
2. **Delay chain (ID1, ID2, 4 devices) after the NOR.** Not in the prose. The NOR alone gave a
   ~60 ps pulse at 0.6 V in SG13G2 and X did not move; the chain sets the pulse width.
3. **Order and gates of the stack:** X–MN4(D)–MN5(QBI)–MN1(Z)–VSS, the clocked device at the bottom.
4. **P1 and its gate.** SCCERFF's P1 is always on; with an always-on P1 the weak-gated stack could
   not pull X low enough at ss even at the minimum-W/maximum-L P1. P1 here is gated by Z: full
   strength between pulses (X is static, not dynamic), weak during the pulse. Risk this creates:
   X low → MP3 holds Z high → P1 off (lock-up); it is broken by MN3 (1.20u) beating MP3 (0.30u).
5. **Falling-Q path.** The prose names none. MN6 (gate Z) passes D into QI, a single device
   (pass-transistor feed-through). Cost: D drives QI during the pulse.
6. **Output stage and keeper.** QI/QBI with a conditional keeper I3: its pull-down is cut by MK1N
   (gate X) while data rises and its pull-up is weakened by MK1P (gate Z) while the pulse is high
   (2 devices beyond a plain keeper; without them the capture failed at ss). Q and QN are buffered
   (I4, I5) so output load does not reach QI; QN = not Q lags Q by one inverter.
7. **Pulse height reference.** Z height/width in the report: plain = a pulse with D = 0 held;
   data rise = the pulse after D went 0 → 1 with Q = 0.

## Transistor count

27 here vs the paper's 21: the same core (NOR 4, MN1–MN6, MP1–MP3, I2, I3, I4, I5 = 21) plus the
delay chain (4) and the keeper gating (2). The paper's own split of its 21 is not in the prose.

## Sizing (SG13G2 LV, 1.2 V; engine limits W ≥ 0.30u, 0.13u ≤ L ≤ 0.50u)

The ss corner (1.08 V, 125 °C) set the sizes: the pass-transistor AND leaves Z at ~0.58 V, just
above Vtn, so every device that must act during a plain pulse is wide and every device that fights
it is minimum or gated. Each size was changed until the function bench passed at tt, ss and ff
with the driven-input bench, and is commented in the netlist:

- stack MN1/MN4/MN5 2.00u (0.80u: X did not fall within the pulse at ss);
- MN6 1.60u (1.00u: QI stopped at mid-rail at ss when clearing);
- MP2 1.20u (sets QI before X recovers); MP3 0.30u and MN3 1.20u (no Z lock-up);
- I2 p-strong 0.60/0.30 (QBI rises early when QI is cleared);
- keeper MI3N/P 0.30u/0.30u, weak; NOR pull-down MI1N_A and ID1 0.30u/0.50u: delay elements;
- I4, I5 n 0.74u / p 1.12u like the kit's _1 outputs.

Known weaknesses: CLK→Q is ~2x the kit flip-flop's (weak pulse, 3-high stack); hold time equals
the pulse width; pin power is high (CLK drives MN2's source). Figures: `reports/cgcpeff.md`.

## After extraction: what fails and what was tried (2026-12-16)

The layout (60 sites, DRC 0, LVS PASS, spacing measured = claimed) fails the clocked function
check on its Magic extraction at tt and ss; the cell stays in `IN_PROGRESS`. Measured on the
extracted netlist (`nutile.bench.ff.function`, Q sampled 0.9 ns after each rising edge):

- Extracted wiring (Magic, cthresh 0, summed per net): QBI 10.9 fF, Q 8.6, Z 8.0, X 7.1, CLK 6.2,
  QI 6.0 fF. Z height plain / data rise: 689 / 1043 mV at tt, 611 / 606 mV at ss (no enhancement
  at ss: X does not fall within the pulse).
- Failure mechanism seen in the waveforms: after a data rise X is low and P3 holds Z up. Between
  CLK falling and CKB rising (MN3 and MN2 both off) and all through sleep (CKB = 0) Z has no
  pull-down, so P3 charges it, P1 (gate Z) stays off, X stays low for the whole low phase and the
  raised Z passes D into QI through MN6 (edge 6 at tt: a falling capture lost).
- A Z clamp (nMOS Z to VSS, gate CK1) removes that lock-up. Sizing trials on the extracted netlist
  with device widths scaled in place passed tt but never ss (Q later than 0.9 ns, or the pulse
  outlasting the clock's high phase). One re-laid-out trial (clamp, MN3 2.4u, MN2 1.2u, MP3 0.6u,
  MP2 1.6u, I2 1.2/0.6u, delay devices at L 0.3u) gave 76 sites (the slice allows 64) and still
  lost falling captures at tt after extraction; it was not kept. A 6u/4u stack was faster in the
  proxy but placed at 127 sites and did not route.
- What it points to: the pass-transistor pulse at ~0.6 V (ss) leaves no margin for ~8 fF on Z and
  ~7 fF on X; the next step is a shorter Z/X wiring objective in placement (the cell is one 60-site
  row, so Z spans most of it) before any further sizing.
- Heavier placement weights on the current schematic (Z 20 / X 10 and Z 40 / X 20 instead of 6 / 3;
  60 and 62 sites) did not help: extracted Z plain height 650 / 655 mV at tt, and falling (Z 20)
  or rising (Z 40) captures were lost at tt and ss. The wiring length alone is not the lever.
