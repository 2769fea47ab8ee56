"""Tests of the AC bench of the feedback network (iftrip/acnet.py).

- parsing: a garbled, truncated or missing log line (op, spot, feed) or grid file fails,
  never a zero; a crossing below the grid gives a bound, never a figure;
- the settings and the analysis' file read strictly (a null only where the analysis says
  its figure is not resolved, lo <= hi, the bounds consistent), and no check reads a
  null as a figure;
- the feed method's comparison just past each tolerance fails, on each side: the DC
  current at X and at the chain's nodes (absolute and relative part), f_low where the
  analysis resolves it and where it gives only a bound, the passband, both ends of each
  gain interval and the peak allowance; a non-finite figure fails; the op method's
  comparison as before (the DC output as the current i_err = g_pr (v_out - v_out_cm));
- real ngspice runs at a few corners: the bench agrees with the fixture and with its check
  run; the feed method agrees with the op method where both run; a factor 2 in R (the
  pseudo-resistor's width doubled in a copy deck), a factor 2 in Cf and the leakage's sign
  flipped fail where it matters, and the tests say where it cannot be seen;
- the bench's reference (ngspice's ground at v_x) against the block's (ground at VSS);
- a corner set that differs from the specification's fails before any run;
- the worst-over-points values on unequal inputs in both orders, and within a point: the
  chain node with the largest feed current, the grid's peak, the line farthest off the
  grid, the DC tolerance's and the consistency checks' larger terms;
- the command: zero jobs refused, a missing input, every point of the fixture decided and
  passed (exit 0), and with one point's analysis f_low doubled exactly that point fails
  (exit 1); points the analysis does not resolve are run, never left undecided.

Test inputs: tests/cases/acnet/lowfreq_fixture.json (a stand-in for iftrip.lowfreq's file,
written by tests/cases/acnet/make_fixture.py from DC runs, with ONE pair; the design's
chain has six, see ``ctx``). ngspice run folders go under pytest's tmp_path of each test.
"""
from __future__ import annotations

import copy
import dataclasses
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
    # decks here are rendered with one pair too (the design's chain: params_design)
    design = copy.deepcopy(params)
    params["pres"] = dict(params["pres"], pairs=1)
    _, points = acnet.load_lowfreq(FIXTURE, spec, settings["ac"]["spot_hz"])
    return types.SimpleNamespace(spec=spec, settings=settings, params=params, params_design=design,
                                 vdd=float(spec.block["supply_v"]), points={p.id: p for p in points},
                                 tol=settings["tolerance"])


def fixture_data():
    return json.loads(FIXTURE.read_text(encoding="utf-8"))


def corner(d, cid):
    return next(c for c in d["corners"] if c["id"] == cid)


def run(ctx, pid, tag, root, methods=("feed",), **overrides):
    """The main runs of one fixture point (a copy deck with ``overrides``), its run folder
    under ``root`` (a test's tmp_path)."""
    return acnet.run_point(ctx.points[pid], root, ctx.params, ctx.settings, ctx.vdd, tag=f"test_{tag}",
                           runs=("main",), methods=methods, **overrides)


def judged(ctx, pid, res):
    return acnet.evaluate(ctx.points[pid], res, ctx.settings)


# ------------------------------------------------------------------------------ parsing

GOOD_LOG = """Circuit: * acnet
acnet_op: v_out=-0.0097899 v_x=9.7899E-09 v_rmp=-0.00221044
acnet_feed: X=-4.08394E-19 RM0=1.32533E-17
No. of Data Rows : 1
acnet_spot: n=1 f=0.5 db=25.3826
acnet_spot: n=1 f=5 db=26.1149
acnet_spot: n=1 f=100 db=26.0231
"""


def test_parse_log_good(ctx):
    op, g = acnet.parse_log(GOOD_LOG, ctx.settings["ac"]["spot_hz"], "log")
    assert op == {"v_out": -0.0097899, "v_x": 9.7899e-09, "v_rmp": -0.00221044}
    assert g == {"0.5": 25.3826, "5": 26.1149, "100": 26.0231}


def test_parse_feed_good():
    """The feeds' currents as the current each feed supplies into its node: minus
    ngspice's branch current of the feed's source."""
    i = acnet.parse_feed(GOOD_LOG, ["X", "RM0"], "log")
    assert i == {"X": 4.08394e-19, "RM0": -1.32533e-17}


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


@pytest.mark.parametrize("bad", [
    GOOD_LOG.replace("acnet_feed: X=-4.08394E-19 RM0=1.32533E-17\n", ""),           # no feed line
    GOOD_LOG + "acnet_feed: X=0 RM0=0\n",                                            # two feed lines
    GOOD_LOG.replace("RM0=1.32533E-17", "RM0="),                                     # empty value
    GOOD_LOG.replace("RM0=1.32533E-17", "RM0=1.325x3E-17"),                          # garbled value
    GOOD_LOG.replace("X=-4.08394E-19", "X=nan"),                                     # not finite
    GOOD_LOG.replace(" RM0=1.32533E-17", ""),                                        # a node missing
    GOOD_LOG.replace("X=-4.08394E-19 ", ""),                                         # X missing
    GOOD_LOG.replace("RM0=1.32533E-17", "RM0=1.32533E-17 RJ1=0"),                    # a node too many
    GOOD_LOG.replace("X=-4.08394E-19 RM0=1.32533E-17", "RM0=1.32533E-17 X=-4.08394E-19"),   # order
    GOOD_LOG.replace("RM0=1.32533E-17", "RM0 1.32533E-17"),                          # unparsed entry
    "",
])
def test_parse_feed_bad_fails(bad):
    with pytest.raises(acnet.AcnetError):
        acnet.parse_feed(bad, ["X", "RM0"], "log")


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
    assert fig["f_low_max_hz"] == fig["f_low_hz"] and fig["f_low_is_bound"] is False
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


@pytest.mark.parametrize("bad", [0, 500, -1])
def test_read_grid_names_the_line_farthest_off_the_grid(ctx, tmp_path, bad):
    """A frequency 1 % off the grid fails, and the message names that line (the one
    farthest off the grid), wherever it stands: the first, a middle or the last line."""
    f = acnet.grid(ctx.settings)
    db = ideal_db(f, 0.2)
    k = bad % len(f)
    f2 = f.copy()
    f2[k] *= 1.01
    write_grid(tmp_path / "g.txt", f2, db)
    with pytest.raises(acnet.AcnetError, match=rf": line {k + 1} at "):
        acnet.read_grid(tmp_path / "g.txt", ctx.settings)


@pytest.mark.parametrize("f_bump", [3.0, 300.0])
def test_grid_figures_peak_is_the_greatest_gain(ctx, f_bump):
    """A 0.5 dB bump of the gain above the passband (a Gaussian in log f, at 3 Hz or at
    300 Hz): peak_db is its height above the passband and f_peak_hz its frequency, the
    greatest gain of the grid, not the least (the grid's first point)."""
    f = acnet.grid(ctx.settings)
    db = ideal_db(f, 0.2) + 0.5 * np.exp(-((np.log10(f) - math.log10(f_bump)) / 0.2) ** 2)
    fig = acnet.grid_figures(f, db, ctx.settings, "g")
    k = int(np.abs(np.log10(f / f_bump)).argmin())
    assert fig["f_peak_hz"] == f[k]
    assert fig["peak_db"] == pytest.approx(db[k] - db[-1], rel=1e-12, abs=0)
    assert fig["peak_db"] == pytest.approx(0.5, abs=0.03)     # less the high-pass's 0.02 dB at 3 Hz


