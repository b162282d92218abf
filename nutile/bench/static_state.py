"""Floating and bistable nodes: every static state of a cell, from two opposite starts.

A node that nothing drives in some static state (a pulse node left between two off pass gates, an
output whose pull-up is missing) keeps whatever charge it had and drifts on leakage for
milliseconds to a level the benches of nanoseconds never see; a node that closes a loop with an
off device may hold a second DC solution. This bench looks for both, with decks of its own.

For a cell (its subckt text, schematic or extraction) and every static state (each combination of
its inputs at a rail, and for a sequential cell each stored value), two starts: start lo puts every
node the cell drives (internal nets and outputs) at 0 V, start hi at VDD; the storage nodes of a
sequential cell (STATE_NODES) start at the stored value in both. Per start, two ngspice runs:

- a transient of TSTOP in steps of at most TSTOP / STEPS (both fixed by count, never by wall time)
  from the start as `.ic`;
- a DC operating point from the start as `.nodeset`.

A start far from DC can look like a clock pulse to a flip-flop (CLK and CKB both high at t = 0) and
overwrite the stored value before the driven nodes reach their levels, which no static state does;
so a sequential cell's storage nodes are held at the stored value through a conductance, in the
transient for T_HOLD and in the operating point until a DC sweep of the hold lets them go
(`_hold`). A node nothing drives keeps its start through the hold and shows after it.

A state passes when (`judge`, one reason per failure, naming the node):
1. the two transients end in the same state: every node within MARGIN x VDD of the other start;
2. the two operating points are one solution: every node within MARGIN x VDD (else the cell is
   bistable in that state);
3. every port and every node that is some device's gate ends within MARGIN x VDD of a rail (a gate
   at a middle level part-opens its device). A node that is no device's gate (a stack midpoint
   between two channels) has no rail level: beside an on device whose other side is at a rail it
   sits a threshold, less its leakage, from that rail (nutile_nand2_1's n1 with A = 1, B = 0: 1.03 V
   at tt). That level is documented here and judged by items 1, 2, 4 and 6, not by the margin;
4. every node is driven: joined to a rail or an input by a path of on channels, an nMOS being on
   when its gate is above VDD / 2 and a pMOS when below (switch level, from the transient's end);
5. a sequential cell keeps its stored value (every storage node on its side of VDD / 2);
6. the transient of each start ends on the operating point of that start: every node within
   MARGIN x VDD, and the supply current within CURRENT_TOL of the operating point's.

A run that fails, a netlist without the cell, a node the log does not print, all raise: a state
that cannot be judged is never a pass.
"""
import math
import re
from pathlib import Path
from dataclasses import dataclass, field

from nutile.bench.corners import CORNERS
from nutile.bench.ngspice import SimError, corner_header, run

# s, the transient. Leakage moves a floating node for about a millisecond at tt; at ff (-40 C) it is
# slower: n1 of the extracted flip-flop, between two off channels with Q = 1, was still 0.06 / 0.48 V
# from the two starts at 2 ms and 0.061 / 0.061 V at 20 ms
TSTOP = 20e-3
STEPS = 2000            # the transient's largest step is TSTOP / STEPS
MARGIN = 0.10           # x VDD: near a rail, and two starts or two solutions the same
CURRENT_TOL = 0.10      # transient end vs operating point, relative
# a sequential cell's storage nodes are held at the stored value while the driven nodes leave the
# start (which may look like a clock pulse: CLK and CKB both high), then let go
T_HOLD = 10e-9          # s
HOLD_EDGE = 1e-9        # s, the hold's release ramp
G_HOLD = 1.0            # S, the hold's conductance
HOLD_SWEEP = 25         # points of the operating point's DC sweep of the hold, held .. let go

