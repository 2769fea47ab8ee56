"""Collect the main job's figures into build/results.json (the unmet list's input).

Reads, strictly (a missing file, a failed run or an absent figure is an error,
never a zero):

- build/sim/schematic.json and build/sim/extracted.json (iftrip.bench):
  gain, bandwidth and power per CI corner, for each source;
- build/signoff/area.json (iftrip.signoff.area): the layout's area;
- build/signoff/drc.json, lvs.json, pex.json and guardring.txt: the gates'
  verdicts, kept in ``meta`` for the report (the gates themselves fail the
  make target that runs them);
- build/lowfreq/lowfreq.json (iftrip.lowfreq): the low-frequency analysis at
  every MOS corner and temperature; kept in ``meta`` for the report, and what
  its figures break goes to ``listed`` (the unmet list prints it; see
  iftrip.unmet);
- build/lowfreq/acnet.json (iftrip.acnet): the AC bench of the feedback network,
  every point of the analysis passed;
- build/sim/drift_schematic.json and drift_extracted.json (iftrip.drift, short
  form): drift rates at the CI corners, the gmin comparison and the cross-check
  with the analysis (a cross-check that does not hold goes to ``listed``).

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

from .provenance import code_files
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
    the two). The code of each step is among them: the module run with
    ``python -m`` and every module of the project it imports
    (iftrip.provenance.code_files), with iftrip.spec's where the Makefile's
    recipe reads the specification through it, so a verdict made by code
    older than the code on disk is refused like one made from older inputs."""
    b, r, spec = Path(build), Path(root), Path(spec_path)

    def code(*modules):
        out = []
        for m in modules:
            out += [f for f in code_files(m, r) if f not in out]
        return out

    net = b / "netlist" / f"{cell}.spice"
    cdl = b / "netlist" / f"{cell}.cdl"
    gds = b / "layout" / f"{cell}.gds"
    osdi = b / "models" / "psp103_lim.osdi"
    design = [r / "design" / "params.yaml", r / "design" / "templates" / "amp.spice.j2", spec,
              *code("iftrip.netlist")]
    bench = [r / "benches" / "settings.yaml", r / "benches" / "templates" / "step.sp.j2",
             r / "benches" / "templates" / "trip.sp.j2", *code("iftrip.bench")]
    lowfreq = [r / "benches" / "lowfreq.yaml", *(r / "benches" / "templates" / f"lowfreq_{k}.sp.j2"
                                                 for k in ("dc", "prdev", "op", "devop")),
               *code("iftrip.lowfreq")]
    acnet = [r / "benches" / "acnet.yaml", r / "benches" / "templates" / "acnet.sp.j2", *code("iftrip.acnet")]
    drift = [r / "benches" / "drift.yaml", *code("iftrip.drift")]
    deps = {
        net: design,
        cdl: design,
        osdi: [r / "models" / "psp103_limit.patch", *code("iftrip.models")],
        gds: [cdl, r / "layout" / "gen_layout.py"],
        b / "sim" / "schematic.json": [net, osdi, spec, *bench, b / "sim" / "drift_schematic.json"],
        b / "signoff" / "drc.json": [gds, *code("iftrip.signoff.drc")],
        b / "signoff" / "lvs.json": [gds, cdl, spec, *code("iftrip.signoff.lvs", "iftrip.spec")],
        b / "signoff" / "guardring.txt": [gds, r / "layout" / "check_guard_ring.py"],
        b / "signoff" / "pex.json": [gds, cdl, spec, *code("iftrip.signoff.pex", "iftrip.spec")],
        b / "sim" / "extracted.json": [b / "signoff" / "pex.json", b / "signoff" / "lvs.json", osdi,
                                       spec, *bench, b / "sim" / "drift_extracted.json"],
        b / "signoff" / "area.json": [gds, spec, *code("iftrip.signoff.area", "iftrip.spec")],
        b / "lowfreq" / "lowfreq.json": [net, osdi, gds, spec, *lowfreq, *bench],
        b / "lowfreq" / "acnet.json": [b / "lowfreq" / "lowfreq.json", spec, *acnet],
        b / "sim" / "drift_schematic.json": [net, osdi, spec, b / "lowfreq" / "lowfreq.json", *bench, *drift],
        b / "sim" / "drift_extracted.json": [b / "signoff" / "pex.json", b / "signoff" / "lvs.json", osdi,
                                             spec, b / "lowfreq" / "lowfreq.json", *bench, *drift],
    }
    return {t: list(dict.fromkeys(srcs)) for t, srcs in deps.items()}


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
    listed: list[dict] = []
    meta["lowfreq"], more = lowfreq_meta(spec, build / "lowfreq" / "lowfreq.json")
    listed += more
    meta["acnet"] = acnet_meta(build / "lowfreq" / "acnet.json", meta["lowfreq"])
    meta["drift"] = {}
    for src in ("schematic", "extracted"):
        meta["drift"][src], more = drift_meta(spec, build / "sim" / f"drift_{src}.json", src)
        listed += more
    return {"schema": 1, "meta": meta, "rows": rows, "listed": listed}


