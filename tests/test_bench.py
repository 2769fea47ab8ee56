"""The step bench's own gate: a run that cannot be read or did not complete fails.

Garbled and missing inputs of iftrip.bench (waveform files, ngspice logs,
completion, the probe figures) must raise BenchError or MeasureError, never
give a figure. The waveform tests write real ngspice binary raw files from a
tiny RC deck (a few milliseconds of ngspice) and then damage copies of them.
The start voltage (the higher trip point), the probe's period (the longer of
estimate and measurement) and the longer step run's windows are checked on
unequal inputs in both orders.
"""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from iftrip import bench, kit, measure

VECS = ("v(a)", "v(b)")


@pytest.fixture(scope="module")
def good_raw(tmp_path_factory):
    d = tmp_path_factory.mktemp("raw")
    env = kit.prepare_run_folder(d)
    (d / "rc.sp").write_text("""* rc
V1 a 0 PULSE(0 0.5 1u 1n 1n 5u 10u)
R1 a b 1k
C1 b 0 1n
.control
tran 0.1u 50u
set filetype=binary
write rc.raw v(a) v(b)
.endc
.end
""")
    log, _ = bench.run_ngspice(d, "rc.sp", env, 120)
    return d / "rc.raw"


def test_good_raw_reads(good_raw):
    w = bench.read_raw(good_raw, VECS)
    assert set(w) == {"time", *VECS}
    assert w["time"][-1] == pytest.approx(50e-6)
    assert np.max(w["v(b)"]) < 0.5 and np.max(w["v(a)"]) == pytest.approx(0.5)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no waveform file"):
        bench.read_raw(tmp_path / "none.raw", VECS)


def test_missing_vector_fails(good_raw):
    with pytest.raises(bench.BenchError, match="missing"):
        bench.read_raw(good_raw, ("v(a)", "v(c)"))


@pytest.mark.parametrize("keep", [0.0, 0.3, 0.97])
def test_truncated_raw_fails(good_raw, tmp_path, keep):
    data = good_raw.read_bytes()
    bad = tmp_path / "cut.raw"
    bad.write_bytes(data[:int(len(data) * keep)])
    with pytest.raises(bench.BenchError):
        bench.read_raw(bad, VECS)


def test_garbage_raw_fails(tmp_path):
    bad = tmp_path / "junk.raw"
    bad.write_bytes(b"this is not a raw file\n" * 50)
    with pytest.raises(bench.BenchError):
        bench.read_raw(bad, VECS)


def test_nan_in_raw_fails(good_raw, tmp_path):
    data = bytearray(good_raw.read_bytes())
    i = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[i + 8 * 4:i + 8 * 5] = np.array([np.nan]).tobytes()     # v(a) of the second point
    bad = tmp_path / "nan.raw"
    bad.write_bytes(bytes(data))
    with pytest.raises(bench.BenchError, match="non-finite"):
        bench.read_raw(bad, VECS)


@pytest.mark.parametrize("tstop,ok", [(50e-6, True), (50e-6 * (1 - 1e-7), True), (50.1e-6, False), (1e-3, False)])
def test_completion_just_past_the_end(good_raw, tstop, ok):
    t = bench.read_raw(good_raw, VECS)["time"]
    if ok:
        bench.check_complete(t, tstop, "rc")
    else:
        with pytest.raises(bench.BenchError, match="stopped"):
            bench.check_complete(t, tstop, "rc")


def test_empty_time_axis_is_incomplete():
    with pytest.raises(bench.BenchError):
        bench.check_complete(np.array([]), 1e-6, "empty")


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 1e-4, timestep = 1e-19",
                                  "tran simulation(s) aborted", "Error: unknown subckt: xa amp"])
def test_ngspice_failure_lines_fail(tmp_path, line):
    env = kit.prepare_run_folder(tmp_path / "r")
    (tmp_path / "r" / "d.sp").write_text(f"""* echo
V1 a 0 1
R1 a 0 1k
.control
op
echo "{line}"
.endc
.end
""")
    with pytest.raises(bench.BenchError):
        bench.run_ngspice(tmp_path / "r", "d.sp", env, 60)


