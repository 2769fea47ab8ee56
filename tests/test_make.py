"""The Makefile as a user meets it: the default goal, the one specification path,
the machine defaults, and no stale verdict after a failed step.

Each test works in a copy of the repository's files (``git ls-files``, no build/ and
no .venv/) in pytest's tmp folder; the dry runs (``make -n``) start nothing. The
stale-verdict test runs the real LVS step twice in such a copy, on the main job's
layout and netlist (two LVS runs of the block, about 10 s each).
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "amplifier.yaml"
MAIN_BUILD = ROOT / "build"


def copy_repo(dest: Path) -> Path:
    """The repository's files (tracked, and untracked but not ignored) in ``dest``."""
    r = subprocess.run(["git", "-C", str(ROOT), "ls-files", "-z", "--cached", "--others",
                        "--exclude-standard"], capture_output=True, timeout=120)
    assert r.returncode == 0, r.stderr
    files = sorted({f for f in r.stdout.decode().split("\0") if f})
    assert "Makefile" in files
    for f in files:
        src = ROOT / f
        if src.is_file():
            (dest / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dest / f)
    return dest


def make(copy: Path, *args, env_extra=None, drop=(), timeout=120):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    env = dict(os.environ)
    for k in drop:
        env.pop(k, None)
    env.update(env_extra or {})
    env.pop("MAKEFLAGS", None)
    env.pop("MAKELEVEL", None)
    return subprocess.run(["make", *args], cwd=copy, env=env, capture_output=True, text=True,
                          timeout=timeout)


@pytest.fixture()
def repo(tmp_path):
    return copy_repo(tmp_path / "repo")


# --------------------------------------------------------------------------
# the default goal is the main job


# a command of each step of the main job, as the dry run prints it
MAIN_STEPS = {
    "netlist": r"-m iftrip\.netlist .*--mode sim",
    "bench (schematic)": r"-m iftrip\.bench .*--source schematic",
    "layout": r"layout/gen_layout\.py",
    "drc": r"-m iftrip\.signoff\.drc",
    "lvs": r"-m iftrip\.signoff\.lvs",
    "guard ring": r"layout/check_guard_ring\.py",
    "extraction": r"-m iftrip\.signoff\.pex",
    "bench (extracted)": r"-m iftrip\.bench .*--source extracted",
    "area": r"-m iftrip\.signoff\.area",
    "results": r"-m iftrip\.results",
    "report": r"-m iftrip\.report",
}


def test_plain_make_runs_the_main_job(repo):
    """`make` on a fresh clone (dry run) lists the bench, layout, sign-off and report steps."""
    r = make(repo, "-n")
    assert r.returncode == 0, r.stdout + r.stderr
    missing = [k for k, rx in MAIN_STEPS.items() if not re.search(rx, r.stdout)]
    assert not missing, f"the default goal's dry run lacks {missing}:\n{r.stdout[-3000:]}"


def _phony_targets(makefile: Path) -> list[str]:
    """The targets the Makefile declares .PHONY (continuation lines joined)."""
    text = re.sub(r"\\\n", " ", makefile.read_text(encoding="utf-8"))
    found = re.findall(r"^\.PHONY:(.*)$", text, re.M)
    assert found, "no .PHONY line in the Makefile"
    return [t for line in found for t in line.split()]


def test_help_lists_the_targets(repo):
    """`make help` lists every target the Makefile declares (each .PHONY target), also one
    whose description follows a prerequisite list that runs over continuation lines."""
    r = make(repo, "help")
    assert r.returncode == 0, r.stderr
    targets = _phony_targets(repo / "Makefile")
    for t in ("all", "sim", "layout", "drc", "lvs", "pex", "postsim", "area", "report", "unmet", "test",
              "drift-full", "lowfreq-long", "cases"):
        assert t in targets, f"{t} is not declared .PHONY"
    for t in targets:
        assert re.search(rf"^{re.escape(t)}\s", r.stdout, re.M), f"make help does not list {t}"


def test_help_misses_a_target_whose_description_is_removed(repo):
    """The check above can fail: with drift-full's description removed, help no longer
    lists it."""
    mk = repo / "Makefile"
    text = mk.read_text(encoding="utf-8")
    cut = "| $(VENV_DEP) ## drift bench, full form"
    assert cut in text
    mk.write_text(text.replace(cut, "| $(VENV_DEP) # drift bench, full form"), encoding="utf-8")
    r = make(repo, "help")
    assert r.returncode == 0 and not re.search(r"^drift-full\s", r.stdout, re.M)


