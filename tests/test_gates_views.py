"""Gates of the views and the block on missing or garbled input: each reader or check
takes a real, intact output and passes it, then a copy with one thing removed or garbled and must
fail, naming the reason.

- LEF: copies of views/nutile.lef and views/nutile_cml.lef checked against the freshly built GDS
  (check_lef_against_gds), and the macro LEF of a freshly composed N = 1 column (column_lef.check):
  a MACRO missing, a PIN missing, a RECT garbled in each way (values missing or extra, a
  non-number, no ';', a misspelt keyword), a misspelt LAYER, a file cut inside a MACRO, a cut
  layer (Via1, Via2) or Metal2 dropped from a macro's PINs and OBS or from its OBS alone.
- Liberty reader: copies of views/nutile_typ_1p20V_25C.lib with a table missing, cut short
  anywhere, a values row of the wrong length or with a non-number, index_1 x index_2 not the
  number of values, a group given twice.
- The block: the STA script the block runs (sta_script) on a gate-level copy of the block's
  netlist, timed by OpenSTA here (well under a second), and the reader of its output (parse_sta)
  on copies with a worst-slack line, an ARC section, a Delay line or a number removed or
  garbled; the utilisation figure from a real report_design_area line (OpenROAD, here) in a
  report log that is missing, lacks the line, or has it garbled.
"""
import re
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT
from nutile.pdk import stdcell
from nutile.views import block as B
from nutile.views import liberty as L
from nutile.views.lef import LefError, check_lef_against_gds, parse_macro

VIEWS = ROOT / "views"
CASES = ROOT / "tests" / "cases"


# ================================================================ LEF

def _lines_of(text: str, start: str, end: str, after: int = 0) -> tuple[int, int]:
    """(first, last) index of the lines from the first line equal to `start` (at or after line
    `after`) to the next line equal to `end`."""
    lines = text.splitlines()
    a = next(i for i in range(after, len(lines)) if lines[i] == start)
    b = next(i for i in range(a, len(lines)) if lines[i] == end)
    return a, b


def drop_macro(text: str, cell: str) -> str:
    a, b = _lines_of(text, f"MACRO {cell}", f"END {cell}")
    lines = text.splitlines()
    return "\n".join(lines[:a] + lines[b + 1:]) + "\n"


def drop_pin(text: str, cell: str, pin: str) -> str:
    m, _ = _lines_of(text, f"MACRO {cell}", f"END {cell}")
    a, b = _lines_of(text, f"  PIN {pin}", f"  END {pin}", m)
    lines = text.splitlines()
    return "\n".join(lines[:a] + lines[b + 1:]) + "\n"


def edit_first(text: str, cell: str, group: str, keyword: str, edit) -> tuple[str, int]:
    """`text` with the first `keyword` line of `group` ("PIN A" or "OBS") in MACRO `cell` replaced
    by edit(line), and that line's number (1-based)."""
    m, _ = _lines_of(text, f"MACRO {cell}", f"END {cell}")
    a, b = _lines_of(text, f"  {group}", f"  END{' ' + group.split()[1] if ' ' in group else ''}", m)
    lines = text.splitlines()
    k = next(i for i in range(a, b) if lines[i].split()[:1] == [keyword])
    lines[k] = edit(lines[k])
    return "\n".join(lines) + "\n", k + 1


def _rect_values(line: str) -> list[str]:
    return line.split()[1:5]


# (name, keyword of the line garbled, edit, reason the checker must name)
GARBLE = [
    ("rect_three_values", "RECT", lambda l: "        RECT " + " ".join(_rect_values(l)[:3]) + " ;",
     r"RECT needs 4 numbers, has 3"),
    ("rect_five_values", "RECT", lambda l: "        RECT " + " ".join(_rect_values(l) + ["0.5"]) + " ;",
     r"RECT needs 4 numbers, has 5"),
    ("rect_non_number", "RECT", lambda l: "        RECT " + " ".join(_rect_values(l)[:2] + ["1.2x"] + _rect_values(l)[3:]) + " ;",
     r"RECT value\(s\) \['1\.2x'\] not a number"),
    ("rect_no_semicolon", "RECT", lambda l: l.replace(" ;", ""),
     r"RECT does not end with ' ;'"),
    ("rect_misspelt", "RECT", lambda l: l.replace("RECT", "RCET"),
     r"unknown statement 'RCET'"),
    ("rect_lower_case", "RECT", lambda l: l.replace("RECT", "rect"),
     r"unknown statement 'rect'"),
    ("rect_corners_swapped", "RECT", lambda l: "        RECT " + " ".join(_rect_values(l)[2:] + _rect_values(l)[:2]) + " ;",
     r"x1 < x2 and y1 < y2"),
    ("layer_misspelt", "LAYER", lambda l: l.replace("LAYER", "LAYR"),
     r"unknown statement 'LAYR'"),
]

