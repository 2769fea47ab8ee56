"""Area gate: the drawn bounding box (all layers, whole hierarchy), held inside the
prBoundary when there is one, against the specification's limit.

Most cases draw a small layout here with klayout.db from integer coordinates in nm
(database unit 0.001 um) and work the expected box and area out from those numbers
with plain arithmetic, not with the gate's code or a bounding-box call. Each check
over several items (the four edges of the prBoundary, width and height) has a case
where one item is 1 nm past while the others sit exactly at their edge. The inverter
cell of the sign-off tests (tests/cases/signoff/make_inv.py, drawn with the kit's
PCells) is the real-cell case, plus the garbled, missing, empty and bad-limit inputs.
"""
from __future__ import annotations

import math
from fractions import Fraction

import pytest

from iftrip.signoff.area import check_area, main as area_main
from signoff_helpers import REPO, TOP, gds_edit

PRB = (189, 0)
M1, M2, M1_TEXT = (8, 0), (10, 0), (8, 25)


# ---- layouts drawn here, expected figures from their own numbers ------------------

def draw(path, top_shapes=(), sub_shapes=(), places=(), prb=None, texts=()):
    """Write a GDS (dbu 0.001 um): ``top_shapes`` and ``sub_shapes`` are
    (layer, (l, b, r, t)) in nm; the sub-cell is placed at each (dx, dy) of
    ``places``; ``prb`` is a list of (l, b, r, t) on 189/0 in the top cell;
    ``texts`` are (layer, string, x, y) in the top cell."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("blk")
    for layer, box in top_shapes:
        top.shapes(ly.layer(*layer)).insert(kdb.Box(*box))
    for layer, s, x, y in texts:
        top.shapes(ly.layer(*layer)).insert(kdb.Text(s, kdb.Trans(x, y)))
    for box in prb or ():
        top.shapes(ly.layer(*PRB)).insert(kdb.Box(*box))
    if sub_shapes:
        sub = ly.create_cell("sub")
        for layer, box in sub_shapes:
            sub.shapes(ly.layer(*layer)).insert(kdb.Box(*box))
        for dx, dy in places:
            top.insert(kdb.CellInstArray(sub.cell_index(), kdb.Trans(dx, dy)))
    ly.write(str(path))
    return path


def extent(boxes):
    """(l, b, r, t) in nm that holds all ``boxes``, by min and max of their numbers."""
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def mm2(box_nm) -> float:
    """Area of an (l, b, r, t) box in nm, in mm² (1 mm² = 10**12 nm²)."""
    l, b, r, t = box_nm
    return (r - l) * (t - b) / 1e12


def um(box_nm):
    return [v / 1000 for v in box_nm]


@pytest.fixture(scope="module")
def limit_mm2() -> float:
    from iftrip.spec import load_spec
    row = load_spec(REPO / "spec" / "amplifier.yaml").row("area")
    assert row.unit == "mm2", row.unit
    return float(row.limit)


def limit_nm2(limit_mm2) -> Fraction:
    return Fraction(repr(limit_mm2)) * 10**12


# ---- geometry outside the prBoundary ------------------------------------------------

OUTLINE = (-2000, 1000, 38000, 31000)   # 40 x 30 um prBoundary, off the origin


def _one_side_past(side: str):
    """A Metal1 box on the outline's four edges, one of them moved 1 nm outwards."""
    l, b, r, t = OUTLINE
    return {"left": (l - 1, b, r, t), "bottom": (l, b - 1, r, t),
            "right": (l, b, r + 1, t), "top": (l, b, r, t + 1)}[side]


def test_drawing_on_the_prboundary_edges_passes(tmp_path):
    p = draw(tmp_path / "edge.gds", top_shapes=[(M1, OUTLINE)], prb=[OUTLINE])
    r = check_area(p, 1.0)
    assert r.passed, r.errors
    assert [r.width_um, r.height_um] == pytest.approx([40.0, 30.0], abs=1e-9)
    assert r.area_mm2 == pytest.approx(mm2(OUTLINE), rel=1e-12)
    assert r.pr_boundary_encloses is True and r.pr_boundary_equals_drawn is True
    assert r.source == "bbox"


