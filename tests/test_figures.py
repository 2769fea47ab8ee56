"""Each reported figure against an independent simulation or calculation.

Tight enough to catch a factor of 2, a swapped edge or sense, and min for max:

- gain: against 20 log10(Cin / Cf) computed from the rendered netlist's
  capacitors (the closed-loop gain of the capacitive feedback network), within
  1 dB at every corner and for both sources (a factor of 2 is 6 dB); the
  bench itself refuses a response of the wrong sense.
- bandwidth: an independent sine bench (benches/templates/sine.sp.j2) at the
  typical corner drives a differential sine, of the step's amplitude (the
  loop's speed depends on the signal level), at the step bench's reported
  -3 dB frequency; a least-squares fit over whole sine periods gives the gain
  there relative to the reported low-frequency gain: it must lie between -4.5
  and -1.5 dB (-3 dB if the report is right; a bandwidth off by a factor of 2
  either way gives about -1 or -7 dB for one pole, -0.3 or -12 dB for two),
  and the phase lag between 20 and 160 degrees (the closed loop is sampled and
  not single-pole; a swapped sense shifts it by 180).
- power: the same runs' return current through VSS, averaged here on a
  uniform time grid with numpy alone over the bench's windows, must equal the
  reported VDD power within 2 % (charge conservation), at every corner and for
  both states; and the sine bench's power (a third circuit state) must lie
  between the step bench's two states, within 10 %.
"""

import json
import math
from pathlib import Path

import numpy as np
import pytest
import scipy.linalg

from iftrip import bench, kit, measure, models, netlist as nl
from iftrip.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = load_spec(ROOT / "spec" / "amplifier.yaml")
SIM = ROOT / "build" / "sim"
NETLIST = ROOT / "build" / "netlist" / "iftrip_amp.spice"


def sim_runs(source):
    p = SIM / f"{source}.json"
    if not p.is_file():
        pytest.fail(f"{p} is missing: run the main job (make) first")
    d = json.loads(p.read_text())
    assert not d["failures"], d["failures"]
    return {r["corner"]: r for r in d["runs"]}


def cap_ratio_db():
    _, _, devices = nl.parse(NETLIST.read_text())
    caps = {d.name: d for d in devices if d.kind == "mim"}
    cin, cf = caps["XCINP"], caps["XCFP"]
    assert (cin.w_um, cin.l_um) == (cf.w_um, cf.l_um), "Cin and Cf are built from the same unit"
    assert (caps["XCINN"].m, caps["XCFN"].m) == (cin.m, cf.m)
    return 20 * math.log10(cin.m / cf.m)


@pytest.mark.parametrize("source", ["schematic", "extracted"])
def test_gain_against_capacitor_ratio(source):
    calc = cap_ratio_db()
    assert abs(calc - 26.02) < 0.01
    for corner, r in sim_runs(source).items():
        g = r["figures"]["gain_db"]
        assert abs(g - calc) <= 1.0, f"{source} {corner}: gain {g:.3f} dB, capacitor ratio {calc:.3f} dB"


def uniform_mean(t, y, a, b, n=20001):
    tt = np.linspace(a, b, n)
    return float(np.mean(np.interp(tt, t, y)))


@pytest.mark.parametrize("source", ["schematic", "extracted"])
def test_power_against_return_current(source):
    for corner, r in sim_runs(source).items():
        w = bench.read_raw(Path(r["run_folder"]) / "step.raw", bench.STEP_VECTORS)
        t, pd, ivss = w["time"], w["v(xa.pd)"], w["i(vss)"]
        edges = measure.rising_edges(t, pd, r["vdd"] / 2)
        n = bench.load_settings()["step"]["n_avg"]
        a1, b1 = measure.last_periods(edges, r["tstep_s"], n)
        a3, b3 = measure.last_periods(edges, t[-1], n)
        p_pre = uniform_mean(t, ivss, a1, b1) * r["vdd"] * 1e9
        p_post = uniform_mean(t, ivss, a3, b3) * r["vdd"] * 1e9
        f = r["figures"]
        assert abs(p_pre - f["power_pre_nw"]) <= 0.02 * f["power_pre_nw"], (corner, p_pre, f)
        assert abs(p_post - f["power_post_nw"]) <= 0.02 * f["power_post_nw"], (corner, p_post, f)
        assert f["power_nw"] == max(f["power_pre_nw"], f["power_post_nw"])


