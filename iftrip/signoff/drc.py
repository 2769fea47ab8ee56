"""DRC gate: the kit's KLayout deck, default rule set plus antenna, density not run.

Command run (flags as printed by the kit's ``run_drc.py --help``)::

    $PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py \\
        --path=X.gds --run_dir=DIR --topcell=TOP --antenna --no_density \\
        --mp=1 --density_thr=1

``--mp=1`` keeps the single-process flow (main, antenna and the extra
"maximal" rules one after another, then one merged report) and
``--density_thr=1`` sets the KLayout thread count of every deck (the script
passes it to all decks as ``threads``; its default is the machine's CPU count).

Density (AFil, GFil, M1.j ... TM2.c) is not run: it is a chip-level rule set and
the kit's filler only fills inside a seal ring; it belongs to a finished tile.
The result says so in ``not_run``.

The verdict passes only when all of these hold:
  * the run record exists, the tool did not time out, exit code is 0 or 1;
  * exactly one report ``<gds stem>_<top>_full.lyrdb`` (and no other .lyrdb),
    readable by klayout.rdb, for the expected top cell, holding the expected
    categories (antenna and main rules), with items per category summing to
    the database total;
  * the three table logs (main, antenna, sg13g2_maximal) exist and the main and
    maximal logs end their run with a "completed in" line;
  * exactly one runner log ``drc_run_*.log`` that shows each of the three
    tables started and completed, no density table, and ends with the
    "Total DRC Run time" line; it holds either the "Check Passed" line or a
    ``Violated rules are : {...}`` line whose set equals the categories that
    hold items;
  * exit code 0 with the pass line and zero items, or exit code 1 with
    violations (which fails the gate);
  * zero items in total;
  * the layout gave the deck something to check (zero items found in nothing is
    no pass). Read with klayout.db, independently of the deck: under the top
    cell (every level of the hierarchy, flat) at least one shape other than a
    text lies on a polygon layer of the main deck (the layers are the rule
    files' ``get_polygons(L, D)`` and ``labels(L, D)`` definitions, read from
    the kit at run time), and no shape
    other than a text lies on a layer that no table reads (such geometry would
    go unchecked; texts carry no geometry and are recorded, not judged);
  * the deck's own count agrees: the main and antenna table logs each hold one
    "Total no. of polygons in the design is N" line, N equal to the shapes
    that klayout.db counts on the layers that table defines (non-text shapes
    on its polygon layers, texts on its label layers), and N > 0.
"""
from __future__ import annotations

import argparse
import ast
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from ._common import (verdict_line, KIT, SignoffError, fresh_dir, kit_root, print_result, python_exe,
                      read_record, run_tool, tool_env)

TABLES = ("main", "antenna", "sg13g2_maximal")
REQUIRED_CATEGORIES = ("M1.b", "Cnt.a", "Ant.a")
NOT_RUN = {"density": "chip-level rule set (AFil, GFil, M1.j ... TM2.c); the kit's filler "
                      "only fills inside a seal ring, so density is checked on a finished tile, "
                      "not on this block"}
TIMEOUT_S = 1800
#: The kit's rule files that define the layers each logging table reads (main: the
#: deck's layers_def.drc, which ihp-sg13g2.drc includes; antenna: its own definitions).
DECK_LAYER_FILES = {"main": "rule_decks/layers_def.drc", "antenna": "rule_decks/antenna.drc"}
_LAYER_DEF = re.compile(r"\b(get_polygons|labels)\((\d+),\s*(\d+)\)")
_DECK_COUNT = re.compile(r"Total no\. of polygons in the design is (\S+)")


@dataclass
class DrcResult:
    passed: bool
    gds: str
    topcell: str
    run_dir: str
    exit_code: int | None = None
    seconds: float | None = None
    total_items: int | None = None
    items_per_category: dict[str, int] = field(default_factory=dict)
    violated_rules_logged: list[str] | None = None
    reports: list[str] = field(default_factory=list)
    tables_run: list[str] = field(default_factory=list)
    not_run: dict[str, str] = field(default_factory=lambda: dict(NOT_RUN))
    # what the layout gave the deck (klayout.db, flat under the top cell): shapes per
    # "layer/datatype" on layers the main deck reads, non-text shapes on layers no table
    # reads, and per logging table the count expected from the layout and the deck's own
    shapes_read: dict[str, int] = field(default_factory=dict)
    shapes_unread: dict[str, int] = field(default_factory=dict)
    deck_polygons: dict[str, dict] = field(default_factory=dict)
    errors: list[str] = field(default_factory=list)


