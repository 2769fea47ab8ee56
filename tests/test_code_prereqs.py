"""Each step's result goes out of date when the code that made or judged it changes.

The README says every step's result is refused when it is older than its sources. The code
of a step is among them: the module its recipe runs with ``python -m`` (or the script it
runs), every module of the project that one imports at any depth
(iftrip.provenance.code_files), and iftrip.spec's where the recipe reads the specification
through ``$(SPECGET)``. Here:

- iftrip.provenance.code_files on a package written in the test (relative, absolute and
  in-function imports, a submodule imported by name, a package ``__init__``), and on a
  module that does not exist (fails);
- every file rule of the Makefile (``make -pnq``) whose recipe runs project code lists
  all of that code among its prerequisites; the check itself fails on a planted rule
  database with one code file taken out of one rule, once for each kind of recipe
  (``-m`` module, ``$(SPECGET)``, script);
- with GNU make itself, in a copy of the repository (``git ls-files``) holding a stand-in
  build tree whose every file is newer than its prerequisites: each such result is up to
  date (``make -q``), and ``make -n -W FILE RESULT`` shows the step's own command for every
  code file FILE of the step (``-W`` makes one dry run take FILE as new; nothing runs);
- iftrip.results' staleness table lists the same code (tests/test_results.py compares the
  table with the Makefile's prerequisites, and fails a result older than one source).

The handed-over case c-signoff-fresh (``make cases``) makes the same dry run on the main
job's own tree for the four sign-off verdicts.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from iftrip.provenance import code_files  # noqa: E402
from test_make import copy_repo, make  # noqa: E402

# ---------------------------------------------------------------- code_files


def _write(root: Path, files: dict[str, str]) -> None:
    for name, text in files.items():
        p = root / name
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)


PKG = {
    "pk/__init__.py": "",
    "pk/a.py": "from . import b\nfrom .c import thing\nimport json\n",
    "pk/b.py": "def f():\n    from .sub.d import g\n    return g\n",
    "pk/c.py": "thing = 1\n",
    "pk/sub/__init__.py": "from .. import e\n",
    "pk/sub/d.py": "import pk.f\ng = 2\n",
    "pk/e.py": "",
    "pk/f.py": "from pk.sub import h\n",
    "pk/sub/h.py": "",
    "pk/unused.py": "",
}


def test_code_files_follows_every_kind_of_import(tmp_path):
    _write(tmp_path, PKG)
    got = [p.relative_to(tmp_path).as_posix() for p in code_files("pk.a", tmp_path)]
    assert got == sorted(["pk/__init__.py", "pk/a.py", "pk/b.py", "pk/c.py", "pk/sub/__init__.py",
                          "pk/sub/d.py", "pk/e.py", "pk/f.py", "pk/sub/h.py"])


def test_code_files_of_a_leaf_and_of_a_missing_module(tmp_path):
    _write(tmp_path, PKG)
    assert [p.relative_to(tmp_path).as_posix() for p in code_files("pk.c", tmp_path)] \
        == ["pk/__init__.py", "pk/c.py"]
    with pytest.raises(FileNotFoundError):
        code_files("pk.nosuch", tmp_path)


def test_code_files_of_the_sign_off_gates():
    """The four sign-off gates: each one's own module and the helpers they share."""
    for gate in ("drc", "lvs", "pex", "area"):
        got = {p.relative_to(ROOT).as_posix() for p in code_files(f"iftrip.signoff.{gate}")}
        assert {f"iftrip/signoff/{gate}.py", "iftrip/signoff/_common.py", "iftrip/signoff/__init__.py",
                "iftrip/__init__.py"} <= got, got


# ---------------------------------------------------------------- the Makefile's rules

MODULE = re.compile(r"-m\s+(iftrip(?:\.\w+)+)")
SCRIPT = re.compile(r"(?<![\w/])(layout/\w+\.py)\b")


def rule_database(cwd: Path, *extra) -> dict[str, dict]:
    """File rules of ``make -pnq``: target -> prerequisites (before ``|``) and recipe text."""
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    r = subprocess.run(["make", "-pnq", "PY=python3", *extra, "results"], cwd=cwd, env=env,
                       capture_output=True, text=True, timeout=120)
    if "# Files" not in r.stdout:
        pytest.fail(f"make -pnq printed no rule database: {r.stderr[-800:]}")
    rules: dict[str, dict] = {}
    phony: set[str] = set()
    cur = None
    for ln in r.stdout.split("# Files", 1)[1].splitlines():
        m = re.match(r"^([\w./-]+):(?!=)\s*(.*)$", ln)
        if m and not ln.startswith("#"):
            cur = m.group(1)
            e = rules.setdefault(cur, {"prereq": set(), "recipe": ""})
            e["prereq"].update(m.group(2).split("|")[0].split())
            if cur == ".PHONY":
                phony.update(m.group(2).split())
            continue
        if cur and ln.startswith("\t"):
            rules[cur]["recipe"] += ln + "\n"
        elif not ln.strip():
            cur = None
    return {t: e for t, e in rules.items() if t not in phony and t != ".PHONY"}


def code_of_recipe(recipe: str, root: Path) -> tuple[list[str], set[str]]:
    """The commands a recipe runs (module names, scripts) and the code files they need."""
    runs, need = [], set()
    for mod in MODULE.findall(recipe):
        runs.append(f"-m {mod}")
        need |= {p.relative_to(root).as_posix() for p in code_files(mod, root)}
    if "$(SPECGET)" in recipe:
        need |= {p.relative_to(root).as_posix() for p in code_files("iftrip.spec", root)}
    for script in SCRIPT.findall(recipe):
        runs.append(script)
        need.add(script)
    return runs, need


