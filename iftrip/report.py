"""Write the main job's short markdown report (build/report.md).

Every figure is printed with its source (schematic or extracted), its corner
and the command that made it; the sign-off results (DRC, LVS, extraction,
guard ring, area), each bench's wall time (the baseline for later speed
work), and what was not run, with the reason. Two commits are printed: the
one each bench recorded when it simulated (``iftrip.provenance.commit``, in
the bench's result file) and the one checked out when the report was
written; they differ when the report is written from older results. The
report names the command that wrote it (its own command line). No seed is
involved (the step bench draws nothing at random).

Command line: ``python -m iftrip.report --results build/results.json --out build/report.md``.
"""

from __future__ import annotations

import argparse
import datetime as dt
import json
import os
import shlex
import sys
from pathlib import Path

from . import provenance, unmet
from .spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "amplifier.yaml"


def commit() -> str:
    return provenance.commit()


def own_command() -> str:
    """The command line that runs this report (``python -m iftrip.report ...``)."""
    args = sys.argv[1:] if sys.argv and sys.argv[0].endswith("report.py") else []
    return " ".join(["python -m iftrip.report", *(shlex.quote(a) for a in args)])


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
    sims = meta.get("sim", {})
    lines = ["# iftrip-amp: main job report", "",
             f"Written by `{own_command()}` on {dt.date.today().isoformat()} at commit {commit()} "
             f"(in the main job, the `report` step of `make`). Corner set: the specification's CI short "
             f"form ({', '.join(spec.corner_ids('ci_short'))}); no random draw is involved.", ""]
    for src in ("schematic", "extracted"):
        if src not in sims:
            raise ValueError(f"the results hold no simulation record of the {src} bench")
        lines.append(f"- {src} figures: simulated at commit {sims[src]['commit']} by "
                     f"`{sims[src]['command']}` ({sims[src]['settings']} settings).")
    lines.append("")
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
              "Each run: a probe run with zero input from the start state (outputs and OTA inputs at "
              "the higher of the Muller and the high-trip sense trip points), then the step run from "
              "every net's value at the probe's end. Settling, between the last two windows of a "
              "state: output drift before / after the step (share of the step response), power drift "
              "before / after (share of the power, over windows of the settings' n_power periods), and "
              "the mean of ACM over the last power window before the step (how much the common-mode "
              "loop acts).", "",
              "| source | corner | f0 measured | f0 estimate | points | wall time | power before / after step "
              "| output drift | power drift | mean ACM before step |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for src, runs in meta["runs"].items():
        for r in runs:
            f = r["figures"]
            st = f["settle"]
            lines.append(f"| {src} | {r['corner']} | {f['f0_hz'] / 1e3:.1f} kHz | {1e-3 / r['t0_est_s']:.1f} kHz "
                         f"| {r['points']} | {r['wall_s']:.0f} s | {f['power_pre_nw']:.2f} / "
                         f"{f['power_post_nw']:.2f} nW | {st['pre_drift']:.2%} / {st['post_drift']:.2%} "
                         f"| {st['power_pre_drift']:.2%} / {st['power_post_drift']:.2%} "
                         f"| {st['acm_mean_pre_v'] * 1e3:.1f} mV |")
    lines += ["", "Settings of every run: " + (meta["runs"]["schematic"][0]["options"] if meta["runs"].get("schematic") else "")
              + f", model build `{meta['runs']['schematic'][0]['model']}` (benches/settings.yaml). "
              "The wall times are the baseline that later speed work is measured against.", ""]
    drc, lvs, pex = meta["drc"], meta["lvs"], meta["pex"]
    mim = meta["mim"]
    tables = drc.get("tables_run")
    if not tables:
        raise ValueError("drc.json names no rule table that ran")
    lvs_mim = lvs.get("extracted_devices", {}).get("cap_cmim")
    pex_mim = pex.get("devices", {}).get("cap_cmim")
    if lvs_mim == mim["lines"] and pex_mim == mim["units"]:
        mim_note = (f"LVS counts {lvs_mim} cap_cmim devices and the extraction {pex_mim}: the netlist "
                    f"has {mim['lines']} cap_cmim lines whose m adds up to {mim['units']} unit "
                    f"capacitors ({', '.join(f'{k} m={v}' for k, v in mim['per_line'].items())}); the "
                    "layout draws each unit as its own PCell, Magic lists each, and the LVS deck joins "
                    "the parallel units of a line into one device with their m summed.")
    else:
        mim_note = (f"cap_cmim counts do not follow the netlist's {mim['lines']} lines and "
                    f"{mim['units']} units: LVS {lvs_mim}, extraction {pex_mim}.")
    lines += ["## Sign-off", "",
              f"- DRC (kit KLayout deck; tables run: {', '.join(tables)}; density not run): "
              f"{drc['total_items']} items, {'pass' if drc['passed'] else 'FAIL'}; "
              f"{drc.get('seconds', 0):.0f} s (`make drc`).",
              f"- LVS (kit KLayout deck, deep mode, plus device count and port order): deck verdict "
              f"{lvs['deck_verdict']}, {'pass' if lvs['passed'] else 'FAIL'}; extracted devices "
              f"{lvs.get('extracted_devices')}; {lvs.get('seconds', 0):.0f} s (`make lvs`).",
              f"- Extraction (Magic, parasitic C, `ext2spice cthresh 0`): devices {pex['devices']}, "
              f"{pex['n_parasitic_caps']} parasitic capacitors totalling "
              f"{pex['total_parasitic_cap_f'] * 1e15:.0f} fF; loaded in ngspice: {pex['ngspice_ok']} (`make pex`).",
              f"- {mim_note}",
              f"- Guard ring (layout rule script): {meta['guardring']} (`make guardring`).", ""]
    lines += ["## Not run, and why", "",
              "- Density and fill (DRC): chip-level; the kit's filler only fills inside a seal ring.",
              "- RC extraction: the extraction is parasitic capacitance only; Magic's resistance "
              "extraction was not tried (unmet list: rc_extraction).",
              f"- The full corner set: {len(spec.full_corners())} corners, the MOS/CAP pairs "
              f"{', '.join(f'{p.mos}/{p.cap}' for p in spec.pairs)} at "
              f"{' and '.join(f'{t:g}' for t in spec.temperatures_c)} °C ({len(spec.pairs)} of the "
              f"{len(spec.mos) * len(spec.cap)} MOS/CAP combinations; each MOS corner with the CAP corner "
              "that pushes speed the same way, the skewed ones with typical capacitance, as the "
              "specification's corners section explains). Not run: only the CI short form ran "
              "(unmet list: full_corner_set).",
              "- Monte Carlo: not built (unmet list).",
              "- Every row, cell, view and fault of the brief that is not built yet: see the unmet list "
              "(`make unmet`), printed below.", ""]
    rep = unmet.compute(spec, results_path)
    lines += ["## Unmet list", "", "```", unmet.render(rep, spec_path, results_path).rstrip(), "```", ""]
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Write the main job's report")
    ap.add_argument("--spec", default=str(SPEC), help="the specification file")
    ap.add_argument("--results", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        results = json.loads(Path(a.results).read_text(encoding="utf-8"))
        text = render(results, spec_path=a.spec, results_path=a.results)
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
