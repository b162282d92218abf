"""The kit's KLayout LVS (run_lvs.py) of one GDS against its schematic (written as source, never derived from the layout).

run_lvs.py exits 0 whether the netlists match or not (it exits non-zero only when its klayout
process fails), so the verdict is read from what the run left, by `read_lvs`, apart from running
it: the exit code must be 0, the log must hold one `| Status | PASS` line, and the .lvsdb must
exist, load, and hold a cross-reference in which the cell's circuit and each of its ports are
paired on both sides and every circuit, net and device pair matches (ports by their own names).
Anything missing, empty or unreadable gives FAIL with the reason in the detail, never PASS and
never an exception. A device pair that differs in a parameter is named with its class and both
values (the kit's MOS and rppd compare has no tolerance: one grid off is a mismatch).

`run_lvs` compares one GDS (a cell, a column, a block). A row cell's LVS is `run_cell_lvs`: the
flat compare of the cell, where ports meet by name, so a schematic whose `.subckt` line lists
two ports in exchanged places still matches; and the compare of a wrapper that instantiates the
cell by position in the reference port order (the Verilog model's module header, then VDD VSS:
the order every netlist that instantiates the cell by position relies on) on both sides. The
cell passes only when both pass."""
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from nutile.draw.shapes import write_gds
from nutile.pdk import kit
from nutile.tech.layers import layer
from nutile.verify.drc import kit_python

LOG = "run_lvs.out"                 # run_lvs.py's stdout and stderr
SUPPLIES = ("VDD", "VSS")           # after the Verilog model's ports in the reference order


@dataclass
class LvsResult:
    gds: str
    status: str           # "PASS" or "FAIL"
    detail: str
    rundir: str
    parts: dict = field(default_factory=dict)   # run_cell_lvs: {"cell": LvsResult, "ports": LvsResult or None}

    @property
    def ok(self) -> bool:
        return self.status == "PASS"


class PortOrderError(ValueError):
    """The reference port order of a cell cannot be read or does not fit its layout."""


def verilog_port_order(vfile: Path, cell: str | None = None) -> list[str]:
    """The ports of the Verilog model's module header in their order (ANSI `(input A, output Y)`
    and plain `(D, CLK, Q)` headers alike), then VDD VSS. PortOrderError when the file is missing,
    holds no module header (or none named `cell`), or the header lists no port, a port twice or a
    supply."""
    try:
        text = Path(vfile).read_text()
    except OSError as e:
        raise PortOrderError(f"no Verilog model {vfile} ({e.strerror})") from None
    text = re.sub(r"/\*.*?\*/", " ", re.sub(r"//[^\n]*", "", text), flags=re.S)
    m = re.search(r"\bmodule\s+(\w+)\s*(?:#\s*\((?:[^()]|\([^()]*\))*\)\s*)?\(([^()]*)\)\s*;", text)
    if not m:
        raise PortOrderError(f"{Path(vfile).name}: no module header with a port list")
    if cell is not None and m.group(1) != cell:
        raise PortOrderError(f"{Path(vfile).name}: module {m.group(1)}, not {cell}")
    names = []
    for item in m.group(2).split(","):
        words = re.sub(r"\[[^\]]*\]", " ", item).split()
        words = [w for w in words if w not in ("input", "output", "inout", "wire", "reg", "logic", "signed")]
        if len(words) != 1 or not re.fullmatch(r"[A-Za-z_]\w*", words[0]):
            raise PortOrderError(f"{Path(vfile).name}: header item {item.strip()!r} is not one port name")
        names.append(words[0])
    dup = sorted({n for n in names if names.count(n) > 1} | {n for n in names if n in SUPPLIES})
    if dup:
        raise PortOrderError(f"{Path(vfile).name}: header lists {', '.join(dup)} twice or as a port")
    return names + list(SUPPLIES)


