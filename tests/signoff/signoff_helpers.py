"""Constants and helpers of the sign-off gate tests (layout damage on copies, run timing)."""
from __future__ import annotations

import shutil
import subprocess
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


# ---- planted faults: a patch applied to a copy of the repository ------------

FAULT_HEADER_WORDS = "deliberate test bug"


def copy_repo_files(dest: Path, root: Path = REPO) -> Path:
    """Copy the repository's files (``git ls-files``: tracked, and untracked files that are
    not ignored; so no build/ and no .venv/) into the new folder ``dest`` (the approach of
    tests/test_faults.py). Raises AssertionError when it cannot: a test then fails."""
    assert shutil.which("git"), "git is not on PATH: cannot list the repository's files"
    r = subprocess.run(["git", "-C", str(root), "ls-files", "-z", "--cached", "--others",
                        "--exclude-standard"], capture_output=True, timeout=120)
    assert r.returncode == 0, f"git ls-files failed: {r.stderr.decode(errors='replace')}"
    files = sorted({f for f in r.stdout.decode().split("\0") if f})
    assert files, f"git ls-files lists no file in {root}"
    dest = Path(dest)
    assert not (dest.exists() and any(dest.iterdir())), f"copy folder {dest} is not empty"
    for f in files:
        src = root / f
        if src.is_file():          # tracked but deleted in the working tree: left out
            out = dest / f
            out.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, out)
    return dest


def apply_fault_patch(copy: Path, patch: Path) -> str:
    """``patch -p1`` at the copy's root, every hunk exactly (no fuzz); the patch's first
    lines must say that it is a deliberate test bug."""
    assert shutil.which("patch"), "patch is not on PATH"
    text = Path(patch).read_text(encoding="utf-8")
    head = text.split("\n--- ", 1)[0]
    assert FAULT_HEADER_WORDS in "\n".join(head.strip().splitlines()[:2]).lower(), \
        f"{Path(patch).name}: its first lines do not say it is a {FAULT_HEADER_WORDS}"
    r = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                        "--reject-file=-", "-i", str(patch)], cwd=copy, capture_output=True, text=True,
                       timeout=60)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and "patching file" in out, f"{Path(patch).name} did not apply:\n{out}"
    return out
