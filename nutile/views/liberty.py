"""NLDM Liberty: a small data model, a deterministic writer and a reader for the tables it writes.

The writer knows combinational cells (function, combinational arcs, internal power, leakage per
input state) and sequential ones (an `ff` group with next_state/clocked_on, a clock pin, rising-edge
arcs and setup/hold constraints), so a flip-flop can be added by filling the same model.

Determinism: no dates, every number printed by `num()` (5 significant digits), attributes in a
fixed order: the same data gives the same bytes.
"""
import re
from dataclasses import dataclass, field

import numpy as np

SIG = 5          # significant digits of every number in the file


def num(v: float) -> str:
    s = f"{float(v):.{SIG}g}"
    return "0" if s in ("-0", "0", "-0.0") else s


@dataclass
class Template:
    name: str
    kind: str                    # "lu_table_template" or "power_lut_template"
    variables: list[str]
    indices: list[list[float]]


@dataclass
class Table:
    template: str
    index_1: list[float]
    index_2: list[float] | None
    values: list[list[float]]    # rows follow index_1, columns index_2


@dataclass
class Timing:
    related_pin: str
    timing_sense: str            # positive_unate / negative_unate / non_unate
    timing_type: str             # combinational / rising_edge / setup_rising / hold_rising ...
    tables: dict[str, Table]     # cell_rise, rise_transition, cell_fall, fall_transition
                                 # or rise_constraint, fall_constraint


@dataclass
class Power:
    related_pin: str
    tables: dict[str, Table]     # rise_power, fall_power (pJ per transition)


@dataclass
class Pin:
    name: str
    direction: str               # input / output
    function: str | None = None
    clock: bool = False
    capacitance: float | None = None            # pF
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    rise_capacitance_range: tuple[float, float] | None = None
    fall_capacitance_range: tuple[float, float] | None = None
    max_transition: float | None = None
    min_capacitance: float | None = None
    max_capacitance: float | None = None
    timings: list[Timing] = field(default_factory=list)
    powers: list[Power] = field(default_factory=list)


@dataclass
class FF:
    iq: str
    iqn: str
    clocked_on: str
    next_state: str


@dataclass
class Cell:
    name: str
    area: float
    leakage: list[tuple[str, float]]             # (when, pW) per input state
    pins: list[Pin]
    ff: FF | None = None

    @property
    def cell_leakage_power(self) -> float:
        return float(np.mean([v for _, v in self.leakage]))


@dataclass
class Library:
    name: str
    vdd: float
    temp: float
    comment: str
    templates: list[Template]
    cells: list[Cell]


def _table(out, kind, t: Table, ind):
    out.append(f"{ind}{kind} ({t.template}) {{")
    out.append(f'{ind}  index_1 ("{", ".join(num(v) for v in t.index_1)}");')
    if t.index_2 is not None:
        out.append(f'{ind}  index_2 ("{", ".join(num(v) for v in t.index_2)}");')
    out.append(f"{ind}  values ( \\")
    rows = [f'{ind}    "{", ".join(num(v) for v in r)}"' for r in t.values]
    out.append(", \\\n".join(rows) + " \\")
    out.append(f"{ind}  );")
    out.append(f"{ind}}}")


