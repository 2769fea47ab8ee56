"""The step bench's own gate: a run that cannot be read or did not complete fails.

Garbled and missing inputs of iftrip.bench (waveform files, ngspice logs,
completion, the probe figures) must raise BenchError or MeasureError, never
give a figure. The waveform tests write real ngspice binary raw files from a
tiny RC deck (a few milliseconds of ngspice) and then damage copies of them.
"""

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
