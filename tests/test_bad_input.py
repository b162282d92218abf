"""Bad input gets a clear error and writes nothing."""
import pytest

from nutile.cells.library import build
from nutile.netlists.parse import NetlistError
from nutile.solve.report import SolveError

GOOD = """.subckt nutile_t A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=0.88u l=0.13u
.ends
"""


def _nothing_written(d):
    return not d.exists() or not list(d.iterdir())


def test_unknown_device(tmp_path):
    bad = GOOD.replace("sg13_lv_nmos", "sg13_hv_nmos")
    with pytest.raises(NetlistError, match="unknown device 'sg13_hv_nmos'"):
        build("nutile_t", tmp_path / "o", netlist_text=bad)
    assert _nothing_written(tmp_path / "o")


def test_width_below_rule(tmp_path):
    bad = GOOD.replace("w=0.64u", "w=0.12u")
    with pytest.raises(NetlistError, match="below rule Act.a"):
        build("nutile_t", tmp_path / "o", netlist_text=bad)
    assert _nothing_written(tmp_path / "o")


def test_cell_that_cannot_fit(tmp_path):
    with pytest.raises(SolveError, match=r"INFEASIBLE.*failing constraint set: width <= 5 sites"):
        build("nutile_nand2_1", tmp_path / "o", max_sites=5)
    assert _nothing_written(tmp_path / "o")
    assert build("nutile_nand2_1", tmp_path / "o", max_sites=6)["width_sites"] == 6