DRIFT_X_CM_MV = 5.0      # the project's acceptance bound on the input common mode's drift over one 5 Hz period


def drift_acceptance(spec, rows: list[dict]) -> dict:
    """Per corner, the drift rates (mV/ms) from the slow steady state (the drift bench's run at
    its refined state, ``slow_state``) extrapolated over one period of the THD row's
    frequency: |out_diff| below 1 % of the THD row's differential output level (peak to
    peak) and |x_cm| below DRIFT_X_CM_MV; both must hold at every corner."""
    thd = spec.row("thd").conditions
    period_ms = 1e3 / float(thd["frequency_hz"])
    lim_diff = 0.01 * float(thd["output_mvpp_diff"])
    out = []
    for r in rows:
        rates = r["slow_state"]["rates_mv_per_ms"]
        if not all(_finite(rates.get(k)) for k in ("out_diff", "x_cm")):
            raise ResultsBuildError(f"{r['corner']}: no drift rates from the slow state")
        rd = rates["out_diff"] * period_ms
        rx = rates["x_cm"] * period_ms
        st = r["slow_state"].get("steps") or [{}]
        slope = st[-1].get("slope_per_s")
        # for the record: where the inputs relax exponentially (time constant 1/|slope|, a few
        # milliseconds at the hot corners), the distance to the drift's zero bounds how far they move
        to_zero = abs(rates["x_cm"] / slope) * 1e3 if _finite(slope) and slope else None
        out.append({"corner": r["corner"], "x_v": r["slow_state"]["x1_v"], "out_diff_mv": rd, "x_cm_mv": rx,
                    "x_cm_to_zero_mv": to_zero,
                    "ok": bool(abs(rd) < lim_diff and abs(rx) < DRIFT_X_CM_MV)})
    return {"period_ms": period_ms, "out_diff_limit_mv": lim_diff, "x_cm_limit_mv": DRIFT_X_CM_MV,
            "corners": out}


