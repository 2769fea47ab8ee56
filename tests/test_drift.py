"""The drift bench (iftrip/drift.py): its measurement, its checks and its gates.

Fast tests on synthetic waveforms, on real ngspice raw files of a tiny linear deck
(known drift, a few milliseconds of ngspice) and on fixtures composed for these tests in
tests/cases/drift/ (the interface of build/lowfreq/lowfreq.json, a drift result, a
cut-down extraction):

- a garbled or missing drift run (no file, truncated raw, missing vector, a run that
  stopped early, a wrong start, too few periods) fails, through the same path a bench
  run takes (drift.transient with ngspice replaced by a copy of the prepared raw);
- the drift-rate fit gives the slope of a synthetic waveform of known slope, both signs,
  with a ripple locked to the oscillation that whole-period windows must remove;
- each tolerance (gmin pair, short against full, cross-check) passes just inside and
  fails just outside, on each side;
- the worst or greatest value over corners is checked on unequal inputs in both orders
  (fails if least and greatest, or nearest and farthest, are swapped);
- the zero of the slow state fails when the runs do not bracket it, or bracket more than one;
- the slow state of the step search (refine_slow_state, its runs replaced by scripted rates)
  is the step whose input common-mode rate is nearest zero, in several orders; the search
  stops at the first step inside the acceptance bounds and fails on a step beyond its bound;
- a failing corner leaves no result file and marks the run folders.

Tests marked ``slow`` run the short form at one corner with ngspice (about a minute).
"""

from __future__ import annotations

import json
import math
import threading
from pathlib import Path

import numpy as np
import pytest

from iftrip import bench, drift, kit, netlist as nl
from iftrip.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "drift"
VDD = 0.5


# --------------------------------------------------------------------------- synthetic waveforms

def synth(slope=0.6, period=20e-6, n=60, pts=200, x0=0.182, ripple=2e-3, slope_ocm=0.0, slope_od=0.0,
          power_nw=26.0, vos=3e-6, phase=0.3):
    """Waveforms of a zero-input run: x_cm = x0 + slope t (slope in V/s, numerically mV/ms)
    plus a ripple locked to PD; PD rises at t = (k - phase) * period."""
    t = np.linspace(0, n * period, n * pts + 1)
    ph = 2 * np.pi * (t / period + phase)
    pd = VDD / 2 * (1 + np.tanh(20 * np.sin(ph)))
    rip = ripple * np.sin(ph) + 0.3 * ripple * np.cos(2 * ph)
    xcm = x0 + slope * t + rip
    ocm = 0.1823 + slope_ocm * t + 5 * rip
    od = 1e-4 + slope_od * t + 3 * rip
    ivdd = -(power_nw * 1e-9 / VDD) * (1 + 0.8 * np.sin(ph))
    return dict(t=t, outp=ocm + od / 2, outn=ocm - od / 2, xp=xcm + vos / 2, xn=xcm - vos / 2, pd=pd, ivdd=ivdd)


def figs(w, **kw):
    return drift.drift_figures(w["t"], w["outp"], w["outn"], w["xp"], w["xn"], w["pd"], w["ivdd"], VDD, **kw)


@pytest.mark.parametrize("slope", [0.6, -0.6, 3.9, -0.0635, 0.0])
def test_fit_gives_the_known_slope(slope):
    f = figs(synth(slope=slope, slope_ocm=-0.002, slope_od=0.007))
    r = f["rates"]
    assert r["x_cm"]["rate"] == pytest.approx(slope, abs=1e-4 * abs(slope) + 2e-6)
    assert r["out_cm"]["rate"] == pytest.approx(-0.002, abs=2e-6)
    assert r["out_diff"]["rate"] == pytest.approx(0.007, abs=2e-6)
    assert r["x_diff"]["rate"] == pytest.approx(0.0, abs=1e-7)
    assert r["power"]["rate"] == pytest.approx(0.0, abs=1e-5)
    assert f["power_mean_nw"] == pytest.approx(26.0, rel=1e-3)
    assert f["period_s"] == pytest.approx(20e-6, rel=1e-4)
    assert f["periods"] == 59 and f["windows"] == 14 and f["fitted_windows"] == 12
    # mean x_cm of the fitted span: the line at the span's middle
    a, b = f["fit_span_s"]
    assert f["x_cm_mean_v"] == pytest.approx(0.182 + slope * (a + b) / 2, abs=2e-6)
    assert r["x_cm"]["unit"] == "mV/ms" and r["power"]["unit"] == "nW/ms"


def test_fit_of_a_known_slope_in_a_power_ramp():
    w = synth()
    w["ivdd"] = w["ivdd"] * (1 + 1000.0 * w["t"])     # 26 nW rising by 1000 /s: 26000 nW/s = 26 nW/ms
    f = figs(w)
    assert f["rates"]["power"]["rate"] == pytest.approx(26.0, rel=2e-3)


def test_fit_line_and_its_standard_error():
    x = np.arange(10.0)
    y = 2.0 + 0.5 * x + np.array([1, -1] * 5) * 0.01
    f = drift.fit_line(x, y)
    assert f["slope"] == pytest.approx(0.5, abs=2e-3) and f["n"] == 10
    assert 0 < f["se"] < 0.01 and f["rms"] == pytest.approx(0.01, rel=0.05)
    with pytest.raises(drift.DriftError):
        drift.fit_line([1, 2], [1, 2])
    with pytest.raises(drift.DriftError):
        drift.fit_line([1, 1, 1], [1, 2, 3])
    with pytest.raises(drift.DriftError):
        drift.fit_line([1, 2, 3], [1, np.nan, 3])


