"""Read one `.subckt` of a CDL-style netlist into devices the solvers place.

Only the kit's devices are accepted; anything else is an error naming the line, so that a
schematic can never silently lose a device between LVS and layout.
"""
import re
from dataclasses import dataclass, field

from nutile.tech.rules import R

MOS_MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
RES_MODELS = ("rppd", "rsil")
# the kit's tie devices (TIE terminal, then WELL or SUB), resistor-class in its LVS deck; the
# solvers do not place them: the cell that carries them draws them on its tap strips
# (nutile.draw.ties)
TAP_MODELS = ("ntap1", "ptap1")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    name: str
    kind: str          # "n" or "p"
    d: str
    g: str
    s: str
    b: str
    w: int             # nm
    l: int             # nm
    model: str


@dataclass(frozen=True)
class Res:
    name: str
    a: str
    b: str
    bulk: str
    w: int
    l: int
    model: str


@dataclass(frozen=True)
class Tap:
    name: str
    tie: str           # the tie's own terminal (its contacts)
    well: str          # the well (ntap1) or substrate (ptap1) it ties
    w: int             # nm
    l: int             # nm
    model: str


@dataclass
class Subckt:
    name: str
    ports: list[str]
    mos: list[Mos] = field(default_factory=list)
    res: list[Res] = field(default_factory=list)
    taps: list[Tap] = field(default_factory=list)

    @property
    def nets(self) -> set[str]:
        s = set(self.ports)
        for m in self.mos:
            s |= {m.d, m.g, m.s}
        return s


def _nm(val: str, where: str) -> int:
    m = re.fullmatch(r"([0-9.]+)\s*([umn]?)", val.strip().lower())
    if not m:
        raise NetlistError(f"{where}: cannot read size {val!r}")
    scale = {"u": 1000.0, "n": 1.0, "m": 1e6, "": 1e9}[m.group(2)]
    return round(float(m.group(1)) * scale)


def parse(text: str, cell: str | None = None) -> Subckt:
    lines, cur = [], None
    for raw in text.splitlines():              # join + continuation lines
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    subs = {}
    for no, line in enumerate(lines, 1):
        tok = line.split("*", 1)[0].split() if not line.lstrip().startswith("*") else []
        if not tok:
            continue
        head = tok[0].lower()
        if head == ".subckt":
            cur = Subckt(tok[1], [t for t in tok[2:] if "=" not in t])
            subs[cur.name] = cur
        elif head == ".ends":
            cur = None
        elif cur is not None and head[0] in "mxr":
            params = dict(t.lower().split("=", 1) for t in tok if "=" in t)
            pos = [t for t in tok if "=" not in t]
            model = pos[-1].lower()
            where = f"{cur.name} line {no} ({tok[0]})"
            if model in MOS_MODELS:
                if len(pos) != 6:
                    raise NetlistError(f"{where}: a MOS needs d g s b model")
                extra = set(params) - {"w", "l"}
                if extra:
                    raise NetlistError(f"{where}: unsupported parameter(s) {sorted(extra)}")
                w, l = _nm(params["w"], where), _nm(params["l"], where)
                _check_mos(where, w, l)
                cur.mos.append(Mos(tok[0], MOS_MODELS[model], pos[1], pos[2], pos[3], pos[4], w, l, model))
            elif model in RES_MODELS:
                if len(pos) != 5:
                    raise NetlistError(f"{where}: a resistor needs a b bulk model")
                cur.res.append(Res(tok[0], pos[1], pos[2], pos[3], _nm(params["w"], where),
                                   _nm(params["l"], where), model))
            elif model in TAP_MODELS:
                if len(pos) != 4 or head[0] != "r":
                    raise NetlistError(f"{where}: a tie is R<name> tie well {model}")
                if set(params) != {"w", "l"}:
                    raise NetlistError(f"{where}: a tie takes w and l, not {sorted(params)}")
                cur.taps.append(Tap(tok[0], pos[1], pos[2], _nm(params["w"], where), _nm(params["l"], where), model))
            else:
                raise NetlistError(f"{where}: unknown device {pos[-1]!r} (known: "
                                   f"{', '.join(list(MOS_MODELS) + list(RES_MODELS) + list(TAP_MODELS))})")
        elif cur is not None and not head.startswith("."):
            raise NetlistError(f"{cur.name} line {no}: cannot read {line.strip()!r}")
    if not subs:
        raise NetlistError("no .subckt in netlist")
    if cell is None:
        if len(subs) != 1:
            raise NetlistError(f"several subckts ({', '.join(subs)}): name one")
        return next(iter(subs.values()))
    if cell not in subs:
        raise NetlistError(f"no .subckt {cell}")
    return subs[cell]


def min_width_nm() -> int:
    """Narrowest device the row template draws: one contact with its Activ enclosure (Cnt.a + 2 Cnt.c)."""
    return round((R.Cnt_a + 2 * R.Cnt_c) * 1000)


def _check_mos(where, w, l):
    if w < round(R.Act_a * 1000):
        raise NetlistError(f"{where}: w={w} nm is below rule Act.a ({R.Act_a} um)")
    if w < min_width_nm():
        raise NetlistError(f"{where}: w={w} nm is below {min_width_nm()} nm, the narrowest Activ that "
                           f"holds a contact (Cnt.a + 2*Cnt.c)")
    if l < round(R.Gat_a * 1000):
        raise NetlistError(f"{where}: l={l} nm is below rule Gat.a ({R.Gat_a} um)")
