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
import math
import re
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
    lines += ["", "These are figures of the state a few milliseconds after start: each step run covers "
              f"{step_span_text(meta['runs'])} "
              "from the OTA inputs at their slow steady state (the drift bench's, found from the low-frequency "
              "analysis' operating point; see both below), where their DC level, which otherwise moves on a "
              "scale of seconds, holds. The step bench runs with ngspice's default gmin.", "",
              "Gain is the settled differential step response over the input step; bandwidth is the "
              "-3 dB frequency of the transform of the per-period averaged step response (the single-pole "
              "estimate 0.35 / t_rise is in the run files as f3db_rise_hz); power is "
              "VDD times the mean supply current over whole oscillation periods, the greater of the "
              "zero-differential state before the step (the worst state) and the state under signal after it.",
              ""]
    lines += ["## Bench runs", "",
              "Each run: a probe run with zero input from the start state (outputs at the higher of the "
              "Muller and the high-trip sense trip points, OTA inputs at the slow steady state, the "
              "pseudo-resistor chains' nodes on the line between them), then the step run from "
              "every net's value at the probe's end (when its windows do not decide the figures, one longer run: "
              "benches/settings.yaml's pre_periods_longer and post_periods_longer periods, power windows of "
              "n_power_longer). Settling, between the last two windows of a "
              "state: output drift before / after the step (share of the step response), power drift "
              "before / after (share of the power, over windows of the settings' n_power periods), and "
              "the mean of ACM over the last power window before the step (how much the common-mode "
              "loop acts; recorded, not judged: near zero, the loop did not fire in that window and the "
              "pre-step power is that of the state without it).", "",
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
                         f"| {st['acm_mean_pre_v'] * 1e3:.3g} mV |")
    lines += ["", "Settings of every run: " + (meta["runs"]["schematic"][0]["options"] if meta["runs"].get("schematic") else "")
              + f", model build `{meta['runs']['schematic'][0]['model']}` (benches/settings.yaml). "
              "The wall times are the baseline that later speed work is measured against.", ""]
    lines += lowfreq_section(meta, spec)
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
              "specification's corners section explains). Not run for the benches (step, drift), which ran at "
              "the CI short form only (unmet list: full_corner_set); the low-frequency analysis and the AC network "
              "bench ran at every MOS corner at 0, 27 and 70 °C with every CAP corner.",
              "- The drift bench's full form, the search for the slow steady state and the step bench from "
              "it: review time only (`make drift-full`; the wall time of each of its runs is in the summary); their summary is "
              "committed and quoted above with the commit and date of its runs.",
              "- Monte Carlo: not built (unmet list).",
              "- Every row, cell, view and fault of the brief that is not built yet: see the unmet list "
              "(`make unmet`), printed below.", ""]
    rep = unmet.compute(spec, results_path)
    lines += ["## Unmet list", "", "```", unmet.render(rep, spec_path, results_path).rstrip(), "```", ""]
    return "\n".join(lines)


def step_run_span(runs: dict) -> tuple[tuple, tuple]:
    """The shortest and the longest step run over every source's runs (``runs``: source to
    its list of runs), each as (tstop_s, corner, source), in that order."""
    spans = [(r["tstop_s"], r["corner"], src) for src, rs in runs.items() for r in rs]
    return min(spans), max(spans)


def step_span_text(runs: dict) -> str:
    """'<shortest> ms (corner, source) to <longest> ms (corner, source)' of the step runs."""
    lo_s, hi_s = step_run_span(runs)
    return f"{lo_s[0] * 1e3:.2g} ms ({lo_s[1]}, {lo_s[2]}) to {hi_s[0] * 1e3:.2g} ms ({hi_s[1]}, {hi_s[2]})"


def largest_device(devices: list[dict]) -> dict:
    """The device of an analysis point with the largest |current into XP| (``i_a``)."""
    return max(devices, key=lambda d: abs(d["i_a"]))


def largest_default_gmin_change(full: dict) -> float | None:
    """The largest |change| of the input common mode's drift rate (mV/ms) that ngspice's
    default gmin made against gmin 1e-16, over both netlists' corners of the full-form files;
    None when no corner ran at the default gmin."""
    dg = [abs(c["gmin_default_artifact"]["x_cm"]["diff"]) for src in ("schematic", "extracted")
          for c in full[src]["corners"] if "gmin_default_artifact" in c]
    return max(dg) if dg else None


