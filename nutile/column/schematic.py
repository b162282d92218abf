"""The column schematic, composed from the leaf schematics by `column_netlist`: the leaf schematics plus one X instance per leaf row,
wired as the column is: converter OUT -> flop D, flop Q/QN -> driver A/AN, the bias cell's BIAS to
every converter, driver and the clock entry, the clock entry's CLK (net CLKE) to the clock driver, the driver's X (net CLK) to every flop CLK, ENABLE to
every flop. Ports: DINP<k> DINN<k> DOUTP<k> DOUTN<k> per bit k (written DINP0 ..), CKP CKN, IREF,
ENABLE, VDD, VSS.

A leaf whose schematic holds the kit's ties (ntap1, ptap1: the end-cap) is written into the
column's own circuit, device by device, its inner nets and devices suffixed with its instance
name (`_X0`), instead of as an X instance. The kit's deck derives its ties from pwell, which in
its deep mode is a layer of the whole layout (CHIP), so it extracts a leaf's ntap1 in the
column's circuit and gives the leaf's circuit the well as a pin of its own: the leaf's schematic,
with the ntap1 inside, can then not match the leaf's layout circuit. Without a schematic
counterpart, the deck's alignment flattens the leaf's layout circuit into the column, where the
devices written here meet it."""
from nutile import netlists
from nutile.netlists.parse import parse

LEAVES = ["nutile_cml2cmos_1", "nutile_cgcpeff_1", "nutile_cmos2cml_1", "nutile_cml_bias",
          "nutile_cml_clkentry", "nutile_clkdrv_20", "nutile_endcap"]


def ports(n: int) -> list[str]:
    p = []
    for k in range(n):
        p += [f"DINP{k}", f"DINN{k}", f"DOUTP{k}", f"DOUTN{k}"]
    return p + ["CKP", "CKN", "IREF", "ENABLE", "VDD", "VSS"]


def pin_nets(names: list[str]) -> list[dict]:
    """Per row of the column (names from compose.rows_of): {leaf pin: column net}. The one place
    the column's connectivity is written; the router and the schematic both read it."""
    out, k = [], -1
    for nm in names:
        if nm == "nutile_cml2cmos_1":
            k += 1
            m = {"INP": f"DINP{k}", "INN": f"DINN{k}", "OUT": f"D{k}", "BIAS": "BIAS"}
        elif nm == "nutile_cgcpeff_1":
            m = {"D": f"D{k}", "CLK": "CLK", "ENABLE": "ENABLE", "Q": f"Q{k}", "QN": f"QN{k}"}
        elif nm == "nutile_cmos2cml_1":
            m = {"A": f"Q{k}", "AN": f"QN{k}", "OUTP": f"DOUTP{k}", "OUTN": f"DOUTN{k}", "BIAS": "BIAS"}
        elif nm == "nutile_cml_bias":
            m = {"IREF": "IREF", "BIAS": "BIAS"}
        elif nm == "nutile_cml_clkentry":
            m = {"CKP": "CKP", "CKN": "CKN", "CLK": "CLKE", "BIAS": "BIAS"}
        elif nm == "nutile_clkdrv_20":
            m = {"A": "CLKE", "X": "CLK"}
        elif nm == "nutile_endcap":
            m = {}                                   # supplies only
        else:
            raise ValueError(f"no column wiring for leaf {nm}")
        m.update({"VDD": "VDD", "VSS": "VSS"})
        out.append(m)
    return out


def _order(cell: str) -> list[str]:
    for line in netlists.load(cell).splitlines():
        t = line.split()
        if t[:1] and t[0].lower() == ".subckt" and t[1] == cell:
            return t[2:]
    raise ValueError(f"no .subckt {cell}")


def column_netlist(n: int, names: list[str]) -> str:
    cell = f"nutile_column_N{n}"
    flat = {leaf for leaf in set(names) if parse(netlists.load(leaf), leaf).taps}    # see the module
    o = [f"* {cell}: composed column, {n} bit(s)"]
    for leaf in LEAVES:
        if leaf in names and leaf not in flat:
            o.append(netlists.load(leaf).rstrip())
    o.append(f".subckt {cell} " + " ".join(ports(n)))
    for r, (nm, m) in enumerate(zip(names, pin_nets(names))):
        if nm in flat:
            o += _inline(nm, f"X{r}", m)
        else:
            o.append(f"X{r} " + " ".join(m[p] for p in _order(nm)) + f" {nm}")
    o.append(f".ends {cell}")
    return "\n".join(o) + "\n"


def _um(nm_: int) -> str:
    return f"{nm_ / 1000:g}u"


def _inline(leaf: str, inst: str, nets: dict) -> list[str]:
    """The leaf's devices as lines of the column's circuit: ports on the column's nets, inner nets
    and device names suffixed with the instance name (see the module)."""
    sub = parse(netlists.load(leaf), leaf)
    net = lambda x: nets[x] if x in sub.ports else f"{x}_{inst}"
    o = [f"* {inst}: {leaf}, written device by device (ties inside)"]
    for m in sub.mos:
        o.append(f"{m.name}_{inst} {net(m.d)} {net(m.g)} {net(m.s)} {net(m.b)} {m.model} w={_um(m.w)} l={_um(m.l)}")
    for r in sub.res:
        o.append(f"{r.name}_{inst} {net(r.a)} {net(r.b)} {net(r.bulk)} {r.model} w={_um(r.w)} l={_um(r.l)}")
    for t in sub.taps:
        o.append(f"{t.name}_{inst} {net(t.tie)} {net(t.well)} {t.model} w={_um(t.w)} l={_um(t.l)}")
    return o