def test_too_few_windows_fail():
    # 31 periods: 7 windows of 4, 2 start-in, 6 fitted needed -> 5 left: fails
    with pytest.raises(drift.DriftError, match="whole 4-period windows"):
        figs(synth(n=32))
    figs(synth(n=33))       # 8 windows: passes


def test_a_run_that_stops_oscillating_fails():
    w = synth(n=60)
    half = len(w["t"]) // 3
    w["pd"][half:] = 0.0
    with pytest.raises(drift.DriftError, match="windows"):
        figs(w)


@pytest.mark.parametrize("bad", ["nan", "short", "missing"])
def test_a_garbled_vector_fails(bad):
    w = synth()
    if bad == "nan":
        w["xp"][100] = np.nan
    elif bad == "short":
        w["xn"] = w["xn"][:-5]
    else:
        w["ivdd"] = None
    with pytest.raises(drift.DriftError, match="missing, of the wrong length or not finite"):
        figs(w)


@pytest.mark.parametrize("got,ok", [(45, True), (44, False), (40, False)])
def test_enough_whole_periods(got, ok):
    f = {"periods": got}
    if ok:
        drift.check_periods(f, 50, 0.9, "run")
    else:
        with pytest.raises(drift.DriftError, match="whole oscillation periods"):
            drift.check_periods(f, 50, 0.9, "run")


# --------------------------------------------------------------------------- real raw files

DECK = """* drift vectors: a tiny linear deck with the bench's vector names
.subckt blk outp outn vdd vss
VXP xp 0 PWL(0 0.18 1m {xend})
VXN xn 0 PWL(0 0.18 1m {xend})
VPD pd 0 PULSE(0 0.5 10u 1u 1u 9u 20u)
VACM acm 0 0
VCUB cub 0 0.5
RL vdd vss 10Meg
.ends blk
VDD vdd 0 0.5
VSS vss 0 0
VOP outp 0 0.18
VON outn 0 0.18
XA outp outn vdd vss blk
.control
tran 0.2u 1m 0 0.2u
set filetype=binary
write d.raw {vectors}
.endc
.end
"""
ALL = "v(outp) v(outn) v(xa.pd) i(vdd) i(vss) v(xa.xp) v(xa.xn) v(xa.acm) v(xa.cub)"
START = {"v(outp)": 0.18, "v(outn)": 0.18, "v(xa.xp)": 0.18, "v(xa.xn)": 0.18}


def _raw(d: Path, xend=0.1806, vectors=ALL) -> Path:
    env = kit.prepare_run_folder(d)
    (d / "d.sp").write_text(DECK.format(xend=xend, vectors=vectors))
    bench.run_ngspice(d, "d.sp", env, 120)
    return d / "d.raw"


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    return {"up": _raw(tmp_path_factory.mktemp("up")),
            "down": _raw(tmp_path_factory.mktemp("down"), xend=0.1794),
            "nopd": _raw(tmp_path_factory.mktemp("nopd"), vectors=ALL.replace("v(xa.pd) ", ""))}


DS = {"n_win": 4, "start_in_windows": 2, "min_fit_windows": 6}


@pytest.mark.parametrize("key,slope", [("up", 0.6), ("down", -0.6)])
def test_real_raw_gives_its_slope(raws, key, slope):
    w = drift.read_run(raws[key], 1e-3, START, 0.002, "d")
    f = drift.figures_of(w, VDD, DS)
    assert f["rates"]["x_cm"]["rate"] == pytest.approx(slope, rel=1e-3)
    assert f["power_mean_nw"] == pytest.approx(0.5 ** 2 / 10e6 * 1e9, rel=1e-3)     # 25 nW in RL
    assert f["periods"] == 49


def test_missing_raw_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no waveform file"):
        drift.read_run(tmp_path / "none.raw", 1e-3, START, 0.002, "d")


@pytest.mark.parametrize("keep", [0.0, 0.3, 0.97])
def test_truncated_raw_fails(raws, tmp_path, keep):
    data = raws["up"].read_bytes()
    p = tmp_path / "t.raw"
    p.write_bytes(data[:int(len(data) * keep)])
    with pytest.raises(bench.BenchError):
        drift.read_run(p, 1e-3, START, 0.002, "d")


def test_missing_vector_fails(raws):
    with pytest.raises(bench.BenchError, match=r"vector v\(xa.pd\) missing"):
        drift.read_run(raws["nopd"], 1e-3, START, 0.002, "d")


@pytest.mark.parametrize("tstop,ok", [(1e-3, True), (1e-3 * (1 + 5e-7), True), (1.001e-3, False), (2e-3, False)])
def test_run_stopped_early_fails(raws, tstop, ok):
    if ok:
        drift.read_run(raws["up"], tstop, START, 0.002, "d")
    else:
        with pytest.raises(bench.BenchError, match="stopped at"):
            drift.read_run(raws["up"], tstop, START, 0.002, "d")


@pytest.mark.parametrize("net", list(START))
@pytest.mark.parametrize("off,ok", [(0.00199, True), (-0.00199, True), (0.00201, False), (-0.00201, False)])
def test_wrong_start_fails(raws, net, off, ok):
    want = dict(START)
    want[net] += off
    if ok:
        drift.read_run(raws["up"], 1e-3, want, 0.002, "d")
    else:
        with pytest.raises(bench.BenchError, match="did not start from its initial state"):
            drift.read_run(raws["up"], 1e-3, want, 0.002, "d")


# the same through drift.transient, the path a bench run takes (ngspice replaced by a copy)

