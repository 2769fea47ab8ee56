"""Drift bench: the slow drift of the OTA input nodes, and the search for the slow steady state.

The OTA input nodes XP and XN (about 2 pF each) have no DC path: only the
pseudo-resistors (femtoamperes) and the gate tunnelling of the devices they
drive (picoamperes) move their charge, on a scale of seconds, while the core
oscillates at kHz. A millisecond bench therefore sees them where its start
state put them. This module measures where they go (toolchain notes,
"Slow, high-impedance nodes"; design notes, "Low-frequency behaviour of the
spine's design").

Per corner of the specification's CI short form and one netlist:

1. **Probe** (folder ``drift_<source>_<corner>_probe``): iftrip.bench's trip
   points, start check and probe run, with the step bench's own settings
   (benches/settings.yaml ``production``, default gmin included), so that the
   probe's final state, every net of the block, is the step bench's start
   state.
2. **Drift run** from that state: zero input for N measured periods, at
   ``gmin`` 1e-16 (benches/drift.yaml). Averages over windows of whole
   oscillation periods (rising edges of PD, as iftrip.measure): x_cm =
   (XP + XN) / 2, out_cm, out_diff = OUTP - OUTN, x_diff = XP - XN and the
   supply power; the drift rate of each is the least-squares slope over the
   windows after the start-in (mV/ms; nW/ms for power) with its residual and
   standard error; the mean x_cm of the fitted span.
3. **gmin** (schematic): the same run at a second gmin must give the same
   rates within ``k_sigma`` standard errors of the difference (gated); one
   run at ngspice's default gmin is recorded (full form). From the .ic start
   the three values gave the same waveforms to the last digit (the toolchain
   notes' false drift came with runs started from ngspice's own operating
   point; why gmin acts only from that start was not traced).
4. **Short against full** (full form): the short form's x_cm rate against
   the full-length run's from the same state (gated; out_cm, out_diff and
   power recorded beside it, see benches/drift.yaml).
5. **Shooting on the slow variable** (full form, or ``--slow-step``): XP and
   XN moved together by each offset of a bounded list; per offset a settle
   run (every net saved; the period at the moved state) and a drift run; the
   x_cm rate against the run's mean x_cm is fitted near the sign change and
   its zero is the slow steady state. No sign change among the runs is a
   failure (the zero is never extrapolated).
6. **Step bench from the slow state** (``--slow-step``): a settle run started
   at the zero, then iftrip.bench's step run from its final state (every
   net), gmin 1e-16, measured with iftrip.measure.step_figures as
   bench.run_step does; when its windows do not decide the figures, that is
   recorded and one longer run after the step is measured the same way.
7. **Analysis** (build/lowfreq/lowfreq.json of iftrip.lowfreq, when it
   exists after the runs): whether each slow state lies inside the OTA's
   working input range, and :func:`cross_check` of the drift rate against
   the analysis' net current into the node (recorded, not a corner's
   failure; ``--cross-check`` runs it alone on a result file and exits 1 on
   a miss).

Every run is checked as iftrip.bench checks its own: exit code and the
failure lines of its log (bench.run_ngspice), the data reaching the stop
time, the first samples equal to the .ic state (bench.check_start), enough
whole periods and fitted windows. A failure of any run is a failure of its
corner: no result file is written and every run folder of the call is marked
``BENCH_FAILED``. At most three ngspice runs at a time, one thread each.

Command line::

    python -m iftrip.drift --spec spec/amplifier.yaml --netlist NET --source schematic|extracted \\
        --out build/sim/drift_<source>.json --form short|full [--jobs 3] [--slow-step]
    python -m iftrip.drift --cross-check build/lowfreq/lowfreq.json --out build/sim/drift_<source>.json
        (writes build/sim/drift_<source>_crosscheck.json)

Units: a slope in V/s is numerically a rate in mV/ms.
"""

from __future__ import annotations

import argparse
import concurrent.futures as cf
import json
import math
import re
import shlex
import shutil
import sys
import threading
import time
from dataclasses import asdict
from pathlib import Path

import numpy as np
import yaml

from . import bench, kit, measure, models, netlist as nl, provenance, runfiles
from .spec import Corner, SpecError, load_spec

ROOT = bench.ROOT
DRIFT_SETTINGS = ROOT / "benches" / "drift.yaml"
LOWFREQ = ROOT / "build" / "lowfreq" / "lowfreq.json"
PEX = ROOT / "build" / "signoff" / "pex" / "magic" / "iftrip_amp_pex.spice"
VECTORS = bench.STEP_VECTORS          # what step.sp.j2 saves when it does not save every net
START_NETS = ("v(outp)", "v(outn)", "v(xa.xp)", "v(xa.xn)")
QUANTITIES = ("x_cm", "out_cm", "out_diff", "x_diff", "power")
MAX_JOBS = 3                         # other workers share the machine's cores
FAILED_MARK = bench.FAILED_MARK


class DriftError(bench.BenchError):
    """A drift run or a drift figure that cannot be decided, or a failed drift check."""


# --------------------------------------------------------------------------- settings

def load_settings(path=DRIFT_SETTINGS) -> dict:
    data = yaml.safe_load(Path(path).read_text(encoding="utf-8"))
    need = {"probe": ("settings",),
            "drift": ("gmin", "periods", "n_win", "start_in_windows", "min_fit_windows",
                      "min_period_share", "timeout_s"),
            "gmin_check": ("second", "default", "k_sigma", "quantities"),
            "short_vs_full": ("quantities", "rel", "abs_mv_per_ms"),
            "shoot": ("offsets_v", "settle_probe_periods", "periods", "sources"),
            "slow_step": ("post_periods_longer",),
            "slow_state": ("max_step_v", "max_steps", "accept_out_diff_share", "accept_x_cm_mv"),
            "cross_check": ("tol_rel", "k_sigma")}
    for sec, keys in need.items():
        if not isinstance(data.get(sec), dict):
            raise DriftError(f"{path}: missing section {sec!r}")
        for k in keys:
            if k not in data[sec]:
                raise DriftError(f"{path}: section {sec!r} has no {k!r}")
    for form in ("short", "full"):
        if not isinstance(data["drift"]["periods"].get(form), int):
            raise DriftError(f"{path}: drift.periods.{form} must be a whole number of periods")
    offs = data["shoot"]["offsets_v"]
    if not (isinstance(offs, list) and 2 <= len(offs) <= 12 and len(set(offs)) == len(offs)):
        raise DriftError(f"{path}: shoot.offsets_v must be a list of 2 to 12 distinct offsets")
    return data


def gmin_options(options: str, gmin: float | None) -> str:
    """The production options with ``gmin`` added (None: ngspice's default, left unset)."""
    if re.search(r"\bgmin\s*=", options, re.I):
        raise DriftError(f"the options already set gmin: {options!r}")
    if gmin is None:
        return options
    if not (isinstance(gmin, (int, float)) and gmin > 0 and math.isfinite(gmin)):
        raise DriftError(f"gmin must be a positive number, got {gmin!r}")
    return f"{options} gmin={gmin:.0e}"


# --------------------------------------------------------------------------- measurement

