"""LVS gate: the clean cell passes; W just past the deck's tolerance, a port swap in
the .SUBCKT line, a Metal1 short and every garbled input fail; the total-width
comparison's tolerance is relative to the larger width, in both orders."""
from __future__ import annotations

import json
import re
from pathlib import Path

import pytest

from iftrip.signoff.lvs import main as lvs_main
from iftrip.signoff.lvs import WIDTH_RTOL, parse_lvs_run, run_lvs, widths_differ
from signoff_helpers import PINS, TOP, copy_run


def test_clean_cell_passes(lvs_clean):
    r = lvs_clean
    assert r.passed, r.errors
    assert r.deck_verdict == "match" and r.exit_code == 0
    assert r.expected_devices == {"cap_cmim": 1, "sg13_lv_nmos": 1, "sg13_lv_pmos": 1}
    assert r.extracted_devices == r.expected_devices
    assert r.schematic_ports == PINS
    assert sorted(r.layout_ports) == sorted(PINS)
    assert r.mismatches == [] and r.lvsdb_messages == []


def test_width_one_nm_past_tolerance_fails(lvs_wide):
    """0.5u drawn, 0.501u in the schematic: the deck sets no MOS tolerance."""
    r = lvs_wide
    assert not r.passed
    assert r.deck_verdict == "mismatch"
    assert any("parameter mismatch" in m for m in r.mismatches), r.mismatches
    assert any("total W of sg13_lv_nmos" in e for e in r.errors)


def test_port_swap_in_subckt_line_fails(lvs_swap):
    """The deck pairs pins by name and passes this; the port-order check fails it."""
    r = lvs_swap
    assert r.deck_verdict == "match"          # what the deck alone says
    assert not r.passed
    assert r.schematic_ports[:2] == ["Y", "A"]
    assert any("port order" in e for e in r.errors)
    assert len(r.errors) == 1, r.errors       # nothing else is wrong with this copy


def test_metal1_short_fails(lvs_short):
    r = lvs_short
    assert not r.passed
    assert r.deck_verdict == "mismatch"
    # the copy of the layout still holds every device: only the short is new
    assert r.extracted_devices == r.expected_devices
    log = (Path(r.run_dir) / f"{TOP}.log").read_text()
    assert "Netlists don't match" in log


# ---- garbled inputs: each must fail -----------------------------------------

@pytest.mark.parametrize("order", [+1, -1])
def test_total_widths_compared_relative_to_the_larger(order):
    """Total widths agree within WIDTH_RTOL (1e-6) of the larger: 100 and 100.0001 um
    (1e-4 um apart, past 1e-6 of 100, within 1e-6 of 100.0001) agree in both orders;
    100 and 100.00011 um do not, nor does a width against none (0)."""
    assert WIDTH_RTOL == 1e-6
    assert not widths_differ(*(100.0, 100.0001)[::order])
    assert widths_differ(*(100.0, 100.00011)[::order])
    assert widths_differ(*(100.0, 0.0)[::order])


@pytest.fixture
def clean_copy(lvs_clean, tmp_path):
    return (copy_run(Path(lvs_clean.run_dir), tmp_path / "run"), Path(lvs_clean.gds),
            Path(lvs_clean.cdl))


def _reparse(run, gds, cdl, pins=PINS):
    return parse_lvs_run(run, gds, cdl, TOP, pins)


def test_reparse_of_clean_copy_passes(clean_copy):
    assert _reparse(*clean_copy).passed


def _edit(path: Path, fn):
    path.write_text(fn(path.read_text()))


def test_log_without_verdict_line_fails(clean_copy):
    run, gds, cdl = clean_copy
    _edit(run / f"{TOP}.log", lambda t: t.replace("Congratulations! Netlists match.", "done"))
    r = _reparse(run, gds, cdl)
    assert not r.passed and r.deck_verdict is None


def test_log_with_both_verdicts_fails(clean_copy):
    run, gds, cdl = clean_copy
    _edit(run / f"{TOP}.log", lambda t: t + "ERROR : Netlists don't match\n")
    r = _reparse(run, gds, cdl)
    assert not r.passed and r.deck_verdict is None