def drift_meta(spec, path: Path, source: str) -> tuple[dict, list[dict]]:
    """The drift bench (short form) at the CI corners: drift rates per corner, the gmin
    comparison (schematic), and the cross-check against the analysis' net current. A
    missing or garbled file, a missing corner or a cross-check that could not run is an
    error; a cross-check that does not hold at a corner goes to ``listed``."""
    d = _load(path)
    for key in ("commit", "command"):
        if not isinstance(d.get(key), str) or not d[key].strip():
            raise ResultsBuildError(f"{path}: no {key} recorded")
    if d.get("source") != source or d.get("failures"):
        raise ResultsBuildError(f"{path}: not a passed drift run of the {source} netlist: {d.get('failures')!r}"[:400])
    ci = spec.corner_ids("ci_short")
    corners = d.get("corners")
    if not isinstance(corners, list) or sorted(c.get("corner") for c in corners) != sorted(ci):
        raise ResultsBuildError(f"{path}: the corners are not the specification's CI short form {ci}")
    rows = []
    for c in corners:
        try:
            f = c["runs"]["drift"]["figures"]
            r = f["rates"]
            row = {"corner": c["corner"], "periods": f["periods"], "x_cm_mean_v": f["x_cm_mean_v"],
                   "f_osc_hz": f["f_osc_hz"], "power_nw": f["power_mean_nw"],
                   "rates_mv_per_ms": {k: r[k]["rate"] for k in ("x_cm", "out_cm", "out_diff", "x_diff")},
                   "se_mv_per_ms": {k: r[k]["se"] for k in ("x_cm", "out_cm", "out_diff", "x_diff")},
                   "wall_s": c["runs"]["drift"]["wall_s"], "gmin": c["runs"]["drift"]["gmin"]}
            ss = c["slow_state"]
            row["slow_state"] = {k: ss[k] for k in ("method", "x0_v", "rate0_mv_per_ms", "slope_per_s", "x1_v",
                                                    "x1_mean_v", "rates_mv_per_ms", "se_mv_per_ms", "f_osc_hz",
                                                    "power_nw", "wall_s")}
            row["slow_state"]["steps"] = [{k: st[k] for k in ("step", "method", "slope_per_s", "x_v", "x_mean_v",
                                                             "rate_x_cm", "rate_out_diff")} for st in ss["steps"]]
        except (KeyError, TypeError) as e:
            raise ResultsBuildError(f"{path}: {c.get('corner')}: no drift figures ({e})") from None
        if not all(_finite(v) for v in row["rates_mv_per_ms"].values()):
            raise ResultsBuildError(f"{path}: {c['corner']}: a drift rate is not a finite number")
        if "gmin_check" in c:
            g = c["gmin_check"]
            if not all(g[k].get("ok") is True for k in ("x_cm", "out_cm", "out_diff")):
                raise ResultsBuildError(f"{path}: {c['corner']}: the second gmin changed the drift: {g!r}"[:400])
            row["gmin_check"] = {k: g[k] for k in ("x_cm", "out_cm", "out_diff")}
            row["gmin_second"] = c["runs"]["gmin_second"]["gmin"]
        elif source == "schematic":
            raise ResultsBuildError(f"{path}: {c['corner']}: no gmin comparison (the short form runs it on "
                                    "the schematic)")
        rows.append(row)
    cc = d.get("cross_check")
    if not isinstance(cc, dict) or "corners" not in cc or sorted(x["corner"] for x in cc["corners"]) != sorted(ci):
        raise ResultsBuildError(f"{path}: the cross-check against the analysis did not run: {cc!r}"[:400])
    meta = {k: d[k] for k in ("commit", "command", "form", "wall_s", "lowfreq")}
    meta["settings"] = d["drift_settings"]
    meta["corners"] = rows
    meta["cross_check"] = cc
    listed = []
    # the acceptance figures of the drift from the slow steady state (the bench's probe starts the
    # inputs there): extrapolated over one period of the THD row's frequency, the differential
    # output's drift below 1 % of the THD row's output level and the input common mode's below
    # DRIFT_X_CM_MV
    meta["acceptance"] = drift_acceptance(spec, rows)
    miss = [a for a in meta["acceptance"]["corners"] if not a["ok"]]
    if miss:
        acc = meta["acceptance"]
        listed.append({"id": f"drift_from_slow_state_{source}", "row": None, "kind": "drift bench",
                       "text": f"from the slow steady state ({source}), extrapolated over {acc['period_ms']:g} ms: "
                               + "; ".join(f"{a['corner']}: output differential {a['out_diff_mv']:+.3g} mV "
                                           f"(limit {acc['out_diff_limit_mv']:g}), input common mode "
                                           f"{a['x_cm_mv']:+.3g} mV (limit {acc['x_cm_limit_mv']:g})" for a in miss),
                       "command": f"make drift (build/sim/drift_{source}.json)"})
    bad = [x for x in cc["corners"] if x.get("ok") is not True]
    if bad:
        listed.append({"id": f"drift_cross_check_{source}", "row": None, "kind": "check",
                       "text": f"the drift rate of the input common mode times the node capacitance does not "
                               f"equal the analysis' net current within {cc['tol_rel']:.0%} plus "
                               f"{cc['k_sigma']:g} standard errors on the {source} netlist at "
                               + ", ".join(f"{x['corner']} (ratio {x.get('ratio', float('nan')):.2f})" for x in bad),
                       "command": "make drift"})
    return meta, listed


