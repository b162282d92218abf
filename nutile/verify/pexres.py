"""Poly-resistor bodies in a Magic extraction.

Magic extracts the kit's rppd as a subcircuit device between its two heads; the body itself
becomes a node of its own (the device's third, unconnected node in the .ext file) that carries
every coupling capacitance to the wires above it, and ext2spice writes those capacitors to a node
that nothing else touches ("$ **FLOATING"): ngspice then finds no DC solution. The body is a
distributed RC line; its first-order lumped model (the pi model) puts half of each body
capacitance at each end. `fold_bodies` does exactly that: every capacitor to a resistor body is
replaced by two of half the value, one to each head's net; a capacitor between two bodies (two
resistors near each other, as in a flat column, where Magic couples the converters' loads of
neighbouring rows by a few aF) by four of a quarter, one between each pair of heads. A share
whose two ends are one net is no capacitor and is left out. Nothing else of the netlist changes."""
import re
from pathlib import Path


def resistor_bodies(ext: Path) -> dict[str, tuple[str, str]]:
    """{body node: (head net, head net)} of every resistor subcircuit device in a Magic .ext file."""
    out = {}
    for line in Path(ext).read_text().splitlines():
        if not line.startswith("device rsubckt"):
            continue
        names = re.findall(r'"([^"]+)"', line)
        if len(names) != 4:
            raise ValueError(f"{ext}: cannot read resistor device line {line!r}")
        _sub, body, a, b = names
        out[body] = (a, b)
    return out


def fold_bodies(text: str, bodies: dict[str, tuple[str, str]]) -> str:
    """The extracted SPICE text with every capacitor to a resistor body split onto its heads."""
    if not bodies:
        return text
    out = []
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0][:1] in "Cc" and len(tok) >= 4 and (tok[1] in bodies or tok[2] in bodies):
            n1, n2 = tok[1], tok[2]
            val = tok[3]
            if n1 in bodies and n2 in bodies:
                if n1 == n2:
                    raise ValueError(f"capacitor from a resistor body to itself: {line!r}")
                for i, a in enumerate(bodies[n1]):
                    for j, b in enumerate(bodies[n2]):
                        if a != b:
                            out.append(f"{tok[0]}_{n1.strip('#')}_{i}_{j} {a} {b} {_half(_half(val))}")
                continue
            body, other = (n1, n2) if n1 in bodies else (n2, n1)
            for k, head in enumerate(bodies[body]):
                if head != other:
                    out.append(f"{tok[0]}_{body.strip('#')}_{k} {head} {other} {_half(val)}")
            continue
        out.append(line)
    left = [b for b in bodies if re.search(rf"(?<![\w#]){re.escape(b)}(?![\w#])", "\n".join(out))]
    if left:
        raise ValueError(f"resistor body node(s) still in the netlist: {left}")
    return "\n".join(out) + "\n"


def _half(val: str) -> str:
    m = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", val)
    if not m:
        raise ValueError(f"cannot read capacitance {val!r}")
    return f"{float(m.group(1)) / 2:g}{m.group(2)}"


def bench_subckt(ex, schematic_text: str, rundir: Path) -> str:
    """An extracted cell as a drop-in for its schematic in the benches (nutile.bench.cml): the
    resistor bodies folded onto their heads, floating conductors (dummy poly) leaked to VSS
    (nutile.verify.floating), the extracted subckt renamed <cell>_pex, and a
    <cell> wrapper with the schematic's port order (Magic orders ports its own way)."""
    from nutile.verify.floating import tie_floating
    cell = ex.cell
    text = tie_floating(fold_bodies(ex.text, resistor_bodies(Path(rundir) / f"{cell}.ext")))
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", schematic_text, re.M | re.I)
    if not m:
        raise ValueError(f"no .subckt {cell} in the schematic")
    ports = [p for p in m.group(1).split() if "=" not in p]
    if sorted(ports) != sorted(ex.ports):
        raise ValueError(f"{cell}: extracted ports {ex.ports} differ from the schematic's {ports}")
    text, n = re.subn(rf"^(\.subckt\s+){re.escape(cell)}(\s)", rf"\g<1>{cell}_pex\g<2>", text,
                      count=1, flags=re.M | re.I)
    if n != 1:
        raise ValueError(f"{cell}: no .subckt line in the extraction")
    text = re.sub(rf"^(\.ends\s+){re.escape(cell)}\b", rf"\g<1>{cell}_pex", text, flags=re.M | re.I)
    return (text + f"\n.subckt {cell} {' '.join(ports)}\nXPEX {' '.join(ex.ports)} {cell}_pex\n"
            f".ends {cell}\n")
