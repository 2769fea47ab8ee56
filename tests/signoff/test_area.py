"""Area gate: prBoundary or bounding box against a limit, with cases just past the
limit on each side and garbled or empty layouts."""
from __future__ import annotations

import pytest

from iftrip.signoff.area import check_area, main as area_main
from signoff_helpers import TOP, gds_edit

PRB = (189, 0)


def _prb_box(ly, top):
    li = ly.find_layer(*PRB)
    shapes = list(top.shapes(li).each())
    assert len(shapes) == 1
    return li, shapes[0]


@pytest.fixture(scope="module")
def ref(inv_gds):
    r = check_area(inv_gds, 1.0)
    assert r.passed and r.source == "prBoundary", r.errors
    return r


def test_clean_cell_area(ref, inv_gds):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(inv_gds))
    _, sh = _prb_box(ly, ly.top_cell())
    b = sh.bbox()
    assert ref.area_mm2 == pytest.approx(b.width() * b.height() * ly.dbu ** 2 * 1e-6, rel=1e-12)
    assert 50e-6 < ref.area_mm2 < 500e-6   # a cell of about 12 x 9 um


def test_at_limit_passes(ref, inv_gds):
    assert check_area(inv_gds, ref.area_mm2).passed


def _grow(inv_gds, tmp_path, dx_nm):
    def edit(ly, top):
        li, sh = _prb_box(ly, top)
        b = sh.bbox()
        top.shapes(li).erase(sh)
        top.shapes(li).insert(kdb_box(b.left, b.bottom, b.right + dx_nm, b.top))
    return gds_edit(inv_gds, tmp_path / f"grow{dx_nm}.gds", edit)


def kdb_box(*a):
    import klayout.db as kdb
    return kdb.Box(*a)


def test_one_nm_over_fails(ref, inv_gds, tmp_path):
    r = check_area(_grow(inv_gds, tmp_path, +1), ref.area_mm2)
    assert not r.passed and r.area_mm2 > ref.area_mm2
    assert any("exceeds" in e for e in r.errors)


def test_one_nm_under_passes(ref, inv_gds, tmp_path):
    r = check_area(_grow(inv_gds, tmp_path, -1), ref.area_mm2)
    assert r.passed and r.area_mm2 < ref.area_mm2


def test_limit_just_under_area_fails(ref, inv_gds):
    assert not check_area(inv_gds, ref.area_mm2 * (1 - 1e-9)).passed


def test_without_prboundary_uses_bbox(inv_gds, tmp_path):
    def edit(ly, top):
        li, sh = _prb_box(ly, top)
        top.shapes(li).erase(sh)
    r = check_area(gds_edit(inv_gds, tmp_path / "noprb.gds", edit), 1.0)
    assert r.passed and r.source == "bbox" and r.area_mm2 > 0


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
