"""The PVT corners every bench runs at: one table, read by every bench and view."""
from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str        # short name used in file names and reports
    mos: str         # section of cornerMOSlv.lib
    res: str         # section of cornerRES.lib
    vdd: float       # V
    temp: float      # degC
    lib_name: str    # Liberty file stem for this corner


CORNERS = {
    "tt": Corner("tt", "mos_tt", "res_typ", 1.20, 25.0, "nutile_typ_1p20V_25C"),
    "ss": Corner("ss", "mos_ss", "res_wcs", 1.08, 125.0, "nutile_slow_1p08V_125C"),
    "ff": Corner("ff", "mos_ff", "res_bcs", 1.32, -40.0, "nutile_fast_1p32V_m40C"),
}

SIGNOFF = ("tt", "ss")   # the corners a cell must pass to count
