"""The unmet list: every binding row not yet met and everything not yet built.

Usage::

    python -m iftrip.unmet --spec spec/amplifier.yaml --results build/results.json
    python -m iftrip.unmet --spec spec/amplifier.yaml --results build/results.json --check

Without ``--check`` it prints ONE list (the Amplifier brief, CI paragraph: "A
binding row not yet met stands in one list that CI prints"):

- every binding row not yet met: a row whose gate is ``not_built``, a measured
  row with no result (for a source or corner the spec asks for), or a result
  that misses its limit, with the measured figure and its corner;
- every stretch row not yet measured (listed as not built until measured);
- every item of the spec's ``not_built`` section (cells, views, faults, ...).

After the list it prints the binding rows that are met and the stretch rows
that were measured (these are printed and gate nothing). The list is empty only
when every binding row is met and everything is built. Print mode exits 0 when
it could read everything (a missing results file counts as "no result" for each
measured row), 2 on an unreadable spec or an unreadable/garbled results file.

With ``--check`` it prints the same and exits 1 if

- the results file is missing, unreadable or garbled (see the format below);
- a row that the spec says is measured (gate ``status: measured``, binding or
  stretch) has no result for one of the gate's ``sources``, or lacks one of
  the corners of the gate's ``corners`` set;
- a binding row that is in the results file (measured or not) misses its
  limit at any corner: a row once met fails CI when missed.

A stretch row's figure never fails the check. Rows that the spec marks
``not_built`` do not fail the check by being absent: they stand in the list.

Results file (JSON, written by the benches; one file for all rows)::

    {
      "schema": 1,                       # optional; 1 if given
      "meta": {...},                     # optional, free-form, not read
      "rows": {
        "<row id>": [                    # a list of measurements, or one
          {                              # measurement object on its own
            "source": "schematic" | "extracted" | "layout",
            "unit": "dB",                # must equal the spec row's unit
            "value": 25.9,               # the worst figure over per_corner;
                                         # a number (true/false for a
                                         # functional row); null or NaN = miss
            "worst_corner": "ss/cap_wcs/0C",   # required with per_corner
            "per_corner": {"tt/cap_typ/27C": 26.1,
                           "ss/cap_wcs/0C": 25.9,
                           "ff/cap_bcs/70C": 26.0},
            "command": "make sim",       # the command that made the figure
            "notes": "...",              # optional
            "wall_time_s": 123.4         # optional
          }
        ]
      }
    }

Corner ids are the spec's: ``<mos>/<cap>/<temp>C`` for the CI short form and
the full set, ``mc<runs>`` for the Monte Carlo sets. ``per_corner`` is required
when the row's gate names a corner set other than ``none``; every key must be a
known corner id, and ``value``/``worst_corner`` must agree with the worst entry
of ``per_corner`` (least margin, as :func:`iftrip.spec.worst` picks it).
Duplicate keys, unknown keys, unknown rows and unit mismatches are errors.

An optional top-level ``listed`` holds misses that a figure other than the row's
own gate found (the low-frequency analysis: the gain row at the THD row's 5 Hz,
a missing DC operating point of the OTA inputs, the noise that leakage alone
adds)::

    "listed": [{"id": "gain_at_5hz", "row": "gain" | null, "kind": "analysis",
                "text": "...", "command": "make lowfreq"}]

Each is printed in the unmet list (so the list is not empty while one stands);
none fails ``--check``: they were never met, and the design change that meets
them turns each into a gate of its own.
"""

from __future__ import annotations

import argparse
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any

from iftrip.spec import SOURCES, Row, Spec, SpecError, load_spec, margin, worst, check_figure

__all__ = ["ResultsError", "Measurement", "load_results", "Report", "compute", "main"]


class ResultsError(ValueError):
    """A results file that is missing, unreadable or garbled."""


@dataclass(frozen=True)
class Measurement:
    row: str
    source: str
    unit: str
    value: Any
    worst_corner: str | None
    per_corner: dict[str, Any] | None
    command: str


def _no_dupes(pairs):
    d = {}
    for k, v in pairs:
        if k in d:
            raise ResultsError(f"duplicate key {k!r}")
        d[k] = v
    return d


