"""Figures of the differential step bench (iftrip.measure) on synthetic waveforms,
and the worst-of helpers (iftrip.measure.greatest/least, iftrip.spec.worst).

No simulator runs here. The waveforms are built with numpy to look like the
bench's output: a PD square wave at a known period is the oscillation clock;
the differential output is a pre-step level plus a first-order step response
with a known time constant, plus a ripple at the oscillation frequency whose
mean over a whole period is zero; the supply current has a known mean in each
state (before and after the step) plus a ripple of zero mean per period.

The expected figures are worked out here from the waveform's formula (closed
form, or scipy's quad on the formula), not from iftrip.measure's code.
"""

from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from iftrip import measure  # noqa: E402
from iftrip.measure import MeasureError, greatest, least, step_figures  # noqa: E402
from iftrip.spec import load_spec, worst  # noqa: E402

SPEC = ROOT / "spec" / "amplifier.yaml"

VDD = 0.5
T0 = 20e-6            # oscillation period: 50 kHz
DT = 0.05e-6          # sample step (400 points per period)
TSTEP = 205e-6        # step instant (between two PD edges, as in the bench)
VSTEP = 1e-3          # differential input step
N_AVG = 4


def make_bench(tau=100e-6, gain=20.0, pre_level=-0.1e-3, tend=1405e-6, cm=0.19,
               p_pre_nw=50.0, p_post_nw=10.0, ripple_v=2e-3, ripple_i=30e-9,
               pre_slope=0.0, t0=T0, tstep=TSTEP, dt=DT):
    """Synthetic bench waveforms and the formula of the differential output.

    PD has rising edges crossing VDD/2 exactly at k*t0 (linear edges of
    0.2 us, sampled on a grid that holds the crossing), so the whole periods
    are known. ``pre_slope`` (V/s) adds a ramp before the step only.
    """
    n = int(round(tend / dt)) + 1
    t = np.linspace(0.0, (n - 1) * dt, n)
    # PD: piecewise-linear square wave, high for the first half of each period
    ph = np.mod(t + 0.1e-6, t0)           # phase measured from 0.1 us before the edge
    pd = np.clip(ph / 0.2e-6, 0.0, 1.0) * VDD
    pd = np.where(ph > t0 / 2 + 0.2e-6, np.clip(1 - (ph - t0 / 2 - 0.2e-6) / 0.2e-6, 0, 1) * VDD, pd)

    resp = gain * VSTEP

    def diff_fn(x):
        x = np.asarray(x, float)
        before = pre_level + pre_slope * (x - tstep)
        after = pre_level + resp * (1 - np.exp(-np.clip(x - tstep, 0, None) / tau))
        return np.where(x < tstep, before, after)

    ripple = ripple_v * np.sin(2 * np.pi * t / t0)       # zero mean over [k t0, (k+1) t0]
    diff = diff_fn(t) + ripple
    outp = cm + diff / 2
    outn = cm - diff / 2
    i_pre = -p_pre_nw * 1e-9 / VDD
    i_post = -p_post_nw * 1e-9 / VDD
    ivdd = np.where(t < tstep, i_pre, i_post) + ripple_i * np.cos(2 * np.pi * t / t0)
    return dict(t=t, outp=outp, outn=outn, pd=pd, ivdd=ivdd, diff_fn=diff_fn)


def run(w, **kw):
    args = dict(vdd=VDD, tstep=TSTEP, vstep=VSTEP, n_avg=N_AVG)
    args.update(kw)
    return step_figures(w["t"], w["outp"], w["outn"], w["pd"], w["ivdd"], **args)


def period_mean(fn, a, b):
    """Mean of the formula over [a, b] (independent of iftrip.measure)."""
    return quad(lambda x: float(fn(x)), a, b, limit=200, points=[TSTEP] if a < TSTEP < b else None)[0] / (b - a)


# --------------------------------------------------------------------------
# figures against the formula


