"""The low-frequency analysis' self-checks of every point (iftrip/lowfreq.py):

(a) balance_check: at the solved voltage the devices' summed current (operating-point deck),
    the drawn diode's and the chain's must add up to zero within the bound of the root's
    linear interpolation on the sweep grid plus the table's current floor;
(b) device_check: each device's current and their sum in the analysis' table against an
    operating point of each device alone (benches/templates/lowfreq_devop.sp.j2), within
    devcheck_rel of the independent figure or the floor, whichever is larger.

Each decision is tested with planted records just inside and just outside its limit on both
sides, with the planted factors 0.5, 1.5 and 2 on the devices' sum, with one failing corner
among passing ones, and with garbled or missing inputs, which must fail. The independent run
is tested on the block's own netlist against the main job's result file (missing: the test
fails).
"""
from __future__ import annotations

import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from iftrip import kit
from iftrip import lowfreq as L

ROOT = Path(__file__).resolve().parents[1]
RESULT = ROOT / "build" / "lowfreq" / "lowfreq.json"
NETLIST = ROOT / "build" / "netlist" / "iftrip_amp.spice"
VDD = 0.5
FLOOR = 1e-15
V = L.grid(-0.2, 0.6, 0.0025)


# ------------------------------------------------------------ planted records

def _record(i_sum_op=None, curv=0.0, v_star=0.2215, on_node=False, diode=0.0, cid="tt/27C"):
    """A corner record with a stable root at ``v_star`` (off the grid): the chain's current
    i_pr = 2e-13 - 1e-11 (v - v_star), the devices' summed current -2e-13 + curv (v - v_star)^2
    + 0.0 slope, and (``on_node``) a drawn diode of constant current ``diode`` (taken off the
    chain's offset so that the root stays). ``i_sum_op``: the operating-point deck's summed
    current at v_star (default: the curve's value there, a balance)."""
    i_dev = -2e-13 + curv * (V - v_star) ** 2
    i_pr = 2e-13 - diode - 1e-11 * (V - v_star)
    i_d = np.full_like(V, diode)
    total = i_dev + i_pr + (i_d if on_node else 0.0)
    op = L.operating_point(V, total, VDD, 0.1, 0.3)
    vx = op["v_x"]
    i_pr_op = 2e-13 - diode - 1e-11 * (vx - v_star)
    devs = [dict(name="XA1", i_a=-3e-13, i_table_a=-3e-13, bias={"A_N1": 0.1}),
            dict(name="XB2", i_a=1e-13, i_table_a=1e-13, bias={"A_N2": 0.4})]
    return dict(id=cid, mos=cid.split("/")[0], temp_c=float(cid.split("/")[1][:-1]), options="gmin=1e-16",
                op=dict(op, i_dev_sum_a=(-2e-13 + curv * (vx - v_star) ** 2) if i_sum_op is None else i_sum_op,
                        i_pr_a=i_pr_op, i_floor_a=FLOOR),
                curve=dict(v_x=V.tolist(), i_dev_a=i_dev.tolist(), i_pr_a=i_pr.tolist()),
                antenna_diode=dict(on_node=on_node, i_at_op_a=diode, i_a=i_d.tolist()),
                devices=devs)


# ------------------------------------------------------------ the interpolation bound

def test_interp_error_bound_is_twice_the_chord_error_of_a_parabola():
    """For f = a v^2 the chord's largest error between grid points h apart is a h^2/4 (at
    the middle): the bound is twice that (the stated margin) anywhere on the grid, and
    zero on a straight line."""
    a, h = 3e-10, 0.0025
    f = a * V ** 2
    for x in (0.2215, 0.22125, 0.0011, 0.4999):
        assert L.interp_error_bound(V, f, x) == pytest.approx(a * h * h / 2, rel=1e-6)
        true_err = abs(np.interp(x, V, f) - a * x * x)
        assert true_err <= L.interp_error_bound(V, f, x)
    assert L.interp_error_bound(V, 1e-12 * V, 0.2215) == pytest.approx(0.0, abs=1e-25)
    with pytest.raises(L.LowFreqError):
        L.interp_error_bound(V, f, 0.61)


