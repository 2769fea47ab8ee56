"""LVS gate: the kit's KLayout deck, plus the checks the deck lacks.

Command run (flags as printed by the kit's ``run_lvs.py --help``)::

    $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py \\
        --layout=X.gds --netlist=X.cdl --run_dir=DIR --topcell=TOP --run_mode=deep

``run_lvs.py`` exits 0 when the netlists do not match, so the verdict is
taken from its output. The gate passes only when all of these hold:

  * the run record exists, no time-out, exit code 0 (non-zero means the run
    itself failed);
  * the deck's log ``<layout>.log`` holds exactly one verdict line,
    ``Congratulations! Netlists match.`` (not ``ERROR : Netlists don't
    match``), and its closing ``LVS Total Run time`` line, once, as the last
    line (``sg13g2.lvs`` logs it as its last statement; nothing else writes
    that file);
  * the runner's log ``lvs_run_*.log`` ends with the whole summary that
    ``run_lvs.py`` writes last (``emit_important_summary``, called in the
    ``finally`` block of its main, so also after a failed run): a rule of 78
    ``=``, ``Important Summary``, a border, exactly the rows Status, Mode,
    Outcome, Layout, Top Cell, Results Dir, Warnings, Errors, Run Time (s) in
    that order and of the border's width, the border again, ``Key errors:`` /
    ``Key warnings:`` lines (written only when those counts are not 0), and the
    closing rule as the last line, with its line end. Every line of the file
    must carry the log-line prefix, and there is exactly one summary. The rows
    must say: Status PASS, Mode COMPARE, Outcome ``Comparison mode: PASS
    (netlists match).`` (run_lvs.py derives Status from Outcome; an Outcome
    must agree with both the Status row and the deck verdict), Layout and Top
    Cell those of this run, Results Dir the ``--run_dir`` of the run record,
    Warnings 0 and Errors 0 (and then no WARNING or ERROR line above the
    summary), Run Time a number;
  * the ``.lvsdb`` reads with ``klayout.db.LayoutVsSchematic().read()``; its
    cross-reference has at least one circuit pair; every circuit, device, pin
    and subcircuit pair has status Match (a device with MatchWithWarning is a
    parameter mismatch and fails); no net pair is Mismatch, NoMatch or
    Skipped (MatchWithWarning on a net, an ambiguous match resolved by the
    compare, is counted in the result); no error or warning message is stored
    in the cross-reference (port-name mismatches such as ``Port mismatch 'A'
    vs. 'Y'`` exist only there);
  * what the deck lacks (a): the layout netlist that the deck writes
    (``<layout>_extracted.cir``) is not empty and holds, per model, the count
    expected from the schematic CDL. The deck combines parallel devices before
    comparing (netlist simplify), so the expected count is computed from the
    CDL the same way, independently of the deck: the hierarchy is flattened,
    ``m=`` on a MOS multiplies its W and on a MIM adds to its m, parallel MOS of
    one model with equal L, gate, bulk and source/drain pair count once, and
    their W*m is summed. The totals of W (per MOS model) and m (per MIM model)
    must agree too, and the device count of the .lvsdb's layout netlist must
    equal the file's;
  * what the deck lacks (b): the ``.SUBCKT`` port order of the schematic CDL
    equals the block's declared pin order. The deck pairs top-level pins by
    name, so a swap in the ``.SUBCKT`` line passes the deck; this check fails
    it. The layout's top-level pin names must also be the declared set.

Tolerance applied by the deck (read in the kit's LVS deck,
``libs.tech/klayout/tech/lvs``):
  * ``sg13g2.lvs``, sections "COMPARISON PREPARATIONS" and "COMPARISON": no
    tolerance is set; only ``max_res(1e9)`` and ``min_caps(1e-18)`` ("IGNORE
    EXTREME VALUES") before ``compare``.
  * ``rule_decks/custom_devices.lvs``, section "CUSTOM DEVICES": the only
    ``EqualDeviceParameters`` in the deck: 5 % relative on w, s, d of the
    inductor class (``DeviceCustomInd``) and 1 % relative on A, P of the diode
    class (``EnDiode``). A search for "tolerance" over the deck's folder finds
    only these two.
  * ``rule_decks/custom_reader.lvs`` (``create_mos``): a schematic MOS is a
    plain ``RBA::DeviceClassMOS4Transistor`` with no ``equal_parameters``; the
    extracted MOS come from ``mos4(...)`` in ``rule_decks/mos_extraction.lvs``,
    also without one. ``rule_decks/custom_mim_extractor.lvs``
    (``DeviceCustomMIM``) marks A, P and m of cap_cmim as primary parameters,
    again without a tolerance.
  So MOS W and L (and MIM A, P, m) are compared by KLayout's built-in rule.
  With klayout.db 0.30.12 (``NetlistComparer`` on two one-device MOS4
  netlists, as tests/signoff/test_lvs.py::test_builtin_mos_compare_without_tolerance
  runs it on every test run): a relative W difference of 1e-6 matches, 1.5e-6
  does not.
  For W = 0.5 um that is about 0.5 pm: on the 1 nm layout grid W and L must
  match exactly; a CDL W of 0.501u against a drawn 0.5 um fails.
"""
from __future__ import annotations