@pytest.fixture
def ctx(tmp_path, monkeypatch):
    net = tmp_path / "amp.spice"
    net.write_text(".SUBCKT iftrip_amp INP INN OUTP OUTN VDD VSS\n.ENDS iftrip_amp\n")
    osdi = tmp_path / "dummy.osdi"
    osdi.write_text("")
    spec = load_spec(bench.SPEC)
    events = []
    monkeypatch.setattr(drift, "progress", lambda m: events.append(m))
    c = drift.Ctx(net, "schematic", spec.ci_corners()[0], tmp_path / "runs", bench.load_settings(),
                  drift.load_settings(), spec, nl.load_params(nl.PARAMS_FILE), osdi,
                  threading.BoundedSemaphore(1), [], threading.Lock())
    c.events = events
    return c


IC = {"OUTP": 0.18, "OUTN": 0.18, "XA.XP": 0.18, "XA.XN": 0.18}


def _fake_ngspice(monkeypatch, raw, cut=None):
    def fake(folder, deck, env, timeout_s):
        data = Path(raw).read_bytes()
        (Path(folder) / "run.raw").write_bytes(data if cut is None else data[:int(len(data) * cut)])
        return "", 0.1
    monkeypatch.setattr(drift.bench, "run_ngspice", fake)


def test_transient_passes_on_a_good_run(ctx, raws, monkeypatch):
    _fake_ngspice(monkeypatch, raws["up"])
    r = drift.transient(ctx, "g1e-16_n50", IC, 20e-6, 50, 1e-16)
    assert r["figures"]["rates"]["x_cm"]["rate"] == pytest.approx(0.6, rel=1e-3)
    assert "gmin=1e-16" in r["options"] and "gmin=1e-16" in Path(r["folder"], "run.sp").read_text()
    assert Path(r["folder"], "result.json").is_file()
    assert ctx.events[0].startswith("start schematic tt/cap_typ/27C g1e-16_n50")
    assert ctx.events[-1].startswith("end schematic tt/cap_typ/27C g1e-16_n50: pass after")


@pytest.mark.parametrize("case,match", [
    ("truncated", "cannot read|time axis|vector"),
    ("stopped", "stopped at"),
    ("start", "did not start from its initial state"),
    ("periods", "whole oscillation periods"),
    ("missing", r"vector v\(xa.pd\) missing"),
])
def test_transient_fails_on_a_garbled_run(ctx, raws, monkeypatch, case, match):
    ic, n, raw, cut = dict(IC), 50, raws["up"], None
    if case == "truncated":
        cut = 0.5
    elif case == "stopped":
        n = 55                      # asks for 1.1 ms, the data end at 1 ms
    elif case == "start":
        ic["XA.XN"] = 0.19
    elif case == "periods":
        raw = raws["up"]
        n = 50
        ctx.dset["drift"]["min_period_share"] = 1.0     # 49 whole periods of 50 requested
    elif case == "missing":
        raw = raws["nopd"]
    _fake_ngspice(monkeypatch, raw, cut)
    with pytest.raises(bench.BenchError, match=match):
        drift.transient(ctx, "g1e-16_n50", ic, 20e-6, n, 1e-16)
    assert ctx.events[-1].startswith("end schematic tt/cap_typ/27C g1e-16_n50: FAIL")


def test_gmin_is_set_once():
    assert drift.gmin_options("reltol=1e-3", 1e-16) == "reltol=1e-3 gmin=1e-16"
    assert drift.gmin_options("reltol=1e-3", None) == "reltol=1e-3"
    with pytest.raises(drift.DriftError, match="already set gmin"):
        drift.gmin_options("reltol=1e-3 gmin=1e-12", 1e-16)
    with pytest.raises(drift.DriftError):
        drift.gmin_options("reltol=1e-3", -1.0)


def test_the_settings_file_reads_and_a_missing_section_fails(tmp_path):
    import yaml
    s = drift.load_settings()
    assert s["drift"]["gmin"] == 1e-16 and s["drift"]["periods"]["full"] >= 200
    assert s["gmin_check"]["second"] != s["drift"]["gmin"]
    data = yaml.safe_load(drift.DRIFT_SETTINGS.read_text())
    del data["shoot"]
    p = tmp_path / "d.yaml"
    p.write_text(yaml.safe_dump(data))
    with pytest.raises(drift.DriftError, match="shoot"):
        drift.load_settings(p)


def test_which_runs_belong_to_which_form():
    s = drift.load_settings()
    n_s, n_f = s["drift"]["periods"]["short"], s["drift"]["periods"]["full"]
    g, g2 = s["drift"]["gmin"], s["gmin_check"]["second"]
    p = drift.plan("schematic", "short", s, False)
    assert p["runs"] == {"drift": (g, n_s), "gmin_second": (g2, n_s)} and not p["shoot"]
    p = drift.plan("extracted", "short", s, False)
    assert p["runs"] == {"drift": (g, n_s)} and not p["shoot"]
    p = drift.plan("schematic", "full", s, False)
    assert p["runs"] == {"drift": (g, n_f), "gmin_second": (g2, n_f), "short": (g, n_s),
                         "gmin_default": (None, n_s)} and p["shoot"]
    p = drift.plan("schematic", "short", s, True)
    assert p["shoot"] and p["slow_step"]


# --------------------------------------------------------------------------- tolerances

def fig(**rates):
    return {"rates": {q: {"rate": v[0], "se": v[1]} for q, v in rates.items()}}


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("scale,ok", [(0.999, True), (1.001, False)])
def test_gmin_pair_just_past_its_tolerance(sign, scale, ok):
    se_a, se_b = 0.003, 0.004
    tol = 3 * math.hypot(se_a, se_b)             # 0.015
    a = fig(x_cm=(0.60, se_a))
    b = fig(x_cm=(0.60 + sign * scale * tol, se_b))
    if ok:
        r = drift.gmin_check(a, b, 3, ["x_cm"])
        assert r["x_cm"]["tol"] == pytest.approx(tol)
    else:
        with pytest.raises(drift.DriftError, match="change with gmin"):
            drift.gmin_check(a, b, 3, ["x_cm"])