def test_interp_error_bound_holds_a_models_step_inside_the_interval():
    """A current that steps by J between two grid points: the second differences on both
    sides hold the step, and the bound is J/4, above the chord's error wherever the chord's
    root lies in the interval's first quarter. (The kit's dantenna model steps by 1.46e-11 A
    between 0.0700 and 0.0725 V at ss/0C, in the DC sweep of iftrip.lowfreq --only ss/0C
    with a layout sidecar listing diodes on XP and XN, as test_lowfreq.py's antenna-diode
    test runs it, commit b13e569 with these checks added; the root fell in that interval.)"""
    J, vs = 1.5e-11, 0.07124
    f = np.where(V > vs, -J, 0.0) + 1.4e-12
    x = 0.07 + 0.0025 * 1.4e-12 / J                      # the chord's root
    b = L.interp_error_bound(V, f, x)
    assert b == pytest.approx(J / 4, rel=1e-9)
    assert abs(1.4e-12) <= b                               # the curve's value at x, off the chord's zero


# ------------------------------------------------------------ (a) the balance

def test_balance_of_a_consistent_record_passes():
    b = L.balance_check(_record(), VDD)
    assert b["passed"] and b["root"] and abs(b["residual_a"]) < 1e-17
    assert b["tol_a"] == pytest.approx(FLOOR, rel=1e-6)       # a straight chain, constant sum: no bound
    assert b["message"] == ""


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("k, ok", [(0.99, True), (1.01, False)])
def test_balance_just_inside_and_just_outside_the_tolerance(sign, k, ok):
    """The operating-point deck's sum off the balance by 0.99 and 1.01 times the tolerance,
    in both directions, on a curved sum (the tolerance then holds the interpolation bound)."""
    base = _record(curv=4e-10)
    b0 = L.balance_check(base, VDD)
    tol = b0["tol_a"]
    assert tol > FLOOR * 1.001                                  # the bound is part of it
    # the base record's own residual (the chord's error at the root) taken off
    r = _record(curv=4e-10, i_sum_op=base["op"]["i_dev_sum_a"] - b0["residual_a"] + sign * k * tol)
    b = L.balance_check(r, VDD)
    assert b["passed"] is ok, b
    assert (BAL in b["message"]) is (not ok)


BAL = "operating-point balance:"


@pytest.mark.parametrize("factor", [0.5, 1.5, 2.0, 0.9, 1.1])
def test_balance_fails_on_a_factor_on_the_devices_sum(factor):
    """The devices' summed current in the sweep scaled by a factor before the root is solved
    (the planted fault): the operating-point deck's own sum no longer balances the chain."""
    r = _record()
    true_sum = np.array(r["curve"]["i_dev_a"])
    r2 = copy.deepcopy(r)
    total = factor * true_sum + np.array(r["curve"]["i_pr_a"])
    op = L.operating_point(V, total, VDD, 0.1, 0.3)
    vx = op["v_x"]
    r2["curve"]["i_dev_a"] = (factor * true_sum).tolist()
    r2["op"].update(op, i_pr_a=float(np.interp(vx, V, r["curve"]["i_pr_a"])),
                    i_dev_sum_a=float(np.interp(vx, V, true_sum)))
    b = L.balance_check(r2, VDD)
    assert not b["passed"] and abs(b["residual_a"]) == pytest.approx(abs(1 - factor) * 2e-13, rel=1e-3)


def test_balance_counts_a_drawn_diode():
    """A diode drawn on the node is part of the balance: the record balances with it; the
    same numbers without it off by its current fail."""
    r = _record(on_node=True, diode=5e-14)
    assert L.balance_check(r, VDD)["passed"]
    r["antenna_diode"]["on_node"] = False
    assert not L.balance_check(r, VDD)["passed"]


