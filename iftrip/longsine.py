"""Long 5 Hz sine at the THD row's output level, from the slow steady state (review time, not in CI).

The design notes ("Low-frequency behaviour of the spine's design") ran 5 Hz sines at
ss/cap_wcs/0C whose THD followed the OTA inputs' start state (about 4 % with them near
0.25 V, 0.2 % at the Muller trip point) while the settings made no difference. The inputs'
DC level is set by femtoamperes and keeps its start value for a long time, so this bench
starts where the block itself would sit, the slow steady state, and checks that a moved
start gives the same figures and that tighter settings do too.

What it does (``run_all``):

1. **Signal** from the specification (``--spec``): the THD row's conditions give the
   frequency (5 Hz) and the differential output level (200 mVpp); the gain row's nominal
   (26 dB) turns that into the input's differential amplitude, 100 mV / 10^(26/20), about
   5.01 mV peak, half on each input in antiphase about the step bench's input common mode.
   No limit is written here.
2. **Corner**: among the specification's CI short-form corners, the one whose measured
   oscillation period (``period_probe_s`` of each run in build/sim/schematic.json, the step
   bench's result) is the longest: fewest time steps per simulated second, the cheapest
   (:func:`pick_longest`, :func:`choose_corner`).
3. **Probe**: iftrip.bench.probe_run at that corner with the step bench's production
   settings (as iftrip.drift's probe stage): its final state gives every net of the block.
   The netlist is copied into the bench's own folder first, and every run includes that
   copy, so an edit of build/netlist during the runs reaches none of them (a change is
   reported).
4. **Start states** (:func:`read_slow_state`, :func:`start_state`): the probe's final state
   with XP and XN both set to the analysis' DC operating point of the input node at the
   corner's MOS corner and temperature (build/lowfreq/lowfreq.json, ``op.v_x``), and, where
   the analysis gives them (``op.pr_nodes``), the pseudo-resistors' inner nodes (XP side as
   given, XN side by the mirrored name). Run B moves XP and XN together by
   ``runs.moved_start_v`` (benches/longsine.yaml); the moved start must lie inside the
   analysis' working input range.
5. **Cost**: a short trial of the same deck (``trial.probe_periods`` probe periods) per
   settings gives the wall time per simulated millisecond; the projection of each full run
   is printed before it starts. A production run projected beyond ``trial.max_projected_s``
   fails the bench (nothing is left to reduce); run C takes the first of ``runs.tight``
   whose projection fits.
6. **Runs**, in parallel, one ngspice thread each (at most three at once): A from the slow
   state at production settings, B from the moved start at the same settings, C from the
   slow state at the tight settings; gmin ``runs.gmin`` in each. Each runs
   ``settle_periods + measure_periods`` sine periods and is checked as iftrip.bench checks
   its runs (exit code and log, reaching its stop time, starting from its .ic state).
7. **Figures** (:func:`sine_figures`): over the last ``measure_periods`` whole sine periods,
   a weighted least-squares projection (:func:`project`) of the differential input and
   output onto a constant, a straight line (the slow drift) and cos/sin of harmonics 1..N
   (``fourier.harmonics``). Gain = |Y1/X1| in dB (an output in antiphase with the input is a
   failure, not a figure), THD = sqrt(sum_k>=2 |Yk|^2)/|Y1|. The OTA's kHz oscillation ripple
   is not locked to the sine: over whole sine periods it averages out of every bin.
8. **Errors and gates**: |A - C| (gain dB, THD percentage points) is the settings' error,
   |A - B| the start state's; each must lie within ``tolerances`` (benches/longsine.yaml).

Any failed run, unparsed value or missing file fails the bench: exit 1 and no result file
(a run folder gets ``BENCH_FAILED``). A missed gate also exits 1 without the result file;
its figures are kept in ``<out>.part`` and reports/longsine.md says which gate missed.

Results: ``--out`` (build/sim/longsine.json), keys ``spec``, ``rows`` (the THD and gain rows
read), ``signal``, ``corner`` (with ``choice``), ``netlist`` (path, sha256, copy), ``lowfreq``,
``slow_state``, ``probe``, ``start_states``, ``window``, ``trials``, ``projection``, ``runs``
(``A``, ``B``, ``C``: start, settings, options, max step, wall time, figures), ``errors``
(``settings``, ``start``), ``tolerances``, ``gates``, ``verdict``, ``commit``,
``commit_end``, ``command``, ``started``, ``finished``, ``wall_s``, ``notes``; and the
committed summary ``--report`` (reports/longsine.md).

Command line::

    python -m iftrip.longsine --spec spec/amplifier.yaml --netlist build/netlist/iftrip_amp.spice \\
        --lowfreq build/lowfreq/lowfreq.json --sim build/sim/schematic.json \\
        --out build/sim/longsine.json --report reports/longsine.md [--trial-only]
"""

from __future__ import annotations

import argparse
import concurrent.futures as cf
import datetime as dt
import hashlib
import inspect
import json
import math
import shlex
import shutil
import sys
import threading
import time
from pathlib import Path

import numpy as np
import yaml

from . import bench, kit, measure, models, netlist as nl, provenance, runfiles
from .spec import Corner, SpecError, load_spec

ROOT = bench.ROOT
SETTINGS = ROOT / "benches" / "longsine.yaml"
LOWFREQ = ROOT / "build" / "lowfreq" / "lowfreq.json"
SIM = ROOT / "build" / "sim" / "schematic.json"
NETLIST = ROOT / "build" / "netlist" / "iftrip_amp.spice"
OUT = ROOT / "build" / "sim" / "longsine.json"
REPORT = ROOT / "reports" / "longsine.md"
TEMPLATE = "longsine.sp.j2"
VECTORS = ("v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(xa.xp)", "v(xa.xn)", "v(xa.pd)", "i(vdd)")
START_NETS = ("v(outp)", "v(outn)", "v(xa.xp)", "v(xa.xn)")
MAX_JOBS = 3                     # other workers share the machine's cores
FAILED_MARK = bench.FAILED_MARK


class LongSineError(bench.BenchError):
    """A long-sine run or figure that cannot be decided, or a missed gate."""


# --------------------------------------------------------------------------- settings

