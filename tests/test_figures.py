"""Each reported figure against an independent simulation or calculation.

Tight enough to catch a factor of 2, a swapped edge or sense, and min for max:

- gain: against 20 log10(Cin / Cf) computed from the rendered netlist's
  capacitors (the closed-loop gain of the capacitive feedback network), within
  1 dB at every corner and for both sources (a factor of 2 is 6 dB); the
  bench itself refuses a response of the wrong sense.
- bandwidth: an independent sine bench (benches/templates/sine.sp.j2) drives
  a differential sine, of the step's amplitude (the loop's speed depends on
  the signal level), at the step bench's reported -3 dB frequency, at the
  typical corner on the schematic and at the corner where the bandwidth row
  has least margin on the extracted netlist (the lowest reported -3 dB
  frequency of that source: the figure the verdict is taken on); a least-squares fit over whole sine periods gives the gain
  there relative to the reported low-frequency gain: it must lie between -4.5
  and -1.5 dB (-3 dB if the report is right; a bandwidth off by a factor of 2
  either way gives about -1 or -7 dB for one pole, -0.3 or -12 dB for two),
  and the phase lag between 20 and 160 degrees (the closed loop is sampled and
  not single-pole; a swapped sense shifts it by 180).
- power: the same runs' return current through VSS, averaged here on a
  uniform time grid with numpy alone over the bench's windows, must equal the
  reported VDD power within 2 % (charge conservation), at every corner and for
  both states; a separate simulation of the zero-input state (the worst
  state: benches/templates/power.sp.j2), started from the probe run's start
  state instead of the step run's and averaged by ngspice's own measure
  (INTEG of I(VDD) between PD edges 32 and 40, not the bench's windows), must
  agree with the reported zero-input power within 10 % at every CI corner on
  the schematic and at the greatest-power corner on the extracted netlist (a
  factor of 2 is 50 %; the unsettled 22.4 nW of the spine's tt figure against
  the settled 26.6 nW is 18.7 % of the reported figure); and the sine bench's power (a third circuit
  state) must lie between the step bench's two states, within 10 %.
"""

import json
import math
import re
import sys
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
        # the run the figures come from: the longer one after the step when the first was undecided
        raw = "step_longer.raw" if r.get("longer_run_because") else "step.raw"
        w = bench.read_raw(Path(r["run_folder"]) / raw, bench.STEP_VECTORS)
        t, pd, ivss = w["time"], w["v(xa.pd)"], w["i(vss)"]
        edges = measure.rising_edges(t, pd, r["vdd"] / 2)
        # the figures' own windows: the last n_power periods of each state (iftrip.measure; the
        # run records n_power, the longer run's own where it ran); over shorter windows the
        # common-mode loop's bursts on the extracted netlist move the mean by a few per cent
        n = r.get("n_power") or bench.load_settings()["step"]["n_power"]
        a1, b1 = measure.last_periods(edges, r["tstep_s"], n)
        a3, b3 = measure.last_periods(edges, t[-1], n)
        p_pre = uniform_mean(t, ivss, a1, b1) * r["vdd"] * 1e9
        p_post = uniform_mean(t, ivss, a3, b3) * r["vdd"] * 1e9
        f = r["figures"]
        assert abs(p_pre - f["power_pre_nw"]) <= 0.02 * f["power_pre_nw"], (corner, p_pre, f)
        assert abs(p_post - f["power_post_nw"]) <= 0.02 * f["power_post_nw"], (corner, p_post, f)
        assert f["power_nw"] == max(f["power_pre_nw"], f["power_post_nw"])


POWER_EDGES = (32, 40)      # rising edges of PD that bound the separate run's window
POWER_REL = 0.10


def corner_of_run(runs, pick, key):
    """The CI corner and run whose figure ``key`` ``pick`` (min or max) chooses."""
    r = pick(runs.values(), key=lambda r: r["figures"][key])
    (c,) = [c for c in SPEC.ci_corners() if c.id == r["corner"]]
    return c, r


def greatest_power_corner(source):
    return corner_of_run(sim_runs(source), max, "power_nw")


