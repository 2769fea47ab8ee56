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


def code_files(module: str, root: Path = ROOT) -> list[Path]:
    """The Python files a step's verdict depends on: the module run with ``python -m``
    (``iftrip.signoff.drc``, say), every package ``__init__.py`` on its path, and every
    module of the project it imports, at any depth and wherever in the file the import
    stands (read with ``ast``; nothing is imported here). Sorted, as paths under ``root``.

    The Makefile lists these files as the step's prerequisites and iftrip.results'
    staleness table names them (tests/test_results.py compares the three), so a verdict
    goes out of date when the code that judged it changes."""
    import ast

    def file_of(name):
        p = root.joinpath(*name.split("."))
        if p.with_suffix(".py").is_file():
            return p.with_suffix(".py")
        if (p / "__init__.py").is_file():
            return p / "__init__.py"
        return None

    top = module.split(".")[0]
    seen: dict[str, Path] = {}
    todo = [module]
    for _ in range(10000):                     # bounded by count: far more than the project's modules
        if not todo:
            break
        name = todo.pop()
        parts = name.split(".")
        for i in range(1, len(parts) + 1):     # each package on the path, then the module itself
            sub = ".".join(parts[:i])
            f = file_of(sub)
            if f is None or sub in seen:
                continue
            seen[sub] = f
            pkg = sub if f.name == "__init__.py" else sub.rpartition(".")[0]
            for node in ast.walk(ast.parse(f.read_text(encoding="utf-8"), filename=str(f))):
                if isinstance(node, ast.ImportFrom):
                    if node.level:
                        base = pkg.split(".")[:len(pkg.split(".")) - (node.level - 1)]
                        target = ".".join(base + ([node.module] if node.module else []))
                    else:
                        target = node.module or ""
                    if target.split(".")[0] != top:
                        continue
                    todo.append(target)
                    todo.extend(f"{target}.{a.name}" for a in node.names)   # a submodule imported by name
                elif isinstance(node, ast.Import):
                    todo.extend(a.name for a in node.names if a.name.split(".")[0] == top)
    else:
        raise RuntimeError(f"code_files({module!r}): import graph not walked within its bound")
    if module not in seen:
        raise FileNotFoundError(f"no module {module} under {root}")
    return sorted(seen.values())
