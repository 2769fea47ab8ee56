"""DRC gate: the clean test cell passes; a spacing cut and every garbled input fail."""
from __future__ import annotations

import json
import re

import pytest

from iftrip.signoff.drc import main as drc_main
from iftrip.signoff.drc import parse_drc_run, run_drc
from signoff_helpers import TOP, copy_run


def _stem(gds):
    return f"{gds.stem}_{TOP}"


def test_clean_cell_passes(drc_clean):
    r = drc_clean
    assert r.passed, r.errors
    assert r.exit_code == 0 and r.total_items == 0 and r.errors == []
    assert r.tables_run == ["main", "antenna", "sg13g2_maximal"]
    assert "density" in r.not_run and "chip-level" in r.not_run["density"]
    assert r.reports == [f"{TOP}_{TOP}_full.lyrdb"]


def test_spacing_cut_fails(drc_cut):
    r = drc_cut
    assert not r.passed
    assert r.exit_code == 1
    # the only violation is the planted one: the copy of the layout is otherwise intact
    assert set(r.items_per_category) == {"M1.b"}, r.items_per_category
    assert r.violated_rules_logged == ["M1.b"]
    assert any("DRC violations" in e for e in r.errors)


# ---- garbled inputs: each must fail -----------------------------------------

@pytest.fixture
def clean_copy(drc_clean, tmp_path):
    from pathlib import Path
    return copy_run(Path(drc_clean.run_dir), tmp_path / "run"), Path(drc_clean.gds)


def _reparse(run, gds):
    return parse_drc_run(run, gds, TOP)


def test_reparse_of_clean_copy_passes(clean_copy):
    run, gds = clean_copy
    assert _reparse(run, gds).passed


def test_missing_report_fails(clean_copy):
    run, gds = clean_copy
    (run / f"{_stem(gds)}_full.lyrdb").unlink()
    r = _reparse(run, gds)
    assert not r.passed and any("missing" in e for e in r.errors)


