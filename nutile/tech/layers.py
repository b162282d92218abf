"""The kit's layer map, read from its KLayout layer properties (sg13g2.lyp) at run time.

`layer("Activ")` is the drawing purpose (1/0); `layer("Metal1.pin")` (8/2), `layer("Metal1.text")` (8/25),
`layer("prBoundary")` (189/4: the kit draws cell boundaries on the boundary purpose).
"""
import re
from functools import lru_cache

from nutile.pdk import kit


@lru_cache(maxsize=None)
def layer_map() -> dict[str, tuple[int, int]]:
    text = kit("libs.tech", "klayout", "tech", "sg13g2.lyp").read_text()
    out = {}
    for name, src in re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+/\d+)", text):
        l, d = (int(v) for v in src.split("/"))
        out.setdefault(name, (l, d))
        if name.endswith(".drawing"):
            out.setdefault(name[: -len(".drawing")], (l, d))
    out["prBoundary"] = out["prBoundary.boundary"]
    return out


def layer(name: str) -> tuple[int, int]:
    try:
        return layer_map()[name]
    except KeyError:
        raise KeyError(f"layer {name!r} is not in the kit's sg13g2.lyp") from None