def test_truncated_log_fails(clean_copy):
    run, gds, cdl = clean_copy
    _edit(run / f"{TOP}.log", lambda t: t[: t.index("LVS Total Run time")])
    r = _reparse(run, gds, cdl)
    assert not r.passed and any("truncated" in e for e in r.errors)


def test_missing_log_fails(clean_copy):
    run, gds, cdl = clean_copy
    (run / f"{TOP}.log").unlink()
    assert not _reparse(run, gds, cdl).passed


def test_runner_status_disagreeing_fails(clean_copy):
    run, gds, cdl = clean_copy
    (log,) = run.glob("lvs_run_*.log")
    _edit(log, lambda t: t.replace("| PASS ", "| FAIL "))
    assert not _reparse(run, gds, cdl).passed


# ---- the runner's log lvs_run_*.log: its summary table, to its last line -------
# run_lvs.py writes, last of all (emit_important_summary, in a finally block): a
# rule of '=' * 78, 'Important Summary', a border, the rows Status, Mode, Outcome,
# Layout, Top Cell, Results Dir, Warnings, Errors, Run Time (s), the border again,
# 'Key errors:' / 'Key warnings:' lines only when those counts are not 0, and the
# rule again. A finished clean run's log ends on that rule.

def _runner_log(run: Path) -> Path:
    (log,) = run.glob("lvs_run_*.log")
    return log


def _fails_with(r, text: str):
    assert not r.passed, r.errors
    assert any(text in e for e in r.errors), r.errors


def _row_re(key: str):
    return re.compile(r"^(.* \| \| " + re.escape(key.ljust(16)) + r" \| )(.*)( \|)$", re.M)


def _set_row(text: str, key: str, value: str) -> str:
    """Rewrite the value of one summary row, keeping the table's column width."""
    (m,) = list(_row_re(key).finditer(text))
    width = len(m.group(2))
    assert len(value) <= width
    return text[: m.start()] + m.group(1) + value.ljust(width) + m.group(3) + text[m.end():]


def _cut_after_row(text: str, key: str) -> str:
    (m,) = list(_row_re(key).finditer(text))
    return text[: m.end() + 1]          # the row and its line end, nothing after


def test_runner_log_cut_after_status_fails(clean_copy):
    run, gds, cdl = clean_copy
    _edit(_runner_log(run), lambda t: _cut_after_row(t, "Status"))
    _fails_with(_reparse(run, gds, cdl), "summary ends after row 'Status'")


def test_runner_log_cut_after_outcome_fails(clean_copy):
    run, gds, cdl = clean_copy
    _edit(_runner_log(run), lambda t: _cut_after_row(t, "Outcome"))
    _fails_with(_reparse(run, gds, cdl), "summary ends after row 'Outcome'")


def test_runner_log_cut_inside_last_row_fails(clean_copy):
    """Cut inside the Run Time row: the last line has no line end."""
    run, gds, cdl = clean_copy
    _edit(_runner_log(run), lambda t: _cut_after_row(t, "Run Time (s)")[:-20])
    _fails_with(_reparse(run, gds, cdl), "last line has no line end")


def test_runner_log_without_closing_border_fails(clean_copy):
    run, gds, cdl = clean_copy

    def drop_closing_border(t):
        lines = t.splitlines(keepends=True)
        borders = [i for i, ln in enumerate(lines) if re.search(r"\| \+-+\+-+\+$", ln)]
        assert len(borders) == 2
        del lines[borders[1]]
        return "".join(lines)

    _edit(_runner_log(run), drop_closing_border)
    _fails_with(_reparse(run, gds, cdl), "no closing border")


def test_runner_log_without_closing_rule_fails(clean_copy):
    """The '=' rule is the last line run_lvs.py writes: without it the log is cut."""
    run, gds, cdl = clean_copy
    _edit(_runner_log(run), lambda t: "".join(t.splitlines(keepends=True)[:-1]))
    _fails_with(_reparse(run, gds, cdl), "does not end with the closing rule")


