"""The pseudo-resistor chain (iftrip.prchain): its structure read from the netlist, its
solution by shooting on a device table, and that solution against independent ones.

* An analytic table (a symmetric diode-connected device without body current, whose
  zero-bias conductance is known in closed form): a chain of n pairs must have the
  conductance g0 / (2 n) at zero bias and carry no current there; a factor of 2 or a
  swapped sign fails.
* Body current: a device that draws current from its body into both terminals makes the
  chain push current into both ends at zero bias.
* The kit's device (ngspice table at a corner): one pair against the earlier
  middle-node table-and-Newton method (tests/cases/prchain/pair_0e3bd4c.json); and at
  ff/70C, where the currents are picoamperes and ngspice's own operating point of a
  chain converges, six pairs against ngspice's solution of the whole chain.
* The choices at the final bracket on unequal inputs in both orders: the end nearer the
  far end's target, the input current's tolerance (of the larger magnitude, or the floor),
  and the far end's least and greatest reach named when no state exists.
"""

import dataclasses
import json
from pathlib import Path

import numpy as np
import pytest

from iftrip import bench, kit, lowfreq, netlist as nl, prchain

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "prchain" / "pair_0e3bd4c.json"
UT = 0.02585


def analytic_table(i0=1e-15, n_slope=1.3, body=0.0, lo=-0.2, hi=0.6, step=0.005):
    """A diode-connected PMOS-like device: channel current from the higher of its two
    terminals to the lower, I = i0 exp((v_hi - v_g)/(n U_T)) (1 - exp(-|v_s - v_d| / U_T))
    with the gate at the drain terminal; ``body`` A drawn from the body into each terminal."""
    v = lo + step * np.arange(int(round((hi - lo) / step)) + 1)
    vs, vd = np.meshgrid(v, v, indexing="ij")
    # gate at vd: the source side's overdrive is (vs - vd) when vs is higher, 0 when vd is
    over = np.where(vs > vd, vs - vd, 0.0)
    ich = i0 * np.exp(over / (n_slope * UT)) * (1 - np.exp(-np.abs(vs - vd) / UT)) * np.sign(vs - vd)
    i_s = ich - body          # from the source node into the device: the channel out, the body in
    i_d = -ich - body
    return prchain.Table(lo, step, len(v), i_s, i_d)


@pytest.mark.parametrize("pairs", [1, 2, 6])
def test_zero_bias_conductance_is_g0_over_2n(pairs):
    t = analytic_table()
    g0 = 1e-15 / UT                      # dI/dV of one device at zero bias: i0 / U_T
    sol = prchain.solve(t, pairs, 0.2, 0.2)
    assert abs(sol.i_into_x) < 1e-20
    g_out, g_in = prchain.conductance(t, pairs, 0.2, 0.2, 0.001)
    want = g0 / (2 * pairs)
    assert g_out == pytest.approx(want, rel=0.03, abs=0)
    assert g_in == pytest.approx(want, rel=0.03, abs=0)
    assert not g_out == pytest.approx(2 * want, rel=0.03, abs=0)


def test_current_flows_from_the_higher_end():
    t = analytic_table()
    assert prchain.solve(t, 3, 0.25, 0.2).i_into_x < 0      # X above the far end: current leaves X
    assert prchain.solve(t, 3, 0.15, 0.2).i_into_x > 0


def test_body_current_is_pushed_into_both_ends():
    t = analytic_table(body=2e-16)
    sol = prchain.solve(t, 2, 0.2, 0.2)
    assert sol.i_into_x > 0
    # the internal nodes float above the ends
    assert all(v > 0.2 for v in sol.nodes)


def test_table_from_wrdata_checks_its_grid_and_rows():
    n = 3
    v = np.array([0.0, 0.1, 0.2])
    rows = np.array([[v[k], 1.0, 2.0] for j in range(n) for k in range(n)])
    t = prchain.table_from_wrdata(rows, 0.0, 0.1, n, 1000.0)
    assert t.i_s[0, 0] == pytest.approx(1e-3)
    with pytest.raises(prchain.ChainError):
        prchain.table_from_wrdata(rows[:-1], 0.0, 0.1, n, 1000.0)
    bad = rows.copy()
    bad[1, 0] = 0.5
    with pytest.raises(prchain.ChainError):
        prchain.table_from_wrdata(bad, 0.0, 0.1, n, 1000.0)
    bad = rows.copy()
    bad[4, 1] = float("nan")
    with pytest.raises(prchain.ChainError):
        prchain.table_from_wrdata(bad, 0.0, 0.1, n, 1000.0)


