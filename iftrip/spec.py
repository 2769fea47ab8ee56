"""The specification as data: load, validate and judge against spec/amplifier.yaml.

The file holds the Amplifier brief's whole specification table (section
"Requirements, by priority", item 3). This module reads it strictly: a
malformed or incomplete file raises :class:`SpecError` whose message names
the file and the field (``rows.gain.tolerance``, ``corners.pairs[1].cap``).
Loading writes nothing.

Keys (every level is closed: an unknown key is an error)::

    schema: 1
    source:      {document: str, section: str}
    block:       {name: str, kit: str, pins: [str, ...], supply_v: num,
                  load_pf_each_output: num}
    rows:        {<row id>: row, ...}   # exactly the ten ids of ROW_CLASSES
      row:       text: str               # the brief's wording, verbatim
                 class: binding | stretch
                 quantity: str
                 unit: one of UNITS
                 kind: min | max | window | functional
                 limit: num               # kind min and max only
                 nominal: num             # kind window only
                 tolerance: num > 0       # kind window only
                 conditions: {supply_v, load_pf_each_output, output_mvpp_diff,
                              frequency_hz, band_hz: [lo, hi], statistic,
                              method}     # any subset
                 gate: {status: measured, by: str,
                        sources: [schematic | extracted | layout, ...],
                        corners: ci_short | full | mc | none}
                    or {status: not_built, reason: str, planned: str}
    corners:     {mos_lib, cap_lib: str, mos: [str], cap: [str],
                  temperatures_c: [num],
                  pairs: [{mos, cap, why}],           # full set = pairs x temps
                  ci_short: [{name, mos, cap, temp_c, why}]}
    monte_carlo: {ci: mc, full: mc}
      mc:        {runs: int > 0, seed: int, mos, cap, temp_c: num,
                  mismatch: bool, make_target: str (full only)}
    not_built:   [{id, kind, item, brief, reason, planned}, ...]

A corner's id is ``<mos>/<cap>/<temp>C``, e.g. ``tt/cap_typ/27C``; the
Monte Carlo sets have ids ``mc<runs>`` (``mc40``, ``mc300``).

Judging: :func:`check_figure` says whether one figure meets a row; a missing,
non-numeric or NaN figure fails. :func:`worst` picks the figure with the least
margin from a set of figures keyed by corner.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any, Mapping

import yaml

__all__ = [
    "SpecError", "Spec", "Row", "Gate", "Corner", "MonteCarlo", "NotBuilt",
    "load_spec", "spec_from_data", "check_figure", "worst", "margin", "ROW_CLASSES",
]

#: The rows of the brief's table and their class. A spec file must hold
#: exactly these: every row of the table stays (Amplifier brief, CI paragraph).
ROW_CLASSES = {
    "gain": "binding",
    "bandwidth": "binding",
    "power": "binding",
    "offset": "binding",
    "thd": "binding",
    "area": "binding",
    "cmrr": "stretch",
    "psrr": "stretch",
    "operation_0v4": "stretch",
    "noise": "stretch",
}
KINDS = ("min", "max", "window", "functional")
CLASSES = ("binding", "stretch")
UNITS = ("dB", "Hz", "nW", "mV", "%", "mm2", "uVrms", "")
SOURCES = ("schematic", "extracted", "layout")
GATE_CORNERS = ("ci_short", "full", "mc", "none")
CONDITION_KEYS = ("supply_v", "load_pf_each_output", "output_mvpp_diff",
                  "frequency_hz", "band_hz", "statistic", "method")
NOT_BUILT_KINDS = ("cell", "bench", "test", "function", "analysis", "layout",
                   "view", "fault", "report", "release")


class SpecError(ValueError):
    """A spec file that cannot be used: unreadable, malformed or incomplete."""


# --------------------------------------------------------------------------
# data classes


@dataclass(frozen=True)
class Gate:
    status: str                      # "measured" | "not_built"
    by: str | None = None
    sources: tuple[str, ...] = ()
    corners: str | None = None
    reason: str | None = None
    planned: str | None = None

    @property
    def measured(self) -> bool:
        return self.status == "measured"


@dataclass(frozen=True)
class Row:
    id: str
    text: str
    cls: str
    quantity: str
    unit: str
    kind: str
    limit: float | None
    nominal: float | None
    tolerance: float | None
    conditions: Mapping[str, Any]
    gate: Gate

    @property
    def binding(self) -> bool:
        return self.cls == "binding"

    @property
    def lower(self) -> float | None:
        """Least passing value, or None if the row has no lower limit."""
        if self.kind == "min":
            return self.limit
        if self.kind == "window":
            return self.nominal - self.tolerance
        return None

    @property
    def upper(self) -> float | None:
        """Greatest passing value, or None if the row has no upper limit."""
        if self.kind == "max":
            return self.limit
        if self.kind == "window":
            return self.nominal + self.tolerance
        return None

    def limit_text(self) -> str:
        u = f" {self.unit}" if self.unit else ""
        if self.kind == "min":
            return f">= {_fmt(self.limit)}{u}"
        if self.kind == "max":
            return f"<= {_fmt(self.limit)}{u}"
        if self.kind == "window":
            return f"{_fmt(self.nominal)}{u} +/-{_fmt(self.tolerance)}{u}"
        return "works (true)"


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    cap: str
    temp_c: float
    why: str = ""

    @property
    def id(self) -> str:
        return f"{self.mos}/{self.cap}/{_fmt(self.temp_c)}C"


@dataclass(frozen=True)
class MonteCarlo:
    runs: int
    seed: int
    mos: str
    cap: str
    temp_c: float
    mismatch: bool
    make_target: str | None = None

    @property
    def id(self) -> str:
        return f"mc{self.runs}"


@dataclass(frozen=True)
class NotBuilt:
    id: str
    kind: str
    item: str
    brief: str
    reason: str
    planned: str


@dataclass(frozen=True)
class Spec:
    path: Path
    source: Mapping[str, str]
    block: Mapping[str, Any]
    rows: Mapping[str, Row]
    mos_lib: str
    cap_lib: str
    mos: tuple[str, ...]
    cap: tuple[str, ...]
    temperatures_c: tuple[float, ...]
    pairs: tuple[Corner, ...]          # temp_c unset (nan): combine with temps
    ci_short: tuple[Corner, ...]
    mc_ci: MonteCarlo
    mc_full: MonteCarlo
    not_built: tuple[NotBuilt, ...] = field(default=())

    # rows --------------------------------------------------------------
    def row(self, row_id: str) -> Row:
        try:
            return self.rows[row_id]
        except KeyError:
            raise SpecError(f"{self.path}: rows: no row named {row_id!r}") from None

    def binding_rows(self) -> list[Row]:
        return [r for r in self.rows.values() if r.cls == "binding"]

    def stretch_rows(self) -> list[Row]:
        return [r for r in self.rows.values() if r.cls == "stretch"]

    # corners -----------------------------------------------------------
    def full_corners(self) -> list[Corner]:
        """The full set: every MOS/CAP pair at every temperature."""
        out = []
        for p in self.pairs:
            for t in self.temperatures_c:
                out.append(Corner(f"{p.mos}_{p.cap}_{_fmt(t)}C", p.mos, p.cap, t, p.why))
        return out

    def ci_corners(self) -> list[Corner]:
        """The CI short form: typical plus the extreme corners."""
        return list(self.ci_short)

    def corner_ids(self, which: str) -> list[str]:
        """Corner ids for a gate's ``corners`` field."""
        if which == "ci_short":
            return [c.id for c in self.ci_short]
        if which == "full":
            return [c.id for c in self.full_corners()]
        if which == "mc":
            return [self.mc_ci.id]
        if which == "none":
            return []
        raise SpecError(f"{self.path}: unknown corner set {which!r}")

    def known_corner_ids(self) -> set[str]:
        return ({c.id for c in self.ci_short} | {c.id for c in self.full_corners()}
                | {self.mc_ci.id, self.mc_full.id})


