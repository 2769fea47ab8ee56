"""The low-frequency analysis (iftrip/lowfreq.py): its arithmetic against independent
numbers, its parsers against garbled input, its worst values in both orders, and its
results file against the specification and its own option check.

Independent numbers used here, not computed with the module's code:
- cap_cmim of 10 x 10 um: 151.6 fF typ, 136.6 fF bcs, 166.6 fF wcs (Toolchain notes,
  section "ngspice with the kit's models", measured with ngspice);
- the shot noise of 1 pA at an input node against Cin = 2 pF over 0.5-100 Hz: about
  60 uVrms for one node (Design notes, section "Low-frequency behaviour of the spine's
  design", paragraph "Shot noise of leakage");
- the high-pass of a resistor R across Cf: f_low = 1/(2 pi R Cf), so 7.2 TOhm on 97 fF
  is 0.23 Hz (same section, pseudo-resistor paragraph).
"""
from __future__ import annotations

import json
import re
import math
import os
import shutil
import types
from pathlib import Path

import numpy as np
import pytest

from iftrip import lowfreq as L
from iftrip import netlist as nl
from iftrip.spec import load_spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lowfreq"
RESULT = ROOT / "build" / "lowfreq" / "lowfreq.json"
SPEC = ROOT / "spec" / "amplifier.yaml"


# ------------------------------------------------------------ capacitors

@pytest.mark.parametrize("cap, want_ff", [("cap_typ", 151.6), ("cap_bcs", 136.6), ("cap_wcs", 166.6)])
def test_mim_cap_matches_the_measured_10um_capacitor(cap, want_ff):
    model = L.mim_model(cap)
    got = L.mim_cap(model, 10, 10, 1, 27.0) * 1e15
    assert got == pytest.approx(want_ff, rel=2e-3)


def test_mim_cap_scales_with_m_and_is_not_off_by_a_unit_factor():
    model = L.mim_model("cap_typ")
    one = L.mim_cap(model, 8, 8, 1, 27.0)
    assert L.mim_cap(model, 8, 8, 20, 27.0) == pytest.approx(20 * one)
    assert 90e-15 < one < 105e-15        # 8 x 8 um is about 97 fF (Design notes)


def test_mim_model_of_a_missing_cap_section_fails():
    with pytest.raises(L.LowFreqError):
        L.mim_model("nokit_cap")


# ------------------------------------------------------------ figures

def test_f_low_matches_the_design_notes_estimate():
    assert L.f_low_hz(1 / 7.2e12, 97e-15) == pytest.approx(0.228, rel=0.01)


def test_gain_is_passband_far_above_and_3db_down_at_f_low():
    cin, cf, g = 20e-13, 1e-13, 2 * math.pi * 1e-13 * 1.0      # f_low = 1 Hz
    assert L.gain_db(1000, cin, cf, g) == pytest.approx(20 * math.log10(20), abs=1e-4)
    assert L.gain_db(1.0, cin, cf, g) == pytest.approx(20 * math.log10(20) - 3.0103, abs=1e-3)
    # a factor of 2 in G moves the gain at f_low by about 4 dB: not within 0.3 dB
    assert abs(L.gain_db(1.0, cin, cf, 2 * g) - L.gain_db(1.0, cin, cf, g)) > 3


def test_noise_matches_the_design_notes_figure():
    one_node = L.noise_uvrms(2 * L.Q * 1e-12, 2e-12, (0.5, 100)) / math.sqrt(2)
    assert one_node == pytest.approx(60, rel=0.1)          # "about 60 uVrms"
    by_hand = math.sqrt(2 * 1.602e-19 * 1e-12 * (1 / 0.5 - 1 / 100) / (4 * math.pi ** 2 * 4e-24)) * 1e6
    assert one_node == pytest.approx(by_hand, rel=1e-3)
    # both nodes: sqrt(2) times one node
    assert L.noise_uvrms(2 * L.Q * 1e-12, 2e-12, (0.5, 100)) == pytest.approx(by_hand * math.sqrt(2), rel=1e-3)


def test_pr_noise_takes_the_larger_term():
    """The pseudo-resistor's noise density is the larger of 4kT G and 2q|I|, whichever of
    the two is the larger (compared relatively: the densities lie between 1e-33 and 1e-29
    A^2/Hz, far below pytest.approx's default absolute tolerance)."""
    g, t = 1e-13, 27.0
    thermal = 4 * L.KB * 300.15 * g              # 1.7e-33 A^2/Hz
    shot = 2 * L.Q * 1e-12                        # 3.2e-31 A^2/Hz
    assert L.pr_noise_density(g, 0.0, t) == pytest.approx(thermal, rel=1e-12, abs=0)
    assert L.pr_noise_density(g, 1e-12, t) == pytest.approx(shot, rel=1e-12, abs=0)
    assert L.pr_noise_density(g, -1e-12, t) == pytest.approx(shot, rel=1e-12, abs=0)
    # the thermal term the larger: 1000 times the conductance (1.7e-30 against 3.2e-31)
    assert L.pr_noise_density(1000 * g, 1e-12, t) == pytest.approx(1000 * thermal, rel=1e-12, abs=0)


# ------------------------------------------------------------ solving

# the pseudo-resistor chain's solution (iftrip.prchain) has its own tests in
# tests/test_prchain.py, against analytic devices, the earlier middle-node method and
# ngspice's operating point of a whole chain


