"""The CML cells of the retiming column (docs/slice-spec.md) and what their build needs.

They are built by nutile.cells.library.build with the block placer (nutile.solve.blockplace:
device blocks per row, split gate columns, a resistor band with the kit's rppd for the cells that
have resistors) and routed from the negotiated-congestion start, checked by CP-SAT against every
routing constraint, without the improvement pass (here it found nothing better within its limit
and cost ~50 s a cell). Layers: Metal1..Metal3; the bias cell Metal1 + Metal2 (for the other
three the two-layer maze start finds no legal routing). Every limit is in CP-SAT deterministic
time, so a build gives the same GDS on every machine. The end-cap is tap strips and a supply
decap, sized to one slice width (a test checks it); its strips are the kit's ntap1 and ptap1
(nutile.draw.ties). See docs/cml-layout.md.

    from nutile.cells.cml_cells import CML_CELLS, build
    build("nutile_cmos2cml_1", Path("build/cells"))
"""
from pathlib import Path


CML_CELLS = ["nutile_cml2cmos_1", "nutile_cml_clkentry", "nutile_clkdrv_20", "nutile_cmos2cml_1",
             "nutile_cml_bias", "nutile_endcap"]

_ROUTED = dict(placer="blocks", place_limit=20.0, route_limit=60.0, layers=3, improve_limit=0,
               maze_from=0)

# the matched pairs of each cell, each placed as one common-centroid block (A B B A units) with a
# dummy gate at both ends (solve.blockplace.matched_pair): the converters' input pair (its offset
# is the converter's), their second-stage pair and its pMOS mirror (their mismatch is the second
# stage's offset, divided by the first stage's gain at the input), the driver's switch pair (equal
# halves of the tail into equal loads keep the output symmetric). The rppd load pairs stand side by
# side the same way round (solve.resistors).
MATCHED: dict[str, tuple] = {
    "nutile_cml2cmos_1": (("MN1", "MN2"), ("MN3", "MN4"), ("MP1", "MP2")),
    "nutile_cml_clkentry": (("MN1", "MN2"), ("MN3", "MN4"), ("MP1", "MP2")),
    "nutile_cmos2cml_1": (("MN1", "MN2"),),
}

# keyword arguments of nutile.cells.library.build per cell
BUILD_ARGS: dict[str, dict] = {
    "nutile_cml2cmos_1": dict(_ROUTED, matched=MATCHED["nutile_cml2cmos_1"]),
    "nutile_cml_clkentry": dict(_ROUTED, matched=MATCHED["nutile_cml_clkentry"]),
    "nutile_clkdrv_20": _ROUTED,                          # CMOS, but built like its neighbours
    "nutile_cmos2cml_1": dict(_ROUTED, matched=MATCHED["nutile_cmos2cml_1"]),
    "nutile_cml_bias": dict(_ROUTED, layers=2),           # routes on Metal1 + Metal2 alone
    # decap sized to fill SLICE_SITES; its tap strips drawn as the kit's ntap1 and ptap1
    "nutile_endcap": dict(_ROUTED, layers=2, kit_ties=True),
}


def build(cell: str, outdir: Path, **kw) -> dict:
    """library.build with the cell's BUILD_ARGS (kw overrides)."""
    from nutile.cells.library import build as _build
    if cell not in BUILD_ARGS:
        raise KeyError(f"{cell} is not a CML cell ({', '.join(CML_CELLS)})")
    return _build(cell, outdir, **{**BUILD_ARGS[cell], **kw})


# pin directions for the leaf LEF (the CML cells have no Verilog model: they are analogue; the
# clock driver, CMOS logic, has one, nutile/cells/nutile_clkdrv_20.v, and its directions are the
# model's: a test); BIAS is the mirror gate line, an output of the bias cell and an input of every
# tail
DIRECTIONS: dict[str, dict[str, str]] = {
    "nutile_cml2cmos_1": {"INP": "INPUT", "INN": "INPUT", "BIAS": "INPUT", "OUT": "OUTPUT"},
    "nutile_cml_clkentry": {"CKP": "INPUT", "CKN": "INPUT", "BIAS": "INPUT", "CLK": "OUTPUT"},
    "nutile_clkdrv_20": {"A": "INPUT", "X": "OUTPUT"},
    "nutile_cmos2cml_1": {"A": "INPUT", "AN": "INPUT", "BIAS": "INPUT", "OUTP": "OUTPUT", "OUTN": "OUTPUT"},
    "nutile_cml_bias": {"IREF": "INPUT", "BIAS": "OUTPUT"},
    "nutile_endcap": {},
}