def load_settings(path=SETTINGS) -> dict:
    """benches/longsine.yaml, checked strictly: every section and key, their types."""
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text(encoding="utf-8"))
    except (OSError, yaml.YAMLError) as e:
        raise LongSineError(f"{path}: cannot read the settings: {e}") from None
    if not isinstance(data, dict):
        raise LongSineError(f"{path}: not a mapping of sections")
    need = {"runs": ("gmin", "settle_periods", "measure_periods", "moved_start_v", "maxstep", "tight"),
            "fourier": ("harmonics", "input_amp_rel"),
            "trial": ("probe_periods", "max_projected_s"),
            "tolerances": ("start", "settings")}
    for sec, keys in need.items():
        if not isinstance(data.get(sec), dict):
            raise LongSineError(f"{path}: missing section {sec!r}")
        for k in keys:
            if k not in data[sec]:
                raise LongSineError(f"{path}: section {sec!r} has no {k!r}")
    r = data["runs"]

    def num(x, where, positive=True):
        if not (isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)
                and (x > 0 or not positive)):
            raise LongSineError(f"{path}: {where} must be a {'positive ' if positive else ''}number, got {x!r}")
        return float(x)

    num(r["gmin"], "runs.gmin")
    for k in ("settle_periods", "measure_periods"):
        if not (isinstance(r[k], int) and not isinstance(r[k], bool) and r[k] >= 1):
            raise LongSineError(f"{path}: runs.{k} must be a whole number of periods, at least 1, got {r[k]!r}")
    if num(r["moved_start_v"], "runs.moved_start_v", positive=False) == 0:
        raise LongSineError(f"{path}: runs.moved_start_v must move the start (not 0)")
    if r["maxstep"] != "probe_period":
        raise LongSineError(f"{path}: runs.maxstep must be 'probe_period', got {r['maxstep']!r}")
    if not (isinstance(r["tight"], list) and 1 <= len(r["tight"]) <= 6):
        raise LongSineError(f"{path}: runs.tight must be a list of 1 to 6 candidates")
    for i, c in enumerate(r["tight"]):
        if not (isinstance(c, dict) and isinstance(c.get("name"), str) and c["name"]):
            raise LongSineError(f"{path}: runs.tight[{i}] needs a name")
        if "settings" in c:
            if set(c) - {"name", "settings"}:
                raise LongSineError(f"{path}: runs.tight[{i}]: 'settings' takes no other keys")
        elif not ({"model", "options_from", "maxstep_divisor"} <= set(c)):
            raise LongSineError(f"{path}: runs.tight[{i}] needs 'settings', or model, options_from "
                                "and maxstep_divisor")
        else:
            num(c["maxstep_divisor"], f"runs.tight[{i}].maxstep_divisor")
    h = data["fourier"]["harmonics"]
    if not (isinstance(h, int) and not isinstance(h, bool) and 2 <= h <= 50):
        raise LongSineError(f"{path}: fourier.harmonics must be a whole number from 2 to 50, got {h!r}")
    num(data["fourier"]["input_amp_rel"], "fourier.input_amp_rel")
    tp = data["trial"]["probe_periods"]
    if not (isinstance(tp, int) and not isinstance(tp, bool) and tp >= 2):
        raise LongSineError(f"{path}: trial.probe_periods must be a whole number, at least 2")
    num(data["trial"]["max_projected_s"], "trial.max_projected_s")
    for g in ("start", "settings"):
        t = data["tolerances"][g]
        if not isinstance(t, dict):
            raise LongSineError(f"{path}: tolerances.{g} must be a mapping")
        for k in ("gain_db", "thd_pp"):
            if k not in t:
                raise LongSineError(f"{path}: tolerances.{g} has no {k!r}")
            num(t[k], f"tolerances.{g}.{k}")
    num(data.get("timeout_s"), "timeout_s")
    return data


def tight_settings(cand: dict, settings: dict) -> dict:
    """A tight candidate of benches/longsine.yaml resolved against benches/settings.yaml:
    {name, model, options, maxstep_divisor, from}."""
    if "settings" in cand:
        sec = settings.get(cand["settings"])
        if not isinstance(sec, dict) or "options" not in sec or "model" not in sec:
            raise LongSineError(f"tight candidate {cand['name']}: no settings section {cand['settings']!r}")
        return {"name": cand["name"], "model": sec["model"], "options": sec["options"],
                "maxstep_divisor": float(sec.get("maxstep_divisor", 1.0)),
                "from": f"benches/settings.yaml {cand['settings']}"}
    sec = settings.get(cand["options_from"])
    if not isinstance(sec, dict) or "options" not in sec:
        raise LongSineError(f"tight candidate {cand['name']}: no settings section {cand['options_from']!r}")
    return {"name": cand["name"], "model": cand["model"], "options": sec["options"],
            "maxstep_divisor": float(cand["maxstep_divisor"]),
            "from": f"benches/settings.yaml {cand['options_from']} options, model {cand['model']}, "
                    f"max step divisor {cand['maxstep_divisor']}"}


# --------------------------------------------------------------------------- specification

def signal_from_spec(spec) -> dict:
    """Frequency and output level from the THD row's conditions, the input amplitude from
    the gain row's nominal gain: vin_peak_diff = (output Vpp / 2) / 10^(nominal / 20)."""
    thd, gain = spec.row("thd"), spec.row("gain")
    c = thd.conditions
    try:
        f = float(c["frequency_hz"])
        vpp = float(c["output_mvpp_diff"]) * 1e-3
    except (KeyError, TypeError, ValueError):
        raise LongSineError(f"{spec.path}: the THD row's conditions lack frequency_hz or output_mvpp_diff") from None
    if gain.nominal is None:
        raise LongSineError(f"{spec.path}: the gain row has no nominal gain")
    g = float(gain.nominal)
    if not (f > 0 and vpp > 0 and math.isfinite(g)):
        raise LongSineError(f"{spec.path}: implausible THD conditions f={f} Hz, {vpp} Vpp or gain {g} dB")
    vin = (vpp / 2) / 10 ** (g / 20)
    return {"freq_hz": f, "vout_pp_diff_v": vpp, "gain_nominal_db": g, "vin_peak_diff_v": vin,
            "thd_row": {"text": thd.text, "limit": thd.limit, "kind": thd.kind, "unit": thd.unit,
                        "conditions": dict(c)},
            "gain_row": {"text": gain.text, "nominal": gain.nominal, "tolerance": gain.tolerance}}


# --------------------------------------------------------------------------- corner

def pick_longest(periods: dict) -> str:
    """The key of the longest period; every value must be a positive finite number and the
    longest must be unique (a tie is undecided)."""
    if not periods:
        raise LongSineError("no periods to choose a corner from")
    for k, v in periods.items():
        if not (isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and v > 0):
            raise LongSineError(f"corner {k}: period {v!r} is not a positive number")
    top = measure.greatest(list(periods.values()))
    keys = [k for k, v in periods.items() if v == top]
    if len(keys) != 1:
        raise LongSineError(f"corners {keys} tie for the longest period {top:.6g} s")
    return keys[0]


def choose_corner(sim, corners) -> tuple[Corner, dict]:
    """The CI corner with the longest measured oscillation period in the step bench's result
    (``runs[i].period_probe_s`` of build/sim/schematic.json), with the record of the choice.
    Every corner must be in the result exactly once."""
    data = _load_json(sim, "step bench result")
    runs = data.get("runs")
    if not isinstance(runs, list) or not runs:
        raise LongSineError(f"{sim}: no runs in the step bench's result")
    if data.get("failures"):
        raise LongSineError(f"{sim}: the step bench's result lists failures")
    periods = {}
    for c in corners:
        m = [r for r in runs if r.get("corner") == c.id]
        if len(m) != 1:
            raise LongSineError(f"{sim}: {len(m)} runs for corner {c.id} (one expected)")
        if "period_probe_s" not in m[0]:
            raise LongSineError(f"{sim}: corner {c.id} has no period_probe_s")
        periods[c.id] = m[0]["period_probe_s"]
    best = pick_longest(periods)
    corner = next(c for c in corners if c.id == best)
    why = (f"longest measured oscillation period among the CI corners ({periods[best] * 1e6:.1f} us against "
           + ", ".join(f"{k} {v * 1e6:.2f} us" for k, v in periods.items() if k != best)
           + "): the fewest time steps per simulated second, the cheapest corner for a 0.2 s-period sine")
    return corner, {"periods_s": periods, "chosen": best, "why": why, "sim": provenance.repo_path(sim),
                    "sim_commit": data.get("commit"), "sim_netlist": data.get("netlist")}


# --------------------------------------------------------------------------- start state

def mirror_name(node: str) -> str:
    """The XN-side name of an XP-side node of the block: the last 'P' becomes 'N' (RMP -> RMN)."""
    n = node.upper()
    i = n.rfind("P")
    if i < 0:
        raise LongSineError(f"node {node!r} has no 'P' to mirror to the XN side")
    return n[:i] + "N" + n[i + 1:]


def _bare(node: str) -> str:
    n = str(node).strip().upper()
    return n[3:] if n.startswith("XA.") else n


