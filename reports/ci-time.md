# CI time

Latest: clean clone at 21c82bc (the pulse-window bench, `make window`, and its checks), `git clone . $T && cd $T
&& time HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, nothing else running on the machine but
file reads and edits: 1227 passed, 0 failed in 1:21:47 of pytest, 82m46.4s wall (user 158m55s, sys
4m37s): **over the 60-minute budget** (a row of `nutile targets`); `ci: 4963 s`; `nutile targets`
printed 39 rows. Stages whose code did not change since 7fdbf1d took about twice as long (the Liberty
regenerated 2392 s against 1160 s, the float report 616 s against 309 s, the column transient 615 s
against 324 s, the sign-off of every row cell 447 s against 256 s) and the CPU time of the run
doubled (user 158m55s against 80m11s) for 151 more tests: this machine ran the same work at about
half the speed in this run. Right after it, the window bench (`python -m nutile.bench.window`, four
processes on cores 4-7) took 41 s against 34 s at 16:59 the same day, and one ngspice deck took
1.7 to 2.1 s on cores 0, 1 and 5 alike, so the cause was not found. What the pulse-window bench adds:
tests/test_window.py, 97 s for the recheck of every row (its other cases a few seconds); the SEU
recheck (tests/seu_recheck.py) took 289 s in its setup. Slowest: the Liberty regenerated 2392 s, its
independent bench 674 s (beside each other), the float report 616 s, the column transient 615 s,
the sign-off of every row cell 447 s, the column N = 1 command 408 s, the LEF regenerated 392 s,
the block 352 s, the flip-flop's margin fixture 348 s, the SEU recheck 289 s.

Before it: the run of 382be0c (the critical charge at the legal data times) on this machine was
stopped at about 30 % of the tests after 61 minutes, unfinished; the run CI made when it landed passed in 1671 s on its own machine.

Before it: clean clone at 7fdbf1d (cc56df7's code; this file's text only), `git clone . $T && cd $T
&& time HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, nothing else running on the machine but
file reads and edits: 1076 passed, 0 failed in 42:00 of pytest, 42m38.3s wall (user 80m11s, sys
3m16s, the cores busy 97.8 %): inside the 60-minute budget, over the 25-minute CI aim;
`ci: 2556 s`; `nutile targets` printed 34 rows. The same code as the run at cc56df7 below, 7m26s
shorter, started 51 minutes after it: this machine's speed from one hour to the next (the Liberty
regenerated 1160 s against 1409 s). Slowest: the Liberty regenerated 1160 s, its independent bench
336 s (beside each other), the column transient 324 s, the float report 309 s, the sign-off of
every row cell 256 s, the cells' build 244 s, the column N = 1 command 208 s, the SEU recheck 173
s, the block 159 s, the flip-flop's margin fixture 155 s.

Before it: clean clone at cc56df7 (27dd620 with tests/conftest.py's WHILE_CELLS_BUILD: the cell-free
files the second worker runs while the first builds the cells), `git clone . $T && cd $T && time
HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, nothing else running on the machine but file
reads and edits: 1076 passed, 0 failed in 49:26 of pytest, 50m04.0s wall (user 94m29s, sys
3m42s): inside the 60-minute budget, over the 25-minute CI aim; `ci: 3001 s`; `nutile
targets` printed 34 rows. The two cores were busy 98.1 % of the run (user and system time over
twice the wall time), against 96.7 % at 27dd620 below; the wall time is the same within this
machine's spread (the Liberty regenerated, unchanged code, 1409 s against 1464 s). Slowest: the
Liberty regenerated 1409 s, its independent bench 416 s (beside each other), the column transient
389 s, the float report 381 s, the sign-off of every row cell 265 s, the column N = 1 command 233
s, the cells' build 231 s, the SEU recheck 197 s, the block 188 s, the flip-flop's margin fixture
181 s.

Before it: clean clone at 27dd620 (the flip-flop's independent Liberty bench, tests/ff_libcheck.py,
at the time steps of that commit: its ngspice CPU 338 s against 684 s), `git clone . $T && cd $T &&
time HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, nothing else running on the machine but file
reads and edits: 1076 passed, 0 failed in 49:27 of pytest, 50m10.8s wall (user 93m26s, sys
3m36s): inside the 60-minute budget, over the 25-minute CI aim; `ci: 3009 s`; `nutile
targets` printed 34 rows. Longer than the run at e4daca1 below (44m23.4s) with less work: the
stages whose code did not change took 10 to 20 % longer in this run (the Liberty regenerated 1464 s
against 1287 s, the float report 399 s against 318 s, the column N = 1 command 227 s against 196
s), and the flip-flop's bench took 583 s against 745 s. This machine's speed moves by that much
from one hour to the next: the same bench (tests/ff_libcheck.py, two processes on two free cores)
used 338 s of ngspice CPU at 00:58 and 380 to 383 s at 02:50 the same night. Slowest: the Liberty
regenerated 1464 s, its independent bench 583 s (beside each other), the float report 399 s, the
column transient 363 s, the cells' build 262 s, the column N = 1 command 227 s, the flip-flop's
margin fixture 221 s, the sign-off of every row cell 194 s, the block 168 s.

