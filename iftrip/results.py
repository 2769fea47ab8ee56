"""Collect the main job's figures into build/results.json (the unmet list's input).

Reads, strictly (a missing file, a failed run or an absent figure is an error,
never a zero):

- build/sim/schematic.json and build/sim/extracted.json (iftrip.bench):
  gain, bandwidth and power per CI corner, for each source;
- build/signoff/area.json (iftrip.signoff.area): the layout's area;
- build/signoff/drc.json, lvs.json, pex.json and guardring.txt: the gates'
  verdicts, kept in ``meta`` for the report (the gates themselves fail the
  make target that runs them).

No stale input: every input, and every intermediate file it was made from
(netlists, layout, model build), must be at least as new as each of its
sources (:func:`dependencies`, the Makefile's prerequisites of those files).
An input older than a source, or a source that is missing, is an error: a
verdict made from other sources than the ones on disk is never collected.

Each row entry carries its ``per_corner`` figures, the worst of them (least
margin against the specification's limit, iftrip.spec.worst) and the command
that made it. The format is the one iftrip.unmet documents.

Command line: ``python -m iftrip.results [--spec spec/amplifier.yaml] [--build build] --out build/results.json``.
"""

from __future__ import annotations

import argparse
import json
import math
import os
import sys
from pathlib import Path

from .spec import SpecError, load_spec, worst

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "amplifier.yaml"
FIGURES = {"gain": "gain_db", "bandwidth": "f3db_hz", "power": "power_nw"}
COMMANDS = {"schematic": "make sim", "extracted": "make postsim"}


class ResultsBuildError(RuntimeError):
    pass


def _load(path: Path) -> dict:
    if not path.is_file():
        raise ResultsBuildError(f"missing input {path}")
    try:
        return json.loads(path.read_text(encoding="utf-8"))
    except (OSError, json.JSONDecodeError) as e:
        raise ResultsBuildError(f"{path}: cannot read: {e}") from None


