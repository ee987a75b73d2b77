# ------------------------------------------------------------------
# kit.py  paths into the PDK
# ------------------------------------------------------------------
import os
from pathlib import Path

from measure.waveform import MeasureError

KLAYOUT_TECH = "ihp-sg13g2/libs.tech/klayout/tech"


def kit_path(relative, pdk_root=None, kind="file"):
    """A file or folder of the kit under PDK_ROOT, or MeasureError."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    path = Path(root) / relative
    found = path.is_dir() if kind == "folder" else path.is_file()
    if not found:
        raise MeasureError(f"{path}: no such {kind} in the kit")
    return path