def test_reading_outside_the_grid_fails():
    t = analytic_table()
    with pytest.raises(prchain.ChainError):
        t.src(0.7, 0.2)


# ------------------------------------------------------------------ structure

def _devices(params_edit=None):
    params = nl.load_params()
    if params_edit:
        params_edit(params)
    return params, nl.parse(nl.render(params, "sim"))[2]


def test_find_chain_reads_the_rendered_netlist():
    params, devs = _devices()
    n = params["pres"]["pairs"]
    for node, far in (("XP", "OUTN"), ("XN", "OUTP")):
        ch = prchain.find_chain(devs, node)
        assert ch.pairs == n and ch.end == far
        assert len(ch.nodes) == 2 * n - 1 and len(ch.devices) == 2 * n
        assert (ch.w_um, ch.l_um) == (params["pres"]["w"], params["pres"]["l"])


@pytest.mark.parametrize("pairs", [1, 3])
def test_find_chain_follows_the_pairs_parameter(pairs):
    _, devs = _devices(lambda p: p["pres"].__setitem__("pairs", pairs))
    assert prchain.find_chain(devs, "XP").pairs == pairs


def test_find_chain_refuses_a_middle_node_with_another_device():
    _, devs = _devices()
    ch = prchain.find_chain(devs, "XP")
    k = next(i for i, d in enumerate(devs) if d.kind == "nmos")
    devs[k] = dataclasses.replace(devs[k], nets=(ch.nodes[0],) + tuple(devs[k].nets[1:]))
    with pytest.raises(prchain.ChainError):
        prchain.find_chain(devs, "XP")


def test_find_chain_refuses_unequal_sizes():
    _, devs = _devices()
    ch = prchain.find_chain(devs, "XP")
    k = next(i for i, x in enumerate(devs) if x.name == ch.devices[-1])
    devs[k] = dataclasses.replace(devs[k], l_um=devs[k].l_um / 2)
    with pytest.raises(prchain.ChainError):
        prchain.find_chain(devs, "XP")


# ------------------------------------------------------------------ the kit's device

def _kit_table(tmp_path, mos, temp, w=0.15, l=10, m=1000, step=0.005):
    folder = tmp_path / f"{mos}_{temp:g}"
    env = kit.prepare_run_folder(folder)
    g = dict(start=-0.2, stop=0.6, step=step)
    deck = bench.render("lowfreq_prdev.sp.j2", title="test", mos=mos, temp=temp, options="gmin=1e-16",
                        vdd=0.5, pr=dict(w=w, l=l, m=m), g=g)
    (folder / "dev.sp").write_text(deck, encoding="utf-8")
    bench.run_ngspice(folder, "dev.sp", env, 600)
    n = int(round(0.8 / step)) + 1
    d = lowfreq.read_wrdata(folder / "dc_prdev.txt", ["i(vas)", "i(vad)"], rows=n * n)
    return prchain.table_from_wrdata(d, -0.2, step, n, m), folder, env


CASES = json.loads(CASE.read_text(encoding="utf-8"))["corners"]


@pytest.mark.parametrize("cid", sorted(CASES))
def test_one_pair_agrees_with_the_earlier_middle_node_method(tmp_path, cid):
    c = CASES[cid]
    mos, temp = cid.split("/")[0], float(cid.split("/")[1].rstrip("C"))
    t, _, _ = _kit_table(tmp_path, mos, temp)
    sol = prchain.solve(t, 1, c["v_x"], c["v_out_cm"])
    g_out, _ = prchain.conductance(t, 1, c["v_x"], c["v_out_cm"], 0.001, 1e-17)
    # the earlier figures are rounded (v_out_cm to the millivolt: up to 4 % in the pair's
    # current where the drop across it is 35 mV); the methods differed by up to 9 % on the
    # conductance at these points
    assert sol.i_into_x == pytest.approx(c["i_pr_a"], rel=0.12, abs=2e-16)
    assert 1 / g_out == pytest.approx(c["r_pr_ohm"], rel=0.15, abs=0)
    assert not 1 / g_out == pytest.approx(2 * c["r_pr_ohm"], rel=0.15, abs=0)