def _finite(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def sim_rows(spec, sim: dict, path: Path, expect_source: str | None = None) -> dict:
    """Row entries (gain, bandwidth, power) of one source's bench results."""
    if not isinstance(sim, dict) or not isinstance(sim.get("runs"), list):
        raise ResultsBuildError(f"{path}: not a bench results file (no list of runs)")
    source = sim.get("source")
    if source not in COMMANDS:
        raise ResultsBuildError(f"{path}: unknown source {source!r}")
    if expect_source is not None and source != expect_source:
        raise ResultsBuildError(f"{path}: holds {source!r} results, {expect_source!r} expected")
    if sim.get("failures"):
        raise ResultsBuildError(f"{path}: failed runs: {sim['failures']}")
    want = spec.corner_ids("ci_short")
    runs = {}
    for r in sim["runs"]:
        if not isinstance(r, dict) or not isinstance(r.get("corner"), str) \
                or not isinstance(r.get("figures"), dict):
            raise ResultsBuildError(f"{path}: a run without a corner or figures: {r!r}"[:300])
        if r["corner"] in runs:
            raise ResultsBuildError(f"{path}: corner {r['corner']} was run twice")
        runs[r["corner"]] = r
    missing = [c for c in want if c not in runs]
    if missing:
        raise ResultsBuildError(f"{path}: no run for corners {missing}")
    out = {}
    for row_id, key in FIGURES.items():
        row = spec.row(row_id)
        per = {}
        for c in want:
            v = runs[c]["figures"].get(key)
            if not _finite(v):
                raise ResultsBuildError(f"{path}: corner {c} has no figure {key} (a finite number is needed, got {v!r})")
            per[c] = float(v)
        wc, wv = worst(row, per)
        walls = [runs[c].get("wall_s") for c in want]
        if not all(_finite(w) for w in walls):
            raise ResultsBuildError(f"{path}: a run without its wall time")
        out[row_id] = {"source": source, "unit": row.unit, "value": wv, "worst_corner": wc,
                       "per_corner": per, "command": COMMANDS[source],
                       "wall_time_s": round(sum(walls), 1)}
    return out


def dependencies(build: Path, spec_path, cell: str, root: Path = ROOT) -> dict[Path, list[Path]]:
    """Each file the results are made from, and the files it is made from: the
    Makefile's prerequisites of those targets (tests/test_results.py compares
    the two)."""
    b, r, spec = Path(build), Path(root), Path(spec_path)
    net = b / "netlist" / f"{cell}.spice"
    cdl = b / "netlist" / f"{cell}.cdl"
    gds = b / "layout" / f"{cell}.gds"
    osdi = b / "models" / "psp103_lim.osdi"
    design = [r / "design" / "params.yaml", r / "design" / "templates" / "amp.spice.j2", spec,
              r / "iftrip" / "netlist.py"]
    bench = [r / "benches" / "settings.yaml", r / "benches" / "templates" / "step.sp.j2",
             r / "benches" / "templates" / "trip.sp.j2", r / "iftrip" / "bench.py",
             r / "iftrip" / "measure.py"]
    return {
        net: design,
        cdl: design,
        osdi: [r / "models" / "psp103_limit.patch", r / "iftrip" / "models.py"],
        gds: [cdl, r / "layout" / "gen_layout.py"],
        b / "sim" / "schematic.json": [net, osdi, spec, *bench],
        b / "signoff" / "drc.json": [gds],
        b / "signoff" / "lvs.json": [gds, cdl, spec],
        b / "signoff" / "guardring.txt": [gds, r / "layout" / "check_guard_ring.py"],
        b / "signoff" / "pex.json": [gds, cdl, spec],
        b / "sim" / "extracted.json": [b / "signoff" / "pex.json", b / "signoff" / "lvs.json", osdi,
                                       spec, *bench],
        b / "signoff" / "area.json": [gds, spec],
    }


def stale_inputs(deps: dict[Path, list[Path]]) -> list[str]:
    """Every missing file and every file older than one of its sources."""
    problems = []
    for target, sources in deps.items():
        if not target.is_file():
            problems.append(f"missing input {target}")
            continue
        t = target.stat().st_mtime
        for src in sources:
            if not src.is_file():
                problems.append(f"{target}: its source {src} is missing (cannot tell whether it is stale)")
            elif src.stat().st_mtime > t:
                problems.append(f"{target} is older than its source {src}: made from other sources "
                                "than the ones on disk (run the step again)")
    return problems


def collect(build: Path, spec_path=SPEC) -> dict:
    spec = load_spec(spec_path)
    build = Path(build)
    stale = stale_inputs(dependencies(build, spec_path, spec.block["name"]))
    if stale:
        raise ResultsBuildError("; ".join(stale))
    rows: dict[str, list] = {}
    meta = {"runs": {}, "sim": {}}
    for src in ("schematic", "extracted"):
        p = build / "sim" / f"{src}.json"
        sim = _load(p)
        for rid, entry in sim_rows(spec, sim, p, expect_source=src).items():
            rows.setdefault(rid, []).append(entry)
        meta["runs"][src] = sim["runs"]
        for key in ("commit", "command", "settings"):
            if not isinstance(sim.get(key), str) or not sim[key].strip():
                raise ResultsBuildError(f"{p}: no {key} recorded (the commit and command at simulation "
                                        "time are reported with every figure)")
        meta["sim"][src] = {k: sim[k] for k in ("commit", "command", "settings")}
    area = _load(build / "signoff" / "area.json")
    if not isinstance(area, dict) or not _finite(area.get("area_mm2")) or area["area_mm2"] <= 0:
        raise ResultsBuildError(f"area.json has no positive finite area_mm2: {area!r}"[:300])
    rows["area"] = [{"source": "layout", "unit": spec.row("area").unit, "value": float(area["area_mm2"]),
                     "command": "make area",
                     "notes": f"{area.get('source')} of the top cell, "
                              f"{area.get('width_um'):.2f} x {area.get('height_um'):.2f} um"}]
    for gate in ("drc", "lvs", "pex"):
        d = _load(build / "signoff" / f"{gate}.json")
        if not isinstance(d, dict) or d.get("passed") is not True:
            raise ResultsBuildError(f"{gate} gate did not pass: {d.get('errors')}")
        meta[gate] = d
    gr = build / "signoff" / "guardring.txt"
    if not gr.is_file() or not gr.read_text(encoding="utf-8").startswith("PASS"):
        raise ResultsBuildError(f"{gr}: the guard-ring rule did not pass")
    meta["guardring"] = gr.read_text(encoding="utf-8").strip()
    meta["mim"] = mim_lines_and_units(build / "netlist" / f"{spec.block['name']}.cdl")
    return {"schema": 1, "meta": meta, "rows": rows}


def mim_lines_and_units(cdl: Path) -> dict:
    """The netlist's cap_cmim lines and their unit capacitors (the sum of their m):
    LVS compares lines (the deck joins a line's parallel units), Magic's extraction
    lists every unit of an array."""
    from . import netlist as nl
    try:
        _, _, devices = nl.parse(Path(cdl).read_text(encoding="utf-8"))
    except (OSError, nl.NetlistError) as e:
        raise ResultsBuildError(f"{cdl}: cannot read the netlist's capacitors: {e}") from None
    mims = [d for d in devices if d.kind == "mim"]
    return {"lines": len(mims), "units": sum(d.m for d in mims),
            "per_line": {d.name: d.m for d in mims}}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Collect the main job's figures into one results file")
    ap.add_argument("--spec", default=str(SPEC), help="the specification file")
    ap.add_argument("--build", default=str(ROOT / "build"))
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        data = collect(Path(a.build), a.spec)
    except (ResultsBuildError, SpecError) as e:
        print(f"results: ERROR: {e}", file=sys.stderr)
        return 1
    out = Path(a.out)
    tmp = out.with_suffix(".part")
    tmp.write_text(json.dumps(data, indent=1), encoding="utf-8")
    os.replace(tmp, out)
    print(f"results: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