This machine against the 25-minute CI aim's reference machine: `make` (the column on its defaults, the venv included)
at 6880902 in a fresh clone with an empty `HOME`, `taskset -c 4,5`, two test runs of this
project on cores 0 to 3 beside it: 4m25.9s (user 4m39s), against 2:41 there for the same
command at the same commit: this machine took 1.65 times as long that night. The aim's 25
minutes there would be about 41 minutes here; no run here has come that low (44m23 at e4daca1,
50m11 at 27dd620, 50m04 at cc56df7, 42m38 at 7fdbf1d).

Where the two cores' time goes (measured at f5854a8, the code before 27dd620, in a clean clone
with `NUTILE_SIM_STATS` set and one line added to that clone's `nutile/bench/ngspice.py` that
writes each deck's sha256 beside its statistics; `taskset -c 2,3 make test`, another clean-clone
run on cores 0 and 1 beside it: 15 failed, each a report's provenance, which the added line made
stale, 1061 passed, 49m22 wall, user 93m36s): 2106 ngspice runs used 3693 s of CPU, 63 % of the
run's 97 CPU-minutes; the rest is KLayout's DRC and LVS, CP-SAT, Magic, OpenROAD and Python.

| ngspice runs of | runs | CPU s |
|---|---|---|
| the characterisation (the Liberty regenerated; tests/test_char_method.py) | 583 | 1357 |
| the flip-flop's independent Liberty bench (tests/ff_libcheck.py, before 27dd620) | 129 | 868 |
| the static-state bench (reports/float.md made again, the Liberty's 48 leakage states, the sleep tests) | 1037 | 636 |
| the column transient (N = 1 schematic twice, N = 8 extracted at tt and ss) | 4 | 347 |
| the SEU recheck (tests/seu_recheck.py) | 115 | 185 |
| the CML benches | 49 | 111 |
| every other deck (function checks, arcs, the sign-off's benches) | 189 | 179 |

What was tried and what it gave:
- The independent bench's time steps (27dd620, test code): its charge decks kept gear and
  reltol 1e-4 with a 100 ps largest step (was 5 ps), its pass/fail and leakage decks reltol 1e-3
  and a 500 ps largest step (was 1e-4 and 100 ps). Every entry at tt, ss and ff against the
  earlier settings (`python tests/ff_libcheck.py` as a script with the settings replaced, on two
  free cores): boundaries within one bisection step (1 ps), capacitances within 0.2 %, internal
  powers within 0.5 %, every comparison with the Liberty the same; ngspice CPU 338 s against 684
  s. Two other settings measured: charge tmax 50 ps with pass/fail reltol 1e-3 (390 s, entries
  within 1.1 %), charge tmax 20 ps with pass/fail reltol 3e-4 (483 s, within 0.5 %).
  `pytest tests/test_ff_liberty.py` on four cores: 57 passed.
- The characterisation's pin-edge decks (nine runs, 305 s of CPU) with gear and a 50 ps largest
  step instead of the trapezoidal rule and 5 ps: 269 s. Their step follows the error estimate
  (reltol 3e-4, trtol 0.3), not the largest step; 36 s was not worth changing the Liberty. Not
  changed.
- KLU instead of ngspice's default sparse solver on one charge deck (8 instances of the extracted
  flip-flop): 22.95 s against 24.71 s of CPU. The kit's .spiceinit leaves KLU off ("KLU solver
  still do not work correctly for every simulation"); 7 % was not worth a solver the kit does not
  vouch for. Not changed.
- The kit's model files cost 0.196 s a run (ten runs of a two-element deck: 0.196 s with both
  `.lib` lines, 0.143 s with the MOS one only, 0.012 s with neither): 2106 runs, about 410 s of
  the run's CPU. A model file written once per run folder would parse the same parameters again;
  not tried.
