"""The benches start from the slow steady state (the drift bench's, see README.md, "The band the amplifier is for").

* bench.slow_state_x reads the slow steady state per corner, strictly (a missing file,
  corner or state fails): from the drift bench's result (its one Newton step from the
  analysis' operating point), or from the low-frequency analysis' operating point (where
  the drift bench's own probe starts);
* the main job's step bench (build/sim/schematic.json) started its probe with the inputs
  at the drift bench's slow state, at every CI corner (read here from that file itself);
* bench.chain_ic puts the pseudo-resistor chains' floating nodes on the line between the
  inputs and the outputs, in chain order;
* the start state is not a free parameter: the step bench started 40 mV above the slow
  state at tt/cap_typ/27C gives a measurably different oscillation period and bandwidth
  than the main job's run from the slow state (one extra bench run, about a minute).
"""

import json
import math
from pathlib import Path

import pytest

from iftrip import bench, netlist as nl
from iftrip.spec import Corner, load_spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "amplifier.yaml"
LOWFREQ = ROOT / "build" / "lowfreq" / "lowfreq.json"
DRIFT = ROOT / "build" / "sim" / "drift_schematic.json"
SIM = ROOT / "build" / "sim" / "schematic.json"
SHIFT_V = 0.04
MIN_REL = 0.05        # a figure that moves by less than 5 % is not "measurably different" here


def _need(p: Path) -> Path:
    if not p.is_file():
        pytest.fail(f"{p} is missing: run the main job (make) first")
    return p


def _lowfreq(tmp_path, corners):
    p = tmp_path / "lowfreq.json"
    p.write_text(json.dumps({"commit": "x", "corners": corners}), encoding="utf-8")
    return p


C = Corner("typical", "tt", "cap_typ", 27.0)


def test_slow_state_lookup(tmp_path):
    ok = {"mos": "tt", "temp_c": 27.0, "op": {"exists": True, "v_x": 0.2218, "in_range": True}}
    other = {"mos": "tt", "temp_c": 70.0, "op": {"exists": True, "v_x": 0.2235, "in_range": True}}
    assert bench.slow_state_x(_lowfreq(tmp_path, [other, ok]), C)["v_x"] == pytest.approx(0.2218)
    assert bench.slow_state_x(_lowfreq(tmp_path, [ok, other]), C)["v_x"] == pytest.approx(0.2218)


@pytest.mark.parametrize("bad", [
    [],                                                                          # corner missing
    [{"mos": "tt", "temp_c": 27.0, "op": {"exists": False, "v_x": 0.5}}],        # no operating point
    [{"mos": "tt", "temp_c": 27.0, "op": {"exists": True, "v_x": "x"}}],          # garbled
    [{"mos": "tt", "temp_c": 27.0, "op": {"exists": True, "v_x": 0.22}}] * 2,     # twice
])
def test_slow_state_lookup_fails(tmp_path, bad):
    with pytest.raises(bench.BenchError):
        bench.slow_state_x(_lowfreq(tmp_path, bad), C)


def test_slow_state_lookup_missing_file_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.slow_state_x(tmp_path / "none.json", C)


def test_chain_ic_is_the_line_from_inputs_to_outputs(tmp_path):
    params = nl.load_params()
    net = tmp_path / "amp.spice"
    net.write_text(nl.render(params, "sim"), encoding="utf-8")
    ic = bench.chain_ic(net, {"XP": 0.22, "XN": 0.23}, {"OUTP": 0.18, "OUTN": 0.17})
    n = params["pres"]["pairs"]
    assert len(ic) == 2 * (2 * n - 1)
    # XP's chain ends on OUTN, XN's on OUTP; the first node is one step of 2n from the input
    assert ic["XA.RMP0"] == pytest.approx(0.22 + (0.17 - 0.22) / (2 * n), abs=2e-6)
    assert ic["XA.RMN0"] == pytest.approx(0.23 + (0.18 - 0.23) / (2 * n), abs=2e-6)
    assert ic[f"XA.RMP{n - 1}"] == pytest.approx(0.22 + (0.17 - 0.22) * (2 * n - 1) / (2 * n), abs=2e-6)


def test_drift_file_lookup(tmp_path):
    rec = {"corner": C.id, "slow_state": {"x1_v": 0.2191}}
    other = {"corner": "ss/cap_wcs/0C", "slow_state": {"x1_v": 0.2330}}
    for corners in ([rec, other], [other, rec]):
        p = tmp_path / "drift.json"
        p.write_text(json.dumps({"form": "short", "source": "schematic", "corners": corners}), encoding="utf-8")
        assert bench.slow_state_x(p, C)["v_x"] == pytest.approx(0.2191)
    p.write_text(json.dumps({"form": "short", "source": "schematic", "corners": [other]}), encoding="utf-8")
    with pytest.raises(bench.BenchError):
        bench.slow_state_x(p, C)
    p.write_text(json.dumps({"form": "short", "source": "schematic",
                             "corners": [{"corner": C.id, "slow_state": {}}]}), encoding="utf-8")
    with pytest.raises(bench.BenchError):
        bench.slow_state_x(p, C)


def test_main_job_started_at_the_slow_state():
    sim = json.loads(_need(SIM).read_text(encoding="utf-8"))
    dr = json.loads(_need(DRIFT).read_text(encoding="utf-8"))
    lf = json.loads(_need(LOWFREQ).read_text(encoding="utf-8"))
    spec = load_spec(SPEC)
    assert sim["lowfreq"]
    runs = {r["corner"]: r for r in sim["runs"]}
    assert sorted(runs) == sorted(spec.corner_ids("ci_short"))
    for cid, r in runs.items():
        (d,) = [x for x in dr["corners"] if x["corner"] == cid]
        assert r["probe_start_x_v"] == pytest.approx(d["slow_state"]["x1_v"], abs=2e-6), cid
        assert r["x_shift_v"] == 0
        # the drift bench's own probe started at the analysis' operating point
        mos, _, temp = cid.split("/")
        (c,) = [x for x in lf["corners"] if x["mos"] == mos and abs(x["temp_c"] - float(temp.rstrip("C"))) < 1e-9]
        assert d["probe"]["x_start_v"] == pytest.approx(c["op"]["v_x"], abs=2e-6), cid


def test_start_elsewhere_changes_the_figures(tmp_path):
    sim = json.loads(_need(SIM).read_text(encoding="utf-8"))
    main = next(r for r in sim["runs"] if r["corner"] == "tt/cap_typ/27C")
    (corner,) = [c for c in bench.ci_corners(SPEC) if c.id == "tt/cap_typ/27C"]
    r = bench.run_step(ROOT / "build" / "netlist" / "iftrip_amp.spice", "schematic", corner, tmp_path,
                       lowfreq=_need(DRIFT), x_shift=SHIFT_V)
    assert r["probe_start_x_v"] == pytest.approx(main["probe_start_x_v"] + SHIFT_V, abs=2e-6)
    d_period = r["period_probe_s"] / main["period_probe_s"] - 1
    d_f3db = r["figures"]["f3db_hz"] / main["figures"]["f3db_hz"] - 1
    print(f"start +{SHIFT_V * 1e3:g} mV from the slow state at tt/cap_typ/27C: period {d_period:+.1%}, "
          f"f3dB {d_f3db:+.1%}, gain {r['figures']['gain_db'] - main['figures']['gain_db']:+.3f} dB, "
          f"power {r['figures']['power_nw'] / main['figures']['power_nw'] - 1:+.1%}")
    assert abs(d_period) > MIN_REL
    assert abs(d_f3db) > MIN_REL
