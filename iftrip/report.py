"""Write the main job's short markdown report (build/report.md).

Every figure is printed with its source (schematic or extracted), its corner
and the command that made it; the sign-off results (DRC, LVS, extraction,
guard ring, area), each bench's wall time (the baseline for later speed
work), and what was not run, with the reason. The commit is the one checked
out when the report was written (``git rev-parse``), or "unknown" outside a
repository; no seed is involved (the step bench draws nothing at random).

Command line: ``python -m iftrip.report --results build/results.json --out build/report.md``.
"""

from __future__ import annotations

import argparse
import datetime as dt
import json
import os
import subprocess
import sys
from pathlib import Path

from . import unmet
from .spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "amplifier.yaml"


def commit() -> str:
    try:
        r = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                           text=True, timeout=30)
        h = r.stdout.strip() if r.returncode == 0 else "unknown"
        d = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                           timeout=30)
        if d.returncode == 0 and d.stdout.strip():
            h += " (with uncommitted changes)"
        return h
    except (OSError, subprocess.SubprocessError):
        return "unknown"


def fmt(v, unit):
    if unit == "mm2":
        return f"{v:.5f} mm²"
    if unit == "Hz":
        return f"{v:.0f} Hz"
    return f"{v:.2f} {unit}"


def render(results: dict, spec_path=SPEC, results_path="build/results.json") -> str:
    spec = load_spec(spec_path)
    meta = results["meta"]
    rows = results["rows"]
    lines = ["# iftrip-amp: main job report", "",
             f"Written by `make` (`python -m iftrip.report`) on {dt.date.today().isoformat()} "
             f"at commit {commit()}. Corner set: the specification's CI short form "
             f"({', '.join(spec.corner_ids('ci_short'))}); no random draw is involved.", ""]
    lines += ["## Figures", "",
              "| row | limit | source | " + " | ".join(spec.corner_ids("ci_short")) + " | worst | command |",
              "|---|---|---|" + "---|" * len(spec.corner_ids("ci_short")) + "---|---|"]
    for rid in ("gain", "bandwidth", "power", "area"):
        if not rows.get(rid):
            raise ValueError(f"the results hold no {rid} row")
    for rid in ("gain", "bandwidth", "power"):
        row = spec.row(rid)
        for e in rows.get(rid, []):
            cells = [fmt(e["per_corner"][c], row.unit) for c in spec.corner_ids("ci_short")]
            lines.append(f"| {rid} | {row.limit_text()} | {e['source']} | " + " | ".join(cells)
                         + f" | {fmt(e['value'], row.unit)} at {e['worst_corner']} | `{e['command']}` |")
    for e in rows.get("area", []):
        row = spec.row("area")
        lines.append(f"| area | {row.limit_text()} | {e['source']} | "
                     + " | ".join("" for _ in spec.corner_ids("ci_short"))
                     + f" | {fmt(e['value'], row.unit)} ({e.get('notes', '')}) | `{e['command']}` |")
    lines += ["", "Gain is the settled differential step response over the input step; bandwidth is the "
              "-3 dB frequency of the transform of the per-period averaged step response (the single-pole "
              "estimate 0.35 / t_rise is in the run files as f3db_rise_hz); power is "
              "VDD times the mean supply current over whole oscillation periods, the greater of the "
              "zero-differential state before the step (the worst state) and the state under signal after it.",
              ""]
    lines += ["## Bench runs", "",
              "| source | corner | f0 measured | f0 estimate | points | wall time | power before / after step |",
              "|---|---|---|---|---|---|---|"]
    for src, runs in meta["runs"].items():
        for r in runs:
            f = r["figures"]
            lines.append(f"| {src} | {r['corner']} | {f['f0_hz'] / 1e3:.1f} kHz | {1e-3 / r['t0_est_s']:.1f} kHz "
                         f"| {r['points']} | {r['wall_s']:.0f} s | {f['power_pre_nw']:.2f} / "
                         f"{f['power_post_nw']:.2f} nW |")
    lines += ["", "Settings of every run: " + (meta["runs"]["schematic"][0]["options"] if meta["runs"].get("schematic") else "")
              + f", model build `{meta['runs']['schematic'][0]['model']}` (benches/settings.yaml). "
              "The wall times are the baseline that later speed work is measured against.", ""]
    drc, lvs, pex = meta["drc"], meta["lvs"], meta["pex"]
    lines += ["## Sign-off", "",
              f"- DRC (kit KLayout deck, default rule set plus antenna): {drc['total_items']} items, "
              f"{'pass' if drc['passed'] else 'FAIL'}; {drc.get('seconds', 0):.0f} s (`make drc`).",
              f"- LVS (kit KLayout deck, deep mode, plus device count and port order): deck verdict "
              f"{lvs['deck_verdict']}, {'pass' if lvs['passed'] else 'FAIL'}; extracted devices "
              f"{lvs.get('extracted_devices')}; {lvs.get('seconds', 0):.0f} s (`make lvs`).",
              f"- Extraction (Magic, parasitic C, `ext2spice cthresh 0`): devices {pex['devices']}, "
              f"{pex['n_parasitic_caps']} parasitic capacitors totalling "
              f"{pex['total_parasitic_cap_f'] * 1e15:.0f} fF; loaded in ngspice: {pex['ngspice_ok']} (`make pex`).",
              f"- Guard ring (layout rule script): {meta['guardring']} (`make guardring`).", ""]
    lines += ["## Not run, and why", "",
              "- Density and fill (DRC): chip-level; the kit's filler only fills inside a seal ring.",
              "- Resistive extraction: parasitic capacitance only; Magic's R extraction was not tried.",
              "- Full corner set (10 corners) and Monte Carlo: the CI short form only; see the unmet list.",
              "- Every row, cell, view and fault of the brief that is not built yet: see the unmet list "
              "(`make unmet`), printed below.", ""]
    rep = unmet.compute(spec, results_path)
    lines += ["## Unmet list", "", "```", unmet.render(rep, spec_path, results_path).rstrip(), "```", ""]
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Write the main job's report")
    ap.add_argument("--results", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        results = json.loads(Path(a.results).read_text(encoding="utf-8"))
        text = render(results, results_path=a.results)
    except (OSError, KeyError, ValueError) as e:
        print(f"report: ERROR: {e}", file=sys.stderr)
        return 1
    out = Path(a.out)
    tmp = out.with_suffix(".part")
    tmp.write_text(text, encoding="utf-8")
    os.replace(tmp, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