@pytest.mark.parametrize("case", ["above_grid", "not_flat", "not_flat_rising", "two_crossings"])
def test_grid_figures_bad_fails(ctx, case):
    f = acnet.grid(ctx.settings)
    m = ctx.settings["ac"]["margin_decades"]
    if case == "above_grid":      # f_low inside the upper margin
        db = ideal_db(f, f[-1] / 10 ** (m / 2))
    elif case == "not_flat":      # a second pole in the last decade
        db = ideal_db(f, 0.2) - 10 * np.log10(1 + (f / f[-1]) ** 2)
    elif case == "not_flat_rising":   # a zero in the last decade: the gain rises instead
        db = ideal_db(f, 0.2) + 10 * np.log10(1 + (f / f[-1]) ** 2)
    else:                         # a notch below the -3 dB level after the first crossing
        db = ideal_db(f, 0.2)
        db[(f > 5) & (f < 6)] -= 10
    # the gain falling or rising over the last decade: the span between its greatest and
    # its least value there is what fails
    with pytest.raises(acnet.AcnetError, match="does not reach the passband" if case.startswith("not_flat") else None):
        acnet.grid_figures(f, db, ctx.settings, "g")


@pytest.mark.parametrize("where", ["inside_margin", "below_grid"])
def test_grid_figures_crossing_below_the_grid_is_a_bound(ctx, where):
    """A crossing within the lower margin, or below the grid's first point, gives no
    f_low but the bound grid bottom x 10^margin (never extrapolated)."""
    f = acnet.grid(ctx.settings)
    m = ctx.settings["ac"]["margin_decades"]
    fl = f[0] * 10 ** (m / 2) if where == "inside_margin" else f[0] / 100
    fig = acnet.grid_figures(f, ideal_db(f, fl), ctx.settings, "g")
    assert fig["f_low_hz"] is None and fig["f_low_is_bound"] is True
    assert fig["f_low_max_hz"] == pytest.approx(f[0] * 10 ** m, rel=1e-12)
    # just above the margin: a figure again
    fig = acnet.grid_figures(f, ideal_db(f, f[0] * 10 ** (m * 1.05)), ctx.settings, "g")
    assert fig["f_low_is_bound"] is False and fig["f_low_hz"] == pytest.approx(f[0] * 10 ** (m * 1.05), rel=1e-3)


def test_ngspice_error_fails(ctx, tmp_path):
    pt = ctx.points["tt/cap_typ/70C"]
    bad = acnet.Point(**{**pt.__dict__, "mos": "xx"})
    for methods in (("feed",), ("op",)):
        with pytest.raises(BenchError):
            acnet.run_point(bad, tmp_path, ctx.params, ctx.settings, ctx.vdd, tag="test_badcorner", runs=("main",),
                            methods=methods)


@pytest.mark.parametrize("cut", ["echo \"acnet_op", "echo \"acnet_spot", "echo \"acnet_feed", "wrdata "])
def test_missing_output_fails(ctx, monkeypatch, tmp_path, cut):
    """A deck that runs but does not print its op line, a spot line, the feeds' line or
    the grid file fails."""
    orig = acnet.render_deck

    def render(*a, **k):
        text = orig(*a, **k)
        lines = text.splitlines()
        k_cut = next(i for i, ln in enumerate(lines) if ln.startswith(cut))
        return "\n".join(lines[:k_cut] + lines[k_cut + 1:]) + "\n"

    monkeypatch.setattr(acnet, "render_deck", render)
    with pytest.raises(acnet.AcnetError):
        run(ctx, "tt/cap_typ/27C", "cut", tmp_path)


def test_feed_not_holding_fails(ctx, monkeypatch, tmp_path):
    """A feed deck whose output is not held at v_out_cm (the offset source missing) fails."""
    orig = acnet.render_deck

    def render(*a, **k):
        return "\n".join(ln if not ln.startswith("VOB ") else "VOB OB 0 DC 0" for ln in orig(*a, **k).splitlines())

    monkeypatch.setattr(acnet, "render_deck", render)
    with pytest.raises(acnet.AcnetError, match="did not hold"):
        run(ctx, "tt/cap_typ/70C", "nohold", tmp_path)


def test_feed_deck_of_the_design(ctx):
    """The feed deck of the design's chain (six pairs): no .nodeset; a feed (source and
    inductor) at X and at each of the eleven chain nodes, in chain order, at the analysis'
    voltages relative to v_x; the amplifier's output offset to v_out_cm; the feeds' line
    names X and the eleven nodes. The op deck keeps its .nodeset and no feed."""
    pairs = int(ctx.params_design["pres"]["pairs"])
    assert pairs == 6
    pt0 = ctx.points["tt/cap_typ/70C"]
    nodes = tuple(pt0.v_x + 0.001 * k for k in range(2 * pairs - 1))
    pt = acnet.Point(**{**pt0.__dict__, "pr_nodes": nodes,
                        "pr_node_names": tuple(f"N{k}" for k in range(len(nodes)))})
    text = acnet.render_deck(pt, ctx.params_design, ctx.settings, ctx.vdd, 1e-18, "g.txt", "t", method="feed",
                             feed_l=1e30)
    chain = acnet.deck_chain(pairs)
    assert chain == ["RM0", "RJ1", "RM1", "RJ2", "RM2", "RJ3", "RM3", "RJ4", "RM4", "RJ5", "RM5"]
    assert ".nodeset" not in text
    assert "VFX FX 0 DC 0\nLFX FX X 1e+30" in text
    for k, n in enumerate(chain):
        assert f"VF{n} F{n} 0 DC {0.001 * k:.9g}\nLF{n} F{n} {n} 1e+30" in text
    assert f"VOB OB 0 DC {pt.v_out_cm - pt.v_x:.9g}\nEAMP OUT OB REF X" in text
    assert "echo \"acnet_feed: X=$&i(vfx) " + " ".join(f"{n}=$&i(vf{n.lower()})" for n in chain) + "\"" in text
    op = acnet.render_deck(pt, ctx.params_design, ctx.settings, ctx.vdd, 1e-18, "g.txt", "t", method="op")
    assert ".nodeset v(RM0)=0 v(RJ1)=0.001" in op and "VFX" not in op and "EAMP OUT 0 REF X" in op


# ------------------------------------------------------------------- feed method: comparison

EPS = 1e-6


def perfect_feed(pt):
    """Feed-method figures the analysis allows at a point: no current at any feed, f_low
    the analysis' (resolved) or half its bound, the passband, each gain the middle of its
    range, no peaking."""
    f = pt.f_low_hz if pt.f_low_resolved else 0.5 * pt.f_low_max_hz
    return {"i_feed_a": {"X": 0.0, "RM0": 0.0}, "f_low_hz": f, "f_low_max_hz": f, "f_low_is_bound": False,
            "passband_db": pt.passband_db, "peak_db": 0.0,
            "gain_db": {k: 0.5 * (lo + hi) for k, (lo, hi) in pt.gain_range_db.items()}}