LEF_FILES = {"nutile.lef": ("nutile_inv_1", "A"), "nutile_cml.lef": ("nutile_cml_bias", "IREF")}


@pytest.fixture(scope="module")
def lef_cells(cells_dir):
    """The row cells and the CML leaves, rebuilt from source beside them (cells_dir)."""
    from nutile.cells import cml_cells
    assert all((cells_dir / f"{c}.gds").is_file() for c in cml_cells.CML_CELLS)
    return cells_dir


@pytest.mark.parametrize("lef", LEF_FILES)
def test_lef_intact_passes_every_macro(lef_cells, lef):
    text = (VIEWS / lef).read_text()
    cells = re.findall(r"^MACRO (\S+)$", text, re.M)
    assert LEF_FILES[lef][0] in cells
    for c in cells:
        assert check_lef_against_gds(text, lef_cells / f"{c}.gds", c) == [], c


@pytest.mark.parametrize("lef", LEF_FILES)
def test_lef_macro_missing_fails_naming_it(lef_cells, lef):
    cell, _ = LEF_FILES[lef]
    bad = drop_macro((VIEWS / lef).read_text(), cell)
    assert check_lef_against_gds(bad, lef_cells / f"{cell}.gds", cell) == [f"LEF unreadable: no MACRO {cell} in the LEF"]


@pytest.mark.parametrize("lef", LEF_FILES)
@pytest.mark.parametrize("which", ["signal", "supply"])
def test_lef_pin_missing_fails_naming_it(lef_cells, lef, which):
    cell, signal = LEF_FILES[lef]
    pin = signal if which == "signal" else "VSS"
    good = (VIEWS / lef).read_text()
    bad = drop_pin(good, cell, pin)
    got = check_lef_against_gds(bad, lef_cells / f"{cell}.gds", cell)
    assert got[0] == f"port {pin} has no PIN", got
    # the pin's own shapes are now in neither a PIN nor OBS: one line per layer it held, each box
    # inside that layer's extent in the dropped PIN (dbu)
    m, _ = _lines_of(good, f"MACRO {cell}", f"END {cell}")
    a, b = _lines_of(good, f"  PIN {pin}", f"  END {pin}", m)
    extent, layer = {}, None
    for line in good.splitlines()[a:b]:
        t = line.split()
        if t[:1] == ["LAYER"]:
            layer = t[1]
        elif t[:1] == ["RECT"]:
            x0, y0, x1, y1 = (round(float(v) * 1000) for v in t[1:5])
            e = extent.get(layer, (x0, y0, x1, y1))
            extent[layer] = (min(e[0], x0), min(e[1], y0), max(e[2], x1), max(e[3], y1))
    assert [g.split(":")[0] for g in got[1:]] == sorted(extent), got
    for g in got[1:]:
        lay = g.split(":")[0]
        assert g.startswith(f"{lay}: the GDS's {lay} in neither a PIN nor OBS: "), g
        boxes = [tuple(map(int, x)) for x in re.findall(r"\((-?\d+),(-?\d+);(-?\d+),(-?\d+)\)", g)]
        e = extent[lay]
        assert boxes and all(e[0] <= x0 and e[1] <= y0 and x1 <= e[2] and y1 <= e[3] for x0, y0, x1, y1 in boxes), (g, e)


@pytest.mark.parametrize("lef", LEF_FILES)
@pytest.mark.parametrize("group", ["PIN", "OBS"])
@pytest.mark.parametrize("name,keyword,edit,reason", GARBLE, ids=[g[0] for g in GARBLE])
def test_lef_garbled_line_fails_naming_it(lef_cells, lef, group, name, keyword, edit, reason):
    cell, pin = LEF_FILES[lef]
    good = (VIEWS / lef).read_text()
    bad, line = edit_first(good, cell, f"PIN {pin}" if group == "PIN" else "OBS", keyword, edit)
    assert bad != good
    problems = check_lef_against_gds(bad, lef_cells / f"{cell}.gds", cell)
    assert len(problems) == 1, problems
    assert re.search(rf"^LEF unreadable: MACRO {cell}, line {line} .*{reason}", problems[0]), problems


@pytest.mark.parametrize("lef", LEF_FILES)
def test_lef_cut_inside_a_macro_fails(lef_cells, lef):
    """The file cut right after the cell's first RECT: no END of the MACRO."""
    cell, pin = LEF_FILES[lef]
    good = (VIEWS / lef).read_text()
    _, line = edit_first(good, cell, f"PIN {pin}", "RECT", lambda l: l)
    cut = "\n".join(good.splitlines()[:line]) + "\n"
    with pytest.raises(LefError, match=rf"MACRO {cell} \(line \d+\) has no END {cell}: the file ends inside MACRO > PIN > PORT"):
        parse_macro(cut, cell)
    assert check_lef_against_gds(cut, lef_cells / f"{cell}.gds", cell)[0].startswith("LEF unreadable")


