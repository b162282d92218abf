"""nutile.bench.ff_margin: its least margin picks the latest crossing whatever the order, and on
the flip-flop's extraction it agrees with the function check it measures, on both sides: the
cell as built passes the check at ss with a positive margin; with 20 fF added on X both fail."""
import pytest

from nutile.bench import ff, ff_margin
from nutile.bench.ngspice import SimError

CELL = "nutile_cgcpeff_1"


@pytest.mark.parametrize("order", [0, 1])
def test_least_margin_is_the_latest_crossing_in_either_order(order):
    items = [(3, (1, 0.80e-9)), (5, (0, 0.95e-9))]
    cross = dict(items if order == 0 else items[::-1])
    m = ff_margin.margins(cross)
    worst = min(m, key=m.get)
    assert worst == 5 and m[5] == pytest.approx(ff.SAMPLE - 0.95e-9) and m[3] > 0 > m[5]


def test_added_capacitor_lands_inside_the_subckt():
    text = ".subckt c A VSS\nR1 A VSS 1k\n.ends c\n"
    out = ff_margin.add_caps(text, {"A": 2.5})
    assert out.index("Cmargin0 A VSS 2.5f") < out.lower().index(".ends")


def _extracted(signed_off):
    path = signed_off[CELL]["pex"]
    text = open(path).read()
    ports = tuple(next(l.split()[2:] for l in text.splitlines() if l.lower().startswith(".subckt")))
    return text, ports


@pytest.mark.parametrize("added, passes", [({}, True), ({"X": 20.0}, False)])
def test_margin_agrees_with_the_function_check_at_ss(signed_off, tmp_path, added, passes):
    text, ports = _extracted(signed_off)
    dut = ff.cgcpeff(ff_margin.add_caps(text, added) if added else text, ports)
    check = ff.function(dut, "ss", tmp_path / "function")
    try:
        least = min(ff_margin.margins(ff_margin.crossings(dut, "ss", tmp_path / "margin")).values())
    except SimError as e:                  # a crossing missing altogether: the check must fail too
        least = None
        assert not passes, e
    assert check["pass"] is passes, check["errors"]
    assert least is None or (least > 0) is passes, least
