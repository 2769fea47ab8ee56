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