def test_lef_reader_refuses_what_the_old_one_dropped():
    """Statements the old reader skipped or merged: a PIN given twice (the later replaced the
    earlier), an unknown statement in a MACRO, a RECT before any LAYER, a LAYER with no RECT,
    two statements on one line."""
    good = (VIEWS / "nutile.lef").read_text()
    cell = "nutile_inv_1"
    a, b = _lines_of(good, "  PIN A", "  END A", _lines_of(good, f"MACRO {cell}", f"END {cell}")[0])
    lines = good.splitlines()
    twice = "\n".join(lines[:b + 1] + lines[a:b + 1] + lines[b + 1:]) + "\n"
    with pytest.raises(LefError, match=r"PIN A given twice"):
        parse_macro(twice, cell)
    unknown = good.replace(f"  SIZE 1.92 BY 3.78 ;\n", "  SIZE 1.92 BY 3.78 ;\n  DENSITY 1 ;\n", 1)
    with pytest.raises(LefError, match=r"unknown statement 'DENSITY' in MACRO"):
        parse_macro(unknown, cell)
    no_layer, _ = edit_first(good, cell, "PIN A", "LAYER", lambda l: "")
    with pytest.raises(LefError, match=r"RECT before any LAYER"):
        parse_macro(no_layer, cell)
    empty_layer, _ = edit_first(good, cell, "PIN A", "RECT", lambda l: "")
    with pytest.raises(LefError, match=r"LAYER Metal1 has no RECT"):
        parse_macro(empty_layer, cell)
    two, _ = edit_first(good, cell, "PIN A", "RECT", lambda l: l + " RECT 0 0 1 1 ;")
    with pytest.raises(LefError, match=r"more than one statement on the line"):
        parse_macro(two, cell)
    no_size = good.replace("  SIZE 1.92 BY 3.78 ;\n", "", 1)
    with pytest.raises(LefError, match=rf"MACRO {cell}: no SIZE"):
        parse_macro(no_size, cell)


def drop_layer(text: str, cell: str, name: str, groups=("PIN", "OBS")) -> str:
    """`text` without the `LAYER name ;` statements (and their RECTs) of MACRO `cell` that sit in
    the given groups (PIN ports and/or OBS)."""
    m0, m1 = _lines_of(text, f"MACRO {cell}", f"END {cell}")
    lines, out, group, skip = text.splitlines(), [], None, False
    for i, l in enumerate(lines):
        toks = l.split()
        if m0 < i < m1:
            if toks[:1] in (["PIN"], ["OBS"]):
                group = toks[0]
            if toks[:1] == ["LAYER"]:
                skip = toks[1] == name and group in groups
            elif toks[:1] != ["RECT"]:
                skip = False
            if skip:
                continue
        out.append(l)
    return "\n".join(out) + "\n"


# (LEF, cell, layer dropped, groups it is dropped from, the problem the check must name)
DROPPED = [
    ("nutile.lef", "nutile_inv_1", "Via1", ("PIN", "OBS"), r"^Via1: the GDS's Via1 in neither a PIN nor OBS"),
    ("nutile.lef", "nutile_cgcpeff_1", "Via1", ("PIN", "OBS"), r"^Via1: the GDS's Via1 in neither a PIN nor OBS"),
    ("nutile.lef", "nutile_cgcpeff_1", "Via2", ("PIN", "OBS"), r"^Via2: the GDS's Via2 in neither a PIN nor OBS"),
    ("nutile.lef", "nutile_cgcpeff_1", "Via2", ("OBS",), r"^Via2: the GDS's Via2 in neither a PIN nor OBS"),
    ("nutile.lef", "nutile_cgcpeff_1", "Metal2", ("OBS",), r"^Metal2: the GDS's Metal2 in neither a PIN nor OBS"),
    ("nutile_cml.lef", "nutile_cml2cmos_1", "Via2", ("PIN", "OBS"), r"^Via2: the GDS's Via2 in neither a PIN nor OBS"),
]


@pytest.mark.parametrize("lef,cell,name,groups,reason", DROPPED,
                         ids=[f"{d[1]}-{d[2]}-{'+'.join(d[3])}" for d in DROPPED])
def test_lef_layer_dropped_fails_naming_it(lef_cells, lef, cell, name, groups, reason):
    """A router must see every shape it could hit: the check compares PINs and OBS with the GDS
    layer by layer, cuts included, so a macro that lost a layer fails naming the layer."""
    good = (VIEWS / lef).read_text()
    gds = lef_cells / f"{cell}.gds"
    assert check_lef_against_gds(good, gds, cell) == []
    bad = drop_layer(good, cell, name, groups)
    assert bad != good and f"MACRO {cell}" in bad
    problems = check_lef_against_gds(bad, gds, cell)
    assert any(re.search(reason, p) for p in problems), problems
    if groups == ("OBS",):              # the pins are intact: coverage is the one problem
        assert len(problems) == 1, problems