def test_gmin_pair_checks_every_quantity():
    a = fig(x_cm=(0.6, 0.001), out_cm=(0.0, 0.0001))
    b = fig(x_cm=(0.6, 0.001), out_cm=(0.001, 0.0001))
    with pytest.raises(drift.DriftError, match="out_cm"):
        drift.gmin_check(a, b, 3, ["x_cm", "out_cm"])


def test_short_vs_full_records_ungated_quantities():
    s = fig(x_cm=(0.60, 0.0), out_cm=(-0.35, 1.0))
    f = fig(x_cm=(0.58, 0.0), out_cm=(-0.08, 0.08))
    r = drift.short_vs_full(s, f, 0.15, 0.01, ["x_cm"])
    assert r["x_cm"]["gated"] and r["x_cm"]["ok"]
    assert not r["out_cm"]["gated"] and r["out_cm"]["diff"] == pytest.approx(-0.27)
    with pytest.raises(drift.DriftError, match="out_cm"):
        drift.short_vs_full(s, f, 0.15, 0.01, ["x_cm", "out_cm"])


@pytest.mark.parametrize("full", [0.6, -0.6, 0.0])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("scale,ok", [(0.999, True), (1.001, False)])
def test_short_vs_full_just_past_its_tolerance(full, sign, scale, ok):
    rel, ab = 0.1, 0.01
    tol = rel * abs(full) + ab
    s = fig(x_cm=(full + sign * scale * tol, 0.0))
    f = fig(x_cm=(full, 0.0))
    if ok:
        drift.short_vs_full(s, f, rel, ab, ["x_cm"])
    else:
        with pytest.raises(drift.DriftError, match="short form"):
            drift.short_vs_full(s, f, rel, ab, ["x_cm"])


# --------------------------------------------------------------------------- cross-check

def _cc_inputs():
    d = json.loads((CASES / "drift_fixture.json").read_text())
    lf = json.loads((CASES / "lowfreq_fixture.json").read_text())
    return d, lf


def test_cross_check_of_the_fixture():
    d, lf = _cc_inputs()
    r = drift.cross_check(d, lf, 0.25)
    tt, ss = r["corners"]
    # tt: 1 pA into 2 pF at 0.20 V -> 0.5 mV/ms; ss: 0.1 pA into 2.2 pF (cap_wcs) -> 0.04545 mV/ms
    assert tt["predicted_mv_per_ms"] == pytest.approx(0.5) and tt["c_f"] == 2.0e-12
    assert ss["predicted_mv_per_ms"] == pytest.approx(0.1 / 2.2) and ss["c_f"] == 2.2e-12
    assert tt["ratio"] == pytest.approx(1.0) and ss["ratio"] == pytest.approx(1.0, rel=1e-9)
    # interpolation between grid points, pseudo-resistor current included
    d["corners"][0]["runs"]["drift"]["figures"]["x_cm_mean_v"] = 0.225
    r = drift.cross_check(d, lf, 0.25, raise_on_fail=False)
    i = (1.0e-12 - 0.5e-12) / 2 + (0.0 - 0.5e-15) / 2
    assert r["corners"][0]["i_net_a"] == pytest.approx(i)


@pytest.mark.parametrize("corner", [0, 1])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("scale,ok", [(0.999, True), (1.001, False)])
def test_cross_check_just_past_its_tolerance(corner, sign, scale, ok):
    d, lf = _cc_inputs()
    c = d["corners"][corner]["runs"]["drift"]["figures"]
    pred = 0.5 if corner == 0 else 0.1 / 2.2
    lim = 0.25 * pred + 3 * c["rates"]["x_cm"]["se"]
    c["rates"]["x_cm"]["rate"] = pred + sign * scale * lim
    if ok:
        drift.cross_check(d, lf, 0.25)
    else:
        with pytest.raises(drift.DriftError, match="cross-check failed"):
            drift.cross_check(d, lf, 0.25)


def test_cross_check_refuses_what_it_cannot_decide():
    d, lf = _cc_inputs()
    d["corners"][0]["runs"]["drift"]["figures"]["x_cm_mean_v"] = 0.35     # beyond the curve
    with pytest.raises(drift.DriftError, match="outside the analysis curve"):
        drift.cross_check(d, lf, 0.25)
    d, lf = _cc_inputs()
    lf["corners"] = lf["corners"][:1]                                     # no ss corner
    with pytest.raises(drift.DriftError, match="0 analysis corners for ss"):
        drift.cross_check(d, lf, 0.25)
    d, lf = _cc_inputs()
    del lf["corners"][0]["c_node_f"]["cap_typ"]
    with pytest.raises(drift.DriftError, match="no node capacitance"):
        drift.cross_check(d, lf, 0.25)
    d, lf = _cc_inputs()
    lf["corners"][0]["curve"]["v_x"] = lf["corners"][0]["curve"]["v_x"][::-1]
    with pytest.raises(drift.DriftError, match="increasing"):
        drift.cross_check(d, lf, 0.25)
    with pytest.raises(drift.DriftError, match="tolerance"):
        drift.cross_check(*_cc_inputs(), 0.0)


C_W = 9.5e-15 + 7.5e-15 + 0.15e-12 + 1.78e-15       # the fixture's capacitors from XP, except to XN


def test_wiring_capacitance_of_the_extraction():
    w = drift.pex_node_caps(CASES / "pex_fixture.spice")
    assert sorted(r["name"] for r in w["counted"]) == ["C241", "C26", "C575", "C63", "C99"]
    assert [r["name"] for r in w["left_out"]] == ["C358"]          # to XN: moves with XP
    assert w["c_f"] == pytest.approx(C_W)


