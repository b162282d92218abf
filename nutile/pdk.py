"""Where the IHP SG13G2 kit lies. Everything of the kit is read in place, never copied into the repo."""
import os
from pathlib import Path


class PdkError(RuntimeError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PdkError("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2 (e.g. /opt/pdk)")
    p = Path(root) / "ihp-sg13g2"
    if not p.is_dir():
        raise PdkError(f"PDK_ROOT={root} holds no ihp-sg13g2 kit")
    return p


def kit(*parts) -> Path:
    return pdk_root().joinpath(*parts)


def stdcell(*parts) -> Path:
    return kit("libs.ref", "sg13g2_stdcell", *parts)