def fit_sine(t, y, f, a, b, n=40001):
    tt = np.linspace(a, b, n)
    yy = np.interp(tt, t, y)
    m = np.column_stack([np.sin(2 * np.pi * f * tt), np.cos(2 * np.pi * f * tt), np.ones_like(tt)])
    (s, c, _), *_ = scipy.linalg.lstsq(m, yy)
    return math.hypot(s, c), math.atan2(c, s)


@pytest.fixture(scope="module")
def sine_run(tmp_path_factory):
    typ = SPEC.ci_corners()[0]
    step = sim_runs("schematic")[typ.id]
    st = bench.load_settings()
    mode = st["production"]
    folder = tmp_path_factory.mktemp("sine")
    env = kit.prepare_run_folder(folder, psp_osdi=models.build())
    period = step["period_probe_s"]
    freq = step["figures"]["f3db_hz"]
    n_sine = 4
    tstop = 20 * period + n_sine / freq + 2 / freq
    cell, ports = bench.subckt_ports(NETLIST)
    vamp = st["step"]["vstep_v"] / 2    # per side: the step's differential amplitude as the sine's peak
    deck = bench.render("sine.sp.j2", title="sine bench at the reported -3 dB frequency", mos=typ.mos,
                        cap=typ.cap, temp=typ.temp_c, netlist=str(NETLIST.resolve()), options=mode["options"],
                        vdd=step["vdd"], vamp=vamp, freq=f"{freq:.6g}", vin_cm=st["step"]["vin_cm_v"],
                        ports=ports, cell=cell, cload=f"{step['cload_pf']:g}p", vic=step["trip_v"],
                        tprint=f"{period / 500:.4e}", tstop=f"{tstop:.6e}",
                        maxstep=f"{period / st['step']['maxstep_per_period']:.4e}", outfile="sine.raw")
    (folder / "sine.sp").write_text(deck)
    bench.run_ngspice(folder, "sine.sp", env, 3600)
    w = bench.read_raw(folder / "sine.raw", ("v(outp)", "v(outn)", "v(xa.pd)", "i(vdd)", "v(inp)", "v(inn)"))
    assert w["time"][-1] >= tstop * (1 - 1e-6), "the sine run stopped early"
    return {"w": w, "freq": freq, "tstop": tstop, "n_sine": n_sine, "step": step, "vamp": vamp}


def test_bandwidth_against_sine_bench(sine_run):
    w, f = sine_run["w"], sine_run["freq"]
    t = w["time"]
    a, b = sine_run["tstop"] - sine_run["n_sine"] / f, sine_run["tstop"]
    amp_out, ph_out = fit_sine(t, w["v(outp)"] - w["v(outn)"], f, a, b)
    amp_in, ph_in = fit_sine(t, w["v(inp)"] - w["v(inn)"], f, a, b)
    assert abs(amp_in - 2 * sine_run["vamp"]) < 0.02 * amp_in
    g_lf = 10 ** (sine_run["step"]["figures"]["gain_db"] / 20)
    rel_db = 20 * math.log10(amp_out / amp_in / g_lf)
    lag = math.degrees((ph_in - ph_out + math.pi) % (2 * math.pi) - math.pi)
    assert -4.5 <= rel_db <= -1.5, f"gain at the reported -3 dB frequency {f:.0f} Hz is {rel_db:.2f} dB"
    print(f"sine bench at {f:.0f} Hz: {rel_db:.2f} dB, phase lag {lag:.1f} degrees")
    assert 20.0 <= lag <= 160.0, f"phase lag {lag:.1f} degrees at {f:.0f} Hz"


def test_power_of_sine_state_between_step_states(sine_run):
    w = sine_run["w"]
    t, pd, ivdd = w["time"], w["v(xa.pd)"], w["i(vdd)"]
    edges = measure.rising_edges(t, pd, sine_run["step"]["vdd"] / 2)
    f = sine_run["freq"]
    a = sine_run["tstop"] - sine_run["n_sine"] / f
    e = edges[edges >= a]
    p = -measure.mean_between(t, ivdd, e[0], e[-1]) * sine_run["step"]["vdd"] * 1e9
    s = sine_run["step"]["figures"]
    lo, hi = min(s["power_pre_nw"], s["power_post_nw"]), max(s["power_pre_nw"], s["power_post_nw"])
    assert 0.9 * lo <= p <= 1.1 * hi, f"sine-state power {p:.2f} nW, step states {lo:.2f}-{hi:.2f} nW"