def test_operating_point_stable_root_inside_and_outside_the_range():
    v = np.linspace(0, 0.5, 501)
    op = L.operating_point(v, -1e-12 * (v - 0.22), 0.5, 0.10, 0.26)
    assert op["exists"] and op["in_range"] and op["v_x"] == pytest.approx(0.22, abs=1e-6)
    # the same root just past the range's upper edge is out of range
    op = L.operating_point(v, -1e-12 * (v - 0.2601), 0.5, 0.10, 0.26)
    assert op["exists"] and not op["in_range"]
    # and just past the lower edge
    op = L.operating_point(v, -1e-12 * (v - 0.0999), 0.5, 0.10, 0.26)
    assert op["exists"] and not op["in_range"]


@pytest.mark.parametrize("roots, want", [((0.1705, 0.3005, 0.4505), 0.1705),
                                          ((0.0505, 0.1205, 0.1905), 0.1905)])
def test_operating_point_is_the_stable_root_nearest_the_middle(roots, want):
    """Two stable roots (a cubic current, falling through zero at its outer roots) around
    the middle of the working range [0.10, 0.26] V (0.18 V): the nearer is taken, once
    the lower root (0.1705 against 0.4505 V) and once the upper (0.1905 against 0.0505 V);
    taking the farther would give the other."""
    a, b, c = roots
    v = np.linspace(0, 0.5, 501)
    op = L.operating_point(v, -1e-9 * (v - a) * (v - b) * (v - c), 0.5, 0.10, 0.26)
    assert op["exists"] and op["in_range"]
    assert op["v_x"] == pytest.approx(want, abs=1e-5)
    assert sorted(op["stable_roots"]) == pytest.approx([a, c], abs=1e-5)
    assert op["unstable_roots"] == pytest.approx([b], abs=1e-5)


def test_operating_point_unstable_root_is_no_operating_point():
    v = np.linspace(0, 0.5, 501)
    op = L.operating_point(v, +1e-12 * (v - 0.22), 0.5, 0.10, 0.26)
    assert not op["exists"] and not op["in_range"] and op["unstable_roots"]


def test_operating_point_current_of_one_sign_runs_to_a_rail():
    v = np.linspace(0, 0.5, 501)
    op = L.operating_point(v, np.full_like(v, 1e-12), 0.5, 0.10, 0.26)
    assert not op["exists"] and op["v_x"] == 0.5
    op = L.operating_point(v, np.full_like(v, -1e-12), 0.5, 0.10, 0.26)
    assert not op["exists"] and op["v_x"] == 0.0


def test_working_range_of_weak_inversion_currents():
    v = np.linspace(0, 0.5, 2001)
    nut = 0.035
    i_n = 1e-9 * np.exp((v - 0.18) / nut)
    i_p = 1e-9 * np.exp(-(v - 0.18) / nut)
    r = L.working_range(v, i_p, i_n, 10)
    d = nut * math.log(10)
    assert r["trip_v"] == pytest.approx(0.18, abs=1e-4)
    assert r["lo_v"] == pytest.approx(0.18 - d, abs=1e-4)
    assert r["hi_v"] == pytest.approx(0.18 + d, abs=1e-4)
    # swapped currents put the edges on the wrong sides: lo would lie above hi
    with pytest.raises(L.LowFreqError):
        L.working_range(v, i_n * 0 - 1e-12, i_n, 10)


@pytest.mark.parametrize("which", ["p", "n"])
def test_working_range_names_the_least_ramp_currents(which):
    """Ramp currents that are not positive everywhere fail, and the message gives each
    current's least value over the sweep (the negative sample), whichever of the two holds
    it."""
    v = np.linspace(0, 0.5, 11)
    i_p = np.linspace(2e-9, 1e-9, 11)
    i_n = np.linspace(1e-9, 3e-9, 11)
    (i_p if which == "p" else i_n)[4] = -5e-13
    with pytest.raises(L.LowFreqError) as e:
        L.working_range(v, i_p, i_n, 10)
    least = (-5e-13, 1e-9) if which == "p" else (1e-9, -5e-13)
    assert f"(least {least[0]:.3g} A and {least[1]:.3g} A)" in str(e.value)


# ------------------------------------------------------------ worst values, both orders

def test_highest_and_lowest_in_both_orders():
    a, b = {"id": "a", "x": 1.0}, {"id": "b", "x": 2.0}
    for items in ([a, b], [b, a]):
        assert L.highest(items, lambda p: p["x"])["id"] == "b"
        assert L.lowest(items, lambda p: p["x"])["id"] == "a"


def test_highest_fails_on_a_non_finite_value():
    with pytest.raises(L.LowFreqError):
        L.highest([{"x": float("nan")}, {"x": 1.0}], lambda p: p["x"])
    with pytest.raises(L.LowFreqError):
        L.lowest([], lambda p: p["x"])


def _fake_data(gains_5hz: dict, in_range: dict):
    """Analysis data of resolved points; a gain given as (lo, hi) is an unresolved point's
    range (its f_low then a bound)."""
    corners = []
    for cid, g in gains_5hz.items():
        mos, temp = cid.split("/")
        rng = list(g) if isinstance(g, tuple) else [g, g]
        ok = rng[0] == rng[1]
        corners.append({"id": cid, "mos": mos, "temp_c": float(temp[:-1]),
                        "op": {"exists": True, "in_range": in_range.get(cid, True)},
                        "antenna_diode": {"on_node": False},
                        "cap": {"cap_typ": {"gain_db": {"5": rng[0] if ok else None},
                                            "gain_range_db": {"5": rng},
                                            "f_low_hz": 1.0 if ok else None, "f_low_max_hz": 1.0,
                                            "f_low_resolved": ok, "noise_is_bound": not ok,
                                            "noise_uvrms": {"total": 1.0}}}})
    return {"corners": corners}


