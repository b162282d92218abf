"""A thin layer over klayout.db: boxes on named kit layers, deterministic GDS writing."""
from pathlib import Path

import klayout.db as db

from nutile.tech.layers import layer


class Canvas:
    def __init__(self, name: str, dbu_um: float = 0.001):
        self.ly = db.Layout()
        self.ly.dbu = dbu_um
        self.top = self.ly.create_cell(name)
        self._li = {}

    def li(self, name: str) -> int:
        if name not in self._li:
            l, d = layer(name)
            self._li[name] = self.ly.layer(l, d)
        return self._li[name]

    def box(self, name: str, x1: int, y1: int, x2: int, y2: int):
        self.top.shapes(self.li(name)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def text(self, name: str, s: str, x: int, y: int):
        self.top.shapes(self.li(name)).insert(db.Text(s, db.Trans(x, y)))

    def merge(self, *names):
        """Merge each layer's boxes into polygons (one polygon per conductor, no overlaps)."""
        for n in names:
            sh = self.top.shapes(self.li(n))
            reg = db.Region(sh)
            reg.merge()
            sh.clear()
            sh.insert(reg)

    def region(self, name: str) -> db.Region:
        return db.Region(self.top.shapes(self.li(name)))


def write_gds(ly: db.Layout, path: Path):
    """Byte-identical output for identical inputs: no timestamps, fixed library name."""
    opt = db.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.gds2_write_timestamps = False
    opt.gds2_libname = "nutile"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path), opt)