# the nodes that hold a sequential cell's stored value in every state: +1 holds Q, -1 its
# complement. The kit's sg13g2_dfrbp_1 (run beside the flip-flop in reports/cgcpeff.md, read from
# the kit's cell library): its slave latch, net5 (= Q) and net2 (kit net names)
STATE_NODES: dict[str, dict[str, int]] = {"nutile_cgcpeff_1": {"QI": 1, "QBI": -1},
                                          "sg13g2_dfrbp_1": {"net5": 1, "net2": -1}}
# nodes that hold the stored value only in the states whose inputs have the values given: the
# master latch of sg13g2_dfrbp_1 (net4 = Q, net6) is closed and holds Q while CLK is high; while
# CLK is low it follows D and stores nothing (with Q != D it must not be held at Q)
HELD_WHEN: dict[str, list[tuple[dict, dict]]] = {"sg13g2_dfrbp_1": [({"CLK": 1}, {"net4": 1, "net6": -1})]}

RAILS = ("VDD", "VSS")


class BenchError(RuntimeError):
    """A state that cannot be judged: no such cell, a node missing, a run that failed."""


@dataclass(frozen=True)
class Mos:
    name: str
    model: str      # sg13_lv_nmos / sg13_lv_pmos
    d: str
    g: str
    s: str


@dataclass
class Circuit:
    """One subckt of a netlist, as the bench reads it (names as the netlist writes them)."""
    cell: str
    ports: list[str]
    mos: list[Mos]
    nets: set[str] = field(default_factory=set)   # every net of the subckt but the ports
    links: list[tuple] = field(default_factory=list)   # nets of each other device (resistor, subckt)

    @property
    def gates(self) -> set[str]:
        return {m.g for m in self.mos}


def read_circuit(text: str, cell: str) -> Circuit:
    """The `.subckt cell` of `text`: its ports, MOS devices (CDL `M` or extracted `X` lines) and nets.
    BenchError when the text holds no such subckt, it has no `.ends`, or no MOS device."""
    lines = text.splitlines()
    head = [i for i, l in enumerate(lines) if l.split()[:2] and l.split()[0].lower() == ".subckt"
            and l.split()[1] == cell]
    if not head:
        names = [l.split()[1] for l in lines if l.split()[:2] and l.split()[0].lower() == ".subckt"]
        raise BenchError(f"the netlist holds no .subckt {cell} (it holds: {', '.join(names) or 'none'})")
    ports = lines[head[0]].split()[2:]
    mos, links, nets, ended = [], [], set(), False
    for l in lines[head[0] + 1:]:
        tok = l.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".ends":
            ended = True
            break
        kind = tok[0][0].upper()
        if kind == "+":
            raise BenchError(f".subckt {cell}: a continuation line ({l.strip()[:60]}): the bench reads one "
                             "line per element")
        if kind in "MX":
            plain = [t for t in tok[1:] if "=" not in t]
            model = plain[-1].lower()
            if re.fullmatch(r"sg13_lv_[np]mos", model):
                mos.append(Mos(tok[0], model, plain[0], plain[1], plain[2]))
            else:
                links.append(tuple(plain[:-1]))
            nets.update(plain[:-1])
        elif kind == "R":
            links.append(tuple(tok[1:3]))
            nets.update(tok[1:3])
        elif kind == "C":
            nets.update(tok[1:3])
        else:
            raise BenchError(f".subckt {cell}: element {tok[0]} of a kind the bench does not read")
    if not ended:
        raise BenchError(f".subckt {cell} has no .ends: the netlist is truncated")
    if not mos:
        raise BenchError(f".subckt {cell} holds no MOS device")
    return Circuit(cell, ports, mos, nets - set(ports) - {"0"}, links)


@dataclass(frozen=True)
class State:
    inputs: tuple        # ((port, 0 | 1), ...)
    stored: int | None   # the stored Q of a sequential cell, None for a combinational one

    @property
    def name(self) -> str:
        s = " ".join(f"{p}={v}" for p, v in self.inputs)
        return s if self.stored is None else f"{s} Q={self.stored}"