def test_verdicts_gain_just_past_each_edge_of_the_row_fails_at_that_corner_only():
    spec = load_spec(SPEC)
    row = spec.row("gain")
    lo, hi = row.lower, row.upper
    for bad in (lo - 0.01, hi + 0.01):
        v = L.verdicts(_fake_data({"tt/27C": 26.0, "ff/70C": bad, "ss/0C": 26.0}, {}), spec)
        assert [m["id"] for m in v["gain_miss"]] == ["ff/cap_typ/70C"]
    v = L.verdicts(_fake_data({"tt/27C": lo + 0.01, "ff/70C": hi - 0.01}, {}), spec)
    assert v["gain_miss"] == []


def test_verdicts_gain_range_reaching_past_an_edge_is_a_miss_not_decided():
    """An unresolved point's gain is a range: inside the row only when the whole range is.
    A range that reaches past either edge is a miss marked not decided; one wholly past
    is a decided miss; one wholly inside passes."""
    spec = load_spec(SPEC)
    lo, hi = spec.row("gain").lower, spec.row("gain").upper
    for rng, want in (((lo - 0.01, 26.0), False), ((26.0, hi + 0.01), False),
                      ((lo - 0.5, lo - 0.01), True), ((lo + 0.01, hi - 0.01), None)):
        v = L.verdicts(_fake_data({"tt/27C": 26.0, "ff/70C": rng}, {}), spec)
        if want is None:
            assert v["gain_miss"] == [], rng
        else:
            assert [(m["id"], m["decided"]) for m in v["gain_miss"]] == [("ff/cap_typ/70C", want)], rng


def test_verdicts_least_gain_is_the_low_end_of_a_range_in_both_orders():
    spec = load_spec(SPEC)
    for order in (("tt/27C", "ff/70C"), ("ff/70C", "tt/27C")):
        v = L.verdicts(_fake_data({order[0]: 25.9, order[1]: (25.0, 26.02)}, {}), spec)
        assert v["least_gain"]["id"].startswith(order[1].split("/")[0])
        assert v["least_gain"]["gain_db"] == 25.0 and v["least_gain"]["gain_is_bound"]


def test_verdicts_least_gain_in_both_orders():
    spec = load_spec(SPEC)
    for order in (("tt/27C", "ff/70C"), ("ff/70C", "tt/27C")):
        g = {order[0]: 26.0, order[1]: 20.0}
        v = L.verdicts(_fake_data(g, {}), spec)
        assert v["least_gain"]["id"].startswith(order[1].split("/")[0])


def test_verdicts_operating_point_out_of_range_at_one_corner():
    spec = load_spec(SPEC)
    v = L.verdicts(_fake_data({"tt/27C": 26.0, "ff/70C": 26.0}, {"ff/70C": False}), spec)
    assert v["no_operating_point"] == ["ff/70C"]


# ------------------------------------------------------------ parsers

def test_read_wrdata_good_and_garbled(tmp_path):
    p = tmp_path / "d.txt"
    p.write_text(" v-sweep i(va) i(vb)\n 0.0 1e-15 2e-15\n 0.1 3e-15 4e-15\n")
    d = L.read_wrdata(p, ["i(va)", "i(vb)"], rows=2)
    assert d.shape == (2, 3)
    with pytest.raises(L.LowFreqError):
        L.read_wrdata(p, ["i(va)", "i(vb)"], rows=3)            # a row missing
    with pytest.raises(L.LowFreqError):
        L.read_wrdata(p, ["i(vb)", "i(va)"], rows=2)            # columns swapped
    p.write_text(" v-sweep i(va) i(vb)\n 0.0 1e-15 2e-15\n 0.1 3e-15 nan\n")
    with pytest.raises(L.LowFreqError):
        L.read_wrdata(p, ["i(va)", "i(vb)"], rows=2)
    p.write_text(" v-sweep i(va) i(vb)\n 0.0 1e-15 2e-15\n 0.1 3e-15 x4\n")
    with pytest.raises(L.LowFreqError):
        L.read_wrdata(p, ["i(va)", "i(vb)"], rows=2)
    with pytest.raises(L.LowFreqError):
        L.read_wrdata(tmp_path / "missing.txt", ["i(va)"])


def test_parse_echo_good_missing_twice_and_garbled():
    log = "x\npr_ss: am=-1e-13 ax=1e-13 bm=2e-13 bo=-2e-13\n"
    assert L.parse_echo(log, "pr_ss", ("am", "ax", "bm", "bo"), "t")["bm"] == 2e-13
    with pytest.raises(L.LowFreqError):
        L.parse_echo("", "pr_ss", ("am",), "t")
    with pytest.raises(L.LowFreqError):
        L.parse_echo(log + log, "pr_ss", ("am", "ax", "bm", "bo"), "t")
    with pytest.raises(L.LowFreqError):
        L.parse_echo("pr_ss: am=-1e-13 ax=oops bm=2e-13 bo=-2e-13\n", "pr_ss", ("am", "ax", "bm", "bo"), "t")


# ------------------------------------------------------------ the netlist