def _si(x, unit=""):
    """A number with an SI prefix (f, p, n, ... T), three significant digits. A value that
    is no figure (None, NaN, infinite) is an error, never printed as 'n/a' or 'inf': a
    quantity below what a bench resolves is printed as a bound (:func:`_bound`)."""
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise ValueError(f"{x!r} is not a finite figure (a quantity below the resolution is a bound)")
    if x == 0:
        return f"0 {unit}".rstrip()
    prefixes = [(1e12, "T"), (1e9, "G"), (1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"),
                (1e-9, "n"), (1e-12, "p"), (1e-15, "f"), (1e-18, "a")]
    for f, pfx in prefixes:
        if abs(x) >= f:
            return f"{x / f:.3g} {pfx}{unit}".rstrip()
    return f"{x:.3g} {unit}".rstrip()


def _bound(resolved: bool, value, bound, unit: str, sense: str) -> str:
    """The figure where it is resolved, else the bound with its sense ('≤' or '≥')."""
    if sense not in ("≤", "≥"):
        raise ValueError(f"unknown sense {sense!r}")
    return _si(value, unit) if resolved else f"{sense} {_si(bound, unit)}"


def _gain_range(rng) -> str:
    lo, hi = rng
    return f"{lo:.2f} dB" if lo == hi else f"{lo:.2f} to {hi:.2f} dB"


def lowfreq_section(meta: dict, spec) -> list[str]:
    """The low-frequency analysis (make lowfreq): operating point of the OTA inputs,
    device currents, pseudo-resistor, lower corner, gains and noise at every corner."""
    lf = meta.get("lowfreq")
    if not lf:
        raise ValueError("the results hold no low-frequency analysis")
    v = lf["verdicts"]
    out = ["## Low-frequency analysis of the OTA inputs (`make lowfreq`)", "",
           f"Made by `{lf['command']}` at commit {lf['commit']}; every MOS corner of the specification "
           f"at 0, 27 and 70 °C ({v['n_corners']} points), with each CAP corner where a capacitor enters "
           f"({v['n_points']} points); no random draw. ngspice options `{lf['settings']['options']}`; the "
           f"whole analysis was repeated with `{lf['settings']['options_check']}` and every figure agreed "
           f"within {lf['settings']['check_rel']:.0%}. Each corner's device biases come from a probe run of "
           "the schematic netlist at that MOS corner with its paired CAP corner (the step bench's start and "
           "probe, zero input; means over whole oscillation periods of the run's second half).", "",
           "Definitions: currents are into the input node XP (XN is its mirror, checked). The working input "
           f"range is where each of the Muller C-element's two ramp currents keeps at least 1/{lf['settings']['range_k']:g} "
           "of its value at the pair's trip point (benches/lowfreq.yaml says why). The operating point is the "
           "stable root of the devices' current plus the pseudo-resistor chain's (far end at the probe's output "
           "common mode; its floating nodes solved by iftrip.prchain from a table of one of its devices) in "
           "[0, VDD]; the drift bench's probe starts the inputs there, and the drift bench finds from it the "
           "running block's own slow steady state, from which the step bench starts. The bounds in brackets put each device's other terminals at the rails "
           "instead of their means. The gains are those of the feedback network with an ideal amplifier, "
           "|sCin / (sCf + G_pr)|; the noise is what the devices' gate shot noise and the pseudo-resistor "
           "add, input-referred, both inputs, over the noise row's band (not the row's figure, which also "
           "holds the OTA's own noise).", "",
           "| corner | output CM | range (trip) | V_x op [bounds] | in range | net device current at op | "
           "largest device current | gate C | pseudo-R max in / out (±0.3 V) | R_pr at op | R_pr at 0 V | probe wall |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in lf["corners"]:
        o, r, p = c["op"], c["range"], c["pr"]
        b = o["bounds"]
        big = largest_device(c["devices"])
        out.append(f"| {c['id']} | {c['v_out_cm'] * 1e3:.1f} mV | {r['lo_v'] * 1e3:.0f}–{r['hi_v'] * 1e3:.0f} mV "
                   f"({r['trip_v'] * 1e3:.0f}) | {o['v_x'] * 1e3:.1f} mV{'' if o['exists'] else ' (no stable root)'} "
                   f"[{b['lo']['v_x'] * 1e3:.0f}–{b['hi']['v_x'] * 1e3:.0f}] | {'yes' if o['in_range'] else 'NO'} "
                   f"| {_si(o['i_dev_a'], 'A')} | {_si(big['i_a'], 'A')} ({big['name']}) | {_si(c['c_gate_f'], 'F')} "
                   f"| {_si(p['i_max_into_node_a'], 'A')} / {_si(p['i_max_out_of_node_a'], 'A')} "
                   f"| {_bound(o['g_pr_resolved'], o['r_pr_ohm'], o['r_pr_min_ohm'], 'Ω', '≥')} "
                   f"| {_bound(p['g_zero_bias_resolved'], p['r_zero_bias_ohm'], p['r_zero_bias_abs_min_ohm'], 'Ω', '≥')}"
                   f"{'' if p['g_zero_bias_resolved'] else ' (magnitude)'} | {c['probe']['wall_s']:.0f} s |")
    names = [d["name"] for d in lf["corners"][0]["devices"]]
    out += ["", "Current into XP of each device at the operating point (the device alone, its other terminals "
            "at the probe's means):", "",
            "| corner | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for c in lf["corners"]:
        cur = {d["name"]: d["i_a"] for d in c["devices"]}
        out.append(f"| {c['id']} | " + " | ".join(_si(cur[n], "A") for n in names) + " |")
    res_g = lf["corners"][0]["op"]["g_pr_resolution_s"]
    out += ["", f"R_pr is the chain's small-signal resistance (central differences of ±{lf['settings']['pr_dv_v'] * 1e3:g} mV "
            f"at the operating point, ±{lf['settings']['vx_step'] * 2e3:g} mV at 0 V on its I-V). A difference of the "
            f"chain's currents within the device table's resolution ({_si(lf['corners'][0]['op']['i_floor_a'], 'A')}, "
            "benches/lowfreq.yaml says why) resolves no conductance: there the resistance is given as a lower bound "
            f"(≥, {_si(1 / res_g, 'Ω')} at the operating point), the lower -3 dB frequency as an upper bound (≤) and "
            "each gain as a range, from the bound to the ideal passband; the pseudo-resistor's noise is then taken "
            "at the bound (an upper bound, marked ≤).", "",
            "Per CAP corner: Cin and Cf from the kit's cap_cmim model, the lower -3 dB frequency "
            "G_pr / (2π Cf), the network's gain and the added noise:", "",
            "| corner | Cin / Cf | f_low | gain 0.5 Hz | gain 5 Hz | gain 100 Hz | noise: leakage / pseudo-R / total |",
            "|---|---|---|---|---|---|---|"]
    for c in lf["corners"]:
        for cap, f in c["cap"].items():
            g = f["gain_range_db"]
            n = f["noise_uvrms"]
            le = "≤ " if f["noise_is_bound"] else ""
            out.append(f"| {c['mos']}/{cap}/{c['temp_c']:g}C | {_si(f['cin_f'], 'F')} / {_si(f['cf_f'], 'F')} "
                       f"| {_bound(f['f_low_resolved'], f['f_low_hz'], f['f_low_max_hz'], 'Hz', '≤')} "
                       f"| {_gain_range(g['0.5'])} | {_gain_range(g['5'])} | {_gain_range(g['100'])} "
                       f"| {n['leak']:.3g} / {le}{n['pr']:.3g} / {le}{n['total']:.3g} µVrms |")
    lo, hi = v["gain_limits_db"]
    out += ["", f"- Operating point outside the working range or missing at: "
            f"{', '.join(v['no_operating_point']) or 'none'}.",
            f"- Gain at {v['frequency_hz']:g} Hz (the THD row's frequency) against the gain row "
            f"({lo:g} to {hi:g} dB): outside at {len(v['gain_miss'])} of {v['n_points']} points"
            + (f" ({', '.join(m['id'] for m in v['gain_miss'])})" if v["gain_miss"] else "")
            + f"; least {'≥ ' if v['least_gain']['gain_is_bound'] else ''}{v['least_gain']['gain_db']:.2f} dB "
            f"at {v['least_gain']['id']} (a point counts as inside only when its whole range is).",
            f"- Highest lower -3 dB frequency: {'' if v['highest_f_low']['f_low_resolved'] else '≤ '}"
            f"{v['highest_f_low']['f_low_max_hz']:.3g} Hz at {v['highest_f_low']['id']}.",
            f"- Highest added noise: {'≤ ' if v['highest_noise']['noise_is_bound'] else ''}"
            f"{v['highest_noise']['noise_uvrms']:.3g} µVrms at {v['highest_noise']['id']} "
            f"(the noise row's limit is {spec.row('noise').limit_text()}).", ""]
    ad = v["antenna_diode"]
    if not lf["layout_antenna_diodes"]:
        out += [f"The layout draws no antenna diode on the OTA inputs ({lf['layout_json']}: the generator may draw "
                "none there and fails where its antenna estimate would need one; the Makefile's NO_JUNCTION_NETS), "
                "so no junction outside the netlists loads them; a diode that a layout's sidecar lists on them "
                "would be counted in every figure of this analysis.", ""]
    if ad:
        out += [f"The layout draws an antenna diode (n+ diffusion in the substrate, "
                f"{lf['corners'][0]['antenna_diode']['w_um']:g} × {lf['corners'][0]['antenna_diode']['l_um']:g} µm) "
                f"on {', '.join(lf['layout_antenna_diodes'])} ({lf['layout_json']}); no netlist holds it, so LVS, "
                "the extraction and the step and drift benches are without it, while every figure of this analysis "
                "counts it (the block as drawn). With the kit's dantenna model (cornerDIO.lib), its current and the "
                "operating point with it:", "",
                "| corner | diode current at the operating point above | operating point with it | in the working range |",
                "|---|---|---|---|"]
        for x in ad:
            out.append(f"| {x['id']} | {_si(x['i_at_op_a'], 'A')} | {x['v_x'] * 1e3:.1f} mV"
                       f"{'' if x['op_exists'] else ' (no stable root)'} | {'yes' if x['in_range'] else 'NO'} |")
        out.append("")
    out += acnet_section(meta)
    out += drift_section(meta)
    return out


SLOW_STATE = ROOT / "reports" / "slow_state.md"


def drift_section(meta: dict) -> list[str]:
    """The drift bench's short form (main job) and the committed review-time summary of the
    slow steady state (reports/slow_state.md, written by `make drift-full`)."""
    dr = meta.get("drift")
    if not dr or set(dr) != {"schematic", "extracted"}:
        raise ValueError("the results hold no drift bench of both netlists")
    s0 = dr["schematic"]["settings"]
    out = ["## Drift with zero input (`make drift`, short form)", "",
           "From the OTA inputs at the low-frequency analysis' operating point (the outputs at the higher trip "
           "point, a probe run, then every net's value at its end), zero input, "
           f"{dr['schematic']['corners'][0]['periods']} measured oscillation periods, means over "
           "whole periods in windows, drift rates by a least-squares line over the windows after the start-in "
           "(mV/ms). ngspice's gmin 1e-16; on the schematic every run is repeated at a second gmin and must "
           "give the same rates within three standard errors of the fits.", ""]
    for src in ("schematic", "extracted"):
        d = dr[src]
        out += [f"{src}: `{d['command']}` at commit {d['commit']}, {d['wall_s']:.0f} s.", "",
                "| corner | input CM mean | input CM drift | output CM drift | differential output drift "
                "| input differential drift | f_osc | power | second gmin: input CM drift | wall |",
                "|---|---|---|---|---|---|---|---|---|---|"]
        for c in d["corners"]:
            r, e = c["rates_mv_per_ms"], c["se_mv_per_ms"]
            g = c.get("gmin_check")
            gtxt = (f"{g['x_cm']['rate_b']:+.4f} (gmin {c['gmin_second']:g}; difference {g['x_cm']['diff']:.1e}, "
                    f"tolerance {g['x_cm']['tol']:.1e})") if g else "not run (extracted)"
            out.append(f"| {c['corner']} | {c['x_cm_mean_v'] * 1e3:.2f} mV | {r['x_cm']:+.4f} ± {e['x_cm']:.4f} "
                       f"| {r['out_cm']:+.4f} ± {e['out_cm']:.4f} | {r['out_diff']:+.4f} ± {e['out_diff']:.4f} "
                       f"| {r['x_diff']:+.4f} | {c['f_osc_hz'] / 1e3:.2f} kHz | {c['power_nw']:.2f} nW | {gtxt} "
                       f"| {c['wall_s']:.0f} s |")
        cc = d["cross_check"]
        out += ["", f"Cross-check ({src}): the input common mode's drift rate against the analysis' net current "
                "into the node at the run's mean input common mode, divided by the node capacitance (Cin + Cf + "
                "the devices' gate capacitance from the analysis"
                + (", plus the extracted wiring on XP" if src == "extracted" else "")
                + "), with the charge the output common mode's drift couples through Cf; within "
                f"{cc['tol_rel']:.0%} plus {cc['k_sigma']:g} standard errors:", "",
                "| corner | net current | node capacitance | predicted | measured | ratio | holds |",
                "|---|---|---|---|---|---|---|"]
        for x in cc["corners"]:
            out.append(f"| {x['corner']} | {_si(x['i_net_a'], 'A')} | {_si(x['c_f'], 'F')} "
                       f"| {x['predicted_mv_per_ms']:+.4f} mV/ms | {x['rate_mv_per_ms']:+.4f} mV/ms "
                       f"| {x['ratio']:.2f} | {'yes' if x['ok'] else 'NO'} |")
        out.append("")
        out += [f"The slow steady state ({src}): from the drift run above, a step with the analysis' slope, "
                "then secant steps (each a settle run and a drift run at its end; benches/drift.yaml "
                "slow_state); the slow state is the step whose input common-mode drift is nearest zero, and the "
                "step bench starts its inputs there:", "",
                "| corner | analysis' op / drift there | steps: state → input CM drift (mV/ms) | slow state |",
                "|---|---|---|---|"]
        for c in d["corners"]:
            ss = c["slow_state"]
            out.append(f"| {c['corner']} | {ss['x0_v'] * 1e3:.2f} mV / {ss['rate0_mv_per_ms']:+.4f} | "
                       + "; ".join(f"{st['x_mean_v'] * 1e3:.2f} mV → {st['rate_x_cm']:+.4f}" for st in ss.get("steps", []))
                       + f" | {ss['x1_v'] * 1e3:.2f} mV |")
        out.append("")
        acc = d["acceptance"]
        out += [f"Acceptance ({src}): the drift rates extrapolated over one period of the THD row's frequency "
                f"({acc['period_ms']:g} ms): the differential output below {acc['out_diff_limit_mv']:g} mV (1 % of the "
                f"THD row's output level) and the input common mode below {acc['x_cm_limit_mv']:g} mV:", "",
                "| corner | differential output | input common mode | holds | for the record: input CM's distance "
                "to the drift's zero (rate over the last secant's slope) |", "|---|---|---|---|---|"]
        for a in acc["corners"]:
            tz = a.get("x_cm_to_zero_mv")
            out.append(f"| {a['corner']} | {a['out_diff_mv']:+.3g} mV | {a['x_cm_mv']:+.3g} mV "
                       f"| {'yes' if a['ok'] else 'NO'} | {'n/a' if tz is None else f'{tz:.3g} mV'} |")
        out.append("")
    out += ["### The slow steady state and the step bench from it (review time, `make drift-full`)", ""]
    if not SLOW_STATE.is_file():
        raise ValueError(f"{SLOW_STATE} is missing: it is written by `make drift-full` and committed")
    body = SLOW_STATE.read_text(encoding="utf-8").splitlines()
    # the commit of its runs (the "- schematic: `command` at commit X" lines), not of its writing
    runs = dict(re.findall(r"^- (schematic|extracted): `[^`]*` at commit ([0-9a-f]{7,40})", "\n".join(body), re.M))
    if set(runs) != {"schematic", "extracted"}:
        raise ValueError(f"{SLOW_STATE}: no commit of its schematic and extracted runs")
    here = str(dr["schematic"]["commit"])
    other = sorted({c for c in runs.values() if not here.startswith(c[:12]) and not c.startswith(here[:12])})
    if other:
        out += [f"**The runs of this summary were made at commit {', '.join(other)}, not at this report's ({here}): "
                "its figures are of the design of that commit (`make drift-full` was not rerun since).**", ""]
    out += [ln.replace("# ", "#### ", 1) if ln.startswith("# ") else
            (ln.replace("## ", "#### ", 1) if ln.startswith("## ") else ln) for ln in body]
    out.append("")
    return out


def slow_state_markdown(full: dict, sims: dict, spec) -> str:
    """reports/slow_state.md from the drift bench's full form with --slow-step (both netlists)
    and the step bench's results (today's figures, from the trip-point start)."""
    lines = ["# Slow steady state of the OTA inputs, and the step bench from it", "",
             f"Written by `{own_command()}` on {dt.date.today().isoformat()} at commit {commit()} from the "
             "drift bench's full form (`make drift-full`; not run in CI; each run's wall time below):"]
    for src in ("schematic", "extracted"):
        d = full[src]
        if d.get("form") != "full" or not d.get("slow_step") or d.get("failures") or d.get("source") != src:
            raise ValueError(f"the {src} drift file is not a passed full-form run of the {src} netlist "
                             "with --slow-step")
        if sims[src].get("source") != src:
            raise ValueError(f"the step bench file given for {src} is of {sims[src].get('source')}")
        lines.append(f"- {src}: `{d['command']}` at commit {d['commit']}, {d['wall_s']:.0f} s.")
    lines += ["", "Method: from the step bench's start state, only the two OTA inputs moved together by each of "
              f"the common-mode offsets {full['schematic']['drift_settings']['shoot']['offsets_v']} V; each run "
              "settles, then its drift rate of the input common mode is measured (gmin 1e-16). The zero of the rate "
              "against the mean input common mode (a least-squares quadratic over the bracketing pair and their "
              "neighbours; the straight line through the pair beside it) is the slow steady state; the bench "
              "fails when the sign change is not bracketed exactly once; where the quadratic's root leaves the "
              "bracket, the line's zero is taken. The working input range is the "
              "analysis' (`make lowfreq`).", "",
              "| netlist | corner | slow state (fit; the line's zero) | working range | inside | f_osc there "
              "| drift rate against input CM (mV, mV/ms) |",
              "|---|---|---|---|---|---|---|"]
    for src in ("schematic", "extracted"):
        for c in full[src]["corners"]:
            sh = c["shoot"]
            z, rg = sh["zero"], sh.get("range")
            if rg is None:
                raise ValueError(f"{src} {c['corner']}: no working-range check in the full-form file")
            pts = ", ".join(f"{p['x_cm_v'] * 1e3:.0f}: {p['rate']:+.3f}" for p in sh["points"])
            fit = "quadratic" if z["method"].startswith("least-squares quadratic") else "line"
            lines.append(f"| {src} | {c['corner']} | {z['zero_v'] * 1e3:.1f} mV ({fit}; {z['linear_zero_v'] * 1e3:.1f} mV) "
                         f"| {rg['lo_v'] * 1e3:.0f}–{rg['hi_v'] * 1e3:.0f} mV | {'yes' if rg['inside'] else 'NO'} "
                         f"| {sh['f_osc_at_zero_hz'] / 1e3:.2f} kHz | {pts} |")
    lines += ["", "Step bench from the slow state (every net's value at the end of a settling run started at "
              "the zero; gmin 1e-16; windows as the step bench's), beside the step bench's figures from the "
              "trip-point start (`make sim`, `make postsim`, default gmin):", "",
              "| netlist | corner | gain | -3 dB frequency | power | periods after the step | today's gain / f3dB / power |",
              "|---|---|---|---|---|---|---|"]
    for src in ("schematic", "extracted"):
        today = {r["corner"]: r["figures"] for r in sims[src]["runs"]}
        for c in full[src]["corners"]:
            ss = c["slow_step"]
            st = ss["step"] if "figures" in ss["step"] else ss.get("step_longer")
            if st is None or "figures" not in st:
                raise ValueError(f"{src} {c['corner']}: the step from the slow state was not decided")
            f, t = st["figures"], today[c["corner"]]
            note = "" if st is ss["step"] else f" (the {ss['step']['post_periods']}-period run was undecided: {ss['step']['not_settled']})"
            lines.append(f"| {src} | {c['corner']} | {f['gain_db']:.2f} dB | {f['f3db_hz']:.0f} Hz | {f['power_nw']:.2f} nW "
                         f"| {st['post_periods']}{note} | {t['gain_db']:.2f} dB / {t['f3db_hz']:.0f} Hz / {t['power_nw']:.2f} nW |")
    lines += ["", "Full form (200 periods) against the short form, the second gmin and ngspice's default gmin "
              "(input common-mode drift, mV/ms):", "",
              "| netlist | corner | full form | short form | second gmin (full) | default gmin (short) |",
              "|---|---|---|---|---|---|"]
    for src in ("schematic", "extracted"):
        for c in full[src]["corners"]:
            sv = c["short_vs_full"]["x_cm"]
            g = c.get("gmin_check", {}).get("x_cm")
            gd = c.get("gmin_default_artifact", {}).get("x_cm")
            gtxt = f"{g['rate_b']:+.4f}" if g else "not run"
            dtxt = f"{gd['default']:+.4f}" if gd else "not run"
            lines.append(f"| {src} | {c['corner']} | {sv['full']:+.4f} | {sv['short']:+.4f} "
                         f"(tolerance {sv['tol']:.3g}, {'holds' if sv['ok'] else 'FAILS'}) | {gtxt} | {dtxt} |")
    dg = largest_default_gmin_change(full)
    if dg is not None:
        lines += ["", f"ngspice's default gmin (1e-12 S) changed the input common mode's drift rate by at most "
                  f"{dg:.2g} mV/ms against gmin 1e-16 in these runs, which start from the .ic state of the "
                  "probe's end; the design notes' gmin artifact (about 1 mV/ms) was measured from ngspice's own "
                  "operating point."]
    lines.append("")
    return "\n".join(lines)


def acnet_section(meta: dict) -> list[str]:
    """The AC bench of the feedback network against the analysis, point by point: every
    point decided by the feed method, the op method where it also ran."""
    ac = meta.get("acnet")
    if not ac:
        raise ValueError("the results hold no AC network bench")
    st = ac["settings"]
    t = st["tolerance"]
    pts = ac["points"]
    n_op = sum(1 for p in pts if "op" in p["methods"])
    out = ["### The analysis checked by an AC bench of the network (`make acnet`)", "",
           f"Made by `{ac['command']}` at commit {ac['commit']}, {ac['n_points']} points, {ac['wall_s']:.0f} s. "
           f"{ac['network'][0].upper() + ac['network'][1:]}. The kit's cap_cmim and PMOS models. Every point is "
           "decided by the feed method: every node of the pseudo-resistor chain, X and the output held at the "
           f"analysis' DC solution through a DC feed (a source behind {st['feed_l_h']:g} H: a short at DC, an open "
           "in the AC range), so ngspice solves none of the chain's femtoampere nodes; the feeds' currents are the "
           "analysis' KCL misses, and the AC analysis is the network linearised at the analysis' operating point. "
           f"Each point runs again at gmin {st['gmin_check']:g} with {st['feed_l_check_h']:g} H (against "
           f"{st['gmin']:g} and {st['feed_l_h']:g} H) and must agree. Where the analysis' lower corner is resolved "
           f"and at least {st['check_min_f_low_hz']:g} Hz ({n_op} of {ac['n_points']} points), ngspice's own "
           "operating point of the network is run and judged as well (op method). Tolerances (benches/acnet.yaml): "
           f"the current at X and at each chain node at most the larger of {t['i_rel']:.0%} of the leakage and "
           f"{_si(t['i_abs_a'], 'A')}; f_low within {t['f_low_rel']:.0%} where the analysis resolves it, else at "
           f"most its bound plus {t['f_low_rel']:.0%}; each gain inside the analysis' value or range widened by "
           f"{t['gain_db']:g} dB, and upward by the bench's own peaking above its passband (the analysis' formula "
           f"has no peaking); the passband within {t['gain_db']:g} dB of 20 log10(Cin/Cf). "
           f"All {ac['n_points']} points pass (the results refuse a bench file with a failed point); none is left undecided "
           "(the bench's command fails otherwise).", "",
           "| point | methods | f_low bench / analysis | current at X / tolerance | largest at a chain node / tolerance "
           "| gain 0.5 / 5 / 100 Hz, bench (analysis) | peaking |",
           "|---|---|---|---|---|---|---|"]
    for p in pts:
        fd, a = p["feed"], p["analysis"]
        b = fd["bench"]
        fb = _bound(not b["f_low_is_bound"], b["f_low_hz"], b["f_low_max_hz"], "Hz", "≤")
        fa = _bound(a["f_low_resolved"], a["f_low_hz"], a["f_low_max_hz"], "Hz", "≤")
        gains = " / ".join(f"{fd['gains'][k]['bench_db']:.2f} ({_gain_range(fd['gains'][k]['range_db'])})"
                           for k in fd["gains"])
        out.append(f"| {p['id']} | {' + '.join(p['methods'])} | {fb} / {fa} "
                   f"| {_si(fd['dc_current']['i_feed_a'], 'A')} / {_si(fd['dc_current']['i_tol_a'], 'A')} "
                   f"| {_si(fd['chain_nodes']['i_feed_a'], 'A')} ({fd['chain_nodes']['worst_analysis_node']}) / "
                   f"{_si(fd['chain_nodes']['i_tol_a'], 'A')} | {gains} | {b['peak_db']:.2f} dB |")
    sm = ac["summary"]
    out += ["", f"- Highest lower corner, bench: {'≤ ' if sm['f_low_highest_bench_hz']['is_bound'] else ''}"
            f"{sm['f_low_highest_bench_hz']['value']:.4g} Hz at {sm['f_low_highest_bench_hz']['at']}; analysis: "
            f"{'≤ ' if sm['f_low_highest_analysis_hz']['is_bound'] else ''}"
            f"{sm['f_low_highest_analysis_hz']['value']:.4g} Hz at {sm['f_low_highest_analysis_hz']['at']}.",
            f"- Least margin of a current check: {sm['i_over_tol_highest']['value']:.2f} of its tolerance at "
            f"{sm['i_over_tol_highest']['at']}.",
            f"- Largest gain difference (op method: bench minus analysis; feed method: the distance outside its allowed interval): "
            f"{sm['gain_diff_largest_db']['value']:+.3f} dB at {sm['gain_diff_largest_db']['at']}; highest peaking "
            f"{sm['peak_db_highest']['value']:.2f} dB at {sm['peak_db_highest']['at']}."]
    for p in pts:
        if "op" in p["methods"]:
            o = p["op"]
            out.append(f"- Op method at {p['id']}: f_low {o['bench']['f_low_hz']:.4g} Hz, DC output "
                       f"{o['diff']['v_out_dc_v'] * 1e3:+.2f} mV off the analysis' (as a current "
                       f"{_si(o['dc_current']['i_err_a'], 'A')}, tolerance {_si(o['dc_current']['i_tol_a'], 'A')}).")
    out.append("")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Write the main job's report, or (--slow-state) the "
                                             "review-time summary of the slow steady state")
    ap.add_argument("--spec", default=str(SPEC), help="the specification file")
    ap.add_argument("--results")
    ap.add_argument("--slow-state", nargs=2, metavar=("SCHEMATIC_FULL", "EXTRACTED_FULL"),
                    help="the drift bench's full-form files (make drift-full)")
    ap.add_argument("--sim", nargs=2, metavar=("SCHEMATIC", "EXTRACTED"), help="the step bench's files")
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        if a.slow_state:
            if not a.sim:
                raise ValueError("--slow-state needs --sim")
            full = {k: json.loads(Path(p).read_text(encoding="utf-8")) for k, p in zip(("schematic", "extracted"), a.slow_state)}
            sims = {k: json.loads(Path(p).read_text(encoding="utf-8")) for k, p in zip(("schematic", "extracted"), a.sim)}
            text = slow_state_markdown(full, sims, load_spec(a.spec))
        else:
            if not a.results:
                raise ValueError("--results is needed")
            results = json.loads(Path(a.results).read_text(encoding="utf-8"))
            text = render(results, spec_path=a.spec, results_path=a.results)
    except (OSError, KeyError, ValueError, TypeError) as e:
        print(f"report: ERROR: {e}", file=sys.stderr)
        return 1
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".part")
    tmp.write_text(text, encoding="utf-8")
    os.replace(tmp, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