def states(inputs: list[str], sequential: bool) -> list[State]:
    """Every combination of the inputs (the first input the most significant), each stored value."""
    out = []
    for k in range(2 ** len(inputs)):
        bits = tuple((p, (k >> (len(inputs) - 1 - i)) & 1) for i, p in enumerate(inputs))
        out += [State(bits, q) for q in ((0, 1) if sequential else (None,))]
    return out


def _bench(text: str, c: Circuit, st: State, corner: str, title: str) -> tuple[list[str], dict]:
    """The deck's head (corner, cell, supply, inputs at their rails, the cell) and the bench net of each port."""
    vdd = CORNERS[corner].vdd
    nets = {p: ("0" if p == "VSS" else p.lower()) for p in c.ports}
    out = [f"* {title}", corner_header(corner),
           # Gear integration: the trapezoidal rule rings on the supply current at microsecond
           # steps (measured: +-3e-10 A about a 3e-11 A mean), which item 6 would read
           ".option method=gear", text, f"Vdd {nets['VDD']} 0 {vdd}"]
    out += [f"V{p} {nets[p]} 0 {v * vdd}" for p, v in st.inputs]
    out.append(f"Xc {' '.join(nets[p] for p in c.ports)} {c.cell}")
    return out, nets


def _probe(c: Circuit, nets: dict, n: str) -> str:
    return f"v(xc.{n})" if n in c.nets else f"v({nets[n]})"


def storage(cell: str, st: State) -> dict[str, int]:
    """{node: +1 | -1}: the nodes holding the stored value in state `st` (STATE_NODES and the
    HELD_WHEN entries whose inputs match); {} for a combinational state."""
    if st.stored is None:
        return {}
    out = dict(STATE_NODES[cell])
    inputs = dict(st.inputs)
    for cond, nodes in HELD_WHEN.get(cell, []):
        if all(inputs.get(p) == v for p, v in cond.items()):
            out.update(nodes)
    return out


def start_values(c: Circuit, outputs: list[str], st: State, vdd: float, start: int) -> dict:
    """{node: V}: every driven node at start 0 / 1 x VDD, the storage nodes at the stored value."""
    stored = storage(c.cell, st)
    init = {}
    for n in sorted(c.nets) + outputs:
        v = start
        if n in stored:
            v = st.stored if stored[n] > 0 else 1 - st.stored
        init[n] = v * vdd
    return init


def _hold(c: Circuit, st: State, init: dict, source: str) -> list[str]:
    """The hold on a sequential cell's storage nodes: a conductance G_HOLD x h x 1e-12^(1 - h) to the
    start value, h = V(hold) / (HOLD_SWEEP - 1) (V(hold) = HOLD_SWEEP - 1: held, 0: exactly let go;
    whole volts so that a DC sweep ends on 0 exactly; the 1e-12 range lets the sweep let go by
    decades)."""
    hold = {n: v for n, v in init.items() if n in storage(c.cell, st)}
    if not hold:
        return []
    h = f"(V(hold) / {HOLD_SWEEP - 1})"
    return [source] + [f"Bhold{k} xc.{n} 0 I = {G_HOLD:g} * {h} * exp(-27.631 * (1 - {h})) * "
                       f"(V(xc.{n}) - {v:g})" for k, (n, v) in enumerate(hold.items())]


def _echo(kind: str, c: Circuit, nets: dict, nodes, at: str) -> list[str]:
    """Control lines that print the supply current and every node at vector index `at`."""
    out = [f"let i_{kind} = -i(vdd){at}", f"echo \"NUTILE {kind} I $&i_{kind}\""]
    for k, n in enumerate(nodes):
        out += [f"let {kind}{k} = {_probe(c, nets, n)}{at}", f"echo \"NUTILE {kind} {n} $&{kind}{k}\""]
    return out