# --------------------------------------------------------------------------
# judging


def _is_number(v: Any) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def margin(row: Row, value: Any) -> float:
    """Signed distance of ``value`` inside the row's limit (negative = miss).

    A missing, non-numeric or NaN figure gives -inf. For a functional row,
    True gives +inf and anything else -inf. The margin of a window row is the
    distance to the nearer edge.
    """
    if row.kind == "functional":
        return math.inf if value is True else -math.inf
    if not _is_number(value) or not math.isfinite(value):
        return -math.inf
    if row.kind == "min":
        return value - row.limit
    if row.kind == "max":
        return row.limit - value
    if row.kind == "window":
        return row.tolerance - abs(value - row.nominal)
    raise SpecError(f"row {row.id}: unknown kind {row.kind!r}")


def check_figure(row: Row, value: Any) -> bool:
    """True when ``value`` meets the row's limit; a missing or NaN figure fails.

    Limits are inclusive and compared without any tolerance: for the gain
    row 24.5 and 27.5 dB pass, 24.49 and 27.51 dB fail.
    """
    if row.kind == "functional":
        return value is True
    if not _is_number(value) or not math.isfinite(value):
        return False
    lo, hi = row.lower, row.upper
    if lo is not None and value < lo:
        return False
    if hi is not None and value > hi:
        return False
    return True


