"""The platform's power grid as a row cell meets it: the via stack OpenROAD-flow-scripts' ihp-sg13g2
platform drops on a Metal1 rail wherever a strap crosses it, and the keep-out band that stack
leaves the cell's upper metal along both rails.

Read at run time, never typed: from the platform's power-grid script (`pdn.tcl`: the Metal1
follow-pin width, and the layers `add_pdn_connect` joins to the rails) and its tech LEF (each
metal's DIRECTION; each cut's GENERATE via rule: the cut and the two enclosure values of the metal
on either side). The platform's grid crosses the 0.44 um rail with one row of cuts, and every metal
of the stack takes its larger enclosure along its own preferred direction, its smaller one across
it; so the pad of a metal routed across the rail (vertical) reaches cut/2 + the larger enclosure
from the rail's centre line, the pad of one routed along it cut/2 + the smaller. A cell's shape on
that metal keeps the layer's space (SG13G2 layout rules, M2.b / M3.b; their wide-metal space
M2.e / M3.e where the pad is wider than Mn_e_w) from the pad: that is the band. tests/test_rail_vias.py
compares these pads with the ones OpenROAD's pdngen writes for the platform's own pdn.tcl, and
puts pdngen's stack on both rails of every row cell at every site under the kit's DRC.

    keepout("Metal2")   # nm from a rail's centre line that the cell's Metal2 stays out of
"""
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from nutile.tech.rules import R

PLATFORM = "platforms/ihp-sg13g2"                 # under $FLOW_HOME
PLATFORM_FILES = ("pdn.tcl", "lef/sg13g2_tech.lef")
RAIL_LAYER = "Metal1"
# the metals a row cell draws above its rails, with the key of their space rules in the rule table
UPPER_SPACE = {"Metal2": "Mn", "Metal3": "Mn"}


class PlatformError(RuntimeError):
    pass


def platform_dir() -> Path:
    """$FLOW_HOME/platforms/ihp-sg13g2, once it holds every file of PLATFORM_FILES."""
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise PlatformError("FLOW_HOME is not set: the rails' keep-out band is read from OpenROAD-flow-scripts' "
                            f"{PLATFORM} ({', '.join(PLATFORM_FILES)}); point FLOW_HOME at its flow folder")
    d = Path(flow) / PLATFORM
    missing = [f for f in PLATFORM_FILES if not (d / f).is_file()]
    if missing:
        raise PlatformError(f"FLOW_HOME={flow}: {d} lacks {', '.join(missing)} (the power-grid files nutile reads)")
    return d


def _nm(um: str | float) -> int:
    return round(float(um) * 1000)


@lru_cache(maxsize=None)
def _pdn_text() -> str:
    return re.sub(r"\\\n", " ", (platform_dir() / "pdn.tcl").read_text())


def _opt(cmd: str, name: str) -> str | None:
    m = re.search(rf"-{name}\s+(?:\{{([^}}]*)\}}|(\S+))", cmd)
    return None if m is None else (m.group(1) if m.group(1) is not None else m.group(2)).strip()


def followpin_width() -> int:
    """Width (nm) of the Metal1 follow-pin stripes pdn.tcl lays on the rows' rails."""
    cmds = [c for c in re.findall(r"^\s*add_pdn_stripe\b[^\n]*", _pdn_text(), re.M)
            if "-followpins" in c and _opt(c, "layer") == RAIL_LAYER]
    if len(cmds) != 1:
        raise PlatformError(f"{platform_dir() / 'pdn.tcl'}: {len(cmds)} {RAIL_LAYER} follow-pin stripes, one expected")
    w = _opt(cmds[0], "width")
    if w is None or not re.fullmatch(r"[\d.]+", w):
        raise PlatformError(f"pdn.tcl: the follow-pin stripe has no readable -width ({cmds[0].strip()!r})")
    return _nm(w)


def stack_top() -> str:
    """The layer pdn.tcl connects the rails to (`add_pdn_connect -layers {Metal1 <top>}`)."""
    tops = [_opt(c, "layers").split() for c in re.findall(r"^\s*add_pdn_connect\b[^\n]*", _pdn_text(), re.M)]
    tops = [p[1] for p in tops if len(p) == 2 and p[0] == RAIL_LAYER]
    if len(tops) != 1:
        raise PlatformError(f"pdn.tcl: {len(tops)} add_pdn_connect from {RAIL_LAYER}, one expected")
    return tops[0]


@lru_cache(maxsize=None)
def _lef() -> str:
    return (platform_dir() / "lef" / "sg13g2_tech.lef").read_text()