def test_figures_of_a_settled_step():
    tau, gain = 100e-6, 20.0
    w = make_bench(tau=tau, gain=gain)
    f = run(w)
    assert f.gain_lin == pytest.approx(gain, rel=1e-4)
    assert f.gain_db == pytest.approx(20 * math.log10(gain), abs=0.005)        # 26.02 dB
    f_pole = 1 / (2 * math.pi * tau)                                             # 1591.5 Hz
    assert f.f3db_hz == pytest.approx(f_pole, rel=0.10)
    # the 10-90 % rise of a single pole is tau * ln 9
    assert f.t_rise_s == pytest.approx(tau * math.log(9), rel=0.05)
    assert f.f0_hz == pytest.approx(1 / T0, rel=1e-6)
    assert f.pre_diff_v == pytest.approx(-0.1e-3, abs=1e-7)
    assert f.post_diff_v == pytest.approx(-0.1e-3 + gain * VSTEP, rel=1e-4)
    assert f.cm_post_v == pytest.approx(0.19, abs=1e-6)
    assert f.power_pre_nw == pytest.approx(50.0, rel=1e-4)
    assert f.power_post_nw == pytest.approx(10.0, rel=1e-4)
    assert f.power_nw == pytest.approx(50.0, rel=1e-4)


@pytest.mark.parametrize("tau", [60e-6, 100e-6, 200e-6])
def test_bandwidth_follows_the_time_constant(tau):
    # a factor of 2 in tau must show as a factor of 2 in f3dB (window long enough to settle)
    w = make_bench(tau=tau, tend=TSTEP + 12 * tau + 200e-6)
    f = run(w)
    assert f.f3db_hz == pytest.approx(1 / (2 * math.pi * tau), rel=0.10)


@pytest.mark.parametrize("gain", [10.0, 20.0, 40.0])
def test_gain_follows_the_response(gain):
    f = run(make_bench(gain=gain))
    assert f.gain_db == pytest.approx(20 * math.log10(gain), abs=0.005)


def test_gain_scales_with_the_input_step():
    # the same output step read with twice the input step is half the gain (-6.02 dB)
    w = make_bench(gain=20.0)
    f1 = run(w)
    f2 = run(w, vstep=2 * VSTEP)
    assert f1.gain_db - f2.gain_db == pytest.approx(20 * math.log10(2), abs=1e-6)


@pytest.mark.parametrize("p_pre,p_post", [(50.0, 10.0), (10.0, 50.0), (3.0, 3.5), (3.5, 3.0)])
def test_power_is_the_greater_state(p_pre, p_post):
    f = run(make_bench(p_pre_nw=p_pre, p_post_nw=p_post))
    assert f.power_pre_nw == pytest.approx(p_pre, rel=1e-4)
    assert f.power_post_nw == pytest.approx(p_post, rel=1e-4)
    assert f.power_nw == pytest.approx(max(p_pre, p_post), rel=1e-4)
    assert f.power_nw != pytest.approx(min(p_pre, p_post), rel=1e-3)


def test_power_sign_follows_the_supply_current():
    # the source current of a supplying VDD is negative in ngspice: -I*VDD is the power drawn
    w = make_bench(p_pre_nw=50.0, p_post_nw=10.0)
    f = run(w)
    assert f.power_pre_nw > 0 and f.power_post_nw > 0


def test_ripple_does_not_move_the_figures():
    a = run(make_bench(ripple_v=0.0, ripple_i=0.0))
    b = run(make_bench(ripple_v=5e-3, ripple_i=80e-9))
    assert b.gain_db == pytest.approx(a.gain_db, abs=1e-3)
    assert b.power_nw == pytest.approx(a.power_nw, rel=1e-4)
    assert b.f3db_hz == pytest.approx(a.f3db_hz, rel=0.02)


def test_output_swap_is_wrong_sense():
    w = make_bench()
    with pytest.raises(MeasureError, match="wrong sense"):
        step_figures(w["t"], w["outn"], w["outp"], w["pd"], w["ivdd"], VDD, TSTEP, VSTEP, n_avg=N_AVG)


def test_negative_response_raises():
    with pytest.raises(MeasureError, match="wrong sense"):
        run(make_bench(gain=-20.0))


def test_no_response_raises():
    with pytest.raises(MeasureError, match="wrong sense or no response"):
        run(make_bench(gain=0.0))


def test_non_positive_input_step_raises():
    w = make_bench()
    for v in (0.0, -VSTEP):
        with pytest.raises(MeasureError, match="input step must be positive"):
            run(w, vstep=v)


# --------------------------------------------------------------------------
# settling: undecided is a failure