def _figure_ok_type(row: Row, v: Any) -> bool:
    """A figure may be a number, null, or (functional rows) a boolean."""
    if v is None:
        return True
    if row.kind == "functional":
        return isinstance(v, bool)
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def load_results(path, spec: Spec) -> dict[str, list[Measurement]]:
    """Read and validate a results file against the spec; raise ResultsError."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: results file not found")
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as e:
        raise ResultsError(f"{path}: cannot read: {e}") from None
    try:
        data = json.loads(text, object_pairs_hook=_no_dupes)
    except ResultsError as e:
        raise ResultsError(f"{path}: {e}") from None
    except ValueError as e:
        raise ResultsError(f"{path}: not valid JSON: {e}") from None

    def fail(where, msg):
        raise ResultsError(f"{path}: {where}: {msg}")

    if not isinstance(data, dict):
        fail("(top)", "expected a JSON object")
    unknown = set(data) - {"schema", "meta", "rows", "listed"}
    if unknown:
        fail("(top)", f"unknown key(s) {', '.join(sorted(unknown))}")
    if "rows" not in data:
        fail("(top)", "missing key rows")
    if "schema" in data and data["schema"] != 1:
        fail("schema", f"unsupported schema {data['schema']!r}; this reader reads 1")
    rows = data["rows"]
    if not isinstance(rows, dict):
        fail("rows", "expected an object of row id to measurements")
    known = spec.known_corner_ids()
    out: dict[str, list[Measurement]] = {}
    for rid, entries in rows.items():
        if rid not in spec.rows:
            fail(f"rows.{rid}", "no such row in the spec")
        row = spec.rows[rid]
        if isinstance(entries, dict):
            entries = [entries]
        if not isinstance(entries, list) or not entries:
            fail(f"rows.{rid}", "expected a measurement object or a non-empty list of them")
        ms = []
        seen_sources = set()
        for i, e in enumerate(entries):
            w = f"rows.{rid}[{i}]"
            if not isinstance(e, dict):
                fail(w, "expected an object")
            req = {"source", "unit", "value", "command"}
            opt = {"worst_corner", "per_corner", "notes", "wall_time_s"}
            if set(e) - req - opt:
                fail(w, f"unknown key(s) {', '.join(sorted(set(e) - req - opt))}")
            if req - set(e):
                fail(w, f"missing key(s) {', '.join(sorted(req - set(e)))}")
            if e["source"] not in SOURCES:
                fail(f"{w}.source", f"{e['source']!r} is not one of {', '.join(SOURCES)}")
            if e["source"] in seen_sources:
                fail(f"{w}.source", f"a second measurement from {e['source']}")
            seen_sources.add(e["source"])
            if e["unit"] != row.unit:
                fail(f"{w}.unit", f"{e['unit']!r} differs from the spec's unit {row.unit!r}")
            if not isinstance(e["command"], str) or not e["command"].strip():
                fail(f"{w}.command", "expected the command that made the figure")
            if not _figure_ok_type(row, e["value"]):
                fail(f"{w}.value", f"not a figure: {e['value']!r}")
            pc = e.get("per_corner")
            wc = e.get("worst_corner")
            needs_corners = row.gate.measured and row.gate.corners != "none"
            if pc is None:
                if needs_corners:
                    fail(w, f"missing per_corner (the spec's gate runs the {row.gate.corners} corners)")
                if wc is not None:
                    fail(f"{w}.worst_corner", "given without per_corner")
            else:
                if not isinstance(pc, dict) or not pc:
                    fail(f"{w}.per_corner", "expected a non-empty object of corner id to figure")
                for k, val in pc.items():
                    if k not in known:
                        fail(f"{w}.per_corner", f"unknown corner id {k!r}")
                    if not _figure_ok_type(row, val):
                        fail(f"{w}.per_corner.{k}", f"not a figure: {val!r}")
                if wc not in pc:
                    fail(f"{w}.worst_corner", f"{wc!r} is not a key of per_corner")
                wk, wv = worst(row, pc)
                if margin(row, pc[wc]) != margin(row, wv):
                    fail(f"{w}.worst_corner", f"{wc!r} ({pc[wc]!r}) is not the worst entry; "
                                              f"{wk!r} ({wv!r}) is")
                if not _same_figure(e["value"], pc[wc]):
                    fail(f"{w}.value", f"{e['value']!r} differs from per_corner[{wc!r}] = {pc[wc]!r}")
            ms.append(Measurement(rid, e["source"], e["unit"], e["value"], wc,
                                  dict(pc) if pc is not None else None, e["command"]))
        out[rid] = ms
    return out


@dataclass(frozen=True)
class Listed:
    id: str
    row: str | None
    kind: str
    text: str
    command: str


def load_listed(path, spec: Spec) -> list[Listed]:
    """The results file's ``listed`` entries: misses found by a figure that is not the
    row's own gate (the low-frequency analysis, the drift cross-check). Each is printed
    in the unmet list; none fails ``--check``. A garbled entry is an error."""
    path = Path(path)
    try:
        data = json.loads(path.read_text(encoding="utf-8"), object_pairs_hook=_no_dupes)
    except (OSError, UnicodeDecodeError, ValueError, ResultsError) as e:
        raise ResultsError(f"{path}: cannot read: {e}") from None
    items = data.get("listed", []) if isinstance(data, dict) else None
    if not isinstance(items, list):
        raise ResultsError(f"{path}: listed: expected a list")
    out, seen = [], set()
    for i, e in enumerate(items):
        w = f"{path}: listed[{i}]"
        keys = {"id", "row", "kind", "text", "command"}
        if not isinstance(e, dict) or set(e) != keys:
            raise ResultsError(f"{w}: expected exactly the keys {', '.join(sorted(keys))}")
        for k in ("id", "kind", "text", "command"):
            if not isinstance(e[k], str) or not e[k].strip():
                raise ResultsError(f"{w}.{k}: expected a non-empty string")
        if e["row"] is not None and e["row"] not in spec.rows:
            raise ResultsError(f"{w}.row: {e['row']!r} is not a row of the spec")
        if e["id"] in seen:
            raise ResultsError(f"{w}.id: {e['id']!r} given twice")
        seen.add(e["id"])
        out.append(Listed(e["id"], e["row"], e["kind"], e["text"], e["command"]))
    return out


def _same_figure(a, b) -> bool:
    if isinstance(a, bool) or isinstance(b, bool) or a is None or b is None:
        return a is b
    return (math.isnan(a) and math.isnan(b)) or a == b


def _fig(row: Row, v) -> str:
    if v is None:
        return "no figure (null)"
    if isinstance(v, bool):
        return "works" if v else "does not work"
    if isinstance(v, float) and math.isnan(v):
        return "NaN"
    return f"{v:g} {row.unit}".rstrip()


def _judge(row: Row, m: Measurement) -> tuple[bool, str]:
    """(met, description) of one measurement over all its corners."""
    figs = dict(m.per_corner) if m.per_corner else {"(single)": m.value}
    misses = [k for k, v in figs.items() if not check_figure(row, v)]
    wk, wv = worst(row, figs)
    at = "" if wk == "(single)" else f" at {wk}"
    if misses:
        count = f" (misses at {len(misses)} of {len(figs)} corners)" if m.per_corner else ""
        return False, (f"missed: {_fig(row, wv)}{at} [{m.source}]{count}; "
                       f"limit {row.limit_text()}; command: {m.command}")
    return True, f"met: worst {_fig(row, wv)}{at} [{m.source}]; limit {row.limit_text()}"


@dataclass
class Report:
    unmet: list[str] = field(default_factory=list)
    met: list[str] = field(default_factory=list)
    stretch_measured: list[str] = field(default_factory=list)
    check_failures: list[str] = field(default_factory=list)
    results_error: str | None = None
    results_missing: bool = False
    n_binding: int = 0


def compute(spec: Spec, results_path) -> Report:
    rep = Report(n_binding=len(spec.binding_rows()))
    results: dict[str, list[Measurement]] = {}
    try:
        results = load_results(results_path, spec)
    except ResultsError as e:
        rep.results_error = str(e)
        rep.results_missing = not Path(results_path).is_file()
        rep.check_failures.append(str(e))
    why_none = (f"results file {results_path} not found" if rep.results_missing
                else "results file unreadable" if rep.results_error else "not in the results file")

    for row in spec.rows.values():
        tag = "binding row" if row.binding else "stretch row"
        head = f"[{tag}] {row.id} ({row.text})"
        ms = {m.source: m for m in results.get(row.id, [])}
        problems: list[str] = []
        if row.gate.measured:
            for src in row.gate.sources:
                if src not in ms:
                    problems.append(f"no result from {src} ({why_none}); measured by: {row.gate.by}")
                    if not rep.results_error:
                        rep.check_failures.append(f"{row.id}: no result from {src} in {results_path}")
                    continue
                need = spec.corner_ids(row.gate.corners)
                have = set(ms[src].per_corner or {})
                lacking = [c for c in need if c not in have]
                if lacking:
                    problems.append(f"no result from {src} at {', '.join(lacking)}")
                    rep.check_failures.append(
                        f"{row.id}: {src} result lacks corner(s) {', '.join(lacking)}")
        judged = [(m, *_judge(row, m)) for m in ms.values()]
        if row.binding:
            for m, ok, desc in judged:
                if not ok:
                    problems.append(desc)
                    rep.check_failures.append(f"{row.id}: {desc}")
            if not row.gate.measured:
                problems.insert(0, f"not built: {row.gate.reason} [planned: {row.gate.planned}]")
            if problems:
                rep.unmet.extend(f"{head}: {p}" for p in problems)
            else:
                rep.met.append(f"{row.id}: " + "; ".join(desc for m, ok, desc in judged))
        else:
            if judged:
                rep.stretch_measured.extend(f"{row.id} ({row.text}): {desc}" for m, ok, desc in judged)
            elif not row.gate.measured:
                rep.unmet.append(f"{head}: not built: {row.gate.reason} [planned: {row.gate.planned}]")
            if problems:
                rep.unmet.extend(f"{head}: {p}" for p in problems)

    listed: list[Listed] = []
    if not rep.results_error:
        try:
            listed = load_listed(results_path, spec)
        except ResultsError as e:
            rep.results_error = str(e)
            rep.check_failures.append(str(e))
    for it in listed:
        if it.row is not None:
            row = spec.rows[it.row]
            tag = "binding row" if row.binding else "stretch row"
            rep.unmet.append(f"[{tag}] {row.id} ({row.text}): {it.text} [{it.kind}; command: {it.command}]")
        else:
            rep.unmet.append(f"[{it.kind}] {it.id}: {it.text} [command: {it.command}]")

    for it in spec.not_built:
        rep.unmet.append(f"[{it.kind}] {it.id}: {it.item} (brief: {it.brief}): "
                         f"not built: {it.reason} [planned: {it.planned}]")
    return rep


def render(rep: Report, spec_path, results_path) -> str:
    lines = []
    if rep.results_error:
        lines.append(f"results: {rep.results_error}")
    if rep.unmet:
        lines.append(f"UNMET LIST ({len(rep.unmet)} items; spec {spec_path}, results {results_path}):")
        lines.extend(f"  {i:3d}. {u}" for i, u in enumerate(rep.unmet, 1))
    else:
        lines.append(f"UNMET LIST: empty (every binding row met and everything built; "
                     f"spec {spec_path}, results {results_path})")
    lines.append(f"binding rows met ({len(rep.met)} of {rep.n_binding}):")
    lines.extend(f"  {m}" for m in rep.met) if rep.met else lines.append("  none")
    lines.append(f"stretch rows measured (printed, gate nothing) ({len(rep.stretch_measured)}):")
    (lines.extend(f"  {m}" for m in rep.stretch_measured) if rep.stretch_measured
     else lines.append("  none"))
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m iftrip.unmet", description=__doc__.split("\n")[0])
    ap.add_argument("--spec", required=True, help="the spec file (spec/amplifier.yaml)")
    ap.add_argument("--results", required=True, help="the benches' results JSON")
    ap.add_argument("--check", action="store_true",
                    help="exit 1 if a binding row in the results misses its limit, or a "
                         "measured row's result is missing, or the results file is bad")
    a = ap.parse_args(argv)
    try:
        spec = load_spec(a.spec)
    except SpecError as e:
        print(f"unmet: spec error: {e}", file=sys.stderr)
        return 2
    rep = compute(spec, a.results)
    print(render(rep, a.spec, a.results))
    if a.check:
        if rep.check_failures:
            print(f"CHECK FAILED ({len(rep.check_failures)}):")
            for f in rep.check_failures:
                print(f"  {f}")
            return 1
        print("CHECK PASSED: every measured row has its results, and every binding row "
              "in the results meets its limit at every corner")
        return 0
    if rep.results_error and not rep.results_missing:
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