def worst(row: Row, figures: Mapping[str, Any]) -> tuple[str, Any]:
    """The (key, figure) with the least margin: least for a min row,
    greatest for a max row, farthest from nominal for a window row, a
    non-True for a functional row; a missing or NaN figure is worst of all.
    Ties keep the first in order."""
    if not figures:
        raise ValueError(f"row {row.id}: no figures to judge")
    best_key = None
    best_m = math.inf
    for k, v in figures.items():
        m = margin(row, v)
        if best_key is None or m < best_m:
            best_key, best_m = k, m
    return best_key, figures[best_key]


def _fmt(x: float | None) -> str:
    if x is None:
        return "-"
    if isinstance(x, float) and x.is_integer():
        return str(int(x))
    return f"{x:g}"


# --------------------------------------------------------------------------
# strict YAML


_BaseLoader = getattr(yaml, "CSafeLoader", yaml.SafeLoader)


class _StrictLoader(_BaseLoader):
    """Safe loader that refuses duplicate keys (PyYAML keeps the last one)."""


def _construct_mapping(loader: _StrictLoader, node: yaml.MappingNode, deep: bool = False):
    seen = set()
    for key_node, _ in node.value:
        key = loader.construct_object(key_node, deep=deep)
        if key in seen:
            raise yaml.constructor.ConstructorError(
                None, None, f"duplicate key {key!r}", key_node.start_mark)
        seen.add(key)
    return loader.construct_mapping(node, deep=deep)


_StrictLoader.add_constructor(
    "tag:yaml.org,2002:map", _construct_mapping)   # YAML mapping tag


class _V:
    """Field checker bound to one file; every error names the file and field."""

    def __init__(self, path: Path):
        self.path = path

    def fail(self, where: str, msg: str):
        raise SpecError(f"{self.path}: {where}: {msg}")

    def mapping(self, obj, where, required, optional=()):
        if not isinstance(obj, dict):
            self.fail(where, f"expected a mapping, got {type(obj).__name__}")
        for k in obj:
            if not isinstance(k, str):
                self.fail(where, f"key {k!r} is not a string")
        unknown = sorted(set(obj) - set(required) - set(optional))
        if unknown:
            self.fail(where, f"unknown key(s) {', '.join(unknown)}")
        missing = [k for k in required if k not in obj]
        if missing:
            self.fail(where, f"missing key(s) {', '.join(missing)}")
        return obj

    def string(self, obj, where, allow_empty=False):
        if not isinstance(obj, str):
            self.fail(where, f"expected a string, got {type(obj).__name__} {obj!r}")
        if not allow_empty and not obj.strip():
            self.fail(where, "empty string")
        return obj

    def number(self, obj, where):
        if not _is_number(obj):
            self.fail(where, f"expected a number, got {type(obj).__name__} {obj!r}")
        if not math.isfinite(obj):
            self.fail(where, f"expected a finite number, got {obj!r}")
        return obj

    def integer(self, obj, where, minimum=None):
        if not isinstance(obj, int) or isinstance(obj, bool):
            self.fail(where, f"expected an integer, got {type(obj).__name__} {obj!r}")
        if minimum is not None and obj < minimum:
            self.fail(where, f"must be >= {minimum}, got {obj}")
        return obj

    def boolean(self, obj, where):
        if not isinstance(obj, bool):
            self.fail(where, f"expected true or false, got {obj!r}")
        return obj

    def choice(self, obj, where, choices):
        if obj not in choices:
            self.fail(where, f"{obj!r} is not one of {', '.join(map(repr, choices))}")
        return obj

    def str_list(self, obj, where, nonempty=True):
        if not isinstance(obj, list):
            self.fail(where, f"expected a list, got {type(obj).__name__}")
        if nonempty and not obj:
            self.fail(where, "empty list")
        for i, v in enumerate(obj):
            self.string(v, f"{where}[{i}]")
        if len(set(obj)) != len(obj):
            self.fail(where, "repeated entries")
        return tuple(obj)

    def num_list(self, obj, where):
        if not isinstance(obj, list) or not obj:
            self.fail(where, "expected a non-empty list of numbers")
        for i, v in enumerate(obj):
            self.number(v, f"{where}[{i}]")
        if len(set(obj)) != len(obj):
            self.fail(where, "repeated entries")
        return tuple(obj)


