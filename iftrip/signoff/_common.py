"""Shared helpers of the sign-off gates: kit paths, tool runs, run records.

Every gate writes, beside the tool's own output, a run record
``iftrip_<tool>.json`` (command, exit code, wall time, time-out flag) so that
the parse step can be repeated on a run folder without running the tool
again, and so that a missing or damaged record makes the parse fail.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import time
from dataclasses import asdict, is_dataclass
from pathlib import Path

KIT = "ihp-sg13g2"


class SignoffError(Exception):
    """A gate could not run or its output could not be read: never a pass."""


def kit_root(kit: str = KIT) -> Path:
    """Folder of the process kit; raises SignoffError for an unknown kit."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SignoffError("PDK_ROOT is not set")
    root = Path(pdk_root) / kit
    if kit != KIT:
        raise SignoffError(f"unknown kit {kit!r}: only {KIT!r} is supported by these gates")
    if not (root / "libs.tech").is_dir():
        raise SignoffError(f"kit {kit!r} not found under {pdk_root}")
    return root


def tool_env(kit: str = KIT) -> dict:
    """Environment for the kit's scripts, ngspice and Magic: PDK set to the kit."""
    env = dict(os.environ)
    env["PDK"] = kit
    return env


def python_exe() -> str:
    """The Python that the kit's run_drc.py / run_lvs.py need ($PYTHON_EXE)."""
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        raise SignoffError("PYTHON_EXE is not set (the kit's run_drc.py/run_lvs.py need it)")
    if not (os.path.isfile(exe) and os.access(exe, os.X_OK)):
        raise SignoffError(f"PYTHON_EXE {exe!r} is not an executable file")
    return exe


def require_exe(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise SignoffError(f"tool {name!r} not found on PATH")
    return path


def fresh_dir(path: Path) -> Path:
    """Create an empty run folder (a folder that holds anything fails: no stale results)."""
    path = Path(path)
    if path.exists():
        if not path.is_dir():
            raise SignoffError(f"run folder {path} exists and is not a folder")
        if any(path.iterdir()):
            raise SignoffError(f"run folder {path} is not empty: give a new folder per run")
    path.mkdir(parents=True, exist_ok=True)
    return path


def run_tool(name: str, cmd: list[str], run_dir: Path, timeout: float,
             env: dict | None = None, cwd: Path | None = None) -> dict:
    """Run ``cmd``, keep its output in ``run_dir/iftrip_<name>.out`` and its record
    in ``run_dir/iftrip_<name>.json``. Returns the record. A time-out is recorded
    with exit code None."""
    out_path = Path(run_dir) / f"iftrip_{name}.out"
    t0 = time.monotonic()
    prog = Path(cmd[0]).name
    if prog.startswith("python") and len(cmd) > 1:
        prog = Path(cmd[1]).name
    progress(name, f"start: {prog} in {run_dir}")
    timed_out = False
    with open(out_path, "w") as out:
        try:
            proc = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, env=env,
                                  cwd=str(cwd or run_dir), timeout=timeout, check=False)
            rc = proc.returncode
        except subprocess.TimeoutExpired:
            rc, timed_out = None, True
        except OSError as exc:  # the tool could not be started
            out.write(f"could not start: {exc}\n")
            rc = None
    progress(name, f"tool ended after {time.monotonic() - t0:.0f} s, "
                   f"{'timed out' if timed_out else f'exit code {rc}'}; reading its output")
    record = {"tool": name, "cmd": cmd, "exit_code": rc, "timed_out": timed_out,
              "seconds": round(time.monotonic() - t0, 3), "output": out_path.name}
    with open(Path(run_dir) / f"iftrip_{name}.json", "w") as f:
        json.dump(record, f, indent=1)
    return record


def progress(name: str, msg: str) -> None:
    """One line on stderr, at once, so that someone watching `make` sees where it is."""
    import sys
    print(f"{name}: {msg}", file=sys.stderr, flush=True)


def verdict_line(name: str, passed: bool, t0: float) -> None:
    """The gate's last line: pass or fail, and its wall time."""
    progress(name, f"{'PASS' if passed else 'FAIL'} after {time.monotonic() - t0:.0f} s")


def read_record(run_dir: Path, name: str) -> dict:
    """Read a run record; raises SignoffError when missing or damaged."""
    path = Path(run_dir) / f"iftrip_{name}.json"
    try:
        with open(path) as f:
            rec = json.load(f)
    except (OSError, ValueError) as exc:
        raise SignoffError(f"run record {path.name} missing or unreadable: {exc}") from exc
    for key in ("exit_code", "timed_out", "seconds", "cmd"):
        if key not in rec:
            raise SignoffError(f"run record {path.name} lacks {key!r}")
    if rec["timed_out"]:
        raise SignoffError(f"{name} timed out after {rec['seconds']} s")
    if rec["exit_code"] is None:
        raise SignoffError(f"{name} did not start or did not end (no exit code)")
    return rec


def to_jsonable(obj):
    if is_dataclass(obj):
        return {k: to_jsonable(v) for k, v in asdict(obj).items()}
    if isinstance(obj, dict):
        return {str(k): to_jsonable(v) for k, v in obj.items()}
    if isinstance(obj, (list, tuple, set)):
        return [to_jsonable(v) for v in (sorted(obj) if isinstance(obj, set) else obj)]
    if isinstance(obj, Path):
        return str(obj)
    return obj


def print_result(result, stream=None) -> None:
    import sys
    stream = stream or sys.stdout
    json.dump(to_jsonable(result), stream, indent=1)
    stream.write("\n")