def read_slow_state(lowfreq, corner: Corner) -> dict:
    """The slow steady state at the corner's MOS corner and temperature from the analysis'
    result: ``op.v_x`` (XP; XN the same) and, if ``op.pr_nodes`` exists, its nodes (XP side
    as given; an XN-side name already in the dict is kept as given, otherwise its mirror is
    set to the same value). Also the working range. A missing key or file fails."""
    lf = _load_json(lowfreq, "analysis result")
    cs = lf.get("corners")
    if not isinstance(cs, list):
        raise LongSineError(f"{lowfreq}: no corners list")
    m = [c for c in cs if isinstance(c, dict) and c.get("mos") == corner.mos
         and _is_num(c.get("temp_c")) and float(c["temp_c"]) == float(corner.temp_c)]
    if len(m) != 1:
        raise LongSineError(f"{lowfreq}: {len(m)} analysis corners for {corner.mos}/{corner.temp_c:g}C (one expected)")
    c = m[0]
    try:
        op = c["op"]
        v_x = op["v_x"]
        rng = c["range"]
        lo, hi = rng["lo_v"], rng["hi_v"]
    except (KeyError, TypeError):
        raise LongSineError(f"{lowfreq}: corner {c.get('id')} lacks op.v_x or range.lo_v/hi_v") from None
    for name, v in (("op.v_x", v_x), ("range.lo_v", lo), ("range.hi_v", hi)):
        if not _is_num(v):
            raise LongSineError(f"{lowfreq}: corner {c.get('id')}: {name} is not a finite number: {v!r}")
    if op.get("exists") is False:
        raise LongSineError(f"{lowfreq}: corner {c.get('id')}: the analysis found no operating point")
    nodes = {}
    pr = op.get("pr_nodes")
    if pr is not None:
        if not isinstance(pr, dict) or not pr:
            raise LongSineError(f"{lowfreq}: corner {c.get('id')}: op.pr_nodes is not a mapping of nodes")
        given = {_bare(k): v for k, v in pr.items()}
        for k, v in given.items():
            if not _is_num(v):
                raise LongSineError(f"{lowfreq}: corner {c.get('id')}: pr_nodes[{k}] is not a number: {v!r}")
            nodes[k] = float(v)
        mirror = (lf.get("pseudo_resistor") or {}).get("mirror_nodes")
        if mirror is not None:
            # the analysis names the XN side of each XP-side node (pseudo_resistor.mirror_nodes)
            if not isinstance(mirror, dict):
                raise LongSineError(f"{lowfreq}: pseudo_resistor.mirror_nodes is not a mapping")
            mirror = {_bare(k): _bare(v) for k, v in mirror.items()}
            for k, v in given.items():
                if k not in mirror:
                    raise LongSineError(f"{lowfreq}: pseudo_resistor.mirror_nodes names no XN-side node for {k}")
                nodes.setdefault(mirror[k], float(v))
        else:
            xn_given = {mirror_name(k) for k in given if "P" in k} & set(given)
            for k, v in given.items():
                if k in xn_given:
                    continue                # an XN-side node given with its XP-side one: as given
                nodes.setdefault(mirror_name(k), float(v))
    return {"lowfreq_corner": c.get("id"), "v_x": float(v_x), "pr_nodes": nodes, "pr_nodes_given": pr is not None,
            "range": {"lo_v": float(lo), "hi_v": float(hi)}, "v_rm_analysis": op.get("v_rm"),
            "lowfreq": provenance.repo_path(lowfreq), "lowfreq_commit": lf.get("commit"), "lowfreq_netlist": lf.get("netlist")}


def start_state(final_state: dict, slow: dict, dx: float = 0.0) -> dict:
    """The probe's final state (every net, keys as .ic takes them: OUTP, XA.XP, ...) with XP
    and XN at the slow state's v_x + dx and the pseudo-resistor nodes at theirs. Every node
    set must exist in the probe's state."""
    s = dict(final_state)
    for k in ("XA.XP", "XA.XN", "OUTP", "OUTN"):
        if k not in s:
            raise LongSineError(f"the probe's final state holds no {k}")
    v = round(slow["v_x"] + dx, 7)
    s["XA.XP"] = v
    s["XA.XN"] = v
    for k, val in slow.get("pr_nodes", {}).items():
        key = "XA." + _bare(k)
        if key not in s:
            raise LongSineError(f"pseudo-resistor node {k} of the analysis is not a net of the block "
                                f"(not in the probe's final state)")
        s[key] = round(float(val), 7)
    return s


# --------------------------------------------------------------------------- Fourier