import argparse
import re
import sys
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ._common import (verdict_line, KIT, SignoffError, fresh_dir, kit_root, print_result, python_exe,
                      read_record, run_tool, tool_env)
from .netlist import NetlistError, combined_summary, flatten, read_netlist

TIMEOUT_S = 1800
WIDTH_RTOL = 1e-6


def widths_differ(a: float, b: float) -> bool:
    """True when two total widths differ by more than WIDTH_RTOL of the larger."""
    return abs(a - b) > WIDTH_RTOL * max(abs(a), abs(b))


# The runner's log, as run_lvs.py writes it (setup_logging, emit_important_summary,
# _emit_summary_table in $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py).
_RUNNER_LINE = re.compile(r"^\d{2}-[A-Za-z]{3}-\d{4} \d{2}:\d{2}:\d{2} \| "
                          r"(DEBUG|INFO|WARNING|ERROR|CRITICAL) *\| (.*)$")
_RULE = "=" * 78
_KEY_WIDTH = 16
_BORDER = re.compile(r"^\+-{%d}\+(-+)\+$" % (_KEY_WIDTH + 2))
SUMMARY_ROWS = ("Status", "Mode", "Outcome", "Layout", "Top Cell", "Results Dir",
                "Warnings", "Errors", "Run Time (s)")
# Outcome texts of a compare run (evaluate_run_outcome) -> (Status row, deck verdict)
_OUTCOMES = {"Comparison mode: PASS (netlists match).": ("PASS", "match"),
             "Comparison mode: FAIL (netlists do not match).": ("FAIL", "mismatch")}


@dataclass
class LvsResult:
    passed: bool
    gds: str
    cdl: str
    topcell: str
    run_dir: str
    declared_pins: list[str]
    exit_code: int | None = None
    seconds: float | None = None
    deck_verdict: str | None = None          # 'match', 'mismatch' or None (undecided)
    xref_status: dict[str, dict[str, int]] = field(default_factory=dict)
    ambiguous_nets: int = 0
    mismatches: list[str] = field(default_factory=list)
    lvsdb_messages: list[str] = field(default_factory=list)
    expected_devices: dict[str, int] = field(default_factory=dict)
    extracted_devices: dict[str, int] = field(default_factory=dict)
    expected_width_um: dict[str, float] = field(default_factory=dict)
    extracted_width_um: dict[str, float] = field(default_factory=dict)
    expected_mult: dict[str, float] = field(default_factory=dict)
    extracted_mult: dict[str, float] = field(default_factory=dict)
    schematic_ports: list[str] = field(default_factory=list)
    layout_ports: list[str] = field(default_factory=list)
    runner_summary: dict[str, str] = field(default_factory=dict)   # rows of run_lvs.py's summary
    errors: list[str] = field(default_factory=list)


