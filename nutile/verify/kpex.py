"""Parasitic extraction with klayout-pex (kpex), the second extractor beside Magic.

kpex runs the kit's KLayout LVS for connectivity and then its 2.5D capacitance engine
(`--2.5D --mode CC`: every ground and coupling capacitance, no resistors; its RC mode left
broken supply nodes on a kit cell). It needs Python 3.12, so it lives in a venv of its own under
build/ (created on first use, pinned version, from the Python 3.12 that
`nutile.tools.findpy` finds). Its netlist numbers the internal nets ($7, $15 ...):
they are named back from the schematic by connectivity (nutile.bench.seu.match_devices
on the MOS devices, parallel fingers merged), so benches can probe Z, X, QI ... as on Magic's.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

from nutile.tools.findpy import find_python312
from nutile.verify.extract import ExtractError, Extracted, read_netlist, subckt_ports

ROOT = Path(__file__).resolve().parents[2]
VENV = ROOT / "build" / "kpex-venv"
KPEX_VERSION = "0.6.12"


class KpexError(ExtractError):
    pass


def kpex_exe() -> Path:
    """The kpex executable, installing klayout-pex into VENV the first time."""
    exe = VENV / "bin" / "kpex"
    if exe.exists():
        return exe
    try:
        python312 = find_python312()
    except LookupError as e:
        raise KpexError(f"klayout-pex needs Python 3.12: {e}") from None
    print(f"[kpex] creating {VENV} with klayout-pex {KPEX_VERSION} ({python312})", file=sys.stderr, flush=True)
    subprocess.run([python312, "-m", "venv", str(VENV)], check=True)
    subprocess.run([str(VENV / "bin" / "pip"), "install", "-q", f"klayout-pex=={KPEX_VERSION}"], check=True)
    return exe


def _mos(text: str):
    """(model, d, g, s) per MOS device, parallel fingers merged (same model, gate and
    unordered source/drain): the schematic draws one device where the layout has fingers."""
    from nutile.bench.seu import devices
    seen, out = set(), []
    for m, d, g, s in devices(text):
        key = (m, g, tuple(sorted((d, s))))
        if key not in seen:
            seen.add(key)
            out.append((m, d, g, s))
    return out


def name_nets(schematic: str, extracted: str, ports) -> str:
    """`extracted` with every internal net that maps uniquely onto a schematic net renamed to it.
    Raises KpexError if a schematic net stays unmatched (the names would be guesses)."""
    from nutile.bench.seu import match_devices
    ref, ext = _mos(schematic), _mos(extracted)
    m = match_devices(ref, ext, ports)
    ref_nets = {n for d in ref for n in d[1:]}
    missing = sorted(n for n in ref_nets if n not in m)
    if missing:
        raise KpexError(f"kpex netlist: no unique match for schematic nets {missing}")
    # devices() case-folds names: map both sides back to their texts' spelling
    ext_sp = {t.lower(): t for t in re.findall(r"[^\s=]+", extracted)}
    ref_sp = {t.lower(): t for t in re.findall(r"[^\s=]+", schematic)}
    ren = {ext_sp[e]: ref_sp[r] for r, e in m.items() if ext_sp[e] != ref_sp[r]}
    # rename whole tokens only ($7 must not touch $70)
    return re.sub(r"(?<![^\s])(\S+)(?![^\s])", lambda t: ren.get(t.group(1), t.group(1)), extracted)


def kpex_extract(gds: Path, cell: str, rundir: Path, schematic: str) -> Extracted:
    """kpex 2.5D CC extraction of `cell`, internal nets named from `schematic` (CDL text)."""
    gds, rundir = Path(gds).resolve(), Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    sch = rundir / f"{cell}.schematic.spice"
    sch.write_text(schematic)
    for old in (rundir / "kpex").glob(f"*/{cell}_k25d_pex_netlist.spice"):
        old.unlink()                  # a netlist left by an earlier run is never read as this one's
    env = {**os.environ, "PDK": "ihp-sg13g2"}
    p = subprocess.run([str(kpex_exe()), "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds),
                        "--schematic", str(sch), "--cell", cell, "--2.5D", "--mode", "CC",
                        "--threads", "1", "--out-dir", str(rundir / "kpex")],
                       capture_output=True, text=True, env=env, timeout=1800)
    (rundir / "kpex.log").write_text(p.stdout + p.stderr)
    raw, ports = read_kpex(rundir / "kpex", cell, p.returncode)
    text = name_nets(schematic, raw, ports)
    out = rundir / f"{cell}.kpex.spice"
    out.write_text(text)
    return Extracted(cell, str(out), text, ports)


def read_kpex(out_dir: Path, cell: str, returncode: int) -> tuple[str, list[str]]:
    """(netlist text, ports) of kpex's finished run of `cell` into `out_dir` (kpex exited with
    `returncode`; its log is kpex.log beside `out_dir`): exit code 0, one
    <out_dir>/*/<cell>_k25d_pex_netlist.spice holding `.subckt <cell>` with devices and its
    `.ends`; KpexError naming the reason otherwise."""
    out_dir = Path(out_dir)
    see = f"see {out_dir.parent / 'kpex.log'}"
    if returncode != 0:
        raise KpexError(f"kpex exited with code {returncode} on {cell}; {see}")
    found = sorted(out_dir.glob(f"*/{cell}_k25d_pex_netlist.spice"))
    if not found:
        raise KpexError(f"kpex on {cell}: no netlist written (no {out_dir}/*/{cell}_k25d_pex_netlist.spice); {see}")
    if len(found) > 1:
        raise KpexError(f"kpex on {cell}: {len(found)} netlists {[str(f) for f in found]}, one expected")
    try:
        text = read_netlist(found[0], cell, f"kpex on {cell}", see)
    except ExtractError as e:
        raise KpexError(str(e)) from None
    return text, subckt_ports(text, cell)
