"""Site and routing pitches from the kit's technology LEF (sg13g2_tech.lef) and the CoreSite of its cells."""
import re
from dataclasses import dataclass
from functools import lru_cache

from nutile.pdk import stdcell


@dataclass(frozen=True)
class Track:
    layer: str
    direction: str
    pitch: float
    offset: float
    width: float


@lru_cache(maxsize=None)
def tech_lef() -> str:
    return stdcell("lef", "sg13g2_tech.lef").read_text()


@lru_cache(maxsize=None)
def track(layer: str) -> Track:
    m = re.search(rf"LAYER {layer}\b(.*?)END {layer}", tech_lef(), re.S)
    if not m:
        raise KeyError(f"layer {layer} not in sg13g2_tech.lef")
    body = m.group(1)
    get = lambda k: re.search(rf"\b{k}\s+([\w.]+)", body).group(1)
    return Track(layer, get("DIRECTION"), float(get("PITCH")), float(get("OFFSET")), float(get("WIDTH")))


@lru_cache(maxsize=None)
def site() -> tuple[float, float]:
    """(width, height) of CoreSite in um."""
    text = stdcell("lef", "sg13g2_stdcell.lef").read_text()
    m = re.search(r"SITE\s+CoreSite\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    return float(m.group(1)), float(m.group(2))


@lru_cache(maxsize=None)
def dbu_per_um() -> int:
    return int(re.search(r"DATABASE MICRONS\s+(\d+)", tech_lef()).group(1))
