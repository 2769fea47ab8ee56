"""Area gate: area of the layout's top cell against a limit, from the GDS.

The area is that of the bounding box of the top cell's own prBoundary shapes
(layer 189/0) when it has any, else of the top cell's bounding box (all layers,
all levels). It is computed in database units and given in mm². The gate
passes when area <= limit. A missing file, an unreadable file, an unknown or
ambiguous top cell, an empty layout or a limit that is not a positive finite
number fails.
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ._common import print_result

PR_BOUNDARY = (189, 0)


@dataclass
class AreaResult:
    passed: bool
    gds: str
    topcell: str = ""
    source: str = ""              # 'prBoundary' or 'bbox'
    width_um: float | None = None
    height_um: float | None = None
    area_mm2: float | None = None
    limit_mm2: float | None = None
    errors: list[str] = field(default_factory=list)


def check_area(gds, limit_mm2: float, topcell: str | None = None) -> AreaResult:
    """Measure the top cell's area and hold it against ``limit_mm2``."""
    import klayout.db as kdb
    res = AreaResult(False, str(gds), topcell or "", limit_mm2=limit_mm2)
    try:
        lim = float(limit_mm2)
    except (TypeError, ValueError):
        res.errors.append(f"limit {limit_mm2!r} is not a number")
        return res
    if not math.isfinite(lim) or lim <= 0:
        res.errors.append(f"limit {limit_mm2!r} is not a positive finite number")
        return res
    path = Path(gds)
    if not path.is_file():
        res.errors.append(f"layout {path} not found")
        return res
    ly = kdb.Layout()
    try:
        ly.read(str(path))
    except Exception as exc:
        res.errors.append(f"cannot read {path}: {exc}")
        return res
    if topcell is None:
        tops = list(ly.top_cells())
        if len(tops) != 1:
            res.errors.append(f"{len(tops)} top cells ({[c.name for c in tops]}): give topcell")
            return res
        cell = tops[0]
    else:
        cell = ly.cell(topcell)
        if cell is None:
            res.errors.append(f"top cell {topcell!r} not in {path.name}")
            return res
    res.topcell = cell.name
    li = ly.find_layer(*PR_BOUNDARY)
    box = kdb.Box()
    if li is not None:
        for sh in cell.shapes(li).each():
            box += sh.bbox()
    if not box.empty():
        res.source = "prBoundary"
    else:
        box = cell.bbox()
        res.source = "bbox"
    if box.empty() or box.area() == 0:
        res.errors.append(f"top cell {cell.name} is empty")
        return res
    dbu = ly.dbu
    res.width_um = box.width() * dbu
    res.height_um = box.height() * dbu
    res.area_mm2 = box.width() * box.height() * dbu * dbu * 1e-6
    if res.area_mm2 > lim:
        res.errors.append(f"area {res.area_mm2:.9g} mm² exceeds the limit {lim:.9g} mm²")
    res.passed = not res.errors
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m iftrip.signoff.area",
                                 description="Layout area (prBoundary or bounding box) against a limit")
    ap.add_argument("gds")
    ap.add_argument("--limit-mm2", type=float, required=True)
    ap.add_argument("--topcell")
    args = ap.parse_args(argv)
    res = check_area(args.gds, args.limit_mm2, args.topcell)
    print_result(res)
    print("AREA", "PASS" if res.passed else "FAIL", file=sys.stderr)
    return 0 if res.passed else 1


if __name__ == "__main__":
    sys.exit(main())