def write(lib: Library) -> str:
    o = [f"library ({lib.name}) {{",
         f'  comment : "{lib.comment}";',
         "  delay_model : table_lookup;",
         "  capacitive_load_unit (1,pf);",
         '  current_unit : "1uA";',
         '  leakage_power_unit : "1pW";',
         '  pulling_resistance_unit : "1kohm";',
         '  time_unit : "1ns";',
         '  voltage_unit : "1V";',
         "  default_cell_leakage_power : 0;",
         "  default_fanout_load : 1;",
         "  default_inout_pin_cap : 0;",
         "  default_input_pin_cap : 0;",
         "  default_output_pin_cap : 0;",
         "  in_place_swap_mode : match_footprint;",
         "  input_threshold_pct_fall : 50;",
         "  input_threshold_pct_rise : 50;",
         "  output_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50;",
         "  slew_derate_from_library : 1;",
         "  slew_lower_threshold_pct_fall : 20;",
         "  slew_lower_threshold_pct_rise : 20;",
         "  slew_upper_threshold_pct_fall : 80;",
         "  slew_upper_threshold_pct_rise : 80;",
         "  nom_process : 1;",
         f"  nom_temperature : {num(lib.temp)};",
         f"  nom_voltage : {num(lib.vdd)};",
         f"  operating_conditions ({lib.name}) {{",
         "    process : 1;",
         f"    temperature : {num(lib.temp)};",
         f"    voltage : {num(lib.vdd)};",
         "  }",
         f"  default_operating_conditions : {lib.name};"]
    for t in lib.templates:
        o.append(f"  {t.kind} ({t.name}) {{")
        for i, v in enumerate(t.variables, 1):
            o.append(f"    variable_{i} : {v};")
        for i, idx in enumerate(t.indices, 1):
            o.append(f'    index_{i} ("{", ".join(num(v) for v in idx)}");')
        o.append("  }")
    for c in lib.cells:
        o.append(f"  cell ({c.name}) {{")
        o.append(f"    area : {num(c.area)};")
        o.append(f"    cell_leakage_power : {num(c.cell_leakage_power)};")
        for when, v in c.leakage:
            o += ["    leakage_power () {", f"      value : {num(v)};", f'      when : "{when}";', "    }"]
        if c.ff:
            o += [f"    ff ({c.ff.iq},{c.ff.iqn}) {{", f'      clocked_on : "{c.ff.clocked_on}";',
                  f'      next_state : "{c.ff.next_state}";', "    }"]
        for p in c.pins:
            o.append(f"    pin ({p.name}) {{")
            o.append(f'      direction : "{p.direction}";')
            if p.clock:
                o.append("      clock : true;")
            if p.function:
                o.append(f'      function : "{p.function}";')
            for k in ("max_transition", "capacitance", "rise_capacitance", "fall_capacitance",
                      "min_capacitance", "max_capacitance"):
                v = getattr(p, k)
                if v is not None:
                    o.append(f"      {k} : {num(v)};")
                    r = getattr(p, k + "_range", None)
                    if r is not None:
                        o.append(f"      {k}_range ({num(r[0])}, {num(r[1])});")
            for t in p.timings:
                o += ["      timing () {", f'        related_pin : "{t.related_pin}";',
                      f"        timing_sense : {t.timing_sense};", f"        timing_type : {t.timing_type};"]
                for kind, tab in t.tables.items():
                    _table(o, kind, tab, "        ")
                o.append("      }")
            for pw in p.powers:
                o += ["      internal_power () {", f'        related_pin : "{pw.related_pin}";']
                for kind, tab in pw.tables.items():
                    _table(o, kind, tab, "        ")
                o.append("      }")
            o.append("    }")
        o.append("  }")
    o.append("}")
    return "\n".join(o) + "\n"


# ---- reading back (our own files, and anything in the same layout) ----