def run_lvs(gds, cdl, run_dir, declared_pins: list[str], topcell: str | None = None,
            kit: str = KIT, timeout: float = TIMEOUT_S) -> LvsResult:
    """Run the kit's LVS of ``gds`` against ``cdl`` into the empty folder ``run_dir``;
    ``declared_pins`` is the block's pin order. Returns the strict result."""
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    res = LvsResult(False, str(gds), str(cdl), topcell or "", str(run_dir), list(declared_pins))
    try:
        root = kit_root(kit)
        script = root / "libs.tech/klayout/tech/lvs/run_lvs.py"
        if not script.is_file():
            raise SignoffError(f"kit LVS script missing: {script}")
        for p in (gds, cdl):
            if not p.is_file():
                raise SignoffError(f"input {p} not found")
        if topcell is None:
            from .drc import _top_cell_of
            topcell = _top_cell_of(gds)
        res.topcell = topcell
        fresh_dir(run_dir)
        cmd = [python_exe(), str(script), f"--layout={gds}", f"--netlist={cdl}",
               f"--run_dir={run_dir}", f"--topcell={topcell}", "--run_mode=deep"]
        run_tool("lvs", cmd, run_dir, timeout, env=tool_env(kit))
    except SignoffError as exc:
        res.errors.append(str(exc))
        return res
    return parse_lvs_run(run_dir, gds, cdl, topcell, declared_pins)


_MSG_SHORT = re.compile(r"M\(([EWI])\s+B\('((?:\\.|[^'\\])*)'\)")
_MSG_LONG = re.compile(r"entry\((error|warning|info)\s+description\('((?:\\.|[^'\\])*)'\)")


def _xref_messages(text: str) -> list[tuple[str, str]]:
    """Severity and text of every message stored in the cross-reference section."""
    m = re.search(r"^Z\($", text, re.M) or re.search(r"^xref\($", text, re.M)
    if not m:
        raise SignoffError(".lvsdb has no cross-reference section (truncated or not a compare run)")
    section = text[m.end():]
    out = []
    n_short = len(re.findall(r"\bM\(", section))
    found = _MSG_SHORT.findall(section)
    if len(found) != n_short:
        raise SignoffError(f".lvsdb: {n_short - len(found)} cross-reference message(s) not parsed")
    out += [({"E": "error", "W": "warning", "I": "info"}[s], t.replace("\\'", "'")) for s, t in found]
    n_long = len(re.findall(r"\bentry\(", section))
    found_long = _MSG_LONG.findall(section)
    if len(found_long) != n_long:
        raise SignoffError(f".lvsdb: {n_long - len(found_long)} cross-reference message(s) not parsed")
    out += [(s, t.replace("\\'", "'")) for s, t in found_long]
    return out


def _check_xref(lvsdb_path: Path, res: LvsResult) -> int:
    """Read the .lvsdb; fill status counts and mismatches; return the number of
    devices in its (flattened) layout netlist."""
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb_path))
    except Exception as exc:
        raise SignoffError(f"cannot read {lvsdb_path.name}: {exc}") from exc
    xref = lvs.xref()
    if xref is None or lvs.netlist() is None or lvs.reference is None:
        raise SignoffError(f"{lvsdb_path.name} holds no compare result (netlist, reference or xref missing)")
    status = {k: Counter() for k in ("circuits", "nets", "devices", "pins", "subcircuits")}
    n_circuits = 0

    def name(obj, attr="name"):
        if obj is None:
            return "(none)"
        v = getattr(obj, attr)
        return v() if callable(v) else v

    for cp in xref.each_circuit_pair():
        n_circuits += 1
        st = str(cp.status())
        status["circuits"][st] += 1
        a, b = cp.first(), cp.second()
        cname = f"{name(a)}/{name(b)}"
        if a is None or b is None or st != "Match":
            res.mismatches.append(f"circuit {cname}: {st}")
        for kind, it, label in (("nets", xref.each_net_pair, "expanded_name"),
                                ("devices", xref.each_device_pair, "expanded_name"),
                                ("pins", xref.each_pin_pair, "name"),
                                ("subcircuits", xref.each_subcircuit_pair, "expanded_name")):
            for pair in it(cp):
                pst = str(pair.status())
                status[kind][pst] += 1
                ok = pst == "Match" or (kind == "nets" and pst == "MatchWithWarning")
                if kind == "nets" and pst == "MatchWithWarning":
                    res.ambiguous_nets += 1
                if not ok or pair.first() is None or pair.second() is None:
                    what = "parameter mismatch" if (kind == "devices" and pst == "MatchWithWarning") else pst
                    res.mismatches.append(f"{cname} {kind[:-1]} {name(pair.first(), label)} / "
                                          f"{name(pair.second(), label)}: {what}")
    res.xref_status = {k: dict(v) for k, v in status.items()}
    if n_circuits == 0:
        raise SignoffError(f"{lvsdb_path.name}: cross-reference holds no circuit pair")
    flat = lvs.netlist().dup()
    flat.flatten()
    n_dev = sum(1 for c in flat.each_circuit() for _ in c.each_device())
    tops = [c for c in flat.each_circuit()]
    if len(tops) == 1:
        res.layout_ports = [p.name() for p in tops[0].each_pin()]
    else:
        res.errors.append(f"{lvsdb_path.name}: layout netlist has {len(tops)} circuits after flattening")
    return n_dev


