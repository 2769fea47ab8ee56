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
    match``), and its closing ``LVS Total Run time`` line; the runner's log
    ``lvs_run_*.log`` holds a ``Status | PASS`` summary row;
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
  Measured with klayout.db 0.30.12 (``NetlistComparer`` on two one-device
  MOS4 netlists): a relative W difference of 1e-6 matched, 1.5e-6 did not.
  For W = 0.5 um that is about 0.5 pm: on the 1 nm layout grid W and L must
  match exactly; a CDL W of 0.501u against a drawn 0.5 um fails.
"""
from __future__ import annotations

import argparse
import re
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from ._common import (KIT, SignoffError, fresh_dir, kit_root, print_result, python_exe,
                      read_record, run_tool, tool_env)
from .netlist import NetlistError, combined_summary, flatten, read_netlist

TIMEOUT_S = 1800
WIDTH_RTOL = 1e-6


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
        if "LVS Total Run time" not in log:
            errs.append(f"deck log {deck_log.name} has no 'LVS Total Run time' line (truncated run)")

        runner_logs = sorted(run_dir.glob("lvs_run_*.log"))
        if len(runner_logs) != 1:
            errs.append(f"expected one runner log lvs_run_*.log, found {[p.name for p in runner_logs]}")
        else:
            rl = runner_logs[0].read_text(errors="replace")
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
            if abs(a - b) > WIDTH_RTOL * max(abs(a), abs(b)):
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
    pins = [p for p in args.pins.split(",") if p]
    res = run_lvs(args.gds, args.cdl, args.run_dir, pins, args.topcell, kit=args.kit)
    print_result(res)
    print("LVS", "PASS" if res.passed else "FAIL", file=sys.stderr)
    return 0 if res.passed else 1


if __name__ == "__main__":
    sys.exit(main())