def test_node_devices_of_the_design():
    net = ROOT / "build" / "netlist" / "iftrip_amp.spice"
    if not net.is_file():
        pytest.fail(f"{net} is missing: run `make netlist` first")
    leak, chain, mims = L.node_devices(net)
    L.mirror_check(net)
    # every device gated by XP is there, and the pseudo-resistor chain is not among them
    assert all("XP" in d.nets for d in leak)
    n = nl.load_params()["pres"]["pairs"]
    assert chain.pairs == n and chain.devices[0] == "XMRPA0" and chain.devices[-1] == f"XMRPB{n - 1}"
    assert chain.end == "OUTN" and not set(chain.devices) & {d.name for d in leak}
    gate_area = {k: sum(d.w_um * d.l_um * d.m for d in leak if d.kind == k) for k in ("pmos", "nmos")}
    assert gate_area["pmos"] == pytest.approx(52.8) and gate_area["nmos"] == pytest.approx(13.2)


def test_node_devices_missing_pseudo_resistor_fails(tmp_path):
    net = ROOT / "build" / "netlist" / "iftrip_amp.spice"
    text = net.read_text()
    bad = tmp_path / "bad.spice"
    bad.write_text("\n".join(ln for ln in text.splitlines() if not ln.startswith("XMRPA0")) + "\n")
    with pytest.raises(L.LowFreqError):
        L.node_devices(bad)


# ------------------------------------------------------------ the results file

def _result():
    if not RESULT.is_file():
        pytest.fail(f"{RESULT} is missing: run `make lowfreq` first")
    return json.loads(RESULT.read_text())


def test_result_covers_every_mos_corner_and_temperature_of_the_specification():
    data, spec = _result(), load_spec(SPEC)
    want = {(m, float(t)) for m in spec.mos for t in (*spec.temperatures_c, 27)}
    have = {(c["mos"], float(c["temp_c"])) for c in data["corners"]}
    assert have == want and len(data["corners"]) == 15
    for c in data["corners"]:
        assert set(c["cap"]) == set(spec.cap)


def test_result_option_check_agrees():
    data = _result()
    assert data["option_check"]["differences"] == []
    assert len(data["option_check"]["corners"]) == len(data["corners"])


def test_result_pseudo_resistor_iv_covers_its_span_and_both_directions():
    """The chain's I-V spans +/-0.3 V across it and carries current into the node; out of
    it as well wherever its conductance at the operating point is resolved (where it is
    saturated by its devices' body current, tt/70C, ss/70C and fs/70C, it only pushes
    current into both ends)."""
    for c in _result()["corners"]:
        v = np.array(c["curve"]["v_x"]) - c["v_out_cm"]
        assert v[0] <= -0.3 and v[-1] >= 0.3
        assert c["pr"]["i_max_into_node_a"] > 0
        if c["op"]["g_pr_resolved"]:
            assert c["pr"]["i_max_out_of_node_a"] > 0, c["id"]


def test_result_conductance_agrees_with_the_wider_difference():
    """The chain's conductance at the operating point from central differences of
    +/- pr_dv_v and of +/- dvo_v on its solution: the same number within 35 % plus what the
    resolution floor allows at both ends (a coarse consistency check that catches a factor
    of 2; the AC bench of the network, tests/test_acnet.py, is the independent check)."""
    data = _result()
    st = data["settings"]
    for c in data["corners"]:
        o = c["op"]
        if not o["g_pr_resolved"]:
            continue                   # a bound: the unresolved points have their own test
        tol = 0.35 * o["g_pr_s"] + 2 * o["i_floor_a"] / (2 * st["pr_dv_v"])
        assert abs(o["g_pr_s"] - (o["g_pr_table_s"] or 0.0)) <= tol, c["id"]


def test_result_unresolved_figures_are_bounds_never_zero_or_infinite():
    """Where the chain's conductance is below the resolution, no figure is stored as 0 or
    infinite: the conductance and resistance are null with their bounds, f_low is null with
    its upper bound G_res / (2 pi Cf), and each gain a range from the bound to the ideal
    passband; where resolved, the bound fields equal the figures."""
    data = _result()
    st = data["settings"]
    g_res = data["corners"][0]["op"]["i_floor_a"] / (2 * st["pr_dv_v"])
    for c in data["corners"]:
        o = c["op"]
        assert o["g_pr_resolution_s"] == pytest.approx(g_res, rel=1e-12)
        if o["g_pr_resolved"]:
            assert o["g_pr_s"] > g_res and o["g_pr_max_s"] == o["g_pr_s"] and o["r_pr_ohm"] == 1 / o["g_pr_s"]
        else:
            assert o["g_pr_s"] is None and o["r_pr_ohm"] is None
            assert o["g_pr_max_s"] == g_res and o["r_pr_min_ohm"] == pytest.approx(1 / g_res)
        for f in c["cap"].values():
            assert f["f_low_resolved"] == o["g_pr_resolved"]
            assert f["f_low_max_hz"] == pytest.approx(o["g_pr_max_s"] / (2 * math.pi * f["cf_f"]), rel=1e-12)
            for k, (lo, hi) in f["gain_range_db"].items():
                assert lo <= hi and math.isfinite(lo) and math.isfinite(hi)
                if o["g_pr_resolved"]:
                    assert lo == hi == f["gain_db"][k] and f["f_low_hz"] == f["f_low_max_hz"]
                else:
                    assert f["gain_db"][k] is None and f["f_low_hz"] is None
                    assert hi == pytest.approx(f["passband_db"], abs=1e-12)
    for c in data["corners"]:
        p = c["pr"]
        assert (p["g_zero_bias_s"] is None) == (not p["g_zero_bias_resolved"])
        assert (p["r_zero_bias_abs_min_ohm"] is None) == p["g_zero_bias_resolved"]


