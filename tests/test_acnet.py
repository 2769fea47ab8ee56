"""Tests of the AC bench of the feedback network (iftrip/acnet.py).

- parsing: a garbled, truncated or missing log line or grid file fails, never a zero;
- the comparison just past each tolerance fails, on each side (bench above and below),
  the DC output's check in current (i_err = g_pr (v_out - v_out_cm) against
  max(i_rel |i_dev|, i_abs_a)) both where its absolute and where its relative part governs;
- a factor 2 in R (the pseudo-resistor's width doubled in a copy deck; the analysis' G
  doubled), a factor 2 in Cf (copy deck; the analysis' cf doubled) and the leakage's sign
  flipped fail the comparison where it matters (real ngspice runs at a few corners); where
  the sign makes no difference (i_dev about zero: the pair carries no current, its
  operating point is its own zero) the flipped run passes, and the test says so;
- the bench's reference (ngspice's ground at v_x) against the block's (ground at VSS);
- a corner set that differs from the specification's fails before any run;
- the worst-over-corners values on unequal inputs in both orders;
- the command: zero jobs refused, a missing input, and a non-zero exit with one failing point.

Test inputs: tests/cases/acnet/lowfreq_fixture.json (a stand-in for iftrip.lowfreq's file,
written by tests/cases/acnet/make_fixture.py from DC runs). ngspice run folders go under
pytest's tmp_path of each test.
"""
from __future__ import annotations

import copy
import json
import math
import types
from pathlib import Path

import numpy as np
import pytest
import yaml

from iftrip import acnet, netlist as nl
from iftrip.bench import BenchError
from iftrip.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "acnet"
FIXTURE = CASES / "lowfreq_fixture.json"
SPEC = ROOT / "spec" / "amplifier.yaml"


@pytest.fixture(scope="module")
def ctx():
    spec = load_spec(SPEC)
    settings = acnet.load_settings()
    params = nl.load_params()
    # the fixture's network has one pair (tests/cases/acnet/make_fixture.py): the bench's
    # decks here are rendered with one pair too
    params["pres"] = dict(params["pres"], pairs=1)
    _, points = acnet.load_lowfreq(FIXTURE, spec, settings["ac"]["spot_hz"])
    return types.SimpleNamespace(spec=spec, settings=settings, params=params, vdd=float(spec.block["supply_v"]),
                                 points={p.id: p for p in points}, tol=settings["tolerance"])


def fixture_data():
    return json.loads(FIXTURE.read_text(encoding="utf-8"))


def run(ctx, pid, tag, root, **overrides):
    """The main run of one fixture point (a copy deck with ``overrides``), its run folder
    under ``root`` (a test's tmp_path)."""
    return acnet.run_point(ctx.points[pid], root, ctx.params, ctx.settings, ctx.vdd, tag=f"test_{tag}",
                           runs=("main",), **overrides)


def judged(ctx, pid, res):
    return acnet.evaluate(ctx.points[pid], res, ctx.settings)


# ------------------------------------------------------------------------------ parsing

GOOD_LOG = """Circuit: * acnet
acnet_op: v_out=-0.0097899 v_x=9.7899E-09 v_rmp=-0.00221044
No. of Data Rows : 1
acnet_spot: n=1 f=0.5 db=25.3826
acnet_spot: n=1 f=5 db=26.1149
acnet_spot: n=1 f=100 db=26.0231
"""


def test_parse_log_good(ctx):
    op, g = acnet.parse_log(GOOD_LOG, ctx.settings["ac"]["spot_hz"], "log")
    assert op == {"v_out": -0.0097899, "v_x": 9.7899e-09, "v_rmp": -0.00221044}
    assert g == {"0.5": 25.3826, "5": 26.1149, "100": 26.0231}