def run_cell_lvs(gds: Path, netlist_text: str, rundir: Path, cell: str, order) -> LvsResult:
    """A row cell's LVS: the flat compare of `cell` (in rundir/cell) and the compare of the
    wrapper `<cell>_ports` (in rundir/ports, deep mode) that places one instance of the cell and,
    for each port of `order`, a top-level Metal1 box on the first of the port's Metal1.pin boxes
    (the LEF's PORT RECT: nutile.views.lef.pin_shapes) labelled with the port's name on
    Metal1.text; its schematic is the cell's plus `.subckt <cell>_ports <order>` /
    `X0 <order> <cell>`. `order`: the port names in order, or the Path of the cell's Verilog model
    to read them from (verilog_port_order). PASS only when both compares pass. An order that
    cannot be read, a port without a pin box or a pin box of no port in the order is a FAIL with
    its reason, found before either compare runs (neither is run then)."""
    gds, rundir = Path(gds).resolve(), Path(rundir).resolve()
    try:
        if isinstance(order, (str, Path)):
            order = verilog_port_order(Path(order), cell)
        order = list(order or [])
        if not order:
            raise PortOrderError("no port order given")
        wrapper = rundir / "ports" / f"{cell}_ports.gds"
        ports_text = port_wrapper(gds, cell, order, wrapper)
    except PortOrderError as e:
        return LvsResult(str(gds), "FAIL", f"port order: {e}; the cell's compare not run", str(rundir),
                         {"cell": None, "ports": None})
    flat = run_lvs(gds, netlist_text, rundir / "cell", cell)
    wrap = run_lvs(wrapper, netlist_text.rstrip("\n") + "\n" + ports_text, rundir / "ports",
                   f"{cell}_ports", run_mode="deep")
    ok = flat.ok and wrap.ok
    return LvsResult(str(gds), "PASS" if ok else "FAIL",
                     f"cell: {flat.detail} | port order {' '.join(order)}: {wrap.detail}", str(rundir),
                     {"cell": flat, "ports": wrap})


def port_wrapper(gds: Path, cell: str, order: list[str], out: Path) -> str:
    """Write the wrapper layout `<cell>_ports` of run_cell_lvs to `out`; returns the wrapper's
    schematic lines. PortOrderError when a port of `order` has no Metal1.pin box, a pin box
    belongs to no port of `order`, a port is listed twice or the pins cannot be read."""
    from nutile.views.lef import pin_shapes      # the pin boxes the LEF's PORT RECTs are made of
    if len(set(order)) != len(order):
        raise PortOrderError(f"{' '.join(order)} lists a port twice")
    try:
        pins = pin_shapes(gds, cell)[0]
    except ValueError as e:
        raise PortOrderError(f"the pin boxes of {cell} cannot be read ({e})") from None
    missing = [p for p in order if not pins.get(p)]
    extra = sorted(set(pins) - set(order))
    if missing or extra:
        raise PortOrderError("; ".join(
            ([f"port {', '.join(missing)} without a Metal1.pin box"] if missing else []) +
            ([f"Metal1.pin box of {', '.join(extra)}, not a port of the order"] if extra else [])))
    ly = db.Layout()
    ly.read(str(gds))
    if ly.cell(f"{cell}_ports") is not None:
        raise PortOrderError(f"{gds} already holds a cell {cell}_ports")
    top = ly.create_cell(f"{cell}_ports")
    top.insert(db.CellInstArray(ly.cell(cell).cell_index(), db.Trans()))
    m1, txt = ly.layer(*layer("Metal1")), ly.layer(*layer("Metal1.text"))
    for p in order:
        box = pins[p][0]
        top.shapes(m1).insert(box)
        top.shapes(txt).insert(db.Text(p, db.Trans(box.center().x, box.center().y)))
    write_gds(ly, out)
    return (f".subckt {cell}_ports {' '.join(order)}\n"
            f"X0 {' '.join(order)} {cell}\n"
            f".ends {cell}_ports\n")


