"""Progress lines of the sign-off gates: one when a tool starts, one when it ends, and
the gate's verdict with its wall time, on stderr as they happen (stdout holds the JSON
result that the Makefile keeps)."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

from iftrip.signoff import _common


def test_run_tool_says_when_the_tool_starts_and_ends(tmp_path, capsys):
    rec = _common.run_tool("demo", [sys.executable, "-c", "import sys; print('working')"], tmp_path, 60)
    err = capsys.readouterr().err.splitlines()
    assert len(err) == 2, err
    assert err[0].startswith("demo: start: -c in ") or err[0].startswith("demo: start: ")
    assert err[1].startswith("demo: tool ended after ") and err[1].endswith("exit code 0; reading its output")
    assert rec["exit_code"] == 0


def test_run_tool_reports_a_time_out(tmp_path, capsys):
    rec = _common.run_tool("slow", [sys.executable, "-c", "import time; time.sleep(5)"], tmp_path, 0.5)
    err = capsys.readouterr().err
    assert rec["timed_out"] and "slow: tool ended after" in err and "timed out" in err


def test_gate_prints_its_verdict_and_wall_time_last(tmp_path):
    r = subprocess.run([sys.executable, "-m", "iftrip.signoff.drc", str(tmp_path / "none.gds"),
                        str(tmp_path / "run")], capture_output=True, text=True, timeout=120,
                       cwd=Path(__file__).resolve().parents[2])
    assert r.returncode == 1
    last = r.stderr.strip().splitlines()[-1]
    assert last.startswith("drc: FAIL after ") and last.endswith(" s"), r.stderr
    assert '"passed": false' in r.stdout