@pytest.mark.parametrize("out_rate", [0.0, 0.3, -0.3])
def test_extracted_cross_check_adds_the_wiring(out_rate):
    d, lf = _cc_inputs()
    d["source"] = "extracted"
    c_out = 96e-15 + 1.78e-15                              # Cf given, plus the wiring to OUTN
    for k, (i, c) in enumerate(((1e-12, 2e-12), (0.1e-12, 2.2e-12))):
        f = d["corners"][k]["runs"]["drift"]["figures"]["rates"]
        f["out_cm"]["rate"] = out_rate
        f["x_cm"]["rate"] = (i + c_out * out_rate) / (c + C_W)
    r = drift.cross_check(d, lf, 0.25, pex=CASES / "pex_fixture.spice", c_out_f=96e-15)
    tt = r["corners"][0]
    assert tt["c_wiring_f"] == pytest.approx(C_W) and tt["c_out_f"] == pytest.approx(c_out)
    assert tt["ratio"] == pytest.approx(1.0) and r["corners"][1]["ratio"] == pytest.approx(1.0)
    assert tt["coupled_mv_per_ms"] == pytest.approx(c_out * out_rate / (2e-12 + C_W))
    assert r["wiring"]["left_out"] == ["C358 XN"]


def test_cross_check_carries_the_output_drift_through_cf():
    """x_cm moves with the output common mode through Cf: C dx/dt = I + Cf d(out_cm)/dt."""
    d, lf = _cc_inputs()
    f = d["corners"][0]["runs"]["drift"]["figures"]["rates"]
    f["out_cm"]["rate"] = 2.0
    f["x_cm"]["rate"] = (1e-12 + 0.1e-12 * 2.0) / 2e-12          # 0.6 mV/ms with Cf = 0.1 pF
    r = drift.cross_check(d, lf, 0.1, c_out_f=0.1e-12)
    assert r["corners"][0]["ratio"] == pytest.approx(1.0)
    assert r["corners"][0]["ratio_leak_only"] == pytest.approx(1.2)
    with pytest.raises(drift.DriftError, match="cross-check failed"):
        drift.cross_check(d, lf, 0.1, c_out_f=0.0)                # without the coupling: 20 % off


def test_feedback_cap_of_the_design():
    # one unit MIM of 8 um at 1.5 fF/um^2 (design/params.yaml cunit; Cf is about 97 fF)
    p = nl.load_params(nl.PARAMS_FILE)
    assert drift.feedback_cap_f() == pytest.approx(p["cunit"] ** 2 * 1.5e-15)


# --------------------------------------------------------------------------- worst over corners

def _recs(ratios):
    return [{"corner": f"c{i}", "ratio": r} for i, r in enumerate(ratios)]


@pytest.mark.parametrize("ratios,worst", [
    ([1.05, 0.7], "c1"), ([0.7, 1.05], "c0"),       # farthest from 1 in both orders
    ([1.2, 0.9], "c0"), ([0.9, 1.2], "c1"),
    ([1.0, -0.2], "c1"), ([-0.2, 1.0], "c0"),       # a ratio of the wrong sign is the worst
])
def test_worst_cross_check_ratio_in_both_orders(ratios, worst):
    assert drift.worst_ratio(_recs(ratios))["corner"] == worst


def _zc(zeros):
    return [{"corner": f"c{i}", "shoot": {"zero": {"zero_v": z}}} for i, z in enumerate(zeros)]


@pytest.mark.parametrize("zeros", [[0.21, 0.245], [0.245, 0.21]])
def test_zero_span_least_and_greatest_in_both_orders(zeros):
    s = drift.zero_span(_zc(zeros))
    assert s["least_v"] == 0.21 and s["greatest_v"] == 0.245
    assert s["least_corner"] == f"c{zeros.index(0.21)}" and s["greatest_corner"] == f"c{zeros.index(0.245)}"


@pytest.mark.parametrize("rates", [[0.6, -3.9], [-3.9, 0.6], [3.9, 0.06]])
def test_fastest_drift_in_both_orders(rates):
    recs = [{"corner": f"c{i}", "runs": {"drift": {"figures": {"rates": {"x_cm": {"rate": r}}}}}}
            for i, r in enumerate(rates)]
    f = drift.fastest_drift(recs)
    k = max(range(len(rates)), key=lambda i: abs(rates[i]))
    assert f["corner"] == f"c{k}" and f["rate_mv_per_ms"] == rates[k]


# --------------------------------------------------------------------------- the slow state's zero

def _pts(xs, rate):
    return [{"x_cm_v": x, "rate": rate(x)} for x in xs]


@pytest.mark.parametrize("root", [0.2123, 0.19, 0.23])
def test_zero_of_a_known_curve(root):
    xs = [0.122, 0.152, 0.182, 0.212, 0.242]
    f = lambda x: -20.0 * (x - root) + 150.0 * (x - root) ** 2     # noqa: E731  curved, one root inside
    z = drift.find_zero(_pts(xs, f))
    assert z["zero_v"] == pytest.approx(root, abs=1e-4)
    assert z["bracket_v"][0] < root < z["bracket_v"][1]


def test_zero_of_two_points_is_the_line():
    z = drift.find_zero([{"x_cm_v": 0.2, "rate": 1.0}, {"x_cm_v": 0.3, "rate": -1.0}])
    assert z["zero_v"] == pytest.approx(0.25) and "straight line" in z["method"]


