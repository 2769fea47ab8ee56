"""Figures from the differential step bench, and worst-of helpers.

All averages are taken over whole periods of the core's internal oscillation
(rising edges of PD), inside one circuit state, as the Toolchain notes ask
(section "Long transients of a self-oscillating gate-level circuit": power
depends on the state; average over whole periods inside one state; settle
before measuring):

- ``pre``: the last ``n_avg`` whole periods before the step (differential
  output near zero: the sense inverters sit near their trip points, the
  worst state for power);
- ``post``: the last ``n_avg`` whole periods before the end (under signal).

Figures:

- gain: ``(post - pre) / vstep`` of the differential output, in dB; a
  negative or zero response is a failure (wrong sense), not a figure;
- bandwidth: the -3 dB frequency of |H(f)|, the Fourier transform of the
  impulse response (the derivative of the per-period averaged, normalised
  step response), searched up to half the oscillation frequency; the
  single-pole estimate ``0.35 / t_rise`` from the 10-90 % rise is kept as
  ``f3db_rise_hz`` for comparison (the closed loop is not single-pole);
- power: ``VDD * mean(-I(VDD))`` in the pre and post windows; the figure is
  the greater of the two.

A bench that is not settled is undecided and raises :class:`MeasureError`:

- the last two ``n_avg``-period windows of each state must agree within
  ``settle_tol`` of the step response, and each window must hold ``n_avg``
  whole periods;
- power (when ``power_tol`` is given): the supply power of the last two
  ``n_power``-period windows of each state must agree within ``power_tol``
  of the later one, and the figure is the later window's. The power windows
  are longer than the output's: with zero input the output common mode is
  held by the common-mode loop, on the extracted netlist in bursts of ACM (the
  "both outputs high" gate) every 10 to 60 oscillation periods with a slow
  drift between them, and the power of 4-period windows then varies by some
  5 % over that cycle (zero-input runs of 150 periods at tt/cap_typ/27C and
  300 periods at ss/cap_wcs/0C on the extracted netlist of commit d2de14f,
  17 December 2026: 21.7 to 23.5 nW and 1.60 to 1.68 nW).

Where the ACM and CUB waveforms are given, their means over the last pre-step
power window are recorded in ``settle`` (how much the common-mode loop acts).
They are not judged: nothing here fails a run whose common-mode loop is idle
before the step. The loop acts every period on the schematic and in bursts on
the extracted netlist, and a pre-step power window of the extracted netlist
can hold no burst; the pre-step power is then that of the state without the
loop acting, and the power figure (the greater of the pre- and post-step
windows) is taken as it is.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np


class MeasureError(ValueError):
    """A waveform from which a figure cannot be decided."""


def rising_edges(t, y, thr):
    """Times at which ``y`` crosses ``thr`` upwards (linear interpolation)."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    i = np.nonzero((y[:-1] < thr) & (y[1:] >= thr))[0]
    return t[i] + (thr - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])