def _top_cell_of(gds: Path) -> str:
    import klayout.db as kdb
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except Exception as exc:  # klayout raises RuntimeError on unreadable files
        raise SignoffError(f"cannot read {gds}: {exc}") from exc
    tops = [c.name for c in ly.top_cells()]
    if len(tops) != 1:
        raise SignoffError(f"{gds} has {len(tops)} top cells ({tops}): give topcell")
    return tops[0]


def deck_layers(kit: str = KIT) -> dict[str, dict[str, set]]:
    """Per logging table, the (layer, datatype) pairs its rule file defines as polygon
    layers and as label layers. A rule file that is missing or defines none fails."""
    drc_dir = kit_root(kit) / "libs.tech/klayout/tech/drc"
    out = {}
    for table, rel in DECK_LAYER_FILES.items():
        path = drc_dir / rel
        try:
            text = path.read_text(errors="replace")
        except OSError as exc:
            raise SignoffError(f"kit rule file {path} unreadable: {exc}") from exc
        poly, lab = set(), set()
        for fn, layer, dt in _LAYER_DEF.findall(text):
            (poly if fn == "get_polygons" else lab).add((int(layer), int(dt)))
        if not poly:
            raise SignoffError(f"kit rule file {path}: no layer definitions found")
        out[table] = {"polygons": poly, "labels": lab}
    return out


def layout_shapes(gds, topcell: str) -> dict[tuple[int, int], tuple[int, int]]:
    """Flat under ``topcell``: (non-text shapes, texts) per (layer, datatype)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except Exception as exc:
        raise SignoffError(f"cannot read {gds}: {exc}") from exc
    top = ly.cell(topcell)
    if top is None:
        raise SignoffError(f"top cell {topcell!r} not in {Path(gds).name}")
    counts = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        n_shapes = n_texts = 0
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            if it.shape().is_text():
                n_texts += 1
            else:
                n_shapes += 1
            it.next()
        if n_shapes or n_texts:
            key = (info.layer, info.datatype)
            a, b = counts.get(key, (0, 0))
            counts[key] = (a + n_shapes, b + n_texts)
    return counts


def _key(ld) -> str:
    return f"{ld[0]}/{ld[1]}"


def check_input(res: DrcResult, gds, topcell: str, kit: str = KIT) -> dict[str, int]:
    """What the layout gives the deck (see the module text). Fills ``res.shapes_read`` and
    ``res.shapes_unread``, appends to ``res.errors``; returns per logging table the count
    of shapes it should log."""
    layers = deck_layers(kit)
    counts = layout_shapes(gds, topcell)
    main = layers["main"]
    read_any = set().union(*(t["polygons"] | t["labels"] for t in layers.values()))
    res.shapes_read = {_key(k): (n if k in main["polygons"] else 0) + (t if k in main["labels"] else 0)
                       for k, (n, t) in sorted(counts.items())
                       if (k in main["polygons"] and n) or (k in main["labels"] and t)}
    res.shapes_unread = {_key(k): n for k, (n, _t) in sorted(counts.items()) if n and k not in read_any}
    if not any(n for k, (n, _t) in counts.items() if k in main["polygons"]):
        res.errors.append(f"top cell {topcell} holds no shape on a polygon layer the deck reads "
                          f"({sum(n + t for n, t in counts.values())} shapes in all): nothing was checked")
    if res.shapes_unread:
        res.errors.append(f"shapes on layers that no DRC table reads, left unchecked: {res.shapes_unread}")
    return {table: sum((n if k in t["polygons"] else 0) + (tx if k in t["labels"] else 0)
                       for k, (n, tx) in counts.items())
            for table, t in layers.items()}


def deck_counts(res: DrcResult, run_dir: Path, stem: str, expected: dict[str, int]) -> None:
    """The deck's own "Total no. of polygons" line of each logging table against the
    layout's count (appends to ``res.errors``)."""
    for table, want in expected.items():
        log = run_dir / f"{stem}_{table}.log"
        if not log.is_file():
            continue                                   # reported as a missing table log
        found = _DECK_COUNT.findall(log.read_text(errors="replace"))
        entry = {"expected": want, "logged": None}
        res.deck_polygons[table] = entry
        if len(found) != 1:
            res.errors.append(f"table log {log.name}: {len(found)} 'Total no. of polygons' lines, expected one")
            continue
        try:
            n = int(found[0])
        except ValueError:
            res.errors.append(f"table log {log.name}: cannot parse the polygon count {found[0]!r}")
            continue
        entry["logged"] = n
        if n <= 0:
            res.errors.append(f"table {table}: the deck read {n} polygons: nothing was checked")
        elif n != want:
            res.errors.append(f"table {table}: the deck read {n} polygons, the layout holds {want} "
                              "on the layers it defines")