RESOLVED, UNRESOLVED = "tt/cap_typ/70C", "tt/cap_typ/27C"


def test_fixture_holds_both_kinds(ctx):
    """The fixture holds points whose conductance the analysis resolves and points where it
    gives only a bound, and points where the op method runs besides."""
    kinds = {p.f_low_resolved for p in ctx.points.values()}
    assert kinds == {True, False}
    assert ctx.points[RESOLVED].f_low_resolved and not ctx.points[UNRESOLVED].f_low_resolved
    u = ctx.points[UNRESOLVED]
    assert u.g_pr_s is None and u.f_low_hz is None and u.gain_db == {}
    assert all(lo < hi for lo, hi in u.gain_range_db.values())
    op = [p.id for p in ctx.points.values() if acnet.methods_for(p, ctx.settings) == ("feed", "op")]
    assert RESOLVED in op and UNRESOLVED not in op and 0 < len(op) < 45


def test_methods_for(ctx):
    s = ctx.settings
    pt = ctx.points[RESOLVED]
    assert acnet.methods_for(pt, s) == ("feed", "op")
    low = acnet.Point(**{**pt.__dict__, "f_low_hz": 0.4, "f_low_max_hz": 0.4})
    assert acnet.methods_for(low, s) == ("feed",)
    assert acnet.methods_for(ctx.points[UNRESOLVED], s) == ("feed",)


def test_compare_feed_allowed_passes(ctx):
    for pt in ctx.points.values():
        r = acnet.compare_feed(perfect_feed(pt), pt, ctx.tol)
        assert r["pass"], (pt.id, r["checks"])
        assert all(d == 0 for d in r["diff"]["gain_db"].values())


def test_dc_current_tolerance_parts(ctx):
    """The DC current checks' tolerance: the absolute floor where |i_dev| is small
    (fixture tt/27C: 4.7e-17 A), the relative part where it is large (tt/70C: 8.9e-14 A)."""
    tol = ctx.tol
    small, large = ctx.points["tt/cap_typ/27C"], ctx.points["tt/cap_typ/70C"]
    assert tol["i_rel"] * abs(small.i_dev_a) < tol["i_abs_a"] < tol["i_rel"] * abs(large.i_dev_a)
    assert acnet.dc_current_tolerance(small, tol) == tol["i_abs_a"]
    assert acnet.dc_current_tolerance(large, tol) == pytest.approx(tol["i_rel"] * abs(large.i_dev_a), rel=1e-12, abs=0)


def _just(ctx, pt, mut, name, compare=acnet.compare_feed, base=perfect_feed):
    """``mut(bench, k)`` at k = 1 - EPS must pass check ``name``, at 1 + EPS fail it."""
    b = copy.deepcopy(base(pt))
    mut(b, 1 - EPS)
    r = compare(b, pt, ctx.tol)
    assert r["checks"][name], f"{pt.id} {name} just inside must pass: {r['diff']}"
    b = copy.deepcopy(base(pt))
    mut(b, 1 + EPS)
    r = compare(b, pt, ctx.tol)
    assert not r["checks"][name] and not r["pass"], f"{pt.id} {name} just past must fail: {r['diff']}"


@pytest.mark.parametrize("pid", ["tt/cap_typ/27C", "tt/cap_typ/70C"])   # absolute / relative part governs
@pytest.mark.parametrize("side", [+1, -1])
def test_compare_feed_currents_just_past(ctx, pid, side):
    pt = ctx.points[pid]
    t = acnet.dc_current_tolerance(pt, ctx.tol)
    _just(ctx, pt, lambda b, k: b["i_feed_a"].update(X=side * t * k), "dc_current")
    _just(ctx, pt, lambda b, k: b["i_feed_a"].update(RM0=side * t * k), "chain_nodes")


@pytest.mark.parametrize("order", [+1, -1])
@pytest.mark.parametrize("sign", [+1, -1])
def test_compare_feed_worst_chain_node_is_the_largest_current(ctx, order, sign):
    """Feeds at three chain nodes (0.1, 0.5 and 0.3 of the DC tolerance, the middle one of
    either sign), given in both orders: the node judged and recorded is the one with the
    largest |current|, its current kept with its sign; with that node's current just past
    the tolerance (the other two within it) the check fails."""
    pt = ctx.points["tt/cap_typ/27C"]
    t = acnet.dc_current_tolerance(pt, ctx.tol)
    names = ["RM0", "RJ1", "RM1"]
    pt = dataclasses.replace(pt, pr_node_names=["M0", "J1", "M1"])

    def feeds(k):
        vals = {"RM0": 0.1 * t, "RJ1": sign * k * t, "RM1": 0.3 * t}
        return {"X": 0.0, **{n: vals[n] for n in names[::order]}}

    r = acnet.compare_feed({**perfect_feed(pt), "i_feed_a": feeds(0.5)}, pt, ctx.tol)
    cn = r["chain_nodes"]
    assert cn["worst_deck_node"] == "RJ1" and cn["worst_analysis_node"] == "J1"
    assert cn["i_feed_a"] == sign * 0.5 * t and r["diff"]["i_feed_node_worst_a"] == sign * 0.5 * t
    assert cn["i_over_tol"] == pytest.approx(0.5, rel=1e-12) and r["checks"]["chain_nodes"]
    r = acnet.compare_feed({**perfect_feed(pt), "i_feed_a": feeds(1 + EPS)}, pt, ctx.tol)
    assert r["chain_nodes"]["worst_deck_node"] == "RJ1" and not r["checks"]["chain_nodes"]


@pytest.mark.parametrize("side", [+1, -1])
def test_compare_feed_f_low_resolved_just_past(ctx, side):
    pt = ctx.points[RESOLVED]
    rel = ctx.tol["f_low_rel"]
    _just(ctx, pt, lambda b, k: b.update(f_low_hz=pt.f_low_hz * (1 + side * rel * k)), "f_low")


def test_compare_feed_f_low_bound_just_past(ctx):
    """Where the analysis gives only a bound: the bench's f_low may lie anywhere below it,
    and up to f_low_rel above it; the recorded difference is the distance above it."""
    pt = ctx.points[UNRESOLVED]
    rel = ctx.tol["f_low_rel"]
    _just(ctx, pt, lambda b, k: b.update(f_low_hz=pt.f_low_max_hz * (1 + rel * k)), "f_low")
    for f in (pt.f_low_max_hz * 1e-6, pt.f_low_max_hz):
        r = acnet.compare_feed({**perfect_feed(pt), "f_low_hz": f}, pt, ctx.tol)
        assert r["checks"]["f_low"] and r["diff"]["f_low_rel"] == 0.0
    r = acnet.compare_feed({**perfect_feed(pt), "f_low_hz": pt.f_low_max_hz * 1.1}, pt, ctx.tol)
    assert r["diff"]["f_low_rel"] == pytest.approx(0.1, rel=1e-9) and r["f_low"]["case"] == "bound"