def test_greatest_power_corner_is_picked_in_either_order(monkeypatch):
    ids = [c.id for c in SPEC.ci_corners()]
    for order in (ids, ids[::-1]):
        fake = {cid: {"corner": cid, "figures": {"power_nw": 10.0 + i}} for i, cid in enumerate(ids)}
        fake = {cid: fake[cid] for cid in order}
        monkeypatch.setattr(sys.modules[__name__], "sim_runs", lambda source, f=fake: f)
        c, r = greatest_power_corner("extracted")
        assert c.id == ids[-1] and r["figures"]["power_nw"] == 10.0 + len(ids) - 1


def _power_cases():
    out = [("schematic", c.id) for c in SPEC.ci_corners()]
    return out + [("extracted", "greatest power")]


def _separate_power_run(source, which, folder):
    if which == "greatest power":
        corner, step = greatest_power_corner(source)
    else:
        runs = sim_runs(source)
        (corner,) = [c for c in SPEC.ci_corners() if c.id == which]
        step = runs[which]
    netlist = NETLIST if source == "schematic" else PEXNET
    if not netlist.is_file():
        raise RuntimeError(f"{netlist} is missing: run the main job (make) first")
    st = bench.load_settings()
    env = kit.prepare_run_folder(folder, psp_osdi=models.build())
    period = step["period_probe_s"]
    k0, k1 = POWER_EDGES
    cell, ports = bench.subckt_ports(netlist)
    deck = bench.render("power.sp.j2", title=f"zero-input power {source} {corner.id}", mos=corner.mos,
                        cap=corner.cap, temp=corner.temp_c, netlist=str(netlist.resolve()),
                        options=st["production"]["options"], vdd=step["vdd"], vin_cm=st["step"]["vin_cm_v"],
                        ports=ports, cell=cell, cload=f"{step['cload_pf']:g}p", v_start=step["probe_start_v"],
                        v_x=step["probe_start_x_v"],
                        chain=bench.chain_ic(netlist, {"XP": step["probe_start_x_v"], "XN": step["probe_start_x_v"]},
                                             {"OUTP": step["probe_start_v"], "OUTN": step["probe_start_v"]}),
                        k0=k0, k1=k1, tprint=f"{period / 500:.4e}", tstop=f"{(k1 + 4) * period:.6e}",
                        maxstep=f"{period / st['step']['maxstep_per_period']:.4e}")
    (folder / "power.sp").write_text(deck)
    log, wall = bench.run_ngspice(folder, "power.sp", env, 3600)
    m = re.findall(r"^power: p=(\S+) ta=(\S+) tb=(\S+)$", log, re.M)
    if len(m) != 1:
        raise RuntimeError(f"{folder}: {len(m)} power lines in the log")
    p, ta, tb = (float(x) for x in m[0])
    return {"corner": corner.id, "p_nw": p * 1e9, "ta": ta, "tb": tb, "step": step, "wall": wall}


@pytest.fixture(scope="module")
def power_runs(tmp_path_factory):
    """The separate zero-input runs, two at a time (one ngspice thread each)."""
    import concurrent.futures as cf
    base = tmp_path_factory.mktemp("power")
    with cf.ThreadPoolExecutor(max_workers=2) as ex:
        futs = {case: ex.submit(_separate_power_run, case[0], case[1], base / f"{case[0]}_{i}")
                for i, case in enumerate(_power_cases())}
    return futs


@pytest.mark.parametrize("case", _power_cases(), ids=lambda c: f"{c[0]}-{c[1].replace('/', '_').replace(' ', '_')}")
def test_power_against_a_separate_run(power_runs, case):
    r = power_runs[case].result()
    f = r["step"]["figures"]
    k0, k1 = POWER_EDGES
    assert r["tb"] - r["ta"] == pytest.approx((k1 - k0) * r["step"]["period_probe_s"], rel=0.2)
    rel = abs(r["p_nw"] - f["power_pre_nw"]) / f["power_pre_nw"]
    print(f"{case[0]} {r['corner']}: separate run {r['p_nw']:.3f} nW (edges {k0}-{k1}), step bench "
          f"zero-input {f['power_pre_nw']:.3f} nW, {rel:.2%} apart; {r['wall']:.0f} s")
    assert rel <= POWER_REL, (case, r["p_nw"], f["power_pre_nw"])


def fit_sine(t, y, f, a, b, n=40001):
    tt = np.linspace(a, b, n)
    yy = np.interp(tt, t, y)
    m = np.column_stack([np.sin(2 * np.pi * f * tt), np.cos(2 * np.pi * f * tt), np.ones_like(tt)])
    (s, c, _), *_ = scipy.linalg.lstsq(m, yy)
    return math.hypot(s, c), math.atan2(c, s)


