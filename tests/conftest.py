"""Session set-up shared by every test: PDK_ROOT and PYTHON_EXE.

They are handled one way in the Makefile, .ci/run and the tests: the Makefile
holds the machine defaults (``make -s print-env`` prints the values it
resolves, and says when a default is used). Where the tests run without them
(pytest started on its own, not through ``make test``), the values are taken from
that same command and the default is printed in pytest's header. A value that
cannot be found is left unset, and the tests that need it fail.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

_NOTES: list[str] = []


def _machine_defaults() -> None:
    missing = [k for k in ("PDK_ROOT", "PYTHON_EXE") if not os.environ.get(k)]
    if not missing:
        return
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    try:
        r = subprocess.run(["make", "-s", "--no-print-directory", "print-env"], cwd=ROOT, env=env,
                           capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.SubprocessError) as e:
        _NOTES.append(f"{', '.join(missing)} not set and `make -s print-env` could not run: {e}")
        return
    vals = dict(m.groups() for m in re.finditer(r"^(PDK_ROOT|PYTHON_EXE)=(.*)$", r.stdout, re.M))
    for k in missing:
        if vals.get(k):
            os.environ[k] = vals[k]
            _NOTES.append(f"{k} was not set; using the Makefile's default {k}={vals[k]}")
        else:
            _NOTES.append(f"{k} is not set and the Makefile gave no value")
    os.environ["PDK"] = "ihp-sg13g2"


_machine_defaults()


def pytest_report_header(config):
    return [f"iftrip: {n}" for n in _NOTES] or None


def pytest_configure(config):
    config.addinivalue_line("markers", "slow: runs ngspice for a minute or more (still part of `make test`)")