def test_compare_feed_bench_bound(ctx):
    """A bench crossing below its grid (a bound): fails where the analysis resolves f_low,
    passes where the analysis gives only a bound above the bench's."""
    b_bound = {"f_low_hz": None, "f_low_max_hz": 1e-8, "f_low_is_bound": True}
    pt = ctx.points[RESOLVED]
    r = acnet.compare_feed({**perfect_feed(pt), **b_bound}, pt, ctx.tol)
    assert not r["checks"]["f_low"] and not r["pass"] and "below its grid" in r["f_low"]["why"]
    pt = ctx.points[UNRESOLVED]
    r = acnet.compare_feed({**perfect_feed(pt), **b_bound}, pt, ctx.tol)
    assert r["checks"]["f_low"] and r["f_low"]["bench_is_bound"] and r["f_low"]["bench_max_hz"] == 1e-8
    # a bench bound above the analysis' bound cannot confirm it
    r = acnet.compare_feed({**perfect_feed(pt), **b_bound, "f_low_max_hz": pt.f_low_max_hz * 2}, pt, ctx.tol)
    assert not r["checks"]["f_low"]


@pytest.mark.parametrize("side", [+1, -1])
def test_compare_feed_passband_just_past(ctx, side):
    for pid in (RESOLVED, UNRESOLVED):
        pt = ctx.points[pid]
        _just(ctx, pt, lambda b, k: b.update(passband_db=pt.passband_db + side * ctx.tol["gain_db"] * k), "passband")


@pytest.mark.parametrize("pid", [RESOLVED, UNRESOLVED])
def test_compare_feed_gain_interval_ends_just_past(ctx, pid):
    """Each spot gain: just below lo - tol fails, just above hi + tol fails (no peaking);
    with the bench's peaking p the upper end moves to hi + tol + p, and just past that
    fails. The recorded difference is the signed distance outside [lo, hi + p]."""
    pt = ctx.points[pid]
    tol = ctx.tol["gain_db"]
    for key, (lo, hi) in pt.gain_range_db.items():
        name = f"gain_{key}Hz"
        _just(ctx, pt, lambda b, k, lo=lo: b["gain_db"].update({key: lo - tol * k}), name)
        _just(ctx, pt, lambda b, k, hi=hi: b["gain_db"].update({key: hi + tol * k}), name)
        # the peak allowance: with 0.25 dB of peaking, hi + tol + 0.25 passes, just past fails
        _just(ctx, pt, lambda b, k, hi=hi: b.update(peak_db=0.25) or b["gain_db"].update(
            {key: hi + tol + 0.25 * k}), name)
        # without the peaking that gain fails
        r = acnet.compare_feed({**perfect_feed(pt), "gain_db": {**perfect_feed(pt)["gain_db"], key: hi + tol + 0.2}},
                               pt, ctx.tol)
        assert not r["checks"][name]
        assert r["diff"]["gain_db"][key] == pytest.approx(tol + 0.2, abs=1e-9)
        r = acnet.compare_feed({**perfect_feed(pt), "gain_db": {**perfect_feed(pt)["gain_db"], key: lo - 0.1}},
                               pt, ctx.tol)
        assert r["checks"][name] and r["diff"]["gain_db"][key] == pytest.approx(-0.1, abs=1e-9)


@pytest.mark.parametrize("what", ["X", "RM0", "f_low", "passband", "gain", "peak"])
def test_compare_feed_nan_fails(ctx, what):
    for pid in (RESOLVED, UNRESOLVED):
        pt = ctx.points[pid]
        b = copy.deepcopy(perfect_feed(pt))
        nan = float("nan")
        if what in ("X", "RM0"):
            b["i_feed_a"][what] = nan
        elif what == "f_low":
            b["f_low_hz"] = b["f_low_max_hz"] = nan
        elif what == "passband":
            b["passband_db"] = nan
        elif what == "gain":
            b["gain_db"]["5"] = nan
        else:
            b["peak_db"] = nan
        assert not acnet.compare_feed(b, pt, ctx.tol)["pass"], (pid, what)


def analysis_with(pt, g_scale=1.0, cf_scale=1.0):
    """The analysis' figures recomputed with its G or its Cf scaled (H = -s Cin / (s Cf + G)),
    at a point it resolves."""
    assert pt.f_low_resolved
    cf = pt.cf_f * cf_scale
    g = 2 * math.pi * pt.f_low_hz * pt.cf_f * g_scale
    gains = {k: 20 * math.log10(2 * math.pi * float(k) * pt.cin_f / math.hypot(2 * math.pi * float(k) * cf, g))
             for k in pt.gain_db}
    f = g / (2 * math.pi * cf)
    return acnet.Point(**{**pt.__dict__, "cf_f": cf, "f_low_hz": f, "f_low_max_hz": f, "gain_db": gains,
                          "gain_range_db": {k: (v, v) for k, v in gains.items()}})


def test_analysis_g_doubled_fails_where_resolved(ctx):
    """The analysis' conductance doubled (or halved) against a bench that agrees with the
    unmutated analysis: f_low fails at every point it resolves, in both methods."""
    for pt in ctx.points.values():
        if not pt.f_low_resolved:
            continue
        for s in (2.0, 0.5):
            m = analysis_with(pt, g_scale=s)
            r = acnet.compare_feed(perfect_feed(pt), m, ctx.tol)
            assert not r["checks"]["f_low"] and not r["pass"], pt.id
            r = acnet.compare(perfect_op(pt), m, ctx.tol)
            assert not r["checks"]["f_low"] and not r["pass"], pt.id


def test_analysis_cf_doubled_fails_everywhere(ctx):
    """The analysis' Cf doubled: the passband fails at every point (resolved or not)."""
    for pt in ctx.points.values():
        m = acnet.Point(**{**pt.__dict__, "cf_f": 2 * pt.cf_f})
        r = acnet.compare_feed(perfect_feed(pt), m, ctx.tol)
        assert not r["checks"]["passband"] and not r["pass"], pt.id


# --------------------------------------------------------------------- op method: comparison


def perfect_op(pt):
    """Op-method figures equal to the analysis' (a resolved point)."""
    return {"v_out_dc_v": pt.v_out_cm, "f_low_hz": pt.f_low_hz, "f_low_max_hz": pt.f_low_hz,
            "f_low_is_bound": False, "passband_db": pt.passband_db, "gain_db": dict(pt.gain_db)}


def test_compare_op_refuses_an_unresolved_point(ctx):
    """The op method's comparison reads the analysis' g_pr_s, f_low_hz and gains: where
    they are null it refuses (a null is never read as a figure)."""
    pt = ctx.points[UNRESOLVED]
    with pytest.raises(acnet.AcnetError, match="resolves"):
        acnet.compare(perfect_op(ctx.points[RESOLVED]), pt, ctx.tol)


@pytest.mark.parametrize("pid", ["sf/cap_typ/27C", "tt/cap_typ/70C"])   # absolute / relative part governs
@pytest.mark.parametrize("side", [+1, -1])
def test_compare_op_just_past_each_tolerance_fails(ctx, side, pid):
    pt = ctx.points[pid]
    tol = ctx.tol
    i_tol = acnet.dc_current_tolerance(pt, tol)
    assert (i_tol == tol["i_abs_a"]) == (pid == "sf/cap_typ/27C")
    chk = dict(compare=acnet.compare, base=perfect_op)
    _just(ctx, pt, lambda b, k: b.update(v_out_dc_v=pt.v_out_cm + side * i_tol / pt.g_pr_s * k), "dc_current", **chk)
    _just(ctx, pt, lambda b, k: b.update(f_low_hz=pt.f_low_hz * (1 + side * tol["f_low_rel"] * k)), "f_low", **chk)
    _just(ctx, pt, lambda b, k: b.update(passband_db=pt.passband_db + side * tol["gain_db"] * k), "passband", **chk)
    for key in pt.gain_db:
        _just(ctx, pt, lambda b, k, key=key: b["gain_db"].update({key: pt.gain_db[key] + side * tol["gain_db"] * k}),
              f"gain_{key}Hz", **chk)