@lru_cache(maxsize=None)
def layers() -> tuple[tuple[str, str, str | None], ...]:
    """(name, TYPE, DIRECTION) of the tech LEF's routing and cut layers, bottom to top."""
    out = []
    for name, body in re.findall(r"^LAYER\s+(\w+)\s*$(.*?)^END\s+\1\b", _lef(), re.M | re.S):
        kind = re.search(r"\bTYPE\s+(\w+)", body)
        if kind and kind.group(1) in ("ROUTING", "CUT"):
            d = re.search(r"\bDIRECTION\s+(\w+)", body)
            out.append((name, kind.group(1), d.group(1) if d else None))
    return tuple(out)


@dataclass(frozen=True)
class ViaRule:
    name: str
    cut: str
    cut_half: int                       # nm, half the (square) cut
    enclosure: dict                     # metal -> (a, b) nm, the rule's two values


@lru_cache(maxsize=None)
def via_rules() -> dict[str, ViaRule]:
    """{cut layer: its GENERATE via rule} of the tech LEF."""
    out = {}
    for name, body in re.findall(r"^ViaRULE\s+(\w+)\s+GENERATE\s*$(.*?)^END\s+\1\b", _lef(), re.M | re.S | re.I):
        enc, cut = {}, None
        for lay, lbody in re.findall(r"LAYER\s+(\w+)\s*;(.*?)(?=LAYER|\Z)", body, re.S):
            e = re.search(r"ENCLOSURE\s+([\d.]+)\s+([\d.]+)\s*;", lbody)
            r = re.search(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s*;", lbody)
            if e:
                enc[lay] = (_nm(e.group(1)), _nm(e.group(2)))
            elif r:
                x1, y1, x2, y2 = (_nm(v) for v in r.groups())
                if x2 - x1 != y2 - y1:
                    raise PlatformError(f"via rule {name}: cut {lay} is not square")
                cut = (lay, (x2 - x1) // 2)
        if cut is None or len(enc) != 2:
            raise PlatformError(f"tech LEF via rule {name}: no cut RECT or not two metal enclosures")
        if cut[0] in out:
            raise PlatformError(f"tech LEF: two GENERATE via rules for {cut[0]}")
        out[cut[0]] = ViaRule(name, cut[0], cut[1], enc)
    return out


def stack() -> list[str]:
    """The layers of the rail stack, Metal1 up to the layer pdn.tcl connects it to."""
    names = [n for n, _, _ in layers()]
    lo, hi = names.index(RAIL_LAYER), names.index(stack_top())
    return names[lo:hi + 1]


def pad_half(metal: str) -> int:
    """How far (nm) the stack's pad on `metal` reaches from the rail's centre line: over the cuts
    above and below it, cut/2 + the enclosure across the rail (the larger of the rule's two for a
    vertical metal, the smaller for a horizontal one)."""
    kinds = {n: (k, d) for n, k, d in layers()}
    st = stack()
    if metal not in st or kinds[metal][0] != "ROUTING" or metal == RAIL_LAYER:
        raise PlatformError(f"{metal} is no metal of the rail stack {st[0]}..{st[-1]} above the rail")
    i = st.index(metal)
    rules = []
    for cut in (st[i - 1], st[i + 1] if i + 1 < len(st) else None):
        if cut is None:
            continue
        if cut not in via_rules():
            raise PlatformError(f"tech LEF: no GENERATE via rule for {cut}, which the rail stack holds")
        rules.append(via_rules()[cut])
    out = 0
    for r in rules:
        if metal not in r.enclosure:
            raise PlatformError(f"via rule {r.name} has no enclosure for {metal}")
        a, b = r.enclosure[metal]
        across = max(a, b) if kinds[metal][1] == "VERTICAL" else min(a, b)
        out = max(out, r.cut_half + across)
    return out


def keepout(metal: str) -> int:
    """The band (nm from a rail's centre line) a row cell's `metal` stays out of: the stack's pad
    there plus the layer's space (the wide-metal space where the pad is wider than Mn_e_w)."""
    if metal not in UPPER_SPACE:
        raise PlatformError(f"no keep-out for {metal}: a row cell draws {', '.join(UPPER_SPACE)} above its rails")
    key = UPPER_SPACE[metal]
    pad = pad_half(metal)
    wide = 2 * pad > _nm(getattr(R, f"{key}_e_w"))
    return pad + _nm(getattr(R, f"{key}_e" if wide else f"{key}_b"))