def _block(text: str, start: int) -> tuple[str, int]:
    """The brace-balanced block that opens at or after `start`, and the index after it."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            return text[i:j + 1], j + 1
    raise ValueError("unbalanced Liberty block")


def cell_block(text: str, cell: str) -> str:
    m = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", text)
    if not m:
        raise KeyError(f"no cell {cell}")
    return _block(text, m.end())[0]


def pin_block(text: str, cell: str, pin: str) -> str:
    cb = cell_block(text, cell)
    m = re.search(rf"\bpin\s*\(\s*\"?{re.escape(pin)}\"?\s*\)", cb)
    if not m:
        raise KeyError(f"{cell}: no pin {pin}")
    return _block(cb, m.end())[0]


def _parse_table(tb: str):
    nums = lambda key: np.array([float(v) for v in re.search(rf'{key}\s*\(\s*"([^"]+)"', tb).group(1).split(",")])
    vals = re.search(r"values\s*\((.*?)\)\s*;", tb, re.S).group(1)
    rows = np.array([[float(v) for v in r.split(",")] for r in re.findall(r'"([^"]+)"', vals)])
    i2 = nums("index_2") if re.search(r"index_2", tb) else None
    return nums("index_1"), i2, rows


def read_table(text: str, cell: str, pin: str, related: str, kind: str, group: str = "timing"):
    """(index_1, index_2, values) of table `kind` in `group` ("timing" or "internal_power") of
    pin `pin` related to `related`."""
    pb = pin_block(text, cell, pin)
    for gm in re.finditer(rf"\b{group}\s*\(\s*\)", pb):
        gb, _ = _block(pb, gm.end())
        if re.search(rf'related_pin\s*:\s*"?{re.escape(related)}"?\s*;', gb):
            km = re.search(rf"\b{kind}\s*\([^)]*\)", gb)
            if km:
                return _parse_table(_block(gb, km.end())[0])
    raise KeyError(f"{cell}/{pin}: no {kind} related to {related}")


def pin_attr(text: str, cell: str, pin: str, attr: str) -> str:
    m = re.search(rf"\b{attr}\s*:\s*\"?([^\";]+)\"?\s*;", pin_block(text, cell, pin))
    if not m:
        raise KeyError(f"{cell}/{pin}: no {attr}")
    return m.group(1).strip()


def bilinear(i1, i2, v, x: float, y: float) -> float:
    """Bilinear interpolation of table v (rows i1, columns i2) at (x, y) inside the grid."""
    i1, i2, v = np.asarray(i1), np.asarray(i2), np.asarray(v)
    if not (i1[0] <= x <= i1[-1] and i2[0] <= y <= i2[-1]):
        raise ValueError(f"({x}, {y}) outside the table")
    a = min(int(np.searchsorted(i1, x, side="right")) - 1, len(i1) - 2)
    b = min(int(np.searchsorted(i2, y, side="right")) - 1, len(i2) - 2)
    u = (x - i1[a]) / (i1[a + 1] - i1[a])
    w = (y - i2[b]) / (i2[b + 1] - i2[b])
    return float((1 - u) * (1 - w) * v[a, b] + u * (1 - w) * v[a + 1, b]
                 + (1 - u) * w * v[a, b + 1] + u * w * v[a + 1, b + 1])


def _span(text: str, pattern: str, start: int = 0, end: int | None = None) -> list[tuple[int, int]]:
    """Absolute (open brace, after close brace) spans of the groups headed by `pattern` in text[start:end]."""
    end = len(text) if end is None else end
    out = []
    for m in re.compile(pattern).finditer(text, start, end):
        _, after = _block(text, m.end())
        out.append((text.index("{", m.end()), after))
    return out


def scale_table(text: str, cell: str, pin: str, related: str, kind: str, factor: float) -> str:
    """`text` with every value of table `kind` of the timing arc related_pin -> pin multiplied by
    `factor` (used to plant a wrong table in tests)."""
    (cs, ce), = _span(text, rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)")
    (ps, pe), = _span(text, rf"\bpin\s*\(\s*\"?{re.escape(pin)}\"?\s*\)", cs, ce)
    for ts, te in _span(text, r"\btiming\s*\(\s*\)", ps, pe):
        if re.search(rf'related_pin\s*:\s*"?{re.escape(related)}"?\s*;', text[ts:te]):
            (ks, ke), = _span(text, rf"\b{kind}\s*\([^)]*\)", ts, te)
            vm = re.search(r"values\s*\((.*?)\)\s*;", text[ks:ke], re.S)
            a, b = ks + vm.start(1), ks + vm.end(1)
            new = re.sub(r'"([^"]+)"', lambda m: '"' + ", ".join(num(float(v) * factor) for v in m.group(1).split(",")) + '"',
                         text[a:b])
            return text[:a] + new + text[b:]
    raise KeyError(f"{cell}/{pin}: no {kind} related to {related}")