def run_drc(gds, run_dir, topcell: str | None = None, kit: str = KIT,
            timeout: float = TIMEOUT_S) -> DrcResult:
    """Run the kit's DRC (default rules + antenna, no density) on ``gds`` into the
    empty folder ``run_dir`` and return the parsed, strict result."""
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    res = DrcResult(False, str(gds), topcell or "", str(run_dir))
    try:
        root = kit_root(kit)
        script = root / "libs.tech/klayout/tech/drc/run_drc.py"
        if not script.is_file():
            raise SignoffError(f"kit DRC script missing: {script}")
        if not gds.is_file():
            raise SignoffError(f"layout {gds} not found")
        if topcell is None:
            topcell = _top_cell_of(gds)
        res.topcell = topcell
        check_input(res, gds, topcell, kit)
        if res.errors:                 # nothing (or not all) for the deck to check: no run
            return res
        fresh_dir(run_dir)
        cmd = [python_exe(), str(script), f"--path={gds}", f"--run_dir={run_dir}",
               f"--topcell={topcell}", "--antenna", "--no_density", "--mp=1", "--density_thr=1"]
        run_tool("drc", cmd, run_dir, timeout, env=tool_env(kit))
    except SignoffError as exc:
        res.errors.append(str(exc))
        return res
    return parse_drc_run(run_dir, gds, topcell, kit)


def _read_lyrdb(path: Path):
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("drc")
    try:
        db.load(str(path))
    except Exception as exc:
        raise SignoffError(f"cannot read report {path.name}: {exc}") from exc
    return db


def _count_items(db) -> tuple[int, dict[str, int], set[str]]:
    """Total items and items per category path (sub-categories included)."""
    names: dict[int, str] = {}

    def visit(cat, prefix):
        name = f"{prefix}{cat.name()}"
        names[cat.rdb_id()] = name
        for sub in cat.each_sub_category():
            visit(sub, name + ".")

    for cat in db.each_category():
        visit(cat, "")
    per: dict[str, int] = {n: 0 for n in names.values()}
    n_items = 0
    for item in db.each_item():
        n_items += 1
        cid = item.category_id()
        if cid not in names:
            raise SignoffError(f"report item in unknown category id {cid}")
        per[names[cid]] += 1
    return n_items, per, set(names.values())