def test_result_chain_nodes_lie_between_or_above_the_ends():
    """The chain's internal nodes at the operating point: every one is reported, in chain
    order, and none lies below both ends by more than a millivolt (the devices' body
    currents flow into the chain, so its nodes float up, never down)."""
    data = _result()
    nodes = data["pseudo_resistor"]["nodes"]
    for c in data["corners"]:
        pn = c["op"]["pr_nodes"]
        assert list(pn) == nodes
        lo = min(c["op"]["v_x"], c["v_out_cm"])
        assert all(v >= lo - 1e-3 for v in pn.values()), c["id"]


def test_result_gain_and_f_low_recomputed_independently():
    for c in _result()["corners"]:
        g = c["op"]["g_pr_max_s"]
        for cap, f in c["cap"].items():
            w = 2 * math.pi * 5
            h = f["cin_f"] * w / math.sqrt((w * f["cf_f"]) ** 2 + g ** 2)
            assert f["gain_range_db"]["5"][0] == pytest.approx(20 * math.log10(h), abs=1e-6)
            assert f["f_low_max_hz"] * 2 * math.pi * f["cf_f"] == pytest.approx(g, rel=1e-9)


def test_result_verdict_lists_each_corner_where_the_gain_row_misses_at_5_hz():
    data, spec = _result(), load_spec(SPEC)
    row = spec.row("gain")
    miss = {m["id"] for m in data["verdicts"]["gain_miss"]}
    for c in data["corners"]:
        for cap, f in c["cap"].items():
            cid = f"{c['mos']}/{cap}/{c['temp_c']:g}C"
            lo, hi = f["gain_range_db"]["5"]
            assert (cid in miss) == (not (row.lower <= lo and hi <= row.upper))


# ------------------------------------------------------------ one real corner, and garbled runs

def _corner_inputs():
    data = _result()
    c = next(x for x in data["corners"] if x["id"] == "tt/27C")
    spec = load_spec(SPEC)
    net = ROOT / "build" / "netlist" / "iftrip_amp.spice"
    leak, chain, mims = L.node_devices(net)
    return data, c, spec, nl.load_params(), leak, chain, mims


def _run_corner(tmp_path, wrap=None, monkeypatch=None):
    from iftrip import bench, kit
    data, c, spec, params, leak, chain, mims = _corner_inputs()
    a = L.load_settings()
    if wrap is not None:
        real = bench.run_ngspice
        monkeypatch.setattr(bench, "run_ngspice", lambda folder, deck, env, t: wrap(real, folder, deck, env, t))
    f = tmp_path / "run"
    env = kit.prepare_run_folder(f)
    return c, L.analyse_corner(f, "tt", 27.0, spec, params, leak, chain, mims, c["probe"]["averages"],
                               c["v_out_cm"], a, a["options"], env)


def test_one_corner_reproduces_the_result_file(tmp_path):
    c, r = _run_corner(tmp_path)
    assert r["op"]["v_x"] == pytest.approx(c["op"]["v_x"], abs=1e-4)
    assert r["op"]["g_pr_resolved"] == c["op"]["g_pr_resolved"]
    assert r["op"]["g_pr_max_s"] == pytest.approx(c["op"]["g_pr_max_s"], rel=0.02)


@pytest.mark.parametrize("deck, damage", [
    ("dc.sp", "truncate:dc_x.txt"), ("prdev.sp", "truncate:dc_prdev.txt"),
    ("dc.sp", "log:no-end"), ("op.sp", "log:no-end"), ("prdev.sp", "log:no-end"),
    ("op.sp", "log:stepping"), ("dc.sp", "log:stepping"), ("op.sp", "log:garble-dev"),
])
def test_garbled_or_missing_run_fails(tmp_path, monkeypatch, deck, damage):
    def wrap(real, folder, name, env, t):
        log, wall = real(folder, name, env, t)
        if name != deck:
            return log, wall
        kind, what = damage.split(":")
        if kind == "truncate":
            p = Path(folder) / what
            lines = p.read_text().splitlines()
            p.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
        elif what == "no-end":
            log = "\n".join(ln for ln in log.splitlines() if not ln.startswith("lowfreq_"))
        elif what == "stepping":
            log += "\nWarning: Dynamic gmin stepping failed\n"
        elif what == "garble-dev":
            log = log.replace("dev XMP1P_avg: i=", "dev XMP1P_avg: i=x", 1)
            assert "i=x" in log
        return log, wall
    with pytest.raises(L.LowFreqError):
        _run_corner(tmp_path, wrap, monkeypatch)


def test_layout_diode_nets_good_one_sided_and_garbled(tmp_path):
    p = tmp_path / "g.json"
    p.write_text(json.dumps({"antenna_diodes": ["XP", "XN", "MULP"]}))
    assert L.layout_diode_nets(p) == ["XP", "XN", "MULP"]
    p.write_text(json.dumps({"antenna_diodes": ["XP"]}))
    with pytest.raises(L.LowFreqError):
        L.layout_diode_nets(p)
    p.write_text(json.dumps({"antenna": []}))
    with pytest.raises(L.LowFreqError):
        L.layout_diode_nets(p)
    p.write_text("{")
    with pytest.raises(L.LowFreqError):
        L.layout_diode_nets(p)
    with pytest.raises(L.LowFreqError):
        L.layout_diode_nets(tmp_path / "missing.json")