@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_metal1_one_nm_outside_one_edge_fails(tmp_path, side):
    m1 = _one_side_past(side)
    p = draw(tmp_path / f"past_{side}.gds", top_shapes=[(M1, m1)], prb=[OUTLINE])
    r = check_area(p, 1.0)
    assert not r.passed
    assert r.pr_boundary_encloses is False
    (err,) = [e for e in r.errors if "prBoundary" in e]
    assert f"0.001 um (1 dbu) past its {side} edge" in err and "8/0" in err, err
    assert sum(f"past its {s} edge" in err for s in ("left", "bottom", "right", "top")) == 1, err
    # the box that holds both is what is reported, from the numbers drawn here
    assert r.drawn_box_um == pytest.approx(um(m1), abs=1e-9)
    assert r.area_mm2 == pytest.approx(mm2(m1), rel=1e-12)


def test_200um_metal1_in_a_1um_prboundary_fails(tmp_path):
    m1 = (0, 0, 200_000, 200_000)
    p = draw(tmp_path / "big.gds", top_shapes=[(M1, m1)], prb=[(0, 0, 1000, 1000)])
    r = check_area(p, 1.0)
    assert not r.passed
    assert any("199 um (199000 dbu) past its right edge" in e and "199 um (199000 dbu) past its top edge" in e
               for e in r.errors), r.errors
    assert r.area_mm2 == pytest.approx(mm2(m1), rel=1e-12)     # 0.04 mm², not 1e-6


def test_sub_cell_shape_outside_the_prboundary_fails(tmp_path):
    # a sub-cell with a 2 x 2 um Metal2 box, placed twice; the second copy ends 1 nm past the top edge
    l, b, r, t = OUTLINE
    sub = (0, 0, 2000, 2000)
    ok_place = (l, b)                                  # on the bottom-left corner
    bad_place = (r - 2000, t - 2000 + 1)               # 1 nm over the top edge
    p = draw(tmp_path / "sub_past.gds", top_shapes=[(M1, OUTLINE)], sub_shapes=[(M2, sub)],
             places=[ok_place, bad_place], prb=[OUTLINE])
    res = check_area(p, 1.0)
    assert not res.passed
    (err,) = [e for e in res.errors if "prBoundary" in e]
    assert "0.001 um (1 dbu) past its top edge" in err and "10/0" in err and "8/0" not in err, err


