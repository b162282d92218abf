"""NLDM Liberty: a small data model, a deterministic writer and a reader for the tables it writes.

The writer knows combinational cells (function, combinational arcs, internal power, leakage per
input state) and sequential ones (an `ff` group with next_state/clocked_on, a clock pin, rising-edge
arcs and setup/hold constraints), so a flip-flop can be added by filling the same model.

Determinism: no dates, every number printed by `num()` (5 significant digits), attributes in a
fixed order: the same data gives the same bytes.
"""
import re
from dataclasses import dataclass, field
from functools import lru_cache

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
    timing_sense: str | None     # positive_unate / negative_unate / non_unate (None: min_pulse_width)
    timing_type: str             # combinational / rising_edge / setup_rising / hold_rising /
                                 # min_pulse_width ...
    tables: dict[str, Table]     # cell_rise, rise_transition, cell_fall, fall_transition
                                 # or rise_constraint, fall_constraint (min_pulse_width: the
                                 # high pulse, the low pulse)


@dataclass
class Power:
    related_pin: str | None      # None: an input pin's own internal power
    tables: dict[str, Table]     # rise_power, fall_power (pJ per transition)
    when: str | None = None      # the state it holds in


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
        """The mean of the per-state leakage (every state weighed alike), not the worst."""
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
                o += ["      timing () {", f'        related_pin : "{t.related_pin}";']
                if t.timing_sense is not None:
                    o.append(f"        timing_sense : {t.timing_sense};")
                o.append(f"        timing_type : {t.timing_type};")
                for kind, tab in t.tables.items():
                    _table(o, kind, tab, "        ")
                o.append("      }")
            for pw in p.powers:
                o.append("      internal_power () {")
                if pw.related_pin is not None:
                    o.append(f'        related_pin : "{pw.related_pin}";')
                if pw.when is not None:
                    o.append(f'        when : "{pw.when}";')
                for kind, tab in pw.tables.items():
                    _table(o, kind, tab, "        ")
                o.append("      }")
            o.append("    }")
        o.append("  }")
    o.append("}")
    return "\n".join(o) + "\n"


# ---- reading back (our own files, and anything in the same layout) ----
#
# Absent things (a cell, pin, table or attribute that is not there) raise KeyError naming them;
# text that cannot be read (a file cut short, a group that never closes, a table whose values are
# not numbers or not index_1 x index_2 of them) raises LibertyError naming where.

class LibertyError(ValueError):
    """Liberty text that cannot be read as written (truncated, unbalanced or a garbled table)."""


_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
# what may hold a brace without it opening or closing a group: comments and quoted strings
_LEXEME = re.compile(r'/\*.*?\*/|"(?:[^"\\\n]|\\.)*"|[{}]', re.S)


def _line(text: str, pos: int) -> int:
    return text.count("\n", 0, pos) + 1


def _header(text: str, brace: int) -> str:
    """The group statement that opens at `brace` (e.g. `cell (nutile_inv_1)`)."""
    start = max(text.rfind(c, 0, brace) for c in ";{}") + 1
    comment_end = text.rfind("*/", 0, brace)
    if comment_end >= start:
        start = comment_end + 2
    return " ".join(text[start:brace].split()) or "?"


@lru_cache(maxsize=8)
def check_text(text: str) -> None:
    """LibertyError unless every group of `text` closes, none closes twice, and nothing but
    comments follows the last one (a file cut short anywhere fails here, naming the groups it
    ends inside)."""
    stack = []
    closed_at = None
    for m in _LEXEME.finditer(text):
        tok = m.group()
        if tok == "{":
            if not stack and closed_at is not None:
                raise LibertyError(f"line {_line(text, m.start())}: a group "
                                   f"{_header(text, m.start())!r} after the library closed")
            stack.append(m.start())
        elif tok == "}":
            if not stack:
                raise LibertyError(f"line {_line(text, m.start())}: '}}' closes no group")
            stack.pop()
            if not stack:
                closed_at = m.end()
    if stack:
        inside = " > ".join(f"{_header(text, b)} (line {_line(text, b)})" for b in stack)
        raise LibertyError(f"the Liberty text ends inside {inside}: truncated or unbalanced")
    if closed_at is None:
        raise LibertyError("no Liberty group in the text (empty or not Liberty)")
    tail = _LEXEME.sub(lambda m: "" if m.group().startswith("/") else m.group(), text[closed_at:])
    if tail.strip():
        raise LibertyError(f"line {_line(text, closed_at)}: text after the library closes: "
                           f"{tail.strip()[:40]!r}")


