"""The long 5 Hz sine bench (iftrip/longsine.py): its measurement, its inputs and its gates.

Fast tests, no ngspice:

- the Fourier gain and THD of synthetic sines (known gain, a known 2nd and 3rd harmonic,
  a fast square-ish ripple not locked to the sine, a slow drift, uneven time steps) come out
  within a tight tolerance, and a factor of 2 in amplitude or a swapped sign is caught;
- a record with fewer than one whole measured period, a NaN sample, a missing vector or an
  unparsable settings file fails;
- the corner choice (longest measured period) on unequal inputs in both orders: swapping the
  least and the greatest period swaps the choice (a choice of the shortest would fail);
- the start state read from a minimal lowfreq.json written in tmp_path (a missing key fails),
  with and without the pseudo-resistor nodes;
- the signal's amplitude from the specification's rows, the gates, the deck's template.
"""

from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np
import yaml
import pytest

from iftrip import bench, longsine as ls
from iftrip.spec import Corner, load_spec

ROOT = Path(__file__).resolve().parent.parent
F = 5.0
# differential input peak of the synthetic records: the deck's own (THD row's level, gain row's nominal)
VIN = ls.signal_from_spec(load_spec(ROOT / "spec" / "amplifier.yaml"))["vin_peak_diff_v"]
G = 19.5                    # known gain
H2, H3 = 0.012, 0.005       # known harmonics relative to the fundamental


def record(gain=G, sign=1.0, h2=H2, h3=H3, ripple=3e-3, drift=1.5e-3, n_periods=2, seed=7, t_end=None,
           vin=VIN):
    """A 5 Hz record on an uneven time axis: inputs +-vin/2 about 0.25 V, outputs about 0.19 V
    with the differential output gain * vin * (fundamental + h2 + h3), a slow drift and a
    square-ish ripple at 3137 Hz (not a harmonic of 5 Hz)."""
    rng = np.random.default_rng(seed)
    t_end = n_periods / F if t_end is None else t_end
    steps = rng.uniform(2e-6, 6e-6, int(t_end / 2e-6) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= t_end]
    if t[-1] < t_end:
        t = np.append(t, t_end)
    w = 2 * np.pi * F
    phi = -0.13
    din = vin * np.sin(w * t)
    dout = sign * gain * vin * (np.sin(w * t + phi) + h2 * np.sin(2 * (w * t + phi) + 0.4)
                                + h3 * np.sin(3 * (w * t + phi) - 1.1))
    dout = dout + 2e-3 + drift * t / t_end + ripple * np.tanh(8 * np.sin(2 * np.pi * 3137.0 * t))
    cm = 0.19 + 0.5 * ripple * np.tanh(8 * np.cos(2 * np.pi * 3137.0 * t))
    return {"time": t, "v(inp)": 0.25 + din / 2, "v(inn)": 0.25 - din / 2,
            "v(outp)": cm + dout / 2, "v(outn)": cm - dout / 2}


def figs(w, n=1, a=1 / F, harm=10, vin=VIN):
    return ls.sine_figures(w, F, a, n, harm, vin, 1e-3)


# --------------------------------------------------------------------------- Fourier

def test_known_gain_and_thd():
    f = figs(record())
    assert f["gain_db"] == pytest.approx(20 * math.log10(G), abs=2e-3)
    assert f["thd_pct"] == pytest.approx(100 * math.hypot(H2, H3), abs=0.01)
    assert f["harmonics_rel_pct"][1] == pytest.approx(100 * H2, abs=0.01)
    assert f["harmonics_rel_pct"][2] == pytest.approx(100 * H3, abs=0.01)
    assert f["phase_deg"] == pytest.approx(math.degrees(-0.13), abs=0.05)
    assert f["vin_fund_peak_v"] == pytest.approx(VIN, rel=1e-5)
    assert f["thd_in_pct"] < 1e-3
    assert f["out_drift_v"] == pytest.approx(1.5e-3 / 2, abs=1e-4)      # over one of the two periods (ripple leaks a little)
    assert f["periods"] == 1 and f["harmonics"] == 10


def test_pure_sine_has_no_distortion_under_ripple():
    f = figs(record(h2=0, h3=0))
    assert f["thd_pct"] < 0.02          # a 3 mV square ripple leaks about 0.013 % over one sine period
    assert figs(record(h2=0, h3=0, ripple=0))["thd_pct"] < 1e-6
    assert f["gain_db"] == pytest.approx(20 * math.log10(G), abs=2e-3)


