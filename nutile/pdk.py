"""Where the IHP SG13G2 kit lies. Everything of the kit is read in place, never copied into the repo.

PDK_ROOT must hold the kit folder ihp-sg13g2 with the files nutile reads (KIT_FILES): a folder of
that name that lacks them (empty, another kit, a partial copy) is refused with the missing files
named, before anything is built; and `kit()` refuses a path of the kit that is not there."""
import os
from pathlib import Path

KIT = "ihp-sg13g2"

# every file or folder of the kit that nutile reads, relative to PDK_ROOT/ihp-sg13g2
KIT_FILES = (
    "libs.tech/klayout/tech/sg13g2.lyp",                                   # layer map
    "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json",      # rule values
    "libs.tech/klayout/tech/drc/run_drc.py",
    "libs.tech/klayout/tech/lvs/run_lvs.py",
    "libs.tech/klayout/python",                                            # device PCells
    "libs.tech/magic/ihp-sg13g2.magicrc",
    "libs.tech/ngspice/.spiceinit",
    "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
    "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
    "libs.ref/sg13g2_stdcell/lib",
    "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
    "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
)


class PdkError(RuntimeError):
    pass


_checked: set[str] = set()


def pdk_root() -> Path:
    """PDK_ROOT/ihp-sg13g2, once it is found to hold every file of KIT_FILES."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PdkError(f"PDK_ROOT is not set: point it at the folder that holds {KIT} (e.g. /opt/pdk)")
    p = Path(root) / KIT
    if root in _checked:
        return p
    if not p.is_dir():
        there = sorted(c.name for c in Path(root).iterdir()) if Path(root).is_dir() else None
        raise PdkError(f"PDK_ROOT={root} holds no {KIT} kit"
                       + (" (the folder does not exist)" if there is None else f" (it holds {there or 'nothing'})"))
    missing = [f for f in KIT_FILES if not (p / f).exists()]
    if missing:
        raise PdkError(f"PDK_ROOT={root}: {p} is not the {KIT} kit nutile reads: "
                       f"{len(missing)} of its {len(KIT_FILES)} files missing: {', '.join(missing)}")
    _checked.add(root)
    return p


def kit(*parts) -> Path:
    p = pdk_root().joinpath(*parts)
    if not p.exists():
        raise PdkError(f"the {KIT} kit under PDK_ROOT={os.environ['PDK_ROOT']} has no {Path(*parts)}")
    return p


def stdcell(*parts) -> Path:
    return kit("libs.ref", "sg13g2_stdcell", *parts)