def _block(text: str, start: int) -> tuple[str, int]:
    """The brace-balanced block that opens at or after `start`, and the index after it."""
    i = text.find("{", start)
    if i < 0:
        raise LibertyError(f"line {_line(text, start)}: no '{{' opens the group")
    depth = 0
    for m in _LEXEME.finditer(text, i):
        depth += {"{": 1, "}": -1}.get(m.group(), 0)
        if depth == 0:
            return text[i:m.end()], m.end()
    raise LibertyError(f"group {_header(text, i)!r} (line {_line(text, i)}) never closes: truncated or unbalanced")


@lru_cache(maxsize=64)
def _own(text: str) -> str:
    """`text` (a whole file, or a group from its '{' to its '}') with comments and everything
    inside its nested groups blanked, same length: a search in it finds only the statements and
    group headers of this level (a cell's own `pin (Q)`, not the one inside its `test_cell`)."""
    depth = 1 if text.startswith("{") else 0       # the level whose own content is kept
    out, last, d = [], 0, 0
    for m in _LEXEME.finditer(text):
        tok = m.group()
        if tok.startswith("/*"):
            if d <= depth:
                out += [text[last:m.start()], " " * len(tok)]
                last = m.end()
        elif tok == "{":
            d += 1
            if d == depth + 1:
                out.append(text[last:m.end()])
                last = m.end()
        elif tok == "}":
            if d == depth + 1:
                out.append(" " * (m.start() - last))
                last = m.start()
            d -= 1
    out.append(text[last:])
    return "".join(out)


def _one(pattern: str, text: str, what: str) -> re.Match:
    """The single match of `pattern` at the top level of `text` (see _own): KeyError when there
    is none, LibertyError when there are several (a reader that took the first would hide the
    other)."""
    ms = list(re.finditer(pattern, _own(text)))
    if not ms:
        raise KeyError(f"no {what}")
    if len(ms) > 1:
        raise LibertyError(f"{what} appears {len(ms)} times")
    return ms[0]


@lru_cache(maxsize=8)
def _library(text: str) -> str:
    """The library group of a whole Liberty text (checked first: see check_text)."""
    check_text(text)
    m = _one(r"\blibrary\s*\([^)]*\)", text, "library group")
    return _block(text, m.end())[0]