- Four processes on two cores (each xdist worker's pool as large as the cores) against two: two
  copies of the bench side by side on two cores, each with two processes, 820 s of ngspice CPU
  and 412 s wall; each with one process, 763 s and 384 s. 7 %, less than this machine's own
  spread between runs, and a worker with a pool of one leaves a core idle whenever the other
  worker waits or runs one process; `conftest.jobs()` not changed.
- A Magic extraction of the flip-flop costs 0.55 s; the fixtures that each extract it were left
  as they are.
- The same deck text ran twice 230 times (205 s of CPU): the flip-flop's extracted static states
  at tt, ss and ff, once for the Liberty's leakage (test_views.py) and once for reports/float.md
  (test_static_state.py). Not shared: both are made by nutile.bench.static_state, which keeps no
  cache, in different worker processes; a cache there makes reports/float.md and
  reports/cgcpeff.md stale (their sources), and they were not made again for that run.

Before it: clean clone at e4daca1 (832ae04 with the review's test-only mends: drc_batch.errors_of,
one helper for test_drc_batch's planted batches), `git clone . $T && cd $T && time HOME=$(mktemp -d)
taskset -c 0,1 bash .ci/run`, nothing else running on the machine but file reads and edits: 1076
passed, 0 failed in 43:52 of pytest, 44m23.4s wall (user 83m38s, sys 3m02s): inside the 60-minute
budget, over the 25-minute CI aim; `ci: 2662 s`; `nutile targets` printed 34 rows. The
same tests as at 832ae04 used 16 CPU-minutes less (user 83m38 against 99m25): this machine's speed
moves between runs, as the stage times of the runs below show. Slowest: the Liberty regenerated
1287 s, its independent bench 745 s (beside each other), the column transient 332 s, the float
report 318 s, the cells' build 219 s, the column N = 1 command 196 s.

Before it: clean clone at 832ae04 (c57c125 with conftest.FIRST's CML leaves second, their test and
the README), `git clone . $T && cd $T && time HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`,
nothing else running on the machine but file reads and edits: 1076 passed, 0 failed in 52:21 of
pytest, 52m58.2s wall (user 99m25s, sys 3m40s): inside the 60-minute budget, over the 25-minute CI aim; `ci: 3176 s`; `nutile targets` printed 34 rows. The CML leaves second did not
shorten the run (52m58 against 51m39 at c57c125, user 99m25 against 95m37: this machine's spread
between two runs of nearly the same code): the cells' build (241 s, set-up of test_views.py) is
longer than the CML leaves' file (138 s), and the next file waits for it. Slowest stages: the
Liberty regenerated 1513 s, its independent bench 929 s (beside each other), the float report 351
s, the column transient 327 s, the cells' build 241 s, the column N = 1 command 236 s, the
flip-flop's margin fixture 219 s, the sign-off of every row cell 213 s, the rail vias 207 s, the
block 187 s.

Before it: clean clone at c57c125 (CI time, part 1: the DRC limit copies side by side in one kit DRC
run per worker instead of 74 runs, the LVS copies' and the CML leaves' DRC batched the same way,
tests/drc_batch.py; `make test` in two pytest-xdist workers, each test file whole in one, the
longest files first, the cells, their sign-off and the DRC limit copies made once for both),
`git clone . $T && cd $T && time HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, nothing else
running on the machine but file reads and edits: 1075 passed, 0 failed in 50:58 of pytest,
51m38.6s wall (user 95m37s, sys 3m26s): inside the 60-minute budget on this machine, over the 25-minute
CI aim; `ci: 3098 s`; `nutile targets` printed 35 rows (the CI time row
read the run before this one). User and system time together are 97 % of the two cores over the
run: what is left to gain is CPU, not scheduling. The slowest stages (`--durations`; under two
workers each is the wall time of a stage that shared the two cores with the other worker's, so
they are not one-core figures), beside the same stages of the reference machine's run at 6880902 (one file at a
time, its own machine) and of this machine's runs at df27ba9 (below) and 27dd620 (the latest, above):

| stage | 6880902 (s) | df27ba9 (s) | c57c125 (s) | 27dd620 (s) |
|---|---|---|---|---|
| Liberty regenerated from scratch, three corners (test_views.py fixture) | 415 | 787 | 1518 (beside the next row throughout) | 1464 |
| DRC one grid past every rule (test_drc_limits.py fixture: 74 kit runs, now 2 batch runs) | 389 | 667 | under 44 (with test_drc_batch.py's two planted batches) | 80 (in test_drc_batch.py's set-up) |
| independent bench of the flip-flop's Liberty (test_ff_liberty.py fixture) | 204 | 460 | 1075 | 583 |
| abutment arrays (test_abutment.py fixture) | 149 | 221 | 104 | 153 |
| reports/float.md made again (test_static_state.py) | 131 | 237 | 322 | 399 |
| column transient, schematic and extracted | 88 | 176 | 349 | 363 |
| OpenROAD block | 88 | 155 | 173 | 168 |
| sign-off of every row cell (signed_off fixture) | 76 | in test_ff_margin.py's set-up, 138 with its own | 211 | 194 |
| LVS limits (test_lvs_limits.py fixture; its DRC now two batch runs) | 75 | 137 | 111 | 140 |
| CML leaves (test_cml_layout.py fixture; DRC now one batch run) | 67 | 94 | 101 | 146 |
| column N = 1 command | 61 | 97 | 220 | 227 |
| rail vias (test_rail_vias.py fixture) | 61 | 135 | 203 | 156 |

The DRC limit copies give the same rule counts, copy by copy, in the batch runs as in one run each
(all 93 copies compared, at 1d2b674's parent: 74 runs in 209 s on six cores, two batches in 23 s
on two). Not batched, with the reason measured: the kit's models cost 0.15 s a ngspice run (20
runs each of a deck with only the two `.lib` lines, 0.166 s, and without them, 0.0145 s, one core),
7 % of the characterisation's CPU (753 runs, 1578 s of ngspice CPU in `make bench-char`'s run at
df27ba9, 6m45 on four cores); a second circuit in one ngspice process reads the `.lib` again, and
instances in one circuit share its time steps, which moves the Liberty's last digits, so the
characterisation and its independent bench stay one circuit a run. The abutment and rail-via
arrays are not batched: their runs are the deck's own work on a large array (the intact abutment
array 42 s deep and 33 s flat on one core), and their markers are located through the report's
cell references, which a flattened batch would not keep.