def test_result_antenna_diode_current_at_op_is_on_its_curve():
    """The diode's current at the operating point (op deck) and its DC sweep (dc deck) at
    that voltage agree; the verdict lists it at every corner when the layout puts it on XP."""
    data = _result()
    for c in data["corners"]:
        d = c["antenna_diode"]
        on_curve = float(np.interp(c["op"]["v_x"], c["curve"]["v_x"], d["i_a"]))
        assert d["i_at_op_a"] == pytest.approx(on_curve, rel=0.05), c["id"]
        assert d["on_node"] == ("XP" in data["layout_antenna_diodes"])
    assert len(data["verdicts"]["antenna_diode"]) == (15 if "XP" in data["layout_antenna_diodes"] else 0)


def test_op_failed_recognises_ngspice_fallbacks():
    assert L.op_failed("Warning: Dynamic gmin stepping failed")
    assert L.op_failed("Note: Transient op started")
    assert not L.op_failed("No. of Data Rows : 1\nlowfreq_op: done")


def test_verdicts_highest_f_low_and_noise_in_both_orders():
    spec = load_spec(SPEC)
    for first_high in (True, False):
        data = _fake_data({"tt/27C": 26.0, "ff/70C": 26.0}, {})
        hi, lo = (data["corners"][0], data["corners"][1]) if first_high else (data["corners"][1], data["corners"][0])
        for c, f in ((hi, 12.0), (lo, 0.1)):
            c["cap"]["cap_typ"]["f_low_hz"] = c["cap"]["cap_typ"]["f_low_max_hz"] = f
        hi["cap"]["cap_typ"]["noise_uvrms"]["total"], lo["cap"]["cap_typ"]["noise_uvrms"]["total"] = 300.0, 50.0
        v = L.verdicts(data, spec)
        assert v["highest_f_low"]["id"].startswith(hi["mos"]) and v["highest_f_low"]["f_low_max_hz"] == 12.0
        assert v["highest_noise"]["noise_uvrms"] == 300.0


def test_device_bounds_are_the_least_and_greatest_current_into_the_node():
    """Per device, the least and the greatest current INTO the node over its rail-bias
    copies, point by point (the ammeter reads the current out of the node, so the sign
    turns): at the three points the least comes from copy b1, b1 and b0 (both orders), and
    the greatest from the other."""
    copies = [{"tag": t, "device": d, "bias": b} for t, d, b in
              (("D1_avg", "D1", "avg"), ("D1_b0", "D1", "b0"), ("D1_b1", "D1", "b1"),
               ("D2_avg", "D2", "avg"), ("D2_b0", "D2", "b0"), ("D2_b1", "D2", "b1"),
               ("D2_b2", "D2", "b2"))]
    cur = {"D1_avg": np.zeros(3), "D2_avg": np.zeros(3),
           "D1_b0": np.array([1e-15, -2e-15, 3e-15]), "D1_b1": np.array([2e-15, -1e-15, -4e-15]),
           "D2_b0": np.array([5e-16, 0.0, -1e-16]), "D2_b1": np.array([-5e-16, 1e-16, 0.0]),
           "D2_b2": np.array([0.0, -1e-16, 1e-16])}
    lo, hi = L.device_bounds(copies, cur)
    assert list(lo) == list(hi) == ["D1", "D2"]
    assert lo["D1"].tolist() == [-2e-15, 1e-15, -3e-15]
    assert hi["D1"].tolist() == [-1e-15, 2e-15, 4e-15]
    assert lo["D2"].tolist() == [-5e-16, -1e-16, -1e-16]
    assert hi["D2"].tolist() == [5e-16, 1e-16, 1e-16]


@pytest.mark.parametrize("order", [+1, -1])
def test_pr_extremes_in_both_orders(order):
    """The chain's largest current into the node is the greatest of its I-V, the largest
    out of it minus the least, with the curve given in either order; a curve of one sign
    gives a negative figure for the other direction."""
    i = np.array([3e-15, -1e-15, 5e-16, -2.5e-16])[::order]
    assert L.pr_extremes(i) == {"i_max_into_node_a": 3e-15, "i_max_out_of_node_a": 1e-15}
    assert L.pr_extremes(np.array([1e-15, 2e-15])[::order]) == {"i_max_into_node_a": 2e-15,
                                                                 "i_max_out_of_node_a": -1e-15}


def _mim(nets, w, l, m=1):
    return types.SimpleNamespace(nets=nets, w_um=w, l_um=l, m=m)