def missing_code(rules: dict[str, dict], root: Path) -> dict[str, list[str]]:
    """Per target, the code its recipe runs that is not among its prerequisites."""
    out = {}
    for t, e in rules.items():
        _, need = code_of_recipe(e["recipe"], root)
        miss = sorted(need - e["prereq"])
        if miss:
            out[t] = miss
    return out


def test_every_rule_lists_the_code_it_runs():
    rules = rule_database(ROOT)
    with_code = [t for t, e in rules.items() if code_of_recipe(e["recipe"], ROOT)[0]]
    # the steps the results are made from are all there (a rule database read wrongly finds none)
    for t in ("build/signoff/drc.json", "build/signoff/lvs.json", "build/signoff/pex.json",
              "build/signoff/area.json", "build/signoff/guardring.txt", "build/sim/schematic.json",
              "build/lowfreq/lowfreq.json", "build/results.json", "build/report.md",
              "build/layout/iftrip_amp.gds", "build/netlist/iftrip_amp.cdl"):
        assert t in with_code, f"no rule running project code was read for {t}"
    assert missing_code(rules, ROOT) == {}


@pytest.mark.parametrize("target,kind", [
    ("build/signoff/drc.json", "iftrip/signoff/drc.py"),            # the module run with -m
    ("build/signoff/lvs.json", "iftrip/signoff/_common.py"),        # a module it imports
    ("build/signoff/pex.json", "iftrip/signoff/drc.py"),            # imported inside a function
    ("build/signoff/area.json", "iftrip/spec.py"),                  # read through $(SPECGET)
    ("build/signoff/guardring.txt", "layout/check_guard_ring.py"),  # a script
    ("build/sim/schematic.json", "iftrip/measure.py"),
])
def test_planted_rule_without_one_code_file_is_found(target, kind):
    """One code file taken out of one rule's prerequisites while every other rule is whole."""
    rules = rule_database(ROOT)
    assert kind in rules[target]["prereq"]
    rules[target]["prereq"].discard(kind)
    assert missing_code(rules, ROOT) == {target: [kind]}


def test_garbled_recipe_module_fails():
    """A recipe that runs a module with no file decides nothing: it fails."""
    rules = {"build/x.json": {"prereq": set(), "recipe": "\t$(PY) -m iftrip.nosuch > $@\n"}}
    with pytest.raises(FileNotFoundError):
        missing_code(rules, ROOT)


# ---------------------------------------------------------------- GNU make on a stand-in tree


def _stand_in_tree(repo: Path, rules: dict[str, dict]) -> list[str]:
    """Every build/ file of the rule database, made in order so each is newer than its
    prerequisites; the repository's files all older. Returns the build targets in order."""
    base = 1_700_000_000
    for p in repo.rglob("*"):
        if p.is_file():
            os.utime(p, (base, base))
    order: list[str] = []
    seen: set[str] = set()

    def visit(t, depth=0):
        assert depth < 100, f"prerequisite chain too deep at {t}"
        if t in seen:
            return
        seen.add(t)
        for p in sorted(rules.get(t, {}).get("prereq", ())):
            if p.startswith("build/"):
                visit(p, depth + 1)
        order.append(t)

    for t in sorted(rules):
        if t.startswith("build/"):
            visit(t)
    for i, t in enumerate(order):
        f = repo / t
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text("stand-in\n")
        os.utime(f, (base + 100 + i, base + 100 + i))
    return order


def test_make_remakes_each_result_when_its_code_is_newer(tmp_path):
    repo = copy_repo(tmp_path / "repo")
    rules = rule_database(repo)
    order = _stand_in_tree(repo, rules)
    args = ["PY=python3", f"PDK_ROOT={os.environ.get('PDK_ROOT', '/nonexistent')}",
            f"PYTHON_EXE={os.environ.get('PYTHON_EXE', 'python3')}"]
    r = make(repo, "-q", *args, "build/report.md")
    assert r.returncode == 0, f"the stand-in tree is not up to date: {r.stdout[-600:]}{r.stderr[-600:]}"
    checked, stays = 0, []
    for t in order:
        runs, need = code_of_recipe(rules.get(t, {}).get("recipe", ""), repo)
        if not runs:
            continue
        for f in sorted(need):
            out = make(repo, "-n", "-W", f, *args, t)
            if out.returncode != 0 or not any(cmd in out.stdout for cmd in runs):
                stays.append(f"{t} with {f} newer: {out.stdout[-300:]}{out.stderr[-300:]}")
            checked += 1
    assert checked >= 40, f"only {checked} (result, code file) pairs were tried"
    assert not stays, "\n".join(stays)


def test_stand_in_check_fails_on_a_rule_without_its_code(tmp_path):
    """The same dry run, on a copy whose Makefile has the DRC gate's code taken out of the
    DRC verdict's prerequisites: the verdict stays up to date when drc.py is newer."""
    repo = copy_repo(tmp_path / "repo")
    mk = repo / "Makefile"
    text = mk.read_text()
    cut = text.replace("$(B)/signoff/drc.json: $(GDS) $(DRC_PY) |", "$(B)/signoff/drc.json: $(GDS) |")
    assert cut != text, "the DRC verdict's rule is not where this test expects it"
    mk.write_text(cut)
    rules = rule_database(repo)
    assert missing_code(rules, repo).get("build/signoff/drc.json")
    _stand_in_tree(repo, rules)
    out = make(repo, "-n", "-W", "iftrip/signoff/drc.py", "PY=python3", "build/signoff/drc.json")
    assert "-m iftrip.signoff.drc" not in out.stdout, out.stdout