def test_compare_op_dc_current_figures_and_nan(ctx):
    pt = ctx.points["tt/cap_typ/70C"]
    b = perfect_op(pt)
    b["v_out_dc_v"] = pt.v_out_cm - 0.003
    r = acnet.compare(b, pt, ctx.tol)
    i_tol = ctx.tol["i_rel"] * abs(pt.i_dev_a)
    assert r["diff"]["i_err_a"] == pytest.approx(-0.003 * pt.g_pr_s, rel=1e-9, abs=0)
    assert r["dc_current"]["i_err_over_tol"] == pytest.approx(0.003 * pt.g_pr_s / i_tol, rel=1e-9)
    for k in ("f_low_hz", "v_out_dc_v"):
        b = perfect_op(pt)
        b[k] = float("nan")
        assert not acnet.compare(b, pt, ctx.tol)["pass"]
    b = {**perfect_op(pt), "f_low_hz": None, "f_low_max_hz": 1e-8, "f_low_is_bound": True}
    r = acnet.compare(b, pt, ctx.tol)
    assert not r["checks"]["f_low"] and not r["pass"]


def test_compare_runs(ctx):
    """The check run against the main run: equal passes; past a gmin_* tolerance fails; a
    bound in one run and a figure in the other fails; equal bounds pass."""
    tol = ctx.tol
    a = {"gmin": 1e-18, "feed_l_h": 1e30, "v_out_dc_v": 0.2, "f_low_hz": 1.0, "f_low_max_hz": 1.0,
         "f_low_is_bound": False, "passband_db": 26.0, "gain_db": {"5": 25.9}, "i_feed_a": {"X": 0.0, "RM0": 1e-17}}
    assert acnet.compare_runs(a, dict(a), tol)["pass"]
    for k, v in (("v_out_dc_v", 0.2 + tol["gmin_v_out_v"] * (1 + EPS)),
                 ("f_low_hz", 1.0 + tol["gmin_f_low_rel"] * (1 + EPS)),
                 ("passband_db", 26.0 + tol["gmin_gain_db"] * (1 + EPS)),
                 ("gain_db", {"5": 25.9 + tol["gmin_gain_db"] * (1 + EPS)})):
        assert not acnet.compare_runs(a, {**a, k: v}, tol)["pass"], k
    bnd = {"f_low_hz": None, "f_low_max_hz": 1e-8, "f_low_is_bound": True}
    assert not acnet.compare_runs(a, {**a, **bnd}, tol)["pass"]
    assert acnet.compare_runs({**a, **bnd}, {**a, **bnd}, tol)["pass"]
    r = acnet.compare_runs(a, {**a, "i_feed_a": {"X": 2e-18, "RM0": 1e-17}}, tol)
    assert r["diff"]["i_feed_max_abs_a"] == pytest.approx(2e-18, rel=1e-9, abs=0) and r["pass"]
    # the largest change of a feed's current, whichever feed it is at (here RM0, X moving less)
    r = acnet.compare_runs(a, {**a, "i_feed_a": {"X": 1e-18, "RM0": 1.3e-17}}, tol)
    assert r["diff"]["i_feed_max_abs_a"] == pytest.approx(3e-18, rel=1e-9, abs=0) and r["pass"]


# ----------------------------------------------------------- real ngspice runs, mutations

BASE = ("tt/cap_typ/70C", "ss/cap_wcs/0C")       # resolved (both methods) / a bound (feed only)


@pytest.mark.parametrize("pid", BASE)
def test_bench_agrees_with_fixture_and_check_run(ctx, tmp_path, pid):
    pt = ctx.points[pid]
    methods = acnet.methods_for(pt, ctx.settings)
    assert methods == (("feed", "op") if pt.f_low_resolved else ("feed",))
    res = acnet.run_point(pt, tmp_path, ctx.params, ctx.settings, ctx.vdd, tag="test_base", methods=methods)
    rec = judged(ctx, pid, res)
    assert rec["pass"] and rec["methods"] == list(methods), rec["checks"]
    s = ctx.settings
    g = rec["feed"]["check_run"]
    assert g["pass"] and g["gmin"] == [s["gmin"], s["gmin_check"]] and g["feed_l_h"] == [s["feed_l_h"],
                                                                                          s["feed_l_check_h"]], g
    if "op" in methods:
        g = rec["op"]["check_run"]
        assert g["pass"] and g["gmin"] == [s["gmin"], s["gmin_check"]] and g["feed_l_h"] == [None, None], g


@pytest.mark.parametrize("pid", ["tt/cap_typ/70C", "ff/cap_bcs/27C"])
def test_feed_agrees_with_op(ctx, tmp_path, pid):
    """Where both methods run, the network linearised at the analysis' operating point
    (feed) and at ngspice's own (op) must agree: f_low within 1 %, passband and spot gains
    within 0.01 dB (measured at these fixture points: f_low within 0.02 %, gains within
    0.001 dB)."""
    pt = ctx.points[pid]
    assert acnet.methods_for(pt, ctx.settings) == ("feed", "op")
    res = run(ctx, pid, "both", tmp_path, methods=("feed", "op"))
    a, b = res["feed"]["main"], res["op"]["main"]
    assert b["f_low_hz"] / a["f_low_hz"] - 1 == pytest.approx(0, abs=0.01)
    assert b["passband_db"] == pytest.approx(a["passband_db"], abs=0.01)
    for k in a["gain_db"]:
        assert b["gain_db"][k] == pytest.approx(a["gain_db"][k], abs=0.01), k


@pytest.mark.parametrize("pid,expect", [("tt/cap_typ/70C", {"f_low", "dc_current"}),
                                        ("ss/cap_typ/70C", {"dc_current"}),
                                        ("ss/cap_wcs/0C", set())])
def test_pseudo_resistor_width_doubled(ctx, tmp_path, pid, expect):
    """The chain's devices twice as wide (about half the resistance) in a copy deck, feed
    method. The feeds hold the nodes at the analysis' voltages, so the chain carries more
    current (not exactly twice: the PSP model's width dependence; 2.4 times at the
    fixture's tt/70C) and the feed at X supplies the difference, which fails the DC current
    check wherever |i_dev| is well over its tolerance (tt/70C, ss/70C); f_low rises
    (+159 % at tt/cap_typ/70C), which fails where the analysis resolves f_low. Where the
    analysis gives only a bound (0.74 Hz at ss/cap_wcs/0C, the bench's f_low about 0.01 Hz)
    and |i_dev| is below the current floor (1.8e-16 A), a factor 2 in R cannot be seen by
    these checks: the point passes, and the test says so."""
    rec = judged(ctx, pid, run(ctx, pid, "wx2", tmp_path, pres_w=2 * ctx.params["pres"]["w"]))
    bad = {k.split(".", 1)[1] for k, v in rec["checks"].items() if not v}
    if expect:
        assert expect <= bad and not rec["pass"], (rec["checks"], rec["feed"]["diff"])
    else:
        assert rec["pass"], (rec["checks"], rec["feed"]["diff"])
    if "f_low" in expect:
        assert rec["feed"]["diff"]["f_low_rel"] > 2 * ctx.tol["f_low_rel"]
    if "dc_current" in expect:
        # the feed at X supplies current of the leakage's sign (the chain carries more than it)
        i_x = rec["feed"]["dc_current"]["i_feed_a"]
        assert i_x * ctx.points[pid].i_dev_a > 0 and abs(i_x) > 2 * rec["feed"]["dc_current"]["i_tol_a"]