@pytest.mark.parametrize("bad", [
    GOOD_LOG.replace("acnet_op: v_out=-0.0097899 v_x=9.7899E-09 v_rmp=-0.00221044\n", ""),   # no op line
    GOOD_LOG + "acnet_op: v_out=0 v_x=0 v_rmp=0\n",                                          # two op lines
    GOOD_LOG.replace("v_out=-0.0097899", "v_out="),                                           # empty value
    GOOD_LOG.replace("v_out=-0.0097899", "v_out=-0.00978x9"),                                 # garbled value
    GOOD_LOG.replace("v_rmp=-0.00221044", "v_rmp=nan"),                                       # not finite
    GOOD_LOG.replace("v_x=9.7899E-09 ", ""),                                                  # field missing
    GOOD_LOG.replace("acnet_spot: n=1 f=5 db=26.1149\n", ""),                                 # spot line missing
    GOOD_LOG + "acnet_spot: n=1 f=100 db=26.0231\n",                                         # one too many
    GOOD_LOG.replace("f=5 db", "f=5.5 db"),                                                   # wrong frequency
    GOOD_LOG.replace("n=1 f=100", "n=2 f=100"),                                               # two points
    GOOD_LOG.replace("db=26.1149", "db="),                                                    # empty gain
    GOOD_LOG.replace("db=26.1149", "db=26.1.149"),                                            # garbled gain
    "",                                                                                       # empty log
])
def test_parse_log_bad_fails(ctx, bad):
    with pytest.raises(acnet.AcnetError):
        acnet.parse_log(bad, ctx.settings["ac"]["spot_hz"], "log")


def ideal_db(f, f_low, pb=26.0206):
    f = np.asarray(f, float)
    return pb + 20 * np.log10(f / np.hypot(f, f_low))


def write_grid(path, f, db):
    path.write_text("".join(f" {a:.8e} {b:.8e} \n" for a, b in zip(f, db)), encoding="utf-8")