# ---------------------------------------------------------------- the column's macro LEF

@pytest.fixture(scope="module")
def column_lef(lef_cells, tmp_path_factory):
    """An N = 1 column composed from the fresh leaves (seconds) and its macro LEF."""
    from nutile.column.compose import compose
    from nutile.column.schematic import ports
    from nutile.views import column_lef as CL
    gds = tmp_path_factory.mktemp("column") / "nutile_column_N1.gds"
    compose(lef_cells, 1, gds)
    return gds, CL.write(gds, gds.stem), ports(1)


def test_column_lef_intact_passes_with_one_pin_per_port(column_lef):
    from nutile.views import column_lef as CL
    gds, text, ports = column_lef
    assert CL.check(text, gds, gds.stem, ports) == []
    pins = re.findall(r"^  PIN (\S+)$", text, re.M)
    assert sorted(pins) == sorted(ports)            # VDD/VSS once each (they were written twice)
    mac = parse_macro(text, gds.stem)
    assert set(mac["pins"]["VDD"]) == {"Metal4", "Metal5"} and set(mac["pins"]["DINP0"]) == {"Metal4"}


@pytest.mark.parametrize("pin", ["CKP", "VDD"])
def test_column_lef_pin_missing_fails_naming_it(column_lef, pin):
    from nutile.views import column_lef as CL
    gds, text, ports = column_lef
    assert CL.check(drop_pin(text, gds.stem, pin), gds, gds.stem, ports) == [f"port {pin} has no PIN"]


def test_column_lef_macro_missing_fails_naming_it(column_lef):
    from nutile.views import column_lef as CL
    gds, text, ports = column_lef
    assert CL.check(drop_macro(text, gds.stem), gds, gds.stem, ports) == \
        [f"LEF unreadable: no MACRO {gds.stem} in the LEF"]


@pytest.mark.parametrize("name,keyword,edit,reason", GARBLE, ids=[g[0] for g in GARBLE])
def test_column_lef_garbled_line_fails_naming_it(column_lef, name, keyword, edit, reason):
    from nutile.views import column_lef as CL
    gds, text, ports = column_lef
    bad, line = edit_first(text, gds.stem, "PIN CKP", keyword, edit)
    problems = CL.check(bad, gds, gds.stem, ports)
    assert len(problems) == 1 and re.search(rf"^LEF unreadable: MACRO {gds.stem}, line {line} .*{reason}",
                                            problems[0]), problems


# ================================================================ Liberty reader

LIB = VIEWS / "nutile_typ_1p20V_25C.lib"
CELL, PIN, RELATED = "nutile_nand2_1", "Y", "B"


def _table_span(text: str, cell: str, pin: str, related: str, kind: str) -> tuple[int, int]:
    """(start of the `kind (...)` header, after its '}') of the table read_table reads."""
    cs = re.search(rf"^  cell \({cell}\) \{{$", text, re.M).end()
    ps = re.search(rf"^    pin \({pin}\) \{{$", text[cs:], re.M).end() + cs
    for tm in re.finditer(r"^      timing \(\) \{$", text[ps:], re.M):
        ts = ps + tm.end()
        te = text.index("\n      }\n", ts)
        if f'related_pin : "{related}";' in text[ts:te]:
            km = re.search(rf"^        {kind} \(\w+\) \{{$", text[ts:te], re.M)
            ks = ts + km.start()
            return ks, text.index("\n        }\n", ks) + len("\n        }")
    raise AssertionError("table not found")


def _values_rows(text: str, span) -> list[tuple[int, int]]:
    """(start, end) of the quoted contents of every values row in the table at `span`."""
    ks, ke = span
    vs = text.index("values (", ks)
    return [(ks + m.start(1), ks + m.end(1)) for m in re.finditer(r'"([^"]*)"', text[ks:ke]) if ks + m.start() > vs]


def _replace(text: str, a: int, b: int, new: str) -> str:
    return text[:a] + new + text[b:]


def test_liberty_intact_reads_every_table():
    text = LIB.read_text()
    kinds = 0
    for cell in re.findall(r"^  cell \((\w+)\)", text, re.M):
        for pin, body in re.findall(r"^    pin \((\w+)\) \{$(.*?)^    \}$", L.cell_block(text, cell), re.M | re.S):
            for related in sorted(set(re.findall(r'related_pin : "(\w+)"', body))):
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    try:
                        i1, i2, v = L.read_table(text, cell, pin, related, kind)
                    except KeyError:
                        continue
                    assert v.shape == (len(i1), len(i2))
                    kinds += 1
    assert kinds == 4 * text.count("cell_rise ("), kinds     # every arc's four delay/transition tables