@pytest.mark.parametrize("resolved", [True, False])
def test_cap_figures_gain_range_runs_from_the_least_gain_up(resolved):
    """The gain at each frequency is a range from the least gain (at the greatest
    conductance the chain can have: the figure, or its bound where it is not resolved)
    to the greatest (the figure again, or the ideal passband with no conductance); f_low's
    bound is that of the greatest conductance. Checked against |s Cin / (s Cf + G)|
    written out here."""
    g, cap = 2e-13, "cap_typ"
    model = L.mim_model(cap)
    mims = [_mim(("INP", "XP"), 20.0, 20.0, 4), _mim(("OUTN", "XP"), 10.0, 10.0, 1)]
    cin, cf = L.mim_cap(model, 20.0, 20.0, 4, 27.0), L.mim_cap(model, 10.0, 10.0, 1, 27.0)
    res = {"op": {"g_pr_resolved": resolved, "g_pr_max_s": g, "i_pr_a": 1e-15},
           "devices": [{"s_gate_a2_hz": 1e-31}], "c_gate_f": 1e-15,
           "antenna_diode": {"on_node": False, "s_a2_hz": 0.0}}
    out = L.cap_figures(res, mims, [cap], 27.0, [0.5, 5.0], (0.5, 100.0), {cap: model})[cap]

    def gain(f, gg):
        w = 2 * math.pi * f
        return 20 * math.log10(cin * w / math.sqrt((w * cf) ** 2 + gg ** 2))

    for f in (0.5, 5.0):
        lo, hi = out["gain_range_db"][f"{f:g}"]
        assert lo == pytest.approx(gain(f, g), abs=1e-9)
        assert hi == pytest.approx(gain(f, g if resolved else 0.0), abs=1e-9)
        assert lo <= hi and (lo == hi) == resolved
    assert lo < 20 * math.log10(cin / cf) - 1e-3          # the bound's gain at 5 Hz is below the passband
    assert out["f_low_max_hz"] == pytest.approx(g / (2 * math.pi * cf), rel=1e-12, abs=0)
    assert out["f_low_hz"] == (out["f_low_max_hz"] if resolved else None)


def _corner_for_runs(cid, v_x, i_dev, i_a, g=1e-13, c_gate=1e-15):
    return {"id": cid, "op": {"exists": True, "in_range": True, "v_x": v_x, "g_pr_resolved": True,
                              "g_pr_s": g, "g_pr_max_s": g, "i_dev_a": i_dev},
            "devices": [{"i_a": x} for x in i_a], "c_gate_f": c_gate}


@pytest.mark.parametrize("swap", [False, True])
def test_compare_runs_tolerance_is_relative_to_the_larger(swap):
    """The option check's relative tolerance is taken of the larger magnitude: V_x 0.2 and
    0.221 V (0.021 V apart: within 10 % of 0.221, not of 0.2) agree at rel 0.1, in either
    run's order; 0.2 and 0.25 V do not. The devices' current is judged against the largest
    device current when that is larger: 1.0e-14 and 1.5e-14 A agree with a 1e-12 A device
    beside a 1e-15 A one (in both orders), not with devices of 1e-15 A only."""
    def check(a, b, **kw):
        x, y = (b, a) if swap else (a, b)
        return L.compare_runs({"corners": [_corner_for_runs("tt/27C", **{**kw, **x})]},
                              {"corners": [_corner_for_runs("tt/27C", **{**kw, **y})]}, 0.1)

    base = dict(i_dev=1e-14, i_a=[1e-12, -1e-15])
    assert check({"v_x": 0.2}, {"v_x": 0.221}, **base) == []
    assert [m.split(":")[0] for m in check({"v_x": 0.2}, {"v_x": 0.25}, **base)] == ["tt/27C v_x"]
    for i_a in ([1e-12, -1e-15], [-1e-15, 1e-12]):
        assert check({"i_dev": 1e-14}, {"i_dev": 1.5e-14}, v_x=0.2, i_a=i_a) == []
    bad = check({"i_dev": 1e-14}, {"i_dev": 1.5e-14}, v_x=0.2, i_a=[1e-15, -1e-15])
    assert [m.split(":")[0] for m in bad] == ["tt/27C i_dev"]


def _table_corner(noise: dict):
    caps = {}
    for cap, nz in noise.items():
        caps[cap] = {"f_low_resolved": True, "f_low_hz": 0.2, "f_low_max_hz": 0.2,
                     "gain_range_db": {"0.5": [25.0, 25.0], "5": [26.0, 26.0], "100": [26.02, 26.02]},
                     "noise_uvrms": {"total": nz}}
    return {"id": "tt/27C", "op": {"v_x": 0.2, "exists": True, "in_range": True, "i_dev_a": 1e-15,
                                   "g_pr_resolved": True, "r_pr_ohm": 1e13},
            "range": {"lo_v": 0.1, "hi_v": 0.26},
            "pr": {"i_max_into_node_a": 3.5e-15, "i_max_out_of_node_a": 1.25e-15}, "cap": caps}


@pytest.mark.parametrize("noise", [{"cap_typ": 9.25, "cap_bcs": 1.5, "cap_wcs": 0.5},
                                   {"cap_typ": 0.5, "cap_bcs": 9.25, "cap_wcs": 1.5},
                                   {"cap_typ": 1.5, "cap_bcs": 0.5, "cap_wcs": 9.25}])
def test_table_prints_the_highest_noise_over_the_cap_corners(noise):
    """The printed table's noise column is the highest of the CAP corners' figures,
    wherever it stands among them; the chain's largest currents in and out are printed as
    given (3.5 and 1.25 fA, to 0.1 fA)."""
    line = L.table({"corners": [_table_corner(noise)]}).splitlines()[1]
    assert line.split()[-1] == "9.25"
    assert "   3.5f/   1.2f" in line


# ------------------------------------------------------------ the gate (command's exit code)