def cell_block(text: str, cell: str) -> str:
    lb = _library(text)
    m = _one(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", lb, f"cell {cell}")
    return _block(lb, m.end())[0]


def pin_block(text: str, cell: str, pin: str) -> str:
    cb = cell_block(text, cell)
    m = _one(rf"\bpin\s*\(\s*\"?{re.escape(pin)}\"?\s*\)", cb, f"{cell}: pin {pin}")
    return _block(cb, m.end())[0]


def _numbers(s: str, what: str) -> list[float]:
    parts = [p.strip() for p in s.split(",")]
    bad = [p for p in parts if not _NUMBER.fullmatch(p)]
    if bad:
        raise LibertyError(f"{what}: {bad[0]!r} is not a number")
    return [float(p) for p in parts]


_TABLE_BODY = re.compile(r'\s*(?:(?:index_[123]\s*\(\s*"[^"]*"\s*\)|values\s*\((?:[^()"]|"[^"]*")*\))\s*;\s*)*')


def _parse_table(tb: str, name: str = "table"):
    """(index_1, index_2 or None, values) of one table group `{ index_1 (...); [index_2 (...);]
    values (...); }`. LibertyError on anything else in it, a non-number, an index that does not
    increase, or values that are not one row of len(index_1) (1-D) or len(index_1) rows of
    len(index_2) each (2-D)."""
    body = tb.strip()
    if not (body.startswith("{") and body.endswith("}")):
        raise LibertyError(f"{name}: not a group")
    body = re.sub(r"\\\r?\n", " ", body[1:-1])          # line continuations
    if not _TABLE_BODY.fullmatch(body):
        raise LibertyError(f"{name}: not index_1/index_2/values statements: {' '.join(body.split())[:80]!r}")

    def index(key):
        ms = re.findall(rf'\b{key}\s*\(\s*"([^"]*)"\s*\)', body)
        if len(ms) > 1:
            raise LibertyError(f"{name}: {key} given {len(ms)} times")
        if not ms:
            return None
        v = _numbers(ms[0], f"{name} {key}")
        if any(b <= a for a, b in zip(v, v[1:])):
            raise LibertyError(f"{name}: {key} does not increase: {v}")
        return np.array(v)

    i1, i2 = index("index_1"), index("index_2")
    if i1 is None:
        raise LibertyError(f"{name}: no index_1 (a table taking its indices from the template is not read here)")
    if index("index_3") is not None:
        raise LibertyError(f"{name}: a 3-D table (index_3) is not read here")
    vals = re.findall(r"\bvalues\s*\(((?:[^()\"]|\"[^\"]*\")*)\)", body)
    if len(vals) != 1:
        raise LibertyError(f"{name}: {len(vals)} values statements, one expected")
    if not re.fullmatch(r'\s*"[^"]*"(?:\s*,\s*"[^"]*")*\s*', vals[0]):
        raise LibertyError(f"{name}: values are not comma-separated quoted rows: {' '.join(vals[0].split())[:80]!r}")
    rows = [_numbers(r, f"{name} values row {k}") for k, r in enumerate(re.findall(r'"([^"]*)"', vals[0]), 1)]
    want_rows, want_cols = (1, len(i1)) if i2 is None else (len(i1), len(i2))
    if len(rows) != want_rows:
        raise LibertyError(f"{name}: {len(rows)} values rows, index_1{' x index_2' if i2 is not None else ''} "
                           f"wants {want_rows} x {want_cols}")
    for k, r in enumerate(rows, 1):
        if len(r) != want_cols:
            raise LibertyError(f"{name}: values row {k} has {len(r)} entries, "
                               f"{'index_2' if i2 is not None else 'index_1'} has {want_cols}")
    return i1, i2, np.array(rows)


def pins(text: str, cell: str) -> list[str]:
    """The names of the cell's own pins, in file order."""
    return re.findall(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)", _own(cell_block(text, cell)))


def groups(text: str, cell: str, pin: str, group: str = "timing") -> list[str]:
    """The pin's own `group` groups ("timing", "internal_power"), each from its '{' to its '}'."""
    pb = pin_block(text, cell, pin)
    return [_block(pb, gm.end())[0] for gm in re.finditer(rf"\b{group}\s*\(\s*\)", _own(pb))]


def group_attr(gb: str, attr: str) -> str | None:
    """A simple attribute of the group itself (not of a table inside it), or None."""
    m = re.search(rf'\b{attr}\s*:\s*"?([^";]*?)"?\s*;', _own(gb))
    return m.group(1).strip() if m else None


def group_tables(gb: str, kind: str, name: str) -> list:
    """Every table of kind `kind` (a regular expression, e.g. "(rise|fall)_constraint") in the
    group, as (kind, (index_1, index_2, values)) in file order."""
    own = _own(gb)
    return [(km.group(1), _parse_table(_block(gb, km.end())[0], f"{name}: {km.group(1)}"))
            for km in re.finditer(rf"\b({kind})\s*\([^)]*\)", own)]


def read_table(text: str, cell: str, pin: str, related: str, kind: str, group: str = "timing"):
    """(index_1, index_2, values) of table `kind` in `group` ("timing" or "internal_power") of
    pin `pin` related to `related`: the first such group that has the table (KeyError if none).
    LibertyError if that group holds `kind` twice or the table cannot be read."""
    name = f"{cell}/{pin} {group} related to {related}"
    for gb in groups(text, cell, pin, group):
        if group_attr(gb, "related_pin") == related:
            tables = group_tables(gb, re.escape(kind), name)
            if len(tables) > 1:
                raise LibertyError(f"{name}: {kind} appears {len(tables)} times in one {group} group")
            if tables:
                return tables[0][1]
    raise KeyError(f"{cell}/{pin}: no {kind} related to {related}")


def pin_attr(text: str, cell: str, pin: str, attr: str) -> str:
    """The value of simple attribute `attr` of the pin (its own, not one inside its groups)."""
    pb = pin_block(text, cell, pin)
    m = _one(rf"\b{attr}\s*:\s*(\"[^\"]*\"|[^\";]*?)\s*;", pb, f"{cell}/{pin}: {attr}")
    v = m.group(1).strip().strip('"').strip()
    if not v:
        raise LibertyError(f"{cell}/{pin}: {attr} has no value")
    return v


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