def _status_of_outcome(outcome: str) -> str:
    """The Status label run_lvs.py derives from an Outcome (_summary_status_from_outcome)."""
    o = outcome.upper()
    return ("PASS" if "PASS" in o else "FAIL" if "FAIL" in o
            else "NET_ONLY" if "NET_ONLY" in o else "UNKNOWN")


def _check_runner_log(text: str, name: str, *, layout: str, topcell: str, results_dir: str | None,
                      deck_verdict: str | None) -> tuple[dict[str, str], list[str]]:
    """Parse the runner's log to its last line; return the summary rows and the errors.

    What counts as the end: run_lvs.py calls emit_important_summary last (in the
    finally block of its main) and logs nothing after its closing rule."""
    errs: list[str] = []
    where = f"runner log {name}"
    if not text.strip():
        return {}, [f"{where} is empty (no summary: the run did not finish)"]
    if not text.endswith("\n"):
        errs.append(f"{where}: last line has no line end (truncated)")
    lines = text.splitlines()
    parsed = []
    for k, ln in enumerate(lines, 1):
        m = _RUNNER_LINE.match(ln)
        if not m:
            errs.append(f"{where}: line {k} is not a log line: {ln[:80]!r}")
            parsed.append((None, ln))
        else:
            parsed.append((m.group(1), m.group(2)))
    heads = [i for i, (lv, msg) in enumerate(parsed) if msg == "Important Summary"]
    if len(heads) != 1:
        errs.append(f"{where}: {len(heads)} 'Important Summary' blocks (expected one)")
        return {}, errs
    h = heads[0]
    if h == 0 or parsed[h - 1] != ("INFO", _RULE):
        errs.append(f"{where}: no rule line before 'Important Summary'")
    above = parsed[: max(h - 1, 0)]

    i = h + 1
    bm = _BORDER.match(parsed[i][1]) if i < len(parsed) and parsed[i][0] == "INFO" else None
    if not bm:
        errs.append(f"{where}: summary ends after 'Important Summary' (no table border: truncated)"
                    if i >= len(parsed) else f"{where}: no table border after 'Important Summary'")
        return {}, errs
    border = parsed[i][1]
    vw = len(bm.group(1)) - 2
    if vw < 60:   # _emit_summary_table: value width max(60, longest value)
        errs.append(f"{where}: summary border {border!r} is narrower than run_lvs.py writes")
        return {}, errs
    row_re = re.compile(r"^\| (.{%d}) \| (.{%d}) \|$" % (_KEY_WIDTH, vw))
    rows: dict[str, str] = {}
    i += 1
    prev = "the opening border"
    for key in SUMMARY_ROWS:
        if i >= len(parsed):
            missing = SUMMARY_ROWS[SUMMARY_ROWS.index(key):]
            errs.append(f"{where}: summary ends after row '{prev}' (truncated; missing rows "
                        f"{', '.join(missing)})" if prev in SUMMARY_ROWS else
                        f"{where}: summary ends after {prev} (truncated; no rows)")
            return rows, errs
        lv, msg = parsed[i]
        m = row_re.match(msg) if lv == "INFO" else None
        if not m or m.group(1).rstrip() != key:
            errs.append(f"{where}: summary row {len(rows) + 1} is {msg[:80]!r}, expected row '{key}' "
                        f"of the border's width")
            return rows, errs
        rows[key] = m.group(2).rstrip()
        prev = key
        i += 1
    if i >= len(parsed) or parsed[i] != ("INFO", border):
        errs.append(f"{where}: summary table has no closing border after row '{prev}'"
                    + (" (truncated)" if i >= len(parsed) else ""))
        return rows, errs
    i += 1
    # 'Key errors:' / 'Key warnings:' and at most 5 '  - ' lines each, in this order
    key_lines = {"Key errors:": 0, "Key warnings:": 0}
    for head, level in (("Key errors:", "ERROR"), ("Key warnings:", "WARNING")):
        if i < len(parsed) and parsed[i] == (level, head):
            i += 1
            n = 0
            while i < len(parsed) and parsed[i][0] == level and parsed[i][1].startswith("  - ") and n < 5:
                i += 1
                n += 1
            key_lines[head] = n
    if i >= len(parsed) or parsed[i] != ("INFO", _RULE):
        errs.append(f"{where}: does not end with the closing rule line after the summary (truncated"
                    + (")" if i >= len(parsed) else f"; found {parsed[i][1][:80]!r})"))
    elif i != len(parsed) - 1:
        errs.append(f"{where}: {len(parsed) - 1 - i} line(s) after the closing rule of the summary")

    # the rows
    status, mode, outcome = rows["Status"], rows["Mode"], rows["Outcome"]
    if status != "PASS":
        errs.append(f"{where}: summary Status {status} (expected PASS)")
    if mode != "COMPARE":
        errs.append(f"{where}: summary Mode {mode!r} (expected COMPARE)")
    if _status_of_outcome(outcome) != status:
        errs.append(f"{where}: Outcome {outcome!r} means status {_status_of_outcome(outcome)}, "
                    f"the Status row says {status}")
    if outcome not in _OUTCOMES:
        errs.append(f"{where}: Outcome {outcome!r} is not a compare verdict")
    elif _OUTCOMES[outcome][1] != deck_verdict:
        errs.append(f"{where}: Outcome {outcome!r} disagrees with the deck verdict {deck_verdict}")
    if rows["Layout"] != layout:
        errs.append(f"{where}: summary Layout {rows['Layout']!r}, this run's layout {layout!r}")
    if rows["Top Cell"] != topcell:
        errs.append(f"{where}: summary Top Cell {rows['Top Cell']!r}, this run's top cell {topcell!r}")
    if results_dir is None:
        errs.append(f"{where}: the run record holds no --run_dir to compare Results Dir with")
    elif rows["Results Dir"] != results_dir:
        errs.append(f"{where}: summary Results Dir {rows['Results Dir']!r}, run record {results_dir!r}")
    for key, level in (("Warnings", "WARNING"), ("Errors", "ERROR")):
        v = rows[key]
        if not re.fullmatch(r"\d+", v):
            errs.append(f"{where}: summary {key} {v!r} is not a count")
            continue
        if int(v) != 0:
            errs.append(f"{where}: summary {key} {v} (expected 0)")
        head = "Key errors:" if key == "Errors" else "Key warnings:"
        n_key = key_lines[head]
        if n_key != min(int(v), 5):
            errs.append(f"{where}: summary {key} {v} but {n_key} '{head}' line(s) under the table")
        levels = ("ERROR", "CRITICAL") if key == "Errors" else ("WARNING",)
        n_above = sum(1 for lv, _ in above if lv in levels)
        if int(v) == 0 and n_above:
            errs.append(f"{where}: summary {key} 0 but {n_above} {level} line(s) above the summary")
    try:
        rt = float(rows["Run Time (s)"])
        if not rt >= 0 or rt == float("inf"):
            raise ValueError
    except ValueError:
        errs.append(f"{where}: summary Run Time (s) {rows['Run Time (s)']!r} is not a time")
    return rows, errs


