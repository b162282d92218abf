"""Transistor schematics, written as source and never derived from the layout: the LVS reference and the pre-layout simulation netlist.

Source format (one file per cell, `<cell>.spice`): a CDL-style `.subckt` whose transistor lines
start with `M` (`MN1 d g s b sg13_lv_nmos w=0.50u l=0.13u`) and resistors with `R`
(`RL1 a b rppd w=.. l=..`), the kit's ties too (`RNT tie well ntap1 w=.. l=..`). The KLayout LVS
deck reads this text as it is; ngspice wants the kit's devices as subcircuit calls, so
`to_ngspice` prefixes those instance names with `X`.
"""
import re
from pathlib import Path

HERE = Path(__file__).parent


def path(cell: str) -> Path:
    p = HERE / f"{cell}.spice"
    if not p.exists():
        raise FileNotFoundError(f"no schematic {p.name} in nutile/netlists")
    return p


def load(cell: str) -> str:
    return path(cell).read_text()


_KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "rhigh", "ntap1", "ptap1")


def to_ngspice(text: str) -> str:
    """CDL-style text -> ngspice text (kit devices are subckts in ngspice: instance names get an X)."""
    out = []
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0][0] in "MmRr" and any(t.lower() in _KIT_DEVICES for t in tok[1:]):
            line = "X" + line.lstrip()
        out.append(line)
    return "\n".join(out) + "\n"