@pytest.mark.parametrize("miss", ["none", "gain_low", "gain_high", "op"])
def test_command_fails_the_gate_and_leaves_no_file(tmp_path, monkeypatch, miss):
    """iftrip.lowfreq exits 1 and removes its file when one point misses the gain row at
    5 Hz (just past either limit) or the operating point; with no miss it exits 0."""
    data = json.loads(RESULT.read_text(encoding="utf-8")) if RESULT.is_file() else pytest.fail(
        f"{RESULT} is missing: run `make lowfreq` first")
    spec = load_spec(SPEC)
    lo, hi = spec.row("gain").lower, spec.row("gain").upper
    v = data["verdicts"]
    if miss == "gain_low":
        v["gain_miss"] = [{"id": "tt/cap_typ/27C", "gain_db": lo - 0.01}]
    elif miss == "gain_high":
        v["gain_miss"] = [{"id": "tt/cap_typ/27C", "gain_db": hi + 0.01}]
    elif miss == "op":
        v["no_operating_point"] = ["fs/70C"]
    out = tmp_path / "lowfreq.json"

    def fake_run(*a, **k):
        out.write_text(json.dumps(data), encoding="utf-8")
        return data
    monkeypatch.setattr(L, "run", fake_run)
    rc = L.main(["--netlist", "x.spice", "--out", str(out)])
    assert rc == (0 if miss == "none" else 1)
    assert out.is_file() == (miss == "none")


def test_current_floor_is_never_finer_than_abstol_over_the_multiplier():
    """The table's current floor: the setting where it is the coarser, else ngspice's
    abstol over the table device's multiplier (a ten times wider chain device gets a ten
    times smaller multiplier and a ten times coarser floor); in both orders of the two."""
    assert L.current_floor(1e-15, "gmin=1e-16", 1000) == 1e-15
    assert L.current_floor(1e-15, "gmin=1e-16", 100) == pytest.approx(1e-14, rel=1e-12)
    assert L.current_floor(1e-13, "gmin=1e-16", 100) == 1e-13
    assert L.current_floor(1e-16, "abstol=1e-14", 1000) == 1e-16
    assert L.current_floor(1e-18, "abstol=1e-14", 1000) == pytest.approx(1e-17, rel=1e-12)
    with pytest.raises(L.LowFreqError):
        L.current_floor(0.0, "", 1000)


def test_result_records_the_floor_it_used():
    data = _result()
    st = data["settings"]
    for c in data["corners"]:
        o = c["op"]
        assert o["i_floor_a"] >= st["pr_i_floor_a"]
        assert o["g_pr_resolution_s"] == pytest.approx(o["i_floor_a"] / (2 * st["pr_dv_v"]), rel=1e-12)


def test_ngspice_abstol_read_from_options():
    assert L.ngspice_abstol("gmin=1e-16") == 1e-12
    assert L.ngspice_abstol("gmin=1e-16 abstol=1e-14") == 1e-14
    with pytest.raises(L.LowFreqError):
        L.ngspice_abstol("abstol=x")


def test_antenna_diode_on_a_chain_node_fails_before_any_run(tmp_path):
    """A layout sidecar that puts an antenna diode on a node of the pseudo-resistor chain:
    the analysis does not model a junction there, so it fails (never judges without it)."""
    net = ROOT / "build" / "netlist" / "iftrip_amp.spice"
    if not net.is_file():
        pytest.fail(f"{net} is missing: run the main job first")
    _, chain, _ = L.node_devices(net)
    side = tmp_path / "gds.json"
    side.write_text(json.dumps({"antenna_diodes": [chain.nodes[0]]}))
    with pytest.raises(L.LowFreqError, match="chain"):
        L.run(SPEC, net, tmp_path / "out.json", tmp_path / "runs", layout_json=side, only="tt/27C")
    assert not (tmp_path / "runs").exists()


def test_makefile_bars_junctions_on_the_analysed_input_nodes():
    """The layout is generated with no antenna diode allowed on the nodes this analysis
    judges (XP and its mirror XN): the Makefile's NO_JUNCTION_NETS names exactly them, and
    the layout recipe passes it to the generator."""
    text = (ROOT / "Makefile").read_text(encoding="utf-8")
    m = re.findall(r"^NO_JUNCTION_NETS\s*:=\s*(\S+)\s*$", text, re.M)
    assert len(m) == 1 and set(m[0].split(",")) == {L.NODE, "XN"}
    assert "--no-junction-nets $(NO_JUNCTION_NETS)" in text


def test_antenna_diodes_on_the_inputs_fail_the_gate(tmp_path, capsys):
    """The layout's sidecar with an antenna diode on XP and XN (what the generator would
    write if it drew them): the analysis judges the block as drawn, the diode's current
    moves the inputs' operating point out of the working range at ss/0C, and the gate
    fails with no result file. The same point without the diode passes (the main job)."""
    net = ROOT / "build" / "netlist" / "iftrip_amp.spice"
    side_main = ROOT / "build" / "layout" / "iftrip_amp.gds.json"
    for f in (net, side_main):
        if not f.is_file():
            pytest.fail(f"{f} is missing: run the main job first")
    d = json.loads(side_main.read_text())
    d["antenna_diodes"] = ["XP", "XN"]
    side = tmp_path / "gds.json"
    side.write_text(json.dumps(d))
    out = tmp_path / "lowfreq.json"
    rc = L.main(["--netlist", str(net), "--out", str(out), "--run-root", str(tmp_path / "runs"),
                 "--layout-json", str(side), "--only", "ss/0C"])
    text = capsys.readouterr()
    assert rc == 1 and not out.exists()
    assert re.search(r"^lowfreq: operating point outside the working range or missing at: ss/0C$", text.out, re.M)
    assert "part of every figure above" in text.out
    main = next(c for c in _result()["corners"] if c["id"] == "ss/0C")
    assert main["op"]["in_range"] and not main["antenna_diode"]["on_node"]
