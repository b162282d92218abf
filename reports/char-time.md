# Characterisation time

A record of measured runs (not a generated report: each figure names its command and commit).

The three-corner Liberty (`views/nutile_{typ,slow,fast}_*.lib`: six row cells and the flip-flop,
tt/ss/ff), from scratch (new work folder, no cached run), on two cores:

| run | code | wall | CPU in ngspice | ngspice runs |
|---|---|---|---|---|
| `taskset -c 6,7`, `-j 2`, other jobs on the other cores | d3de8d4 (before) | 38m21s | 4434 s (every run simulated twice) | 594 |
| the same command, nothing else running | daed3ae (after) | 7m12s | 839 s | 426 |
| `taskset -c 0,1 python -m nutile.bench.char ... -j 2`, CML and column benches on six other cores | 0a57172 (the flip-flop's pin edges in every state, D's constraints over both stored Q, min_pulse_width) | 9m06s | (not recorded) | 561 (cached decks) |
| the same, `taskset -c 2-7`, `-j 6` | daed3ae | 2m58s | | 426 |

Both regenerations of daed3ae (2 and 6 processes, different work folders) give byte-identical
files; so do those of 0a57172 (3 processes in build/char, 2 processes in a new folder). Inside `.ci/run` on a clean clone of e61256e (`taskset -c 0,1`) the regeneration fixture took
441 s. Inside `.ci/run` the old regeneration took 1249 s (a figure from an earlier run whose command was not recorded) to 2007 s (reports/ci-time.md, an earlier session); neither was measured in this session. The aim of 5
minutes on two cores is not reached: 9m06s at 0a57172 (7m12s at daed3ae, before the flip-flop's new entries) (see "What is left"; a row of `nutile targets`).

`make bench-char` (`python -m nutile.bench.charstats`) regenerates from scratch with every run's
statistics recorded and prints the table below.

## Where the time went before (d3de8d4, `taskset -c 6,7`, `-j 2`)

CPU seconds of ngspice; every deck was simulated twice (a `.control run` block beside the `.tran`
line in batch mode), so the time points are those of one of the two analyses. The flip-flop's
constraint runs are single-instance bisection steps (14 per boundary, 8 boundaries per corner).

| corner | cell | kind | runs | CPU s | simulated ns | time points |
|---|---|---|---|---|---|---|
| ff | nutile_cgcpeff_1 | clkq | 8 | 405.7 | 110 | 22336 |
| ff | nutile_cgcpeff_1 | constraint | 112 | 379.6 | 694 | 143341 |
| ff | nutile_cgcpeff_1 | enable cap | 1 | 2.2 | 5 | 1022 |
| ff | nutile_cgcpeff_1 | leakage | 4 | 10.9 | 80 | 8032 |
| ff | nutile_clkbuf_2 | leakage | 1 | 0.5 | 5 | 508 |
| ff | nutile_clkbuf_2 | row | 7 | 31.9 | 58 | 14337 |
| ff | nutile_inv_1 | leakage | 1 | 0.3 | 5 | 508 |
| ff | nutile_inv_1 | row | 7 | 11.1 | 62 | 15184 |
| ff | nutile_inv_2 | leakage | 1 | 0.4 | 5 | 508 |
| ff | nutile_inv_2 | row | 7 | 18.1 | 62 | 15189 |
| ff | nutile_inv_4 | leakage | 1 | 0.4 | 5 | 508 |
| ff | nutile_inv_4 | row | 7 | 40.1 | 62 | 15228 |
| ff | nutile_nand2_1 | leakage | 1 | 0.6 | 5 | 508 |
| ff | nutile_nand2_1 | row | 14 | 55.0 | 154 | 38326 |
| ff | nutile_nor2_1 | leakage | 1 | 0.4 | 5 | 508 |
| ff | nutile_nor2_1 | row | 20 | 116.7 | 312 | 90586 |
| ss | nutile_cgcpeff_1 | clkq | 15 | 1146.1 | 303 | 61427 |
| ss | nutile_cgcpeff_1 | constraint | 112 | 391.4 | 694 | 143369 |
| ss | nutile_cgcpeff_1 | enable cap | 1 | 2.7 | 5 | 1022 |
| ss | nutile_cgcpeff_1 | leakage | 4 | 11.6 | 80 | 8032 |
| ss | nutile_clkbuf_2 | leakage | 1 | 0.5 | 5 | 508 |
| ss | nutile_clkbuf_2 | row | 7 | 61.2 | 104 | 26467 |
| ss | nutile_inv_1 | leakage | 1 | 0.3 | 5 | 508 |
| ss | nutile_inv_1 | row | 7 | 18.4 | 106 | 26795 |
| ss | nutile_inv_2 | leakage | 1 | 0.5 | 5 | 508 |
| ss | nutile_inv_2 | row | 7 | 33.5 | 106 | 26782 |
| ss | nutile_inv_4 | leakage | 1 | 0.6 | 5 | 508 |
| ss | nutile_inv_4 | row | 7 | 63.8 | 106 | 26829 |
| ss | nutile_nand2_1 | leakage | 1 | 0.6 | 5 | 508 |
| ss | nutile_nand2_1 | row | 14 | 95.9 | 280 | 71894 |
| ss | nutile_nor2_1 | leakage | 1 | 0.7 | 5 | 508 |
| ss | nutile_nor2_1 | row | 24 | 278.3 | 849 | 233586 |
| tt | nutile_cgcpeff_1 | clkq | 10 | 526.0 | 158 | 32131 |
| tt | nutile_cgcpeff_1 | constraint | 112 | 368.3 | 694 | 143332 |
| tt | nutile_cgcpeff_1 | enable cap | 1 | 2.5 | 5 | 1022 |
| tt | nutile_cgcpeff_1 | leakage | 4 | 10.4 | 80 | 8032 |
| tt | nutile_clkbuf_2 | leakage | 1 | 0.5 | 5 | 508 |
| tt | nutile_clkbuf_2 | row | 7 | 43.8 | 76 | 19132 |
| tt | nutile_inv_1 | leakage | 1 | 0.3 | 5 | 508 |
| tt | nutile_inv_1 | row | 7 | 13.4 | 79 | 19757 |
| tt | nutile_inv_2 | leakage | 1 | 0.4 | 5 | 508 |
| tt | nutile_inv_2 | row | 7 | 22.4 | 79 | 19757 |
| tt | nutile_inv_4 | leakage | 1 | 0.6 | 5 | 508 |
| tt | nutile_inv_4 | row | 7 | 40.7 | 79 | 19808 |
| tt | nutile_nand2_1 | leakage | 1 | 0.4 | 5 | 508 |
| tt | nutile_nand2_1 | row | 14 | 56.0 | 194 | 48838 |
| tt | nutile_nor2_1 | leakage | 1 | 0.5 | 5 | 508 |
| tt | nutile_nor2_1 | row | 22 | 167.2 | 511 | 144586 |
| all | | | 594 | 4433.7 | 6277 | 1455323 |

## After (daed3ae, `taskset -c 0,1`, `-j 2`, nothing else running)

'history' is the one-instance run whose node voltages a deck's instances start from.

| corner | cell | kind | runs | CPU s | simulated ns | time points |
|---|---|---|---|---|---|---|
| ff | nutile_cgcpeff_1 | clkq | 7 | 100.4 | 114 | 7995 |
| ff | nutile_cgcpeff_1 | constraint | 48 | 89.4 | 148 | 8692 |
| ff | nutile_cgcpeff_1 | enable cap | 1 | 1.3 | 5 | 1106 |
| ff | nutile_cgcpeff_1 | history | 15 | 14.4 | 81 | 6435 |
| ff | nutile_cgcpeff_1 | leakage | 1 | 2.5 | 20 | 414 |
| ff | nutile_clkbuf_2 | leakage | 1 | 0.4 | 5 | 508 |
| ff | nutile_clkbuf_2 | row | 7 | 8.6 | 58 | 3104 |
| ff | nutile_inv_1 | leakage | 1 | 0.3 | 5 | 508 |
| ff | nutile_inv_1 | row | 7 | 3.9 | 62 | 2963 |
| ff | nutile_inv_2 | leakage | 1 | 0.4 | 5 | 508 |
| ff | nutile_inv_2 | row | 7 | 5.4 | 62 | 3065 |
| ff | nutile_inv_4 | leakage | 1 | 0.4 | 5 | 508 |
| ff | nutile_inv_4 | row | 7 | 9.4 | 62 | 3244 |
| ff | nutile_nand2_1 | leakage | 1 | 0.6 | 5 | 508 |
| ff | nutile_nand2_1 | row | 14 | 13.2 | 154 | 6605 |
| ff | nutile_nor2_1 | leakage | 1 | 0.6 | 5 | 508 |
| ff | nutile_nor2_1 | row | 20 | 19.5 | 312 | 11135 |
| ss | nutile_cgcpeff_1 | clkq | 7 | 109.6 | 206 | 8651 |
| ss | nutile_cgcpeff_1 | constraint | 48 | 81.9 | 155 | 8212 |
| ss | nutile_cgcpeff_1 | enable cap | 1 | 1.3 | 5 | 1061 |
| ss | nutile_cgcpeff_1 | history | 15 | 15.7 | 127 | 6482 |
| ss | nutile_cgcpeff_1 | leakage | 1 | 2.8 | 20 | 414 |
| ss | nutile_clkbuf_2 | leakage | 1 | 0.3 | 5 | 508 |
| ss | nutile_clkbuf_2 | row | 7 | 5.7 | 104 | 3616 |
| ss | nutile_inv_1 | leakage | 1 | 0.4 | 5 | 508 |
| ss | nutile_inv_1 | row | 7 | 3.5 | 106 | 3451 |
| ss | nutile_inv_2 | leakage | 1 | 0.2 | 5 | 508 |
| ss | nutile_inv_2 | row | 7 | 5.2 | 106 | 3538 |
| ss | nutile_inv_4 | leakage | 1 | 0.5 | 5 | 508 |
| ss | nutile_inv_4 | row | 7 | 9.3 | 106 | 3661 |
| ss | nutile_nand2_1 | leakage | 1 | 0.5 | 5 | 508 |
| ss | nutile_nand2_1 | row | 14 | 11.2 | 280 | 8228 |
| ss | nutile_nor2_1 | leakage | 1 | 0.5 | 5 | 508 |
| ss | nutile_nor2_1 | row | 24 | 24.8 | 849 | 21510 |
| tt | nutile_cgcpeff_1 | clkq | 7 | 114.5 | 151 | 8258 |
| tt | nutile_cgcpeff_1 | constraint | 48 | 99.5 | 152 | 8644 |
| tt | nutile_cgcpeff_1 | enable cap | 1 | 1.1 | 5 | 1075 |
| tt | nutile_cgcpeff_1 | history | 15 | 16.9 | 99 | 6452 |
| tt | nutile_cgcpeff_1 | leakage | 1 | 2.8 | 20 | 414 |
| tt | nutile_clkbuf_2 | leakage | 1 | 0.4 | 5 | 508 |
| tt | nutile_clkbuf_2 | row | 7 | 7.8 | 76 | 3303 |
| tt | nutile_inv_1 | leakage | 1 | 0.2 | 5 | 508 |
| tt | nutile_inv_1 | row | 7 | 2.9 | 79 | 3161 |
| tt | nutile_inv_2 | leakage | 1 | 0.2 | 5 | 508 |
| tt | nutile_inv_2 | row | 7 | 5.0 | 79 | 3267 |
| tt | nutile_inv_4 | leakage | 1 | 0.5 | 5 | 508 |
| tt | nutile_inv_4 | row | 7 | 9.5 | 79 | 3419 |
| tt | nutile_nand2_1 | leakage | 1 | 0.5 | 5 | 508 |
| tt | nutile_nand2_1 | row | 14 | 12.0 | 194 | 7009 |
| tt | nutile_nor2_1 | leakage | 1 | 0.5 | 5 | 508 |
| tt | nutile_nor2_1 | row | 22 | 20.5 | 511 | 15148 |
| all | | | 426 | 839.0 | 4677 | 192876 |

## What changed, and why each is safe

- **One analysis per run.** ngspice in batch mode runs the netlist's analyses by itself; a deck that
  also had `.control run .endc` was simulated twice (the log holds two copies of every result).
  Every characterisation deck, `arc.py` and `verify/simcheck.py` now run once (same numbers);
  `ngspice.run` refuses a deck with both.
- **Time steps by the error estimate** (`charrun.TIMING`: chgtol 1e-16, trtol 0.3, reltol 3e-4;
  tmax 50 ps) instead of tmax 1..5 ps everywhere. Worst delay/transition of a 7-load row against
  the same deck at tmax 0.5 ps (1 ps for the flip-flop), and worst internal energy as a share of
  the row's largest:

  | row | before: tmax 1..5 ps | after: TIMING |
  |---|---|---|
  | nand2_1 B tt slew 1 | 0.95 %, energy 0.11 % | 0.44 %, energy 0.48 % |
  | nor2_1 A tt slew 1 | 0.93 %, energy 0.04 % | 0.42 %, energy 0.35 % |
  | nand2_1 A ss slew 1 | 0.51 %, energy 0.08 % | 0.33 %, energy 0.26 % |
  | inv_1 A ff slew 1 | 1.51 %, energy 0.21 % | 0.48 %, energy 1.71 % |
  | clkbuf_2 A ff slew 0 | 0.31 %, energy 0.01 % | 0.34 %, energy 1.27 % |
  | cgcpeff_1 CLK tt slew 0.33 ns | 2.30 %, energy 0.02 % (90 s) | 0.47 %, energy 0.03 % (21 s) |
  | cgcpeff_1 CLK ff slew 0, load 0, Q rise / fall transition | +4.84 % / +3.72 % | +0.42 % / +0.30 % |

  Settings tried and left: tmax 500 ps (internal energies off by up to 1.2 % of a row's largest;
  a source current rings under the trapezoidal rule over long steps), xmu = 0.49 (damps the ringing
  but biased inv_1's rise energy 3 % at the largest load), method = gear (22 % more points, no
  better), chgtol 1e-18 (2 to 3 times the points for 0.1 %).
- **The ENABLE capacitance** deck keeps a 5 ps largest step: its source current is the only thing
  that moves, and with the error control it rang (3.04 fF against 2.30 fF at 5, 1 and 0.2 ps).
- **Setup/hold by parallel sweeps** (`charseq.boundary`): each run holds 3 instances at the
  quarter points of the bracket (the first run also its two ends), 6 runs instead of 14 serial
  bisection steps; with 2**b - 1 instances every offset is a point a bisection visits, so the result
  is the bisection's (`tests/test_char_method.py` checks this for 1, 3, 7 and 15 instances). Pass/fail
  decks use looser tolerances (`charrun.CAPTURE`); on all 16 tt/ss boundaries they land on the same
  grid point as with TIMING (chgtol 1e-15 or trtol 2 moved some by one to three grid points).
- **A shared history.** What every instance of a deck does alike (edge A of a table row; edge 1 of a
  sweep, and once the bracket is narrow also the clock's fall and the early input changes) is
  simulated once on one instance; the instances start from its node voltages (`.ic` on every net).
  Checked: a sweep across the tt boundary and a table row give the same outcomes and delays within
  0.5 % as the same decks simulated whole (`tests/test_char_method.py`).
- **Leakage** of the flip-flop's four states in one run (1.7 s against 14 s; the same values within
  5e-5).
- **One pool** for every run of every corner, the flip-flop's first; the extractions once for all
  corners (the flip-flop was extracted once per corner) and in the pool.
- **Magic's capacitor order.** Magic writes the capacitor lines in an order that changes from run
  to run; with the step following the error estimate two extractions gave values differing in the
  fifth digit. `verify/extract.canonical_capacitors` puts them in one order.
- **Stimulus guards.** A PWL step that starts inside the previous ramp raises. Two such waveforms
  were in the old decks: the flip-flop's CLK at slew index 6 (4.18 ns ramp in a 4 ns high phase;
  the high phase is now ramp + settling guess) and the hold test at the bracket's end (D back 1000
  ps before the edge while its 549 ps ramp from 1500 ps before had not ended; D now changes 1600 ps
  before).