def fit_line(x, y) -> dict:
    """Least-squares line y = a + b x. Returns the slope, the intercept, the rms residual,
    the slope's standard error from the residual (n - 2 degrees of freedom) and n."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if len(x) != len(y) or len(x) < 3 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise DriftError(f"a line fit needs at least 3 finite points of equal count, got {len(x)} and {len(y)}")
    xm = x.mean()
    sxx = float(np.sum((x - xm) ** 2))
    if not sxx > 0:
        raise DriftError("a line fit needs distinct abscissae")
    b = float(np.sum((x - xm) * (y - y.mean())) / sxx)
    a = float(y.mean() - b * xm)
    res = y - (a + b * x)
    ss = float(np.sum(res ** 2))
    return {"slope": b, "intercept": a, "rms": math.sqrt(ss / len(x)),
            "se": math.sqrt(ss / (len(x) - 2) / sxx), "n": int(len(x))}


def windows(t, pd, vdd, n_win) -> list[tuple[float, float]]:
    """Consecutive windows of ``n_win`` whole oscillation periods (rising edges of PD at VDD/2),
    from the first edge to the last whole window."""
    if not (isinstance(n_win, int) and n_win >= 1):
        raise DriftError(f"n_win must be a positive whole number of periods, got {n_win!r}")
    e = measure.rising_edges(t, pd, vdd / 2)
    return [(float(e[k]), float(e[k + n_win])) for k in range(0, len(e) - n_win, n_win)]


def drift_figures(t, outp, outn, xp, xn, pd, ivdd, vdd, n_win=4, start_in=2, min_fit=6) -> dict:
    """Window means and drift rates of one zero-input run.

    Windows of ``n_win`` whole periods; the first ``start_in`` windows are left out of the
    fit; at least ``min_fit`` windows must remain, else DriftError. Rates are least-squares
    slopes over the fitted windows' mid-times: x_cm, out_cm, out_diff, x_diff in mV/ms
    (numerically V/s), power in nW/ms; each with its rms residual and standard error.
    """
    t = np.asarray(t, float)
    waves = {"outp": outp, "outn": outn, "xp": xp, "xn": xn, "pd": pd, "ivdd": ivdd}
    if len(t) < 10 or not np.all(np.diff(t) > 0):
        raise DriftError("drift waveform has too few points or a non-increasing time axis")
    for name, v in waves.items():
        v = np.asarray(v, float) if v is not None else None
        if v is None or len(v) != len(t) or not np.all(np.isfinite(v)):
            raise DriftError(f"drift waveform {name} is missing, of the wrong length or not finite")
        waves[name] = v
    if not (isinstance(start_in, int) and start_in >= 0 and isinstance(min_fit, int) and min_fit >= 3):
        raise DriftError(f"bad window counts start_in={start_in!r} min_fit={min_fit!r}")
    series_def = {
        "x_cm": (waves["xp"] + waves["xn"]) / 2,
        "out_cm": (waves["outp"] + waves["outn"]) / 2,
        "out_diff": waves["outp"] - waves["outn"],
        "x_diff": waves["xp"] - waves["xn"],
        "power": -waves["ivdd"] * vdd * 1e9,            # nW
    }
    win = windows(t, waves["pd"], vdd, n_win)
    if len(win) < start_in + min_fit:
        raise DriftError(f"only {len(win)} whole {n_win}-period windows; {start_in} start-in and "
                         f"{min_fit} fitted windows needed")
    tm = np.array([(a + b) / 2 for a, b in win])
    means = {q: np.array([measure.mean_between(t, y, a, b) for a, b in win]) for q, y in series_def.items()}
    fit_t = tm[start_in:]
    rates = {}
    for q in QUANTITIES:
        f = fit_line(fit_t, means[q][start_in:])
        if q == "power":        # nW/s -> nW/ms; residual in nW
            rates[q] = {"rate": f["slope"] * 1e-3, "se": f["se"] * 1e-3, "rms": f["rms"], "unit": "nW/ms",
                        "rms_unit": "nW"}
        else:                   # V/s is numerically mV/ms; residual in mV
            rates[q] = {"rate": f["slope"], "se": f["se"], "rms": f["rms"] * 1e3, "unit": "mV/ms",
                        "rms_unit": "mV"}
    a0, b1 = win[start_in][0], win[-1][1]
    whole = n_win * len(win)
    edges = measure.rising_edges(t, waves["pd"], vdd / 2)
    return {
        "periods": int(len(edges) - 1), "windows": len(win), "fitted_windows": len(win) - start_in,
        "n_win": n_win, "start_in_windows": start_in, "fit_span_s": [a0, b1],
        "period_s": (b1 - a0) / (n_win * (len(win) - start_in)), "f_osc_hz": n_win * (len(win) - start_in) / (b1 - a0),
        "whole_window_periods": whole,
        "x_cm_mean_v": measure.mean_between(t, series_def["x_cm"], a0, b1),
        "out_cm_mean_v": measure.mean_between(t, series_def["out_cm"], a0, b1),
        "out_diff_mean_v": measure.mean_between(t, series_def["out_diff"], a0, b1),
        "power_mean_nw": measure.mean_between(t, series_def["power"], a0, b1),
        "rates": rates,
        "series": {"t_s": tm.tolist(), **{q: means[q].tolist() for q in QUANTITIES}},
    }


def check_periods(fig: dict, requested: float, share: float, where: str) -> None:
    """A run of ``requested`` periods must hold at least ``share`` of them, whole."""
    if not fig["periods"] >= share * requested:
        raise DriftError(f"{where}: {fig['periods']} whole oscillation periods, at least "
                         f"{share * requested:.1f} of the {requested:g} requested needed")


def read_run(raw: Path, tstop: float, want: dict, tol: float, where: str, final_state=False) -> dict:
    """Read a run's waveforms and check them: every vector present and finite (bench.read_raw),
    the data reaching ``tstop`` (bench.check_complete), the first samples of the outputs and
    OTA inputs equal to their .ic values within ``tol`` (bench.check_start)."""
    names = VECTORS
    w = bench.read_raw(raw, names, final_state=final_state)
    bench.check_complete(w["time"], tstop, where)
    bench.check_start(w, want, tol, where)
    return w


def figures_of(w: dict, vdd: float, ds: dict) -> dict:
    return drift_figures(w["time"], w["v(outp)"], w["v(outn)"], w["v(xa.xp)"], w["v(xa.xn)"], w["v(xa.pd)"],
                         w["i(vdd)"], vdd, n_win=ds["n_win"], start_in=ds["start_in_windows"],
                         min_fit=ds["min_fit_windows"])


# --------------------------------------------------------------------------- checks

def _rate(fig: dict, q: str) -> tuple[float, float]:
    r = fig["rates"][q]
    return float(r["rate"]), float(r["se"])


def gmin_check(fig_a: dict, fig_b: dict, k_sigma: float, quantities) -> dict:
    """Rates of the same run at two gmin values agree within k_sigma * sqrt(se_a^2 + se_b^2)
    (se: the standard error of each fitted slope, from its residual). DriftError if not."""
    out, bad = {}, []
    for q in quantities:
        ra, sa = _rate(fig_a, q)
        rb, sb = _rate(fig_b, q)
        tol = k_sigma * math.hypot(sa, sb)
        d = rb - ra
        ok = abs(d) <= tol
        out[q] = {"rate_a": ra, "rate_b": rb, "diff": d, "tol": tol, "ok": ok}
        if not ok:
            bad.append(f"{q} {ra:.5g} against {rb:.5g} (difference {d:.3g}, tolerance {tol:.3g})")
    if bad:
        raise DriftError("the drift rates change with gmin: " + "; ".join(bad))
    return out


def short_vs_full(fig_short: dict, fig_full: dict, rel: float, abs_tol: float, quantities,
                  record=("x_cm", "out_cm", "out_diff", "power")) -> dict:
    """The short form's rates against the full form's: |short - full| <= rel |full| + abs_tol for
    each of ``quantities`` (gated; DriftError on a miss); the rates of ``record`` are recorded
    beside them with their difference, ungated."""
    out, bad = {}, []
    have = [q for q in record if q in fig_short["rates"] and q in fig_full["rates"]]
    for q in dict.fromkeys([*quantities, *have]):
        rs, ss = _rate(fig_short, q)
        rf, sf = _rate(fig_full, q)
        tol = rel * abs(rf) + abs_tol
        gated = q in quantities
        ok = abs(rs - rf) <= tol
        out[q] = {"short": rs, "full": rf, "diff": rs - rf, "se_short": ss, "se_full": sf, "gated": gated}
        if gated:
            out[q].update(tol=tol, ok=ok)
            if not ok:
                bad.append(f"{q} short {rs:.5g} full {rf:.5g} (tolerance {tol:.3g})")
    if bad:
        raise DriftError("the short form's drift rates disagree with the full form's: " + "; ".join(bad))
    return out


def find_zero(points) -> dict:
    """The x_cm at which the drift rate of x_cm is zero, from shooting points.

    ``points``: dicts with ``x_cm_v`` (the run's mean x_cm) and ``rate`` (mV/ms). Sorted by
    x_cm, the rates must change sign exactly once between two neighbours (a point whose rate
    is exactly zero counts as its own bracket); otherwise DriftError (no zero bracketed, or
    more than one). Fit: a least-squares quadratic in x_cm over the bracketing pair and the
    nearest point on each side (linear if only the pair exists); its root inside the bracket
    is the zero; where it has not exactly one root there, the straight line through the pair
    (whose root always lies inside) gives the zero, and ``method`` says so. The straight
    line's zero is recorded beside it in every case.
    """
    pts = sorted(((float(p["x_cm_v"]), float(p["rate"])) for p in points), key=lambda p: p[0])
    if len(pts) < 2:
        raise DriftError(f"{len(pts)} shooting points; at least 2 needed to bracket a zero")
    xs = np.array([p[0] for p in pts])
    rs = np.array([p[1] for p in pts])
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(rs))):
        raise DriftError("a shooting point is not finite")
    if not np.all(np.diff(xs) > 0):
        raise DriftError("two shooting points have the same mean x_cm")
    exact = [i for i in range(len(rs)) if rs[i] == 0]
    cross = [i for i in range(len(rs) - 1) if rs[i] * rs[i + 1] < 0]
    if len(exact) + len(cross) == 0:
        raise DriftError(f"the drift rate of x_cm does not change sign between {xs[0]:.4f} and "
                         f"{xs[-1]:.4f} V (rates {rs[0]:.3g} ... {rs[-1]:.3g} mV/ms): zero not bracketed")
    if len(exact) + len(cross) > 1:
        raise DriftError(f"the drift rate of x_cm changes sign more than once over the shooting points "
                         f"(x_cm {np.round(xs, 4).tolist()}, rates {np.round(rs, 4).tolist()})")
    if exact:
        i = exact[0]
        return {"zero_v": float(xs[i]), "bracket_v": [float(xs[i]), float(xs[i])], "method": "exact",
                "linear_zero_v": float(xs[i]), "slope_mv_per_ms_per_v": None,
                "points": [{"x_cm_v": float(x), "rate": float(r)} for x, r in pts]}
    i = cross[0]
    lo, hi = xs[i], xs[i + 1]
    lin = float(lo - rs[i] * (hi - lo) / (rs[i + 1] - rs[i]))
    sel = list(range(max(0, i - 1), min(len(xs), i + 3)))
    if len(sel) >= 3:
        c = np.polyfit(xs[sel] - lin, rs[sel], 2)
        roots = [float(r.real) + lin for r in np.roots(c) if abs(r.imag) < 1e-12]
        inside = [r for r in roots if lo <= r <= hi]
        if len(inside) == 1:
            z = inside[0]
            slope = float(np.polyval(np.polyder(c), z - lin))
            method = f"least-squares quadratic over {len(sel)} points"
        else:
            # the rates near the zero carry the fits' scatter (the extracted netlist at ss/0C:
            # -0.0015 mV/ms at the bracket's edge in one run, +0.017 in another); the
            # quadratic's root can then fall just outside the bracket, while the straight line
            # through the pair always has its root inside it
            z, slope = lin, float((rs[i + 1] - rs[i]) / (hi - lo))
            method = (f"straight line through the bracket (the least-squares quadratic over {len(sel)} "
                      f"points has {len(inside)} roots inside it: {np.round(roots, 4).tolist()})")
    else:
        z, slope, method = lin, float((rs[i + 1] - rs[i]) / (hi - lo)), "straight line through the bracket"
    return {"zero_v": z, "bracket_v": [float(lo), float(hi)], "method": method, "linear_zero_v": lin,
            "slope_mv_per_ms_per_v": slope,
            "points": [{"x_cm_v": float(x), "rate": float(r)} for x, r in pts]}


def range_check(zero_v: float, lo: float, hi: float) -> dict:
    """Whether the slow state's x_cm lies inside the OTA's working input range [lo, hi]."""
    for name, v in (("zero", zero_v), ("lo", lo), ("hi", hi)):
        if not (isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)):
            raise DriftError(f"range check: {name} is not a finite number: {v!r}")
    if not lo < hi:
        raise DriftError(f"range check: empty working range [{lo}, {hi}] V")
    return {"zero_v": zero_v, "lo_v": lo, "hi_v": hi, "inside": bool(lo <= zero_v <= hi),
            "margin_lo_v": zero_v - lo, "margin_hi_v": hi - zero_v}


def pex_node_caps(pex_path=PEX, node="XP", common_mode_with=("XN",)) -> dict:
    """Wiring capacitors that touch ``node`` in a Magic extraction (lines ``C<name> A B value``).

    Counted for a common-mode change of the OTA inputs: every capacitor from ``node`` to
    another net, except those to a net that moves with it (``common_mode_with``: XN), which
    carry no charge when both move together. Device lines (X..., the MIMs and MOS) are not
    wiring: they are in the schematic's node capacitance.
    """
    text = Path(pex_path).read_text(encoding="utf-8", errors="replace")
    counted, left = [], []
    for line in text.splitlines():
        f = line.split()
        if len(f) < 4 or not f[0][:1].upper() == "C" or f[0].startswith("*"):
            continue
        a, b = f[1], f[2]
        if node not in (a, b):
            continue
        other = b if a == node else a
        try:
            val = kit.parse_spice_number(f[3])
        except kit.KitError:
            raise DriftError(f"{pex_path}: cannot read the capacitor line {line!r}") from None
        rec = {"name": f[0], "other": other, "c_f": val}
        (left if other in common_mode_with or other == node else counted).append(rec)
    if not counted and not left:
        raise DriftError(f"{pex_path}: no capacitor touches {node}")
    return {"node": node, "c_f": sum(r["c_f"] for r in counted), "counted": counted, "left_out": left}


def _load(x):
    if isinstance(x, dict):
        return x
    return json.loads(Path(x).read_text(encoding="utf-8"))


def feedback_cap_f(params_path=nl.PARAMS_FILE) -> float:
    """Cf, the feedback MIM from an OTA input to an output: one unit cap_cmim of side
    ``cunit`` at the area capacitance iftrip.bench uses (1.5 fF/um^2; the perimeter term and
    the cap corner are left out: the coupling it carries is a small correction)."""
    p = nl.load_params(params_path)
    return float(p["cunit"]) ** 2 * bench.MIM_F_PER_UM2


def cross_check(drift_json, lowfreq_json, tol, k_sigma=3.0, pex=PEX, raise_on_fail=True, c_out_f=None) -> dict:
    """Drift rate of x_cm times the node capacitance against the analysis' net current.

    For each corner of ``drift_json`` (iftrip.drift's result) the analysis corner of
    ``lowfreq_json`` (iftrip.lowfreq) with the same MOS corner and temperature gives the net
    current into the node at the drift run's mean x_cm, ``interp(x, v_x, i_dev + i_pr)``
    (no extrapolation), and ``c_node_f[<cap corner>]``; for the extracted netlist the wiring
    capacitance on XP from the extraction (:func:`pex_node_caps`) is added. Charge on XP:
    ``C dx/dt = I_net + C_out d(out_cm)/dt``, C_out the capacitance from XP to the outputs
    (Cf, :func:`feedback_cap_f` unless ``c_out_f`` is given, plus on the extracted netlist its
    wiring to OUTP and OUTN), which carries the measured output common-mode drift into x_cm.
    The predicted rate (I_net + C_out out_cm_rate) / C (V/s, numerically mV/ms) must equal the
    measured one: ``|rate - predicted| <= tol |predicted| + k_sigma * se`` (se: the fit's
    standard error). Returns the per-corner records with the ratio rate / predicted and the
    prediction from the leakage alone (I_net / C, the brief's form); DriftError on a miss.
    """
    d, lf = _load(drift_json), _load(lowfreq_json)
    if not (isinstance(tol, (int, float)) and 0 < tol < 1):
        raise DriftError(f"cross-check tolerance must lie between 0 and 1, got {tol!r}")
    source = d.get("source")
    wiring = pex_node_caps(pex) if source == "extracted" else None
    c_out = feedback_cap_f() if c_out_f is None else float(c_out_f)
    if wiring:
        c_out += sum(r["c_f"] for r in wiring["counted"] if r["other"] in ("OUTP", "OUTN"))
    lcs = lf.get("corners") or []
    recs, bad = [], []
    for c in d.get("corners", []):
        match = [x for x in lcs if x.get("mos") == c["mos"] and float(x.get("temp_c")) == float(c["temp_c"])]
        if len(match) != 1:
            raise DriftError(f"cross-check: {len(match)} analysis corners for {c['corner']} in the lowfreq file")
        a = match[0]
        fig = c["runs"]["drift"]["figures"]
        x = float(fig["x_cm_mean_v"])
        rate, se = _rate(fig, "x_cm")
        out_rate, _ = _rate(fig, "out_cm")
        vx = np.asarray(a["curve"]["v_x"], float)
        inet = np.asarray(a["curve"]["i_dev_a"], float) + np.asarray(a["curve"]["i_pr_a"], float)
        if len(vx) < 2 or len(vx) != len(inet) or not np.all(np.diff(vx) > 0):
            raise DriftError(f"cross-check: the analysis curve of {a.get('id')} is not an increasing v_x grid")
        if not vx[0] <= x <= vx[-1]:
            raise DriftError(f"cross-check: x_cm {x:.4f} V lies outside the analysis curve "
                             f"[{vx[0]:.4f}, {vx[-1]:.4f}] V of {a.get('id')}")
        i_net = float(np.interp(x, vx, inet))
        try:
            c_sch = float(a["c_node_f"][c["cap"]])
        except (KeyError, TypeError, ValueError):
            raise DriftError(f"cross-check: no node capacitance for {c['cap']} in {a.get('id')}") from None
        c_tot = c_sch + (wiring["c_f"] if wiring else 0.0)
        if not c_tot > 0:
            raise DriftError(f"cross-check: node capacitance {c_tot} F is not positive")
        leak = i_net / c_tot
        coupled = c_out * out_rate / c_tot
        pred = leak + coupled
        ratio = rate / pred if pred != 0 else math.inf
        lim = tol * abs(pred) + k_sigma * se
        ok = abs(rate - pred) <= lim
        rec = {"corner": c["corner"], "lowfreq_corner": a.get("id"), "x_cm_v": x, "rate_mv_per_ms": rate,
               "se_mv_per_ms": se, "i_net_a": i_net, "c_node_f": c_sch,
               "c_wiring_f": wiring["c_f"] if wiring else 0.0, "c_f": c_tot, "c_out_f": c_out,
               "out_cm_rate_mv_per_ms": out_rate, "leak_only_mv_per_ms": leak, "coupled_mv_per_ms": coupled,
               "ratio_leak_only": rate / leak if leak != 0 else math.inf,
               "predicted_mv_per_ms": pred, "ratio": ratio, "limit_mv_per_ms": lim, "ok": ok}
        recs.append(rec)
        if not ok:
            bad.append(f"{c['corner']}: rate {rate:.4g} against predicted {pred:.4g} mV/ms (ratio {ratio:.3g})")
    if not recs:
        raise DriftError("cross-check: the drift result holds no corner")
    out = {"source": source, "tol_rel": tol, "k_sigma": k_sigma, "corners": recs,
           "worst_corner": worst_ratio(recs)["corner"],
           "wiring": ({"counted": [r["name"] + " " + r["other"] for r in wiring["counted"]],
                       "left_out": [r["name"] + " " + r["other"] for r in wiring["left_out"]],
                       "c_f": wiring["c_f"], "pex": str(pex)} if wiring else None)}
    if bad and raise_on_fail:
        raise DriftError("cross-check failed: " + "; ".join(bad))
    return out


def worst_ratio(recs) -> dict:
    """The record whose ratio is farthest from 1 (a ratio is compared as |ln ratio|; a
    non-positive ratio is the worst of all)."""
    def dist(r):
        x = r["ratio"]
        return math.inf if not (x > 0 and math.isfinite(x)) else abs(math.log(x))
    d = [dist(r) for r in recs]
    far = measure.greatest([x for x in d if math.isfinite(x)]) if any(math.isfinite(x) for x in d) else None
    for r, x in zip(recs, d):
        if not math.isfinite(x):
            return r
    return recs[d.index(far)]


def zero_span(corners: list[dict]) -> dict | None:
    """Least and greatest slow-state x_cm over the corners that have one."""
    z = [(c["corner"], c["shoot"]["zero"]["zero_v"]) for c in corners if c.get("shoot", {}).get("zero")]
    if not z:
        return None
    lo, hi = measure.least([v for _, v in z]), measure.greatest([v for _, v in z])
    return {"least_v": lo, "least_corner": next(c for c, v in z if v == lo),
            "greatest_v": hi, "greatest_corner": next(c for c, v in z if v == hi)}


def fastest_drift(corners: list[dict]) -> dict | None:
    """The corner with the greatest |x_cm drift rate| of its main drift run."""
    r = [(c["corner"], c["runs"]["drift"]["figures"]["rates"]["x_cm"]["rate"]) for c in corners
         if c.get("runs", {}).get("drift")]
    if not r:
        return None
    m = measure.greatest([abs(v) for _, v in r])
    c, v = next((c, v) for c, v in r if abs(v) == m)
    return {"corner": c, "rate_mv_per_ms": v}


# --------------------------------------------------------------------------- runs

_PROGRESS_LOCK = threading.Lock()


def progress(msg: str) -> None:
    """One line on stderr at once, under a lock (as iftrip.bench.progress)."""
    with _PROGRESS_LOCK:
        sys.stderr.write(f"drift: {msg}\n")
        sys.stderr.flush()


def corner_tag(c: Corner) -> str:
    return f"{c.mos}_{c.cap}_{c.temp_c:g}C"


def run_folder(run_root, source: str, corner: Corner, kind: str) -> Path:
    return Path(run_root) / f"drift_{source}_{corner_tag(corner)}_{kind}"


def gtag(g) -> str:
    return "gdefault" if g is None else f"g{g:.0e}"


class Ctx:
    """What every run of one corner and netlist shares."""

    def __init__(self, netlist, source, corner, run_root, settings, dset, spec, params, osdi, slots,
                 folders, folders_lock):
        self.netlist, self.source, self.corner = Path(netlist).resolve(), source, corner
        self.run_root, self.settings, self.dset = run_root, settings, dset
        self.st = settings["step"]
        self.mode = settings[dset["probe"]["settings"]]
        self.spec, self.params, self.osdi = spec, params, osdi
        self.vdd = float(spec.block["supply_v"])
        self.cload_pf = float(spec.block["load_pf_each_output"])
        self.slots, self.folders, self.folders_lock = slots, folders, folders_lock
        self.cell, self.ports = bench.subckt_ports(self.netlist)
        bench.check_ports(self.ports, spec.block["pins"], str(self.netlist))
        self.common = dict(mos=corner.mos, cap=corner.cap, temp=corner.temp_c, source=source,
                           netlist=str(self.netlist), options=self.mode["options"], vdd=self.vdd,
                           vin_cm=self.st["vin_cm_v"], trise=self.st["trise_s"], ports=self.ports,
                           cell=self.cell, cload=f"{self.cload_pf:g}p")
        self.div = float(self.mode.get("maxstep_divisor", 1.0))

    def folder(self, kind: str) -> tuple[Path, dict]:
        f = run_folder(self.run_root, self.source, self.corner, kind)
        with self.folders_lock:
            if f in self.folders:
                raise DriftError(f"run folder {f} used twice in one call")
            self.folders.append(f)
        if f.exists():
            shutil.rmtree(f)
        if self.mode["model"] == "limited":
            env = kit.prepare_run_folder(f, psp_osdi=self.osdi)
        elif self.mode["model"] == "kit":
            env = kit.prepare_run_folder(f)
        else:
            raise DriftError(f"unknown model build {self.mode['model']!r}")
        return f, env

    def run(self, kind: str, fn):
        """Run ``fn()`` holding one ngspice slot, with its progress lines and wall time."""
        with self.slots:
            progress(f"start {self.source} {self.corner.id} {kind}")
            t0 = time.time()
            try:
                r = fn()
            except Exception as e:
                progress(f"end {self.source} {self.corner.id} {kind}: FAIL after {time.time() - t0:.0f} s: "
                         f"{str(e)[:300]}")
                raise
            wall = time.time() - t0
            r["wall_s"] = round(wall, 1)
            note = r.get("note", "")
            status = "undecided (recorded)" if "not_settled" in r else "pass"
            progress(f"end {self.source} {self.corner.id} {kind}: {status} after {wall:.0f} s{note}")
            if r.get("folder"):
                Path(r["folder"], "result.json").write_text(
                    json.dumps({k: v for k, v in r.items() if k != "state"}, indent=1), encoding="utf-8")
            return r


def probe_stage(ctx: Ctx) -> dict:
    """Trip points, start check and probe run exactly as iftrip.bench.run_step runs them."""
    def go():
        folder, env = ctx.folder("probe")
        st = ctx.st
        slow = getattr(ctx, "slow", None)
        pr = bench.probe_run(folder, env, ctx.corner, ctx.params, ctx.vdd, st, ctx.common, ctx.div,
                             title=f"drift bench probe {ctx.source} {ctx.corner.id}",
                             where=f"{ctx.corner.id} {ctx.source}",
                             x_start=None if slow is None else slow["v_x"])
        vic, i_cm, v_hi, t0, v_start = pr["trip_v"], pr["i_cm_a"], pr["trip_hi_v"], pr["t0_est_s"], pr["start_v"]
        w, pf, wall = pr["waves"], pr["figures"], pr["wall_s"]
        return {"kind": "probe", "folder": str(folder), "trip_v": vic, "trip_hi_v": v_hi, "i_cm_a": i_cm,
                "t0_est_s": t0, "start_v": v_start, "x_start_v": pr["x_start_v"], "slow_state": slow,
                "period_s": pf["period_s"], "vos_v": pf["vos_v"],
                "x_cm_v": pf["x_cm_v"], "out_cm_v": pf["out_cm_v"], "probe_wall_s": round(wall, 1),
                "state": w["final_state"], "nets": len(w["final_state"]),
                "note": f" (period {pf['period_s'] * 1e6:.3f} us, x_cm {pf['x_cm_v'] * 1e3:.2f} mV)"}
    return ctx.run("probe", go)


def shifted(state: dict, dx: float) -> dict:
    """The state with XP and XN moved together by ``dx``."""
    s = dict(state)
    for k in ("XA.XP", "XA.XN"):
        if k not in s:
            raise DriftError(f"the state holds no {k}")
        s[k] = round(s[k] + dx, 7)
    return s


def transient(ctx: Ctx, kind: str, ic: dict, period: float, n_periods: float, gmin, save_all=False,
              measure_drift=True) -> dict:
    """One zero-input run of ``n_periods`` periods of ``period`` from the state ``ic`` (every
    net's .ic). With ``measure_drift`` its drift figures; with ``save_all`` also the final
    state of every net and the probe figures (period, offset) over its last windows."""
    def go():
        folder, env = ctx.folder(kind)
        st, ds = ctx.st, ctx.dset["drift"]
        tstop = n_periods * period
        maxstep = period / st["maxstep_per_period"] / ctx.div
        common = dict(ctx.common, options=gmin_options(ctx.common["options"], gmin))
        deck = bench.render("step.sp.j2", title=f"drift bench {kind} {ctx.source} {ctx.corner.id}", vstep=0.0,
                            tstep=float(f"{tstop:.6e}"), vos=0.0, ic_nodes=ic, save_all=save_all,
                            tprint=f"{period / st['tprint_per_period']:.4e}", tstop=f"{tstop:.6e}",
                            maxstep=f"{maxstep:.4e}", outfile="run.raw", **common)
        (folder / "run.sp").write_text(deck, encoding="utf-8")
        _, wall = bench.run_ngspice(folder, "run.sp", env, ds["timeout_s"])
        want = {k: ic[k[2:-1].upper()] for k in START_NETS}
        w = read_run(folder / "run.raw", float(f"{tstop:.6e}"), want, st["ic_tol_v"], f"{folder}/run.sp",
                     final_state=save_all)
        r = {"kind": kind, "folder": str(folder), "gmin": gmin, "options": common["options"],
             "requested_periods": n_periods, "period_in_s": period, "tstop_s": tstop, "maxstep_s": maxstep,
             "points": int(len(w["time"])), "ngspice_wall_s": round(wall, 1),
             "start_x_cm_v": (ic["XA.XP"] + ic["XA.XN"]) / 2}
        note = ""
        if measure_drift:
            fig = figures_of(w, ctx.vdd, ds)
            check_periods(fig, n_periods, ds["min_period_share"], f"{folder}/run.sp")
            r["figures"] = fig
            x = fig["rates"]["x_cm"]
            note = (f" (x_cm {fig['x_cm_mean_v'] * 1e3:.2f} mV, rate {x['rate']:+.4f} mV/ms, "
                    f"f {fig['f_osc_hz'] / 1e3:.2f} kHz)")
        if save_all:
            pf = measure.probe_figures(w["time"], w["v(xa.pd)"], w["v(xa.xp)"], w["v(xa.xn)"], ctx.vdd,
                                       n_avg=st["n_avg"], outp=w["v(outp)"], outn=w["v(outn)"])
            bench.check_offset(pf["vos_v"], st["max_offset_v"], str(folder))
            r.update(period_s=pf["period_s"], vos_v=pf["vos_v"], x_cm_v=pf["x_cm_v"], out_cm_v=pf["out_cm_v"],
                     state=w["final_state"], nets=len(w["final_state"]))
            note = note or f" (period {pf['period_s'] * 1e6:.3f} us, x_cm {pf['x_cm_v'] * 1e3:.2f} mV)"
        r["note"] = note
        return r
    return ctx.run(kind, go)


def step_from(ctx: Ctx, kind: str, settle: dict, gmin, post_periods=None) -> dict:
    """iftrip.bench's step run from a settle run's final state (every net), gmin added,
    measured with iftrip.measure.step_figures with the step bench's own arguments
    (``post_periods``: another length after the step than the step bench's).

    A run that stops early, cannot be read or does not start from its state raises, as in
    iftrip.bench. A response that step_figures cannot decide (not settled in its windows,
    no response) is returned as ``{"not_settled": message}``: the caller decides."""
    def go():
        folder, env = ctx.folder(kind)
        st = ctx.st
        ic_nodes, period, vos = settle["state"], settle["period_s"], settle["vos_v"]
        post = st["post_periods"] if post_periods is None else post_periods
        tstep = float(f"{st['pre_periods'] * period:.6e}")
        tstop = tstep + post * period
        maxstep = period / st["maxstep_per_period"] / ctx.div
        common = dict(ctx.common, options=gmin_options(ctx.common["options"], gmin))
        deck = bench.render("step.sp.j2", title=f"step bench from the slow state {ctx.source} {ctx.corner.id}",
                            vstep=st["vstep_v"], tstep=tstep, vos=round(vos, 7), ic_nodes=ic_nodes, save_all=False,
                            tprint=f"{period / st['tprint_per_period']:.4e}", tstop=f"{tstop:.6e}",
                            maxstep=f"{maxstep:.4e}", outfile="step.raw", **common)
        (folder / "step.sp").write_text(deck, encoding="utf-8")
        _, wall = bench.run_ngspice(folder, "step.sp", env, st["timeout_s"])
        w = bench.read_raw(folder / "step.raw", bench.STEP_VECTORS)
        t = w["time"]
        bench.check_complete(t, tstop, f"{folder}/step.sp")
        bench.check_start(w, {k: ic_nodes[k[2:-1].upper()] for k in START_NETS}, st["ic_tol_v"],
                          f"{folder}/step.sp")
        r = {"kind": kind, "folder": str(folder), "options": common["options"], "pre_periods": st["pre_periods"],
             "post_periods": post, "period_s": period, "tstep_s": tstep, "tstop_s": tstop, "maxstep_s": maxstep,
             "points": int(len(t)), "ngspice_wall_s": round(wall, 1),
             "start_x_cm_v": (ic_nodes["XA.XP"] + ic_nodes["XA.XN"]) / 2,
             "start_out_cm_v": (ic_nodes["OUTP"] + ic_nodes["OUTN"]) / 2}
        try:
            fig = measure.step_figures(t, w["v(outp)"], w["v(outn)"], w["v(xa.pd)"], w["i(vdd)"], ctx.vdd, tstep,
                                       st["vstep_v"], n_avg=st["n_avg"], settle_tol=st["settle_tol"],
                                       power_tol=st["power_settle_tol"], n_power=st["n_power"],
                                       acm=w["v(xa.acm)"], cub=w["v(xa.cub)"])
        except measure.MeasureError as e:
            r.update(not_settled=str(e), note=f" ({str(e)[:160]})")
            return r
        r.update(figures=asdict(fig),
                 note=f" (gain {fig.gain_db:.2f} dB, f3dB {fig.f3db_hz:.0f} Hz, power {fig.power_nw:.2f} nW)")
        return r
    return ctx.run(kind, go)


def plan(source: str, form: str, dset: dict, slow_step: bool) -> dict:
    """Which runs a corner gets: the main drift run, the gmin pair, the default-gmin run, the
    short run for the short-against-full check, and whether the shooting search runs."""
    ds, gc = dset["drift"], dset["gmin_check"]
    n = ds["periods"][form]
    g = ds["gmin"]
    runs = {"drift": (g, n)}
    if source == "schematic":
        runs["gmin_second"] = (gc["second"], n)
    if form == "full":
        runs["short"] = (g, ds["periods"]["short"])
        if source == "schematic":
            runs["gmin_default"] = (None, ds["periods"]["short"])
    shoot = (form == "full" or slow_step) and source in dset["shoot"]["sources"]
    return {"runs": runs, "shoot": shoot, "slow_step": bool(slow_step)}


def analysis_slope(lowfreq, corner: Corner) -> dict:
    """The analysis' slope of the drift rate against the input common mode at its operating
    point (iftrip.lowfreq): d(i_dev + i_pr)/dV_x there (A/V, negative where the operating point
    is stable) over the node capacitance at the corner's CAP corner; in 1/s (mV/ms per mV)."""
    lf = _load(lowfreq)
    m = [x for x in lf.get("corners", []) if x.get("mos") == corner.mos and float(x.get("temp_c")) == corner.temp_c]
    if len(m) != 1:
        raise DriftError(f"{lowfreq}: {len(m)} analysis points for {corner.mos}/{corner.temp_c:g}C")
    a = m[0]
    try:
        v = np.array(a["curve"]["v_x"], float)
        i = np.array(a["curve"]["i_dev_a"], float) + np.array(a["curve"]["i_pr_a"], float)
        x = float(a["op"]["v_x"])
        c = float(a["c_node_f"][corner.cap])
    except (KeyError, TypeError, ValueError) as e:
        raise DriftError(f"{lowfreq}: {corner.id}: no curve, operating point or node capacitance ({e})") from None
    k = int(np.searchsorted(v, x))
    if not (1 <= k < len(v) - 1) or not c > 0:
        raise DriftError(f"{lowfreq}: {corner.id}: the operating point lies at the sweep's edge")
    didv = float((i[k + 1] - i[k - 1]) / (v[k + 1] - v[k - 1]))
    if not didv < 0:
        raise DriftError(f"{lowfreq}: {corner.id}: the analysis' operating point is not stable (slope {didv:.3g} A/V)")
    return {"x_v": x, "didv_a_per_v": didv, "c_node_f": c, "per_s": didv / c, "id": a.get("id")}


SECANT_BAND = (0.3, 3.0)     # a secant slope is used when it lies within these multiples of the analysis'


def next_slow_x(pts: list, analysis_per_s: float) -> tuple[float, float]:
    """The next estimate of the drift's zero from the runs so far, ``pts`` = [(shift of the
    inputs from the probe's final state in V, the run's drift rate in mV/ms = V/s), ...], the
    first at shift 0: with one run, a step with the analysis' slope (1/s); with more, the
    secant through the last two. Returns (shift in V, the slope used in 1/s); a slope that is
    not negative (no stable zero ahead) fails. The shift, not the run's mean input common
    mode, is the variable: the mean landed 1.3 mV under the shifted start in the secant steps
    at ff/cap_bcs/70C (schematic), so a secant through the means chased its own offset."""
    (xa, ra) = pts[-1]
    slope = analysis_per_s
    if len(pts) > 1 and pts[-2][0] != xa:
        (xp, rp) = pts[-2]
        sec = (ra - rp) / (xa - xp)                   # (V/s) per V = 1/s
        # a secant far from the analysis' slope is the short runs' noise (on the extracted
        # netlist the output common mode's bursts of ACM move the input's rate over 48
        # periods): within SECANT_BAND of the analysis' slope it is used, else the analysis'
        lo, hi = SECANT_BAND
        if lo * analysis_per_s >= sec >= hi * analysis_per_s:
            slope = sec
    if not slope < 0:
        raise DriftError(f"slow state: the slope {slope:.3g} 1/s is not negative (no stable zero ahead)")
    return xa - ra / slope, slope


def slow_state_step(steps: list[dict]) -> dict:
    """The step of the slow-state search that is taken as the slow state: the one whose input
    common-mode drift rate ``rate_x_cm`` is nearest zero; of two equally near, the later (the
    short runs' rates are noisy at some corners, so the last step is not always the best)."""
    return min(reversed(steps), key=lambda st: abs(st["rate_x_cm"]))


def refine_slow_state(ctx: Ctx, state: dict, period: float, main_fig: dict) -> dict:
    """The slow steady state of the bench itself, from the drift run at the analysis'
    operating point (rate r0): a first shift of the inputs with the analysis' slope,
    -r0 / s, then secant steps through the last two runs (shift against rate); each step a
    settle run and a drift run (the short form's length) from the probe's state moved by the
    shift. It stops when the last run's rates, extrapolated over one period of the THD row's
    frequency, meet the acceptance bounds (slow_state.accept_*), or after
    slow_state.max_steps steps (bounded by count). The slow state is the mean input common
    mode of the run whose input common-mode rate is nearest zero (:func:`slow_state_step`);
    that run's rates are the acceptance figures. The full form's shooting search (a fitted zero over a bounded list of offsets)
    is the method this is a short form of."""
    ds, ss_set = ctx.dset["drift"], ctx.dset["slow_state"]
    sl = ctx.lowfreq_slope
    period_ms = 1e3 / float(ctx.spec.row("thd").conditions["frequency_hz"])
    lim_diff = ss_set["accept_out_diff_share"] * float(ctx.spec.row("thd").conditions["output_mvpp_diff"])
    lim_x = ss_set["accept_x_cm_mv"]
    pts = [(0.0, main_fig["rates"]["x_cm"]["rate"])]       # (shift from the probe's final state in V, mV/ms)
    start = (state["XA.XP"] + state["XA.XN"]) / 2
    steps, wall = [], 0.0
    f1 = None
    for n in range(int(ss_set["max_steps"])):
        shift, slope = next_slow_x(pts, sl["per_s"])
        if abs(shift) > ss_set["max_step_v"]:
            raise DriftError(f"slow state: step {n + 1} moves the inputs {1e3 * shift:+.1f} mV from the probe's "
                             f"final state, beyond {ss_set['max_step_v'] * 1e3:g} mV")
        dx = round(shift, 7)
        sett = transient(ctx, f"slow_state{n + 1}_settle", shifted(state, dx), period,
                         ctx.dset["shoot"]["settle_probe_periods"], ds["gmin"], save_all=True, measure_drift=False)
        run = transient(ctx, f"slow_state{n + 1}", sett["state"], sett["period_s"], ds["periods"]["short"], ds["gmin"])
        f1 = run["figures"]
        wall += sett["wall_s"] + run["wall_s"]
        r_x = f1["rates"]["x_cm"]["rate"]
        r_d = f1["rates"]["out_diff"]["rate"]
        steps.append({"step": n + 1, "method": "analysis slope" if n == 0 else "secant", "slope_per_s": slope,
                      "shift_v": dx, "x_v": round(start + dx, 7), "x_mean_v": f1["x_cm_mean_v"],
                      "rate_x_cm": r_x, "rate_out_diff": r_d,
                      "settle": {k: v for k, v in sett.items() if k not in ("state", "note")},
                      "run": {k: v for k, v in run.items() if k != "note"}})
        pts.append((dx, r_x))
        if abs(r_x) * period_ms < lim_x and abs(r_d) * period_ms < lim_diff:
            break
    last = slow_state_step(steps)
    f1 = last["run"]["figures"]
    return {"method": "from the drift run at the analysis' operating point: one step with the analysis' slope, "
                      "then secant steps through the last two runs (the analysis' slope where the secant lies "
                      "outside 0.3 to 3 times it), each a settle run and a drift run at the step's end, until the "
                      "acceptance bounds hold or the bounded number of steps is spent; the slow state is the run "
                      "whose input common-mode rate is nearest zero",
            "x0_v": main_fig["x_cm_mean_v"], "rate0_mv_per_ms": pts[0][1], "slope_per_s": sl["per_s"],
            "analysis": sl, "steps": steps, "n_steps": len(steps),
            # the slow state: that run's mean input common mode (the step bench starts its probe's
            # inputs there; the drift bench's probe's own mean came within 0.1 mV of its start)
            "x1_v": round(last["x_mean_v"], 7), "x1_mean_v": last["x_mean_v"], "x1_start_v": last["x_v"],
            "rates_mv_per_ms": {k: f1["rates"][k]["rate"] for k in ("x_cm", "out_cm", "out_diff", "x_diff")},
            "se_mv_per_ms": {k: f1["rates"][k]["se"] for k in ("x_cm", "out_cm", "out_diff", "x_diff")},
            "f_osc_hz": f1["f_osc_hz"], "power_nw": f1["power_mean_nw"], "wall_s": round(wall, 1)}


def corner_job(ctx: Ctx, form: str, slow_step: bool) -> dict:
    """Every run of one corner and netlist; returns the corner's record (DriftError on a failure)."""
    dset = ctx.dset
    ds = dset["drift"]
    p = plan(ctx.source, form, dset, slow_step)
    probe = probe_stage(ctx)
    state, period = probe["state"], probe["period_s"]
    rec = {"corner": ctx.corner.id, "corner_name": ctx.corner.name, "mos": ctx.corner.mos, "cap": ctx.corner.cap,
           "temp_c": ctx.corner.temp_c, "form": form,
           "probe": {k: v for k, v in probe.items() if k not in ("state", "note")}, "runs": {}}
    with cf.ThreadPoolExecutor(max_workers=len(p["runs"]) + len(dset["shoot"]["offsets_v"])) as ex:
        futs = {}
        for name, (g, n) in p["runs"].items():
            futs[ex.submit(transient, ctx, f"{gtag(g)}_n{n}", state, period, n, g)] = name

        def shoot_one(dx):
            tag = f"shoot_{'p' if dx >= 0 else 'm'}{abs(dx) * 1e3:03.0f}mV"
            ic = shifted(state, dx)
            sett = transient(ctx, tag + "_settle", ic, period, dset["shoot"]["settle_probe_periods"], ds["gmin"],
                             save_all=True, measure_drift=False)
            if not sett["period_s"] > 0:
                raise DriftError(f"{tag}: no period from the settle run")
            run = transient(ctx, tag, sett["state"], sett["period_s"], dset["shoot"]["periods"], ds["gmin"])
            return {"offset_v": dx, "settle": {k: v for k, v in sett.items() if k not in ("state", "note")},
                    "run": {k: v for k, v in run.items() if k != "note"}}
        shoot_futs = [ex.submit(shoot_one, dx) for dx in dset["shoot"]["offsets_v"]] if p["shoot"] else []
        errors = []
        for f, name in futs.items():
            try:
                r = f.result()
                rec["runs"][name] = {k: v for k, v in r.items() if k != "note"}
            except Exception as e:          # every run's failure is the corner's
                errors.append(f"{name}: {e}")
        shots = []
        for f in shoot_futs:
            try:
                shots.append(f.result())
            except Exception as e:
                errors.append(f"shooting: {e}")
    if errors:
        raise DriftError("; ".join(errors))
    main = rec["runs"]["drift"]["figures"]
    rec["slow_state"] = (refine_slow_state(ctx, state, period, main)
                         if getattr(ctx, "lowfreq_slope", None) is not None else None)
    gate_errors = []            # the gates are decided after every run of the corner, then raised together
    if "gmin_second" in rec["runs"]:
        try:
            rec["gmin_check"] = gmin_check(main, rec["runs"]["gmin_second"]["figures"],
                                           dset["gmin_check"]["k_sigma"], dset["gmin_check"]["quantities"])
        except DriftError as e:
            gate_errors.append(str(e))
    if "gmin_default" in rec["runs"]:
        ref = rec["runs"]["short"]["figures"]
        art = rec["runs"]["gmin_default"]["figures"]
        rec["gmin_default_artifact"] = {q: {"default": _rate(art, q)[0], "gmin": _rate(ref, q)[0],
                                            "diff": _rate(art, q)[0] - _rate(ref, q)[0]}
                                        for q in ("x_cm", "out_cm", "out_diff")}
    if "short" in rec["runs"]:
        sv = dset["short_vs_full"]
        try:
            rec["short_vs_full"] = short_vs_full(rec["runs"]["short"]["figures"], main, sv["rel"],
                                                 sv["abs_mv_per_ms"], sv["quantities"])
        except DriftError as e:
            gate_errors.append(str(e))
    if p["shoot"]:
        pts = [{"offset_v": s["offset_v"], "x_cm_v": s["run"]["figures"]["x_cm_mean_v"],
                "rate": s["run"]["figures"]["rates"]["x_cm"]["rate"],
                "se": s["run"]["figures"]["rates"]["x_cm"]["se"],
                "f_osc_hz": s["run"]["figures"]["f_osc_hz"],
                "power_nw": s["run"]["figures"]["power_mean_nw"],
                "out_cm_v": s["run"]["figures"]["out_cm_mean_v"]} for s in shots]
        pts.sort(key=lambda x: x["x_cm_v"])
        rec["shoot"] = {"points": pts, "runs": sorted(shots, key=lambda s: s["offset_v"])}
        rec["shoot"]["zero"] = find_zero(pts)
        z = rec["shoot"]["zero"]["zero_v"]
        rec["shoot"]["f_osc_at_zero_hz"] = float(np.interp(z, [q["x_cm_v"] for q in pts],
                                                           [q["f_osc_hz"] for q in pts]))
        if p["slow_step"]:
            dx = round(z - (state["XA.XP"] + state["XA.XN"]) / 2, 7)     # the run starts at the zero
            sett = transient(ctx, "slow_settle", shifted(state, dx), period,
                             dset["shoot"]["settle_probe_periods"], ds["gmin"], save_all=True, measure_drift=False)
            step = step_from(ctx, "slow_step", sett, ds["gmin"])
            ss = {"zero_v": z, "settle": {k: v for k, v in sett.items() if k not in ("state", "note")},
                  "step": {k: v for k, v in step.items() if k != "note"}}
            wall = sett["wall_s"] + step["wall_s"]
            if "not_settled" in step:
                # the step bench's own windows did not decide the figures in this state: recorded, and
                # one longer run (bounded: one) after the step; if that does not decide them either,
                # the corner fails
                longer = step_from(ctx, "slow_step_long", sett, ds["gmin"],
                                   post_periods=dset["slow_step"]["post_periods_longer"])
                if "not_settled" in longer:
                    raise DriftError(f"step bench from the slow state: {step['not_settled']}; with "
                                     f"{longer['post_periods']} periods after the step: {longer['not_settled']}")
                ss["step_longer"] = {k: v for k, v in longer.items() if k != "note"}
                wall += longer["wall_s"]
            ss["wall_s"] = round(wall, 1)
            rec["slow_step"] = ss
    if gate_errors:
        raise DriftError("; ".join(gate_errors))
    return rec


def add_range_checks(data: dict, lowfreq) -> None:
    """Record, per corner with a slow state, whether it lies inside the analysis' working range."""
    for rec in data["corners"]:
        if rec.get("shoot", {}).get("zero"):
            c = Corner(rec.get("corner_name", ""), rec["mos"], rec["cap"], float(rec["temp_c"]))
            try:
                rec["shoot"]["range"] = lowfreq_range(lowfreq, c, rec["shoot"]["zero"]["zero_v"])
            except (DriftError, KeyError, TypeError, ValueError, OSError) as e:
                rec["shoot"]["range"] = {"error": str(e)}


def lowfreq_range(lowfreq, corner: Corner, zero_v: float) -> dict:
    """range_check of the zero against the analysis' working range at the corner's MOS corner
    and temperature (lowfreq.json, iftrip.lowfreq)."""
    lf = _load(lowfreq)
    m = [x for x in lf.get("corners", []) if x.get("mos") == corner.mos and float(x.get("temp_c")) == corner.temp_c]
    if len(m) != 1:
        raise DriftError(f"{len(m)} analysis corners for {corner.id} in the lowfreq file")
    r = m[0]["range"]
    return range_check(zero_v, float(r["lo_v"]), float(r["hi_v"]))


def command_line() -> str:
    if sys.argv and sys.argv[0].endswith("drift.py"):
        return " ".join(["python -m iftrip.drift", *(shlex.quote(a) for a in sys.argv[1:])])
    return "iftrip.drift.run_all (called from Python: " + " ".join(shlex.quote(a) for a in sys.argv) + ")"


def run_all(netlist_path, source, out, run_root, corners, form="short", jobs=MAX_JOBS, spec_path=bench.SPEC,
            slow_step=False, lowfreq=LOWFREQ, settings_path=DRIFT_SETTINGS) -> dict:
    """Run the drift bench at every corner; write ``out`` only when every corner passed.

    Before any run the earlier ``out`` is removed and every corner is checked against the
    kit. When a corner fails, no result file is written and every run folder of this call
    gets a ``BENCH_FAILED`` file naming the failures in place of its ``result.json``.
    """
    out = Path(out)
    for stale in (out, out.with_suffix(out.suffix + ".part")):
        if stale.exists():
            stale.unlink()
    if form not in ("short", "full"):
        raise DriftError(f"unknown form {form!r}")
    for c in corners:
        kit.check_corner(mos=c.mos, cap=c.cap)
    settings = bench.load_settings()
    dset = load_settings(settings_path)
    spec = load_spec(spec_path)
    params = nl.load_params(nl.PARAMS_FILE)
    mode = settings[dset["probe"]["settings"]]
    osdi = models.build() if mode["model"] == "limited" else None
    slots = threading.BoundedSemaphore(max(1, min(int(jobs), MAX_JOBS)))
    folders, lock = [], threading.Lock()
    t_start = time.time()
    recs, failures = [], []

    def one(c):
        ctx = Ctx(netlist_path, source, c, run_root, settings, dset, spec, params, osdi, slots, folders, lock)
        # the probe starts the OTA inputs at the analysis' slow steady state (iftrip.bench)
        # without an analysis (a test's call) the probe starts the inputs with the outputs and
        # no slow state is sought; the main job always passes one (iftrip.results requires it)
        ctx.slow = bench.slow_state_x(lowfreq, c) if lowfreq is not None else None
        ctx.lowfreq_slope = analysis_slope(lowfreq, c) if lowfreq is not None else None
        return corner_job(ctx, form, slow_step)

    with cf.ThreadPoolExecutor(max_workers=len(corners)) as ex:
        futs = {ex.submit(one, c): c for c in corners}
        for f in cf.as_completed(futs):
            c = futs[f]
            try:
                recs.append(f.result())
            except Exception as e:      # any failure, a planted one or a bug, is the corner's failure
                failures.append({"corner": c.id, "error": f"{type(e).__name__}: {e}"})
    order = [c.id for c in corners]
    recs.sort(key=lambda r: order.index(r["corner"]))
    data = {"source": source, "netlist": str(Path(netlist_path).resolve()), "form": form,
            "slow_step": bool(slow_step), "spec": str(spec_path), "settings_file": str(settings_path),
            "drift_settings": dset, "probe_settings": dset["probe"]["settings"],
            "commit": provenance.commit(), "command": command_line(), "wall_s": round(time.time() - t_start, 1),
            "corners": recs, "failures": failures}
    if not failures:
        data["fastest_drift"] = fastest_drift(recs)
        data["zero_span"] = zero_span(recs)
        # the analysis (iftrip.lowfreq) is another module's result, read when the runs are done:
        # its range and cross-check are recorded here, a mismatch is not a corner's failure
        lf = lowfreq if (lowfreq is not None and Path(lowfreq).is_file()) else None
        if lf is not None:
            add_range_checks(data, lf)
            try:
                data["cross_check"] = cross_check(data, lf, dset["cross_check"]["tol_rel"],
                                                  dset["cross_check"]["k_sigma"], raise_on_fail=False)
            except DriftError as e:
                data["cross_check"] = {"error": str(e)}
            data["lowfreq"] = str(lf)
    if failures:
        runfiles.mark_failed(folders, failures, "the drift bench")
        return data
    runfiles.write_json_atomic(out, data)
    return data


def summary_lines(data: dict) -> list[str]:
    lines = []
    for c in data["corners"]:
        f = c["runs"]["drift"]["figures"]
        r = f["rates"]
        s = (f"drift: {data['source']} {c['corner']}: x_cm {f['x_cm_mean_v'] * 1e3:.2f} mV, rates x_cm "
             f"{r['x_cm']['rate']:+.4f}, out_cm {r['out_cm']['rate']:+.4f}, out_diff {r['out_diff']['rate']:+.4f} "
             f"mV/ms, power {f['power_mean_nw']:.2f} nW ({r['power']['rate']:+.4f} nW/ms), "
             f"f {f['f_osc_hz'] / 1e3:.2f} kHz, {f['periods']} periods, wall {c['runs']['drift']['wall_s']} s")
        lines.append(s)
        if "gmin_check" in c:
            g = c["gmin_check"]["x_cm"]
            lines.append(f"drift:   gmin pair: x_cm {g['rate_a']:+.4f} / {g['rate_b']:+.4f} mV/ms "
                         f"(difference {g['diff']:+.2e}, tolerance {g['tol']:.2e})")
        if "gmin_default_artifact" in c:
            g = c["gmin_default_artifact"]["x_cm"]
            lines.append(f"drift:   default gmin: x_cm {g['default']:+.4f} against {g['gmin']:+.4f} mV/ms")
        if "short_vs_full" in c:
            g = c["short_vs_full"]["x_cm"]
            lines.append(f"drift:   short {g['short']:+.4f} against full {g['full']:+.4f} mV/ms (tolerance {g['tol']:.3g})")
        if "shoot" in c:
            z = c["shoot"]["zero"]
            lines.append(f"drift:   slow state: x_cm {z['zero_v'] * 1e3:.2f} mV ({z['method']}; line "
                         f"{z['linear_zero_v'] * 1e3:.2f} mV), f_osc there {c['shoot']['f_osc_at_zero_hz'] / 1e3:.2f} kHz"
                         + (f", inside the working range: {c['shoot']['range']['inside']}" if "range" in c["shoot"] else ""))
        if "slow_step" in c:
            ss = c["slow_step"]
            for key in ("step", "step_longer"):
                if key not in ss:
                    continue
                x = ss[key]
                if "figures" in x:
                    f2 = x["figures"]
                    lines.append(f"drift:   step from the slow state ({x['post_periods']} periods after): gain "
                                 f"{f2['gain_db']:.3f} dB, f3dB {f2['f3db_hz']:.0f} Hz, power {f2['power_nw']:.2f} nW")
                else:
                    lines.append(f"drift:   step from the slow state ({x['post_periods']} periods after): "
                                 f"undecided: {x['not_settled']}")
            lines.append(f"drift:   slow-state step wall time {ss['wall_s']} s")
    return lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="Drift bench and the search for the slow steady state")
    ap.add_argument("--spec", default=str(bench.SPEC))
    ap.add_argument("--netlist")
    ap.add_argument("--source", choices=("schematic", "extracted"))
    ap.add_argument("--out", required=True)
    ap.add_argument("--form", default="short", choices=("short", "full"))
    ap.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"parallel ngspice runs (at most {MAX_JOBS})")
    ap.add_argument("--run-root", default=str(ROOT / "build" / "runs"))
    ap.add_argument("--only", default=None, help="run only this corner name (e.g. typical)")
    ap.add_argument("--slow-step", action="store_true",
                    help="find the slow state and run the step bench from it")
    ap.add_argument("--lowfreq", default=str(LOWFREQ), help="the analysis' result (range and cross-check)")
    ap.add_argument("--settings", default=str(DRIFT_SETTINGS))
    ap.add_argument("--cross-check", metavar="LOWFREQ_JSON", default=None,
                    help="only cross-check the existing --out result against this analysis file")
    a = ap.parse_args(argv)
    if a.cross_check:
        try:
            cc = cross_check(a.out, a.cross_check, load_settings(a.settings)["cross_check"]["tol_rel"],
                             load_settings(a.settings)["cross_check"]["k_sigma"], raise_on_fail=False)
        except (DriftError, OSError, ValueError) as e:
            print(f"drift: ERROR: {e}", file=sys.stderr)
            return 1
        data = _load(a.out)
        add_range_checks(data, a.cross_check)
        cc["ranges"] = {c["corner"]: c["shoot"]["range"] for c in data["corners"] if "range" in c.get("shoot", {})}
        cc["lowfreq"] = str(a.cross_check)
        cc["drift"] = str(a.out)
        dest = Path(a.out).with_name(Path(a.out).stem + "_crosscheck.json")
        dest.write_text(json.dumps(cc, indent=1), encoding="utf-8")
        for k, r in cc["ranges"].items():
            print(f"drift: slow state {cc['source']} {k}: {r}")
        for r in cc["corners"]:
            print(f"drift: cross-check {cc['source']} {r['corner']}: rate {r['rate_mv_per_ms']:+.4f} mV/ms at "
                  f"{r['x_cm_v'] * 1e3:.2f} mV, C {r['c_f'] * 1e15:.1f} fF, predicted {r['predicted_mv_per_ms']:+.4f} "
                  f"mV/ms, ratio {r['ratio']:.3f}: {'pass' if r['ok'] else 'FAIL'}")
        return 0 if all(r["ok"] for r in cc["corners"]) else 1
    if not (a.netlist and a.source):
        print("drift: ERROR: --netlist and --source are needed for a bench run", file=sys.stderr)
        return 1
    try:
        corners = load_spec(a.spec).ci_corners()
    except SpecError as e:
        print(f"drift: ERROR: {e}", file=sys.stderr)
        return 1
    if a.only:
        corners = [c for c in corners if c.name == a.only]
        if not corners:
            print(f"drift: ERROR: no corner named {a.only!r}", file=sys.stderr)
            return 1
    try:
        data = run_all(a.netlist, a.source, a.out, a.run_root, corners, a.form, a.jobs, a.spec, a.slow_step,
                       Path(a.lowfreq), a.settings)
    except (kit.KitError, bench.BenchError, SpecError) as e:
        print(f"drift: ERROR before any run: {e}", file=sys.stderr)
        return 1
    if not data["failures"]:
        for line in summary_lines(data):
            print(line)
    for fl in data["failures"]:
        print(f"drift: {a.source} {fl['corner']}: FAILED: {fl['error']}", file=sys.stderr)
    if data["failures"]:
        print(f"drift: no result file written ({a.out}); run folders marked {FAILED_MARK}", file=sys.stderr)
    return 1 if data["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