def test_zero_at_a_point():
    z = drift.find_zero(_pts([0.1, 0.2, 0.3], lambda x: round(0.2 - x, 12)))
    assert z["zero_v"] == 0.2 and z["method"] == "exact"


@pytest.mark.parametrize("rate", [lambda x: 0.5 + x, lambda x: -0.5 - x, lambda x: 1e-3])
def test_zero_not_bracketed_fails(rate):
    with pytest.raises(drift.DriftError, match="not bracketed"):
        drift.find_zero(_pts([0.12, 0.15, 0.18, 0.21, 0.24], rate))


def test_zero_bracketed_twice_fails():
    with pytest.raises(drift.DriftError, match="more than once"):
        drift.find_zero(_pts([0.12, 0.15, 0.18, 0.21, 0.24], lambda x: 1.0 if x < 0.14 or x > 0.2 else -1.0))


def test_zero_needs_distinct_points_in_any_order():
    pts = _pts([0.24, 0.12, 0.18, 0.21, 0.15], lambda x: 0.2 - x)
    assert drift.find_zero(pts)["zero_v"] == pytest.approx(0.2, abs=1e-9)
    with pytest.raises(drift.DriftError, match="same mean"):
        drift.find_zero(_pts([0.12, 0.12, 0.3], lambda x: 0.2 - x))


@pytest.mark.parametrize("zero,inside", [(0.2, True), (0.15, True), (0.25, True), (0.1499, False),
                                         (0.2501, False)])
def test_range_check(zero, inside):
    assert drift.range_check(zero, 0.15, 0.25)["inside"] is inside


def test_range_check_refuses_an_empty_range():
    with pytest.raises(drift.DriftError):
        drift.range_check(0.2, 0.25, 0.15)
    with pytest.raises(drift.DriftError):
        drift.range_check(float("nan"), 0.15, 0.25)


# --------------------------------------------------------------------------- run_all

def _fake_job(fail=()):
    def job(ctx, form, slow_step):
        ctx.folder("probe")
        if ctx.corner.name in fail:
            raise drift.DriftError(f"{ctx.corner.name}: planted failure")
        return {"corner": ctx.corner.id, "runs": {"drift": {"figures": {"rates": {"x_cm": {"rate": 0.5}}}}}}
    return job


@pytest.fixture
def fake_all(tmp_path, monkeypatch):
    monkeypatch.setattr(drift.models, "build", lambda *a, **k: tmp_path / "dummy.osdi")
    (tmp_path / "dummy.osdi").write_text("")
    monkeypatch.setattr(drift, "progress", lambda m: None)
    net = tmp_path / "amp.spice"
    net.write_text(".SUBCKT iftrip_amp INP INN OUTP OUTN VDD VSS\n.ENDS iftrip_amp\n")
    return net


def test_a_failing_corner_leaves_no_result_and_marks_the_folders(tmp_path, monkeypatch, fake_all):
    corners = load_spec(bench.SPEC).ci_corners()
    monkeypatch.setattr(drift, "corner_job", _fake_job(fail={corners[-1].name}))
    out = tmp_path / "drift.json"
    out.write_text("{}")
    data = drift.run_all(fake_all, "schematic", out, tmp_path / "runs", corners, "short", jobs=3, lowfreq=None)
    assert data["failures"] and len(data["corners"]) == len(corners) - 1
    assert not out.exists() and not out.with_suffix(".json.part").exists()
    for c in corners:
        f = drift.run_folder(tmp_path / "runs", "schematic", c, "probe")
        assert (f / drift.FAILED_MARK).is_file() and corners[-1].id in (f / drift.FAILED_MARK).read_text()


def test_all_corners_passing_write_the_result(tmp_path, monkeypatch, fake_all):
    corners = load_spec(bench.SPEC).ci_corners()
    monkeypatch.setattr(drift, "corner_job", _fake_job())
    out = tmp_path / "drift.json"
    data = drift.run_all(fake_all, "schematic", out, tmp_path / "runs", corners, "short", jobs=3, lowfreq=None)
    assert out.is_file() and not data["failures"]
    assert [c["corner"] for c in data["corners"]] == [c.id for c in corners]
    assert data["fastest_drift"]["rate_mv_per_ms"] == 0.5


def test_a_netlist_with_other_ports_fails_every_corner(tmp_path, monkeypatch, fake_all):
    fake_all.write_text(".SUBCKT iftrip_amp INP INN OUTP OUTN VDD GND\n.ENDS iftrip_amp\n")
    corners = load_spec(bench.SPEC).ci_corners()
    out = tmp_path / "drift.json"
    data = drift.run_all(fake_all, "schematic", out, tmp_path / "runs", corners, "short", jobs=3, lowfreq=None)
    assert len(data["failures"]) == len(corners) and not out.exists()


# --------------------------------------------------------------------------- one real corner (slow)

@pytest.mark.slow
def test_short_form_at_the_typical_corner(tmp_path):
    """The short form at tt/cap_typ/27C on the schematic, run for real without an analysis
    (so its probe starts the inputs with the outputs, at the trip point, and no slow state
    is sought): it passes, the gmin pair agrees, and the inputs drift up from the trip point
    (the net gate current into XP is positive below about 0.21 V at this corner). The main
    job's drift bench, with the analysis, is read by tests/test_start_state.py."""
    net = ROOT / "build" / "netlist" / "iftrip_amp.spice"
    if not net.is_file():
        pytest.fail(f"{net} is missing: run the main job (make) first")
    corners = [c for c in load_spec(bench.SPEC).ci_corners() if c.name == "typical"]
    out = tmp_path / "drift_schematic.json"
    data = drift.run_all(net, "schematic", out, tmp_path / "runs", corners, "short", jobs=2, lowfreq=None)
    assert not data["failures"], data["failures"]
    c = data["corners"][0]
    f = c["runs"]["drift"]["figures"]
    assert 0.2 < f["rates"]["x_cm"]["rate"] < 2.0
    assert abs(f["rates"]["out_cm"]["rate"]) < 0.05 and abs(f["rates"]["out_diff"]["rate"]) < 0.05
    assert all(g["ok"] for g in c["gmin_check"].values())
    assert c["probe"]["x_start_v"] == pytest.approx(c["probe"]["start_v"], abs=1e-9)
    assert c["slow_state"] is None