## What moved in the committed tables (against d3de8d4)

All constraints, delays and leakages within 1 %, all other energies and capacitances within 2 %,
except:
- **Transitions at the smallest load** (load index 0, slew index 0..2 for the row cells, every
  slew for the flip-flop), down by 1.0 to 2.8 % (row cells) and 1.1 to 4.8 % (flip-flop, ff
  worst): the old 1..5 ps step over-stated the fastest edges (references above).
- **nutile_cgcpeff_1 Q fall_power**, tt, slew index 3, load index 6: +2.1 % of the table's largest
  (its window, one clock period, is now the CLK ramp plus the settling guess long).
- **nutile_cgcpeff_1 CLK capacitance**: +13 % tt, +9 % ss, +4 % ff. It is the charge of a window
  holding both CLK edges, whose charges nearly cancel: a residual that moves with any change of
  numerics; it is not the pin's load (a row of `nutile targets`: the CLK capacitance against spec.CLK_PIN_C).

## What is left

The flip-flop is 75 % of the CPU: 7 table rows of 7 instances each (110 s a corner) and 8
sweeps (95 s a corner). Measured and not taken: looser TIMING tolerances (reltol 5e-4: 20 % less
CPU, the flip-flop's worst transition error 0.8 %, row cells 1.1 %); tmax 500 ps (10 % less, energies
up to 1.2 % of a row's largest off).