@pytest.mark.parametrize("pid", BASE)
def test_cf_doubled_fails(ctx, tmp_path, pid):
    """Cf twice as large in a copy deck: the passband falls by 6 dB and fails at every
    point, in both methods where both run."""
    methods = acnet.methods_for(ctx.points[pid], ctx.settings)
    rec = judged(ctx, pid, run(ctx, pid, "cfx2", tmp_path, methods=methods, nf=2))
    for m in methods:
        assert not rec[m]["checks"]["passband"] and not rec[m]["pass"], (m, rec[m]["diff"])
        assert rec[m]["diff"]["passband_db"] == pytest.approx(-20 * math.log10(2), abs=0.1)
    assert not rec["pass"]


SIGN_FLIP = ("tt/cap_typ/70C", "ss/cap_typ/27C", "ss/cap_typ/70C", "tt/cap_typ/27C", "fs/cap_typ/0C",
             "fs/cap_typ/27C")


def flip_expectation(ctx, pid):
    """'fail' where the flip's change of the current at X, 2 |i_dev|, is over twice the DC
    current tolerance; 'pass' where it is under half of it (the flip cannot be seen);
    None in between (undecided: the corners tested must not be)."""
    pt = ctx.points[pid]
    shift, tol = 2 * abs(pt.i_dev_a), acnet.dc_current_tolerance(pt, ctx.tol)
    return "fail" if shift > 2 * tol else "pass" if shift < tol / 2 else None


@pytest.mark.parametrize("pid", SIGN_FLIP)
def test_leakage_sign_flipped(ctx, tmp_path, pid):
    """The leakage injected with its sign flipped, feed method: the current the feed at X
    supplies moves by exactly 2 i_dev (the nodes are held, the chain's current does not
    change). Where 2 |i_dev| is over twice the DC current tolerance the point must fail
    on the DC current check; where it is under half of it the flip cannot be seen (i_dev
    below the current floor i_abs_a = 1e-15 A, the finest current the analysis resolves)
    and the point must still pass. The fixture's corners here hold both kinds (tt/27C,
    fs/0C, fs/27C: |i_dev| 4.7e-17, 2e-19 and 3e-19 A)."""
    pt = ctx.points[pid]
    want = flip_expectation(ctx, pid)
    assert want, f"{pid}: the fixture's corner is undecided (2 |i_dev| = {2 * abs(pt.i_dev_a):.3g} A)"
    rec = judged(ctx, pid, run(ctx, pid, "signflip", tmp_path, i_dev=-pt.i_dev_a))
    i_x = rec["feed"]["dc_current"]["i_feed_a"]
    assert i_x == pytest.approx(2 * pt.i_dev_a, abs=max(1e-17, 1e-3 * abs(pt.i_dev_a)))
    if want == "fail":
        assert not rec["checks"]["feed.dc_current"] and not rec["pass"], rec["feed"]["dc_current"]
    else:
        assert rec["pass"], f"{pid}: the sign should make no difference here: {rec['checks']}"


def test_leakage_sign_flipped_op_method(ctx, tmp_path):
    """The op method at a point where it runs: the flipped leakage moves the DC output,
    and i_err fails."""
    pid = "tt/cap_typ/70C"
    pt = ctx.points[pid]
    assert flip_expectation(ctx, pid) == "fail"
    rec = judged(ctx, pid, run(ctx, pid, "signflip_op", tmp_path, methods=("op",), i_dev=-pt.i_dev_a))
    assert not rec["op"]["checks"]["dc_current"] and not rec["pass"], rec["op"]["dc_current"]


def test_sign_flip_corners_cover_both_kinds(ctx):
    kinds = {p: flip_expectation(ctx, p) for p in SIGN_FLIP}
    assert set(kinds.values()) == {"fail", "pass"}, kinds


def test_reference_at_v_x(ctx, tmp_path):
    """Op method, ground at v_x (the bench) against ground at VSS (the block's netlist):
    where the pseudo-resistor's conductance is largest (ff/70C) both converge and agree
    within the DC current tolerance; at tt/27C the VSS reference needs ngspice's last op
    fallback or misses the DC output, while the bench's reference lands within 0.01 mV.
    The feed method holds every node and agrees in both references (f_low within 0.1 %)."""
    pid = "ff/cap_typ/70C"
    pt = ctx.points[pid]
    a = run(ctx, pid, "ref_vx", tmp_path, methods=("op", "feed"))
    b = run(ctx, pid, "ref_vss", tmp_path, methods=("op", "feed"), ground_at_v_x=False)
    ao, bo = a["op"]["main"], b["op"]["main"]
    assert pt.g_pr_s * abs(ao["v_out_dc_v"] - bo["v_out_dc_v"]) <= acnet.dc_current_tolerance(pt, ctx.tol)
    assert bo["f_low_hz"] / ao["f_low_hz"] - 1 == pytest.approx(0, abs=0.01)
    assert b["feed"]["main"]["f_low_hz"] / a["feed"]["main"]["f_low_hz"] - 1 == pytest.approx(0, abs=0.001)
    pid = "tt/cap_typ/27C"
    pt = ctx.points[pid]
    a = run(ctx, pid, "ref_vx", tmp_path, methods=("op",))["op"]["main"]
    assert abs(a["v_out_dc_v"] - pt.v_out_cm) <= 1e-5
    try:
        b = run(ctx, pid, "ref_vss", tmp_path, methods=("op",), ground_at_v_x=False)["op"]["main"]
    except acnet.AcnetError as e:
        assert "fallback" in str(e)
    else:
        # tt/27C's conductance is below the analysis' resolution: judged with the fit's figure
        g = corner(fixture_data(), "tt/27C")["op"]["g_pr_fit_s"]
        assert g * abs(b["v_out_dc_v"] - pt.v_out_cm) > acnet.dc_current_tolerance(pt, ctx.tol)


# ---------------------------------------------------------------------------- corner set


def test_fixture_has_the_spec_corners(ctx):
    assert len(ctx.points) == len(ctx.spec.mos) * 3 * len(ctx.spec.cap) == 45
    mt, caps = acnet.expected_corners(ctx.spec)
    assert {(p.mos, p.temp_c) for p in ctx.points.values()} == mt
    assert {27.0, 0.0, 70.0} == {t for _, t in mt}