def project(t, y, f, a, n_periods, n_harm, drift=True) -> dict:
    """Weighted least-squares projection of ``y(t)`` over ``n_periods`` whole periods of ``f``
    from ``a``: y ~ c0 + c1 (t - tm)/T + sum_k (a_k cos 2 pi k f t + b_k sin 2 pi k f t),
    k = 1..n_harm; trapezoid weights on the samples (the simulator's steps are uneven), the
    window's ends interpolated. Returns the phasors Y_k = a_k - j b_k (k = 1..n_harm, index
    k - 1), their amplitudes, the offset, the drift over the window and the rms residual.
    Fewer samples than a whole window, a non-finite sample or a bad axis fail."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if t.ndim != 1 or len(t) != len(y) or len(t) < 8:
        raise LongSineError(f"a projection needs a time axis and a waveform of equal length (>= 8), got "
                            f"{len(t)} and {len(y)}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise LongSineError("a waveform holds a non-finite sample (NaN or inf)")
    if not np.all(np.diff(t) > 0):
        raise LongSineError("the time axis does not increase")
    if not (isinstance(n_periods, int) and not isinstance(n_periods, bool) and n_periods >= 1):
        raise LongSineError(f"the window must hold a whole number of periods (>= 1), got {n_periods!r}")
    if not (isinstance(n_harm, int) and n_harm >= 1) or not (f > 0):
        raise LongSineError(f"bad projection parameters f={f!r}, harmonics={n_harm!r}")
    b = a + n_periods / f
    eps = 1e-9 * (b - a)
    if t[0] > a + eps or t[-1] < b - eps:
        raise LongSineError(f"the record [{t[0]:.6g}, {t[-1]:.6g}] s does not hold the {n_periods} whole "
                            f"period(s) [{a:.6g}, {b:.6g}] s")
    b = min(b, float(t[-1]))
    a = max(a, float(t[0]))
    m = (t > a) & (t < b)
    if int(m.sum()) < 4 * (2 * n_harm + 2):
        raise LongSineError(f"only {int(m.sum())} samples in the window for {n_harm} harmonics")
    tt = np.concatenate(([a], t[m], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[m], [np.interp(b, t, y)]))
    dtt = np.diff(tt)
    w = np.zeros_like(tt)
    w[:-1] += dtt / 2
    w[1:] += dtt / 2
    tm, span = (a + b) / 2, b - a
    ncol = (2 if drift else 1) + 2 * n_harm
    G = np.zeros((ncol, ncol))
    r = np.zeros(ncol)

    def basis(ts):
        cols = [np.ones_like(ts)]
        if drift:
            cols.append((ts - tm) / span)
        for k in range(1, n_harm + 1):
            ph = 2 * np.pi * k * f * ts
            cols.append(np.cos(ph))
            cols.append(np.sin(ph))
        return np.stack(cols, axis=1)

    chunk = 200_000
    for i in range(0, len(tt), chunk):
        B = basis(tt[i:i + chunk])
        Bw = B * w[i:i + chunk, None]
        G += Bw.T @ B
        r += Bw.T @ yy[i:i + chunk]
    try:
        c = np.linalg.solve(G, r)
    except np.linalg.LinAlgError:
        raise LongSineError("the projection's normal equations are singular") from None
    ss = 0.0
    for i in range(0, len(tt), chunk):
        e = yy[i:i + chunk] - basis(tt[i:i + chunk]) @ c
        ss += float(np.sum(w[i:i + chunk] * e * e))
    off = 2 if drift else 1
    ph = np.array([c[off + 2 * k] - 1j * c[off + 2 * k + 1] for k in range(n_harm)])
    return {"window_s": [a, b], "offset_v": float(c[0]), "drift_v": float(c[1]) if drift else 0.0,
            "phasors": ph, "amplitudes_v": np.abs(ph).tolist(), "residual_rms_v": math.sqrt(ss / span),
            "samples": int(len(tt))}


def thd_percent(amplitudes) -> float:
    """sqrt(sum of squares of harmonics 2..N) / fundamental, in percent."""
    a = np.asarray(amplitudes, float)
    if len(a) < 2 or not a[0] > 0:
        raise LongSineError("THD needs a positive fundamental and at least one harmonic")
    return float(100 * math.sqrt(float(np.sum(a[1:] ** 2))) / a[0])


def sine_figures(w: dict, f: float, a: float, n_periods: int, n_harm: int, vin_expected: float,
                 amp_rel: float) -> dict:
    """Gain, phase and THD of the differential output against the differential input over the
    window (:func:`project` with the drift term; the plain projection without it is recorded
    beside it). ``w`` holds ``time``, ``v(outp)``, ``v(outn)``, ``v(inp)``, ``v(inn)``. The
    input's fundamental must be ``vin_expected`` within ``amp_rel``; an output whose
    fundamental lies more than 90 degrees from the input's is a wrong sense, a failure."""
    for k in ("time", "v(outp)", "v(outn)", "v(inp)", "v(inn)"):
        if k not in w or w[k] is None:
            raise LongSineError(f"vector {k} missing from the record")
    t = np.asarray(w["time"], float)
    din = np.asarray(w["v(inp)"], float) - np.asarray(w["v(inn)"], float)
    dout = np.asarray(w["v(outp)"], float) - np.asarray(w["v(outn)"], float)
    fin = project(t, din, f, a, n_periods, n_harm)
    fout = project(t, dout, f, a, n_periods, n_harm)
    plain = project(t, dout, f, a, n_periods, n_harm, drift=False)
    x1, y1 = fin["phasors"][0], fout["phasors"][0]
    if not (vin_expected > 0 and abs(abs(x1) - vin_expected) <= amp_rel * vin_expected):
        raise LongSineError(f"the input's fundamental is {abs(x1) * 1e3:.5g} mV, not the deck's "
                            f"{vin_expected * 1e3:.5g} mV (tolerance {amp_rel:g})")
    h = y1 / x1
    if not h.real > 0:
        raise LongSineError(f"the output's fundamental lies {math.degrees(math.atan2(h.imag, h.real)):.1f} "
                            "degrees from the input's: wrong sense (antiphase) or no response")
    thd = thd_percent(fout["amplitudes_v"])
    return {"gain_db": 20 * math.log10(abs(h)), "gain_lin": float(abs(h)),
            "phase_deg": math.degrees(math.atan2(h.imag, h.real)), "thd_pct": thd,
            "thd_plain_pct": thd_percent(plain["amplitudes_v"]),
            "gain_plain_db": 20 * math.log10(abs(plain["phasors"][0] / x1)),
            "vout_fund_pp_v": 2 * abs(y1), "vin_fund_peak_v": abs(x1), "thd_in_pct": thd_percent(fin["amplitudes_v"]),
            "harmonics_v": fout["amplitudes_v"], "harmonics_rel_pct": [100 * x / abs(y1) for x in fout["amplitudes_v"]],
            "out_offset_v": fout["offset_v"], "out_drift_v": fout["drift_v"],
            "residual_rms_v": fout["residual_rms_v"], "window_s": fout["window_s"], "samples": fout["samples"],
            "harmonics": n_harm, "periods": n_periods}


def state_figures(w: dict, a: float, b: float, vdd: float) -> dict:
    """Means over the window [a, b]: input common mode (and over its first and last tenth),
    output common mode, supply power; the oscillation frequency from PD's rising edges."""
    for k in ("time", "v(outp)", "v(outn)", "v(xa.xp)", "v(xa.xn)", "v(xa.pd)", "i(vdd)"):
        if k not in w:
            raise LongSineError(f"vector {k} missing from the record")
    t = np.asarray(w["time"], float)
    eps = 1e-9 * (b - a)
    if not (t[0] - eps <= a < b <= t[-1] + eps):
        raise LongSineError(f"the window [{a:.6g}, {b:.6g}] s is outside the record [{t[0]:.6g}, {t[-1]:.6g}] s")
    a, b = max(a, float(t[0])), min(b, float(t[-1]))       # the sum of periods may pass the end by a rounding
    xcm = (np.asarray(w["v(xa.xp)"]) + np.asarray(w["v(xa.xn)"])) / 2
    ocm = (np.asarray(w["v(outp)"]) + np.asarray(w["v(outn)"])) / 2
    p = -np.asarray(w["i(vdd)"]) * vdd * 1e9
    tenth = (b - a) / 10
    e = measure.rising_edges(t, np.asarray(w["v(xa.pd)"]), vdd / 2)
    e = e[(e >= a) & (e <= b)]
    if len(e) < 3:
        raise LongSineError(f"only {len(e)} oscillation edges in the window: the OTA did not oscillate")
    return {"x_cm_mean_v": measure.mean_between(t, xcm, a, b),
            "x_cm_first_tenth_v": measure.mean_between(t, xcm, a, a + tenth),
            "x_cm_last_tenth_v": measure.mean_between(t, xcm, b - tenth, b),
            "x_cm_start_v": float(xcm[0]),
            "out_cm_mean_v": measure.mean_between(t, ocm, a, b),
            "power_mean_nw": measure.mean_between(t, p, a, b),
            "f_osc_hz": (len(e) - 1) / float(e[-1] - e[0]), "osc_periods": int(len(e) - 1)}


def per_period(w: dict, signal: dict, lset: dict, vdd: float) -> list[dict]:
    """The same figures over each whole sine period of the record, the settling ones included
    (recorded, not gated): how far the figures still move from period to period."""
    f = signal["freq_hz"]
    lr = lset["runs"]
    out = []
    for k in range(lr["settle_periods"] + lr["measure_periods"]):
        g = sine_figures(w, f, k / f, 1, lset["fourier"]["harmonics"], signal["vin_peak_diff_v"],
                         lset["fourier"]["input_amp_rel"])
        st = state_figures(w, *g["window_s"], vdd)
        out.append({"period": k + 1, "start_s": k / f, "gain_db": g["gain_db"], "phase_deg": g["phase_deg"],
                    "thd_pct": g["thd_pct"], "x_cm_mean_v": st["x_cm_mean_v"], "out_cm_mean_v": st["out_cm_mean_v"]})
    return out


# --------------------------------------------------------------------------- helpers