def test_unsettled_after_the_step_raises():
    # tau of 1 ms in a window of 1.2 ms after the step: the post windows still move
    with pytest.raises(MeasureError, match="not settled"):
        run(make_bench(tau=1e-3))


def test_unsettled_before_the_step_raises():
    # a ramp before the step: the two pre-step windows differ by 80 us * slope
    with pytest.raises(MeasureError, match="not settled"):
        run(make_bench(pre_slope=5.0))       # 0.4 mV between windows, 2 % of 20 mV


def _windows(tstep, tend):
    """Whole-period windows the docstring of iftrip.measure describes, from the known edges."""
    edges = np.arange(0, tend + 1e-12, T0)
    pre_e = edges[edges <= tstep][-2 * N_AVG - 1:]
    post_e = edges[edges <= tend][-2 * N_AVG - 1:]
    return ((pre_e[0], pre_e[N_AVG]), (pre_e[N_AVG], pre_e[-1]),
            (post_e[0], post_e[N_AVG]), (post_e[N_AVG], post_e[-1]))


def _drifts(w, tend):
    (a0, b0), (a1, b1), (a2, b2), (a3, b3) = _windows(TSTEP, tend)
    fn = w["diff_fn"]
    pre0, pre = period_mean(fn, a0, b0), period_mean(fn, a1, b1)
    post0, post = period_mean(fn, a2, b2), period_mean(fn, a3, b3)
    resp = post - pre
    return abs(pre - pre0) / resp, abs(post - post0) / resp


@pytest.mark.parametrize("side", ["post", "pre"])
def test_settle_limit_both_sides(side):
    """Just inside the settling limit passes, just past it fails, before and after the step."""
    tend = 1405e-6
    if side == "post":
        w = make_bench(tau=200e-6, tend=tend)       # the post windows still move a little
    else:
        w = make_bench(tau=60e-6, tend=tend, pre_slope=0.3)
    d_pre, d_post = _drifts(w, tend)
    d = d_post if side == "post" else d_pre
    other = d_pre if side == "post" else d_post
    assert other < 0.2 * d, "the case must test one side only"
    assert 1e-4 < d < 0.05
    f = run(w, settle_tol=d * 1.02)
    assert f.settle[f"{side}_drift"] == pytest.approx(d, rel=0.01)
    with pytest.raises(MeasureError, match="not settled"):
        run(w, settle_tol=d * 0.98)


# --------------------------------------------------------------------------
# power settled, and the common-mode loop holding the outputs before the step


def _power_ramp(w, side, k_a_per_s, tend=1405e-6):
    """Add a current ramp of k A/s to I(VDD) before (side "pre") or after the step; return
    the share between the two windows of that state, from the formula (not iftrip.measure)."""
    t = w["t"]
    (a0, b0), (a1, b1), (a2, b2), (a3, b3) = _windows(TSTEP, tend)
    i_state = (-(50.0 if side == "pre" else 10.0)) * 1e-9 / VDD
    ramp = np.where(t < TSTEP, k_a_per_s * (t - TSTEP), 0.0) if side == "pre" else \
        np.where(t >= TSTEP, k_a_per_s * (t - TSTEP), 0.0)
    w["ivdd"] = w["ivdd"] + ramp
    (x0, y0), (x1, y1) = ((a0, b0), (a1, b1)) if side == "pre" else ((a2, b2), (a3, b3))
    # mean of the ramp over a whole-period window is the ramp at its middle; the ripple
    # (cos over whole periods) has zero mean
    m0 = i_state + k_a_per_s * ((x0 + y0) / 2 - TSTEP)
    m1 = i_state + k_a_per_s * ((x1 + y1) / 2 - TSTEP)
    return abs(m1 - m0) / abs(m1)


@pytest.mark.parametrize("side", ["pre", "post"])
def test_power_settle_limit_both_sides(side):
    """Power of the last two windows of a state: just inside the share passes, just past fails."""
    w = make_bench()
    share = _power_ramp(w, side, -2e-6 if side == "pre" else -1e-6)
    assert 1e-3 < share < 0.05
    f = run(w, power_tol=share * 1.02)
    assert f.settle[f"power_{side}_drift"] == pytest.approx(share, rel=0.01)
    with pytest.raises(MeasureError, match=f"power not settled: {side}-step"):
        run(w, power_tol=share * 0.98)