PEXNET = ROOT / "build" / "signoff" / "pex" / "magic" / "iftrip_amp_pex.spice"
# (source, which corner): the typical corner, and the least-margin corner of the bandwidth row
SINE_CASES = [("schematic", "typical"), ("extracted", "least bandwidth")]


def sine_corner(source, which):
    runs = sim_runs(source)
    if which == "typical":
        c = SPEC.ci_corners()[0]
        return c, runs[c.id]
    return corner_of_run(runs, min, "f3db_hz")


def test_least_bandwidth_corner_is_picked_in_either_order(monkeypatch):
    """The sine check's corner is the least -3 dB frequency, whatever the order of the runs."""
    ids = [c.id for c in SPEC.ci_corners()]
    for order in (ids, ids[::-1]):
        fake = {cid: {"corner": cid, "figures": {"f3db_hz": 100.0 + 10 * i}} for i, cid in enumerate(ids)}
        fake = {cid: fake[cid] for cid in order}
        monkeypatch.setattr(sys.modules[__name__], "sim_runs", lambda source, f=fake: f)
        c, r = sine_corner("extracted", "least bandwidth")
        assert c.id == ids[0] and r["figures"]["f3db_hz"] == 100.0


@pytest.fixture(scope="module", params=SINE_CASES, ids=lambda p: f"{p[0]}-{p[1].replace(' ', '_')}")
def sine_run(request, tmp_path_factory):
    source, which = request.param
    corner, step = sine_corner(source, which)
    netlist = NETLIST if source == "schematic" else PEXNET
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run the main job (make) first")
    st = bench.load_settings()
    mode = st["production"]
    folder = tmp_path_factory.mktemp(f"sine_{source}")
    env = kit.prepare_run_folder(folder, psp_osdi=models.build())
    period = step["period_probe_s"]
    freq = step["figures"]["f3db_hz"]
    n_sine = 4
    tstop = 20 * period + n_sine / freq + 2 / freq
    cell, ports = bench.subckt_ports(netlist)
    vamp = st["step"]["vstep_v"] / 2    # per side: the step's differential amplitude as the sine's peak
    deck = bench.render("sine.sp.j2", title=f"sine bench at the reported -3 dB frequency, {source} {corner.id}",
                        mos=corner.mos, cap=corner.cap, temp=corner.temp_c, netlist=str(netlist.resolve()),
                        options=mode["options"], vdd=step["vdd"], vamp=vamp, freq=f"{freq:.6g}",
                        vin_cm=st["step"]["vin_cm_v"], ports=ports, cell=cell, cload=f"{step['cload_pf']:g}p",
                        v_out=step["step_start_out_cm_v"], v_x=step["step_start_x_cm_v"], tprint=f"{period / 500:.4e}", tstop=f"{tstop:.6e}",
                        chain=bench.chain_ic(netlist, {"XP": step["step_start_x_cm_v"], "XN": step["step_start_x_cm_v"]},
                                             {"OUTP": step["step_start_out_cm_v"], "OUTN": step["step_start_out_cm_v"]}),
                        maxstep=f"{period / st['step']['maxstep_per_period']:.4e}", outfile="sine.raw")
    (folder / "sine.sp").write_text(deck)
    bench.run_ngspice(folder, "sine.sp", env, 3600)
    w = bench.read_raw(folder / "sine.raw", ("v(outp)", "v(outn)", "v(xa.pd)", "i(vdd)", "v(inp)", "v(inn)"))
    assert w["time"][-1] >= tstop * (1 - 1e-6), "the sine run stopped early"
    return {"w": w, "freq": freq, "tstop": tstop, "n_sine": n_sine, "step": step, "vamp": vamp,
            "where": f"{source} {corner.id}"}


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
    where = sine_run["where"]
    print(f"sine bench ({where}) at {f:.0f} Hz: {rel_db:.2f} dB, phase lag {lag:.1f} degrees")
    assert -4.5 <= rel_db <= -1.5, f"{where}: gain at the reported -3 dB frequency {f:.0f} Hz is {rel_db:.2f} dB"
    assert 20.0 <= lag <= 160.0, f"{where}: phase lag {lag:.1f} degrees at {f:.0f} Hz"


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