def test_six_pairs_against_ngspice_at_ff_70C(tmp_path):
    """At ff/70C the chain's currents are picoamperes and ngspice's own operating point of
    the whole chain converges: its current into X must match the shooting's."""
    t, folder, env = _kit_table(tmp_path, "ff", 70.0)
    n, vx, vo = 6, 0.2212, 0.183
    lines = ["* chain of six pairs", ".lib cornerMOSlv.lib mos_ff", ".temp 70", ".options gmin=1e-16",
             "VDD VDD 0 0.5", f"VX N0 0 {vx}", f"VO N{n} 0 {vo}"]
    for k in range(n):
        lines.append(f"XA{k} M{k} M{k} N{k} VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1000")
        lines.append(f"XB{k} M{k} M{k} N{k + 1} VDD sg13_lv_pmos w=0.15u l=10u ng=1 m=1000")
    lines += [".control", "op", "print i(VX)", ".endc", ".end"]
    (folder / "chain.sp").write_text("\n".join(lines) + "\n", encoding="utf-8")
    log, _ = bench.run_ngspice(folder, "chain.sp", env, 300)
    assert not lowfreq.op_failed(log)
    i_ng = float(next(x for x in log.splitlines() if x.strip().lower().startswith("i(vx)")).split("=")[1]) / 1000
    sol = prchain.solve(t, n, vx, vo)
    # ngspice's i(VX) is the current through VX from + to -, i.e. the current the chain puts INTO X
    assert sol.i_into_x == pytest.approx(i_ng, rel=0.05, abs=0)
    assert not sol.i_into_x == pytest.approx(-i_ng, rel=0.05, abs=0)


# ------------------------------------------------------------------ selections at the bracket,
# on unequal inputs in both orders


def test_nearer_end_is_the_least_residual_in_both_orders():
    """Of the final bracket's two ends, the one whose far end lies nearer its target (the
    least |residual|, of either sign) is taken, in both orders; a tie keeps the first."""
    a, b = (-2e-6, ["a"], 1e-15, 0), (5e-7, ["b"], 1.1e-15, 0)
    assert prchain.nearer(a, b) is b and prchain.nearer(b, a) is b
    c = (3e-6, ["c"], 1e-15, 0)
    assert prchain.nearer(a, c) is a and prchain.nearer(c, a) is a
    d = (2e-6, ["d"], 1e-15, 0)
    assert prchain.nearer(a, d) is a and prchain.nearer(d, a) is d


@pytest.mark.parametrize("order", [+1, -1])
def test_currents_differ_relative_to_the_larger_or_the_floor(order):
    """The input current is decided when the bracket's two ends agree within i_rel of the
    larger magnitude or i_abs, whichever is more: 1.0 and 1.105 pA agree at i_rel 0.1
    (0.105 pA within 0.1105, though past 0.1 of the smaller), 1.0 and 1.2 pA do not; with
    currents near zero the floor i_abs governs (0.5 fA apart within 1 fA, 2 fA apart not);
    each pair in both orders."""
    def differ(a, b):
        return prchain.currents_differ(*(a, b)[::order], 0.1, 1e-15)
    assert not differ(1e-12, 1.105e-12)
    assert differ(1e-12, 1.2e-12)
    assert not differ(1e-16, 6e-16)
    assert differ(1e-16, 2.1e-15)


@pytest.mark.parametrize("sense", [+1, -1])
def test_no_state_names_the_far_ends_least_and_greatest_reach(monkeypatch, sense):
    """Where the far end cannot reach its target inside the grid, the message gives the
    least and the greatest far-end voltage the scan reached, in that order, whether the
    far end rises or falls with V(M0)."""
    t = analytic_table()

    def shoot(_t, _pairs, v_x, vm):
        vn = 0.3 + sense * 0.1 * (vm - 0.2)          # 0.26 to 0.34 V over the grid -0.2..0.6 V
        return vn, [vm], 0.0, 0
    monkeypatch.setattr(prchain, "_shoot", shoot)
    with pytest.raises(prchain.ChainError, match=r"far end reached 0\.2600 to 0\.3400 V"):
        prchain.solve(t, 1, 0.2, 0.45)
