"""The column schematic, composed from the leaf schematics by `column_netlist`: the leaf schematics plus one X instance per leaf row,
wired as the column is: converter OUT -> flop D, flop Q/QN -> driver A/AN, the bias cell's BIAS to
every converter, driver and the clock entry, the clock entry's CLK (net CLKE) to the clock driver, the driver's X (net CLK) to every flop CLK, ENABLE to
every flop. Ports: DINP<k> DINN<k> DOUTP<k> DOUTN<k> per bit k (written DINP0 ..), CKP CKN, IREF,
ENABLE, VDD, VSS."""
from nutile import netlists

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
    o = [f"* {cell}: composed column, {n} bit(s)"]
    for leaf in LEAVES:
        if leaf in names:
            o.append(netlists.load(leaf).rstrip())
    o.append(f".subckt {cell} " + " ".join(ports(n)))
    for r, (nm, m) in enumerate(zip(names, pin_nets(names))):
        o.append(f"X{r} " + " ".join(m[p] for p in _order(nm)) + f" {nm}")
    o.append(f".ends {cell}")
    return "\n".join(o) + "\n"