def _row(v: _V, rid: str, obj) -> Row:
    w = f"rows.{rid}"
    v.mapping(obj, w, ("text", "class", "quantity", "unit", "kind", "conditions", "gate"),
              ("limit", "nominal", "tolerance"))
    text = v.string(obj["text"], f"{w}.text")
    cls = v.choice(obj["class"], f"{w}.class", CLASSES)
    if cls != ROW_CLASSES[rid]:
        v.fail(f"{w}.class", f"the brief's table has {rid} as a {ROW_CLASSES[rid]} row, not {cls}")
    quantity = v.string(obj["quantity"], f"{w}.quantity")
    unit = v.string(obj["unit"], f"{w}.unit", allow_empty=True)
    v.choice(unit, f"{w}.unit", UNITS)
    kind = v.choice(obj["kind"], f"{w}.kind", KINDS)
    limit = nominal = tolerance = None
    present = {k for k in ("limit", "nominal", "tolerance") if k in obj}
    need = {"min": {"limit"}, "max": {"limit"}, "window": {"nominal", "tolerance"},
            "functional": set()}[kind]
    if present != need:
        v.fail(w, f"kind {kind} needs exactly {sorted(need) or 'no limit keys'}, has {sorted(present)}")
    if "limit" in need:
        limit = v.number(obj["limit"], f"{w}.limit")
    if kind == "window":
        nominal = v.number(obj["nominal"], f"{w}.nominal")
        tolerance = v.number(obj["tolerance"], f"{w}.tolerance")
        if tolerance <= 0:
            v.fail(f"{w}.tolerance", f"must be > 0, got {tolerance}")
    if kind == "functional" and unit != "":
        v.fail(f"{w}.unit", "a functional row has no unit (use \"\")")
    if kind != "functional" and unit == "":
        v.fail(f"{w}.unit", "empty unit")
    cond = v.mapping(obj["conditions"], f"{w}.conditions", (), CONDITION_KEYS)
    for k in ("supply_v", "load_pf_each_output", "output_mvpp_diff", "frequency_hz"):
        if k in cond:
            v.number(cond[k], f"{w}.conditions.{k}")
            if cond[k] <= 0:
                v.fail(f"{w}.conditions.{k}", f"must be > 0, got {cond[k]}")
    if "band_hz" in cond:
        band = v.num_list(cond["band_hz"], f"{w}.conditions.band_hz")
        if len(band) != 2 or not 0 < band[0] < band[1]:
            v.fail(f"{w}.conditions.band_hz", f"expected [low, high] with 0 < low < high, got {list(band)}")
    for k in ("statistic", "method"):
        if k in cond:
            v.string(cond[k], f"{w}.conditions.{k}")
    g = obj["gate"]
    gw = f"{w}.gate"
    if not isinstance(g, dict):
        v.fail(gw, "expected a mapping")
    if "status" not in g:
        v.fail(gw, "missing key(s) status")
    status = v.choice(g.get("status"), f"{gw}.status", ("measured", "not_built"))
    if status == "measured":
        v.mapping(g, gw, ("status", "by", "sources", "corners"))
        sources = v.str_list(g["sources"], f"{gw}.sources")
        for i, s in enumerate(sources):
            v.choice(s, f"{gw}.sources[{i}]", SOURCES)
        gate = Gate(status, by=v.string(g["by"], f"{gw}.by"), sources=sources,
                    corners=v.choice(g["corners"], f"{gw}.corners", GATE_CORNERS))
    else:
        v.mapping(g, gw, ("status", "reason", "planned"))
        gate = Gate(status, reason=v.string(g["reason"], f"{gw}.reason"),
                    planned=v.string(g["planned"], f"{gw}.planned"))
    return Row(rid, text, cls, quantity, unit, kind, limit, nominal, tolerance,
               dict(cond), gate)


