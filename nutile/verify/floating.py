"""Conductors that touch no device in an extracted netlist (the dummy gate poly beside matched
pairs, solve.blockplace): Magic writes their coupling capacitors to a node of their own
("$ **FLOATING") and ngspice finds no DC solution for it (singular matrix). The poly really does
float; `tie_floating` gives each such node a 1 Tohm leak to the cell's VSS, which fixes its DC
level and leaves every coupling in place: with ~0.1 fF the leak's time constant is ~0.1 ms, so at
the benches' GHz rates the node still floats."""
import re

LEAK = "1e12"


def _nodes(tok: list[str]) -> list[str]:
    """Node names of one element line (X, M: up to the model name; R, C: the first two)."""
    if tok[0][:1] in "XxMm":
        plain = [t for t in tok[1:] if "=" not in t]
        return plain[:-1]                  # the last plain word is the model / subckt name
    if tok[0][:1] in "RrCcLlVvIi":
        return tok[1:3]
    return []


def floating_nodes(text: str) -> dict[str, list[str]]:
    """{subckt: [nodes reached by capacitors only, neither a port nor a device terminal]}."""
    out, sub, ports, dev, cap = {}, None, set(), set(), set()
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        head = tok[0].lower()
        if head == ".subckt":
            sub, ports, dev, cap = tok[1], set(tok[2:]), set(), set()
        elif head == ".ends" and sub:
            out[sub] = sorted(cap - dev - ports - {"0"})
            sub = None
        elif sub:
            (cap if head[:1] == "c" else dev).update(_nodes(tok))
    return out


def tie_floating(text: str) -> str:
    """`text` with a LEAK resistor from every floating node of each subckt to its VSS port (or
    ground, when the subckt has no VSS port), written before the subckt's .ends."""
    floating = floating_nodes(text)
    out, sub, ports = [], None, []
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            sub, ports = tok[1], tok[2:]
        if tok and tok[0].lower() == ".ends" and sub:
            ref = "VSS" if "VSS" in ports else "0"
            for k, n in enumerate(floating.get(sub, [])):
                out.append(f"Rfloat{k} {n} {ref} {LEAK}")
            sub = None
        out.append(line)
    return "\n".join(out) + "\n"