def mean_between(t, y, a, b):
    """Time average of ``y`` over [a, b] (trapezoid on the simulator's points)."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if not (t[0] <= a < b <= t[-1]):
        raise MeasureError(f"window [{a:.4g}, {b:.4g}] s is outside the waveform [{t[0]:.4g}, {t[-1]:.4g}] s")
    m = (t > a) & (t < b)
    tt = np.concatenate(([a], t[m], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[m], [np.interp(b, t, y)]))
    return float(np.trapezoid(yy, tt) / (b - a))


def last_periods(edges, before, n):
    """The last ``n`` whole periods (edge pairs) ending at or before ``before``."""
    e = np.asarray(edges)[np.asarray(edges) <= before]
    if len(e) < n + 1:
        raise MeasureError(f"only {max(len(e) - 1, 0)} whole oscillation periods before "
                           f"t = {before:.4g} s, {n} needed")
    return float(e[-n - 1]), float(e[-1])


@dataclass
class StepFigures:
    gain_db: float
    gain_lin: float
    f3db_hz: float
    f3db_rise_hz: float
    t_rise_s: float
    power_pre_nw: float
    power_post_nw: float
    power_nw: float
    f0_hz: float
    pre_diff_v: float
    post_diff_v: float
    cm_post_v: float
    settle: dict = field(default_factory=dict)


def step_figures(t, outp, outn, pd, ivdd, vdd, tstep, vstep, n_avg=4, settle_tol=0.005,
                 pd_thr=None, power_tol=None, n_power=None, acm=None, cub=None) -> StepFigures:
    t = np.asarray(t, float)
    if len(t) < 10 or not np.all(np.diff(t) > 0):
        raise MeasureError("waveform has too few points or a non-increasing time axis")
    for name, v in (("outp", outp), ("outn", outn), ("pd", pd), ("ivdd", ivdd)):
        if len(v) != len(t) or not np.all(np.isfinite(v)):
            raise MeasureError(f"waveform {name} is missing, of the wrong length or not finite")
    if (acm is None) != (cub is None):
        raise MeasureError("the common-mode loop record needs ACM and CUB together")
    n_power = n_avg if n_power is None else n_power
    if not (isinstance(n_power, int) and n_power >= 1):
        raise MeasureError(f"n_power must be a positive whole number of periods, got {n_power!r}")
    for name, v in (("acm", acm), ("cub", cub)):
        if v is not None and (len(v) != len(t) or not np.all(np.isfinite(v))):
            raise MeasureError(f"waveform {name} is of the wrong length or not finite")
    if not vstep > 0:
        raise MeasureError("the input step must be positive")
    diff = np.asarray(outp, float) - np.asarray(outn, float)
    cm = (np.asarray(outp, float) + np.asarray(outn, float)) / 2
    edges = rising_edges(t, pd, vdd / 2 if pd_thr is None else pd_thr)
    tend = float(t[-1])
    # pre window and the window before it (settling check before the step)
    a1, b1 = last_periods(edges, tstep, n_avg)
    a0, b0 = last_periods(edges, a1, n_avg)
    a3, b3 = last_periods(edges, tend, n_avg)
    a2, b2 = last_periods(edges, a3, n_avg)
    if a2 < tstep:
        raise MeasureError("the bench ends too soon after the step for two settled windows")
    pre0, pre = mean_between(t, diff, a0, b0), mean_between(t, diff, a1, b1)
    post0, post = mean_between(t, diff, a2, b2), mean_between(t, diff, a3, b3)
    resp = post - pre
    if not resp > 0:
        raise MeasureError(f"the differential output moved by {resp * 1e3:.4g} mV for a positive "
                           "input step: wrong sense or no response")
    settle = {"pre_drift": abs(pre - pre0) / resp, "post_drift": abs(post - post0) / resp,
              "tol": settle_tol}
    if settle["pre_drift"] > settle_tol or settle["post_drift"] > settle_tol:
        raise MeasureError(f"not settled: pre-step drift {settle['pre_drift']:.3%}, post-step drift "
                           f"{settle['post_drift']:.3%} of the step response (limit {settle_tol:.3%})")
    gain = resp / vstep
    # per-period averages after the step for the rise time
    e = edges[(edges >= tstep)]
    if len(e) < 4:
        raise MeasureError("too few oscillation periods after the step for a rise time")
    tc, yc = [], []
    for x, y in zip(e[:-1], e[1:]):
        tc.append((x + y) / 2)
        yc.append((mean_between(t, diff, x, y) - pre) / resp)
    tc, yc = np.array(tc), np.array(yc)
    # prepend the step instant at zero response
    tc = np.concatenate(([tstep], tc))
    yc = np.concatenate(([0.0], yc))

    def cross(level):
        i = np.nonzero(yc >= level)[0]
        if len(i) == 0:
            raise MeasureError(f"the response never reaches {level:.0%} of its final value")
        k = int(i[0])
        if k == 0:
            return float(tc[0])
        return float(tc[k - 1] + (level - yc[k - 1]) * (tc[k] - tc[k - 1]) / (yc[k] - yc[k - 1]))

    t10, t90 = cross(0.1), cross(0.9)
    tr = t90 - t10
    if not tr > 0:
        raise MeasureError("rise time is not positive")
    period = float(np.mean(np.diff(e)))
    f3db = minus3db_from_step(tc, yc, tstep, period)
    # power: n_power-period windows, the last two of each state
    q1 = last_periods(edges, tstep, n_power)
    q0 = last_periods(edges, q1[0], n_power)
    q3 = last_periods(edges, tend, n_power)
    q2 = last_periods(edges, q3[0], n_power)
    if q2[0] < tstep:
        raise MeasureError("the bench ends too soon after the step for two power windows")
    p_pre0, p_pre, p_post0, p_post = (-mean_between(t, ivdd, a, b) * vdd * 1e9 for a, b in (q0, q1, q2, q3))
    settle["n_power"] = n_power
    if power_tol is not None:
        for name, p0, p1 in (("pre-step", p_pre0, p_pre), ("post-step", p_post0, p_post)):
            if not p1 > 0:
                raise MeasureError(f"{name} supply power {p1:.4g} nW is not positive")
            share = abs(p1 - p0) / p1
            settle[f"power_{name.split('-')[0]}_drift"] = share
            if share > power_tol:
                raise MeasureError(f"power not settled: {name} windows {p0:.4g} and {p1:.4g} nW differ by "
                                   f"{share:.3%} (limit {power_tol:.3%})")
        settle["power_tol"] = power_tol
    if acm is not None:
        settle["acm_mean_pre_v"] = mean_between(t, acm, *q1)
        settle["cub_mean_pre_v"] = mean_between(t, cub, *q1)
    return StepFigures(
        gain_db=20 * math.log10(gain), gain_lin=gain, f3db_hz=f3db, f3db_rise_hz=0.35 / tr, t_rise_s=tr,
        power_pre_nw=p_pre, power_post_nw=p_post, power_nw=greatest([p_pre, p_post]),
        f0_hz=(n_avg / (b3 - a3)), pre_diff_v=pre, post_diff_v=post,
        cm_post_v=mean_between(t, cm, a3, b3), settle=settle)


def probe_figures(t, pd, xp, xn, vdd, n_avg=4, pd_thr=None, outp=None, outn=None) -> dict:
    """Oscillation period, OTA input offset (mean XP - XN) and the common modes of the OTA
    inputs (mean (XP + XN) / 2) and, when given, of the outputs, over the last ``n_avg``
    whole periods: the state the step run starts from."""
    t = np.asarray(t, float)
    if len(t) < 10 or not np.all(np.diff(t) > 0):
        raise MeasureError("probe waveform has too few points or a non-increasing time axis")
    if (outp is None) != (outn is None):
        raise MeasureError("probe figures need both outputs or neither")
    for name, v in (("pd", pd), ("xp", xp), ("xn", xn), ("outp", outp), ("outn", outn)):
        if name in ("outp", "outn") and v is None:
            continue
        if len(v) != len(t) or not np.all(np.isfinite(v)):
            raise MeasureError(f"probe waveform {name} is missing, of the wrong length or not finite")
    edges = rising_edges(t, pd, vdd / 2 if pd_thr is None else pd_thr)
    a, b = last_periods(edges, float(t[-1]), n_avg)
    xp, xn = np.asarray(xp, float), np.asarray(xn, float)
    out = {"period_s": (b - a) / n_avg, "vos_v": mean_between(t, xp - xn, a, b),
           "x_cm_v": mean_between(t, (xp + xn) / 2, a, b)}
    if outp is not None:
        out["out_cm_v"] = mean_between(t, (np.asarray(outp, float) + np.asarray(outn, float)) / 2, a, b)
    return out


def step_to_frequency(tc, yc, tstep, period, f):
    """|H(f)| of the normalised step response sampled as per-period averages.

    H is the Fourier transform of the impulse response, the derivative of the
    step response: H(f) = sum_k (y_k - y_(k-1)) exp(-j 2 pi f (t_k - tstep)),
    which tends to 1 at low frequency when the response has settled to 1. Each
    sample is an average over one oscillation period, a moving average whose
    response sinc(f * period) is divided out.
    """
    dy = np.diff(np.asarray(yc, float))
    tk = np.asarray(tc, float)[1:] - tstep
    h = np.sum(dy * np.exp(-2j * np.pi * f * tk))
    return abs(h) / abs(np.sinc(f * period))


def minus3db_from_step(tc, yc, tstep, period, points_per_decade=200):
    """Lowest frequency at which |H| falls to 1/sqrt(2), searched up to half the
    oscillation frequency (beyond it the per-period samples say nothing)."""
    fmax = 0.5 / period
    span = np.asarray(tc, float)[-1] - tstep
    if not span > 0:
        raise MeasureError("no step response to transform")
    fmin = 0.1 / span
    if not fmax > fmin:
        raise MeasureError("the step response is too short for its oscillation period")
    fs = np.logspace(np.log10(fmin), np.log10(fmax), int(points_per_decade * np.log10(fmax / fmin)) + 2)
    target = 1 / math.sqrt(2)
    prev_f, prev_h = None, None
    for fr in fs:
        h = step_to_frequency(tc, yc, tstep, period, fr)
        if h <= target:
            if prev_f is None:
                raise MeasureError("the response is already 3 dB down at the lowest frequency resolved")
            lo, hi = prev_f, fr
            for _ in range(60):                     # bisection, bounded by count
                mid = math.sqrt(lo * hi)
                if step_to_frequency(tc, yc, tstep, period, mid) > target:
                    lo = mid
                else:
                    hi = mid
            return math.sqrt(lo * hi)
        prev_f, prev_h = fr, h
    raise MeasureError(f"the response does not fall 3 dB below half the oscillation frequency ({fmax:.4g} Hz)")


def greatest(values):
    """The greatest of a non-empty list of finite numbers."""
    v = list(values)
    if not v or not all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)
                        for x in v):
        raise MeasureError(f"cannot take the greatest of {v!r}")
    return max(v)


def least(values):
    """The least of a non-empty list of finite numbers."""
    v = list(values)
    if not v or not all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)
                        for x in v):
        raise MeasureError(f"cannot take the least of {v!r}")
    return min(v)