def test_runner_log_line_after_closing_rule_fails(clean_copy):
    run, gds, cdl = clean_copy
    _edit(_runner_log(run), lambda t: t + "17-Dec-2026 19:31:42 | INFO    | more\n")
    _fails_with(_reparse(run, gds, cdl), "after the closing rule")


def test_runner_log_errors_1_fails(clean_copy):
    run, gds, cdl = clean_copy
    _edit(_runner_log(run), lambda t: _set_row(t, "Errors", "1"))
    _fails_with(_reparse(run, gds, cdl), "Errors 1 (expected 0)")


def test_runner_log_warnings_1_fails(clean_copy):
    run, gds, cdl = clean_copy
    _edit(_runner_log(run), lambda t: _set_row(t, "Warnings", "1"))
    _fails_with(_reparse(run, gds, cdl), "Warnings 1 (expected 0)")


def test_runner_log_warning_line_with_warnings_0_fails(clean_copy):
    """A WARNING record above the summary, while the summary counts 0 warnings."""
    run, gds, cdl = clean_copy

    def add_warning(t):
        first = t.splitlines(keepends=True)[0]
        return first + "17-Dec-2026 19:31:35 | WARNING | something\n" + t[len(first):]

    _edit(_runner_log(run), add_warning)
    _fails_with(_reparse(run, gds, cdl), "WARNING line(s) above the summary")


def test_runner_log_outcome_disagreeing_with_status_fails(clean_copy):
    run, gds, cdl = clean_copy
    _edit(_runner_log(run),
          lambda t: _set_row(t, "Outcome", "Comparison mode: FAIL (netlists do not match)."))
    _fails_with(_reparse(run, gds, cdl), "the Status row says PASS")


def test_runner_log_outcome_without_verdict_fails(clean_copy):
    run, gds, cdl = clean_copy
    _edit(_runner_log(run), lambda t: _set_row(
        t, "Outcome", "Comparison mode: completed (no explicit PASS/FAIL signature found)."[:60]))
    _fails_with(_reparse(run, gds, cdl), "is not a compare verdict")


def test_runner_log_empty_fails(clean_copy):
    run, gds, cdl = clean_copy
    _runner_log(run).write_text("")
    _fails_with(_reparse(run, gds, cdl), "is empty")


def test_runner_log_with_two_summaries_fails(clean_copy):
    run, gds, cdl = clean_copy

    def twice(t):
        lines = t.splitlines(keepends=True)
        (i,) = [k for k, ln in enumerate(lines) if ln.rstrip().endswith("| Important Summary")]
        return t + "".join(lines[i - 1:])

    _edit(_runner_log(run), twice)
    _fails_with(_reparse(run, gds, cdl), "2 'Important Summary' blocks")


def test_runner_log_unparsed_line_fails(clean_copy):
    run, gds, cdl = clean_copy
    _edit(_runner_log(run), lambda t: "garbage\n" + t)
    _fails_with(_reparse(run, gds, cdl), "not a log line")


def test_runner_log_other_top_cell_fails(clean_copy):
    run, gds, cdl = clean_copy
    _edit(_runner_log(run), lambda t: _set_row(t, "Top Cell", "other"))
    _fails_with(_reparse(run, gds, cdl), "Top Cell 'other'")


def test_deck_log_line_after_total_run_time_fails(clean_copy):
    """'LVS Total Run time' is the last line sg13g2.lvs writes to its log."""
    run, gds, cdl = clean_copy
    _edit(run / f"{TOP}.log",
          lambda t: t + "2026-12-17 19:31:41 +0000: Memory Usage (1K) : ERROR : late\n")
    _fails_with(_reparse(run, gds, cdl), "is not the last line")