@pytest.mark.parametrize("rail, sign_ok", [(VDD, True), (VDD, False), (0.0, True), (0.0, False)])
def test_balance_without_a_root_needs_the_rails_sign_and_the_sweeps_figure(rail, sign_ok):
    """No stable root: the node runs to a rail. The current there must drive the node to that
    rail (positive at VDD, negative at 0) and agree with the sweep's figure there."""
    up = rail == VDD
    i_dev = np.full_like(V, (3e-13 if up else -3e-13) * (1 if sign_ok else -1))
    r = _record()
    r["curve"]["i_dev_a"] = i_dev.tolist()
    r["curve"]["i_pr_a"] = np.zeros_like(V).tolist()
    r["op"].update(exists=False, in_range=False, v_x=rail, i_pr_a=0.0, i_dev_sum_a=float(i_dev[0]))
    b = L.balance_check(r, VDD)
    assert b["passed"] is sign_ok and not b["root"]
    r["op"]["i_dev_sum_a"] = float(i_dev[0]) * 0.5             # the deck disagrees with the sweep
    assert not L.balance_check(r, VDD)["passed"]


@pytest.mark.parametrize("damage", ["no-op-sum", "nan-sum", "short-curve", "nan-curve", "no-floor",
                                    "zero-floor", "exists-str", "no-curve"])
def test_balance_of_a_garbled_record_fails(damage):
    r = _record()
    if damage == "no-op-sum":
        del r["op"]["i_dev_sum_a"]
    elif damage == "nan-sum":
        r["op"]["i_dev_sum_a"] = float("nan")
    elif damage == "short-curve":
        r["curve"]["i_pr_a"] = r["curve"]["i_pr_a"][:-1]
    elif damage == "nan-curve":
        r["curve"]["i_dev_a"][10] = float("nan")
    elif damage == "no-floor":
        del r["op"]["i_floor_a"]
    elif damage == "zero-floor":
        r["op"]["i_floor_a"] = 0.0
    elif damage == "exists-str":
        r["op"]["exists"] = "yes"
    elif damage == "no-curve":
        del r["curve"]
    with pytest.raises(L.LowFreqError):
        L.balance_check(r, VDD)


# ------------------------------------------------------------ (b) the independent check

IND = {"XA1": -3e-13, "XB2": 1e-13}


def test_device_check_of_an_agreeing_table_passes():
    d = L.device_check(_record(), IND, 0.1, 1)
    assert d["passed"] and d["message"] == ""
    assert set(d["items"]) == {"XA1", "XB2", "sum"}
    assert d["items"]["sum"]["sweep"]["independent_a"] == pytest.approx(-2e-13)