def test_range_checks_against_the_analysis_fixture():
    lf = CASES / "lowfreq_fixture.json"
    data = {"corners": [
        {"corner": "tt/cap_typ/27C", "mos": "tt", "cap": "cap_typ", "temp_c": 27, "shoot": {"zero": {"zero_v": 0.213}}},
        {"corner": "ss/cap_wcs/0C", "mos": "ss", "cap": "cap_wcs", "temp_c": 0, "shoot": {"zero": {"zero_v": 0.27}}},
        {"corner": "ff/cap_bcs/70C", "mos": "ff", "cap": "cap_bcs", "temp_c": 70, "shoot": {"zero": {"zero_v": 0.2}}},
        {"corner": "tt/cap_typ/27C", "mos": "tt", "cap": "cap_typ", "temp_c": 27}]}
    drift.add_range_checks(data, lf)
    tt, ss, ff, none = data["corners"]
    assert tt["shoot"]["range"]["inside"] is True and tt["shoot"]["range"]["lo_v"] == 0.15
    assert ss["shoot"]["range"]["inside"] is False                  # above hi 0.26
    assert "0 analysis corners for ff" in ff["shoot"]["range"]["error"]   # recorded, not raised
    assert "shoot" not in none


def test_find_zero_falls_back_to_the_line_when_the_quadratic_root_leaves_the_bracket():
    """The shooting points of the extracted netlist at ss/cap_wcs/0C of one run (18 December
    2026): the rate at the bracket's upper edge is nearly zero, and the quadratic over the
    four points nearest the sign change has its root 1.7 mV above the bracket. The zero is
    then the straight line's, inside the bracket, and the method says so."""
    pts = [(0.14080, 0.2303), (0.16566, 0.1277), (0.19421, 0.0763), (0.22273, -0.0015), (0.24932, -0.0625)]
    for order in (pts, pts[::-1]):
        r = drift.find_zero([{"x_cm_v": x, "rate": y} for x, y in order])
        lo, hi = r["bracket_v"]
        assert (lo, hi) == (0.19421, 0.22273)
        assert lo <= r["zero_v"] <= hi
        assert r["zero_v"] == pytest.approx(r["linear_zero_v"])
        assert r["method"].startswith("straight line through the bracket")


# ------------------------------------------------------------ the slow state's steps

def test_next_slow_x_first_step_uses_the_analysis_slope():
    from iftrip.drift import next_slow_x
    # at the probe's state (shift 0) drifting -0.88 mV/ms (= V/s), analysis slope -95 1/s:
    # the zero 9.26 mV lower
    x, s = next_slow_x([(0.0, -0.88)], -95.0)
    assert s == -95.0 and x == pytest.approx(-0.88 / 95.0, abs=1e-9)


def test_next_slow_x_secant_in_both_orders():
    from iftrip.drift import next_slow_x
    # a linear drift r = -174 (x - 0.2155) V/s: from two points the secant lands on 0.2155
    r = lambda x: -174.0 * (x + 0.0057)
    for pts in ([(0.0, r(0.0)), (-0.0093, r(-0.0093))], [(-0.0093, r(-0.0093)), (0.0, r(0.0))]):
        x, s = next_slow_x(pts, -95.0)
        assert x == pytest.approx(-0.0057, abs=1e-9) and s == pytest.approx(-174.0)


def test_next_slow_x_rising_slope_fails():
    from iftrip.drift import DriftError, next_slow_x
    # a rising secant is outside the band: the analysis' slope is used
    x, s = next_slow_x([(0.0, -0.1), (0.01, 1.1)], -95.0)
    assert s == -95.0
    with pytest.raises(DriftError):
        next_slow_x([(0.0, -0.1)], 5.0)


def test_next_slow_x_noisy_secant_falls_back_to_the_analysis_slope():
    from iftrip.drift import next_slow_x
    # a secant of -3 1/s against the analysis' -13 1/s (outside 0.3 to 3 times): the analysis' is used
    x, s = next_slow_x([(0.0, 0.146), (0.006, 0.128)], -13.0)
    assert s == -13.0 and x == pytest.approx(0.006 + 0.128 / 13.0, abs=1e-9)
    # within the band the secant is used
    x, s = next_slow_x([(0.0, 0.146), (0.006, 0.026)], -13.0)
    assert s == pytest.approx(-20.0) and x == pytest.approx(0.006 + 0.026 / 20.0, abs=1e-9)


# ------------------------------------------------------------ the slow state taken from the steps

def _steps(rates):
    return [{"step": i + 1, "rate_x_cm": r, "x_mean_v": 0.2 + 0.001 * i} for i, r in enumerate(rates)]


@pytest.mark.parametrize("rates,nearest", [
    ([0.3, -0.05, 0.5], -0.05), ([0.5, -0.05, 0.3], -0.05),      # nearest zero in the middle, both orders
    ([-0.05, 0.3, 0.5], -0.05), ([0.5, 0.3, -0.05], -0.05),      # first, last
    ([-0.9, 0.04, 0.3], 0.04), ([0.3, 0.04, -0.9], 0.04),        # the farthest is negative
])
def test_slow_state_step_is_the_step_nearest_zero_in_both_orders(rates, nearest):
    """drift.slow_state_step on unequal rates in both orders: the step whose input common-mode
    rate is nearest zero (not the farthest, not the least or greatest signed rate)."""
    st = drift.slow_state_step(_steps(rates))
    assert st["rate_x_cm"] == nearest and st["step"] == rates.index(nearest) + 1