def test_mismatch_run_summary_is_parsed(lvs_short):
    """A finished FAIL run: its summary (Errors 1 and a 'Key errors:' block) parses;
    the gate fails it on the counts, not on the structure."""
    r = lvs_short
    assert any("Errors 1 (expected 0)" in e for e in r.errors), r.errors
    assert not any("runner log" in e and ("truncated" in e or "not a log line" in e
                                          or "closing" in e) for e in r.errors), r.errors


def test_missing_lvsdb_fails(clean_copy):
    run, gds, cdl = clean_copy
    (run / f"{TOP}.lvsdb").unlink()
    assert not _reparse(run, gds, cdl).passed


def test_truncated_lvsdb_fails(clean_copy):
    run, gds, cdl = clean_copy
    p = run / f"{TOP}.lvsdb"
    t = p.read_text()
    p.write_text(t[: len(t) // 2])
    assert not _reparse(run, gds, cdl).passed


def test_lvsdb_without_cross_reference_fails(clean_copy):
    run, gds, cdl = clean_copy
    p = run / f"{TOP}.lvsdb"
    t = p.read_text()
    p.write_text(t[: t.index("\nZ(\n")] + "\n")
    assert not _reparse(run, gds, cdl).passed


def _add_xref_message(text: str, message: str) -> str:
    head = " X(inv_mim INV_MIM 1\n"
    assert text.count(head) == 1
    return text.replace(head, head + "  L(\n   " + message + "\n  )\n")


def test_port_name_message_in_lvsdb_fails(clean_copy):
    run, gds, cdl = clean_copy
    _edit(run / f"{TOP}.lvsdb",
          lambda t: _add_xref_message(t, "M(E B('Port mismatch \\'A\\' vs. \\'AX\\''))"))
    r = _reparse(run, gds, cdl)
    assert not r.passed and any("Port mismatch 'A' vs. 'AX'" in m for m in r.lvsdb_messages)


def test_unparsable_lvsdb_message_fails(clean_copy):
    run, gds, cdl = clean_copy
    _edit(run / f"{TOP}.lvsdb", lambda t: _add_xref_message(t, "M(E garbage)"))
    r = _reparse(run, gds, cdl)
    assert not r.passed and any("not parsed" in e or "cannot read" in e for e in r.errors), r.errors


def test_device_mismatch_in_lvsdb_fails(clean_copy):
    run, gds, cdl = clean_copy
    # device pair status '1' (match) -> 'W' (match with warning: parameter mismatch)
    _edit(run / f"{TOP}.lvsdb", lambda t: t.replace("   D(3 1 1)\n", "   D(3 1 W)\n"))
    r = _reparse(run, gds, cdl)
    assert not r.passed and any("parameter mismatch" in m for m in r.mismatches)


def test_empty_extracted_netlist_fails(clean_copy):
    run, gds, cdl = clean_copy
    (run / f"{TOP}_extracted.cir").write_text(
        f".SUBCKT {TOP} A VSS VDD Y CB CT\n.ENDS {TOP}\n")
    r = _reparse(run, gds, cdl)
    assert not r.passed and any("holds no device" in e for e in r.errors)


def test_extracted_netlist_missing_a_device_fails(clean_copy):
    run, gds, cdl = clean_copy
    p = run / f"{TOP}_extracted.cir"
    _edit(p, lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("C$")) + "\n")
    r = _reparse(run, gds, cdl)
    assert not r.passed and any("device count per model" in e for e in r.errors)


def test_unparsable_line_in_extracted_netlist_fails(clean_copy):
    run, gds, cdl = clean_copy
    p = run / f"{TOP}_extracted.cir"
    _edit(p, lambda t: t.replace(".ENDS", "Q$9 a b c npn13G2\n.ENDS"))
    r = _reparse(run, gds, cdl)
    assert not r.passed and any("unsupported element" in e for e in r.errors)


def test_missing_extracted_netlist_fails(clean_copy):
    run, gds, cdl = clean_copy
    (run / f"{TOP}_extracted.cir").unlink()
    assert not _reparse(run, gds, cdl).passed


def test_nonzero_exit_code_fails(clean_copy):
    run, gds, cdl = clean_copy
    rec = json.loads((run / "iftrip_lvs.json").read_text())
    rec["exit_code"] = 1
    (run / "iftrip_lvs.json").write_text(json.dumps(rec))
    assert not _reparse(run, gds, cdl).passed


def test_declared_pin_order_differs_fails(clean_copy):
    run, gds, cdl = clean_copy
    r = _reparse(run, gds, cdl, pins=["A", "Y", "VSS", "VDD", "CT", "CB"])
    assert not r.passed and any("port order" in e for e in r.errors)


def test_declared_pin_missing_from_layout_fails(clean_copy, tmp_path):
    run, gds, cdl = clean_copy
    cdl2 = tmp_path / "extra.cdl"
    cdl2.write_text(cdl.read_text().replace("CT CB\n", "CT CB EXTRA\n", 1))
    r = _reparse(run, gds, cdl2, pins=PINS + ["EXTRA"])
    assert not r.passed and any("layout pins" in e for e in r.errors)


def test_garbled_schematic_fails(clean_copy, tmp_path):
    run, gds, cdl = clean_copy
    bad = tmp_path / "bad.cdl"
    bad.write_text(cdl.read_text().replace("MP1 Y A VDD VDD", "MP1 Y A VDD"))
    r = _reparse(run, gds, bad)
    assert not r.passed and any("schematic" in e for e in r.errors)


def test_schematic_with_m2_expects_twice_the_width(clean_copy, tmp_path):
    """m= honoured: an m=2 MOS needs twice the drawn W."""
    run, gds, cdl = clean_copy
    m2 = tmp_path / "m2.cdl"
    m2.write_text(cdl.read_text().replace("W=1u L=0.13u", "W=1u L=0.13u m=2"))
    r = _reparse(run, gds, m2)
    assert not r.passed
    assert r.expected_width_um["sg13_lv_pmos"] == pytest.approx(2.0)
    assert any("total W of sg13_lv_pmos" in e for e in r.errors)


# ---- the gate cannot run: fails -----------------------------------------------

def test_unknown_kit_fails(inv_gds, inv_cdl, tmp_path):
    r = run_lvs(inv_gds, inv_cdl, tmp_path / "run", PINS, kit="nokit")
    assert not r.passed and any("nokit" in e for e in r.errors)


def test_missing_schematic_fails(inv_gds, tmp_path):
    r = run_lvs(inv_gds, tmp_path / "none.cdl", tmp_path / "run", PINS)
    assert not r.passed


def test_cli_exits_nonzero_on_miss(tmp_path):
    assert lvs_main([str(tmp_path / "none.gds"), str(tmp_path / "none.cdl"), str(tmp_path / "run"),
                     "--pins", ",".join(PINS), "--topcell", TOP]) == 1


# ---- the compare rule the deck leaves in place ------------------------------------

def _one_mos_netlist(w_um):
    import klayout.db as kdb
    nl = kdb.Netlist()
    dc = kdb.DeviceClassMOS4Transistor()
    dc.name = "sg13_lv_nmos"
    nl.add(dc)
    c = kdb.Circuit()
    c.name = "T"
    nl.add(c)
    d = c.create_device(dc, "M1")
    for t in ("D", "G", "S", "B"):
        net = c.create_net(t)
        c.connect_pin(c.create_pin(t), net)
        d.connect_terminal(t, net)
    d.set_parameter("W", w_um)
    d.set_parameter("L", 0.13)
    return nl


@pytest.mark.parametrize("rel,match", [(0.0, True), (1e-6, True), (1.5e-6, False), (2e-3, False)])
def test_builtin_mos_compare_without_tolerance(rel, match):
    """The deck gives MOS4 classes no EqualDeviceParameters: KLayout's built-in rule
    (klayout.db module here) accepts a relative W difference of 1e-6, not 1.5e-6."""
    import klayout.db as kdb
    assert kdb.NetlistComparer().compare(_one_mos_netlist(0.5), _one_mos_netlist(0.5 * (1 + rel))) is match
