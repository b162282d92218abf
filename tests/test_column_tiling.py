"""The column: `nutile column -n N` for N = 1, 4 and 8 (the README's main command) must
give a proven-feasible placement and routing, zero errors in the kit's DRC, LVS PASS (deep)
against the column schematic (composed from the leaf schematics by `column_netlist`), every flip-flop's storage-node spacing measured on
the written GDS equal to the solver's claim, every row's latch-up ties (nutile.verify.ties;
tests/test_tap_ties.py), and a macro LEF that matches the GDS. Detectors: a
column routed with two connections swapped (a deliberate test bug, tests/patches/
column_driver_pins_swapped.patch, applied to a copy of nutile) fails LVS; a spacing claim one track more than what
was drawn fails the spacing check; a LEF pin moved off its shape fails the LEF check. A bit count
outside 1..64 is refused before anything is written."""
from concurrent.futures import ProcessPoolExecutor
import json
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import jobs
from nutile.cells import cml_cells
from nutile.column.compose import N_RANGE, ColumnError, compose
from nutile.verify.drc import run_drc
from nutile.verify.lvs import run_lvs


@pytest.fixture(scope="module")
def leaves(cells_dir):
    """The CML cells, built beside the row cells and the flip-flop (cells_dir)."""
    assert all((cells_dir / f"{c}.gds").is_file() for c in cml_cells.CML_CELLS)
    return cells_dir


@pytest.mark.parametrize("n", [0, N_RANGE[1] + 1, 2.5])
def test_bit_count_outside_range_is_refused(leaves, tmp_path, n):
    with pytest.raises(ColumnError):
        compose(leaves, n, tmp_path / "x.gds")
    assert not (tmp_path / "x.gds").exists()


def _compose(args):
    cells, out = args
    return compose(Path(cells), 1, Path(out))


def _compose_patched(args):
    """The N = 1 column composed by a copy of nutile with the deliberate test bug
    tests/patches/column_driver_pins_swapped.patch (the driver's A and AN routed to each other's
    net; the schematic stays right)."""
    from patching import patched_copy, run_patched
    cells, out = args
    copy = patched_copy("column_driver_pins_swapped", Path(out).parent / "patched")
    p = run_patched(copy, "from pathlib import Path\nfrom nutile.column.compose import compose\n"
                          f"compose(Path({cells!r}), 1, Path({out!r}))\n")
    assert p.returncode == 0, p.stdout + p.stderr
    return json.loads(Path(out).with_suffix(".json").read_text())


def _call(job):
    fn, args = job
    return fn(args)


@pytest.fixture(scope="module")
def wired(leaves, tmp_path_factory):
    """The N = 1 column routed right, and routed by the patched copy (Q0 <-> QN0 at the driver),
    both composed in parallel."""
    d = tmp_path_factory.mktemp("colw")
    jobs = [(_compose, (str(leaves), str(d / "good.gds"))),
            (_compose_patched, (str(leaves), str(d / "swap.gds")))]
    with ProcessPoolExecutor(2) as ex:
        good, bad = ex.map(_call, jobs)
    return d, good, bad


def test_wired_column_drc_clean_and_lvs_pass(wired):
    d, rec, _ = wired
    assert rec["route"]["status"] in ("OPTIMAL", "FEASIBLE")
    assert json.loads((d / "good.json").read_text())["route"]["status"] == rec["route"]["status"]
    lvs = run_lvs(d / "good.gds", (d / "good.cdl").read_text(), d / "lvs_good", rec["cell"], run_mode="deep")
    assert lvs.ok, lvs.detail
    drc = run_drc(d / "good.gds", d / "drc_good")
    assert drc.clean, drc.errors


def test_swapped_connection_fails_lvs(wired):
    d, _, rec = wired
    assert (d / "swap.cdl").read_text() == (d / "good.cdl").read_text()      # the schematic is right
    assert (d / "swap.gds").read_bytes() != (d / "good.gds").read_bytes()    # the wiring is not
    assert rec["route"]["status"] in ("OPTIMAL", "FEASIBLE")                  # routed to the end
    lvs = run_lvs(d / "swap.gds", (d / "swap.cdl").read_text(), d / "lvs_swap", rec["cell"], run_mode="deep")
    assert not lvs.ok, lvs.detail


