"""Read NLDM tables from the kit's Liberty files (in place) for side-by-side figures."""
import re
from functools import lru_cache

import numpy as np

from nutile.pdk import stdcell

KIT_LIB = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


@lru_cache(maxsize=None)
def _text(corner: str) -> str:
    return stdcell("lib", KIT_LIB[corner]).read_text()


def _block(text: str, start: int) -> str:
    """The brace-balanced block that opens at or after `start`."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            return text[i:j + 1]
    raise ValueError("unbalanced Liberty block")


def cell_block(corner: str, cell: str) -> str:
    t = _text(corner)
    m = re.search(rf'\bcell\s*\(\s*"?{cell}"?\s*\)', t)
    if not m:
        raise KeyError(f"{cell} not in {KIT_LIB[corner]}")
    return _block(t, m.end())


def table(corner: str, cell: str, pin: str, related: str, kind: str):
    """(index_1 slews ns, index_2 loads pF, values ns) of `kind` (cell_rise, cell_fall, ...)."""
    cb = cell_block(corner, cell)
    pm = re.search(rf'\bpin\s*\(\s*"?{pin}"?\s*\)', cb)
    pb = _block(cb, pm.end())
    for tm in re.finditer(r"\btiming\s*\(\s*\)", pb):
        tb = _block(pb, tm.end())
        if re.search(rf'related_pin\s*:\s*"?{related}"?\s*;', tb):
            km = re.search(rf"\b{kind}\s*\([^)]*\)", tb)
            kb = _block(tb, km.end())
            nums = lambda key: [float(v) for v in re.search(rf'{key}\s*\(\s*"([^"]+)"', kb).group(1).split(",")]
            vals = re.search(r"values\s*\((.*?)\)\s*;", kb, re.S).group(1)
            rows = [[float(v) for v in r.split(",")] for r in re.findall(r'"([^"]+)"', vals)]
            return np.array(nums("index_1")), np.array(nums("index_2")), np.array(rows)
    raise KeyError(f"{cell}/{pin}: no timing arc from {related}")


def area(cell: str) -> float:
    return float(re.search(r"\barea\s*:\s*([\d.]+)", cell_block("tt", cell)).group(1))