def tran_deck(text: str, c: Circuit, outputs: list[str], st: State, corner: str, start: int) -> str:
    """The TSTOP transient of state `st` from start 0 / 1 (`.ic`), the storage nodes held for T_HOLD;
    prints every node and the supply current at its end. The first step is 1 ps (the start is far
    from DC: the driven nodes move in picoseconds; a first step of the largest step size fails with
    'timestep too small')."""
    out, nets = _bench(text, c, st, corner, f"static state {st.name} of {c.cell}, transient from start "
                       f"{'hi' if start else 'lo'}")
    init = start_values(c, outputs, st, CORNERS[corner].vdd, start)
    out.append(".ic " + " ".join(f"{_probe(c, nets, n)}={v:g}" for n, v in init.items()))
    out += _hold(c, st, init, f"Vhold hold 0 PWL(0 {HOLD_SWEEP - 1} {T_HOLD:.4e} {HOLD_SWEEP - 1} {T_HOLD + HOLD_EDGE:.4e} 0)")
    ctl = [".control", f"tran 1e-12 {TSTOP:.4e} 0 {TSTOP / STEPS:.4e}", "let e = length(time) - 1",
           "let tend = time[e]", "echo \"NUTILE tran T $&tend\""] + _echo("tran", c, nets, init, "[e]")
    return "\n".join(out + ctl + [".endc", ".end"]) + "\n"


def op_deck(text: str, c: Circuit, outputs: list[str], st: State, corner: str, start: int) -> str:
    """The DC operating point of state `st` from start 0 / 1 (`.nodeset`). A sequential cell's
    storage nodes are held at the stored value and let go by a DC sweep of the hold (HOLD_SWEEP
    points, each solved from the one before): the last point, hold 0, is the operating point. A
    combinational cell: one `op`. Prints every node and the supply current."""
    out, nets = _bench(text, c, st, corner, f"static state {st.name} of {c.cell}, operating point from "
                       f"start {'hi' if start else 'lo'}")
    init = start_values(c, outputs, st, CORNERS[corner].vdd, start)
    out.append(".nodeset " + " ".join(f"{_probe(c, nets, n)}={v:g}" for n, v in init.items()))
    hold = _hold(c, st, init, f"Vhold hold 0 DC {HOLD_SWEEP - 1}")
    out += hold
    if hold:
        ctl = [".control", f"dc Vhold {HOLD_SWEEP - 1} 0 -1", "let e = length(v(hold)) - 1",
               "let hend = v(hold)[e]", "echo \"NUTILE op H $&hend\""] + _echo("op", c, nets, init, "[e]")
    else:
        ctl = [".control", "op"] + _echo("op", c, nets, init, "")
    return "\n".join(out + ctl + [".endc", ".end"]) + "\n"


def read_values(log: str, kind: str, want: list[str], where: str) -> dict:
    """{name: value} of the `NUTILE <kind> <name> <value>` lines of a run's log; BenchError for a
    value missing, printed twice or not a number."""
    got = {}
    for name, val in re.findall(rf"^NUTILE {kind} (\S+) (\S+)\s*$", log, re.M):
        try:
            x = float(val)
        except ValueError:
            raise BenchError(f"{where}: {kind} {name} = {val!r} is not a number") from None
        if not math.isfinite(x):
            raise BenchError(f"{where}: {kind} {name} = {val!r} is not a finite number")
        if name in got:
            raise BenchError(f"{where}: {kind} {name} printed twice")
        got[name] = x
    missing = [n for n in want if n not in got]
    if missing:
        raise BenchError(f"{where}: the log holds no {kind} value of {', '.join(missing)}")
    return got


def on(m: Mos, v: dict, vdd: float) -> bool:
    g = v[m.g]
    return g > vdd / 2 if m.model.endswith("nmos") else g < vdd / 2


