"""reports/cgcpeff.md with the post-extraction column and the storage-node spacing table.

Reads a signed-off build (`make signoff`: DIR/nutile_cgcpeff_1.json, .signoff.json and the Magic
extraction it names), extracts the cell again with klayout-pex, runs the flip-flop benches on
schematic, both extractions and sg13g2_dfrbp_1
(nutile.bench.ff_report), and appends the spacing claimed by placement and measured on the GDS and
the sleep and leakage of every static state (nutile.bench.sleep)."""
import json
import sys
from pathlib import Path

from nutile.bench import ff_report

CELL = "nutile_cgcpeff_1"


def main(d="build/cells", out="reports/cgcpeff.md"):
    d = Path(d)
    b = json.loads((d / f"{CELL}.json").read_text())
    s = json.loads((d / f"{CELL}.signoff.json").read_text())
    pex = Path(s["pex"]).read_text()
    ports = next(l.split()[2:] for l in pex.splitlines() if l.lower().startswith(".subckt"))
    extracted = {c: (pex, tuple(ports)) for c in ("tt", "ss")}
    from nutile.netlists import load
    from nutile.verify.kpex import kpex_extract
    kx = kpex_extract(d / f"{CELL}.gds", CELL, d / "signoff" / CELL / "kpex", load(CELL))
    kpex = {c: (kx.text, tuple(kx.ports)) for c in ("tt", "ss")}
    path = ff_report.main(extracted=extracted, area_um2=b["area_um2"], out=out, kpex=kpex)
    sp = s["spacing"]
    lines = ["", "### Storage-node spacing (min distance between the pair's source/drain diffusions, nm)", "",
             f"Placed and routed: {b['width_sites']} sites ({b['width_um']} x {b['height_um']} um); placement "
             f"{b['place']['status']}, routing {b['route']['status']} ({b['route']['model']}). "
             f"DRC errors {sum(s['drc'].values())}, LVS {s['lvs']['status']}.", "",
             "| pair | claimed (placement) | measured (GDS) |", "|---|---|---|"]
    for k, v in sp["claimed_nm"].items():
        lines.append(f"| {k} | {v} | {sp['measured_nm'].get(k)} |")
    from nutile.bench import sleep
    from nutile.netlists import to_ngspice
    nets = {"schematic": to_ngspice(load(CELL)), "extracted": to_ngspice(pex)}
    work = d / "signoff" / CELL / "sleep"
    res, kit = sleep.measure(nets, ("tt", "ss"), work)
    lines += [""] + sleep.section(res, kit, list(nets), ("tt", "ss"))
    with open(path, "a") as f:
        f.write("\n".join(lines) + "\n")
    from nutile import provenance
    provenance.stamp(Path(path), "reports/cgcpeff.md")
    print(f"wrote {path}", file=sys.stderr)


if __name__ == "__main__":
    main(*sys.argv[1:])