@pytest.mark.parametrize("where", ["i_a", "i_table_a"])
@pytest.mark.parametrize("k, ok", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_device_check_relative_limit_on_both_sides(where, k, ok):
    """One device's table current (the operating-point deck's or the sweep's) 9.9 % and
    10.1 % above and below the independent figure."""
    r = _record()
    r["devices"][0][where] = k * IND["XA1"]
    d = L.device_check(r, IND, 0.1, 1)
    assert d["passed"] is ok
    assert d["items"]["XA1"]["op_deck" if where == "i_a" else "sweep"]["passed"] is ok
    if not ok:
        assert "XA1" in d["message"]


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("k, ok", [(0.99, True), (1.01, False)])
def test_device_check_floor_on_a_small_device(sign, k, ok):
    """A device whose current is below the floor over the relative tolerance: its limit is
    the floor (1e-15 A), in both directions."""
    ind = dict(IND, XB2=2e-15)
    r = _record()
    r["devices"][1]["i_a"] = r["devices"][1]["i_table_a"] = 2e-15 + sign * k * FLOOR
    d = L.device_check(r, ind, 0.1, 1)
    assert d["items"]["XB2"]["op_deck"]["tol_a"] == FLOOR
    assert d["items"]["XB2"]["op_deck"]["passed"] is ok
    assert d["items"]["XB2"]["sweep"]["passed"] is ok


@pytest.mark.parametrize("floors, k, ok", [(3, 2.97, True), (3, 3.03, False), (1, 1.01, False)])
def test_device_check_floor_is_the_set_multiple_of_the_table_floor(floors, k, ok):
    """The absolute limit is devcheck_floors times op.i_floor_a: a 2e-15 A device off by
    2.97 and 3.03 floors at three floors, and by 1.01 floors at one."""
    ind = dict(IND, XB2=2e-15)
    r = _record()
    r["devices"][1]["i_a"] = 2e-15 + k * FLOOR
    d = L.device_check(r, ind, 0.1, floors)
    assert d["items"]["XB2"]["op_deck"]["tol_a"] == pytest.approx(floors * FLOOR, rel=1e-12)
    assert d["items"]["XB2"]["op_deck"]["passed"] is ok


@pytest.mark.parametrize("factor", [0.5, 1.5, 2.0])
@pytest.mark.parametrize("which", ["curve", "deck"])
def test_device_check_fails_on_a_factor_on_the_sum(factor, which):
    """The summed curve the root is solved from (or the deck's sum) scaled, each device
    left as it is: the sum's comparison fails."""
    r = _record()
    if which == "curve":
        r["curve"]["i_dev_a"] = (factor * np.array(r["curve"]["i_dev_a"])).tolist()
    else:
        r["op"]["i_dev_sum_a"] *= factor
    d = L.device_check(r, IND, 0.1, 1)
    assert not d["passed"] and not d["items"]["sum"]["sweep" if which == "curve" else "op_deck"]["passed"]
    assert d["items"]["XA1"]["sweep"]["passed"] and d["items"]["XB2"]["op_deck"]["passed"]


def test_device_check_fails_on_a_halved_table_the_balance_does_not_see():
    """Every device's current halved wherever the analysis has it (sweep and deck, so the sum
    too): consistent with itself, so the balance holds, and only the independent check fails."""
    r = _record()
    r2 = copy.deepcopy(r)
    for d in r2["devices"]:
        d["i_a"] *= 0.5
        d["i_table_a"] *= 0.5
    half = 0.5 * np.array(r["curve"]["i_dev_a"])
    total = half + np.array(r["curve"]["i_pr_a"])
    op = L.operating_point(V, total, VDD, 0.1, 0.3)
    r2["curve"]["i_dev_a"] = half.tolist()
    r2["op"].update(op, i_pr_a=float(np.interp(op["v_x"], V, r["curve"]["i_pr_a"])),
                    i_dev_sum_a=float(np.interp(op["v_x"], V, half)))
    assert L.balance_check(r2, VDD)["passed"]
    d = L.device_check(r2, IND, 0.1, 1)
    assert not d["passed"]
    assert all(not p[s]["passed"] for p in d["items"].values() for s in ("sweep", "op_deck"))


@pytest.mark.parametrize("damage", ["missing-device", "extra-device", "nan-independent", "no-table",
                                    "nan-table", "no-curve", "bad-rel", "bad-floors", "no-floor"])
def test_device_check_of_garbled_inputs_fails(damage):
    r, ind, rel, floors = _record(), dict(IND), 0.1, 1
    if damage == "missing-device":
        del ind["XB2"]
    elif damage == "extra-device":
        ind["XC3"] = 1e-14
    elif damage == "nan-independent":
        ind["XA1"] = float("nan")
    elif damage == "no-table":
        del r["devices"][0]["i_table_a"]
    elif damage == "nan-table":
        r["devices"][1]["i_a"] = float("inf")
    elif damage == "no-curve":
        del r["curve"]["i_dev_a"]
    elif damage == "bad-rel":
        rel = 0.0
    elif damage == "bad-floors":
        floors = 0.5
    elif damage == "no-floor":
        del r["op"]["i_floor_a"]
    with pytest.raises(L.LowFreqError):
        L.device_check(r, ind, rel, floors)


# ------------------------------------------------------------ biases stated and used

class _Dev:
    def __init__(self, name, nets, kind="nmos", w=0.3, l=8.0, m=1):
        self.name, self.nets, self.kind, self.w_um, self.l_um, self.m = name, tuple(nets), kind, w, l, m


LEAK = [_Dev("XA1", ("N1", "XP", "VSS", "VSS")), _Dev("XB2", ("OUTP", "XP", "N2", "VDD"), "pmos")]
AVG = {"XA.N1": 0.1, "OUTP": 0.18, "XA.N2": 0.4}


def test_device_bias_from_the_netlist_and_the_probe():
    b = L.device_bias(LEAK, AVG, VDD)
    assert b == {"XA1": {"N1": 0.1, "VSS": 0.0}, "XB2": {"OUTP": 0.18, "N2": 0.4, "VDD": VDD}}
    with pytest.raises(L.LowFreqError):
        L.device_bias(LEAK, {"XA.N1": 0.1, "OUTP": 0.18}, VDD)


def test_stated_bias_must_be_the_probes_average():
    r = _record()
    r["devices"] = [dict(name="XA1", bias={"A_N1": 0.1}), dict(name="XB2", bias={"A_OUTP": 0.18, "A_N2": 0.4})]
    b = L.device_bias(LEAK, AVG, VDD)
    L.stated_bias_matches(r, b)
    for bad in ({"A_N1": 0.1 + 2e-9}, {"A_N1": 0.1, "A_N9": 0.3}, {}):
        r2 = copy.deepcopy(r)
        r2["devices"][0]["bias"] = bad
        with pytest.raises(L.LowFreqError):
            L.stated_bias_matches(r2, b)
    r2 = copy.deepcopy(r)
    del r2["devices"][1]
    with pytest.raises(L.LowFreqError, match="not the netlist's devices"):
        L.stated_bias_matches(r2, b)


# ------------------------------------------------------------ aggregation over corners

def _checked(cid, balance_ok=True, independent_ok=True):
    return dict(id=cid, options="gmin=1e-16",
                checks=dict(balance=dict(passed=balance_ok, message="" if balance_ok else f"{BAL} x"),
                            independent=dict(passed=independent_ok, message="" if independent_ok else "ind x")))


@pytest.mark.parametrize("bad", [0, 1, 2])
def test_check_failures_name_the_one_failing_corner(bad):
    ids = ["tt/27C", "ss/0C", "ff/70C"]
    recs = [_checked(c, balance_ok=(i != bad)) for i, c in enumerate(ids)]
    out = L.check_failures(recs)
    assert [f["corner"] for f in out] == [f"{ids[bad]} (gmin=1e-16)"] and out[0]["error"].startswith(BAL)
    recs = [_checked(c, independent_ok=(i != bad)) for i, c in enumerate(ids)]
    assert [f["corner"] for f in L.check_failures(recs)] == [f"{ids[bad]} (gmin=1e-16)"]
    assert L.check_failures([_checked(c) for c in ids]) == []


@pytest.mark.parametrize("damage", ["none", "no-balance", "passed-none", "passed-str"])
def test_check_failures_of_missing_or_undecided_checks_fail(damage):
    r = _checked("tt/27C")
    if damage == "none":
        del r["checks"]
    elif damage == "no-balance":
        del r["checks"]["balance"]
    elif damage == "passed-none":
        r["checks"]["independent"]["passed"] = None
    else:
        r["checks"]["balance"]["passed"] = "True"
    assert [f["corner"] for f in L.check_failures([r, _checked("ss/0C")])] == ["tt/27C (gmin=1e-16)"]


def test_command_fails_on_a_check_failure_and_leaves_no_file(tmp_path, monkeypatch, capsys):
    out = tmp_path / "lowfreq.json"

    def fake_run(*a, **k):
        return dict(failures=[dict(corner="sf/27C (gmin=1e-16)", error=f"{BAL} at V_x ...")])
    monkeypatch.setattr(L, "run", fake_run)
    assert L.main(["--netlist", "x.spice", "--out", str(out)]) == 1
    err = capsys.readouterr().err
    assert "lowfreq: sf/27C (gmin=1e-16): FAILED: operating-point balance:" in err and not out.exists()


# ------------------------------------------------------------ the main job's result and the real netlist

def _result():
    if not RESULT.is_file():
        pytest.fail(f"{RESULT} is missing: run the main job (make lowfreq) first")
    data = json.loads(RESULT.read_text(encoding="utf-8"))
    if "self_checks" not in data or not all("checks" in c for c in data.get("corners", [])):
        pytest.fail(f"{RESULT} records no self-checks: it was written before them; run `make lowfreq` again")
    return data


def test_result_records_both_checks_passed_at_every_point():
    data = _result()
    assert len(data["corners"]) == 15 and len(data["option_check"]["corners"]) == 15
    for c in data["corners"]:
        ch = c.get("checks")
        assert isinstance(ch, dict), f"{c['id']}: no self-checks recorded"
        b, d = ch["balance"], ch["independent"]
        assert b["passed"] is True and abs(b["residual_a"]) <= b["tol_a"], c["id"]
        assert b["tol_a"] == pytest.approx(b["tol_interp_a"] + c["op"]["i_floor_a"], rel=1e-12)
        assert d["passed"] is True and set(d["items"]) == {x["name"] for x in c["devices"]} | {"sum"}, c["id"]
        for k, p in d["items"].items():
            for src, x in p.items():
                assert abs(x["diff_a"]) <= x["tol_a"], (c["id"], k, src)
    sc = data["self_checks"]["main"]
    assert sc["n_corners"] == 15 and sc["balance_worst"]["ratio"] <= 1


@pytest.mark.parametrize("point", ["ff/70C", "ss/0C"])
def test_independent_run_on_the_real_netlist_agrees_with_the_result(tmp_path, point):
    """The independent operating points on the block's netlist, at the result's operating
    point and probe averages, run here again: each device's current and their sum agree
    with the result's table within the analysis' own tolerance, and the currents equal
    the ones the analysis recorded for its own run of the same deck."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run the main job first")
    data = _result()
    (c,) = [x for x in data["corners"] if x["id"] == point]
    leak, _, _ = L.node_devices(NETLIST)
    bias = L.device_bias(leak, c["probe"]["averages"], VDD)
    L.stated_bias_matches(c, bias)
    env = kit.prepare_run_folder(tmp_path / "run")
    ind, _ = L.independent_devices(tmp_path / "run", env, c["mos"], c["temp_c"], c["options"], VDD, leak,
                                   c["op"]["v_x"], bias, 120)
    d = L.device_check(c, ind, data["settings"]["devcheck_rel"], data["settings"]["devcheck_floors"])
    assert d["passed"], d["message"]
    for name, x in c["checks"]["independent"]["items"].items():
        if name != "sum":
            assert ind[name] == pytest.approx(x["op_deck"]["independent_a"], rel=1e-9, abs=1e-20)
    # the record with every device's operating-point current halved fails the independent check
    c2 = copy.deepcopy(c)
    for x in c2["devices"]:
        x["i_a"] *= 0.5
    assert not L.device_check(c2, ind, data["settings"]["devcheck_rel"], data["settings"]["devcheck_floors"])["passed"]
    # and with the devices' summed current there halved, the balance fails wherever half the
    # sum is past the balance's tolerance (at ff/70C; at ss/0C the sum is below the floor)
    c3 = copy.deepcopy(c)
    c3["op"]["i_dev_sum_a"] *= 0.5
    b = L.balance_check(c3, VDD)
    assert math.isfinite(b["residual_a"])
    assert b["passed"] is not (0.5 * abs(c["op"]["i_dev_sum_a"]) > 1.01 * b["tol_a"] + abs(
        c["checks"]["balance"]["residual_a"]))
    if point == "ff/70C":
        assert not b["passed"]