Before it: clean clone at df27ba9 (this machine's stage times one file at a time, for the order of
tests/conftest.py's FIRST), `git clone . $T && cd $T && time HOME=$(mktemp -d) taskset -c 0,1 bash
.ci/run` with `--durations=0 --durations-min=1` edited into the clone's .ci/run; on cores 2-7 cell
builds, the DRC batch trials and a four-core characterisation run for most of its time: 4 failed
(the four tests of tests/test_ci_tools.py that read .ci/run's `--durations=25`, edited in that
clone), 1055 passed in 1:14:09 of pytest, 74m46.3s wall (user 118m44s, sys 5m16s); `ci: 4484 s`.

Before it: clean clone at 9b83541 (the critical charge over the clock cycle: nutile.bench.seu_cycle,
reports/seu.md and seu-cycle.json, the recheck of tests/seu_recheck.py), `git clone . $T && cd $T &&
time HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, nothing else running on the machine but a few
one-core reads: 1054 passed, 0 failed in 1:07:28 of pytest, 68m05.9s wall (user 108m04s): over the
60-minute budget on this machine; `ci: 4084 s`; `nutile targets` printed 34 rows. The new recheck's
fixture (14 points re-simulated, two planted) took 71.10 s, its other cases less than 17 s each.
Slowest: the Liberty regeneration 755.81 s, the DRC limit copies 532.95 s, the Liberty's independent
bench 367.14 s, the abutment array 275.00 s, the float report 230.75 s.

Before it: clean clone at 70dca01 (the code of f7dd3fb and documents), `git clone . $T && cd $T && time
HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, nothing else on cores 0 and 1; on cores 6 and 7
short bench trials of this machine's next work for about 15 of its first 35 minutes, nothing after:
1012 passed, 0 failed in 1:12:02 of pytest, 72m32.8s wall (user 114m27s): over the 60-minute
budget; `ci: 4351 s`; `nutile targets` printed 34 rows. Every large stage took about twice its
time at cbd9d12 (the same stages, fewer cells):

```
828.03s setup    tests/test_views.py::test_liberty_regenerates_byte_identical[tt]
636.52s setup    tests/test_drc_limits.py::test_copy[Act_a:Act.a-at]
396.49s setup    tests/test_ff_liberty.py::test_pin_capacitance_matches_bench[tt]
268.48s setup    tests/test_abutment.py::test_abutment_array
216.76s call     tests/test_static_state.py::test_float_report_equals_a_fresh_one
199.85s call     tests/test_column_tiling.py::test_column_transient_schematic_and_extracted
190.90s call     tests/test_block.py::test_block_routes_and_signs_off
138.42s setup    tests/test_cml_layout.py::test_drc_clean[nutile_cml2cmos_1]
133.82s setup    tests/test_column_tiling.py::test_column_command_signs_off[1]
123.21s setup    tests/test_ff_margin.py::test_margin_agrees_with_the_function_check_at_ss[added0-True]
118.12s setup    tests/test_lvs_limits.py::test_intact_cells_pass
103.10s setup    tests/test_rail_vias.py::test_every_row_cell_clean_under_the_rail_vias
```

The machine's load average stood at 3.0 with nothing of this project running before the run;
why the stages took twice as long was not found. The three runs since the guard rings went into the
product all ended over the budget here (66m06, 65m32, 72m33); bringing CI back under it is the CI
time work queued next but one.

Before it: clean clone at f7dd3fb (guard rings in the product: the p ring's well edge within the
kit's generated-nBuLay bound, nutile.verify.nbl; every report and view made again; the Liberty
check's edge order; the clock entry's ss duty a listed miss), `git clone . $T && cd $T && time
HOME=$(mktemp -d) taskset -c 2,3 bash .ci/run`, another clean-clone run on cores 0 and 1 for its
first 24 minutes, nothing else after: 1012 passed, 0 failed in 1:05:28 of pytest, 66m06 wall: over the 60-minute budget (an uncontended run was not made); `ci: 3964 s`;
`nutile targets` printed 34 rows. The run on cores 0 and 1 before it (commit 79e6790, the same
code but the three test fixes; a full test run on cores 2-7 beside it throughout): 3 failed, 1003
passed in 1:04:55 of pytest, 65m32 wall, over the budget with six other cores busy.

Before it: clean clone at f91149a (guard rings: the placement's ring stage, their drawing, claims
and measurement; the flip-flop built with rings beside the product, reports/rings.md; every report
made again), `git clone . $T && cd $T && time HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`,
nothing else running on cores 0 and 1 (other cores idle but for short reads): 981 passed, 0
skipped in 39m17s of pytest, 39m39.4s wall (budget 60 minutes); `ci: 2379 s`; `nutile targets`
printed 34 rows.

Before it: clean clone at ffb935f (the cells report's solver gaps and their row of `nutile targets`;
nutile.verify.rings and its tests on drawn rings), `git clone . $T && cd $T && time HOME=$(mktemp -d)
taskset -c 0,1 bash .ci/run`, nothing else running: 960 passed, 0 skipped in 35m49s of pytest,
36m10.1s wall (budget 60 minutes); `ci: 2169 s`.

Before it: clean clone at cbd9d12 (the converters' rppd input stage and their stated figures, the
resistor band beside pMOS, the end-cap's kit ties and the column's tie check, every report made
again), `git clone . $T && cd $T && time HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, a cells
report and focused tests on other cores for its first 15 minutes: 935 passed, 0 skipped in 35m39s
of pytest, 36m01.4s wall (budget 60 minutes); `ci: 2160 s`. Slowest set-ups in its durations list:
the Liberty's regeneration from scratch 413 s, the DRC limit copies 356 s, the independent bench of
the flip-flop's Liberty 198 s.

Before it: clean clone at acf8feb (charseq's leak_when on when_of; nothing else), same command,
nothing else running: 803 passed, 0 skipped in 46m06s of pytest, 46m31.7s wall (budget 60
minutes); `ci: 2790 s`.

Before it: clean clone at db7f680 (the clock driver's Verilog model and its check; the SEU bench on
the current layout; every report made again), `git clone . $T && cd $T && time HOME=$(mktemp -d)
taskset -c 0,1 bash .ci/run`, nothing else running: 803 passed, 0 skipped in 45m44s of pytest,
46m11.5s wall (budget 60 minutes); `ci: 2770 s`.

Before it: clean clone at e705274 (the flip-flop's Liberty: pin capacitance per state, D's setup and
hold over both stored Q, min_pulse_width, input-pin internal power; the independent bench of
tests/ff_libcheck.py at three corners; spec.CLK_PIN_C 31 fF), `git clone . $T && cd $T && time
HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, report builds on six other cores: 799 passed, 0
skipped in 40m20s of pytest, 41m04.3s wall (budget 60 minutes); `ci: 2463 s`. Slowest
set-ups in its durations list: the Liberty's regeneration from scratch 464 s, the independent
bench of the flip-flop's Liberty (tests/test_ff_liberty.py) 254 s.

Before it: clean clone at fd383db (sg13g2_dfrbp_1 in every static state beside the flip-flop's sleep
in reports/cgcpeff.md, by the static-state bench; its checks), `git clone . $T && cd $T && time
HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, characterisation and CML benches on six other cores:
739 passed, 0 skipped in 32m56s of pytest, 33m19.5s wall (budget 60 minutes); `ci: 1999 s`.

Before it: clean clone at d53ec79 (charseq's leakage states from nutile.bench.sleep; a figure
reports/cgcpeff.md writes FAILED is a row of `nutile targets`; reports/block.md made again),
`git clone . $T && cd $T && time HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, `make railvia` on
six other cores for its first two minutes: 707 passed, 0 skipped in 31m38s of pytest, 32m01.8s wall
(budget 60 minutes); `ci: 1921 s`.

Before it: clean clone at 0ba2ad2 (the flip-flop's sleep driver MZS, every view and report made again, the Liberty's 16 leakage states from the static-state bench, the sleep section of
reports/cgcpeff.md and tests/test_sleep.py), same command, other cores idle but for three minutes of
focused tests at the start: 703 passed, 0 skipped in 34m57s of pytest, 35m20.3s wall (budget 60
minutes); `ci: 2120 s`.

Before it: clean clone at d8a7052 (the V2.c-past and LEF-pin test fixes; the static-state bench, whose
reports/float.md CI makes again from its own cells in 167 s), `git clone . $T && cd $T && time
HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, with report and cell builds running on the six other
cores: 685 passed, 0 skipped in 34m23s of pytest, 34m45.6s wall (budget 60 minutes); `ci: 2084 s`.

Before it: clean clone at 861c23e (the rail keep-out and the LEF's cut layers), same command, the report builds on the
six other cores: 5 failed, 609 passed in 33m05s (tests/test_drc_limits.py Vn_c:V2.c-past and four
LEF-pin cases of tests/test_gates_views.py, fixed in 263f916), 33m27.9s wall.

Before it: clean clone at de2fce9 (the same code; tests/test_lvs_limits.py reads its misses from
tests/misses.json), same command, nothing else running: 591 passed, 0 skipped in 30m25s of pytest,
30m54.2s wall (budget 60 minutes); `ci: 1852 s`.

Before it: clean clone at 39f9982 (DRC one grid past every rule of USED, 93 copies in 74 kit DRC
runs; LVS one grid off and the port-order wrapper in every row cell's LVS; the abutment array with
one placed cell damaged; every report made again), `git clone . $T && cd $T && time HOME=$(mktemp -d)
taskset -c 0,1 bash .ci/run`, nothing else running on those two cores: 591 passed, 0 skipped in
30m29s of pytest, 30m54.3s wall (budget 60 minutes); `ci: 1853 s`. Run on two other cores
before it, the three new test files took 11m58s (tests/test_lvs_limits.py, test_abutment.py,
test_drc_limits.py: the cell build 229 s, which CI shares, and the DRC cases' fixture 442 s; the column report ran beside it on six other cores).

Before it: clean clone at c965700 (the review's mend: the Liberty reader's public group walk, used by
`nutile targets`; reports/cells.md made again, figures unchanged), same command, nothing else
running: 448 passed, 0 skipped in 23m14s of pytest, 23m44.5s wall (budget 60 minutes); `ci: 1424 s`.

Before it: clean clone at dc5d8e6 (the same code; README, this file and nutile/cli.py's `targets`
command written as a plain function), same command, nothing else running: 448 passed, 0 skipped in
23m44s of pytest, 24m13.0s wall (budget 60 minutes); `ci: 1451 s`.

Before it: clean clone at 8be8755 (the list of unmet targets, report provenance, the tool check before
the tests), `git clone . $T && cd $T && time HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, nothing
else running: 448 passed, 0 skipped in 22m35s of pytest, 22m59.4s wall (budget 60 minutes); `ci:
1378 s`; the Liberty regeneration 221 s, the block 164 s + 108 s, the column transient 124 s. Run alone,
the new test files took 15.4 s (tests/test_ci_tools.py with test_fault_machinery.py, two cores),
6.0 s (test_targets.py) and 17.9 s (test_provenance.py).

Before it: clean clone at a81cb88 (the review of the strict-readers change: the kit's latch nets of the
flip-flop report named through seu.matched_nodes), same command, nothing else running: 358 passed,
0 skipped in 28m40s of pytest, 29m18.4s wall (budget 60 minutes); the block 263 s + 151 s, the column
transient 166 s.

Before it: clean clone at b18932e (every tool gate fed damaged copies of a real run, planted
bugs as patches applied to a copy), `git clone . $T && cd $T && time HOME=$(mktemp -d) taskset -c 0,1
bash .ci/run`, nothing else running on those two cores: 358 passed, 0 skipped in 25m32s of pytest,
26m02.4s wall (budget 60 minutes). An earlier clean-clone run at 4c56841 (the same code
but for the fault-machinery test refactor, docs and README): 358 passed in 20m20s of pytest, 20m49.6s
wall (the Liberty regeneration 244 s there, 316 s in the later run; the slowest stages of the later
run below). The same tests took about 5 minutes longer in the later run; why was not found.

```
316.49s setup    tests/test_views.py::test_liberty_regenerates_byte_identical[tt]
191.84s setup    tests/test_block.py::test_block_routes_and_signs_off
167.56s call     tests/test_column_tiling.py::test_column_transient_schematic_and_extracted
111.89s call     tests/test_block.py::test_block_routes_and_signs_off
108.66s setup    tests/test_column_tiling.py::test_column_command_signs_off[1]
105.55s setup    tests/test_signoff.py::test_drc_clean[nutile_inv_1]
102.74s setup    tests/test_cml_layout.py::test_drc_clean[nutile_cml2cmos_1]
49.11s setup    tests/test_cgcpeff_layout.py::test_kpex_extraction_names_nets_and_works_at_tt_and_ss
35.40s call     tests/test_signoff.py::test_abutment_array
28.09s call     tests/test_column_tiling.py::test_wired_column_drc_clean_and_lvs_pass
```

## Previous

Previous latest: clean clone at c2ba9c0 (nothing skipped any more; review mends), same command: 154 passed, 0 skipped, 34m02.9s wall (budget 60 minutes; the aim then was 30).

Before it: clean clone at e61256e (characterisation with error-controlled time steps,
parallel setup/hold sweeps and a shared history), `git clone . $T && cd $T && time HOME=$(mktemp -d)
taskset -c 0,1 bash .ci/run`, nothing else running: 153 passed, 1 skipped in 36m13s of pytest,
36m58.0s wall (budget 60 minutes; the aim then was 30). The three-corner Liberty regeneration is
441 s of it (1795 s in the run below, 2007 s in the one before); the OpenROAD block (365 s + 189 s)
and the column transient (208 s) are now the largest stages.

```
441.11s setup    tests/test_views.py::test_liberty_regenerates_byte_identical[tt]
365.44s setup    tests/test_block.py::test_block_routes_and_signs_off
207.57s call     tests/test_column_tiling.py::test_column_transient_schematic_and_extracted
188.78s call     tests/test_block.py::test_block_routes_and_signs_off
174.45s setup    tests/test_cml_layout.py::test_drc_clean[nutile_cml2cmos_1]
152.27s setup    tests/test_signoff.py::test_drc_clean[nutile_inv_1]
132.61s setup    tests/test_column_tiling.py::test_column_command_signs_off[1]
84.73s setup    tests/test_cgcpeff_layout.py::test_kpex_extraction_names_nets_and_works_at_tt_and_ss
44.98s call     tests/test_signoff.py::test_abutment_array
38.71s call     tests/test_column_tiling.py::test_wired_column_drc_clean_and_lvs_pass
```

Run before it, at daed3ae (the same work before the `$ **FLOATING` capacitor lines were ordered
too): 1 failed, 29 errors (the CML chain's netlist had two capacitors of one name), 30m34s wall,
Liberty 452 s. The run before that, at e29d678: the Liberty regeneration differed from the committed
files in the fifth digit (Magic's capacitor order), 40m46s wall, Liberty 663 s with other jobs on the
machine's other cores.

## Previous

Previous latest: clean clone at 05d402b (the matched-pair placement, final code),
`git clone . /tmp/ci15 && cd /tmp/ci15 && time taskset -c 0,1 bash .ci/run`, nothing else running:
139 passed, 1 skipped in 49m24s of pytest, 50m03.0s wall (budget 60 minutes); the Liberty
regeneration 1795 s of it, the block 273 s + its call, the column transient 163 s.

Clean clone at 7726eed (matched-pair CML leaves, 94-site column, N = 8 column transient
in CI), `git clone . /tmp/ci14 && cd /tmp/ci14 && time taskset -c 2,3 bash .ci/run`: 139 passed,
1 skipped in 55m09s of pytest, 55m41.3s wall (budget 60 minutes). The Liberty regeneration alone
was 2007 s (33.5 min) against 1697 s in the run before (same code for it: row cells and flip-flop
only), so this machine ran slower; the margin to the budget is 4 minutes and the Liberty step is
where it must be won back.

```
2007.33s setup    tests/test_views.py::test_liberty_regenerates_byte_identical[tt]
248.63s setup    tests/test_block.py::test_block_routes_and_signs_off
183.36s call     tests/test_column_tiling.py::test_column_transient_schematic_and_extracted
141.50s call     tests/test_block.py::test_block_routes_and_signs_off
120.21s setup    tests/test_cml_layout.py::test_drc_clean[nutile_cml2cmos_1]
118.89s setup    tests/test_column_tiling.py::test_column_command_signs_off[1]
111.82s setup    tests/test_signoff.py::test_drc_clean[nutile_inv_1]
63.39s setup    tests/test_cgcpeff_layout.py::test_kpex_extraction_names_nets_and_works_at_tt_and_ss
```

Run before: clean clone at 51814a2 (the clock driver and the end-cap decap, before the matched
pairs), `taskset -c 0,1`, with the other six cores busy with the column report: 133 passed,
1 skipped in 47m50s of pytest, 48m27.6s wall (Liberty 1696 s).

## Earlier

Clean clone at f1cba27 (after the review refactors of cml_post, cml_report and the kpex
net naming), `git clone . /tmp/ci12 && cd /tmp/ci12 && time taskset -c 0,1 bash .ci/run`:
129 passed, 1 skipped, 1 xfailed in 43m48s of pytest, 44m18.1s wall (budget 60 minutes).

Last full run: `git clone . /tmp/ci11 && cd /tmp/ci11 && time taskset -c 0,1 bash .ci/run`
(commit 1ea62dc, 2 cores by taskset, ngspice one thread per run, nothing else running):

- whole `.ci/run` (venv install + pytest): 43m18.1s wall; budget 60 minutes on 2 cores
- pytest: 129 passed, 1 skipped, 1 xfailed in 2558.94s (0:42:38)

New since the run below: klayout-pex installed into its own venv and run on the flip-flop (55 s
for the fixture, venv included), the N = 4 column transient at ss as well as tt (62 s for the
test), the clock-rate bench tests. The Liberty regeneration is 25.0 min of the 43:

```
1502.57s setup    tests/test_views.py::test_liberty_regenerates_byte_identical[tt]
257.99s setup    tests/test_block.py::test_block_routes_and_signs_off
140.11s call     tests/test_block.py::test_block_routes_and_signs_off
112.76s setup    tests/test_column_tiling.py::test_column_command_signs_off[1]
106.74s setup    tests/test_signoff.py::test_drc_clean[nutile_inv_1]
79.45s setup    tests/test_cml_layout.py::test_drc_clean[nutile_cml2cmos_1]
62.43s call     tests/test_column_tiling.py::test_column_transient_schematic_and_extracted
54.93s setup    tests/test_cgcpeff_layout.py::test_kpex_extraction_names_nets_and_works_at_tt_and_ss
34.43s call     tests/test_signoff.py::test_abutment_array
25.31s call     tests/test_column_tiling.py::test_wired_column_drc_clean_and_lvs_pass
```

A run of the commit before the cml_post fix (0629e91), with other benches loading the other six
cores, took 53m02s and had 2 errors (the extracted CML DC tests needed a built flip-flop): with
the other cores busy every stage was 20-60 % slower (Liberty 33.7 min). Keep the CI machine's
cores to CI.

## Previous run

Last full run: `git clone . /tmp/ci8 && cd /tmp/ci8 && time taskset -c 0,1 bash .ci/run`
(commit 5beb620, 2 cores by taskset, ngspice one thread per run, other jobs on other cores):

- whole `.ci/run` (venv install + pytest): 38m16.8s wall; budget 60 minutes on 2 cores
- pytest: 123 passed, 1 skipped, 1 xfailed in 2269.02s (0:37:49)

Time per stage (pytest --durations; the 'setup' of the first test that needs a fixture is the
fixture). The largest stage is the Liberty regenerated from scratch at tt, ss and ff for every
cell (flip-flop setup/hold bisections included): 26.6 min of the 38. The other fixtures are
building every cell, the OpenROAD block, and the columns N = 1, 4, 8 (built, checked and LEF'd
in parallel):

```
1594.35s setup    tests/test_views.py::test_liberty_regenerates_byte_identical[tt]
219.02s setup    tests/test_block.py::test_block_routes_and_signs_off
89.89s call     tests/test_block.py::test_block_routes_and_signs_off
86.86s setup    tests/test_signoff.py::test_drc_clean[nutile_inv_1]
52.70s setup    tests/test_column_tiling.py::test_column_command_signs_off[1]
47.94s setup    tests/test_cml_layout.py::test_drc_clean[nutile_cml2cmos_1]
40.66s call     tests/test_column_tiling.py::test_column_transient_schematic_and_extracted
22.65s call     tests/test_signoff.py::test_abutment_array
12.33s call     tests/test_column_tiling.py::test_wired_column_drc_clean_and_lvs_pass
11.99s call     tests/test_seu.py::test_cgcpeff_qi_qcrit_follows_load_and_keeper
10.96s call     tests/test_determinism.py::test_byte_identical
8.97s call     tests/test_damage.py::test_metal1_space_below_rule_fails_drc
6.73s call     tests/test_cml_schematic.py::test_chain_captures_and_swapped_inputs_invert
4.98s call     tests/test_seu.py::test_latch_bisection_matches_sweep
```

Clean-clone run on commit d510c82 (this file's previous version, the last code change): 123 passed,
1 skipped, 1 xfailed in 37m35s of pytest, 38m04.8s wall.

The run before it (commit 16edc32, typ Liberty only): 22m35s. The commits after 5beb620 change
only the column transient's clock-phase parameter (default unchanged) and documents; the column
tests were re-run alone after them.