R, U = "tt/70C", "tt/0C"      # a corner the fixture resolves, one it bounds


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
        g = corner(d, R)["cap"]["cap_typ"]["gain_db"]
        g["50"] = g.pop("5")

    def range_key(d):
        g = corner(d, U)["cap"]["cap_typ"]["gain_range_db"]
        g["50"] = g.pop("5")

    def id_wrong(d):
        d["corners"][0]["id"] = "tt/28C"

    def field_missing(d):
        d["corners"][2]["op"].pop("i_dev_a")

    def not_finite(d):
        d["corners"][2]["op"]["v_x"] = float("nan")

    def g_negative(d):
        corner(d, R)["op"]["g_pr_s"] = -1e-15

    def g_null_resolved(d):
        corner(d, R)["op"]["g_pr_s"] = None

    def g_number_unresolved(d):
        corner(d, U)["op"]["g_pr_s"] = 1e-14

    def g_zero_unresolved(d):
        corner(d, U)["op"]["g_pr_s"] = 0.0

    def resolved_text(d):
        corner(d, R)["op"]["g_pr_resolved"] = "yes"

    def resolved_missing(d):
        corner(d, U)["op"].pop("g_pr_resolved")

    def g_max_missing(d):
        corner(d, U)["op"].pop("g_pr_max_s")

    def g_max_null(d):
        corner(d, U)["op"]["g_pr_max_s"] = None

    def g_max_not_g(d):
        corner(d, R)["op"]["g_pr_max_s"] *= 2

    def g_max_not_resolution(d):
        corner(d, U)["op"]["g_pr_max_s"] *= 2

    def r_null_resolved(d):
        corner(d, R)["op"]["r_pr_ohm"] = None

    def r_min_wrong(d):
        corner(d, U)["op"]["r_pr_min_ohm"] *= 3

    def f_low_null_resolved(d):
        corner(d, R)["cap"]["cap_bcs"]["f_low_hz"] = None

    def f_low_number_unresolved(d):
        c = corner(d, U)["cap"]["cap_bcs"]
        c["f_low_hz"] = c["f_low_max_hz"]

    def f_low_resolved_differs(d):
        corner(d, U)["cap"]["cap_bcs"]["f_low_resolved"] = True

    def f_low_max_missing(d):
        corner(d, U)["cap"]["cap_typ"].pop("f_low_max_hz")

    def f_low_max_not_f_low(d):
        corner(d, R)["cap"]["cap_typ"]["f_low_max_hz"] *= 1.5

    def f_low_max_garbled(d):
        corner(d, U)["cap"]["cap_typ"]["f_low_max_hz"] = "0.8"

    def gain_null_resolved(d):
        corner(d, R)["cap"]["cap_typ"]["gain_db"]["0.5"] = None

    def gain_number_unresolved(d):
        corner(d, U)["cap"]["cap_typ"]["gain_db"]["0.5"] = 26.0

    def range_lo_above_hi(d):
        r = corner(d, U)["cap"]["cap_typ"]["gain_range_db"]["0.5"]
        r[0], r[1] = r[1] + 1.0, r[1]

    def range_not_pair(d):
        corner(d, U)["cap"]["cap_typ"]["gain_range_db"]["5"] = [25.9]

    def range_null(d):
        corner(d, U)["cap"]["cap_typ"]["gain_range_db"]["5"] = [None, 26.0]

    def range_not_gain(d):
        corner(d, R)["cap"]["cap_typ"]["gain_range_db"]["5"][0] -= 1.0

    def range_hi_not_passband(d):
        corner(d, U)["cap"]["cap_typ"]["gain_range_db"]["5"][1] += 0.5

    def range_missing(d):
        corner(d, U)["cap"]["cap_typ"].pop("gain_range_db")

    def passband_wrong(d):
        corner(d, U)["cap"]["cap_typ"]["passband_db"] += 1.0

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

    return [drop, extra, dup, temp, mos, cap_missing, cap_extra, gain_key, range_key, id_wrong, field_missing,
            not_finite, g_negative, g_null_resolved, g_number_unresolved, g_zero_unresolved, resolved_text,
            resolved_missing, g_max_missing, g_max_null, g_max_not_g, g_max_not_resolution, r_null_resolved,
            r_min_wrong, f_low_null_resolved, f_low_number_unresolved, f_low_resolved_differs, f_low_max_missing,
            f_low_max_not_f_low, f_low_max_garbled, gain_null_resolved, gain_number_unresolved, range_lo_above_hi,
            range_not_pair, range_null, range_not_gain, range_hi_not_passband, range_missing, passband_wrong,
            pr_nodes_missing, pr_nodes_wrong, no_pseudo_resistor, exists_text, no_corners, no_commit]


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


# ------------------------------------------------------------------- worst over points


# two magnitudes whose difference lies above 1e-9 of the smaller and within 1e-9 of the
# larger (found by search; exact decimal forms of the doubles)
SAME_A, SAME_B = 0.00019598783855645928, 0.00019598783875244711


@pytest.mark.parametrize("order", [+1, -1])
def test_same_is_relative_to_the_larger_magnitude(order):
    """The analysis file's consistency checks take two figures as the same within 1e-9 of
    the larger magnitude: a pair just inside that but past 1e-9 of the smaller is the same,
    in both orders; a pair 2e-9 apart is not."""
    a, b = (SAME_A, SAME_B)[::order]
    assert abs(a - b) > 1e-9 * min(abs(a), abs(b)) and abs(a - b) <= 1e-9 * max(abs(a), abs(b))
    assert acnet._same(a, b)
    assert not acnet._same(*(1.0, 1.0 + 2e-9)[::order])


@pytest.mark.parametrize("order", [+1, -1])
def test_highest_and_largest_both_orders(order):
    items = [("a", 0.3), ("b", 3.0), ("c", -5.0)][::order]
    assert acnet.highest(dict(items)) == ("b", 3.0)          # the greatest, not the least
    assert acnet.largest_abs(dict(items)) == ("c", -5.0)     # farthest from zero, sign kept
    with pytest.raises(acnet.AcnetError):
        acnet.highest({})


def _rec(pid, resolved, fa, fb, ix, node, ino, rx, rn, f_rel, over, gains, pb, peak, op=None):
    """A point record with just what :func:`acnet.summary` reads."""
    fe = {"bench": {"f_low_max_hz": fb, "f_low_is_bound": False, "peak_db": peak},
          "dc_current": {"i_feed_a": ix, "i_over_tol": rx},
          "chain_nodes": {"worst_deck_node": node, "i_feed_a": ino, "i_over_tol": rn},
          "f_low": ({"case": "resolved", "rel_diff": f_rel} if resolved else
                    {"case": "bound", "rel_diff": 0.0, "bench_over_bound": over}),
          "diff": {"passband_db": pb, "gain_db": gains}}
    r = {"id": pid, "analysis": {"f_low_max_hz": fa, "f_low_resolved": resolved}, "feed": fe}
    if op:
        r["op"] = {"dc_current": {"i_err_over_tol": op[0]}, "diff": {"f_low_rel": op[1], "passband_db": 0.0,
                                                                     "gain_db": {"5": op[2]}, "v_out_dc_v": op[3]}}
    return r