@pytest.mark.parametrize("n_power", [3, 4])
def test_power_windows_are_n_power_periods_long(n_power):
    """The power figure is the mean of the last n_power whole periods of each state: a ramp
    of the supply current puts the figure at the ramp's middle of that window."""
    w = make_bench()
    k = -1e-6                                        # A/s before the step
    t = w["t"]
    w["ivdd"] = w["ivdd"] + np.where(t < TSTEP, k * (t - TSTEP), 0.0)
    edges = np.arange(0, TSTEP + 1e-12, T0)
    a, b = edges[edges <= TSTEP][-n_power - 1], edges[edges <= TSTEP][-1]
    want = -(-50e-9 / VDD + k * ((a + b) / 2 - TSTEP)) * VDD * 1e9
    f = run(w, n_power=n_power)
    assert f.power_pre_nw == pytest.approx(want, rel=1e-4)
    assert f.settle["n_power"] == n_power


def test_power_windows_need_enough_periods():
    with pytest.raises(MeasureError, match="whole oscillation periods"):
        run(make_bench(), n_power=6)                 # 2 x 6 periods do not fit before the step
    with pytest.raises(MeasureError, match="n_power"):
        run(make_bench(), n_power=0)


def test_common_mode_loop_means_are_recorded_before_the_step():
    w = make_bench()
    t = w["t"]
    acm = np.where(np.mod(t, T0) < T0 / 4, 0.4, 0.0)       # a quarter of each period at 0.4 V
    cub = np.where(t < TSTEP, VDD, 0.0)
    f = run(w, acm=acm, cub=cub)
    assert f.settle["acm_mean_pre_v"] == pytest.approx(0.1, rel=0.01)
    assert f.settle["cub_mean_pre_v"] == pytest.approx(VDD, rel=1e-9)
    with pytest.raises(MeasureError, match="ACM and CUB together"):
        run(w, acm=acm)
    bad = acm.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError, match="waveform acm"):
        run(w, acm=bad, cub=cub)


# --------------------------------------------------------------------------
# garbled input


def _good():
    return make_bench()


