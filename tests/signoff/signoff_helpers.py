"""Constants and helpers of the sign-off gate tests (layout damage on copies, run timing)."""
from __future__ import annotations

import shutil
import sys
import time
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
if str(REPO) not in sys.path:  # the package under test, when pytest is not run from the repository root
    sys.path.insert(0, str(REPO))
CASES = REPO / "tests" / "cases" / "signoff"
TOP = "inv_mim"
PINS = ["A", "Y", "VDD", "VSS", "CT", "CB"]
TIMES: dict[str, float] = {}


def timed(label, fn, *args, **kw):
    t0 = time.monotonic()
    res = fn(*args, **kw)
    TIMES[label] = time.monotonic() - t0
    return res


# ---- layout damage (applied to a copy) ------------------------------------

def gds_add_box(src: Path, dst: Path, layer: tuple[int, int], box_um: tuple[float, float, float, float]) -> Path:
    """Copy ``src`` to ``dst`` with one more rectangle in the top cell."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(src))
    top = ly.top_cell()
    top.shapes(ly.layer(*layer)).insert(kdb.DBox(*box_um))
    dst.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return dst


def gds_edit(src: Path, dst: Path, edit) -> Path:
    """Copy ``src`` to ``dst`` after ``edit(layout, top_cell)``."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(src))
    edit(ly, ly.top_cell())
    dst.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(dst))
    return dst


def copy_run(src: Path, dst: Path) -> Path:
    shutil.copytree(src, dst)
    return dst