def undriven(c: Circuit, v: dict, inputs: list[str], vdd: float) -> list[str]:
    """Nets with no path of on channels (or of resistors and other devices, taken as conducting)
    to a rail or an input (v: every net's voltage)."""
    reached = set(RAILS) | set(inputs)
    grew = True
    while grew:
        grew = False
        for m in c.mos:
            if on(m, v, vdd) and (m.d in reached) != (m.s in reached):
                reached |= {m.d, m.s}
                grew = True
        for nets in c.links:
            if reached & set(nets) and not set(nets) <= reached:
                reached |= set(nets)
                grew = True
    return sorted(n for n in v if n not in reached)


def amps(a: float) -> str:
    """A current with its unit prefix, three significant figures ('203 nA', '147 uA')."""
    for scale, unit in ((1e-3, "mA"), (1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA")):
        if abs(a) >= scale:
            return f"{a / scale:.3g} {unit}"
    return f"{a / 1e-15:.3g} fA"


def judge(c: Circuit, st: State, outputs: list[str], vdd: float, lo: dict, hi: dict) -> list[str]:
    """The reasons state `st` fails, [] when it passes (the module doc's six items); a reason that
    holds for both starts with the same numbers is written once ("lo, hi: ...").
    lo / hi: {"tran": {node: V, "I": A}, "op": {...}} of the two starts."""
    m = MARGIN * vdd
    why = []
    nodes = sorted(c.nets) + outputs
    split = [n for n in nodes if abs(lo["tran"][n] - hi["tran"][n]) > m]
    if split:
        why.append("starts end apart: " + ", ".join(f"{n} {lo['tran'][n]:.2f} / {hi['tran'][n]:.2f} V" for n in split))
    two = [n for n in nodes if abs(lo["op"][n] - hi["op"][n]) > m]
    if two:
        why.append("two DC solutions: " + ", ".join(f"{n} {lo['op'][n]:.2f} / {hi['op'][n]:.2f} V" for n in two)
                   + f", supply {amps(lo['op']['I'])} / {amps(hi['op']['I'])}")
    ruled = [n for n in nodes if n in c.gates or n in outputs]
    per_start = {}
    for tag, r in (("lo", lo), ("hi", hi)):
        got = []
        mid = [n for n in ruled if min(abs(r["tran"][n]), abs(r["tran"][n] - vdd)) > m]
        if mid:
            got.append("off a rail: " + ", ".join(f"{n} {r['tran'][n]:.2f} V" for n in mid))
        volts = {**{p: vdd * b for p, b in st.inputs}, "VDD": vdd, "VSS": 0.0,
                 **{n: r["tran"][n] for n in nodes}}
        loose = [n for n in undriven(c, volts, [p for p, _ in st.inputs], vdd) if n in ruled]
        if loose:
            got.append("undriven: " + ", ".join(loose))
        if st.stored is not None:
            lost = [n for n, pol in storage(c.cell, st).items()
                    if (r["tran"][n] > vdd / 2) != ((st.stored if pol > 0 else 1 - st.stored) == 1)]
            if lost:
                got.append("stored value lost: " + ", ".join(f"{n} {r['tran'][n]:.2f} V" for n in lost))
        moved = [n for n in nodes if abs(r["op"][n] - r["tran"][n]) > m]
        if moved:
            got.append("transient ends off its operating point: " + ", ".join(
                f"{n} {r['tran'][n]:.2f} / {r['op'][n]:.2f} V" for n in moved))
        i_op, i_tr = r["op"]["I"], r["tran"]["I"]
        if abs(i_tr - i_op) > CURRENT_TOL * abs(i_op):
            got.append(f"supply {amps(i_tr)} at the transient's end, {amps(i_op)} at the operating point")
        per_start[tag] = got
    for text in dict.fromkeys(per_start["lo"] + per_start["hi"]):
        tags = [t for t in ("lo", "hi") if text in per_start[t]]
        why.append(f"{', '.join(tags)}: {text}")
    return why


def run_state(text: str, cell: str, outputs: list[str], st: State, corner: str, rundir) -> dict:
    """Both starts of one state: {"state", "lo", "hi", "why"}; lo / hi: {"tran": {...}, "op": {...}}
    (every node's voltage and "I", the supply current drawn)."""
    c = read_circuit(text, cell)
    stored = storage(cell, st)
    missing = [n for n in stored if n not in c.nets] + \
        [p for p in [q for q, _ in st.inputs] + outputs + list(RAILS) if p not in c.ports]
    if missing:
        raise BenchError(f"{cell}: node(s) {', '.join(missing)} not in the netlist's .subckt {cell}")
    nodes = sorted(c.nets) + outputs
    got = {}
    for start, tag in ((0, "lo"), (1, "hi")):
        rd = Path(rundir) / tag
        try:
            run(tran_deck(text, c, outputs, st, corner, start), rd, "tran", tag=f"static {cell} {corner}")
            tr = read_values((rd / "tran.log").read_text(), "tran", nodes + ["I", "T"], str(rd / "tran.log"))
            if tr["T"] < TSTOP * (1 - 1e-6):
                raise BenchError(f"{rd}: the transient stopped at {tr['T']:.4e} s, before {TSTOP:g} s")
            run(op_deck(text, c, outputs, st, corner, start), rd, "op", tag=f"static {cell} {corner}")
            op = read_values((rd / "op.log").read_text(), "op", nodes + ["I"] + (["H"] if stored else []),
                             str(rd / "op.log"))
            if stored and op["H"] != 0.0:
                raise BenchError(f"{rd}: the operating point's sweep stopped at hold {op['H']:g}, not 0")
        except SimError as e:
            raise BenchError(f"{cell} {st.name} {corner} start {tag}: {e}") from None
        got[tag] = {"tran": tr, "op": op}
    return {"state": st.name, "lo": got["lo"], "hi": got["hi"],
            "why": judge(c, st, outputs, CORNERS[corner].vdd, got["lo"], got["hi"])}


# ---------------------------------------------------------------- every cell, netlist, corner, state
def cell_pins(cell: str) -> tuple[list[str], list[str]]:
    """(inputs, outputs) of a cell, from its Verilog model."""
    from nutile.cells.library import verilog
    from nutile.views.lef import verilog_directions
    d = verilog_directions(verilog(cell))
    return [p for p, k in d.items() if k == "INPUT"], [p for p, k in d.items() if k == "OUTPUT"]


def _job(text, cell, outputs, st, corner, rundir):
    try:
        return run_state(text, cell, outputs, st, corner, rundir)
    except BenchError as e:
        return {"state": st.name, "error": str(e)}


def run_all(netlists: dict, corners=("tt", "ss", "ff"), rundir=None, workers: int | None = None) -> list[dict]:
    """netlists: {(cell, netlist name): ngspice text}. Every state of every cell at every corner,
    in parallel (one ngspice thread per run); one dict per state with cell, netlist and corner
    added, in a fixed order (cell, netlist, corner, state). A state that cannot be judged carries
    "error" instead of "why"."""
    import os
    import sys
    from concurrent.futures import ProcessPoolExecutor
    workers = workers or len(os.sched_getaffinity(0))
    rundir = Path(rundir)
    jobs = []
    for (cell, name), text in netlists.items():
        inputs, outputs = cell_pins(cell)
        for corner in corners:
            for st in states(inputs, cell in STATE_NODES):
                tag = re.sub(r"[^\w=]+", "_", st.name)
                jobs.append(((cell, name, corner), (text, cell, outputs, st, corner,
                                                    rundir / cell / name / corner / tag)))
    out = []
    with ProcessPoolExecutor(max_workers=workers) as ex:
        futs = [(key, ex.submit(_job, *args)) for key, args in jobs]
        for i, (key, f) in enumerate(futs, 1):
            r = f.result()
            out.append({"cell": key[0], "netlist": key[1], "corner": key[2], **r})
            bad = " ERROR" if "error" in r else (" FAIL" if r["why"] else "")
            print(f"[float] {i}/{len(futs)} {' '.join(key)} {r['state']}{bad}", file=sys.stderr, flush=True)
    return out