def acnet_meta(path: Path, lowfreq: dict) -> dict:
    """The AC bench of the feedback network against the analysis: it must have run every
    point of the analysis and passed each; no point may be left undecided (the bench's
    command fails otherwise; a file that says otherwise is refused here too)."""
    d = _load(path)
    for key in ("commit", "command"):
        if not isinstance(d.get(key), str) or not d[key].strip():
            raise ResultsBuildError(f"{path}: no {key} recorded")
    pts = d.get("points")
    if d.get("pass") is not True or d.get("n_failed") != 0 or not isinstance(pts, list):
        raise ResultsBuildError(f"{path}: the AC network bench did not pass: failed {d.get('failed')!r}"[:400])
    want = {f"{c['mos']}/{cap}/{c['temp_c']:g}C" for c in lowfreq["corners"] for cap in c["cap"]}
    have = [p.get("id") for p in pts]
    if sorted(have) != sorted(want) or any(p.get("pass") is not True for p in pts):
        raise ResultsBuildError(f"{path}: the bench's points are not the analysis' {len(want)} points, "
                                "each decided and passed")
    if d.get("n_not_decided", 0) != 0 or d.get("not_decided", []) != []:
        raise ResultsBuildError(f"{path}: points not decided: {d.get('not_decided')!r}"[:400])
    if d.get("lowfreq_commit") != lowfreq["commit"]:
        raise ResultsBuildError(f"{path}: made from an analysis of commit {d.get('lowfreq_commit')}, "
                                f"not the one collected ({lowfreq['commit']})")
    keep = {k: d[k] for k in ("commit", "command", "network", "settings", "summary", "n_points", "wall_s")}
    keep["points"] = pts
    return keep


def lowfreq_meta(spec, path: Path) -> tuple[dict, list[dict]]:
    """The low-frequency analysis' figures for the report, and the unmet list's entries
    for what they break: the gain row at the THD row's frequency, a missing operating
    point of the OTA inputs, the noise that leakage and the pseudo-resistor add."""
    lf = _load(path)
    for key in ("commit", "command"):
        if not isinstance(lf.get(key), str) or not lf[key].strip():
            raise ResultsBuildError(f"{path}: no {key} recorded")
    if lf.get("failures"):
        raise ResultsBuildError(f"{path}: the analysis failed: {lf['failures']}")
    corners = lf.get("corners")
    want = {(m, float(t)) for m in spec.mos for t in (*spec.temperatures_c, 27.0)}
    if not isinstance(corners, list) or {(c.get("mos"), float(c.get("temp_c", "nan"))) for c in corners} != want \
            or len(corners) != len(want):
        raise ResultsBuildError(f"{path}: the corners are not the specification's MOS corners at "
                                f"{sorted({t for _, t in want})} C")
    oc = lf.get("option_check")
    if not isinstance(oc, dict) or oc.get("differences") != []:
        raise ResultsBuildError(f"{path}: the option check did not pass: {oc!r}"[:400])
    v = lf.get("verdicts")
    if not isinstance(v, dict):
        raise ResultsBuildError(f"{path}: no verdicts")
    for c in corners:
        if set(c.get("cap", {})) != set(spec.cap):
            raise ResultsBuildError(f"{path}: {c.get('id')}: the CAP corners are not the specification's")
    keep = ("id", "mos", "temp_c", "v_out_cm", "range", "op", "pr", "devices", "c_gate_f", "c_node_f", "cap",
            "probe", "wall_s")
    for k in ("layout_antenna_diodes", "layout_json"):
        if k not in lf:
            raise ResultsBuildError(f"{path}: no {k} (the layout's antenna diodes)")
    meta = {k: lf[k] for k in ("commit", "command", "settings", "verdicts", "option_check", "noise_band_hz",
                               "layout_antenna_diodes", "layout_json")}
    meta["corners"] = [{**{k: c[k] for k in keep},
                        "antenna_diode": {k: v for k, v in c["antenna_diode"].items() if k != "i_a"}}
                       for c in corners]
    listed = []
    cmd = "make lowfreq"
    # the gain row at the THD row's frequency and the inputs' operating point were met at
    # every point from the chained pseudo-resistor on (design/lowfreq-fix.md): a miss is a
    # failed gate (iftrip.lowfreq exits 1 and writes no file), never a listed item
    if v["gain_miss"] or v["no_operating_point"]:
        raise ResultsBuildError(f"{path}: the low-frequency gate is missed (gain at {v['frequency_hz']:g} Hz: "
                                f"{[m['id'] for m in v['gain_miss']]}; no operating point in range: "
                                f"{v['no_operating_point']})")
    if v["gain_miss"]:
        f = v["frequency_hz"]
        listed.append({"id": "gain_at_5hz", "row": "gain", "kind": "low-frequency analysis",
                       "text": f"missed at {f:g} Hz (the THD row's frequency) at {len(v['gain_miss'])} of "
                               f"{v['n_points']} corner points ({', '.join(m['id'] for m in v['gain_miss'])}): "
                               f"least {'>= ' if v['least_gain']['gain_is_bound'] else ''}"
                               f"{v['least_gain']['gain_db']:.2f} dB at {v['least_gain']['id']} "
                               f"(feedback network with an ideal amplifier; the pseudo-resistor's lower corner "
                               f"reaches {'' if v['highest_f_low']['f_low_resolved'] else '<= '}"
                               f"{v['highest_f_low']['f_low_max_hz']:.3g} Hz at {v['highest_f_low']['id']}); "
                               f"limit {spec.row('gain').limit_text()}",
                       "command": cmd})
    if v["no_operating_point"]:
        listed.append({"id": "no_dc_operating_point", "row": None, "kind": "function",
                       "text": "the OTA inputs have no DC operating point inside the working input range at "
                               + ", ".join(v["no_operating_point"]), "command": cmd})
    ad = v.get("antenna_diode")
    if ad is None:
        raise ResultsBuildError(f"{path}: no verdict on the layout's antenna diodes")
    if ad:
        listed.append(antenna_diode_listed(ad, v["antenna_diode_out_of_range"], cmd))
    noise = noise_listed(spec.row("noise"), v["highest_noise"], lf["noise_band_hz"], corners, cmd)
    if noise is not None:
        listed.append(noise)
    return meta, listed