def _mc(v: _V, obj, where, mos, cap, full: bool) -> MonteCarlo:
    req = ("runs", "seed", "mos", "cap", "temp_c", "mismatch") + (("make_target",) if full else ())
    v.mapping(obj, where, req)
    return MonteCarlo(
        runs=v.integer(obj["runs"], f"{where}.runs", minimum=1),
        seed=v.integer(obj["seed"], f"{where}.seed", minimum=0),
        mos=v.choice(obj["mos"], f"{where}.mos", mos),
        cap=v.choice(obj["cap"], f"{where}.cap", cap),
        temp_c=v.number(obj["temp_c"], f"{where}.temp_c"),
        mismatch=v.boolean(obj["mismatch"], f"{where}.mismatch"),
        make_target=v.string(obj["make_target"], f"{where}.make_target") if full else None,
    )


def load_spec(path) -> Spec:
    """Read and validate a spec file; raise SpecError naming file and field."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as e:
        raise SpecError(f"{path}: cannot read: {e}") from None
    try:
        data = yaml.load(text, Loader=_StrictLoader)
    except yaml.YAMLError as e:
        raise SpecError(f"{path}: not valid YAML: {e}") from None
    return spec_from_data(data, path)


def spec_from_data(data: Any, path) -> Spec:
    """Validate already-parsed spec data; errors name ``path`` and the field."""
    path = Path(path)
    v = _V(path)
    v.mapping(data, "(top)", ("schema", "source", "block", "rows", "corners", "monte_carlo",
                              "not_built"))
    if v.integer(data["schema"], "schema") != 1:
        v.fail("schema", f"unsupported schema {data['schema']}; this loader reads 1")
    src = v.mapping(data["source"], "source", ("document", "section"))
    v.string(src["document"], "source.document")
    v.string(src["section"], "source.section")

    blk = v.mapping(data["block"], "block", ("name", "kit", "pins", "supply_v",
                                             "load_pf_each_output"))
    v.string(blk["name"], "block.name")
    v.string(blk["kit"], "block.kit")
    pins = v.str_list(blk["pins"], "block.pins")
    v.number(blk["supply_v"], "block.supply_v")
    v.number(blk["load_pf_each_output"], "block.load_pf_each_output")
    for k in ("supply_v", "load_pf_each_output"):
        if blk[k] <= 0:
            v.fail(f"block.{k}", f"must be > 0, got {blk[k]}")
    block = dict(blk, pins=pins)

    rows_obj = data["rows"]
    if not isinstance(rows_obj, dict):
        v.fail("rows", "expected a mapping of row id to row")
    missing = [r for r in ROW_CLASSES if r not in rows_obj]
    if missing:
        v.fail("rows", f"missing row(s) {', '.join(missing)} (every row of the brief's table stays)")
    unknown = sorted(set(rows_obj) - set(ROW_CLASSES))
    if unknown:
        v.fail("rows", f"unknown row(s) {', '.join(map(str, unknown))}")
    rows = {rid: _row(v, rid, rows_obj[rid]) for rid in ROW_CLASSES}

    c = v.mapping(data["corners"], "corners", ("mos_lib", "cap_lib", "mos", "cap",
                                               "temperatures_c", "pairs", "ci_short"))
    mos_lib = v.string(c["mos_lib"], "corners.mos_lib")
    cap_lib = v.string(c["cap_lib"], "corners.cap_lib")
    mos = v.str_list(c["mos"], "corners.mos")
    cap = v.str_list(c["cap"], "corners.cap")
    temps = v.num_list(c["temperatures_c"], "corners.temperatures_c")
    if not isinstance(c["pairs"], list) or not c["pairs"]:
        v.fail("corners.pairs", "expected a non-empty list")
    pairs = []
    for i, p in enumerate(c["pairs"]):
        w = f"corners.pairs[{i}]"
        v.mapping(p, w, ("mos", "cap", "why"))
        pairs.append(Corner(f"{p['mos']}_{p['cap']}", v.choice(p["mos"], f"{w}.mos", mos),
                            v.choice(p["cap"], f"{w}.cap", cap), math.nan,
                            v.string(p["why"], f"{w}.why")))
    if len({(p.mos, p.cap) for p in pairs}) != len(pairs):
        v.fail("corners.pairs", "repeated MOS/CAP pair")
    for m in mos:
        if m not in {p.mos for p in pairs}:
            v.fail("corners.pairs", f"MOS corner {m} is in no pair")
    for k in cap:
        if k not in {p.cap for p in pairs}:
            v.fail("corners.pairs", f"CAP corner {k} is in no pair")
    if not isinstance(c["ci_short"], list) or not c["ci_short"]:
        v.fail("corners.ci_short", "expected a non-empty list")
    ci = []
    for i, p in enumerate(c["ci_short"]):
        w = f"corners.ci_short[{i}]"
        v.mapping(p, w, ("name", "mos", "cap", "temp_c", "why"))
        ci.append(Corner(v.string(p["name"], f"{w}.name"), v.choice(p["mos"], f"{w}.mos", mos),
                         v.choice(p["cap"], f"{w}.cap", cap), v.number(p["temp_c"], f"{w}.temp_c"),
                         v.string(p["why"], f"{w}.why")))
    if len({x.name for x in ci}) != len(ci) or len({x.id for x in ci}) != len(ci):
        v.fail("corners.ci_short", "repeated corner name or corner")
    typical = [x for x in ci if x.mos == "tt" and x.cap == "cap_typ"]
    if len(typical) != 1:
        v.fail("corners.ci_short", "needs exactly one typical corner (tt, cap_typ)")
    if len(ci) - 1 < 2:
        v.fail("corners.ci_short", "needs at least two extreme corners besides typical")

    mc = v.mapping(data["monte_carlo"], "monte_carlo", ("ci", "full"))
    mc_ci = _mc(v, mc["ci"], "monte_carlo.ci", mos, cap, full=False)
    mc_full = _mc(v, mc["full"], "monte_carlo.full", mos, cap, full=True)
    if mc_full.runs <= mc_ci.runs:
        v.fail("monte_carlo.full.runs", "the full Monte Carlo must run more than the CI one")

    nb_obj = data["not_built"]
    if not isinstance(nb_obj, list):
        v.fail("not_built", "expected a list (an empty list when all is built)")
    nb = []
    for i, it in enumerate(nb_obj):
        w = f"not_built[{i}]"
        v.mapping(it, w, ("id", "kind", "item", "brief", "reason", "planned"))
        nb.append(NotBuilt(v.string(it["id"], f"{w}.id"),
                           v.choice(it["kind"], f"{w}.kind", NOT_BUILT_KINDS),
                           v.string(it["item"], f"{w}.item"), v.string(it["brief"], f"{w}.brief"),
                           v.string(it["reason"], f"{w}.reason"), v.string(it["planned"], f"{w}.planned")))
    if len({x.id for x in nb}) != len(nb):
        v.fail("not_built", "repeated id")

    return Spec(path=path, source=dict(src), block=block, rows=rows, mos_lib=mos_lib,
                cap_lib=cap_lib, mos=mos, cap=cap, temperatures_c=temps, pairs=tuple(pairs),
                ci_short=tuple(ci), mc_ci=mc_ci, mc_full=mc_full, not_built=tuple(nb))


# --------------------------------------------------------------------------
# command line: one value of a spec file, for the Makefile's recipes

_GETTERS = {
    "pins": lambda s: ",".join(s.block["pins"]),
    "supply_v": lambda s: _fmt(float(s.block["supply_v"])),
    "load_pf_each_output": lambda s: _fmt(float(s.block["load_pf_each_output"])),
    "area_limit_mm2": lambda s: repr(float(s.row("area").limit)),
}


def main(argv=None) -> int:
    """``python -m iftrip.spec SPEC KEY``: print one value of the spec file
    (KEY one of pins, supply_v, load_pf_each_output, area_limit_mm2); exit 2
    on an unreadable spec or an unknown key, printing nothing on stdout."""
    import argparse
    import sys
    ap = argparse.ArgumentParser(prog="python -m iftrip.spec",
                                 description="print one value of a specification file")
    ap.add_argument("spec")
    ap.add_argument("key", choices=sorted(_GETTERS))
    a = ap.parse_args(argv)
    try:
        value = _GETTERS[a.key](load_spec(a.spec))
    except SpecError as e:
        print(f"spec: ERROR: {e}", file=sys.stderr)
        return 2
    print(value)
    return 0


if __name__ == "__main__":
    import sys as _sys
    _sys.exit(main())