@pytest.mark.parametrize("name", ["outp", "outn", "pd", "ivdd"])
def test_nan_in_a_waveform_raises(name):
    w = _good()
    w[name] = w[name].copy()
    w[name][len(w[name]) // 2] = np.nan
    with pytest.raises(MeasureError, match=f"waveform {name}"):
        run(w)


@pytest.mark.parametrize("name", ["outp", "outn", "pd", "ivdd"])
def test_wrong_length_raises(name):
    w = _good()
    w[name] = w[name][:-1]
    with pytest.raises(MeasureError, match=f"waveform {name}"):
        run(w)


def test_inf_in_current_raises():
    w = _good()
    w["ivdd"] = w["ivdd"].copy()
    w["ivdd"][100] = np.inf
    with pytest.raises(MeasureError, match="not finite"):
        run(w)


def test_non_increasing_time_raises():
    w = _good()
    t = w["t"].copy()
    t[500] = t[499]
    w["t"] = t
    with pytest.raises(MeasureError, match="non-increasing"):
        run(w)
    t = w["t"].copy()
    t[500], t[501] = t[501], t[500]
    w["t"] = t
    with pytest.raises(MeasureError, match="non-increasing"):
        run(w)


def test_too_few_points_raises():
    w = _good()
    for k in ("t", "outp", "outn", "pd", "ivdd"):
        w[k] = w[k][:9]
    with pytest.raises(MeasureError, match="too few points"):
        run(w)


def test_too_few_periods_before_the_step_raises():
    # 2 * n_avg = 8 whole periods are needed before the step; 6 are there
    with pytest.raises(MeasureError, match="whole oscillation periods"):
        run(make_bench(tstep=125e-6), tstep=125e-6)


def test_too_few_periods_at_the_end_raises():
    # the bench ends too soon after the step for two settled windows
    with pytest.raises(MeasureError, match="ends too soon"):
        run(make_bench(tend=TSTEP + 140e-6))


def test_no_oscillation_raises():
    w = _good()
    w["pd"] = np.zeros_like(w["pd"])
    with pytest.raises(MeasureError, match="whole oscillation periods"):
        run(w)


def test_clock_threshold_outside_the_swing_raises():
    with pytest.raises(MeasureError, match="whole oscillation periods"):
        run(_good(), pd_thr=0.6)


def test_step_after_the_end_raises():
    w = _good()
    with pytest.raises(MeasureError):
        run(w, tstep=float(w["t"][-1]) + 1e-6)


def test_window_outside_the_waveform_raises():
    t = np.linspace(0, 1e-3, 1001)
    y = np.ones_like(t)
    assert measure.mean_between(t, y, 0.1e-3, 0.9e-3) == pytest.approx(1.0)
    for a, b in ((-1e-6, 0.5e-3), (0.5e-3, 1.001e-3), (0.6e-3, 0.5e-3), (0.5e-3, 0.5e-3)):
        with pytest.raises(MeasureError, match="outside the waveform"):
            measure.mean_between(t, y, a, b)


def test_mean_between_against_the_integral():
    t = np.linspace(0, 1e-3, 20001)
    y = np.exp(-t / 2e-4)
    a, b = 0.123e-3, 0.789e-3
    exact = 2e-4 * (math.exp(-a / 2e-4) - math.exp(-b / 2e-4)) / (b - a)
    assert measure.mean_between(t, y, a, b) == pytest.approx(exact, rel=1e-6)


def test_rising_edges_only():
    w = make_bench()
    e = measure.rising_edges(w["t"], w["pd"], VDD / 2)
    # PD rises through VDD/2 at k*T0 and falls at k*T0 + T0/2 + 0.2 us
    assert np.allclose(e[:5], np.arange(1, 6) * T0, atol=1e-12)
    assert len(e) == int(w["t"][-1] // T0)
    assert not np.any(np.isclose(np.mod(e, T0), T0 / 2 + 0.2e-6, atol=1e-9))


# --------------------------------------------------------------------------
# greatest / least


@pytest.mark.parametrize("vals", [[1.0, 5.0], [5.0, 1.0], [3.0, -2.0, 7.5], [7.5, -2.0, 3.0]])
def test_greatest_and_least_both_orders(vals):
    assert greatest(vals) == max(vals) and greatest(vals) != min(vals)
    assert least(vals) == min(vals) and least(vals) != max(vals)


def test_greatest_and_least_one_value():
    assert greatest([2.5]) == 2.5 and least([2.5]) == 2.5


@pytest.mark.parametrize("bad", [[], [1.0, math.nan], [math.nan, 1.0], [1.0, math.inf],
                                 [-math.inf, 1.0], [1.0, None], ["3", 1.0]])
def test_greatest_and_least_refuse_bad_input(bad):
    with pytest.raises(MeasureError):
        greatest(bad)
    with pytest.raises(MeasureError):
        least(bad)


def test_greatest_and_least_refuse_bool():
    with pytest.raises(MeasureError):
        greatest([True, 0.5])
    with pytest.raises(MeasureError):
        least([False, 0.5])


# --------------------------------------------------------------------------
# iftrip.spec.worst on the rows the step bench feeds


@pytest.fixture(scope="module")
def spec():
    return load_spec(SPEC)


def test_row_kinds_are_what_these_cases_assume(spec):
    assert spec.row("bandwidth").kind == "min"
    assert spec.row("power").kind == "max"
    g = spec.row("gain")
    assert g.kind == "window" and (g.nominal, g.tolerance) == (26, 1.5)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_min_row_is_the_least(spec, order):
    items = [("a", 1500.0), ("b", 430.0), ("c", 20000.0)]
    if order:
        items = items[::-1]
    assert worst(spec.row("bandwidth"), dict(items)) == ("b", 430.0)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_max_row_is_the_greatest(spec, order):
    items = [("a", 10.0), ("b", 199.0), ("c", 1.6)]
    if order:
        items = items[::-1]
    assert worst(spec.row("power"), dict(items)) == ("b", 199.0)


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("items,want", [
    ([("a", 26.2), ("b", 24.9), ("c", 25.9)], ("b", 24.9)),     # farthest below nominal
    ([("a", 27.2), ("b", 25.5), ("c", 26.0)], ("a", 27.2)),     # farthest above nominal
    ([("a", 25.0), ("b", 27.4)], ("b", 27.4)),                  # one each side, above is farther
    ([("a", 24.6), ("b", 27.0)], ("a", 24.6)),                  # one each side, below is farther
])
def test_worst_window_row_is_the_farthest(spec, order, items, want):
    if order:
        items = items[::-1]
    assert worst(spec.row("gain"), dict(items)) == want


@pytest.mark.parametrize("rid", ["gain", "bandwidth", "power"])
def test_worst_nan_or_missing_is_worst(spec, rid):
    row = spec.row(rid)
    k, v = worst(row, {"a": 26.0, "b": math.nan, "c": 26.1})
    assert k == "b"
    k, v = worst(row, {"a": 26.0, "b": None})
    assert k == "b"


def test_worst_of_nothing_raises(spec):
    with pytest.raises(ValueError):
        worst(spec.row("power"), {})


# --------------------------------------------------------------------------
# the probe run: oscillation period and OTA input offset


def _probe(vos=0.8e-3, n=None):
    w = make_bench()
    t = w["t"]
    xp = 0.18 + vos / 2 + 3e-3 * np.sin(2 * np.pi * t / T0)       # ripple of zero mean per period
    xn = 0.18 - vos / 2 - 1e-3 * np.cos(2 * np.pi * t / T0)
    return t, w["pd"], xp, xn


@pytest.mark.parametrize("vos", [0.8e-3, -0.8e-3, 0.0])
def test_probe_period_and_offset(vos):
    t, pd, xp, xn = _probe(vos)
    p = measure.probe_figures(t, pd, xp, xn, VDD, n_avg=N_AVG)
    assert p["period_s"] == pytest.approx(T0, rel=1e-9)
    assert p["vos_v"] == pytest.approx(vos, abs=1e-8)


def test_probe_common_modes():
    """The inputs' and outputs' common modes over the last whole periods (the step run's start)."""
    t, pd, xp, xn = _probe(0.8e-3)
    outp = 0.19 + 0.5e-3 + 2e-3 * np.sin(2 * np.pi * t / T0)
    outn = 0.19 - 0.5e-3
    p = measure.probe_figures(t, pd, xp, xn, VDD, n_avg=N_AVG, outp=outp, outn=np.full_like(t, outn))
    assert p["x_cm_v"] == pytest.approx(0.18, abs=1e-8)
    assert p["out_cm_v"] == pytest.approx(0.19, abs=1e-8)
    assert "out_cm_v" not in measure.probe_figures(t, pd, xp, xn, VDD, n_avg=N_AVG)
    with pytest.raises(MeasureError, match="both outputs"):
        measure.probe_figures(t, pd, xp, xn, VDD, outp=outp)
    with pytest.raises(MeasureError, match="probe waveform outn"):
        measure.probe_figures(t, pd, xp, xn, VDD, outp=outp, outn=np.full(len(t) - 1, outn))


def test_probe_offset_sense():
    # XP above XN is a positive offset; swapping the inputs flips the sign
    t, pd, xp, xn = _probe(1e-3)
    a = measure.probe_figures(t, pd, xp, xn, VDD)["vos_v"]
    b = measure.probe_figures(t, pd, xn, xp, VDD)["vos_v"]
    assert a == pytest.approx(1e-3, abs=1e-8) and b == pytest.approx(-1e-3, abs=1e-8)


@pytest.mark.parametrize("which", ["pd", "xp", "xn"])
@pytest.mark.parametrize("how", ["nan", "short"])
def test_probe_garbled_raises(which, how):
    t, pd, xp, xn = _probe()
    w = {"pd": pd.copy(), "xp": xp.copy(), "xn": xn.copy()}
    if how == "nan":
        w[which][200] = np.nan
    else:
        w[which] = w[which][:-3]
    with pytest.raises(MeasureError, match=f"probe waveform {which}"):
        measure.probe_figures(t, w["pd"], w["xp"], w["xn"], VDD)


def test_probe_time_axis_and_periods_raise():
    t, pd, xp, xn = _probe()
    t2 = t.copy()
    t2[100] = t2[99]
    with pytest.raises(MeasureError, match="non-increasing"):
        measure.probe_figures(t2, pd, xp, xn, VDD)
    k = int(round(3.5 * T0 / DT))            # three whole periods, four needed
    with pytest.raises(MeasureError, match="whole oscillation periods"):
        measure.probe_figures(t[:k], pd[:k], xp[:k], xn[:k], VDD, n_avg=4)
    with pytest.raises(MeasureError, match="whole oscillation periods"):
        measure.probe_figures(t, np.zeros_like(pd), xp, xn, VDD)