def test_read_grid_and_figures_good(ctx, tmp_path):
    f = acnet.grid(ctx.settings)
    write_grid(tmp_path / "g.txt", f, ideal_db(f, 0.2))
    f2, db2 = acnet.read_grid(tmp_path / "g.txt", ctx.settings)
    fig = acnet.grid_figures(f2, db2, ctx.settings, "g")
    assert fig["f_low_hz"] == pytest.approx(0.2, rel=1e-3)
    assert fig["passband_db"] == pytest.approx(26.0206, abs=1e-6)
    assert fig["peak_db"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("mangle", ["missing", "empty", "truncated", "garbled", "nan", "wrong_f", "three_cols",
                                    "extra_line"])
def test_read_grid_bad_fails(ctx, tmp_path, mangle):
    f = acnet.grid(ctx.settings)
    db = ideal_db(f, 0.2)
    p = tmp_path / "g.txt"
    write_grid(p, f, db)
    lines = p.read_text().splitlines(keepends=True)
    if mangle == "missing":
        p.unlink()
    elif mangle == "empty":
        p.write_text("")
    elif mangle == "truncated":
        p.write_text("".join(lines[:-1]) + lines[-1][:12])
    elif mangle == "garbled":
        lines[500] = lines[500].replace("e", "x", 1)
        p.write_text("".join(lines))
    elif mangle == "nan":
        lines[500] = f" {f[500]:.8e} nan \n"
        p.write_text("".join(lines))
    elif mangle == "wrong_f":
        lines[500] = f" {f[500] * 1.01:.8e} {db[500]:.8e} \n"
        p.write_text("".join(lines))
    elif mangle == "three_cols":
        lines[500] = f" {f[500]:.8e} {db[500]:.8e} 0.0 \n"
        p.write_text("".join(lines))
    elif mangle == "extra_line":
        p.write_text("".join(lines) + lines[-1])
    with pytest.raises(acnet.AcnetError):
        acnet.read_grid(p, ctx.settings)


@pytest.mark.parametrize("case", ["below_grid", "above_grid", "not_flat", "two_crossings"])
def test_grid_figures_bad_fails(ctx, case):
    f = acnet.grid(ctx.settings)
    m = ctx.settings["ac"]["margin_decades"]
    if case == "below_grid":      # f_low inside the lower margin
        db = ideal_db(f, f[0] * 10 ** (m / 2))
    elif case == "above_grid":    # f_low inside the upper margin
        db = ideal_db(f, f[-1] / 10 ** (m / 2))
    elif case == "not_flat":      # a second pole in the last decade
        db = ideal_db(f, 0.2) - 10 * np.log10(1 + (f / f[-1]) ** 2)
    else:                         # a notch below the -3 dB level after the first crossing
        db = ideal_db(f, 0.2)
        db[(f > 5) & (f < 6)] -= 10
    with pytest.raises(acnet.AcnetError):
        acnet.grid_figures(f, db, ctx.settings, "g")


def test_ngspice_error_fails(ctx, tmp_path):
    pt = ctx.points["tt/cap_typ/27C"]
    bad = acnet.Point(**{**pt.__dict__, "mos": "xx"})
    with pytest.raises(BenchError):
        acnet.run_point(bad, tmp_path, ctx.params, ctx.settings, ctx.vdd, tag="test_badcorner", runs=("main",))


@pytest.mark.parametrize("cut", ["echo \"acnet_op", "echo \"acnet_spot", "wrdata "])
def test_missing_output_fails(ctx, monkeypatch, tmp_path, cut):
    """A deck that runs but does not print its op line, a spot line or the grid file fails."""
    orig = acnet.render_deck

    def render(*a, **k):
        text = orig(*a, **k)
        lines = text.splitlines()
        k_cut = next(i for i, ln in enumerate(lines) if ln.startswith(cut))
        return "\n".join(lines[:k_cut] + lines[k_cut + 1:]) + "\n"

    monkeypatch.setattr(acnet, "render_deck", render)
    with pytest.raises(acnet.AcnetError):
        run(ctx, "tt/cap_typ/27C", "cut", tmp_path)


# --------------------------------------------------------------------------- comparison


def perfect_bench(pt):
    """Bench figures equal to the analysis'."""
    return {"v_out_dc_v": pt.v_out_cm, "f_low_hz": pt.f_low_hz, "passband_db": pt.passband_db,
            "gain_db": dict(pt.gain_db)}


def test_compare_equal_passes(ctx):
    for pt in ctx.points.values():
        assert acnet.compare(perfect_bench(pt), pt, ctx.tol)["pass"]


EPS = 1e-6


def test_dc_current_tolerance_parts(ctx):
    """The DC current check's tolerance: the absolute floor where |i_dev| is small
    (fixture tt/27C: 4.7e-17 A), the relative part where it is large (tt/70C: 8.9e-14 A)."""
    tol = ctx.tol
    small, large = ctx.points["tt/cap_typ/27C"], ctx.points["tt/cap_typ/70C"]
    assert tol["i_rel"] * abs(small.i_dev_a) < tol["i_abs_a"] < tol["i_rel"] * abs(large.i_dev_a)
    assert acnet.dc_current_tolerance(small, tol) == tol["i_abs_a"]
    assert acnet.dc_current_tolerance(large, tol) == pytest.approx(tol["i_rel"] * abs(large.i_dev_a), rel=1e-12)


@pytest.mark.parametrize("pid", ["tt/cap_typ/27C", "tt/cap_typ/70C"])   # absolute / relative part governs
@pytest.mark.parametrize("side", [+1, -1])
def test_compare_just_past_each_tolerance_fails(ctx, side, pid):
    pt = ctx.points[pid]
    tol = ctx.tol
    i_tol = acnet.dc_current_tolerance(pt, tol)

    def check(mut, name):
        b = perfect_bench(pt)
        mut(b, 1 - EPS)
        r = acnet.compare(b, pt, tol)
        assert r["checks"][name], f"{name} just inside ({side:+d}) must pass: {r['diff']}"
        b = perfect_bench(pt)
        mut(b, 1 + EPS)
        r = acnet.compare(b, pt, tol)
        assert not r["checks"][name] and not r["pass"], f"{name} just past ({side:+d}) must fail: {r['diff']}"

    # the DC output: bench above (side +1) and below (-1) v_out_cm by the voltage at which
    # g_pr times it reaches the current tolerance
    check(lambda b, k: b.update(v_out_dc_v=pt.v_out_cm + side * i_tol / pt.g_pr_s * k), "dc_current")
    check(lambda b, k: b.update(f_low_hz=pt.f_low_hz * (1 + side * tol["f_low_rel"] * k)), "f_low")
    check(lambda b, k: b.update(passband_db=pt.passband_db + side * tol["gain_db"] * k), "passband")
    for key in pt.gain_db:
        check(lambda b, k, key=key: b["gain_db"].update({key: pt.gain_db[key] + side * tol["gain_db"] * k}),
              f"gain_{key}Hz")


def test_compare_dc_current_figures(ctx):
    """The DC output's record: the voltage difference, i_err = g_pr times it, the
    tolerance and their ratio."""
    pt = ctx.points["tt/cap_typ/70C"]
    b = perfect_bench(pt)
    b["v_out_dc_v"] = pt.v_out_cm - 0.003
    r = acnet.compare(b, pt, ctx.tol)
    i_tol = ctx.tol["i_rel"] * abs(pt.i_dev_a)
    assert r["diff"]["v_out_dc_v"] == pytest.approx(-0.003, rel=1e-9)
    assert r["diff"]["i_err_a"] == pytest.approx(-0.003 * pt.g_pr_s, rel=1e-9)
    assert r["dc_current"]["i_tol_a"] == pytest.approx(i_tol, rel=1e-12)
    assert r["dc_current"]["i_err_over_tol"] == pytest.approx(0.003 * pt.g_pr_s / i_tol, rel=1e-9)
    assert r["checks"]["dc_current"] == (0.003 * pt.g_pr_s <= i_tol)


def test_compare_nan_fails(ctx):
    pt = ctx.points["tt/cap_typ/27C"]
    b = perfect_bench(pt)
    b["f_low_hz"] = float("nan")
    assert not acnet.compare(b, pt, ctx.tol)["pass"]
    b = perfect_bench(pt)
    b["v_out_dc_v"] = float("nan")
    r = acnet.compare(b, pt, ctx.tol)
    assert not r["checks"]["dc_current"] and not r["pass"]


def analysis_with(pt, g_scale=1.0, cf_scale=1.0):
    """The analysis' figures recomputed with its G or its Cf scaled (H = -s Cin / (s Cf + G))."""
    cf = pt.cf_f * cf_scale
    g = 2 * math.pi * pt.f_low_hz * pt.cf_f * g_scale
    gains = {k: 20 * math.log10(2 * math.pi * float(k) * pt.cin_f / math.hypot(2 * math.pi * float(k) * cf, g))
             for k in pt.gain_db}
    return acnet.Point(**{**pt.__dict__, "cf_f": cf, "f_low_hz": g / (2 * math.pi * cf), "gain_db": gains})


def test_analysis_g_doubled_fails_everywhere(ctx):
    """The analysis' conductance doubled (or halved) against a bench that agrees with the
    unmutated analysis: f_low fails at every point."""
    for pt in ctx.points.values():
        for s in (2.0, 0.5):
            r = acnet.compare(perfect_bench(pt), analysis_with(pt, g_scale=s), ctx.tol)
            assert not r["checks"]["f_low"] and not r["pass"], pt.id


def test_analysis_cf_doubled_fails_everywhere(ctx):
    for pt in ctx.points.values():
        r = acnet.compare(perfect_bench(pt), analysis_with(pt, cf_scale=2.0), ctx.tol)
        assert not r["checks"]["passband"] and not r["checks"]["f_low"] and not r["pass"], pt.id


# ----------------------------------------------------------- real ngspice runs, mutations

BASE = ("tt/cap_typ/27C", "ss/cap_wcs/0C")


@pytest.mark.parametrize("pid", BASE)
def test_bench_agrees_with_fixture_and_gmin(ctx, tmp_path, pid):
    res = acnet.run_point(ctx.points[pid], tmp_path, ctx.params, ctx.settings, ctx.vdd, tag="test_base")
    rec = judged(ctx, pid, res)
    assert rec["pass"], rec["diff"]
    g = rec["gmin_comparison"]
    assert g["pass"] and g["gmin"] == [ctx.settings["gmin"], ctx.settings["gmin_check"]], g


@pytest.mark.parametrize("pid", BASE)
def test_pseudo_resistor_width_doubled_fails(ctx, tmp_path, pid):
    rec = judged(ctx, pid, run(ctx, pid, "wx2", tmp_path, pres_w=2 * ctx.params["pres"]["w"]))
    assert not rec["checks"]["f_low"] and not rec["pass"], rec["diff"]
    assert rec["diff"]["f_low_rel"] > 2 * ctx.tol["f_low_rel"]


@pytest.mark.parametrize("pid", BASE)
def test_cf_doubled_fails(ctx, tmp_path, pid):
    rec = judged(ctx, pid, run(ctx, pid, "cfx2", tmp_path, nf=2))
    assert not rec["checks"]["passband"] and not rec["checks"]["f_low"] and not rec["pass"], rec["diff"]
    assert rec["diff"]["passband_db"] == pytest.approx(-20 * math.log10(2), abs=0.1)


SIGN_FLIP = ("tt/cap_typ/70C", "tt/cap_typ/0C", "ss/cap_typ/70C", "fs/cap_typ/0C", "fs/cap_typ/27C")


def flip_expectation(ctx, pid):
    """'fail' where the flip's change of the pair's current, 2 |i_dev|, is over twice the
    DC current tolerance; 'pass' where it is under half of it (the flip cannot be seen);
    None in between (undecided: the fixture's corners must not be)."""
    pt = ctx.points[pid]
    shift, tol = 2 * abs(pt.i_dev_a), acnet.dc_current_tolerance(pt, ctx.tol)
    return "fail" if shift > 2 * tol else "pass" if shift < tol / 2 else None


@pytest.mark.parametrize("pid", SIGN_FLIP)
def test_leakage_sign_flipped(ctx, tmp_path, pid):
    """The leakage injected with its sign flipped. The pair's current must change by
    2 |i_dev|; i_err = g_pr (v_out - v_out_cm) shows it to first order (where the pair
    saturates, as at ss/70C, the conductance falls as the output moves and i_err shows
    much less: 26 % of |i_dev| at the fixture's ss/70C, 8 % at the real file's, still over
    the relative tolerance). Where 2 |i_dev| is over twice the DC current tolerance the
    point must fail on the DC current check; where it is under half of it the flip cannot
    be seen (i_dev about zero, under the absolute floor i_abs_a: the pair sits at its own
    zero of current, and its conductance there is the same for a small current either
    way) and the point must still pass. The fixture holds both kinds (fs/0C and fs/27C at
    the zero of the pair's current, |i_dev| 2e-19 and 3e-19 A)."""
    pt = ctx.points[pid]
    want = flip_expectation(ctx, pid)
    assert want, f"{pid}: the fixture's corner is undecided (2 |i_dev| = {2 * abs(pt.i_dev_a):.3g} A)"
    try:
        rec = judged(ctx, pid, run(ctx, pid, "signflip", tmp_path, i_dev=-pt.i_dev_a))
    except acnet.AcnetError as e:
        assert want == "fail", f"{pid}: flipped run failed to run where the sign should not matter: {e}"
        return
    if want == "fail":
        assert not rec["checks"]["dc_current"] and not rec["pass"], (rec["diff"], rec["dc_current"])
    else:
        assert rec["pass"], f"{pid}: the sign should make no difference here: {rec['diff']}"


def test_sign_flip_corners_cover_both_kinds(ctx):
    kinds = {p: flip_expectation(ctx, p) for p in SIGN_FLIP}
    assert set(kinds.values()) == {"fail", "pass"}, kinds


def test_reference_at_v_x(ctx, tmp_path):
    """Ground at v_x (the bench) against ground at VSS (the block's netlist): where the
    pseudo-resistor's conductance is largest (ff/70C) both converge and agree within the
    DC current tolerance; at tt/27C the VSS reference needs ngspice's last op fallback or
    misses the DC output (measured: the fallback at 10 of the 15 cap_typ corners, misses
    of 0.3 to 10 mV at the other five), while the bench's reference lands within 0.001 mV
    (asserted: 0.01 mV)."""
    pid = "ff/cap_typ/70C"
    pt = ctx.points[pid]
    a = run(ctx, pid, "ref_vx", tmp_path)["main"]
    b = run(ctx, pid, "ref_vss", tmp_path, ground_at_v_x=False)["main"]
    assert pt.g_pr_s * abs(a["v_out_dc_v"] - b["v_out_dc_v"]) <= acnet.dc_current_tolerance(pt, ctx.tol)
    assert b["f_low_hz"] / a["f_low_hz"] - 1 == pytest.approx(0, abs=0.01)
    pid = "tt/cap_typ/27C"
    pt = ctx.points[pid]
    a = run(ctx, pid, "ref_vx", tmp_path)["main"]
    assert abs(a["v_out_dc_v"] - pt.v_out_cm) <= 1e-5
    try:
        b = run(ctx, pid, "ref_vss", tmp_path, ground_at_v_x=False)["main"]
    except acnet.AcnetError as e:
        assert "fallback" in str(e)
    else:
        assert pt.g_pr_s * abs(b["v_out_dc_v"] - pt.v_out_cm) > acnet.dc_current_tolerance(pt, ctx.tol)


# ---------------------------------------------------------------------------- corner set


def test_fixture_has_the_spec_corners(ctx):
    assert len(ctx.points) == len(ctx.spec.mos) * 3 * len(ctx.spec.cap) == 45
    mt, caps = acnet.expected_corners(ctx.spec)
    assert {(p.mos, p.temp_c) for p in ctx.points.values()} == mt
    assert {27.0, 0.0, 70.0} == {t for _, t in mt}


def _mutations():
    def drop(d):
        d["corners"].pop(3)

    def extra(d):
        c = copy.deepcopy(d["corners"][0])
        c["temp_c"], c["id"] = 85.0, f"{c['mos']}/85C"
        d["corners"].append(c)

    def dup(d):
        d["corners"].append(copy.deepcopy(d["corners"][0]))

    def temp(d):
        c = d["corners"][1]
        c["temp_c"], c["id"] = 25.0, f"{c['mos']}/25C"

    def mos(d):
        for c in d["corners"]:
            if c["mos"] == "sf":
                c["mos"], c["id"] = "snf", c["id"].replace("sf/", "snf/")

    def cap_missing(d):
        d["corners"][0]["cap"].pop("cap_wcs")

    def cap_extra(d):
        d["corners"][0]["cap"]["cap_xx"] = copy.deepcopy(d["corners"][0]["cap"]["cap_typ"])

    def gain_key(d):
        g = d["corners"][0]["cap"]["cap_typ"]["gain_db"]
        g["50"] = g.pop("5")

    def id_wrong(d):
        d["corners"][0]["id"] = "tt/28C"

    def field_missing(d):
        d["corners"][2]["op"].pop("i_dev_a")

    def not_finite(d):
        d["corners"][2]["op"]["v_x"] = float("nan")

    def g_negative(d):
        d["corners"][2]["op"]["g_pr_s"] = -1e-15

    def pr_nodes_missing(d):
        d["corners"][2]["op"].pop("pr_nodes")

    def pr_nodes_wrong(d):
        d["corners"][2]["op"]["pr_nodes"] = {"RMX": 0.2}

    def no_pseudo_resistor(d):
        d.pop("pseudo_resistor")

    def exists_text(d):
        d["corners"][2]["op"]["exists"] = "yes"

    def no_corners(d):
        d["corners"] = []

    def no_commit(d):
        d.pop("commit")

    return [drop, extra, dup, temp, mos, cap_missing, cap_extra, gain_key, id_wrong, field_missing, not_finite,
            g_negative, pr_nodes_missing, pr_nodes_wrong, no_pseudo_resistor, exists_text, no_corners, no_commit]


@pytest.mark.parametrize("mutate", _mutations(), ids=lambda f: f.__name__)
def test_bad_analysis_file_fails(ctx, tmp_path, mutate):
    d = fixture_data()
    mutate(d)
    p = tmp_path / "lowfreq.json"
    p.write_text(json.dumps(d), encoding="utf-8")
    with pytest.raises(acnet.AcnetError):
        acnet.load_lowfreq(p, ctx.spec, ctx.settings["ac"]["spot_hz"])


def test_spec_with_other_temperatures_fails(ctx):
    """The corner set comes from the specification: the same file against a
    specification with another temperature list fails."""
    spec = types.SimpleNamespace(mos=ctx.spec.mos, cap=ctx.spec.cap, temperatures_c=(0.0, 85.0))
    with pytest.raises(acnet.AcnetError, match="differ from the specification"):
        acnet.load_lowfreq(FIXTURE, spec, ctx.settings["ac"]["spot_hz"])
    spec = types.SimpleNamespace(mos=ctx.spec.mos[:-1], cap=ctx.spec.cap, temperatures_c=ctx.spec.temperatures_c)
    with pytest.raises(acnet.AcnetError, match="differ from the specification"):
        acnet.load_lowfreq(FIXTURE, spec, ctx.settings["ac"]["spot_hz"])


def test_garbled_analysis_file_fails(ctx, tmp_path):
    p = tmp_path / "lowfreq.json"
    p.write_text(FIXTURE.read_text()[:-200], encoding="utf-8")
    with pytest.raises(acnet.AcnetError):
        acnet.load_lowfreq(p, ctx.spec, ctx.settings["ac"]["spot_hz"])
    with pytest.raises(acnet.AcnetError):
        acnet.load_lowfreq(tmp_path / "none.json", ctx.spec, ctx.settings["ac"]["spot_hz"])


# ------------------------------------------------------------------- worst over corners


@pytest.mark.parametrize("order", [+1, -1])
def test_highest_and_largest_both_orders(order):
    items = [("a", 0.3), ("b", 3.0), ("c", -5.0)][::order]
    assert acnet.highest(dict(items)) == ("b", 3.0)          # the greatest, not the least
    assert acnet.largest_abs(dict(items)) == ("c", -5.0)     # farthest from zero, sign kept
    with pytest.raises(acnet.AcnetError):
        acnet.highest({})


@pytest.mark.parametrize("order", [+1, -1])
def test_summary_takes_the_highest_f_low(ctx, order):
    recs = []
    for pid, fb, fa, dv, di, ri in (("tt/cap_typ/27C", 0.2, 0.21, 1e-4, 5e-17, 0.5),
                                    ("ff/cap_bcs/70C", 15.0, 15.5, -3e-4, -2e-15, 0.2)):
        recs.append({"id": pid, "bench": {"f_low_hz": fb}, "analysis": {"f_low_hz": fa},
                     "diff": {"v_out_dc_v": dv, "i_err_a": di, "f_low_rel": fb / fa - 1, "passband_db": 0.0,
                              "gain_db": {"0.5": 0.01 if fb < 1 else -0.2}},
                     "dc_current": {"i_err_over_tol": ri}})
    s = acnet.summary(recs[::order])
    assert s["f_low_highest_bench_hz"] == {"at": "ff/cap_bcs/70C", "value": 15.0}
    assert s["f_low_highest_analysis_hz"] == {"at": "ff/cap_bcs/70C", "value": 15.5}
    assert s["v_out_dc_diff_largest_v"] == {"at": "ff/cap_bcs/70C", "value": -3e-4}
    assert s["i_err_largest_a"] == {"at": "ff/cap_bcs/70C", "value": -2e-15}
    # the least margin is the highest ratio, not the largest current
    assert s["i_err_over_tol_highest"] == {"at": "tt/cap_typ/27C", "value": 0.5}
    assert s["gain_diff_largest_db"] == {"at": "ff/cap_bcs/70C 0.5 Hz", "value": -0.2}
    assert s["f_low_rel_diff_largest"]["at"] == "tt/cap_typ/27C"


# ------------------------------------------------------------------------------ command


def test_settings_checked(tmp_path):
    text = (ROOT / "benches" / "acnet.yaml").read_text()
    p = tmp_path / "s.yaml"
    p.write_text(text.replace("gmin_check: 1.0e-20", "gmin_check: 1.0e-18"))
    with pytest.raises(acnet.AcnetError):
        acnet.load_settings(p)
    p.write_text(text.replace("fmin_hz: 1.0e-9", "fmin_hz: 1.0e+5"))   # grid narrower than its margins
    with pytest.raises(acnet.AcnetError):
        acnet.load_settings(p)
    assert "i_rel: 0.04" in text
    p.write_text(text.replace("i_rel: 0.04", "i_rel: 1.0"))            # a missing leakage would pass
    with pytest.raises(acnet.AcnetError, match="i_rel"):
        acnet.load_settings(p)
    p.write_text(text.replace("  i_abs_a: 1.0e-16\n", ""))             # a tolerance missing
    with pytest.raises(acnet.AcnetError, match="i_abs_a"):
        acnet.load_settings(p)


def test_cli_refuses_no_jobs(tmp_path):
    out = tmp_path / "acnet.json"
    assert acnet.main(["--lowfreq", str(FIXTURE), "--out", str(out), "--jobs", "0",
                       "--run-root", str(tmp_path / "runs")]) == 1
    assert not out.exists()


def test_cli_missing_analysis_file(tmp_path):
    out = tmp_path / "acnet.json"
    out.write_text("stale")
    assert acnet.main(["--lowfreq", str(tmp_path / "none.json"), "--out", str(out),
                       "--run-root", str(tmp_path / "runs")]) == 1
    assert not out.exists()          # the earlier file is removed before anything runs


def test_cli_all_points_and_one_failing(tmp_path):
    """All 45 points of the fixture, with the analysis' f_low of one point doubled: exit 1,
    that point fails on f_low, every other point passes, the file says so."""
    d = fixture_data()
    c = next(c for c in d["corners"] if c["id"] == "sf/27C")
    c["cap"]["cap_bcs"]["f_low_hz"] *= 2
    lf = tmp_path / "lowfreq.json"
    lf.write_text(json.dumps(d), encoding="utf-8")
    out = tmp_path / "acnet.json"
    # the fixture's network has one pair: the design's sizes with pres.pairs = 1, and every
    # point checked (check_min_f_low_hz below the fixture's lowest f_low)
    params = yaml.safe_load((ROOT / "design" / "params.yaml").read_text(encoding="utf-8"))
    params["pres"]["pairs"] = 1
    (tmp_path / "params.yaml").write_text(yaml.safe_dump(params), encoding="utf-8")
    st = yaml.safe_load((ROOT / "benches" / "acnet.yaml").read_text(encoding="utf-8"))
    st["check_min_f_low_hz"] = 1e-6
    (tmp_path / "acnet.yaml").write_text(yaml.safe_dump(st), encoding="utf-8")
    rc = acnet.main(["--spec", str(SPEC), "--lowfreq", str(lf), "--out", str(out), "--jobs", "3",
                     "--run-root", str(tmp_path / "runs"), "--params", str(tmp_path / "params.yaml"),
                     "--settings", str(tmp_path / "acnet.yaml")])
    assert rc == 1
    data = json.loads(out.read_text())
    assert data["failed"] == ["sf/cap_bcs/27C"] and data["n_points"] == 45 and not data["pass"]
    bad = next(p for p in data["points"] if p["id"] == "sf/cap_bcs/27C")
    assert bad["checks"]["f_low"] is False and bad["checks"]["dc_current"] is True
    for p in data["points"]:
        assert p["gmin_comparison"]["pass"], p["id"]
        assert p["dc_current"]["i_err_over_tol"] <= 1 and p["bench"]["v_out_in_supply"], p["id"]
    assert data["summary"]["i_err_over_tol_highest"]["value"] <= 1
    assert data["commit"] and data["command"] and data["wall_s"] > 0