def run_lvs(gds: Path, netlist_text: str, rundir: Path, cell: str, run_mode: str = "flat") -> LvsResult:
    """run_mode "deep" keeps the layout's cell hierarchy (a routed block: each cell is compared as
    its own circuit, and labels inside cells do not become top-level ports)."""
    gds, rundir = Path(gds).resolve(), Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    for old in list(rundir.glob("*.lvsdb")) + list(rundir.glob("*.log")):
        old.unlink()
    cdl = rundir / f"{cell}.cdl"
    cdl.write_text(netlist_text)
    cmd = [kit_python(), str(kit("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")),
           f"--layout={gds}", f"--netlist={cdl}", f"--run_dir={rundir}", f"--topcell={cell}", f"--run_mode={run_mode}"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (rundir / LOG).write_text(log)
    res = read_lvs(rundir, cell, p.returncode, log)
    res.gds = str(gds)
    return res


def read_lvs(rundir: Path, cell: str, returncode: int, log: str) -> LvsResult:
    """The verdict of a finished run_lvs.py run of `cell` in `rundir` (see the module)."""
    rundir = Path(rundir)
    m = re.search(r"on design (\S+) on cell", log)
    gds = m.group(1) if m else "?"
    why = []
    if returncode != 0:
        why.append(f"run_lvs.py exited with code {returncode}")
    said = re.findall(r"\|\s*Status\s*\|\s*(\w+)", log)
    if not said:
        why.append("no '| Status |' line in the log")
    elif len(said) > 1:
        why.append(f"{len(said)} '| Status |' lines in the log {said}")
    xref_ok, detail = _lvsdb(rundir, cell)
    ok = not why and said == ["PASS"] and xref_ok
    head = f"log {said[0] if len(said) == 1 else 'NONE' if not said else 'AMBIGUOUS'}"
    return LvsResult(gds, "PASS" if ok else "FAIL", "; ".join([head, *why, detail]), str(rundir))


def _lvsdb(rundir: Path, cell: str) -> tuple[bool, str]:
    dbs = sorted(rundir.glob("*.lvsdb"))
    if not dbs:
        return False, "no lvsdb written"
    if len(dbs) > 1:
        return False, f"{len(dbs)} lvsdb files {[d.name for d in dbs]}, one expected"
    path = dbs[0]
    if path.stat().st_size == 0:
        return False, f"the lvsdb {path.name} is empty"
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except Exception as e:              # klayout raises RuntimeError on a garbled database
        return False, f"the lvsdb {path.name} cannot be read ({(str(e).splitlines() or [type(e).__name__])[0]})"
    xref = lvs.xref()
    if xref is None or lvs.netlist() is None or lvs.reference is None:
        return False, f"the lvsdb {path.name} holds no {'cross-reference' if xref is None else 'netlists'}"
    return _xref(xref, cell, path.name)


# the SPICE element letter of a device class (KLayout's SPICE reader drops it from the name)
_LETTER = ((db.DeviceClassMOS3Transistor, "M"), (db.DeviceClassResistor, "R"), (db.DeviceClassCapacitor, "C"),
           (db.DeviceClassDiode, "D"), (db.DeviceClassBJT3Transistor, "Q"), (db.DeviceClassInductor, "L"))


def _device_name(d) -> str:
    """A schematic device by its SPICE element name (MN0, RLP), a layout device by its extracted one."""
    letter = next((c for k, c in _LETTER if isinstance(d.device_class(), k)), "")
    name = d.expanded_name()
    return letter + name if letter and not name.startswith("$") else name


def _value(v: float) -> str:
    return f"{v:.6g}"


def _device(dp) -> tuple[bool, str]:
    """(whether a compared parameter differs, the line naming the device pair and what differs)."""
    a, b = dp.first(), dp.second()          # layout, schematic
    cls = (a or b).device_class().name
    if not (a and b):
        return False, f"device {_device_name(a or b)} ({cls}) only in the {'layout' if a else 'schematic'}"
    diffs = []
    for p in a.device_class().parameter_definitions():
        if not p.is_primary or not b.device_class().has_parameter(p.name):
            continue
        va, vb = a.parameter(p.name), b.parameter(p.name)
        if abs(va - vb) > 1e-9 * max(abs(va), abs(vb), 1e-12):
            diffs.append(f"{p.name} {_value(va)} (layout) vs {_value(vb)} (schematic)")
    name = f"{_device_name(b)} ({cls}, layout {a.expanded_name()})"
    return bool(diffs), f"device {name}: {', '.join(diffs) if diffs else dp.status()}"


def _xref(xref, cell: str, name: str) -> tuple[bool, str]:
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        return False, f"the lvsdb {name} cross-references no circuit"
    top = [cp for cp in pairs if any(c and c.name.upper() == cell.upper() for c in (cp.first(), cp.second()))]
    ports, devices, rest = [], [], []
    if not top:
        rest.append(f"no circuit {cell} in the cross-reference")
    elif not (top[0].first() and top[0].second()):
        rest.append(f"circuit {cell} only in the {'layout' if top[0].first() else 'schematic'}")
    else:
        # the cell's ports: KLayout pairs a schematic pin with nothing and still calls it a match
        # (a port whose label lost its wiring); the kit's compare fails such a cell, so does this
        for pp in xref.each_pin_pair(top[0]):
            a, b = pp.first(), pp.second()
            if not (a and b):
                ports.append(f"port {(a or b).expanded_name()} only in the {'layout' if a else 'schematic'}")
    for cp in pairs:
        for np_ in xref.each_net_pair(cp):          # a port must meet the port of its own name
            a, b = np_.first(), np_.second()
            if a and b and a.pin_count() and a.name.upper() != b.name.upper():   # SPICE ignores case
                ports.append(f"port {a.name} (layout) matched to {b.name} (schematic)")
        matched = cp.status() in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
        for dp in xref.each_device_pair(cp):
            if dp.status() != db.NetlistCrossReference.Match:
                differs, line = _device(dp)
                if differs or not matched:          # a parameter off fails wherever it is
                    devices.append(line)
        if not matched:
            a, b = cp.first(), cp.second()
            rest.append(f"circuit {(a or b).name}: {cp.status()}")
            for np_ in xref.each_net_pair(cp):
                if np_.status() not in (db.NetlistCrossReference.Match,):
                    n = np_.first() or np_.second()
                    rest.append(f"  net {n.expanded_name()}: {np_.status()}")
    bad = ports + devices + rest
    return (not bad, "xref match" if not bad else "; ".join(bad[:8]))


# ---- the kit's extraction alone -----------------------------------------------------------------

class ExtractError(RuntimeError):
    """The kit's extraction left no readable netlist."""


def run_extract(gds: Path, rundir: Path, cell: str) -> str:
    """The netlist the kit's LVS deck extracts from `gds`, before any of its simplification
    (run_lvs.py --net_only --no_simplify): what the deck itself keeps or drops, e.g. a tie whose
    terminals are one net (docs/slice-spec.md, "Taps and latch-up")."""
    gds, rundir = Path(gds).resolve(), Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    for old in rundir.glob("*.cir"):
        old.unlink()
    cmd = [kit_python(), str(kit("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")), f"--layout={gds}",
           f"--run_dir={rundir}", f"--topcell={cell}", "--net_only", "--no_simplify"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    (rundir / LOG).write_text(p.stdout + p.stderr)
    return read_extract(rundir, gds.stem, p.returncode)


def read_extract(rundir: Path, stem: str, returncode: int) -> str:
    """The text of `<stem>_extracted.cir` that a finished --net_only run left in `rundir`."""
    if returncode != 0:
        raise ExtractError(f"run_lvs.py --net_only exited with code {returncode} (log: {Path(rundir) / LOG})")
    path = Path(rundir) / f"{stem}_extracted.cir"
    if not path.is_file():
        raise ExtractError(f"no extracted netlist {path.name} in {rundir}")
    text = path.read_text()
    if not re.search(r"^\.SUBCKT\s", text, re.M | re.I) or not re.search(r"^\.ENDS\b", text, re.M | re.I):
        raise ExtractError(f"{path.name}: no .SUBCKT ... .ENDS in the extracted netlist")
    return text
