"""Where a figure comes from: the commit checked out when it was made.

``commit()`` is ``git rev-parse --short=12 HEAD`` of the repository, with
" (with uncommitted changes)" when ``git status --porcelain`` lists any file,
or "unknown" outside a repository. The benches record it when they simulate;
the report prints it beside the commit at report time.
"""
from __future__ import annotations

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def commit(root: Path = ROOT) -> str:
    try:
        r = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True,
                           text=True, timeout=30)
        if r.returncode != 0:
            return "unknown"
        h = r.stdout.strip()
        d = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True, text=True,
                           timeout=30)
        if d.returncode != 0:
            return h + " (status unknown)"
        if d.stdout.strip():
            h += " (with uncommitted changes)"
        return h
    except (OSError, subprocess.SubprocessError):
        return "unknown"


def repo_path(p, root: Path = ROOT) -> str:
    """A path as a committed file may name it: relative to the repository where it lies
    inside it (a clone elsewhere has the same relative path), else as given."""
    q = Path(p)
    try:
        return q.resolve().relative_to(root.resolve()).as_posix()
    except ValueError:
        return str(p)
