"""Area gate: the area the laid-out block takes, from the GDS, against a limit.

What is measured
----------------
* The drawn box is the bounding box of every shape drawn under the top cell:
  all layers, all levels of the hierarchy (shapes that are only in sub-cells
  count, placed by their instances and arrays), all kinds of shape (boxes,
  polygons, paths, edges and texts). Layers are never left out by their number
  or purpose, so a polygon on a text or pin layer counts like any other. A
  text counts by its anchor point (GDS gives a text no extent): a label can
  only widen the drawn box, never shrink it or hide geometry. A label outside
  the geometry is counted on purpose: a chip planner places the block by its
  outline, and a label left outside that outline ends up in the chip's GDS on
  a neighbour's area, where it can name a net that is not the block's.
  The only shapes that are not part of the drawn box are the top cell's own
  prBoundary (189/0) shapes other than texts; prBoundary shapes in sub-cells
  are drawn shapes like any other and must lie inside the block's prBoundary.
* The prBoundary is the top cell's own prBoundary (189/0) shapes. Merged, they
  must make one rectangle, and that rectangle must enclose the drawn box (a
  shape on its edge is inside). A prBoundary that leaves any shape outside
  fails, with the distance past each edge and the layers that reach there.
* The area judged is that of the smallest rectangle that holds both the drawn
  box and the prBoundary. With no prBoundary that is the drawn box
  (``source`` ``bbox``). With a prBoundary that encloses the drawing it is the
  prBoundary, the larger of the two: a chip planner reserves the block's
  abstract, whose size is the prBoundary (``source`` ``prBoundary`` when it is
  larger than the drawn box, ``bbox`` when the two are equal). With a
  prBoundary that does not enclose the drawing the gate fails and reports the
  box that holds both (``source`` ``bbox+prBoundary``).

The gate passes when that area is at most the limit (in mm²). The comparison
is made in exact rational arithmetic on the database unit and the limit as
their decimal forms, so a drawing exactly at the limit passes and one a single
database unit wider or taller fails. A missing file, an unreadable file, an
unknown or ambiguous top cell, a cell referenced but not defined in the file,
an empty drawing (nothing drawn, a drawn box of zero area, or only a
prBoundary), a prBoundary that is not one rectangle and a limit that is not a
positive finite number fail.

Besides the fields the rest of the project reads (``area_mm2``, ``width_um``,
``height_um``, ``source``, ``passed``, ``errors``) the result gives the drawn
box and the prBoundary as [left, bottom, right, top] in µm, whether the
prBoundary encloses the drawn box and whether it equals it.
"""
from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

from ._common import print_result

PR_BOUNDARY = (189, 0)
SIDES = ("left", "bottom", "right", "top")


@dataclass
class AreaResult:
    passed: bool
    gds: str
    topcell: str = ""
    source: str = ""              # 'bbox', 'prBoundary' or 'bbox+prBoundary' (see the module text)
    width_um: float | None = None
    height_um: float | None = None
    area_mm2: float | None = None
    limit_mm2: float | None = None
    drawn_box_um: list[float] | None = None      # [left, bottom, right, top]
    drawn_width_um: float | None = None
    drawn_height_um: float | None = None
    drawn_area_mm2: float | None = None
    pr_boundary_um: list[float] | None = None    # [left, bottom, right, top], None when absent
    pr_boundary_shapes: int = 0
    pr_boundary_encloses: bool | None = None     # None when there is no prBoundary
    pr_boundary_equals_drawn: bool | None = None
    errors: list[str] = field(default_factory=list)


def _exact(x) -> Fraction:
    """The decimal a float stands for (0.001 -> 1/1000), as a fraction."""
    return Fraction(repr(float(x)))


def _um(v: int, dbu: Fraction) -> float:
    return float(v * dbu)


def _box_um(box, dbu: Fraction) -> list[float]:
    return [_um(box.left, dbu), _um(box.bottom, dbu), _um(box.right, dbu), _um(box.top, dbu)]


def _past(inner, outer) -> dict[str, int]:
    """How far ``inner`` reaches past each edge of ``outer``, in database units (> 0: outside)."""
    return {"left": outer.left - inner.left, "bottom": outer.bottom - inner.bottom,
            "right": inner.right - outer.right, "top": inner.top - outer.top}


def _pick_top(ly, topcell, path, res):
    if topcell is None:
        tops = list(ly.top_cells())
        if len(tops) != 1:
            res.errors.append(f"{len(tops)} top cells ({[c.name for c in tops]}): give topcell")
            return None
        return tops[0]
    cell = ly.cell(topcell)
    if cell is None:
        res.errors.append(f"top cell {topcell!r} not in {path.name}")
    return cell