def test_two_measured_periods_agree():
    w = record(n_periods=3)
    f1, f2 = figs(w, n=1), figs(w, n=2)
    assert f2["gain_db"] == pytest.approx(f1["gain_db"], abs=2e-3)
    assert f2["thd_pct"] == pytest.approx(f1["thd_pct"], abs=0.01)


def test_drift_term_matters():
    """Without the straight line a drift of a few mV leaks into every harmonic bin."""
    f = figs(record(h2=0, h3=0, drift=5e-3, ripple=0))
    assert f["thd_pct"] < 0.005
    assert f["thd_plain_pct"] > 0.2


def test_factor_of_two_in_amplitude_is_caught():
    f = figs(record(gain=2 * G))
    assert abs(f["gain_db"] - 20 * math.log10(G)) == pytest.approx(20 * math.log10(2), abs=2e-3)
    assert not abs(f["gain_db"] - 20 * math.log10(G)) < 0.1
    # a deck whose input is twice the amplitude asked for fails
    with pytest.raises(ls.LongSineError, match="input's fundamental"):
        figs(record(vin=2 * VIN))


def test_swapped_sign_fails():
    with pytest.raises(ls.LongSineError, match="wrong sense"):
        figs(record(sign=-1.0))
    w = record()
    w["v(outp)"], w["v(outn)"] = w["v(outn)"], w["v(outp)"]
    with pytest.raises(ls.LongSineError, match="wrong sense"):
        figs(w)


def test_less_than_one_whole_period_fails():
    w = record(t_end=0.39)                        # settle 0.2 s, then 0.19 s: not one whole period
    with pytest.raises(ls.LongSineError, match="whole"):
        figs(w)
    w = record()
    with pytest.raises(ls.LongSineError, match="whole"):
        figs(w, n=2)                              # two periods asked, one held after the settle
    full = record()
    keep = full["time"] >= 0.25
    w = {k: v[keep] for k, v in full.items()}
    with pytest.raises(ls.LongSineError, match="whole"):
        figs(w)                                   # starts after the window's start
    with pytest.raises(ls.LongSineError, match="whole number"):
        ls.project(record()["time"], record()["v(inp)"], F, 0.2, 0, 10)