COLUMN_NS = (1, 4, 8)


def _column_cli(args):
    cells, out, n = args
    p = subprocess.run([sys.executable, "-m", "nutile.cli", "column", "-n", str(n), "--cells", cells,
                        "-o", out], capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


@pytest.fixture(scope="module")
def columns(leaves, tmp_path_factory):
    """`nutile column -n N` for every N of COLUMN_NS, in parallel processes."""
    d = tmp_path_factory.mktemp("columns")
    with ProcessPoolExecutor(min(jobs(), len(COLUMN_NS))) as ex:
        res = list(ex.map(_column_cli, [(str(leaves), str(d), n) for n in COLUMN_NS]))
    return d, dict(zip(COLUMN_NS, res))


@pytest.mark.parametrize("n", COLUMN_NS)
def test_column_command_signs_off(columns, n):
    d, res = columns
    rc, log = res[n]
    rec = json.loads((d / f"nutile_column_N{n}.json").read_text())
    assert rec["place"]["status"] in ("OPTIMAL", "FEASIBLE"), log
    assert all(m["status"] in ("OPTIMAL", "FEASIBLE") for m in rec["route_models"]), log
    assert rec["drc_total"] == 0, rec["drc"]
    assert rec["lvs"] == "PASS", log
    assert rec["spacing_ok"], rec["spacing"]
    assert len(rec["spacing_measured_nm"]) == n           # every flip-flop instance measured
    assert rec["ties_ok"], rec["ties"]                    # nutile.verify.ties: LU.b, the end-caps' ntap1/ptap1
    assert rec["lef_problems"] == [], rec["lef_problems"]
    assert rc == 0, log


def test_spacing_claim_one_track_long_fails(columns):
    """The solver claims a distance; a claim one Metal2 track (0.48 um) more than what was drawn
    must be caught on the written column (the column check measures, it does not copy the claim)."""
    from nutile.verify.spacing import check_instances
    d, _ = columns
    rec = json.loads((d / "nutile_column_N4.json").read_text())
    pair = "X-QI"
    claimed = dict(rec["spacing_claimed_nm"], **{pair: rec["spacing_claimed_nm"][pair] + 480})
    ok, msg, _ = check_instances(d / "nutile_column_N4.gds", "nutile_column_N4", "nutile_cgcpeff_1", claimed)
    assert not ok and pair in msg and msg.count("claimed") == 4, msg


def test_column_lef_pin_moved_fails(columns):
    from nutile.column.schematic import ports
    from nutile.views import column_lef
    d, _ = columns
    gds = d / "nutile_column_N4.gds"
    lef = (d / "nutile_column_N4.lef").read_text()
    assert column_lef.check(lef, gds, gds.stem, ports(4)) == []
    lines = lef.splitlines()
    k = lines.index("  PIN CKP")
    r = next(i for i in range(k, len(lines)) if lines[i].strip().startswith("RECT"))
    x1, y1, x2, y2 = (float(v) for v in lines[r].split()[1:5])
    lines[r] = f"        RECT {x1} {y1 + 0.42:g} {x2} {y2 + 0.42:g} ;"    # one track up
    bad = column_lef.check("\n".join(lines) + "\n", gds, gds.stem, ports(4))
    assert any("CKP" in b for b in bad), bad


# ---- the column transient (nutile.bench.column_tran) -------------------------------------------

def test_decode_finds_delayed_bits_and_counts_inverted_ones():
    """The decoder on made-up waveforms: outputs that repeat the inputs 0.7 UI after each clock
    edge decode without error, and so do outputs 0.6 UI before it (bit j captured by edge j - 1,
    which a clock edge late in the bit gives); the same outputs inverted leave no eye and decode
    with errors."""
    import numpy as np
    from nutile.bench.cml import prbs7
    from nutile.bench.column_tran import decode, seeds
    ui, t0, nb = 1e-9, 2e-9, 31
    sent = {k: prbs7(nb, s) for k, s in enumerate(seeds(2))}
    t = np.linspace(0, t0 + (nb + 4) * ui, 20000)
    def wave(bits, sign, lat=0.7):
        idx = np.floor((t - t0 - 0.5 * ui - lat * ui) / ui + 0.5).astype(int)   # bit j from edge j + lat - 0.5 UI
        v = np.array([(0.3 if bits[i] else -0.3) if 0 <= i < nb else 0.0 for i in idx])
        return sign * v
    good = decode(t, {k: wave(b, 1) for k, b in sent.items()}, sent, ui, t0)
    bad = decode(t, {k: wave(b, -1) for k, b in sent.items()}, sent, ui, t0)
    early = decode(t, {k: wave(b, 1, -0.6) for k, b in sent.items()}, sent, ui, t0)
    assert early["pass"] and early["total_errors"] == 0 and early["latency_s"] < 0, early
    assert good["pass"] and good["total_errors"] == 0 and good["eye_width_ui"] >= 0.9, good
    assert not bad["pass"] and bad["eye_width_ui"] == 0 and bad["total_errors"] > nb // 2, bad


def _tran(args):
    from nutile.bench import column_tran
    return column_tran._sim(args)


def test_column_transient_schematic_and_extracted(columns):
    """N = 1 schematic column at tt, 1 Gb/s, 31 bits: every bit one cycle late; the same deck with
    the data pair swapped at the input must leave no eye and decode with errors. N = 8 extracted (Magic,
    flat: the clock driver's full load) at the slice's claimed rate of each corner (tt 1.25, ss 0.75
    Gb/s, spec.SLICE_RATE) and the specified clock phase (spec.CLK_PHASE), 31 bits: every bit of every
    output right and the eye open (reports/column.md has 127 bits and the rates around them)."""
    from nutile.column import spec
    from nutile import netlists
    from nutile.bench import column_tran
    d, _ = columns
    sch = d / "tran_sch" / "col1.spice"
    sch.parent.mkdir(exist_ok=True)
    sch.write_text(netlists.to_ngspice((d / "nutile_column_N1.cdl").read_text()))
    swapped = d / "tran_sch" / "col1_swapped.spice"       # DINP0/DINN0 exchanged at the column's ports
    text = sch.read_text().replace(".subckt nutile_column_N1 DINP0 DINN0", ".subckt nutile_column_N1 DINN0 DINP0")
    assert text != sch.read_text()
    swapped.write_text(text)
    pex = column_tran.extract(d / "nutile_column_N8.gds", d / "tran_pex")
    args = [(1, sch, "tt", d / "tran_sch" / "good", 1e9, 31), (1, swapped, "tt", d / "tran_sch" / "swap", 1e9, 31),
            (8, pex, "tt", d / "tran_pex" / "tt", spec.SLICE_RATE["tt"], 31),
            (8, pex, "ss", d / "tran_pex" / "ss", spec.SLICE_RATE["ss"], 31)]
    with ProcessPoolExecutor(min(jobs(), 4)) as ex:
        good, swap, post, post_ss = ex.map(_tran, args)
    assert good["pass"] and good["total_errors"] == 0, good
    assert not swap["pass"] and swap["eye_width_ui"] == 0 and swap["total_errors"] > swap["bits"] // 4, swap
    for r in (post, post_ss):
        assert r["pass"] and r["total_errors"] == 0 and r["bits"] == 8 * 31, r


def test_a_leaf_wider_than_the_column_pitch_is_refused():
    """The column width is spec.SLICE_SITES; a leaf one site wider is an error, not a wider column."""
    from nutile.column import compose, spec
    from nutile.tech.row import row
    site = row().site_w
    ok = compose.Leaf("fits", spec.SLICE_SITES * site, {})
    wide = compose.Leaf("too_wide", (spec.SLICE_SITES + 1) * site, {})
    xs, width, _ = compose.place_rows([ok, ok])
    assert width == spec.SLICE_SITES * site and xs == [0, 0]
    with pytest.raises(compose.ColumnError, match="too_wide"):
        compose.place_rows([ok, wide])