def _drawn_boxes(ly, cell, pr_li):
    """Per layer ((layer, datatype) -> Box) of everything drawn under ``cell``, and the
    top cell's own prBoundary shapes (not texts) as a list."""
    import klayout.db as kdb
    boxes = {}
    pr_shapes = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        key = (info.layer, info.datatype)
        if li == pr_li:
            b = kdb.Box()
            for inst in cell.each_inst():          # prBoundary of sub-cells: drawn shapes
                b += inst.bbox(li)
            for sh in cell.shapes(li).each():
                if sh.is_text():                   # a text on 189/0 is no outline: drawn
                    b += sh.bbox()
                else:
                    pr_shapes.append(sh)
        else:
            b = cell.bbox(li)                      # the whole hierarchy, texts as points
        if not b.empty():
            boxes[key] = boxes[key] + b if key in boxes else b
    return boxes, pr_shapes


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
    cell = _pick_top(ly, topcell, path, res)
    if cell is None:
        return res
    res.topcell = cell.name
    ghosts = sorted(ly.cell(ci).name for ci in cell.called_cells() if ly.cell(ci).is_ghost_cell())
    if ghosts:
        res.errors.append(f"cells {ghosts} are placed under {cell.name} but not defined in {path.name}: "
                          f"the drawing is incomplete")
        return res
    dbu = _exact(ly.dbu)

    pr_li = ly.find_layer(*PR_BOUNDARY)
    boxes, pr_shapes = _drawn_boxes(ly, cell, pr_li)
    drawn = kdb.Box()
    for b in boxes.values():
        drawn += b
    if drawn.empty():
        what = "nothing drawn apart from its prBoundary" if pr_shapes else "no drawn shapes"
        res.errors.append(f"top cell {cell.name} is empty: {what}")
        return res
    res.drawn_box_um = _box_um(drawn, dbu)
    res.drawn_width_um = _um(drawn.width(), dbu)
    res.drawn_height_um = _um(drawn.height(), dbu)
    res.drawn_area_mm2 = float(drawn.width() * drawn.height() * dbu * dbu / 10**6)
    if drawn.area() == 0:
        res.errors.append(f"top cell {cell.name} is empty: its drawn box "
                          f"{res.drawn_width_um:.9g} x {res.drawn_height_um:.9g} um has zero area")
        return res

    judged = kdb.Box(drawn)
    res.source = "bbox"
    if pr_shapes:
        res.pr_boundary_shapes = len(pr_shapes)
        region = kdb.Region()
        for sh in pr_shapes:
            if sh.is_box() or sh.is_polygon() or sh.is_path() or sh.is_simple_polygon():
                region.insert(sh.polygon)
            else:                                  # an edge or edge pair on 189/0
                region.insert(sh.bbox())
        region.merge()
        if region.is_empty():                      # only shapes of zero area on 189/0
            res.errors.append(f"prBoundary of {cell.name} has no area ({len(pr_shapes)} shapes on 189/0)")
            return res
        prb = region.bbox()
        res.pr_boundary_um = _box_um(prb, dbu)
        if not region.is_box():
            res.errors.append(f"prBoundary of {cell.name} is not one rectangle ({len(pr_shapes)} shapes "
                              f"on 189/0, bounding box {res.pr_boundary_um} um)")
        past = _past(drawn, prb)
        res.pr_boundary_encloses = all(v <= 0 for v in past.values())
        res.pr_boundary_equals_drawn = prb == drawn
        if not res.pr_boundary_encloses:
            parts = []
            for side in SIDES:
                if past[side] > 0:
                    layers = sorted(f"{k[0]}/{k[1]}" for k, b in boxes.items() if _past(b, prb)[side] > 0)
                    more = f" and {len(layers) - 6} more" if len(layers) > 6 else ""
                    parts.append(f"{_um(past[side], dbu):.9g} um ({past[side]} dbu) past its {side} edge "
                                 f"(layers {', '.join(layers[:6])}{more})")
            res.errors.append(f"the drawing of {cell.name} is not inside its prBoundary "
                              f"{res.pr_boundary_um} um: it reaches " + "; ".join(parts))
            judged += prb
            res.source = "bbox+prBoundary"
        elif not res.pr_boundary_equals_drawn:
            judged = prb
            res.source = "prBoundary"

    area = judged.width() * judged.height() * dbu * dbu / 10**6    # mm², exact
    res.width_um = _um(judged.width(), dbu)
    res.height_um = _um(judged.height(), dbu)
    res.area_mm2 = float(area)
    if area > _exact(lim):
        res.errors.append(f"area {res.area_mm2:.9g} mm² ({res.width_um:.9g} x {res.height_um:.9g} um, "
                          f"{res.source}) exceeds the limit {lim:.9g} mm²")
    res.passed = not res.errors
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m iftrip.signoff.area",
                                 description="Layout area (drawn bounding box, held inside the prBoundary "
                                             "when there is one) against a limit")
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