def test_nan_sample_fails():
    w = record()
    w["v(outp)"] = w["v(outp)"].copy()
    w["v(outp)"][len(w["time"]) * 3 // 4] = np.nan
    with pytest.raises(ls.LongSineError, match="non-finite"):
        figs(w)


@pytest.mark.parametrize("missing", ["v(outp)", "v(outn)", "v(inp)", "v(inn)", "time"])
def test_missing_vector_fails(missing):
    w = record()
    del w[missing]
    with pytest.raises(ls.LongSineError, match="missing"):
        figs(w)


def test_state_figures_need_their_vectors():
    w = record()
    with pytest.raises(ls.LongSineError, match="missing"):
        ls.state_figures(w, 0.2, 0.4, 0.5)


# --------------------------------------------------------------------------- settings

def test_settings_file_loads_and_garbage_fails(tmp_path):
    s = ls.load_settings()
    assert s["runs"]["settle_periods"] >= 1 and s["runs"]["measure_periods"] >= 1
    bad = tmp_path / "bad.yaml"
    bad.write_text("runs: [gmin: 1e-16\n  settle: {", encoding="utf-8")
    with pytest.raises(ls.LongSineError, match="cannot read"):
        ls.load_settings(bad)
    bad.write_text("just a string\n", encoding="utf-8")
    with pytest.raises(ls.LongSineError, match="mapping"):
        ls.load_settings(bad)
    with pytest.raises(ls.LongSineError, match="cannot read"):
        ls.load_settings(tmp_path / "absent.yaml")


@pytest.mark.parametrize("edit,match", [
    (lambda d: d["runs"].pop("gmin"), "no 'gmin'"),
    (lambda d: d["runs"].__setitem__("settle_periods", 0), "settle_periods"),
    (lambda d: d["runs"].__setitem__("measure_periods", 0.5), "measure_periods"),
    (lambda d: d["runs"].__setitem__("moved_start_v", 0), "moved_start_v"),
    (lambda d: d["fourier"].__setitem__("harmonics", 1), "harmonics"),
    (lambda d: d["tolerances"]["start"].pop("thd_pp"), "thd_pp"),
    (lambda d: d.pop("timeout_s"), "timeout_s"),
    (lambda d: d["runs"].__setitem__("tight", []), "tight"),
])
def test_settings_with_a_bad_value_fail(tmp_path, edit, match):
    import yaml
    d = yaml.safe_load((ROOT / "benches" / "longsine.yaml").read_text(encoding="utf-8"))
    edit(d)
    p = tmp_path / "s.yaml"
    p.write_text(yaml.safe_dump(d), encoding="utf-8")
    with pytest.raises(ls.LongSineError, match=match):
        ls.load_settings(p)


def test_tight_candidates_resolve_against_the_bench_settings():
    st = bench.load_settings()
    cands = [ls.tight_settings(c, st) for c in ls.load_settings()["runs"]["tight"]]
    assert cands[0]["options"] == st["reference"]["options"]
    assert cands[0]["maxstep_divisor"] == st["reference"]["maxstep_divisor"]
    with pytest.raises(ls.LongSineError, match="no settings section"):
        ls.tight_settings({"name": "x", "settings": "nonesuch"}, st)


# --------------------------------------------------------------------------- corner

CORNERS = [Corner("typical", "tt", "cap_typ", 27.0), Corner("slow_cold", "ss", "cap_wcs", 0.0),
           Corner("fast_hot", "ff", "cap_bcs", 70.0)]


@pytest.mark.parametrize("order", [1, -1])
def test_longest_period_is_chosen_in_both_orders(order):
    periods = {"tt/cap_typ/27C": 1.79e-5, "ss/cap_wcs/0C": 2.05e-4, "ff/cap_bcs/70C": 2.66e-6}
    items = list(periods.items())[::order]
    assert ls.pick_longest(dict(items)) == "ss/cap_wcs/0C"
    # least and greatest swapped: the choice follows the greatest
    swapped = dict(items)
    swapped["ss/cap_wcs/0C"], swapped["ff/cap_bcs/70C"] = periods["ff/cap_bcs/70C"], periods["ss/cap_wcs/0C"]
    assert ls.pick_longest(swapped) == "ff/cap_bcs/70C"


def write_sim(tmp_path, periods, drop=None):
    runs = [{"corner": k, "period_probe_s": v} for k, v in periods.items() if k != drop]
    p = tmp_path / "schematic.json"
    p.write_text(json.dumps({"runs": runs, "failures": [], "commit": "abc", "netlist": "n.spice"}), encoding="utf-8")
    return p


@pytest.mark.parametrize("order", [1, -1])
def test_choose_corner_from_the_step_bench_result(tmp_path, order):
    periods = {"tt/cap_typ/27C": 1.79e-5, "ss/cap_wcs/0C": 2.05e-4, "ff/cap_bcs/70C": 2.66e-6}
    p = write_sim(tmp_path, dict(list(periods.items())[::order]))
    c, rec = ls.choose_corner(p, CORNERS)
    assert c.id == "ss/cap_wcs/0C" and rec["chosen"] == c.id and "longest" in rec["why"]
    p = write_sim(tmp_path, {"tt/cap_typ/27C": 1.79e-5, "ss/cap_wcs/0C": 2.66e-6, "ff/cap_bcs/70C": 2.05e-4})
    assert ls.choose_corner(p, CORNERS[::order])[0].id == "ff/cap_bcs/70C"


def test_corner_choice_fails_on_bad_input(tmp_path):
    periods = {"tt/cap_typ/27C": 1.79e-5, "ss/cap_wcs/0C": 2.05e-4, "ff/cap_bcs/70C": 2.66e-6}
    with pytest.raises(ls.LongSineError, match="0 runs"):
        ls.choose_corner(write_sim(tmp_path, periods, drop="tt/cap_typ/27C"), CORNERS)
    with pytest.raises(ls.LongSineError, match="tie"):
        ls.pick_longest({"a": 1e-4, "b": 1e-4, "c": 1e-5})
    with pytest.raises(ls.LongSineError, match="positive"):
        ls.pick_longest({"a": float("nan"), "b": 1e-4})
    with pytest.raises(ls.LongSineError, match="not found"):
        ls.choose_corner(tmp_path / "absent.json", CORNERS)


# --------------------------------------------------------------------------- start state

def write_lowfreq(tmp_path, op_extra=None, drop=None, mirror=None):
    ss = {"mos": "ss", "temp_c": 0.0, "id": "ss/0C", "op": {"exists": True, "v_x": 0.2343652, "v_rm": 0.215},
          "range": {"lo_v": 0.118, "hi_v": 0.2497}}
    ss["op"].update(op_extra or {})
    if drop == "v_x":
        del ss["op"]["v_x"]
    if drop == "range":
        del ss["range"]
    if drop == "op":
        del ss["op"]
    tt = {"mos": "tt", "temp_c": 0.0, "id": "tt/0C", "op": {"exists": True, "v_x": 0.19},
          "range": {"lo_v": 0.1, "hi_v": 0.26}}
    p = tmp_path / "lowfreq.json"
    d = {"commit": "abc", "netlist": "n.spice", "corners": [tt, ss]}
    if mirror is not None:
        d["pseudo_resistor"] = {"mirror_nodes": mirror}
    p.write_text(json.dumps(d), encoding="utf-8")
    return p


PROBE_STATE = {"OUTP": 0.1925, "OUTN": 0.1924, "XA.XP": 0.1927, "XA.XN": 0.1926, "XA.RMP": 0.188,
               "XA.RMN": 0.1881, "XA.PD": 0.2}


def test_start_state_from_the_analysis(tmp_path):
    s = ls.read_slow_state(write_lowfreq(tmp_path), CORNERS[1])
    assert s["v_x"] == pytest.approx(0.2343652) and s["pr_nodes"] == {} and s["lowfreq_corner"] == "ss/0C"
    assert s["range"] == {"lo_v": 0.118, "hi_v": 0.2497}
    ic = ls.start_state(PROBE_STATE, s)
    assert ic["XA.XP"] == ic["XA.XN"] == pytest.approx(0.2343652)
    assert ic["XA.RMP"] == 0.188 and ic["OUTP"] == 0.1925          # the rest: the probe's end
    icb = ls.start_state(PROBE_STATE, s, -0.04)
    assert icb["XA.XP"] == icb["XA.XN"] == pytest.approx(0.1943652)
    assert PROBE_STATE["XA.XP"] == 0.1927                           # the probe's state is not changed


def test_start_state_with_pseudo_resistor_nodes(tmp_path):
    s = ls.read_slow_state(write_lowfreq(tmp_path, {"pr_nodes": {"RMP": 0.2151}}), CORNERS[1])
    assert s["pr_nodes"] == {"RMP": 0.2151, "RMN": 0.2151}
    ic = ls.start_state(PROBE_STATE, s)
    assert ic["XA.RMP"] == ic["XA.RMN"] == 0.2151
    # an XN-side name given is kept as given
    s = ls.read_slow_state(write_lowfreq(tmp_path, {"pr_nodes": {"XA.RMP": 0.2151, "RMN": 0.2149}}), CORNERS[1])
    assert s["pr_nodes"] == {"RMP": 0.2151, "RMN": 0.2149}
    # a node that is no net of the block fails
    s = ls.read_slow_state(write_lowfreq(tmp_path, {"pr_nodes": {"RMQP": 0.2}}), CORNERS[1])
    with pytest.raises(ls.LongSineError, match="not a net"):
        ls.start_state(PROBE_STATE, s)
    with pytest.raises(ls.LongSineError, match="not a number"):
        ls.read_slow_state(write_lowfreq(tmp_path, {"pr_nodes": {"RMP": "x"}}), CORNERS[1])
    assert ls.mirror_name("RMP") == "RMN" and ls.mirror_name("NP1P") == "NP1N"
    assert ls.mirror_name("RMP0") == "RMN0" and ls.mirror_name("RJP3") == "RJN3"
    with pytest.raises(ls.LongSineError):
        ls.mirror_name("ACM")


@pytest.mark.parametrize("drop", ["v_x", "range", "op"])
def test_start_state_missing_key_fails(tmp_path, drop):
    with pytest.raises(ls.LongSineError, match="lacks"):
        ls.read_slow_state(write_lowfreq(tmp_path, drop=drop), CORNERS[1])


def test_start_state_other_failures(tmp_path):
    with pytest.raises(ls.LongSineError, match="not found"):
        ls.read_slow_state(tmp_path / "absent.json", CORNERS[1])
    with pytest.raises(ls.LongSineError, match="0 analysis corners"):
        ls.read_slow_state(write_lowfreq(tmp_path), CORNERS[2])
    with pytest.raises(ls.LongSineError, match="no XA.XN"):
        ls.start_state({k: v for k, v in PROBE_STATE.items() if k != "XA.XN"},
                       ls.read_slow_state(write_lowfreq(tmp_path), CORNERS[1]))


# --------------------------------------------------------------------------- signal, gates, deck

def test_signal_from_the_specification():
    spec = load_spec(ROOT / "spec" / "amplifier.yaml")
    s = ls.signal_from_spec(spec)
    c = spec.row("thd").conditions
    assert s["freq_hz"] == float(c["frequency_hz"])
    assert s["vin_peak_diff_v"] == pytest.approx(float(c["output_mvpp_diff"]) / 2e3
                                                 / 10 ** (spec.row("gain").nominal / 20), rel=1e-12)
    assert s["thd_row"]["limit"] == spec.row("thd").limit


def test_gates_just_inside_and_just_outside():
    tol = {"gain_db": 0.1, "thd_pp": 0.25}
    a = {"gain_db": 25.80, "thd_pct": 1.00}
    assert ls.gate(ls.errors_between(a, {"gain_db": 25.89, "thd_pct": 1.24}), tol, "x")["ok"]
    assert ls.gate(ls.errors_between(a, {"gain_db": 25.71, "thd_pct": 0.76}), tol, "x")["ok"]
    for b in ({"gain_db": 25.91, "thd_pct": 1.0}, {"gain_db": 25.69, "thd_pct": 1.0},
              {"gain_db": 25.8, "thd_pct": 1.26}, {"gain_db": 25.8, "thd_pct": 0.74}):
        g = ls.gate(ls.errors_between(a, b), tol, "x")
        assert not g["ok"] and len(g["misses"]) == 1


def test_deck_renders_the_sine_and_every_net():
    ic = dict(PROBE_STATE, **{"XA.XP": 0.2343652, "XA.XN": 0.2343652})
    deck = bench.render(ls.TEMPLATE, title="t", run="A", vin_peak_diff=0.005, freq=5.0, ic_nodes=ic,
                        tprint="4e-7", tstop="4.000000e-01", maxstep="8.2e-7", outfile="run.raw", mos="ss",
                        cap="cap_wcs", temp=0.0, netlist="/x/n.spice", options="reltol=1e-3 gmin=1e-16", vdd=0.5,
                        vin_cm=0.25, ports=["INP", "INN", "OUTP", "OUTN", "VDD", "VSS"], cell="iftrip_amp",
                        cload="10p")
    assert "VINP INP 0 SIN(0.25 0.0025 5.0 0 0)" in deck
    assert "VINN INN 0 SIN(0.25 -0.0025 5.0 0 0)" in deck
    assert "v(XA.XP)=0.2343652" in deck and "v(XA.RMN)=0.1881" in deck
    assert "tran 4e-7 4.000000e-01 0 8.2e-7" in deck and "gmin=1e-16" in deck
    write = [ln for ln in deck.lower().splitlines() if ln.startswith("write ")]
    assert len(write) == 1 and all(v in write[0] for v in ls.VECTORS)


# --------------------------------------------------------------------------- the whole bench, ngspice replaced

NETLIST_TEXT = ".SUBCKT iftrip_amp INP INN OUTP OUTN VDD VSS\nR1 INP INN 1\n.ENDS iftrip_amp\n"


def full_record(thd_scale=1.0):
    """A synthetic run's record with every vector the bench reads (three sine periods)."""
    w = record(n_periods=3, h2=H2 * thd_scale, h3=H3 * thd_scale)
    t = w["time"]
    w["v(xa.xp)"] = 0.23 + 1e-3 * np.sin(2 * np.pi * 2700 * t)
    w["v(xa.xn)"] = w["v(xa.xp)"].copy()
    w["v(xa.pd)"] = 0.25 * (1 + np.tanh(20 * np.sin(2 * np.pi * 2700 * t)))
    w["i(vdd)"] = -2e-9 * (1 + 0.5 * np.sin(2 * np.pi * 2700 * t))
    return w


@pytest.fixture()
def fake_bench(tmp_path, monkeypatch):
    """run_all with the probe and every ngspice run replaced; ``calls`` records the runs."""
    periods = {"tt/cap_typ/27C": 1.79e-5, "ss/cap_wcs/0C": 2.05e-4, "ff/cap_bcs/70C": 2.66e-6}
    sim = write_sim(tmp_path, periods)
    lowfreq = write_lowfreq(tmp_path)
    net = tmp_path / "iftrip_amp.spice"
    net.write_text(NETLIST_TEXT, encoding="utf-8")
    calls, cfg = [], {"fail": None, "thd_b": 1.0, "s_per_ms": {"production": 1.0, "reference": 2.0}}

    def probe(ctx, params, x_start=None):
        return {"folder": str(tmp_path / "probe"), "trip_v": 0.184, "trip_hi_v": 0.192, "t0_est_s": 2.4e-4,
                "start_v": 0.192, "period_s": 2.05e-4, "vos_v": 1e-5, "x_cm_v": 0.1927, "out_cm_v": 0.1925,
                "wall_s": 1.0, "state": dict(PROBE_STATE)}

    def run(ctx, kind, ic, mode, period, tstop, measure_fig):
        calls.append((kind, mode["name"], ic["XA.XP"], tstop))
        if cfg["fail"] == kind:
            raise bench.BenchError(f"{kind}: ngspice reported: timestep too small")
        r = {"kind": kind, "folder": str(tmp_path / kind), "settings": mode["name"], "settings_from": mode.get("from"),
             "model": mode["model"], "options": ls.gmin_options(mode["options"], 1e-16), "maxstep_s": 8e-7,
             "tstop_s": tstop, "points": 1000, "ngspice_wall_s": 10.0,
             "s_per_sim_ms": cfg["s_per_ms"].get(mode["name"], 3.0),
             "start": {"x_p_v": ic["XA.XP"], "x_n_v": ic["XA.XN"], "out_p_v": ic["OUTP"], "out_n_v": ic["OUTN"]},
             "wall_s": 11.0}
        if measure_fig:
            w = full_record(cfg["thd_b"] if kind == "B" else 1.0)
            lr = ctx.lset["runs"]
            fig = ls.sine_figures(w, F, lr["settle_periods"] / F, lr["measure_periods"],
                                  ctx.lset["fourier"]["harmonics"], ctx.signal["vin_peak_diff_v"], 1e-3)
            fig["state"] = ls.state_figures(w, *fig["window_s"], ctx.vdd)
            fig["per_period"] = ls.per_period(w, ctx.signal, ctx.lset, ctx.vdd)
            r["figures"] = fig
        return r

    monkeypatch.setattr(ls, "probe_stage", probe)
    monkeypatch.setattr(ls, "run_sine", run)
    monkeypatch.setattr(ls.models, "build", lambda *a, **k: tmp_path / "fake.osdi")
    monkeypatch.setattr(ls.kit, "check_corner", lambda **k: None)

    def go(settings=None, trial_only=False):
        return ls.run_all(ROOT / "spec" / "amplifier.yaml", net, lowfreq, sim, tmp_path / "out" / "longsine.json",
                          tmp_path / "longsine.md", tmp_path / "runs", settings or ls.SETTINGS, trial_only)
    return {"go": go, "calls": calls, "cfg": cfg, "tmp": tmp_path}


def synth_settings(tmp_path, **runs):
    import yaml
    d = yaml.safe_load((ROOT / "benches" / "longsine.yaml").read_text(encoding="utf-8"))
    d["runs"].update(runs)
    p = tmp_path / "longsine_test.yaml"
    p.write_text(yaml.safe_dump(d), encoding="utf-8")
    return p


def test_whole_bench_writes_its_result_and_report(fake_bench):
    s = synth_settings(fake_bench["tmp"], settle_periods=1, measure_periods=1)
    d = fake_bench["go"](s)
    out = fake_bench["tmp"] / "out" / "longsine.json"
    assert d["verdict"] == "pass" and out.is_file()
    assert d["corner"]["id"] == "ss/cap_wcs/0C"
    kinds = [c[0] for c in fake_bench["calls"]]
    assert kinds[:2] == ["trial_production", "trial_reference"] and sorted(kinds[2:]) == ["A", "B", "C"]
    starts = {c[0]: c[2] for c in fake_bench["calls"]}
    assert starts["A"] == starts["C"] == pytest.approx(0.2343652)
    moved = yaml.safe_load((ROOT / "benches" / "longsine.yaml").read_text(encoding="utf-8"))["runs"]["moved_start_v"]
    assert starts["B"] == pytest.approx(0.2343652 + moved) and moved != 0
    assert d["errors"]["start"]["gain_db"] == pytest.approx(0, abs=1e-9)
    assert d["projection"]["tight"] == "reference" and d["projection"]["production_s"] == pytest.approx(400.0)
    md = (fake_bench["tmp"] / "longsine.md").read_text(encoding="utf-8")
    assert "Verdict: pass" in md and "ss/cap_wcs/0C" in md and "| C |" in md
    assert len(d["runs"]["A"]["figures"]["per_period"]) == 2


def test_whole_bench_failed_run_leaves_no_result(fake_bench):
    fake_bench["cfg"]["fail"] = "C"
    s = synth_settings(fake_bench["tmp"], settle_periods=1, measure_periods=1)
    with pytest.raises(ls.LongSineError, match="run C"):
        fake_bench["go"](s)
    out = fake_bench["tmp"] / "out" / "longsine.json"
    assert not out.exists() and not out.with_suffix(".json.part").exists()
    assert not (fake_bench["tmp"] / "longsine.md").exists()


def test_whole_bench_start_gate_miss_fails(fake_bench):
    fake_bench["cfg"]["thd_b"] = 3.0                 # B's harmonics three times A's
    s = synth_settings(fake_bench["tmp"], settle_periods=1, measure_periods=1)
    d = fake_bench["go"](s)
    out = fake_bench["tmp"] / "out" / "longsine.json"
    assert d["verdict"].startswith("fail") and not d["gates"]["start"]["ok"] and d["gates"]["settings"]["ok"]
    assert not out.exists() and out.with_suffix(".json.part").is_file()
    assert "MISSED" in (fake_bench["tmp"] / "longsine.md").read_text(encoding="utf-8")


def test_whole_bench_moved_start_outside_the_range_fails(fake_bench):
    s = synth_settings(fake_bench["tmp"], moved_start_v=0.04)        # 0.274 V, above 0.2497 V
    with pytest.raises(ls.LongSineError, match="outside the analysis' working input range"):
        fake_bench["go"](s)
    assert [c[0] for c in fake_bench["calls"]] == []


def test_whole_bench_projection_beyond_the_limit(fake_bench):
    fake_bench["cfg"]["s_per_ms"] = {"production": 1.0, "reference": 100.0}
    d = fake_bench["go"](trial_only=True)
    assert d["projection"]["tight"] == "reference_options_production_step"
    fake_bench["cfg"]["s_per_ms"] = {"production": 100.0}
    with pytest.raises(ls.LongSineError, match="nothing is left to reduce"):
        fake_bench["go"](trial_only=True)


def test_pseudo_resistor_chain_nodes_with_the_analysis_mirror(tmp_path):
    """A chain's nodes (XP side) with the analysis' own XP -> XN name map."""
    state = dict(PROBE_STATE, **{"XA.RMP0": 0.2, "XA.RJP1": 0.2, "XA.RMN0": 0.2, "XA.RJN1": 0.2})
    lf = write_lowfreq(tmp_path, {"pr_nodes": {"RMP0": 0.231, "RJP1": 0.228}},
                       mirror={"RMP0": "RMN0", "RJP1": "RJN1"})
    s = ls.read_slow_state(lf, CORNERS[1])
    assert s["pr_nodes"] == {"RMP0": 0.231, "RJP1": 0.228, "RMN0": 0.231, "RJN1": 0.228}
    ic = ls.start_state(state, s)
    assert ic["XA.RJN1"] == 0.228 and ic["XA.RMN0"] == 0.231
    lf = write_lowfreq(tmp_path, {"pr_nodes": {"RMP0": 0.231, "RJP1": 0.228}}, mirror={"RMP0": "RMN0"})
    with pytest.raises(ls.LongSineError, match="no XN-side node for RJP1"):
        ls.read_slow_state(lf, CORNERS[1])