def test_liberty_table_missing_fails_naming_it():
    text = LIB.read_text()
    ks, ke = _table_span(text, CELL, PIN, RELATED, "cell_rise")
    bad = _replace(text, ks, ke + 1, "")
    with pytest.raises(KeyError, match=rf"{CELL}/{PIN}: no cell_rise related to {RELATED}"):
        L.read_table(bad, CELL, PIN, RELATED, "cell_rise")
    L.read_table(bad, CELL, PIN, RELATED, "cell_fall")     # the rest of the arc still reads


def _cuts(text: str) -> dict[str, int]:
    span = _table_span(text, CELL, PIN, RELATED, "cell_rise")
    rows = _values_rows(text, span)
    cs = text.index(f"  cell ({CELL}) {{")
    return {
        "inside_a_values_row": rows[2][0] + 10,
        "between_values_rows": rows[3][0] - 1,
        "after_a_table": span[1],
        "inside_a_cell_between_pins": text.index("    pin (B) {", cs),
        "after_a_cell": text.index("\n  }\n", cs) + len("\n  }\n"),
        "before_the_last_brace": text.rstrip().rindex("}"),
        "in_the_header": text.index("  lu_table_template"),
    }


@pytest.mark.parametrize("where", list(_cuts(LIB.read_text())))
def test_liberty_truncated_fails_with_the_reason(where):
    """Cut anywhere, the file fails as truncated for any read, also of a cell before the cut."""
    text = LIB.read_text()
    cut = text[:_cuts(text)[where]]
    first_cell = re.search(r"^  cell \((\w+)\)", text, re.M).group(1)
    for cell, pin, related in ((CELL, PIN, RELATED), (first_cell, "Y", "A")):
        with pytest.raises(L.LibertyError, match=r"the Liberty text ends inside library \(nutile_typ_1p20V_25C\) \(line 1\)"):
            L.read_table(cut, cell, pin, related, "cell_rise")
    with pytest.raises(L.LibertyError, match=r"truncated or unbalanced"):
        L.cell_block(cut, first_cell)


def test_liberty_truncated_message_names_the_groups():
    text = LIB.read_text()
    cut = text[:_cuts(text)["inside_a_values_row"]]
    with pytest.raises(L.LibertyError, match=rf"ends inside library \(nutile_typ_1p20V_25C\) \(line 1\) > cell \({CELL}\) "
                                             rf"\(line \d+\) > pin \({PIN}\) \(line \d+\) > timing \(\) \(line \d+\) > "
                                             rf"cell_rise \(\w+\) \(line \d+\): truncated"):
        L.read_table(cut, CELL, PIN, RELATED, "cell_rise")


def _garbled_row(text: str, k: int, edit) -> str:
    rows = _values_rows(text, _table_span(text, CELL, PIN, RELATED, "cell_rise"))
    a, b = rows[k]
    return _replace(text, a, b, edit(text[a:b]))


GARBLED_TABLE = {
    "row_one_entry_short": (lambda t: _garbled_row(t, 1, lambda r: r.rsplit(",", 1)[0]),
                            r"values row 2 has 6 entries, index_2 has 7"),
    "row_one_entry_long": (lambda t: _garbled_row(t, 1, lambda r: r + ", 0.5"),
                           r"values row 2 has 8 entries, index_2 has 7"),
    "row_non_number": (lambda t: _garbled_row(t, 3, lambda r: "0.0x1" + r[r.index(","):]),
                       r"values row 4: '0\.0x1' is not a number"),
    "row_empty_entry": (lambda t: _garbled_row(t, 0, lambda r: " " + r[r.index(","):]),
                        r"values row 1: '' is not a number"),
    "row_removed": (lambda t: _replace(t, *_row_line(t, 3), ""),
                    r"6 values rows, index_1 x index_2 wants 7 x 7"),
    "last_row_removed": (lambda t: _replace(t, *_row_line(t, 6), ""),        # leaves a trailing ','
                         r"values are not comma-separated quoted rows"),
    "index_2_one_longer": (lambda t: _garble_index(t, "index_2", lambda v: v + ", 0.9"),
                           r"values row 1 has 7 entries, index_2 has 8"),
    "index_1_one_shorter": (lambda t: _garble_index(t, "index_1", lambda v: v.rsplit(",", 1)[0]),
                            r"7 values rows, index_1 x index_2 wants 6 x 7"),
    "index_non_number": (lambda t: _garble_index(t, "index_1", lambda v: "abc" + v[v.index(","):]),
                         r"index_1: 'abc' is not a number"),
    "index_not_increasing": (lambda t: _garble_index(t, "index_2", lambda v: ", ".join(reversed(v.split(", ")))),
                             r"index_2 does not increase"),
    "values_misspelt": (lambda t: _in_table(t, "values (", "valeus ("),
                        r"not index_1/index_2/values statements"),
    "values_unquoted_row": (lambda t: _unquote_row(t, 2), r"values are not comma-separated quoted rows"),
    "table_twice": (lambda t: _table_twice(t), r" appears 2 times in one timing group"),
}