# --------------------------------------------------------------------------
# one specification path


# steps whose commands read limits, corners, supply, load or pins
SPEC_STEPS = ("netlist", "bench (schematic)", "bench (extracted)", "lvs", "extraction", "area",
              "results", "report")


def test_one_spec_path_reaches_every_step(repo):
    other = repo / "other-spec.yaml"
    shutil.copy(SPEC, other)
    r = make(repo, "-n", "all", "SPEC=other-spec.yaml", "PY=python3")
    assert r.returncode == 0, r.stdout + r.stderr
    lines = r.stdout.splitlines()
    # a recipe line may be continued: join continuation lines
    text = r.stdout.replace("\\\n", " ")
    for step in SPEC_STEPS:
        rx = MAIN_STEPS[step]
        cmd = [ln for ln in text.splitlines() if re.search(rx, ln)]
        assert cmd, f"no command of step {step}"
        for c in cmd:
            # the step's own command, or a value read from the spec on the same recipe line
            assert "other-spec.yaml" in c, f"{step} does not take SPEC: {c}"
    assert not [ln for ln in lines if "spec/amplifier.yaml" in ln], (
        "a step still names spec/amplifier.yaml although SPEC was given:\n"
        + "\n".join(ln for ln in lines if "spec/amplifier.yaml" in ln))


def test_netlist_is_remade_when_the_spec_changes(repo):
    """The netlist rule lists the specification as a prerequisite."""
    net = repo / "build" / "netlist" / "iftrip_amp.spice"
    net.parent.mkdir(parents=True)
    net.write_text("* stand-in\n")
    old = 1_600_000_000
    for p in repo.rglob("*"):
        if p.is_file():
            os.utime(p, (old, old))
    os.utime(net, (old + 10, old + 10))
    r = make(repo, "-q", "build/netlist/iftrip_amp.spice", "PY=python3")
    assert r.returncode == 0, "the stand-in netlist should be up to date before the spec changes"
    os.utime(repo / "spec" / "amplifier.yaml", (old + 20, old + 20))
    r = make(repo, "-q", "build/netlist/iftrip_amp.spice", "PY=python3")
    assert r.returncode == 1, "the netlist is not remade after the specification changed"


def test_spec_values_for_recipes(tmp_path):
    """`python -m iftrip.spec SPEC KEY` prints what the recipes pass on; a bad spec prints nothing."""
    def get(spec, key):
        return subprocess.run([sys.executable, "-m", "iftrip.spec", str(spec), key], cwd=ROOT,
                              capture_output=True, text=True, timeout=60)
    from iftrip.spec import load_spec
    s = load_spec(SPEC)
    assert get(SPEC, "pins").stdout.strip() == ",".join(s.block["pins"])
    assert float(get(SPEC, "area_limit_mm2").stdout) == s.row("area").limit
    assert float(get(SPEC, "supply_v").stdout) == s.block["supply_v"]
    bad = tmp_path / "bad.yaml"
    bad.write_text("schema: 1\n")
    r = get(bad, "pins")
    assert r.returncode == 2 and r.stdout == ""
    r = get(tmp_path / "none.yaml", "area_limit_mm2")
    assert r.returncode == 2 and r.stdout == ""


def test_a_bad_spec_stops_the_recipe(repo):
    """A spec value that cannot be read stops the step instead of passing an empty argument."""
    bad = repo / "bad.yaml"
    bad.write_text("schema: 1\n")
    gds = repo / "build" / "layout" / "iftrip_amp.gds"
    gds.parent.mkdir(parents=True)
    gds.write_text("not a layout\n")
    r = make(repo, "build/signoff/area.json", "SPEC=bad.yaml", f"PY={sys.executable}",
             "-o", "build/layout/iftrip_amp.gds")
    assert r.returncode != 0
    assert not (repo / "build" / "signoff" / "area.json").exists()


# --------------------------------------------------------------------------
# PDK_ROOT and PYTHON_EXE: one way, defaults printed


def test_machine_defaults_are_printed_when_used(repo):
    r = make(repo, "-s", "print-env", drop=("PDK_ROOT", "PYTHON_EXE"))
    assert r.returncode == 0, r.stderr
    assert "PDK_ROOT is not set; using the default" in r.stdout
    assert "PYTHON_EXE is not set; using the default" in r.stdout
    vals = dict(ln.split("=", 1) for ln in r.stdout.splitlines() if re.match(r"^(PDK_ROOT|PYTHON_EXE)=", ln))
    assert set(vals) == {"PDK_ROOT", "PYTHON_EXE"}
    r2 = make(repo, "-s", "print-env", env_extra={"PDK_ROOT": "/x/pdk", "PYTHON_EXE": "/x/py"})
    assert "using the default" not in r2.stdout
    assert "PDK_ROOT=/x/pdk" in r2.stdout and "PYTHON_EXE=/x/py" in r2.stdout


