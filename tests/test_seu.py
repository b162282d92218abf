"""SEU critical-charge bench: the bisection agrees with a plain charge sweep on a two-inverter
latch, and on the CGCPEFF schematic Qcrit moves the right way with node load and keeper strength;
the extracted target is refused without the current layout (no cells folder, no GDS, a build of
another schematic)."""
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from nutile.bench import seu
from nutile.bench.corners import CORNERS
from nutile.bench.ngspice import corner_header, run
from nutile.netlists import load, to_ngspice

from conftest import BUILD, jobs

OUT = BUILD / "seu"
T_STRIKE, T_OBS = 0.2e-9, 1.2e-9


def latch_upset(q: float, rundir: Path, corner="tt") -> bool:
    """Back-to-back nutile_inv_1 holding a=1; charge q pulled out of a at T_STRIKE: is a low at T_OBS?"""
    vdd = CORNERS[corner].vdd
    i0 = q / (seu.TAU_F - seu.TAU_R)
    deck = "\n".join([
        corner_header(corner), to_ngspice(load("nutile_inv_1")),
        "Vdd vdd 0 {vdd}", "X1 a b vdd 0 nutile_inv_1", "X2 b a vdd 0 nutile_inv_1",
        f".ic v(a)={vdd} v(b)=0",
        f"Iseu a 0 EXP(0 {i0:.6e} {T_STRIKE} {seu.TAU_R} {T_STRIKE} {seu.TAU_F})",
        f".meas tran va FIND v(a) AT={T_OBS}", f".tran 1p {T_OBS + 0.02e-9} 0 2p", ".end"])
    return run(deck, rundir)["va"] < vdd / 2


def _sweep_point(q):
    return latch_upset(q, OUT / "latch" / f"s{q * 1e18:.0f}")


def assert_matches_sweep(qc, n=40):
    """A search's Qcrit `qc` on the latch against n charges from 0 to 2 qc: every charge at or above
    qc upsets, every one below qc less the search's resolution does not."""
    assert qc is not None and qc > seu.ABS_TOL, "latch never upset or upset by nothing"
    res = max(seu.ABS_TOL, seu.REL_TOL * qc)
    qs = [2 * qc * k / (n - 1) for k in range(n)]
    with ProcessPoolExecutor(jobs()) as ex:
        up = list(ex.map(_sweep_point, qs))
    for q, u in zip(qs, up):
        if q >= qc:
            assert u, f"sweep: {q * 1e15:.3f} fC >= Qcrit {qc * 1e15:.3f} fC does not upset"
        elif q < qc - res:
            assert not u, f"sweep: {q * 1e15:.3f} fC < Qcrit {qc * 1e15:.3f} fC - res upsets"


def test_latch_bisection_matches_sweep():
    assert_matches_sweep(seu.bisect(lambda q: latch_upset(q, OUT / "latch" / "bisect")))


def _qi(args):
    name, text, extra = args
    dut = seu.ff.cgcpeff(text)
    r = seu.qcrit(dut, "QI", "tt", "hold_low", 1, seu.E0 + 1.5e-9, OUT / "cgcpeff" / name, extra)
    assert r["status"] == "ok", r
    return r["q"]


def weak_keeper(text: str) -> str:
    """Keeper inverter I3 (MI3N, MI3P) at twice its length: a weaker keeper."""
    out = re.sub(r"^(MI3[NP] .*)l=0\.30u", r"\1l=0.60u", text, flags=re.M)
    assert out.count("l=0.60u") == text.count("l=0.60u") + 2, "keeper not weakened"
    return out


def test_cgcpeff_qi_qcrit_follows_load_and_keeper():
    sch = load("nutile_cgcpeff_1")
    cases = [("base", sch, ""), ("load", sch, "Cseu seun 0 2f"), ("weak", weak_keeper(sch), "")]
    with ProcessPoolExecutor(jobs()) as ex:
        base, loaded, weak = ex.map(_qi, cases)
    res = max(seu.ABS_TOL * 1e15, seu.REL_TOL * base)   # bisection resolution, fC
    assert loaded > base + res, f"2 fF on QI: Qcrit {loaded:.2f} fC, not above {base:.2f} fC"
    assert weak < base - res, f"weak keeper: Qcrit {weak:.2f} fC, not below {base:.2f} fC"


def test_extracted_target_needs_the_current_layout(tmp_path):
    """The extracted flip-flop is the one `make cells` built: no cells folder, no GDS, or a layout
    whose build holds another transistor count than the schematic (an older schematic's), each
    refused before anything is struck."""
    import json
    from nutile.bench import seu
    with pytest.raises(ValueError, match="cells_dir"):
        seu.targets(extracted=True)
    with pytest.raises(FileNotFoundError, match="make cells"):
        seu.targets(extracted=True, cells_dir=tmp_path)
    (tmp_path / "nutile_cgcpeff_1.gds").write_bytes(b"")
    drawn = seu.ff.count_transistors(seu.ff.cgcpeff().text)
    (tmp_path / "nutile_cgcpeff_1.json").write_text(json.dumps({"transistors": drawn - 1}))
    with pytest.raises(RuntimeError, match=f"{drawn - 1} transistors, the schematic {drawn}"):
        seu.targets(extracted=True, cells_dir=tmp_path)