def test_ngspice_exit_code_fails(tmp_path):
    env = kit.prepare_run_folder(tmp_path / "r")
    (tmp_path / "r" / "d.sp").write_text("* bad\nX1 a b nosuchsubckt\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.run_ngspice(tmp_path / "r", "d.sp", env, 60)


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(bench.BenchError, match="not on PATH"):
        bench.run_ngspice(tmp_path, "d.sp", {}, 60)


def test_probe_figures_need_periods():
    t = np.linspace(0, 1e-4, 2000)
    pd = 0.25 + 0.25 * np.sign(np.sin(2 * np.pi * 20e3 * t))      # two periods only
    with pytest.raises(measure.MeasureError):
        measure.probe_figures(t, pd, np.zeros_like(t), np.zeros_like(t), 0.5, n_avg=4)


def test_subckt_ports_of_a_file_without_subckt_fails(tmp_path):
    p = tmp_path / "x.spice"
    p.write_text("* nothing\nR1 a b 1k\n.end\n")
    with pytest.raises(bench.BenchError, match="no .SUBCKT"):
        bench.subckt_ports(p)


# --------------------------------------------------------------------------
# the bench's sub-gates: trip-point line, offset range, ports


TRIP_OK = "Circuit: trip\ntrip: v=0.2365 ids=1.23e-09\n"


def test_trip_line_reads():
    assert bench.parse_trip(TRIP_OK, 0.5) == (0.2365, 1.23e-09)


def test_trip_hi_line_reads_apart_from_the_trip_line():
    log = TRIP_OK + "trip_hi: v=0.1921 ids=2.5e-10\n"
    assert bench.parse_trip(log, 0.5) == (0.2365, 1.23e-09)
    assert bench.parse_trip(log, 0.5, key="trip_hi") == (0.1921, 2.5e-10)
    with pytest.raises(bench.BenchError, match="0 trip_hi lines"):
        bench.parse_trip(TRIP_OK, 0.5, key="trip_hi")


@pytest.mark.parametrize("log,match", [
    ("Circuit: trip\nno such line\n", "0 trip lines"),
    (TRIP_OK + "trip: v=0.2 ids=1e-9\n", "2 trip lines"),
    ("trip: v=abc ids=1e-9\n", "unparsed"),
    ("trip: v= ids=1e-9\n", "unparsed"),
    ("trip: v=0 ids=1e-9\n", "implausible"),
    ("trip: v=-0.01 ids=1e-9\n", "implausible"),
    ("trip: v=0.5 ids=1e-9\n", "implausible"),            # at VDD
    ("trip: v=0.5001 ids=1e-9\n", "implausible"),
    ("trip: v=0.25 ids=0\n", "implausible"),
    ("trip: v=0.25 ids=-1e-9\n", "implausible"),
    ("trip: v=nan ids=1e-9\n", "implausible"),
    ("trip: v=0.25 ids=inf\n", "implausible"),
], ids=["missing", "twice", "garbled v", "empty v", "v zero", "v negative", "v at vdd", "v above vdd",
        "i zero", "i negative", "v nan", "i inf"])
def test_bad_trip_line_fails(log, match):
    with pytest.raises(bench.BenchError, match=match):
        bench.parse_trip(log, 0.5)


@pytest.mark.parametrize("vos,ok", [(0.0, True), (0.0199, True), (-0.0199, True), (0.02, True),
                                    (0.02001, False), (-0.02001, False), (float("nan"), False),
                                    (float("inf"), False)])
def test_offset_just_past_the_bench_s_range(vos, ok):
    bound = bench.load_settings()["step"]["max_offset_v"]
    assert bound == 0.02
    if ok:
        bench.check_offset(vos, bound, "probe")
    else:
        with pytest.raises(bench.BenchError, match="beyond the bench's range"):
            bench.check_offset(vos, bound, "probe")


PINS = ["INP", "INN", "OUTP", "OUTN", "VDD", "VSS"]


@pytest.mark.parametrize("ports,ok", [
    (PINS, True),
    (["VSS", "VDD", "OUTN", "OUTP", "INN", "INP"], True),     # order is the extracted netlist's own
    (PINS[:-1], False),
    (PINS + ["X"], False),
    (PINS[:-1] + ["GND"], False),
    (PINS[:-1] + ["VDD"], False),
], ids=["same", "reordered", "one missing", "one extra", "one renamed", "one twice"])
def test_ports_against_the_spec_pins(ports, ok):
    if ok:
        bench.check_ports(ports, PINS, "net")
    else:
        with pytest.raises(bench.BenchError, match="not the block's pins"):
            bench.check_ports(ports, PINS, "net")


def test_run_step_refuses_a_netlist_with_other_ports_before_running(tmp_path):
    from iftrip import netlist as nl
    from iftrip.spec import load_spec
    net = tmp_path / "amp.spice"
    nl.write(nl.PARAMS_FILE, "sim", net)
    text = net.read_text()
    net.write_text(text.replace(" VDD VSS\n", " VDD GND\n", 1))
    typ = load_spec(bench.SPEC).ci_corners()[0]
    with pytest.raises(bench.BenchError, match="not the block's pins"):
        bench.run_step(net, "schematic", typ, tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_bench_reads_the_spec_it_is_given(tmp_path):
    """The pins (and corners, supply, load) come from --spec: a copy with another pin name
    makes the bench refuse the product netlist, before any run."""
    import yaml
    from iftrip import netlist as nl
    data = yaml.safe_load(bench.SPEC.read_text(encoding="utf-8"))
    data["block"]["pins"] = ["INP", "INN", "OUTP", "OUTN", "VDD", "GND"]
    other = tmp_path / "other.yaml"
    other.write_text(yaml.safe_dump(data, allow_unicode=True, sort_keys=False), encoding="utf-8")
    net = tmp_path / "amp.spice"
    nl.write(nl.PARAMS_FILE, "sim", net)
    out = tmp_path / "sim.json"
    rc = bench.main(["--spec", str(other), "--netlist", str(net), "--source", "schematic", "--out",
                     str(out), "--run-root", str(tmp_path / "runs"), "--only", "typical",
                     "--slow-state", str(tmp_path / "none.json")])
    assert rc == 1 and not out.exists()


def test_bench_without_a_slow_state_fails(tmp_path):
    """--slow-state is required, and a file that does not hold the corner fails the run."""
    with pytest.raises(SystemExit):
        bench.main(["--netlist", "x.spice", "--source", "schematic", "--out", str(tmp_path / "o.json")])


# --------------------------------------------------------------------------
# run_all: corners checked first, progress as it happens, no stale result


class _Fake:
    """Stands in for run_step: records calls, passes or fails by corner name."""

    def __init__(self, fail=(), events=None):
        self.fail, self.calls = set(fail), []
        self.events = events if events is not None else []

    def __call__(self, netlist_path, source, corner, run_root, settings_name, settings, spec_path=None,
                 osdi=None, lowfreq=None):
        self.calls.append(corner.name)
        self.events.append(f"run {corner.name}")
        folder = bench.run_folder(run_root, source, settings_name, corner)
        folder.mkdir(parents=True)
        if corner.name in self.fail:
            raise bench.BenchError(f"{corner.name}: planted failure")
        (folder / "result.json").write_text("{}")
        return {"corner": corner.id, "figures": {"gain_db": 26.0, "f3db_hz": 100.0, "power_nw": 20.0}}


@pytest.fixture
def fake_env(monkeypatch):
    monkeypatch.setattr(bench.models, "build", lambda *a, **k: "/no/osdi")
    events = []
    monkeypatch.setattr(bench, "progress", lambda msg: events.append(msg))
    return events


def _corners():
    from iftrip.spec import load_spec
    return load_spec(bench.SPEC).ci_corners()


def test_a_corner_failing_after_others_ran_leaves_no_result(tmp_path, monkeypatch, fake_env):
    corners = _corners()
    fake = _Fake(fail={corners[-1].name})
    monkeypatch.setattr(bench, "run_step", fake)
    out = tmp_path / "sim" / "schematic.json"
    out.parent.mkdir()
    out.write_text('{"runs": [], "failures": [], "note": "an earlier run"}')
    data = bench.run_all(tmp_path / "net.spice", "schematic", out, tmp_path / "runs", corners, jobs=1)
    assert fake.calls == [c.name for c in corners]
    assert data["failures"] and len(data["runs"]) == len(corners) - 1
    assert not out.exists(), "a result file (the earlier one or a new one) is left after a failed corner"
    assert not out.with_suffix(".json.part").exists()
    for c in corners:
        folder = bench.run_folder(tmp_path / "runs", "schematic", "production", c)
        assert (folder / bench.FAILED_MARK).is_file(), f"{folder} is not marked"
        assert not (folder / "result.json").exists(), f"{folder} still holds its result.json"
        assert corners[-1].id in (folder / bench.FAILED_MARK).read_text()


def test_all_corners_passing_write_the_result(tmp_path, monkeypatch, fake_env):
    corners = _corners()
    monkeypatch.setattr(bench, "run_step", _Fake())
    out = tmp_path / "schematic.json"
    data = bench.run_all(tmp_path / "net.spice", "schematic", out, tmp_path / "runs", corners, jobs=1)
    assert out.is_file() and not data["failures"]
    assert data["spec"] == str(bench.SPEC) and data["commit"]


def test_progress_lines_come_as_each_run_starts_and_ends(tmp_path, monkeypatch, fake_env):
    corners = _corners()
    fake = _Fake(fail={corners[1].name}, events=fake_env)
    monkeypatch.setattr(bench, "run_step", fake)
    bench.run_all(tmp_path / "net.spice", "schematic", tmp_path / "o.json", tmp_path / "runs", corners, jobs=1)
    want = []
    for i, c in enumerate(corners):
        want += [f"start schematic {c.id}", f"run {c.name}",
                 f"end schematic {c.id}: {'FAIL' if i == 1 else 'pass'}"]
    got = [e for e in fake_env]
    assert len(got) == len(want), got
    for g, w in zip(got, want):
        assert g.startswith(w), (g, w)
    ends = [e for e in got if e.startswith("end ")]
    assert all(re.search(r" after \d+ s", e) for e in ends), ends


def test_a_corner_missing_from_the_kit_stops_the_bench_before_any_run(tmp_path, monkeypatch, fake_env):
    from iftrip.spec import Corner
    corners = _corners() + [Corner("nokit_corner", "tt", "cap_nokit", 27.0)]
    fake = _Fake()
    monkeypatch.setattr(bench, "run_step", fake)
    out = tmp_path / "o.json"
    out.write_text("{}")
    with pytest.raises(kit.KitError, match="cap_nokit"):
        bench.run_all(tmp_path / "net.spice", "schematic", out, tmp_path / "runs", corners, jobs=1)
    assert fake.calls == [] and not out.exists()


# --------------------------------------------------------------------------
# the step run starts where the probe ended: final state and start check


@pytest.fixture(scope="module")
def block_raw(tmp_path_factory):
    """A raw file of a tiny circuit with the block's net names (outputs and XA.<net>)."""
    d = tmp_path_factory.mktemp("blockraw")
    env = kit.prepare_run_folder(d)
    (d / "blk.sp").write_text("""* nets named as in the bench
.subckt blk outp outn
R1 outp xp 1k
R2 outn xn 1k
C1 xp 0 1n
C2 xn 0 1n
.ends blk
V1 outp 0 PULSE(0 0.4 1u 1n 1n 50u 100u)
V2 outn 0 0.1
XA outp outn blk
.ic v(xa.xp)=0.2 v(xa.xn)=0.05
.control
save all
tran 0.1u 20u
set filetype=binary
write blk.raw
.endc
.end
""")
    bench.run_ngspice(d, "blk.sp", env, 120)
    return d / "blk.raw"


def test_final_state_holds_every_net_of_the_block(block_raw):
    w = bench.read_raw(block_raw, ("v(outp)", "v(xa.xp)"), final_state=True)
    st = w["final_state"]
    assert set(st) == {"OUTP", "OUTN", "XA.XP", "XA.XN"}, st
    assert st["OUTP"] == pytest.approx(w["v(outp)"][-1], abs=1e-6)
    assert st["XA.XP"] == pytest.approx(w["v(xa.xp)"][-1], abs=1e-6)
    # the RC of 1 us charges xp towards 0.4 V after the pulse edge at 1 us
    assert st["XA.XP"] == pytest.approx(0.4, abs=1e-3) and st["OUTN"] == pytest.approx(0.1, abs=1e-6)


def test_final_state_without_an_output_net_fails(good_raw):
    with pytest.raises(bench.BenchError, match="no final value of OUTP"):
        bench.read_raw(good_raw, VECS, final_state=True)


@pytest.mark.parametrize("off,ok", [(0.0, True), (0.00199, True), (-0.00199, True), (0.00201, False),
                                    (-0.00201, False)])
def test_start_check_just_past_its_tolerance(block_raw, off, ok):
    w = bench.read_raw(block_raw, ("v(outp)", "v(outn)", "v(xa.xp)", "v(xa.xn)"))
    want = {"v(outp)": 0.0, "v(outn)": 0.1, "v(xa.xp)": 0.2, "v(xa.xn)": 0.05}
    for k in want:                     # one vector off at a time, the rest right
        ww = dict(want)
        ww[k] = want[k] + off
        if ok:
            bench.check_start(w, ww, 0.002, "blk")
        else:
            with pytest.raises(bench.BenchError, match=f"did not start from its initial state: {re.escape(k)}"):
                bench.check_start(w, ww, 0.002, "blk")


# ------------------------------------------------------------------ start state and run lengths,
# on unequal inputs in both orders


@pytest.mark.parametrize("vic, v_hi", [(0.2104, 0.2391), (0.2391, 0.2104)])
def test_start_voltage_is_the_higher_trip_point(vic, v_hi):
    """Outputs and OTA inputs start at the higher of the Muller trip point and the
    high-trip sense inverter's, whichever of the two it is, rounded to 1 uV."""
    assert bench.start_voltage(vic, v_hi) == 0.2391
    assert bench.start_voltage(0.21040049, 0.2) == 0.2104


@pytest.mark.parametrize("t0, hint, want", [(40e-6, 55e-6, 55e-6), (55e-6, 40e-6, 55e-6),
                                             (40e-6, None, 40e-6)])
def test_probe_period_is_the_longer_of_estimate_and_measured(t0, hint, want):
    """The probe's length is counted in the longer of the trip point's period estimate
    and the period measured at the slow steady state (either may be the longer); without
    a measured period, in the estimate."""
    assert bench.probe_period(t0, hint) == want


ST = {"pre_periods": 24, "post_periods": 60, "n_power": 8, "pre_periods_longer": 80,
      "post_periods_longer": 160, "n_power_longer": 32}


@pytest.mark.parametrize("post, n_longer, want_post", [(60, 32, 96), (120, 32, 120), (60, 16, 60)])
def test_longer_windows_before_the_step(post, n_longer, want_post):
    """Not settled before the step: the longer run has pre_periods_longer before it, power
    windows of n_power_longer periods, and after it post_periods or three such windows,
    whichever is more (3 x 32 = 96 above 60; 120 above 96; 60 above 3 x 16 = 48)."""
    st = dict(ST, post_periods=post, n_power_longer=n_longer)
    assert bench.longer_windows(st, True) == (80, want_post, n_longer)


def test_longer_windows_after_the_step():
    """Not settled after the step: post_periods_longer after it, the rest as the first run."""
    assert bench.longer_windows(ST, False) == (24, 160, 8)
