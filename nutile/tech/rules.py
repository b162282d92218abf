"""Design-rule values, read from the kit's DRC deck JSON at run time (never retyped).

`R.M1_b` is rule M1.b of the layout-rule manual (Metal1 space), in um. Values that the
generator uses are listed in USED with what they mean here, so a report can print the table.
"""
import json
from functools import lru_cache

from nutile.pdk import kit

# The rule values nutile's geometry is derived from, and what each one is.
USED = {
    "grid": "manufacturing grid",
    "Act_a": "Activ min width", "Act_b": "Activ space",
    "Gat_a": "GatPoly min width (gate length)", "Gat_b": "GatPoly space",
    "Gat_c": "GatPoly extension over Activ (end cap)", "Gat_d": "GatPoly space to Activ",
    "Gat_e": "GatPoly min area",
    "Cnt_a": "Cont size", "Cnt_b": "Cont space", "Cnt_c": "Activ enclosure of Cont",
    "Cnt_d": "GatPoly enclosure of Cont", "Cnt_e": "Cont on GatPoly space to Activ",
    "Cnt_f": "Cont on Activ space to GatPoly",
    "M1_a": "Metal1 min width", "M1_b": "Metal1 space", "M1_c1": "Metal1 end enclosure of Cont",
    "M1_d": "Metal1 min area",
    "V1_a": "Via1 size", "V1_b": "Via1 space", "V1_c": "Metal1 enclosure of Via1",
    "V1_c1": "Metal1 end enclosure of Via1",
    "Mn_a": "Metal2 and Metal3 min width (M2.a, M3.a)", "Mn_b": "Metal2 and Metal3 space (M2.b, M3.b)",
    "Mn_c": "Metal2 enclosure of Via1 (M2.c), Metal3 enclosure of Via2 (M3.c)",
    "Mn_d": "Metal2 and Metal3 min area (M2.d, M3.d)",
    "Vn_a": "Via2 size (V2.a)", "Vn_b": "Via2 space (V2.b)",
    "Vn_c": "Metal2 enclosure of Via2 (V2.c)",
    "Vn_c1": "Metal2 end enclosure of Via2 (V2.c1); the decks check Metal2 end enclosure of Via1 (M2.c1) "
             "and Metal3 end enclosure of Via2 (M3.c1) at the same value, which has no key of its own",
    "NW_a": "NWell width", "NW_c": "NWell enclosure of p+Activ", "NW_d": "NWell space to n+Activ",
    "NW_e": "NWell enclosure of ntap Activ",
    "pSD_c1": "pSD enclosure of p+Activ in PWell (ptap)", "pSD_d1": "pSD space to n+Activ in NWell (ntap)",
    "pSD_i": "pSD enclosure of a pMOS gate", "pSD_j": "pSD space to an nMOS gate",
    "LU_b": "max distance from pMOS to an ntap (and nMOS to a ptap)",
}


class _Rules:
    @property
    def table(self) -> dict:
        return _load()

    def __getattr__(self, name):
        t = _load()
        if name not in t:
            raise AttributeError(f"rule {name} is not in the kit's sg13g2_tech_default.json")
        return t[name]


@lru_cache(maxsize=None)
def _load() -> dict:
    p = kit("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
    return json.loads(p.read_text())["drc_rules"]


R = _Rules()
