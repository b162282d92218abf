"""Same inputs -> byte-identical GDS."""
from nutile.cells.library import build


def test_byte_identical(tmp_path):
    for c in ("nutile_nand2_1", "nutile_clkbuf_2"):
        build(c, tmp_path / "a")
        build(c, tmp_path / "b")
        assert (tmp_path / "a" / f"{c}.gds").read_bytes() == (tmp_path / "b" / f"{c}.gds").read_bytes()
