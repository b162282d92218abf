"""How characterisation runs ngspice: the time-step control of every characterisation deck, and
runs cached by the hash of their deck text.

Time steps. ngspice's local truncation error control takes a charge tolerance `chgtol` (default
1e-14 C, sized for pF nodes) and `trtol` (default 7). A cell's nodes hold a few fF, whose whole
swing is below 1e-14 C, so with the defaults the step is never limited by the error: it runs at
the largest step (tmax), and accuracy used to be bought with a small tmax everywhere (1..5 ps),
idle stretches included. Here the error control does the work: steps are short while a node
moves and long while nothing does, and tmax only caps the idle steps.

The trapezoidal rule leaves a source's current ringing over long steps, and a charge integrated
from it (supply energy, pin capacitance) was up to 8 % off at tmax 500 ps: see TMAX_PS. (xmu =
0.49 damps the ringing but biases the charge: a 3 % error in inv_1's rise energy at the largest
load.)

Measured on the Magic extractions (reports/char-time.md), against the same deck at tmax 0.5 ps
with a 0.2 ps first step (row cells) or tmax 1 ps (the flip-flop's CLK->Q row at tt, slew 0.33 ns,
half period 8 ns): worst delay or transition of a table row (7 loads), and worst internal energy
(supply less load energy) as a share of the row's largest:

    row                    tmax 1..5 ps, default tolerances    TIMING, TMAX_PS
    nand2_1 B tt slew 1    0.95 %, energy 0.11 %               0.44 %, energy 0.48 %
    nor2_1 A tt slew 1     0.93 %, energy 0.04 %               0.42 %, energy 0.35 %
    nand2_1 A ss slew 1    0.51 %, energy 0.08 %               0.33 %, energy 0.26 %
    inv_1 A ff slew 1      1.51 %, energy 0.21 %               0.48 %, energy 1.71 %
    clkbuf_2 A ff slew 0   0.31 %, energy 0.01 %               0.34 %, energy 1.27 %
    cgcpeff_1 CLK tt       2.30 %, energy 0.02 % (90 s CPU)    0.47 %, energy 0.03 % (21 s CPU)

Pass/fail decks (CAPTURE)
were checked on all eight setup/hold boundaries of the flip-flop at tt and ss: the same grid
point as with TIMING and as with the previous method's tolerances (chgtol 1e-15 or trtol 2 moved
some by one or three grid steps).
"""
import hashlib
import json
import os
import shutil
from pathlib import Path

from nutile.bench.ngspice import run

TSTEP_PS = 1.0                # first step after t = 0 (and the print step, unused: .meas reads the points)
# longest step, reached only where no node moves; it also bounds how long a source's current may
# ring under the trapezoidal rule between steps (see FINE_TMAX_PS): internal energies, which are
# small differences of supply and load energy, were off by up to 1.2 % of the table's largest at
# 500 ps, 0.5 % at 50 ps and 0.1 % at 20 ps; 50 ps costs 10 % more CPU than 500 ps, 20 ps 50 %
TMAX_PS = 50.0
CAPTURE_TMAX_PS = 500.0       # pass/fail decks integrate no current
# decks whose .meas read edges (delays, transitions) and charges
TIMING = ".option chgtol=1e-16 trtol=0.3 reltol=3e-4"
# decks that only ask whether a flip-flop captured (setup/hold sweeps): the final state, far
# from its switching threshold, needs less; the boundaries found are the same grid points
CAPTURE = ".option chgtol=1e-16 trtol=1"


# The error control sees node voltages. A source current that charges a node nothing else
# follows (ENABLE into one gate) is left ringing by the trapezoidal rule over long steps, and a
# charge integrated from it is off (measured: the ENABLE capacitance 32 % high, 3.04 against
# 2.30 fF at tmax 5, 1 and 0.2 ps). Such a deck keeps a short largest step: FINE_TMAX_PS.
FINE_TMAX_PS = 5.0


def pwl(points) -> str:
    """PWL(...) of (time ps, volts) points."""
    return "PWL(" + " ".join(f"{t:.6g}p {v:.6g}" for t, v in points) + ")"


def tran(tstop_ps: float, accuracy: str | None = None, tmax_ps: float | None = None) -> list[str]:
    """The analysis lines of a characterisation deck that ends at `tstop_ps` (TIMING, TMAX_PS
    unless given)."""
    return [accuracy or TIMING, f".tran {TSTEP_PS:g}p {tstop_ps:.6g}p 0 {tmax_ps or TMAX_PS:g}p"]


def capture_tran(tstop_ps: float) -> list[str]:
    """The analysis lines of a pass/fail deck."""
    return tran(tstop_ps, CAPTURE, CAPTURE_TMAX_PS)


def cached_run(deck: str, rundir: Path, cache: Path, tag: str = "") -> dict:
    """run(deck) through a cache keyed by the deck's text: a run already made is read back."""
    key = hashlib.sha256(deck.encode()).hexdigest()[:24]
    f = Path(cache) / f"{key}.json"
    if f.exists():
        return json.loads(f.read_text())
    # a folder of this process's own: two workers may run the same deck (a shared history) at once
    folder = Path(rundir) / f"{key}.{os.getpid()}"
    r = run(deck, folder, "char", tag=tag)
    f.parent.mkdir(parents=True, exist_ok=True)
    tmp = f.with_suffix(".tmp%d" % os.getpid())
    tmp.write_text(json.dumps(r, sort_keys=True))
    tmp.replace(f)
    shutil.rmtree(folder, ignore_errors=True)
    return r