def test_truncated_report_fails(clean_copy):
    run, gds = clean_copy
    p = run / f"{_stem(gds)}_full.lyrdb"
    data = p.read_bytes()
    p.write_bytes(data[: len(data) // 2])
    r = _reparse(run, gds)
    assert not r.passed, r


def test_empty_report_fails(clean_copy):
    run, gds = clean_copy
    (run / f"{_stem(gds)}_full.lyrdb").write_text("")
    assert not _reparse(run, gds).passed


def test_report_with_one_item_fails(clean_copy):
    import klayout.db as kdb
    import klayout.rdb as rdb
    run, gds = clean_copy
    p = run / f"{_stem(gds)}_full.lyrdb"
    db = rdb.ReportDatabase("x")
    db.load(str(p))
    cat = next(c for c in db.each_category() if c.name() == "M1.b")
    cell = next(iter(db.each_cell()))
    item = db.create_item(cell.rdb_id(), cat.rdb_id())
    item.add_value(kdb.DBox(0, 0, 0.1, 0.1))
    db.save(str(p))
    r = _reparse(run, gds)
    assert not r.passed
    assert r.total_items == 1 and r.items_per_category == {"M1.b": 1}
    # the log still says 'passed': the inconsistency is reported too
    assert any("pass line logged but the report holds 1 items" in e for e in r.errors)


def test_report_without_rule_categories_fails(clean_copy):
    import klayout.rdb as rdb
    run, gds = clean_copy
    p = run / f"{_stem(gds)}_full.lyrdb"
    db = rdb.ReportDatabase("x")
    db.load(str(p))
    empty = rdb.ReportDatabase("x")
    empty.top_cell_name = db.top_cell_name
    empty.save(str(p))
    r = _reparse(run, gds)
    assert not r.passed and any("no rule categories" in e for e in r.errors)


def test_extra_report_fails(clean_copy):
    run, gds = clean_copy
    src = run / f"{_stem(gds)}_full.lyrdb"
    (run / f"{_stem(gds)}_main.lyrdb").write_bytes(src.read_bytes())
    assert not _reparse(run, gds).passed


def _runner_log(run):
    logs = sorted(run.glob("drc_run_*.log"))
    assert len(logs) == 1
    return logs[0]


def test_truncated_log_fails(clean_copy):
    run, gds = clean_copy
    p = _runner_log(run)
    lines = p.read_text().splitlines(keepends=True)
    p.write_text("".join(lines[: len(lines) // 2]))
    r = _reparse(run, gds)
    assert not r.passed and any("Total DRC Run time" in e for e in r.errors)


def test_log_without_verdict_fails(clean_copy):
    run, gds = clean_copy
    p = _runner_log(run)
    p.write_text("".join(ln for ln in p.read_text().splitlines(keepends=True)
                         if "Check Passed" not in ln))
    r = _reparse(run, gds)
    assert not r.passed and any("neither the pass line" in e for e in r.errors)


def test_missing_runner_log_fails(clean_copy):
    run, gds = clean_copy
    _runner_log(run).unlink()
    assert not _reparse(run, gds).passed


def test_missing_table_log_fails(clean_copy):
    run, gds = clean_copy
    (run / f"{_stem(gds)}_antenna.log").unlink()
    r = _reparse(run, gds)
    assert not r.passed and any("antenna" in e for e in r.errors)


def test_antenna_not_started_fails(clean_copy):
    run, gds = clean_copy
    p = _runner_log(run)
    p.write_text(p.read_text().replace("Running IHP-SG13G2 antenna checks", "Running antenna"))
    r = _reparse(run, gds)
    assert not r.passed and any("antenna was not started" in e for e in r.errors)


def test_unknown_exit_code_fails(clean_copy):
    run, gds = clean_copy
    rec = json.loads((run / "iftrip_drc.json").read_text())
    rec["exit_code"] = 2
    (run / "iftrip_drc.json").write_text(json.dumps(rec))
    r = _reparse(run, gds)
    assert not r.passed and any("neither 0" in e for e in r.errors)


def test_exit_code_one_with_clean_report_fails(clean_copy):
    run, gds = clean_copy
    rec = json.loads((run / "iftrip_drc.json").read_text())
    rec["exit_code"] = 1
    (run / "iftrip_drc.json").write_text(json.dumps(rec))
    assert not _reparse(run, gds).passed


def test_timed_out_run_fails(clean_copy):
    run, gds = clean_copy
    rec = json.loads((run / "iftrip_drc.json").read_text())
    rec["timed_out"], rec["exit_code"] = True, None
    (run / "iftrip_drc.json").write_text(json.dumps(rec))
    r = _reparse(run, gds)
    assert not r.passed and any("timed out" in e for e in r.errors)


def test_missing_run_record_fails(clean_copy):
    run, gds = clean_copy
    (run / "iftrip_drc.json").unlink()
    assert not _reparse(run, gds).passed


@pytest.fixture
def cut_copy(drc_cut, tmp_path):
    from pathlib import Path
    return copy_run(Path(drc_cut.run_dir), tmp_path / "run"), Path(drc_cut.gds)


def test_unparsable_violated_rules_line_fails(cut_copy):
    run, gds = cut_copy
    p = _runner_log(run)
    p.write_text(re.sub(r"Violated rules are : \{.*\}", "Violated rules are : {M1.b", p.read_text()))
    r = _reparse(run, gds)
    assert not r.passed and any("cannot parse" in e for e in r.errors)


def test_violated_rules_line_disagreeing_with_report_fails(cut_copy):
    run, gds = cut_copy
    p = _runner_log(run)
    p.write_text(re.sub(r"Violated rules are : \{.*\}", "Violated rules are : {'M2.b'}", p.read_text()))
    r = _reparse(run, gds)
    assert not r.passed and any("differ from report" in e for e in r.errors)


def test_cut_with_report_emptied_still_fails(cut_copy):
    """The report says clean, but the log and exit code say violations."""
    import klayout.rdb as rdb
    run, gds = cut_copy
    p = run / f"{_stem(gds)}_full.lyrdb"
    db = rdb.ReportDatabase("x")
    db.load(str(p))
    fresh = rdb.ReportDatabase("x")
    fresh.top_cell_name = db.top_cell_name
    fresh.create_cell(db.top_cell_name)
    for c in db.each_category():
        fresh.create_category(c.name())
    fresh.save(str(p))
    r = _reparse(run, gds)
    assert r.total_items == 0 and not r.passed


# ---- the gate cannot run: fails -----------------------------------------------

def test_unknown_kit_fails(inv_gds, tmp_path):
    r = run_drc(inv_gds, tmp_path / "run", kit="nokit")
    assert not r.passed and any("nokit" in e for e in r.errors)


def test_missing_python_exe_fails(inv_gds, tmp_path, monkeypatch):
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "no_python"))
    r = run_drc(inv_gds, tmp_path / "run")
    assert not r.passed and any("PYTHON_EXE" in e for e in r.errors)


def test_missing_layout_fails(tmp_path):
    r = run_drc(tmp_path / "none.gds", tmp_path / "run", topcell=TOP)
    assert not r.passed


def test_non_empty_run_folder_fails(inv_gds, tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "old.lyrdb").write_text("stale")
    r = run_drc(inv_gds, tmp_path / "run")
    assert not r.passed and any("not empty" in e for e in r.errors)


def test_cli_exits_nonzero_on_miss(tmp_path, capsys):
    assert drc_main([str(tmp_path / "none.gds"), str(tmp_path / "run"), "--topcell", TOP]) == 1


# ---- the layout gave the deck nothing (or not all) to check: fails ---------------

def _empty_gds(path, with_text=False):
    """A GDS with one top cell TOP holding nothing (or only a label)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(TOP)
    if with_text:
        top.shapes(ly.layer(63, 0)).insert(kdb.Text("A", 0, 0))
        top.shapes(ly.layer(8, 25)).insert(kdb.Text("A", 0, 0))
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


def test_deck_layers_read_from_the_kit(kit_env):
    from iftrip.signoff.drc import deck_layers
    lay = deck_layers()
    assert set(lay) == {"main", "antenna"}
    # drawing layers of the inverter (Activ, GatPoly, Metal1, MIM) and the text layer
    assert {(1, 0), (5, 0), (8, 0), (36, 0)} <= lay["main"]["polygons"]
    assert (63, 0) in lay["main"]["labels"] and (63, 0) not in lay["main"]["polygons"]
    assert (999, 0) not in lay["main"]["polygons"] | lay["main"]["labels"]


def test_empty_layout_fails_without_running_the_deck(kit_env, tmp_path):
    r = run_drc(_empty_gds(tmp_path / "empty.gds"), tmp_path / "run")
    assert not r.passed and r.exit_code is None
    assert any("nothing was checked" in e for e in r.errors), r.errors
    assert drc_main([str(tmp_path / "empty.gds"), str(tmp_path / "run2")]) == 1


def test_layout_of_labels_only_fails(kit_env, tmp_path):
    r = run_drc(_empty_gds(tmp_path / "labels.gds", with_text=True), tmp_path / "run")
    assert not r.passed and any("nothing was checked" in e for e in r.errors), r.errors


def test_one_shape_on_an_unread_layer_fails(inv_gds, tmp_path):
    """The clean cell plus one box on a layer no table reads: everything else is checked."""
    from signoff_helpers import gds_add_box
    gds = gds_add_box(inv_gds, tmp_path / "cell" / f"{TOP}.gds", (999, 0), (0, 0, 0.5, 0.5))
    r = run_drc(gds, tmp_path / "run")
    assert not r.passed and r.shapes_unread == {"999/0": 1}, (r.shapes_unread, r.errors)
    assert r.shapes_read                     # the rest is on the deck's layers


def test_every_shape_moved_to_unread_layers_fails(inv_gds, tmp_path):
    from signoff_helpers import gds_edit

    def move(ly, top):
        for li in list(ly.layer_indexes()):
            info = ly.get_info(li)
            ly.set_info(li, type(info)(info.layer + 900, info.datatype))
    gds = gds_edit(inv_gds, tmp_path / "cell" / f"{TOP}.gds", move)
    r = run_drc(gds, tmp_path / "run")
    assert not r.passed
    assert any("nothing was checked" in e for e in r.errors) and r.shapes_unread


def test_clean_run_logs_the_layouts_count(drc_clean):
    r = drc_clean
    for table in ("main", "antenna"):
        e = r.deck_polygons[table]
        assert e["logged"] == e["expected"] > 0, r.deck_polygons
    assert r.shapes_unread == {} and sum(r.shapes_read.values()) == r.deck_polygons["main"]["expected"]


def _table_log(run, gds, table):
    return run / f"{_stem(gds)}_{table}.log"


@pytest.mark.parametrize("table", ["main", "antenna"])
@pytest.mark.parametrize("delta", [-1, +1])
def test_deck_count_one_off_fails(clean_copy, table, delta):
    run, gds = clean_copy
    p = _table_log(run, gds, table)
    text = p.read_text()
    m = re.search(r"Total no\. of polygons in the design is (\d+)", text)
    p.write_text(text.replace(m.group(0), f"Total no. of polygons in the design is {int(m.group(1)) + delta}"))
    r = _reparse(run, gds)
    assert not r.passed and any(f"table {table}: the deck read" in e for e in r.errors), r.errors


@pytest.mark.parametrize("table", ["main", "antenna"])
def test_deck_count_line_missing_fails(clean_copy, table):
    run, gds = clean_copy
    p = _table_log(run, gds, table)
    p.write_text("".join(ln for ln in p.read_text().splitlines(keepends=True)
                         if "Total no. of polygons" not in ln))
    r = _reparse(run, gds)
    assert not r.passed and any("'Total no. of polygons' lines" in e for e in r.errors), r.errors


def test_deck_count_line_garbled_fails(clean_copy):
    run, gds = clean_copy
    p = _table_log(run, gds, "main")
    p.write_text(re.sub(r"(Total no\. of polygons in the design is )\d+", r"\1many", p.read_text()))
    r = _reparse(run, gds)
    assert not r.passed and any("cannot parse the polygon count" in e for e in r.errors), r.errors


def test_clean_run_read_against_an_empty_layout_fails(clean_copy, tmp_path):
    """The clean cell's run folder judged as the run of an empty layout of the same name."""
    run, gds = clean_copy
    empty = _empty_gds(tmp_path / "empty" / gds.name)
    r = _reparse(run, empty)
    assert not r.passed and any("nothing was checked" in e for e in r.errors), r.errors
