"""Voltage-limited build of the kit's PSP 103 model, a numerical aid for long transients.

Why: ngspice evaluates OSDI devices at the previous Newton iterate, and the
kit's PSP 103 build has no voltage limiting, so a diverged step of the
self-oscillating core is not recovered at smaller steps and long transients
stop with "Timestep too small" (Toolchain notes, section "Long transients of a
self-oscillating gate-level circuit"). During this design's sizing, an
earlier sizing of it stopped so at the fast-hot corner (ff, cap_bcs, 70 C)
with the kit build; that run's deck and log were not kept. The present sizing
completed the step bench there with the kit build at the reference settings
(``python -m iftrip.bench --netlist ... --source schematic|extracted --only
fast_hot --settings reference``, one run each of the schematic and the
extracted netlist, commit d2de14f, 17 December 2026: 25.99 and 25.82 dB,
23.5 and 6.0 kHz, 198.9 and 185.4 nW). The limited build is kept as the
production model so that a run does not stop on a convergence failure, and
it is checked against the kit build by tests.

What: the kit's own PSP 103 Verilog-A source (libs.tech/verilog-a/psp103) is
copied into build/models/, models/psp103_limit.patch passes the gate-source,
drain-source, source-bulk and both junction branch voltages through the
simulator's limiting function (``$limit(..., "limitlog", 0.3)``), and OpenVAF
compiles it into build/models/psp103_lim.osdi. Nothing under PDK_ROOT is
changed. The model equations are untouched; only the Newton iterates that
reach them are limited. The build is valid only where it reproduces the kit
build on runs the kit build completes: tests/test_models.py compares the two
on operating points, DC sweeps and a short transient, and
tests/test_bench_settings.py compares a bench run with it against the kit
build at tight settings.

Command line: ``python -m iftrip.models [--out build/models]``.
"""

from __future__ import annotations

import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from . import kit

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "models" / "psp103_limit.patch"
OUT_DIR = ROOT / "build" / "models"
OSDI_NAME = "psp103_lim.osdi"


class ModelBuildError(RuntimeError):
    pass


def up_to_date(target: Path, inputs) -> bool:
    """True when ``target`` exists and is newer than the newest of ``inputs`` (a build
    older than any one input is rebuilt)."""
    return target.is_file() and target.stat().st_mtime > max(p.stat().st_mtime for p in inputs)


def build(out=OUT_DIR, root: Path | None = None) -> Path:
    """Build (or reuse, if newer than its inputs) build/models/psp103_lim.osdi."""
    root = kit.kit_root() if root is None else Path(root)
    src = root / "libs.tech" / "verilog-a" / "psp103"
    if not (src / "psp103.va").is_file():
        raise ModelBuildError(f"kit PSP 103 source not found: {src}/psp103.va")
    if not PATCH.is_file():
        raise ModelBuildError(f"patch not found: {PATCH}")
    if shutil.which("openvaf") is None:
        raise ModelBuildError("openvaf is not on PATH: it compiles the limited PSP build")
    if shutil.which("patch") is None:
        raise ModelBuildError("patch is not on PATH")
    out = Path(out)
    osdi = out / OSDI_NAME
    inputs = [PATCH, *sorted(src.iterdir())]
    if up_to_date(osdi, inputs):
        return osdi
    work = out / "psp103_src"
    if work.exists():
        shutil.rmtree(work)
    out.mkdir(parents=True, exist_ok=True)
    shutil.copytree(src, work)
    for p in work.iterdir():
        p.chmod(0o644)
    r = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCH)],
                       cwd=work, capture_output=True, text=True)
    if r.returncode != 0:
        raise ModelBuildError(f"patch did not apply to the kit's PSP 103 source:\n{r.stdout}{r.stderr}")
    tmp = out / (OSDI_NAME + ".part")
    r = subprocess.run(["openvaf", "-D__NGSPICE__", "--target_cpu", "generic", "-o", str(tmp), "psp103.va"],
                       cwd=work, capture_output=True, text=True)
    if r.returncode != 0 or not tmp.is_file():
        raise ModelBuildError(f"openvaf failed:\n{r.stdout[-2000:]}{r.stderr[-2000:]}")
    tmp.replace(osdi)
    return osdi


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Build the voltage-limited PSP 103 OSDI model")
    ap.add_argument("--out", default=str(OUT_DIR))
    a = ap.parse_args(argv)
    try:
        p = build(a.out)
    except (ModelBuildError, kit.KitError) as e:
        print(f"models: ERROR: {e}", file=sys.stderr)
        return 1
    print(f"models: {p}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