def parse_drc_run(run_dir, gds, topcell: str, kit: str = KIT) -> DrcResult:
    """Parse a finished DRC run folder strictly (see the module text for the terms)."""
    run_dir = Path(run_dir)
    gds = Path(gds)
    res = DrcResult(False, str(gds), topcell, str(run_dir))
    errs = res.errors
    try:
        expected = check_input(res, gds, topcell, kit)
        deck_counts(res, run_dir, f"{gds.stem}_{topcell}", expected)
        rec = read_record(run_dir, "drc")
        res.exit_code, res.seconds = rec["exit_code"], rec["seconds"]
        if res.exit_code not in (0, 1):
            errs.append(f"run_drc.py exit code {res.exit_code} is neither 0 (clean) nor 1 (violations)")

        stem = f"{gds.stem}_{topcell}"
        expected_report = run_dir / f"{stem}_full.lyrdb"
        reports = sorted(run_dir.glob("*.lyrdb"))
        res.reports = [p.name for p in reports]
        if not expected_report.is_file():
            raise SignoffError(f"report {expected_report.name} missing (found: {res.reports or 'none'})")
        if len(reports) != 1:
            errs.append(f"expected one merged report, found {res.reports}")

        total = 0
        per: dict[str, int] = {}
        for rpt in reports:
            db = _read_lyrdb(rpt)
            if db.top_cell_name != topcell:
                errs.append(f"{rpt.name}: top cell {db.top_cell_name!r}, expected {topcell!r}")
            n, counts, cats = _count_items(db)
            if n != db.num_items():
                errs.append(f"{rpt.name}: {n} items read but the database says {db.num_items()}")
            if not cats:
                errs.append(f"{rpt.name}: no rule categories (empty or truncated report)")
            missing = [c for c in REQUIRED_CATEGORIES if c not in cats]
            if missing:
                errs.append(f"{rpt.name}: rule categories {missing} absent (a rule table did not run)")
            total += n
            for k, v in counts.items():
                per[k] = per.get(k, 0) + v
        res.total_items = total
        res.items_per_category = {k: v for k, v in sorted(per.items()) if v}
        violated = {k for k, v in per.items() if v}

        for t in TABLES:
            if not (run_dir / f"{stem}_{t}.log").is_file():
                errs.append(f"table log {stem}_{t}.log missing")
        for t in ("main", "sg13g2_maximal"):
            p = run_dir / f"{stem}_{t}.log"
            if p.is_file() and "completed in" not in p.read_text(errors="replace"):
                errs.append(f"table log {p.name} has no 'completed in' line (truncated run)")
        if (run_dir / f"{stem}_density.log").exists():
            errs.append("a density table ran although --no_density was given")

        logs = sorted(run_dir.glob("drc_run_*.log"))
        if len(logs) != 1:
            raise SignoffError(f"expected one runner log drc_run_*.log, found {[p.name for p in logs]}")
        lines = [ln.rstrip() for ln in logs[0].read_text(errors="replace").splitlines() if ln.strip()]
        if not lines or "Total DRC Run time" not in lines[-1]:
            errs.append(f"runner log {logs[0].name} does not end with the 'Total DRC Run time' line")
        text = "\n".join(lines)
        for t in TABLES:
            if not re.search(rf"Running IHP-SG13G2 {t} checks", text):
                errs.append(f"runner log: table {t} was not started")
        for label in ("Antenna", "Sg13g2_maximal"):
            if f"Completed running {label} checks." not in text:
                errs.append(f"runner log: no 'Completed running {label} checks.' line")
        res.tables_run = [t for t in TABLES if f"Running IHP-SG13G2 {t} checks" in text]
        if "Running IHP-SG13G2 density checks" in text:
            errs.append("runner log: density ran although --no_density was given")

        passed_lines = [ln for ln in lines if "KLayout DRC Check Passed" in ln]
        viol_lines = [ln for ln in lines if "Violated rules are :" in ln]
        if passed_lines and viol_lines:
            errs.append("runner log holds both the pass line and a 'Violated rules' line")
        elif not passed_lines and not viol_lines:
            errs.append("runner log holds neither the pass line nor a 'Violated rules' line")
        if len(viol_lines) > 1:
            errs.append("runner log holds more than one 'Violated rules' line")
        if viol_lines:
            raw = viol_lines[-1].split("Violated rules are :", 1)[1].strip()
            try:
                logged = ast.literal_eval(raw)
                if not isinstance(logged, set):
                    raise ValueError("not a set")
            except (ValueError, SyntaxError) as exc:
                raise SignoffError(f"cannot parse 'Violated rules' line {raw!r}: {exc}") from exc
            res.violated_rules_logged = sorted(logged)
            if set(logged) != violated:
                errs.append(f"logged violated rules {sorted(logged)} differ from report "
                            f"categories with items {sorted(violated)}")
            if res.exit_code != 1:
                errs.append(f"violations logged but exit code {res.exit_code}")
        if passed_lines:
            if total != 0:
                errs.append(f"pass line logged but the report holds {total} items")
            if res.exit_code != 0:
                errs.append(f"pass line logged but exit code {res.exit_code}")
        if res.exit_code == 0 and total != 0:
            errs.append(f"exit code 0 but {total} items in the report")

        if total != 0:
            errs.append(f"{total} DRC violations: {res.items_per_category}")
    except SignoffError as exc:
        errs.append(str(exc))
    except OSError as exc:
        errs.append(f"cannot read run output: {exc}")
    res.passed = not errs and res.total_items == 0 and res.exit_code == 0
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m iftrip.signoff.drc",
                                 description="Kit DRC (default rules + antenna; density not run) as a strict gate")
    ap.add_argument("gds")
    ap.add_argument("run_dir", help="new or empty folder for this run")
    ap.add_argument("--topcell")
    ap.add_argument("--kit", default=KIT)
    args = ap.parse_args(argv)
    t0 = time.monotonic()
    res = run_drc(args.gds, args.run_dir, args.topcell, kit=args.kit)
    print_result(res)
    verdict_line("drc", res.passed, t0)
    return 0 if res.passed else 1


if __name__ == "__main__":
    sys.exit(main())