def _row_line(text: str, k: int) -> tuple[int, int]:
    """(start, end) of the whole line of values row k (0-based), newline included."""
    a, _ = _values_rows(text, _table_span(text, CELL, PIN, RELATED, "cell_rise"))[k]
    s = text.rindex("\n", 0, a) + 1
    return s, text.index("\n", a) + 1


def _unquote_row(text: str, k: int) -> str:
    a, b = _values_rows(text, _table_span(text, CELL, PIN, RELATED, "cell_rise"))[k]
    return text[:a - 1] + text[a:b] + text[b + 1:]


def _in_table(text: str, old: str, new: str) -> str:
    ks, ke = _table_span(text, CELL, PIN, RELATED, "cell_rise")
    return text[:ks] + text[ks:ke].replace(old, new, 1) + text[ke:]


def _garble_index(text: str, key: str, edit) -> str:
    ks, ke = _table_span(text, CELL, PIN, RELATED, "cell_rise")
    m = re.compile(rf'{key} \("([^"]*)"\)').search(text, ks, ke)
    return _replace(text, m.start(1), m.end(1), edit(m.group(1)))


def _table_twice(text: str) -> str:
    ks, ke = _table_span(text, CELL, PIN, RELATED, "cell_rise")
    return text[:ke] + "\n" + text[ks:ke] + text[ke:]


@pytest.mark.parametrize("name", list(GARBLED_TABLE))
def test_liberty_garbled_table_fails_naming_it(name):
    text = LIB.read_text()
    damage, reason = GARBLED_TABLE[name]
    bad = damage(text)
    assert bad != text
    L.check_text(bad)                               # still balanced: the table reader must see it
    with pytest.raises(L.LibertyError, match=rf"{CELL}/{PIN} timing related to {RELATED}: cell_rise.*{reason}"):
        L.read_table(bad, CELL, PIN, RELATED, "cell_rise")


def test_liberty_groups_given_twice_or_unbalanced_fail():
    text = LIB.read_text()
    cs = text.index(f"  cell ({CELL}) {{")
    ce = text.index("\n  }\n", cs) + len("\n  }\n")
    twice = text[:ce] + text[cs:ce] + text[ce:]
    with pytest.raises(L.LibertyError, match=rf"cell {CELL} appears 2 times"):
        L.read_table(twice, CELL, PIN, RELATED, "cell_rise")
    ps = text.index("    pin (B) {", cs)
    pe = text.index("\n    }\n", ps) + len("\n    }\n")
    pin_twice = text[:pe] + text[ps:pe] + text[pe:]
    with pytest.raises(L.LibertyError, match=rf"{CELL}: pin B appears 2 times"):
        L.pin_attr(pin_twice, CELL, "B", "capacitance")
    extra_close = text[:ce] + "  }\n" + text[ce:]
    with pytest.raises(L.LibertyError, match=r"line \d+: a group 'cell \(\w+\)' after the library closed"):
        L.cell_block(extra_close, CELL)
    with pytest.raises(L.LibertyError, match=r"line \d+: '\}' closes no group"):
        L.cell_block(text + "}\n", CELL)
    with pytest.raises(L.LibertyError, match=r"no Liberty group in the text"):
        L.cell_block("", CELL)


def test_liberty_pin_attribute_missing_or_empty_fails():
    text = LIB.read_text()
    assert float(L.pin_attr(text, CELL, "B", "capacitance")) > 0
    cs = text.index(f"  cell ({CELL}) {{")
    ps = text.index("    pin (B) {", cs)
    m = re.compile(r"^      capacitance : ([^;]+);$", re.M).search(text, ps)
    with pytest.raises(KeyError, match=rf"no {CELL}/B: capacitance"):
        L.pin_attr(_replace(text, m.start(), m.end() + 1, ""), CELL, "B", "capacitance")
    with pytest.raises(L.LibertyError, match=rf"{CELL}/B: capacitance has no value"):
        L.pin_attr(_replace(text, m.start(1), m.end(1), " "), CELL, "B", "capacitance")


# ================================================================ the block: STA output and utilisation

STA_V = CASES / "gates_views" / "sta_block.v"