def antenna_diode_span(ad: list[dict]) -> tuple[dict, dict]:
    """The points of the analysis' antenna-diode verdict with the least and with the greatest
    |diode current at the operating point| (``i_at_op_a``), in that order."""
    return (min(ad, key=lambda x: abs(x["i_at_op_a"])), max(ad, key=lambda x: abs(x["i_at_op_a"])))


def antenna_diode_listed(ad: list[dict], out: list[str], cmd: str) -> dict:
    """The unmet list's entry for the antenna diodes the layout draws on the OTA inputs: the
    least and the greatest |diode current| at the operating point over the analysis' points
    (:func:`antenna_diode_span`), and the points whose operating point leaves the range."""
    least, worst = antenna_diode_span(ad)
    return {"id": "antenna_diodes_in_no_netlist", "row": None, "kind": "analysis",
            "text": "the layout draws an antenna diode (n+ diffusion in the substrate) on each OTA "
                    "input, which no netlist holds, so LVS, the extraction and the step and drift benches "
                    "do not see it (the low-frequency analysis counts it: with the kit's dantenna model it "
                    f"draws {abs(least['i_at_op_a']) * 1e12:.3g} pA ({least['id']}) to "
                    f"{abs(worst['i_at_op_a']) * 1e12:.3g} pA ({worst['id']}) at the operating point; "
                    f"out of the working range at {len(out)} of {len(ad)} corners"
                    f"{' (' + ', '.join(out) + ')' if out else ''})",
            "command": cmd}


def noise_listed(noise, hn: dict, band, corners, cmd: str) -> dict | None:
    """The unmet list's entry for the noise that leakage and the pseudo-resistors add, when
    the analysis' highest (``hn``, its verdict ``highest_noise``) is above the noise row's
    limit; None when it is not."""
    if not hn["noise_uvrms"] > noise.limit:
        return None
    return {"id": "noise_from_leakage", "row": "noise", "kind": "low-frequency analysis",
            "text": f"above the limit before the OTA's own noise is counted: the input devices' gate shot noise and the "
                    f"pseudo-resistors alone add {'<= ' if hn['noise_is_bound'] else ''}"
                    f"{hn['noise_uvrms']:.3g} µVrms at {hn['id']} "
                    f"over {band[0]:g}-{band[1]:g} Hz (least over corners "
                    f"{least_noise_text(corners)}); limit {noise.limit_text()}",
            "command": cmd}


def least_noise_text(corners) -> str:
    """The least added noise over the analysis' points, with '<=' where that point's figure
    is an upper bound (its pseudo-resistor conductance below the resolution)."""
    pts = [(f["noise_uvrms"]["total"], f.get("noise_is_bound", False), f"{c['mos']}/{cap}/{c['temp_c']:g}C")
           for c in corners for cap, f in c["cap"].items()]
    if not pts:
        raise ResultsBuildError("no noise figures")
    val, bound, pid = min(pts, key=lambda x: x[0])
    return f"{'<= ' if bound else ''}{val:.3g} µVrms at {pid}"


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