def test_the_tests_use_the_makefile_s_defaults():
    """The tests' environment (tests/conftest.py) holds the values make resolves."""
    r = subprocess.run(["make", "-s", "print-env"], cwd=ROOT, capture_output=True, text=True,
                       timeout=60, env={k: v for k, v in os.environ.items()
                                        if k not in ("MAKEFLAGS", "MAKELEVEL")})
    vals = dict(ln.split("=", 1) for ln in r.stdout.splitlines() if re.match(r"^(PDK_ROOT|PYTHON_EXE)=", ln))
    assert os.environ.get("PDK_ROOT") == vals["PDK_ROOT"]
    assert os.environ.get("PYTHON_EXE") == vals["PYTHON_EXE"]


# --------------------------------------------------------------------------
# no stale verdict


def need_main(rel: str) -> Path:
    p = MAIN_BUILD / rel
    if not p.is_file():
        pytest.fail(f"main job output {p} is missing: run the main job (make) first")
    return p


def test_failed_lvs_leaves_no_pass_behind(repo):
    """The main job's passing LVS, followed by a failing one, leaves no lvs.json, and
    results then fails."""
    b = repo / "build"
    for rel in ("netlist/iftrip_amp.cdl", "netlist/iftrip_amp.spice", "layout/iftrip_amp.gds",
                "models/psp103_lim.osdi", "sim/schematic.json", "sim/extracted.json",
                "signoff/area.json", "signoff/drc.json", "signoff/lvs.json", "signoff/pex.json",
                "signoff/guardring.txt", "lowfreq/lowfreq.json", "lowfreq/acnet.json",
                "sim/drift_schematic.json", "sim/drift_extracted.json"):
        (b / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(need_main(rel), b / rel)        # with its modification time
    lvs_json = b / "signoff" / "lvs.json"
    assert json.loads(lvs_json.read_text())["passed"] is True

    def results():
        return subprocess.run([sys.executable, "-m", "iftrip.results", "--spec",
                               str(repo / "spec" / "amplifier.yaml"), "--build", str(b),
                               "--out", str(b / "results.json")],
                              cwd=repo, capture_output=True, text=True, timeout=120)

    rr = results()
    assert rr.returncode == 0, rr.stdout + rr.stderr
    # a failing LVS: one device 1 nm wider in the CDL (the layout is kept as it is)
    cdl = b / "netlist" / "iftrip_amp.cdl"
    text, n = re.subn(r"^(MNBP \S+ \S+ \S+ \S+ sg13_lv_nmos W=)0\.15u", r"\g<1>0.151u",
                      cdl.read_text(), flags=re.M)
    assert n == 1, "the CDL line of MNBP was not found"
    cdl.write_text(text)
    r = make(repo, "lvs", f"PY={sys.executable}", "-o", "build/layout/iftrip_amp.gds", timeout=900)
    assert "iftrip.signoff.lvs" in r.stdout, "make did not run LVS again"
    assert r.returncode != 0, "LVS of a damaged CDL passed"
    assert not lvs_json.exists(), "the earlier passing lvs.json is still there after a failed LVS"
    part = b / "signoff" / "lvs.json.part"
    assert part.is_file() and json.loads(part.read_text())["passed"] is False
    rr = results()
    assert rr.returncode != 0 and "missing input" in rr.stderr and "lvs.json" in rr.stderr, rr.stdout + rr.stderr


def test_failed_guard_ring_leaves_no_pass_behind(repo):
    b = repo / "build"
    gr = b / "signoff" / "guardring.txt"
    gr.parent.mkdir(parents=True)
    gr.write_text("PASS: an earlier run\n")
    gds = b / "layout" / "iftrip_amp.gds"
    gds.parent.mkdir(parents=True)
    gds.write_bytes(b"not a layout")
    os.utime(gr, (1_600_000_000, 1_600_000_000))
    r = make(repo, "guardring", f"PY={sys.executable}", "-o", "build/layout/iftrip_amp.gds")
    assert r.returncode != 0
    assert not gr.exists(), "the earlier PASS of the guard-ring rule is still there after a failed run"