def test_label_outside_the_prboundary_fails(tmp_path):
    l, b, r, t = OUTLINE
    p = draw(tmp_path / "label.gds", top_shapes=[(M1, OUTLINE)], prb=[OUTLINE],
             texts=[(M1_TEXT, "VDD", l - 1, (b + t) // 2)])
    res = check_area(p, 1.0)
    assert not res.passed
    assert any("past its left edge" in e and "8/25" in e for e in res.errors), res.errors


def test_prboundary_not_one_rectangle_fails(tmp_path):
    # an L of two boxes on 189/0; the Metal1 lies inside their bounding box, partly in the notch
    l, b, r, t = OUTLINE
    mid_x, mid_y = (l + r) // 2, (b + t) // 2
    prb = [(l, b, r, mid_y), (l, mid_y, mid_x, t)]
    p = draw(tmp_path / "ell.gds", top_shapes=[(M1, OUTLINE)], prb=prb)
    res = check_area(p, 1.0)
    assert not res.passed and any("not one rectangle" in e for e in res.errors), res.errors


def test_prboundary_of_zero_width_fails(tmp_path):
    l, b, r, t = OUTLINE
    p = draw(tmp_path / "line.gds", top_shapes=[(M1, OUTLINE)], prb=[(l, b, l, t)])
    res = check_area(p, 1.0)
    assert not res.passed and any("prBoundary" in e for e in res.errors), res.errors


def test_two_overlapping_prboundary_boxes_making_one_rectangle_pass(tmp_path):
    l, b, r, t = OUTLINE
    prb = [(l, b, r, (b + t) // 2 + 500), (l, (b + t) // 2 - 500, r, t)]
    p = draw(tmp_path / "two.gds", top_shapes=[(M1, OUTLINE)], prb=prb)
    res = check_area(p, 1.0)
    assert res.passed, res.errors
    assert res.area_mm2 == pytest.approx(mm2(OUTLINE), rel=1e-12)
    assert res.pr_boundary_shapes == 2 and res.pr_boundary_equals_drawn is True


# ---- what counts as drawn -------------------------------------------------------------

def test_shapes_only_in_a_sub_cell_count(tmp_path):
    sub = [(M1, (0, 0, 3000, 1000)), (M2, (500, -400, 1000, 2500))]
    places = [(-7000, 4000), (21000, -3000)]
    p = draw(tmp_path / "hier.gds", sub_shapes=sub, places=places)
    want = extent([(x + dx, y + dy, x2 + dx, y2 + dy) for dx, dy in places for _, (x, y, x2, y2) in sub])
    assert want == (-7000, -3400, 24000, 6500)       # the arithmetic above, written out
    res = check_area(p, 1.0)
    assert res.passed, res.errors
    assert res.area_mm2 == pytest.approx(mm2(want), rel=1e-12)
    assert res.source == "bbox" and res.pr_boundary_um is None
    assert res.drawn_box_um == pytest.approx(um(want), abs=1e-9)


def test_sub_cell_shapes_inside_the_prboundary_pass(tmp_path):
    sub = [(M2, (0, 0, 2000, 2000))]
    l, b, r, t = OUTLINE
    p = draw(tmp_path / "hier_in.gds", sub_shapes=sub, places=[(l, b), (r - 2000, t - 2000)], prb=[OUTLINE])
    res = check_area(p, 1.0)
    assert res.passed, res.errors
    assert res.area_mm2 == pytest.approx(mm2(OUTLINE), rel=1e-12)
    assert res.pr_boundary_equals_drawn is True


def test_label_and_text_layer_polygon_widen_the_drawn_box(tmp_path):
    m1 = (0, 0, 10_000, 10_000)
    label = (M1_TEXT, "OUTP", 14_000, 5_000)          # a label 4 um right of the Metal1
    poly = (M1_TEXT, (2_000, -3_000, 4_000, -1_000))  # a box on the text layer, below it
    p = draw(tmp_path / "text.gds", top_shapes=[(M1, m1), poly], texts=[label])
    want = (0, -3_000, 14_000, 10_000)
    res = check_area(p, 1.0)
    assert res.passed, res.errors
    assert res.area_mm2 == pytest.approx(mm2(want), rel=1e-12)
    assert res.drawn_box_um == pytest.approx(um(want), abs=1e-9)


def test_prboundary_larger_than_the_drawing_is_the_area(tmp_path):
    m1 = (1000, 2000, 9000, 7000)
    prb = (0, 0, 12_000, 8_000)
    p = draw(tmp_path / "roomy.gds", top_shapes=[(M1, m1)], prb=[prb])
    res = check_area(p, 1.0)
    assert res.passed, res.errors
    assert res.source == "prBoundary"
    assert [res.width_um, res.height_um] == pytest.approx([12.0, 8.0], abs=1e-9)
    assert res.area_mm2 == pytest.approx(mm2(prb), rel=1e-12)
    assert not check_area(p, mm2(prb) * (1 - 1e-9)).passed     # the prBoundary is held to the limit
    assert res.pr_boundary_encloses is True and res.pr_boundary_equals_drawn is False
    assert res.drawn_box_um == pytest.approx(um(m1), abs=1e-9)
    assert res.drawn_area_mm2 == pytest.approx(mm2(m1), rel=1e-12)


# ---- the specification's area limit, on each side ------------------------------------

# (fixed side, its length in nm, step, prBoundary): the free side is the largest whole
# number of nm that fits the specification's limit ("max"), one nm less ("under") or one
# nm more ("over"); the prBoundary is absent ("none"), on the drawn box ("drawn") or on
# the largest box within the limit ("max", so that "over" draws 1 nm past it on the free side)
SIDE_CASES = [(f, n, s, prb) for f, n in (("height", 120_000), ("width", 80_000))
              for s in ("under", "max", "over") for prb in ("none", "drawn", "max")]


def _limit_drawing(tmp_path, limit, fixed, fixed_nm, step, prb):
    """A drawing against the limit; returns the GDS, the drawn box and the box judged (nm)."""
    free_max = math.floor(limit_nm2(limit) / fixed_nm)     # largest free side within the limit
    free = free_max + {"under": -1, "max": 0, "over": 1}[step]
    x0, y0 = -3_000, 2_000                                  # off the origin on purpose

    def box(free_side):
        w, h = (free_side, fixed_nm) if fixed == "height" else (fixed_nm, free_side)
        return (x0, y0, x0 + w, y0 + h)
    drawn, at_max = box(free), box(free_max)
    # the extent comes from a Metal1 box at the bottom-left corner and a Metal2 box
    # in a sub-cell whose top-right corner is the top-right corner of the drawing
    m1 = (x0, y0, x0 + 1_000, y0 + 1_000)
    sub = (0, 0, 1_000, 1_000)
    place = (drawn[2] - 1_000, drawn[3] - 1_000)
    prb_box = {"none": None, "drawn": drawn, "max": at_max}[prb]
    p = draw(tmp_path / f"lim_{fixed}_{step}_{prb}.gds", top_shapes=[(M1, m1)], sub_shapes=[(M2, sub)],
             places=[place], prb=[prb_box] if prb_box else None)
    judged = extent([drawn, prb_box]) if prb_box else drawn
    return p, drawn, judged


@pytest.mark.parametrize("fixed,fixed_nm,step,prb", SIDE_CASES)
def test_area_against_the_specification_limit(tmp_path, limit_mm2, fixed, fixed_nm, step, prb):
    p, drawn, judged = _limit_drawing(tmp_path, limit_mm2, fixed, fixed_nm, step, prb)
    l, b, r, t = judged
    over = (r - l) * (t - b) > limit_nm2(limit_mm2)
    assert over == (step == "over")                      # the case is what its name says
    res = check_area(p, limit_mm2)
    assert res.passed == (step != "over"), res.errors
    assert res.area_mm2 == pytest.approx(mm2(judged), rel=1e-12)
    assert res.drawn_box_um == pytest.approx(um(drawn), abs=1e-9)
    if step == "over":
        assert any("exceeds the limit" in e for e in res.errors), res.errors
        # with the prBoundary on the largest box within the limit, the drawing is also past it
        assert len(res.errors) == (2 if prb == "max" else 1), res.errors
        if prb == "max":
            assert any(f"0.001 um (1 dbu) past its {'right' if fixed == 'height' else 'top'} edge" in e
                       for e in res.errors), res.errors
    else:
        assert res.errors == []


def test_cli_against_the_specification_limit(tmp_path, limit_mm2):
    ok, _, _ = _limit_drawing(tmp_path, limit_mm2, "height", 120_000, "max", "drawn")
    over, _, _ = _limit_drawing(tmp_path, limit_mm2, "width", 80_000, "over", "drawn")
    assert area_main([str(ok), "--limit-mm2", repr(limit_mm2)]) == 0
    assert area_main([str(over), "--limit-mm2", repr(limit_mm2)]) == 1


# ---- empty or incomplete drawings --------------------------------------------------------

def test_only_a_prboundary_fails(tmp_path):
    res = check_area(draw(tmp_path / "onlyprb.gds", prb=[OUTLINE]), 1.0)
    assert not res.passed and any("empty" in e for e in res.errors), res.errors


def test_only_a_label_fails(tmp_path):
    res = check_area(draw(tmp_path / "onlytext.gds", texts=[(M1_TEXT, "A", 100, 100)]), 1.0)
    assert not res.passed and any("zero area" in e for e in res.errors), res.errors


def test_undefined_sub_cell_fails(tmp_path):
    import klayout.db as kdb
    ly = kdb.Layout()
    top = ly.create_cell("blk")
    top.shapes(ly.layer(*M1)).insert(kdb.Box(0, 0, 1000, 1000))
    ghost = ly.create_cell("elsewhere")
    top.insert(kdb.CellInstArray(ghost.cell_index(), kdb.Trans(5000, 0)))
    ghost.ghost_cell = True                      # written as a reference only, no cell body
    p = tmp_path / "ghost.gds"
    ly.write(str(p))
    res = check_area(p, 1.0)
    assert not res.passed and any("elsewhere" in e and "not defined" in e for e in res.errors), res.errors


# ---- the inverter cell of the sign-off tests ---------------------------------------------

def _prb_box(ly, top):
    li = ly.find_layer(*PRB)
    shapes = list(top.shapes(li).each())
    assert len(shapes) == 1
    return li, shapes[0]


@pytest.fixture(scope="module")
def ref(inv_gds):
    r = check_area(inv_gds, 1.0)
    # make_inv.py draws its prBoundary on the cell's bounding box: it equals the drawn box
    assert r.passed and r.pr_boundary_encloses and r.pr_boundary_equals_drawn, r.errors
    assert r.source == "bbox"
    return r


def test_clean_cell_area(ref, inv_gds):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(inv_gds))
    _, sh = _prb_box(ly, ly.top_cell())
    b = sh.box
    assert ref.area_mm2 == pytest.approx(b.width() * b.height() * ly.dbu ** 2 * 1e-6, rel=1e-12)
    assert 50e-6 < ref.area_mm2 < 500e-6   # a cell of about 12 x 9 um


def test_at_limit_passes(ref, inv_gds):
    assert check_area(inv_gds, ref.area_mm2).passed


def _grow(inv_gds, tmp_path, dx_nm):
    """The inverter with its prBoundary's right edge moved by ``dx_nm``."""
    import klayout.db as kdb

    def edit(ly, top):
        li, sh = _prb_box(ly, top)
        b = sh.box
        top.shapes(li).erase(sh)
        top.shapes(li).insert(kdb.Box(b.left, b.bottom, b.right + dx_nm, b.top))
    return gds_edit(inv_gds, tmp_path / f"grow{dx_nm}.gds", edit)


def test_prboundary_one_nm_wider_is_the_area(ref, inv_gds, tmp_path):
    r = check_area(_grow(inv_gds, tmp_path, +1), ref.area_mm2)
    assert not r.passed and r.area_mm2 > ref.area_mm2 and r.source == "prBoundary"
    assert any("exceeds" in e for e in r.errors)


def test_prboundary_one_nm_inside_the_drawing_fails(ref, inv_gds, tmp_path):
    r = check_area(_grow(inv_gds, tmp_path, -1), 1.0)
    assert not r.passed
    assert any("0.001 um (1 dbu) past its right edge" in e for e in r.errors), r.errors


def test_limit_just_under_area_fails(ref, inv_gds):
    assert not check_area(inv_gds, ref.area_mm2 * (1 - 1e-9)).passed


def test_without_prboundary_uses_bbox(ref, inv_gds, tmp_path):
    def edit(ly, top):
        li, sh = _prb_box(ly, top)
        top.shapes(li).erase(sh)
    r = check_area(gds_edit(inv_gds, tmp_path / "noprb.gds", edit), 1.0)
    assert r.passed and r.source == "bbox" and r.pr_boundary_um is None
    assert r.area_mm2 == pytest.approx(ref.area_mm2, rel=1e-12)


def test_empty_layout_fails(tmp_path):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.create_cell(TOP)
    p = tmp_path / "empty.gds"
    ly.write(str(p))
    r = check_area(p, 1.0)
    assert not r.passed and any("empty" in e for e in r.errors)


def test_missing_top_cell_fails(inv_gds):
    r = check_area(inv_gds, 1.0, topcell="nocell")
    assert not r.passed and any("nocell" in e for e in r.errors)


def test_two_top_cells_fail(tmp_path):
    import klayout.db as kdb
    ly = kdb.Layout()
    for n in ("a", "b"):
        ly.create_cell(n).shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    p = tmp_path / "two.gds"
    ly.write(str(p))
    assert not check_area(p, 1.0).passed
    assert check_area(p, 1.0, topcell="a").passed


def test_missing_file_fails(tmp_path):
    assert not check_area(tmp_path / "none.gds", 1.0).passed


def test_garbled_file_fails(inv_gds, tmp_path):
    p = tmp_path / "cut.gds"
    data = inv_gds.read_bytes()
    p.write_bytes(data[: len(data) // 3])
    assert not check_area(p, 1.0).passed


@pytest.mark.parametrize("limit", [0.0, -1.0, float("nan"), float("inf"), "x"])
def test_bad_limit_fails(inv_gds, limit):
    assert not check_area(inv_gds, limit).passed


def test_cli(ref, inv_gds, tmp_path):
    assert area_main([str(inv_gds), "--limit-mm2", repr(ref.area_mm2)]) == 0
    assert area_main([str(_grow(inv_gds, tmp_path, +1)), "--limit-mm2", repr(ref.area_mm2)]) == 1