def _run(tool: str, script: str, cwd: Path) -> str:
    (cwd / f"{tool}.tcl").write_text(script)
    p = subprocess.run([tool, "-no_init", "-no_splash", "-exit", f"{tool}.tcl"], cwd=cwd, capture_output=True,
                       text=True, timeout=120, stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stdout + p.stderr
    return p.stdout


@pytest.fixture(scope="module")
def sta_run(tmp_path_factory):
    """The block's STA script on the gate-level copy of the block netlist with the block's SDC, run by
    OpenSTA: (stdout, arcs asked)."""
    d = tmp_path_factory.mktemp("sta")
    tcl, arcs = B.sta_script(STA_V, CASES / "block" / "constraint.sdc", None, design="sta_block")
    return _run("sta", tcl, d), arcs


def test_sta_intact_output_parses(sta_run):
    out, arcs = sta_run
    r = B.parse_sta(out, arcs)
    masters = {m for _, m, _, _ in arcs}
    assert {"nutile_cgcpeff_1", "nutile_nand2_1", "nutile_clkbuf_2"} <= masters
    assert r["arcs"] == len(arcs) == 10 and r["unannotated"] == [], r
    assert 0 < r["wns_ns"] < 4, r                   # a 4 ns clock, constrained paths


def _sections(out: str) -> list[tuple[int, int]]:
    starts = [m.start() for m in re.finditer(r"^ARC ", out, re.M)]
    return list(zip(starts, starts[1:] + [len(out)]))


def _section_of(out: str, inst: str, pin: str) -> tuple[int, int]:
    return next((a, b) for a, b in _sections(out) if out[a:b].startswith(f"ARC {inst} ") and
                out[a:b].split("\n", 1)[0].split()[3] == pin)


def _drop_slack(out, kind):
    return re.sub(rf"^worst slack {kind} .*\n", "", out, flags=re.M)


def _garble_slack(out, kind, new):
    return re.sub(rf"^(worst slack {kind} ).*$", lambda m: m.group(1) + new, out, flags=re.M)


def _drop_section(out, inst, pin):
    a, b = _section_of(out, inst, pin)
    return out[:a] + out[b:]


def _in_section(out, inst, pin, pattern, new, count=1):
    a, b = _section_of(out, inst, pin)
    return out[:a] + re.sub(pattern, new, out[a:b], count=count, flags=re.M) + out[b:]


STA_DAMAGE = {
    "no_worst_slack_max": (lambda o: _drop_slack(o, "max"), r"no 'worst slack max' line"),
    "no_worst_slack_min": (lambda o: _drop_slack(o, "min"), r"no 'worst slack min' line"),
    "worst_slack_garbled": (lambda o: _garble_slack(o, "max", "2.6x91"), r"worst slack max '2\.6x91' is not a number"),
    "worst_slack_empty": (lambda o: _garble_slack(o, "min", ""), r"worst slack min '' is not a number"),
    "worst_slack_inf": (lambda o: _garble_slack(o, "max", "INF"), r"worst slack max is INF: no constrained path"),
    "worst_slack_twice": (lambda o: o + "worst slack min 0.1\n", r"2 'worst slack min' lines"),
    "arc_section_missing": (lambda o: _drop_section(o, "u_nand", "B"),
                            r"no ARC section for 1 arc\(s\) asked, first u_nand nutile_nand2_1 B Y"),
    "flipflop_arc_missing": (lambda o: _drop_section(o, "u_ff", "CLK"),      # CLK -> Q, the first
                             r"no ARC section for 1 arc\(s\) asked, first u_ff nutile_cgcpeff_1 CLK Q"),
    "arc_line_garbled": (lambda o: o.replace("ARC u_inv1 nutile_inv_1 A Y", "ARC u_inv1 nutile_inv_1 A"),
                         r"ARC line 'ARC u_inv1 nutile_inv_1 A' is not 'ARC inst master in out'"),
    "arc_not_asked": (lambda o: o + "ARC u_x nutile_inv_1 A Y\n", r"ARC section\(s\) not asked for"),
    "delay_line_missing": (lambda o: _in_section(o, "u_inv2", "A", r"^Delay = .*\n", ""),
                           r"ARC u_inv2 \(nutile_inv_2\) A->Y, edge A \^ -> Y v: 0 'Delay =' lines"),
    "delay_line_garbled": (lambda o: _in_section(o, "u_inv4", "A", r"^Delay = \S+", "Delay = 0.0.2"),
                           r"ARC u_inv4 \(nutile_inv_4\) A->Y, edge A \^ -> Y v: Delay '0\.0\.2' is not a number"),
    "delay_line_twice": (lambda o: _in_section(o, "u_nor", "A", r"^(Delay = .*\n)", r"\1\1"),
                         r"ARC u_nor \(nutile_nor2_1\) A->Y, edge A \^ -> Y v: 2 'Delay =' lines"),
    "edge_line_missing": (lambda o: _in_section(o, "u_clkbuf", "A", r"^A [\^v] -> X [\^v]\n", "", count=2),
                          r"ARC u_clkbuf \(nutile_clkbuf_2\) A->X: report without an edge line"),
    "cell_line_wrong": (lambda o: _in_section(o, "u_inv1", "A", r"^Cell: .*$", "Cell: nutile_inv_2"),
                        r"ARC u_inv1 \(nutile_inv_1\) A->Y: report names cell\(s\) \['nutile_inv_2'\]"),
}


@pytest.mark.parametrize("name", list(STA_DAMAGE))
def test_sta_output_damaged_fails_naming_it(sta_run, name):
    out, arcs = sta_run
    damage, reason = STA_DAMAGE[name]
    bad = damage(out)
    assert bad != out
    with pytest.raises(B.BlockError, match=rf"^sta output: .*{reason}"):
        B.parse_sta(bad, arcs)


def test_sta_arc_the_liberty_lacks_is_listed_unannotated(tmp_path):
    """A real run with a Liberty copy that lacks nand2's B -> Y timing: OpenSTA prints nothing in
    that ARC section; the reader lists it as unannotated (the block's check then fails on it)."""
    text = (VIEWS / "nutile_typ_1p20V_25C.lib").read_text()
    ks, _ = _table_span(text, "nutile_nand2_1", "Y", "B", "cell_rise")
    ts = text.rindex("      timing () {", 0, ks)
    te = text.index("\n      }\n", ts) + len("\n      }\n")
    lib = tmp_path / "nutile_typ_1p20V_25C.lib"
    lib.write_text(text[:ts] + text[te:])
    tcl, arcs = B.sta_script(STA_V, CASES / "block" / "constraint.sdc", None, design="sta_block",
                             libs=[stdcell("lib", "sg13g2_stdcell_typ_1p20V_25C.lib"), lib])
    r = B.parse_sta(_run("sta", tcl, tmp_path), arcs)
    assert r["unannotated"] == ["u_nand/B->Y"], r


@pytest.fixture(scope="module")
def design_area_line(tmp_path_factory):
    """The line report_design_area prints (OpenROAD, the gate-level block copy on the block's die and
    core), as the flow's final report holds it."""
    d = tmp_path_factory.mktemp("area")
    lef, lib = stdcell("lef"), stdcell("lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
    out = _run("openroad", f"read_lef {lef / 'sg13g2_tech.lef'}\nread_lef {lef / 'sg13g2_stdcell.lef'}\n"
               f"read_lef {VIEWS / 'nutile.lef'}\nread_liberty {lib}\nread_liberty {LIB}\n"
               f"read_verilog {STA_V}\nlink_design sta_block\n"
               "initialize_floorplan -die_area {0 0 150 150} -core_area {30 30 120 120} -site CoreSite\n"
               "report_design_area\n", d)
    lines = [l for l in out.splitlines() if l.startswith("Design area ")]
    assert len(lines) == 1, out
    return lines[0]


def _report_log(work: Path, text: str | None) -> None:
    log = B.report_log(work)
    log.parent.mkdir(parents=True, exist_ok=True)
    if text is not None:
        log.write_text(text)


def test_utilisation_from_the_report_log(tmp_path, design_area_line):
    a, u = re.fullmatch(r"Design area (\S+) um\^2 (\S+)% utilization\.", design_area_line).groups()
    _report_log(tmp_path, f"report_design_area\n{design_area_line}\n\n==== end ====\n")
    r = B.area(tmp_path)
    assert r["design_um2_util"] == f"{a} um² ({u} % of the core)"
    assert r["die_um2"] == 150 * 150 and r["core_um2"] == 90 * 90


UTIL_DAMAGE = {
    "log_missing": (None, r"6_report\.log missing: the flow wrote no final report"),
    "log_empty": (lambda line: "", r"no 'Design area <a> um\^2 <u>% utilization' line"),
    "line_missing": (lambda line: "report_design_area\n\n==== end ====\n",
                     r"no 'Design area <a> um\^2 <u>% utilization' line"),
    "area_garbled": (lambda line: re.sub(r"^Design area \S+", "Design area 4x6", line) + "\n",
                     r"design area '4x6' is not a number"),
    "utilisation_garbled": (lambda line: line.replace("% utilization", "%% utilization") + "\n",
                            r"utilisation '\d+%' is not a number"),
}


@pytest.mark.parametrize("name", list(UTIL_DAMAGE))
def test_utilisation_missing_or_garbled_fails(tmp_path, design_area_line, name):
    damage, reason = UTIL_DAMAGE[name]
    _report_log(tmp_path, None if damage is None else damage(design_area_line))
    with pytest.raises(B.BlockError, match=reason):
        B.area(tmp_path)