def _summary_records():
    # A: unresolved (bound 0.8 Hz, the analysis' highest, a bound), the largest peaking and
    #    ratio; B: resolved, the bench's highest f_low, the largest X current, op method;
    # C: unresolved, small everything; D: resolved with op, the largest |f_low| difference
    return [
        _rec("A", False, 0.8, 0.3, 3e-17, "RM0", -4e-16, 0.9, 0.1, None, 0.4, {"5": 0.0}, 0.001, 0.37),
        _rec("B", True, 0.6, 0.61, 2e-16, "RJ1", 1e-17, 0.05, 0.3, 0.01, None, {"5": -0.02}, -0.002, 0.16,
             op=(0.2, 0.012, 0.19, -3e-4)),
        _rec("C", False, 0.7, 0.01, 1e-18, "RM1", 2e-18, 0.01, 0.02, None, 0.01, {"5": 0.0}, 0.0, 0.02),
        _rec("D", True, 0.5, 0.49, -5e-18, "RM2", 3e-18, 0.02, 0.01, -0.03, None, {"5": 0.003}, 0.0, 0.1,
             op=(0.3, -0.06, -0.01, 1e-5)),
    ]


@pytest.mark.parametrize("order", [+1, -1])
def test_summary_worst_values_both_orders(order):
    """Each worst value on unequal inputs, in both orders: taking the least (or the
    smallest |value|) instead would pick another point."""
    s = acnet.summary(_summary_records()[::order])
    assert s["f_low_highest_bench_hz"] == {"at": "B", "value": 0.61, "is_bound": False}
    assert s["f_low_highest_analysis_hz"] == {"at": "A", "value": 0.8, "is_bound": True}
    assert s["i_feed_x_largest_a"] == {"at": "B", "value": 2e-16}
    assert s["i_feed_nodes_largest_a"] == {"at": "A RM0", "value": -4e-16}
    # the least margin is the highest ratio, not the largest current
    assert s["i_over_tol_highest"] == {"at": "A feed X", "value": 0.9}
    # over resolved points only (both methods), sign kept
    assert s["f_low_rel_diff_largest"] == {"at": "D op", "value": -0.06}
    assert s["f_low_over_bound_highest"] == {"at": "A", "value": 0.4}
    assert s["gain_diff_largest_db"] == {"at": "B op 5 Hz", "value": 0.19}
    assert s["peak_db_highest"] == {"at": "A", "value": 0.37}
    assert s["v_out_dc_diff_largest_v"] == {"at": "B", "value": -3e-4}


def test_summary_without_op_or_bounds():
    recs = [r for r in _summary_records() if r["id"] in ("A", "C")]
    for r in recs:
        r.pop("op", None)
    s = acnet.summary(recs)
    assert s["v_out_dc_diff_largest_v"] is None and s["f_low_rel_diff_largest"] is None
    assert s["f_low_over_bound_highest"] == {"at": "A", "value": 0.4}


# ------------------------------------------------------------------------------ command


def test_settings_checked(tmp_path):
    text = (ROOT / "benches" / "acnet.yaml").read_text()
    p = tmp_path / "s.yaml"

    def bad(old, new, match=None):
        assert old in text, old
        p.write_text(text.replace(old, new))
        with pytest.raises(acnet.AcnetError, match=match):
            acnet.load_settings(p)

    bad("gmin_check: 1.0e-20", "gmin_check: 1.0e-18")
    bad("fmin_hz: 1.0e-9", "fmin_hz: 1.0e+5")                     # grid narrower than its margins
    bad("i_rel: 0.04", "i_rel: 1.0", "i_rel")                     # a missing leakage would pass
    bad("  i_abs_a: 1.0e-15\n", "", "i_abs_a")                    # a tolerance missing
    bad("feed_l_check_h: 1.0e+32", "feed_l_check_h: 1.0e+30", "feed_l_check_h")
    bad("feed_l_h: 1.0e+30\n", "", "feed_l_h")
    bad("feed_l_h: 1.0e+30", "feed_l_h: 1.0e+20", "not an open")  # 1.6e-12 S at 1e-9 Hz, over gmin
    bad("feed_l_check_h: 1.0e+32", "feed_l_check_h: 1.0e+27", "not an open")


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


def _cli(tmp_path, lf, name):
    # the fixture's network has one pair: the design's sizes with pres.pairs = 1
    params = yaml.safe_load((ROOT / "design" / "params.yaml").read_text(encoding="utf-8"))
    params["pres"]["pairs"] = 1
    (tmp_path / "params.yaml").write_text(yaml.safe_dump(params), encoding="utf-8")
    out = tmp_path / f"{name}.json"
    rc = acnet.main(["--spec", str(SPEC), "--lowfreq", str(lf), "--out", str(out), "--jobs", "2",
                     "--run-root", str(tmp_path / f"runs_{name}"), "--params", str(tmp_path / "params.yaml")])
    return rc, json.loads(out.read_text())


def test_cli_all_points_decided_and_one_failing(tmp_path, capsys):
    """All 45 points of the fixture: every point runs the feed method (the op method
    besides where the analysis resolves f_low >= check_min_f_low_hz), none is left
    undecided, each passes, exit 0. Then with the analysis' f_low of one resolved point
    doubled: exit 1, exactly that point fails (on f_low, in both methods), the file says so."""
    rc, data = _cli(tmp_path, FIXTURE, "all")
    text = capsys.readouterr()
    assert rc == 0, data["failed"]
    assert data["pass"] is True and data["n_points"] == 45 and data["failed"] == []
    assert data["n_not_decided"] == 0 and data["not_decided"] == []
    assert "NOT DECIDED" not in text.out + text.err
    assert text.out.strip().splitlines()[-1].startswith("acnet: 45 of 45 points pass, 0 fail; wrote ")
    unresolved = [p for p in data["points"] if not p["analysis"]["f_low_resolved"]]
    assert unresolved and all(p["feed"]["f_low"]["case"] == "bound" and p["pass"] is True for p in unresolved)
    for p in data["points"]:
        assert p["pass"] is True and "feed" in p["methods"] and p["error"] is None, p["id"]
        assert p["feed"]["check_run"]["pass"] and ("op" not in p or p["op"]["check_run"]["pass"]), p["id"]
        assert p["feed"]["dc_current"]["i_over_tol"] <= 1 and p["feed"]["chain_nodes"]["i_over_tol"] <= 1
    assert data["n_op_method"] == sum("op" in p["methods"] for p in data["points"]) > 0
    assert data["summary"]["i_over_tol_highest"]["value"] <= 1
    assert data["commit"] and data["command"] and data["wall_s"] > 0

    d = fixture_data()
    c = corner(d, "sf/27C")
    assert c["op"]["g_pr_resolved"]
    c["cap"]["cap_bcs"]["f_low_hz"] *= 2
    c["cap"]["cap_bcs"]["f_low_max_hz"] *= 2
    lf = tmp_path / "lowfreq.json"
    lf.write_text(json.dumps(d), encoding="utf-8")
    rc, data = _cli(tmp_path, lf, "one")
    assert rc == 1
    assert data["failed"] == ["sf/cap_bcs/27C"] and data["n_points"] == 45 and not data["pass"]
    bad = next(p for p in data["points"] if p["id"] == "sf/cap_bcs/27C")
    assert bad["checks"]["feed.f_low"] is False and bad["checks"]["op.f_low"] is False
    assert bad["checks"]["feed.dc_current"] is True and bad["checks"]["feed.chain_nodes"] is True
    assert capsys.readouterr().out.strip().splitlines()[-1].startswith("acnet: 44 of 45 points pass, 1 fail; ")