def _run_dir_of(cmd) -> str | None:
    found = [a.split("=", 1)[1] for a in cmd if isinstance(a, str) and a.startswith("--run_dir=")]
    return found[0] if len(found) == 1 else None


def parse_lvs_run(run_dir, gds, cdl, topcell: str, declared_pins: list[str]) -> LvsResult:
    """Parse a finished LVS run folder strictly (see the module text for the terms)."""
    run_dir, gds, cdl = Path(run_dir), Path(gds), Path(cdl)
    res = LvsResult(False, str(gds), str(cdl), topcell, str(run_dir), list(declared_pins))
    errs = res.errors
    try:
        # (b) port order of the schematic: needs no tool run
        try:
            sch = read_netlist(cdl)
            sub = sch.subckt(topcell)
            res.schematic_ports = list(sub.ports)
            sch_devices = flatten(sch, topcell)
        except (OSError, NetlistError) as exc:
            raise SignoffError(f"schematic {cdl.name}: {exc}") from exc
        if not declared_pins:
            errs.append("no declared pin order given")
        if res.schematic_ports != list(declared_pins):
            errs.append(f".SUBCKT {topcell} port order {res.schematic_ports} differs from the "
                        f"declared pin order {list(declared_pins)}")
        exp = combined_summary(sch_devices)
        res.expected_devices = {m: int(v["devices"]) for m, v in sorted(exp.items())}
        res.expected_width_um = {m: v["width"] * 1e6 for m, v in sorted(exp.items()) if v["width"]}
        res.expected_mult = {m: v["mult"] for m, v in sorted(exp.items())}
        if not sch_devices:
            errs.append(f"schematic {cdl.name} holds no device under {topcell}")

        rec = read_record(run_dir, "lvs")
        res.exit_code, res.seconds = rec["exit_code"], rec["seconds"]
        if res.exit_code != 0:
            errs.append(f"run_lvs.py exit code {res.exit_code}: the run failed")

        base = gds.name.split(".")[0]
        deck_log = run_dir / f"{base}.log"
        lvsdb = run_dir / f"{base}.lvsdb"
        ext_cir = run_dir / f"{base}_extracted.cir"
        for p in (deck_log, lvsdb, ext_cir):
            if not p.is_file():
                raise SignoffError(f"LVS output {p.name} missing")

        log = deck_log.read_text(errors="replace")
        n_match = log.count("Congratulations! Netlists match.")
        n_mis = log.count("ERROR : Netlists don't match")
        if n_match + n_mis != 1:
            errs.append(f"deck log {deck_log.name}: {n_match} match and {n_mis} mismatch lines "
                        f"(expected exactly one verdict)")
        else:
            res.deck_verdict = "match" if n_match else "mismatch"
            if n_mis:
                errs.append("deck verdict: netlists don't match")
        n_end = log.count("LVS Total Run time")
        last = log.rstrip("\n").rsplit("\n", 1)[-1]
        if n_end == 0:
            errs.append(f"deck log {deck_log.name} has no 'LVS Total Run time' line (truncated run)")
        elif n_end > 1:
            errs.append(f"deck log {deck_log.name}: {n_end} 'LVS Total Run time' lines (expected one)")
        elif not re.search(r" : LVS Total Run time \d+(\.\d+)? seconds$", last):
            errs.append(f"deck log {deck_log.name}: 'LVS Total Run time' is not the last line "
                        f"(last line {last[:80]!r})")
        elif not log.endswith("\n"):
            errs.append(f"deck log {deck_log.name}: last line has no line end (truncated)")

        runner_logs = sorted(run_dir.glob("lvs_run_*.log"))
        if len(runner_logs) != 1:
            errs.append(f"expected one runner log lvs_run_*.log, found {[p.name for p in runner_logs]}")
        else:
            rl = runner_logs[0].read_text(errors="replace")
            res.runner_summary, rl_errs = _check_runner_log(
                rl, runner_logs[0].name, layout=gds.name, topcell=topcell,
                results_dir=_run_dir_of(rec["cmd"]), deck_verdict=res.deck_verdict)
            errs += rl_errs
            st = re.findall(r"\|\s*Status\s*\|\s*(\w+)", rl)
            if len(st) != 1:
                errs.append(f"runner log {runner_logs[0].name}: {len(st)} Status rows (expected one)")
            elif (st[0] == "PASS") != (res.deck_verdict == "match"):
                errs.append(f"runner log status {st[0]} disagrees with the deck verdict {res.deck_verdict}")

        lvsdb_devices = _check_xref(lvsdb, res)
        if res.mismatches:
            errs.append(f"{len(res.mismatches)} cross-reference mismatch(es): {res.mismatches[:8]}")
        msgs = _xref_messages(lvsdb.read_text(errors="replace"))
        res.lvsdb_messages = [f"{s}: {t}" for s, t in msgs]
        bad = [f"{s}: {t}" for s, t in msgs if s in ("error", "warning")]
        if bad:
            errs.append(f"cross-reference messages: {bad}")

        # (a) extracted netlist: not empty, expected device count per model
        try:
            ext = read_netlist(ext_cir)
            ext_devices = flatten(ext, topcell)
        except (OSError, NetlistError) as exc:
            raise SignoffError(f"extracted netlist {ext_cir.name}: {exc}") from exc
        got = combined_summary(ext_devices)
        res.extracted_devices = {m: int(v["devices"]) for m, v in sorted(got.items())}
        res.extracted_width_um = {m: v["width"] * 1e6 for m, v in sorted(got.items()) if v["width"]}
        res.extracted_mult = {m: v["mult"] for m, v in sorted(got.items())}
        if not ext_devices:
            errs.append(f"extracted layout netlist {ext_cir.name} holds no device")
        if len(ext_devices) != lvsdb_devices:
            errs.append(f"{ext_cir.name} holds {len(ext_devices)} devices, the .lvsdb layout "
                        f"netlist {lvsdb_devices}")
        if res.extracted_devices != res.expected_devices:
            errs.append(f"device count per model: layout {res.extracted_devices}, "
                        f"schematic {res.expected_devices}")
        for model in sorted(set(res.expected_width_um) | set(res.extracted_width_um)):
            a = res.expected_width_um.get(model, 0.0)
            b = res.extracted_width_um.get(model, 0.0)
            if widths_differ(a, b):
                errs.append(f"total W of {model}: layout {b:.6g} um, schematic {a:.6g} um")
        for model in sorted(set(res.expected_mult) | set(res.extracted_mult)):
            if model in exp and exp[model]["width"]:
                continue  # MOS: m is folded into W by the deck
            if res.expected_mult.get(model) != res.extracted_mult.get(model):
                errs.append(f"total m of {model}: layout {res.extracted_mult.get(model)}, "
                            f"schematic {res.expected_mult.get(model)}")

        if res.layout_ports and {p.upper() for p in res.layout_ports} != {p.upper() for p in declared_pins}:
            errs.append(f"layout pins {sorted(res.layout_ports)} are not the declared pins "
                        f"{sorted(declared_pins)}")
        if not res.layout_ports:
            errs.append("layout netlist has no top-level pins")
    except SignoffError as exc:
        errs.append(str(exc))
    except OSError as exc:
        errs.append(f"cannot read run output: {exc}")
    res.passed = not errs and res.deck_verdict == "match"
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m iftrip.signoff.lvs",
                                 description="Kit LVS plus device-count and port-order checks, as a strict gate")
    ap.add_argument("gds")
    ap.add_argument("cdl")
    ap.add_argument("run_dir", help="new or empty folder for this run")
    ap.add_argument("--pins", required=True, help="declared pin order, comma-separated")
    ap.add_argument("--topcell")
    ap.add_argument("--kit", default=KIT)
    args = ap.parse_args(argv)
    t0 = time.monotonic()
    pins = [p for p in args.pins.split(",") if p]
    res = run_lvs(args.gds, args.cdl, args.run_dir, pins, args.topcell, kit=args.kit)
    print_result(res)
    verdict_line("lvs", res.passed, t0)
    return 0 if res.passed else 1


if __name__ == "__main__":
    sys.exit(main())