def test_slow_state_step_of_two_equally_near_is_the_later():
    for rates in ([0.1, -0.1], [-0.1, 0.1]):
        assert drift.slow_state_step(_steps(rates))["step"] == 2


def _slow_ctx(max_steps=3, max_step_v=0.05):
    """What refine_slow_state reads of its context: the drift settings (slow_state section set
    here), the analysis' slope and the specification."""
    from types import SimpleNamespace
    dset = drift.load_settings()
    dset["slow_state"] = {"max_step_v": max_step_v, "max_steps": max_steps, "accept_out_diff_share": 0.01,
                          "accept_x_cm_mv": 5.0}
    return SimpleNamespace(dset=dset, spec=load_spec(bench.SPEC),
                           lowfreq_slope={"per_s": -100.0, "x_v": 0.2, "didv_a_per_v": -1e-10,
                                          "c_node_f": 1e-12, "id": "tt/27C"})


def _fake_transient(monkeypatch, rates_x, rates_d):
    """drift.transient replaced: a settle run returns its start state; the n-th drift run
    (kind slow_state<n>) returns the n-th of ``rates_x`` and ``rates_d`` (mV/ms) with its
    start's input common mode as its mean."""
    def fake(ctx, kind, ic, period, n_periods, gmin, save_all=False, measure_drift=True):
        x = (ic["XA.XP"] + ic["XA.XN"]) / 2
        if not measure_drift:
            return {"kind": kind, "state": dict(ic), "period_s": period, "wall_s": 1.0}
        n = int(kind[len("slow_state"):]) - 1
        rates = {"x_cm": rates_x[n], "out_cm": 0.0, "out_diff": rates_d[n], "x_diff": 0.0}
        return {"kind": kind, "wall_s": 1.0,
                "figures": {"x_cm_mean_v": x, "f_osc_hz": 10e3, "power_mean_nw": 30.0,
                            "rates": {k: {"rate": v, "se": 1e-4} for k, v in rates.items()}}}
    monkeypatch.setattr(drift, "transient", fake)


STATE = {"OUTP": 0.18, "OUTN": 0.18, "XA.XP": 0.2, "XA.XN": 0.2}


@pytest.mark.parametrize("rates_x", [[0.3, -0.05, 0.5], [0.5, -0.05, 0.3], [-0.9, 0.04, 0.3],
                                     [0.3, 0.04, -0.9], [0.5, 0.3, -0.05], [-0.05, 0.3, 0.5]])
def test_refine_slow_state_takes_the_step_nearest_zero_in_both_orders(monkeypatch, rates_x):
    """refine_slow_state with the runs replaced: three steps whose differential output drifts
    too fast to stop early, unequal input common-mode rates in both orders; the slow state
    (x1_v and the acceptance rates) is the step whose rate is nearest zero."""
    _fake_transient(monkeypatch, rates_x, [1.0, 1.0, 1.0])
    main = {"rates": {"x_cm": {"rate": 0.1}}, "x_cm_mean_v": 0.2}
    r = drift.refine_slow_state(_slow_ctx(), STATE, 100e-6, main)
    k = min(range(3), key=lambda i: abs(rates_x[i]))
    assert r["n_steps"] == 3
    assert r["rates_mv_per_ms"]["x_cm"] == rates_x[k]
    assert r["x1_mean_v"] == r["steps"][k]["x_mean_v"] and r["x1_start_v"] == r["steps"][k]["x_v"]
    assert len({st["x_mean_v"] for st in r["steps"]}) == 3          # the steps are told apart by their state


def test_refine_slow_state_stops_at_the_first_step_inside_the_bounds(monkeypatch):
    """Over one 200 ms period of the THD row's 5 Hz, 5 mV of input common mode is 0.025 mV/ms
    and 1 % of 200 mV differential is 0.01 mV/ms: a step just inside both stops the search;
    a step just past either does not."""
    main = {"rates": {"x_cm": {"rate": 0.1}}, "x_cm_mean_v": 0.2}
    for rx, rd, n in ((0.0249, 0.0099, 1), (-0.0249, -0.0099, 1), (0.0251, 0.0099, 3), (0.0249, -0.0101, 3)):
        _fake_transient(monkeypatch, [rx, rx, rx], [rd, rd, rd])
        assert drift.refine_slow_state(_slow_ctx(), STATE, 100e-6, main)["n_steps"] == n, (rx, rd)


def test_refine_slow_state_fails_on_a_step_beyond_its_bound(monkeypatch):
    """A first step of 5.1 mV (a rate of 0.51 mV/ms over the analysis' -100 1/s) against a bound
    of 5 mV fails; 4.9 mV runs."""
    _fake_transient(monkeypatch, [0.0, 0.0, 0.0], [0.0, 0.0, 0.0])
    ctx = _slow_ctx(max_step_v=0.005)
    with pytest.raises(drift.DriftError, match="beyond 5 mV"):
        drift.refine_slow_state(ctx, STATE, 100e-6, {"rates": {"x_cm": {"rate": 0.51}}, "x_cm_mean_v": 0.2})
    r = drift.refine_slow_state(ctx, STATE, 100e-6, {"rates": {"x_cm": {"rate": 0.49}}, "x_cm_mean_v": 0.2})
    assert r["n_steps"] == 1 and r["steps"][0]["shift_v"] == pytest.approx(0.0049)