def _is_num(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def _load_json(x, what: str) -> dict:
    if isinstance(x, dict):
        return x
    p = Path(x)
    if not p.is_file():
        raise LongSineError(f"{what} not found: {p}")
    try:
        d = json.loads(p.read_text(encoding="utf-8"))
    except (OSError, ValueError) as e:
        raise LongSineError(f"{p}: cannot read the {what}: {e}") from None
    if not isinstance(d, dict):
        raise LongSineError(f"{p}: the {what} is not a JSON object")
    return d


def sha256(path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def gmin_options(options: str, gmin: float) -> str:
    if "gmin" in options.lower():
        raise LongSineError(f"the options already set gmin: {options!r}")
    return f"{options} gmin={gmin:.0e}"


_PROGRESS_LOCK = threading.Lock()


def progress(msg: str) -> None:
    with _PROGRESS_LOCK:
        sys.stderr.write(f"longsine: {msg}\n")
        sys.stderr.flush()


def command_line() -> str:
    if sys.argv and sys.argv[0].endswith("longsine.py"):
        return " ".join(["python -m iftrip.longsine", *(shlex.quote(x) for x in sys.argv[1:])])
    return "iftrip.longsine.run_all (called from Python: " + " ".join(shlex.quote(x) for x in sys.argv) + ")"


def corner_tag(c: Corner) -> str:
    return f"{c.mos}_{c.cap}_{c.temp_c:g}C"


class Ctx:
    """What every run of the bench shares."""

    def __init__(self, corner, run_root, netlist_copy, cell, ports, spec, settings, lset, osdi, signal):
        self.corner, self.run_root, self.netlist = corner, Path(run_root), netlist_copy
        self.settings, self.lset, self.osdi, self.signal = settings, lset, osdi, signal
        self.st = settings["step"]
        self.vdd = float(spec.block["supply_v"])
        self.cload_pf = float(spec.block["load_pf_each_output"])
        self.cell, self.ports = cell, ports
        self.folders, self.lock = [], threading.Lock()
        self.slots = threading.BoundedSemaphore(MAX_JOBS)

    def folder(self, kind: str, model: str):
        f = self.run_root / f"longsine_{corner_tag(self.corner)}_{kind}"
        with self.lock:
            if f in self.folders:
                raise LongSineError(f"run folder {f} used twice")
            self.folders.append(f)
        if f.exists():
            shutil.rmtree(f)
        if model == "limited":
            env = kit.prepare_run_folder(f, psp_osdi=self.osdi)
        elif model == "kit":
            env = kit.prepare_run_folder(f)
        else:
            raise LongSineError(f"unknown model build {model!r}")
        return f, env

    def common(self, options: str) -> dict:
        c = self.corner
        return dict(mos=c.mos, cap=c.cap, temp=c.temp_c, netlist=str(self.netlist), options=options, vdd=self.vdd,
                    vin_cm=self.st["vin_cm_v"], ports=self.ports, cell=self.cell, cload=f"{self.cload_pf:g}p")


def run_sine(ctx: Ctx, kind: str, ic: dict, mode: dict, period: float, tstop: float, measure_fig: bool) -> dict:
    """One sine run of the deck from ``ic`` for ``tstop`` s with ``mode`` (model, options,
    maxstep_divisor); holds one of the three ngspice slots. Checked: the log (bench.run_ngspice),
    the data reaching tstop, the start. With ``measure_fig`` the figures of the last
    measure_periods whole sine periods."""
    with ctx.slots:
        progress(f"start {ctx.corner.id} {kind} ({tstop:.4g} s simulated, {mode['name']} settings)")
        t0 = time.time()
        try:
            folder, env = ctx.folder(kind, mode["model"])
            options = gmin_options(mode["options"], ctx.lset["runs"]["gmin"])
            maxstep = period / ctx.st["maxstep_per_period"] / float(mode["maxstep_divisor"])
            sg = ctx.signal
            deck = bench.render(TEMPLATE, title=f"long sine {kind} {ctx.corner.id} {mode['name']}", run=kind,
                                vin_peak_diff=float(f"{sg['vin_peak_diff_v']:.9g}"), freq=sg["freq_hz"],
                                ic_nodes=ic, tprint=f"{period / ctx.st['tprint_per_period']:.4e}",
                                tstop=f"{tstop:.6e}", maxstep=f"{maxstep:.4e}", outfile="run.raw",
                                **ctx.common(options))
            (folder / "run.sp").write_text(deck, encoding="utf-8")
            _, wall = bench.run_ngspice(folder, "run.sp", env, float(ctx.lset["timeout_s"]))
            w = bench.read_raw(folder / "run.raw", VECTORS)
            bench.check_complete(w["time"], float(f"{tstop:.6e}"), f"{folder}/run.sp")
            bench.check_start(w, {k: ic[k[2:-1].upper()] for k in START_NETS}, ctx.st["ic_tol_v"],
                              f"{folder}/run.sp")
            r = {"kind": kind, "folder": str(folder), "settings": mode["name"], "settings_from": mode.get("from"),
                 "model": mode["model"], "options": options, "maxstep_s": maxstep, "tstop_s": tstop,
                 "points": int(len(w["time"])), "ngspice_wall_s": round(wall, 1),
                 "s_per_sim_ms": wall / (tstop * 1e3),
                 "start": {"x_p_v": ic["XA.XP"], "x_n_v": ic["XA.XN"], "out_p_v": ic["OUTP"], "out_n_v": ic["OUTN"]}}
            if measure_fig:
                lr = ctx.lset["runs"]
                f = ctx.signal["freq_hz"]
                a = lr["settle_periods"] / f
                fig = sine_figures(w, f, a, lr["measure_periods"], ctx.lset["fourier"]["harmonics"],
                                   ctx.signal["vin_peak_diff_v"], ctx.lset["fourier"]["input_amp_rel"])
                fig["state"] = state_figures(w, *fig["window_s"], ctx.vdd)      # the window as projected
                fig["per_period"] = per_period(w, ctx.signal, ctx.lset, ctx.vdd)
                r["figures"] = fig
        except Exception as e:
            progress(f"end {ctx.corner.id} {kind}: FAIL after {time.time() - t0:.0f} s: {str(e)[:300]}")
            raise
        r["wall_s"] = round(time.time() - t0, 1)
        note = ""
        if measure_fig:
            g = r["figures"]
            note = (f" (gain {g['gain_db']:.3f} dB, THD {g['thd_pct']:.3f} %, x_cm {g['state']['x_cm_mean_v'] * 1e3:.1f} mV)")
        else:
            note = f" ({r['s_per_sim_ms']:.2f} s per simulated ms)"
        progress(f"end {ctx.corner.id} {kind}: pass after {r['wall_s']:.0f} s{note}")
        (folder / "result.json").write_text(json.dumps(r, indent=1), encoding="utf-8")
        return r


def probe_stage(ctx: Ctx, params: dict, x_start: float | None = None) -> dict:
    """Trip points, start check and probe run exactly as iftrip.bench.run_step runs them (with
    the OTA inputs starting at ``x_start``, the slow state, where bench.probe_run takes it)."""
    with ctx.slots:
        progress(f"start {ctx.corner.id} probe (production settings, as the step bench)")
        t0 = time.time()
        mode = ctx.settings["production"]
        folder, env = ctx.folder("probe", mode["model"])
        common = dict(ctx.common(mode["options"]), source="schematic", trise=ctx.st["trise_s"])
        kw = {}
        if x_start is not None and "x_start" in inspect.signature(bench.probe_run).parameters:
            kw["x_start"] = x_start         # the step bench's probe starts its inputs at the slow state
        try:
            pr = bench.probe_run(folder, env, ctx.corner, params, ctx.vdd, ctx.st, common,
                                 float(mode.get("maxstep_divisor", 1.0)),
                                 title=f"long sine probe {ctx.corner.id}", where=f"{ctx.corner.id} long sine", **kw)
        except Exception as e:
            progress(f"end {ctx.corner.id} probe: FAIL after {time.time() - t0:.0f} s: {str(e)[:300]}")
            raise
        pf = pr["figures"]
        r = {"folder": str(folder), "trip_v": pr["trip_v"], "trip_hi_v": pr["trip_hi_v"], "t0_est_s": pr["t0_est_s"],
             "start_v": pr["start_v"], "period_s": pf["period_s"], "vos_v": pf["vos_v"], "x_cm_v": pf["x_cm_v"],
             "out_cm_v": pf.get("out_cm_v"), "wall_s": round(time.time() - t0, 1),
             "x_start_v": pr.get("x_start_v", pr["start_v"]),
             "state": pr["waves"]["final_state"]}
        progress(f"end {ctx.corner.id} probe: pass after {r['wall_s']:.0f} s (period {r['period_s'] * 1e6:.2f} us)")
        return r


# --------------------------------------------------------------------------- gates

def errors_between(a: dict, b: dict) -> dict:
    """|a - b| of the gain (dB) and the THD (percentage points)."""
    return {"gain_db": abs(a["gain_db"] - b["gain_db"]), "thd_pp": abs(a["thd_pct"] - b["thd_pct"])}


def gate(err: dict, tol: dict, what: str) -> dict:
    """Each error within its tolerance: {"ok", "misses"}."""
    misses = [f"{what}: {k} {err[k]:.4g} beyond {tol[k]:g}" for k in ("gain_db", "thd_pp") if not err[k] <= tol[k]]
    return {"ok": not misses, "misses": misses}


# --------------------------------------------------------------------------- the bench

def run_all(spec_path, netlist, lowfreq, sim, out, report, run_root, settings_path=SETTINGS,
            trial_only=False, slow_state=None) -> dict:
    started = dt.datetime.now().isoformat(timespec="seconds")
    t_start = time.time()
    out = Path(out)
    for stale in (out, out.with_suffix(out.suffix + ".part")):
        if stale.exists():
            stale.unlink()
    commit0 = provenance.commit()
    lset = load_settings(settings_path)
    settings = bench.load_settings()
    spec = load_spec(spec_path)
    signal = signal_from_spec(spec)
    corner, choice = choose_corner(sim, spec.ci_corners())
    slow = read_slow_state(lowfreq, corner)
    if slow_state is not None:
        # the drift bench's own slow steady state at the corner (iftrip.bench.slow_state_x: the
        # state where its averaged drift is nearest zero), not the analysis' operating point; the
        # pseudo-resistor nodes then stay where the probe (started there) left them
        sx = bench.slow_state_x(slow_state, corner)
        slow.update(v_x_analysis=slow["v_x"], v_x=float(sx["v_x"]), pr_nodes={}, pr_nodes_given=False,
                    slow_state_file=str(slow_state), slow_state_from=sx["from"])
    kit.check_corner(mos=corner.mos, cap=corner.cap)
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise LongSineError(f"netlist not found: {netlist}")
    inputs = {"netlist": netlist, "lowfreq": Path(lowfreq).resolve(), "sim": Path(sim).resolve(),
              "settings": Path(settings_path).resolve(), "spec": Path(spec_path).resolve()}
    hashes0 = {k: sha256(p) for k, p in inputs.items()}
    run_root = Path(run_root)
    copy_dir = run_root / f"longsine_{corner_tag(corner)}_netlist"
    if copy_dir.exists():
        shutil.rmtree(copy_dir)
    copy_dir.mkdir(parents=True)
    netlist_copy = copy_dir / netlist.name
    shutil.copy2(netlist, netlist_copy)
    if sha256(netlist_copy) != hashes0["netlist"]:
        raise LongSineError(f"{netlist} changed while it was copied")
    cell, ports = bench.subckt_ports(netlist_copy)
    bench.check_ports(ports, spec.block["pins"], str(netlist_copy))
    params = nl.load_params(nl.PARAMS_FILE)
    sp = settings["production"]
    prod = {"name": "production", "model": sp["model"], "options": sp["options"],
            "maxstep_divisor": float(sp.get("maxstep_divisor", 1.0)), "from": "benches/settings.yaml production"}
    tights = [tight_settings(c, settings) for c in lset["runs"]["tight"]]
    need_limited = prod["model"] == "limited" or any(t["model"] == "limited" for t in tights)
    osdi = models.build() if need_limited else None
    ctx = Ctx(corner, run_root, netlist_copy, cell, ports, spec, settings, lset, osdi, signal)
    progress(f"corner {corner.id} ({corner.name}): {choice['why']}")
    progress(f"signal: {signal['freq_hz']:g} Hz, {signal['vin_peak_diff_v'] * 1e3:.4f} mV peak differential in "
             f"({signal['vout_pp_diff_v'] * 1e3:g} mVpp out at the nominal {signal['gain_nominal_db']:g} dB)")
    notes = []
    try:
        probe = probe_stage(ctx, params, round(slow["v_x"], 6))
        period = probe["period_s"]
        sim_period = choice["periods_s"][corner.id]
        if abs(period - sim_period) > 1e-6 * sim_period:
            notes.append(f"the probe's period {period * 1e6:.3f} us differs from the step bench's "
                         f"{sim_period * 1e6:.3f} us in {sim}: the netlist or the settings changed since that run")
        lo, hi = slow["range"]["lo_v"], slow["range"]["hi_v"]
        dx = float(lset["runs"]["moved_start_v"])
        for name, v in (("slow state", slow["v_x"]), ("moved start", slow["v_x"] + dx)):
            if not lo <= v <= hi:
                raise LongSineError(f"the {name} {v * 1e3:.1f} mV lies outside the analysis' working input range "
                                    f"[{lo * 1e3:.1f}, {hi * 1e3:.1f}] mV at {corner.id}")
        ic_a = start_state(probe["state"], slow)
        ic_b = start_state(probe["state"], slow, dx)
        lr = lset["runs"]
        f = signal["freq_hz"]
        tstop = (lr["settle_periods"] + lr["measure_periods"]) / f
        ttrial = lset["trial"]["probe_periods"] * period
        limit = float(lset["trial"]["max_projected_s"])
        # trials: production and the tight candidates in order, until one fits (bounded by the list)
        trials = {}
        with cf.ThreadPoolExecutor(max_workers=2) as ex:
            fp = ex.submit(run_sine, ctx, "trial_production", ic_a, prod, period, ttrial, False)
            chosen = None
            k = 0
            ft = ex.submit(run_sine, ctx, f"trial_{tights[0]['name']}", ic_a, tights[0], period, ttrial, False)
            trials["production"] = fp.result()
            while True:
                tr = ft.result()
                tr["projected_s"] = tr["s_per_sim_ms"] * tstop * 1e3
                trials[tights[k]["name"]] = tr
                if tr["projected_s"] <= limit:
                    chosen = tights[k]
                    break
                progress(f"tight candidate {tights[k]['name']}: projected {tr['projected_s'] / 60:.0f} min, "
                         f"beyond {limit / 60:.0f} min: next candidate")
                k += 1
                if k >= len(tights):
                    break
                ft = ex.submit(run_sine, ctx, f"trial_{tights[k]['name']}", ic_a, tights[k], period, ttrial, False)
        trials["production"]["projected_s"] = trials["production"]["s_per_sim_ms"] * tstop * 1e3
        proj = {"tstop_s": tstop, "trial_s": ttrial, "limit_s": limit,
                "production_s": trials["production"]["projected_s"],
                "tight": chosen["name"] if chosen else None,
                "tight_s": trials[chosen["name"]]["projected_s"] if chosen else None}
        for name, tr in trials.items():
            progress(f"trial {name}: {tr['ngspice_wall_s']:.1f} s for {ttrial * 1e3:.3f} ms simulated = "
                     f"{tr['s_per_sim_ms']:.2f} s per simulated ms; projected {tr['projected_s']:.0f} s "
                     f"({tr['projected_s'] / 60:.1f} min) for {tstop:g} s")
        if proj["production_s"] > limit:
            raise LongSineError(f"production runs are projected at {proj['production_s'] / 60:.0f} min each, beyond "
                                f"{limit / 60:.0f} min; nothing is left to reduce (settle {lr['settle_periods']} "
                                f"period, {lr['measure_periods']} measured, max step period/"
                                f"{ctx.st['maxstep_per_period']})")
        if chosen is None:
            raise LongSineError(f"no tight candidate is projected within {limit / 60:.0f} min: "
                                + ", ".join(f"{n} {t['projected_s'] / 60:.0f} min" for n, t in trials.items()
                                            if n != "production"))
        if trial_only:
            progress("trial only: no full runs started")
            return {"trial_only": True, "trials": trials, "projection": proj, "corner": corner.id}
        progress(f"full runs: A and B projected {proj['production_s'] / 60:.1f} min each, C ({chosen['name']}) "
                 f"{proj['tight_s'] / 60:.1f} min; starting")
        with cf.ThreadPoolExecutor(max_workers=3) as ex:
            futs = {"A": ex.submit(run_sine, ctx, "A", ic_a, prod, period, tstop, True),
                    "B": ex.submit(run_sine, ctx, "B", ic_b, prod, period, tstop, True),
                    "C": ex.submit(run_sine, ctx, "C", ic_a, chosen, period, tstop, True)}
            runs, errs = {}, []
            for k, fu in futs.items():
                try:
                    runs[k] = fu.result()
                except Exception as e:
                    errs.append(f"run {k}: {type(e).__name__}: {e}")
        if errs:
            raise LongSineError("; ".join(errs))
    except Exception as e:
        runfiles.mark_failed(ctx.folders, [{"corner": corner.id, "error": f"{type(e).__name__}: {e}"}],
                             "the long sine bench")
        raise
    for k, p in inputs.items():
        if not p.is_file():
            notes.append(f"{k} file {provenance.repo_path(p)} was removed during the runs")
        elif sha256(p) != hashes0[k]:
            notes.append(f"{k} file {provenance.repo_path(p)} changed during the runs (the runs used the copy and values read "
                         "at the start)")
    commit1 = provenance.commit()
    if commit1 != commit0:
        notes.append(f"the commit changed during the runs: {commit0} at the start, {commit1} at the end")
    fa, fb, fc = (runs[k]["figures"] for k in "ABC")
    errors = {"settings": errors_between(fa, fc), "start": errors_between(fa, fb)}
    tol = lset["tolerances"]
    gates = {"start": gate(errors["start"], tol["start"], "start state |A - B|"),
             "settings": gate(errors["settings"], tol["settings"], "settings |A - C|")}
    ok = gates["start"]["ok"] and gates["settings"]["ok"]
    for k in "ABC":
        runs[k]["projected_s"] = proj["production_s"] if k in "AB" else proj["tight_s"]
    data = {
        "spec": str(spec_path), "rows": {"thd": signal["thd_row"], "gain": signal["gain_row"]},
        "signal": {k: v for k, v in signal.items() if k not in ("thd_row", "gain_row")} | {"vin_cm_v": ctx.st["vin_cm_v"]},
        "corner": {"id": corner.id, "name": corner.name, "mos": corner.mos, "cap": corner.cap,
                   "temp_c": corner.temp_c, "choice": choice},
        "netlist": {"path": provenance.repo_path(netlist), "sha256": hashes0["netlist"],
                    "copy": provenance.repo_path(netlist_copy)},
        "input_sha256": hashes0, "lowfreq": provenance.repo_path(lowfreq), "slow_state": slow,
        "probe": {k: v for k, v in probe.items() if k != "state"} | {"nets": len(probe["state"])},
        "start_states": {"A": {"x_v": ic_a["XA.XP"], "what": "slow steady state (analysis op.v_x)"
                               + (", pseudo-resistor nodes from op.pr_nodes" if slow["pr_nodes"] else "")},
                         "B": {"x_v": ic_b["XA.XP"], "moved_by_v": dx, "what": "slow steady state moved"},
                         "C": {"x_v": ic_a["XA.XP"], "what": "as A"},
                         "other_nets": "the probe's final state"},
        "window": {"settle_periods": lr["settle_periods"], "measure_periods": lr["measure_periods"],
                   "tstop_s": tstop, "harmonics": lset["fourier"]["harmonics"], "gmin": lr["gmin"],
                   "maxstep_rule": f"probe period / {ctx.st['maxstep_per_period']} / the settings' divisor"},
        "trials": trials, "projection": proj, "runs": runs, "errors": errors, "tolerances": tol, "gates": gates,
        "verdict": "pass" if ok else "fail: " + "; ".join(gates["start"]["misses"] + gates["settings"]["misses"]),
        "commit": commit0, "commit_end": commit1, "command": command_line(), "started": started,
        "finished": dt.datetime.now().isoformat(timespec="seconds"), "wall_s": round(time.time() - t_start, 1),
        "settings_file": str(settings_path), "notes": notes}
    if report:
        Path(report).parent.mkdir(parents=True, exist_ok=True)
        Path(report).write_text(markdown(data), encoding="utf-8")
    if ok:
        runfiles.write_json_atomic(out, data)
    else:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.with_suffix(out.suffix + ".part").write_text(json.dumps(data, indent=1), encoding="utf-8")
        runfiles.mark_failed(ctx.folders, [{"corner": corner.id, "error": data["verdict"]}], "the long sine bench")
    return data


# --------------------------------------------------------------------------- report

def markdown(d: dict) -> str:
    s, c, r = d["signal"], d["corner"], d["runs"]
    e, tol = d["errors"], d["tolerances"]
    thd_row = d["rows"]["thd"]
    lines = [
        "# Long 5 Hz sine at the THD row's output level, from the slow steady state",
        "",
        f"Written by `{d['command']}` (`make lowfreq-long`; review time, not in CI). Runs started "
        f"{d['started']}, ended {d['finished']} ({d['wall_s'] / 60:.0f} min in all), commit {d['commit']}"
        + (f" (at the end: {d['commit_end']})" if d["commit_end"] != d["commit"] else "") + ".",
        "",
        f"**Verdict: {d['verdict']}.** This bench does not gate the THD row; the row ({thd_row['text']!s}, "
        f"limit {thd_row['limit']} {thd_row['unit']} from `{d['spec']}`) stays as the unmet list has it.",
        "",
        "## Conditions",
        "",
        f"- Signal: {s['freq_hz']:g} Hz, {s['vin_peak_diff_v'] * 1e3:.4f} mV peak differential input (the THD row's "
        f"{s['vout_pp_diff_v'] * 1e3:g} mVpp differential output divided by the gain row's nominal "
        f"{s['gain_nominal_db']:g} dB), half on each input in antiphase about {s['vin_cm_v']} V.",
        f"- Corner: {c['id']} ({c['name']}), the {c['choice']['why']} (`{c['choice']['sim']}`).",
        f"- Netlist: `{d['netlist']['path']}` (sha256 {d['netlist']['sha256'][:12]}), copied into "
        f"`{d['netlist']['copy']}` before the probe; every run includes the copy.",
        f"- Start: every net from the probe run's end (step bench's production settings, period "
        f"{d['probe']['period_s'] * 1e6:.2f} us, x_cm {d['probe']['x_cm_v'] * 1e3:.1f} mV), XP = XN set to the "
        f"analysis' slow steady state {d['slow_state']['v_x'] * 1e3:.1f} mV ({d['slow_state']['lowfreq_corner']}, "
        f"`{d['slow_state']['lowfreq']}`, commit {d['slow_state']['lowfreq_commit']}); "
        + ("pseudo-resistor nodes from its `op.pr_nodes`: " + ", ".join(
            f"{k} {v * 1e3:.1f} mV" for k, v in d["slow_state"]["pr_nodes"].items())
           if d["slow_state"]["pr_nodes"] else "the analysis gives no `op.pr_nodes`, so the pseudo-resistor nodes "
           "keep the probe's values") + ". "
        f"Working input range {d['slow_state']['range']['lo_v'] * 1e3:.1f}-{d['slow_state']['range']['hi_v'] * 1e3:.1f} mV.",
        f"- Run B starts with XP and XN moved together by {d['start_states']['B']['moved_by_v'] * 1e3:+.0f} mV, to "
        f"{d['start_states']['B']['x_v'] * 1e3:.1f} mV.",
        f"- Window: {d['window']['settle_periods']} sine period(s) of settling, then {d['window']['measure_periods']} "
        f"whole period(s) measured ({d['window']['tstop_s']:g} s simulated per run); gmin {d['window']['gmin']:g}; "
        f"max step {d['window']['maxstep_rule']}.",
        f"- Figures: least-squares projection of the differential input and output over the measured whole sine "
        f"periods onto a constant, a straight line (the slow drift) and harmonics 1..{d['window']['harmonics']}; "
        f"gain = |Y1/X1|, THD from harmonics 2..{d['window']['harmonics']}. The OTA's kHz oscillation ripple is not "
        "locked to the sine and averages out over whole sine periods (its rms residual is in the JSON).",
        "",
        "## Results",
        "",
        "| run | start XP = XN | settings | gain | phase | output (fundamental) | THD | THD without the drift term | "
        "x_cm in the window (first / last tenth) | f_osc | power | wall time (projected) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for k in "ABC":
        x = r[k]
        g = x["figures"]
        st = g["state"]
        lines.append(
            f"| {k} | {x['start']['x_p_v'] * 1e3:.1f} mV | {x['settings']}: {x['model']} build, `{x['options']}`, "
            f"max step {x['maxstep_s'] * 1e9:.0f} ns | {g['gain_db']:.3f} dB | {g['phase_deg']:.1f} deg | "
            f"{g['vout_fund_pp_v'] * 1e3:.1f} mVpp | {g['thd_pct']:.3f} % | {g['thd_plain_pct']:.3f} % | "
            f"{st['x_cm_mean_v'] * 1e3:.1f} mV ({st['x_cm_first_tenth_v'] * 1e3:.1f} / "
            f"{st['x_cm_last_tenth_v'] * 1e3:.1f}) | {st['f_osc_hz'] / 1e3:.2f} kHz | {st['power_mean_nw']:.2f} nW | "
            f"{x['wall_s']:.0f} s ({x['projected_s']:.0f} s) |")
    lines += ["", "Each whole sine period of each run (the settling periods included; recorded, not gated):", "",
              "| run | period | gain | phase | THD | x_cm | output common mode |", "|---|---|---|---|---|---|---|"]
    for k in "ABC":
        for p in r[k]["figures"].get("per_period", []):
            lines.append(f"| {k} | {p['period']} ({p['start_s']:g}-{p['start_s'] + 1 / s['freq_hz']:g} s) | "
                         f"{p['gain_db']:.3f} dB | {p['phase_deg']:.1f} deg | {p['thd_pct']:.3f} % | "
                         f"{p['x_cm_mean_v'] * 1e3:.1f} mV | {p['out_cm_mean_v'] * 1e3:.1f} mV |")
    lines += [
        "",
        f"- Settings error |A - C|: gain {e['settings']['gain_db']:.3f} dB (tolerance {tol['settings']['gain_db']:g}), "
        f"THD {e['settings']['thd_pp']:.3f} percentage points (tolerance {tol['settings']['thd_pp']:g}): "
        + ("within" if d["gates"]["settings"]["ok"] else "MISSED") + ".",
        f"- Start-state error |A - B|: gain {e['start']['gain_db']:.3f} dB (tolerance {tol['start']['gain_db']:g}), "
        f"THD {e['start']['thd_pp']:.3f} percentage points (tolerance {tol['start']['thd_pp']:g}): "
        + ("within" if d["gates"]["start"]["ok"] else "MISSED") + ".",
        "",
        "## Cost",
        "",
        f"Trials of the same deck ({d['projection']['trial_s'] * 1e3:.2f} ms simulated each) before the runs: "
        + "; ".join(f"{n} {t['s_per_sim_ms']:.2f} s per simulated ms (projected {t['projected_s'] / 60:.1f} min)"
                    for n, t in d["trials"].items())
        + f". Limit per run {d['projection']['limit_s'] / 60:.0f} min; run C used `{d['projection']['tight']}`.",
    ]
    if d["notes"]:
        lines += ["", "## Notes", ""] + [f"- {n}" for n in d["notes"]]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Long 5 Hz sine at the THD row's level from the slow steady state")
    ap.add_argument("--spec", default=str(bench.SPEC))
    ap.add_argument("--netlist", default=str(NETLIST))
    ap.add_argument("--lowfreq", default=str(LOWFREQ))
    ap.add_argument("--sim", default=str(SIM), help="the step bench's result (measured periods per corner)")
    ap.add_argument("--out", default=str(OUT))
    ap.add_argument("--report", default=str(REPORT))
    ap.add_argument("--run-root", default=str(ROOT / "build" / "runs"))
    ap.add_argument("--settings", default=str(SETTINGS))
    ap.add_argument("--trial-only", action="store_true", help="run the probe and the cost trials only")
    ap.add_argument("--slow-state", default=None,
                    help="the drift bench's result (build/sim/drift_schematic.json): start at its slow state "
                         "instead of the analysis' operating point")
    a = ap.parse_args(argv)
    try:
        data = run_all(a.spec, a.netlist, a.lowfreq, a.sim, a.out, a.report, a.run_root, a.settings, a.trial_only,
                       slow_state=a.slow_state)
    except (LongSineError, bench.BenchError, measure.MeasureError, kit.KitError, nl.NetlistError, SpecError,
            models.ModelBuildError, OSError) as e:
        print(f"longsine: ERROR: {type(e).__name__}: {e}", file=sys.stderr)
        print(f"longsine: no result file written ({a.out})", file=sys.stderr)
        return 1
    if data.get("trial_only"):
        p = data["projection"]
        print(f"longsine: {data['corner']}: projected {p['production_s']:.0f} s per production run, "
              f"{p['tight_s']:.0f} s for C ({p['tight']})")
        return 0
    for k in "ABC":
        g = data["runs"][k]["figures"]
        print(f"longsine: {data['corner']['id']} run {k} ({data['runs'][k]['settings']}, start "
              f"{data['runs'][k]['start']['x_p_v'] * 1e3:.1f} mV): gain {g['gain_db']:.3f} dB, phase "
              f"{g['phase_deg']:.1f} deg, THD {g['thd_pct']:.3f} %, wall {data['runs'][k]['wall_s']} s")
    e = data["errors"]
    print(f"longsine: settings error |A-C|: {e['settings']['gain_db']:.3f} dB, {e['settings']['thd_pp']:.3f} pp; "
          f"start error |A-B|: {e['start']['gain_db']:.3f} dB, {e['start']['thd_pp']:.3f} pp")
    for n in data["notes"]:
        print(f"longsine: note: {n}")
    if data["verdict"] != "pass":
        print(f"longsine: {data['verdict']}; no result file written ({a.out}; figures in {a.out}.part)",
              file=sys.stderr)
        return 1
    print(f"longsine: result {a.out}, report {a.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
